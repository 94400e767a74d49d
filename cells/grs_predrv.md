# grs_predrv: the predriver of one charge pump

Ports (netlist order): `D CK CKB IDLE PRE PREB DPOS DNEG VDD VSS`.

It gates one `grs_pump` from its bit and the clock phases: drive while CK is high (DPOS = D, DNEG = not D),
pre-charge while CK is low. In `netlists/grs_tx.spice`, pump A gets D = E, CK = CK, CKB = CKB and pump B
gets D = O, CK = CKB, CKB = CK.

## Logic

```
PREB = NAND3(CKB, DPS, DNS)        DPS = not DPOS, DNS = not DNEG      (M5 gate, low = pre-charge)
PRE  = not PREB                                                        (M0 gate, high = pre-charge)
DPOS = NOR2(XP, PRE),  XP = NAND3(CK, DD, IDLEB)     DD  = D after two inverters
DNEG = NOR2(XN, PRE),  XN = NAND3(CK, DBD, IDLEB)    DBD = not D (one inverter), IDLEB = not IDLE
```

IDLE (the transmitter's idle state, netlists/grs_tx.spice): high holds XP and XN high, so both drive
gates stay low whatever D and CK do, and no switch of the pump meets the line. PREB's NAND3 then sees
DPS = DNS = 1 and follows CKB: the pre-charge runs on every period, so the storage capacitor stays
charged and the first drive after IDLE falls carries a full charge. IDLEB's nfet is the bottom of each
NAND3's stack (always on in mission: it adds a little resistance to XP's fall, which starts the drive only
through the NOR2 after PRE has fallen, so it is not on the timing path: XP falls one stage after CK
rises, PRE two; reasoned) and its pfet is 1 µm beside the data pfet. IDLE is a static level from the
logic (tx_idle); its inverter is 0.5 / 1 µm.

### The idle load: the supply current does not step when IDLE falls

A pump draws from the supply only the charge that its pre-charge puts back into CS, so with the drives
held off it draws none, and the driver's current fell from 3.19 mA in mission to 0.74 mA idle at tt
(docs/notes/tx-idle-supply-step.md). While IDLE is high the predriver now charges and empties a replica
of the pump's capacitor every period, on the pump's own phases, into ground and not into the line:

```
RPC = NOR2(PREB, IDLEB)     high while idle and the pump pre-charges (PREB low)
RPB = not RPC               MR5's gate: low = the replica charges (CRT to VDD)
RDM = NOR2(RPC, IDLEB)      MR6's gate: high while idle and the pump does not pre-charge
CR  cap_mim_m3_1 17.8 x 17.8 um (= CS) from CRT to VSS; MR5 pfet CRT-VDD; MR6 nfet CRT-VSS
```

In mission IDLEB is high: RPC, RDM stay low and RPB high, so MR5 and MR6 are off and CR holds its
charge; only the 2 µm pfet and 1 µm nfet of RPC's NOR2 see PREB (3 µm of gate beside M5's 40 µm). In
idle the replica charges while the pump pre-charges and empties into VSS through MR6 while the pump
would drive: the rail sees about the pump's charge per period, CR's voltage swing standing in for the
charge that a drive takes out of CS, and RDM's and RPB's gates standing in for the drive gates that do
not switch. Nothing of it touches LINE.

Why a replica and not CS itself: grs_pump's ports are locked (Blocks, grs_pump: PRE PREB DPOS DNEG →
LINE; VDD VSS), so no gate can reach a new switch on CS; every path that empties CS through the pump's
own switches goes through M4 or M2, which meet the line. The replica is a second capacitor of the same
kit model and size, so its charge per period follows the cap corner as CS does; MR5 and MR6 set how far
it charges and empties in the pump's windows, as M5/M0 and the drive switches do for CS. It costs
317 µm² of MIM per predriver (two per transmitter) and 0.008 pJ/b in mission at tt (the predrivers took
1.009 against 1.001 pJ/b with the pump's previous sizes, $RUNS/tx/v_e0/tt against $RUNS/tx/base_idle_tt:
PREB's 3 µm more of gate and the idle load's leakage).

Sizes (the idle step against the mission current, in % of the mission current, on the tx_idle deck run
by a design configuration with every block's schematic, the front end's too; runs $RUNS/tx/r1_C and
$RUNS/tx/v_NAME/C, the first sizes first):

| variant | MR5 | MR6 | RPC's nfet on PREB | tt | ss | ff |
|---|---|---|---|---|---|---|
| r1 | 28 µm | 5 µm | 0.5 µm | 7.6 % | 10.4 % | 5.2 % |
| r2 | 36 µm | 5 µm | 0.5 µm | | 9.1 % | 3.6 % |
| r3 (CR 18.4 µm) | 32 µm | 5 µm | 0.5 µm | | 9.5 % | 1.7 % |
| r4 | 32 µm | 7 µm | 1 µm | | 14.4 % (idle draws more) | 0.3 % |
| r6 | 32 µm | 6 µm | 0.5 µm | 0.2 % | 0.6 % | 1.8 % |
| r7 (kept) | 32 µm | 5 µm | 1 µm | 1.5 % | 0.5 % | 2.9 % |

(the pump's pre-charge switches at 48 / 24 µm in these runs; with the committed 40 / 20 µm the figures
are in cells/grs_pump.md, Figures). At ss the replica was short because it did not empty: CRT swung 0.78..1.70 V (r2) while
CS swings 0.33..1.50 V in mission (docs/notes/tx-idle-replica-short-at-ss.md); a wider MR6 or a faster RPC
fall empties it further. r7 was kept over r6: RPC's 1 µm nfet makes RDM's rise (the replica's dump start)
follow PREB within one fast gate instead of a 0.5 µm device's slow fall, which moved the slow corner's
figure by 10 % on its own (r3 against r7: CR aside, the same sizes). MR5 is a pfet like M5 and charged CR nearly to VDD in the
window at ss (1.70 V of 1.71 V, r2; not written apart at tt and ff): CR's bottom is on VSS, so no M0 sits
in series. RPB's inverter (nfet 4 / pfet
6 µm) drives MR5's 32 µm; RDM's NOR2 (pfets 3 µm in series, nfets 1 µm) drives MR6's 5 µm; RPC's NOR2
(pfets 2 µm, nfets 1 and 0.5 µm) drives both. Cw_CRT 10 fF (50 µm of wire from the replica to MR5 and
MR6, estimated at 0.2 fF/µm). No lvt device in the idle load.

The replica's switches overlap a little at the start of each of its charges (RPB falls while RDM is
still high: on the probe of $RUNS/tx/v_r2/ss, RPB at 0.76 V with RDM at 1.07 V, some 30 ps: a current
from VDD to VSS through MR5 and MR6, in idle only; it counts in the idle current above).

Non-overlap by logic: each step waits for the final node of the step before it.
- Pre-charge starts only when both drive gates are low: PREB falls through a series stack gated by DPS
  and DNS, the inverted final DPOS and DNEG nodes. PRE rises after PREB (it is PREB inverted).
- Pre-charge ends on CK rising: PREB rises (its pfet on CKB), then PRE falls.
- A drive gate rises only when PRE is low (the NOR2's series pfet on PRE), and PRE can only be low when
  PREB is high, so neither pre-charge switch is on when a drive switch turns on.
- So M0 (PRE) is on whenever M5 (PREB) is: M0 turns on after M5 and off after it. CBOT floats for a
  moment while CTOP is pulled up at the start (harmless: no charge moves), and CTOP floats while CBOT is
  held at the end.

Timing: the drive starts three gate delays after CK rises (CKB → PREB → PRE → DPOS/DNEG) and ends two
gate delays after CK falls (CK → XP/XN → DPOS/DNEG). The paper (Turner et al., Section VI.A) delays
pre-charge and positive drive with a slightly delayed clock and starts the negative drive on the
undelayed clock; here the interlock does the delaying: both drives wait for the end of pre-charge. The
end of the drive is not delayed: every gate delay there would come out of the pre-charge window, which
sets the slow corner's headroom. The cost is a short gap at each bit boundary while one pump's drive has
ended and the other's has not yet started (91 / 106 / 76 ps at tt / ss / ff between the 50 % points of the gates), which
the package channel smooths (the far-end eye stays open 0.98 / 0.96 / 0.99 UI, figures below). An earlier version ended the drive on a
delayed CK (one inverter after CKB): the gap shrank by about 45 ps but the slow corner's pre-charge window lost
as much, CTOP's minimum fell from 1.0 V to 0.8 V at ss, and the per-UI current deviation rose from 3.2 %
to 4.4 % there.

D: D is stable during the whole CK-high window (ser8to2 launches E 160..280 ps after CK falls, depending
on the corner). The NAND3 reads D through one (DBD) or two (DD) inverters while it reads CK directly, and
the drive ends two gate delays after CK falls (72..105 ps), so a new D reaches the NAND3 well after the
drive has ended (margin about 90 ps at ff, more at tt and ss, where ser8to2 is slower too).

## Sizes and why

Scaled to the pump's 0.64 pF storage capacitor and its 40 / 20 µm pre-charge and 12 µm drive switches
(cells/grs_pump.md). The version for 3 pF (M5 80 µm, M0 40 µm) took 1.33 pJ/b at tt, the one for
48 / 24 µm 1.00 pJ/b, this one 0.93 pJ/b (energy table below): the PREB NAND3 and the PRE inverter were
scaled down by about 12 % with M5/M0 (16 → 14 µm, 10 → 9 µm, 8 → 7 µm).

| gate | devices | reason |
|---|---|---|
| NOR2 → DPOS, DNEG | 2 × pfet 10 µm (2 fingers) in series; lvt 6 µm (2 fingers) on XP/XN; lvt 0.5 µm on PRE | the series pfets give the drive's rising edge into M4+M1 or M3+M2 (24 µm of gate plus Miller, plus 8 fF wire); the lvt 6 µm gives the fast fall that ends the drive and starts the pre-charge interlock; the PRE pull-down never has to switch a drive (PRE rises only after the drive gate is low). 12 µm pfets (with a 10 µm PRE pfet) gave 3.5 mV more swing at tt for 0.04 pJ/b more ($RUNS/pump/s9_tt, q1 against q2) |
| NAND3 → PREB | pfet 14 µm (4 fingers) on CKB; 3 × lvt 9 µm (2 fingers) in series; pfets 1 µm on DPS, DNS; with them the idle load's NOR2 (pfet 2 µm, nfet 1 µm) on PREB | the 14 µm pfet ends pre-charge fast (M5 is 40 µm); the stack starts pre-charge into the same load; DNS and DPS are the top devices so that the stack's inner nodes cannot pull PREB down by charge sharing while a drive is on (docs/notes/tx-precharge-window.md) |
| INV → PRE | lvt 7 µm (2 fingers), pfet 7 µm (2 fingers) | the fall ends M0's pre-charge and releases the drive: M0 (20 µm) plus the two NOR2 pfets (20 µm) plus wire |
| NAND3 → XP, XN | pfet 4 µm on CK, 1 µm on D, 1 µm on IDLEB; 3 × nfet 3 µm | XP/XN rising ends the drive (into the NOR2's 10 µm pfet and 6 µm nfet) |
| IDLE inverter | nfet 0.5 / pfet 1 µm | a static level into two 3 µm and two 1 µm gates |
| data inverters | nfet 1 / pfet 2 µm | small load on D (E or O from ser8to2) |
| sense inverters DPS, DNS | nfet 2 / pfet 4 µm | in the pre-charge start path: they drive the 9 µm stack devices |
| idle load: NOR2 → RPC | pfets 2 µm (IDLEB, PREB) in series; nfets 1 µm (PREB), 0.5 µm (IDLEB) | small on PREB; drives RPB's inverter and RDM's NOR2 (section Idle load) |
| idle load: INV → RPB | nfet 4 µm, pfet 6 µm (2 fingers) | into MR5's 32 µm |
| idle load: NOR2 → RDM | pfets 3 µm in series; nfets 1 µm | into MR6's 5 µm |
| idle load: MR5, MR6, CR | pfet 32 µm (8 fingers), nfet 5 µm (2 fingers), cap_mim_m3_1 17.8 × 17.8 µm | the replica of CS and its charge and dump switches (section Idle load) |

The pre-charge start path (NOR2 pull-down, sense inverter, PREB stack, PRE inverter) sets the slow
corner's pre-charge window, and the window sets how far the capacitor charges at ss: with that path at 3 /
8 / 6 µm (lvt pull-down, stack, inverter) the swing at ss fell to 164 mVpp on the design bench's first
windows (docs/notes/tx-precharge-slow-corner-swing.md). nfet_01v8_lvt is used only in those critical
pull-downs. Every geometry was simulated at the three sign-off corners (ss 110 °C, tt 25 °C, ff 0 °C);
the finger widths (2.5..5 µm) are among those the previous version used.

Wire loads (estimated, 0.2 fF/µm): Cw_PRE, Cw_PREB, Cw_DPOS, Cw_DNEG 8 fF each (40 µm to the pump's
gates); the internal nets are local and carry none.

## Figures (the transmitter's schematics, the front end's extraction)

Timing on the committed sizes: pump A over the 60 periods of the mission window of
benches/blocks/tx_idle.cir (36.52..96.52 ns: grs_tx_drv's four instances into the package channel and
fe_wired, PRBS7, IDLE low; the blocks bench's own run of the deck at each corner, $RUNS/tx/blocks_C, its
gates written again by a probe of the same deck, $RUNS/tx/blocks_C/spec/blocks/C/tx_idle/timing.sp).
Corners: tt 1.8 V 25 °C, ss 1.71 V 110 °C (res, cap high), ff 1.89 V 0 °C (res, cap low).

Non-overlap of pre-charge and drive (the smallest over every period; "on"/"off" at the stated gate level;
for M5 the level is measured down from VDD), with the figures of the 48 / 24 µm version in brackets
(its design bench, $RUNS/pump/tab_cs_C, variant cs178):

| corner | drive start: PRE, PREB off → DPOS/DNEG on, at 0.45 V / 10 % VDD / 50 % | drive end: DPOS/DNEG off → PRE, PREB on, at 0.45 V / 10 % / 50 % |
|---|---|---|
| tt | 36 / 9 / 80 ps (37 / 11 / 82) | 51 / 31 / 81 ps (53 / 34 / 84) |
| ss | 46 / 8 / 95 ps (48 / 11 / 98) | 67 / 40 / 105 ps (70 / 42 / 108) |
| ff | 27 / 5 / 67 ps (28 / 4 / 68) | 38 / 22 / 66 ps (42 / 26 / 69) |

Every margin is positive, at 10 % of VDD too. The lighter PREB and PRE gates move the margins by 1..4 ps.

Latency and windows (50 % points, means over the periods): drive on 181 / 211 / 156 ps after the clock
edge, drive off 92 / 108 / 80 ps after the opposite edge, a drive 412 / 397 / 424 ps wide (tt / ss /
ff); both pre-charge switches on together for 300..308 / 242..255 / 338..345 ps per period (305..314 /
246..259 / 344..350 ps before). CS (v(xua.ctop, xua.cbot)) at the start of a drive (its largest value
within 50 ps before to 150 ps after the clock edge) 1.69 / 1.35 / 1.90 V, at its end (its smallest
within 450..750 ps after the edge) 0.23 / 0.35 / 0.11 V, means over the periods.

Energy of the driver (benches/blocks/tx_idle.cir, the supply charge over the mission window's 126 UI of
PRBS7 into the package channel and the front end, the predrivers and the pumps on ammeters of their own;
tx_predrv_pj_per_bit, tx_pump_pj_per_bit of the blocks bench). Before: the cells with M5/M0 48 / 24 µm
and no idle load, the same deck run by a design configuration with every block's schematic
($RUNS/tx/base_idle_C); after: the committed cells, the same configuration ($RUNS/tx/v_e1/tt, v_e1/ss,
v_e1f/ff) and the blocks bench (the front end's extraction, $RUNS/tx/blocks_C):

| corner | predrivers before | predrivers after (design / blocks) | pumps before | pumps after (design / blocks) | driver before | driver after (design / blocks) |
|---|---|---|---|---|---|---|
| tt | 1.001 pJ/b | 0.931 / 0.931 pJ/b | 1.872 pJ/b | 1.797 / 1.797 pJ/b | 2.873 pJ/b | 2.728 / 2.728 pJ/b |
| ss | 0.903 pJ/b | 0.841 / 0.841 pJ/b | 1.405 pJ/b | 1.311 / 1.311 pJ/b | 2.308 pJ/b | 2.152 / 2.152 pJ/b |
| ff | 1.127 pJ/b | 1.048 / 1.048 pJ/b | 2.078 pJ/b | 2.038 / 2.039 pJ/b | 3.204 pJ/b | 3.087 / 3.087 pJ/b |

The predrivers save 0.06..0.08 pJ/b (7 %), the pumps 0.04..0.09 pJ/b with the smaller swing (the slow
corner's most, where the pre-charge falls shortest); the driver 0.12..0.16 pJ/b, about 2 % of a lane's
7.3 pJ/b at tt (the lane was not run on these cells). The serialiser (ser8to2) is not in these figures.

The blocks bench's figures on the committed cells (tx_swing, driver current, idle step) are in
cells/grs_pump.md.

## Not run

Mismatch (of the idle load against its pump too), layout, the shared package supply (the idle load's
current then flows in the package's supply and return; the lane was not run on these cells), clock
phases that are not exact complements (skew between CK and CKB), the sf/fs corners, and the timing table
at 0 °C ss or 110 °C ff. IDLE falls in the middle of a half period in benches/blocks/tx_idle.cir (30.27 ns,
pump B's drive window); IDLE rising (mission to idle) was not run.
