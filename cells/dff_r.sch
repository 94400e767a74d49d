v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dff_r: positive-edge master-slave flop, transmission-gate latches, active-low asynchronous reset.
Ports D CK RN Q QB VDD VSS. Q = D sampled on CK rising; RN = 0 forces Q = 0, QB = 1 at once.
Local clock: CK -> ckn (MN1/MP1) -> ckp (MN2/MP2), so the cell loads CK with one small
inverter and the latches see a sharp two-phase clock. rr = not RN (MN3/MP3).
Master: TG1 (MN4/MP4, on while CK low) writes m; m2 = NAND(m, RN) (MP5 MP6 MN5 MN6);
keeper tri-inverter m2 -> m on CK high (MP7 MP8 MN7 MN8).
Slave: TG2 (MN9/MP9, on while CK high) writes s from m2; s2 = NOR(s, rr) (MP10 MP11 MN10 MN11);
keeper tri-inverter s2 -> s on CK low (MP12 MP13 MN12 MN13). Q = not s (MN14/MP14), QB = not s2 (MN15/MP15).
Reset: NAND forces m2 = 1 and NOR forces s2 = 0, which agree through TG2 (s = 1) in both clock phases.
Sizes (L 0.15 um everywhere): clock inverters n 0.64 / p 1.26 (each drives four TG or keeper
gates plus the next inverter, about 5 fF, in about 30 ps); reset inverter minimum n 0.42 / p 0.42
(static); TG1 and both keepers minimum 0.42 um (keepers are tri-stated while a TG writes, so no
fight; they only hold the node); NAND n 1.5 series / p 1.5 parallel and TG2 n 1.0 / p 1.5 charge
the slave node s (NOR, keeper and Q inverter, about 5 fF) without the charge sharing that the first
sizes showed (docs/notes/dig-flop-slave-charge-sharing.md); NOR n 0.64 parallel / p 1.5 series for
about equal edges; output inverters n 0.64 / p 1.5 (each drives a mux or flop input, or an inv_x4,
plus wire). Cw_Q, Cw_QB: estimated wire load 1 fF each, about 5 um of metal 1-2 at 0.2 fF/um.} -200 -1000 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MP1 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=CK}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=ckn}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN1 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=ckn}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=CK}
C {lab_pin.sym} 20 230 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MP2 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -230 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 180 -200 0 0 {name=l10 lab=ckn}
C {lab_pin.sym} 220 -170 0 0 {name=l11 lab=ckp}
C {lab_pin.sym} 220 -200 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MN2 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l13 lab=ckp}
C {lab_pin.sym} 180 200 0 0 {name=l14 lab=ckn}
C {lab_pin.sym} 220 230 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 220 200 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=MP3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 380 -200 0 0 {name=l18 lab=RN}
C {lab_pin.sym} 420 -170 0 0 {name=l19 lab=rr}
C {lab_pin.sym} 420 -200 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MN3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l21 lab=rr}
C {lab_pin.sym} 380 200 0 0 {name=l22 lab=RN}
C {lab_pin.sym} 420 230 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 420 200 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=MP4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l25 lab=D}
C {lab_pin.sym} 580 -200 0 0 {name=l26 lab=ckp}
C {lab_pin.sym} 620 -170 0 0 {name=l27 lab=m}
C {lab_pin.sym} 620 -200 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MN4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l29 lab=m}
C {lab_pin.sym} 580 200 0 0 {name=l30 lab=ckn}
C {lab_pin.sym} 620 230 0 0 {name=l31 lab=D}
C {lab_pin.sym} 620 200 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=MP5 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 780 -200 0 0 {name=l34 lab=m}
C {lab_pin.sym} 820 -170 0 0 {name=l35 lab=m2}
C {lab_pin.sym} 820 -200 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MN5 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l37 lab=m2}
C {lab_pin.sym} 780 200 0 0 {name=l38 lab=m}
C {lab_pin.sym} 820 230 0 0 {name=l39 lab=n1}
C {lab_pin.sym} 820 200 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=MP6 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 980 -200 0 0 {name=l42 lab=RN}
C {lab_pin.sym} 1020 -170 0 0 {name=l43 lab=m2}
C {lab_pin.sym} 1020 -200 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MN6 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l45 lab=n1}
C {lab_pin.sym} 980 200 0 0 {name=l46 lab=RN}
C {lab_pin.sym} 1020 230 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1020 200 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=MP7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 1180 -200 0 0 {name=l50 lab=m2}
C {lab_pin.sym} 1220 -170 0 0 {name=l51 lab=t1p}
C {lab_pin.sym} 1220 -200 0 0 {name=l52 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MN7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l53 lab=m}
C {lab_pin.sym} 1180 200 0 0 {name=l54 lab=ckp}
C {lab_pin.sym} 1220 230 0 0 {name=l55 lab=t1n}
C {lab_pin.sym} 1220 200 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=MP8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 0 {name=l57 lab=t1p}
C {lab_pin.sym} 1380 -200 0 0 {name=l58 lab=ckn}
C {lab_pin.sym} 1420 -170 0 0 {name=l59 lab=m}
C {lab_pin.sym} 1420 -200 0 0 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=MN8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=l61 lab=t1n}
C {lab_pin.sym} 1380 200 0 0 {name=l62 lab=m2}
C {lab_pin.sym} 1420 230 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1420 200 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -200 0 0 {name=MP9 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 0 {name=l65 lab=m2}
C {lab_pin.sym} 1580 -200 0 0 {name=l66 lab=ckn}
C {lab_pin.sym} 1620 -170 0 0 {name=l67 lab=s}
C {lab_pin.sym} 1620 -200 0 0 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=MN9 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l69 lab=s}
C {lab_pin.sym} 1580 200 0 0 {name=l70 lab=ckp}
C {lab_pin.sym} 1620 230 0 0 {name=l71 lab=m2}
C {lab_pin.sym} 1620 200 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -200 0 0 {name=MP10 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 1780 -200 0 0 {name=l74 lab=rr}
C {lab_pin.sym} 1820 -170 0 0 {name=l75 lab=t2}
C {lab_pin.sym} 1820 -200 0 0 {name=l76 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MN10 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l77 lab=s2}
C {lab_pin.sym} 1780 200 0 0 {name=l78 lab=s}
C {lab_pin.sym} 1820 230 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 1820 200 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -200 0 0 {name=MP11 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -230 0 0 {name=l81 lab=t2}
C {lab_pin.sym} 1980 -200 0 0 {name=l82 lab=s}
C {lab_pin.sym} 2020 -170 0 0 {name=l83 lab=s2}
C {lab_pin.sym} 2020 -200 0 0 {name=l84 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=MN11 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 170 0 0 {name=l85 lab=s2}
C {lab_pin.sym} 1980 200 0 0 {name=l86 lab=rr}
C {lab_pin.sym} 2020 230 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 2020 200 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -200 0 0 {name=MP12 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -230 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 2180 -200 0 0 {name=l90 lab=s2}
C {lab_pin.sym} 2220 -170 0 0 {name=l91 lab=t3p}
C {lab_pin.sym} 2220 -200 0 0 {name=l92 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2200 200 0 0 {name=MN12 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 170 0 0 {name=l93 lab=s}
C {lab_pin.sym} 2180 200 0 0 {name=l94 lab=ckn}
C {lab_pin.sym} 2220 230 0 0 {name=l95 lab=t3n}
C {lab_pin.sym} 2220 200 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -200 0 0 {name=MP13 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -230 0 0 {name=l97 lab=t3p}
C {lab_pin.sym} 2380 -200 0 0 {name=l98 lab=ckp}
C {lab_pin.sym} 2420 -170 0 0 {name=l99 lab=s}
C {lab_pin.sym} 2420 -200 0 0 {name=l100 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 200 0 0 {name=MN13 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 170 0 0 {name=l101 lab=t3n}
C {lab_pin.sym} 2380 200 0 0 {name=l102 lab=s2}
C {lab_pin.sym} 2420 230 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 2420 200 0 0 {name=l104 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -200 0 0 {name=MP14 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -230 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} 2580 -200 0 0 {name=l106 lab=s}
C {lab_pin.sym} 2620 -170 0 0 {name=l107 lab=Q}
C {lab_pin.sym} 2620 -200 0 0 {name=l108 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2600 200 0 0 {name=MN14 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 170 0 0 {name=l109 lab=Q}
C {lab_pin.sym} 2580 200 0 0 {name=l110 lab=s}
C {lab_pin.sym} 2620 230 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 2620 200 0 0 {name=l112 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -200 0 0 {name=MP15 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -230 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} 2780 -200 0 0 {name=l114 lab=s2}
C {lab_pin.sym} 2820 -170 0 0 {name=l115 lab=QB}
C {lab_pin.sym} 2820 -200 0 0 {name=l116 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2800 200 0 0 {name=MN15 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 170 0 0 {name=l117 lab=QB}
C {lab_pin.sym} 2780 200 0 0 {name=l118 lab=s2}
C {lab_pin.sym} 2820 230 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 2820 200 0 0 {name=l120 lab=VSS}
C {capa.sym} 3000 0 0 0 {name=Cw_Q m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3000 -30 0 0 {name=l121 lab=Q}
C {lab_pin.sym} 3000 30 0 0 {name=l122 lab=VSS}
C {capa.sym} 3200 0 0 0 {name=Cw_QB m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3200 -30 0 0 {name=l123 lab=QB}
C {lab_pin.sym} 3200 30 0 0 {name=l124 lab=VSS}
C {ipin.sym} -200 -600 0 0 {name=p1 lab=D}
C {ipin.sym} -200 -560 0 0 {name=p2 lab=CK}
C {ipin.sym} -200 -520 0 0 {name=p3 lab=RN}
C {opin.sym} 200 -600 0 0 {name=p4 lab=Q}
C {opin.sym} 200 -560 0 0 {name=p5 lab=QB}
C {iopin.sym} 200 -520 0 0 {name=p6 lab=VDD}
C {iopin.sym} 200 -480 0 0 {name=p7 lab=VSS}
