#!/usr/bin/env tclsh
# Runs the convert bench at every corner of the configuration and on its mismatch samples,
# and records what it printed, failures included, in doc/results/corners.md.

set config [lindex $argv 0]
if {$config eq ""} { set config signoff/bohrix.toml }
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

set commit [exec git rev-parse --short HEAD]
if {[exec git status --porcelain --untracked-files=no] ne ""} { append commit " with changes" }
set started [clock seconds]
set status [catch {exec signoff sim $config convert -j 5 --out build/signoff/corners 2>@1} output]
set minutes [expr {([clock seconds] - $started) / 60.0}]
puts $output

file mkdir doc/results
set f [open doc/results/corners.md w]
puts $f "# Convert bench at every corner"
puts $f ""
puts $f "Written by scripts/corners.tcl (`make corners`) from `signoff sim $config convert`,"
puts $f "which ran on commit $commit on [clock format $started -format %Y-%m-%d -gmt 1] for"
puts $f "[format %.0f $minutes] minutes and exited with status $status."
puts $f "Figures are from the extracted core, with the bias and phase generator as schematics."
puts $f ""
puts $f "```"
puts $f [string trim $output]
puts $f "```"
close $f
exit $status
