v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clk_buf: receiver clock buffer stage, Y = A (two inverters). Ports A Y VDD VSS.
Stage 1 (M1/M2): Wn 1 / Wp 2.5 um, L 0.15: a small input (4.3 fF at tt and ss), so one stage can drive several others
and the 16 bits' delay-cell inputs without loading the trunk much.
Stage 2 (M3/M4): Wn 3 / Wp 7.5 um (two fingers each), fan-out 3 from stage 1; it drives about 50 fF: four dly_cell inputs
plus a quarter of a 130 fF clock trunk (the last level of netlists/grs_rx_clk.spice). There, from a 40 ps edge behind
50 ohm: 108 / 113 ps rising / falling at tt, 135 / 139 ps at ss (output 10-90 % 100 / 80 ps at tt).
Wp 2.5 in stage 1: dly_cell copies these four devices and sizes exactly, so its insertion delay tracks this stage over
supply and temperature; in its loaded chain Wp 2.75 left the last A node stuck at ss, code 31 (four-copy prototype), so 2.5.
Cw_Y: estimated wire load on Y, 2 fF = about 10 um of metal 1-2 at 0.2 fF/um (the local connection to the trunk or
the next stage; the trunk itself is counted one level up).
Figures (schematic) and the run that made them: cells/clk_buf.md.} -420 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=M2 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -90 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -60 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} -20 -60 0 0 {name=l3 lab=A}
C {lab_pin.sym} 20 -30 0 0 {name=l4 lab=AB}
C {lab_pin.sym} 20 30 0 0 {name=l5 lab=AB}
C {lab_pin.sym} -20 60 0 0 {name=l6 lab=A}
C {lab_pin.sym} 20 60 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 90 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -60 0 0 {name=M4 L=0.15 W=7.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=M3 L=0.15 W=3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -90 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 220 -60 0 0 {name=l12 lab=VDD}
C {lab_pin.sym} 180 -60 0 0 {name=l13 lab=AB}
C {lab_pin.sym} 220 -30 0 0 {name=l14 lab=Y}
C {lab_pin.sym} 220 30 0 0 {name=l15 lab=Y}
C {lab_pin.sym} 180 60 0 0 {name=l16 lab=AB}
C {lab_pin.sym} 220 60 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 220 90 0 0 {name=l18 lab=VSS}
C {capa.sym} 400 0 0 0 {name=Cw_Y m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 -30 0 0 {name=l21 lab=Y}
C {lab_pin.sym} 400 30 0 0 {name=l22 lab=VSS}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=A}
C {opin.sym} 300 -200 0 0 {name=p2 lab=Y}
C {iopin.sym} 300 -160 0 0 {name=p3 lab=VDD}
C {iopin.sym} 300 -120 0 0 {name=p4 lab=VSS}
