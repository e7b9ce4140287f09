# Model runs through scripts/model_run.tcl on the hand-written cases of tests/cases/model.

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases model]
set work [file join $root build tests model_cases]
file delete -force $work
file mkdir $work

# A case that misses a row stays in. It is listed here as {case row}, and its test prints the
# figure as a listed miss and passes. No case is listed now.
set listed_misses {}

proc run_model {parameters folder} {
    global root
    set status [catch {exec tclsh [file join $root scripts model_run.tcl] $parameters $folder 2>@1} output]
    if {$status} {
        regsub {\nchild process exited abnormally$} $output {} output
        return "failed: $output"
    }
    set figures {}
    foreach line [split $output \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} { error "unparsed line '$line'" }
        dict set figures $name $value
    }
    return $figures
}

# each case runs once, and its figures are printed
proc case {name} {
    global cases work results
    if {![info exists results($name)]} {
        set results($name) [run_model [file join $cases $name.params] [file join $work $name]]
        set line {}
        foreach figure {sndr_db inl_lsb radix radix_word calfail offset_lsb} {
            if {[dict exists $results($name) $figure]} {
                lappend line "$figure [dict get $results($name) $figure]"
            }
        }
        puts "model case $name: [join $line {, }]"
    }
    return $results($name)
}

proc figure {name key} { dict get [case $name] $key }

proc within {name key low high} {
    set value [figure $name $key]
    expr {$value >= $low && $value <= $high}
}

proc row {name row met} {
    global listed_misses
    if {[list $name $row] in $listed_misses} {
        puts "listed miss: $name, $row, [expr {$met ? {met now} : {missed}}]"
        return 1
    }
    return $met
}

# the runner's own failures
test runner-missing {no parameter file fails} -body {
    run_model [file join $work none.params] [file join $work none]
} -match glob -result {failed: model_run: no parameter file *}

test runner-garbled {a garbled parameter file fails} -body {
    set path [file join $work garbled.params]
    set f [open $path w]
    puts $f "corner = tt\nhold_gain == 1"
    close $f
    run_model $path [file join $work garbled]
} -match glob -result {failed: model_run: line 2 of * is not 'name = value'*}

test runner-incomplete {a parameter file without cmp_offset fails} -body {
    set path [file join $work incomplete.params]
    set f [open [file join $cases ideal.params]]
    set text [read $f]
    close $f
    regsub -line {^cmp_offset = .*$} $text {} text
    set f [open $path w]
    puts $f $text
    close $f
    run_model $path [file join $work incomplete]
} -match glob -result {failed: model_run: * has no value for cmp_offset}

test runner-folder {a run folder that is a file fails} -body {
    set path [file join $work folder_file]
    close [open $path w]
    run_model [file join $cases ideal.params] $path
} -match glob -result {failed: model_run: *}

test runner-no-compiler {a compile that cannot run fails} -body {
    set status [catch {exec env PATH=[file join $work nothing] [info nameofexecutable] \
        [file join $root scripts model_run.tcl] [file join $cases ideal.params] \
        [file join $work no_compiler] 2>@1} output]
    list $status [string match {model_run: iverilog failed: *} $output]
} -result {1 1}

# ideal converter on a table column
test ideal-calibration {four searches on column 64} -body {
    list [figure ideal calfail] [figure ideal radix_word] [figure ideal radix] \
        [figure ideal search_column_1] [figure ideal search_column_4]
} -result {0 256 1.899817 64 64}

test ideal-figures {SNDR of an ideal 12-bit converter, no INL, offset or gain error} -body {
    list [within ideal sndr_db 73.2 73.7] [within ideal inl_lsb -0.2 0.2] \
        [within ideal offset_lsb -0.2 0.2] [within ideal gain_error_pct -0.05 0.05]
} -result {1 1 1 1}

test ideal-overrange {an ideal converter reads its end codes up to 1.5 times full scale} -body {
    list [figure ideal overrange_high_min_code] [figure ideal overrange_low_max_code] \
        [figure ideal overrange_foldbacks] [figure ideal overrange_high_saturated_fs] \
        [figure ideal overrange_low_saturated_fs]
} -result {4095 0 0 1.50 1.50}

test ideal-records {the INL and spectrum files of the ideal converter} -body {
    case ideal
    set folder [file join $work ideal]
    set f [open [file join $folder model_inl.txt]]
    set inl [split [string trim [read $f]] \n]
    close $f
    set f [open [file join $folder model_spectrum.txt]]
    set spectrum [split [string trim [read $f]] \n]
    close $f
    list [llength $inl] [llength $spectrum] [lrange [lindex $spectrum 2039] 0 1] \
        [expr {abs([lindex $spectrum 2039 2] + 0.5) < 0.05}]
} -result {4096 2049 {2039 124.4507} 1}

test solver-example {the worked example inside the specification's row} -body {
    list [within ideal example_radix 1.7215 1.7225] [within ideal solver_radix 1.8995 1.9001]
} -result {1 1}

test ideal-noise {0.68 LSB of input noise: the SNR of that noise, and no INL} -body {
    # 0.5664 V amplitude against 199 uV of noise and an ideal 12-bit quantizer
    set expected [expr {20.0 * log10(0.5664 / sqrt(2.0) / sqrt(199e-6 ** 2 + (1.2 / 4096) ** 2 / 12.0))}]
    list [within ideal_noise sndr_db [expr {$expected - 0.4}] [expr {$expected + 0.4}]] \
        [within ideal_noise inl_lsb -0.2 0.2] [figure ideal_noise calfail]
} -result {1 1 0}

# typical corner
test typical {the specification's rows and the radix row at typical} -body {
    list [figure typical calfail] [within typical sndr_db 58 100] [within typical inl_lsb -3 3] \
        [within typical radix_error_pct -0.1 0.1] [within typical offset_lsb -1.7 -1.3]
} -result {0 1 1 1 1}

# design-review finding 1: OTA offset as built and comparator offset at its limit, both orders
foreach {name sign} {offsets_ota_high 1 offsets_ota_low -1} {
    test $name "OTA offset [expr {$sign > 0 ? {+3.4} : {-3.4}}] mV against the comparator's opposite 15 mV" -body {
        # the residue range moves by 2 beta / (beta - 1) Vos = 4.2 Vos, 49 LSB, as untrimmed offset
        set shift [expr {[figure $name offset_lsb] - [figure typical offset_lsb]}]
        list [figure $name calfail] [within $name inl_lsb -3 3] [within $name sndr_db 58 100] \
            [expr {abs($shift - $sign * 48.9) < 1.0}]
    } -result {0 1 1 1}
}

test offsets-beyond-margin {36 mV of threshold error leaves the redundancy and the INL row} -body {
    list [expr {abs([figure offsets_beyond_margin inl_lsb]) > 3}] \
        [expr {[figure offsets_beyond_margin missing_codes] > 0}]
} -result {1 1}

# design-review finding 5: noisy searches disagree, and the estimate stays inside the radix row
test noisy-searches {four different columns, estimate within 0.1 % of the step gain} -body {
    set columns {}
    foreach search {1 2 3 4} { lappend columns [figure noisy_searches search_column_$search] }
    list [figure noisy_searches calfail] [expr {[llength [lsort -unique $columns]] > 1}] \
        [within noisy_searches radix_error_pct -0.1 0.1]
} -result {0 1 1}

# design-review finding 6: noise at 105 C against the stretch row
test hot-noise {SNDR with the 105 C noise estimate against the 62 dB stretch row} -body {
    row hot_noise sndr_stretch [within hot_noise sndr_db 62 100]
} -result 1

# a radix outside the table: calibration fails and every figure is still printed
test no-root {CALFAIL, RADIX kept at column 64, and figures that fail both rows} -body {
    set missing {}
    foreach name {sndr_db inl_lsb radix example_radix calfail step_gain} {
        if {![dict exists [case no_root] $name]} { lappend missing $name }
    }
    list $missing [figure no_root calfail] [figure no_root radix_word] \
        [expr {[figure no_root sndr_db] < 58}] [expr {abs([figure no_root inl_lsb]) > 3}]
} -result {{} 1 256 1 1}

cleanupTests
