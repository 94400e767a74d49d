# offset: a 50 ps largest time step gave a wrong trim code

**Seen:** tt, mismatch sample 1, schematic ($RUNS/offset/exp/step50, base3, step10, step5: the
same deck and sample, only the transient's largest step changed).

| largest step | odd index chosen | even before trim | odd before trim | even after | odd after | CPU |
|---|---|---|---|---|---|---|
| 50 ps | -12 | -1.80 mV | +1.27 mV | +0.22 mV | -1.08 mV | 74 s |
| 20 ps | -3 | -1.85 mV | +1.76 mV | +0.28 mV | +0.41 mV | 83 s |
| 10 ps | -3 | -1.85 mV | +1.80 mV | +0.30 mV | +0.44 mV | 142 s |
| 5 ps | -3 | -1.85 mV | +1.80 mV | +0.33 mV | +0.14 mV | 253 s |

**Cause (measured only as this dependence on the step):** a slicer's decision near its trip turns on
the timing of its regeneration and of the other slicer's precharge transient, and a coarse step in
the integration changes it; a noiseless transient has no noise to hide that.

**Fix:** 20 ps largest step (T_STEP_MAX in benches/offset.py). The trips before trim agree with 5 ps
within 0.05 mV at the pad (one bisection step). After trim they move within the band in which the
decisions are patterned by the slicers' memory (docs/notes/offset-decision-memory.md; the odd
slicer's band there was -0.00 .. +0.26 mV): up to 0.27 mV, against a limit of 8 mV. 10 ps would cost
1.7 times the CPU and still not settle that band.
