# Tests of scripts/convert_figures.tcl on records built from tests/cases/convert_cases.tcl.

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests cases convert_cases.tcl]
set work [file join $root build tests convert]
file delete -force $work
file mkdir $work

set clock [expr {1e-6 / 4.25}]

proc bits {value width prefix} {
    set out {}
    for {set b [expr {$width - 1}]} {$b >= 0} {incr b -1} {
        dict set out $prefix$b [expr {(($value >> $b) & 1) ? 1.8 : 0.0}]
    }
    return $out
}

# rows around each event: sampling edge, DONE cycle; signals are piecewise constant between the
# rows, as on the bench's 10 ns grid; the chord readings of conversions 3 and 5 go to their own
# file, captured a chord delay (in cycles) after SAMPLE falls
proc write_case {folder record {gaps {}} {chord_delay 1.02} {chord_order {3 5}}} {
    global clock
    file mkdir $folder
    set names [list time v(xdut.sample) v(done) v(busy) v(calfail)]
    for {set b 11} {$b >= 0} {incr b -1} { lappend names v(dout$b) }
    for {set b 15} {$b >= 0} {incr b -1} { lappend names v(raw$b) }
    for {set b 8} {$b >= 0} {incr b -1} { lappend names v(radix$b) }
    lappend names vin

    set n [llength [dict get $record codes]]
    set samples {}
    set times {}
    for {set i 0} {$i < $n} {incr i} {
        set t_sample [expr {48.95e-6 + 17.0 * $i * $clock + ($i >= 5 ? 10e-6 * ($i - 4) : 0.0)}]
        if {[dict exists $gaps $i]} { set t_sample [expr {$t_sample + [dict get $gaps $i] * $clock}] }
        lappend samples $t_sample
        foreach t [list [expr {$t_sample - 40e-9}] [expr {$t_sample - 15e-9}] [expr {$t_sample + 5e-9}] \
                       [expr {$t_sample + 17.0 * $clock - 5e-9}] \
                       [expr {$t_sample + 17.0 * $clock + 5e-9}] [expr {$t_sample + 17.5 * $clock}] \
                       [expr {$t_sample + 18.0 * $clock + 5e-9}]] {
            lappend times $t
        }
    }

    set rows {}
    foreach t [lsort -real -unique $times] {
        set sample 0.0
        set done 0.0
        set code 0
        set raw 0
        set vin 0.0
        for {set i 0} {$i < $n} {incr i} {
            set t_sample [lindex $samples $i]
            set t_done [expr {$t_sample + 17.0 * $clock}]
            if {$t >= $t_sample - $clock && $t < $t_sample} { set sample 1.8 }
            if {$t >= $t_sample - $clock} { set vin [lindex [dict get $record vin] $i] }
            if {$t >= $t_done && $t < $t_done + $clock} { set done 1.8 }
            if {$t >= $t_done} {
                set code [lindex [dict get $record codes] $i]
                set raw [lindex [dict get $record raws] $i]
            }
        }
        set values [dict merge [bits $code 12 dout] [bits $raw 16 raw] [bits [dict get $record radix] 9 radix]]
        set row [list $t $sample $done 1.8 [expr {[dict get $record calfail] ? 1.8 : 0.0}]]
        for {set b 11} {$b >= 0} {incr b -1} { lappend row [dict get $values dout$b] }
        for {set b 15} {$b >= 0} {incr b -1} { lappend row [dict get $values raw$b] }
        for {set b 8} {$b >= 0} {incr b -1} { lappend row [dict get $values radix$b] }
        lappend row $vin
        lappend rows [join $row " "]
    }
    set f [open [file join $folder convert.dat] w]
    puts $f [join $names " "]
    puts $f [join $rows "\n"]
    close $f
    set f [open [file join $folder convert_power.txt] w]
    dict for {name value} [dict get $record power] { puts $f "$name = $value" }
    close $f
    set f [open [file join $folder convert_chord.txt] w]
    puts $f "level vin vs v1 tsample tcapture"
    foreach level $chord_order {
        set i [expr {$level - 1}]
        set t_sample [lindex $samples $i]
        puts $f [format "%d %.6f %.6f %.6f %.9e %.9e" $level [lindex [dict get $record vin] $i] \
                     [lindex [dict get $record vs] $i] [lindex [dict get $record v1] $i] \
                     $t_sample [expr {$t_sample + $chord_delay * $clock}]]
    }
    close $f
}

proc run_case {name {gaps {}}} {
    global cases work root
    set folder [file join $work $name]
    write_case $folder [dict get $cases $name] $gaps
    return [run_folder $folder]
}

proc run_folder {folder} {
    global root
    set status [catch {exec tclsh [file join $root scripts convert_figures.tcl] $folder 2>@1} output]
    return [list $status $output]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value]} { return missing }
    return $value
}

proc near {value expected tolerance} {
    return [expr {$value ne "missing" && abs($value - $expected) <= $tolerance}]
}

test known-dc {third level 3.745 LSB off the endpoint line} -body {
    lassign [run_case known] status output
    list $status [near [figure $output dc_error_lsb] 3.7455 0.001]
} -result {0 1}

test known-radix {radix word 257 against a chord gain of 1.9} -body {
    lassign [run_case known] status output
    set radix [expr {1.84 * pow(1.0005, 257 / 4.0)}]
    list [near [figure $output radix] $radix 1e-5] \
         [near [figure $output residue_gain] 1.9 1e-6] \
         [near [figure $output radix_error_pct] [expr {100.0 * ($radix / 1.9 - 1.0)}] 1e-3]
} -result {1 1 1}

test known-wake {wake codes 2 above and 3 below the settled code} -body {
    lassign [run_case known] status output
    list [figure $output wake_error_lsb] [figure $output wake_half_error_lsb]
} -result {2 -3}

test known-power {power from AVDD and the three reference pins} -body {
    lassign [run_case known] status output
    near [figure $output power_mw] 0.366 1e-4
} -result 1

test worst-low {largest error below the line on the second level} -body {
    lassign [run_case worst_low] status output
    set line [expr {171 + 3754.0 / 1.1 * 0.34}]
    near [figure $output dc_error_lsb] [expr {$line - 1326}] 0.001
} -result 1

test worst-high {largest error above the line on the fourth level} -body {
    lassign [run_case worst_high] status output
    set line [expr {171 + 3754.0 / 1.1 * 0.88}]
    near [figure $output dc_error_lsb] [expr {3180 - $line}] 0.001
} -result 1

test offset-gain {offset +10 LSB and gain +1.0476 %} -body {
    lassign [run_case offset_gain] status output
    list [near [figure $output offset_lsb] 10.0 0.01] \
         [near [figure $output gain_error_pct] [expr {100.0 * (3794.0 / 1.1 / (4096.0 / 1.2) - 1.0)}] 1e-3]
} -result {1 1}

test missing-done {six DONE pulses fail} -body {
    lindex [run_case missing_done] 0
} -result 1

test calfail {CALFAIL high fails} -body {
    lindex [run_case calfail] 0
} -result 1

test chord-bit {a chord conversion with first bit 0 fails} -body {
    lindex [run_case chord_bit] 0
} -result 1

test gap {a conversion that starts one cycle late fails} -body {
    lindex [run_case known {3 1}] 0
} -result 1

test missing-file {no data file fails} -body {
    set folder [file join $work empty]
    file mkdir $folder
    lindex [run_folder $folder] 0
} -result 1

test garbled {a garbled line fails} -body {
    set folder [file join $work garbled]
    write_case $folder [dict get $cases known]
    set f [open [file join $folder convert.dat] a]
    puts $f "1e-6 nan"
    close $f
    lindex [run_folder $folder] 0
} -result 1

test chord-order {the chord readings listed high level first give the same gain} -body {
    set folder [file join $work chord_order]
    write_case $folder [dict get $cases known] {} 1.02 {5 3}
    lassign [run_folder $folder] status output
    list $status [near [figure $output residue_gain] 1.9 1e-6]
} -result {0 1}

test chord-gain {first residues 0.1 V further apart give a gain of 2.0887} -body {
    lassign [run_case chord_wide] status output
    list $status [near [figure $output residue_gain] [expr {1.107 / 0.53}] 1e-6]
} -result {0 1}

test chord-early {a first residue read half a cycle after SAMPLE fell fails} -body {
    set folder [file join $work chord_early]
    write_case $folder [dict get $cases known] {} 0.5
    lindex [run_folder $folder] 0
} -result 1

test chord-other-conversion {a chord reading that follows another conversion's SAMPLE fails} -body {
    set folder [file join $work chord_other]
    write_case $folder [dict get $cases known]
    set f [open [file join $folder convert_chord.txt]]
    set text [read $f]
    close $f
    set lines [split [string trim $text] \n]
    set f [open [file join $folder convert_chord.txt] w]
    puts $f [lindex $lines 0]
    foreach line [lrange $lines 1 end] {
        lassign $line level vin vs v1 tsample tcapture
        puts $f "$level $vin $vs $v1 [expr {$tsample + 17e-6 / 4.25}] [expr {$tcapture + 17e-6 / 4.25}]"
    }
    close $f
    lindex [run_folder $folder] 0
} -result 1

test chord-missing {no chord file fails} -body {
    set folder [file join $work chord_missing]
    write_case $folder [dict get $cases known]
    file delete [file join $folder convert_chord.txt]
    lindex [run_folder $folder] 0
} -result 1

test chord-one {a chord file with the +0.55 V reading missing fails} -body {
    set folder [file join $work chord_one]
    write_case $folder [dict get $cases known] {} 1.02 {3}
    lindex [run_folder $folder] 0
} -result 1

test chord-garbled {a chord file with a broken line fails} -body {
    set folder [file join $work chord_garbled]
    write_case $folder [dict get $cases known]
    set f [open [file join $folder convert_chord.txt] a]
    puts $f "broken"
    close $f
    lindex [run_folder $folder] 0
} -result 1

test missing-power {a power file without VCM fails} -body {
    set folder [file join $work nopower]
    write_case $folder [dict get $cases known]
    set f [open [file join $folder convert_power.txt] w]
    puts $f "v_avdd = 1.8\ni_avdd = -2e-4"
    close $f
    lindex [run_folder $folder] 0
} -result 1

cleanupTests
