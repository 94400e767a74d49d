v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dly_unit: one switched-capacitor unit of the delay cell (cells/dly_unit.md). Ports N G VSS.
MS: nfet switch W 0.42 L 0.15 from the loaded node N to the branch node K, gate G (a bit's gate line).
MC: NMOS gate capacitor W 0.42 L 0.66, gate on K, source, drain and body at VSS.
The switch passes N only up to VDD - Vtn and the capacitor's channel forms only above Vtn, so a unit
loads N in a window around the 50 % point of its edge (cells/dly_cell.md).
Used at mult 1 in dly_chain for bits 1 and 0; dly_stage holds the same branch at mult 4, 2 and 1.} -300 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -60 0 0 {name=MS L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -90 0 0 {name=l1 lab=N}
C {lab_pin.sym} -20 -60 0 0 {name=l2 lab=G}
C {lab_pin.sym} 20 -60 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 -30 0 0 {name=l4 lab=K}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MC L=0.66 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} -20 60 0 0 {name=l6 lab=K}
C {lab_pin.sym} 20 60 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 90 0 0 {name=l8 lab=VSS}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=N}
C {ipin.sym} -200 -160 0 0 {name=p2 lab=G}
C {iopin.sym} -200 -120 0 0 {name=p3 lab=VSS}
