# grs_rx_fe: the receiver front end (cells/grs_rx_fe.sch, cells/grs_rx_fe.md) drawn in Magic.
# Run from the repository root (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/grs_rx_fe.tcl
# writes build/layout/grs_rx_fe.mag and build/layout/grs_rx_fe.gds.
#
# Each device is drawn by the kit's generator (sky130::..._draw with its _defaults) into a cell of its
# own, placed, and the whole is flattened into grs_rx_fe, so that implants and wells of neighbouring
# units merge as in one drawing. The wiring is box/paint; nothing is routed automatically.
#
# Floorplan (x = 0 is the axis of symmetry of the three rows; y grows upwards):
#
#   +--------------------------------------------------------------------------------------+ p+ tap ring
#   |                  n3 (RB3-RB4) over the top heads                +-------------------+ | (VSS)
#   |   load row  D RB1 RB2 RB3 [A A B B B B A A] RB4 RB5 RB6 D --VB--|                   | |
#   |        VDD =========================== (bottom heads)       spine|  CB  cap_mim_m3_1 | |
#   |        OUTP / OUTN straps                                       |     22 x 22 um    | |
#   |   pair row  D  A  B  R  B  A  D   (A = M1 half, B = M2 half,    |                   | |
#   |             R = M3; VB along the top)                           |                   | |
#   |   ==== p+ tap strip (VSS) =======================================+-------------------+=|
#   |   LINE bus ==============================================================             |
#   |   VSS shield ============================================================ (both ends  |
#   |   SG bus (metal3, over a VSS plate but at the RM pads) ================== on the ring)|
#   |   termination row  D RT RT RM RM RS RM RM RT RT D                                    |
#   |   GRET bus ==============================================================             |
#   |   VSS bus  ==============================================================             |
#   +--------------------------------------------------------------------------------------+
#
# Why so:
# - The termination row is one array of identical res_high_po units (W 5.73, L 3.18): RT (4 units,
#   LINE to VSS) and RM (4 units, SG to GRET) in the order RT RT RM RM about the centre and its
#   mirror image, where RS (1 unit, the replica's source resistor) sits; a dummy at each end keeps the
#   outer units' surroundings equal to the inner ones'. RT and RM share one centroid, so a gradient of
#   the poly sheet resistance moves both alike and the balance of the two branches
#   (cells/grs_rx_fe.md, Balance) holds; RS shares it too, so the replica's 4 RT ratio holds. Pairs
#   of like units (not RT RM RT RM) leave two RT heads beside an RM head instead of six: the heads of
#   neighbouring units (LINE against SG) couple across the 0.5 um between them.
# - The load row is one array of identical units (W 1.41, L 5.21): RL1 and RL2 are four units each,
#   two strings of two in series in parallel (the same resistance as one unit); the strings stand
#   RL1 RL2 RL2 RL1 at the centre, so both loads have their centroid on the axis and a gradient of
#   the sheet resistance moves them alike (their mismatch goes straight into the offset); the six RB
#   units of the replica stand three on each side, symmetric about them, a dummy at each end. The
#   output common mode is set by the ratio 4 RL / 6 RL (cells/grs_rx_fe.md, Replica bias); with RB's
#   centroid on RL's, a gradient cancels in that ratio too.
# - The pair row holds M1 and M2 as two nf=2 halves each (3.25 um fingers, L 0.25), in the order
#   A B R B A: both devices have their centroid on the axis, and the replica M3 (one such finger) sits
#   on that centroid too, so the replica's current tracks the pair's mean. Each half is its own
#   diffusion with its source on the two outer strips and its drain on the middle one, so each drain
#   keeps the schematic's area (two strips per device) and the sources take one strip more. A dummy
#   half (gate, source and drain on VSS) at each end of the row.
# - The line current flows LINE -> RT -> VSS and SG -> RM -> GRET: these four nets run as wide
#   buses over the unit heads, each reaching its units through via arrays over the head. LINE and
#   SG lie over the top heads, GRET and VSS over the bottom ones. LINE and SG are the two sources of
#   the pair: whatever couples them moves M2's source with the pad. So a VSS shield runs between
#   them; LINE (metal2) runs above the heads and reaches its RT units by a tab each, crossing no SG
#   head; SG runs in metal3 over a VSS plate that covers every top head but RM's, crossing no LINE
#   head. B's source stubs cross the LINE bus where it narrows to 0.4 um.
# - The pair's sources go down in metal3 (one stub per half) to their bus, the drains up in metal2 to
#   the OUTP and OUTN straps, which the load strings' ends (their bottom heads) reach from above in
#   metal1.
# - CB beside the pair and load rows, away from the LINE and SG buses (its metal3 plate on VSS would
#   add to their capacitance); its top plate (VB) is reached through the metal2 spine that joins the
#   gate bar, M3's drain and the bottom of RB6.
# - A p+ tap ring on VSS around everything, and a tap strip under the pair row that ties the
#   dummies and the pair's body; all res_high_po bodies are in the VSS substrate.

set out_dir build/layout
file mkdir $out_dir

# ---------------------------------------------------------------- helpers (all figures in um)
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
# A via array over a rectangle, with the metal on both sides grown by the enclosure the rules ask.
proc via1 {x1 y1 x2 y2} {
    rect metal1 [expr {$x1-0.03}] [expr {$y1-0.03}] [expr {$x2+0.03}] [expr {$y2+0.03}]
    rect metal2 [expr {$x1-0.03}] [expr {$y1-0.03}] [expr {$x2+0.03}] [expr {$y2+0.03}]
    rect via1 $x1 $y1 $x2 $y2
}
proc via2 {x1 y1 x2 y2} {
    rect metal2 [expr {$x1-0.05}] [expr {$y1-0.05}] [expr {$x2+0.05}] [expr {$y2+0.05}]
    rect metal3 [expr {$x1-0.03}] [expr {$y1-0.03}] [expr {$x2+0.03}] [expr {$y2+0.03}]
    rect via2 $x1 $y1 $x2 $y2
}
proc via3 {x1 y1 x2 y2} {
    rect metal3 [expr {$x1-0.04}] [expr {$y1-0.04}] [expr {$x2+0.04}] [expr {$y2+0.04}]
    rect metal4 [expr {$x1-0.01}] [expr {$y1-0.01}] [expr {$x2+0.01}] [expr {$y2+0.01}]
    rect via3 $x1 $y1 $x2 $y2
}
# A p+ substrate tap (VSS) with licon, li, mcon and metal1 over its whole length.
proc ptap {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect locali $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    rect psc [expr {$x1+0.2}] [expr {$y1+0.2}] [expr {$x2-0.2}] [expr {$y2-0.2}]
    rect mcon [expr {$x1+0.2}] [expr {$y1+0.2}] [expr {$x2-0.2}] [expr {$y2-0.2}]
}
# Draw one kit device into a cell of its own (origin at the device's centre).
proc device {name gen params} {
    cellname create $name
    pushstack $name
    box values 0 0 0 0
    sky130::${gen}_draw [dict merge [sky130::${gen}_defaults] $params]
    popstack
}
proc place {name x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $name child 0 0
}

# ---------------------------------------------------------------- devices
# guard 0: the ring and the tap strip below are drawn once for the whole block.
# fw: the pair's finger width (M1 and M2 four fingers each, M3 one); ll: the load unit's length (RL1,
# RL2 and RB). The figures of the pair and load rows below were set for fingers of 4 um and units of
# L 4; fd and ld, half the change of a finger and of a unit from those, move each figure that lies
# beyond a finger's or a unit's end (above or below it) outwards by that much (inwards when negative),
# and the rows above up; the vias on the fingers' strips scale with the finger (fs).
set fw 3.25
set fd [expr {($fw - 4.0) / 2.0}]
set fs [expr {$fw / 4.0}]
set ll 5.21
set ld [expr {($ll - 4.0) / 2.0}]
device fet_half sky130_fd_pr__nfet_01v8 [list w $fw l 0.25 nf 2 guard 0]
device fet_one  sky130_fd_pr__nfet_01v8 [list w $fw l 0.25 nf 1 guard 0]
device unit_t   sky130_fd_pr__res_high_po_5p73 {w 5.73 l 3.18 guard 0}
device unit_l   sky130_fd_pr__res_high_po_1p41 [list w 1.41 l $ll guard 0]
device cap_b    sky130_fd_pr__cap_mim_m3_1 {w 22 l 22}

cellname create grs_rx_fe_parts
load grs_rx_fe_parts

# ---------------------------------------------------------------- rows (vertical positions)
set yT 0.0             ;# termination row, unit centres
set yX [expr {10.0 + $fd}]              ;# pair row, device centres
set yL [expr {19.3 + 2*$fd + $ld}]      ;# load row, unit centres
set ring_xl 35.6       ;# inner edge of the ring's left side (-x)
set ring_xr 41.7       ;# inner edge of the ring's right side (+x): CB sits further right than the
                       ;# termination row reaches, beside the wider load row
set ring_y0 -5.2       ;# ring bottom side, lower edge
set ring_y1 [expr {28.5 + 2*$fd + 2*$ld}] ;# ring top side, lower edge
set ring_w 0.6

# ---------------------------------------------------------------- termination row
# One entry per position, left to right; D is a dummy (both ends on VSS).
set term_row {D RT RT RM RM RS RM RM RT RT D}
set pitch_t 6.21       ;# unit width 5.73 + the generator's own spacing 0.48
set n_t [llength $term_row]
# Top (t) and bottom (b) end of each kind of unit.
set term_nets {RT {LINE VSS} RM {SG GRET} RS {SR VSS} D {VSS VSS}}
# Bus heights: VSS and GRET over the bottom heads (m1 from -3.61 to -1.565 about the unit's
# centre), SG and LINE over the top ones; via arrays where a bus overlaps its units' heads.
# Between SG and LINE runs the VSS shield (metal2, tied to the ring at both ends). LINE's bus runs
# above the heads, reaching its RT units by a tab each over the upper part of their heads, so that
# it crosses no SG head. SG's bus is metal3 over the lower part of the top heads, reaching its RM
# units through a metal2 pad each; elsewhere (over the RT, RS and dummy heads) the shield widens
# under it into a plate, so that SG crosses no LINE head either but a VSS plate between them.
set bus_vss    [list [expr {$ring_y0}] [expr {$yT-3.15}]]
set bus_gret   [list [expr {$yT-2.85}] [expr {$yT-1.35}]]
set bus_sg     [list [expr {$yT+1.45}] [expr {$yT+2.25}]]
set bus_shield [list [expr {$yT+2.45}] [expr {$yT+2.85}]]
set sg_x {}
set bus_line   [list [expr {$yT+3.75}] [expr {$yT+5.15}]]
set line_tab   [list [expr {$yT+3.05}] [expr {$yT+3.8}]]
set via_y {VSS {-3.55 -3.21} GRET {-2.79 -1.625} SG {1.625 2.19} LINE {3.11 3.55}}

for {set i 0} {$i < $n_t} {incr i} {
    set dev [lindex $term_row $i]
    set x [expr {($i - ($n_t - 1) / 2.0) * $pitch_t}]
    place unit_t $x $yT
    lassign [dict get $term_nets $dev] top bot
    if {$dev eq "D"} {
        # a dummy: metal1 over the whole unit shorts its two ends, then the bottom goes to VSS
        rect metal1 [expr {$x-2.845}] [expr {$yT-3.61}] [expr {$x+2.845}] [expr {$yT+3.61}]
    }
    foreach net [list $top $bot] {
        if {[dict exists $via_y $net]} {
            lassign [dict get $via_y $net] v1 v2
            via1 [expr {$x-2.7}] [expr {$yT+$v1}] [expr {$x+2.7}] [expr {$yT+$v2}]
            if {$net eq "LINE"} {
                # the unit's tab up to the LINE bus
                rect metal2 [expr {$x-2.75}] [lindex $line_tab 0] [expr {$x+2.75}] [lindex $line_tab 1]
            }
            if {$net eq "SG"} {
                # the unit's pad under the SG bus, and up to it
                lappend sg_x $x
                rect metal2 [expr {$x-2.75}] [lindex $bus_sg 0] [expr {$x+2.75}] [lindex $bus_sg 1]
                via2 [expr {$x-2.6}] [expr {[lindex $bus_sg 0]+0.15}] [expr {$x+2.6}] [expr {[lindex $bus_sg 1]-0.15}]
                # the shield widened over the rest of the head, up to 0.25 um below the LINE bus
                rect metal2 [expr {$x-2.75}] [lindex $bus_shield 0] [expr {$x+2.75}] [expr {[lindex $bus_line 0]-0.25}]
            }
        }
    }
    if {$top eq "SR"} {
        # SR (the replica's source) rises in metal1 under the SG and LINE buses, to metal2 above them
        set sr_x [expr {$x + 0.27}]
        rect metal1 [expr {$sr_x-0.25}] [expr {$yT+3.4}] [expr {$sr_x+0.25}] [expr {$yT+5.78}]
        via1 [expr {$sr_x-0.15}] [expr {$yT+5.45}] [expr {$sr_x+0.15}] [expr {$yT+5.75}]
    }
}
set bus_x1 [expr {-$ring_xl - $ring_w}]
set bus_x2 [expr {$ring_xr + $ring_w}]
rect metal2 $bus_x1 [lindex $bus_vss 0] $bus_x2 [lindex $bus_vss 1]
rect metal2 -34.2 [lindex $bus_gret 0] $bus_x2 [lindex $bus_gret 1]
rect metal3 -21.4 [lindex $bus_sg 0] 21.4 [lindex $bus_sg 1]
rect metal2 $bus_x1 [lindex $bus_line 0] 34.2 [lindex $bus_line 1]
# the VSS bus onto the ring's bottom side
via1 [expr {$bus_x1+0.1}] [expr {$ring_y0+0.1}] [expr {$bus_x2-0.1}] [expr {$ring_y0+$ring_w-0.1}]
# the shield between SG and LINE, from ring side to ring side, onto the ring at both ends
lassign $bus_shield s1 s2
rect metal2 $bus_x1 $s1 $bus_x2 $s2
# and its plate under the SG bus, over every top head but the SG pads (0.25 um clear of them)
set px -34.2
foreach x [lsort -real $sg_x] {
    rect metal2 $px [lindex $bus_sg 0] [expr {$x-3.0}] $s1
    set px [expr {$x+3.0}]
}
rect metal2 $px [lindex $bus_sg 0] 34.2 $s1
via1 [expr {$bus_x1+0.1}] [expr {$s1+0.06}] [expr {-$ring_xl-0.1}] [expr {$s2-0.06}]
via1 [expr {$ring_xr+0.1}] [expr {$s1+0.06}] [expr {$bus_x2-0.1}] [expr {$s2-0.06}]

# ---------------------------------------------------------------- pair row
# A = M1 half (nf 2), B = M2 half (nf 2), R = M3 (nf 1), D = dummy half; left to right.
set pair_row {D A B R B A D}
set gap 0.30                           ;# diffusion to diffusion between halves
set half_w {A 1.37 B 1.37 D 1.37 R 0.83}
set pos {}
set x 0.0
foreach d $pair_row { set x [expr {$x + [dict get $half_w $d] + $gap}] }
set x [expr {-($x - $gap) / 2.0}]
foreach d $pair_row {
    set w [dict get $half_w $d]
    lappend pos [expr {$x + $w / 2.0}]
    set x [expr {$x + $w + $gap}]
}
# strips of a half: x offsets of its three metal1 strips (source, drain, source)
set first_a ""; set last_a ""
set outp_x {}; set outn_x {}
foreach d $pair_row cx $pos {
    if {$d eq "R"} { place fet_one $cx $yX } else { place fet_half $cx $yX }
    switch $d {
        D {
            # dummy: gate pads and all strips shorted in metal1, down to the tap strip (VSS)
            rect metal1 [expr {$cx-0.655}] [expr {$yX-$fd-2.85}] [expr {$cx+0.655}] [expr {$yX+$fd+2.39}]
        }
        A - B {
            if {$first_a eq ""} { set first_a $cx }
            set last_a $cx
            # sources (outer strips) to metal2 below the half, joined by a strap
            foreach s {-0.54 0.54} {
                set sx [expr {$cx + $s}]
                via1 [expr {$sx-0.13}] [expr {$yX-1.85*$fs}] [expr {$sx+0.13}] [expr {$yX-0.9*$fs}]
                rect metal2 [expr {$sx-0.13}] [expr {$yX-$fd-2.95}] [expr {$sx+0.13}] [expr {$yX-0.9*$fs}]
            }
            rect metal2 [expr {$cx-0.67}] [expr {$yX-$fd-2.95}] [expr {$cx+0.67}] [expr {$yX-$fd-2.45}]
            # the strap down to its bus in metal3: A to LINE, B to SG
            via2 [expr {$cx-0.2}] [expr {$yX-$fd-2.9}] [expr {$cx+0.2}] [expr {$yX-$fd-2.5}]
            # (the SG bus is metal3 itself: B's strap joins it with no via)
            if {$d eq "A"} { lassign $bus_line b1 b2 } else { lassign $bus_sg b1 b2 }
            rect metal3 [expr {$cx-0.25}] [expr {$b1+0.2}] [expr {$cx+0.25}] [expr {$yX-$fd-2.5}]
            if {$d eq "A"} {
                via2 [expr {$cx-0.2}] [expr {$b1+0.25}] [expr {$cx+0.2}] [expr {$b2-0.25}]
            } else {
                # where B's strap crosses the LINE bus, the bus narrows to its upper 0.4 um
                lassign $bus_line l1 l2
                box values [expr {$cx-1.2}]um ${l1}um [expr {$cx+1.2}]um [expr {$l2-0.4}]um
                erase metal2
            }
            # drain (middle strip) up in metal2
            via1 [expr {$cx-0.13}] [expr {$yX+0.9*$fs}] [expr {$cx+0.13}] [expr {$yX+1.85*$fs}]
            if {$d eq "A"} {
                rect metal2 [expr {$cx-0.13}] [expr {$yX+0.9*$fs}] [expr {$cx+0.13}] [expr {$yX+$fd+4.8}]
                lappend outp_x $cx
            } else {
                rect metal2 [expr {$cx-0.13}] [expr {$yX+0.9*$fs}] [expr {$cx+0.13}] [expr {$yX+$fd+3.9}]
                lappend outn_x $cx
            }
        }
        R {
            # M3: drain (left strip) into the gate bar above, source (right strip) down to SR
            rect metal1 [expr {$cx-0.385}] [expr {$yX+$fd+1.9}] [expr {$cx-0.155}] [expr {$yX+$fd+2.5}]
            set sx [expr {$cx + 0.27}]
            via1 [expr {$sx-0.13}] [expr {$yX-1.85*$fs}] [expr {$sx+0.13}] [expr {$yX-0.9*$fs}]
            rect metal2 [expr {$sr_x-0.13}] [expr {$yT+5.45}] [expr {$sx+0.13}] [expr {$yX-0.9*$fs}]
        }
    }
}
# the gates of A, B and R: a poly bar over the top ends of their fingers and a metal1 bar over the
# top gate contacts, continued to the right (over the dummy's pads) to the VB spine
rect poly [expr {$first_a-0.395}] [expr {$yX+$fd+2.11}] [expr {$last_a+0.435}] [expr {$yX+$fd+2.44}]
set spine_x1 15.6
set spine_x2 16.3
rect metal1 [expr {$first_a+0.1}] [expr {$yX+$fd+2.16}] [expr {$last_a+0.45}] [expr {$yX+$fd+2.95}]
# and a metal1 bar over the bottom gate contacts (the first finger of each half has its contact at
# the bottom, since L 0.25 leaves room for contacts on alternate ends only)
rect metal1 [expr {$first_a-0.45}] [expr {$yX-$fd-2.5}] [expr {$last_a-0.1}] [expr {$yX-$fd-2.16}]
rect metal1 [expr {$last_a}] [expr {$yX+$fd+2.55}] $spine_x2 [expr {$yX+$fd+2.95}]
# OUTN and OUTP straps over the pair
set outn_y [list [expr {$fd+3.3}] [expr {$fd+3.9}]]
set outp_y [list [expr {$fd+4.2}] [expr {$fd+4.8}]]
rect metal2 [expr {[lindex $outn_x 0]-0.2}] [expr {$yX+$fd+3.3}] [expr {[lindex $outn_x end]+0.2}] [expr {$yX+$fd+3.9}]
rect metal2 [expr {[lindex $outp_x 0]-0.2}] [expr {$yX+$fd+4.2}] [expr {[lindex $outp_x end]+0.2}] [expr {$yX+$fd+4.8}]
# the tap strip under the pair row, from ring side to ring side
ptap [expr {-$ring_xl}] [expr {$yX-$fd-3.45}] $ring_xr [expr {$yX-$fd-2.85}]

# ---------------------------------------------------------------- load row
# RL1 and RL2 are four units each, two strings of two in series put in parallel (each string a
# pair of neighbours joined at the top heads, so its two ends are both bottom heads, on the side of
# the straps): the same resistance as one unit, from the same unit as RB's. The strings stand in the
# order RL1 RL2 RL2 RL1 (units A A B B B B A A) about the row's centre, the axis x = 0: both loads
# have their centroid there, and so has RB (three units on each side); a dummy at each end.
set load_row {D RB1 RB2 RB3 RL1A RL1B RL2A RL2B RL2C RL2D RL1C RL1D RB4 RB5 RB6 D}
set pitch_l 1.89       ;# unit width 1.41 + the generator's own spacing 0.48
set n_l [llength $load_row]
# top and bottom net of each unit: the RB chain alternates ends so that neighbours join head to head;
# each load string has its middle at the top and its ends at the bottom, one on VDD and one on the
# output (the output ends outermost for RL1, innermost for RL2: no OUTP head beside an OUTN head)
set load_nets {RL1A {p1 OUTP} RL1B {p1 VDD} RL2A {q1 VDD} RL2B {q1 OUTN}
               RL2C {q2 OUTN} RL2D {q2 VDD} RL1C {p2 VDD} RL1D {p2 OUTP}
               RB1 {n1 VDD} RB2 {n1 n2} RB3 {n3 n2}
               RB4 {n3 n4} RB5 {n5 n4} RB6 {n5 VB} D {VSS VSS}}
# VDD's bus (metal2) over the upper band of the bottom heads; the outputs leave their heads
# downwards in metal1, clear of it
set vdd_band [list [expr {-2.95-$ld}] [expr {-2.1-$ld}]]
set lx {}
for {set i 0} {$i < $n_l} {incr i} {
    set x [expr {($i - ($n_l - 1) / 2.0) * $pitch_l}]
    lappend lx $x
    place unit_l $x $yL
}
# head positions: top m1 from +1.945 to +4.05 about the centre, bottom from -4.05 to -1.945 (units of L 4;
# ld further out)
set vdd_x {}; set n3_x {}; set lp_x {}; set ln_x {}
for {set i 0} {$i < $n_l} {incr i} {
    set dev [lindex $load_row $i]
    set x [lindex $lx $i]
    lassign [dict get $load_nets $dev] top bot
    if {$dev eq "D"} {
        # dummy: shorted in metal1 and tied up to the ring's top side
        rect metal1 [expr {$x-0.655}] [expr {$yL-$ld-4.05}] [expr {$x+0.655}] [expr {$ring_y1+0.3}]
        continue
    }
    # a neighbour on the same net at the same end: a metal1 bridge between the heads
    if {$i + 1 < $n_l} {
        set nx [lindex $lx [expr {$i+1}]]
        lassign [dict get $load_nets [lindex $load_row [expr {$i+1}]]] ntop nbot
        if {$top eq $ntop} {
            rect metal1 $x [expr {$yL+$ld+1.945}] $nx [expr {$yL+$ld+4.05}]
        }
        if {$bot eq $nbot} {
            rect metal1 $x [expr {$yL-$ld-4.05}] $nx [expr {$yL-$ld-1.945}]
        }
    }
    lassign $vdd_band b1 b2
    if {$bot eq "VDD"} {
        lappend vdd_x $x
        via1 [expr {$x-0.52}] [expr {$yL+$b1+0.1}] [expr {$x+0.52}] [expr {$yL+$b2-0.1}]
    }
    if {$bot eq "OUTP" || $bot eq "OUTN"} {
        # down in metal1 to its strap over the pair row
        if {$bot eq "OUTP"} { lappend lp_x $x; lassign $outp_y s1 s2 } else { lappend ln_x $x; lassign $outn_y s1 s2 }
        rect metal1 [expr {$x-0.3}] [expr {$yX+$s1-0.05}] [expr {$x+0.3}] [expr {$yL-$ld-3.9}]
        via1 [expr {$x-0.25}] [expr {$yX+$s1+0.05}] [expr {$x+0.25}] [expr {$yX+$s2-0.05}]
    }
    if {$bot eq "VB"} {
        # the bottom of RB6 to the VB spine in metal2
        via1 [expr {$x-0.52}] [expr {$yL+$b1+0.1}] [expr {$x+0.52}] [expr {$yL+$b2-0.1}]
        rect metal2 $x [expr {$yL+$b1}] $spine_x2 [expr {$yL+$b2}]
    }
    if {$top eq "n3"} {
        lappend n3_x $x
        via1 [expr {$x-0.52}] [expr {$yL+$ld+2.26}] [expr {$x+0.52}] [expr {$yL+$ld+2.94}]
    }
}
# OUTP: the strap over the pair widened out to RL1's two outer units; OUTN's units (RL2's inner
# ones) lie over the OUTN strap, their drops passing under the OUTP strap
lassign $outp_y s1 s2
rect metal2 [expr {[tcl::mathfunc::min {*}$lp_x]-0.35}] [expr {$yX+$s1}] [expr {[tcl::mathfunc::max {*}$lp_x]+0.35}] [expr {$yX+$s2}]
# VDD across the bottom heads' upper band from the block's left edge; n3 across the top heads
rect metal2 $bus_x1 [expr {$yL+$b1}] [expr {[lindex $vdd_x end]+0.6}] [expr {$yL+$b2}]
rect metal2 [expr {[lindex $n3_x 0]-0.6}] [expr {$yL+$ld+2.2}] [expr {[lindex $n3_x end]+0.6}] [expr {$yL+$ld+3.0}]

# ---------------------------------------------------------------- CB and the VB spine
set xcb 29.7   ;# its metal3 plate 1.34 um clear of the VB pad on the spine (capm.11)
set ycb [expr {17.0 + $fd + $ld}]
place cap_b $xcb $ycb
# VB spine: metal2 from the gate bar up to the top of RB6, and over metal3 to the top plate (metal4)
rect metal2 $spine_x1 [expr {$yX+$fd+2.55}] $spine_x2 [expr {$yL+$ld+3.8}]
via1 [expr {$spine_x1+0.05}] [expr {$yX+$fd+2.6}] [expr {$spine_x2-0.05}] [expr {$yX+$fd+2.9}]
via2 [expr {$spine_x1+0.1}] [expr {$ycb-0.5}] [expr {$spine_x2-0.1}] [expr {$ycb+0.5}]
via3 [expr {$spine_x1+0.1}] [expr {$ycb-0.5}] [expr {$spine_x2-0.1}] [expr {$ycb+0.5}]
rect metal4 $spine_x1 [expr {$ycb-0.6}] [expr {$xcb-11.4}] [expr {$ycb+0.6}]
# bottom plate (metal3, VSS): via2 under its right margin, metal2 to the ring's right side
via2 [expr {$xcb+11.5}] [expr {$ycb-10.5}] [expr {$xcb+11.85}] [expr {$ycb+10.5}]
rect metal2 [expr {$xcb+11.45}] [expr {$ycb-10.55}] $bus_x2 [expr {$ycb+10.55}]
via1 [expr {$ring_xr+0.1}] [expr {$ycb-10.4}] [expr {$ring_xr+$ring_w-0.1}] [expr {$ycb+10.4}]

# ---------------------------------------------------------------- p+ tap ring (VSS)
ptap $bus_x1 $ring_y0 $bus_x2 [expr {$ring_y0+$ring_w}]
ptap $bus_x1 $ring_y1 $bus_x2 [expr {$ring_y1+$ring_w}]
ptap $bus_x1 $ring_y0 [expr {-$ring_xl}] [expr {$ring_y1+$ring_w}]
ptap $ring_xr $ring_y0 $bus_x2 [expr {$ring_y1+$ring_w}]

# ---------------------------------------------------------------- flatten, ports, write
flatten grs_rx_fe
load grs_rx_fe
cellname delete grs_rx_fe_parts
# Ports on metal, in the order of the schematic's subcircuit: LINE GRET OUTP OUTN VDD VSS.
set ports [list \
    LINE [list metal2 [expr {$bus_x1+0.1}] [expr {$yT+3.9}] [expr {$bus_x1+0.5}] [expr {$yT+4.4}]] \
    GRET [list metal2 [expr {$bus_x2-0.5}] [expr {$yT-2.3}] [expr {$bus_x2-0.1}] [expr {$yT-1.9}]] \
    OUTP [list metal2 -0.4 [expr {$yX+$fd+4.3}] 0.4 [expr {$yX+$fd+4.7}]] \
    OUTN [list metal2 -0.4 [expr {$yX+$fd+3.4}] 0.4 [expr {$yX+$fd+3.8}]] \
    VDD  [list metal2 [expr {$bus_x1+0.1}] [expr {$yL-$ld-2.7}] [expr {$bus_x1+0.5}] [expr {$yL-$ld-2.3}]] \
    VSS  [list metal1 [expr {$bus_x1+0.1}] [expr {$yT+10.0}] [expr {$bus_x1+0.5}] [expr {$yT+10.4}]] ]
set idx 0
foreach {name spec} $ports {
    lassign $spec layer x1 y1 x2 y2
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make [incr idx]
}
select top cell
puts "grs_rx_fe bounding box (um): [lmap v [box values] {expr {$v * [cif scale out]}}]"
# (save names the cell after its file, so save from within the output folder)
set here [pwd]
cd $out_dir
gds write grs_rx_fe.gds
save grs_rx_fe
cd $here
quit -noprompt
