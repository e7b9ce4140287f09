#!/usr/bin/env tclsh
# Redundancy split at each corner from the OTA and comparator offsets under fixed-seed mismatch.
#
# Usage: tclsh scripts/split.tcl ?CORNER ...?                 runs scripts/split.toml, then the table
#        tclsh scripts/split.tcl --read FOLDER ?CORNER ...?   the table from runs already in FOLDER

namespace eval split {
    variable samples 30
    variable ota_factor 3.2
    variable injection_mv 4.0
    variable settling_mv 5.0
    variable margin_mv 31.6
    variable benches {ota ota_offset_mv comparator offset_mv}
}

proc split::fail {message} {
    puts stderr "split: $message"
    exit 1
}

# one figure from each sample's log, exactly as many samples as asked for
proc split::read_samples {folder corner bench figure} {
    variable samples
    set values {}
    for {set k 1} {$k <= $samples} {incr k} {
        set log [file join $folder $corner spec $bench ${corner}_sample_$k run.log]
        if {![file readable $log]} { fail "no log $log" }
        set f [open $log r]
        set text [read $f]
        close $f
        if {![regexp -line "^$figure = (\\S+)\\s*$" $text -> value]} { fail "$log prints no $figure" }
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            fail "$log prints $figure = $value"
        }
        lappend values $value
    }
    set extra [file join $folder $corner spec $bench ${corner}_sample_[expr {$samples + 1}]]
    if {[file exists $extra]} { fail "$folder/$corner holds more than $samples samples of $bench" }
    return $values
}

# mean and 3 sigma about it (n - 1), and the larger distance of mean -+ 3 sigma from zero
proc split::spread {values} {
    set n [llength $values]
    set sum 0.0
    foreach value $values { set sum [expr {$sum + $value}] }
    set mean [expr {$sum / $n}]
    set squares 0.0
    foreach value $values { set squares [expr {$squares + ($value - $mean)**2}] }
    set three_sigma [expr {3.0 * sqrt($squares / ($n - 1))}]
    set worst [expr {max(abs($mean - $three_sigma), abs($mean + $three_sigma))}]
    return [list $mean $three_sigma $worst]
}

proc split::corner_figures {folder corner} {
    variable ota_factor
    variable injection_mv
    variable settling_mv
    variable margin_mv
    lassign [spread [read_samples $folder $corner ota ota_offset_mv]] ota_mean ota_sigma ota_worst
    lassign [spread [read_samples $folder $corner comparator offset_mv]] cmp_mean cmp_sigma cmp_worst
    set ota_term [expr {$ota_factor * $ota_worst}]
    set sum [expr {$ota_term + $cmp_worst + $injection_mv + $settling_mv}]
    return [dict create ota_mean_mv $ota_mean ota_3sigma_mv $ota_sigma ota_worst_mv $ota_worst \
                ota_term_mv $ota_term comparator_mean_mv $cmp_mean comparator_3sigma_mv $cmp_sigma \
                comparator_worst_mv $cmp_worst split_mv $sum left_mv [expr {$margin_mv - $sum}]]
}

proc split::run_corner {corner} {
    variable samples
    set out [file join build split $corner]
    set status [catch {exec signoff sim scripts/split.toml ota comparator --corner $corner \
                           --samples $samples -j 1 --out $out 2>@1} output]
    set f [open [file join build split $corner.log] w]
    puts $f $output
    close $f
    if {$status} { fail "signoff sim at $corner failed, see build/split/$corner.log" }
}

proc split::main {arguments} {
    variable injection_mv
    variable settling_mv
    variable margin_mv
    set root [file normalize [file join [file dirname [info script]] ..]]
    cd $root
    set folder ""
    if {[lindex $arguments 0] eq "--read"} {
        set folder [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
        if {$folder eq ""} { fail "--read needs a folder" }
    }
    set corners [expr {[llength $arguments] ? $arguments : {tt ss ff}}]

    if {$folder eq ""} {
        file mkdir build/split
        foreach corner $corners { run_corner $corner }
        set folder build/split
    }

    # figures first, so that a bad corner prints no table
    set rows {}
    foreach corner $corners {
        set figures [corner_figures $folder $corner]
        dict for {name value} $figures { puts "$corner.$name = [format %.6g $value]" }
        lappend rows $corner $figures
    }

    puts ""
    puts [format "%-6s %9s %9s %9s %9s %9s %9s %9s %9s" corner "OTA 3s" "x 3.2" \
              comparator injection settling sum margin left]
    foreach {corner figures} $rows {
        puts [format "%-6s %9.2f %9.2f %9.2f %9.2f %9.2f %9.2f %9.2f %9.2f" $corner \
                  [dict get $figures ota_worst_mv] [dict get $figures ota_term_mv] \
                  [dict get $figures comparator_worst_mv] $injection_mv $settling_mv \
                  [dict get $figures split_mv] $margin_mv [dict get $figures left_mv]]
    }
}

split::main $argv
