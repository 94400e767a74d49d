# lane: with the first 7-bit slicer the sampling margin at ss fell to 0.294 UI, under the row's 0.3; a faster slicer gives 0.336 UI

**Seen** (transistors, measured): `signoff sim signoff/jiroa.toml lane --corner ss --out
$RUNS/trim_lane_ss -j 1` of this checkout (the 7-bit slicer, cells/sa_slicer.md): the row
`sampling_margin` (at least 0.3 UI) reads 0.294 UI at ss, against 0.332 UI in CI run N (the 5-bit
slicer). Every other lane row at ss is met: no PRBS error in 279 bits, eye 154.2 mV / 0.9457 UI, energy
4.684 pJ/b, the model's figures within 4.6 / 0.3 / 6.1 % (model_sampling_margin 3.0 % in run N). The
lane was not run at tt or ff.

**Cause** (measured in part). The slicer's sampling window widened: the blocks bench's fitted
`slc_aperture_width_s` (the window's 10 to 90 % width) is 52.7 / 71.5 / 42.2 ps at tt / ss / ff against
28.7 / 39.3 / 23.4 ps in run N, and its instant `slc_aperture_s` moved 16 / 22 / 12 ps later. Both follow
from the precharge that the 6-bit banks needed (docs/notes/slicer-trim-bank-precharge.md): the
integrating nodes now start every evaluation at VDD, so the slicer integrates its input for longer
before it regenerates (CLK-to-Q at ss, index 0, 1.0 V: 391 against 299 ps). A wider window eats timing
margin on both sides of the eye; that this, and not the delay code the logic trained (4 against 5 in
run N), takes the 0.038 UI is supposed from the fitted figures, not measured by a run with the old
window.

**Not fixed by that change.** The 5-bit slicer's speed came partly from its incomplete precharge, which with 63 trim
units on a node leaves a memory of about 16 mV and loses the trim in a steady clock. Ways not tried: a
faster integration (larger tail or input pair, at the cost of kickback and input capacitance), a
smaller unit bank with a shorter integration the trim still acts on, or a different trim principle (an
offset pair on the integrating nodes, which cells/sa_slicer.md set aside). The row stays missed; it is
not moved into signoff/pending (it was met before this change).

**Fix** (measured at ss): a larger tail and input pair, longer trim units and a stronger precharge of
the integrating nodes (MT W 16, M1/M2 W 12, units L 0.20, MR3/MR4 W 4;
docs/notes/slicer-speed-7bit-tail-pair.md). `signoff sim signoff/jiroa.toml lane --corner ss --out
$RUNS/trim2_lane_ss -j 1`: `sampling_margin` 0.336 UI (even early / late 168 / 279 ps, odd 170 /
280 ps; run N 0.332 UI), the logic trained delay code 5 (as in run N), fitted slc_aperture_width_s
53.3 ps and slc_aperture_s 53.6 ps (first 7-bit slicer 71.5 / 67.1 ps, run N 39.3 / 44.8 ps). Every
other lane row at ss met: no PRBS error in 275 bits, eye 154.1 mV / 0.9453 UI, energy 4.782 pJ/b
(first 7-bit slicer 4.684, run N 4.564), the model's figures within 4.7 / 0.3 / 7.7 %. The lane at tt
and ff with this slicer (`... lane --corner C --out $RUNS/trim2_lane_C -j 1`, measured): every row
met; sampling_margin 0.400 UI at tt (run N 0.394; trained code 24 as in run N; even early / late 200 /
266 ps) and 0.422 UI at ff (run N 0.440; code 10 against 11; 211 / 270 ps), eye 201.9 mV / 0.9612 UI
and 227.4 mV / 0.9759 UI, energy 5.926 and 6.696 pJ/b (run N 5.689 and 6.444), no PRBS error in 281
and 280 bits, the model within 0.2 / 0.05 / 5.0 % (tt) and 3.1 / 0.3 / 2.4 % (ff). The blocks bench
(`... blocks --corner C --out $RUNS/trim2_blk_C -j 1`) met every row at tt, ss and ff; its
timing_margin_perturbed came to 0.3072 / 0.3009 / 0.3535 UI (at least 0.3; the first 7-bit sizing
0.3081 / 0.3521 / 0.3607), so at ss it is 0.001 UI inside the row.
