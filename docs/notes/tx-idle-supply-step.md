# tx: the driver's supply current stepped when IDLE fell

**Seen.** With IDLE high the pre-charge runs on every period, yet the driver's supply current (both
predrivers and pumps, the ammeter VIDRV) was 0.74 mA against 3.19 mA in mission at tt; the first UI after
IDLE falls drew 2.21 mA, the next ones 3.0..3.3 mA (design bench $RUNS/pump/dev_idle.py, not
committed, $RUNS/pump/idle_tt; the transmitter's schematics, the front end's extraction; i(vidrv) written
over a PRBS7 stream with IDLE high to 20.17 ns). benches/blocks/tx_idle.cir read the same on those cells:
0.735 / 0.713 / 0.781 mA idle against 3.192 / 2.700 / 3.391 mA in mission at tt / ss / ff, a step of
77 / 74 / 77 % of the mission current ($RUNS/tx/base_idle_C: the committed deck run by a design configuration on
the cells before the fix; every block's schematic, the front end's too).

**Cause (measured).** A pump draws from the supply only what its pre-charge puts back into CS. While the
drives are held off, CS is never emptied: v(xdrv.xua.ctop, xdrv.xua.cbot) stays at 1.80..1.85 V through the
idle stretch, so the running pre-charge switches carry no charge and only the predrivers' gates switch.

**Fix.** The predriver charges and empties a replica of CS (cap_mim_m3_1 17.8 × 17.8 µm, a 32 µm pfet to
VDD, a 5 µm nfet to VSS) on the pump's phases while IDLE is high, into ground and not into the line; in
mission the replica's gates are static (cells/grs_predrv.md, section Idle load). The pump's own CS could
not be emptied instead: grs_pump's ports are locked (Blocks, grs_pump) and every path through its own
switches that empties CS meets the line through M4 or M2. The idle current is now within 1.0 / 4.4 /
1.7 % of the mission current at tt / ss / ff (tx_idle_step_pct of the blocks bench, $RUNS/tx/blocks_C;
cells/grs_pump.md has the table), and the far end's idle level and noise are those of before (31.0 mV
against GRET with 0.011 mV peak to peak at tt).

**Left.** The first clock period after IDLE falls still draws about one pump's charge less (2.11 mA
between 3.07 and 2.93..3.10 mA at tt, 1.84 mA at ss, 2.33 mA at ff; cells/grs_pump.md): IDLE falls in one
pump's drive window, so that pump's first drive is short (reasoned, not measured apart). A one-period
dip, not a step; no row judges either.
