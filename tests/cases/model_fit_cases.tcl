# Block-deck records for the tests of scripts/model_params.tcl, written as the model decks write
# them. A known core follows the model's own equations, with a held value that also moves by
# d (2b - 1) with the bit of the residue it holds, and a first hold of its own gain, so that
# the captured values differ from those that the next hold reads.

# the step deck's ten inputs, with their forced first bits (-1: not forced)
set model_inputs {0.58 -1  -0.58 -1  0.03 0  -0.03 1  0.01 0  -0.01 1  0.004 0  -0.004 1  0.0015 -1  -0.0015 -1}

proc model_cubic {coefficients x} {
    lassign $coefficients c0 c1 c2 c3
    expr {$c0 + $c1 * $x + $c2 * $x ** 2 + $c3 * $x ** 3}
}

# Records of a known core; options override the defaults. Per-conversion lists (slews, taus,
# amp_taus, moves, lengths) give one value to each conversion in turn.
proc model_step_text {args} {
    global model_inputs
    set o [dict merge {
        vdd 1.8 sample_gain 0.999 sample_offset 0.0004 hold_gain 0.9986 hold_offset -2e-5 hold_bit 0.0006
        first_gain 1.001 first_offset 0.00035 cmp_offset -0.003 steps 6
        amp1 {-0.5391 1.9002 -0.0005 -0.0009} amp0 {0.5378 1.8983 -0.0043 -0.0044}
        lengths {} hold_time 113e-9 slews {} slew 2.1e7 taus {} tau 8e-9 tau_large 7.7e-9
        amp_taus {} amp_tau 14e-9 moves {} move 0.0009
        swap_selects 0 flip_comp {} undecided {} drop {} garble {} broken 0 swap_outputs 0
    } $args]
    dict with o {}
    set sign [expr {$swap_outputs ? -1.0 : 1.0}]
    set lines [list "model_step records" "supply $vdd"]
    set conversion 0
    foreach {vin forced} $model_inputs {
        set clock [expr {3.3e-6 + $conversion * 1.647e-6}]

        # sample and first hold
        set veff [expr {$sample_gain * $vin + $sample_offset}]
        set vheld [expr {$hold_gain * $veff + $hold_offset}]
        set v0 [expr {($vheld - $first_offset) / $first_gain}]
        lappend lines [format "sample %d %.9g %.9g" $conversion [expr {$sign * $vin}] [expr {$sign * $v0}]]
        set length [expr {[llength $lengths] ? [lindex $lengths $conversion] : $hold_time}]
        set trelease $clock
        set theld [expr {$trelease + $length}]
        set first_held $vheld

        for {set step 1} {$step <= $steps} {incr step} {
            set comp [expr {$vheld + $cmp_offset > 0}]
            set bit [expr {$step == 1 && $forced >= 0 ? $forced : $comp}]
            set force [expr {$step == 1 && $forced >= 0}]
            set coefficients [expr {$bit ? $amp1 : $amp0}]
            set veff [model_cubic $coefficients $vheld]
            set vresidue [expr {$veff - $hold_bit * (2 * $bit - 1) / $hold_gain}]
            set late [expr {[llength $moves] ? [lindex $moves $conversion] : $move}]
            set vearly [expr {$vresidue - (2 * $bit - 1) * $late}]
            set rp $bit
            set rn [expr {!$bit}]
            if {$swap_selects} { lassign [list $rn $rp] rp rn }
            set vcomp [expr {$comp * $vdd}]
            if {"$conversion $step" in $flip_comp} { set vcomp [expr {$vdd - $vcomp}] }
            if {"$conversion $step" in $undecided} { set vcomp [expr {0.5 * $vdd}] }
            set line [format "step %d %d %.9g %.6g %.6g %.6g %.6g %.9g %.9g" $conversion $step \
                [expr {$sign * $vheld}] $vcomp [expr {$force * $vdd}] [expr {$rp * $vdd}] [expr {$rn * $vdd}] \
                [expr {$sign * $vresidue}] [expr {$sign * $vearly}]]
            if {"$conversion $step" in $garble} { set line [regsub {^((?:\S+\s+){4})(\S+)} $line {\1\2x}] }
            if {"$conversion $step" ni $drop} { lappend lines $line }

            # the first hold's settling and the amplify phase after it
            if {$step == 1} {
                lappend lines [format "release %d %.9g %.9g" $conversion $trelease $theld]
                set size [expr {abs($first_held)}]
                if {$size > 0.3} {
                    set rate [expr {[llength $slews] ? [lindex $slews $conversion] : $slew}]
                    lappend lines [format "slew %d %.9g %.9g %.9g" $conversion [expr {$sign * $first_held}] \
                        [expr {$trelease + 0.2 * $size / $rate}] [expr {$trelease + 0.6 * $size / $rate}]]
                }
                if {$size > 0.02} {
                    set constant [expr {$size > 0.1 ? $tau_large : ([llength $taus] ? [lindex $taus $conversion] : $tau)}]
                    set t10 [expr {$theld - 60e-9}]
                    lappend lines [format "settle %d %.9g %.9g %.9g" $conversion [expr {$sign * $first_held}] \
                        $t10 [expr {$t10 + $constant * log(5.0)}]]
                }
                if {abs($vresidue - $first_held) > 0.1} {
                    set constant [expr {[llength $amp_taus] ? [lindex $amp_taus $conversion] : $amp_tau}]
                    set t10 [expr {$theld + 60e-9}]
                    lappend lines [format "amplify %d %.9g %.9g %.9g %.9g" $conversion [expr {$sign * $first_held}] \
                        [expr {$sign * $vresidue}] $t10 [expr {$t10 + $constant * log(5.0)}]]
                }
            }
            set vheld [expr {$hold_gain * $vresidue + $hold_offset + $hold_bit * (2 * $bit - 1)}]
        }
        set comp [expr {$vheld + $cmp_offset > 0}]
        set line [format "hold %d %d %.9g %.6g" $conversion [expr {$steps + 1}] [expr {$sign * $vheld}] [expr {$comp * $vdd}]]
        if {"$conversion hold" ni $drop} { lappend lines $line }
        incr conversion
    }
    if {$broken} { lappend lines broken }
    return [join $lines \n]
}

# held values and decisions of the known core, for the comparator's bracket
proc model_decisions {text} {
    set decisions {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            step { lappend decisions [list [lindex $words 3] [expr {[lindex $words 4] > 0.9}]] }
            hold { lappend decisions [list [lindex $words 3] [expr {[lindex $words 4] > 0.9}]] }
        }
    }
    return $decisions
}

# Noise records: each element's integrated noise in volts, as ngspice prints them. Every total
# is the square sum of its configuration's elements, unless a total is given.
set model_noise_parts {
    sample {m.xsample.xcore.x8 3.0e-5 m.xsample.xcore.x9 3.0e-5 m.xsample.xcore.x6 2.5e-5
            m.xsample.xcore.x7 2.5e-5 r.xsample.rsp 2.0e-5 r.xsample.rsn 2.0e-5}
    hold {m.xhold.xcore.x1 6.0e-5 m.xhold.xcore.x2 6.0e-5 m.xhold.xcore.x3 3.5e-5
          m.xhold.xcore.x4 3.5e-5 m.xhold.xcore.x5 3.0e-5 m.xhold.xcore.x10 2.0e-5 m.xhold.xbias.xm1 1.0e-5}
    amplify {m.xamplify.xcore.x1 9.0e-5 m.xamplify.xcore.x2 9.0e-5 m.xamplify.xcore.x6 3.2e-5
             m.xamplify.xcore.x7 3.2e-5 m.xamplify.xcore.x10 4.0e-5 r.xamplify.rrefp 1.0e-5}
}

proc model_noise_text {configuration args} {
    global model_noise_parts
    set o [dict merge [list parts [dict get $model_noise_parts $configuration] total {}] $args]
    set parts [dict get $o parts]
    set sum 0.0
    foreach {element value} $parts { set sum [expr {$sum + $value ** 2}] }
    set total [expr {[dict get $o total] eq "" ? sqrt($sum) : [dict get $o total]}]
    set lines [list "inoise_total = 1.0e-01" [format "onoise_total = %.9e" $total]]
    foreach {element value} $parts {
        if {[string match r.* $element]} {
            lappend lines [format "onoise_total_%s = %.9e" $element $value]
            lappend lines [format "onoise_total_%s_thermal = %.9e" $element $value]
        } else {
            set model [expr {[string match *xcore.x1 $element] || [string match *xcore.x2 $element] ?
                             "msky130_fd_pr__pfet_01v8_lvt" : "msky130_fd_pr__nfet_01v8"}]
            lappend lines [format "onoise_total.%s.%s = %.9e" $element $model $value]
            lappend lines [format "onoise_total.%s.%s.id = %.9e" $element $model $value]
            lappend lines [format "onoise_total.%s.%s.1overf = %.9e" $element $model 0.0]
        }
    }

    # an element of another configuration, silent here
    lappend lines "onoise_total.m.xother.xcore.x1.msky130_fd_pr__pfet_01v8_lvt = 5.0e-05"
    return [join $lines \n]
}

proc model_operating_text {args} {
    set o [dict merge {vdd 1.8 idd 0.00082 cm 0.9126 vcmi 0.494} $args]
    dict with o {}
    return "model_noise records\noperating $vdd $idd $cm $cm $cm $vcmi"
}
