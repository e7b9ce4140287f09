#!/usr/bin/env tclsh
# Checks a model run and a convert run and writes the datasheet plots' data and labels.
#
# Usage: tclsh scripts/plot_data.tcl MODEL_RUN CONVERT_RUN OUT_FOLDER

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts model_figures.tcl]
source [file join $root scripts model_params.tcl]

namespace eval plot {}

proc plot::fail {message} {
    puts stderr "plot_data: $message"
    exit 1
}

proc plot::checked {script} {
    if {[catch {uplevel 1 $script} result]} { fail $result }
    return $result
}

proc plot::read_text {path} {
    if {![file isfile $path] || ![file readable $path]} { fail "no file $path" }
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

# figures a command bench printed as "name = value"
proc plot::printed {path names} {
    set text [read_text $path]
    set figures {}
    foreach name $names {
        if {![regexp -line "^$name = (\\S+)$" $text -> value] || ![model::finite $value]} {
            fail "$path prints no number for $name"
        }
        dict set figures $name $value
    }
    return $figures
}

# numeric rows after # comments, each of the given width, and how many
proc plot::check_table {path width count} {
    set rows 0
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != $width} { fail "line $number of $path is '$line'" }
        foreach value $values {
            if {![model::finite $value]} { fail "line $number of $path holds '$value'" }
        }
        incr rows
    }
    if {$rows != $count} { fail "$path holds $rows rows, not $count" }
}

# V(L) and V(L + 1) of every step of the step deck, both as the OTA holds them, with the
# reference bit of the step
proc plot::transfer {path} {
    set records [params::read_step $path "model_step records"]
    set vdd [dict get [params::only $records supply $path] vdd]
    set steps [dict create]
    foreach record [params::all $records step] {
        dict set steps [dict get $record conversion] [dict get $record step] $record
    }
    foreach record [params::all $records hold] {
        dict set steps [dict get $record conversion] [dict get $record step] $record
    }
    set points {}
    dict for {conversion list} $steps {
        dict for {step record} $list {
            if {![dict exists $record vrp]} continue
            set next [expr {$step + 1}]
            if {![dict exists $list $next]} { fail "conversion $conversion of $path has no step $next" }
            set bit [params::level [dict get $record vrp] $vdd "the VREFP select of step $step of conversion $conversion"]
            lappend points [list [dict get $record vheld] [dict get [dict get $list $next] vheld] $bit]
        }
    }
    if {[llength $points] < 20} { fail "$path holds only [llength $points] steps" }
    return $points
}

# corner, supply and temperature from the comment that opens a convert deck
proc plot::convert_corner {path} {
    if {![regexp -line {^\* run at (\w+), ([0-9.]+) V, (-?[0-9]+) C$} [read_text $path] -> corner vdd temp]} {
        fail "$path names no corner"
    }
    return [list $corner $vdd $temp]
}

proc plot::check_columns {path names} {
    set f [open $path r]
    set header [regexp -all -inline {\S+} [gets $f]]
    close $f
    foreach name $names {
        if {$name ni $header} { fail "$path has no column $name" }
    }
}

if {[llength $argv] != 3} { plot::fail "usage: plot_data.tcl MODEL_RUN CONVERT_RUN OUT_FOLDER" }
lassign $argv model_run convert_run out
foreach folder [list $model_run $convert_run] {
    if {![file isdirectory $folder]} { plot::fail "no run folder $folder" }
}
plot::checked {file mkdir $out}

# model run
set parameters [plot::checked {model::read_parameters [file join $model_run model.params]}]
set figures [plot::printed [file join $model_run command.log] {sndr_db inl_lsb}]
set sine [plot::checked {model::read_codes [file join $model_run model_sine.txt] sine {conversions cycles amplitude}}]
plot::check_table [file join $model_run model_inl.txt] 2 4095
plot::check_table [file join $model_run model_spectrum.txt] 3 2048
set points [plot::transfer [file join $model_run model_step.txt]]

# convert run
lassign [plot::convert_corner [file join $convert_run run.sp]] corner vdd temp
set data [file join $convert_run convert.dat]
if {![file readable $data]} { plot::fail "no data file $data" }
plot::check_columns $data {time done busy pd vout xdut.sample}

# data and labels for plots.gp
set f [open [file join $out residue_transfer.dat] w]
puts $f "# V(L) V(L+1) bit, held differential OTA output (V)"
foreach point $points { puts $f [join $point] }
close $f

set f [open [file join $out labels.gp] w]
puts $f "# written by scripts/plot_data.tcl from $model_run and $convert_run"
puts $f "model_run = '[file normalize $model_run]'"
puts $f "convert_run = '[file normalize $convert_run]'"
puts $f "model_corner = '[dict get $parameters corner], [dict get $parameters temp_c] C'"
puts $f "convert_corner = '$corner, $vdd V, $temp C'"
puts $f [format "sndr_db = '%s'" [dict get $figures sndr_db]]
puts $f [format "inl_lsb = '%s'" [dict get $figures inl_lsb]]
puts $f [format "conversions = '%s'" [dict get $sine conversions]]
puts $f [format "tone_khz = '%.2f'" [expr {250.0 * [dict get $sine cycles] / [dict get $sine conversions]}]]
puts $f [format "tone_dbfs = '%.1f'" [expr {20.0 * log10([dict get $sine amplitude] / $model::full_scale)}]]
close $f
