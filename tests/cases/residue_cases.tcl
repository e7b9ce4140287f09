# Residue-bench records for the figure script's tests.
# An ideal first step v1 = g vs - (g - 1)(2b - 1) 0.3 with a chosen gain on each side, a hold gain
# of 0.98, plus a chosen error in volts on named inputs, and the residue 15 ns before capture
# off by a chosen movement on named inputs.

set levels {0.02 -0.55 0.33 -0.04 0.55 -0.10 0.10 -0.02 0.45 -0.33 0.04 0.20}

proc residue_record {args} {
    global levels
    set options [dict merge {gain 1.9 gain0 1.9 errors {} moves {} flips {} undecided {} vdd 1.8 drop {}} $args]
    set vdd [dict get $options vdd]
    set lines [list "vin vs vhold v1 v1early comp fbit vdd"]
    foreach vin $levels {
        if {$vin in [dict get $options drop]} continue
        set bit [expr {$vin > 0}]
        set g [expr {$bit ? [dict get $options gain] : [dict get $options gain0]}]
        set v1 [expr {$g * $vin - ($g - 1.0) * (2 * $bit - 1) * 0.3}]
        if {[dict exists [dict get $options errors] $vin]} { set v1 [expr {$v1 + [dict get [dict get $options errors] $vin]}] }
        set v1early $v1
        if {[dict exists [dict get $options moves] $vin]} { set v1early [expr {$v1 - [dict get [dict get $options moves] $vin]}] }
        set comp [expr {$bit ? $vdd : 0.0}]
        if {$vin in [dict get $options flips]} { set comp [expr {$vdd - $comp}] }
        if {$vin in [dict get $options undecided]} { set comp [expr {0.5 * $vdd}] }
        lappend lines [format "%.6f %.6f %.6f %.6f %.6f %.4f %d %.3f" $vin $vin [expr {0.98 * $vin}] $v1 $v1early $comp $bit $vdd]
    }
    return [join $lines \n]
}
