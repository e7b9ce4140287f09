# Tests of scripts/residue_figures.tcl on records built from tests/cases/residue_cases.tcl.

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests cases residue_cases.tcl]
set work [file join $root build tests residue]
file delete -force $work
file mkdir $work

proc run_text {name text} {
    global root work
    set folder [file join $work $name]
    file mkdir $folder
    if {$text ne ""} {
        set f [open [file join $folder residue.txt] w]
        puts $f $text
        close $f
    }
    set status [catch {exec tclsh [file join $root scripts residue_figures.tcl] $folder 2>@1} output]
    if {$status} { return "failed: $output" }
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set figures $name $value }
    }
    return $figures
}

proc figure {figures name} { format %.4f [dict get $figures $name] }

test known-linear {ideal steps at 1.9 on both sides} -body {
    set f [run_text linear [residue_record]]
    list [figure $f gain] [figure $f gain_bit0] [figure $f chord_mismatch_pct] [figure $f bend_mv] [figure $f hold_gain] [dict get $f wrong_decisions]
} -result {1.9000 1.9000 0.0000 0.0000 0.9800 0}

test known-gains {bit-0 side at 1.88 against 1.9} -body {
    set f [run_text gains [residue_record gain0 1.88]]
    list [figure $f gain] [figure $f gain_bit0] [figure $f chord_mismatch_pct]
} -result {1.9000 1.8800 -1.0526}

test known-bend {1.5 mV below the chord at +0.33 V, 0.4 mV at +0.20 V} -body {
    set f [run_text bend [residue_record errors {0.33 -0.0015 0.20 -0.0004}]]
    list [figure $f gain] [figure $f bend_mv] [figure $f bend_signed_mv]
} -result {1.9000 1.5000 -1.5000}

test worst-first {larger distance above the chord on the first inner input} -body {
    set f [run_text worst_first [residue_record errors {0.10 0.0007 0.45 -0.0003}]]
    list [figure $f bend_mv] [figure $f bend_signed_mv]
} -result {0.7000 0.7000}

test worst-last {larger distance below the chord on the last inner input} -body {
    set f [run_text worst_last [residue_record errors {0.10 0.0003 0.45 -0.0007}]]
    list [figure $f bend_mv] [figure $f bend_signed_mv]
} -result {0.7000 -0.7000}

test bend-bit0 {an inner bit-0 residue is measured against the bit-0 chord} -body {
    set f [run_text bend_bit0 [residue_record gain0 1.88 errors {-0.33 0.0009}]]
    list [figure $f bend_mv] [figure $f bend_signed_mv]
} -result {0.9000 0.9000}

test settle-none {a residue that no longer moves gives no settling} -body {
    set f [run_text settle_none [residue_record]]
    figure $f settle_mv
} -result 0.0000

test settle-first {0.8 mV of movement at -0.55 V, 0.3 mV at +0.33 V} -body {
    set f [run_text settle_first [residue_record moves {-0.55 0.0008 0.33 0.0003}]]
    list [figure $f settle_mv] [figure $f gain]
} -result {0.8000 1.9000}

test settle-last {0.3 mV at -0.55 V, 0.8 mV of the other sign at +0.33 V} -body {
    set f [run_text settle_last [residue_record moves {-0.55 0.0003 0.33 -0.0008}]]
    figure $f settle_mv
} -result 0.8000

test chord-end-error {an error on a chord end tilts the chord} -body {
    set f [run_text chord_end [residue_record errors {0.55 0.0053}]]
    figure $f gain
} -result 1.9100

test wrong-decision {a flipped decision at +0.10 V counts, one at +0.02 V does not} -body {
    set f [run_text wrong [residue_record flips {0.10 0.02}]]
    dict get $f wrong_decisions
} -result 1

test wrong-decision-negative {a flipped decision at -0.04 V counts} -body {
    set f [run_text wrong_negative [residue_record flips {-0.04}]]
    dict get $f wrong_decisions
} -result 1

test undecided {a comparator output at half supply fails} -body {
    run_text undecided [residue_record undecided {0.33}]
} -match glob -result {failed: *no decision*}

test missing-end {no +0.55 V input fails} -body {
    run_text missing_end [residue_record drop {0.55}]
} -match glob -result {failed: *no input at +0.550 V*}

test too-few {eight inputs fail} -body {
    run_text too_few [residue_record drop {0.10 -0.10 0.45 0.04}]
} -match glob -result {failed: *fewer than nine*}

test missing-file {no record file fails} -body {
    run_text missing ""
} -match glob -result {failed: *no record file*}

test garbled {a garbled line fails} -body {
    run_text garbled "[residue_record]\nbroken"
} -match glob -result {failed: *broken*}

test wrong-header {a file with other columns fails} -body {
    run_text header [string map {"vhold v1 v1early" "vhold v1early v1"} [residue_record]]
} -match glob -result {failed: *columns*}

cleanupTests
