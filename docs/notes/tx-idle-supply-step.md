# tx: the driver's supply current steps when IDLE falls

**Seen.** With IDLE high the pre-charge runs on every period, yet the driver's supply current (both
predrivers and pumps, the ammeter VIDRV) is 0.74 mA against 3.19 mA in mission at tt; the first UI after
IDLE falls draws 2.21 mA, the next ones 3.0..3.3 mA (design bench $RUNS/pump/dev_idle.py, not
committed, $RUNS/pump/idle_tt; the transmitter's schematics, the front end's extraction; i(vidrv) written over a PRBS7 stream with IDLE high to 20.17 ns).

**Cause (measured).** A pump draws from the supply only what its pre-charge puts back into CS. While the
drives are held off, CS is never emptied: v(xdrv.xua.ctop, xdrv.xua.cbot) stays at 1.80..1.85 V through the
idle stretch, so the running pre-charge switches carry no charge and only the predrivers' gates switch.
"Pre-charge free-running" keeps the capacitor ready (the first drive after IDLE falls carries a full one:
+137 mV at the far end for the first one, as in a settled run), but not the current.

**Not fixed.** Holding the current would take a third path that empties CS each period while the drives
are off, without touching the line: an nfet across CS (CTOP to CBOT) gated in idle on the drive phase. Its
gate must also enter the pre-charge interlock (PREB's NAND3 would become a NAND4), which lengthens the
pre-charge start path that sets the slow corner's window (docs/notes/tx-precharge-slow-corner-swing.md).
Not built: the step is 2.45 mA a lane (39 mA for 16 lanes) once, at the end of calibration, before the
deskew; no row judges it.
