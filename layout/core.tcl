# bohrix_core drawn with the kit's device generators, run as magic -dnull -noconsole layout/core.tcl

set root [pwd]
set gds_file $root/build/layout/bohrix_core.gds
set cell_dir $root/build/layout/mag
set netlists [list $root/spice/bohrix_core.spice \
    $root/build/xschem/bohrix_ota.spice \
    $root/build/xschem/bohrix_comparator.spice \
    $root/build/xschem/bohrix_tgate.spice]

# layout grid and wiring sizes, in um
set grid 0.005
set gap 2.0
set gate_offset 0.5
set track_width 0.4
set track_pitch 0.8
set stub_width 0.28
set channel_clearance 1.0
set row_gap 2.0
set supply_width 1.6
set spine_width 0.4

# analog nets, which run between AVSS shields in the channels
set quiet_nets {
    sump sumn ctp ctn chtp chtn csbp csbn chbp chbn outp outn vinp vinn vrefp vrefn vcm vcmi
    xota.foldn xota.foldp xota.tail xota.pcn xota.pcp xota.cmc xcmp.inph xcmp.innh
}

# netlist reading

proc spice_lines {file} {
    set channel [open $file]
    set lines {}
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $channel
    return $lines
}

proc read_subckts {files} {
    global subckts
    foreach file $files {
        if {![file readable $file]} {
            error "netlist $file is missing (run make netlist)"
        }
        set name ""
        foreach line [spice_lines $file] {
            set tokens [regexp -all -inline {[^\s=']+='[^']*'|\S+} $line]
            set head [string tolower [lindex $tokens 0]]
            if {$head eq ".subckt"} {
                set name [string tolower [lindex $tokens 1]]
                set subckts($name,names) [lrange $tokens 2 end]
                set subckts($name,ports) [string tolower $subckts($name,names)]
                set subckts($name,lines) {}
            } elseif {$head eq ".ends"} {
                set name ""
            } elseif {$name ne ""} {
                lappend subckts($name,lines) $tokens
            }
        }
    }
}

proc device_value {params key default} {
    if {[dict exists $params $key]} {
        return [dict get $params $key]
    }
    return $default
}

# Flattens a subcircuit into the global device list; names and nets below the top get the
# instance path with dots, as in x1.n.
proc flatten {subckt prefix portmap} {
    global subckts devices
    foreach tokens $subckts($subckt,lines) {
        set name [string tolower [lindex $tokens 0]]
        if {[string index $name 0] ne "x"} continue
        set nodes {}
        set params {}
        foreach token [lrange $tokens 1 end] {
            if {[regexp {^([^=]+)=(.*)$} $token -> key value]} {
                dict set params [string tolower $key] [string trim $value ']
            } else {
                lappend nodes [string tolower $token]
            }
        }
        set model [lindex $nodes end]
        set nets {}
        foreach node [lrange $nodes 0 end-1] {
            if {[dict exists $portmap $node]} {
                lappend nets [dict get $portmap $node]
            } else {
                lappend nets $prefix$node
            }
        }
        set copies [device_value $params m 1]
        if {[info exists subckts($model,ports)]} {
            for {set copy 1} {$copy <= $copies} {incr copy} {
                set inner {}
                foreach port $subckts($model,ports) net $nets {
                    dict set inner $port $net
                }
                set path $prefix$name
                if {$copies > 1} {append path _$copy}
                flatten $model $path. $inner
            }
        } elseif {[regexp {^sky130_fd_pr__[np]fet_01v8(_lvt)?$} $model]} {
            set fingers [expr {[device_value $params nf 1] * $copies}]
            set width [expr {[device_value $params w 0] / double([device_value $params nf 1])}]
            dict set devices $prefix$name [dict create kind mos model $model \
                nets $nets w $width l [device_value $params l 0] nf $fingers]
        } elseif {$model eq "sky130_fd_pr__cap_mim_m3_1"} {
            dict set devices $prefix$name [dict create kind cap model $model \
                nets $nets w [device_value $params w 0] l [device_value $params l 0] nf 1]
        } else {
            error "no layout for $name ($model)"
        }
    }
}

# row order

# A long device is drawn as one multi-finger device. Under 0.26 um the generator puts gate
# contacts on both sides, so short multi-finger devices are split into single fingers.
proc pieces {name {parts 1}} {
    global devices
    set device [dict get $devices $name]
    set fingers [dict get $device nf]
    if {[dict get $device kind] eq "mos" && $fingers > 1 && [dict get $device l] < 0.26} {
        set result {}
        for {set i 1} {$i <= $fingers} {incr i} {
            lappend result [list $name 1 $i]
        }
        return $result
    }
    if {$parts > 1} {
        set result {}
        for {set i 1} {$i <= $parts} {incr i} {
            lappend result [list $name [expr {$fingers / $parts}] $i]
        }
        return $result
    }
    return [list [list $name $fingers 1]]
}

# Interleaves two devices as A B B A, each split in two halves.
proc common_centroid {first second} {
    set a [pieces $first 2]
    set b [pieces $second 2]
    return [list [lindex $a 0] [lindex $b 0] [lindex $b 1] [lindex $a 1]]
}

proc tgate {instance} {
    global devices
    set result {}
    foreach name [lsort [dict keys $devices $instance.*]] {
        lappend result {*}[pieces $name]
    }
    return $result
}

proc half_mdac {side} {
    set result {}
    foreach switch {xs9 xs10} {
        lappend result {*}[tgate $switch$side]
    }
    lappend result {*}[pieces xch$side]
    lappend result {*}[tgate xs3${side}_1] {*}[tgate xs3${side}_2]
    foreach switch {xs1 xs2 xs5 xs4} {
        lappend result {*}[pieces $switch$side]
    }
    lappend result {*}[pieces xcf$side] {*}[pieces xcs$side]
    foreach switch {xs6 xs7 xs8} {
        lappend result {*}[tgate $switch$side]
    }
    return $result
}

proc ota_half {side} {
    set pairs {
        xmnc1 xmnc2  xmpc1 xmpc2  xmcm1 xmcm2  xmcm3 xmcm4
        xcc1 xcc2  xcr1 xcr2  xs1n xs3n  xs1p xs3p  xs2n xs4n  xs2p xs4p
        xs5n xs7n  xs5p xs7p  xs6n xs8n  xs6p xs8p  xspd1n xspd2n  xspd1p xspd2p
    }
    set result {}
    foreach {first second} $pairs {
        set name [expr {$side eq "a" ? $first : $second}]
        lappend result {*}[pieces xota.$name]
    }
    return $result
}

# rough drawn width, only to balance the rows
proc piece_width {piece} {
    global devices gap
    lassign $piece name fingers
    set device [dict get $devices $name]
    if {[dict get $device kind] eq "cap"} {
        return [expr {[dict get $device w] + 2.5 + $gap}]
    }
    return [expr {$fingers * ([dict get $device l] + 0.6) + 1.5 + $gap}]
}

proc row_width {row} {
    set width 0
    foreach piece $row {
        set width [expr {$width + [piece_width $piece]}]
    }
    return $width
}

proc mirror {row} {
    set result {}
    foreach piece [lreverse $row] {
        lappend result [concat $piece flip]
    }
    return $result
}

# device placement

proc um {value} {
    global grid
    return [format %.3fum [expr {round($value / $grid) * $grid}]]
}

proc selection_box {} {
    global grid
    set box {}
    foreach value [select bbox] {
        lappend box [expr {$value * $grid}]
    }
    return $box
}

proc shift {ahead back distance} {
    if {$distance >= 0} {
        move $ahead [um $distance]
    } else {
        move $back [um [expr {-$distance}]]
    }
}

proc place {piece x row} {
    global devices instances instance_count
    lassign $piece name fingers part flip
    set device [dict get $devices $name]
    set instance d[incr instance_count]
    box values [um $x] 0um [um $x] 0um
    if {[dict get $device kind] eq "cap"} {
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $instance \
            w [dict get $device w] l [dict get $device l]
    } else {
        magic::gencell sky130::[dict get $device model] $instance \
            w [dict get $device w] l [dict get $device l] nf $fingers \
            topc 0 botc 1 guard 1
    }
    select cell $instance
    if {$flip eq "flip"} {
        sideways
    }
    lassign [selection_box] x0 y0
    shift e w [expr {$x - $x0}]
    select cell $instance
    shift n s [expr {-$y0}]
    select cell $instance
    set box [selection_box]
    select clear
    dict set instances $instance [dict create name $name box $box row $row]
    return [lindex $box 2]
}

# middle of the named devices in one row
proc row_axis {row_instances row names} {
    global instances
    set left 1e9
    set right -1e9
    foreach instance [dict get $row_instances $row] {
        if {[dict get $instances $instance name] in $names} {
            set left [expr {min($left, [lindex [dict get $instances $instance box] 0])}]
            set right [expr {max($right, [lindex [dict get $instances $instance box] 2])}]
        }
    }
    return [expr {($left + $right) / 2.0}]
}

# geometry of the generated cells

proc read_mag {file} {
    set channel [open $file]
    set layer ""
    set shapes {}
    set uses {}
    set scale 0.01
    foreach line [split [read $channel] \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} {
            set scale [expr {0.01 * $a / double($b)}]
        } elseif {[regexp {^<< (\S+) >>} $line -> name]} {
            set layer $name
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1]} {
            dict lappend shapes $layer [list [expr {$x0 * $scale}] [expr {$y0 * $scale}] \
                [expr {$x1 * $scale}] [expr {$y1 * $scale}]]
        } elseif {[regexp {^use (\S+)\s+(\S+)} $line -> cell instance]} {
            set current $instance
            dict set uses $instance cell $cell
        } elseif {[regexp {^transform (.*)} $line -> transform]} {
            lassign $transform a b c d e f
            dict set uses $current transform \
                [list $a $b [expr {$c * $scale}] $d $e [expr {$f * $scale}]]
        }
    }
    close $channel
    return [dict create shapes $shapes uses $uses]
}

proc transform_rect {transform rect} {
    lassign $transform a b c d e f
    lassign $rect x0 y0 x1 y1
    set xa [expr {$a * $x0 + $b * $y0 + $c}]
    set ya [expr {$d * $x0 + $e * $y0 + $f}]
    set xb [expr {$a * $x1 + $b * $y1 + $c}]
    set yb [expr {$d * $x1 + $e * $y1 + $f}]
    return [list [expr {min($xa, $xb)}] [expr {min($ya, $yb)}] \
        [expr {max($xa, $xb)}] [expr {max($ya, $yb)}]]
}

proc layer_rects {shapes transform layers} {
    set result {}
    foreach layer $layers {
        if {![dict exists $shapes $layer]} continue
        foreach rect [dict get $shapes $layer] {
            lappend result [transform_rect $transform $rect]
        }
    }
    return $result
}

proc bounds {rects} {
    set x0 1e9; set y0 1e9; set x1 -1e9; set y1 -1e9
    foreach rect $rects {
        set x0 [expr {min($x0, [lindex $rect 0])}]
        set y0 [expr {min($y0, [lindex $rect 1])}]
        set x1 [expr {max($x1, [lindex $rect 2])}]
        set y1 [expr {max($y1, [lindex $rect 3])}]
    }
    return [list $x0 $y0 $x1 $y1]
}

# painting

# Shapes are recorded against their row and painted once the rows have their heights.
proc rect {layer x0 y0 x1 y1} {
    global shapes current_row
    lappend shapes [list $current_row $layer $x0 $y0 $x1 $y1]
}

proc paint_rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc centered {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# Every pin becomes a metal2 stub that runs straight up from its start into the channel.
proc add_pin {net x y} {
    global pins current_row
    lappend pins [list $net $x $y $current_row]
}

# via1 on metal1 with the stub's foot around it
proc via1_pin {net x y} {
    global stub_width
    centered metal1 $x $y 0.26 0.36
    centered metal2 $x $y $stub_width 0.36
    centered via1 $x $y 0.26 0.26
    add_pin $net $x [expr {$y - 0.18}]
}

proc mos_pins {instance transform shapes} {
    global devices instances gate_offset
    set device [dict get $devices [dict get $instances $instance name]]
    lassign [dict get $device nets] drain gate source bulk

    # source and drain columns alternate, counted from the mirrored side on a mirrored device
    set mirrored [expr {[lindex $transform 0] < 0}]
    set columns [lsort -real -index 0 [layer_rects $shapes $transform {ndiffc pdiffc}]]
    if {$mirrored} {
        set columns [lreverse $columns]
    }
    set index 0
    foreach column $columns {
        lassign $column x0 y0 x1 y1
        set x [expr {($x0 + $x1) / 2.0}]
        set top [expr {$y1 + 0.06}]
        set net [expr {$index % 2 == 0 ? $drain : $source}]
        via1_pin $net $x [expr {$top - 0.18}]
        incr index
    }

    # Gate contacts are joined by a metal1 bar that leaves the ring on the left, or on the
    # right for a mirrored device, and so does the bulk from the ring's upper corner.
    lassign [bounds [layer_rects $shapes $transform {psubdiffcont nsubdiffcont}]] rx0 ry0 rx1 ry1
    lassign [bounds [layer_rects $shapes $transform polycont]] px0 py0 px1 py1
    if {$mirrored} {
        set xg [expr {$rx1 + $gate_offset}]
        rect metal1 [expr {$px0 - 0.06}] [expr {$py0 - 0.03}] [expr {$xg + 0.13}] [expr {$py1 + 0.03}]
        set x [expr {$rx1 - 0.085}]
    } else {
        set xg [expr {$rx0 - $gate_offset}]
        rect metal1 [expr {$xg - 0.13}] [expr {$py0 - 0.03}] [expr {$px1 + 0.06}] [expr {$py1 + 0.03}]
        set x [expr {$rx0 + 0.085}]
    }
    via1_pin $gate $xg [expr {($py0 + $py1) / 2.0}]
    set y [expr {$ry1 - 0.085}]
    centered mcon $x $y 0.17 0.17
    via1_pin $bulk $x $y
}

# The bottom plate leaves through a metal3 tab on the right. The top plate leaves through
# a metal4 tab on the left that drops to metal3 1.45 um above the plate, because other
# metal3 must keep 1.34 um from the MIM (capm.11) and 1.2 um from its plate (capm.2b).
proc cap_pins {instance transform shapes} {
    global devices instances stub_width blocked current_row
    set device [dict get $devices [dict get $instances $instance name]]
    lassign [dict get $device nets] top bottom
    lassign [bounds [layer_rects $shapes $transform metal3]] x0 y0 x1 y1
    dict lappend blocked $current_row [list $x0 $x1]
    lassign [bounds [layer_rects $shapes $transform mimcap]] cx0 cy0 cx1 cy1

    rect metal3 [expr {$x1 - 0.6}] [expr {$y1 - 0.1}] $x1 [expr {$y1 + 1.0}]
    set x [expr {$x1 - 0.3}]
    centered metal2 $x [expr {$y1 + 0.76}] $stub_width 0.37
    centered via2 $x [expr {$y1 + 0.76}] 0.28 0.28
    add_pin $bottom $x [expr {$y1 + 0.575}]

    set x [expr {$cx0 + 0.7}]
    rect metal4 [expr {$x - 0.4}] [expr {$cy1 - 0.6}] [expr {$x + 0.4}] [expr {$y1 + 2.0}]
    rect metal3 [expr {$x - 0.4}] [expr {$y1 + 1.45}] [expr {$x + 0.4}] [expr {$y1 + 2.85}]
    centered via3 $x [expr {$y1 + 1.71}] 0.32 0.32
    centered metal2 $x [expr {$y1 + 2.54}] $stub_width 0.37
    centered via2 $x [expr {$y1 + 2.54}] 0.28 0.28
    add_pin $top $x [expr {$y1 + 2.355}]
}

# A track may share a level with others end to end. Next to an analog track, the levels
# above and below are kept for AVSS shields along its length.
proc level_free {levels level left right quiet} {
    global track_width
    foreach index [list [expr {$level - 1}] $level [expr {$level + 1}]] {
        if {$index < 0 || $index >= [llength $levels]} continue
        foreach span [lindex $levels $index] {
            lassign $span x0 x1 other_quiet
            if {$index != $level && !$quiet && !$other_quiet} continue
            if {$left < $x1 + $track_width && $right + $track_width > $x0} {
                return 0
            }
        }
    }
    return 1
}

# The other half of an analog pair in the mirrored row
proc mate_of {net} {
    foreach {a b} {sump sumn ctp ctn chtp chtn chbp chbn csbp csbn outp outn vinp vinn
                   xota.foldp xota.foldn xota.pcp xota.pcn} {
        if {$net eq $a} {return $b}
        if {$net eq $b} {return $a}
    }
    return ""
}

# Spans made symmetric about the mirror axis: an analog pair's two tracks become mirror
# images, and a net with pins on both sides of the axis reaches equally far on both.
proc mirrored_spans {row_spans axis} {
    set result {}
    dict for {net span} $row_spans {
        lassign $span left right
        set mate [mate_of $net]
        if {$mate ne "" && [dict exists $row_spans $mate]} {
            lassign [dict get $row_spans $mate] mate_left mate_right
            set left [expr {min($left, 2.0 * $axis - $mate_right)}]
            set right [expr {max($right, 2.0 * $axis - $mate_left)}]
        } elseif {$left < $axis && $right > $axis} {
            set reach [expr {max($axis - $left, $right - $axis)}]
            set left [expr {$axis - $reach}]
            set right [expr {$axis + $reach}]
        }
        dict set result $net [list $left $right]
    }
    return $result
}

# The position nearest to preferred whose margin stays out of every interval.
proc nearest_free {intervals preferred margin low high} {
    global grid
    set merged {}
    foreach span [lsort -real -index 0 $intervals] {
        lassign $span a b
        set a [expr {$a - $margin}]
        set b [expr {$b + $margin}]
        if {[llength $merged] && $a <= [lindex $merged end 1]} {
            lset merged end 1 [expr {max([lindex $merged end 1], $b)}]
        } else {
            lappend merged [list $a $b]
        }
    }
    set candidates [list $preferred]
    foreach span $merged {
        lappend candidates [expr {floor([lindex $span 0] / $grid) * $grid - $grid}]
        lappend candidates [expr {ceil([lindex $span 1] / $grid) * $grid + $grid}]
    }
    set best ""
    foreach x $candidates {
        set x [expr {round($x / $grid) * $grid}]
        if {$x - $margin < $low || $x + $margin > $high} continue
        set clear 1
        foreach span $merged {
            if {$x > [lindex $span 0] && $x < [lindex $span 1]} {
                set clear 0
                break
            }
        }
        if {$clear && ($best eq "" || abs($x - $preferred) < abs($best - $preferred))} {
            set best $x
        }
    }
    if {$best eq ""} {
        error "no free position near x = $preferred"
    }
    return $best
}

# main

# Magic exits with status 0 after a script error, so errors end the run here.
if {[catch {
    file delete $gds_file

    read_subckts $netlists
    set devices {}
    set top_ports {}
    foreach port $subckts(bohrix_core,ports) {
        dict set top_ports $port $port
    }
    flatten bohrix_core "" $top_ports

    set logic {}
    foreach name [dict keys $devices] {
        if {[regexp {^x(i|rp|rn)} $name]} {
            lappend logic {*}[pieces $name]
        }
    }
    set comparator {}
    foreach name {xm34 xm35 xm36 xm37 xc1 xc2 xm1} {
        lappend comparator {*}[pieces xcmp.$name]
    }
    lappend comparator {*}[common_centroid xcmp.xm2 xcmp.xm3]
    foreach name [dict keys $devices xcmp.*] {
        if {![regexp {^xcmp\.(xm(34|35|36|37|1|2|3)|xc1|xc2)$} $name]} {
            lappend comparator {*}[pieces $name]
        }
    }
    set sources [concat [pieces xota.xmns1] [pieces xota.xmps1] \
        [mirror [concat [pieces xota.xmns2] [pieces xota.xmps2]]]]
    # the reset switches of the summing nodes and outputs sit beside the input pair, the SIN
    # pair left of the axis and the SCM pair mirrored right of it
    set mdac [concat [half_mdac p] [ota_half a] [pieces xroi] [pieces xrsi] \
        [common_centroid xota.xmpin1 xota.xmpin2] \
        [mirror [concat [pieces xroc] [pieces xrsc]]] [mirror [ota_half b]] [mirror [half_mdac n]]]

    # The rest of the OTA (bias, power-down) goes to whichever lower row is shorter, on
    # its shorter side, from the widest piece down.
    set placed {}
    foreach piece [concat $logic $comparator $sources $mdac] {
        lassign $piece name fingers part
        if {[dict exists $placed $name,$part]} {
            error "$name is placed twice"
        }
        dict set placed $name,$part 1
        dict set placed $name 1
    }
    set rest {}
    foreach name [dict keys $devices] {
        if {![dict exists $placed $name]} {
            foreach piece [pieces $name] {
                lappend rest [list [piece_width $piece] $piece]
            }
        }
    }
    set sides [dict create 0 {{} {}} 1 {{} {}}]
    set widths [dict create 0 [list [row_width [concat $logic $comparator]] 0 0] \
        1 [list [row_width $sources] 0 0]]
    foreach entry [lsort -real -decreasing -index 0 $rest] {
        lassign $entry width piece
        set row [expr {[lindex [dict get $widths 0] 0] <= [lindex [dict get $widths 1] 0] ? 0 : 1}]
        lassign [dict get $widths $row] total left right
        set side [expr {$left <= $right ? 0 : 1}]
        set bins [dict get $sides $row]
        lset bins $side [concat [lindex $bins $side] [list $piece]]
        dict set sides $row $bins
        if {$side == 0} {
            set left [expr {$left + $width}]
        } else {
            set right [expr {$right + $width}]
        }
        dict set widths $row [list [expr {$total + $width}] $left $right]
    }
    set rows [list \
        [concat [lindex [dict get $sides 0] 0] $logic $comparator [lindex [dict get $sides 0] 1]] \
        [concat [lindex [dict get $sides 1] 0] $sources [lindex [dict get $sides 1] 1]] \
        $mdac]

    file mkdir $cell_dir [file dirname $gds_file]
    cd $cell_dir
    foreach file [glob -nocomplain *.mag] {
        file delete $file
    }

    # Every row starts at the origin. The rows are moved apart once their channels are known.
    cellname rename (UNNAMED) bohrix_core
    set instance_count 0
    set instances {}
    set row_instances {}
    set axes {}
    set row_index 0
    foreach row $rows {
        set x 0
        foreach piece $row {
            set x [expr {[place $piece $x $row_index] + $gap}]
            dict lappend row_instances $row_index d$instance_count
        }
        dict set axes $row_index [expr {$x / 2.0}]
        incr row_index
    }

    # The OTA pairs of the upper two rows share one axis, and the lower row is centred on it.
    dict set axes 1 [row_axis $row_instances 1 {xota.xmps1 xota.xmps2}]
    dict set axes 2 [row_axis $row_instances 2 {xota.xmpin1 xota.xmpin2}]
    set left 1e9
    foreach row {0 1 2} {
        set first [lindex [dict get $row_instances $row] 0]
        set left [expr {min($left, [lindex [dict get $instances $first box] 0] + [dict get $axes 2] - [dict get $axes $row])}]
    }
    foreach row {0 1 2} {
        set shift [expr {round(([dict get $axes 2] - [dict get $axes $row] - $left) / $grid) * $grid}]
        if {$row == 2} {
            set mirror_x [expr {[dict get $axes 2] + $shift}]
        }
        foreach instance [dict get $row_instances $row] {
            select cell $instance
            shift e w $shift
            lassign [dict get $instances $instance box] x0 y0 x1 y1
            dict set instances $instance box [list [expr {$x0 + $shift}] $y0 [expr {$x1 + $shift}] $y1]
        }
    }
    select clear
    writeall force

    set top [read_mag bohrix_core.mag]
    set pins {}
    set shapes {}
    set blocked {}
    dict for {instance use} [dict get $top uses] {
        set cell [dict get $use cell]
        set transform [dict get $use transform]
        set current_row [dict get $instances $instance row]
        set cell_shapes [dict get [read_mag $cell.mag] shapes]
        if {[string match *cap_mim* $cell]} {
            cap_pins $instance $transform $cell_shapes
        } else {
            mos_pins $instance $transform $cell_shapes
        }
    }
    set row_count [llength $rows]

    # stubs must not touch their neighbours in the same row
    for {set row 0} {$row < $row_count} {incr row} {
        set previous {}
        foreach pin [lsort -real -index 1 [lsearch -all -inline -index 3 -exact $pins $row]] {
            if {$previous ne "" && [lindex $pin 1] - [lindex $previous 1] < $stub_width + 0.14 - 1e-6} {
                error "stubs of [lindex $previous 0] and [lindex $pin 0] collide at x = [lindex $pin 1]"
            }
            set previous $pin
        }
    }

    # channel base of each row, above its devices and pads
    set tops {}
    set extent {1e9 -1e9}
    dict for {instance data} $instances {
        lassign [dict get $data box] x0 y0 x1 y1
        set row [dict get $data row]
        if {![dict exists $tops $row] || [dict get $tops $row] < $y1} {dict set tops $row $y1}
        set extent [list [expr {min([lindex $extent 0], $x0)}] [expr {max([lindex $extent 1], $x1)}]]
    }
    foreach shape $shapes {
        lassign $shape row layer x0 y0 x1 y1
        if {[dict get $tops $row] < $y1} {dict set tops $row $y1}
    }

    # Nets in more than one row get a vertical metal4 spine. It keeps clear of the MIM
    # capacitors in every row that it crosses. A spine right over a stub couples to it along
    # their whole length, so spines of analog nets keep clear of all stubs in their rows and
    # other signal spines keep clear of analog stubs.
    set rows_of {}
    set pin_x {}
    set blocked_stubs {}
    foreach pin $pins {
        lassign $pin net x y row
        dict set rows_of $net $row 1
        dict lappend pin_x $net $x
        set kind [expr {$net in $quiet_nets ? "quiet" : ($net in {avdd avss} ? "supply" : "other")}]
        dict lappend blocked_stubs $row,$kind [list [expr {$x - $stub_width / 2.0 - 0.3}] [expr {$x + $stub_width / 2.0 + 0.3}]]
    }
    # A switched spine over the OTA's input pair couples into one summing node more than the
    # other; for a decision line that moves the held value with the last decision (one draft
    # had 0.16 fF more to sumn than to sump, about 0.18 mV at the hold by hand). Switched
    # spines keep 20 um clear of the pair.
    set pair_left 1e9
    set pair_right -1e9
    dict for {instance data} $instances {
        if {[dict get $data name] in {xota.xmpin1 xota.xmpin2}} {
            set pair_left [expr {min($pair_left, [lindex [dict get $data box] 0])}]
            set pair_right [expr {max($pair_right, [lindex [dict get $data box] 2])}]
        }
    }
    set pair_keepout [list [expr {$pair_left - 20.0}] [expr {$pair_right + 20.0}]]
    set spines {}
    set taken {}
    foreach net [lsort [dict keys $rows_of]] {
        set net_rows [lsort -integer [dict keys [dict get $rows_of $net]]]
        if {[llength $net_rows] < 2} continue
        set width [expr {$net in {avdd avss} ? $supply_width : $spine_width}]
        set forbidden $taken
        if {$net in {avdd avss}} {
            set kinds {}
        } elseif {$net in $quiet_nets} {
            set kinds {quiet other}
        } else {
            set kinds {quiet}
        }
        for {set row [lindex $net_rows 0]} {$row <= [lindex $net_rows end]} {incr row} {
            foreach kind $kinds {
                if {[dict exists $blocked_stubs $row,$kind]} {
                    lappend forbidden {*}[dict get $blocked_stubs $row,$kind]
                }
            }
            if {$row > [lindex $net_rows 0] && [dict exists $blocked $row]} {
                foreach span [dict get $blocked $row] {
                    lappend forbidden [list [expr {[lindex $span 0] - 0.6}] [expr {[lindex $span 1] + 0.6}]]
                }
            }
        }
        if {$net ni $quiet_nets && $net ni {avdd avss}} {
            lappend forbidden $pair_keepout
        }
        set xs [dict get $pin_x $net]
        set preferred [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
        if {[catch {nearest_free $forbidden $preferred [expr {$width / 2.0 + 0.3}] {*}$extent} x]} {
            error "spine of $net: $x"
        }
        dict set spines $net [list $x $width $net_rows]
        lappend taken [list [expr {$x - $width / 2.0}] [expr {$x + $width / 2.0}]]
    }

    # one metal3 track for each net in each row, supplies first and full width
    set spans {}
    foreach pin $pins {
        lassign $pin net x y row
        if {[dict exists $spans $row $net]} {
            lassign [dict get $spans $row $net] left right
            dict set spans $row $net [list [expr {min($left, $x)}] [expr {max($right, $x)}]]
        } else {
            dict set spans $row $net [list $x $x]
        }
    }
    dict for {net spine} $spines {
        lassign $spine x width net_rows
        foreach row $net_rows {
            lassign [dict get $spans $row $net] left right
            dict set spans $row $net [list [expr {min($left, $x - $width / 2.0)}] [expr {max($right, $x + $width / 2.0)}]]
        }
    }
    set tracks {}
    set heights {}
    set shields {}
    for {set row 0} {$row < $row_count} {incr row} {
        set base [expr {[dict get $tops $row] + $channel_clearance}]
        foreach net {avss avdd} {
            if {[dict exists $spans $row $net]} {
                dict set tracks $row $net [list [lindex $extent 0] $base [lindex $extent 1] [expr {$base + $supply_width}]]
                set base [expr {$base + $supply_width + $track_pitch - $track_width}]
            }
        }
        set levels {}
        set row_spans [dict get $spans $row]
        if {$row == 2} {
            set row_spans [mirrored_spans $row_spans $mirror_x]
        }
        set entries {}
        set padded {}
        dict for {net span} $row_spans {
            if {$net in {avss avdd}} continue
            lassign $span left right
            set middle [expr {($left + $right) / 2.0}]
            dict set padded $net [list [expr {min($left - 0.2, $middle - 0.6)}] [expr {max($right + 0.2, $middle + 0.6)}]]
            lappend entries [list $net {*}$span]
        }
        # Switched nets take the lower levels, analog nets the upper ones and the summing nodes
        # the top two, one shield level apart, so that no stub of another net reaches a summing
        # node and no stub of a switched net reaches an analog track. In the mirrored row the
        # two halves of an analog pair share a level, or take levels two apart where they
        # overlap, so that both meet the same crossings.
        set floor 0
        foreach group {0 1 2} {
            foreach entry [lsort -real -index 1 $entries] {
                set net [lindex $entry 0]
                set quiet [expr {$net in $quiet_nets}]
                set net_group [expr {$net in {sump sumn} ? 2 : $quiet}]
                if {$net_group != $group || [dict exists $tracks $row $net]} continue
                set mate [expr {$row == 2 ? [mate_of $net] : ""}]
                if {$mate ne "" && ![dict exists $padded $mate]} {
                    set mate ""
                }
                lassign [dict get $padded $net] left right
                set level $floor
                if {$mate eq ""} {
                    while {![level_free $levels $level $left $right $quiet]} {
                        incr level
                    }
                    set placed [list $net $level]
                } else {
                    lassign [dict get $padded $mate] mate_left mate_right
                    set step [expr {$left < $mate_right + $track_width && $mate_left < $right + $track_width ? 2 : 0}]
                    while {![level_free $levels $level $left $right $quiet] ||
                           ![level_free $levels [expr {$level + $step}] $mate_left $mate_right $quiet]} {
                        incr level
                    }
                    set placed [list $net $level $mate [expr {$level + $step}]]
                }
                foreach {name name_level} $placed {
                    lassign [dict get $padded $name] name_left name_right
                    while {[llength $levels] <= $name_level} {
                        lappend levels {}
                    }
                    lset levels $name_level [concat [lindex $levels $name_level] [list [list $name_left $name_right $quiet]]]
                    set y [expr {$base + $name_level * $track_pitch}]
                    dict set tracks $row $name [list $name_left $y $name_right [expr {$y + $track_width}]]
                }
            }
            set floor [expr {[llength $levels] + 1}]
        }
        # AVSS shields on the empty levels beside every analog track, each tied down to the
        # row's AVSS track by a metal2 jumper clear of the stubs
        set segments {}
        for {set level 0} {$level < [llength $levels]} {incr level} {
            foreach span [lindex $levels $level] {
                lassign $span left right quiet
                if {!$quiet} continue
                foreach side {-1 1} {
                    set neighbour [expr {$level + $side}]
                    if {$neighbour >= 0} {
                        dict lappend segments $neighbour [list $left $right]
                    }
                }
            }
        }
        set obstacles {}
        foreach kind {quiet other supply} {
            if {[dict exists $blocked_stubs $row,$kind]} {
                lappend obstacles {*}[dict get $blocked_stubs $row,$kind]
            }
        }
        set top_level [llength $levels]
        dict for {level level_spans} $segments {
            set merged {}
            foreach span [lsort -real -index 0 $level_spans] {
                lassign $span a b
                if {[llength $merged] && $a <= [lindex $merged end 1] + $track_width} {
                    lset merged end 1 [expr {max([lindex $merged end 1], $b)}]
                } else {
                    lappend merged [list $a $b]
                }
            }
            foreach span $merged {
                lassign $span a b
                if {[catch {nearest_free $obstacles [expr {($a + $b) / 2.0}] 0.14 [expr {$a + 0.2}] [expr {$b - 0.2}]} x]} {
                    puts "row $row: no jumper for the shield at level $level, left out"
                    continue
                }
                lappend obstacles [list [expr {$x - 0.44}] [expr {$x + 0.44}]]
                set y [expr {$base + $level * $track_pitch}]
                dict lappend shields $row [list $a $y $b $x]
                set top_level [expr {max($top_level, $level + 1)}]
            }
        }
        dict set heights $row [expr {$base + $top_level * $track_pitch}]
        puts "row $row: [llength $levels] track levels"
    }

    # rows stacked upwards
    set offsets {0 0.0}
    for {set row 1} {$row < $row_count} {incr row} {
        set below [expr {$row - 1}]
        set offset [expr {[dict get $offsets $below] + [dict get $heights $below] + $row_gap}]
        dict set offsets $row [expr {round($offset / $grid) * $grid}]
    }
    for {set row 1} {$row < $row_count} {incr row} {
        foreach instance [dict get $row_instances $row] {
            select cell $instance
            shift n s [dict get $offsets $row]
        }
    }
    select clear

    foreach shape $shapes {
        lassign $shape row layer x0 y0 x1 y1
        set dy [dict get $offsets $row]
        paint_rect $layer $x0 [expr {$y0 + $dy}] $x1 [expr {$y1 + $dy}]
    }
    dict for {row row_tracks} $tracks {
        set dy [dict get $offsets $row]
        dict for {net track} $row_tracks {
            lassign $track x0 y0 x1 y1
            paint_rect metal3 $x0 [expr {$y0 + $dy}] $x1 [expr {$y1 + $dy}]
        }
    }
    foreach pin $pins {
        lassign $pin net x y row
        set dy [dict get $offsets $row]
        set track_y [expr {[lindex [dict get $tracks $row $net] 1] + $dy}]
        paint_rect metal2 [expr {$x - $stub_width / 2.0}] [expr {$y + $dy}] \
            [expr {$x + $stub_width / 2.0}] [expr {$track_y + 0.385}]
        box values [um [expr {$x - 0.14}]] [um [expr {$track_y + 0.06}]] [um [expr {$x + 0.14}]] [um [expr {$track_y + 0.34}]]
        paint via2
    }
    dict for {row row_shields} $shields {
        set dy [dict get $offsets $row]
        set ground [expr {[lindex [dict get $tracks $row avss] 1] + $dy}]
        foreach shield $row_shields {
            lassign $shield x0 y x1 jumper
            set y [expr {$y + $dy}]
            paint_rect metal3 $x0 $y $x1 [expr {$y + $track_width}]
            paint_rect metal2 [expr {$jumper - $stub_width / 2.0}] [expr {$ground + 0.015}] \
                [expr {$jumper + $stub_width / 2.0}] [expr {$y + 0.385}]
            foreach level [list $ground $y] {
                box values [um [expr {$jumper - 0.14}]] [um [expr {$level + 0.06}]] [um [expr {$jumper + 0.14}]] [um [expr {$level + 0.34}]]
                paint via2
            }
        }
    }
    dict for {net spine} $spines {
        lassign $spine x width net_rows
        set low [expr {[lindex [dict get $tracks [lindex $net_rows 0] $net] 1] + [dict get $offsets [lindex $net_rows 0]]}]
        set high [expr {[lindex [dict get $tracks [lindex $net_rows end] $net] 3] + [dict get $offsets [lindex $net_rows end]]}]
        paint_rect metal4 [expr {$x - $width / 2.0}] $low [expr {$x + $width / 2.0}] $high
        foreach row $net_rows {
            lassign [dict get $tracks $row $net] x0 y0 x1 y1
            set dy [dict get $offsets $row]
            set middle [expr {($y0 + $y1) / 2.0 + $dy}]
            for {set via [expr {$x - $width / 2.0 + 0.2}]} {$via <= $x + $width / 2.0 - 0.2 + 1e-6} {set via [expr {$via + 0.6}]} {
                box values [um [expr {$via - 0.16}]] [um [expr {$middle - 0.16}]] [um [expr {$via + 0.16}]] [um [expr {$middle + 0.16}]]
                paint via3
            }
        }
    }

    # ports and probed nets, on their track in the top row that has one
    foreach net [concat $subckts(bohrix_core,ports) {outp outn chbp chbn}] {
        set where ""
        for {set row 0} {$row < $row_count} {incr row} {
            if {[dict exists $tracks $row $net]} {set where $row}
        }
        if {$where eq ""} {
            error "net $net has no track"
        }
        set label $net
        foreach port $subckts(bohrix_core,names) {
            if {[string tolower $port] eq $net} {set label $port}
        }
        lassign [dict get $tracks $where $net] x0 y0 x1 y1
        set dy [dict get $offsets $where]
        box values [um $x0] [um [expr {$y0 + $dy}]] [um $x1] [um [expr {$y1 + $dy}]]
        label $label c metal3
    }

    select top cell
    puts "bohrix_core: [llength [concat {*}$rows]] pieces in $row_count rows, box [selection_box]"
    cd $root
    gds write $gds_file
} message]} {
    puts stderr "core.tcl: $message"
    exit 1
}
quit -noprompt
