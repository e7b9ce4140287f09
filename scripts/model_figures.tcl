# Measurements of the real-number model: parameter file, records, SNDR, INL, spectrum, overload
# and the radix solver.

namespace eval model {
    variable full_scale 0.6
    variable code_count 4096
    variable min_hits 16

    # every name of the parameter file; corner is the only word among them
    variable parameter_names {
        corner temp_c
        sample_gain sample_offset hold_gain hold_offset
        amp1_c0 amp1_c1 amp1_c2 amp1_c3
        amp0_c0 amp0_c1 amp0_c2 amp0_c3
        cmp_offset ota_offset
        hold_tau hold_slew hold_time
        noise_in noise_hold noise_amp noise_cmp
    }
    variable positive {hold_tau hold_slew hold_time}
    variable not_negative {noise_in noise_hold noise_amp noise_cmp}
}

proc model::finite {value} {
    return [expr {[string is double -strict $value] && $value == $value && abs($value) < Inf}]
}

proc model::read_lines {path what} {
    if {![file isfile $path] || ![file readable $path]} { error "no $what file $path" }
    set f [open $path r]
    set text [read $f]
    close $f
    return [split $text "\n"]
}

# name = value lines with # comments; every name once, every value a finite number but corner
proc model::read_parameters {path} {
    variable parameter_names
    variable positive
    variable not_negative
    set parameters {}
    set number 0
    foreach line [read_lines $path parameter] {
        incr number
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} continue
        if {![regexp {^(\w+)\s*=\s*(\S+)$} $line -> name value]} {
            error "line $number of $path is not 'name = value': '$line'"
        }
        if {$name ni $parameter_names} { error "line $number of $path names an unknown parameter '$name'" }
        if {[dict exists $parameters $name]} { error "$path gives $name twice" }
        if {$name eq "corner"} {
            if {![regexp {^[A-Za-z]\w*$} $value]} { error "corner '$value' in $path is not a word" }
        } elseif {![finite $value]} {
            error "$name = '$value' in $path is not a number"
        }
        dict set parameters $name $value
    }
    foreach name $parameter_names {
        if {![dict exists $parameters $name]} { error "$path has no value for $name" }
    }
    foreach name $positive {
        if {[dict get $parameters $name] <= 0.0} { error "$name in $path must be above 0" }
    }
    foreach name $not_negative {
        if {[dict get $parameters $name] < 0.0} { error "$name in $path must not be negative" }
    }
    return $parameters
}

# a record of codes: a header line of the kind and key-value pairs, then one code a line
proc model::read_codes {path kind keys} {
    variable code_count
    set lines [read_lines $path "$kind record"]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $header 0] ne $kind || [llength $header] % 2 != 1} {
        error "$path does not start with a $kind header"
    }
    set record [lrange $header 1 end]
    foreach key $keys {
        if {![dict exists $record $key] || ![finite [dict get $record $key]]} {
            error "the header of $path has no number for $key"
        }
    }
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set line [string trim $line]
        if {$line eq ""} continue
        if {![string is integer -strict $line] || $line < 0 || $line >= $code_count} {
            error "line $number of $path holds '$line', not a code"
        }
        lappend values $line
    }
    set count [dict get $record conversions]
    if {[llength $values] != $count} {
        error "$path holds [llength $values] codes of $count"
    }
    dict set record codes $values
    return $record
}

# calibration record: each search's codes and column, then RADIX and CALFAIL
proc model::read_calibration {path} {
    set record [dict create codes {} columns {}]
    set number 0
    foreach line [read_lines $path calibration] {
        incr number
        set line [string trim $line]
        if {$line eq ""} continue
        if {[regexp {^codes ([01]{16}) ([01]{16})$} $line -> b0 b1]} {
            dict lappend record codes [list $b0 $b1]
        } elseif {[regexp {^column (\d+)$} $line -> column] && $column < 128} {
            dict lappend record columns $column
        } elseif {[regexp {^(radix|calfail) (\d+)$} $line -> name value]} {
            dict set record $name $value
        } else {
            error "line $number of $path is '$line'"
        }
    }
    foreach name {radix calfail} {
        if {![dict exists $record $name]} { error "$path has no $name" }
    }
    set searches [llength [dict get $record codes]]
    set columns [dict get $record columns]
    if {[dict get $record calfail]} {
        if {$searches == 0 || $searches > 4 || [llength $columns] != $searches - 1} {
            error "$path holds $searches searches and [llength $columns] columns for a failed calibration"
        }
    } else {
        if {$searches != 4 || [llength $columns] != 4} {
            error "$path holds $searches searches and [llength $columns] columns, not four"
        }
        if {[tcl::mathop::+ {*}$columns] != [dict get $record radix]} {
            error "the columns $columns of $path do not add up to RADIX [dict get $record radix]"
        }
    }
    return $record
}

# SNDR from a three-parameter least-squares sine fit at the known frequency (IEEE 1241 style)
proc model::sndr {codes cycles} {
    set count [llength $codes]
    if {$count < 16} { error "a sine record of $count codes is too short" }
    set w [expr {2.0 * acos(-1.0) * $cycles / $count}]
    foreach name {cc ss cs c s yc ys y} { set sum($name) 0.0 }
    set n 0
    foreach code $codes {
        set c [expr {cos($w * $n)}]
        set s [expr {sin($w * $n)}]
        set sum(cc) [expr {$sum(cc) + $c * $c}]
        set sum(ss) [expr {$sum(ss) + $s * $s}]
        set sum(cs) [expr {$sum(cs) + $c * $s}]
        set sum(c)  [expr {$sum(c) + $c}]
        set sum(s)  [expr {$sum(s) + $s}]
        set sum(yc) [expr {$sum(yc) + $code * $c}]
        set sum(ys) [expr {$sum(ys) + $code * $s}]
        set sum(y)  [expr {$sum(y) + $code}]
        incr n
    }
    lassign [solve3 \
        [list [list $sum(cc) $sum(cs) $sum(c)] \
              [list $sum(cs) $sum(ss) $sum(s)] \
              [list $sum(c)  $sum(s)  $count]] \
        [list $sum(yc) $sum(ys) $sum(y)]] a b dc

    set error 0.0
    set n 0
    foreach code $codes {
        set e [expr {$code - $a * cos($w * $n) - $b * sin($w * $n) - $dc}]
        set error [expr {$error + $e * $e}]
        incr n
    }
    set noise [expr {$error / $count}]
    set signal [expr {($a * $a + $b * $b) / 2.0}]
    if {$noise <= 0.0} { error "the sine fit left no error" }
    if {$signal <= 0.0} { error "the sine fit found no signal" }
    return [expr {10.0 * log10($signal / $noise)}]
}

# Gaussian elimination with partial pivoting
proc model::solve3 {matrix vector} {
    set n [llength $vector]
    for {set i 0} {$i < $n} {incr i} {
        lset matrix $i [concat [lindex $matrix $i] [lindex $vector $i]]
    }
    for {set col 0} {$col < $n} {incr col} {
        set pivot $col
        for {set row [expr {$col + 1}]} {$row < $n} {incr row} {
            if {abs([lindex $matrix $row $col]) > abs([lindex $matrix $pivot $col])} { set pivot $row }
        }
        if {abs([lindex $matrix $pivot $col]) < 1e-12} { error "the sine fit is singular" }
        set swap [lindex $matrix $col]
        lset matrix $col [lindex $matrix $pivot]
        lset matrix $pivot $swap
        for {set row 0} {$row < $n} {incr row} {
            if {$row == $col} continue
            set factor [expr {[lindex $matrix $row $col] / [lindex $matrix $col $col]}]
            set new {}
            foreach x [lindex $matrix $row] y [lindex $matrix $col] {
                lappend new [expr {$x - $factor * $y}]
            }
            lset matrix $row $new
        }
    }
    set result {}
    for {set i 0} {$i < $n} {incr i} {
        lappend result [expr {[lindex $matrix $i $n] / [lindex $matrix $i $i]}]
    }
    return $result
}

# Transition levels T(1) .. T(4095) in volts from a code-density histogram of a ramp whose
# conversion i sampled start + i * step. Both end codes must be hit, so that both end
# transitions lie inside the ramp.
proc model::transitions {codes start step} {
    variable code_count
    variable min_hits
    if {$step <= 0.0} { error "ramp step $step is not above 0" }
    set top [expr {$code_count - 1}]
    for {set k 0} {$k <= $top} {incr k} { set hits($k) 0 }
    foreach code $codes { incr hits($code) }
    if {$hits(0) == 0} { error "the ramp never reads code 0" }
    if {$hits($top) == 0} { error "the ramp never reads code $top" }

    set levels {}
    set below 0
    for {set k 1} {$k <= $top} {incr k} {
        incr below $hits([expr {$k - 1}])
        lappend levels [expr {$start + ($below - 0.5) * $step}]
    }
    set average [expr {($below - $hits(0)) / double($code_count - 2)}]
    if {$average < $min_hits} {
        error "the ramp gives [format %.1f $average] hits a code, fewer than $min_hits"
    }
    return $levels
}

# INL of each transition against the endpoint line through the first and last transitions, in
# LSB of that line; positive where a transition lies above the line. Offset is the line's code
# at 0 V less mid-scale, gain error its slope against the ideal 4096 codes over 1.2 V.
proc model::linearity {levels} {
    variable full_scale
    variable code_count
    set first [lindex $levels 0]
    set last [lindex $levels end]
    set width [expr {($last - $first) / ([llength $levels] - 1)}]
    if {$width <= 0.0} { error "the end transitions are not in order" }

    set worst 0.0
    set high 0.0
    set low 0.0
    set profile {}
    set k 0
    foreach level $levels {
        set inl [expr {($level - $first) / $width - $k}]
        if {abs($inl) > abs($worst)} { set worst $inl }
        if {$inl > $high} { set high $inl }
        if {$inl < $low} { set low $inl }
        lappend profile $inl
        incr k
    }
    set ideal [expr {2.0 * $full_scale / $code_count}]
    return [dict create \
        inl_lsb $worst inl_max_lsb $high inl_min_lsb $low profile $profile \
        offset_lsb [expr {0.5 + (0.0 - $first) / $width - $code_count / 2}] \
        gain_error_pct [expr {100.0 * ($ideal / $width - 1.0)}] \
        lsb_uv [expr {1e6 * $width}]]
}

# INL of each transition, k from 1 to 4095, where the code changes from k - 1 to k
proc model::write_inl {path profile} {
    variable code_count
    if {[llength $profile] != $code_count - 1} {
        error "an INL profile of [llength $profile] transitions, not [expr {$code_count - 1}]"
    }
    set lines [list "# transition k from code k-1 to k, INL against the endpoint line (LSB)"]
    set k 0
    foreach inl $profile {
        if {![finite $inl]} { error "INL '$inl' of transition [expr {$k + 1}] is not a number" }
        lappend lines [format "%d %.4f" [incr k] $inl]
    }
    set f [open $path w]
    puts $f [join $lines \n]
    close $f
}

# Spectrum of a coherent record in dBFS, bins 1 to N/2, without a window because a coherent
# tone falls on one bin. 0 dBFS is a sine from code 0 to code 4096, so its amplitude is half
# the code range.
proc model::spectrum {codes} {
    variable code_count
    set count [llength $codes]
    if {$count < 16 || ($count & ($count - 1)) != 0} {
        error "a spectrum needs a power of 2 of at least 16 codes, not $count"
    }
    foreach code $codes {
        if {![finite $code]} { error "'$code' in the record is not a number" }
    }
    lassign [fft $codes] re im
    set full [expr {$code_count / 2.0}]
    set levels {}
    for {set k 1} {$k <= $count / 2} {incr k} {
        set magnitude [expr {hypot([lindex $re $k], [lindex $im $k])}]
        set amplitude [expr {($k == $count / 2 ? 1.0 : 2.0) * $magnitude / $count}]
        lappend levels [expr {$amplitude > 0.0 ? 20.0 * log10($amplitude / $full) : -300.0}]
    }
    return $levels
}

# iterative radix-2 FFT of real values, returning the real and imaginary parts
proc model::fft {values} {
    set n [llength $values]
    set bits 0
    while {(1 << $bits) < $n} { incr bits }

    # bit-reversed order
    set re [lrepeat $n 0.0]
    set im [lrepeat $n 0.0]
    for {set i 0} {$i < $n} {incr i} {
        set j 0
        for {set b 0} {$b < $bits} {incr b} {
            set j [expr {($j << 1) | (($i >> $b) & 1)}]
        }
        lset re $j [expr {double([lindex $values $i])}]
    }

    # butterflies
    for {set size 2} {$size <= $n} {set size [expr {2 * $size}]} {
        set half [expr {$size / 2}]
        set angle [expr {-2.0 * acos(-1.0) / $size}]
        for {set m 0} {$m < $half} {incr m} {
            set wr [expr {cos($angle * $m)}]
            set wi [expr {sin($angle * $m)}]
            for {set i $m} {$i < $n} {incr i $size} {
                set j [expr {$i + $half}]
                set xr [lindex $re $j]
                set xi [lindex $im $j]
                set tr [expr {$wr * $xr - $wi * $xi}]
                set ti [expr {$wr * $xi + $wi * $xr}]
                set ur [lindex $re $i]
                set ui [lindex $im $i]
                lset re $i [expr {$ur + $tr}]
                lset im $i [expr {$ui + $ti}]
                lset re $j [expr {$ur - $tr}]
                lset im $j [expr {$ui - $ti}]
            }
        }
    }
    return [list $re $im]
}

proc model::write_spectrum {path levels rate} {
    set count [expr {2 * [llength $levels]}]
    set lines [list "# bin, frequency (kHz) at [format %g [expr {$rate / 1e3}]] kS/s, level (dBFS)"]
    set k 0
    foreach level $levels {
        incr k
        lappend lines [format "%d %.4f %.3f" $k [expr {$k * $rate / $count / 1e3}] $level]
    }
    set f [open $path w]
    puts $f [join $lines \n]
    close $f
}

# over-range record: a header, then one input in volts and its code a line, every input beyond
# full scale
proc model::read_overrange {path} {
    variable code_count
    set lines [read_lines $path "overrange record"]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $header 0] ne "overrange" || [llength $header] % 2 != 1} {
        error "$path does not start with an overrange header"
    }
    set record [lrange $header 1 end]
    foreach key {conversions full_scale} {
        if {![dict exists $record $key] || ![finite [dict get $record $key]]} {
            error "the header of $path has no number for $key"
        }
    }
    set full_scale [dict get $record full_scale]
    if {$full_scale <= 0.0} { error "full scale $full_scale in $path is not above 0" }
    set conversions {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} continue
        lassign $fields input code
        if {[llength $fields] != 2 || ![finite $input] || ![string is integer -strict $code]
                || $code < 0 || $code >= $code_count} {
            error "line $number of $path is '[string trim $line]', not an input and a code"
        }
        if {abs($input) <= $full_scale} {
            error "line $number of $path holds $input V, inside full scale"
        }
        lappend conversions [list $input $code]
    }
    set count [dict get $record conversions]
    if {[llength $conversions] != $count} {
        error "$path holds [llength $conversions] conversions of $count"
    }
    dict set record inputs $conversions
    return $record
}

# Overload figures for each sign: the code furthest from its end code, how many conversions
# fell back from it, and the largest input in full scales up to which every conversion of that
# sign read its end code (1 when the smallest overload already falls back).
proc model::overrange {inputs full_scale} {
    variable code_count
    set ends [dict create high [expr {$code_count - 1}] low 0]
    foreach side {high low} {
        set sizes($side) {}
        set fold($side) {}
        set codes($side) {}
    }
    foreach pair $inputs {
        lassign $pair input code
        set side [expr {$input > 0 ? "high" : "low"}]
        set size [expr {abs($input) / $full_scale}]
        lappend sizes($side) $size
        lappend codes($side) $code
        if {$code != [dict get $ends $side]} { lappend fold($side) $size }
    }

    set result [dict create foldbacks [expr {[llength $fold(high)] + [llength $fold(low)]}]]
    foreach side {high low} {
        if {![llength $sizes($side)]} { error "the over-range record holds no $side input" }
        if {[llength $fold($side)]} {
            set first [tcl::mathfunc::min {*}$fold($side)]
            set clean 1.0
            foreach size $sizes($side) {
                if {$size < $first && $size > $clean} { set clean $size }
            }
        } else {
            set clean [tcl::mathfunc::max {*}$sizes($side)]
        }
        dict set result ${side}_saturated_fs $clean
    }
    dict set result high_min_code [tcl::mathfunc::min {*}$codes(high)]
    dict set result low_max_code [tcl::mathfunc::max {*}$codes(low)]
    return $result
}

# codes that a ramp never read between the end codes
proc model::missing_codes {codes} {
    variable code_count
    return [expr {$code_count - [llength [lsort -integer -unique $codes]]}]
}

# Residue gain as the transistor benches read it: the chord of the first residues of +0.02 V
# and +0.55 V over their sampled inputs, both with bit 1, here with the first hold settled.
proc model::chord_gain {parameters} {
    foreach name {sample_gain sample_offset hold_gain hold_offset ota_offset amp1_c0 amp1_c1 amp1_c2 amp1_c3} {
        set $name [dict get $parameters $name]
    }
    set points {}
    foreach vin {0.02 0.55} {
        set sampled [expr {$sample_gain * $vin + $sample_offset}]
        set held [expr {$hold_gain * $sampled + $hold_offset + $ota_offset}]
        set residue [expr {$amp1_c0 + $held * ($amp1_c1 + $held * ($amp1_c2 + $held * $amp1_c3))}]
        lappend points $sampled $residue
    }
    lassign $points x1 y1 x2 y2
    if {$x2 - $x1 <= 0.0} { error "the chord inputs are not sampled in order" }
    return [expr {($y2 - $y1) / ($x2 - $x1)}]
}

# e(beta) = sum (b0(L) - b1(L)) (beta - 1) / beta^L, first bit first
proc model::weigh_difference {b0 b1 beta} {
    set e 0.0
    set power 1.0
    foreach x [split $b0 ""] y [split $b1 ""] {
        set power [expr {$power * $beta}]
        set e [expr {$e + ($x - $y) * ($beta - 1.0) / $power}]
    }
    return $e
}

# the real radix that weighs two calibration codes the same, by bisection from 1.5 to 2
proc model::solve_radix {b0 b1} {
    if {![regexp {^[01]+$} $b0] || ![regexp {^[01]+$} $b1] || [string length $b0] != [string length $b1]} {
        error "codes '$b0' and '$b1' are not two bit strings of one length"
    }
    if {$b0 eq $b1} { error "codes $b0 and $b1 are equal" }
    set low 1.5
    set high 2.0
    set e_low [weigh_difference $b0 $b1 $low]
    set e_high [weigh_difference $b0 $b1 $high]
    if {$e_low == 0.0} { return $low }
    if {$e_high == 0.0} { return $high }
    if {($e_low > 0) == ($e_high > 0)} { error "codes $b0 and $b1 have no root between 1.5 and 2" }
    for {set i 0} {$i < 60} {incr i} {
        set mid [expr {($low + $high) / 2.0}]
        set e_mid [weigh_difference $b0 $b1 $mid]
        if {$e_mid == 0.0} { return $mid }
        if {($e_mid > 0) == ($e_low > 0)} {
            set low $mid
            set e_low $e_mid
        } else {
            set high $mid
        }
    }
    return [expr {($low + $high) / 2.0}]
}
