# Known-answer tests of scripts/ota_offset.sp on an OTA stand-in, and of scripts/split.tcl on made-up sample logs.

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build tests split]
file delete -force $work
file mkdir $work

# OTA deck: stand-in defaults and cases
set defaults {ota_null 2m ota_gain 2000 ota_cm_shift 0}
set cases {
    ota_positive {standin 1 params {}}
    ota_negative {standin 1 params {ota_null -3m ota_gain 1500}}
    ota_inverted {standin 1 params {ota_gain -2000}}
    ota_low_gain {standin 1 params {ota_gain 50}}
    ota_common_mode {standin 1 params {ota_cm_shift 0.2}}
    ota_out_of_swing {standin 1 params {ota_cm_shift 0.31}}
    ota_out_of_range {standin 1 params {ota_null 80m}}
    ota_missing {standin 0 params {}}
}

proc run_ota {name} {
    global root work defaults cases
    set case [dict get $cases $name]
    set folder [file join $work $name]
    file mkdir $folder

    set f [open [file join $root scripts ota_offset.sp]]
    set lines [split [read -nonewline $f] \n]
    close $f
    set deck [list "* OTA offset deck on a stand-in, case $name" ".param vdd=1.8" ".temp 27" ".option seed=1"]
    dict for {param value} [dict merge $defaults [dict get $case params]] { lappend deck ".param $param=$value" }
    if {[dict get $case standin]} { lappend deck ".include [file join $root tests cases split ota.spice]" }
    lappend deck {*}[lrange $lines 1 end]
    set f [open [file join $folder deck.sp] w]
    puts $f [join $deck \n]
    close $f
    set f [open [file join $folder .spiceinit] w]
    puts $f "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
    close $f

    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b deck.sp 2>@1} output]
    cd $here
    return [list $status $output]
}

proc figure {output name} {
    if {![regexp -line "^[string map {. \\.} $name] = (\\S+)\\s*$" $output -> value]} { return missing }
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} { return missing }
    return $value
}

proc near {value expected tolerance} {
    expr {$value ne "missing" && abs($value - $expected) <= $tolerance}
}

proc refused {result name} {
    lassign $result status output
    expr {[figure $output $name] eq "missing" || $status != 0}
}

test ota-positive {outputs equal at +2 mV, gain 2000} -body {
    lassign [run_ota ota_positive] status output
    list [near [figure $output ota_offset_mv] 2.0 0.001] [near [figure $output ota_dc_gain] 2000 1] \
         [near [figure $output ota_output_cm_v] 0.9 0.001]
} -result {1 1 1}

test ota-negative {outputs equal at -3 mV, gain 1500} -body {
    lassign [run_ota ota_negative] status output
    list [near [figure $output ota_offset_mv] -3.0 0.001] [near [figure $output ota_dc_gain] 1500 1]
} -result {1 1}

test ota-inverted {an OTA of inverted sign gives no figure} -body {
    refused [run_ota ota_inverted] ota_offset_mv
} -result 1

test ota-low-gain {a gain of 50 gives no figure} -body {
    refused [run_ota ota_low_gain] ota_offset_mv
} -result 1

test ota-common-mode {outputs 0.2 V above VCM still give the offset, and the common mode} -body {
    lassign [run_ota ota_common_mode] status output
    list [near [figure $output ota_offset_mv] 2.0 0.001] [near [figure $output ota_output_cm_v] 1.1 0.001]
} -result {1 1}

test ota-out-of-swing {outputs 0.31 V above VCM, beyond 1.2 V, give no figure} -body {
    refused [run_ota ota_out_of_swing] ota_offset_mv
} -result 1

test ota-out-of-range {an 80 mV offset gives no figure} -body {
    refused [run_ota ota_out_of_range] ota_offset_mv
} -result 1

test ota-missing {no OTA gives no figure} -body {
    refused [run_ota ota_missing] ota_offset_mv
} -result 1

# split: 30 samples a corner, half at mean + d and half at mean - d, so 3 sigma is 3 d sqrt(30/29)
proc write_samples {folder corner bench figure mean d {count 30} {garble {}}} {
    for {set k 1} {$k <= $count} {incr k} {
        set sample [file join $folder $corner spec $bench ${corner}_sample_$k]
        file mkdir $sample
        set value [expr {$k % 2 ? $mean + $d : $mean - $d}]
        if {[dict exists $garble $k]} { set value [dict get $garble $k] }
        set f [open [file join $sample run.log] w]
        puts $f "Circuit: sample $k\n$figure = $value\n"
        close $f
    }
}

proc run_split {folder corners} {
    global root
    set status [catch {exec tclsh [file join $root scripts split.tcl] --read $folder {*}$corners 2>@1} output]
    return [list $status $output]
}

set three [expr {3.0 * sqrt(30.0 / 29.0)}]

# tt: OTA mean above zero, comparator below; ff the other way round
set known [file join $work known]
write_samples $known tt ota ota_offset_mv 0.2 0.5
write_samples $known tt comparator offset_mv -1.0 3.0
write_samples $known ff ota ota_offset_mv -0.3 0.4
write_samples $known ff comparator offset_mv 2.0 2.5

test split-known {tt: OTA 0.2 +- 0.5 mV, comparator -1.0 +- 3.0 mV} -body {
    lassign [run_split $known tt] status output
    set ota [expr {0.2 + 0.5 * $three}]
    set comparator [expr {1.0 + 3.0 * $three}]
    set sum [expr {3.2 * $ota + $comparator + 9.0}]
    list $status [near [figure $output tt.ota_worst_mv] $ota 1e-3] \
         [near [figure $output tt.ota_term_mv] [expr {3.2 * $ota}] 1e-3] \
         [near [figure $output tt.comparator_worst_mv] $comparator 1e-3] \
         [near [figure $output tt.split_mv] $sum 1e-2] \
         [near [figure $output tt.left_mv] [expr {31.6 - $sum}] 1e-2]
} -result {0 1 1 1 1 1}

test split-signs {ff: OTA -0.3 +- 0.4 mV, comparator 2.0 +- 2.5 mV} -body {
    lassign [run_split $known ff] status output
    set ota [expr {0.3 + 0.4 * $three}]
    set comparator [expr {2.0 + 2.5 * $three}]
    list $status [near [figure $output ff.ota_worst_mv] $ota 1e-3] \
         [near [figure $output ff.comparator_worst_mv] $comparator 1e-3] \
         [near [figure $output ff.split_mv] [expr {3.2 * $ota + $comparator + 9.0}] 1e-2]
} -result {0 1 1 1}

test split-short {29 comparator samples fail} -body {
    set folder [file join $work short]
    write_samples $folder tt ota ota_offset_mv 0.2 0.5
    write_samples $folder tt comparator offset_mv -1.0 3.0 29
    lindex [run_split $folder tt] 0
} -result 1

test split-garbled {a sample that printed nan fails} -body {
    set folder [file join $work garbled]
    write_samples $folder tt ota ota_offset_mv 0.2 0.5 30 {7 nan}
    write_samples $folder tt comparator offset_mv -1.0 3.0
    lindex [run_split $folder tt] 0
} -result 1

test split-missing-corner {a corner that was not run fails} -body {
    lindex [run_split $known {tt ss}] 0
} -result 1

cleanupTests
