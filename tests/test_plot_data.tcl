# Tests of scripts/plot_data.tcl on run folders written from the known core of the model tests.

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts model_figures.tcl]
source [file join $root tests cases model_cases.tcl]
source [file join $root tests cases model_fit_cases.tcl]
set work [file join $root build tests plot_data]
file delete -force $work
file mkdir $work

# a model run and a convert run; each option replaces one file's text
proc runs {name args} {
    global root work
    set model [file join $work $name model]
    set convert [file join $work $name convert]
    file mkdir $model $convert
    file copy -force [file join $root tests cases model ideal.params] [file join $model model.params]
    write_record [file join $model model_sine.txt] "sine conversions 4096 cycles 2039 amplitude 0.5664" \
        [sine_codes 4096 2039 0.5664]
    model::write_inl [file join $model model_inl.txt] [lrepeat 4095 0.0]
    model::write_spectrum [file join $model model_spectrum.txt] [model::spectrum [sine_codes 4096 2039 0.5664]] 250e3
    write_text [file join $model model_step.txt] [model_step_text]
    write_text [file join $model command.log] "sndr_db = 70.125\ninl_lsb = -0.412\n"
    write_text [file join $convert run.sp] "* run at tt, 1.8 V, 27 C\n"
    write_text [file join $convert convert.dat] "time xdut.sample done busy vin vout pd\n0 0 0 1.8 0 0 1.8\n1e-8 0 0 1.8 0 0 1.8\n"
    foreach {file text} $args {
        set folder [expr {[string match convert.* $file] || $file eq "run.sp" ? $convert : $model}]
        write_text [file join $folder $file] $text
    }
    return [list $model $convert [file join $work $name plots]]
}

proc plot_data {folders} {
    global root
    if {[catch {exec tclsh [file join $root scripts plot_data.tcl] {*}$folders 2>@1} output]} {
        regsub {\nchild process exited abnormally$} $output {} output
        return "failed: $output"
    }
    return ok
}

proc read_back {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

test transfer-lines {every step of the known core on its ideal radix-1.9 line} -body {
    set folders [runs good]
    set status [plot_data $folders]
    set far 0
    set count(0) 0
    set count(1) 0
    foreach line [lrange [split [string trim [read_back [file join [lindex $folders 2] residue_transfer.dat]]] \n] 1 end] {
        lassign $line x y bit
        incr count($bit)
        set ideal [expr {1.9 * $x - (2 * $bit - 1) * 0.54}]
        if {abs($y - $ideal) > 0.01} { incr far }
    }
    list $status [expr {$count(0) + $count(1)}] [expr {$count(0) > 20 && $count(1) > 20}] $far
} -result {ok 60 1 0}

test transfer-forced {the forced first step of +0.03 V is held with bit 0, above the ideal bit-1 line} -body {
    set folders [runs forced]
    plot_data $folders
    set line [lindex [split [read_back [file join [lindex $folders 2] residue_transfer.dat]] \n] 13]
    lassign $line x y bit
    list [format %.2f $x] $bit [expr {abs($y - (1.9 * $x + 0.54)) < 0.01}]
} -result {0.03 0 1}

test labels {corners, SNDR and INL as printed, the tone} -body {
    set folders [runs labels]
    plot_data $folders
    set text [read_back [file join [lindex $folders 2] labels.gp]]
    set out {}
    foreach name {model_corner convert_corner sndr_db inl_lsb tone_khz tone_dbfs} {
        regexp -line "^$name = '(.*)'$" $text -> value
        lappend out $value
    }
    set out
} -result {{ideal, 27 C} {tt, 1.8 V, 27 C} 70.125 -0.412 124.45 -0.5}

test missing-run {no model run folder fails} -body {
    plot_data [list [file join $work none] [file join $work none] [file join $work none_plots]]
} -match glob -result {failed: plot_data: no run folder *}

test missing-sndr {a model run that printed no SNDR fails} -body {
    plot_data [runs no_sndr command.log "inl_lsb = 0.1\n"]
} -match glob -result {failed: plot_data: * prints no number for sndr_db}

test garbled-inl {a word in the INL file fails} -body {
    plot_data [runs garbled_inl model_inl.txt "# header\n1 0.0\n2 high\n"]
} -match glob -result {failed: plot_data: line 3 of * holds 'high'}

test short-spectrum {a spectrum of 100 bins fails} -body {
    set lines {}
    for {set k 1} {$k <= 100} {incr k} { lappend lines "$k [expr {$k * 0.061}] -100.0" }
    plot_data [runs short_spectrum model_spectrum.txt [join $lines \n]]
} -match glob -result {failed: plot_data: * holds 100 rows, not 2048}

test broken-steps {a step record that the deck marked broken fails} -body {
    plot_data [runs broken model_step.txt [model_step_text broken 1]]
} -match glob -result {failed: model_params: *the deck reported missing measurements}

test missing-step {a step dropped from a conversion fails} -body {
    plot_data [runs dropped model_step.txt [model_step_text drop {{2 4}}]]
} -match glob -result {failed: plot_data: conversion 2 of * has no step 4}

test no-vout {convert data without the OTA output fails} -body {
    plot_data [runs no_vout convert.dat "time xdut.sample done busy vin pd\n0 0 0 1.8 0 1.8\n"]
} -match glob -result {failed: plot_data: * has no column vout}

test no-pd {convert data without PD fails} -body {
    plot_data [runs no_pd convert.dat "time xdut.sample done busy vin vout\n0 0 0 1.8 0 0\n"]
} -match glob -result {failed: plot_data: * has no column pd}

test no-corner {a convert deck without its corner line fails} -body {
    plot_data [runs no_corner run.sp "* bohrix convert\n"]
} -match glob -result {failed: plot_data: * names no corner}

cleanupTests
