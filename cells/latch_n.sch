v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {latch_n: D latch, transparent while GN is low, holding while GN is high; no reset.
Ports D GN Q VDD VSS. Q = D while GN = 0; Q keeps the value D had when GN rose.
Local clock: g = not GN (MN1/MP1), so the pin GN sees one small inverter, the TG's pfet and the keeper's nfet.
TG (MN2 gate g, MP2 gate GN) writes m from D while GN is low; mb = not m (MN3/MP3);
keeper tri-inverter mb -> m (MP4 MP5 MN5 MN4), on while GN is high, tri-stated while the TG writes (no fight).
Q = not mb (MN6/MP6), so the output load never sits on the storage node m.
Sizes (L 0.15 um everywhere): clock inverter n 0.42 / p 0.64 (it drives two small gates, about 1.5 fF);
TG n 0.42 / p 0.64 and the keeper minimum 0.42 um (the keeper only holds m); m inverter n 0.42 / p 0.84
(it drives the keeper and the output inverter, about 3 fF); output inverter n 0.64 / p 1.5 (as dff_r's:
it drives four dff_r D inputs in des2to8, about 25 fF with wire, on a path with some 300 ps to spare).
Cw_Q: estimated wire load 1 fF, about 5 um of metal 1-2 at 0.2 fF/um.} -200 -1000 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MP1 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=GN}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=g}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=g}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=GN}
C {lab_pin.sym} 20 230 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MP2 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -230 0 0 {name=l9 lab=D}
C {lab_pin.sym} 180 -200 0 0 {name=l10 lab=GN}
C {lab_pin.sym} 220 -170 0 0 {name=l11 lab=m}
C {lab_pin.sym} 220 -200 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l13 lab=D}
C {lab_pin.sym} 180 200 0 0 {name=l14 lab=g}
C {lab_pin.sym} 220 230 0 0 {name=l15 lab=m}
C {lab_pin.sym} 220 200 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=MP3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 380 -200 0 0 {name=l18 lab=m}
C {lab_pin.sym} 420 -170 0 0 {name=l19 lab=mb}
C {lab_pin.sym} 420 -200 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MN3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l21 lab=mb}
C {lab_pin.sym} 380 200 0 0 {name=l22 lab=m}
C {lab_pin.sym} 420 230 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 420 200 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=MP4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 580 -200 0 0 {name=l26 lab=mb}
C {lab_pin.sym} 620 -170 0 0 {name=l27 lab=k1}
C {lab_pin.sym} 620 -200 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=MP5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=l29 lab=k1}
C {lab_pin.sym} 780 -200 0 0 {name=l30 lab=g}
C {lab_pin.sym} 820 -170 0 0 {name=l31 lab=m}
C {lab_pin.sym} 820 -200 0 0 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MN5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l33 lab=m}
C {lab_pin.sym} 780 200 0 0 {name=l34 lab=GN}
C {lab_pin.sym} 820 230 0 0 {name=l35 lab=k2}
C {lab_pin.sym} 820 200 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MN4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l37 lab=k2}
C {lab_pin.sym} 580 200 0 0 {name=l38 lab=mb}
C {lab_pin.sym} 620 230 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 620 200 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=MP6 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 980 -200 0 0 {name=l42 lab=mb}
C {lab_pin.sym} 1020 -170 0 0 {name=l43 lab=Q}
C {lab_pin.sym} 1020 -200 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MN6 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l45 lab=Q}
C {lab_pin.sym} 980 200 0 0 {name=l46 lab=mb}
C {lab_pin.sym} 1020 230 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1020 200 0 0 {name=l48 lab=VSS}
C {capa.sym} 1200 0 0 0 {name=Cw_Q m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 -30 0 0 {name=l49 lab=Q}
C {lab_pin.sym} 1200 30 0 0 {name=l50 lab=VSS}
C {ipin.sym} -200 -600 0 0 {name=p1 lab=D}
C {ipin.sym} -200 -560 0 0 {name=p2 lab=GN}
C {opin.sym} 200 -600 0 0 {name=p3 lab=Q}
C {iopin.sym} 200 -560 0 0 {name=p4 lab=VDD}
C {iopin.sym} 200 -520 0 0 {name=p5 lab=VSS}
