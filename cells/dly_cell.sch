v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dly_cell: one loaded clock buffer a phase: clk_buf's devices with a switched capacitive load, in two identical chains.
Ports IN INB S4 S3 S2 S1 S0 OUT OUTB VDD VSS. OUT = IN delayed, OUTB = INB delayed, both by the code S4..S0 (S4 MSB, 0 = least).
IN and INB are the forwarded clock's two phases (grs_rx_clk's trunks CK and CKB); OUT rising clocks the even slicer (CKD),
OUTB rising the odd one (CKDB). Both edges are made by the same edge of identical circuits, so they stay as far apart as the
two phases at every code and corner, with no inverter between them (docs/notes/clk-ckdb-inverter-skew.md).
Each chain, six inverters of clk_buf's devices (L 0.15): IN -> A -> N1 -> A -> N2* -> K -> N3 -> A -> N4* -> K -> N5 -> B -> OUT.
A = clk_buf stage 1 (Wn 1 / Wp 2.5), B = clk_buf stage 2 (Wn 3 / Wp 7.5, two fingers); K = the inverter that reads a loaded
node (*), clk_buf's first-stage devices with the threshold lowered (Wn 1.6 / Wp 1.4 after N2, Wn 1.4 / Wp 1.6 after N4), so that
the node's slow rise is read early and its fall late: the bank slows a node's rise more than its fall, and K gives the high
phase back, which N4 needs to reach its rail at ss, code 31.
Load: a 5-bit binary bank on N2 and on N4 (the nodes in phase with IN); unit branch = nfet switch W 0.42 L 0.15 (gate: the
bit's local buffer) in series with an NMOS gate capacitor (source, drain, body at VSS), W 1 L 0.45 on N2, W 1 L 0.3 on N4 (the
second node gets the smaller share: its high phase is the shorter). Bit k is 2^k unit branches.
Why only nodes in phase with IN: an nfet switch passes a rise only up to VDD - Vtn and its capacitor keeps charging in weak
inversion while the node is high, so the node's FALL carries a memory of its high time; on an in-phase node that fall makes
OUT's falling edge, and OUT's rising edge (the sampling instant) starts from discharged capacitors (docs/notes/clk-dly-duty-memory.md).
Why two banks and not one: one node could not carry 250 ps at ss (its range stopped growing near 220 ps);
more banks in phase shortened the high phase until the pulse died (docs/notes/clk-dly-one-loaded-node.md).
Gate drive: each bit's switch gates Gk come from a local buffer (MBIk: Wn 0.42 / Wp 1; MBGk: that unit with mult 2^(k+1)).
Cw_*: estimated wire loads at 0.2 fF/um: 6 fF on each loaded node (about 30 um with its bank), 2 fF on the other inner
nodes and on OUT and OUTB (about 10 um).} -420 -1300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MT1AP L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -90 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -60 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 -60 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -30 0 0 {name=l4 lab=NT1}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MT1AN L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l5 lab=NT1}
C {lab_pin.sym} -20 60 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 20 60 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 90 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -60 0 0 {name=MT2AP L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -90 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 180 -60 0 0 {name=l10 lab=NT1}
C {lab_pin.sym} 220 -60 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 220 -30 0 0 {name=l12 lab=NT2}
C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=MT2AN L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l13 lab=NT2}
C {lab_pin.sym} 180 60 0 0 {name=l14 lab=NT1}
C {lab_pin.sym} 220 60 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 220 90 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -60 0 0 {name=MT3KP L=0.15 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -90 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 380 -60 0 0 {name=l18 lab=NT2}
C {lab_pin.sym} 420 -60 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 420 -30 0 0 {name=l20 lab=NT3}
C {sky130_fd_pr/nfet_01v8.sym} 400 60 0 0 {name=MT3KN L=0.15 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l21 lab=NT3}
C {lab_pin.sym} 380 60 0 0 {name=l22 lab=NT2}
C {lab_pin.sym} 420 60 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 420 90 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -60 0 0 {name=MT4AP L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -90 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 580 -60 0 0 {name=l26 lab=NT3}
C {lab_pin.sym} 620 -60 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 620 -30 0 0 {name=l28 lab=NT4}
C {sky130_fd_pr/nfet_01v8.sym} 600 60 0 0 {name=MT4AN L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l29 lab=NT4}
C {lab_pin.sym} 580 60 0 0 {name=l30 lab=NT3}
C {lab_pin.sym} 620 60 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 620 90 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -60 0 0 {name=MT5KP L=0.15 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -90 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 780 -60 0 0 {name=l34 lab=NT4}
C {lab_pin.sym} 820 -60 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 820 -30 0 0 {name=l36 lab=NT5}
C {sky130_fd_pr/nfet_01v8.sym} 800 60 0 0 {name=MT5KN L=0.15 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l37 lab=NT5}
C {lab_pin.sym} 780 60 0 0 {name=l38 lab=NT4}
C {lab_pin.sym} 820 60 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 820 90 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -60 0 0 {name=MT6BP L=0.15 W=7.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -90 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 980 -60 0 0 {name=l42 lab=NT5}
C {lab_pin.sym} 1020 -60 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 1020 -30 0 0 {name=l44 lab=OUT}
C {sky130_fd_pr/nfet_01v8.sym} 1000 60 0 0 {name=MT6BN L=0.15 W=3.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=l45 lab=OUT}
C {lab_pin.sym} 980 60 0 0 {name=l46 lab=NT5}
C {lab_pin.sym} 1020 60 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1020 90 0 0 {name=l48 lab=VSS}
C {capa.sym} 60 560 0 0 {name=Cw_NT1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 60 530 0 0 {name=l49 lab=NT1}
C {lab_pin.sym} 60 590 0 0 {name=l50 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 750 300 0 0 {name=MST2_0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 270 0 0 {name=l51 lab=NT2}
C {lab_pin.sym} 730 300 0 0 {name=l52 lab=G0}
C {lab_pin.sym} 770 300 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 770 330 0 0 {name=l54 lab=KT2_0}
C {sky130_fd_pr/nfet_01v8.sym} 750 420 0 0 {name=MCT2_0 L=0.45 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 390 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 730 420 0 0 {name=l56 lab=KT2_0}
C {lab_pin.sym} 770 420 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} 770 450 0 0 {name=l58 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=MST2_1 L=0.15 W=0.42 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l59 lab=NT2}
C {lab_pin.sym} 880 300 0 0 {name=l60 lab=G1}
C {lab_pin.sym} 920 300 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 920 330 0 0 {name=l62 lab=KT2_1}
C {sky130_fd_pr/nfet_01v8.sym} 900 420 0 0 {name=MCT2_1 L=0.45 W=1.0 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 390 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 880 420 0 0 {name=l64 lab=KT2_1}
C {lab_pin.sym} 920 420 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} 920 450 0 0 {name=l66 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1050 300 0 0 {name=MST2_2 L=0.15 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 270 0 0 {name=l67 lab=NT2}
C {lab_pin.sym} 1030 300 0 0 {name=l68 lab=G2}
C {lab_pin.sym} 1070 300 0 0 {name=l69 lab=VSS}
C {lab_pin.sym} 1070 330 0 0 {name=l70 lab=KT2_2}
C {sky130_fd_pr/nfet_01v8.sym} 1050 420 0 0 {name=MCT2_2 L=0.45 W=1.0 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 390 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1030 420 0 0 {name=l72 lab=KT2_2}
C {lab_pin.sym} 1070 420 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 1070 450 0 0 {name=l74 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MST2_3 L=0.15 W=0.42 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l75 lab=NT2}
C {lab_pin.sym} 1180 300 0 0 {name=l76 lab=G3}
C {lab_pin.sym} 1220 300 0 0 {name=l77 lab=VSS}
C {lab_pin.sym} 1220 330 0 0 {name=l78 lab=KT2_3}
C {sky130_fd_pr/nfet_01v8.sym} 1200 420 0 0 {name=MCT2_3 L=0.45 W=1.0 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 390 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 1180 420 0 0 {name=l80 lab=KT2_3}
C {lab_pin.sym} 1220 420 0 0 {name=l81 lab=VSS}
C {lab_pin.sym} 1220 450 0 0 {name=l82 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1350 300 0 0 {name=MST2_4 L=0.15 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 270 0 0 {name=l83 lab=NT2}
C {lab_pin.sym} 1330 300 0 0 {name=l84 lab=G4}
C {lab_pin.sym} 1370 300 0 0 {name=l85 lab=VSS}
C {lab_pin.sym} 1370 330 0 0 {name=l86 lab=KT2_4}
C {sky130_fd_pr/nfet_01v8.sym} 1350 420 0 0 {name=MCT2_4 L=0.45 W=1.0 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 390 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 1330 420 0 0 {name=l88 lab=KT2_4}
C {lab_pin.sym} 1370 420 0 0 {name=l89 lab=VSS}
C {lab_pin.sym} 1370 450 0 0 {name=l90 lab=VSS}
C {capa.sym} 810 560 0 0 {name=Cw_NT2 m=1 value=6f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 810 530 0 0 {name=l91 lab=NT2}
C {lab_pin.sym} 810 590 0 0 {name=l92 lab=VSS}
C {capa.sym} 1560 560 0 0 {name=Cw_NT3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1560 530 0 0 {name=l93 lab=NT3}
C {lab_pin.sym} 1560 590 0 0 {name=l94 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2250 300 0 0 {name=MST4_0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2270 270 0 0 {name=l95 lab=NT4}
C {lab_pin.sym} 2230 300 0 0 {name=l96 lab=G0}
C {lab_pin.sym} 2270 300 0 0 {name=l97 lab=VSS}
C {lab_pin.sym} 2270 330 0 0 {name=l98 lab=KT4_0}
C {sky130_fd_pr/nfet_01v8.sym} 2250 420 0 0 {name=MCT4_0 L=0.3 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2270 390 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 2230 420 0 0 {name=l100 lab=KT4_0}
C {lab_pin.sym} 2270 420 0 0 {name=l101 lab=VSS}
C {lab_pin.sym} 2270 450 0 0 {name=l102 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 300 0 0 {name=MST4_1 L=0.15 W=0.42 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 270 0 0 {name=l103 lab=NT4}
C {lab_pin.sym} 2380 300 0 0 {name=l104 lab=G1}
C {lab_pin.sym} 2420 300 0 0 {name=l105 lab=VSS}
C {lab_pin.sym} 2420 330 0 0 {name=l106 lab=KT4_1}
C {sky130_fd_pr/nfet_01v8.sym} 2400 420 0 0 {name=MCT4_1 L=0.3 W=1.0 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 390 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 2380 420 0 0 {name=l108 lab=KT4_1}
C {lab_pin.sym} 2420 420 0 0 {name=l109 lab=VSS}
C {lab_pin.sym} 2420 450 0 0 {name=l110 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2550 300 0 0 {name=MST4_2 L=0.15 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2570 270 0 0 {name=l111 lab=NT4}
C {lab_pin.sym} 2530 300 0 0 {name=l112 lab=G2}
C {lab_pin.sym} 2570 300 0 0 {name=l113 lab=VSS}
C {lab_pin.sym} 2570 330 0 0 {name=l114 lab=KT4_2}
C {sky130_fd_pr/nfet_01v8.sym} 2550 420 0 0 {name=MCT4_2 L=0.3 W=1.0 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2570 390 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 2530 420 0 0 {name=l116 lab=KT4_2}
C {lab_pin.sym} 2570 420 0 0 {name=l117 lab=VSS}
C {lab_pin.sym} 2570 450 0 0 {name=l118 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2700 300 0 0 {name=MST4_3 L=0.15 W=0.42 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 270 0 0 {name=l119 lab=NT4}
C {lab_pin.sym} 2680 300 0 0 {name=l120 lab=G3}
C {lab_pin.sym} 2720 300 0 0 {name=l121 lab=VSS}
C {lab_pin.sym} 2720 330 0 0 {name=l122 lab=KT4_3}
C {sky130_fd_pr/nfet_01v8.sym} 2700 420 0 0 {name=MCT4_3 L=0.3 W=1.0 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 390 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 2680 420 0 0 {name=l124 lab=KT4_3}
C {lab_pin.sym} 2720 420 0 0 {name=l125 lab=VSS}
C {lab_pin.sym} 2720 450 0 0 {name=l126 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2850 300 0 0 {name=MST4_4 L=0.15 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2870 270 0 0 {name=l127 lab=NT4}
C {lab_pin.sym} 2830 300 0 0 {name=l128 lab=G4}
C {lab_pin.sym} 2870 300 0 0 {name=l129 lab=VSS}
C {lab_pin.sym} 2870 330 0 0 {name=l130 lab=KT4_4}
C {sky130_fd_pr/nfet_01v8.sym} 2850 420 0 0 {name=MCT4_4 L=0.3 W=1.0 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2870 390 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 2830 420 0 0 {name=l132 lab=KT4_4}
C {lab_pin.sym} 2870 420 0 0 {name=l133 lab=VSS}
C {lab_pin.sym} 2870 450 0 0 {name=l134 lab=VSS}
C {capa.sym} 2310 560 0 0 {name=Cw_NT4 m=1 value=6f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2310 530 0 0 {name=l135 lab=NT4}
C {lab_pin.sym} 2310 590 0 0 {name=l136 lab=VSS}
C {capa.sym} 3060 560 0 0 {name=Cw_NT5 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3060 530 0 0 {name=l137 lab=NT5}
C {lab_pin.sym} 3060 590 0 0 {name=l138 lab=VSS}
C {capa.sym} 1300 0 0 0 {name=Cw_OUT m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1300 -30 0 0 {name=l139 lab=OUT}
C {lab_pin.sym} 1300 30 0 0 {name=l140 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 940 0 0 {name=MC1AP L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 910 0 0 {name=l141 lab=VDD}
C {lab_pin.sym} -20 940 0 0 {name=l142 lab=INB}
C {lab_pin.sym} 20 940 0 0 {name=l143 lab=VDD}
C {lab_pin.sym} 20 970 0 0 {name=l144 lab=NC1}
C {sky130_fd_pr/nfet_01v8.sym} 0 1060 0 0 {name=MC1AN L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1030 0 0 {name=l145 lab=NC1}
C {lab_pin.sym} -20 1060 0 0 {name=l146 lab=INB}
C {lab_pin.sym} 20 1060 0 0 {name=l147 lab=VSS}
C {lab_pin.sym} 20 1090 0 0 {name=l148 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 940 0 0 {name=MC2AP L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 910 0 0 {name=l149 lab=VDD}
C {lab_pin.sym} 180 940 0 0 {name=l150 lab=NC1}
C {lab_pin.sym} 220 940 0 0 {name=l151 lab=VDD}
C {lab_pin.sym} 220 970 0 0 {name=l152 lab=NC2}
C {sky130_fd_pr/nfet_01v8.sym} 200 1060 0 0 {name=MC2AN L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1030 0 0 {name=l153 lab=NC2}
C {lab_pin.sym} 180 1060 0 0 {name=l154 lab=NC1}
C {lab_pin.sym} 220 1060 0 0 {name=l155 lab=VSS}
C {lab_pin.sym} 220 1090 0 0 {name=l156 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 940 0 0 {name=MC3KP L=0.15 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 910 0 0 {name=l157 lab=VDD}
C {lab_pin.sym} 380 940 0 0 {name=l158 lab=NC2}
C {lab_pin.sym} 420 940 0 0 {name=l159 lab=VDD}
C {lab_pin.sym} 420 970 0 0 {name=l160 lab=NC3}
C {sky130_fd_pr/nfet_01v8.sym} 400 1060 0 0 {name=MC3KN L=0.15 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1030 0 0 {name=l161 lab=NC3}
C {lab_pin.sym} 380 1060 0 0 {name=l162 lab=NC2}
C {lab_pin.sym} 420 1060 0 0 {name=l163 lab=VSS}
C {lab_pin.sym} 420 1090 0 0 {name=l164 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 940 0 0 {name=MC4AP L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 910 0 0 {name=l165 lab=VDD}
C {lab_pin.sym} 580 940 0 0 {name=l166 lab=NC3}
C {lab_pin.sym} 620 940 0 0 {name=l167 lab=VDD}
C {lab_pin.sym} 620 970 0 0 {name=l168 lab=NC4}
C {sky130_fd_pr/nfet_01v8.sym} 600 1060 0 0 {name=MC4AN L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1030 0 0 {name=l169 lab=NC4}
C {lab_pin.sym} 580 1060 0 0 {name=l170 lab=NC3}
C {lab_pin.sym} 620 1060 0 0 {name=l171 lab=VSS}
C {lab_pin.sym} 620 1090 0 0 {name=l172 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 940 0 0 {name=MC5KP L=0.15 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 910 0 0 {name=l173 lab=VDD}
C {lab_pin.sym} 780 940 0 0 {name=l174 lab=NC4}
C {lab_pin.sym} 820 940 0 0 {name=l175 lab=VDD}
C {lab_pin.sym} 820 970 0 0 {name=l176 lab=NC5}
C {sky130_fd_pr/nfet_01v8.sym} 800 1060 0 0 {name=MC5KN L=0.15 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1030 0 0 {name=l177 lab=NC5}
C {lab_pin.sym} 780 1060 0 0 {name=l178 lab=NC4}
C {lab_pin.sym} 820 1060 0 0 {name=l179 lab=VSS}
C {lab_pin.sym} 820 1090 0 0 {name=l180 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 940 0 0 {name=MC6BP L=0.15 W=7.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 910 0 0 {name=l181 lab=VDD}
C {lab_pin.sym} 980 940 0 0 {name=l182 lab=NC5}
C {lab_pin.sym} 1020 940 0 0 {name=l183 lab=VDD}
C {lab_pin.sym} 1020 970 0 0 {name=l184 lab=OUTB}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1060 0 0 {name=MC6BN L=0.15 W=3.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1030 0 0 {name=l185 lab=OUTB}
C {lab_pin.sym} 980 1060 0 0 {name=l186 lab=NC5}
C {lab_pin.sym} 1020 1060 0 0 {name=l187 lab=VSS}
C {lab_pin.sym} 1020 1090 0 0 {name=l188 lab=VSS}
C {capa.sym} 60 1560 0 0 {name=Cw_NC1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 60 1530 0 0 {name=l189 lab=NC1}
C {lab_pin.sym} 60 1590 0 0 {name=l190 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 750 1300 0 0 {name=MSC2_0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 1270 0 0 {name=l191 lab=NC2}
C {lab_pin.sym} 730 1300 0 0 {name=l192 lab=G0}
C {lab_pin.sym} 770 1300 0 0 {name=l193 lab=VSS}
C {lab_pin.sym} 770 1330 0 0 {name=l194 lab=KC2_0}
C {sky130_fd_pr/nfet_01v8.sym} 750 1420 0 0 {name=MCC2_0 L=0.45 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 1390 0 0 {name=l195 lab=VSS}
C {lab_pin.sym} 730 1420 0 0 {name=l196 lab=KC2_0}
C {lab_pin.sym} 770 1420 0 0 {name=l197 lab=VSS}
C {lab_pin.sym} 770 1450 0 0 {name=l198 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 1300 0 0 {name=MSC2_1 L=0.15 W=0.42 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1270 0 0 {name=l199 lab=NC2}
C {lab_pin.sym} 880 1300 0 0 {name=l200 lab=G1}
C {lab_pin.sym} 920 1300 0 0 {name=l201 lab=VSS}
C {lab_pin.sym} 920 1330 0 0 {name=l202 lab=KC2_1}
C {sky130_fd_pr/nfet_01v8.sym} 900 1420 0 0 {name=MCC2_1 L=0.45 W=1.0 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1390 0 0 {name=l203 lab=VSS}
C {lab_pin.sym} 880 1420 0 0 {name=l204 lab=KC2_1}
C {lab_pin.sym} 920 1420 0 0 {name=l205 lab=VSS}
C {lab_pin.sym} 920 1450 0 0 {name=l206 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1050 1300 0 0 {name=MSC2_2 L=0.15 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 1270 0 0 {name=l207 lab=NC2}
C {lab_pin.sym} 1030 1300 0 0 {name=l208 lab=G2}
C {lab_pin.sym} 1070 1300 0 0 {name=l209 lab=VSS}
C {lab_pin.sym} 1070 1330 0 0 {name=l210 lab=KC2_2}
C {sky130_fd_pr/nfet_01v8.sym} 1050 1420 0 0 {name=MCC2_2 L=0.45 W=1.0 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 1390 0 0 {name=l211 lab=VSS}
C {lab_pin.sym} 1030 1420 0 0 {name=l212 lab=KC2_2}
C {lab_pin.sym} 1070 1420 0 0 {name=l213 lab=VSS}
C {lab_pin.sym} 1070 1450 0 0 {name=l214 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1300 0 0 {name=MSC2_3 L=0.15 W=0.42 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1270 0 0 {name=l215 lab=NC2}
C {lab_pin.sym} 1180 1300 0 0 {name=l216 lab=G3}
C {lab_pin.sym} 1220 1300 0 0 {name=l217 lab=VSS}
C {lab_pin.sym} 1220 1330 0 0 {name=l218 lab=KC2_3}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1420 0 0 {name=MCC2_3 L=0.45 W=1.0 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1390 0 0 {name=l219 lab=VSS}
C {lab_pin.sym} 1180 1420 0 0 {name=l220 lab=KC2_3}
C {lab_pin.sym} 1220 1420 0 0 {name=l221 lab=VSS}
C {lab_pin.sym} 1220 1450 0 0 {name=l222 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1350 1300 0 0 {name=MSC2_4 L=0.15 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 1270 0 0 {name=l223 lab=NC2}
C {lab_pin.sym} 1330 1300 0 0 {name=l224 lab=G4}
C {lab_pin.sym} 1370 1300 0 0 {name=l225 lab=VSS}
C {lab_pin.sym} 1370 1330 0 0 {name=l226 lab=KC2_4}
C {sky130_fd_pr/nfet_01v8.sym} 1350 1420 0 0 {name=MCC2_4 L=0.45 W=1.0 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 1390 0 0 {name=l227 lab=VSS}
C {lab_pin.sym} 1330 1420 0 0 {name=l228 lab=KC2_4}
C {lab_pin.sym} 1370 1420 0 0 {name=l229 lab=VSS}
C {lab_pin.sym} 1370 1450 0 0 {name=l230 lab=VSS}
C {capa.sym} 810 1560 0 0 {name=Cw_NC2 m=1 value=6f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 810 1530 0 0 {name=l231 lab=NC2}
C {lab_pin.sym} 810 1590 0 0 {name=l232 lab=VSS}
C {capa.sym} 1560 1560 0 0 {name=Cw_NC3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1560 1530 0 0 {name=l233 lab=NC3}
C {lab_pin.sym} 1560 1590 0 0 {name=l234 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2250 1300 0 0 {name=MSC4_0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2270 1270 0 0 {name=l235 lab=NC4}
C {lab_pin.sym} 2230 1300 0 0 {name=l236 lab=G0}
C {lab_pin.sym} 2270 1300 0 0 {name=l237 lab=VSS}
C {lab_pin.sym} 2270 1330 0 0 {name=l238 lab=KC4_0}
C {sky130_fd_pr/nfet_01v8.sym} 2250 1420 0 0 {name=MCC4_0 L=0.3 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2270 1390 0 0 {name=l239 lab=VSS}
C {lab_pin.sym} 2230 1420 0 0 {name=l240 lab=KC4_0}
C {lab_pin.sym} 2270 1420 0 0 {name=l241 lab=VSS}
C {lab_pin.sym} 2270 1450 0 0 {name=l242 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1300 0 0 {name=MSC4_1 L=0.15 W=0.42 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1270 0 0 {name=l243 lab=NC4}
C {lab_pin.sym} 2380 1300 0 0 {name=l244 lab=G1}
C {lab_pin.sym} 2420 1300 0 0 {name=l245 lab=VSS}
C {lab_pin.sym} 2420 1330 0 0 {name=l246 lab=KC4_1}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1420 0 0 {name=MCC4_1 L=0.3 W=1.0 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1390 0 0 {name=l247 lab=VSS}
C {lab_pin.sym} 2380 1420 0 0 {name=l248 lab=KC4_1}
C {lab_pin.sym} 2420 1420 0 0 {name=l249 lab=VSS}
C {lab_pin.sym} 2420 1450 0 0 {name=l250 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2550 1300 0 0 {name=MSC4_2 L=0.15 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2570 1270 0 0 {name=l251 lab=NC4}
C {lab_pin.sym} 2530 1300 0 0 {name=l252 lab=G2}
C {lab_pin.sym} 2570 1300 0 0 {name=l253 lab=VSS}
C {lab_pin.sym} 2570 1330 0 0 {name=l254 lab=KC4_2}
C {sky130_fd_pr/nfet_01v8.sym} 2550 1420 0 0 {name=MCC4_2 L=0.3 W=1.0 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2570 1390 0 0 {name=l255 lab=VSS}
C {lab_pin.sym} 2530 1420 0 0 {name=l256 lab=KC4_2}
C {lab_pin.sym} 2570 1420 0 0 {name=l257 lab=VSS}
C {lab_pin.sym} 2570 1450 0 0 {name=l258 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1300 0 0 {name=MSC4_3 L=0.15 W=0.42 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 1270 0 0 {name=l259 lab=NC4}
C {lab_pin.sym} 2680 1300 0 0 {name=l260 lab=G3}
C {lab_pin.sym} 2720 1300 0 0 {name=l261 lab=VSS}
C {lab_pin.sym} 2720 1330 0 0 {name=l262 lab=KC4_3}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1420 0 0 {name=MCC4_3 L=0.3 W=1.0 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 1390 0 0 {name=l263 lab=VSS}
C {lab_pin.sym} 2680 1420 0 0 {name=l264 lab=KC4_3}
C {lab_pin.sym} 2720 1420 0 0 {name=l265 lab=VSS}
C {lab_pin.sym} 2720 1450 0 0 {name=l266 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2850 1300 0 0 {name=MSC4_4 L=0.15 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2870 1270 0 0 {name=l267 lab=NC4}
C {lab_pin.sym} 2830 1300 0 0 {name=l268 lab=G4}
C {lab_pin.sym} 2870 1300 0 0 {name=l269 lab=VSS}
C {lab_pin.sym} 2870 1330 0 0 {name=l270 lab=KC4_4}
C {sky130_fd_pr/nfet_01v8.sym} 2850 1420 0 0 {name=MCC4_4 L=0.3 W=1.0 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2870 1390 0 0 {name=l271 lab=VSS}
C {lab_pin.sym} 2830 1420 0 0 {name=l272 lab=KC4_4}
C {lab_pin.sym} 2870 1420 0 0 {name=l273 lab=VSS}
C {lab_pin.sym} 2870 1450 0 0 {name=l274 lab=VSS}
C {capa.sym} 2310 1560 0 0 {name=Cw_NC4 m=1 value=6f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2310 1530 0 0 {name=l275 lab=NC4}
C {lab_pin.sym} 2310 1590 0 0 {name=l276 lab=VSS}
C {capa.sym} 3060 1560 0 0 {name=Cw_NC5 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3060 1530 0 0 {name=l277 lab=NC5}
C {lab_pin.sym} 3060 1590 0 0 {name=l278 lab=VSS}
C {capa.sym} 1300 1000 0 0 {name=Cw_OUTB m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1300 970 0 0 {name=l279 lab=OUTB}
C {lab_pin.sym} 1300 1030 0 0 {name=l280 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 2100 0 0 {name=MBI0P L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2070 0 0 {name=l281 lab=VDD}
C {lab_pin.sym} -20 2100 0 0 {name=l282 lab=S0}
C {lab_pin.sym} 20 2100 0 0 {name=l283 lab=VDD}
C {lab_pin.sym} 20 2130 0 0 {name=l284 lab=SB0}
C {sky130_fd_pr/nfet_01v8.sym} 0 2220 0 0 {name=MBI0N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2190 0 0 {name=l285 lab=SB0}
C {lab_pin.sym} -20 2220 0 0 {name=l286 lab=S0}
C {lab_pin.sym} 20 2220 0 0 {name=l287 lab=VSS}
C {lab_pin.sym} 20 2250 0 0 {name=l288 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 150 2100 0 0 {name=MBG0P L=0.15 W=1.0 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 2070 0 0 {name=l289 lab=VDD}
C {lab_pin.sym} 130 2100 0 0 {name=l290 lab=SB0}
C {lab_pin.sym} 170 2100 0 0 {name=l291 lab=VDD}
C {lab_pin.sym} 170 2130 0 0 {name=l292 lab=G0}
C {sky130_fd_pr/nfet_01v8.sym} 150 2220 0 0 {name=MBG0N L=0.15 W=0.42 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 2190 0 0 {name=l293 lab=G0}
C {lab_pin.sym} 130 2220 0 0 {name=l294 lab=SB0}
C {lab_pin.sym} 170 2220 0 0 {name=l295 lab=VSS}
C {lab_pin.sym} 170 2250 0 0 {name=l296 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 2100 0 0 {name=MBI1P L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2070 0 0 {name=l297 lab=VDD}
C {lab_pin.sym} 280 2100 0 0 {name=l298 lab=S1}
C {lab_pin.sym} 320 2100 0 0 {name=l299 lab=VDD}
C {lab_pin.sym} 320 2130 0 0 {name=l300 lab=SB1}
C {sky130_fd_pr/nfet_01v8.sym} 300 2220 0 0 {name=MBI1N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2190 0 0 {name=l301 lab=SB1}
C {lab_pin.sym} 280 2220 0 0 {name=l302 lab=S1}
C {lab_pin.sym} 320 2220 0 0 {name=l303 lab=VSS}
C {lab_pin.sym} 320 2250 0 0 {name=l304 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 450 2100 0 0 {name=MBG1P L=0.15 W=1.0 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 2070 0 0 {name=l305 lab=VDD}
C {lab_pin.sym} 430 2100 0 0 {name=l306 lab=SB1}
C {lab_pin.sym} 470 2100 0 0 {name=l307 lab=VDD}
C {lab_pin.sym} 470 2130 0 0 {name=l308 lab=G1}
C {sky130_fd_pr/nfet_01v8.sym} 450 2220 0 0 {name=MBG1N L=0.15 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 2190 0 0 {name=l309 lab=G1}
C {lab_pin.sym} 430 2220 0 0 {name=l310 lab=SB1}
C {lab_pin.sym} 470 2220 0 0 {name=l311 lab=VSS}
C {lab_pin.sym} 470 2250 0 0 {name=l312 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 2100 0 0 {name=MBI2P L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2070 0 0 {name=l313 lab=VDD}
C {lab_pin.sym} 580 2100 0 0 {name=l314 lab=S2}
C {lab_pin.sym} 620 2100 0 0 {name=l315 lab=VDD}
C {lab_pin.sym} 620 2130 0 0 {name=l316 lab=SB2}
C {sky130_fd_pr/nfet_01v8.sym} 600 2220 0 0 {name=MBI2N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2190 0 0 {name=l317 lab=SB2}
C {lab_pin.sym} 580 2220 0 0 {name=l318 lab=S2}
C {lab_pin.sym} 620 2220 0 0 {name=l319 lab=VSS}
C {lab_pin.sym} 620 2250 0 0 {name=l320 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 750 2100 0 0 {name=MBG2P L=0.15 W=1.0 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 2070 0 0 {name=l321 lab=VDD}
C {lab_pin.sym} 730 2100 0 0 {name=l322 lab=SB2}
C {lab_pin.sym} 770 2100 0 0 {name=l323 lab=VDD}
C {lab_pin.sym} 770 2130 0 0 {name=l324 lab=G2}
C {sky130_fd_pr/nfet_01v8.sym} 750 2220 0 0 {name=MBG2N L=0.15 W=0.42 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 2190 0 0 {name=l325 lab=G2}
C {lab_pin.sym} 730 2220 0 0 {name=l326 lab=SB2}
C {lab_pin.sym} 770 2220 0 0 {name=l327 lab=VSS}
C {lab_pin.sym} 770 2250 0 0 {name=l328 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 2100 0 0 {name=MBI3P L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2070 0 0 {name=l329 lab=VDD}
C {lab_pin.sym} 880 2100 0 0 {name=l330 lab=S3}
C {lab_pin.sym} 920 2100 0 0 {name=l331 lab=VDD}
C {lab_pin.sym} 920 2130 0 0 {name=l332 lab=SB3}
C {sky130_fd_pr/nfet_01v8.sym} 900 2220 0 0 {name=MBI3N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2190 0 0 {name=l333 lab=SB3}
C {lab_pin.sym} 880 2220 0 0 {name=l334 lab=S3}
C {lab_pin.sym} 920 2220 0 0 {name=l335 lab=VSS}
C {lab_pin.sym} 920 2250 0 0 {name=l336 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1050 2100 0 0 {name=MBG3P L=0.15 W=1.0 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 2070 0 0 {name=l337 lab=VDD}
C {lab_pin.sym} 1030 2100 0 0 {name=l338 lab=SB3}
C {lab_pin.sym} 1070 2100 0 0 {name=l339 lab=VDD}
C {lab_pin.sym} 1070 2130 0 0 {name=l340 lab=G3}
C {sky130_fd_pr/nfet_01v8.sym} 1050 2220 0 0 {name=MBG3N L=0.15 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 2190 0 0 {name=l341 lab=G3}
C {lab_pin.sym} 1030 2220 0 0 {name=l342 lab=SB3}
C {lab_pin.sym} 1070 2220 0 0 {name=l343 lab=VSS}
C {lab_pin.sym} 1070 2250 0 0 {name=l344 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2100 0 0 {name=MBI4P L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2070 0 0 {name=l345 lab=VDD}
C {lab_pin.sym} 1180 2100 0 0 {name=l346 lab=S4}
C {lab_pin.sym} 1220 2100 0 0 {name=l347 lab=VDD}
C {lab_pin.sym} 1220 2130 0 0 {name=l348 lab=SB4}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2220 0 0 {name=MBI4N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2190 0 0 {name=l349 lab=SB4}
C {lab_pin.sym} 1180 2220 0 0 {name=l350 lab=S4}
C {lab_pin.sym} 1220 2220 0 0 {name=l351 lab=VSS}
C {lab_pin.sym} 1220 2250 0 0 {name=l352 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1350 2100 0 0 {name=MBG4P L=0.15 W=1.0 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 2070 0 0 {name=l353 lab=VDD}
C {lab_pin.sym} 1330 2100 0 0 {name=l354 lab=SB4}
C {lab_pin.sym} 1370 2100 0 0 {name=l355 lab=VDD}
C {lab_pin.sym} 1370 2130 0 0 {name=l356 lab=G4}
C {sky130_fd_pr/nfet_01v8.sym} 1350 2220 0 0 {name=MBG4N L=0.15 W=0.42 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 2190 0 0 {name=l357 lab=G4}
C {lab_pin.sym} 1330 2220 0 0 {name=l358 lab=SB4}
C {lab_pin.sym} 1370 2220 0 0 {name=l359 lab=VSS}
C {lab_pin.sym} 1370 2250 0 0 {name=l360 lab=VSS}
C {ipin.sym} -400 -560 0 0 {name=p1 lab=IN}
C {ipin.sym} -400 -520 0 0 {name=p2 lab=INB}
C {ipin.sym} -400 -480 0 0 {name=p3 lab=S4}
C {ipin.sym} -400 -440 0 0 {name=p4 lab=S3}
C {ipin.sym} -400 -400 0 0 {name=p5 lab=S2}
C {ipin.sym} -400 -360 0 0 {name=p6 lab=S1}
C {ipin.sym} -400 -320 0 0 {name=p7 lab=S0}
C {opin.sym} -400 -280 0 0 {name=p8 lab=OUT}
C {opin.sym} -400 -240 0 0 {name=p9 lab=OUTB}
C {iopin.sym} -400 -200 0 0 {name=p10 lab=VDD}
C {iopin.sym} -400 -160 0 0 {name=p11 lab=VSS}
