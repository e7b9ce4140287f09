#!/usr/bin/env tclsh
# Stock OpenROAD flow of bohrix_logic: tclsh flow/run.tcl WORK, with the make log in WORK/flow.log.

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh flow/run.tcl WORK"
    exit 2
}
set flow [file dirname [file normalize [info script]]]
set work [file normalize [lindex $argv 0]]
set home [expr {[info exists env(FLOW_HOME)] ? $env(FLOW_HOME) : "/opt/orfs/flow"}]
if {![file isfile [file join $home Makefile]]} {
    puts stderr "flow: no Makefile in $home"
    exit 1
}

# The flow's make tracks neither config.mk nor the SDC, so every run starts from empty folders.
file mkdir $work
foreach folder {logs objects reports results} {
    file delete -force [file join $work $folder]
}

set env(TMPDIR) /tmp
set log [file join $work flow.log]
cd $work
if {[catch {exec make -f [file join $home Makefile] DESIGN_CONFIG=[file join $flow config.mk] \
                WORK_HOME=$work >& $log} message]} {
    set f [open $log]
    set lines [split [string trimright [read $f]] \n]
    close $f
    puts stderr [join [lrange $lines end-30 end] \n]
    puts stderr "flow: make failed, the whole log is $log"
    exit 1
}
