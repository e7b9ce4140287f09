#!/usr/bin/env tclsh
# Flow bench: the stock OpenROAD flow on bohrix_logic, then the routed block timed at each corner.
# Runs in $SIGNOFF_DIR when sign-off calls it, else in build/flow.

set root [file normalize [file join [file dirname [info script]] ..]]
set work [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build flow]}]
set work [file normalize $work]
set home [expr {[info exists env(FLOW_HOME)] ? $env(FLOW_HOME) : "/opt/orfs/flow"}]
source [file join $root scripts flow_figures.tcl]

proc fail {message} {
    puts stderr "flow bench: $message"
    exit 1
}

# the flow
if {[catch {exec tclsh [file join $root flow run.tcl] $work 2>@1} message]} {
    fail "the flow failed\n$message"
}

# what the flow used
set names {CORNERS SLOW_LIB_FILES FAST_LIB_FILES RESULTS_DIR REPORTS_DIR LOG_DIR}
set prints {}
foreach name $names { lappend prints print-$name }
if {[catch {exec make -s -C $work -f [file join $home Makefile] \
                DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work {*}$prints} output]} {
    fail "the flow's variables could not be read\n$output"
}
foreach name $names {
    if {![regexp -line "^$name: (.*)$" $output -> value]} { fail "the flow did not print $name" }
    set flow($name) [string trim $value]
}
if {$flow(CORNERS) ne "slow fast"} { fail "the flow's corners are '$flow(CORNERS)', not 'slow fast'" }

# each corner in a session of its own
set sta [file join $work sta]
file mkdir $sta
foreach corner {slow fast} {
    set libs $flow([string toupper $corner]_LIB_FILES)
    if {$libs eq ""} { fail "the flow names no Liberty for the $corner corner" }
    set env(FLOW_RESULTS) $flow(RESULTS_DIR)
    set env(FLOW_LIB) $libs
    set env(FLOW_REPORT) [file join $sta $corner]
    set log [file join $sta $corner.log]
    if {[catch {exec openroad -no_init -no_splash -exit -threads 1 \
                    [file join $root scripts flow_sta.tcl] >& $log} message]} {
        fail "timing at the $corner corner failed, see $log\n$message"
    }
}

# figures
set files [dict create \
    route_log      [file join $flow(LOG_DIR) 5_2_route.log] \
    drc_report     [file join $flow(REPORTS_DIR) 5_route_drc.rpt] \
    antenna_report [file join $flow(REPORTS_DIR) drt_antennas.log] \
    sdc            [file join $flow(RESULTS_DIR) 6_final.sdc] \
    slow_setup     [file join $sta slow_setup.rpt] \
    slow_hold      [file join $sta slow_hold.rpt] \
    fast_setup     [file join $sta fast_setup.rpt] \
    fast_hold      [file join $sta fast_hold.rpt]]
if {[catch {flow_figures::figures $files} figures]} { fail $figures }
dict for {name value} $figures { puts "$name = $value" }
