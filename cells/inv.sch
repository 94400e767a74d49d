v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {inv: static CMOS inverter, Y = not A. Ports A Y VDD VSS.
Sizes: Wn 0.5 um / Wp 1.2 um, L 0.15 um (minimum). Wp/Wn = 2.4 roughly
matches the hole/electron drive ratio of the kit's standard-Vt devices so the
rise and fall delays are about equal (symmetric clock edges when it buffers
CK). Input capacitance about 2.3 fF. Used as the general small inverter of the
digital leaves (flop clock phases, latch feedback drive, dividers).
Cw_Y: estimated wire load on Y, 1 fF = about 5 um of metal 1-2 at 0.2 fF/um
(a local connection to the next gate).} -300 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -40 0 0 {name=M2 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 40 0 0 {name=M1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -70 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -40 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} -20 -40 0 0 {name=l3 lab=A}
C {lab_pin.sym} 20 -10 0 0 {name=l4 lab=Y}
C {lab_pin.sym} 20 10 0 0 {name=l5 lab=Y}
C {lab_pin.sym} -20 40 0 0 {name=l6 lab=A}
C {lab_pin.sym} 20 40 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 70 0 0 {name=l8 lab=VSS}
C {capa.sym} 100 0 0 0 {name=Cw_Y m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 100 -30 0 0 {name=l9 lab=Y}
C {lab_pin.sym} 100 30 0 0 {name=l10 lab=VSS}
C {ipin.sym} -200 -100 0 0 {name=p1 lab=A}
C {opin.sym} 200 -100 0 0 {name=p2 lab=Y}
C {iopin.sym} 200 -60 0 0 {name=p3 lab=VDD}
C {iopin.sym} 200 -20 0 0 {name=p4 lab=VSS}
