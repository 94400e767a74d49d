v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dff: positive-edge master-slave D flop without reset, for storage that runs at 250 MHz.
Ports D CK Q QB VDD VSS. Q takes D on CK rising; QB = not Q. No reset: the cell is for bits that are
overwritten each byte (the byte registers of ser8to2 and des2to8, des2to8's pair flops).
Local clock: CK -> ckn (MN1/MP1) -> ckp (MN2/MP2).
Master: TG1 (MN3 gate ckn, MP3 gate ckp: on while CK is low) writes m; m2 = not m (MN4/MP4);
keeper tri-inverter m2 -> m on CK high (MP5 MP6 MN6 MN5).
Slave: TG2 (MN7 gate ckp, MP7 gate ckn: on while CK is high) writes s from m2; s2 = not s (MN8/MP8);
keeper tri-inverter s2 -> s on CK low (MP9 MP10 MN10 MN9). Q = not s (MN11/MP11), QB = not s2 (MN12/MP12).
Sizes (L 0.15 um everywhere), smaller than dff_r's because these flops see 250 MHz and paths of 1 ns or more:
clock inverters n 0.42 / p 0.64 (each drives four minimum TG or keeper gates and the next inverter, about
3 fF); TG1 and both keepers minimum 0.42 um; m2 inverter n 0.64 / p 1.26 and TG2 n 0.64 / p 0.84 charge the
slave node s (s2 inverter, keeper, Q inverter, about 4 fF) without the charge sharing that dff_r's first
sizes showed (docs/notes/dig-flop-slave-charge-sharing.md); s2 inverter n 0.42 / p 0.84; Q inverter as inv
(n 0.5 / p 1.2: one or two flop D inputs or a block output of 5 fF); QB inverter n 0.42 / p 0.84 (light loads).
Cw_Q, Cw_QB: estimated wire load 1 fF each, about 5 um of metal 1-2 at 0.2 fF/um.} -200 -1000 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MP1 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=CK}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=ckn}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=ckn}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=CK}
C {lab_pin.sym} 20 230 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MP2 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -230 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 180 -200 0 0 {name=l10 lab=ckn}
C {lab_pin.sym} 220 -170 0 0 {name=l11 lab=ckp}
C {lab_pin.sym} 220 -200 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l13 lab=ckp}
C {lab_pin.sym} 180 200 0 0 {name=l14 lab=ckn}
C {lab_pin.sym} 220 230 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 220 200 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=MP3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l17 lab=D}
C {lab_pin.sym} 380 -200 0 0 {name=l18 lab=ckp}
C {lab_pin.sym} 420 -170 0 0 {name=l19 lab=m}
C {lab_pin.sym} 420 -200 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MN3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l21 lab=D}
C {lab_pin.sym} 380 200 0 0 {name=l22 lab=ckn}
C {lab_pin.sym} 420 230 0 0 {name=l23 lab=m}
C {lab_pin.sym} 420 200 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=MP4 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 580 -200 0 0 {name=l26 lab=m}
C {lab_pin.sym} 620 -170 0 0 {name=l27 lab=m2}
C {lab_pin.sym} 620 -200 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MN4 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l29 lab=m2}
C {lab_pin.sym} 580 200 0 0 {name=l30 lab=m}
C {lab_pin.sym} 620 230 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 620 200 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=MP5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 780 -200 0 0 {name=l34 lab=m2}
C {lab_pin.sym} 820 -170 0 0 {name=l35 lab=k1}
C {lab_pin.sym} 820 -200 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=MP6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 0 {name=l37 lab=k1}
C {lab_pin.sym} 980 -200 0 0 {name=l38 lab=ckn}
C {lab_pin.sym} 1020 -170 0 0 {name=l39 lab=m}
C {lab_pin.sym} 1020 -200 0 0 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MN6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l41 lab=m}
C {lab_pin.sym} 980 200 0 0 {name=l42 lab=ckp}
C {lab_pin.sym} 1020 230 0 0 {name=l43 lab=k2}
C {lab_pin.sym} 1020 200 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MN5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l45 lab=k2}
C {lab_pin.sym} 780 200 0 0 {name=l46 lab=m2}
C {lab_pin.sym} 820 230 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 820 200 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=MP7 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 0 {name=l49 lab=m2}
C {lab_pin.sym} 1180 -200 0 0 {name=l50 lab=ckn}
C {lab_pin.sym} 1220 -170 0 0 {name=l51 lab=s}
C {lab_pin.sym} 1220 -200 0 0 {name=l52 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MN7 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l53 lab=m2}
C {lab_pin.sym} 1180 200 0 0 {name=l54 lab=ckp}
C {lab_pin.sym} 1220 230 0 0 {name=l55 lab=s}
C {lab_pin.sym} 1220 200 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=MP8 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 1380 -200 0 0 {name=l58 lab=s}
C {lab_pin.sym} 1420 -170 0 0 {name=l59 lab=s2}
C {lab_pin.sym} 1420 -200 0 0 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=MN8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=l61 lab=s2}
C {lab_pin.sym} 1380 200 0 0 {name=l62 lab=s}
C {lab_pin.sym} 1420 230 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1420 200 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -200 0 0 {name=MP9 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 1580 -200 0 0 {name=l66 lab=s2}
C {lab_pin.sym} 1620 -170 0 0 {name=l67 lab=k3}
C {lab_pin.sym} 1620 -200 0 0 {name=l68 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -200 0 0 {name=MP10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 0 {name=l69 lab=k3}
C {lab_pin.sym} 1780 -200 0 0 {name=l70 lab=ckp}
C {lab_pin.sym} 1820 -170 0 0 {name=l71 lab=s}
C {lab_pin.sym} 1820 -200 0 0 {name=l72 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MN10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l73 lab=s}
C {lab_pin.sym} 1780 200 0 0 {name=l74 lab=ckn}
C {lab_pin.sym} 1820 230 0 0 {name=l75 lab=k4}
C {lab_pin.sym} 1820 200 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=MN9 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l77 lab=k4}
C {lab_pin.sym} 1580 200 0 0 {name=l78 lab=s2}
C {lab_pin.sym} 1620 230 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 1620 200 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -200 0 0 {name=MP11 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -230 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 1980 -200 0 0 {name=l82 lab=s}
C {lab_pin.sym} 2020 -170 0 0 {name=l83 lab=Q}
C {lab_pin.sym} 2020 -200 0 0 {name=l84 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=MN11 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 170 0 0 {name=l85 lab=Q}
C {lab_pin.sym} 1980 200 0 0 {name=l86 lab=s}
C {lab_pin.sym} 2020 230 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 2020 200 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -200 0 0 {name=MP12 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -230 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 2180 -200 0 0 {name=l90 lab=s2}
C {lab_pin.sym} 2220 -170 0 0 {name=l91 lab=QB}
C {lab_pin.sym} 2220 -200 0 0 {name=l92 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2200 200 0 0 {name=MN12 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 170 0 0 {name=l93 lab=QB}
C {lab_pin.sym} 2180 200 0 0 {name=l94 lab=s2}
C {lab_pin.sym} 2220 230 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 2220 200 0 0 {name=l96 lab=VSS}
C {capa.sym} 2400 0 0 0 {name=Cw_Q m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2400 -30 0 0 {name=l121 lab=Q}
C {lab_pin.sym} 2400 30 0 0 {name=l122 lab=VSS}
C {capa.sym} 2600 0 0 0 {name=Cw_QB m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2600 -30 0 0 {name=l123 lab=QB}
C {lab_pin.sym} 2600 30 0 0 {name=l124 lab=VSS}
C {ipin.sym} -200 -600 0 0 {name=p1 lab=D}
C {ipin.sym} -200 -560 0 0 {name=p2 lab=CK}
C {opin.sym} 200 -600 0 0 {name=p3 lab=Q}
C {opin.sym} 200 -560 0 0 {name=p4 lab=QB}
C {iopin.sym} 200 -520 0 0 {name=p5 lab=VDD}
C {iopin.sym} 200 -480 0 0 {name=p6 lab=VSS}
