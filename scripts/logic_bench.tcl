#!/usr/bin/env tclsh
# Logic bench: compiles the self-checking testbench with Icarus and prints its figures.
# Runs in $SIGNOFF_DIR when sign-off calls it, else in build/logic.

set root [file normalize [file join [file dirname [info script]] ..]]
set work [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build logic]}]
file mkdir $work

set sources [list tests/logic/tb_bohrix_logic.sv model/bohrix_mdac_model.sv rtl/bohrix_logic.sv \
                 rtl/bohrix_sync.sv rtl/bohrix_weigh.sv rtl/bohrix_table.sv]
set paths {}
foreach source $sources { lappend paths [file join $root $source] }

set image [file join $work tb_bohrix_logic.vvp]
if {[catch {exec iverilog -g2012 -o $image {*}$paths 2>@1} message]} {
    puts stderr "logic bench: iverilog failed: $message"
    exit 1
}
if {[catch {exec vvp -n $image 2>@1} output]} {
    puts stderr "logic bench: vvp failed: $output"
    exit 1
}
puts $output

# the rows' figures must come from the bench itself
foreach name {failures reset_unknowns back_to_back_failures abort_failures} {
    if {![regexp -line "^$name = (\\d+)$" $output]} {
        puts stderr "logic bench: the testbench printed no $name"
        exit 1
    }
}
