# lane: with the 7-bit slicer the sampling margin at ss falls to 0.294 UI, under the row's 0.3 (not fixed)

**Seen** (transistors, measured): `signoff sim signoff/jiroa.toml lane --corner ss --out
build/work/trim_lane_ss -j 1` of this worktree (the 7-bit slicer, cells/sa_slicer.md): the row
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

**Not fixed.** The 5-bit slicer's speed came partly from its incomplete precharge, which with 63 trim
units on a node leaves a memory of about 16 mV and loses the trim in a steady clock. Ways not tried: a
faster integration (larger tail or input pair, at the cost of kickback and input capacitance), a
smaller unit bank with a shorter integration the trim still acts on, or a different trim principle (an
offset pair on the integrating nodes, which cells/sa_slicer.md set aside). The row stays missed; it is
not moved into signoff/pending (it was met before this change).
