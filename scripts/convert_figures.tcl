#!/usr/bin/env tclsh
# Figures of the convert bench from convert.dat, convert_chord.txt and convert_power.txt in a run
# folder.
#
# Usage: tclsh scripts/convert_figures.tcl ?RUN_FOLDER?   (default: $SIGNOFF_DIR)
# Prints one "name = value" line a figure; exits 1 with a reason when an input is missing,
# garbled or shows a conversion that did not happen as the bench planned.

namespace eval convert {
    variable clock_ns  [expr {1e3 / 4.25}]
    variable threshold 0.8
    variable lsb_per_volt [expr {4096.0 / 1.2}]
    variable conversions 7
}

proc convert::fail {message} {
    puts stderr "convert_figures: $message"
    exit 1
}

# columns by name, every row numeric and complete
proc convert::read_data {path} {
    if {![file readable $path]} { fail "no data file $path" }
    set f [open $path r]
    set lines [split [string trim [read $f]] "\n"]
    close $f
    if {[llength $lines] < 3} { fail "data file $path has no rows" }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set columns {}
    set index 0
    foreach name $names {
        regsub {^v\((.*)\)$} $name {\1} name
        dict set columns [string tolower $name] $index
        incr index
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} { fail "line $number of $path has [llength $values] fields, not [llength $names]" }
        foreach value $values {
            if {![string is double -strict $value]} { fail "line $number of $path holds '$value'" }
        }
        lappend rows $values
    }
    return [list $columns $rows]
}

proc convert::column {columns name} {
    if {![dict exists $columns $name]} { fail "data has no column $name" }
    return [dict get $columns $name]
}

# the deck's readings of the chord conversions: level, input, sampled input, first residue at
# capture, and the SAMPLE and capture times
proc convert::read_chord {path} {
    if {![file readable $path]} { fail "no chord file $path" }
    set f [open $path r]
    set lines [split [string trim [read $f]] "\n"]
    close $f
    set columns {level vin vs v1 tsample tcapture}
    if {[regexp -all -inline {\S+} [lindex $lines 0]] ne $columns} { fail "$path does not start with the columns $columns" }
    set chord {}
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
        dict set chord [dict get $record level] $record
    }
    foreach level {3 5} {
        if {![dict exists $chord $level]} { fail "$path has no reading of conversion $level" }
    }
    if {[dict size $chord] != 2} { fail "$path holds [dict size $chord] readings, not 2" }
    return $chord
}

proc convert::read_power {path} {
    if {![file readable $path]} { fail "no power file $path" }
    set f [open $path r]
    set text [read $f]
    close $f
    set values {}
    foreach name {v_avdd i_avdd v_vrefp i_vrefp v_vrefn i_vrefn v_vcm i_vcm} {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)\\s*$" $text -> value] || ![string is double -strict $value]} {
            fail "power file $path has no value for $name"
        }
        dict set values $name $value
    }
    return $values
}

# rising (+1) or falling (-1) crossings of the threshold, as row indices after the edge
proc convert::edges {rows col direction} {
    variable threshold
    set found {}
    set last [expr {[lindex $rows 0 $col] > $threshold}]
    set i 0
    foreach row $rows {
        set level [expr {[lindex $row $col] > $threshold}]
        if {$direction > 0 && $level && !$last} { lappend found $i }
        if {$direction < 0 && !$level && $last} { lappend found $i }
        set last $level
        incr i
    }
    return $found
}

# the row nearest a time, within 20 ns
proc convert::nearest {rows tcol time} {
    set best 0
    set distance Inf
    set i 0
    foreach row $rows {
        set d [expr {abs([lindex $row $tcol] - $time)}]
        if {$d < $distance} {
            set distance $d
            set best $i
        }
        incr i
    }
    if {$distance > 20e-9} { fail "no data within 20 ns of [format %.4g $time] s" }
    return $best
}

proc convert::at {rows tcol col time} {
    return [lindex $rows [nearest $rows $tcol $time] $col]
}

proc convert::word {row columns prefix width} {
    variable threshold
    set value 0
    for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} {
        set value [expr {2 * $value + ([lindex $row [column $columns $prefix$bit]] > $threshold)}]
    }
    return $value
}

proc convert::figures {folder} {
    variable clock_ns
    variable lsb_per_volt
    variable conversions
    lassign [read_data [file join $folder convert.dat]] columns rows
    set power [read_power [file join $folder convert_power.txt]]
    set chord [read_chord [file join $folder convert_chord.txt]]
    set tcol [column $columns time]
    set clock [expr {$clock_ns * 1e-9}]

    # every conversion gives exactly one DONE
    set done_rises [edges $rows [column $columns done] 1]
    if {[llength $done_rises] != $conversions} {
        fail "[llength $done_rises] DONE pulses, not $conversions"
    }
    set sample_falls [edges $rows [column $columns xdut.sample] -1]
    set conversion {}
    foreach rise $done_rises {
        set t_done [lindex $rows $rise $tcol]

        # code in the middle of the DONE cycle
        set row [lindex $rows [nearest $rows $tcol [expr {$t_done + $clock / 2.0}]]]
        if {[lindex $row [column $columns done]] <= 0.8} { fail "DONE at [format %.4g $t_done] s lasts under half a cycle" }

        # its sampling edge lies 17 cycles before DONE rises
        set t_sample ""
        foreach fall $sample_falls {
            set t [lindex $rows $fall $tcol]
            if {$t < $t_done - 16.5 * $clock && $t > $t_done - 17.5 * $clock} { set t_sample $t }
        }
        if {$t_sample eq ""} { fail "no sampling edge 17 cycles before DONE at [format %.4g $t_done] s" }
        set before [expr {$t_sample - 15e-9}]
        lappend conversion [dict create \
            done $t_done \
            sample $t_sample \
            code [word $row $columns dout 12] \
            raw [word $row $columns raw 16] \
            vin [at $rows $tcol [column $columns vin] $before]]
    }

    # the five levels go back to back, 17 cycles apart
    for {set i 1} {$i < 5} {incr i} {
        set gap [expr {([dict get [lindex $conversion $i] done] - [dict get [lindex $conversion [expr {$i - 1}]] done]) / $clock}]
        if {abs($gap - 17.0) > 0.25} { fail "conversions [expr {$i}] and [expr {$i + 1}] are [format %.2f $gap] cycles apart, not 17" }
    }

    # endpoint line through the outer levels
    lassign [lrange $conversion 0 4] c1 c2 c3 c4 c5
    set x1 [dict get $c1 vin]
    set x5 [dict get $c5 vin]
    if {abs($x5 - $x1) < 0.1} { fail "the outer levels lie [format %.3g [expr {$x5 - $x1}]] V apart" }
    set slope [expr {([dict get $c5 code] - [dict get $c1 code]) / ($x5 - $x1)}]
    set worst 0.0
    foreach c [list $c2 $c3 $c4] {
        set line [expr {[dict get $c1 code] + $slope * ([dict get $c vin] - $x1)}]
        set error [expr {abs([dict get $c code] - $line)}]
        if {$error > $worst} { set worst $error }
    }
    set offset [expr {[dict get $c1 code] + $slope * (0.0 - $x1) - 2048.0}]
    set gain [expr {100.0 * ($slope / $lsb_per_volt - 1.0)}]

    # radix estimate against the chord of the +0.02 V and +0.55 V first residues, read by the
    # deck where Ch captures them, about one cycle after their own SAMPLE fell
    set last [lindex $rows end]
    if {[lindex $last [column $columns calfail]] > 0.8} { fail "CALFAIL is high" }
    set radix_word [word $last $columns radix 9]
    set radix [expr {1.84 * pow(1.0005, $radix_word / 4.0)}]
    foreach c [list $c3 $c5] level {3 5} {
        if {!([dict get $c raw] & 0x8000)} { fail "a chord conversion took the first bit 0" }
        set reading [dict get $chord $level]
        if {abs([dict get $reading tsample] - [dict get $c sample]) > 20e-9} {
            fail "the chord reading of conversion $level follows a SAMPLE at [format %.4g [dict get $reading tsample]] s, not that of its DONE"
        }
        set delay [expr {([dict get $reading tcapture] - [dict get $reading tsample]) / $clock}]
        if {$delay < 0.9 || $delay > 1.2} { fail "conversion $level's first residue captured [format %.2f $delay] cycles after SAMPLE fell" }
        if {abs([dict get $reading vin] - [dict get $c vin]) > 0.002} { fail "conversion $level's chord input differs from its pin input" }
    }
    set low [dict get $chord 3]
    set high [dict get $chord 5]
    set dvs [expr {[dict get $high vs] - [dict get $low vs]}]
    if {abs($dvs) < 0.1} { fail "the chord inputs lie [format %.3g $dvs] V apart" }
    set measured [expr {([dict get $high v1] - [dict get $low v1]) / $dvs}]
    set radix_error [expr {100.0 * ($radix / $measured - 1.0)}]

    # wakes against the +0.33 V code before power-down
    set wake [expr {[dict get [lindex $conversion 5] code] - [dict get $c4 code]}]
    set wake_half [expr {[dict get [lindex $conversion 6] code] - [dict get $c4 code]}]

    # power delivered by AVDD, VREFP, VREFN and VCM
    set watts 0.0
    foreach pin {avdd vrefp vrefn vcm} {
        set watts [expr {$watts - [dict get $power v_$pin] * [dict get $power i_$pin]}]
    }

    set codes {}
    foreach c $conversion { lappend codes [dict get $c code] }
    puts "codes: $codes"
    puts [format "dc_error_lsb = %.4f" $worst]
    puts [format "offset_lsb = %.3f" $offset]
    puts [format "gain_error_pct = %.4f" $gain]
    puts [format "radix = %.6f" $radix]
    puts [format "residue_gain = %.6f" $measured]
    puts [format "radix_error_pct = %.4f" $radix_error]
    puts [format "wake_error_lsb = %d" $wake]
    puts [format "wake_half_error_lsb = %d" $wake_half]
    puts [format "power_mw = %.4f" [expr {$watts * 1e3}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set folder [lindex $argv 0]
    if {$folder eq ""} {
        if {![info exists env(SIGNOFF_DIR)]} { convert::fail "no run folder given and SIGNOFF_DIR is unset" }
        set folder $env(SIGNOFF_DIR)
    }
    convert::figures $folder
}
