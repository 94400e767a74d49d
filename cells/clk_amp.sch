v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clk_amp: forwarded-clock amplifier. INP/INN (the clock front end's outputs: +-200..400 mV differential, common mode 1.0..1.3 V)
to CMOS clock phases CK (rises when INP - INN rises through zero) and CKB (its complement). Ports INP INN CK CKB VDD VSS.
Stage 1, preamp: NMOS pair M1/M2 (W 6, L 0.15) on tail MT (W 8, L 0.5), loads RL1/RL2 res_high_po 0.35 x 3.7 um (about 4 kohm).
  Tail current from RB (res_high_po 0.35 x 13 um, about 12.5 kohm) into diode MB (W 2, L 0.5), mirrored x4 (about 350 uA).
  Output common mode = VDD - (I/2)*RL with I proportional to (VDD - Vgs)/RB: the resistor corner cancels in RL/RB, so O1P/O1N
  sit at 1.2..1.35 V at every corner and input common mode, right for the NMOS pairs of stage 2. Gain about 4: the pair is
  fully switched at 400 mV. Input capacitance is the pair's gates only (about 10 fF per input, Miller included).
Stage 2, two comparators, one each way (NMOS pair W 3, PMOS mirror W 3, tail W 6 L 0.5, about 270 uA each): YA follows
  O1P - O1N, YB the opposite. The edges are decided where O1P crosses O1N (a differential decision), not at an inverter
  threshold, so the preamp's common mode does not move them; the gain of about 15 turns stage 1's swing into a rail-to-rail one.
Stage 3: inverters I1 (Wn 1 / Wp 3.0) and I2 (Wn 3.5 / Wp 7.5, two fingers) in each path; XCA/XCB (Wn 0.5 / Wp 1.25), weak
  cross-coupled inverters between XA and XB, keep the two paths complementary. I1's Wp and I2's Wn were set so the path's
  rising and falling delays match at tt (Wp 2.5 / Wn 3 gave 51.1 % duty, Wp 3.5 / Wn 4 gave 48.8 %); then duty 49.4..50.4 %
  and CK/CKB crossings within 6 ps over tt/ss/ff, 200/400 mV and common mode 1.0..1.3 V (schematic, the clk benches of the work folder).
I2 is sized like clk_buf's output stage: CK drives the first clk_buf of the tree (about 5 fF) and its local wire.
Cw_CK, Cw_CKB: estimated wire loads, 3 fF = about 15 um of metal 1-2 at 0.2 fF/um (to the first clock-tree stage).} -420 -1000 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -300 0 0 {name=RB L=13 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -330 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 0 -270 0 0 {name=l2 lab=NB}
C {lab_pin.sym} -20 -300 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l4 lab=NB}
C {lab_pin.sym} -20 0 0 0 {name=l5 lab=NB}
C {lab_pin.sym} 20 0 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MT L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l8 lab=NT}
C {lab_pin.sym} 180 0 0 0 {name=l9 lab=NB}
C {lab_pin.sym} 220 0 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 220 30 0 0 {name=l11 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -150 0 0 {name=M1 L=0.15 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -180 0 0 {name=l12 lab=O1N}
C {lab_pin.sym} 380 -150 0 0 {name=l13 lab=INP}
C {lab_pin.sym} 420 -150 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 420 -120 0 0 {name=l15 lab=NT}
C {sky130_fd_pr/nfet_01v8.sym} 600 -150 0 0 {name=M2 L=0.15 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -180 0 0 {name=l16 lab=O1P}
C {lab_pin.sym} 580 -150 0 0 {name=l17 lab=INN}
C {lab_pin.sym} 620 -150 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 620 -120 0 0 {name=l19 lab=NT}
C {sky130_fd_pr/res_high_po_0p35.sym} 420 -400 0 0 {name=RL1 L=3.7 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 420 -430 0 0 {name=l20 lab=VDD}
C {lab_pin.sym} 420 -370 0 0 {name=l21 lab=O1N}
C {lab_pin.sym} 400 -400 0 0 {name=l22 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 620 -400 0 0 {name=RL2 L=3.7 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 620 -430 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 620 -370 0 0 {name=l24 lab=O1P}
C {lab_pin.sym} 600 -400 0 0 {name=l25 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MT2A L=0.5 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l30 lab=N2A}
C {lab_pin.sym} 880 0 0 0 {name=l31 lab=NB}
C {lab_pin.sym} 920 0 0 0 {name=l32 lab=VSS}
C {lab_pin.sym} 920 30 0 0 {name=l33 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -150 0 0 {name=N1A L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -180 0 0 {name=l34 lab=DA}
C {lab_pin.sym} 780 -150 0 0 {name=l35 lab=O1P}
C {lab_pin.sym} 820 -150 0 0 {name=l36 lab=VSS}
C {lab_pin.sym} 820 -120 0 0 {name=l37 lab=N2A}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -150 0 0 {name=N2A L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -180 0 0 {name=l38 lab=YA}
C {lab_pin.sym} 980 -150 0 0 {name=l39 lab=O1N}
C {lab_pin.sym} 1020 -150 0 0 {name=l40 lab=VSS}
C {lab_pin.sym} 1020 -120 0 0 {name=l41 lab=N2A}
C {sky130_fd_pr/pfet_01v8.sym} 800 -350 0 0 {name=P1A L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -380 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} 780 -350 0 0 {name=l43 lab=DA}
C {lab_pin.sym} 820 -350 0 0 {name=l44 lab=VDD}
C {lab_pin.sym} 820 -320 0 0 {name=l45 lab=DA}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -350 0 0 {name=P2A L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -380 0 0 {name=l46 lab=VDD}
C {lab_pin.sym} 980 -350 0 0 {name=l47 lab=DA}
C {lab_pin.sym} 1020 -350 0 0 {name=l48 lab=VDD}
C {lab_pin.sym} 1020 -320 0 0 {name=l49 lab=YA}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MT2B L=0.5 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l50 lab=N2B}
C {lab_pin.sym} 1380 0 0 0 {name=l51 lab=NB}
C {lab_pin.sym} 1420 0 0 0 {name=l52 lab=VSS}
C {lab_pin.sym} 1420 30 0 0 {name=l53 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -150 0 0 {name=N1B L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -180 0 0 {name=l54 lab=DB}
C {lab_pin.sym} 1280 -150 0 0 {name=l55 lab=O1N}
C {lab_pin.sym} 1320 -150 0 0 {name=l56 lab=VSS}
C {lab_pin.sym} 1320 -120 0 0 {name=l57 lab=N2B}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -150 0 0 {name=N2B L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -180 0 0 {name=l58 lab=YB}
C {lab_pin.sym} 1480 -150 0 0 {name=l59 lab=O1P}
C {lab_pin.sym} 1520 -150 0 0 {name=l60 lab=VSS}
C {lab_pin.sym} 1520 -120 0 0 {name=l61 lab=N2B}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -350 0 0 {name=P1B L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -380 0 0 {name=l62 lab=VDD}
C {lab_pin.sym} 1280 -350 0 0 {name=l63 lab=DB}
C {lab_pin.sym} 1320 -350 0 0 {name=l64 lab=VDD}
C {lab_pin.sym} 1320 -320 0 0 {name=l65 lab=DB}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -350 0 0 {name=P2B L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -380 0 0 {name=l66 lab=VDD}
C {lab_pin.sym} 1480 -350 0 0 {name=l67 lab=DB}
C {lab_pin.sym} 1520 -350 0 0 {name=l68 lab=VDD}
C {lab_pin.sym} 1520 -320 0 0 {name=l69 lab=YB}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -360 0 0 {name=I1AP L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -390 0 0 {name=l70 lab=VDD}
C {lab_pin.sym} 1780 -360 0 0 {name=l71 lab=YA}
C {lab_pin.sym} 1820 -360 0 0 {name=l72 lab=VDD}
C {lab_pin.sym} 1820 -330 0 0 {name=l73 lab=XA}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -240 0 0 {name=I1AN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -270 0 0 {name=l74 lab=XA}
C {lab_pin.sym} 1780 -240 0 0 {name=l75 lab=YA}
C {lab_pin.sym} 1820 -240 0 0 {name=l76 lab=VSS}
C {lab_pin.sym} 1820 -210 0 0 {name=l77 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -360 0 0 {name=I2AP L=0.15 W=7.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -390 0 0 {name=l78 lab=VDD}
C {lab_pin.sym} 1980 -360 0 0 {name=l79 lab=XA}
C {lab_pin.sym} 2020 -360 0 0 {name=l80 lab=VDD}
C {lab_pin.sym} 2020 -330 0 0 {name=l81 lab=CK}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -240 0 0 {name=I2AN L=0.15 W=3.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -270 0 0 {name=l82 lab=CK}
C {lab_pin.sym} 1980 -240 0 0 {name=l83 lab=XA}
C {lab_pin.sym} 2020 -240 0 0 {name=l84 lab=VSS}
C {lab_pin.sym} 2020 -210 0 0 {name=l85 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -60 0 0 {name=I1BP L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -90 0 0 {name=l90 lab=VDD}
C {lab_pin.sym} 1780 -60 0 0 {name=l91 lab=YB}
C {lab_pin.sym} 1820 -60 0 0 {name=l92 lab=VDD}
C {lab_pin.sym} 1820 -30 0 0 {name=l93 lab=XB}
C {sky130_fd_pr/nfet_01v8.sym} 1800 60 0 0 {name=I1BN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=l94 lab=XB}
C {lab_pin.sym} 1780 60 0 0 {name=l95 lab=YB}
C {lab_pin.sym} 1820 60 0 0 {name=l96 lab=VSS}
C {lab_pin.sym} 1820 90 0 0 {name=l97 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -60 0 0 {name=I2BP L=0.15 W=7.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -90 0 0 {name=l98 lab=VDD}
C {lab_pin.sym} 1980 -60 0 0 {name=l99 lab=XB}
C {lab_pin.sym} 2020 -60 0 0 {name=l100 lab=VDD}
C {lab_pin.sym} 2020 -30 0 0 {name=l101 lab=CKB}
C {sky130_fd_pr/nfet_01v8.sym} 2000 60 0 0 {name=I2BN L=0.15 W=3.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=l102 lab=CKB}
C {lab_pin.sym} 1980 60 0 0 {name=l103 lab=XB}
C {lab_pin.sym} 2020 60 0 0 {name=l104 lab=VSS}
C {lab_pin.sym} 2020 90 0 0 {name=l105 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -360 0 0 {name=XCAP L=0.15 W=1.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -390 0 0 {name=l110 lab=VDD}
C {lab_pin.sym} 2180 -360 0 0 {name=l111 lab=XA}
C {lab_pin.sym} 2220 -360 0 0 {name=l112 lab=VDD}
C {lab_pin.sym} 2220 -330 0 0 {name=l113 lab=XB}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -240 0 0 {name=XCAN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -270 0 0 {name=l114 lab=XB}
C {lab_pin.sym} 2180 -240 0 0 {name=l115 lab=XA}
C {lab_pin.sym} 2220 -240 0 0 {name=l116 lab=VSS}
C {lab_pin.sym} 2220 -210 0 0 {name=l117 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -60 0 0 {name=XCBP L=0.15 W=1.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -90 0 0 {name=l120 lab=VDD}
C {lab_pin.sym} 2180 -60 0 0 {name=l121 lab=XB}
C {lab_pin.sym} 2220 -60 0 0 {name=l122 lab=VDD}
C {lab_pin.sym} 2220 -30 0 0 {name=l123 lab=XA}
C {sky130_fd_pr/nfet_01v8.sym} 2200 60 0 0 {name=XCBN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 30 0 0 {name=l124 lab=XA}
C {lab_pin.sym} 2180 60 0 0 {name=l125 lab=XB}
C {lab_pin.sym} 2220 60 0 0 {name=l126 lab=VSS}
C {lab_pin.sym} 2220 90 0 0 {name=l127 lab=VSS}
C {capa.sym} 2400 -300 0 0 {name=Cw_CK m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2400 -330 0 0 {name=l130 lab=CK}
C {lab_pin.sym} 2400 -270 0 0 {name=l131 lab=VSS}
C {capa.sym} 2400 0 0 0 {name=Cw_CKB m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2400 -30 0 0 {name=l132 lab=CKB}
C {lab_pin.sym} 2400 30 0 0 {name=l133 lab=VSS}
C {ipin.sym} -300 -600 0 0 {name=p1 lab=INP}
C {ipin.sym} -300 -560 0 0 {name=p2 lab=INN}
C {opin.sym} 2400 -600 0 0 {name=p3 lab=CK}
C {opin.sym} 2400 -560 0 0 {name=p4 lab=CKB}
C {iopin.sym} 2400 -520 0 0 {name=p5 lab=VDD}
C {iopin.sym} 2400 -480 0 0 {name=p6 lab=VSS}
