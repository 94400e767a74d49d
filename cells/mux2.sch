v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mux2: two-input multiplexer, Y = S ? B : A. Ports A B S Y VDD VSS.
sb = not S (MN1/MP1, n 0.42 / p 0.84). Two clocked (tri-state) inverters share node x:
A side MP2 (gate A) - MP3 (gate S) - x - MN3 (gate sb) - MN2 (gate A), on while S = 0;
B side MP4 (gate B) - MP5 (gate sb) - x - MN5 (gate S) - MN4 (gate B), on while S = 1.
The select devices sit next to x so an off branch adds little capacitance to x. Output
inverter MN6/MP6 restores Y = not x. Sizes (L 0.15 um): stacked nfets 0.64 um and stacked pfets
1.26 um (a stack of two acts as half the width, so x sees about the inv cell's drive); output
inverter n 0.5 / p 1.2 as the inv cell, to drive a flop D input plus wire. A and B inputs are
about 2.2 fF each, S about 4 fF.
Cw_Y: estimated wire load 1 fF = about 5 um of metal 1-2 at 0.2 fF/um (to the flop beside it).} -300 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MP1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=S}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=sb}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=sb}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=S}
C {lab_pin.sym} 20 230 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MP2 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -230 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 180 -200 0 0 {name=l10 lab=A}
C {lab_pin.sym} 220 -170 0 0 {name=l11 lab=tap}
C {lab_pin.sym} 220 -200 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=MP3 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l13 lab=tap}
C {lab_pin.sym} 380 -200 0 0 {name=l14 lab=S}
C {lab_pin.sym} 420 -170 0 0 {name=l15 lab=x}
C {lab_pin.sym} 420 -200 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MN3 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l17 lab=x}
C {lab_pin.sym} 380 200 0 0 {name=l18 lab=sb}
C {lab_pin.sym} 420 230 0 0 {name=l19 lab=tan}
C {lab_pin.sym} 420 200 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MN2 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l21 lab=tan}
C {lab_pin.sym} 180 200 0 0 {name=l22 lab=A}
C {lab_pin.sym} 220 230 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 220 200 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=MP4 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 580 -200 0 0 {name=l26 lab=B}
C {lab_pin.sym} 620 -170 0 0 {name=l27 lab=tbp}
C {lab_pin.sym} 620 -200 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=MP5 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=l29 lab=tbp}
C {lab_pin.sym} 780 -200 0 0 {name=l30 lab=sb}
C {lab_pin.sym} 820 -170 0 0 {name=l31 lab=x}
C {lab_pin.sym} 820 -200 0 0 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MN5 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l33 lab=x}
C {lab_pin.sym} 780 200 0 0 {name=l34 lab=S}
C {lab_pin.sym} 820 230 0 0 {name=l35 lab=tbn}
C {lab_pin.sym} 820 200 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MN4 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l37 lab=tbn}
C {lab_pin.sym} 580 200 0 0 {name=l38 lab=B}
C {lab_pin.sym} 620 230 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 620 200 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=MP6 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 980 -200 0 0 {name=l42 lab=x}
C {lab_pin.sym} 1020 -170 0 0 {name=l43 lab=Y}
C {lab_pin.sym} 1020 -200 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MN6 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l45 lab=Y}
C {lab_pin.sym} 980 200 0 0 {name=l46 lab=x}
C {lab_pin.sym} 1020 230 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1020 200 0 0 {name=l48 lab=VSS}
C {capa.sym} 1200 0 0 0 {name=Cw_Y m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 -30 0 0 {name=l49 lab=Y}
C {lab_pin.sym} 1200 30 0 0 {name=l50 lab=VSS}
C {ipin.sym} -200 -600 0 0 {name=p1 lab=A}
C {ipin.sym} -200 -560 0 0 {name=p2 lab=B}
C {ipin.sym} -200 -520 0 0 {name=p3 lab=S}
C {opin.sym} 200 -600 0 0 {name=p4 lab=Y}
C {iopin.sym} 200 -560 0 0 {name=p5 lab=VDD}
C {iopin.sym} 200 -520 0 0 {name=p6 lab=VSS}
