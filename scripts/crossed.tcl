#!/usr/bin/env tclsh
# Runs each block's short bench at every crossing of crossed/bohrix_crossed.toml, then the
# convert bench at one crossing, and records what they printed in doc/results/crossed.md.
#
# Usage: tclsh scripts/crossed.tcl CONVERT_CROSSING ?CORES?

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set config crossed/bohrix_crossed.toml
set convert_at [lindex $argv 0]
set cores [expr {[llength $argv] > 1 ? [lindex $argv 1] : 4}]
if {$convert_at eq ""} {
    puts stderr "usage: crossed.tcl CONVERT_CROSSING ?CORES?"
    exit 2
}

proc run {args} {
    set started [clock seconds]
    set status [catch {exec signoff sim {*}$args 2>@1} output]
    return [list $status [expr {([clock seconds] - $started) / 60.0}] $output]
}

set sections {}
set failed 0
foreach bench {tgate comparator loop startup standby residue} {
    puts "crossed: $bench"
    lassign [run $config $bench -j $cores --samples 0 --out build/signoff/crossed/$bench] status minutes output
    if {$status} { incr failed }
    lappend sections $bench $status $minutes "signoff sim $config $bench -j $cores --samples 0" $output
}
puts "crossed: convert at $convert_at"
lassign [run $config convert --corner $convert_at --samples 0 --out build/signoff/crossed/convert] status minutes output
if {$status} { incr failed }
lappend sections convert $status $minutes "signoff sim $config convert --corner $convert_at --samples 0" $output

file mkdir doc/results
set f [open doc/results/crossed.md w]
puts $f "# Benches at the crossed corners"
puts $f ""
puts $f "Written by scripts/crossed.tcl (`make crossed`). Each block below is what the command"
puts $f "named above it printed, failures included. The core is the extracted layout; the bias"
puts $f "and phase generator are schematics."
foreach {bench status minutes command output} $sections {
    puts $f ""
    puts $f "## $bench"
    puts $f ""
    puts $f "`$command` ran for [format %.0f $minutes] minutes and exited with status $status."
    puts $f ""
    puts $f "```"
    puts $f [string trim $output]
    puts $f "```"
}
close $f
exit [expr {$failed > 0}]
