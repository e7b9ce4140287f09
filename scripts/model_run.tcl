#!/usr/bin/env tclsh
# Runs the real-number model at one corner's parameters and prints its figures.
#
# Usage: tclsh scripts/model_run.tcl PARAMS RUN_FOLDER

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts model_figures.tcl]

proc fail {message} {
    puts stderr "model_run: $message"
    exit 1
}

proc checked {script} {
    if {[catch {uplevel 1 $script} result]} { fail $result }
    return $result
}

if {[llength $argv] != 2} { fail "usage: model_run.tcl PARAMS RUN_FOLDER" }
lassign $argv parameter_file folder
set parameters [checked {model::read_parameters $parameter_file}]
set folder [file normalize $folder]
checked {file mkdir $folder}
set records {model_calibration.txt model_sine.txt model_ramp.txt model_overrange.txt
             model_inl.txt model_spectrum.txt}
foreach record $records { file delete [file join $folder $record] }

# compile the model with the converter's logic
set sources {model/bohrix_mdac_model.sv model/bohrix_model_bench.sv rtl/bohrix_logic.sv
             rtl/bohrix_sync.sv rtl/bohrix_weigh.sv rtl/bohrix_table.sv}
set paths {}
foreach source $sources { lappend paths [file join $root $source] }
set image [file join $folder bohrix_model.vvp]
if {[catch {exec iverilog -g2012 -o $image {*}$paths 2>@1} message]} {
    fail "iverilog failed: $message"
}

# run it; the corner's name and temperature stay out, since the decks' figures carry them
set arguments [list +folder=$folder]
dict for {name value} $parameters {
    if {$name ni {corner temp_c}} { lappend arguments +$name=$value }
}
if {[catch {exec vvp -n $image {*}$arguments 2>@1} message]} {
    fail "the model run failed: $message"
}

# records
set calibration [checked {model::read_calibration [file join $folder model_calibration.txt]}]
set sine [checked {model::read_codes [file join $folder model_sine.txt] sine {conversions cycles amplitude}}]
set ramp [checked {model::read_codes [file join $folder model_ramp.txt] ramp {conversions start step}}]
set overload [checked {model::read_overrange [file join $folder model_overrange.txt]}]

# SNDR of the sine with noise, INL of the ramp without
set sndr [checked {model::sndr [dict get $sine codes] [dict get $sine cycles]}]
set levels [checked {model::transitions [dict get $ramp codes] [dict get $ramp start] [dict get $ramp step]}]
set linearity [checked {model::linearity $levels}]
set overrange [checked {model::overrange [dict get $overload inputs] [dict get $overload full_scale]}]

# per-transition INL and the sine's spectrum for the datasheet, at 250 kS/s
checked {model::write_inl [file join $folder model_inl.txt] [dict get $linearity profile]}
set spectrum [checked {model::spectrum [dict get $sine codes]}]
checked {model::write_spectrum [file join $folder model_spectrum.txt] $spectrum [expr {4.25e6 / 17}]}

# radix estimate against the chord of the +0.02 V and +0.55 V first residues, as the convert
# bench measures it; step_gain is the small-signal gain at a held value of 0
set word [dict get $calibration radix]
set radix [expr {1.84 * pow(1.0005, $word / 4.0)}]
set step_gain [expr {[dict get $parameters hold_gain] * [dict get $parameters amp1_c1]}]
set chord_gain [checked {model::chord_gain $parameters}]

# the solver on the worked example and on the calibration's own codes
set example [checked {model::solve_radix 01110 10001}]
set roots {}
foreach pair [dict get $calibration codes] {
    if {![catch {model::solve_radix {*}$pair} root]} { lappend roots $root }
}

puts [format "sndr_db = %.3f" $sndr]
puts [format "inl_lsb = %.3f" [dict get $linearity inl_lsb]]
puts [format "radix = %.6f" $radix]
puts [format "example_radix = %.6f" $example]
puts "calfail = [dict get $calibration calfail]"
puts [format "step_gain = %.6f" $step_gain]
puts "radix_word = $word"
set search 0
foreach column [dict get $calibration columns] {
    puts "search_column_[incr search] = $column"
}
puts [format "chord_gain = %.6f" $chord_gain]
puts [format "radix_error_pct = %.4f" [expr {100.0 * ($radix / $chord_gain - 1.0)}]]
if {[llength $roots] == [llength [dict get $calibration codes]]} {
    puts [format "solver_radix = %.6f" [expr {[tcl::mathop::+ {*}$roots] / [llength $roots]}]]
}
foreach name {inl_max_lsb inl_min_lsb offset_lsb gain_error_pct} {
    puts [format "$name = %.3f" [dict get $linearity $name]]
}
puts "missing_codes = [model::missing_codes [dict get $ramp codes]]"
foreach name {high_min_code low_max_code foldbacks} {
    puts "overrange_$name = [dict get $overrange $name]"
}
foreach name {high_saturated_fs low_saturated_fs} {
    puts [format "overrange_$name = %.2f" [dict get $overrange $name]]
}
