# grs_predrv: the predriver of one charge pump

Ports (netlist order): `D CK CKB PRE PREB DPOS DNEG VDD VSS`.

It gates one `grs_pump` from its bit and the clock phases: drive while CK is high (DPOS = D, DNEG = not D),
pre-charge while CK is low. In `netlists/grs_tx.spice`, pump A gets D = E, CK = CK, CKB = CKB and pump B
gets D = O, CK = CKB, CKB = CK.

## Logic

```
PREB = NAND3(CKB, DPS, DNS)        DPS = not DPOS, DNS = not DNEG      (M5 gate, low = pre-charge)
PRE  = not PREB                                                        (M0 gate, high = pre-charge)
DPOS = NOR2(XP, PRE),  XP = NAND2(CK, DD)      DD  = D after two inverters
DNEG = NOR2(XN, PRE),  XN = NAND2(CK, DBD)     DBD = not D (one inverter)
```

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
ended and the other's has not yet started (57 ps at tt between the 50 % points of the gates), which the
package channel smooths (the far-end eye stays open 0.98 UI). An earlier version ended the drive on a
delayed CK (one inverter after CKB): the gap shrank by about 45 ps but the slow corner's pre-charge window lost
as much, CTOP's minimum fell from 1.0 V to 0.8 V at ss, and the per-UI current deviation rose from 3.2 %
to 4.4 % there.

D: D is stable during the whole CK-high window (ser8to2 launches E 160..280 ps after CK falls, depending
on the corner). The NAND2 reads D through one (DBD) or two (DD) inverters while it reads CK directly, and
the drive ends two gate delays after CK falls (86..128 ps), so a new D reaches the NAND2 well after the
drive has ended (margin about 90 / 110 / 150 ps at ff / tt / ss).

## Sizes and why

| gate | devices | reason |
|---|---|---|
| NOR2 → DPOS, DNEG | 2 × pfet 16 µm (4 fingers) in series; lvt 4 µm on XP/XN; lvt 0.5 µm on PRE | the series pfets give the drive's rising edge into M4+M1 or M3+M2 (15.8 / 17 µm of gate, about 25 fF plus Miller, plus 8 fF wire); the lvt 4 µm gives the fast fall that ends the drive; the PRE pull-down never has to switch a drive (PRE rises only after the drive gate is low) |
| NAND3 → PREB | pfet 20 µm (4 fingers) on CKB; 3 × lvt 14 µm (4 fingers) in series; pfets 1 µm on DPS, DNS | the 20 µm pfet ends pre-charge fast (M5 is 80 µm, about 85 fF); the stack starts pre-charge into the same load; DNS and DPS are the top devices so that the stack's inner nodes cannot pull PREB down by charge sharing while a drive is on (they did, to 1.5 V, when CKB was on top: docs/notes/tx-precharge-window.md) |
| INV → PRE | lvt 12 µm (4 fingers), pfet 16 µm (4 fingers) | the fall ends M0's pre-charge and releases the drive: M0 (40 µm, about 50 fF) plus the two NOR2 pfets (32 µm) plus wire |
| NAND2 → XP, XN | pfet 4 µm on CK, 1 µm on D; 2 × nfet 3 µm | XP/XN rising ends the drive (into the NOR2's 16 µm pfet and 4 µm nfet) |
| data inverters | nfet 1 / pfet 2 µm | small load on D (E or O from ser8to2) |
| sense inverters DPS, DNS | nfet 2 / pfet 4 µm | in the pre-charge start path: they drive the 14 µm stack devices |

nfet_01v8_lvt is used only in the critical pull-downs (PREB stack, PRE, the NOR2s' nfets): the slow corner's
pre-charge window depends on them (with standard-Vt nfets there, CTOP's minimum at ss was 0.68 V and the
per-UI deviation 6.4 %; with lvt 0.87 V and 4.8 %, in the same version of the circuit). All device
geometries were checked for a valid model bin at ss, tt and ff, at 0 and 110 °C.

Wire loads (estimated, 0.2 fF/µm): Cw_PRE, Cw_PREB, Cw_DPOS, Cw_DNEG 8 fF each (40 µm to the pump's
gates); the internal nets are local and carry none.

Input capacitance (tt, charge drawn by a full-swing 40 ps ramp): D 3.8 fF; CK about 16 fF and CKB about
40 fF per predriver. In grs_tx each clock phase reaches one predriver's CK and the other's CKB: 54 fF (CK)
and 58 fF (CKB) for the two predrivers, 73 fF and 76 fF with ser8to2.

## Figures (schematic: build/cells/grs_predrv.spice and grs_pump.spice; bench as in cells/grs_pump.md)

Non-overlap of pre-charge and drive (pump A, every clock period after settling; "on"/"off" at the stated
gate level: for M5 the level is measured down from VDD):

| corner | drive start: PRE, PREB off → DPOS/DNEG on, at 0.45 V / 10 % VDD / 50 % | drive end: DPOS/DNEG off → PRE, PREB on, at 0.45 V / 10 % / 50 % |
|---|---|---|
| tt | 22 / −5 / 54 ps | 61 / 39 / 96 ps |
| ss | 26 / −7 / 62 ps | 81 / 48 / 125 ps |
| ff | 16 / −13 / 44 ps | 46 / 28 / 77 ps |

At the device threshold (0.45 V) the pre-charge switches are off at least 16 ps before a drive switch
turns on, and a drive switch is off at least 28..61 ps before pre-charge starts. At 10 % of VDD the gate
waveforms touch at the start of the drive (the drive gate is at 10 % up to 13 ps before PRE reaches 10 %
on its way down): both gates are then well below the kit's threshold, so no current flows through a
pre-charge and a drive switch at once. The NOR2's pfet on PRE begins to conduct once PRE is below
VDD − |Vtp|, which sets this margin.

Latency and windows (50 % points): drive on 161 / 190 / 131 ps after the clock edge, drive off 104 / 126 /
86 ps after the opposite edge (tt / ss / ff); both pre-charge switches on together for 292..300 /
225..237 / 334..341 ps per period.

## Not run

Mismatch, layout, the shared package supply, clock phases that are not exact complements (skew between
CK and CKB), and the sf/fs corners.
