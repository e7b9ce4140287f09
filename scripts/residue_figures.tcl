#!/usr/bin/env tclsh
# Figures of the residue bench from residue.txt in a run folder.
#
# Usage: tclsh scripts/residue_figures.tcl ?RUN_FOLDER?   (default: $SIGNOFF_DIR)

namespace eval residue {
    # redundancy margin (2 - beta)/beta * Vref at beta = 1.9
    variable margin 0.0316
    variable columns {vin vs vhold v1 v1early comp fbit vdd}
    variable chord_ends {0.02 0.55}
}

proc residue::fail {message} {
    puts stderr "residue_figures: $message"
    exit 1
}

proc residue::read_records {path} {
    variable columns
    if {![file readable $path]} { fail "no record file $path" }
    set f [open $path r]
    set lines [split [string trim [read $f]] "\n"]
    close $f
    if {[regexp -all -inline {\S+} [lindex $lines 0]] ne $columns} {
        fail "$path does not start with the columns $columns"
    }
    set records {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $columns]} { fail "line $number of $path is '$line'" }
        foreach value $values {
            if {![string is double -strict $value]} { fail "line $number of $path holds '$value'" }
        }
        set record {}
        foreach name $columns value $values { dict set record $name $value }
        lappend records $record
    }
    if {[llength $records] < 9} { fail "$path holds [llength $records] inputs, fewer than nine" }
    return $records
}

# the record whose input lies within 5 mV of a set level
proc residue::find {records level} {
    foreach record $records {
        if {abs([dict get $record vin] - $level) < 0.005} { return $record }
    }
    fail "no input at [format %+.3f $level] V"
}

# slope and intercept of the first residue against the sampled input through two records
proc residue::chord {a b} {
    set dv [expr {[dict get $b vs] - [dict get $a vs]}]
    if {abs($dv) < 0.1} { fail "chord inputs sampled only [format %.4f $dv] V apart" }
    set slope [expr {([dict get $b v1] - [dict get $a v1]) / $dv}]
    return [list $slope [expr {[dict get $a v1] - $slope * [dict get $a vs]}]]
}

proc residue::figures {folder} {
    variable margin
    variable chord_ends
    set records [read_records [file join $folder residue.txt]]
    lassign $chord_ends near far

    # every record forced the bit of its input's sign, and the decision is a clean logic level
    foreach record $records {
        set vin [dict get $record vin]
        if {abs($vin) < 0.005} { fail "input [format %.4f $vin] V lies too near zero to force a bit" }
        if {[dict get $record fbit] != ($vin > 0)} { fail "forced bit [dict get $record fbit] for input [format %+.3f $vin] V" }
        set level [expr {[dict get $record comp] / [dict get $record vdd]}]
        if {$level > 0.2 && $level < 0.8} { fail "no decision for input [format %+.3f $vin] V (comparator output at [format %.2f $level] of the supply)" }
        if {abs([dict get $record vs] - $vin) > 0.1 * abs($vin) + 0.005} {
            fail "input [format %+.3f $vin] V sampled as [format %+.4f [dict get $record vs]] V"
        }
    }

    # bit-1 chord through +0.02 V and +0.55 V, bit-0 chord through -0.02 V and -0.55 V
    lassign [chord [find $records $near] [find $records $far]] gain offset
    lassign [chord [find $records -$far] [find $records -$near]] gain0 offset0

    # largest distance of the inner residues from their own side's chord
    set bend 0.0
    foreach record $records {
        set vin [dict get $record vin]
        if {abs($vin) <= $near + 0.005 || abs($vin) >= $far - 0.005} continue
        if {$vin > 0} {
            set distance [expr {[dict get $record v1] - ($gain * [dict get $record vs] + $offset)}]
        } else {
            set distance [expr {[dict get $record v1] - ($gain0 * [dict get $record vs] + $offset0)}]
        }
        if {abs($distance) > abs($bend)} { set bend $distance }
    }

    # hold gain, chord of the held values through the outer inputs
    set high [find $records $far]
    set low [find $records -$far]
    set hold_gain [expr {([dict get $high vhold] - [dict get $low vhold]) / ([dict get $high vs] - [dict get $low vs])}]

    # decisions of the wrong sign outside the redundancy margin
    set wrong 0
    foreach record $records {
        set vs [dict get $record vs]
        if {abs($vs) <= $margin} continue
        set bit [expr {[dict get $record comp] > 0.5 * [dict get $record vdd]}]
        if {$bit != ($vs > 0)} { incr wrong }
    }

    # how far the residue still moved in the last 15 ns before Ch captured it
    set settle 0.0
    foreach record $records {
        set movement [expr {abs([dict get $record v1] - [dict get $record v1early])}]
        if {$movement > $settle} { set settle $movement }
    }

    puts [format "gain = %.6f" $gain]
    puts [format "gain_bit0 = %.6f" $gain0]
    puts [format "chord_mismatch_pct = %.4f" [expr {100.0 * ($gain0 / $gain - 1.0)}]]
    puts [format "bend_mv = %.4f" [expr {1000.0 * abs($bend)}]]
    puts [format "bend_signed_mv = %.4f" [expr {1000.0 * $bend}]]
    puts [format "hold_gain = %.6f" $hold_gain]
    puts "wrong_decisions = $wrong"
    puts [format "settle_mv = %.4f" [expr {1000.0 * $settle}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] > 1} { residue::fail "usage: residue_figures.tcl ?RUN_FOLDER?" }
    if {[llength $argv] == 1} {
        set folder [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set folder $env(SIGNOFF_DIR)
    } else {
        residue::fail "no run folder given and SIGNOFF_DIR is not set"
    }
    residue::figures $folder
}
