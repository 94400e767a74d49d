v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nor2: static CMOS two-input NOR, Y = not (A or B). Ports A B Y VDD VSS.
Pull-up: two series pfets (MP1 gate A at VDD, MP2 gate B at Y), 2.5 um each; pull-down: two
parallel nfets 0.84 um. L 0.15 um. The series pair acts as one 1.25 um pfet against one
0.84 um nfet; the rise stays the slower edge (about 130 ps against 80 ps at tt with its load).
Sized to drive the load-select line of four mux2 cells (about 16 fF with wire) on a full-period
path, within 150 ps at the slow corner; its input is about 4 fF.
Cw_Y: estimated wire load 3 fF = about 15 um of metal 1-2 at 0.2 fF/um (the select line runs past
four mux cells).} -300 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MP1 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=t}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MP2 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -230 0 0 {name=l5 lab=t}
C {lab_pin.sym} 180 -200 0 0 {name=l6 lab=B}
C {lab_pin.sym} 220 -170 0 0 {name=l7 lab=Y}
C {lab_pin.sym} 220 -200 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l9 lab=Y}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=A}
C {lab_pin.sym} 20 230 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MN2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l13 lab=Y}
C {lab_pin.sym} 180 200 0 0 {name=l14 lab=B}
C {lab_pin.sym} 220 230 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 220 200 0 0 {name=l16 lab=VSS}
C {capa.sym} 400 0 0 0 {name=Cw_Y m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 -30 0 0 {name=l17 lab=Y}
C {lab_pin.sym} 400 30 0 0 {name=l18 lab=VSS}
C {ipin.sym} -200 -500 0 0 {name=p1 lab=A}
C {ipin.sym} -200 -460 0 0 {name=p2 lab=B}
C {opin.sym} 200 -500 0 0 {name=p3 lab=Y}
C {iopin.sym} 200 -460 0 0 {name=p4 lab=VDD}
C {iopin.sym} 200 -420 0 0 {name=p5 lab=VSS}
