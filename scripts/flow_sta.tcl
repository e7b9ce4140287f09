# Worst setup and hold paths of the routed bohrix_logic with one corner's Liberty, in OpenROAD.
# FLOW_RESULTS is the flow's results folder, FLOW_LIB the corner's Liberty files, and the reports
# go to FLOW_REPORT_setup.rpt and FLOW_REPORT_hold.rpt.

foreach name {FLOW_RESULTS FLOW_LIB FLOW_REPORT} {
    if {![info exists ::env($name)]} {
        puts stderr "flow_sta.tcl: $name is not set"
        exit 1
    }
}
set results $::env(FLOW_RESULTS)

foreach lib $::env(FLOW_LIB) { read_liberty $lib }
read_db [file join $results 6_final.odb]
read_sdc [file join $results 6_final.sdc]
read_spef [file join $results 6_final.spef]
set_propagated_clock [all_clocks]

report_checks -path_delay max -digits 3 > $::env(FLOW_REPORT)_setup.rpt
report_checks -path_delay min -digits 3 > $::env(FLOW_REPORT)_hold.rpt
