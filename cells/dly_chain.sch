v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dly_chain: one phase of the delay cell, IN -> OUT delayed by the code on G4..G0 (cells/dly_chain.md).
Ports IN OUT G4 G3 G2 G1 G0 VDD VSS.
XS[1:8]: eight loaded stages (cells/dly_stage.sch), IN -> N1 -> N2 ... -> N8; each carries bits 4, 3, 2
at 4, 2, 1 units on its node.
XB1[1:4]: bit 1, one unit (cells/dly_unit.sch) on each of N2, N3, N6, N7; XB0[1:2]: bit 0, one on N4, N5.
So every bit has as many units on the nodes in phase with IN (N2, N4, N6, N8) as on those in antiphase
(N1, N3, N5, N7): each bit slows both output edges alike, and OUT keeps IN's duty cycle. 62 units.
MAP / MAN: clk_buf's stage 1, Wp 2.5 / Wn 1, N8 -> N9 (N9 unloaded, so that the last stage gets a sharp edge).
MBP / MBN: clk_buf's stage 2, Wp 7.5 / Wn 3, two fingers, N9 -> OUT, into the slicer clocks. L 0.15.
Cw_OUT: estimated wire load on OUT, 2 fF (about 10 um to the slicer clock pins at 0.2 fF/um).} -300 -480 0 0 0.25 0.25 {}
C {dly_stage.sym} 0 0 0 0 {name=XS[1:8]}
C {lab_pin.sym} -80 -40 0 0 {name=l1 lab=IN,N1,N2,N3,N4,N5,N6,N7}
C {lab_pin.sym} 80 -40 0 1 {name=l2 lab=N1,N2,N3,N4,N5,N6,N7,N8}
C {lab_pin.sym} -80 -20 0 0 {name=l3 lab=G4}
C {lab_pin.sym} -80 0 0 0 {name=l4 lab=G3}
C {lab_pin.sym} -80 20 0 0 {name=l5 lab=G2}
C {lab_pin.sym} 80 40 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} -80 40 0 0 {name=l7 lab=VSS}
C {dly_unit.sym} 0 200 0 0 {name=XB1[1:4]}
C {lab_pin.sym} -80 180 0 0 {name=l8 lab=N2,N3,N6,N7}
C {lab_pin.sym} -80 200 0 0 {name=l9 lab=G1}
C {lab_pin.sym} -80 220 0 0 {name=l10 lab=VSS}
C {dly_unit.sym} 0 320 0 0 {name=XB0[1:2]}
C {lab_pin.sym} -80 300 0 0 {name=l11 lab=N4,N5}
C {lab_pin.sym} -80 320 0 0 {name=l12 lab=G0}
C {lab_pin.sym} -80 340 0 0 {name=l13 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -60 0 0 {name=MAP L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -90 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 280 -60 0 0 {name=l15 lab=N8}
C {lab_pin.sym} 320 -60 0 0 {name=l16 lab=VDD}
C {lab_pin.sym} 320 -30 0 0 {name=l17 lab=N9}
C {sky130_fd_pr/nfet_01v8.sym} 300 60 0 0 {name=MAN L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l18 lab=N9}
C {lab_pin.sym} 280 60 0 0 {name=l19 lab=N8}
C {lab_pin.sym} 320 60 0 0 {name=l20 lab=VSS}
C {lab_pin.sym} 320 90 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 -60 0 0 {name=MBP L=0.15 W=7.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -90 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} 480 -60 0 0 {name=l23 lab=N9}
C {lab_pin.sym} 520 -60 0 0 {name=l24 lab=VDD}
C {lab_pin.sym} 520 -30 0 0 {name=l25 lab=OUT}
C {sky130_fd_pr/nfet_01v8.sym} 500 60 0 0 {name=MBN L=0.15 W=3.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 30 0 0 {name=l26 lab=OUT}
C {lab_pin.sym} 480 60 0 0 {name=l27 lab=N9}
C {lab_pin.sym} 520 60 0 0 {name=l28 lab=VSS}
C {lab_pin.sym} 520 90 0 0 {name=l29 lab=VSS}
C {capa.sym} 650 0 0 0 {name=Cw_OUT m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 650 -30 0 0 {name=l30 lab=OUT}
C {lab_pin.sym} 650 30 0 0 {name=l31 lab=VSS}
C {ipin.sym} -300 -240 0 0 {name=p1 lab=IN}
C {opin.sym} -200 -240 0 0 {name=p2 lab=OUT}
C {ipin.sym} -300 -200 0 0 {name=p3 lab=G4}
C {ipin.sym} -300 -160 0 0 {name=p4 lab=G3}
C {ipin.sym} -300 -120 0 0 {name=p5 lab=G2}
C {ipin.sym} -300 -80 0 0 {name=p6 lab=G1}
C {ipin.sym} -300 -40 0 0 {name=p7 lab=G0}
C {iopin.sym} -200 -200 0 0 {name=p8 lab=VDD}
C {iopin.sym} -200 -160 0 0 {name=p9 lab=VSS}
