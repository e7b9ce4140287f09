# Synthetic converters and records for the model measurements' tests.
# Codes follow the encoder: x = (v / 0.6 + 1) / 2 of full scale, rounded to 12 bits, 0 to 4095.

set lsb [expr {1.2 / 4096}]

# seeded Gaussian, Box-Muller on Tcl's own generator
proc gaussian {} {
    set u [expr {1.0 - rand()}]
    return [expr {sqrt(-2.0 * log($u)) * cos(2.0 * acos(-1.0) * rand())}]
}

proc quantize {v} {
    set code [expr {round(($v / 0.6 + 1.0) / 2.0 * 4096.0)}]
    return [expr {$code < 0 ? 0 : $code > 4095 ? 4095 : $code}]
}

# coherent sine codes of an ideal quantizer, with optional rms noise in LSB
proc sine_codes {count cycles amplitude {noise 0.0} {seed 1}} {
    global lsb
    expr {srand($seed)}
    set codes {}
    for {set n 0} {$n < $count} {incr n} {
        set v [expr {$amplitude * sin(2.0 * acos(-1.0) * $cycles * $n / $count + 0.25)}]
        if {$noise > 0.0} { set v [expr {$v + $noise * $lsb * [gaussian]}] }
        lappend codes [quantize $v]
    }
    return $codes
}

# ramp sample voltages as the model bench takes them
proc ramp_inputs {start step count} {
    set inputs {}
    for {set i 0} {$i < $count} {incr i} { lappend inputs [expr {$start + $i * $step}] }
    return $inputs
}

# ideal quantizer with an input offset in LSB and a gain error in percent
proc ramp_ideal {inputs {offset 0.0} {gain 0.0}} {
    global lsb
    set codes {}
    foreach v $inputs {
        lappend codes [quantize [expr {$v * (1.0 + $gain / 100.0) + $offset * $lsb}]]
    }
    return $codes
}

# Converter whose transition levels are the ideal ones moved by smooth bumps: bumps is a list of
# centre code and height in LSB, each 40 codes wide, positive moving the transitions up.
proc ramp_bumped {inputs bumps} {
    global lsb
    set levels {}
    for {set k 1} {$k <= 4095} {incr k} {
        set shift 0.0
        foreach {centre height} $bumps {
            set shift [expr {$shift + $height * exp(-pow(($k - $centre) / 40.0, 2))}]
        }
        lappend levels [expr {($k - 0.5 + $shift) * $lsb - 0.6}]
    }
    set codes {}
    foreach v $inputs {
        # number of transitions at or below v
        set low 0
        set high 4095
        while {$low < $high} {
            set mid [expr {($low + $high) / 2}]
            if {[lindex $levels $mid] <= $v} { set low [expr {$mid + 1}] } else { set high $mid }
        }
        lappend codes $low
    }
    return $codes
}

# the 16 raw bits of an ideal MDAC of radix beta, first bit forced when given
proc raw_bits {v beta {first ""}} {
    set bits ""
    for {set l 1} {$l <= 16} {incr l} {
        set b [expr {$v > 0}]
        if {$l == 1 && $first ne ""} { set b $first }
        append bits $b
        set v [expr {$beta * $v - ($beta - 1.0) * (2 * $b - 1) * 0.6}]
    }
    return $bits
}

# codes of a radix-beta MDAC decoded with another radix, with real weights
proc ramp_decoded {inputs beta decoding} {
    set codes {}
    foreach v $inputs {
        set x 0.0
        set power 1.0
        foreach b [split [raw_bits $v $beta] ""] {
            set power [expr {$power * $decoding}]
            set x [expr {$x + $b * ($decoding - 1.0) / $power}]
        }
        set code [expr {round($x * 4096.0)}]
        lappend codes [expr {$code > 4095 ? 4095 : $code}]
    }
    return $codes
}

# record files as the model bench writes them
proc write_record {path header codes} {
    set f [open $path w]
    puts $f $header
    foreach code $codes { puts $f $code }
    close $f
}

proc write_text {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}
