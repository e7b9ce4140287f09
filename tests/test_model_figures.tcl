# Tests of scripts/model_figures.tcl on synthetic converters from tests/cases/model_cases.tcl.

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts model_figures.tcl]
source [file join $root tests cases model_cases.tcl]
set work [file join $root build tests model_figures]
file delete -force $work
file mkdir $work

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# parameter files: the ideal case with lines replaced, added or dropped
set f [open [file join $root tests cases model ideal.params]]
set ideal_text [read $f]
close $f

proc parameter_file {name {edit {}}} {
    global ideal_text work
    set text $ideal_text
    foreach {pattern replacement} $edit {
        regsub -line $pattern $text $replacement text
    }
    set path [file join $work $name.params]
    write_text $path $text
    return $path
}

test parameters-read {every name of the ideal case, comments skipped} -body {
    set p [model::read_parameters [parameter_file good]]
    list [dict size $p] [dict get $p corner] [dict get $p amp1_c1] [dict get $p noise_cmp]
} -result {23 ideal 1.8998170 0}

test parameters-inline-comment {a comment after a value} -body {
    set p [model::read_parameters [parameter_file comment {{^hold_gain = 1$} {hold_gain = 0.998  # hold}}]]
    dict get $p hold_gain
} -result 0.998

test parameters-missing-file {no file fails} -body {
    model::read_parameters [file join $work none.params]
} -returnCodes error -match glob -result {no parameter file *}

test parameters-missing-name {a file without noise_amp fails} -body {
    model::read_parameters [parameter_file missing {{^noise_amp = .*$} {}}]
} -returnCodes error -match glob -result {* has no value for noise_amp}

test parameters-not-numeric {a word for a number fails} -body {
    model::read_parameters [parameter_file word {{^hold_gain = .*$} {hold_gain = high}}]
} -returnCodes error -match glob -result {hold_gain = 'high' * is not a number}

test parameters-nan {NaN fails} -body {
    model::read_parameters [parameter_file nan {{^sample_gain = .*$} {sample_gain = NaN}}]
} -returnCodes error -match glob -result {sample_gain = 'NaN' * is not a number}

test parameters-garbled {a line without = fails} -body {
    model::read_parameters [parameter_file garbled {{^hold_gain = 1$} {hold_gain 1}}]
} -returnCodes error -match glob -result {line * is not 'name = value'*}

test parameters-twice {a name given twice fails} -body {
    model::read_parameters [parameter_file twice {{^hold_gain = 1$} "hold_gain = 1\nhold_gain = 0.9"}]
} -returnCodes error -match glob -result {* gives hold_gain twice}

test parameters-unknown {an unknown name fails} -body {
    model::read_parameters [parameter_file unknown {{^hold_gain = 1$} "hold_gain = 1\nhold_gian = 0.9"}]
} -returnCodes error -match glob -result {* unknown parameter 'hold_gian'}

test parameters-corner-word {a number for the corner fails} -body {
    model::read_parameters [parameter_file corner {{^corner = .*$} {corner = 27}}]
} -returnCodes error -match glob -result {corner '27' * is not a word}

test parameters-tau {a settling time constant of 0 fails} -body {
    model::read_parameters [parameter_file tau {{^hold_tau = .*$} {hold_tau = 0}}]
} -returnCodes error -match glob -result {hold_tau * must be above 0}

test parameters-noise {a negative noise fails} -body {
    model::read_parameters [parameter_file noise {{^noise_in = .*$} {noise_in = -1e-6}}]
} -returnCodes error -match glob -result {noise_in * must not be negative}

# SNDR: 4,096 conversions, 2,039 cycles, 0.5 dB below full scale
set amplitude 0.5664
set sine_ideal [sine_codes 4096 2039 $amplitude]

test sndr-ideal {an ideal 12-bit quantizer gives 6.02 N + 1.76 less 0.5 dB} -body {
    set sndr [model::sndr $sine_ideal 2039]
    list [near $sndr 73.55 0.1] [format %.2f $sndr]
} -result {1 73.55}

test sndr-half {half the amplitude costs 6 dB} -body {
    set sndr [model::sndr [sine_codes 4096 2039 [expr {$amplitude / 2}]] 2039]
    list [near $sndr 67.53 0.15] [format %.1f $sndr]
} -result {1 67.5}

test sndr-noise {2 LSB of added noise gives the SNR of that noise and the quantizer} -body {
    set codes_rms [expr {$amplitude / $lsb / sqrt(2.0)}]
    set expected [expr {20.0 * log10($codes_rms / sqrt(4.0 + 1.0 / 12.0))}]
    set sndr [model::sndr [sine_codes 4096 2039 $amplitude 2.0 7] 2039]
    list [near $sndr $expected 0.3] [format %.1f $expected]
} -result {1 56.6}

test sndr-wrong-cycles {a fit at the wrong frequency finds no sine} -body {
    expr {[model::sndr $sine_ideal 2037] < 10.0}
} -result 1

test sndr-short {a record of 8 codes fails} -body {
    model::sndr [lrange $sine_ideal 0 7] 3
} -returnCodes error -match glob -result {*too short}

# INL: the model bench's ramp, 18 conversions an LSB from 5 % below to 5 % above full scale
set ramp_step [expr {$lsb / 18.0}]
set ramp_start -0.63
set ramp [ramp_inputs $ramp_start $ramp_step [expr {4096 * 18 * 21 / 20}]]

proc linearity_of {codes} {
    global ramp_start ramp_step
    model::linearity [model::transitions $codes $ramp_start $ramp_step]
}

proc figures {result names} {
    set out {}
    foreach name $names { lappend out [format %.2f [dict get $result $name]] }
    return $out
}

test inl-ideal {an ideal quantizer has no INL, offset or gain error} -body {
    set r [linearity_of [ramp_ideal $ramp]]
    list [expr {abs([dict get $r inl_lsb]) < 0.1}] [near [dict get $r offset_lsb] 0.0 0.05] \
        [near [dict get $r gain_error_pct] 0.0 0.005]
} -result {1 1 1}

test inl-offset-gain {+10 LSB of offset and +1 % of gain are reported, not counted as INL} -body {
    set r [linearity_of [ramp_ideal $ramp 10.0 1.0]]
    list [expr {abs([dict get $r inl_lsb]) < 0.1}] [near [dict get $r offset_lsb] 10.0 0.05] \
        [near [dict get $r gain_error_pct] 1.0 0.005]
} -result {1 1 1}

test inl-late-first {a transition 2.5 LSB late before one 1.5 LSB early} -body {
    figures [linearity_of [ramp_bumped $ramp {1000 2.5 3000 -1.5}]] {inl_lsb inl_max_lsb inl_min_lsb}
} -result {2.50 2.50 -1.50}

test inl-late-last {a transition 1.5 LSB early before one 2.5 LSB late} -body {
    figures [linearity_of [ramp_bumped $ramp {1000 -1.5 3000 2.5}]] {inl_lsb inl_max_lsb inl_min_lsb}
} -result {2.50 2.50 -1.50}

test inl-early-last {a transition 1.5 LSB late before one 2.5 LSB early} -body {
    figures [linearity_of [ramp_bumped $ramp {1000 1.5 3000 -2.5}]] {inl_lsb inl_max_lsb inl_min_lsb}
} -result {-2.50 1.50 -2.50}

test inl-early-first {a transition 2.5 LSB early before one 1.5 LSB late} -body {
    figures [linearity_of [ramp_bumped $ramp {1000 -2.5 3000 1.5}]] {inl_lsb inl_max_lsb inl_min_lsb}
} -result {-2.50 1.50 -2.50}

test inl-radix {a radix-1.9 MDAC decoded with a radix 0.1 % high gives about 2 LSB} -body {
    set r [linearity_of [ramp_decoded $ramp 1.9 [expr {1.9 * 1.001}]]]
    list [near [dict get $r inl_max_lsb] 1.96 0.15] [near [dict get $r inl_min_lsb] -1.96 0.15]
} -result {1 1}

test inl-radix-exact {the same MDAC decoded with its own radix} -body {
    set r [linearity_of [ramp_decoded $ramp 1.9 1.9]]
    expr {abs([dict get $r inl_lsb]) < 0.2}
} -result 1

test inl-short-top {a ramp that stops below the top code fails} -body {
    model::transitions [ramp_ideal [ramp_inputs -0.63 $ramp_step 70000]] -0.63 $ramp_step
} -returnCodes error -result {the ramp never reads code 4095}

test inl-short-bottom {a ramp that starts above the bottom code fails} -body {
    model::transitions [ramp_ideal [ramp_inputs -0.59 $ramp_step 75000]] -0.59 $ramp_step
} -returnCodes error -result {the ramp never reads code 0}

test inl-sparse {8 hits a code fail} -body {
    set step [expr {$lsb / 8.0}]
    model::transitions [ramp_ideal [ramp_inputs -0.63 $step 34406]] -0.63 $step
} -returnCodes error -match glob -result {*8.0 hits a code, fewer than 16}

test missing-codes {codes a ramp never read} -body {
    model::missing_codes [lsearch -all -inline -not -exact [ramp_ideal $ramp] 1234]
} -result 1

# per-transition INL file
proc read_back {path} {
    set f [open $path]
    set lines [split [string trim [read $f]] \n]
    close $f
    return $lines
}

test inl-file-bumps {the profile of two bumps, each at its own transition} -body {
    set profile [dict get [linearity_of [ramp_bumped $ramp {1000 2.5 3000 -1.5}]] profile]
    set path [file join $work inl_bumps.txt]
    model::write_inl $path $profile
    set lines [read_back $path]
    lassign [lindex $lines 1000] k1 inl1
    lassign [lindex $lines 3000] k3 inl3
    list [llength $lines] $k1 [near $inl1 2.5 0.1] $k3 [near $inl3 -1.5 0.1]
} -result {4096 1000 1 3000 1}

test inl-file-index {transition k is written on its own line} -body {
    set profile [lrepeat 4095 0.0]
    lset profile 6 1.25
    set path [file join $work inl_index.txt]
    model::write_inl $path $profile
    lrange [read_back $path] 6 8
} -result {{6 0.0000} {7 1.2500} {8 0.0000}}

test inl-file-short {a profile of 4094 transitions fails} -body {
    model::write_inl [file join $work inl_short.txt] [lrepeat 4094 0.0]
} -returnCodes error -result {an INL profile of 4094 transitions, not 4095}

test inl-file-garbled {a word in the profile fails} -body {
    set profile [lrepeat 4095 0.0]
    lset profile 9 high
    model::write_inl [file join $work inl_garbled.txt] $profile
} -returnCodes error -result {INL 'high' of transition 10 is not a number}

# spectrum: 0 dBFS is a sine of 0.6 V, from code 0 to 4096
proc peak {levels} {
    set best 0
    set k 0
    foreach level $levels {
        if {$level > [lindex $levels $best]} { set best $k }
        incr k
    }
    list [expr {$best + 1}] [format %.2f [lindex $levels $best]]
}

test spectrum-tone {the model bench's sine: bin 2039 at -0.5 dBFS} -body {
    peak [model::spectrum $sine_ideal]
} -result {2039 -0.50}

test spectrum-half {a sine of 0.3 V at bin 100: 6 dB lower} -body {
    peak [model::spectrum [sine_codes 4096 100 0.3]]
} -result {100 -6.02}

test spectrum-noise {signal over the other bins gives the fitted SNDR} -body {
    set codes [sine_codes 4096 2039 $amplitude 2.0 7]
    set levels [model::spectrum $codes]
    set noise 0.0
    set k 0
    foreach level $levels {
        incr k
        if {$k != 2039} { set noise [expr {$noise + 10 ** ($level / 10.0)}] }
    }
    set ratio [expr {[lindex $levels 2038] - 10.0 * log10($noise)}]
    near $ratio [model::sndr $codes 2039] 0.05
} -result 1

test spectrum-length {4095 codes fail} -body {
    model::spectrum [lrange $sine_ideal 1 end]
} -returnCodes error -result {a spectrum needs a power of 2 of at least 16 codes, not 4095}

test spectrum-garbled {a word among the codes fails} -body {
    model::spectrum [lreplace $sine_ideal 5 5 x]
} -returnCodes error -result {'x' in the record is not a number}

test spectrum-file {bin 2039 of 4096 at 250 kS/s is 124.45 kHz} -body {
    set path [file join $work spectrum.txt]
    model::write_spectrum $path [model::spectrum $sine_ideal] 250e3
    set lines [read_back $path]
    list [llength $lines] [lrange [lindex $lines 2039] 0 1]
} -result {2049 {2039 124.4507}}

# over-range record: the model bench's levels, four conversions each, alternating in sign
proc overrange_pairs {{changes {}}} {
    set pairs {}
    foreach level {1.1 1.2 1.3 1.4 1.5} {
        foreach sign {1 -1} {
            for {set i 0} {$i < 4} {incr i} {
                lappend pairs [list [format %.6f [expr {$sign * $level * 0.6}]] [expr {$sign > 0 ? 4095 : 0}]]
            }
        }
    }
    foreach {index code} $changes { lset pairs $index 1 $code }
    return $pairs
}

proc overrange_of {pairs} {
    set r [model::overrange $pairs 0.6]
    set out {}
    foreach name {high_min_code low_max_code foldbacks high_saturated_fs low_saturated_fs} {
        lappend out [dict get $r $name]
    }
    return $out
}

proc overrange_file {name pairs {header ""}} {
    global work
    if {$header eq ""} { set header "overrange conversions [llength $pairs] full_scale 0.600000" }
    set path [file join $work $name.txt]
    set lines [list $header]
    foreach pair $pairs { lappend lines [join $pair] }
    write_text $path "[join $lines \n]\n"
    return $path
}

test overrange-saturated {every code at its end code} -body {
    overrange_of [overrange_pairs]
} -result {4095 0 0 1.5 1.5}

test overrange-foldback {one +0.78 V conversion reads 4001} -body {
    overrange_of [overrange_pairs {17 4001}]
} -result {4001 0 1 1.2 1.5}

test overrange-foldback-low {one -0.66 V conversion reads 12} -body {
    overrange_of [overrange_pairs {5 12}]
} -result {4095 12 1 1.5 1.0}

test overrange-worst-later {a deeper fold-back at a larger input after a shallow one} -body {
    overrange_of [overrange_pairs {17 4001 33 2900}]
} -result {2900 0 2 1.2 1.5}

test overrange-worst-earlier {a deeper fold-back at a smaller input before a shallow one} -body {
    overrange_of [overrange_pairs {17 2900 33 4001}]
} -result {2900 0 2 1.2 1.5}

test overrange-reversed {the record read backwards gives the same figures} -body {
    overrange_of [lreverse [overrange_pairs {17 4001 33 2900 5 12}]]
} -result {2900 12 3 1.2 1.0}

test overrange-one-sign {a record without negative inputs fails} -body {
    overrange_of [lrange [overrange_pairs] 0 3]
} -returnCodes error -result {the over-range record holds no low input}

test overrange-read {header and pairs} -body {
    set r [model::read_overrange [overrange_file read [overrange_pairs {17 4001}]]]
    list [dict get $r full_scale] [llength [dict get $r inputs]] [lindex [dict get $r inputs] 17]
} -result {0.600000 40 {0.780000 4001}}

test overrange-missing {no record file fails} -body {
    model::read_overrange [file join $work none.txt]
} -returnCodes error -match glob -result {no overrange record file *}

test overrange-garbled {a line without its code fails} -body {
    set pairs [overrange_pairs]
    lset pairs 3 {0.660000}
    model::read_overrange [overrange_file garbled $pairs]
} -returnCodes error -match glob -result {line 5 of * is '0.660000', not an input and a code}

test overrange-code-range {code 4096 fails} -body {
    model::read_overrange [overrange_file range [overrange_pairs {0 4096}]]
} -returnCodes error -match glob -result {line 2 of * is '0.660000 4096', not an input and a code}

test overrange-inside {an input inside full scale fails} -body {
    set pairs [overrange_pairs]
    lset pairs 2 0 0.550000
    model::read_overrange [overrange_file inside $pairs]
} -returnCodes error -match glob -result {line 4 of * holds 0.550000 V, inside full scale}

test overrange-short {fewer conversions than the header gives fail} -body {
    model::read_overrange [overrange_file short [lrange [overrange_pairs] 0 38] \
        "overrange conversions 40 full_scale 0.6"]
} -returnCodes error -match glob -result {* holds 39 conversions of 40}

test overrange-header {a ramp header fails} -body {
    model::read_overrange [overrange_file header [overrange_pairs] "ramp conversions 40 start 0 step 1"]
} -returnCodes error -match glob -result {* does not start with an overrange header}

# records
proc sine_file {name header codes} {
    global work
    set path [file join $work $name.txt]
    write_record $path $header $codes
    return $path
}

test record-sine {header and codes} -body {
    set r [model::read_codes [sine_file sine "sine conversions 3 cycles 1 amplitude 0.5" {1 2 3}] sine {conversions cycles amplitude}]
    list [dict get $r cycles] [dict get $r codes]
} -result {1 {1 2 3}}

test record-missing {no record file fails} -body {
    model::read_codes [file join $work none.txt] sine {conversions}
} -returnCodes error -match glob -result {no sine record file *}

test record-kind {a ramp header for a sine fails} -body {
    model::read_codes [sine_file kind "ramp conversions 3 start 0 step 1" {1 2 3}] sine {conversions}
} -returnCodes error -match glob -result {* does not start with a sine header}

test record-key {a header without cycles fails} -body {
    model::read_codes [sine_file key "sine conversions 3 amplitude 0.5" {1 2 3}] sine {conversions cycles}
} -returnCodes error -match glob -result {*no number for cycles}

test record-garbled {a garbled code fails} -body {
    model::read_codes [sine_file garbled "sine conversions 3 cycles 1" {1 x2 3}] sine {conversions}
} -returnCodes error -match glob -result {line 3 of * holds 'x2', not a code}

test record-range {code 4096 fails} -body {
    model::read_codes [sine_file range "sine conversions 3 cycles 1" {1 4096 3}] sine {conversions}
} -returnCodes error -match glob -result {line 3 of * holds '4096', not a code}

test record-short {fewer codes than conversions fail} -body {
    model::read_codes [sine_file short "sine conversions 4 cycles 1" {1 2 3}] sine {conversions}
} -returnCodes error -match glob -result {* holds 3 codes of 4}

proc calibration_file {name text} {
    global work
    set path [file join $work $name.txt]
    write_text $path $text
    return $path
}

set codes_line "codes 0111101010110001 1000010101001110"
set calibration_good "$codes_line\ncolumn 64\n$codes_line\ncolumn 63\n$codes_line\ncolumn 64\n$codes_line\ncolumn 64\nradix 255\ncalfail 0\n"

test calibration-read {four searches and RADIX} -body {
    set r [model::read_calibration [calibration_file good $calibration_good]]
    list [dict get $r columns] [dict get $r radix] [llength [dict get $r codes]]
} -result {{64 63 64 64} 255 4}

test calibration-failed {a failed second search} -body {
    set r [model::read_calibration [calibration_file failed "$codes_line\ncolumn 64\n$codes_line\nradix 256\ncalfail 1\n"]]
    list [dict get $r columns] [dict get $r calfail]
} -result {64 1}

test calibration-sum {columns that do not add up to RADIX fail} -body {
    model::read_calibration [calibration_file sum [string map {"radix 255" "radix 256"} $calibration_good]]
} -returnCodes error -match glob -result {the columns 64 63 64 64 * do not add up to RADIX 256}

test calibration-three {three searches without CALFAIL fail} -body {
    model::read_calibration [calibration_file three "$codes_line\ncolumn 64\n$codes_line\ncolumn 64\n$codes_line\ncolumn 64\nradix 192\ncalfail 0\n"]
} -returnCodes error -match glob -result {* holds 3 searches and 3 columns, not four}

test calibration-no-radix {no RADIX line fails} -body {
    model::read_calibration [calibration_file no_radix [string map {"radix 255\n" ""} $calibration_good]]
} -returnCodes error -match glob -result {* has no radix}

test calibration-garbled {a garbled line fails} -body {
    model::read_calibration [calibration_file garbled [string map {"column 63" "column sixty"} $calibration_good]]
} -returnCodes error -match glob -result {line 4 of * is 'column sixty'}

test calibration-missing {no calibration file fails} -body {
    model::read_calibration [file join $work none.txt]
} -returnCodes error -match glob -result {no calibration file *}

# chord of the first residues
test chord-linear {a linear step: hold gain times amplify gain} -body {
    set p [model::read_parameters [parameter_file chord_linear {{^hold_gain = 1$} {hold_gain = 0.998}}]]
    format %.7f [model::chord_gain $p]
} -result [format %.7f [expr {0.998 * 1.8998170}]]

test chord-cubic {a cubic term of -0.01 lowers the chord by 0.01 (0.55^3 - 0.02^3) / 0.53} -body {
    set p [model::read_parameters [parameter_file chord_cubic {{^amp1_c3 = 0$} {amp1_c3 = -0.01}}]]
    format %.7f [model::chord_gain $p]
} -result [format %.7f [expr {1.8998170 - 0.01 * (0.55 ** 3 - 0.02 ** 3) / 0.53}]]

test chord-offsets {offsets move the chord's points but not a linear slope} -body {
    set p [model::read_parameters [parameter_file chord_offsets {{^sample_offset = 0$} {sample_offset = 0.01} {^ota_offset = 0$} {ota_offset = 0.003}}]]
    format %.7f [model::chord_gain $p]
} -result 1.8998170

# solver
test solver-example {codes 01110 and 10001 give 1.722} -body {
    format %.4f [model::solve_radix 01110 10001]
} -result 1.7221

test solver-swapped {the codes in the other order give the same root} -body {
    format %.4f [model::solve_radix 10001 01110]
} -result 1.7221

test solver-known {calibration codes of ideal MDACs of radix 1.9 and 1.86} -body {
    set out {}
    foreach beta {1.9 1.86} {
        set root [model::solve_radix [raw_bits 0.0 $beta 0] [raw_bits 0.0 $beta 1]]
        lappend out [near $root $beta 2e-4]
    }
    set out
} -result {1 1}

test solver-no-root {codes whose difference keeps its sign fail} -body {
    model::solve_radix 11000 00111
} -returnCodes error -result {codes 11000 and 00111 have no root between 1.5 and 2}

test solver-equal {equal codes fail} -body {
    model::solve_radix 0101 0101
} -returnCodes error -result {codes 0101 and 0101 are equal}

test solver-garbled {codes of different lengths fail} -body {
    model::solve_radix 0111 10001
} -returnCodes error -match glob -result {*not two bit strings of one length}

cleanupTests
