# pa_stack layout from the kit's Magic generators; make layout runs it from the project root

# sizes, as in spice/pa_stack.spice
set finger_w 5      ;# um, w/ng of each stacked device
set fingers 144     ;# ng of M2 and M3, and of M1's two segments together
set segment_a 40    ;# ng of XM1 on g1, in the middle of M1's row; XM1B on g1b takes the rest
set gate_l 0.13
set c2_side 63      ;# um, square cap_cmim on g2
set c3_side 19      ;# um, square cap_cmim on g3
set stopper_w 10    ;# um, rppd gate stoppers R2 and R3
set stopper_l 0.8
set cr_side 18.4    ;# um, square cap_cmim XCR on ref and XCRB on ref_b
set rb_w 2          ;# um, rppd XRB from ref to g1 and XRBB from ref_b to g1b
set rb_l 33.1
set rbb_l 12.7
set clamp_w 2       ;# um, sg13_hv_nmos XCL on g1 and XCLB on g1b
set clamp_l 0.45
set range_w 60      ;# um, sg13_hv_nmos XLB on g1b, six fingers
set range2_w 20     ;# um, sg13_hv_nmos XLB2 on g1b, two fingers

proc area {x1 y1 x2 y2} {
    box values {*}[lmap v [list $x1 $y1 $x2 $y2] {format %.3fum $v}]
}

proc rect {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}

proc tie {x1 y1 x2 y2} {
    area $x1 $y1 [expr {$x2 + 0.36}] [expr {$y2 + 0.36}]
    sg13g2::subconn_draw
}

proc pin {name layer x y {port 1}} {
    area $x $y $x $y
    label $name c $layer
    if {$port} {
        select area label
        port make
    }
}

crashbackups stop
drc off
cellname create pa_stack
load pa_stack
units microns

# left to right: C2, the gate via stacks, R2 and R3 with C3 above them, the stack
# The feeds, clamps and ref holders sit below the stack's left end, under the ground strap, where
# g1 and g1b come out. The floor clears XRB or the holders, whichever is taller, and the holders'
# top plates keep TM1.b (1.64 um) from the strap.
set c2_ext [expr {$c2_side + 1.2}]
set c3_ext [expr {$c3_side + 1.2}]
set cr_ext [expr {$cr_side + 1.2}]
set floor [expr {max($cr_ext, $rb_l + 1.8) + 1.2}]
set via_x [expr {$c2_ext + 1.2}]
set stopper_x [expr {$via_x + 4}]
set stack_x [expr {max($stopper_x + $stopper_w + 2, $via_x + $c3_ext + 1)}]

# stacked devices
# Sources get their vias on the lower 40% of each finger and drains on the upper 40%, so two M2
# bands strap a device and the next one sits right above it in the same orientation.
# M1 sits 1.6 um above the floor so that the gate lanes pass under the reference fingers' gate bars.
# M1's row is B, A, B in three instances. Each 0.21 um Activ gap (Act.b) costs one finger pitch,
# so the row is two pitches longer than M2's and centred under it.
set finger_pitch [expr {$gate_l + 0.38}]
set half [expr {($fingers - $segment_a)/2}]
set row_x [expr {$stack_x - $finger_pitch}]
set x $row_x
foreach name {M1BL M1A M1BR} nf [list $half $segment_a $half] {
    area $x [expr {$floor + 1.6}] $x [expr {$floor + 1.6}]
    magic::gencell sg13g2::sg13_lv_nmos $name w $finger_w l $gate_l nf $nf guard 0 \
        topc 0 botc 1 conn_gates 1 viagate 0 viasrc +40 viadrn -40
    set left($name) $x
    set right($name) [expr {$x + $nf*$finger_pitch + 0.3}]
    set x [expr {$right($name) + 0.21}]
}
set row_r $right(M1BR)
select cell M1A
lassign [box values] - base - top
select clear
set pitch [expr {$top - $base + 0.8}]
area $stack_x [expr {$base + $pitch}] $stack_x [expr {$base + $pitch}]
magic::gencell sg13g2::sg13_lv_nmos M2 w $finger_w l $gate_l nf $fingers guard 0 \
    topc 0 botc 1 conn_gates 1 viagate 0 viasrc +40 viadrn -40
select cell M2
lassign [box values] - - stack_r -
select clear
area $stack_x [expr {$base + 2*$pitch}] $stack_x [expr {$base + 2*$pitch}]
getcell [instance list celldef M2]
identify M3
set middle [expr {($stack_x + $stack_r)/2}]
set band [expr {0.3*$finger_w}]

# channel of device k starts 0.37 um up its cell, over the gate contact row
proc channel {k} {
    global base pitch finger_w
    set bottom [expr {$base + $k*$pitch + 0.37}]
    return [list $bottom [expr {$bottom + $finger_w}]]
}

# M1's references and dummies at both ends of its row
# Activ gaps of 0.21 um (Act.b) keep every contact on M1's 0.51 um grid. M1's row ends in drains
# on d1 and each pair in drains on ref and ref_b, so no diffusion can be shared.
# A pair is one cell with split gates: the outer finger is ref's and the inner one ref_b's, at
# both ends, so the two ends mirror each other.
set ref_w [expr {2*$finger_pitch + 0.3}]
set dummy_w [expr {$finger_pitch + 0.3}]
set left_ref [expr {$row_x - 0.21 - $ref_w}]
set right_ref [expr {$row_r + 0.21}]
set left_end [expr {$left_ref - 0.21 - $dummy_w}]
set right_end [expr {$right_ref + $ref_w + 0.21 + $dummy_w}]
set drain_w 0.4
foreach side {L R} ref_x [list $left_ref $right_ref] dummy_x [list $left_end [expr {$right_end - $dummy_w}]] \
        outer [list 0 [expr {$ref_w - $drain_w}]] {
    area $ref_x $base $ref_x $base
    magic::gencell sg13g2::sg13_lv_nmos REF$side w $finger_w l $gate_l nf 2 guard 0 \
        topc 0 botc 1 conn_gates 0 viagate 0 viasrc +40 viadrn -40
    area $dummy_x $base $dummy_x $base
    magic::gencell sg13g2::sg13_lv_nmos DUM$side w $finger_w l $gate_l nf 1 guard 0 \
        topc 0 botc 1 conn_gates 1 viagate 0 viasrc +40 viadrn -40

    # each gate to the drain beside it, and the dummy's three terminals together
    rect metal1 $ref_x [expr {$base + 0.07}] [expr {$ref_x + 0.535}] [expr {$base + 0.23}]
    rect metal1 [expr {$ref_x + $ref_w - 0.535}] [expr {$base + 0.07}] [expr {$ref_x + $ref_w}] [expr {$base + 0.23}]
    rect metal1 $ref_x [expr {$base + 0.07}] [expr {$ref_x + 0.3}] [expr {$base + 0.6}]
    rect metal1 [expr {$ref_x + $ref_w - 0.3}] [expr {$base + 0.07}] [expr {$ref_x + $ref_w}] [expr {$base + 0.6}]
    rect metal1 $dummy_x [expr {$base + 0.07}] [expr {$dummy_x + $dummy_w}] [expr {$base + 0.6}]

    # drains up to M3, which runs down to the trunks in the strap, ref's below ref_b's
    foreach x [list $outer [expr {$ref_w - $drain_w - $outer}]] low {0.25 1.2} {
        set x [expr {$ref_x + $x}]
        rect metal2 $x [expr {$base + 3.1}] [expr {$x + $drain_w}] [expr {$base + 5.3}]
        rect via2 [expr {$x + 0.05}] [expr {$base + 3.2}] [expr {$x + $drain_w - 0.05}] [expr {$base + 5.2}]
        rect metal3 $x [expr {$floor + $low}] [expr {$x + $drain_w}] [expr {$base + 5.3}]
    }
}

# substrate ties: bottom row, right column, top row
set tie_y [expr {$base + 2*$pitch + $finger_w + 1.05}]
set tie_x [expr {$right_end + 0.6}]
tie $left_end $floor $tie_x $floor
tie $tie_x $floor $tie_x $tie_y
tie $stack_x $tie_y $tie_x $tie_y

# ways out at the left end
# Leftwards from g1b's drop come XRBB, the clamp cell, XRB under g1's drop and ref's riser. XLB
# and XLB2 sit right of XRBB, and the ref holders right of them.
set g1b_x [expr {$left_end - 1.5}]
set rbb_x [expr {$g1b_x + 0.45 - $rb_w/2.0}]
set clamp_cell [expr {2*($clamp_l + 0.38) + 0.3}]
set cl_x [expr {$rbb_x - 1.2 - $clamp_cell}]
set rb_x [expr {$cl_x - 1.2 - $rb_w}]
set g1_x [expr {$rb_x + $rb_w/2.0 - 0.45}]
set ref_v [expr {$rb_x - 1.5}]
set lb_x [expr {$rbb_x + $rb_w + 1.2}]

# RF path on M2: vss, d1, d2 and drain plates, with a slot in the vss plate for g1
# g1's link in the slot is wider than 0.39 um, so it keeps 0.24 um (Mn.e) from the plate all round.
set rail [expr {[lindex [channel 0] 0] + 0.13 + $band}]
rect metal2 0 $floor [expr {$tie_x + 0.41}] $rail
area [expr {$g1_x - 0.24}] [expr {$floor + 0.41}] [expr {$right(M1A) + 0.06}] [expr {$floor + 2.08}]
erase metal2
rect via1 [expr {$left_end + 0.1}] $floor [expr {$tie_x + 0.3}] [expr {$floor + 0.36}]
foreach net {d1 d2 drain} k {0 1 2} {
    set low [expr {[lindex [channel $k] 1] - 0.13 - $band}]
    set high [expr {$k < 2 ? [lindex [channel [expr {$k + 1}]] 0] + 0.13 + $band : $tie_y + 1}]
    set x1 [expr {$k == 0 ? $row_x : $stack_x}]
    set x2 [expr {$k == 0 ? $row_r : $stack_r}]
    rect metal2 [expr {$x1 + 0.05}] $low [expr {$x2 - 0.05}] $high
    pin $net metal2 $middle [expr {$high - 0.3}] [expr {$net eq "drain"}]
}

# ground strap
# Via stacks along M1's whole row take the vss plate up to TopMetal1 and TopMetal2, and the
# reference pairs reach them through 1 um of plate. The lowest 2.1 um are left for g1's slot on M2
# and the two ref trunks on M3. The one vss pin is the strap's left end, beside the gates' way
# out, and the other blocks' grounds return there.
set strap_low [expr {$floor + 2.1}]
set strap_high [expr {$rail - 0.05}]
rect metal3 [expr {$row_x + 0.05}] [expr {$strap_low - 0.05}] [expr {$row_r - 0.05}] $rail
foreach via {via2 via3 via4 via5} {
    rect $via [expr {$row_x + 0.1}] $strap_low [expr {$row_r - 0.1}] $strap_high
}
foreach layer {metal4 metal5} {
    rect $layer $left_end $floor $right_end $rail
}
foreach layer {metal6 metal7} {
    rect $layer $left_end $floor $right_end $top
}
# TopVia2 over the whole height of both top metals
rect via6 [expr {$row_x + 0.1}] [expr {$floor + 0.2}] [expr {$row_r - 0.1}] [expr {$top - 0.2}]
pin vss metal7 [expr {$left_end + 1}] [expr {$floor + 1.8}]

# gate buses, widened on M1 below each device's contact row
foreach net {g2i g3i} k {1 2} {
    set y [expr {$base + $k*$pitch}]
    rect metal1 $stopper_x [expr {$y - 0.5}] [expr {$stack_r - 0.15}] [expr {$y + 0.23}]
    pin $net metal1 [expr {$stack_x - 1}] [expr {$y - 0.1}] 0
}

# g1b
# Both B halves are widened down to a lane that runs under A, the left pair and the dummy, and
# then down out of the strap.
rect metal1 $left(M1BL) [expr {$floor + 0.6}] [expr {$right(M1BL) - 0.15}] [expr {$base + 0.23}]
rect metal1 $left(M1BR) [expr {$floor + 0.6}] [expr {$right(M1BR) - 0.15}] [expr {$base + 0.23}]
rect metal1 $g1b_x [expr {$floor + 0.6}] [expr {$right(M1BR) - 0.15}] [expr {$floor + 1.35}]
rect metal1 $g1b_x [expr {$floor - 1.25}] [expr {$g1b_x + 0.9}] [expr {$floor + 1.35}]

# g1
# g1 has to cross g1b's lane, so A's bar takes via1 along its whole length up to M2. That runs out
# in the slot of the vss plate, below the strap's vias, and comes down outside g1b.
rect metal1 $left(M1A) [expr {$floor + 1.58}] [expr {$right(M1A) - 0.15}] [expr {$base + 0.23}]
rect via1 [expr {$left(M1A) + 0.2}] [expr {$floor + 1.6}] [expr {$right(M1A) - 0.35}] [expr {$floor + 1.82}]
rect metal2 $g1_x [expr {$floor + 0.65}] [expr {$right(M1A) - 0.18}] [expr {$floor + 1.84}]
rect via1 $g1_x [expr {$floor + 0.7}] [expr {$g1_x + 0.9}] [expr {$floor + 1.8}]
rect metal1 $g1_x [expr {$floor - 1.25}] [expr {$g1_x + 0.9}] [expr {$floor + 1.87}]

# gate stoppers: top contact on the bus, bottom contact out on M2 to a via stack up to TopMetal1
# The rppd cell is its length plus two 0.43 um contact heads tall, and takes bar 0 because the
# generator's contact bars fail CntB.h1. Fingers much under 3 um bring the g2 via stack down
# onto the vss plate.
foreach name {R2 R3} net {g2 g3} k {1 2} {
    set y [expr {$base + $k*$pitch + 0.13 - $stopper_l - 0.86}]
    area $stopper_x $y $stopper_x $y
    magic::gencell sg13g2::rppd $name w $stopper_w l $stopper_l guard 0 bar 0
    rect metal2 $via_x [expr {$y + 0.005}] [expr {$stopper_x + 1}] [expr {$y + 0.375}]
    set via_low($net) [expr {$y - 0.8}]
    set via_high($net) [expr {$y + 1.2}]
    foreach via {via2 via3 via4 via5} {
        rect $via $via_x $via_low($net) [expr {$via_x + 2}] $via_high($net)
    }
    pin $net metal2 [expr {$stopper_x - 1}] [expr {$y + 0.19}]
}

# gate shunts, bottom plates on vss
# The generator stops a cap_cmim side at 30 um, well inside the kit's MIM.g, so wmax and lmax
# lift that. TopMetal1 is grown 0.1 um around each via stack for its 0.42 um enclosure of TopVia1.
area 0 0 0 0
magic::gencell sg13g2::cap_cmim C2 w $c2_side l $c2_side wmax $c2_side lmax $c2_side
set c3_y [expr {$via_high(g3) + 1.2}]
area $via_x $c3_y $via_x $c3_y
magic::gencell sg13g2::cap_cmim C3 w $c3_side l $c3_side wmax $c3_side lmax $c3_side
rect metal6 [expr {$c2_ext - 3}] [expr {$via_low(g2) - 0.1}] [expr {$via_x + 2.1}] [expr {$via_high(g2) + 0.1}]
rect metal6 [expr {$via_x - 0.1}] [expr {$via_low(g3) - 0.1}] [expr {$via_x + 2.1}] [expr {$c3_y + 3}]
rect metal5 [expr {$c2_ext - 0.2}] [expr {$c3_y + 1}] [expr {$via_x + 0.2}] [expr {min($c3_y + $c3_ext, $c2_ext) - 1}]
foreach via {via2 via3 via4} {
    rect $via 1 [expr {$floor + 0.5}] [expr {$c2_ext - 1}] [expr {$rail - 0.4}]
}

# feeds, top contacts on the gates' ways down
set rb_y [expr {$floor - 0.9 - $rb_l - 0.86}]
area $rb_x $rb_y $rb_x $rb_y
magic::gencell sg13g2::rppd RB w $rb_w l $rb_l guard 0 bar 0
set rbb_y [expr {$floor - 0.9 - $rbb_l - 0.86}]
area $rbb_x $rbb_y $rbb_x $rbb_y
magic::gencell sg13g2::rppd RBB w $rb_w l $rbb_l guard 0 bar 0

# power-down clamps
# XCL and XCLB are one two-finger cell on pd_rc. The outer drains are g1's and g1b's, and the
# shared source goes up to the vss plate.
set cl_y [expr {$floor - 3.2}]
area $cl_x $cl_y $cl_x $cl_y
magic::gencell sg13g2::sg13_hv_nmos CL w $clamp_w l $clamp_l nf 2 guard 0 \
    topc 0 botc 1 conn_gates 1 viagate 0 viasrc 0 viadrn 0
rect metal1 $g1_x [expr {$floor - 1.25}] [expr {$cl_x + 0.28}] [expr {$floor - 0.9}]
rect metal1 [expr {$cl_x + $clamp_cell - 0.28}] [expr {$floor - 1.25}] [expr {$g1b_x + 0.9}] [expr {$floor - 0.9}]
rect metal1 [expr {$cl_x + 0.85}] [expr {$floor - 1.0}] [expr {$cl_x + 1.11}] [expr {$floor + 0.36}]
rect via1 [expr {$cl_x + 0.73}] $floor [expr {$cl_x + 1.23}] [expr {$floor + 0.36}]
rect metal1 [expr {$cl_x + 0.73}] [expr {$cl_y - 1}] [expr {$cl_x + 1.23}] [expr {$cl_y + 0.23}]
pin g1 metal1 [expr {$g1_x + 0.45}] [expr {$floor - 1.1}]
pin g1b metal1 [expr {$g1b_x + 0.45}] [expr {$floor - 1.1}]
pin pd_rc metal1 [expr {$cl_x + 0.98}] [expr {$cl_y - 0.6}]

# range clamps beside g1b's feed
# The odd diffusions of XLB and XLB2 are on g1b and come up on M1 to g1b's link. The even ones go
# up to the vss plate on M2, over the link.
set lb_y [expr {$floor - 11.8}]
set x $lb_x
foreach name {LB LB2} w [list $range_w $range2_w] nf {6 2} gate {low_s low_f} {
    area $x $lb_y $x $lb_y
    magic::gencell sg13g2::sg13_hv_nmos $name w [expr {double($w)/$nf}] l $clamp_l nf $nf guard 0 \
        topc 0 botc 1 conn_gates 1 viagate 0 viasrc 0 viadrn -40
    set width [expr {$nf*($clamp_l + 0.38) + 0.3}]
    for {set k 1} {$k < $nf} {incr k 2} {
        set column [expr {$x + $k*($clamp_l + 0.38)}]
        rect metal1 [expr {$column + 0.02}] [expr {$floor - 1.6}] [expr {$column + 0.28}] [expr {$floor - 0.9}]
    }
    rect metal2 $x [expr {$lb_y + 6}] [expr {$x + $width}] [expr {$floor + 0.3}]
    set centre [expr {$x + $width/2}]
    rect metal1 [expr {$centre - 0.25}] [expr {$lb_y - 1}] [expr {$centre + 0.25}] [expr {$lb_y + 0.23}]
    pin $gate metal1 $centre [expr {$lb_y - 0.6}]
    set range_r [expr {$x + $width}]
    set x [expr {$range_r + 1.2}]
}
rect metal1 $g1b_x [expr {$floor - 1.25}] [expr {$column + 0.28}] [expr {$floor - 0.9}]

# ref holders, Metal5 plates on vss
set cr_x [expr {max($stack_x, $range_r) + 1}]
set crb_x [expr {$cr_x + $cr_ext + 1.2}]
set cr_y [expr {$floor - 1.2 - $cr_ext}]
area $cr_x $cr_y $cr_x $cr_y
magic::gencell sg13g2::cap_cmim CR w $cr_side l $cr_side
area $crb_x $cr_y $crb_x $cr_y
magic::gencell sg13g2::cap_cmim CRB w $cr_side l $cr_side
rect metal5 $cr_x [expr {$floor - 1.3}] [expr {$crb_x + $cr_ext}] [expr {$floor + 0.1}]

# ref: trunk from XRB's bottom contact to the outer fingers of both pairs, port at its middle
# The bias current comes in at the middle and splits evenly to the pairs. XRB carries no current
# and reads ref at the left pair, which the right pair equals.
rect metal3 $ref_v [expr {$floor + 0.25}] [expr {$right_ref + $ref_w}] [expr {$floor + 0.95}]
rect metal3 $ref_v [expr {$rb_y + 0.05}] [expr {$ref_v + 1}] [expr {$floor + 0.95}]
rect via2 [expr {$rb_x + 0.1}] [expr {$rb_y + 0.1}] [expr {$rb_x + $rb_w - 0.1}] [expr {$rb_y + 0.4}]
rect metal3 $ref_v [expr {$rb_y + 0.05}] [expr {$rb_x + $rb_w - 0.05}] [expr {$rb_y + 0.45}]

# XCR's top plate
foreach via {via3 via4 via5} {
    rect $via $ref_v [expr {$floor - 14}] [expr {$ref_v + 1}] [expr {$floor - 13}]
}
rect metal6 [expr {$ref_v - 0.4}] [expr {$floor - 14.5}] [expr {$cr_x + 2}] [expr {$floor - 12.5}]

# port
rect metal3 [expr {$middle - 0.5}] [expr {$floor - 2}] [expr {$middle + 0.5}] [expr {$floor + 0.95}]
pin ref metal3 $middle [expr {$floor - 1.5}]

# ref_b: trunk between the inner fingers, above ref's
# ref's trunk and outer fingers box ref_b's trunk in, so ref_b leaves it on M4 through a notch in
# the vss plate, right of XCRB. It comes down to XCRB's top plate and turns back on M3 to XRBB.
set hop_x [expr {$crb_x + $cr_ext + 0.5}]
# The trunk stops 0.24 um (Mn.e) below the strap's M3.
rect metal3 [expr {$left_ref + $ref_w - $drain_w}] [expr {$floor + 1.2}] [expr {$right_ref + $drain_w}] [expr {$floor + 1.81}]
area [expr {$hop_x - 0.25}] $floor [expr {$hop_x + 1.25}] $strap_low
erase metal4
rect via3 $hop_x [expr {$floor + 1.25}] [expr {$hop_x + 1}] [expr {$floor + 1.76}]
rect metal4 $hop_x [expr {$rbb_y + 0.05}] [expr {$hop_x + 1}] [expr {$floor + 1.84}]
foreach via {via3 via4 via5} {
    rect $via $hop_x [expr {$rbb_y + 0.05}] [expr {$hop_x + 1}] [expr {$rbb_y + 1.05}]
}
rect metal6 [expr {$crb_x + $cr_ext - 2}] [expr {$rbb_y - 0.45}] [expr {$hop_x + 1.4}] [expr {$rbb_y + 1.55}]
rect via2 [expr {$rbb_x + 0.1}] [expr {$rbb_y + 0.1}] [expr {$rbb_x + $rb_w - 0.1}] [expr {$rbb_y + 0.4}]
rect metal3 [expr {$rbb_x + 0.05}] [expr {$rbb_y + 0.05}] [expr {$hop_x + 1}] [expr {$rbb_y + 0.45}]
pin ref_b metal3 [expr {$hop_x - 1}] [expr {$rbb_y + 0.25}]

# Magic writes rppd without EXTBlock (111/0), so KLayout adds it over the resistor's pSD.
gds write build/pa_stack_magic.gds

# extracted netlist, flat, with each device's fingers merged into one instance (M=144 for M2)
# Simulated finger by finger the core costs about five times the whole amplifier's schematic.
flatten pa_stack_flat
load pa_stack_flat
cd build
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice merge aggressive
ext2spice -o pa_stack_flat.spice
cd ..
# ports in the schematic's order where they are the schematic's, else as found for LVS to judge
set netlist [open build/pa_stack_flat.spice]
set text [read $netlist]
close $netlist
set ports {drain g1 g1b g2 g3 ref ref_b pd_rc low_f low_s vss}
regexp -line {^\.subckt pa_stack_flat (.*)$} $text line found
if {[lsort $found] ne [lsort $ports]} {
    set ports $found
}
set text [string map [list $line ".subckt pa_stack $ports"] $text]

# rppd bodies
# The kit's Magic rules give each rppd body wiring caps, but the body is a node of its own that no
# terminal reaches, and ngspice finds the operating point singular there. The caps are dropped,
# because the rppd model carries the body's capacitance itself.
set ext [open build/pa_stack_flat.ext]
set bodies [regexp -all -inline -line {^device rsubckt rppd [^"]*"[^"]*" "([^"]*)"} [read $ext]]
close $ext
set lines [split $text \n]
foreach {- body} $bodies {
    set lines [lsearch -all -inline -not -glob $lines "C* $body *"]
}

# capacitors in a fixed order, since Magic writes them in an order that changes from run to run
set caps [lmap line [lsearch -all -inline -glob $lines {C*}] {lrange $line 1 end}]
set lines [lsearch -all -inline -not -glob $lines {C*}]
set number -1
set caps [lmap cap [lsort $caps] {string cat C[incr number] " " [join $cap]}]
set lines [linsert $lines [lsearch $lines .ends] {*}$caps]
set text [join $lines \n]

# the kit's estimate of the wiring caps is off, as in signoff's own extraction, for every MOS
regsub -all -line {^(X\S+ .* sg13_(lv|hv)_(n|p)mos .*)$} $text {\1 pre_layout=0} text
set netlist [open build/pa_stack_extracted.spice w]
puts -nonewline $netlist $text
close $netlist
set fix [open build/extblock.py w]
puts $fix {import klayout.db as db
layout = db.Layout()
layout.read("build/pa_stack_magic.gds")
for cell in layout.each_cell():
    body = db.Region(cell.shapes(layout.layer(128, 0)))
    if not body.is_empty():
        cell.shapes(layout.layer(111, 0)).insert(db.Region(cell.shapes(layout.layer(14, 0))).interacting(body))
layout.write("build/pa_stack.gds")}
close $fix
exec klayout -zz -r build/extblock.py
quit -noprompt
