#!/usr/bin/env tclsh
# Model parameters from the block decks' records in a run folder, written to model.params there.
#
# Usage: tclsh scripts/model_params.tcl RUN_FOLDER NETLIST CORNER TEMP_C

namespace eval params {
    # beta-expansion loop: steps a conversion, radix 1.9
    variable steps 16
    # residue bench's chord ends, sampled volts
    variable chord_ends {0.02 0.55}
    variable record_fields {
        supply {vdd}
        sample {conversion vin v0}
        step {conversion step vheld vcomp vforce vrp vrn vresidue vearly}
        hold {conversion step vheld vcomp}
        release {conversion trelease theld}
        slew {conversion vheld t20 t60}
        settle {conversion vheld t10 t2}
        amplify {conversion vheld vresidue t10 t2}
        operating {vdd idd cm_sample cm_hold cm_amplify vcmi}
    }
    variable names {
        corner temp_c sample_gain sample_offset hold_gain hold_offset
        amp1_c0 amp1_c1 amp1_c2 amp1_c3 amp0_c0 amp0_c1 amp0_c2 amp0_c3
        cmp_offset ota_offset hold_tau hold_slew hold_time
        noise_in noise_hold noise_amp noise_cmp
    }
}

proc params::fail {message} {
    puts stderr "model_params: $message"
    exit 1
}

proc params::read_lines {path} {
    if {![file readable $path]} { fail "no record file $path" }
    set f [open $path r]
    set text [read $f]
    close $f
    return [split [string trim $text] "\n"]
}

# step deck records: a dict of lists of dicts, one list for each record kind
proc params::read_step {path title} {
    variable record_fields
    set lines [read_lines $path]
    if {[string trim [lindex $lines 0]] ne $title} { fail "$path does not start with '$title'" }
    set records [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} continue
        set kind [lindex $words 0]
        if {$kind eq "broken"} { fail "$path: the deck reported missing measurements" }
        if {![dict exists $record_fields $kind]} { fail "line $number of $path is '$line'" }
        set fields [dict get $record_fields $kind]
        set values [lrange $words 1 end]
        if {[llength $values] != [llength $fields]} { fail "line $number of $path is '$line'" }
        set record {}
        foreach name $fields value $values {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                fail "line $number of $path holds '$value'"
            }
            dict set record $name $value
        }
        dict lappend records $kind $record
    }
    return $records
}

proc params::only {records kind path} {
    if {![dict exists $records $kind] || [llength [dict get $records $kind]] != 1} {
        fail "$path needs exactly one '$kind' record"
    }
    return [lindex [dict get $records $kind] 0]
}

proc params::all {records kind} {
    if {[dict exists $records $kind]} { return [dict get $records $kind] }
    return {}
}

# logic level of a node as 0 or 1, failing on anything between or beyond the supply
proc params::level {value vdd what} {
    set fraction [expr {$value / $vdd}]
    if {$fraction < -0.1 || $fraction > 1.1} { fail "$what reads $value V, outside the supply" }
    if {$fraction < 0.2} { return 0 }
    if {$fraction > 0.8} { return 1 }
    fail "$what sits at [format %.2f $fraction] of the supply"
}

# a differential level within the rails, which the decks' sentinels are not
proc params::differential {record names what} {
    foreach name $names {
        set value [dict get $record $name]
        if {abs($value) > 2.5} { fail "$name of $what reads $value V" }
    }
}

# least squares of y on the given basis rows, by the normal equations with each column scaled
proc params::lstsq {rows ys} {
    set n [llength $rows]
    set size [llength [lindex $rows 0]]
    if {$n <= $size} { fail "a fit of $size terms needs more than $size points, got $n" }
    for {set j 0} {$j < $size} {incr j} { set scale($j) 0.0 }
    foreach row $rows {
        for {set j 0} {$j < $size} {incr j} {
            if {abs([lindex $row $j]) > $scale($j)} { set scale($j) [expr {abs([lindex $row $j])}] }
        }
    }
    for {set j 0} {$j < $size} {incr j} {
        if {$scale($j) == 0.0} { fail "a fit with a term that is zero at every point" }
    }
    for {set i 0} {$i < $size} {incr i} {
        for {set j 0} {$j <= $size} {incr j} { set a($i,$j) 0.0 }
    }
    foreach row $rows y $ys {
        for {set i 0} {$i < $size} {incr i} {
            set u [expr {[lindex $row $i] / $scale($i)}]
            for {set j 0} {$j < $size} {incr j} {
                set a($i,$j) [expr {$a($i,$j) + $u * [lindex $row $j] / $scale($j)}]
            }
            set a($i,$size) [expr {$a($i,$size) + $u * $y}]
        }
    }

    # Gauss-Jordan with partial pivoting
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row $column} {$row < $size} {incr row} {
            if {abs($a($row,$column)) > abs($a($pivot,$column))} { set pivot $row }
        }
        if {abs($a($pivot,$column)) < 1e-9} { fail "a fit of $size terms is singular" }
        for {set j 0} {$j <= $size} {incr j} {
            set swap $a($column,$j)
            set a($column,$j) $a($pivot,$j)
            set a($pivot,$j) $swap
        }
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $column} continue
            set factor [expr {$a($row,$column) / $a($column,$column)}]
            for {set j $column} {$j <= $size} {incr j} {
                set a($row,$j) [expr {$a($row,$j) - $factor * $a($column,$j)}]
            }
        }
    }
    set coefficients {}
    for {set i 0} {$i < $size} {incr i} {
        lappend coefficients [expr {$a($i,$size) / $a($i,$i) / $scale($i)}]
    }
    return $coefficients
}

# coefficients of the powers 0 .. order of x
proc params::polyfit {xs ys order} {
    set rows {}
    foreach x $xs {
        set row {}
        for {set i 0} {$i <= $order} {incr i} { lappend row [expr {$x ** $i}] }
        lappend rows $row
    }
    return [lstsq $rows $ys]
}

proc params::poly {coefficients x} {
    set y 0.0
    foreach c [lreverse $coefficients] { set y [expr {$y * $x + $c}] }
    return $y
}

proc params::rms_residual {coefficients xs ys} {
    set sum 0.0
    foreach x $xs y $ys { set sum [expr {$sum + ([poly $coefficients $x] - $y) ** 2}] }
    return [expr {sqrt($sum / [llength $xs])}]
}

proc params::span {values} {
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    return [expr {$high - $low}]
}

# step transfer, comparator threshold and first-hold settling from the step deck
proc params::step_figures {records path} {
    variable chord_ends
    set vdd [dict get [only $records supply $path] vdd]
    if {$vdd < 1.4 || $vdd > 2.2} { fail "$path gives a supply of $vdd V" }

    # samples: the input and the charge on Ch where P2E falls
    set samples [all $records sample]
    if {[llength $samples] < 3} { fail "$path holds [llength $samples] samples, fewer than three" }
    foreach record $samples {
        differential $record {vin v0} "sample [dict get $record conversion]"
        dict set sampled [dict get $record conversion] [list [dict get $record vin] [dict get $record v0]]
    }

    # every step of every conversion, in order, each followed by its next hold
    set steps [dict create]
    foreach record [all $records step] {
        set conversion [dict get $record conversion]
        set step [dict get $record step]
        if {![dict exists $sampled $conversion]} { fail "step $step of conversion $conversion has no sample" }
        dict set steps $conversion $step $record
    }
    set holds [dict create]
    foreach record [all $records hold] {
        dict set holds [dict get $record conversion] [dict get $record step] $record
    }

    set held {}
    set previous {}
    set previous_bits {}
    set decisions {}
    set points(0) {}
    set points(1) {}
    set moves {}
    dict for {conversion sample} $sampled {
        if {![dict exists $steps $conversion]} { fail "conversion $conversion has no steps" }
        set count [dict size [dict get $steps $conversion]]
        if {$count < 2} { fail "conversion $conversion has only $count steps" }
        for {set step 1} {$step <= $count} {incr step} {
            if {![dict exists $steps $conversion $step]} { fail "conversion $conversion lacks step $step" }
            set record [dict get $steps $conversion $step]
            set what "step $step of conversion $conversion"
            differential $record {vheld vresidue vearly} $what
            set comp [level [dict get $record vcomp] $vdd "the comparator output at $what"]
            set forced [level [dict get $record vforce] $vdd "FORCE at $what"]
            set rp [level [dict get $record vrp] $vdd "the VREFP select at $what"]
            set rn [level [dict get $record vrn] $vdd "the VREFN select at $what"]
            if {$rp == $rn} { fail "both reference selects at the same level at $what" }
            if {!$forced && $rp != $comp} { fail "the reference select disagrees with the comparator at $what" }
            set vheld [dict get $record vheld]
            set vresidue [dict get $record vresidue]
            lappend decisions [list $vheld $comp]
            lappend moves [expr {$vresidue - [dict get $record vearly]}]
            dict set bits $conversion $step $rp
            if {$step == 1} {
                dict set first $conversion [list {*}$sample $vheld]
            }
        }
        set last [expr {$count + 1}]
        if {![dict exists $holds $conversion $last]} { fail "conversion $conversion has no hold after step $count" }
        set record [dict get $holds $conversion $last]
        differential $record vheld "the last hold of conversion $conversion"
        lappend decisions [list [dict get $record vheld] \
            [level [dict get $record vcomp] $vdd "the comparator output at the last hold of conversion $conversion"]]

        # each residue with the held value that it came from and the one that holds it
        for {set step 1} {$step <= $count} {incr step} {
            set record [dict get $steps $conversion $step]
            if {$step < $count} {
                set next [dict get [dict get $steps $conversion [expr {$step + 1}]] vheld]
            } else {
                set next [dict get [dict get $holds $conversion $last] vheld]
            }
            set bit [dict get $bits $conversion $step]
            lappend points($bit) [list [dict get $record vheld] [dict get $record vresidue] $next]
            lappend previous [dict get $record vresidue]
            lappend previous_bits $bit
            lappend held $next
        }
    }
    if {[dict size $holds] != [dict size $sampled]} { fail "$path holds [dict size $holds] last holds for [dict size $sampled] samples" }

    # Held value against the residue it holds, every hold but the first. The held value also
    # moves with the reference bit of the residue it holds, which the model's hold has no term
    # for, so the residues of the transfers below are taken as the next hold reads them.
    set rows {}
    foreach x $previous bit $previous_bits { lappend rows [list $x 1.0 [expr {2.0 * $bit - 1.0}]] }
    set hold_fit [lstsq $rows $held]
    lassign $hold_fit hold_gain hold_offset hold_bit
    set hold_rms 0.0
    foreach row $rows y $held {
        set hold_rms [expr {$hold_rms + ([lindex $row 0] * $hold_gain + $hold_offset + [lindex $row 2] * $hold_bit - $y) ** 2}]
    }
    set hold_rms [expr {sqrt($hold_rms / [llength $rows])}]

    # the two amplify transfers, to the residue as the next hold reads it
    foreach bit {1 0} {
        set xs {}
        set ys {}
        set captured {}
        foreach point $points($bit) {
            lassign $point x residue next
            lappend xs $x
            lappend ys [expr {($next - $hold_offset) / $hold_gain}]
            lappend captured $residue
        }
        if {[llength $xs] < 8} { fail "only [llength $xs] residues with reference bit $bit" }
        if {[span $xs] < 0.5} { fail "held values with bit $bit span only [format %.3f [span $xs]] V" }
        set near 0
        foreach x $xs { if {abs($x) < 0.05} { incr near } }
        if {!$near} { fail "no held value within 50 mV of zero with bit $bit" }
        set amp($bit) [polyfit $xs $ys 3]
        set rms($bit) [rms_residual $amp($bit) $xs $ys]
        set raw($bit) [polyfit $xs $captured 3]
    }

    # sample, likewise to the charge on Ch as the first hold reads it
    set vins {}
    set v0s {}
    set firsts {}
    set effective {}
    dict for {conversion triple} $first {
        lassign $triple vin v0 vheld
        lappend vins $vin
        lappend v0s $v0
        lappend firsts $vheld
        lappend effective [expr {($vheld - $hold_offset) / $hold_gain}]
    }
    if {[span $vins] < 0.5} { fail "the sampled inputs span only [format %.3f [span $vins]] V" }
    set sample_fit [polyfit $vins $effective 1]
    set first_fit [polyfit $v0s $firsts 1]

    # comparator threshold, bracketed by the closest decisions either way
    set zeros {}
    set ones {}
    foreach decision $decisions {
        lassign $decision vheld comp
        if {$comp} { lappend ones $vheld } else { lappend zeros $vheld }
    }
    if {![llength $zeros] || ![llength $ones]} { fail "every decision in $path has the same sign" }
    set below [tcl::mathfunc::max {*}$zeros]
    set above [tcl::mathfunc::min {*}$ones]
    if {$below >= $above} {
        fail "decisions overlap: 0 at [format %+.4f $below] V and 1 at [format %+.4f $above] V"
    }

    # first hold: its length, slew of the largest step, settling of the smaller ones
    set lengths {}
    foreach record [all $records release] {
        set length [expr {[dict get $record theld] - [dict get $record trelease]}]
        if {$length <= 0 || $length > 1e-6} { fail "a first hold of [format %.3g $length] s" }
        lappend lengths $length
    }
    if {[llength $lengths] != [dict size $sampled]} { fail "$path holds [llength $lengths] first-hold lengths for [dict size $sampled] samples" }
    set hold_time [tcl::mathfunc::min {*}$lengths]
    set slews {}
    foreach record [all $records slew] {
        set span [expr {[dict get $record t60] - [dict get $record t20]}]
        if {[dict get $record t20] <= 0 || $span <= 0} { fail "slew crossings out of order in conversion [dict get $record conversion]" }
        lappend slews [expr {0.4 * abs([dict get $record vheld]) / $span}]
    }
    if {![llength $slews]} { fail "no first hold large enough to slew" }
    set taus {}
    set large_taus {}
    foreach record [all $records settle] {
        set span [expr {[dict get $record t2] - [dict get $record t10]}]
        if {[dict get $record t10] <= 0 || $span <= 0} { fail "settling crossings out of order in conversion [dict get $record conversion]" }
        set tau [expr {$span / log(5.0)}]
        if {abs([dict get $record vheld]) < 0.1} { lappend taus $tau } else { lappend large_taus $tau }
    }
    if {![llength $taus]} { fail "no first hold of 20 to 100 mV for the settling" }
    if {![llength $large_taus]} { fail "no first hold above 100 mV for the settling" }
    set amplify_taus {}
    set largest 0.0
    foreach record [all $records amplify] {
        set span [expr {[dict get $record t2] - [dict get $record t10]}]
        if {[dict get $record t10] <= 0 || $span <= 0} { fail "amplify crossings out of order in conversion [dict get $record conversion]" }
        lappend amplify_taus [expr {$span / log(5.0)}]
    }
    if {![llength $amplify_taus]} { fail "no amplify step above 100 mV for the settling" }

    set move 0.0
    foreach value $moves { if {abs($value) > abs($move)} { set move $value } }

    # The chord of the first residues captured on Ch's bottom plates through two sampled inputs
    # (the input as the first hold reads it), and the same chord for a later step, held value to
    # held value. The residue bench reads its input 15 ns before SAMPLE falls and its residue at
    # the outputs, and its chord came out 0.2 % below the first of these at tt.
    lassign $chord_ends near far
    set low [expr {[lindex $first_fit 1] * $near + [lindex $first_fit 0]}]
    set high [expr {[lindex $first_fit 1] * $far + [lindex $first_fit 0]}]
    set chord [expr {([poly $raw(1) $high] - [poly $raw(1) $low]) / ($far - $near)}]
    set low [expr {$hold_gain * $near + $hold_offset}]
    set high [expr {$hold_gain * $far + $hold_offset}]
    set step_chord [expr {$hold_gain * ([poly $amp(1) $high] - [poly $amp(1) $low]) / ($high - $low)}]

    set result [dict create \
        sample_offset [lindex $sample_fit 0] sample_gain [lindex $sample_fit 1] \
        hold_gain $hold_gain hold_offset $hold_offset \
        cmp_offset [expr {-0.5 * ($below + $above)}] \
        hold_tau [tcl::mathfunc::max {*}$taus] hold_slew [tcl::mathfunc::min {*}$slews] hold_time $hold_time]
    foreach bit {1 0} {
        foreach i {0 1 2 3} c $amp($bit) { dict set result amp${bit}_c$i $c }
    }
    set extras [dict create \
        captured_chord_gain $chord step_chord_gain $step_chord \
        first_hold_gain [lindex $first_fit 1] hold_bit_mv [expr {1e3 * $hold_bit}] \
        sample_rms_uv [expr {1e6 * [rms_residual $sample_fit $vins $effective]}] \
        hold_rms_uv [expr {1e6 * $hold_rms}] \
        amp1_rms_uv [expr {1e6 * $rms(1)}] amp0_rms_uv [expr {1e6 * $rms(0)}] \
        cmp_bracket_mv [expr {1e3 * ($above - $below)}] \
        hold_tau_large_ns [expr {1e9 * [tcl::mathfunc::max {*}$large_taus]}] \
        amp_tau_ns [expr {1e9 * [tcl::mathfunc::max {*}$amplify_taus]}] \
        amp_move_mv [expr {1e3 * $move}]]
    return [list $result $extras]
}

# instances of the core by role, from the netlist that the decks simulated
proc params::roles {netlist} {
    set lines [read_lines $netlist]
    set inside 0
    set roles [dict create]
    foreach line $lines {
        if {[regexp -nocase {^\s*\.subckt\s+bohrix_core\s} $line]} { set inside 1; continue }
        if {!$inside} continue
        if {[regexp -nocase {^\s*\.ends} $line]} break
        if {![regexp -nocase {^\s*(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__[np]fet} $line -> name drain gate source body]} continue
        set name [string tolower $name]
        set gate [string tolower $gate]
        set ends [string tolower [list $drain $source]]
        set role {}
        if {$gate in {sump sumn}} {
            set role input
        } elseif {$gate in {p1e p1 p1b} && ([lsearch -regexp $ends {^(ctp|ctn|csbp|csbn)$}] >= 0)} {
            set role cscf
        } elseif {$gate eq "p2e" && ([lsearch -regexp $ends {^(chtp|chtn)$}] >= 0)} {
            set role chtop
        } elseif {$gate in {sin sinb} && ([lsearch -regexp $ends {^(chbp|chbn)$}] >= 0)} {
            set role sampling
        }
        if {$role ne ""} { dict lappend roles $role $name }
    }
    foreach role {input cscf chtop sampling} {
        if {![dict exists $roles $role]} { fail "no $role device of bohrix_core in $netlist" }
    }
    return $roles
}

# integrated output noise of one configuration: the total and each element's part
proc params::read_noise {path copy} {
    set total -1
    set parts [dict create]
    foreach line [read_lines $path] {
        if {![regexp {^onoise_total(\S*)\s*=\s*(\S+)\s*$} $line -> name value]} continue
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} { fail "$path holds '$line'" }
        if {$name eq ""} { set total $value; continue }

        # elements of this configuration only, without their separate noise sources
        if {![regexp "^\[._\](\[a-z\])\\.x${copy}\\.(\\S+)\$" $name -> type element]} continue
        if {$type eq "m"} {
            if {![regexp {^(\S+)\.m[^.]+$} $element -> element]} continue
        } elseif {[regexp {_(thermal|1overf)$} $element]} continue
        dict set parts $element $value
    }
    if {$total < 0} { fail "$path holds no total output noise" }
    if {![dict size $parts]} { fail "$path holds no noise of configuration $copy" }

    # the parts must add up to the total
    set sum 0.0
    dict for {element value} $parts { set sum [expr {$sum + $value ** 2}] }
    if {abs(sqrt($sum) / $total - 1.0) > 0.01} {
        fail "$path: the elements' noise adds up to [format %.4g [expr {sqrt($sum)}]] V against a total of [format %.4g $total] V"
    }
    return [list $total $parts]
}

# square sum of the parts of one role; a role that must make noise fails when silent
proc params::role_noise {parts roles role path} {
    set sum 0.0
    dict for {element value} $parts {
        if {[regexp {^xcore\.(x\S+)$} $element -> name] && $name in [dict get $roles $role]} {
            set sum [expr {$sum + $value ** 2}]
        }
    }
    if {$sum <= 0.0} { fail "$path: the $role devices make no noise" }
    return $sum
}

proc params::noise_figures {folder netlist step} {
    set roles [roles $netlist]
    set records [read_step [file join $folder model_noise.txt] "model_noise records"]
    set operating [only $records operating model_noise.txt]
    foreach configuration {sample hold amplify} {
        set cm [dict get $operating cm_$configuration]
        if {$cm < 0.6 || $cm > 1.2} { fail "output common mode [format %.3f $cm] V in the $configuration configuration" }
    }
    if {[dict get $operating idd] < 150e-6} {
        fail "the three copies draw [format %.1f [expr {1e6 * [dict get $operating idd]}]] uA, the bias has not started"
    }

    # sample: the charge on Ch, every element's part
    set path [file join $folder model_noise_sample.txt]
    lassign [read_noise $path sample] noise_in parts
    role_noise $parts $roles sampling $path
    role_noise $parts $roles chtop $path
    foreach element {rsp rsn} {
        if {![dict exists $parts $element] || [dict get $parts $element] <= 0} { fail "$path: the source resistor $element makes no noise" }
    }

    # hold: the held value passed on by Cs and Cf; their own switches' part is kT/C of Cs and Cf
    set path [file join $folder model_noise_hold.txt]
    lassign [read_noise $path hold] hold_total parts
    role_noise $parts $roles input $path
    set cscf [role_noise $parts $roles cscf $path]
    set noise_hold [expr {sqrt($hold_total ** 2 - $cscf)}]

    # amplify: the residue on Ch, with kT/C of Cs and Cf passed on at the amplify gain
    set path [file join $folder model_noise_amplify.txt]
    lassign [read_noise $path amplify] amp_total parts
    role_noise $parts $roles input $path
    role_noise $parts $roles chtop $path
    set gain [dict get $step amp1_c1]
    set noise_amp [expr {sqrt($amp_total ** 2 + $gain ** 2 * $cscf)}]

    # input-referred: every step's noise divided by the gain from the input to it
    variable steps
    set step_gain [expr {[dict get $step hold_gain] * $gain}]
    set hold_gain [dict get $step hold_gain]
    set variance [expr {$noise_in ** 2}]
    for {set k 1} {$k <= $steps} {incr k} {
        set variance [expr {$variance + $noise_hold ** 2 / ($hold_gain ** 2 * $step_gain ** (2 * ($k - 1)))
                                      + $noise_amp ** 2 / $step_gain ** (2 * $k)}]
    }
    set noise_uv [expr {1e6 * sqrt($variance) / [dict get $step sample_gain]}]
    return [list [dict create noise_in $noise_in noise_hold $noise_hold noise_amp $noise_amp noise_cmp 0.0] \
                 [dict create noise_uv $noise_uv noise_cscf_uv [expr {1e6 * sqrt($cscf)}]]]
}

proc params::write {folder netlist corner temp} {
    variable names
    if {![regexp {^[A-Za-z]\w*$} $corner]} { fail "corner '$corner' is not a word" }
    if {![string is double -strict $temp]} { fail "temperature '$temp' is not a number" }
    set step_path [file join $folder model_step.txt]
    lassign [step_figures [read_step $step_path "model_step records"] $step_path] step step_extras
    lassign [noise_figures $folder $netlist $step] noise noise_extras
    set values [dict merge [dict create corner $corner temp_c $temp ota_offset 0.0] $step $noise]

    set f [open [file join $folder model.params] w]
    puts $f "# Parameters of the real-number model at corner $corner, from the block decks (scripts/model_params.tcl)."
    puts $f "# The noise terms are estimates from .noise; noise_cmp is not simulated."
    foreach name $names {
        if {![dict exists $values $name]} { fail "no value for $name" }
        set value [dict get $values $name]
        if {$name ne "corner"} { set value [format %.9g $value] }
        puts $f "$name = $value"
    }
    close $f

    foreach name $names {
        if {$name eq "corner"} continue
        puts "$name = [format %.9g [dict get $values $name]]"
    }
    dict for {name value} [dict merge $step_extras $noise_extras] { puts "$name = [format %.9g $value]" }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 4} { params::fail "usage: model_params.tcl RUN_FOLDER NETLIST CORNER TEMP_C" }
    params::write {*}$argv
}
