# Known-answer tests of the model's step deck, benches/model_step.sp, run on the stand-in cells of
# tests/cases/benches/model_step.spice and read by scripts/model_params.tcl.

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests cases model_fit_cases.tcl]
set work [file join $root build tests model_decks]
file delete -force $work
file mkdir $work

set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set kit [file join $pdk sky130A libs.tech combined sky130.lib.spice]

set defaults {
    core_sg 0.999 core_so 0.4m core_hg 0.9986 core_ho -20u core_cmp -3m core_sign 1
    core_slew 2e7 core_tau 8n core_tau2 10n core_p2e 1
    a10 -0.5391 a11 1.9002 a12 -0.0005 a13 -0.0009 a00 0.5378 a01 1.8983 a02 -0.0043 a03 -0.0044
}
set cases {
    known {}
    swapped {core_sign -1}
    no_p2e {core_p2e 0}
}

# header and deck as the model bench writes them, with the stand-ins as the netlist
proc write_case {name} {
    global root work kit defaults cases
    set folder [file join $work $name]
    file mkdir $folder
    set header [list ".lib $kit tt" ".param vdd=1.8 dvdd=1.8" ".temp 27" ".option seed=1 reltol=3e-4"]
    dict for {param value} [dict merge $defaults [dict get $cases $name]] { lappend header ".param $param=$value" }
    set f [open [file join $folder header.spice] w]
    puts $f [join $header \n]
    close $f

    set f [open [file join $root benches model_step.sp]]
    set text [read $f]
    close $f
    set text [string map [list {$SIGNOFF_HEADER} [file join $folder header.spice] \
        {$SIGNOFF_NETLIST} [file join $root tests cases benches model_step.spice]] $text]
    set f [open [file join $folder model_step.sp] w]
    puts -nonewline $f $text
    close $f

    # the noise records and roles are the fit tests' own
    foreach {file text} [list model_noise.txt [model_operating_text] model_noise_sample.txt [model_noise_text sample] \
                             model_noise_hold.txt [model_noise_text hold] model_noise_amplify.txt [model_noise_text amplify]] {
        set f [open [file join $folder $file] w]
        puts $f $text
        close $f
    }

    # same settings as signoff's runs
    set f [open [file join $folder .spiceinit] w]
    puts $f "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
    close $f
}

# runs, at most two ngspice processes at once
set running 0
proc start_run {name} {
    global work running output
    set here [pwd]
    cd [file join $work $name]
    set pipe [open [list | ngspice -b model_step.sp 2>@1] r]
    cd $here
    fconfigure $pipe -blocking 0
    set output($name) ""
    fileevent $pipe readable [list collect_run $name $pipe]
    incr running
}

proc collect_run {name pipe} {
    global running output work
    append output($name) [read $pipe]
    if {![eof $pipe]} return
    fconfigure $pipe -blocking 1
    catch {close $pipe}
    set f [open [file join $work $name run.log] w]
    puts -nonewline $f $output($name)
    close $f
    incr running -1
    set ::finished $name
}

set names [dict keys $cases]
foreach name $names { write_case $name }
set began [clock milliseconds]
set waiting $names
while {[llength $waiting] || $running} {
    while {$running < 2 && [llength $waiting]} {
        set waiting [lassign $waiting name]
        start_run $name
    }
    vwait ::finished
}
puts "[llength $names] deck runs in [expr {([clock milliseconds] - $began) / 1000.0}] s"

proc fit {name} {
    global root work
    set folder [file join $work $name]
    set status [catch {exec tclsh [file join $root scripts model_params.tcl] $folder \
        [file join $root tests cases model_core.spice] tt 27 2>@1} result]
    if {$status} { return "failed: $result" }
    set figures {}
    foreach line [split $result \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} { dict set figures $key $value }
    }
    return $figures
}

proc near {figures name expected tolerance} {
    if {![dict exists $figures $name]} { return "no $name" }
    set value [dict get $figures $name]
    if {abs($value - $expected) <= $tolerance} { return 1 }
    return "$name = $value, expected $expected"
}

set known [fit known]

test deck-transfers {the stand-in's cubics, hold line and sample, read where P1E and P2E fall} -body {
    list [near $known amp1_c0 -0.5391 2e-5] [near $known amp1_c1 1.9002 1e-4] [near $known amp0_c0 0.5378 2e-5] \
         [near $known amp0_c1 1.8983 1e-4] [near $known hold_gain 0.9986 2e-5] [near $known hold_offset -20e-6 5e-6] \
         [near $known hold_bit_mv 0 0.005] [near $known sample_gain 0.999 2e-5] [near $known sample_offset 0.4e-3 5e-6]
} -result {1 1 1 1 1 1 1 1 1}

test deck-comparator {a threshold 3 mV above zero gives cmp_offset near -3 mV within its bracket} -body {
    set offset [dict get $known cmp_offset]
    set half [expr {0.5e-3 * [dict get $known cmp_bracket_mv]}]
    list [expr {$offset < 0}] [expr {abs($offset + 0.003) <= $half}] [expr {$half < 0.002}]
} -result {1 1 1}

test deck-settling {20 V/us slew and 8 ns settling in the first hold, 10 ns in the amplify phase} -body {
    list [near $known hold_slew 2e7 2e5] [near $known hold_tau 8e-9 0.16e-9] [near $known hold_tau_large_ns 8 0.16] \
         [near $known amp_tau_ns 10 0.2] [near $known hold_time 116.96e-9 0.3e-9] [near $known amp_move_mv 0 0.05]
} -result {1 1 1 1 1 1}

test deck-swapped {a comparator of the wrong sign gives no parameters} -body {
    string match "failed:*decisions overlap*" [fit swapped]
} -result 1

test deck-no-edge {no P2E edge gives no parameters} -body {
    string match "failed:*missing measurements*" [fit no_p2e]
} -result 1

cleanupTests
