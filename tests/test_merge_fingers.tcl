# Tests of scripts/merge_fingers.tcl on the netlists in tests/cases/fingers, and an ngspice check
# that a merged device carries the current and charge of its fingers.

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases fingers]
set work [file join $root build tests fingers]
file delete -force $work
file mkdir $work

set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set kit [file join $pdk sky130A libs.tech combined sky130.lib.spice]

proc merge {name} {
    global root cases work
    set output [file join $work $name]
    set status [catch {exec tclsh [file join $root scripts merge_fingers.tcl] \
                           [file join $cases $name] $output 2>@1} message]
    if {$status} { return [list failed $message] }
    set f [open $output]
    set text [read $f]
    close $f
    return [list merged $text]
}

# one device line by name, as a dictionary of its nets and parameters
proc device {text name} {
    foreach line [split $text "\n"] {
        set tokens [regexp -all -inline {\S+} $line]
        if {[lindex $tokens 0] ne $name} continue
        set device [dict create nets [lrange $tokens 1 4] model [lindex $tokens 5]]
        foreach token [lrange $tokens 6 end] {
            lassign [split $token =] key value
            dict set device $key $value
        }
        return $device
    }
    return ""
}

proc close_to {a b} { expr {abs($a - $b) <= 1e-5 * max(abs($a), abs($b), 1e-12)} }

proc check {device nets ad as pd ps count} {
    if {$device eq ""} { return "no such device" }
    set found [list [dict get $device nets] [dict get $device ad] [dict get $device as] \
                   [dict get $device pd] [dict get $device ps] [dict get $device mult] [dict get $device m]]
    if {[dict get $device nets] ne $nets} { return "nets $found" }
    foreach key {ad as pd ps} expected [list $ad $as $pd $ps] {
        if {![close_to [dict get $device $key] $expected]} { return "$key $found" }
    }
    if {[dict get $device mult] != $count || [dict get $device m] != $count} { return "count $found" }
    return ok
}

proc transistors {text} {
    llength [regexp -all -inline -line {^X\S+ .*sky130_fd_pr__[np]fet_\S+ .*$} $text]
}

test fingers-merged {three fingers, the middle one reversed, become one device of three} -body {
    lassign [merge fingers.spice] status text
    if {$status ne "merged"} { return $text }
    check [device $text X0] {A G S1 VSS} [expr {2.0 / 3}] [expr {2.2 / 3}] [expr {14.0 / 3}] [expr {15.4 / 3}] 3
} -result ok

test fingers-reversed-first {with the reversed finger first, its orientation is kept} -body {
    lassign [merge reversed.spice] status text
    if {$status ne "merged"} { return $text }
    check [device $text X1] {S1 G A VSS} [expr {2.2 / 3}] [expr {2.0 / 3}] [expr {15.4 / 3}] [expr {14.0 / 3}] 3
} -result ok

test fingers-apart {length, model, gate and width keep devices apart} -body {
    lassign [merge fingers.spice] status text
    if {$status ne "merged"} { return $text }
    set result [list [transistors $text]]
    foreach name {X3 X4 X5 X6} {
        lappend result [check [device $text $name] [dict get [device $text $name] nets] 0.3 0.3 2 2 1]
    }
    lappend result [expr {[device $text X1] eq "" && [device $text X2] eq ""}]
    set result
} -result {5 ok ok ok ok 1}

test fingers-passive {capacitors and the MIM pass unchanged} -body {
    lassign [merge fingers.spice] status text
    if {$status ne "merged"} { return $text }
    list [regexp -line {^X7 B VSS sky130_fd_pr__cap_mim_m3_1 l=6 w=6$} $text] \
         [regexp -line {^C0 A VSS 1.5e-15$} $text] [regexp -line {^C1 S1 G 2e-16$} $text] \
         [regexp -line {^\.ends cell$} $text]
} -result {1 1 1 1}

test fingers-no-width {a transistor without its width fails} -body {
    lindex [merge no_width.spice] 0
} -result failed

test fingers-garbled {a width that is no number fails} -body {
    lindex [merge garbled.spice] 0
} -result failed

test fingers-parameter {a parameter that the merge does not carry fails} -body {
    lindex [merge fingers_param.spice] 0
} -result failed

test fingers-no-transistor {a netlist without transistors fails} -body {
    lindex [merge no_transistor.spice] 0
} -result failed

test fingers-missing {a missing netlist fails} -body {
    lindex [merge absent.spice] 0
} -result failed

# DC current and drain admittance at 1 GHz of the fingers and of the merged cell, side by side
test fingers-ngspice {the merged cell draws the current and charge of its fingers} -body {
    lassign [merge fingers.spice] status text
    if {$status ne "merged"} { return $text }
    set f [open [file join $cases fingers.spice]]
    set original [read $f]
    close $f
    regsub -all {\.subckt cell } $text {.subckt merged } text
    regsub -all {\.ends cell} $text {.ends merged} text
    set deck [file join $work fingers.sp]
    set f [open $deck w]
    puts $f "fingers against merged"
    puts $f ".lib $kit tt"
    puts $f $original
    puts $f $text
    puts $f {
vg g 0 0.9
vb b 0 0.9
vdd vdd 0 1.8
va1 a1 0 dc 0.9 ac 1
va2 a2 0 dc 0.9 ac 1
x1 a1 b g 0 vdd 0 cell
x2 a2 b g 0 vdd 0 merged
.control
op
let i1 = i(va1)
let i2 = i(va2)
echo "dc $&i1 $&i2"
ac lin 1 1g 1g
let y1 = imag(i(va1))
let y2 = imag(i(va2))
echo "ac $&y1 $&y2"
.endc
.end}
    close $f
    set status [catch {exec ngspice -b $deck 2>@1} output]
    if {$status} { return "ngspice: $output" }
    if {![regexp -line {^dc (\S+) (\S+)$} $output -> i1 i2] || ![regexp -line {^ac (\S+) (\S+)$} $output -> y1 y2]} {
        return "no result in: $output"
    }
    list [expr {abs($i1) > 1e-5}] [close_to $i1 $i2] [expr {abs($y1) > 1e-6}] [close_to $y1 $y2]
} -result {1 1 1 1}

# Under mismatch, 400 merged cells must spread like 400 cells of four separate fingers. A merged
# device without mult would spread twice as wide, because its one draw keeps a finger's sigma.
test fingers-mismatch {a merged device keeps the current spread of its separate fingers} -body {
    lassign [merge four.spice] status text
    if {$status ne "merged"} { return $text }
    if {[transistors $text] != 1} { return "[transistors $text] transistors after the merge" }
    set f [open [file join $cases four.spice]]
    set original [read $f]
    close $f
    regsub -all {\.subckt cell } $text {.subckt merged } text
    regsub -all {\.ends cell} $text {.ends merged} text
    set count 400
    set deck [file join $work mismatch.sp]
    set f [open $deck w]
    puts $f "merged fingers under mismatch"
    puts $f ".lib $kit tt_mm"
    puts $f ".option seed=1"
    puts $f $original
    puts $f $text
    puts $f "vg g 0 0.9"
    puts $f "vd d 0 0.9"
    set prints {}
    for {set k 0} {$k < $count} {incr k} {
        puts $f "vf$k d df$k 0"
        puts $f "xf$k df$k g 0 cell"
        puts $f "vm$k d dm$k 0"
        puts $f "xm$k dm$k g 0 merged"
        lappend prints "print i(vf$k) i(vm$k)"
    }
    puts $f ".control\nop\n[join $prints \n]\n.endc\n.end"
    close $f
    set status [catch {exec ngspice -b $deck 2>@1} output]
    if {$status} { return "ngspice: $output" }
    set spread {}
    foreach kind {f m} {
        set values [regexp -all -inline -line "^i\\(v$kind\\d+\\) = (\\S+)\$" $output]
        set currents {}
        foreach {line value} $values { lappend currents $value }
        if {[llength $currents] != $count} { return "[llength $currents] currents of kind $kind" }
        set mean [expr {[tcl::mathop::+ {*}$currents] / $count}]
        set square 0.0
        foreach value $currents { set square [expr {$square + ($value - $mean) ** 2}] }
        lappend spread [expr {sqrt($square / $count) / abs($mean)}]
    }
    lassign $spread fingers merged
    if {$fingers < 0.01} { return "the fingers spread by [format %.4f $fingers] only: no mismatch" }
    set ratio [expr {$merged / $fingers}]
    expr {$ratio > 0.8 && $ratio < 1.25 ? "ok" : "spread ratio [format %.3f $ratio]"}
} -result ok

cleanupTests
