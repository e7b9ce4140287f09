# Figures of a stock flow run, read from its reports. Sourced by the flow bench and its tests;
# every proc raises an error on a report it cannot read.

namespace eval flow_figures {}

proc flow_figures::read_report {path} {
    if {![file isfile $path]} { error "missing report $path" }
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

# Detailed-route DRC violations plus nets with antenna violations. The route log's last count of
# each must agree with the entries of its report file, which is empty when the count is 0.
proc flow_figures::route_violations {route_log drc_report antenna_report} {
    set counts [regexp -all -inline {\[INFO DRT-0199\]\s+Number of violations = (\d+)\.} $route_log]
    if {$counts eq ""} { error "the route log has no detailed-route violation count" }
    set drc [lindex $counts end]

    set nets [regexp -all -inline {\[INFO ANT-0002\] Found (\d+) net violations\.} $route_log]
    set pins [regexp -all -inline {\[INFO ANT-0001\] Found (\d+) pin violations\.} $route_log]
    if {$nets eq "" || $pins eq ""} { error "the route log has no antenna check" }
    set antenna [lindex $nets end]
    if {([lindex $pins end] > 0) != ($antenna > 0)} {
        error "the route log's last antenna counts disagree: $antenna nets, [lindex $pins end] pins"
    }

    # DRC report entries
    set listed 0
    foreach line [split $drc_report \n] {
        if {[regexp {^\s*violation type:\s*\S} $line]} {
            incr listed
        } elseif {![regexp {^\s*$|^\s*srcs:|^\s*bbox = |^\s*congestion information:} $line]} {
            error "unread line in the DRC report: $line"
        }
    }
    if {$listed != $drc} {
        error "the DRC report lists $listed violations and the route log counts $drc"
    }

    # antenna report entries
    set listed 0
    foreach line [split $antenna_report \n] {
        if {[regexp {^Net:\s*\S} $line]} {
            incr listed
        } elseif {![regexp {^\s*$|^\s+(Pin|Layer):\s*\S|^\s+(Partial|Cumulative) area ratio:|^\s+Required ratio:} $line]} {
            error "unread line in the antenna report: $line"
        }
    }
    if {$listed != $antenna} {
        error "the antenna report lists $listed nets and the route log counts $antenna"
    }
    return [expr {$drc + $antenna}]
}

# Smallest derate among early and late, cell and net delays, in percent of the delay: a late
# factor of 1.05 and an early one of 0.95 give 5. A kind with no derate counts as 0, and a
# derate on named objects only is not a global one. Defaults follow OpenSTA's
# set_timing_derate.
proc flow_figures::derate_pct {sdc} {
    foreach edge {early late} {
        foreach kind {cell_delay net_delay} {
            foreach transition {rise fall} {
                foreach path {clock data} { set factor($edge,$kind,$transition,$path) 1.0 }
            }
        }
    }

    foreach line [split [string map [list "\\\n" " "] $sdc] \n] {
        if {![regexp {^\s*set_timing_derate\M} $line]} continue
        set words [lrange [regexp -all -inline {\S+} $line] 1 end]
        set edges {}
        set kinds {}
        set transitions {}
        set paths {}
        set value ""
        set objects {}
        foreach word $words {
            if {$value ne ""} {
                lappend objects $word
                continue
            }
            switch -- $word {
                -early - -late { lappend edges [string range $word 1 end] }
                -cell_delay - -net_delay { lappend kinds [string range $word 1 end] }
                -cell_check { lappend kinds cell_check }
                -rise - -fall { lappend transitions [string range $word 1 end] }
                -clock - -data { lappend paths [string range $word 1 end] }
                default {
                    if {![string is double -strict $word]} { error "unread derate: $line" }
                    set value $word
                }
            }
        }
        if {$value eq ""} { error "a derate without a factor: $line" }
        if {[llength $edges] != 1} { error "a derate needs one of -early and -late: $line" }
        if {$objects ne ""} continue
        if {$kinds eq ""} { set kinds {cell_delay net_delay} }
        if {$transitions eq ""} { set transitions {rise fall} }
        if {$paths eq ""} { set paths {clock data} }
        foreach edge $edges {
            foreach kind $kinds {
                if {$kind eq "cell_check"} continue
                foreach transition $transitions {
                    foreach path $paths { set factor($edge,$kind,$transition,$path) $value }
                }
            }
        }
    }

    set least ""
    foreach slot [array names factor] {
        set f $factor($slot)
        set pct [expr {[string match early,* $slot] ? 100.0 * (1.0 - $f) : 100.0 * ($f - 1.0)}]
        if {$least eq "" || $pct < $least} { set least $pct }
    }
    return [format %.2f $least]
}

# Worst slack of an OpenSTA report_checks report, whose paths must all be of the given type
# (max for setup, min for hold).
proc flow_figures::worst_slack {report type} {
    set worst ""
    set open 0
    set paths 0
    foreach line [split $report \n] {
        if {[regexp {^Startpoint:} $line]} {
            if {$open} { error "a path without a slack in the $type report" }
            set open 1
            set found_type ""
            incr paths
        } elseif {[regexp {^Path Type:\s*(\S+)\s*$} $line -> found_type]} {
            if {$found_type ne $type} { error "a $found_type path in the $type report" }
        } elseif {[regexp {slack} $line]} {
            if {![regexp {^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$} $line -> slack verdict]} {
                error "unread slack line: $line"
            }
            if {!$open || $found_type eq ""} { error "a slack outside a path: $line" }
            if {($verdict eq "MET" && $slack < 0) || ($verdict eq "VIOLATED" && $slack > 0)} {
                error "slack and verdict disagree: $line"
            }
            if {$worst eq "" || $slack < $worst} { set worst $slack }
            set open 0
        } elseif {[regexp {No paths found} $line]} {
            error "no path in the $type report"
        }
    }
    if {$open} { error "a path without a slack in the $type report" }
    if {$paths == 0} { error "no path in the $type report" }
    return $worst
}

# The six figures, from a dict of report paths: route_log, drc_report, antenna_report, sdc, and
# setup and hold reports at each corner (slow_setup, slow_hold, fast_setup, fast_hold).
proc flow_figures::figures {files} {
    foreach key {route_log drc_report antenna_report sdc slow_setup slow_hold fast_setup fast_hold} {
        if {![dict exists $files $key]} { error "no $key given" }
        set text($key) [read_report [dict get $files $key]]
    }
    set figures [dict create]
    dict set figures route_violations \
        [route_violations $text(route_log) $text(drc_report) $text(antenna_report)]
    dict set figures derate_pct [derate_pct $text(sdc)]
    foreach corner {slow fast} {
        dict set figures setup_slack_${corner}_ns [worst_slack $text(${corner}_setup) max]
        dict set figures hold_slack_${corner}_ns [worst_slack $text(${corner}_hold) min]
    }
    return $figures
}
