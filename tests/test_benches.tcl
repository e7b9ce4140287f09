# Known-answer tests of the measurements in benches/*.sp, run on the stand-in cells in tests/cases/benches.

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set standins [file join $root tests cases benches]
set work [file join $root build tests benches]
file delete -force $work
file mkdir $work

set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set kit [file join $pdk sky130A libs.tech combined sky130.lib.spice]

# stand-in defaults
set defaults {
    comparator {cmp_offset 5m cmp_delay_p 1n cmp_delay_n 1.6n cmp_sign 1 cmp_decides 1 cmp_valid 1}
    phases {ph_trk_delay 0.8n ph_trkb_delay 0.9n ph_cmpclk_delay 1.3n}
    bias {bias_iota 10u bias_idd 30u bias_ipd 0.25u bias_vcmi 0.5 bias_rout 100 bias_ramp_starts 1
          bias_leak 0 bias_leak_pd 0 bias_tau_wake1 100n bias_tau_wake2 60n bias_tau_ramp 40n
          bias_tau_vcmi1 120n bias_tau_vcmi2 80n bias_rx 100meg bias_cx 2p bias_rgp 10k bias_cgp 4p
          bias_gx 40u bias_ggp 40u bias_vgm 0 bias_ramp 1meg bias_camp 1p bias_vgain 0 bias_go 0 bias_cout 1f}
    tgate {tg_enable 1 tg_ohm 1k tg_rise 0 tg_bump 0}
    macro {sb_avdd 2u sb_active 200u sb_settle 50u sb_refp 0.3u sb_refn -0.2u sb_vcm 0.1u sb_dvdd 10u}
    residue_core {core_hold 0.98 core_gain 1.9 core_sign 1 core_late 0}
}

# The start-up bench's gates stand in always on, so the summing node's 2 mV reaches VCMI as a DC load.
set bench_params {startup {tg_enable 0}}

# cases: bench, stand-in files, parameters that differ from the defaults
set cases {
    comparator_positive {bench comparator cells {comparator phases} params {}}
    comparator_negative {bench comparator cells {comparator phases}
                         params {cmp_offset -5m cmp_delay_p 1.6n cmp_delay_n 1n}}
    comparator_swapped {bench comparator cells {comparator phases} params {cmp_sign -1}}
    comparator_undecided {bench comparator cells {comparator phases} params {cmp_decides 0}}
    comparator_no_valid {bench comparator cells {comparator phases} params {cmp_valid 0}}
    comparator_out_of_range {bench comparator cells {comparator phases} params {cmp_offset 80m}}
    comparator_early_clock {bench comparator cells {comparator phases} params {ph_cmpclk_delay 0.5n}}
    comparator_no_phases {bench comparator cells comparator params {}}

    startup_first_wake {bench startup cells {bias tgate} params {}}
    startup_second_wake {bench startup cells {bias tgate}
                         params {bias_tau_wake1 60n bias_tau_wake2 100n bias_tau_vcmi1 80n bias_tau_vcmi2 120n}}
    startup_ramp {bench startup cells {bias tgate}
                  params {bias_tau_wake1 60n bias_tau_wake2 40n bias_tau_ramp 150n}}
    startup_no_ramp_start {bench startup cells {bias tgate} params {bias_ramp_starts 0}}
    startup_dead {bench startup cells {bias tgate}
                  params {bias_iota 0 bias_idd 0 bias_leak 2p bias_leak_pd 1p}}
    startup_ringing {bench startup cells {bias tgate} params {bias_cgp 16p}}
    startup_no_loop {bench startup cells {bias tgate} params {bias_gx 0}}

    loop_vcmi_light {bench loop cells {ota bias}
                     params {bias_vgm 1u bias_camp 2.24p bias_go 0.8u bias_rout 1e9 bias_cout 2p}}
    loop_vcmi_heavy {bench loop cells {ota bias}
                     params {bias_vgm 1u bias_camp 398p bias_vgain 100 bias_rout 1meg bias_cout 0.2p}}
    loop_vcmi_middle {bench loop cells {ota bias}
                      params {bias_vgm 1u bias_camp 7p bias_vgain 10 bias_rout 10meg bias_cout 1f}}
    loop_vcmi_no_loop {bench loop cells {ota bias} params {}}
    loop_vcmi_dead {bench loop cells {ota bias}
                    params {bias_vgm 1u bias_camp 2.24p bias_go 0.8u bias_rout 1e9 bias_cout 2p bias_iota 0}}
    loop_no_bias {bench loop cells ota params {}}

    tgate_flat {bench tgate cells tgate params {}}
    tgate_low_end {bench tgate cells tgate params {tg_ohm 2.5k tg_rise -1.5k}}
    tgate_high_end {bench tgate cells tgate params {tg_rise 2k}}
    tgate_middle {bench tgate cells tgate params {tg_ohm 1.2k tg_bump 600}}
    tgate_off {bench tgate cells tgate params {tg_enable -1}}
    tgate_missing {bench tgate cells {} params {}}

    residue_known {bench residue cells residue_core params {}}
    residue_swapped {bench residue cells residue_core params {core_sign -1}}
    residue_late {bench residue cells residue_core params {core_late 0.002}}
    residue_missing {bench residue cells {} params {}}

    standby_known {bench standby cells macro params {}}
    standby_signs {bench standby cells macro params {sb_refp -0.4u sb_refn 0.25u sb_vcm -0.15u}}
    standby_missing {bench standby cells {} params {}}
    standby_truncated {bench standby cells {macro truncate} params {}}
}

# test deck: header, stand-ins, then the bench without its title line
proc write_deck {name} {
    global root standins work kit defaults bench_params cases
    set case [dict get $cases $name]
    set bench [dict get $case bench]
    set folder [file join $work $name]
    file mkdir $folder

    set f [open [file join $root benches $bench.sp]]
    set lines [split [read -nonewline $f] \n]
    close $f
    set kitted [expr {[lsearch -regexp $lines {(?i)sky130_fd_pr__}] >= 0}]

    set deck [list "* $bench bench on stand-ins, case $name"]
    if {$kitted} { lappend deck ".lib $kit tt" }
    lappend deck ".param vdd=1.8 dvdd=1.8" ".temp 27" ".option seed=1 reltol=1e-4"
    set params {}
    foreach cell [dict get $case cells] {
        if {[dict exists $defaults $cell]} { set params [dict merge $params [dict get $defaults $cell]] }
    }
    if {[dict exists $bench_params $bench]} { set params [dict merge $params [dict get $bench_params $bench]] }
    dict for {param value} [dict merge $params [dict get $case params]] { lappend deck ".param $param=$value" }
    foreach cell [dict get $case cells] { lappend deck ".include [file join $standins $cell.spice]" }

    # The bench's includes of the product netlists give way to the stand-ins.
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\s*\.(?:include|inc)\s+\$ROOT/} $line]} continue
        lappend deck [string map [list {$ROOT} $root] $line]
    }
    set f [open [file join $folder deck.sp] w]
    puts $f [join $deck \n]
    close $f

    # same settings as signoff's runs
    set f [open [file join $folder .spiceinit] w]
    puts $f "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
    close $f
}

# runs, at most two ngspice processes at once
set runs [dict create]
set running 0

proc start_run {name} {
    global work running output
    set here [pwd]
    cd [file join $work $name]
    set pipe [open [list | ngspice -b deck.sp 2>@1] r]
    cd $here
    fconfigure $pipe -blocking 0
    set output($name) ""
    fileevent $pipe readable [list collect_run $name $pipe]
    incr running
}

proc collect_run {name pipe} {
    global runs running output work
    append output($name) [read $pipe]
    if {![eof $pipe]} return
    fconfigure $pipe -blocking 1
    set status [catch {close $pipe}]
    set f [open [file join $work $name run.log] w]
    puts -nonewline $f $output($name)
    close $f
    dict set runs $name [dict create status $status log $output($name)]
    incr running -1
    set ::finished $name
}

proc simulate {names} {
    global running
    foreach name $names { write_deck $name }
    while {[llength $names] || $running} {
        while {$running < 2 && [llength $names]} {
            set names [lassign $names name]
            start_run $name
        }
        vwait ::finished
    }
}

set needed {}
dict for {name case} $cases {
    if {![dict exists $case constraint] || [testConstraint [dict get $case constraint]]} { lappend needed $name }
}
set began [clock milliseconds]
simulate $needed
puts "[llength $needed] bench runs in [expr {([clock milliseconds] - $began) / 1000.0}] s"

# a figure as the bench printed it, or "missing" when no number was printed under its name
proc figure {name figure} {
    global runs
    set log [dict get $runs $name log]
    if {![regexp -line "^$figure = (\\S+)\\s*$" $log -> value]} { return missing }
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} { return missing }
    return $value
}

proc near {value expected tolerance} {
    expr {$value ne "missing" && abs($value - $expected) <= $tolerance}
}

# a refused run prints no figure, or ends with ngspice reporting an error
proc refused {name figure} {
    global runs
    expr {[figure $name $figure] eq "missing" || [dict get $runs $name status] != 0}
}

# PD falls at 1.0005 us and 9.0005 us, and the supply ramp passes the stand-in's 1.7 V at 1.0444 us.
# Each current settles to 1 % in tau ln 100, VCMI to 1 mV of 0.5 V in tau ln 500.
set wake1 1.0005e-6
set wake2 9.0005e-6
set ramp_on [expr {0.1e-6 + 1.7 / 1.8 * 1e-6}]
proc settled {start tau} { expr {$start + $tau * log(100.0)} }

# The bench reads VCMI through a sample switch strobed from 110 ns every 117.645 ns, closed for 5 ns.
proc strobed {time} {
    set period 117.645e-9
    set k [expr {ceil(($time - 110e-9) / $period)}]
    if {$time < 110e-9 + ($k - 1) * $period + 5e-9} { return $time }
    expr {110e-9 + $k * $period}
}
proc vcmi_settled {start tau} { expr {[strobed [expr {$start + $tau * log(500.0)}]] - $start} }

# comparator, with TRK falling 0.8 ns, TRKB rising 0.9 ns and CMPCLK rising 1.3 ns after CLK falls
test comparator-positive {+5 mV offset, OUTP after 1.0 ns and OUTN after 1.6 ns} -body {
    list [near [figure comparator_positive offset_mv] 5.0 0.03] \
         [near [figure comparator_positive decision_ns] 1.6 0.02] \
         [near [figure comparator_positive trk_to_cmpclk_ns] 0.5 0.02] \
         [near [figure comparator_positive trkb_to_cmpclk_ns] 0.4 0.02]
} -result {1 1 1 1}

test comparator-negative {-5 mV offset, OUTP after 1.6 ns and OUTN after 1.0 ns} -body {
    list [near [figure comparator_negative offset_mv] -5.0 0.03] \
         [near [figure comparator_negative decision_ns] 1.6 0.02] \
         [near [figure comparator_negative trk_to_cmpclk_ns] 0.5 0.02] \
         [near [figure comparator_negative trkb_to_cmpclk_ns] 0.4 0.02]
} -result {1 1 1 1}

test comparator-early-clock {CMPCLK rising 0.5 ns after CLK falls, ahead of both switch edges} -body {
    list [near [figure comparator_early_clock trk_to_cmpclk_ns] -0.3 0.02] \
         [near [figure comparator_early_clock trkb_to_cmpclk_ns] -0.4 0.02] \
         [near [figure comparator_early_clock offset_mv] 5.0 0.03]
} -result {1 1 1}

test comparator-swapped {swapped outputs give no figure} -body {
    list [refused comparator_swapped offset_mv] [refused comparator_swapped decision_ns]
} -result {1 1}

test comparator-undecided {outputs that never separate give no figure} -body {
    list [refused comparator_undecided offset_mv] [refused comparator_undecided decision_ns]
} -result {1 1}

test comparator-no-valid {VALID that never rises gives no figure} -body {
    list [refused comparator_no_valid offset_mv] [refused comparator_no_valid decision_ns]
} -result {1 1}

test comparator-out-of-range {an 80 mV offset, beyond the search range, gives no figure} -body {
    list [refused comparator_out_of_range offset_mv] [refused comparator_out_of_range decision_ns]
} -result {1 1}

test comparator-no-phases {no phase generator gives no figure} -body {
    list [refused comparator_no_phases offset_mv] [refused comparator_no_phases trk_to_cmpclk_ns]
} -result {1 1}

# bias start-up
test startup-first-wake {first wake slowest: 100 ns against 60 ns and a 40 ns ramp} -body {
    set wake [expr {100e-9 * log(100.0) * 1e6}]
    set ramp [expr {([settled $ramp_on 40e-9] - 1.1e-6) * 1e6}]
    list [near [figure startup_first_wake start_wake_us] $wake 0.002] \
         [near [figure startup_first_wake start_ramp_us] $ramp 0.002] \
         [near [figure startup_first_wake start_us] $wake 0.002]
} -result {1 1 1}

test startup-second-wake {second wake slowest: 100 ns against 60 ns} -body {
    set wake [expr {100e-9 * log(100.0) * 1e6}]
    list [near [figure startup_second_wake start_wake_us] $wake 0.002] \
         [near [figure startup_second_wake start_us] $wake 0.002]
} -result {1 1}

test startup-ramp {supply ramp slowest: 150 ns from 1.0444 us against wakes of 60 and 40 ns} -body {
    set wake [expr {60e-9 * log(100.0) * 1e6}]
    set ramp [expr {([settled $ramp_on 150e-9] - 1.1e-6) * 1e6}]
    list [near [figure startup_ramp start_wake_us] $wake 0.002] \
         [near [figure startup_ramp start_ramp_us] $ramp 0.002] \
         [near [figure startup_ramp start_us] $ramp 0.002]
} -result {1 1 1}

test startup-vcmi-first {VCMI slower in the first wake, 120 ns against 80 ns} -body {
    set first [vcmi_settled $wake1 120e-9]
    set second [vcmi_settled $wake2 80e-9]
    list [expr {$first > $second}] [near [figure startup_first_wake vcmi_settle_us] [expr {$first * 1e6}] 0.001]
} -result {1 1}

test startup-vcmi-second {VCMI slower in the second wake, 120 ns against 80 ns} -body {
    set first [vcmi_settled $wake1 80e-9]
    set second [vcmi_settled $wake2 120e-9]
    list [expr {$second > $first}] [near [figure startup_second_wake vcmi_settle_us] [expr {$second * 1e6}] 0.001]
} -result {1 1}

# 2 mV across the two 2 kohm gate paths drives 2 uA into VCMI's 100 ohm
test startup-levels {10 uA out, 30.25 uA in, 0.25 uA down, VCMI 0.5 V lifted 0.2 mV by its load} -body {
    list [near [figure startup_first_wake iota_ua] 10.0 0.01] \
         [near [figure startup_first_wake idd_ua] 30.25 0.01] \
         [near [figure startup_first_wake pd_ua] 0.25 0.001] \
         [near [figure startup_first_wake vcmi_v] 0.5002 0.00002] \
         [near [figure startup_first_wake vcmi_load_mv] 0.2 0.01]
} -result {1 1 1 1 1}

test startup-no-ramp-start {a bias that stays off after the ramp gives no start-up figure} -body {
    list [refused startup_no_ramp_start start_us] [refused startup_no_ramp_start start_ramp_us]
} -result {1 1}

test startup-dead {a bias whose output only leaks, 2 pA awake and 1 pA down, gives no start-up figure} -body {
    list [refused startup_dead start_us] [refused startup_dead start_wake_us]
} -result {1 1}

# Phase margin and unity-gain frequency (MHz) of gain / ((1 + jf/f1)(1 + jf/f2)), the crossing found by bisection
proc two_pole {gain f1 f2} {
    set low 1.0
    set high 1e10
    for {set i 0} {$i < 200} {incr i} {
        set f [expr {sqrt($low * $high)}]
        if {$gain / sqrt((1 + ($f / $f1) ** 2) * (1 + ($f / $f2) ** 2)) > 1} { set low $f } else { set high $f }
    }
    set degrees [expr {180 / acos(-1)}]
    list [expr {180 - (atan($low / $f1) + atan($low / $f2)) * $degrees}] [expr {$low / 1e6}]
}
proc pole {r c} { expr {1 / (2 * acos(-1) * $r * $c)} }

# bias reference loop: 40 uS each way, 100 Mohm and 2 pF at X, 10 kohm at GP
test startup-bias-loop {GP pole at 4 MHz (4 pF) and at 1 MHz (16 pF), 73.0 and 47.0 deg} -body {
    set gain [expr {40e-6 * 40e-6 * 100e6 * 10e3}]
    lassign [two_pole $gain [pole 100e6 2e-12] [pole 10e3 4e-12]] margin ugf
    lassign [two_pole $gain [pole 100e6 2e-12] [pole 10e3 16e-12]] ringing ringing_ugf
    list [near [figure startup_first_wake bias_phase_margin_deg] $margin 0.1] \
         [near [figure startup_first_wake bias_ugf_mhz] $ugf [expr {0.01 * $ugf}]] \
         [near [figure startup_ringing bias_phase_margin_deg] $ringing 0.1] \
         [near [figure startup_ringing bias_ugf_mhz] $ringing_ugf [expr {0.01 * $ringing_ugf}]]
} -result {1 1 1 1}

test startup-no-loop {a reference loop without gain gives no phase margin} -body {
    refused startup_no_loop bias_phase_margin_deg
} -result 1

test startup-dead-loop {a reference that never started gives no phase margin} -body {
    refused startup_dead bias_phase_margin_deg
} -result 1

# VCMI buffer. The bench adds 100 fF of wire and, through its switches, 2 x 1.425 pF (P1E) or
# 2 x 1.5 pF (P2E). The switches' own few fF are left out of the expected values.
proc vcmi_loads {own} { list [expr {$own + 0.1e-12}] [expr {$own + 2.95e-12}] [expr {$own + 3.1e-12}] }

test loop-vcmi-light {current output into 1 Gohm, the unloaded state worst} -body {
    set margins {}
    foreach load [vcmi_loads 2e-12] { lappend margins [two_pole 800 [pole 1e6 2.24e-12] [pole 1e9 $load]] }
    lassign $margins neither p1e p2e
    list [expr {[lindex $p1e 0] - [lindex $neither 0] > 10}] \
         [near [figure loop_vcmi_light vcmi_phase_margin_deg] [lindex $neither 0] 0.1] \
         [near [figure loop_vcmi_light vcmi_ugf_mhz] [lindex $neither 1] [expr {0.01 * [lindex $neither 1]}]]
} -result {1 1 1}

test loop-vcmi-heavy {voltage output through 1 Mohm, the P2E load worst} -body {
    set margins {}
    foreach load [vcmi_loads 0.2e-12] { lappend margins [lindex [two_pole 100 [pole 1e6 398e-12] [pole 1e6 $load]] 0] }
    lassign $margins neither p1e p2e
    list [expr {$p1e - $p2e > 0.5 && $neither - $p2e > 0.5}] \
         [near [figure loop_vcmi_heavy vcmi_phase_margin_deg] $p2e 0.1]
} -result {1 1}

test loop-vcmi-middle {voltage output through 10 Mohm, its pole below the amplifier's, the P1E load worst} -body {
    set margins {}
    foreach load [vcmi_loads 1e-15] { lappend margins [lindex [two_pole 10 [pole 1e6 7e-12] [pole 10e6 $load]] 0] }
    lassign $margins neither p1e p2e
    list [expr {$p2e - $p1e > 0.5 && $neither - $p1e > 0.5}] \
         [near [figure loop_vcmi_middle vcmi_phase_margin_deg] $p1e 0.1]
} -result {1 1}

test loop-vcmi-no-loop {a VCMI output that ignores VR gives no phase margin} -body {
    refused loop_vcmi_no_loop vcmi_phase_margin_deg
} -result 1

test loop-vcmi-dead {a reference that never started gives no VCMI phase margin} -body {
    refused loop_vcmi_dead vcmi_phase_margin_deg
} -result 1

test loop-no-bias {no bias cell gives no VCMI phase margin} -body {
    refused loop_no_bias vcmi_phase_margin_deg
} -result 1

# transmission gate
test tgate-flat {1 kohm everywhere} -body {
    near [figure tgate_flat ron_max_ohm] 1000 1
} -result 1

test tgate-low-end {2.5 kohm at 0.6 V falling to 1 kohm at 1.2 V} -body {
    near [figure tgate_low_end ron_max_ohm] 2500 1
} -result 1

test tgate-high-end {1 kohm at 0.6 V rising to 3 kohm at 1.2 V} -body {
    near [figure tgate_high_end ron_max_ohm] 3000 1
} -result 1

test tgate-middle {1.2 kohm with a 600 ohm peak at 0.93 V} -body {
    near [figure tgate_middle ron_max_ohm] 1800 1
} -result 1

test tgate-off {a gate that EN turns off gives no figure or one above 1 Mohm} -body {
    set ron [figure tgate_off ron_max_ohm]
    expr {[refused tgate_off ron_max_ohm] || $ron > 1e6}
} -result 1

test tgate-missing {no gate cell gives no figure} -body {
    refused tgate_missing ron_max_ohm
} -result 1

# residue: the deck's records, read by its figure script
proc residue_figure {name figure} {
    global root work runs
    if {[dict get $runs $name status] != 0} { return missing }
    if {[catch {exec tclsh [file join $root scripts residue_figures.tcl] [file join $work $name] 2>@1} output]} { return missing }
    if {![regexp -line "^$figure = (\\S+)\\s*$" $output -> value]} { return missing }
    return $value
}

test residue-known {hold 0.98 and step gain 1.9 read at the end of each phase give a chord of 1.862} -body {
    list [near [residue_figure residue_known gain] 1.862 0.0005] [near [residue_figure residue_known hold_gain] 0.98 0.0005] \
        [near [residue_figure residue_known bend_mv] 0 0.01] [residue_figure residue_known wrong_decisions] \
        [near [residue_figure residue_known settle_mv] 0 0.01]
} -result {1 1 1 0 1}

# The stand-in's output moves within a few tens of ps around P2E's crossing, where ngspice's
# reading scatters by about 0.1 mV; a read 15 ns early gives 1.862 and no movement.
test residue-late {a step that grows by 0.1 % in the last 15 ns is read where P2E falls} -body {
    list [near [residue_figure residue_late gain] 1.8639 0.0005] [near [residue_figure residue_late settle_mv] 0.503 0.15]
} -result {1 1}

test residue-swapped {a comparator of the wrong sign counts every input beyond the margin} -body {
    residue_figure residue_swapped wrong_decisions
} -result 10

test residue-missing {no core gives no figure} -body {
    residue_figure residue_missing gain
} -result missing

# standby
test standby-known {2 uA from AVDD, 0.3 uA into VREFP, 0.2 uA out of VREFN, 0.1 uA into VCM} -body {
    near [figure standby_known pd_current_ua] 2.6 0.005
} -result 1

test standby-signs {reference currents reversed: 0.4 uA out of VREFP, 0.25 uA in, 0.15 uA out of VCM} -body {
    near [figure standby_signs pd_current_ua] 2.8 0.005
} -result 1

test standby-missing {no macro gives no figure} -body {
    refused standby_missing pd_current_ua
} -result 1

test standby-truncated {a run that stops at 5 us fails} -body {
    refused standby_truncated pd_current_ua
} -result 1

cleanupTests
