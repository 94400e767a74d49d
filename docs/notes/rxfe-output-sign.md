# rxfe: which drain is OUTP

**Seen:** while planning the front end, OUTP was first drawn on the GRET-side device. The sign rule of
the lane (OUTP - OUTN > 0 when LINE > GRET, bit 1 = LINE positive) says otherwise.

**Cause:** in a common-gate stage a rise of the source lowers Vgs, so the device's current falls and
its drain rises: the LINE-side drain follows LINE with positive gain (about +5), the GRET-side drain
follows GRET. OUTP has to be the LINE-side drain. With the names swapped every bit reads inverted
(and the offset loop would still converge, so only the PRBS check would show it).

**Fix / check:** M1 (source on LINE) drives OUTP, M2 (source on the balance resistor to GRET) drives OUTN.
Checked in $RUNS/rxfe (schematic netlist): AC gain (OUTP - OUTN)/LINE = +5.1 at tt, and in the
PRBS7 transient two sa_slicer loads (snapshot of cells/sa_slicer.sch, Q = 1 when INP > INN) return the
bits sent with 0 errors in 242 bits at tt, ss and ff.
