v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {grs_predrv: gates one grs_pump from its bit D and the clock phases CK, CKB. Ports D CK CKB IDLE PRE PREB DPOS DNEG VDD VSS.
Drive while CK is high (DPOS = D, DNEG = not D), pre-charge while CK is low; D is stable through the CK-high window.
IDLE high holds both drive gates low (pre-charge runs on): the transmitter's idle state. Meanwhile the idle load
(RPC = NOR2(PREB, IDLEB), RPB = not RPC, RDM = NOR2(RPC, IDLEB); CR cap_mim_m3_1 17.8 x 17.8 um = CS from CRT to VSS,
MR5 pfet 32 CRT-VDD on RPB, MR6 nfet 5 CRT-VSS on RDM) charges CR while the pump pre-charges and empties it into
VSS while the pump would drive: the rail sees about the pump's charge per period, so the supply current does not
step when IDLE falls; nothing of it meets the line. grs_pump's ports are locked, so the load is a replica here.
In mission IDLEB holds RPC, RDM low and RPB high: static. RPC's NOR2 pfets 2, nfets 1 (PREB) / 0.5; RPB's
inverter 4 / 6; RDM's NOR2 pfets 3, nfets 1; Cw_CRT 10 fF (50 um). cells/grs_predrv.md gives the sizes' reasons.
Logic (non-overlap by logic: each step waits for the final node of the step before it):
  PREB = NAND3(CKB, DPS, DNS), DPS = not DPOS, DNS = not DNEG: M5 turns on only when both drive gates are low.
  PRE  = not PREB: M0 turns on after M5 and off before M5 does, so PRE low implies PREB high.
  DPOS = NOR2(XP, PRE), XP = NAND3(CK, DD, IDLEB); DNEG = NOR2(XN, PRE), XN = NAND3(CK, DBD, IDLEB),
  IDLEB = not IDLE: a drive gate rises only after PRE has fallen, hence after PREB has risen, and never
  while IDLE is high. IDLEB's nfet sits at the bottom of each NAND3's stack, always on in mission.
  Drive starts three stages after CK rises (CKB -> PREB -> PRE -> DPOS/DNEG) and ends two stages after CK
  falls (CK -> XP/XN -> DPOS/DNEG). The start waits for pre-charge to end (in the paper a slightly delayed
  clock does this for pre-charge and positive drive); the end is not delayed, which leaves the slow corner
  its longest pre-charge window. DBD = not D, DD = D after two inverters: a new D (launched after CK falls)
  reaches the NAND3 at least one inverter after CK, so it cannot flip the drive before the drive has ended.
Sizes (cells/grs_predrv.md has the loads and the measured timing), scaled to the pump's 0.64 pF CS:
  NOR2 drivers (DPOS, DNEG): two series pfet 10/0.15 (2 fingers each) for the rise into the pump's gates
  (M4+M1 or M3+M2, 24 um, plus Miller); nfet_01v8_lvt 6 (2 fingers) on XP/XN for a fast fall (the end of
  the drive starts the pre-charge); lvt 0.5 on PRE (PRE only rises after the drive gate is already low).
  PREB: pfet 14 (4 fingers) on CKB, a fast rise ends pre-charge; three lvt 9 (2 fingers) in series for the
  fall into M5 (40 um); small pfets 1.0 on DPS and DNS. DNS, DPS drive the top of the stack so that the
  stack's inner nodes cannot share charge with PREB while a drive is on.
  PRE inverter: lvt 7 (2 fingers) for a fast fall into M0 (20 um) and the NOR2 gates; pfet 7 (2 fingers).
  NAND3: pfet 4 on CK for a fast XP/XN rise (end of drive); nfet 3 + 3 + 3 (IDLEB at the bottom); pfets 1
  on the data and on IDLEB. IDLE inverter 0.5 / 1.
  Data inverters 1 / 2. Sense inverters DPS, DNS: 2 / 4 (they are in the pre-charge start path).
  nfet_01v8_lvt only in the critical pull-downs: the PREB stack, PRE, and the NOR2s (the slow corner's
  pre-charge window depends on them). Every geometry was simulated at the sign-off corners (ss, tt, ff).
Wire loads (estimated, 0.2 fF/um): Cw_PRE, Cw_PREB, Cw_DPOS, Cw_DNEG 8 fF each = 40 um from the predriver
  to the pump's gates; the internal nets are local (under 10 um) and carry none.} -600 -900 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MID1p L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=D}
C {lab_pin.sym} 220 30 0 0 {name=l11 lab=DBD}
C {lab_pin.sym} 220 0 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MID1n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l13 lab=DBD}
C {lab_pin.sym} 180 200 0 0 {name=l14 lab=D}
C {lab_pin.sym} 220 230 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 220 200 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MID2p L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=DBD}
C {lab_pin.sym} 420 30 0 0 {name=l19 lab=DD}
C {lab_pin.sym} 420 0 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MID2n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l21 lab=DD}
C {lab_pin.sym} 380 200 0 0 {name=l22 lab=DBD}
C {lab_pin.sym} 420 230 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 420 200 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MISPp L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l26 lab=DPOS}
C {lab_pin.sym} 620 30 0 0 {name=l27 lab=DPS}
C {lab_pin.sym} 620 0 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MISPn L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l29 lab=DPS}
C {lab_pin.sym} 580 200 0 0 {name=l30 lab=DPOS}
C {lab_pin.sym} 620 230 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 620 200 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MISNp L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=l34 lab=DNEG}
C {lab_pin.sym} 820 30 0 0 {name=l35 lab=DNS}
C {lab_pin.sym} 820 0 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MISNn L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l37 lab=DNS}
C {lab_pin.sym} 780 200 0 0 {name=l38 lab=DNEG}
C {lab_pin.sym} 820 230 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 820 200 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MPB0p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=l42 lab=DNS}
C {lab_pin.sym} 1020 30 0 0 {name=l43 lab=PREB}
C {lab_pin.sym} 1020 0 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPB1p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l46 lab=DPS}
C {lab_pin.sym} 1220 30 0 0 {name=l47 lab=PREB}
C {lab_pin.sym} 1220 0 0 0 {name=l48 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MPB2p L=0.15 W=14 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 1380 0 0 0 {name=l50 lab=CKB}
C {lab_pin.sym} 1420 30 0 0 {name=l51 lab=PREB}
C {lab_pin.sym} 1420 0 0 0 {name=l52 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 200 0 0 {name=MPB0n L=0.15 W=9 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l53 lab=PREB}
C {lab_pin.sym} 980 200 0 0 {name=l54 lab=DNS}
C {lab_pin.sym} 1020 230 0 0 {name=l55 lab=PB1}
C {lab_pin.sym} 1020 200 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 300 0 0 {name=MPB1n L=0.15 W=9 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=l57 lab=PB1}
C {lab_pin.sym} 980 300 0 0 {name=l58 lab=DPS}
C {lab_pin.sym} 1020 330 0 0 {name=l59 lab=PB2}
C {lab_pin.sym} 1020 300 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 400 0 0 {name=MPB2n L=0.15 W=9 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l61 lab=PB2}
C {lab_pin.sym} 980 400 0 0 {name=l62 lab=CKB}
C {lab_pin.sym} 1020 430 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1020 400 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MIPp L=0.15 W=7 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 1580 0 0 0 {name=l66 lab=PREB}
C {lab_pin.sym} 1620 30 0 0 {name=l67 lab=PRE}
C {lab_pin.sym} 1620 0 0 0 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 200 0 0 {name=MIPn L=0.15 W=7 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l69 lab=PRE}
C {lab_pin.sym} 1580 200 0 0 {name=l70 lab=PREB}
C {lab_pin.sym} 1620 230 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1620 200 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MXP0p L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 1780 0 0 0 {name=l74 lab=CK}
C {lab_pin.sym} 1820 30 0 0 {name=l75 lab=XP}
C {lab_pin.sym} 1820 0 0 0 {name=l76 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MXP1p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 1980 0 0 0 {name=l78 lab=DD}
C {lab_pin.sym} 2020 30 0 0 {name=l79 lab=XP}
C {lab_pin.sym} 2020 0 0 0 {name=l80 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MXP0n L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l81 lab=XP}
C {lab_pin.sym} 1780 200 0 0 {name=l82 lab=CK}
C {lab_pin.sym} 1820 230 0 0 {name=l83 lab=XP1}
C {lab_pin.sym} 1820 200 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=MXP1n L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 270 0 0 {name=l85 lab=XP1}
C {lab_pin.sym} 1780 300 0 0 {name=l86 lab=DD}
C {lab_pin.sym} 1820 330 0 0 {name=l87 lab=XP2}
C {lab_pin.sym} 1820 300 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2200 0 0 0 {name=MXN0p L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 2180 0 0 0 {name=l90 lab=CK}
C {lab_pin.sym} 2220 30 0 0 {name=l91 lab=XN}
C {lab_pin.sym} 2220 0 0 0 {name=l92 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MXN1p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 2380 0 0 0 {name=l94 lab=DBD}
C {lab_pin.sym} 2420 30 0 0 {name=l95 lab=XN}
C {lab_pin.sym} 2420 0 0 0 {name=l96 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2200 200 0 0 {name=MXN0n L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 170 0 0 {name=l97 lab=XN}
C {lab_pin.sym} 2180 200 0 0 {name=l98 lab=CK}
C {lab_pin.sym} 2220 230 0 0 {name=l99 lab=XN1}
C {lab_pin.sym} 2220 200 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 300 0 0 {name=MXN1n L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 270 0 0 {name=l101 lab=XN1}
C {lab_pin.sym} 2180 300 0 0 {name=l102 lab=DBD}
C {lab_pin.sym} 2220 330 0 0 {name=l103 lab=XN2}
C {lab_pin.sym} 2220 300 0 0 {name=l104 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -100 0 0 {name=MDP1p L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -130 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} 2580 -100 0 0 {name=l106 lab=PRE}
C {lab_pin.sym} 2620 -70 0 0 {name=l107 lab=DP1}
C {lab_pin.sym} 2620 -100 0 0 {name=l108 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2600 0 0 0 {name=MDP0p L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 0 {name=l109 lab=DP1}
C {lab_pin.sym} 2580 0 0 0 {name=l110 lab=XP}
C {lab_pin.sym} 2620 30 0 0 {name=l111 lab=DPOS}
C {lab_pin.sym} 2620 0 0 0 {name=l112 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 200 0 0 {name=MDP0n L=0.15 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 170 0 0 {name=l113 lab=DPOS}
C {lab_pin.sym} 2580 200 0 0 {name=l114 lab=XP}
C {lab_pin.sym} 2620 230 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 2620 200 0 0 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 200 0 0 {name=MDP1n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 170 0 0 {name=l117 lab=DPOS}
C {lab_pin.sym} 2780 200 0 0 {name=l118 lab=PRE}
C {lab_pin.sym} 2820 230 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 2820 200 0 0 {name=l120 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -100 0 0 {name=MDN1p L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -130 0 0 {name=l121 lab=VDD}
C {lab_pin.sym} 2980 -100 0 0 {name=l122 lab=PRE}
C {lab_pin.sym} 3020 -70 0 0 {name=l123 lab=DN1}
C {lab_pin.sym} 3020 -100 0 0 {name=l124 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=MDN0p L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 0 {name=l125 lab=DN1}
C {lab_pin.sym} 2980 0 0 0 {name=l126 lab=XN}
C {lab_pin.sym} 3020 30 0 0 {name=l127 lab=DNEG}
C {lab_pin.sym} 3020 0 0 0 {name=l128 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 200 0 0 {name=MDN0n L=0.15 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 170 0 0 {name=l129 lab=DNEG}
C {lab_pin.sym} 2980 200 0 0 {name=l130 lab=XN}
C {lab_pin.sym} 3020 230 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 3020 200 0 0 {name=l132 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 200 0 0 {name=MDN1n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3220 170 0 0 {name=l133 lab=DNEG}
C {lab_pin.sym} 3180 200 0 0 {name=l134 lab=PRE}
C {lab_pin.sym} 3220 230 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 3220 200 0 0 {name=l136 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3800 0 0 0 {name=MIIp L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 -30 0 0 {name=l145 lab=VDD}
C {lab_pin.sym} 3780 0 0 0 {name=l146 lab=IDLE}
C {lab_pin.sym} 3820 30 0 0 {name=l147 lab=IDLEB}
C {lab_pin.sym} 3820 0 0 0 {name=l148 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3800 200 0 0 {name=MIIn L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 170 0 0 {name=l149 lab=IDLEB}
C {lab_pin.sym} 3780 200 0 0 {name=l150 lab=IDLE}
C {lab_pin.sym} 3820 230 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 3820 200 0 0 {name=l152 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4000 0 0 0 {name=MXP2p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 -30 0 0 {name=l153 lab=VDD}
C {lab_pin.sym} 3980 0 0 0 {name=l154 lab=IDLEB}
C {lab_pin.sym} 4020 30 0 0 {name=l155 lab=XP}
C {lab_pin.sym} 4020 0 0 0 {name=l156 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4000 200 0 0 {name=MXP2n L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 170 0 0 {name=l157 lab=XP2}
C {lab_pin.sym} 3980 200 0 0 {name=l158 lab=IDLEB}
C {lab_pin.sym} 4020 230 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 4020 200 0 0 {name=l160 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4200 0 0 0 {name=MXN2p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 -30 0 0 {name=l161 lab=VDD}
C {lab_pin.sym} 4180 0 0 0 {name=l162 lab=IDLEB}
C {lab_pin.sym} 4220 30 0 0 {name=l163 lab=XN}
C {lab_pin.sym} 4220 0 0 0 {name=l164 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4200 200 0 0 {name=MXN2n L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 170 0 0 {name=l165 lab=XN2}
C {lab_pin.sym} 4180 200 0 0 {name=l166 lab=IDLEB}
C {lab_pin.sym} 4220 230 0 0 {name=l167 lab=VSS}
C {lab_pin.sym} 4220 200 0 0 {name=l168 lab=VSS}
C {capa.sym} 3400 0 0 0 {name=Cw_PRE m=1 value=8f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3400 -30 0 0 {name=l137 lab=PRE}
C {lab_pin.sym} 3400 30 0 0 {name=l138 lab=VSS}
C {capa.sym} 3500 0 0 0 {name=Cw_PREB m=1 value=8f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3500 -30 0 0 {name=l139 lab=PREB}
C {lab_pin.sym} 3500 30 0 0 {name=l140 lab=VSS}
C {capa.sym} 3600 0 0 0 {name=Cw_DPOS m=1 value=8f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3600 -30 0 0 {name=l141 lab=DPOS}
C {lab_pin.sym} 3600 30 0 0 {name=l142 lab=VSS}
C {capa.sym} 3700 0 0 0 {name=Cw_DNEG m=1 value=8f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3700 -30 0 0 {name=l143 lab=DNEG}
C {lab_pin.sym} 3700 30 0 0 {name=l144 lab=VSS}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=D}
C {ipin.sym} -400 -270 0 0 {name=p2 lab=CK}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=CKB}
C {ipin.sym} -400 -210 0 0 {name=p10 lab=IDLE}
C {opin.sym} -300 -300 0 0 {name=p4 lab=PRE}
C {opin.sym} -300 -270 0 0 {name=p5 lab=PREB}
C {opin.sym} -300 -240 0 0 {name=p6 lab=DPOS}
C {opin.sym} -300 -210 0 0 {name=p7 lab=DNEG}
C {iopin.sym} -300 -180 0 0 {name=p8 lab=VDD}
C {iopin.sym} -300 -150 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4600 0 0 0 {name=MRA0p L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620 -30 0 0 {name=l1001 lab=VDD}
C {lab_pin.sym} 4580 0 0 0 {name=l1002 lab=IDLEB}
C {lab_pin.sym} 4620 30 0 0 {name=l1003 lab=RA1}
C {lab_pin.sym} 4620 0 0 0 {name=l1004 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 4600 100 0 0 {name=MRA1p L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620 70 0 0 {name=l1005 lab=RA1}
C {lab_pin.sym} 4580 100 0 0 {name=l1006 lab=PREB}
C {lab_pin.sym} 4620 130 0 0 {name=l1007 lab=RPC}
C {lab_pin.sym} 4620 100 0 0 {name=l1008 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4600 300 0 0 {name=MRA0n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620 270 0 0 {name=l1009 lab=RPC}
C {lab_pin.sym} 4580 300 0 0 {name=l1010 lab=PREB}
C {lab_pin.sym} 4620 330 0 0 {name=l1011 lab=VSS}
C {lab_pin.sym} 4620 300 0 0 {name=l1012 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4800 300 0 0 {name=MRA1n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 270 0 0 {name=l1013 lab=RPC}
C {lab_pin.sym} 4780 300 0 0 {name=l1014 lab=IDLEB}
C {lab_pin.sym} 4820 330 0 0 {name=l1015 lab=VSS}
C {lab_pin.sym} 4820 300 0 0 {name=l1016 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 5000 0 0 0 {name=MRBp L=0.15 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5020 -30 0 0 {name=l1017 lab=VDD}
C {lab_pin.sym} 4980 0 0 0 {name=l1018 lab=RPC}
C {lab_pin.sym} 5020 30 0 0 {name=l1019 lab=RPB}
C {lab_pin.sym} 5020 0 0 0 {name=l1020 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 5000 300 0 0 {name=MRBn L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5020 270 0 0 {name=l1021 lab=RPB}
C {lab_pin.sym} 4980 300 0 0 {name=l1022 lab=RPC}
C {lab_pin.sym} 5020 330 0 0 {name=l1023 lab=VSS}
C {lab_pin.sym} 5020 300 0 0 {name=l1024 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 5200 0 0 0 {name=MRC0p L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5220 -30 0 0 {name=l1025 lab=VDD}
C {lab_pin.sym} 5180 0 0 0 {name=l1026 lab=IDLEB}
C {lab_pin.sym} 5220 30 0 0 {name=l1027 lab=RC1}
C {lab_pin.sym} 5220 0 0 0 {name=l1028 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 5200 100 0 0 {name=MRC1p L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5220 70 0 0 {name=l1029 lab=RC1}
C {lab_pin.sym} 5180 100 0 0 {name=l1030 lab=RPC}
C {lab_pin.sym} 5220 130 0 0 {name=l1031 lab=RDM}
C {lab_pin.sym} 5220 100 0 0 {name=l1032 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 5200 300 0 0 {name=MRC0n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5220 270 0 0 {name=l1033 lab=RDM}
C {lab_pin.sym} 5180 300 0 0 {name=l1034 lab=RPC}
C {lab_pin.sym} 5220 330 0 0 {name=l1035 lab=VSS}
C {lab_pin.sym} 5220 300 0 0 {name=l1036 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5400 300 0 0 {name=MRC1n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5420 270 0 0 {name=l1037 lab=RDM}
C {lab_pin.sym} 5380 300 0 0 {name=l1038 lab=IDLEB}
C {lab_pin.sym} 5420 330 0 0 {name=l1039 lab=VSS}
C {lab_pin.sym} 5420 300 0 0 {name=l1040 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 5600 0 0 0 {name=MR5 L=0.15 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5620 -30 0 0 {name=l1041 lab=VDD}
C {lab_pin.sym} 5580 0 0 0 {name=l1042 lab=RPB}
C {lab_pin.sym} 5620 30 0 0 {name=l1043 lab=CRT}
C {lab_pin.sym} 5620 0 0 0 {name=l1044 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 5600 300 0 0 {name=MR6 L=0.15 W=5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5620 270 0 0 {name=l1045 lab=CRT}
C {lab_pin.sym} 5580 300 0 0 {name=l1046 lab=RDM}
C {lab_pin.sym} 5620 330 0 0 {name=l1047 lab=VSS}
C {lab_pin.sym} 5620 300 0 0 {name=l1048 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5800 150 0 0 {name=CR model=cap_mim_m3_1 W=17.8 L=17.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 5800 120 0 0 {name=l1049 lab=CRT}
C {lab_pin.sym} 5800 180 0 0 {name=l1050 lab=VSS}
C {capa.sym} 6000 150 0 0 {name=Cw_CRT m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 6000 120 0 0 {name=l1051 lab=CRT}
C {lab_pin.sym} 6000 180 0 0 {name=l1052 lab=VSS}
