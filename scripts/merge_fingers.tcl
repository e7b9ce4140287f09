#!/usr/bin/env tclsh
# Merges the parallel fingers of Magic's extracted core into one multiplied device each.
#
# Usage: tclsh scripts/merge_fingers.tcl EXTRACTED OUTPUT
# Exits 1 with a reason when the input is missing or holds a line it cannot read.

namespace eval fingers {
    variable mos_pattern {^sky130_fd_pr__[np]fet_}
    variable mos_keys {w l ad as pd ps}
}

proc fingers::fail {message} {
    puts stderr "merge_fingers: $message"
    exit 1
}

proc fingers::read_lines {path} {
    if {![file readable $path]} { fail "no netlist $path" }
    set f [open $path r]
    set text [read $f]
    close $f
    set lines {}
    foreach line [split $text "\n"] {
        if {[string match "+*" $line]} {
            if {![llength $lines]} { fail "$path begins with a continuation line" }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# name, terminals and sizes of a transistor line, or "" for any other line
proc fingers::transistor {line number} {
    variable mos_pattern
    variable mos_keys
    set tokens [regexp -all -inline {\S+} $line]
    if {![string match -nocase "x*" [lindex $tokens 0]] || ![regexp $mos_pattern [lindex $tokens 5]]} {
        return ""
    }
    set device [dict create name [lindex $tokens 0] d [lindex $tokens 1] g [lindex $tokens 2] \
                    s [lindex $tokens 3] b [lindex $tokens 4] model [lindex $tokens 5]]
    foreach token [lrange $tokens 6 end] {
        if {![regexp {^([a-z]+)=(\S+)$} [string tolower $token] -> key value]} {
            fail "line $number holds '$token'"
        }
        if {$key ni $mos_keys} { fail "line $number has parameter $key, which the merge does not carry" }
        if {![string is double -strict $value] || $value < 0} { fail "line $number gives $key as '$value'" }
        dict set device $key $value
    }
    foreach key $mos_keys {
        if {![dict exists $device $key]} { fail "line $number has no $key" }
    }
    if {[dict get $device w] <= 0 || [dict get $device l] <= 0} { fail "line $number has a zero size" }
    return $device
}

# Fingers are parallel when model, gate, bulk, size and the pair of diffusion nets agree. A finger
# drawn the other way round brings its drain area and perimeter to the source side. The merged
# device gets mult as well as m, because the kit divides its mismatch terms by sqrt(l w mult), so
# one draw keeps the spread of the fingers' separate draws.
proc fingers::merge {lines} {
    set groups {}
    set order {}
    set number 0
    set subckt 0
    foreach line $lines {
        incr number
        if {[regexp -nocase {^\.subckt\s} $line]} { incr subckt }
        set device [transistor $line $number]
        if {$device eq ""} {
            lappend order [list line $line]
            continue
        }
        set pair [lsort [list [dict get $device d] [dict get $device s]]]
        set key [list [dict get $device model] [dict get $device g] [dict get $device b] \
                     [dict get $device w] [dict get $device l] $pair]
        if {![dict exists $groups $key]} {
            dict set groups $key [dict merge $device {count 0 sum_ad 0.0 sum_as 0.0 sum_pd 0.0 sum_ps 0.0}]
            lappend order [list group $key]
        }
        set group [dict get $groups $key]
        if {[dict get $device d] eq [dict get $group d]} {
            set drain_side {ad pd}
            set source_side {as ps}
        } else {
            set drain_side {as ps}
            set source_side {ad pd}
        }
        foreach to {ad pd} from $drain_side { dict set group sum_$to [expr {[dict get $group sum_$to] + [dict get $device $from]}] }
        foreach to {as ps} from $source_side { dict set group sum_$to [expr {[dict get $group sum_$to] + [dict get $device $from]}] }
        dict incr group count
        dict set groups $key $group
    }
    if {$subckt != 1} { fail "the netlist holds $subckt subcircuits, not one" }
    if {![dict size $groups]} { fail "the netlist holds no transistor" }

    set out {}
    foreach item $order {
        lassign $item kind value
        if {$kind eq "line"} {
            lappend out $value
            continue
        }
        set group [dict get $groups $value]
        set count [dict get $group count]
        set line [join [list [dict get $group name] [dict get $group d] [dict get $group g] \
                            [dict get $group s] [dict get $group b] [dict get $group model]]]
        foreach key {ad pd as ps} {
            append line [format " %s=%.6g" $key [expr {[dict get $group sum_$key] / $count}]]
        }
        append line [format " w=%s l=%s mult=%d m=%d" [dict get $group w] [dict get $group l] $count $count]
        lappend out $line
    }
    return $out
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} { fingers::fail "usage: merge_fingers.tcl EXTRACTED OUTPUT" }
    lassign $argv input output
    set merged [fingers::merge [fingers::read_lines $input]]
    file mkdir [file dirname $output]
    set f [open $output w]
    puts $f "* [file tail $input] with parallel fingers merged by scripts/merge_fingers.tcl"
    puts -nonewline $f [join $merged "\n"]
    close $f
}
