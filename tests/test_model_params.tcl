# Tests of scripts/model_params.tcl on records built from tests/cases/model_fit_cases.tcl.

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests cases model_fit_cases.tcl]
set netlist [file join $root tests cases model_core.spice]
set work [file join $root build tests model_params]
file delete -force $work
file mkdir $work

# a run folder with the step records and the noise records, each replaceable or left out ("")
proc run_case {name args} {
    global root work netlist
    set o [dict merge [list step [model_step_text] operating [model_operating_text] \
        sample [model_noise_text sample] hold [model_noise_text hold] amplify [model_noise_text amplify] \
        netlist $netlist] $args]
    set folder [file join $work $name]
    file mkdir $folder
    foreach {key file} {step model_step.txt operating model_noise.txt sample model_noise_sample.txt
                        hold model_noise_hold.txt amplify model_noise_amplify.txt} {
        if {[dict get $o $key] eq ""} continue
        set f [open [file join $folder $file] w]
        puts $f [dict get $o $key]
        close $f
    }
    set status [catch {exec tclsh [file join $root scripts model_params.tcl] $folder [dict get $o netlist] tt 27 2>@1} output]
    if {$status} { return "failed: $output" }
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} { dict set figures $key $value }
    }
    return $figures
}

proc near {figures name expected tolerance} {
    if {![dict exists $figures $name]} { return "no $name" }
    set value [dict get $figures $name]
    if {abs($value - $expected) <= $tolerance} { return 1 }
    return "$name = $value, expected $expected"
}

proc failed {result pattern} {
    expr {[string match "failed:*" $result] && [string match *$pattern* $result]}
}

proc params_file {name} {
    global work
    set f [open [file join $work $name model.params]]
    set text [read $f]
    close $f
    set values {}
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} { dict set values $key $value }
    }
    return $values
}

# the comparator's bracket, found here from the known core's own decisions
proc bracket {text} {
    set zeros {}
    set ones {}
    foreach decision [model_decisions $text] {
        lassign $decision vheld comp
        if {$comp} { lappend ones $vheld } else { lappend zeros $vheld }
    }
    list [tcl::mathfunc::max {*}$zeros] [tcl::mathfunc::min {*}$ones]
}

test known-transfers {both cubics, the hold line with its bit term, the sample as the first hold reads it} -body {
    set f [run_case known]
    list [near $f amp1_c0 -0.5391 1e-7] [near $f amp1_c1 1.9002 1e-6] [near $f amp1_c2 -0.0005 1e-5] [near $f amp1_c3 -0.0009 1e-5] \
         [near $f amp0_c0 0.5378 1e-7] [near $f amp0_c1 1.8983 1e-6] [near $f amp0_c2 -0.0043 1e-5] [near $f amp0_c3 -0.0044 1e-5] \
         [near $f hold_gain 0.9986 1e-7] [near $f hold_offset -2e-5 1e-8] [near $f hold_bit_mv 0.6 1e-5] \
         [near $f sample_gain 0.999 1e-7] [near $f sample_offset 0.0004 1e-8] [near $f first_hold_gain 1.001 1e-7] \
         [near $f hold_rms_uv 0 0.01] [near $f amp1_rms_uv 0 0.01] [near $f amp0_rms_uv 0 0.01]
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1}

test known-file {model.params holds every name of the interface, corner and temperature first} -body {
    run_case file
    set values [params_file file]
    list [dict keys $values] [dict get $values corner] [dict get $values ota_offset] [dict get $values noise_cmp]
} -result {{corner temp_c sample_gain sample_offset hold_gain hold_offset amp1_c0 amp1_c1 amp1_c2 amp1_c3 amp0_c0 amp0_c1 amp0_c2 amp0_c3 cmp_offset ota_offset hold_tau hold_slew hold_time noise_in noise_hold noise_amp noise_cmp} tt 0 0}

test known-chords {first residues' chord from captured residues, later steps' chord from held values} -body {
    set f [run_case chords]
    # by hand from the known core: first hold, captured transfer, and the held-to-held map
    set amp1 {-0.5391 1.9002 -0.0005 -0.0009}
    set captured [lreplace $amp1 0 0 [expr {-0.5391 - 0.0006 / 0.9986}]]
    set x1 [expr {1.001 * 0.02 + 0.00035}]
    set x2 [expr {1.001 * 0.55 + 0.00035}]
    set chord [expr {([model_cubic $captured $x2] - [model_cubic $captured $x1]) / 0.53}]
    set h1 [expr {0.9986 * 0.02 - 2e-5}]
    set h2 [expr {0.9986 * 0.55 - 2e-5}]
    set step_chord [expr {0.9986 * ([model_cubic $amp1 $h2] - [model_cubic $amp1 $h1]) / ($h2 - $h1)}]
    list [near $f captured_chord_gain $chord 1e-6] [near $f step_chord_gain $step_chord 1e-6] [expr {abs($chord / $step_chord - 1) > 1e-3}]
} -result {1 1 1}

test known-comparator {threshold 3 mV above zero: cmp_offset negative, from the closest decisions} -body {
    set text [model_step_text]
    lassign [bracket $text] below above
    set f [run_case comparator]
    list [expr {$below < 0.003 && $above > 0.003}] [near $f cmp_offset [expr {-0.5 * ($below + $above)}] 1e-9] \
         [near $f cmp_bracket_mv [expr {1e3 * ($above - $below)}] 1e-6] [expr {[dict get $f cmp_offset] < 0}]
} -result {1 1 1 1}

test known-comparator-negative {threshold 2 mV below zero} -body {
    set text [model_step_text cmp_offset 0.002]
    lassign [bracket $text] below above
    set f [run_case comparator_negative step $text]
    list [expr {$below < -0.002 && $above > -0.002}] [near $f cmp_offset [expr {-0.5 * ($below + $above)}] 1e-9] \
         [expr {[dict get $f cmp_offset] > 0}]
} -result {1 1 1}

test known-settling {113 ns hold, 21 V/us slew, 8 ns small-step and 7.7 ns large-step settling, 14 ns amplify} -body {
    set f [run_case settling]
    list [near $f hold_time 113e-9 1e-13] [near $f hold_slew 2.1e7 10] [near $f hold_tau 8e-9 1e-13] \
         [near $f hold_tau_large_ns 7.7 1e-4] [near $f amp_tau_ns 14 1e-4] [near $f amp_move_mv 0.9 1e-6]
} -result {1 1 1 1 1 1}

# worst values picked from unequal ones, in both orders
set slews_first {2.0e7 2.5e7 0 0 0 0 0 0 0 0}
set taus_first {0 0 9e-9 8e-9 0 0 0 0 0 0}
set amp_taus_first {0 0 15e-9 14e-9 13e-9 12e-9 11e-9 10e-9 9e-9 8e-9}
set moves_first {-0.0012 0.0004 0.0004 0.0004 0.0004 0.0004 0.0004 0.0004 0.0004 0.0004}
set lengths_first {112e-9 113e-9 113e-9 113e-9 113e-9 113e-9 113e-9 113e-9 113e-9 113e-9}
test worst-first {slowest slew, slowest settling, largest movement and shortest hold in the first conversions} -body {
    set f [run_case worst_first step [model_step_text slews $slews_first taus $taus_first amp_taus $amp_taus_first \
        moves $moves_first lengths $lengths_first]]
    list [near $f hold_slew 2.0e7 10] [near $f hold_tau 9e-9 1e-13] [near $f amp_tau_ns 15 1e-4] \
         [near $f amp_move_mv -1.2 1e-6] [near $f hold_time 112e-9 1e-13]
} -result {1 1 1 1 1}

test worst-last {the same worst values in the later conversions} -body {
    set f [run_case worst_last step [model_step_text slews {2.5e7 2.0e7 0 0 0 0 0 0 0 0} taus {0 0 8e-9 9e-9 0 0 0 0 0 0} \
        amp_taus {0 0 8e-9 9e-9 10e-9 11e-9 12e-9 13e-9 14e-9 15e-9} moves [lreverse $moves_first] lengths [lreverse $lengths_first]]]
    list [near $f hold_slew 2.0e7 10] [near $f hold_tau 9e-9 1e-13] [near $f amp_tau_ns 15 1e-4] \
         [near $f amp_move_mv -1.2 1e-6] [near $f hold_time 112e-9 1e-13]
} -result {1 1 1 1 1}

# noise: sample total as it is; hold less the Cs and Cf switches (x3, x4, x5); amplify plus those
# switches at the amplify gain; then input-referred through 16 steps
test known-noise {noise terms from the elements, and the input-referred estimate} -body {
    set f [run_case noise]
    set cscf [expr {3.5e-5 ** 2 + 3.5e-5 ** 2 + 3.0e-5 ** 2}]
    set hold [expr {6e-5 ** 2 * 2 + $cscf + 2e-5 ** 2 + 1e-5 ** 2}]
    set amplify [expr {9e-5 ** 2 * 2 + 3.2e-5 ** 2 * 2 + 4e-5 ** 2 + 1e-5 ** 2}]
    set noise_in [expr {sqrt(3e-5 ** 2 * 2 + 2.5e-5 ** 2 * 2 + 2e-5 ** 2 * 2)}]
    set noise_hold [expr {sqrt($hold - $cscf)}]
    set c1 [dict get $f amp1_c1]
    set noise_amp [expr {sqrt($amplify + $c1 ** 2 * $cscf)}]
    set g [expr {0.9986 * $c1}]
    set variance [expr {$noise_in ** 2}]
    for {set k 1} {$k <= 16} {incr k} {
        set variance [expr {$variance + $noise_hold ** 2 / (0.9986 ** 2 * $g ** (2 * $k - 2)) + $noise_amp ** 2 / $g ** (2 * $k)}]
    }
    list [near $f noise_in $noise_in 1e-12] [near $f noise_hold $noise_hold 1e-12] [near $f noise_amp $noise_amp 1e-12] \
         [near $f noise_cscf_uv [expr {1e6 * sqrt($cscf)}] 1e-6] [near $f noise_uv [expr {1e6 * sqrt($variance) / 0.999}] 1e-4] \
         [near $f noise_cmp 0 0]
} -result {1 1 1 1 1 1}

# refused records
test missing-step {no step records} -body {
    failed [run_case missing_step step ""] "no record file"
} -result 1

test missing-noise {no hold noise records} -body {
    failed [run_case missing_noise hold ""] "no record file"
} -result 1

test missing-netlist {no netlist} -body {
    failed [run_case missing_netlist netlist [file join $work nowhere.spice]] "no record file"
} -result 1

test garbled-value {a value that is no number} -body {
    failed [run_case garbled step [model_step_text garble {{2 3}}]] "holds"
} -result 1

test garbled-line {a record with a field too few} -body {
    failed [run_case short step "[model_step_text]\nsample 10 0.1"] "line"
} -result 1

test broken {the deck's own mark of a missing measurement} -body {
    failed [run_case broken step [model_step_text broken 1]] "missing measurements"
} -result 1

test sentinel {a held value left at the deck's sentinel} -body {
    set text [regsub -line {^(step 3 2) \S+} [model_step_text] {\1 -9}]
    failed [run_case sentinel step $text] "reads -9"
} -result 1

test dropped-step {a conversion without its third step} -body {
    failed [run_case dropped step [model_step_text drop {{4 3}}]] "lacks step 3"
} -result 1

test dropped-hold {a conversion without its last hold} -body {
    failed [run_case dropped_hold step [model_step_text drop {{5 hold}}]] "no hold after step"
} -result 1

test undecided {a comparator output at half the supply} -body {
    failed [run_case undecided step [model_step_text undecided {{7 4}}]] "comparator output"
} -result 1

test swapped-selects {reference selects swapped against the comparator} -body {
    failed [run_case swapped_selects step [model_step_text swap_selects 1]] "disagrees with the comparator"
} -result 1

test swapped-outputs {outputs swapped: decisions of the wrong sign overlap} -body {
    failed [run_case swapped_outputs step [model_step_text swap_outputs 1]] "decisions overlap"
} -result 1

test flipped-decision {one decision of the wrong sign far from the threshold} -body {
    failed [run_case flipped step [model_step_text flip_comp {{0 2}}]] ""
} -result 1

test noise-sum {elements that do not add up to the total} -body {
    failed [run_case noise_sum hold [model_noise_text hold total 2e-4]] "adds up"
} -result 1

test silent-input {an input pair without noise} -body {
    set parts [dict get $model_noise_parts amplify]
    dict set parts m.xamplify.xcore.x1 0.0
    dict set parts m.xamplify.xcore.x2 0.0
    failed [run_case silent amplify [model_noise_text amplify parts $parts]] "input devices make no noise"
} -result 1

test dead-bias {copies that draw no current} -body {
    failed [run_case dead_bias operating [model_operating_text idd 2e-6]] "has not started"
} -result 1

test no-roles {a netlist without the OTA's input pair} -body {
    set f [open $netlist]
    set text [read $f]
    close $f
    set stripped [file join $work no_input.spice]
    set f [open $stripped w]
    puts $f [regsub -all -line {^X[12] .*$} $text ""]
    close $f
    failed [run_case no_roles netlist $stripped] "no input device"
} -result 1

cleanupTests
