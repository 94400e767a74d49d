# The one-buffer delay cell cut the slow corner's eye with the deskew's constants in codes

**What was built.** A delay cell of one loaded clock buffer a phase (six inverters of clk_buf's
devices, 5-bit banks on the two nodes in phase with the input, threshold-lowered readers;
docs/notes/clk-dly-one-loaded-node.md), made to cut the cell's energy: 0.61 pJ/b in the lane at tt
against 1.87 for the ten-inverter cell, and the lane's energy from 7.34 to 6.08 pJ/b at tt
(docs/notes/lane-energy-breakdown.md). Its block rows were met at every corner: range 361 / 322 /
356 ps, largest step 12.2 / 12.1 / 11.9 ps, monotonic, no dead code (tt / ss / ff). It is in this
project's history (the commits "dly_cell: one loaded clock buffer a phase ..." and "dly_cell: N2's
reader ..."), and these sources do not hold it: the ten-inverter cell (cells/dly_cell.md) is back.

**Seen (measured).** The blocks bench of the merged sources with that cell and the charge pump of
CS 0.64 pF (`signoff sim signoff/jiroa.toml blocks --corner C --out $RUNS/int/blocks_C`, schematic
with the extracted front end) met every row but the stretch row timing_margin, which fell at ss to
0.127 UI (bit 8, odd slicer, trained code 12: 0.717 UI to the early wall at 1e-12, 0.127 UI to the
late one; tt 0.367 at code 20, ff 0.306 at code 30). The same sources with the ten-inverter cell
($RUNS/old/blocks_ss) give 0.214 UI at ss. In the ss bus run the logic trained every bit 7..9 codes
after the model's own best code (bit 7: code 9 against 2), on an eye that the range's start cuts.

**Cause (measured in the model).** The deskew (rtl/jiroa_deskew.sv) places the sample in an eye cut
by an end of the range by constants in codes, EARLY_TO_BEST = 14 and BEST_TO_LATE = 8
(docs/notes/dsk-cut-eye.md), set where a code was 18..22 ps. With 12 ps codes BEST_TO_LATE is 97 ps
instead of about 170, so at ss the trained instant sits near the eye's late wall. The lane's own
sampling margin (the transistors, no noise) at tt was 0.336 UI on that cell ($RUNS/clock/lane2_tt)
against 0.44 UI with the ten-inverter cell ($RUNS/pump/lane_tt, the pump of CS 0.64 pF); at ss the
model's late wall at 0.127 UI left no room for the row's 0.3 UI.

**Seen.** The lane at ff on those merged sources stopped at its first time step
(`Timestep too small; time = 1e-14`; $RUNS/int/lane_ff, trained code 29). That was the deck written out
for the energy breakdown, which failed the same way with the ten-inverter cell too
(docs/notes/lane-latch-operating-point.md), so it is not laid to this cell.

**Decision.** The ten-inverter cell stays until the deskew is scaled by the delay per code that the
loop measures rather than by constants in codes; the one-buffer cell can then come back with its
energy. The cost: the lane's energy at tt stays near 7.3 pJ/b instead of about 6.1 (the
specification's row allows 20).

**Since.** The deskew now places each bit in the middle of its passing window and measures the codes
per UI from two like edges of a bit where the range shows them (docs/notes/logic-deskew-ui-measure.md).
On the ten-inverter cell's fits no bit shows such a pair, so a cut eye is placed on assumed codes per
UI; the one-buffer cell's range (322..361 ps) is under one UI, so no bit could ever show one, and the
cell would rest on assumed values alone (43 and 48 codes per UI were prepared for it, not run). It
stays out of these sources.

**Later.** The ten-inverter cell of this note (five clk_buf copies a phase) has since given way to a
cell of small loaded stages that keeps a range over one UI at every corner for a third of its energy
(docs/notes/dly-cell-energy.md, cells/dly_cell.md).
