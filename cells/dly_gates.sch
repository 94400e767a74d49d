v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dly_gates: the gate buffers of the delay cell's switches, one a bit (cells/dly_gates.md).
Ports S4 S3 S2 S1 S0 G4 G3 G2 G1 G0 VDD VSS. Gk = Sk, through two inverters.
MIk: the input inverter, Wp 1 / Wn 0.42, L 0.15: each S pin sees one small gate.
MGk: the same inverter at mult 2^k (1, 2, 4, 8, 16), one unit per four switch branches of bit k (bit k has
2^(k+1) units in each of the two chains), so every branch sees about the same drive, and a switching node
cannot kick the S line of another bit.} -300 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MI4P L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -90 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -60 0 0 {name=l2 lab=S4}
C {lab_pin.sym} 20 -60 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -30 0 0 {name=l4 lab=SB4}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MI4N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l5 lab=SB4}
C {lab_pin.sym} -20 60 0 0 {name=l6 lab=S4}
C {lab_pin.sym} 20 60 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 90 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 150 -60 0 0 {name=MG4P L=0.15 W=1.0 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 -90 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 130 -60 0 0 {name=l10 lab=SB4}
C {lab_pin.sym} 170 -60 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 170 -30 0 0 {name=l12 lab=G4}
C {sky130_fd_pr/nfet_01v8.sym} 150 60 0 0 {name=MG4N L=0.15 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 30 0 0 {name=l13 lab=G4}
C {lab_pin.sym} 130 60 0 0 {name=l14 lab=SB4}
C {lab_pin.sym} 170 60 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 170 90 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -60 0 0 {name=MI3P L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -90 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 280 -60 0 0 {name=l18 lab=S3}
C {lab_pin.sym} 320 -60 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 320 -30 0 0 {name=l20 lab=SB3}
C {sky130_fd_pr/nfet_01v8.sym} 300 60 0 0 {name=MI3N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l21 lab=SB3}
C {lab_pin.sym} 280 60 0 0 {name=l22 lab=S3}
C {lab_pin.sym} 320 60 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 320 90 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 450 -60 0 0 {name=MG3P L=0.15 W=1.0 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 -90 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 430 -60 0 0 {name=l26 lab=SB3}
C {lab_pin.sym} 470 -60 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 470 -30 0 0 {name=l28 lab=G3}
C {sky130_fd_pr/nfet_01v8.sym} 450 60 0 0 {name=MG3N L=0.15 W=0.42 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 30 0 0 {name=l29 lab=G3}
C {lab_pin.sym} 430 60 0 0 {name=l30 lab=SB3}
C {lab_pin.sym} 470 60 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 470 90 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -60 0 0 {name=MI2P L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -90 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 580 -60 0 0 {name=l34 lab=S2}
C {lab_pin.sym} 620 -60 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 620 -30 0 0 {name=l36 lab=SB2}
C {sky130_fd_pr/nfet_01v8.sym} 600 60 0 0 {name=MI2N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l37 lab=SB2}
C {lab_pin.sym} 580 60 0 0 {name=l38 lab=S2}
C {lab_pin.sym} 620 60 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 620 90 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 750 -60 0 0 {name=MG2P L=0.15 W=1.0 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 -90 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 730 -60 0 0 {name=l42 lab=SB2}
C {lab_pin.sym} 770 -60 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 770 -30 0 0 {name=l44 lab=G2}
C {sky130_fd_pr/nfet_01v8.sym} 750 60 0 0 {name=MG2N L=0.15 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 30 0 0 {name=l45 lab=G2}
C {lab_pin.sym} 730 60 0 0 {name=l46 lab=SB2}
C {lab_pin.sym} 770 60 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 770 90 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 -60 0 0 {name=MI1P L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -90 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 880 -60 0 0 {name=l50 lab=S1}
C {lab_pin.sym} 920 -60 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 920 -30 0 0 {name=l52 lab=SB1}
C {sky130_fd_pr/nfet_01v8.sym} 900 60 0 0 {name=MI1N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 30 0 0 {name=l53 lab=SB1}
C {lab_pin.sym} 880 60 0 0 {name=l54 lab=S1}
C {lab_pin.sym} 920 60 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 920 90 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1050 -60 0 0 {name=MG1P L=0.15 W=1.0 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 -90 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 1030 -60 0 0 {name=l58 lab=SB1}
C {lab_pin.sym} 1070 -60 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 1070 -30 0 0 {name=l60 lab=G1}
C {sky130_fd_pr/nfet_01v8.sym} 1050 60 0 0 {name=MG1N L=0.15 W=0.42 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 30 0 0 {name=l61 lab=G1}
C {lab_pin.sym} 1030 60 0 0 {name=l62 lab=SB1}
C {lab_pin.sym} 1070 60 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1070 90 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -60 0 0 {name=MI0P L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -90 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 1180 -60 0 0 {name=l66 lab=S0}
C {lab_pin.sym} 1220 -60 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 1220 -30 0 0 {name=l68 lab=SB0}
C {sky130_fd_pr/nfet_01v8.sym} 1200 60 0 0 {name=MI0N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l69 lab=SB0}
C {lab_pin.sym} 1180 60 0 0 {name=l70 lab=S0}
C {lab_pin.sym} 1220 60 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1220 90 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1350 -60 0 0 {name=MG0P L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 -90 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 1330 -60 0 0 {name=l74 lab=SB0}
C {lab_pin.sym} 1370 -60 0 0 {name=l75 lab=VDD}
C {lab_pin.sym} 1370 -30 0 0 {name=l76 lab=G0}
C {sky130_fd_pr/nfet_01v8.sym} 1350 60 0 0 {name=MG0N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 30 0 0 {name=l77 lab=G0}
C {lab_pin.sym} 1330 60 0 0 {name=l78 lab=SB0}
C {lab_pin.sym} 1370 60 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 1370 90 0 0 {name=l80 lab=VSS}
C {ipin.sym} -300 -280 0 0 {name=p1 lab=S4}
C {ipin.sym} -300 -240 0 0 {name=p2 lab=S3}
C {ipin.sym} -300 -200 0 0 {name=p3 lab=S2}
C {ipin.sym} -300 -160 0 0 {name=p4 lab=S1}
C {ipin.sym} -300 -120 0 0 {name=p5 lab=S0}
C {opin.sym} -200 -280 0 0 {name=p6 lab=G4}
C {opin.sym} -200 -240 0 0 {name=p7 lab=G3}
C {opin.sym} -200 -200 0 0 {name=p8 lab=G2}
C {opin.sym} -200 -160 0 0 {name=p9 lab=G1}
C {opin.sym} -200 -120 0 0 {name=p10 lab=G0}
C {iopin.sym} -200 -80 0 0 {name=p11 lab=VDD}
C {iopin.sym} -200 -40 0 0 {name=p12 lab=VSS}
