# tx: CBOT goes below ground in the positive drive too

**Seen.** In the first full runs CBOT sat at −0.38..−0.45 V through every positive drive, not near 0 V
as the first sizing had assumed, and the positive drive's current fell over the bit.

**Cause.** The line current of the positive drive returns from ground through M1 into CBOT, so CBOT =
−I·R(M1). With M1 = 6 µm (about 150 Ω) and 2.8 mA that is −0.4 V; with the negative drive also taking
CBOT below ground, the n+ junctions on CBOT and M0/M1 (gates at 0 V) were being pushed toward conduction
in both phases, and the drop came out of M4's headroom.

**Fix.** M1 = 10 µm (4 fingers) and the line current lowered to about 2 mA at tt (the specification's
±100 mV at the far end): CBOT's minimum in a positive drive is now −0.17 V at tt, and −0.31 / −0.36 /
−0.41 V overall (negative drive) at ss / tt / ff.
