v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dly_stage: one loaded stage of the delay chain (cells/dly_stage.md). Ports A Y G4 G3 G2 VDD VSS.
MP / MN: a small inverter A -> Y at clk_buf's stage-1 ratio, Wp 1.2 / Wn 0.5, L 0.15: the energy of a
picosecond of added delay is the current of the stage that drives the loaded node, so it is small.
On Y, the bank of bits 4, 3 and 2: a unit branch each (nfet switch W 0.42 L 0.15, gate Gk, in series
with an NMOS gate capacitor W 0.42 L 0.66 on VSS; cells/dly_unit.sch) at mult 4, 2 and 1.
Bits 1 and 0 are not here: dly_chain puts their units on some of its nodes only.
Cw_Y: estimated wire load on Y, 1.5 fF (about 7 um of metal 1-2 at 0.2 fF/um).} -300 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MP L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -90 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -60 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 -60 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -30 0 0 {name=l4 lab=Y}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l5 lab=Y}
C {lab_pin.sym} -20 60 0 0 {name=l6 lab=A}
C {lab_pin.sym} 20 60 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 90 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MS4 L=0.15 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l9 lab=Y}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=G4}
C {lab_pin.sym} 220 0 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 220 30 0 0 {name=l12 lab=K4}
C {sky130_fd_pr/nfet_01v8.sym} 200 120 0 0 {name=MC4 L=0.66 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 90 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} 180 120 0 0 {name=l14 lab=K4}
C {lab_pin.sym} 220 120 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 220 150 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 350 0 0 0 {name=MS3 L=0.15 W=0.42 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 370 -30 0 0 {name=l17 lab=Y}
C {lab_pin.sym} 330 0 0 0 {name=l18 lab=G3}
C {lab_pin.sym} 370 0 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 370 30 0 0 {name=l20 lab=K3}
C {sky130_fd_pr/nfet_01v8.sym} 350 120 0 0 {name=MC3 L=0.66 W=0.42 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 370 90 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 330 120 0 0 {name=l22 lab=K3}
C {lab_pin.sym} 370 120 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 370 150 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MS2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l25 lab=Y}
C {lab_pin.sym} 480 0 0 0 {name=l26 lab=G2}
C {lab_pin.sym} 520 0 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 520 30 0 0 {name=l28 lab=K2}
C {sky130_fd_pr/nfet_01v8.sym} 500 120 0 0 {name=MC2 L=0.66 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 90 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 480 120 0 0 {name=l30 lab=K2}
C {lab_pin.sym} 520 120 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 520 150 0 0 {name=l32 lab=VSS}
C {capa.sym} 650 0 0 0 {name=Cw_Y m=1 value=1.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 650 -30 0 0 {name=l33 lab=Y}
C {lab_pin.sym} 650 30 0 0 {name=l34 lab=VSS}
C {ipin.sym} -200 -240 0 0 {name=p1 lab=A}
C {opin.sym} -100 -240 0 0 {name=p2 lab=Y}
C {ipin.sym} -200 -200 0 0 {name=p3 lab=G4}
C {ipin.sym} -200 -160 0 0 {name=p4 lab=G3}
C {ipin.sym} -200 -120 0 0 {name=p5 lab=G2}
C {iopin.sym} -100 -200 0 0 {name=p6 lab=VDD}
C {iopin.sym} -100 -160 0 0 {name=p7 lab=VSS}
