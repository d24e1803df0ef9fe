# SIZES
# Plate sides in um. Each fixed or coarse part of an array is {bottom-plate net, side, plates}.
array set size {
    cint_side 48.3  cint_plates 4  cs_side 43.2  cs_plates 3  cc_side 30
    off_unit 5.42  off_cols 9  off_rows 7  off_bits 6
    ref_unit 3.48  ref_cols 3  ref_rows 5  ref_bits 4
}
set off_large {{DF 19.1 4}}
set ref_large {{D4 19.27 2}}

# PAINT
proc snapped {v} {
    return [expr {round($v / 0.005) * 0.005}]
}

proc rect {layer x1 y1 x2 y2} {
    box [snapped [expr {min($x1, $x2)}]] [snapped [expr {min($y1, $y2)}]] \
        [snapped [expr {max($x1, $x2)}]] [snapped [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer x1 x2 y {w 0.3}} {
    rect $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}]
}

proc vwire {layer x y1 y2 {w 0.3}} {
    rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2
}

proc square {layer x y side} {
    rect $layer [expr {$x - $side / 2.0}] [expr {$y - $side / 2.0}] [expr {$x + $side / 2.0}] [expr {$y + $side / 2.0}]
}

# metal levels 1 to 7 are m1 .. m5, TopMetal1 (m6) and TopMetal2 (m7)
proc via {level x y {pad 0.3}} {
    lassign [expr {$level < 5 ? [list 0.2 $pad $pad] : [dict get {5 {0.62 0.82 1.64} 6 {1.9 2.0 2.0}} $level]}] cut lower upper
    square m$level $x $y $lower
    square m[expr {$level + 1}] $x $y $upper
    square via$level $x $y $cut
}

proc stack {from to x y} {
    for {set level $from} {$level < $to} {incr level} {via $level $x $y 0.4}
}

# Port label on metal; its place is kept for the level above
proc pin {name layer x y {w 0.6} {h 0.6}} {
    global cell pins
    dict set pins $cell $name [list $x $y]
    rect $layer [expr {$x - $w / 2}] [expr {$y - $h / 2}] [expr {$x + $w / 2}] [expr {$y + $h / 2}]
    box [snapped $x] [snapped $y] [snapped $x] [snapped $y]
    label $name FreeSans 0.3 0 0 0 c $layer
    port make
}

# DEVICES
# The kit's generators are called directly, so that every cell is named after its sizes and
# the side of its gate contacts. Magic's own gencell names are a 30-bit hash of the
# parameters, which can collide and then draw two different devices into one cell.
proc kit_cell {model params} {
    set name $model
    foreach key {w l nf topc} {
        if {[dict exists $params $key]} {
            append name _$key[string map {. p} [format %g [dict get $params $key]]]
        }
    }
    if {[cellname list exists $name] == 0} {
        set params [sg13g2::${model}_check [dict merge [sg13g2::${model}_defaults] $params]]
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

proc place {cell x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent [snapped $x] [snapped $y]
}

# New cell to draw in; pin keeps its ports under its name
proc start {name} {
    global cell
    set cell $name
    load $name
}

# Metal2 tracks: each tap and riser adds its x to the track of its net at that height, and
# lines draws every track from its first x to its last.
proc track {net y x {layer m2}} {
    global tracks
    dict lappend tracks [list $net [snapped $y] $layer] $x
}

proc lines {} {
    global tracks
    dict for {key xs} $tracks {
        lassign $key net y layer
        hwire $layer [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] $y
    }
    set tracks {}
}
set tracks {}

# Metal1 stub from a strip or gate contact at y0 to a via onto the track of net at y
proc tap {net x y0 y} {
    vwire m1 $x $y0 $y 0.26
    via 1 $x $y
    track $net $y $x
}

# Metal3 riser with a via onto each track that it crosses at the heights given
proc riser {net x ys {y1 ""} {y2 ""}} {
    set low [expr {$y1 eq "" ? [tcl::mathfunc::min {*}$ys] - 0.15 : $y1}]
    set high [expr {$y2 eq "" ? [tcl::mathfunc::max {*}$ys] + 0.15 : $y2}]
    vwire m3 $x $low $high
    foreach y $ys {
        via 2 $x $y
        track $net $y $x
    }
}

# One device of nf fingers, all on one gate. x is the centre of the first strip, edge the
# y of the diffusion edge on the gate side, and dir 1 puts the gates below the diffusion,
# -1 above. nets names every strip from left to right; each strip taps its net's track in
# at, a dict of heights. Returns a point on the gate contact, at a finger's centre and
# far enough out for a via pad.
proc fingers {model w l nets x edge dir at} {
    set nf [expr {[llength $nets] - 1}]
    set p [expr {$l + 0.38}]
    set cell [kit_cell $model [list w $w l $l nf $nf topc [expr {$dir < 0}] botc [expr {$dir > 0}] \
        conn_gates 1 viasrc 0 viadrn 0 viagate 0 guard 0]]
    place $cell [expr {$x + $nf * $p / 2.0}] [expr {$edge + $dir * ($w / 2.0 - 0.095)}]
    set middle [expr {$edge + $dir * $w / 2.0}]
    set i 0
    foreach net $nets {
        if {[dict exists $at $net]} {
            tap $net [expr {$x + $i * $p}] $middle [dict get $at $net]
        }
        incr i
    }
    return [list [expr {$x + (($nf - 1) / 2 + 0.5) * $p}] [expr {$edge - $dir * 0.35}]]
}

# Body ties: a tap strip on Metal1
proc tie {kind x1 x2 y} {
    set diff [expr {$kind eq "n" ? "nsubdiff" : "psubdiff"}]
    rect $diff $x1 [expr {$y - 0.18}] $x2 [expr {$y + 0.18}]
    rect ${diff}cont [expr {$x1 + 0.1}] [expr {$y - 0.08}] [expr {$x2 - 0.1}] [expr {$y + 0.08}]
    hwire m1 [expr {$x1 + 0.05}] [expr {$x2 - 0.05}] $y
}

# The resistors are the kit's KLayout PCell, turned to lie along x and read back as drawn,
# because Magic leaves EXTBlock out of the GDS of its own rppd.
proc resistors {lengths} {
    set code "import os, sys\nk = os.environ\['PDK_ROOT'\] + '/ihp-sg13g2/libs.tech/klayout/python'\n"
    append code "sys.path\[:0\] = \[k, k + '/pycell4klayout-api/source/python'\]\n"
    append code "import pya, sg13g2_pycell_lib\nlayout = pya.Layout()\n"
    foreach l $lengths {
        append code "top = layout.create_cell('rppd_l[string map {. p} $l]')\n"
        append code "cell = layout.create_cell('rppd', 'SG13_dev', {'w': '0.5u', 'l': '${l}u', 'b': 0})\n"
        append code "top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(pya.Trans.R90)))\n"
        append code "top.flatten(True)\n"
    }
    append code "layout.write('resistors.gds')\n"
    exec [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}] - << $code
    gds readonly true
    gds read resistors.gds
}

# rppd of length l along x, its left contact at x y; returns the right contact's x
proc resistor {l x y} {
    place rppd_l[string map {. p} $l] [expr {$x + $l + 0.28}] [expr {$y - 0.25}]
    return [expr {$x + $l + 0.56}]
}

# OP-AMP 1
# Rows from the bottom: Miller capacitor, bias and zero resistors, NMOS (M6 halves about the
# M3/M4 mirror, then M8 and MNC), the PMOS bias bank in two rows and the input pair. Drains
# tap Metal2 tracks over their row and Metal3 risers join the rows.
proc opamp {} {
    global size
    start cdc_opamp1
    set x0 2.5
    set en 4.5
    set eb 12.3
    set ea 18.2
    set ep 24.0

    # NMOS row, sources up to the substrate tie
    set at [dict create D1 [expr {$en + 0.6}] OUT [expr {$en + 0.6}] VD [expr {$en + 0.6}] \
        X [expr {$en + 1.5}] C [expr {$en + 3.0}]]
    set x $x0
    foreach {w l nets name} {
        4 1.5 {VSS C VSS C VSS C VSS C VSS C VSS C VSS} m6a
        4 1.5 {D1 VSS X VSS D1 VSS X VSS D1} mirror
        4 1.5 {VSS C VSS C VSS C VSS C VSS C VSS C VSS} m6b
        5 0.5 {C OUT C OUT C OUT C OUT C} m8
        1.6 0.5 {VD VSS} mnc
    } {
        lassign [fingers sg13_lv_nmos $w $l $nets $x $en 1 $at] xg($name) yg
        stack 1 3 $xg($name) $yg
        foreach net $nets {
            if {$net eq "VSS"} {vwire m1 $x [expr {$en + $w - 0.3}] [expr {$en + 5.8}] 0.26}
            set x [expr {$x + $l + 0.38}]
        }
        set x [expr {$x - $l - 0.38 + 1.2}]
    }
    tie p [expr {$x0 - 0.6}] [expr {$x - 0.7}] [expr {$en + 5.8}]
    stack 1 3 [expr {$x0 - 0.3}] [expr {$en + 5.8}]
    pin VSS m3 [expr {$x0 - 0.3}] [expr {$en + 5.8}] 0.4 0.4

    # resistors: RC in two halves from VCAS at M8's gate to VD at MNC's, RZ from X at M6b's
    set xl [expr {$xg(m8) - 25.56}]
    resistor 25 $xl 2.5
    set xr [expr {$xg(mnc) - 25.56}]
    resistor 25 $xr 1.0
    rect m1 [expr {$xl - 0.13}] 1.0 [expr {$xl + 0.13}] 2.5
    hwire m1 $xl $xr 1.0 0.26
    set xz [resistor 4 $xg(m6b) -0.5]
    foreach {x y} [list $xg(m8) 2.5 $xg(mnc) 1.0 $xg(m6b) -0.5 $xz -0.5] {stack 1 2 $x $y}

    # PMOS bias bank: MB and MBC in the middle, MT spread, M7 elsewhere. The dummies at
    # the ends have their gates above, where the source strips join them to VDD.
    foreach e [list $eb $ea] middle {VCAS IBP} {
        set nets {}
        for {set k 0} {$k < 17} {incr k} {
            lappend nets VDD [expr {$k == 8 ? $middle : ($k in {1 5 11 15} ? "TAIL" : "OUT")}]
        }
        lappend nets VDD
        set at [dict create OUT [expr {$e + 0.7}] TAIL [expr {$e + 1.6}] $middle [expr {$e + 2.5}]]
        lassign [fingers sg13_lv_pmos 4 1 $nets [expr {$x0 + 1.38}] $e 1 $at] xb yb
        fingers sg13_lv_pmos 4 1 {VDD VDD} $x0 [expr {$e + 4}] -1 {}
        fingers sg13_lv_pmos 4 1 {VDD VDD} [expr {$x0 + 35 * 1.38}] [expr {$e + 4}] -1 {}
        for {set i 0} {$i <= 36} {incr i} {
            if {$i < 2 || $i > 34 || $i % 2} {vwire m1 [expr {$x0 + $i * 1.38}] [expr {$e + 3.7}] [expr {$e + 4.8}] 0.26}
        }
        tie n [expr {$x0 - 0.6}] [expr {$x0 + 50.28}] [expr {$e + 4.8}]
        stack 1 3 [expr {$x0 - 0.3}] [expr {$e + 4.8}]
    }
    vwire m3 [expr {$x0 - 0.3}] [expr {$eb + 4.6}] [expr {$ea + 5.0}]
    pin VDD m3 [expr {$x0 - 0.3}] [expr {$ea + 4.8}] 0.4 0.4
    rect nwell [expr {$x0 - 1.1}] [expr {$eb - 0.8}] [expr {$x0 + 50.82}] [expr {$ep + 10.8}]

    # input pair, ABBABAAB between dummies; A (M1, gate INN) has its gates above
    set at [dict create TAIL [expr {$ep + 1.0}] D1 [expr {$ep + 2.5}] X [expr {$ep + 4.0}]]
    set p 2.38
    foreach device {A B B A B A A B} u {0 1 2 3 4 5 6 7} {
        set x [expr {$x0 + (1 + 2 * $u) * $p}]
        if {$device eq "A"} {
            fingers sg13_lv_pmos 10 2 {TAIL D1 TAIL} $x [expr {$ep + 10}] -1 $at
        } else {
            fingers sg13_lv_pmos 10 2 {TAIL X TAIL} $x $ep 1 $at
        }
    }
    hwire m1 [expr {$x0 + $p}] [expr {$x0 + 15 * $p}] [expr {$ep + 10.22}] 0.16
    hwire m1 [expr {$x0 + 3 * $p}] [expr {$x0 + 17 * $p}] [expr {$ep - 0.22}] 0.16
    fingers sg13_lv_pmos 10 2 {TAIL TAIL} $x0 $ep 1 $at
    vwire m1 $x0 [expr {$ep - 0.3}] [expr {$ep + 0.5}] 0.26
    fingers sg13_lv_pmos 10 2 {TAIL TAIL} [expr {$x0 + 17 * $p}] [expr {$ep + 10}] -1 $at
    vwire m1 [expr {$x0 + 18 * $p}] [expr {$ep + 9.5}] [expr {$ep + 10.3}] 0.26
    set top [expr {$ep + 11.5}]
    set xn [expr {$x0 + 8.5 * $p}]
    stack 1 3 $xn [expr {$ep + 10.35}]
    vwire m3 $xn [expr {$ep + 10.0}] $top
    pin INN m3 $xn [expr {$top - 0.3}] 0.3 0.6
    set xp [expr {$x0 + 3.5 * $p}]
    stack 1 3 $xp [expr {$ep - 0.35}]
    pin INP m3 $xp [expr {$ep - 0.35}] 0.4 0.4

    # risers
    riser X $xg(m6a) [list [expr {$en + 1.5}]] $yg
    riser D1 $xg(mirror) [list [expr {$en + 0.6}] [expr {$ep + 2.5}]] $yg
    riser X $xg(m6b) [list -0.5 [expr {$en + 1.5}] [expr {$ep + 4.0}]]
    riser VCAS $xg(m8) [list 2.5 [expr {$eb + 2.5}]]
    riser VD $xg(mnc) [list 1.0 [expr {$en + 0.6}]]
    riser TAIL [expr {$x0 + 23.5}] [list [expr {$eb + 1.6}] [expr {$ea + 1.6}] [expr {$ep + 1.0}]]
    set xo [expr {$x0 + 46.0}]
    riser OUT $xo [list [expr {$en + 0.6}] [expr {$eb + 0.7}] [expr {$ea + 0.7}]] "" $top
    pin OUT m3 $xo [expr {$top - 0.3}] 0.3 0.6
    set xi [expr {$xb + 1.38}]
    foreach e [list $eb $ea] {stack 1 3 $xi [expr {$e - 0.35}]}
    riser IBP $xi [list [expr {$ea + 2.5}]] [expr {$eb - 0.35}]
    pin IBP m3 $xi [expr {$eb + 0.3}] 0.3 0.6

    # Miller capacitor below the resistors: bottom plate OUT by a Metal5 tab down from the OUT
    # riser, top plate Z by a TopMetal1 tab above the plate to RZ
    set plate [expr {$size(cc_side) + 1.2}]
    set xc [expr {$x0 + 44.5 + $plate / 2.0}]
    set yc [expr {-3.0 - $plate / 2.0}]
    place [kit_cell cap_cmim [list w $size(cc_side) l $size(cc_side) wmax 75 lmax 75]] $xc $yc
    vwire m5 $xo [expr {$yc + $plate / 2.0 - 1.0}] [expr {$en + 0.6}] 1.0
    stack 2 5 $xo [expr {$en + 0.6}]
    set yz [expr {$yc + $plate / 2.0 + 1.4}]
    vwire m6 $xc [expr {$yc + $plate / 2.0 - 2.0}] $yz 1.64
    via 5 $xc $yz
    stack 2 5 $xc $yz
    vwire m2 $xc $yz -0.5
    hwire m2 $xz $xc -0.5
    lines
}


# TRIM ARRAYS
# Each array is a row of logic slices, a band of Metal3 lines for the bottom plates above it,
# and the capacitors above the band. The slices have their PMOS (gates below) over their
# NMOS (gates above) with a gate channel between, and a source and drain channel on the
# far side of each row. Heights of the channels from the substrate tie at y:
proc logic_tracks {y} {
    set en [expr {$y + 4.0}]
    set ep [expr {$en + 4.3}]
    return [dict create ptap $y en $en ep $ep ntap [expr {$ep + 5.0}] \
        b3 [expr {$y + 0.7}] b2 [expr {$y + 1.3}] b1 [expr {$y + 1.9}] b0 [expr {$y + 2.5}] \
        g0 [expr {$en + 0.9}] g1 [expr {$en + 1.5}] g2 [expr {$en + 2.1}] g3 [expr {$en + 2.7}] g4 [expr {$en + 3.3}] \
        a0 [expr {$ep + 2.5}] a1 [expr {$ep + 3.1}] a2 [expr {$ep + 3.7}] a3 [expr {$ep + 4.3}]]
}

# A device at column c of a slice: each strip is {net track}, where the track tie runs the
# strip to the body tie, and the gate is {net track}.
proc logic_device {kind w l xs c strips gate t} {
    set x [expr {$xs + 1.5 * $c}]
    set dir [expr {$kind eq "p" ? 1 : -1}]
    set edge [dict get $t [expr {$kind eq "p" ? "ep" : "en"}]]
    set nets {}
    foreach strip $strips {lappend nets [lindex $strip 0]}
    fingers sg13_lv_${kind}mos $w $l $nets $x $edge $dir {}
    set i 0
    foreach strip $strips {
        lassign $strip net name
        set xs [expr {$x + $i * ($l + 0.38)}]
        set y [expr {$edge + $dir * $w / 2.0}]
        if {$name eq "tie"} {
            vwire m1 $xs $y [dict get $t [expr {$kind eq "p" ? "ntap" : "ptap"}]] 0.26
        } else {
            tap $net $xs $y [dict get $t $name]
        }
        incr i
    }
    lassign $gate net name
    tap $net [expr {$x + ($l + 0.38) / 2.0}] [expr {$edge - $dir * 0.22}] [dict get $t $name]
}

# Switch of one bottom plate: D is driven to VREF when UP is low and to VSS when DN is
# high, UP = NAND(A, code) and DN = NAND(B, code).
proc bit_slice {xs t d code a b ps ns {pin bottom}} {
    set up ${d}_UP
    set dn ${d}_DN
    logic_device p {*}$ps $xs 0 [list [list $d a3] {VREF a0}] [list $up g4] $t
    logic_device p 0.6 0.13 $xs 1 [list [list $up a1] {VDD tie}] [list $a g3] $t
    logic_device p 0.6 0.13 $xs 2 [list [list $up a1] {VDD tie}] [list $code g2] $t
    logic_device p 0.6 0.13 $xs 3 [list [list $dn a2] {VDD tie}] [list $code g2] $t
    logic_device p 0.6 0.13 $xs 4 [list [list $dn a2] {VDD tie}] [list $b g1] $t
    logic_device n {*}$ns $xs 0 [list [list $d b3] {VSS tie}] [list $dn g0] $t
    logic_device n 0.5 0.13 $xs 1 [list [list $up b0] [list ${d}_NA b1]] [list $a g3] $t
    logic_device n 0.5 0.13 $xs 2 [list [list ${d}_NA b1] {VSS tie}] [list $code g2] $t
    logic_device n 0.5 0.13 $xs 3 [list {VSS tie} [list ${d}_NB b1]] [list $code g2] $t
    logic_device n 0.5 0.13 $xs 4 [list [list ${d}_NB b1] [list $dn b2]] [list $b g1] $t
    riser $up [expr {$xs + 0.95}] [dict values [dict filter $t key b0 g4 a1]]
    riser $dn [expr {$xs + 2.25}] [dict values [dict filter $t key b2 g0 a2]]
    bottom_plate $d [expr {$xs - 0.5}] $t
    if {$pin eq "bottom"} {
        set x [expr {$xs + 3.9}]
        riser $code $x [list [dict get $t g2]] [expr {[dict get $t b3] - 1.5}]
        pin $code m3 $x [expr {[dict get $t b3] - 1.3}] 0.3 0.4
    } else {
        set x [expr {$xs + 3.51}]
        riser $code $x [list [dict get $t g2]] "" [dict get $t ntap]
        stack 1 3 $x [dict get $t ntap]
    }
}

# Output of a slice: riser from its NMOS to its PMOS, and on in Metal2 to its band line
proc bottom_plate {d x t} {
    riser $d $x [dict values [dict filter $t key b3 a3]]
    set y [dict get $t band $d]
    vwire m2 $x [dict get $t a3] $y
    via 2 $x $y
    track $d $y $x m3
}

# Inverted phase of the reference DAC: N = NOT((BIT AND first) OR (BIT_N AND second)),
# and its inverse OUT
proc phase_slice {xs t n first second out} {
    set m ${n}_M
    set first [list $first [dict get {P1D g3 P2D g1} $first]]
    set second [list $second [dict get {P1D g3 P2D g1} $second]]
    logic_device p 1 0.13 $xs 0 [list {VDD tie} [list $m a0]] {BIT g4} $t
    logic_device p 1 0.13 $xs 1 [list {VDD tie} [list $m a0]] $first $t
    logic_device p 1 0.13 $xs 2 [list [list $m a0] [list $n a1]] {BIT_N g2} $t
    logic_device p 1 0.13 $xs 3 [list [list $m a0] [list $n a1]] $second $t
    logic_device p 1 0.13 $xs 4 [list {VDD tie} [list $out a2]] [list $n g0] $t
    logic_device n 0.5 0.13 $xs 0 [list [list $n b0] [list ${n}_1 b1]] {BIT g4} $t
    logic_device n 0.5 0.13 $xs 1 [list [list ${n}_1 b1] {VSS tie}] $first $t
    logic_device n 0.5 0.13 $xs 2 [list [list $n b0] [list ${n}_2 b1]] {BIT_N g2} $t
    logic_device n 0.5 0.13 $xs 3 [list [list ${n}_2 b1] {VSS tie}] $second $t
    logic_device n 0.5 0.13 $xs 4 [list [list $out b2] {VSS tie}] [list $n g0] $t
}

# Unit array: group 0 takes the centre and every other group point-symmetric pairs, group k
# on every 2^k-th pair along the scan. A ring of dummies with both plates on VSS surrounds
# the units, whose top plates are one TopMetal1 sheet inside the ring. Each bottom plate
# drops through a Metal5 tab to its group's Metal4 line under the column, which runs down
# to the group's band line. Returns the sheet.
proc trailing_zeros {i} {
    set k 0
    while {$i % 2 == 0} {set i [expr {$i / 2}]; incr k}
    return $k
}

proc unit_array {x0 y0 side cols rows nets band} {
    set plate [expr {$side + 1.2}]
    set pitch [expr {$plate + 1.0}]
    set ng [llength $nets]
    set centre [expr {($cols * $rows - 1) / 2}]
    set slot($centre) 0
    for {set i 0} {$i < $centre} {incr i} {
        set slot([expr {$centre - 1 - $i}]) [expr {$ng - [trailing_zeros [expr {$i + 1}]] - 1}]
        set slot([expr {$centre + 1 + $i}]) $slot([expr {$centre - 1 - $i}])
    }
    set cell [kit_cell cap_cmim [list w $side l $side wmax 75 lmax 75]]
    for {set c -1} {$c <= $cols} {incr c} {
        for {set r -1} {$r <= $rows} {incr r} {
            set x [expr {$x0 + ($c + 1) * $pitch}]
            set y [expr {$y0 + ($r + 1) * $pitch}]
            place $cell [expr {$x + $plate / 2.0}] [expr {$y + $plate / 2.0}]
            set xm [expr {$x + $plate / 2.0}]
            set ym [expr {$y + $plate / 2.0}]
            if {$c < 0 || $c == $cols || $r < 0 || $r == $rows} {
                if {($r < 0 || $r == $rows) && $c < $cols} {
                    foreach layer {m5 m6} {rect $layer $xm [expr {$ym - 1}] [expr {$xm + $pitch}] [expr {$ym + 1}]}
                }
                if {($c < 0 || $c == $cols) && $r < $rows} {
                    foreach layer {m5 m6} {rect $layer [expr {$xm - 1}] $ym [expr {$xm + 1}] [expr {$ym + $pitch}]}
                }
                continue
            }
            set g $slot([expr {$r * $cols + $c}])
            set xl [expr {$xm + ($g - ($ng - 1) / 2.0) * 0.6}]
            rect m5 [expr {$xl - 0.2}] [expr {$y - 0.62}] [expr {$xl + 0.2}] [expr {$y + 0.3}]
            via 4 $xl [expr {$y - 0.42}] 0.4
            set net [lindex $nets $g]
            if {![info exists top($xl)]} {
                set top($xl) [expr {$y - 0.42}]
                set yb [dict get $band $net]
                via 3 $xl $yb
                track $net $yb $xl m3
            }
            set top($xl) [expr {max($top($xl), $y - 0.42)}]
            set line($xl) [dict get $band $net]
        }
    }
    foreach xl [array names top] {vwire m4 $xl [expr {$line($xl) - 0.15}] [expr {$top($xl) + 0.2}]}
    set x1 [expr {$x0 + $pitch + 0.8}]
    set y1 [expr {$y0 + $pitch + 0.8}]
    set x2 [expr {$x0 + $cols * $pitch + $plate - 0.8}]
    set y2 [expr {$y0 + $rows * $pitch + $plate - 0.8}]
    rect m6 $x1 $y1 $x2 $y2
    return [list $x1 $y1 $x2 $y2]
}

# Large plates in two rows, abutted so that their bottom plates join, tops joined on
# TopMetal1, one tab down to the band line of net. Returns the sheet.
proc plates {x0 y0 side count net band} {
    set plate [expr {$side + 1.2}]
    set cell [kit_cell cap_cmim [list w $side l $side wmax 75 lmax 75]]
    set cols [expr {($count + 1) / 2}]
    for {set i 0} {$i < $count} {incr i} {
        place $cell [expr {$x0 + ($i % $cols + 0.5) * $plate}] [expr {$y0 + ($i / $cols + 0.5) * $plate}]
    }
    set xc [expr {$x0 + $cols * $plate / 2.0}]
    rect m5 [expr {$xc - 0.3}] [expr {$y0 - 1.3}] [expr {$xc + 0.3}] [expr {$y0 + 0.3}]
    via 4 $xc [expr {$y0 - 0.9}] 0.4
    set yb [dict get $band $net]
    vwire m4 $xc [expr {$yb - 0.15}] [expr {$y0 - 0.7}]
    via 3 $xc $yb
    track $net $yb $xc m3
    set rows [expr {$count > 1 ? 2 : 1}]
    set sheet [list [expr {$x0 + 0.8}] [expr {$y0 + 0.8}] [expr {$x0 + $cols * $plate - 0.8}] [expr {$y0 + $rows * $plate - 0.8}]]
    rect m6 {*}$sheet
    return $sheet
}

# Array cell: logic row from y 1, band above it, unit array at the left and the large plates
# at its right, all below the top edge at height, or as low as they go. The top plates reach
# a TopMetal2 strap (TOP) along the top edge over the ring, and the ring's Metal5 reaches the
# top edge for the shield above.
proc trim_array {name unit cols rows bits large {height 0}} {
    start $name
    set t [logic_tracks 1.0]
    set nets {}
    for {set k 0} {$k < $bits} {incr k} {lappend nets D$k}
    set lines $nets
    foreach section $large {lappend lines [lindex $section 0]}
    set band {}
    set y [expr {[dict get $t ntap] + 1.0}]
    foreach net $lines {
        dict set band $net $y
        set y [expr {$y + 0.6}]
    }

    # capacitors, their tops level
    set tall [expr {($rows + 2) * ($unit + 2.2) - 1.0}]
    foreach section $large {
        lassign $section net side count
        set tall [expr {max($tall, ($count > 1 ? 2 : 1) * ($side + 1.2))}]
    }
    set y1 [expr {max($y + 1.0, $height - 5.0 - $tall) + $tall}]
    set sheets [list [unit_array 0 [expr {$y1 + 1.0 - ($rows + 2) * ($unit + 2.2)}] $unit $cols $rows $nets $band]]
    set x [expr {($cols + 2) * ($unit + 2.2) + 3.0}]
    foreach section $large {
        lassign $section net side count
        lappend sheets [plates $x [expr {$y1 - ($count > 1 ? 2 : 1) * ($side + 1.2)}] $side $count $net $band]
        set x [expr {$x + ($count + 1) / 2 * ($side + 1.2) + 3.0}]
    }
    set ytop [expr {$y1 + 3.0}]
    foreach sheet $sheets {
        lassign $sheet x1 y1 x2 y2
        set xc [expr {($x1 + $x2) / 2.0}]
        via 6 $xc [expr {$y2 - 1.2}]
        vwire m7 $xc [expr {$y2 - 2.2}] [expr {$ytop + 2.0}] 2.0
    }
    set x1 [lindex $sheets 0 0]
    set x2 [lindex $sheets end 2]
    hwire m7 [expr {$x1 - 1.0}] [expr {$x2 + 1.0}] [expr {$ytop + 1.0}] 2.0
    pin TOP m7 $x1 [expr {$ytop + 1.0}] 2.0 2.0
    set xr [expr {$unit / 2.0 + 0.6}]
    set yr [expr {$ytop - 2.0 - ($unit + 1.2) / 2.0}]
    rect m5 [expr {$xr - 1.0}] $yr [expr {$xr + 1.0}] [expr {$ytop + 2.0}]
    rect m6 [expr {$xr - 1.0}] $yr [expr {$xr + 1.0}] [expr {$ytop - 0.2}]
    via 5 $xr [expr {$ytop - 1.0}]
    dict set t band $band
    return [list $t [expr {$ytop + 2.0}]]
}

proc offset_array {} {
    global size off_large
    lassign [trim_array cdc_offset_array $size(off_unit) $size(off_cols) $size(off_rows) $size(off_bits) $off_large] t height
    set xs 1.0
    logic_device p 2 0.13 $xs 0 {{DF a3} {VREF a0} {DF a3}} {P1D_N g2} $t
    logic_device n 1 0.5 $xs 0 {{DF b3} {VSS tie}} {P2D g0} $t
    bottom_plate DF [expr {$xs - 0.5}] $t
    foreach net {P1D_N P2D} x {1.6 2.3} track {g2 g0} {
        riser $net [expr {$xs + $x}] [list [dict get $t $track]] [expr {[dict get $t b3] - 1.5}]
        pin $net m3 [expr {$xs + $x}] [expr {[dict get $t b3] - 1.3}] 0.3 0.4
    }
    set xs [expr {$xs + 3.5}]
    for {set k 0} {$k < $size(off_bits)} {incr k} {
        bit_slice $xs $t D$k OFFSET$k P1D P2D_N {2 0.13} {0.5 0.5}
        set xs [expr {$xs + 7.6}]
    }
    logic_ends -0.3 $xs $t {P1D g3 P2D_N g1 VREF a0}
    lines
    return $height
}

proc ref_array {height} {
    global size ref_large
    lassign [trim_array cdc_ref_array $size(ref_unit) $size(ref_cols) $size(ref_rows) $size(ref_bits) $ref_large $height] t
    set xs 4.0
    phase_slice $xs $t B_N P2D P1D B
    riser B_N [expr {$xs + 2.25}] [dict values [dict filter $t key b0 g0 a1 a3]]
    riser B [expr {$xs + 6.95}] [dict values [dict filter $t key b2 a2]]
    set xs [expr {$xs + 7.6}]
    phase_slice $xs $t A_N P1D P2D A
    riser A_N [expr {$xs + 2.25}] [dict values [dict filter $t key b0 g0 a1]]
    riser A [expr {$xs + 6.95}] [dict values [dict filter $t key b2 a2 g3]]
    riser B_N [expr {$xs + 7.9}] [dict values [dict filter $t key a3 g1]]
    foreach net {BIT P1D BIT_N P2D} track {g4 g3 g2 g1} x {3.0 2.4 1.8 1.2} {
        riser $net $x [list [dict get $t $track]] [expr {[dict get $t b3] - 1.5}]
        pin $net m3 $x [expr {[dict get $t b3] - 1.3}] 0.3 0.4
    }
    set xs [expr {$xs + 9.0}]
    for {set k 0} {$k <= $size(ref_bits)} {incr k} {
        if {$k < $size(ref_bits)} {
            bit_slice $xs $t D$k GAIN$k A B_N {0.6 0.13} {0.3 0.13}
        } else {
            bit_slice $xs $t D$k VDD A B_N {2 0.13} {0.6 0.5} top
        }
        set xs [expr {$xs + 7.6}]
    }
    logic_ends 0.5 $xs $t {VREF a0}
    lines
}

# Body ties and n-well along the logic row, supply pins at its left end, and risers that
# take the named tracks down to pins at the right end
proc logic_ends {x1 x2 t nets} {
    set y [dict get $t ptap]
    tie p [expr {$x1 - 0.5}] [expr {$x2 + 2.0}] $y
    tie n [expr {$x1 - 0.5}] [expr {$x2 + 2.0}] [dict get $t ntap]
    rect nwell [expr {$x1 - 1.0}] [expr {[dict get $t ep] - 0.8}] [expr {$x2 + 2.5}] [expr {[dict get $t ntap] + 0.6}]
    foreach net {VSS VDD} track {ptap ntap} {
        stack 1 3 $x1 [dict get $t $track]
        pin $net m3 $x1 [dict get $t $track] 0.4 0.4
    }
    set x $x2
    foreach {net track} $nets {
        riser $net $x [list [dict get $t $track]] [expr {[dict get $t b3] - 1.5}]
        pin $net m3 $x [expr {[dict get $t b3] - 1.3}] 0.3 0.4
        set x [expr {$x + 0.6}]
    }
}


# SWITCHES
# NMOS row (gates below) and PMOS row (gates above) about one source and drain channel.
# Where the rows share an x, the NMOS strip's track lies below the PMOS strip's. SENSE keeps
# an empty track on either side. Clock gates leave to the left edge.
proc switches {x0 y0} {
    set en [expr {$y0 + 5.2}]
    set ep [expr {$en + 11.0}]
    set m {}
    foreach net {VSS TOP CS1T SUM RMID V1 - SENSE - CS1B VREF} k {0 1 2 3 4 5 6 7 8 9 10} {
        dict set m $net [expr {$en + 2.5 + 0.6 * $k}]
    }
    foreach net {R1_N R1 G X2 K2 K2_N S1D_N} k {0 1 2 3 4 5 6} {dict set gn $net [expr {$y0 + 0.8 + 0.6 * $k}]}
    foreach net {S1D_N P1_N R1_N} k {0 1 2} {dict set gp $net [expr {$ep + 0.9 + 0.6 * $k}]}
    foreach {kind dx w l nets gate} {
        n 0 1 0.13 {CS1B VSS} S1D_N
        n 1.5 2 0.13 {CS1T VSS} K2_N
        n 3 2 0.13 {CS1T SUM} K2
        n 4.5 2 0.13 {SUM SENSE SUM TOP SUM} X2
        n 8 2 0.13 {VSS TOP VSS} G
        n 10.5 3 0.3 {RMID V1 RMID SUM RMID} R1
        n 14.7 0.5 0.13 {RMID VSS} R1_N
        p 0 2 0.13 {VREF CS1B VREF CS1B VREF} S1D_N
        p 4.5 2.5 0.13 {VREF SENSE VREF} P1_N
        p 16.5 2 0.13 {RMID V1 RMID V1 RMID SUM RMID SUM RMID} R1_N
    } {
        set dir [expr {$kind eq "n" ? 1 : -1}]
        set edge [expr {$kind eq "n" ? $en : $ep}]
        lassign [fingers sg13_lv_${kind}mos $w $l $nets [expr {$x0 + $dx}] $edge $dir $m] xg
        set channel [expr {$kind eq "n" ? $gn : $gp}]
        tap $gate $xg [expr {$edge - $dir * 0.22}] [dict get $channel $gate]
    }
    set xr [expr {$x0 + 22.0}]
    tie p [expr {$x0 - 0.5}] [expr {$xr + 0.5}] $y0
    tie n [expr {$x0 - 0.5}] [expr {$xr + 0.5}] [expr {$ep + 2.8}]
    rect nwell [expr {$x0 - 1.0}] [expr {$ep - 3.5}] [expr {$xr + 1.0}] [expr {$ep + 3.4}]

    # clock and sensor pins at the left edge, the clocks of both rows joined
    foreach net {R1_N R1 G X2 K2 K2_N S1D_N} {
        track $net [dict get $gn $net] 0
        pin $net m2 0.3 [dict get $gn $net] 0.6 0.3
    }
    track P1_N [dict get $gp P1_N] 0
    pin P1_N m2 0.3 [dict get $gp P1_N] 0.6 0.3
    track SENSE [dict get $m SENSE] 0
    pin SENSE m2 0.3 [dict get $m SENSE] 0.6 0.3
    riser S1D_N [expr {$x0 - 1.5}] [list [dict get $gn S1D_N] [dict get $gp S1D_N]]
    riser R1_N [expr {$x0 - 0.9}] [list [dict get $gn R1_N] [dict get $gp R1_N]]

    # supplies down to the rails, VSS also to the body tie
    stack 1 3 [expr {$xr - 1.2}] $y0
    riser VSS [expr {$xr - 1.2}] [list [dict get $m VSS]] 1.0
    riser VREF [expr {$xr - 1.8}] [list [dict get $m VREF]] 5.0
    stack 1 3 [expr {$xr - 0.6}] [expr {$ep + 2.8}]
    vwire m3 [expr {$xr - 0.6}] 3.0 [expr {$ep + 2.8}]
    foreach x [list [expr {$xr - 1.2}] [expr {$xr - 1.8}] [expr {$xr - 0.6}]] y {1.0 5.0 3.0} {via 3 $x $y}
    return [dict create m $m top [expr {$ep + 3.4}] xr $xr]
}

# INTEGRATING AND START CAPACITORS
# One row with Cint1 and Cs1 plates alternating, so that both have the row's centre as
# centroid. Below the row the Cint1 top plates join the SUM bus (TopMetal1) and their bottom
# plates the V1 bus (Metal5); above it the Cs1 plates join CS1B and CS1T likewise.
proc cint_row {x0 y0 ysum yv1 ycsb ycst} {
    global size
    set x $x0
    set pi [expr {$size(cint_side) + 1.2}]
    set ps [expr {$size(cs_side) + 1.2}]
    set yc [expr {$y0 + $pi / 2.0}]
    for {set k 0} {$k < $size(cint_plates) + $size(cs_plates)} {incr k} {
        set kind [expr {$k % 2 ? "cs" : "cint"}]
        set plate [expr {$kind eq "cint" ? $pi : $ps}]
        place [kit_cell cap_cmim [list w $size(${kind}_side) l $size(${kind}_side) wmax 75 lmax 75]] [expr {$x + $plate / 2.0}] $yc
        set xm [expr {$x + $plate / 2.0}]
        set lower [expr {$yc - $plate / 2.0}]
        set upper [expr {$yc + $plate / 2.0}]
        if {$kind eq "cint"} {
            rect m6 [expr {$xm - 7}] [expr {$ysum - 1}] [expr {$xm - 1}] [expr {$lower + 4}]
            rect m5 [expr {$xm + 1}] [expr {$yv1 - 1}] [expr {$xm + 7}] [expr {$lower + 0.3}]
        } else {
            rect m5 [expr {$xm + 1}] [expr {$upper - 0.3}] [expr {$xm + 7}] [expr {$ycsb + 1}]
            rect m6 [expr {$xm - 7}] [expr {$upper - 4}] [expr {$xm - 1}] [expr {$ycst + 1}]
        }
        set x [expr {$x + $plate + 3.0}]
    }
    return [expr {$x - 3.0}]
}

# ASSEMBLY
# Bounding box of a cell drawn before, and the place of one of its ports in the top cell
proc bounds {name} {
    load $name
    select top cell
    set b [box values]
    load cdc_int1
    return $b
}

proc sub {name port dx dy} {
    lassign [dict get $::pins $name $port] x y
    return [list [expr {$x + $dx}] [expr {$y + $dy}]]
}

snap internal
resistors {25 4}
opamp
ref_array [offset_array]
start cdc_int1

# trim arrays, the reference array left, the offset array right
set xref 36.0
lassign [bounds cdc_ref_array] rx1 ry1 rx2 ry2
lassign [bounds cdc_offset_array] ox1 oy1 ox2 oy2
set yoff 7.0
set yref 7.0
set ytop [expr {$yoff + $oy2}]
set xoff [expr {$xref + $rx2 - $ox1 + 3.0}]
place cdc_ref_array $xref $yref
place cdc_offset_array $xoff $yoff

# rails along the bottom
set xend 358.0
foreach net {VSS VDD VREF} y {1.0 3.0 5.0} {
    hwire m4 0 $xend $y 1.6
    pin $net m4 0.8 $y 1.6 1.6
}

# array pins: codes and phases to the bottom edge, P1D and P2D of both arrays joined over
# the rails, supplies to their rails
foreach {name dx dy} [list cdc_ref_array $xref $yref cdc_offset_array $xoff $yoff] {
    dict for {port point} [dict get $pins $name] {
        lassign $point x y
        set x [expr {$x + $dx}]
        set y [expr {$y + $dy}]
        switch $port {
            TOP {}
            VSS {vwire m3 $x 1.0 $y 0.4; via 3 $x 1.0}
            VREF {vwire m3 $x 5.0 $y; via 3 $x 5.0}
            VDD {
                hwire m3 [expr {$x - 0.7}] $x $y 0.4
                vwire m3 [expr {$x - 0.7}] 3.0 $y 0.4
                via 3 [expr {$x - 0.7}] 3.0
            }
            default {
                vwire m3 $x 0 $y
                lappend drop($port) $x
            }
        }
    }
}
foreach port [array names drop] {
    lassign $drop($port) x1 x2
    pin $port m3 $x1 0.3 0.3 0.6
    if {$x2 ne ""} {
        set y [dict get {P1D 6.3 P2D 6.9} $port]
        hwire m4 $x1 $x2 $y
        foreach x [list $x1 $x2] {via 3 $x $y}
    }
}

# SWITCHES, BUSES AND OP-AMP 1
set sw [switches 8.0 81.0]
set m [dict get $sw m]
set yblock [dict get $sw top]
set ysum [expr {$ytop + 7.0}]
set yv1 [expr {$ytop + 3.5}]
set xt [expr {[dict get $sw xr] + 1.5}]
track TOP [dict get $m TOP] $xt
riser SUM 11.6 [list [dict get $m SUM]] "" $yblock
riser V1 26.0 [list [dict get $m V1]] "" $yblock
track CS1B [dict get $m CS1B] 2.5
track CS1T [dict get $m CS1T] 5.0
lines

# TOP: TopMetal2 along the tops of both arrays over a Metal5 shield on VSS, and down to
# the switches at their left
stack 2 7 $xt [dict get $m TOP]
vwire m7 $xt [dict get $m TOP] $ytop 2.0
hwire m7 [expr {$xt - 1.0}] [expr {$xoff + $ox2}] [expr {$ytop - 1.0}] 2.0
set xs [expr {$xoff + $ox2 + 1.5}]
rect m5 [expr {$xt + 1.5}] [expr {$ytop - 4.0}] [expr {$xs + 0.5}] [expr {$ytop + 1.0}]
stack 3 5 $xs [expr {$ytop - 1.5}]
vwire m3 $xs 1.0 [expr {$ytop - 1.5}]
via 3 $xs 1.0
box [snapped [expr {$xt + 4.0}]] [snapped [expr {$ytop - 1.0}]] [snapped [expr {$xt + 4.0}]] [snapped [expr {$ytop - 1.0}]]
label TOP FreeSans 0.3 0 0 0 c m7

# op-amp 1 at the right, under both buses
set xop 278.0
set yop [expr {$yblock - 35.5}]
place cdc_opamp1 $xop $yop
foreach {net y} [list SUM $ysum V1 $yv1] port {INN OUT} x {11.6 26.0} {
    lassign [sub cdc_opamp1 $port $xop $yop] xa ya
    foreach {xv yv} [list $x [expr {$yblock - 0.15}] $xa $ya] {
        via 3 $xv $yv
        vwire m4 $xv $yv $y
        via 4 $xv $y
        if {$net eq "SUM"} {via 5 $xv $y}
    }
}
lassign [sub cdc_opamp1 VSS $xop $yop] xs ys
vwire m3 $xs 1.0 $ys 0.4
via 3 $xs 1.0
lassign [sub cdc_opamp1 INP $xop $yop] x y
via 3 $x $y
vwire m4 $x $ys $y
hwire m4 $xs $x $ys
via 3 $xs $ys
lassign [sub cdc_opamp1 VDD $xop $yop] x y
via 3 $x $y
hwire m4 [expr {$xop - 1.0}] $x $y
via 3 [expr {$xop - 1.0}] $y
vwire m3 [expr {$xop - 1.0}] 3.0 $y 0.4
via 3 [expr {$xop - 1.0}] 3.0
lassign [sub cdc_opamp1 IBP $xop $yop] x y
via 3 $x $y
vwire m4 $x [expr {$yop - 37.0}] $y
hwire m4 $x $xend [expr {$yop - 37.0}]
pin IBP m4 [expr {$xend - 0.3}] [expr {$yop - 37.0}] 0.6 0.3

# capacitor row and its buses; CS1B and CS1T come down the left end to the switches
set yrow [expr {$ysum + 3.0}]
set ycsb [expr {$yrow + $size(cint_side) + 1.2 + 2.0}]
set ycst [expr {$ycsb + 3.5}]
set xrow [cint_row 9.0 $yrow $ysum $yv1 $ycsb $ycst]
hwire m6 10.5 [expr {$xrow - 30.0}] $ysum 2.0
hwire m5 25.0 $xend $yv1 2.0
pin V1 m5 [expr {$xend - 1.0}] $yv1 2.0 2.0
box 14 [snapped $ysum] 14 [snapped $ysum]
label SUM FreeSans 0.3 0 0 0 c m6
hwire m5 1.5 [expr {$xrow - 20.0}] $ycsb 2.0
hwire m6 4.0 [expr {$xrow - 20.0}] $ycst 2.0
vwire m5 2.5 [expr {[dict get $m CS1B] - 0.2}] [expr {$ycsb + 1.0}] 2.0
vwire m6 5.0 [expr {[dict get $m CS1T] - 0.82}] [expr {$ycst + 1.0}] 2.0
stack 2 5 2.5 [dict get $m CS1B]
stack 2 5 5.0 [dict get $m CS1T]
via 5 5.0 [dict get $m CS1T]

# clock ports that no switch uses
foreach net {P1 P2 P2_N X2_N G_N S1D} k {0 1 2 3 4 5} {
    pin $net m2 0.3 [expr {70.0 + 1.2 * $k}] 0.6 0.3
}

select top cell
gds write cdc_int1.gds
quit -noprompt
