# Regulator core layout

# Start from an empty folder, since Magic writes each generated cell beside the top cell
file delete -force build/layout
file mkdir build/layout
cd build/layout
load regcore -silent
units internal
snap internal

# Convert um to Magic's internal units (5 nm)
proc to_internal {value} { return [expr {int(round($value * 200.0))}] }

# Paint one rectangle, corners in um
proc fill {layer x1 y1 x2 y2} {
    box values [to_internal $x1] [to_internal $y1] [to_internal $x2] [to_internal $y2]
    paint $layer
}

# Paint a square of half-size h round a point
proc square {layer x y h} {
    fill $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
}

# Draw the vias with their landing pads
proc via1 {x y} {
    square m1 $x $y 0.16
    square m2 $x $y 0.16
    square via1 $x $y 0.13
}
proc via2 {x y} {
    square m2 $x $y 0.185
    square m3 $x $y 0.25
    square via2 $x $y 0.14
}
proc via3 {x y} {
    square m3 $x $y 0.25
    square m4 $x $y 0.3
    square via3 $x $y 0.16
}

# Draw a horizontal track on metal 3
proc track {y x1 x2} {
    fill m3 [expr {min($x1,$x2)-0.2}] [expr {$y-0.2}] [expr {max($x1,$x2)+0.2}] [expr {$y+0.2}]
}

# Draw a vertical wire on metal 2, with a via to metal 3 at each listed height
proc jumper {x y1 y2 args} {
    fill m2 [expr {$x-0.16}] [expr {min($y1,$y2)}] [expr {$x+0.16}] [expr {max($y1,$y2)}]
    foreach y $args { via2 $x $y }
}

# Connect a source or drain strip to a track: via at the strip's end, metal 2 to the track
proc strip {x yend ytrack} {
    if {$ytrack < $yend} { set yv [expr {$yend + 0.16}] } else { set yv [expr {$yend - 0.16}] }
    via1 $x $yv
    jumper $x $yv $ytrack $ytrack
}

# Strap a gate pad to a track: widened pad, via, metal 2 to the track
proc strap {x ypad ytrack} {
    if {$ytrack > $ypad} { set yv [expr {$ypad + 0.16}] } else { set yv [expr {$ypad - 0.16}] }
    via1 $x $yv
    jumper $x $yv $ytrack $ytrack
}

# Move a generated cell so that its origin lands on x y
proc place {name x y} {
    select cell $name
    set bbox [box values]
    set llx [expr {[to_internal $x] - ([lindex $bbox 2] - [lindex $bbox 0]) / 2}]
    set lly [expr {[to_internal $y] - ([lindex $bbox 3] - [lindex $bbox 1]) / 2}]
    move to $llx $lly
    select clear
}

# Generate a thick-oxide MOSFET centred on x y, gate contacts at both ends, no guard ring
proc mos {name type x y w l {nf 1}} {
    set device sky130_fd_pr__${type}_g5v0d10v5
    set params [sky130::${device}_defaults]
    dict set params w $w
    dict set params l $l
    dict set params nf $nf
    dict set params guard 0
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$params
    place $name $x $y
}

# Generate a row of nx high-resistance poly units centred on x y, no guard ring
proc resistor_row {width name x y l nx} {
    set device sky130_fd_pr__res_high_po_$width
    set params [sky130::${device}_defaults]
    dict set params l $l
    dict set params nx $nx
    dict set params guard 0
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$params
    place $name $x $y
}

# Centre of the metal joining the heads of a unit of length l at y, above (1) or below (-1)
proc head_y {y l side} { return [expr {$y + $side * (($l - 0.16) / 2.0 + 1.1)}] }

# Join the heads of a resistor row in series from unit from to unit to, alternating bottom and top
proc zigzag {unit from to top_first top bottom} {
    set step [expr {$to > $from ? 1 : -1}]
    set n 0
    for {set i $from} {$i != $to} {incr i $step} {
        if {($n + $top_first) % 2} { set y $top } else { set y $bottom }
        fill m1 [$unit $i] [expr {$y-0.7}] [$unit [expr {$i+$step}]] [expr {$y+0.7}]
        incr n
    }
}

# The generators put a gate pad this far past the end of the channel
set pad(pfet) 0.205
set pad(nfet) 0.16

# Join the gate pads at one end of a multi-finger device
proc gate_bar {x ypad l nf} {
    set pitch [expr {$l + 0.29}]
    set reach [expr {($nf - 1) / 2.0 * $pitch + $l / 2.0 - 0.02}]
    fill m1 [expr {$x - $reach}] [expr {$ypad - 0.115}] [expr {$x + $reach}] [expr {$ypad + 0.115}]
}

# Short a dummy's gate pad to both of its strips
proc dummy_cap {x yedge ypad l} {
    set half [expr {$l/2.0 + 0.26}]
    fill m1 [expr {$x - $half}] [expr {min($yedge, $ypad) - 0.3}] [expr {$x + $half}] [expr {max($yedge, $ypad) + 0.3}]
}

# Draw a tap ring 0.58 um wide inside the box, with local interconnect and metal 1 all round
proc ring {diff contact x1 y1 x2 y2} {
    set t 0.58
    foreach side [list \
        [list $x1 $y1 $x2 [expr {$y1+$t}] h] [list $x1 [expr {$y2-$t}] $x2 $y2 h] \
        [list $x1 $y1 [expr {$x1+$t}] $y2 v] [list [expr {$x2-$t}] $y1 $x2 $y2 v]] {
        lassign $side a b c d dir
        fill $diff $a $b $c $d
        if {$dir eq "h"} {
            set ym [expr {($b+$d)/2.0}]
            fill li $a [expr {$ym-0.165}] $c [expr {$ym+0.165}]
            fill m1 $a [expr {$ym-0.145}] $c [expr {$ym+0.145}]
            fill $contact [expr {$a+0.8}] [expr {$ym-0.085}] [expr {$c-0.8}] [expr {$ym+0.085}]
            fill mcon [expr {$a+0.8}] [expr {$ym-0.085}] [expr {$c-0.8}] [expr {$ym+0.085}]
        } else {
            set xm [expr {($a+$c)/2.0}]
            fill li [expr {$xm-0.165}] $b [expr {$xm+0.165}] $d
            fill m1 [expr {$xm-0.145}] $b [expr {$xm+0.145}] $d
            fill $contact [expr {$xm-0.085}] [expr {$b+0.8}] [expr {$xm+0.085}] [expr {$d-0.8}]
            fill mcon [expr {$xm-0.085}] [expr {$b+0.8}] [expr {$xm+0.085}] [expr {$d-0.8}]
        }
    }
}

# Draw a tap strip across a well, joined to its ring in local interconnect
proc tap_strip {diff contact x1 x2 y} {
    fill $diff $x1 [expr {$y-0.29}] $x2 [expr {$y+0.29}]
    fill li $x1 [expr {$y-0.165}] $x2 [expr {$y+0.165}]
    fill $contact [expr {$x1+0.8}] [expr {$y-0.085}] [expr {$x2-0.8}] [expr {$y+0.085}]
}

# Label a port on metal
proc pin {name layer x y} {
    square $layer $x $y 0.2
    label $name FreeSans 100 0 0 0 c $layer
    port make
}

# Channel heights, shared by the PMOS well (west) and the NMOS (east):
#   c0  23.6   -                        | GND (clamp sources)
#   c1  24.6   VREG, n1                 | n1
#   c2  25.6   IBREP, nd                | nd
#   c3  26.6   off_mid, tail            | tail
#   c4  27.6   VPUMP                    | nz
#   c5  28.6   GATE, from the park switches to the second stage
#   c6  29.6   VPUMP                    | GND
#   c7  30.6   tail                     | nd
#   c8  31.6   GATE (XMP2), nd          | n1
#   c9  32.6   IB, n1                   | -
# The lower row's strips reach c0 to c5 from below, the upper row's c5 to c9 from above.
set c0 23.6
set c1 24.6
set c2 25.6
set c3 26.6
set c4 27.6
set c5 28.6
set c6 29.6
set c7 30.6
set c8 31.6
set c9 32.6

# Gate channel heights: above and below the PMOS rows, above and below the NMOS rows, under the Miller resistor
set g1a 51.9
set g1b 52.9
set g2a 5.4
set g2b 4.4
set g2c 3.4
set ng1 37.9
set ng2 38.9
set nb1 21.2
set nb2 20.2
set rz_n1 43.5
set rz_nz 44.5

# Divider: 30 equal units in one row, 28 in series from VSENSE (west) to GND (east) and a dummy at each end
set divider_x 31.0
set divider_y 32.0
set unit_l 42.15
resistor_row 1p41 XRDIV $divider_x $divider_y $unit_l 30

proc unit_x {i} { return [expr {$::divider_x + ($i - 14.5) * 1.89}] }
set head_top [head_y $divider_y $unit_l 1]
set head_bottom [head_y $divider_y $unit_l -1]

# Join unit 29, the east dummy, to unit 28 and so on down to unit 1, bottom first
zigzag unit_x 29 1 0 $head_top $head_bottom

# Tie both heads of each dummy together, outside the row
foreach {i side} {29 1 0 -1} {
    set x [expr {[unit_x $i] + $side * 0.655}]
    fill m1 [unit_x $i] [expr {$head_top-0.7}] [expr {$x + $side*0.6}] [expr {$head_top+0.7}]
    fill m1 [unit_x $i] [expr {$head_bottom-0.7}] [expr {$x + $side*0.6}] [expr {$head_bottom+0.7}]
    fill m1 [expr {$x + $side*0.3}] [expr {$head_bottom-0.7}] [expr {$x + $side*0.6}] [expr {$head_top+0.7}]
}

# Miller nulling resistor: 16 units in series, n1 at the west end, nz at the east end
set rz_x 140.0
set rz_y 51.5
set rz_l 9.47
resistor_row 0p69 XRZ $rz_x $rz_y $rz_l 16

proc rz_x {i} { return [expr {$::rz_x + ($i - 7.5) * 1.17}] }
set rz_top [head_y $rz_y $rz_l 1]
set rz_bottom [head_y $rz_y $rz_l -1]
zigzag rz_x 0 15 1 $rz_top $rz_bottom

# PMOS well on VPUMP with its n+ ring, and a tap strip through the channel so that every p+ diffusion is within 15 um of a tap
set yp1 42.3
set yp2 15.0
fill nwell 62.22 1.9 104.98 54.48
ring mvnsd mvnsc 62.62 2.3 104.58 54.08
tap_strip mvnsd mvnsc 62.62 104.58 $c5

# Place the input pair: upper row dummy, XMIP1 (A), XMIN1 (B), dummy; lower row dummy, XMIN2 (B), XMIP2 (A), dummy
set w_in 16.78
set l_in 2.26
mos DUMP1 pfet 87.2 $yp1 $w_in $l_in
mos XMIP1 pfet 91.4 $yp1 $w_in $l_in
mos XMIN1 pfet 95.6 $yp1 $w_in $l_in
mos DUMP2 pfet 99.8 $yp1 $w_in $l_in
mos DUMP3 pfet 87.2 $yp2 $w_in $l_in
mos XMIN2 pfet 91.4 $yp2 $w_in $l_in
mos XMIP2 pfet 95.6 $yp2 $w_in $l_in
mos DUMP4 pfet 99.8 $yp2 $w_in $l_in

# Place the bias mirror and second-stage load in the upper row
mos XMT pfet 81.9 $yp1 7.83 4
mos XMB pfet 75.8 $yp1 2 4
mos XMP2 pfet 69.7 $yp1 12.59 4
mos XMIB pfet 65.3 $yp1 1 0.5

# Place the pass device and its replica side by side, then the park switches, in the lower row
mos XMPASS pfet 82.5 $yp2 10 0.5 4
mos XMREP pfet 77.5 $yp2 10 0.5 4
mos XMOFF2 pfet 73.7 $yp2 2 0.5
mos XMOFF pfet 71.1 $yp2 2 0.5
mos XMPU pfet 68.5 $yp2 2 0.5

# NMOS on GND: p+ ring, inside an n-well ring on VDD that collects electrons from drains pulled under ground
set yn1 34.8
set yn2 22.9
ring mvpsd mvpsc 109.96 19.02 155.38 40.08
fill nwell 107.98 17.04 157.36 18.42
fill nwell 107.98 40.68 157.36 42.06
fill nwell 107.98 17.04 109.36 42.06
fill nwell 155.98 17.04 157.36 42.06
ring mvnsd mvnsc 108.38 17.44 156.96 41.66

# Place the mirror load interdigitated between dummies (A = XML1, B = XML2), the second stage beside it
set w_ld 2.40
set l_ld 2.88
mos DUMN1 nfet 113.3 $yn1 $w_ld $l_ld
mos XML1A nfet 118.1 $yn1 $w_ld $l_ld
mos XML2A nfet 122.9 $yn1 $w_ld $l_ld
mos XML1B nfet 127.7 $yn1 $w_ld $l_ld
mos XML2B nfet 132.5 $yn1 $w_ld $l_ld
mos DUMN2 nfet 137.3 $yn1 $w_ld $l_ld
mos XM2 nfet 147.0 $yn1 3.85 $l_ld 4

# Place the disable switch and the power-down clamps in the lower row
mos XMD1 nfet 139.3 $yn2 1 0.5
mos XMC1 nfet 141.5 $yn2 1 0.5
mos XMC2 nfet 143.7 $yn2 1 0.5
mos XMC3 nfet 145.9 $yn2 1 0.5
mos XMC4 nfet 148.1 $yn2 1 0.5

# Connect the input pair's strips to the channel
set end_p1 [expr {$yp1 - $w_in/2}]
set end_p2 [expr {$yp2 + $w_in/2}]
strip 90.125 $end_p1 $c7
strip 92.675 $end_p1 $c9
strip 94.325 $end_p1 $c7
strip 96.875 $end_p1 $c8
strip 90.125 $end_p2 $c3
strip 92.675 $end_p2 $c2
strip 94.325 $end_p2 $c3
strip 96.875 $end_p2 $c1

# Strap each input unit's gate on its own to INP (g1a, g2a) or INN (g1b, g2b)
set pad_p1 [expr {$yp1 + $w_in/2 + $pad(pfet)}]
set pad_p2 [expr {$yp2 - $w_in/2 - $pad(pfet)}]
strap 91.4 $pad_p1 $g1a
strap 95.6 $pad_p1 $g1b
strap 91.4 $pad_p2 $g2b
strap 95.6 $pad_p2 $g2a

# Short the input dummies and tie them to VPUMP through their neighbours
dummy_cap 87.2 [expr {$yp1 + $w_in/2}] [expr {$pad_p1 + 0.115}] $l_in
dummy_cap 99.8 [expr {$yp1 + $w_in/2}] [expr {$pad_p1 + 0.115}] $l_in
dummy_cap 87.2 [expr {$yp2 - $w_in/2}] [expr {$pad_p2 - 0.115}] $l_in
dummy_cap 99.8 [expr {$yp2 - $w_in/2}] [expr {$pad_p2 - 0.115}] $l_in
fill m1 83.93 39.3 86.04 45.3
fill m1 100.96 40.3 104.4 44.3
fill m1 83.965 12.0 86.04 18.0
fill m1 100.96 13.0 104.4 17.0

# Connect the bias mirror, the second-stage load and the bias switch
strip 79.755 [expr {$yp1 - 3.915}] $c7
strip 84.045 [expr {$yp1 - 3.915}] $c6
strip 73.655 [expr {$yp1 - 1}] $c9
strip 77.945 [expr {$yp1 - 1}] $c6
strip 67.555 [expr {$yp1 - 6.295}] $c8
strip 71.845 [expr {$yp1 - 6.295}] $c6
strip 64.905 [expr {$yp1 - 0.5}] $c6
strip 65.695 [expr {$yp1 - 0.5}] $c9
strap 81.9 [expr {$yp1 + 3.915 + $pad(pfet)}] $g1a
strap 75.8 [expr {$yp1 + 1 + $pad(pfet)}] $g1a
strap 69.7 [expr {$yp1 + 6.295 + $pad(pfet)}] $g1a
strap 65.3 [expr {$yp1 + 0.5 + $pad(pfet)}] $g1b

# Connect the pass device and replica: sources to VPUMP, drains to VREG and IBREP, gates joined below
foreach x {80.92 82.5 84.08 75.92 77.5 79.08} { strip $x [expr {$yp2 + 5}] $c4 }
foreach x {81.71 83.29} { strip $x [expr {$yp2 + 5}] $c1 }
foreach x {76.71 78.29} { strip $x [expr {$yp2 + 5}] $c2 }
set pad_pass [expr {$yp2 - 5 - $pad(pfet)}]
gate_bar 82.5 [expr {$pad_pass - 0.115}] 0.5 4
gate_bar 77.5 [expr {$pad_pass - 0.115}] 0.5 4
strap 82.5 $pad_pass $g2a
strap 77.5 $pad_pass $g2b

# Connect the park switches
set end_sw [expr {$yp2 + 1}]
set pad_sw [expr {$yp2 - 1 - $pad(pfet)}]
strip 73.305 $end_sw $c4
strip 74.095 $end_sw $c3
strip 70.705 $end_sw $c3
strip 71.495 $end_sw $c5
strip 68.105 $end_sw $c2
strip 68.895 $end_sw $c5
strap 73.7 $pad_sw $g2a
strap 71.1 $pad_sw $g2b
strap 68.5 $pad_sw $g2a

# Route the channel tracks; n1, nd, tail and GATE run on east to the NMOS
track $c1 81.71 83.29
track $c1 93.5 141.895
track $c2 68.105 78.29
track $c2 92.675 144.095
track $c3 70.705 74.095
track $c3 89.3 148.495
track $c4 62.91 84.08
track $c5 68.895 150.17
track $c6 62.91 84.045
track $c7 79.755 94.325
track $c8 67.555 72.75
track $c8 96.875 97.7
track $c9 65.695 73.655
track $c9 92.675 93.5

# Route the PMOS gate channels: IB and INP (g1a), ENH and INN (g1b), ENH, GATE and INP (g2a), VOK, IBREP and INN (g2b), FB (g2c)
track $g1a 69.7 81.9
track $g1a 91.4 103.0
track $g1b 65.3 66.6
track $g1b 90.7 102.2
track $g2a 66.6 73.7
track $g2a 80.0 82.5
track $g2a 95.6 103.0
track $g2b 70.6 71.6
track $g2b 75.0 77.5
track $g2b 91.4 102.2
track $g2c 33.0 103.0

# Join the PMOS tracks of one net across the rows, in the gaps between devices
jumper 89.3 $c3 $c7 $c3 $c7
jumper 93.5 $c1 $c9 $c1 $c9
jumper 97.7 $c2 $c8 $c2 $c8
jumper 72.75 $c5 $c8 $c5 $c8
jumper 72.75 $c9 $g1a $c9 $g1a
jumper 75.0 $g2b $c2 $g2b $c2
jumper 80.0 $g2a $c5 $g2a $c5
jumper 66.6 $g2a $g1b $g2a $g1b
jumper 103.0 $g2c $g1a $g2c $g2a $g1a
jumper 102.2 $g2b $g1b $g2b $g1b

# Tie the VPUMP tracks to the ring
jumper 62.91 $c4 $c6 $c4 $c6
via1 62.91 $c5

# Connect the mirror load: sources to GND, XML1 drains (nd) to c7, XML2 drains (n1) to c8, gates to nd
set end_ld [expr {$yn1 - $w_ld/2}]
set pad_ld [expr {$yn1 + $w_ld/2 + $pad(nfet)}]
foreach x {116.515 121.315 126.115 130.915} { strip $x $end_ld $c6 }
foreach x {119.685 129.285} { strip $x $end_ld $c7 }
foreach x {124.485 134.085} { strip $x $end_ld $c8 }
foreach x {118.1 122.9 127.7 132.5} { strap $x $pad_ld $ng1 }

# Connect the second stage: sources to GND, drains to GATE, gates joined above and strapped to n1
foreach x {140.66 147.0 153.34} { strip $x [expr {$yn1 - 1.925}] $c6 }
foreach x {143.83 150.17} { strip $x [expr {$yn1 - 1.925}] $c5 }
set pad_m2 [expr {$yn1 + 1.925 + $pad(nfet)}]
gate_bar 147.0 [expr {$pad_m2 + 0.115}] $l_ld 4
strap 147.0 $pad_m2 $ng2

# Short the mirror dummies and tie them to GND through the ring and the second stage's source
dummy_cap 113.3 [expr {$yn1 + $w_ld/2}] [expr {$pad_ld + 0.115}] $l_ld
dummy_cap 137.3 [expr {$yn1 + $w_ld/2}] [expr {$pad_ld + 0.115}] $l_ld
fill m1 110.2 34.0 111.83 35.6
fill m1 138.77 34.0 140.775 35.6

# Connect the disable switch and the clamps: sources to GND, drains to n1, n1, nd, nz and tail
set end_c [expr {$yn2 + 0.5}]
set pad_c [expr {$yn2 - 0.5 - $pad(nfet)}]
foreach x {138.905 141.105 143.305 145.505 147.705} { strip $x $end_c $c0 }
strip 139.695 $end_c $c1
strip 141.895 $end_c $c1
strip 144.095 $end_c $c2
strip 146.295 $end_c $c4
strip 148.495 $end_c $c3
strap 139.3 $pad_c $nb2
foreach x {141.5 143.7 145.9 148.1} { strap $x $pad_c $nb1 }

# Route the NMOS tracks
track $c0 115.7 147.705
track $c4 130.1 146.295
track $c6 115.7 153.34
track $c7 119.685 129.285
track $c8 124.485 134.085
track $ng1 118.1 132.5
track $ng2 125.3 147.0
track $nb1 141.5 148.1
track $nb2 139.3 140.3

# Join the NMOS tracks of one net: GND down to the ring, nd, n1 up to the Miller resistor, nz
jumper 115.7 19.31 $c6 $c0 $c6
via1 115.7 19.31
jumper 120.5 $c2 $ng1 $c2 $c7 $ng1
jumper 125.3 $c1 $rz_n1 $c1 $c8 $ng2 $rz_n1
jumper 130.1 $c4 $rz_nz $c4 $rz_nz

# Connect the Miller resistor's ends to n1 and nz
via1 [rz_x 0] $rz_bottom
jumper [rz_x 0] $rz_bottom $rz_n1 $rz_n1
via1 [rz_x 15] $rz_bottom
jumper [rz_x 15] $rz_bottom $rz_nz $rz_nz
track $rz_n1 125.3 153.0
track $rz_nz 130.1 153.0

# Tap the divider: FB to g2c, PGTAP at the top, VSENSE and both ground ends to the bottom
set fb_x [expr {([unit_x 17] + [unit_x 16]) / 2}]
set pg_x [expr {([unit_x 16] + [unit_x 15]) / 2}]
via1 $fb_x $head_bottom
jumper $fb_x $head_bottom $g2c $g2c
via1 $pg_x $head_top
via1 [unit_x 1] $head_bottom
via1 [unit_x 28] $head_bottom
via1 [unit_x 0] $head_bottom
jumper [unit_x 28] $head_bottom 1.0 1.0
jumper [unit_x 0] $head_bottom 1.0 1.0

# Run GND under the PMOS well to the NMOS ring
track 1.0 [unit_x 0] 110.25
jumper 110.25 1.0 21.0 1.0
via1 110.25 21.0

# Generate a MIM capacitor column of three units of side s
proc mim {name x y s} {
    set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set params w $s
    dict set params l $s
    dict set params nx 1
    dict set params ny 3
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$params
    place $name $x $y
}

# Extend a column's top-plate strap up to its top bus and its bottom-plate strap down to the bus at 61 um
proc mim_buses {x y s} {
    set half [expr {1.5 * ($s + 1.6)}]
    fill m4 [expr {$x - 0.99}] [expr {$y + $half - 0.5}] [expr {$x - 0.47}] [expr {$y + $half + 1.0}]
    set xs [expr {$x + $s/2 + 0.41}]
    fill m4 $xs 61.0 [expr {$xs + 0.52}] [expr {$y - $half + 0.5}]
}

# Place the capacitors above the parts they serve: feed-forward over the divider, gate to VPUMP over the pass device, Miller over the amplifier
set s_ff 28.72
set s_cg 25.28
set s_cc 27.72
mim XCFF 16.79 107.78 $s_ff
mim XCG1 47.57 102.62 $s_cg
mim XCG2 75.91 102.62 $s_cg
mim XCC1 106.39 106.28 $s_cc
mim XCC2 137.17 106.28 $s_cc
mim_buses 16.79 107.78 $s_ff
mim_buses 47.57 102.62 $s_cg
mim_buses 75.91 102.62 $s_cg
mim_buses 106.39 106.28 $s_cc
mim_buses 137.17 106.28 $s_cc

# Connect the feed-forward capacitor: FB on top, down to g2c; VSENSE below, down to the divider's end
fill m4 15.8 153.66 33.3 154.26
fill m4 32.7 3.1 33.3 154.26
via3 33.0 $g2c
fill m4 5.1 61.0 32.08 61.6
jumper [unit_x 1] $head_bottom 61.3 61.3
via3 [unit_x 1] 61.3

# Connect the gate capacitor: GATE on top, down to c5; VPUMP below, down to the PMOS ring
fill m4 46.58 143.34 90.8 143.94
fill m4 90.2 28.3 90.8 143.94
via3 90.5 $c5
fill m4 60.62 61.0 89.48 61.6
fill m4 69.7 53.79 70.3 61.6
via3 70.0 53.79
via2 70.0 53.79
via1 70.0 53.79

# Connect the Miller capacitor: OUT (GATE) below, joined to the gate capacitor's drop; nz on top, down the east side to the resistor's nz end
set miller_land $rz_nz
fill m4 90.2 61.0 151.96 61.6
fill m4 105.4 150.66 153.3 151.26
fill m4 152.7 [expr {$miller_land - 0.3}] 153.3 151.26
via3 153.0 $miller_land

# Label the ports
pin VPUMP m1 62.91 40.0
pin GND m3 50.0 1.0
pin VDD m1 108.67 30.0
pin VREFSS m3 100.0 $g2b
pin IBEA m3 78.0 $g1a
pin IBREP m3 76.5 $g2b
pin ENH m3 70.0 $g2a
pin DISH m3 139.3 $nb2
pin VOK m3 71.1 $g2b
pin DISV m3 145.0 $nb1
pin VREG m3 82.5 $c1
pin VSENSE m2 [unit_x 1] 20.0
pin PGTAP m2 $pg_x $head_top

# Write the cell, its generated devices and the GDS
save regcore
writeall force {*}[cellname list children regcore]
gds write regcore.gds
puts "regcore: wrote build/layout/regcore.mag and build/layout/regcore.gds"
quit -noprompt
