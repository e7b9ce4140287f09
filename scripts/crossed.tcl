#!/usr/bin/env tclsh
# Runs each block's short bench at every crossing of crossed/bohrix_crossed.toml and the convert
# bench at one crossing, then records what they printed in doc/results/crossed.md.
#
# Usage: tclsh scripts/crossed.tcl CONVERT_CROSSING ?CORES? ?BENCH[@CROSSING,...] ...?
# With benches named, only those run, at the crossings named after @ if any; the record is
# written from every bench's last logs.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set config crossed/bohrix_crossed.toml
set all {tgate comparator loop startup standby residue convert}
lassign $argv convert_at cores
if {$convert_at eq ""} {
    puts stderr "usage: crossed.tcl CONVERT_CROSSING ?CORES? ?BENCH ...?"
    exit 2
}
if {$cores eq ""} { set cores 4 }
set benches [lrange $argv 2 end]
if {$benches eq ""} { set benches $all }
file mkdir build/signoff/crossed

# the commit each log was run on, marked when the work tree differed from it
proc revision {} {
    set commit [exec git rev-parse --short HEAD]
    if {[exec git status --porcelain --untracked-files=no] ne ""} { append commit " with changes" }
    return "$commit, [clock format [clock seconds] -format %Y-%m-%d -gmt 1]"
}

set failed 0
foreach item $benches {
    lassign [split $item @] bench at
    if {$bench ni $all} {
        puts stderr "crossed: no bench $bench"
        exit 2
    }
    set tag [string map {, _} $item]
    if {$bench eq "convert"} {
        set command [list signoff sim $config convert --corner $convert_at --samples 0 --out build/signoff/crossed/$tag]
    } elseif {$at ne ""} {
        set command [list signoff sim $config $bench --corner $at -j $cores --samples 0 --out build/signoff/crossed/$tag]
    } else {
        set command [list signoff sim $config $bench -j $cores --samples 0 --out build/signoff/crossed/$tag]
    }
    puts "crossed: $command"
    set started [clock seconds]
    set ran_on [revision]
    set status [catch {exec {*}$command 2>@1} output]
    set minutes [expr {([clock seconds] - $started) / 60.0}]
    if {$status} { incr failed }
    set f [open build/signoff/crossed/$tag.log w]
    puts $f [list [lrange $command 0 end-2] $status $minutes $ran_on]
    puts $f [string trim $output]
    close $f
}

# the record, from the last log of every bench
file mkdir doc/results
set f [open doc/results/crossed.md w]
puts $f "# Benches at the crossed corners"
puts $f ""
puts $f "Written by scripts/crossed.tcl (`make crossed`). Each section is what the command named in"
puts $f "it printed, failures included. The core is the extracted layout; the bias and the phase"
puts $f "generator are schematics."
foreach bench $all {
    puts $f ""
    puts $f "## $bench"
    set paths [lsort [glob -nocomplain build/signoff/crossed/$bench.log build/signoff/crossed/$bench@*.log]]
    if {$paths eq ""} {
        puts $f ""
        puts $f "Not run."
        incr failed
        continue
    }
    foreach path $paths {
        set log [open $path]
        lassign [gets $log] command status minutes revision
        set output [read $log]
        close $log
        puts $f ""
        puts $f "`$command` ran on commit $revision for [format %.0f $minutes] minutes and exited"
        puts $f "with status $status."
        puts $f ""
        puts $f "```"
        puts $f [string trim $output]
        puts $f "```"
    }
}
close $f
exit [expr {$failed > 0}]
