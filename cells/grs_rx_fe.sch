v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {grs_rx_fe: GRS receiver front end. Ports LINE GRET OUTP OUTN VDD VSS.
Single-ended common-gate amplifier after Turner et al., Ground-Referenced Signaling for
Intra-Chip and Short-Reach Chip-to-Chip Interconnects, Section VII.A: resistive loads,
gain set by gm and RL, output pole above Nyquist, the CG stage shifts the near-ground line
up to the slicers' input range. OUTP - OUTN > 0 when LINE > GRET: a rise of LINE lowers the
LINE-side device's Vgs, its current falls and its drain rises, so OUTP is the LINE-side drain
(M1) and OUTN the GRET-side drain (M2).
RT: termination LINE to VSS, res_high_po 4 x (W 5.73, L 3.18) in parallel, about 63 ohm at tt
(each unit about 253 ohm, of which about 59 ohm is the poly head). In parallel with the
source input resistance of M1, about 1/(gm+gmbs) = 290 ohm, the pad sees about 52 ohm.
M1, M2: common-gate pair, nfet_01v8 W 13 (4 fingers of 3.25 um) L 0.25: Vov about 0.23 V so that
+-100 mV at LINE keeps the device on and saturated (a lower Vov at this current bent the clock's
duty, docs/notes/rxfe-low-current-overdrive.md); about 0.40 mA each; L 0.25 for output resistance.
RL1, RL2: loads, about 1.45 kohm each: a drop of about 0.6 V gives a gain of about 5 from LINE to
OUTP. Each is four res_high_po units W 1.41 L 5.21 (the unit of RB), two strings of two in series put
in parallel (RL1A+RL1B parallel to RL1C+RL1D), so the same resistance as one unit, with the units
laid out on a common centroid with RL2's. Pair and loads are the previous W 16 / 1.18 kohm scaled by
13/16 and 16/13: the same current density, drop, gain and common mode at 13/16 of the current; RL
times the output capacitance (about 50 fF with the slicers and wiring) puts the pole near 2.3 GHz at
tt and 1.9 GHz at ss (extracted), above the 1 GHz Nyquist frequency. Narrower is limited by the
clock/data front-end delay match, which grows with RL (docs/notes/rxfe-current-bandwidth-limit.md).
RDL1, RDL2: the load row's two dummy units (both ends and body on VSS), drawn here as in the
layout, so that LVS matches them.
RM: balance resistor SG to GRET, a copy of RT: M2's bias current lifts its source by the same
drop that M1's current gives LINE across RT, so the branches match when the line's DC source
impedance is high (the charge pump's is about 1/(f Cs)).
Replica bias: M3 (one 3.25 um finger, 1/4 of M1) with RS (one RT unit, 4 x RT) in its source and
RB1..RB6 (six RL units in series, 6 x RL) from VDD, gate tied to drain: VB = Vgs + I RS.
M1, M2 carry 4 x the replica current, so the output common mode is VDD - (2/3)(VDD - VB),
about 1.21 V at tt; all ratios are ratios of identical units, so they hold over process.
CB: cap_mim_m3_1 22 x 22 um, about 1 pF, holds VB (the CG gates) at AC ground.
No wire loads here: the block is drawn (layout/grs_rx_fe.tcl) and its extraction gives its own
wiring; the wires to the pad, the return bump and the slicers are in fe_wired (netlists/grs_rx.spice).} -400 -820 0 0 0.25 0.25 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=LINE}
C {ipin.sym} -300 -260 0 0 {name=p2 lab=GRET}
C {opin.sym} -300 -220 0 0 {name=p3 lab=OUTP}
C {opin.sym} -300 -180 0 0 {name=p4 lab=OUTN}
C {iopin.sym} -300 -140 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 -100 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.25 W=13 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=OUTP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VB}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=LINE}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2 L=0.25 W=13 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=OUTN}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=VB}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=SG}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M3 L=0.25 W=3.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=VB}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=VB}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=SR}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -300 0 0 {name=RL1A W=1.41 L=5.21 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -330 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 0 -270 0 0 {name=l14 lab=RL1P1}
C {lab_pin.sym} -20 -300 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -200 0 0 {name=RL1B W=1.41 L=5.21 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -230 0 0 {name=l100 lab=RL1P1}
C {lab_pin.sym} 0 -170 0 0 {name=l101 lab=OUTP}
C {lab_pin.sym} -20 -200 0 0 {name=l102 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 100 -300 0 0 {name=RL1C W=1.41 L=5.21 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 -330 0 0 {name=l103 lab=VDD}
C {lab_pin.sym} 100 -270 0 0 {name=l104 lab=RL1P2}
C {lab_pin.sym} 80 -300 0 0 {name=l105 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 100 -200 0 0 {name=RL1D W=1.41 L=5.21 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 -230 0 0 {name=l106 lab=RL1P2}
C {lab_pin.sym} 100 -170 0 0 {name=l107 lab=OUTP}
C {lab_pin.sym} 80 -200 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 -300 0 0 {name=RL2A W=1.41 L=5.21 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -330 0 0 {name=l16 lab=VDD}
C {lab_pin.sym} 300 -270 0 0 {name=l17 lab=RL2P1}
C {lab_pin.sym} 280 -300 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 -200 0 0 {name=RL2B W=1.41 L=5.21 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -230 0 0 {name=l109 lab=RL2P1}
C {lab_pin.sym} 300 -170 0 0 {name=l110 lab=OUTN}
C {lab_pin.sym} 280 -200 0 0 {name=l111 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 -300 0 0 {name=RL2C W=1.41 L=5.21 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -330 0 0 {name=l112 lab=VDD}
C {lab_pin.sym} 400 -270 0 0 {name=l113 lab=RL2P2}
C {lab_pin.sym} 380 -300 0 0 {name=l114 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 -200 0 0 {name=RL2D W=1.41 L=5.21 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -230 0 0 {name=l115 lab=RL2P2}
C {lab_pin.sym} 400 -170 0 0 {name=l116 lab=OUTN}
C {lab_pin.sym} 380 -200 0 0 {name=l117 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 -300 0 0 {name=RDL1 W=1.41 L=5.21 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -330 0 0 {name=l118 lab=VSS}
C {lab_pin.sym} 600 -270 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 580 -300 0 0 {name=l120 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 -300 0 0 {name=RDL2 W=1.41 L=5.21 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 -330 0 0 {name=l121 lab=VSS}
C {lab_pin.sym} 700 -270 0 0 {name=l122 lab=VSS}
C {lab_pin.sym} 680 -300 0 0 {name=l123 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 -200 0 0 {name=RB1 W=1.41 L=5.21 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -230 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 600 -170 0 0 {name=l20 lab=RB1}
C {lab_pin.sym} 580 -200 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 -200 0 0 {name=RB2 W=1.41 L=5.21 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 -230 0 0 {name=l22 lab=RB1}
C {lab_pin.sym} 700 -170 0 0 {name=l23 lab=RB2}
C {lab_pin.sym} 680 -200 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 -200 0 0 {name=RB3 W=1.41 L=5.21 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -230 0 0 {name=l25 lab=RB2}
C {lab_pin.sym} 800 -170 0 0 {name=l26 lab=RB3}
C {lab_pin.sym} 780 -200 0 0 {name=l27 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 -200 0 0 {name=RB4 W=1.41 L=5.21 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 -230 0 0 {name=l28 lab=RB3}
C {lab_pin.sym} 900 -170 0 0 {name=l29 lab=RB4}
C {lab_pin.sym} 880 -200 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 -200 0 0 {name=RB5 W=1.41 L=5.21 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -230 0 0 {name=l31 lab=RB4}
C {lab_pin.sym} 1000 -170 0 0 {name=l32 lab=RB5}
C {lab_pin.sym} 980 -200 0 0 {name=l33 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1100 -200 0 0 {name=RB6 W=1.41 L=5.21 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1100 -230 0 0 {name=l53 lab=RB5}
C {lab_pin.sym} 1100 -170 0 0 {name=l54 lab=VB}
C {lab_pin.sym} 1080 -200 0 0 {name=l55 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=RT W=5.73 L=3.18 model=res_high_po spiceprefix=X mult=4}
C {lab_pin.sym} 0 170 0 0 {name=l34 lab=LINE}
C {lab_pin.sym} 0 230 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} -20 200 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 200 0 0 {name=RM W=5.73 L=3.18 model=res_high_po spiceprefix=X mult=4}
C {lab_pin.sym} 300 170 0 0 {name=l37 lab=SG}
C {lab_pin.sym} 300 230 0 0 {name=l38 lab=GRET}
C {lab_pin.sym} 280 200 0 0 {name=l39 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 200 0 0 {name=RS W=5.73 L=3.18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 170 0 0 {name=l40 lab=SR}
C {lab_pin.sym} 600 230 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 580 200 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 200 0 0 {name=CB model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l43 lab=VB}
C {lab_pin.sym} 800 230 0 0 {name=l44 lab=VSS}
