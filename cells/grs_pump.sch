v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {grs_pump: one charge pump of the GRS transmitter (Turner et al., "Ground-Referenced Signaling for
Intra-Chip and Short-Reach Chip-to-Chip Interconnects", Section VI.A, Fig. 5). Ports PRE PREB DPOS DNEG LINE VDD VSS.
Pre-charge (PRE high, PREB low): M5 ties CTOP to VDD, M0 ties CBOT to VSS, so CS charges toward VDD.
Positive drive (DPOS high): M1 ties CBOT to VSS and M4 puts CTOP on LINE: CS dumps its charge into the line.
Negative drive (DNEG high): M3 ties CTOP to VSS and M2 puts CBOT on LINE: CBOT and LINE go below ground.
grs_predrv keeps pre-charge and drive apart by logic (its note gives the margins per corner). LINE sees the
pump as a source behind 1/(f CS) plus the switches: the receiver terminates the line to ground; no
back-termination at the transmitter. IDLE: the drives are held off and the pre-charge runs on; the predriver's
idle load (a replica of CS) draws the pump's charge per period meanwhile, so the supply current does not step.
Sizes (cells/grs_pump.md has the numbers behind them):
CS: cap_mim_m3_1 17.8 x 17.8 um = 0.64 pF at tt. The paper's source: a long run carries f CS (VDD - V_line)
  into the line, f = 2 GHz (each pump dumps CS once a 1 GHz period, on opposite phases): 2 mA into the far
  end's 50 ohm (+-100 mV, 200 mVpp) needs CS near 0.6 pF; simulated to 17.8 um (203 mVpp at tt).
M4, M1, M3, M2 12/0.15 (3 fingers each): the drive switches, sized so that the drive dumps most of CS into
  the line in its window: M4, M3 start in saturation (CTOP at VDD) and enter triode as CS empties; CS keeps
  0.32 V of 1.77 V at the end of a drive at tt (0.15 V at ff, 0.47 V at ss). Equal sizes: the positive and
  negative drives balance within a few mV at the far end.
M5 pfet 40/0.15 (10 fingers), M0 20/0.15 (5 fingers): pre-charge, in the window that the predriver
  leaves (cells/grs_predrv.md); sized against the predrivers' energy and the slow corner's swing (cells/grs_pump.md
  has the table: 48/24 took 0.15 pJ/b more at tt for 11 mVpp more at ss). M0 is the standard-Vt nfet_01v8, not
  lvt: it is the device whose gate sits at 0 V while CBOT is below ground (the paper's higher-threshold
  choice). No lvt device in this cell.
Wire loads (estimated, 0.2 fF/um): Cw_LINE 10 fF = 50 um from the pump to the pad; Cw_CTOP 15 fF = 75 um
  of metal from CS to M3, M4, M5; Cw_CBOT 18 fF = 65 um of metal plus the bottom plate's area capacitance to
  substrate (317 um2 of met3 at about 0.015 fF/um2, 5 fF), which the kit's MIM model leaves out.
  c1 (CBOT) is meant as the bottom plate: CBOT swings least, so its substrate capacitance costs least.} -400 -700 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CS model=cap_mim_m3_1 W=17.8 L=17.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=CTOP}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=CBOT}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M5 L=0.15 W=40 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=CTOP}
C {lab_pin.sym} 180 0 0 0 {name=l4 lab=PREB}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 220 0 0 0 {name=l6 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M0 L=0.15 W=20 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l7 lab=CBOT}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=PRE}
C {lab_pin.sym} 420 30 0 0 {name=l9 lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l10 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M1 L=0.15 W=12 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l11 lab=CBOT}
C {lab_pin.sym} 580 0 0 0 {name=l12 lab=DPOS}
C {lab_pin.sym} 620 30 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l14 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M4 L=0.15 W=12 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l15 lab=CTOP}
C {lab_pin.sym} 780 0 0 0 {name=l16 lab=DPOS}
C {lab_pin.sym} 820 30 0 0 {name=l17 lab=LINE}
C {lab_pin.sym} 820 0 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M3 L=0.15 W=12 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l19 lab=CTOP}
C {lab_pin.sym} 980 0 0 0 {name=l20 lab=DNEG}
C {lab_pin.sym} 1020 30 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 1020 0 0 0 {name=l22 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M2 L=0.15 W=12 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l23 lab=CBOT}
C {lab_pin.sym} 1180 0 0 0 {name=l24 lab=DNEG}
C {lab_pin.sym} 1220 30 0 0 {name=l25 lab=LINE}
C {lab_pin.sym} 1220 0 0 0 {name=l26 lab=VSS}
C {capa.sym} 1400 0 0 0 {name=Cw_LINE m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1400 -30 0 0 {name=l27 lab=LINE}
C {lab_pin.sym} 1400 30 0 0 {name=l28 lab=VSS}
C {capa.sym} 1500 0 0 0 {name=Cw_CTOP m=1 value=15f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1500 -30 0 0 {name=l29 lab=CTOP}
C {lab_pin.sym} 1500 30 0 0 {name=l30 lab=VSS}
C {capa.sym} 1600 0 0 0 {name=Cw_CBOT m=1 value=18f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 -30 0 0 {name=l31 lab=CBOT}
C {lab_pin.sym} 1600 30 0 0 {name=l32 lab=VSS}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=PRE}
C {ipin.sym} -300 -170 0 0 {name=p2 lab=PREB}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=DPOS}
C {ipin.sym} -300 -110 0 0 {name=p4 lab=DNEG}
C {opin.sym} -200 -200 0 0 {name=p5 lab=LINE}
C {iopin.sym} -200 -170 0 0 {name=p6 lab=VDD}
C {iopin.sym} -200 -140 0 0 {name=p7 lab=VSS}
