# SIZES AND COUNTS
# Widths are totals in um. Matched devices are split into the given number of
# units, two fingers each for the pair, M6 and M8.
array set size {
    pair_w 40  pair_l 2  pair_units 4
    mirror_w 5  mirror_l 1  mirror_units 2
    m6_w 60  m6_l 1  m6_units 6
    m8_w 40  m8_l 0.5  m8_units 4
    pbias_unit 4  pbias_l 1
    mb_units 2  mt_units 8  m7_units 48  mbc_units 2
    mnc_w 1.6  mnc_l 0.5
    rc_l 50  rz_l 8  res_w 0.5
    cc_side 20
    cint_side 48.3  cint_plates 4
    cs_side 43.2  cs_plates 3
    off_bits 6  ref_bits 4
    off_unit 5.42  off_cols 9  off_rows 7  off_fixed 19.1  off_fixed_plates 4
    ref_unit 3.48  ref_cols 3  ref_rows 5  ref_fixed 19.27  ref_fixed_plates 2
}

# Switches: {width length fingers}
array set switch {
    sense_n {4 0.13 2}   sense_p {4 0.13 2}
    top_n {4 0.13 2}     top_gnd {4 0.13 2}
    cs_sum {2 0.13 1}    cs_gnd {2 0.13 1}
    cs_up {2 0.13 1}     cs_dn {1 0.13 1}
    reset_n {6 0.3 2}    reset_p {8 0.13 4}    reset_gnd {0.5 0.13 1}
    off_up {2 0.13 1}    off_dn {0.5 0.5 1}
    off_fixed_up {4 0.13 2}  off_fixed_dn {1 0.5 1}
    ref_up {0.6 0.13 1}  ref_dn {0.3 0.13 1}
    ref_fixed_up {2 0.13 1}  ref_fixed_dn {0.6 0.5 1}
    gate_p {0.6 0.13 1}  gate_n {0.5 0.13 1}
    bit_p {1 0.13 1}     bit_n {0.5 0.13 1}
}

set quiet {SENSE}  ;# nets kept a track away from their neighbours
set phases {P1 P1_N P2 P2_N X2 X2_N G G_N K2 K2_N S1D S1D_N R1 R1_N}  ;# clock ports of the switches
set grid 0.005
set pitch 0.6    ;# track and jumper pitch
set wire 0.3

# PAINT
proc snapped {v} {
    global grid
    return [expr {round($v / $grid) * $grid}]
}

proc rect {layer x1 y1 x2 y2} {
    box [snapped [expr {min($x1, $x2)}]] [snapped [expr {min($y1, $y2)}]] \
        [snapped [expr {max($x1, $x2)}]] [snapped [expr {max($y1, $y2)}]]
    paint $layer
}

proc centred {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] \
        [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# metal levels 1 to 7 are m1 .. m5, TopMetal1 (m6) and TopMetal2 (m7)
proc via {level x y {pad 0.3}} {
    if {$level < 5} {
        centred m$level $x $y $pad $pad
        centred m[expr {$level + 1}] $x $y $pad $pad
        centred via$level $x $y 0.2 0.2
    } elseif {$level == 5} {
        centred m5 $x $y 0.82 0.82
        centred m6 $x $y 1.64 1.64
        centred via5 $x $y 0.62 0.62
    } else {
        centred m6 $x $y 2.0 2.0
        centred m7 $x $y 2.0 2.0
        centred via6 $x $y 1.9 1.9
    }
}

proc stack {from to x y} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y 0.4
    }
}

proc hwire {layer x1 x2 y {w 0.3}} {
    rect $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}]
}

proc vwire {layer x y1 y2 {w 0.3}} {
    rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2
}

proc label_net {name layer x y} {
    box [snapped $x] [snapped $y] [snapped $x] [snapped $y]
    label $name FreeSans 0.3 0 0 0 c $layer
}

proc pin {name layer x y {w 0.6} {h 0.6}} {
    centred $layer $x $y $w $h
    box [snapped $x] [snapped $y] [snapped $x] [snapped $y]
    label $name FreeSans 0.3 0 0 0 c $layer
    port make
}

# DEVICES
# A device is {model name width length fingers d g s}, with the finger width.
# It is drawn with its diffusion starting at ybase and returns its pins, each
# {net x y direction}: sources and drains go up, gates down.
# The kit's generators are called directly, so that every cell gets a name
# from its sizes. Magic's own gencell names are a 30-bit hash of the
# parameters, which can collide and then merge two devices into one cell.
proc kit_cell {model params} {
    set name $model
    foreach key {w l nf} {
        if {[dict exists $params $key]} {
            append name _$key[string map {. p} [format %g [dict get $params $key]]]
        }
    }
    if {[cellname list exists $name] == 0} {
        set params [dict merge [sg13g2::${model}_defaults] $params]
        set params [sg13g2::${model}_check $params]
        cellname create $name
        magic::pushstack $name
        sg13g2::${model}_draw $params
        property library sg13g2
        property gencell $model
        property parameters $params
        magic::popstack
    }
    return $name
}

proc place {model name x y params} {
    set cell [kit_cell $model $params]
    box [snapped $x] [snapped $y] [snapped $x] [snapped $y]
    getcell $cell
    identify $name
}

proc mos_width {model l nf} {
    return [expr {$nf * ($l + 0.38) + 0.3}]
}

# With two or more fingers the drain strips are joined by a Metal1 staple
# above the diffusion and the device has one drain pin, so that a source
# stub does not run between two drain stubs. Where the source is quiet the
# staple reaches out to the left and the drain pin sits there.
proc mos_pins {device x ybase} {
    global quiet
    lassign $device model name wf l nf d g s
    set p [expr {$l + 0.38}]
    set reach [expr {$nf > 1 && $s in $quiet ? 0.9 : 0}]
    set ysd [expr {$ybase + max(0.22, $wf - 0.22)}]
    set pins {}
    for {set i 0} {$i <= $nf} {incr i} {
        if {$i % 2 == 0 && $nf > 1 && $i > 0} continue
        set y [expr {$i % 2 == 0 && $nf > 1 ? $ybase + $wf + 0.4 : $ysd}]
        set px [expr {$x + 0.15 + $i * $p - ($i % 2 ? 0 : $reach)}]
        lappend pins [list [expr {$i % 2 ? $s : $d}] $px $y up]
    }
    lappend pins [list $g [expr {$x + [mos_width $model $l $nf] / 2.0}] [expr {$ybase - 0.29}] down]
    return $pins
}

proc mos {device x ybase} {
    lassign $device model name wf l nf
    set well [expr {$model eq "sg13_lv_pmos" ? 0.31 : 0}]
    place $model $name [expr {$x - $well}] [expr {$ybase - 0.37}] \
        [list w $wf l $l nf $nf topc 0 botc 1 conn_gates 1 \
             viasrc 0 viadrn 0 viagate 0 guard 0]
    set p [expr {$l + 0.38}]
    if {$nf > 1} {
        for {set i 0} {$i <= $nf} {incr i 2} {
            set xs [expr {$x + 0.15 + $i * $p}]
            rect m1 [expr {$xs - 0.15}] [expr {$ybase + $wf - 0.3}] [expr {$xs + 0.15}] [expr {$ybase + $wf + 0.55}]
        }
        set reach [expr {[lindex $device 7] in $::quiet ? 0.9 : 0}]
        rect m1 [expr {$x - $reach}] [expr {$ybase + $wf + 0.25}] [expr {$x + 0.3 + $nf * $p}] [expr {$ybase + $wf + 0.55}]
    }
    set pins [mos_pins $device $x $ybase]
    foreach pin $pins {
        lassign $pin net px py
        rect m1 [expr {$px - 0.15}] [expr {$py - 0.15}] [expr {$px + 0.15}] [expr {$py + 0.15}]
    }
    return $pins
}

# The resistors are the kit's KLayout PCells, read back as they are drawn,
# because Magic leaves EXTBlock out of the GDS of its own rppd.
proc pcell_library {file cells} {
    set code "import os, sys\n"
    append code "k = os.environ\['PDK_ROOT'\] + '/ihp-sg13g2/libs.tech/klayout/python'\n"
    append code "sys.path\[:0\] = \[k, k + '/pycell4klayout-api/source/python'\]\n"
    append code "import pya, sg13g2_pycell_lib\n"
    append code "layout = pya.Layout()\n"
    foreach {name pcell params} $cells {
        set values {}
        foreach {key value} $params {lappend values "'$key': $value"}
        append code "top = layout.create_cell('$name')\n"
        append code "cell = layout.create_cell('$pcell', 'SG13_dev', {[join $values {, }]})\n"
        append code "top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans()))\n"
        append code "top.flatten(True)\n"
    }
    append code "layout.write('$file')\n"
    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    exec $python - << $code
    gds readonly true
    gds read $file
}

proc rppd_name {w l} {
    return [format "rppd_%d_%d" [expr {round($w * 1000)}] [expr {round($l * 1000)}]]
}

proc rppd {name x ybase w l top bottom} {
    set cell [rppd_name $w $l]
    box 0 0 0 0
    getcell $cell child 0 0 parent [snapped $x] [snapped [expr {$ybase + 0.06}]]
    set xc [expr {$x + $w / 2.0}]
    return [list [list $bottom $xc [expr {$ybase - 0.22}] down] \
                 [list $top $xc [expr {$ybase + 0.34 + $l}] up]]
}

proc device_width {device} {
    lassign $device model name wf l nf
    if {$model eq "rppd"} {return [expr {$wf + 0.6}]}
    return [mos_width $model $l $nf]
}

proc device_height {device} {
    lassign $device model name wf l nf
    if {$model eq "rppd"} {return [expr {$l + 0.5}]}
    return [expr {$nf > 1 ? $wf + 0.6 : $wf}]
}

proc draw_device {device x ybase} {
    lassign $device model name wf l nf d g s
    if {$model eq "rppd"} {
        return [rppd $name [expr {$x + 0.3}] $ybase $wf $l $d $g]
    }
    return [mos $device $x $ybase]
}

# ROWS AND CHANNELS
# A block is a stack of device rows. Each row has a channel of horizontal
# Metal3 tracks below it for the gates and one above it for sources and
# drains; Metal2 stubs run from each pin to its track. A net that reaches
# more than one channel, or an edge of the block, gets one Metal4 jumper.
# A quiet net gets its track with the tracks on either side left empty.
proc left_edge {segments} {
    global quiet
    set ends {}
    set result {}
    foreach segment [lsort -real -index 1 $segments] {
        lassign $segment net x1 x2
        set width [expr {$net in $quiet ? 1 : 0}]
        set track 0
        while 1 {
            set free 1
            for {set t [expr {max(0, $track - $width)}]} {$t <= $track + $width} {incr t} {
                if {$t < [llength $ends] && [lindex $ends $t] + 0.35 > $x1} {set free 0}
            }
            if {$free} break
            incr track
        }
        for {set t [expr {max(0, $track - $width)}]} {$t <= $track + $width} {incr t} {
            while {[llength $ends] <= $t} {lappend ends -1e9}
            lset ends $t $x2
        }
        lappend result $net $track
    }
    return [list [llength $ends] $result]
}

proc block {cell rows exports {gap 0.5}} {
    global pitch wire quiet
    load $cell
    set width 0
    set row_extent {}

    # device positions along each row
    foreach row $rows {
        lassign $row kind tap devices
        set x 1.6
        set placed {}
        set height 0
        foreach device $devices {
            if {[lindex $device 4] > 1 && [lindex $device 7] in $quiet} {
                set x [expr {$x + 0.9}]
            }
            lappend placed [list $x $device]
            set x [expr {$x + [device_width $device] + $gap}]
            set height [expr {max($height, [device_height $device])}]
        }
        lappend row_extent [list [expr {$x - $gap + 1.6}] $height $placed]
        set width [expr {max($width, $x - $gap + 1.6)}]
    }

    # pins by channel, two channels a row, gate channel first
    set r 0
    set nets {}
    array unset channel_pins
    foreach row $rows extent $row_extent {
        lassign $row kind tap devices
        lassign $extent right height placed
        foreach item $placed {
            lassign $item x device
            lassign $device model name wf l nf
            set pins [expr {$model eq "rppd" ?
                [list [list [lindex $device 6] [expr {$x + 0.3 + $wf / 2.0}] 0 down] \
                      [list [lindex $device 5] [expr {$x + 0.3 + $wf / 2.0}] 0 up]] :
                [mos_pins $device $x 0]}]
            foreach pin $pins {
                lassign $pin net px py dir
                set c [expr {2 * $r + ($dir eq "up")}]
                lappend channel_pins($c) [list $net $px]
                dict lappend nets $net $c
            }
        }
        if {$tap ne ""} {
            foreach px [list 0.8 [expr {$right - 0.8}]] {
                lappend channel_pins([expr {2 * $r + 1}]) [list $tap $px]
                dict lappend nets $tap [expr {2 * $r + 1}]
            }
        }
        incr r
    }
    set nchannels [expr {2 * $r}]

    # jumpers, one Metal4 column a net
    array unset jumper
    set used {}
    foreach net [dict keys $nets] {
        set channels [lsort -integer -unique [dict get $nets $net]]
        set lo [lindex $channels 0]
        set hi [lindex $channels end]
        set fixed ""
        foreach export $exports {
            lassign $export enet side ex
            if {$enet ne $net} continue
            if {$side eq "top"} {set hi $nchannels}
            if {$side eq "bottom"} {set lo -1}
            if {$side in {top bottom} && $ex ne ""} {set fixed $ex}
        }
        if {$lo == $hi} continue
        set xs {}
        foreach c $channels {
            foreach pin $channel_pins($c) {
                if {[lindex $pin 0] eq $net} {lappend xs [lindex $pin 1]}
            }
        }
        set centre [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]
        if {$fixed ne ""} {set centre $fixed}
        set k0 [expr {round($centre / $pitch)}]
        for {set step 0} {$step < 1000} {incr step} {
            set k [expr {$k0 + ($step % 2 ? -($step + 1) / 2 : $step / 2)}]
            if {$fixed ne "" && $step > 0} {error "jumper column for $net is taken"}
            if {$k < 2 || $k * $pitch > $width - 1.2} continue
            set free 1
            set side [expr {$net in $quiet}]
            foreach u $used {
                lassign $u uk ulo uhi
                if {abs($uk - $k) <= $side && $ulo <= $hi && $lo <= $uhi} {set free 0; break}
            }
            if {$free} break
        }
        if {!$free} {error "no jumper column for $net"}
        lappend used [list $k $lo $hi]
        if {$net in $quiet} {lappend used [list [expr {$k - 1}] $lo $hi] [list [expr {$k + 1}] $lo $hi]}
        set jumper($net) [list [expr {$k * $pitch}] $lo $hi]
        foreach c $channels {
            lappend channel_pins($c) [list $net [expr {$k * $pitch}]]
        }
    }

    # tracks, left edge first
    array unset track
    set tracks {}
    for {set c 0} {$c < $nchannels} {incr c} {
        set segments {}
        set spans [dict create]
        if {[info exists channel_pins($c)]} {
            foreach pin $channel_pins($c) {
                lassign $pin net px
                dict lappend spans $net $px
            }
        }
        foreach net [dict keys $spans] {
            set xs [dict get $spans $net]
            set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
            set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
            foreach export $exports {
                lassign $export enet side
                if {$enet ne $net} continue
                if {$side eq "left" && $c == [lindex [lsort -integer [dict get $nets $net]] 0]} {
                    set x1 0
                }
                if {$side eq "right" && $c == [lindex [lsort -integer [dict get $nets $net]] 0]} {
                    set x2 $width
                }
            }
            lappend segments [list $net $x1 $x2]
            set span($c,$net) [list $x1 $x2]
        }
        lassign [left_edge $segments] count assignment
        lappend tracks $count
        foreach {net t} $assignment {set track($c,$net) $t}
    }

    # vertical positions
    # Each tap lies above its row's source and drain channel, which keeps
    # those stubs short.
    set y 0.5
    set ybases {}
    set channel_y {}
    set taps {}
    set r 0
    foreach row $rows extent $row_extent {
        lassign $row kind tap
        lassign $extent right height
        set count [lindex $tracks [expr {2 * $r}]]
        lappend channel_y [expr {$y + 0.3}]
        set y [expr {$y + 0.3 + $count * $pitch + 0.9}]
        lappend ybases $y
        set y [expr {$y + $height + 0.5}]
        set count [lindex $tracks [expr {2 * $r + 1}]]
        lappend channel_y [expr {$y + 0.3}]
        set y [expr {$y + 0.3 + $count * $pitch + 0.3}]
        lappend taps [expr {$y + 0.3}]
        if {$tap ne ""} {set y [expr {$y + 1.0}]}
        incr r
    }
    set height [expr {$y + 0.5}]

    # devices, wells and taps
    set r 0
    foreach row $rows extent $row_extent {
        lassign $row kind tap
        lassign $extent right rheight placed
        set ybase [lindex $ybases $r]
        set c [expr {2 * $r + 1}]
        foreach item $placed {
            lassign $item x device
            foreach pin [draw_device $device $x $ybase] {
                lassign $pin net px py dir
                set cc [expr {2 * $r + ($dir eq "up")}]
                set ty [expr {[lindex $channel_y $cc] + $track($cc,$net) * $pitch + 0.15}]
                vwire m2 $px $py $ty 0.2
                via 1 $px $py
                via 2 $px $ty
            }
        }
        if {$tap ne ""} {
            set ty [lindex $taps $r]
            set diff [expr {$kind eq "p" ? "nsubdiff" : "psubdiff"}]
            set cont [expr {$kind eq "p" ? "nsubdiffcont" : "psubdiffcont"}]
            rect $diff 0.4 [expr {$ty - 0.18}] [expr {$right - 0.4}] [expr {$ty + 0.18}]
            rect $cont 0.5 [expr {$ty - 0.08}] [expr {$right - 0.5}] [expr {$ty + 0.08}]
            rect m1 0.45 [expr {$ty - 0.15}] [expr {$right - 0.45}] [expr {$ty + 0.15}]
            foreach px [list 0.8 [expr {$right - 0.8}]] {
                set tty [expr {[lindex $channel_y $c] + $track($c,$tap) * $pitch + 0.15}]
                vwire m2 $px $ty $tty 0.2
                via 1 $px $ty
                via 2 $px $tty
            }
            if {$kind eq "p"} {
                rect nwell 0 [expr {$ybase - 0.6}] $right [expr {$ty + 0.5}]
            }
        } elseif {$kind eq "p"} {
            rect nwell 0 [expr {$ybase - 0.6}] $right [expr {$ybase + $rheight + 0.5}]
        }
        incr r
    }

    # tracks
    for {set c 0} {$c < $nchannels} {incr c} {
        foreach key [array names span $c,*] {
            set net [lindex [split $key ,] 1]
            lassign $span($key) x1 x2
            set ty [expr {[lindex $channel_y $c] + $track($c,$net) * $pitch + 0.15}]
            hwire m3 $x1 $x2 $ty $wire
        }
    }

    # jumpers
    set result [dict create width $width height $height]
    foreach net [array names jumper] {
        lassign $jumper($net) jx lo hi
        set ys {}
        foreach c [lsort -integer -unique [dict get $nets $net]] {
            set ty [expr {[lindex $channel_y $c] + $track($c,$net) * $pitch + 0.15}]
            via 3 $jx $ty
            lappend ys $ty
        }
        set y1 [expr {$lo < 0 ? 0 : [tcl::mathfunc::min {*}$ys] - 0.15}]
        set y2 [expr {$hi >= $nchannels ? $height : [tcl::mathfunc::max {*}$ys] + 0.15}]
        vwire m4 $jx $y1 $y2
        if {$lo < 0} {dict lappend result bottom $net $jx}
        if {$hi >= $nchannels} {dict lappend result top $net $jx}
    }
    foreach export $exports {
        lassign $export net side
        if {$side ni {left right}} continue
        set c [lindex [lsort -integer [dict get $nets $net]] 0]
        set ty [expr {[lindex $channel_y $c] + $track($c,$net) * $pitch + 0.15}]
        dict lappend result $side $net $ty
    }
    return $result
}

# CAPACITORS
# A cap_cmim is placed by the lower left corner of its Metal5 plate, which
# is the bottom plate and overhangs the MIM by 0.6 um.
proc mim {name x y side} {
    place cap_cmim $name $x $y [list w $side l $side wmax 75 lmax 75]
    set plate [expr {$side + 1.2}]
    return [list $x $y [expr {$x + $plate}] [expr {$y + $plate}]]
}

# Metal5 tab off the bottom plate, with a stack down to Metal3 at its end
proc bottom_tab {x y xend} {
    hwire m5 $x $xend $y 1.0
    stack 3 5 [expr {$xend + ($xend > $x ? -0.5 : 0.5)}] $y
}

# TopMetal1 strap off the top plate to a TopVia1 and a stack down to Metal3
proc top_strap {x y xend} {
    set xv [expr {$xend + ($xend > $x ? -0.82 : 0.82)}]
    hwire m6 $x $xend $y 1.64
    via 5 $xv $y
    stack 3 5 $xv $y
}


# OP-AMP 1
proc opamp {{inp INP}} {
    global size
    set pw [expr {$size(pair_w) / $size(pair_units) / 2.0}]
    set pair [list sg13_lv_pmos - $pw $size(pair_l) 2]
    set m1 [concat $pair D1 INN TAIL]
    set m2 [concat $pair X $inp TAIL]
    set pdummy [concat $pair VDD VDD VDD]
    set half {}
    for {set i 0} {$i < $size(pair_units) / 2} {incr i} {
        lappend half [expr {$i % 2 ? $m2 : $m1}] [expr {$i % 2 ? $m1 : $m2}]
    }
    set pair_upper [lreverse $half]

    # Bias mirror bank: two rows, the upper one the lower reversed, so that
    # every device is point-symmetric about the centre. MB and MBC sit in the
    # middle and MT is spread along the row.
    set unit [list sg13_lv_pmos - $size(pbias_unit) $size(pbias_l) 1]
    set positions [expr {($size(mb_units) + $size(mt_units) + $size(m7_units) + $size(mbc_units)) / 2}]
    set slots [lrepeat $positions [concat $unit OUT IBP VDD]]
    set middle [expr {$positions / 2}]
    set taken {}
    for {set j 0} {$j < $size(mb_units) / 2} {incr j} {
        lset slots [expr {$middle - 1 - $j}] [concat $unit IBP IBP VDD]
        lappend taken [expr {$middle - 1 - $j}]
    }
    for {set j 0} {$j < $size(mbc_units) / 2} {incr j} {
        lset slots [expr {$middle + $j}] [concat $unit VCAS IBP VDD]
        lappend taken [expr {$middle + $j}]
    }
    set count [expr {$size(mt_units) / 2}]
    for {set j 0} {$j < $count} {incr j} {
        set k [expr {int(($j + 0.5) * $positions / $count)}]
        while {$k in $taken} {incr k}
        lset slots $k [concat $unit TAIL IBP VDD]
        lappend taken $k
    }
    set bank_lower $slots
    set bank_upper [lreverse $slots]
    set bdummy [concat $unit VDD VDD VDD]

    set mw [expr {double($size(mirror_w)) / $size(mirror_units)}]
    set m3 [list sg13_lv_nmos - $mw $size(mirror_l) 1 D1 D1 VSS]
    set m4 [list sg13_lv_nmos - $mw $size(mirror_l) 1 X D1 VSS]
    set m6 [list sg13_lv_nmos - [expr {$size(m6_w) / $size(m6_units) / 2.0}] $size(m6_l) 2 C X VSS]
    set ndummy [list sg13_lv_nmos - $mw $size(mirror_l) 1 VSS VSS VSS]
    set mirror {}
    for {set i 0} {$i < $size(mirror_units) / 2} {incr i} {
        lappend mirror $m3 $m4
    }
    set mirror [concat $mirror [lreverse $mirror]]
    set m6_half [lrepeat [expr {$size(m6_units) / 2}] $m6]

    set m8 [list sg13_lv_nmos - [expr {$size(m8_w) / $size(m8_units) / 2.0}] $size(m8_l) 2 OUT VCAS C]
    set mnc [list sg13_lv_nmos - $size(mnc_w) $size(mnc_l) 1 VD VD VSS]

    set segments [expr {int(ceil($size(rc_l) / 10.0))}]
    set seg_l [expr {double($size(rc_l)) / $segments}]
    set resistors {}
    set lower VD
    for {set i 1} {$i <= $segments} {incr i} {
        set upper [expr {$i == $segments ? "VCAS" : "RC$i"}]
        if {$i % 2} {
            lappend resistors [list rppd - $size(res_w) $seg_l 1 $upper $lower]
        } else {
            lappend resistors [list rppd - $size(res_w) $seg_l 1 $lower $upper]
        }
        set lower $upper
    }
    lappend resistors [list rppd - $size(res_w) $size(rz_l) 1 Z X]
    set cells {}
    foreach l [lsort -unique [list $seg_l $size(rz_l)]] {
        lappend cells [rppd_name $size(res_w) $l] rppd [list w '$size(res_w)u' l '${l}u' b 0]
    }
    pcell_library resistors.gds $cells

    set rows [list \
        [list r VSS $resistors] \
        [list n VSS [concat [lrepeat $size(m8_units) $m8] [list $mnc]]] \
        [list n VSS [concat [list $ndummy] $m6_half $mirror $m6_half [list $ndummy]]] \
        [list p VDD [concat [list $bdummy] $bank_lower [list $bdummy]]] \
        [list p VDD [concat [list $bdummy] $bank_upper [list $bdummy]]] \
        [list p VDD [concat [list $pdummy] $half [list $pdummy]]] \
        [list p VDD [concat [list $pdummy] $pair_upper [list $pdummy]]]]
    set exports {{INN top} {OUT top} {OUT right} {Z right} {IBP right} {VDD right} {VSS right}}
    if {$inp ne "VSS"} {lappend exports [list $inp top]}
    set amp [block cdc_opamp1 [name_devices $rows amp] $exports]
    dict set amp core [dict get $amp width]

    # Miller capacitor, top plate on Z
    set right [dict get $amp width]
    set yout [dict get [dict get $amp right] OUT]
    set yz [dict get [dict get $amp right] Z]
    set plate [expr {$size(cc_side) + 1.2}]
    set x0 [expr {$right + 4.0}]
    set y0 [expr {($yout + $yz - $plate) / 2.0}]
    mim amp_cc $x0 $y0 $size(cc_side)
    bottom_tab [expr {$x0 + 0.3}] $yout [expr {$x0 - 1.5}]
    hwire m3 [expr {$right - 0.3}] [expr {$x0 - 1.0}] $yout
    top_strap [expr {$x0 + 1.8}] $yz [expr {$x0 - 3.0}]
    hwire m3 [expr {$right - 0.3}] [expr {$x0 - 2.18}] $yz
    dict set amp width [expr {$x0 + $plate}]
    return $amp
}

proc name_devices {rows prefix} {
    set k 0
    set result {}
    foreach row $rows {
        lassign $row kind tap devices
        set named {}
        foreach device $devices {
            lset device 1 ${prefix}_[incr k]
            lappend named $device
        }
        lappend result [list $kind $tap $named]
    }
    return $result
}

# INTEGRATING AND START CAPACITORS
# One row, Cint1 and Cs1 plates alternating about the middle. Below the row
# the Cint1 bottom plates join the V1 bus (Metal5) and their top plates the
# SUM bus (TopMetal1); above it the Cs1 plates join CS1B and CS1T likewise.
proc cint_row {x0 y0} {
    global size
    set count [expr {$size(cint_plates) + $size(cs_plates)}]
    set first [expr {$size(cint_plates) >= $size(cs_plates) ? "cint" : "cs"}]
    set second [expr {$first eq "cint" ? "cs" : "cint"}]
    set pint [expr {$size(cint_side) + 1.2}]
    set ps [expr {$size(cs_side) + 1.2}]
    set big [expr {max($pint, $ps)}]
    set yc [expr {$y0 + 5.5 + $big / 2.0}]
    set x [expr {$x0 + 6.0}]
    for {set k 0} {$k < $count} {} {
        set kind [expr {$k % 2 ? $second : $first}]
        set plate [expr {$kind eq "cint" ? $pint : $ps}]
        set side $size(${kind}_side)
        set yb [expr {$yc - $plate / 2.0}]
        mim ${kind}_[incr k] $x $yb $side
        set xm [expr {$x + $plate / 2.0}]
        if {$kind eq "cint"} {
            rect m5 [expr {$xm - 8}] [expr {$y0 + 3}] [expr {$xm + 8}] [expr {$yb + 1}]
            rect m6 [expr {$xm - 8}] $y0 [expr {$xm + 8}] [expr {$yb + 5}]
        } else {
            rect m5 [expr {$xm - 8}] [expr {$yb + $plate - 1}] [expr {$xm + 8}] [expr {$yc + $big / 2.0 + 3}]
            rect m6 [expr {$xm - 8}] [expr {$yb + $plate - 5}] [expr {$xm + 8}] [expr {$yc + $big / 2.0 + 7}]
        }
        set x [expr {$x + $plate + 3.0}]
    }
    set x1 [expr {$x - 3.0}]
    set ytop [expr {$yc + $big / 2.0}]

    # buses
    rect m6 [expr {$x0 + 4}] $y0 $x1 [expr {$y0 + 2}]
    rect m5 [expr {$x0 + 4}] [expr {$y0 + 2.5}] $x1 [expr {$y0 + 4.5}]
    rect m5 [expr {$x0 + 2}] [expr {$ytop + 1}] $x1 [expr {$ytop + 3}]
    rect m6 $x0 [expr {$ytop + 5}] $x1 [expr {$ytop + 7}]

    # CS1B and CS1T down the left end
    rect m5 [expr {$x0 + 2}] [expr {$y0 - 8}] [expr {$x0 + 3}] [expr {$ytop + 3}]
    rect m6 $x0 [expr {$y0 - 12}] [expr {$x0 + 1.64}] [expr {$ytop + 7}]
    return [dict create sum [expr {$y0 + 1}] v1 [expr {$y0 + 3.5}] \
        cs1b [list [expr {$x0 + 2.5}] [expr {$y0 - 8}]] \
        cs1t [list [expr {$x0 + 0.82}] [expr {$y0 - 12}]] \
        right $x1 top [expr {$ytop + 7}]]
}

# UNIT ARRAYS
# Unit 0 sits in the centre and every other group in point-symmetric pairs,
# handed out along the scan so that group k takes every 2^k-th pair. A ring
# of dummies, both plates on VSS, surrounds the units. The units' top plates
# are one TopMetal1 sheet inside the ring; each bottom plate drops through a
# Metal5 tab to its group's Metal4 line under the column.
proc ruler {i} {
    set k 0
    while {$i % 2 == 0} {set i [expr {$i / 2}]; incr k}
    return $k
}

proc unit_array {prefix x0 y0 side cols rows groups} {
    set plate [expr {$side + 1.2}]
    set pitch [expr {$plate + 1.0}]
    set ng [llength $groups]
    set centre [expr {($cols * $rows - 1) / 2}]
    set slot(0) 0
    for {set i 0} {$i < $centre} {incr i} {
        set g [expr {$ng - [ruler [expr {$i + 1}]] - 1}]
        set slot([expr {$centre - 1 - $i}]) $g
        set slot([expr {$centre + 1 + $i}]) $g
    }
    set slot($centre) 0
    set lines {}
    for {set c -1} {$c <= $cols} {incr c} {
        for {set r -1} {$r <= $rows} {incr r} {
            set x [expr {$x0 + ($c + 1) * $pitch}]
            set y [expr {$y0 + ($r + 1) * $pitch}]
            set inside [expr {$c >= 0 && $c < $cols && $r >= 0 && $r < $rows}]
            mim ${prefix}_[expr {$c + 1}]_[expr {$r + 1}] $x $y $side
            if {!$inside} {
                # ring: bridges to the next dummy on the ring
                set xm [expr {$x + $plate / 2.0}]
                set ym [expr {$y + $plate / 2.0}]
                if {($r == -1 || $r == $rows) && $c < $cols} {
                    rect m5 $xm [expr {$ym - 1}] [expr {$xm + $pitch}] [expr {$ym + 1}]
                    rect m6 $xm [expr {$ym - 1}] [expr {$xm + $pitch}] [expr {$ym + 1}]
                }
                if {($c == -1 || $c == $cols) && $r < $rows} {
                    rect m5 [expr {$xm - 1}] $ym [expr {$xm + 1}] [expr {$ym + $pitch}]
                    rect m6 [expr {$xm - 1}] $ym [expr {$xm + 1}] [expr {$ym + $pitch}]
                }
                continue
            }
            set g $slot([expr {$r * $cols + $c}])
            set xl [expr {$x + $plate / 2.0 + ($g - ($ng - 1) / 2.0) * 0.6}]
            rect m5 [expr {$xl - 0.2}] [expr {$y - 0.62}] [expr {$xl + 0.2}] [expr {$y + 0.3}]
            via 4 $xl [expr {$y - 0.42}] 0.4
            dict lappend lines [lindex $groups $g] [list $xl [expr {$y - 0.42}]]
        }
    }

    # top plates
    set inner0 [expr {$x0 + $pitch + 0.8}]
    set inner1 [expr {$x0 + $cols * $pitch + $plate - 0.8}]
    set top0 [expr {$y0 + $pitch + 0.8}]
    set top1 [expr {$y0 + $rows * $pitch + $plate - 0.8}]
    rect m6 $inner0 $top0 $inner1 $top1

    # one Metal4 line a group and column
    set result {}
    foreach group [dict keys $lines] {
        set columns {}
        foreach point [dict get $lines $group] {
            lassign $point xl yv
            dict lappend columns $xl $yv
        }
        foreach xl [dict keys $columns] {
            set ytop [expr {[tcl::mathfunc::max {*}[dict get $columns $xl]] + 0.2}]
            dict lappend result $group [list $xl $ytop]
        }
    }
    set width [expr {($cols + 2) * $pitch - 1.0}]
    set height [expr {($rows + 2) * $pitch - 1.0}]
    return [dict create lines $result width $width height $height \
        top [list $inner0 $top0 $inner1 $top1] ring [list $x0 $y0]]
}

# Fixed part: plates sharing one Metal5 bottom plate, tops joined on TopMetal1
proc fixed_plates {prefix x0 y0 side cols rows} {
    set plate [expr {$side + 1.2}]
    for {set c 0} {$c < $cols} {incr c} {
        for {set r 0} {$r < $rows} {incr r} {
            mim ${prefix}_[expr {$c + 1}]_[expr {$r + 1}] [expr {$x0 + $c * $plate}] [expr {$y0 + $r * $plate}] $side
        }
    }
    set x1 [expr {$x0 + $cols * $plate}]
    set y1 [expr {$y0 + $rows * $plate}]
    rect m6 [expr {$x0 + 0.8}] [expr {$y0 + 0.8}] [expr {$x1 - 0.8}] [expr {$y1 - 0.8}]
    return [list $x0 $y0 $x1 $y1]
}

# SWITCHES AND ARRAY LOGIC
proc sw {kind key d g s} {
    global switch
    lassign $switch($key) w l nf
    set model [expr {$kind eq "p" ? "sg13_lv_pmos" : "sg13_lv_nmos"}]
    return [list $model - [expr {double($w) / $nf}] $l $nf $d $g $s]
}

proc switches {} {
    set nrow [list \
        [sw n sense_n SUM X2 SENSE] [sw n top_n TOP X2 SUM] [sw n top_gnd TOP G VSS] \
        [sw n cs_sum CS1T K2 SUM] [sw n cs_gnd CS1T K2_N VSS] [sw n cs_dn CS1B S1D_N VSS] \
        [sw n reset_n V1 R1 RMID] [sw n reset_n SUM R1 RMID] [sw n reset_gnd RMID R1_N VSS]]
    set prow [list \
        [sw p sense_p VREF P1_N SENSE] [sw p cs_up CS1B S1D_N VREF] \
        [sw p reset_p V1 R1_N RMID] [sw p reset_p SUM R1_N RMID]]
    set exports {{SUM top} {V1 top} {CS1T top} {CS1B top} {TOP bottom}}
    set nets {VDD VSS}
    foreach device [concat $nrow $prow] {lappend nets {*}[lrange $device 5 7]}
    foreach net [concat $::phases SENSE VREF VDD VSS] {
        if {$net in $nets} {lappend exports [list $net left]}
    }
    return [block int1_switches [name_devices [list [list n VSS $nrow] [list p VDD $prow]] sw] $exports]
}

proc array_logic {} {
    global size
    set prow {}
    set nrow {}
    set rows {}

    # reference DAC phase logic
    foreach side {A B} first {P1D P2D} second {P2D P1D} {
        set m R${side}M
        lappend prow [sw p bit_p $m BIT VDD] [sw p bit_p $m $first VDD] \
            [sw p bit_p ${side}_N BIT_N $m] [sw p bit_p ${side}_N $second $m] \
            [sw p bit_p $side ${side}_N VDD]
        lappend nrow [sw n bit_n ${side}_N BIT R${side}1] [sw n bit_n R${side}1 $first VSS] \
            [sw n bit_n ${side}_N BIT_N R${side}2] [sw n bit_n R${side}2 $second VSS] \
            [sw n bit_n $side ${side}_N VSS]
    }

    # reference slices, the fixed part last
    for {set k 0} {$k <= $size(ref_bits)} {incr k} {
        set code [expr {$k < $size(ref_bits) ? "GAIN$k" : "VDD"}]
        set up [expr {$k < $size(ref_bits) ? "ref_up" : "ref_fixed_up"}]
        set dn [expr {$k < $size(ref_bits) ? "ref_dn" : "ref_fixed_dn"}]
        lappend prow [sw p $up RD$k RUP$k VREF] [sw p gate_p RUP$k A VDD] \
            [sw p gate_p RUP$k $code VDD] [sw p gate_p RDN$k $code VDD] [sw p gate_p RDN$k B_N VDD]
        lappend nrow [sw n $dn RD$k RDN$k VSS] [sw n gate_n RUP$k A RNA$k] \
            [sw n gate_n RNA$k $code VSS] [sw n gate_n RNB$k $code VSS] [sw n gate_n RDN$k B_N RNB$k]
    }

    lappend rows [list n VSS $nrow] [list p VDD $prow]
    set prow {}
    set nrow {}

    # offset slices, the fixed part first
    lappend prow [sw p off_fixed_up ODF P1D_N VREF]
    lappend nrow [sw n off_fixed_dn ODF P2D VSS]
    for {set k 0} {$k < $size(off_bits)} {incr k} {
        lappend prow [sw p off_up OD$k OUP$k VREF] [sw p gate_p OUP$k P1D VDD] \
            [sw p gate_p OUP$k OFFSET$k VDD] [sw p gate_p ODN$k OFFSET$k VDD] [sw p gate_p ODN$k P2D_N VDD]
        lappend nrow [sw n off_dn OD$k ODN$k VSS] [sw n gate_n OUP$k P1D ONA$k] \
            [sw n gate_n ONA$k OFFSET$k VSS] [sw n gate_n ONB$k OFFSET$k VSS] [sw n gate_n ODN$k P2D_N ONB$k]
    }

    lappend rows [list n VSS $nrow] [list p VDD $prow]

    # every connection leaves at the bottom
    set exports {}
    foreach net {VDD VSS VREF P1D P1D_N P2D P2D_N BIT BIT_N ODF} {lappend exports [list $net bottom]}
    for {set k 0} {$k < $size(off_bits)} {incr k} {
        lappend exports [list OFFSET$k bottom] [list OD$k bottom]
    }
    for {set k 0} {$k < $size(ref_bits)} {incr k} {
        lappend exports [list GAIN$k bottom]
    }
    for {set k 0} {$k <= $size(ref_bits)} {incr k} {
        lappend exports [list RD$k bottom]
    }
    return [block int1_logic [name_devices $rows lg] $exports]
}

# ASSEMBLY
proc instance {cell x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent [snapped $x] [snapped $y]
}

proc export {block side net {dx 0} {dy 0}} {
    set value [dict get [dict get $block $side] $net]
    return [expr {$value + ($side in {top bottom} ? $dx : $dy)}]
}

snap internal
set amp [opamp VSS]
set sw [switches]
set lg [array_logic]
load cdc_int1

# floor plan
# Supplies run in Metal4 spines up the left side and Metal3 straps along the
# bottom. The trim array logic sits to the right of the arrays.
set spine {VSS 2.0 VDD 5.0 VREF 8.0}
set xl 12.0
set yband 11.0
set lines {}
for {set k 0} {$k <= $size(ref_bits)} {incr k} {lappend lines RD$k}
for {set k 0} {$k < $size(off_bits)} {incr k} {lappend lines OD$k}
lappend lines ODF
set yarr [expr {$yband + [llength $lines] * 0.6 + 2.0}]

# TRIM ARRAYS
set ref_fixed [fixed_plates rfix $xl $yarr $size(ref_fixed) 1 $size(ref_fixed_plates)]
set x [expr {[lindex $ref_fixed 2] + 5.0}]
set ref [unit_array ref $x $yarr $size(ref_unit) $size(ref_cols) $size(ref_rows) \
    [lrange $lines 0 [expr {$size(ref_bits) - 1}]]]
set x [expr {$x + [dict get $ref width] + 5.0}]
set off [unit_array off $x $yarr $size(off_unit) $size(off_cols) $size(off_rows) \
    [lrange $lines [expr {$size(ref_bits) + 1}] end-1]]
set x [expr {$x + [dict get $off width] + 5.0}]
set off_fixed [fixed_plates ofix $x $yarr $size(off_fixed) 2 [expr {$size(off_fixed_plates) / 2}]]
set xarr [lindex $off_fixed 2]
set yarr_top $yarr
foreach box [list $ref_fixed $off_fixed] {set yarr_top [expr {max($yarr_top, [lindex $box 3])}]}
foreach a [list $ref $off] {set yarr_top [expr {max($yarr_top, $yarr + [dict get $a height])}]}
set ytb [expr {$yarr_top + 6.0}]

# BOTTOM-PLATE BAND
set k 0
foreach net $lines {
    set bandy($net) [expr {$yband + 0.15 + $k * 0.6}]
    set span($net) {}
    incr k
}
foreach a [list $ref $off] {
    foreach {net columns} [dict get $a lines] {
        foreach column $columns {
            lassign $column xc ytop
            vwire m4 $xc [expr {$bandy($net) - 0.15}] $ytop
            via 3 $xc $bandy($net)
            lappend span($net) $xc
        }
    }
}
foreach {net box} [list RD$size(ref_bits) $ref_fixed ODF $off_fixed] {
    lassign $box x0 y0 x1 y1
    set xc [expr {($x0 + $x1) / 2.0}]
    rect m5 [expr {$xc - 0.3}] [expr {$y0 - 1.3}] [expr {$xc + 0.3}] [expr {$y0 + 0.3}]
    via 4 $xc [expr {$y0 - 0.9}] 0.4
    vwire m4 $xc [expr {$bandy($net) - 0.15}] [expr {$y0 - 0.9}]
    via 3 $xc $bandy($net)
    lappend span($net) $xc
}

# ARRAY LOGIC
set xlg [expr {$xarr + 5.0}]
set ylg [expr {$yband + [llength $lines] * 0.6 + 2.0}]
instance int1_logic $xlg $ylg
foreach {net x} [dict get $lg bottom] {
    set x [expr {$xlg + $x}]
    if {[info exists bandy($net)]} {
        vwire m4 $x [expr {$bandy($net) - 0.15}] [expr {$ylg + 0.2}]
        via 3 $x $bandy($net)
        lappend span($net) $x
    } elseif {[dict exists $spine $net]} {
        set y [expr {[dict get $spine $net]}]
        vwire m4 $x [expr {$y - 0.15}] [expr {$ylg + 0.2}]
        via 3 $x $y 0.4
    } else {
        vwire m4 $x 0 [expr {$ylg + 0.2}]
        pin $net m4 $x 0.3 0.3 0.6
    }
}
foreach net $lines {
    hwire m3 [expr {[tcl::mathfunc::min {*}$span($net)] - 0.3}] \
        [expr {[tcl::mathfunc::max {*}$span($net)] + 0.3}] $bandy($net)
}

# TOP
set xsw $xl
set ysw [expr {$ytb + 6.0}]
instance int1_switches $xsw $ysw
set xtop [expr {$xsw + [export $sw bottom TOP]}]
set ytop [expr {$ytb + 1.0}]
hwire m6 [expr {min($xtop - 1.0, $xl)}] $xarr $ytop 2.0
vwire m4 $xtop $ytop [expr {$ysw + 0.2}]
stack 4 5 $xtop $ytop
via 5 $xtop $ytop
label_net TOP m6 [expr {$xtop + 2.0}] $ytop
foreach a [list $ref $off] {
    lassign [dict get $a top] x0 y0 x1 y1
    set xc [expr {($x0 + $x1) / 2.0}]
    via 6 $xc [expr {$y1 - 1.2}]
    vwire m7 $xc [expr {$y1 - 2.2}] [expr {$ytop + 1.0}] 2.0
    via 6 $xc $ytop
}
foreach box [list $ref_fixed $off_fixed] {
    lassign $box x0 y0 x1 y1
    set xc [expr {($x0 + $x1) / 2.0}]
    rect m6 [expr {$xc - 2.0}] [expr {$y1 - 2.0}] [expr {$xc + 2.0}] $ytop
}

# Metal5 shield on VSS under the TOP bus, with a window for the TOP via
rect m5 1.0 [expr {$ytb - 2.5}] [expr {$xtop - 1.2}] [expr {$ytb + 2.5}]
rect m5 [expr {$xtop + 1.2}] [expr {$ytb - 2.5}] $xarr [expr {$ytb + 2.5}]
rect m5 [expr {$xtop - 1.2}] [expr {$ytb - 2.5}] [expr {$xtop + 1.2}] [expr {$ytop - 1.2}]
rect m5 [expr {$xtop - 1.2}] [expr {$ytop + 1.2}] [expr {$xtop + 1.2}] [expr {$ytb + 2.5}]
via 4 2.0 $ytop 0.4

# dummy rings to the shield
foreach a [list $ref $off] unit [list $size(ref_unit) $size(off_unit)] rows [list $size(ref_rows) $size(off_rows)] {
    lassign [dict get $a ring] x0 y0
    set plate [expr {$unit + 1.2}]
    set ym [expr {$y0 + ($rows + 1) * ($plate + 1.0) + $plate / 2.0}]
    rect m6 [expr {$x0 - 3.6}] [expr {$ym - 0.82}] [expr {$x0 + 2.0}] [expr {$ym + 0.82}]
    via 5 [expr {$x0 - 2.8}] $ym
    rect m5 [expr {$x0 - 3.2}] [expr {$ym - 0.5}] [expr {$x0 + 1.0}] [expr {$ym + 0.5}]
    rect m5 [expr {$x0 - 3.2}] $ym [expr {$x0 - 2.4}] [expr {$ytb}]
}

# SUMMING NODE, V1 AND THE START CAPACITOR
set y0 [expr {$ysw + [dict get $sw height] + 14.0}]
set row [cint_row $xl $y0]
set ysum [expr {$y0 + 1.0}]
set yv1 [expr {$y0 + 3.5}]
set xamp [expr {[dict get $row right] - [dict get $amp width]}]
set yamp [expr {$y0 - 3.0 - [dict get $amp height]}]
instance cdc_opamp1 $xamp $yamp
set ysw_top [expr {$ysw + [dict get $sw height]}]
set yamp_top [expr {$yamp + [dict get $amp height]}]
foreach {x yb} [list [expr {$xsw + [export $sw top SUM]}] $ysw_top \
                     [expr {$xamp + [export $amp top INN]}] $yamp_top] {
    vwire m4 $x [expr {$yb - 0.2}] $ysum
    stack 4 5 $x $ysum
    via 5 $x $ysum
}
foreach {x yb} [list [expr {$xsw + [export $sw top V1]}] $ysw_top \
                     [expr {$xamp + [export $amp top OUT]}] $yamp_top] {
    vwire m4 $x [expr {$yb - 0.2}] $yv1
    via 4 $x $yv1 0.4
}
lassign [dict get $row cs1t] xv yv
set x [expr {$xsw + [export $sw top CS1T]}]
set yc [expr {$yv + 0.82}]
rect m6 [expr {$xv - 0.82}] $yv [expr {$x + 0.82}] [expr {$yv + 1.64}]
vwire m4 $x [expr {$ysw_top - 0.2}] $yc
stack 4 5 $x $yc
via 5 $x $yc
lassign [dict get $row cs1b] xv yv
set x [expr {$xsw + [export $sw top CS1B]}]
rect m5 [expr {$xv - 0.5}] $yv [expr {$x + 0.3}] [expr {$yv + 1.0}]
vwire m4 $x [expr {$ysw_top - 0.2}] [expr {$yv + 0.5}]
via 4 $x [expr {$yv + 0.5}] 0.4
label_net SUM m6 [expr {[dict get $row right] - 2.0}] [expr {$y0 + 1.0}]

# SUPPLIES
set xr [expr {[dict get $row right] + 3.0}]
set spine_top $ysw_top
dict for {net x} $spine {
    vwire m4 $x 1.0 $spine_top 2.0
}
# each strap lies at the height of its spine's x
dict for {net y} $spine {
    set x2 [expr {$net eq "VREF" ? $xlg + [dict get $lg width] : $xr + 5.0}]
    hwire m3 1.0 $x2 $y 2.0
    via 3 $y $y 0.4
}
foreach {net x} [list VSS [expr {$xr + 1.0}] VDD [expr {$xr + 4.0}]] {
    vwire m4 $x 1.0 $yamp_top 2.0
    via 3 $x [expr {$net eq "VSS" ? 2.0 : 5.0}] 0.4
    set y [expr {$yamp + [export $amp right $net]}]
    hwire m3 [expr {$xamp + [dict get $amp core] - 0.3}] [expr {$x + 0.15}] $y
    via 3 $x $y
}
foreach {block x0 y0b} [list $sw $xsw $ysw] {
    dict for {net y} [dict get $block left] {
        set y [expr {$y0b + $y}]
        if {[dict exists $spine $net]} {
            set x [dict get $spine $net]
            hwire m3 [expr {$x - 0.15}] [expr {$x0 + 0.3}] $y
            via 3 $x $y
        } elseif {$net eq "SENSE"} {
            pin $net m3 [expr {$x0 + 0.3}] $y 0.6 0.3
        } else {
            hwire m3 0 [expr {$x0 + 0.3}] $y
            pin $net m3 0.3 $y 0.6 0.3
        }
    }
}

# PORTS
dict for {net x} $spine {pin $net m4 $x [expr {$spine_top - 1.0}] 2.0 2.0}
set y [expr {$yamp + [export $amp right IBP]}]
hwire m3 [expr {$xamp + [dict get $amp core] - 0.3}] [expr {$xr + 7.0}] $y
pin IBP m3 [expr {$xr + 6.7}] $y 0.6 0.3
rect m5 [dict get $row right] [expr {$y0 + 2.5}] [expr {$xr + 7.0}] [expr {$y0 + 4.5}]
pin V1 m5 [expr {$xr + 6.0}] [expr {$y0 + 3.5}] 2.0 2.0
# clock ports that no switch uses yet
set y [expr {$yarr + 1.0}]
foreach net $phases {
    if {[dict exists [dict get $sw left] $net]} continue
    hwire m3 0 0.6 $y
    pin $net m3 0.3 $y 0.6 0.3
    set y [expr {$y + 1.2}]
}

select top cell
gds write cdc_int1.gds
quit -noprompt
