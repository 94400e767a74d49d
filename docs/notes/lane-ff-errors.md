# The lane makes errors at the fast corner with the fixed delay code

**Seen.** `signoff sim` of bench `lane` (schematic), delay code 8 and trim code 0 written in the bench:

| attempt | clock path | tt | ss | ff |
|---|---|---|---|---|
| 1 | first clk_amp, clk_buf and dly_cell | 0 errors in 280 bits | 68 in 281 | 67 in 277 |
| 2 | clk_amp with differential decision, dly_cell with gate-capacitor units | 0 in 280 | 0 in 278 | 67 in 277 |

In both, the eye at the receiver pad stays open at every corner (ff: 220 mV, 0.97 UI), and the errors
fall on one slicer only (every second received bit): at ss in attempt 1 on the even slicer, at ff on
the odd one. So the data reach the pad well; one sampling instant is off.

**Cause (the likely one; not measured, since the lane writes no clock waveform).** The sampling
instant is the forwarded clock's edge delayed by the receiver's clock path (clock front end, clk_amp,
two clk_buf stages, the trunk, dly_cell), while the data pass only the front end; so the sampling
point moves with that path's insertion delay from corner to corner, and a fixed delay code can't
follow it. That one slicer alone fails suggests the two clock edges move differently (duty cycle).
The specification's deskew loop (per bit, against the forwarded clock) sets the code at each corner;
the logic is not built yet, so the code is fixed (docs/notes/lane-delay-code.md).

**Fix, not done yet.** The deskew loop, run on the model, will choose the delay code; a matched delay in
the data path (the paper's own arrangement) would also take most of the clock path's drift out.
signoff/pending keeps the row open with this figure.
