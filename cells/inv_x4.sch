v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {inv_x4: CMOS inverter, four times the inv cell, Y = not A. Ports A Y VDD VSS.
Sizes: Wn 2.0 um / Wp 4.8 um in two fingers each (nf=2, 1.0 / 2.4 um a finger), L 0.15 um.
Same 2.4 p/n ratio as inv for equal edges; four times the drive to take a block output
(15 fF of predriver input plus wire) or a local clock net of eight flop clock inputs
(about 20 fF) with edges near 50 ps at the slow corner. Input capacitance about 9 fF.
Cw_Y: estimated wire load 2 fF = about 10 um of metal 1-2 at 0.2 fF/um (the net leaves the cell
towards a block pin or a row of flops).} -300 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -40 0 0 {name=M2 L=0.15 W=4.8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 40 0 0 {name=M1 L=0.15 W=2.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -70 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -40 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} -20 -40 0 0 {name=l3 lab=A}
C {lab_pin.sym} 20 -10 0 0 {name=l4 lab=Y}
C {lab_pin.sym} 20 10 0 0 {name=l5 lab=Y}
C {lab_pin.sym} -20 40 0 0 {name=l6 lab=A}
C {lab_pin.sym} 20 40 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 70 0 0 {name=l8 lab=VSS}
C {capa.sym} 100 0 0 0 {name=Cw_Y m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 100 -30 0 0 {name=l9 lab=Y}
C {lab_pin.sym} 100 30 0 0 {name=l10 lab=VSS}
C {ipin.sym} -200 -100 0 0 {name=p1 lab=A}
C {opin.sym} 200 -100 0 0 {name=p2 lab=Y}
C {iopin.sym} 200 -60 0 0 {name=p3 lab=VDD}
C {iopin.sym} 200 -20 0 0 {name=p4 lab=VSS}
