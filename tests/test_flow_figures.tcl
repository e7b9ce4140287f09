# Tests of scripts/flow_figures.tcl on report snippets in tests/cases/flow.

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts flow_figures.tcl]
set cases [file join $root tests cases flow]
set work [file join $root build tests flow]
file delete -force $work
file mkdir $work

proc case {name} {
    global cases
    flow_figures::read_report [file join $cases $name]
}

proc slack {name type} { flow_figures::worst_slack [case $name] $type }

proc violations {log drc antenna} {
    flow_figures::route_violations [case $log] [case $drc] [case $antenna]
}

# a copy of a case with some text replaced, written to the work folder
proc variant {name map} {
    global work
    set path [file join $work $name]
    set f [open $path w]
    puts -nonewline $f [string map $map [case $name]]
    close $f
    return $path
}

proc derate {map} { flow_figures::derate_pct [string map $map [case final.sdc]] }

# slack
test setup-negative-last {a violated path after two met ones keeps its sign} -body {
    slack setup_violated_last.rpt max
} -result -0.510

test setup-negative-first {the same paths with the violated one first} -body {
    slack setup_violated_first.rpt max
} -result -0.510

test hold-worst-first {0.358 before 0.603} -body {
    slack hold_worst_first.rpt min
} -result 0.358

test hold-worst-last {0.603 before 0.358} -body {
    slack hold_worst_last.rpt min
} -result 0.358

test setup-as-hold {a setup report read as a hold report fails} -body {
    slack setup_violated_last.rpt min
} -returnCodes error -match glob -result {a max path in the min report}

test garbled-slack {a slack without a number fails} -body {
    flow_figures::worst_slack [string map {"0.358   slack" "0.3x8   slack"} [case hold_worst_first.rpt]] min
} -returnCodes error -match glob -result {unread slack line*}

test verdict-sign {a negative slack reported as met fails} -body {
    flow_figures::worst_slack [string map {"0.358   slack" "-0.358   slack"} [case hold_worst_first.rpt]] min
} -returnCodes error -match glob -result {slack and verdict disagree*}

test truncated {a report cut inside its last path fails} -body {
    set text [case hold_worst_last.rpt]
    flow_figures::worst_slack [string range $text 0 [string last "library hold time" $text]] min
} -returnCodes error -match glob -result {a path without a slack*}

test no-paths {an empty report fails} -body {
    flow_figures::worst_slack "No paths found.\n" max
} -returnCodes error -match glob -result {no path*}

test empty {a report with nothing in it fails} -body {
    flow_figures::worst_slack "" max
} -returnCodes error -match glob -result {no path*}

# route violations
test route-clean {150 violations in an early iteration, none at the end} -body {
    violations route_clean.log drc_clean.rpt antenna_clean.log
} -result 0

test route-left {three DRC violations and one antenna net} -body {
    violations route_left.log drc_three.rpt antenna_one.log
} -result 4

test route-drc-disagrees {a DRC report with three entries against a log that counts none} -body {
    violations route_clean.log drc_three.rpt antenna_clean.log
} -returnCodes error -match glob -result {the DRC report lists 3 violations and the route log counts 0}

test route-antenna-disagrees {an antenna report with a net against a clean log} -body {
    violations route_clean.log drc_clean.rpt antenna_one.log
} -returnCodes error -match glob -result {the antenna report lists 1 nets*}

test route-no-count {a route log without a violation count fails} -body {
    flow_figures::route_violations [string map {"Number of violations" "Violations"} [case route_clean.log]] "" ""
} -returnCodes error -match glob -result {*no detailed-route violation count}

test route-no-antenna {a route log without the antenna check fails} -body {
    flow_figures::route_violations [string map {ANT-0002 ANT-2} [case route_clean.log]] "" ""
} -returnCodes error -match glob -result {*no antenna check}

test route-garbled-drc {an unread line in the DRC report fails} -body {
    flow_figures::route_violations [case route_left.log] "[case drc_three.rpt]broken\n" [case antenna_one.log]
} -returnCodes error -match glob -result {unread line in the DRC report: broken}

test route-garbled-antenna {an unread line in the antenna report fails} -body {
    flow_figures::route_violations [case route_left.log] [case drc_three.rpt] "[case antenna_one.log]broken\n"
} -returnCodes error -match glob -result {unread line in the antenna report: broken}

# derate
test derate-flow {0.95 early and 1.05 late, as the flow wrote them} -body {
    derate {}
} -result 5.00

test derate-late-only {no early derate gives 0} -body {
    derate {"set_timing_derate -early 0.9500" ""}
} -result 0.00

test derate-swapped {early and late swapped gives -5} -body {
    derate {"-early 0.9500" "-early 1.0500" "-late 1.0500" "-late 0.9500"}
} -result -5.00

test derate-kinds {cells at 1.08 and nets at 1.03 late give 3} -body {
    derate {"set_timing_derate -late 1.0500" "set_timing_derate -cell_delay -late 1.08\nset_timing_derate -net_delay -late 1.03"}
} -result 3.00

test derate-objects {a derate on named cells only is not counted} -body {
    derate {"set_timing_derate -late 1.0500" "set_timing_derate -late 1.0500\nset_timing_derate -late 1.2 \[get_cells {u1}\]"}
} -result 5.00

test derate-no-factor {a derate without a factor fails} -body {
    derate {"-late 1.0500" "-late"}
} -returnCodes error -match glob -result {a derate without a factor*}

test derate-no-edge {a derate with neither -early nor -late fails} -body {
    derate {"-late 1.0500" "1.0500"}
} -returnCodes error -match glob -result {a derate needs one of -early and -late*}

test derate-unread {a derate with an unknown word fails} -body {
    derate {"-late 1.0500" "-late -both 1.05"}
} -returnCodes error -match glob -result {unread derate*}

# all figures from files
proc files {args} {
    global cases
    set files [dict create route_log route_clean.log drc_report drc_clean.rpt \
                   antenna_report antenna_clean.log sdc final.sdc \
                   slow_setup setup_violated_last.rpt slow_hold hold_worst_first.rpt \
                   fast_setup setup_violated_first.rpt fast_hold hold_worst_last.rpt]
    foreach {key name} $args { dict set files $key $name }
    dict for {key name} $files { dict set files $key [file join $cases $name] }
    return $files
}

test figures {all six from the cases} -body {
    flow_figures::figures [files]
} -result {route_violations 0 derate_pct 5.00 setup_slack_slow_ns -0.510 hold_slack_slow_ns 0.358 setup_slack_fast_ns -0.510 hold_slack_fast_ns 0.358}

test figures-missing {a missing hold report fails} -body {
    flow_figures::figures [files fast_hold fast_hold.rpt]
} -returnCodes error -match glob -result {missing report */fast_hold.rpt}

test figures-missing-route {a missing route log fails} -body {
    flow_figures::figures [files route_log 5_2_route.log]
} -returnCodes error -match glob -result {missing report */5_2_route.log}

test figures-garbled {a garbled setup report fails} -body {
    set path [variant setup_violated_last.rpt {"9.069   slack (MET)" "9.069   slack"}]
    set files [files]
    dict set files slow_setup $path
    flow_figures::figures $files
} -returnCodes error -match glob -result {unread slack line*}

cleanupTests
