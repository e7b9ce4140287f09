source $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
