# tx: the far-end swing followed the drive switches, not the storage capacitor

**Seen.** With CS = 3 pF and the drive switches M3/M4 at 5.0/5.8 µm, the far-end swing through the
package channel was ±74 / ±99 / ±133 mV at ss / tt / ff (cells/grs_pump.md of that version), and CS of 2, 3
and 4 pF gave the same eye. The row tx_swing (160..240 mVpp at every corner) cannot hold a swing that
moves by -25 % / +34 % with the devices.

**Cause (measured on that design, then reasoned).** M3/M4 stayed in saturation for the whole drive: the
capacitor never emptied (it kept 1.4 V of 1.7 V at tt), so the line current was the switches' saturation
current, which follows the process corner, the temperature and VDD squared, not the
f·CS·(VDD − V_line) of Turner et al., Section VI.A.

**Fix.** CS sized for the amplitude and the switches for the rate, as the paper does: CS = 0.64 pF
(17.8 × 17.8 µm), M4, M1, M3, M2 12 µm each, so that CS dumps most of its charge into the line in each
drive (it keeps 0.32 V of 1.77 V at tt; v(xdrv.xua.ctop, xdrv.xua.cbot) written by the design bench).
The swing now moves with CS: 0.49 / 0.22 / 0.75 % per 1 % of CS at tt / ss / ff over CS ±11 %
(design bench $RUNS/pump/tab_cs_C, the transmitter's schematics, the front end's extraction), most at ff, where the pump is nearly ideal, least at ss,
where the pre-charge window limits how far CS charges (docs/notes/tx-precharge-slow-corner-swing.md).
The corners land at 188 / 203 / 184 mVpp at ss / tt / ff on the sign-off bench (tx_swing_mvpp,
$RUNS/pump/blocks_C; cells/grs_pump.md has the tables).
