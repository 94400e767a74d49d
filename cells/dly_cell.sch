v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dly_cell: the two-phase delay cell of each bit's slicer clocks (cells/dly_cell.md), in two identical chains.
Ports IN INB S4 S3 S2 S1 S0 OUT OUTB VDD VSS. OUT = IN delayed, OUTB = INB delayed, both by the code S4..S0 (S4 MSB, 0 = least).
IN and INB are the forwarded clock's two phases (grs_rx_clk's trunks CK and CKB); OUT rising clocks the even slicer (CKD),
OUTB rising the odd one (CKDB). Both edges are made by the same edge of identical circuits, so they stay as far apart as the
two phases at every code and corner, with no inverter between them (docs/notes/clk-ckdb-inverter-skew.md).
Hierarchy: dly_cell -> XT, XC: dly_chain (one a phase) -> XS[1:8]: dly_stage (a small stage and its node's units of bits 4, 3, 2)
and XB1[1:4], XB0[1:2]: dly_unit (bits 1 and 0); XG: dly_gates (each bit's gate buffer, shared by both chains).
Each chain: eight small stages (Wn 0.5 / Wp 1.2) drive the loaded nodes N1..N8, then clk_buf's two stages (Wn 1 / Wp 2.5;
Wn 3 / Wp 7.5, two fingers) into the slicer clocks. A unit: nfet switch W 0.42 L 0.15 behind the bit's gate line, in series
with an NMOS gate capacitor W 0.42 L 0.66. Bit k has 2^k units on the nodes of a chain in phase with IN and 2^k on those in antiphase.
Range 589 / 624 / 544 ps over 32 codes at tt / ss / ff, monotonic (benches/blocks/dly_cell.cir; cells/dly_cell.md).} -420 -700 0 0 0.25 0.25 {}
C {dly_chain.sym} 0 0 0 0 {name=XT}
C {lab_pin.sym} -80 -60 0 0 {name=l1 lab=IN}
C {lab_pin.sym} 80 -60 0 1 {name=l2 lab=OUT}
C {lab_pin.sym} -80 -40 0 0 {name=l3 lab=G4}
C {lab_pin.sym} -80 -20 0 0 {name=l4 lab=G3}
C {lab_pin.sym} -80 0 0 0 {name=l5 lab=G2}
C {lab_pin.sym} -80 20 0 0 {name=l6 lab=G1}
C {lab_pin.sym} -80 40 0 0 {name=l7 lab=G0}
C {lab_pin.sym} 80 60 0 1 {name=l8 lab=VDD}
C {lab_pin.sym} -80 60 0 0 {name=l9 lab=VSS}
C {dly_chain.sym} 0 250 0 0 {name=XC}
C {lab_pin.sym} -80 190 0 0 {name=l10 lab=INB}
C {lab_pin.sym} 80 190 0 1 {name=l11 lab=OUTB}
C {lab_pin.sym} -80 210 0 0 {name=l12 lab=G4}
C {lab_pin.sym} -80 230 0 0 {name=l13 lab=G3}
C {lab_pin.sym} -80 250 0 0 {name=l14 lab=G2}
C {lab_pin.sym} -80 270 0 0 {name=l15 lab=G1}
C {lab_pin.sym} -80 290 0 0 {name=l16 lab=G0}
C {lab_pin.sym} 80 310 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} -80 310 0 0 {name=l18 lab=VSS}
C {dly_gates.sym} -300 120 0 0 {name=XG}
C {lab_pin.sym} -380 60 0 0 {name=l19 lab=S4}
C {lab_pin.sym} -380 80 0 0 {name=l20 lab=S3}
C {lab_pin.sym} -380 100 0 0 {name=l21 lab=S2}
C {lab_pin.sym} -380 120 0 0 {name=l22 lab=S1}
C {lab_pin.sym} -380 140 0 0 {name=l23 lab=S0}
C {lab_pin.sym} -220 60 0 1 {name=l24 lab=G4}
C {lab_pin.sym} -220 80 0 1 {name=l25 lab=G3}
C {lab_pin.sym} -220 100 0 1 {name=l26 lab=G2}
C {lab_pin.sym} -220 120 0 1 {name=l27 lab=G1}
C {lab_pin.sym} -220 140 0 1 {name=l28 lab=G0}
C {lab_pin.sym} -220 180 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} -380 180 0 0 {name=l30 lab=VSS}
C {ipin.sym} -600 -200 0 0 {name=p1 lab=IN}
C {ipin.sym} -600 -160 0 0 {name=p2 lab=INB}
C {ipin.sym} -600 -120 0 0 {name=p3 lab=S4}
C {ipin.sym} -600 -80 0 0 {name=p4 lab=S3}
C {ipin.sym} -600 -40 0 0 {name=p5 lab=S2}
C {ipin.sym} -600 0 0 0 {name=p6 lab=S1}
C {ipin.sym} -600 40 0 0 {name=p7 lab=S0}
C {opin.sym} -500 -200 0 0 {name=p8 lab=OUT}
C {opin.sym} -500 -160 0 0 {name=p9 lab=OUTB}
C {iopin.sym} -500 -120 0 0 {name=p10 lab=VDD}
C {iopin.sym} -500 -80 0 0 {name=p11 lab=VSS}
