# slicer: the 6-bit trim banks slowed the integrating nodes' precharge: a memory of about 16 mV and the reach lost in a steady clock

**Seen** (measured; schematic netlist of the 7-bit DAC, MR3/MR4 W 1 as before; runs in
$RUNS/trim_explore of this checkout, not committed: `clkq.py`, `ss.py`, `mem.py` there):
- The trim was sized on one-edge trials from the operating point (every trial starts precharged, as
  benches/blocks/slc_trim.cir runs them): at ss, 1.0 V common mode, index +63 trips at +80.9 mV. In a
  steady 1 GHz clock with the input alternating +-5 mV about that trip point, the slicer read 1 at every
  edge (`qss.txt`: `11111111`); at index 0 it alternated correctly. Just before each rising edge XP (the
  loaded side) sat at 1.166 V and XN at 1.278 V, far from VDD (1.71 V; `qss_x63.txt`).
- Bisection with four edges at the same input (`s1e4.txt`): index 0 "trips" at +16.6 mV and index +1 at
  -16.3 mV: the decision alternates edge by edge unless the input exceeds about 16 mV, a memory of the
  last decision about 20 times the 0.84 mV of the 5-bit slicer at ss (cells/sa_slicer.md).

**Cause** (measured in part): the integrating nodes discharge to 0 V in every evaluation, and the 6-bit
banks add up to 63 units of W 0.42 / L 0.18 in inversion on the loaded node (about 40 fF) and their
overlap on both. MR3/MR4 of W 1 cannot recharge that within the 460 ps low phase: X starts the next
evaluation well below VDD, lower on the loaded side (which cancels much of the trim) and lower on the
side that lost the last decision (the memory). An equaliser alone (a PMOS between XP and XN, W 1, CLK
low) removed the imbalance but left both nodes low: X then starts near the cross-coupled pair's turn-on,
the integration that the trim acts on is short, and index +63 trips at 17.5 mV in a steady clock
(`e1e4.txt`; 77.7 mV from the operating point).

**Fix** (measured at ss, 1.0 V): MR3/MR4 W 3 and MEQ (pfet W 1, XP to XN, gate CLK). After a preset edge
of +20 or of -20 mV the trip points agree within 0.01 mV at indices 0 and +-63 (`m_eq3.txt`), and the
reach after a preset edge (73.2 + 2.5 = 75.7 mV) lies within 1 % of the one-edge trial's (76.5 mV), so
the blocks bench's one-edge trials stand for the slicer in a steady clock. Tried and not taken: MR3/MR4
W 2 with MEQ W 1 (memory +-2.1 mV at index 0, reach 13 % short of the one-edge figure: `m_eq2.txt`),
W 2 with MEQ W 2 (index +-63 still failed the alternating test: `qe22ss.txt`), W 4 without MEQ (memory
+-2.8 mV at index 0: `m_mr4.txt`).

**Cost** (measured, `qe3ss.txt`, `q4ss.txt`, `qss.txt`; alternating +-5 mV, 1.0 V, ss): CLK-to-Q at
index 0 rose from 311 ps (W 1) to 391 ps; at indices +-63 it is 423 / 425 ps. A node precharged to VDD
must fall further before the cross-coupled pair takes over, so the slicer is slower; the 5-bit slicer's
299 ps at ss was partly owed to its incomplete precharge. The locked slicer_clk_to_q row (400 ps, at
index 0, on the extraction) has 9 ps left in the schematic at ss: the drawn slicer is likely to miss it
unless the slicer is made faster (not done here; cells/sa_slicer.md "Not run"). CLK-to-Q of the final
slicer at tt and ff (294.8 / 231.4 ps at index 0, 1.0 V) is in cells/sa_slicer.md.
