#!/usr/bin/env tclsh
# Model bench: the block decks at the corner, their fit, then the real-number model.
#
# Run by signoff as a command bench, from the project's root, with SIGNOFF_DIR, SIGNOFF_HEADER,
# SIGNOFF_NETLIST, SIGNOFF_CORNER and SIGNOFF_TEMP set.

set root [file normalize [file join [file dirname [info script]] ..]]
set decks {model_step model_noise}

proc fail {message} {
    puts stderr "model_bench: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_TEMP} {
    if {![info exists env($name)] || $env($name) eq ""} { fail "$name is not set" }
}
set folder $env(SIGNOFF_DIR)
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![file readable $env($name)]} { fail "$name names no readable file: $env($name)" }
}

# decks: the header and netlist of this corner in place of the placeholders, run in the folder
foreach deck $decks {
    set f [open [file join $root benches $deck.sp]]
    set text [read $f]
    close $f
    set text [string map [list {$SIGNOFF_HEADER} $env(SIGNOFF_HEADER) {$SIGNOFF_NETLIST} $env(SIGNOFF_NETLIST) \
                              {$ROOT} $root] $text]
    set f [open [file join $folder $deck.sp] w]
    puts -nonewline $f $text
    close $f

    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $deck.sp > $deck.log 2>@1} message]
    cd $here
    set f [open [file join $folder $deck.log]]
    set log [read $f]
    close $f
    if {$status} { fail "ngspice stopped on $deck.sp ($message); see [file join $folder $deck.log]" }
    foreach line [split $log \n] {
        if {[regexp {^\s*Error} $line]} { fail "$deck.sp: $line" }
    }
}

# fit, which writes model.params in the folder
if {[catch {exec tclsh [file join $root scripts model_params.tcl] $folder $env(SIGNOFF_NETLIST) \
                $env(SIGNOFF_CORNER) $env(SIGNOFF_TEMP) 2>@1} output]} {
    fail "the fit failed: $output"
}
puts $output
puts "info: noise_uv is an estimate from .noise of the OTA in both configurations with the switches' kT/C"

# the real-number model
set params [file join $folder model.params]
if {[catch {exec tclsh [file join $root scripts model_run.tcl] $params $folder 2>@1} output]} {
    fail "the model failed: $output"
}
puts $output
