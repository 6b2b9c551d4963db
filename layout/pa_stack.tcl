# pa_stack layout from the kit's Magic generators; make layout runs it from the project root

# sizes, as in spice/pa_stack.spice
set finger_w 5      ;# um, w/ng of each stacked device
set fingers 144     ;# ng of M1, M2 and M3
set gate_l 0.13
set c2_side 63      ;# um, square cap_cmim on g2
set c3_side 19      ;# um, square cap_cmim on g3
set stopper_w 10    ;# um, rppd gate stoppers R2 and R3
set stopper_l 0.8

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
set c2_ext [expr {$c2_side + 1.2}]
set c3_ext [expr {$c3_side + 1.2}]
set via_x [expr {$c2_ext + 1.2}]
set stopper_x [expr {$via_x + 4}]
set stack_x [expr {max($stopper_x + $stopper_w + 2, $via_x + $c3_ext + 1)}]

# stacked devices
# Sources get their vias on the lower 40% of each finger and drains on the upper 40%, so two M2
# bands strap a device and the next one sits right above it in the same orientation.
area $stack_x 1.2 $stack_x 1.2
magic::gencell sg13g2::sg13_lv_nmos M1 w $finger_w l $gate_l nf $fingers guard 0 \
    topc 0 botc 1 conn_gates 1 viagate 0 viasrc +40 viadrn -40
select cell M1
lassign [box values] - base stack_r top
select clear
set pitch [expr {$top - $base + 0.8}]
foreach name {M2 M3} k {1 2} {
    area $stack_x [expr {$base + $k*$pitch}] $stack_x [expr {$base + $k*$pitch}]
    getcell [instance list celldef M1]
    identify $name
}
set middle [expr {($stack_x + $stack_r)/2}]
set band [expr {0.3*$finger_w}]

# channel of device k starts 0.37 um up its cell, over the gate contact row
proc channel {k} {
    global base pitch finger_w
    set bottom [expr {$base + $k*$pitch + 0.37}]
    return [list $bottom [expr {$bottom + $finger_w}]]
}

# substrate ties: bottom row, right column, top row
set tie_y [expr {$base + 2*$pitch + $finger_w + 1.05}]
set tie_x [expr {$stack_r + 0.6}]
tie 0.2 0 $tie_x 0
tie $tie_x 0 $tie_x $tie_y
tie $stack_x $tie_y $tie_x $tie_y

# RF path on M2: vss, d1, d2 and drain plates
set rail [expr {[lindex [channel 0] 0] + 0.13 + $band}]
rect metal2 0 0 $stack_r $rail
rect via1 0.3 0 [expr {$tie_x + 0.3}] 0.36
pin vss metal2 [expr {$stack_x - 1}] 1.0
foreach net {d1 d2 drain} k {0 1 2} {
    set low [expr {[lindex [channel $k] 1] - 0.13 - $band}]
    set high [expr {$k < 2 ? [lindex [channel [expr {$k + 1}]] 0] + 0.13 + $band : $tie_y + 1}]
    rect metal2 [expr {$stack_x + 0.05}] $low [expr {$stack_r - 0.05}] $high
    pin $net metal2 $middle [expr {$high - 0.3}] [expr {$net eq "drain"}]
}

# gate buses, widened on M1 below each device's contact row
foreach net {g1 g2i g3i} k {0 1 2} {
    set y [expr {$base + $k*$pitch}]
    set left [expr {$k == 0 ? $stack_x - 3 : $stopper_x}]
    rect metal1 $left [expr {$y - 0.5}] [expr {$stack_r - 0.15}] [expr {$y + 0.23}]
    pin $net metal1 [expr {$stack_x - 1}] [expr {$y - 0.1}] [expr {$k == 0}]
}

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
    rect $via 1 0.5 [expr {$c2_ext - 1}] [expr {$rail - 0.4}]
}

# Magic writes rppd without EXTBlock (111/0), so KLayout adds it over the resistor's pSD.
gds write build/pa_stack_magic.gds

# extracted netlist, flat, with each device's 144 fingers merged into one instance with M=144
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
set ports {drain g1 g2 g3 vss}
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
set text [join $lines \n]

# the kit's estimate of the wiring caps is off, as in signoff's own extraction
regsub -all -line {^(X\S+ .* sg13_lv_nmos .*)$} $text {\1 pre_layout=0} text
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
