# offset: the trip point found by bisection depended on how many decisions a trial counted

**Seen** (offset bench, tt, mismatch sample 1, schematic; runs $RUNS/offset/exp/base1, long1):
with three decisions a trial after 1.5 ns of settling, the odd slicer's trip after trim came out at
+0.39 mV at the pad; with five decisions after 4 ns, +0.11 mV, at the same code (-3) and the same
sample. The trial traces (offset_trials.txt) showed the odd slicer reading all zeros at +5 uA of
injected current in one trial and all ones at the same +5 uA in a later one; what differed was the
even slicer's decision, ones in the first, zeros in the second.

**Measured, decision by decision** ($RUNS/offset/exp/seq1: even at +3, odd at -3, the decisions
of twelve periods at fixed injected currents, 1 uA is about 0.05 mV at the pad):

| injected | even slicer | odd slicer |
|---|---|---|
| 0 uA | 000000000000 | 000000000000 |
| 2 uA | 000000000000 | 010101010101 |
| 4 uA | 000000000000 | 011111111111 |
| 6 uA | 011011011011 | 010110110110 |
| 8 uA | 011111111111 | 010101010101 |
| 10 uA | 011111111111 | 011111111111 |

Near its trip a slicer's decisions are patterned with periods of 2 and 3, and the odd slicer's share
of ones is not monotonic in the pad level: it falls again when the even slicer starts reading ones.

**Cause, measured:** two memories of the last decisions, both through the front end's shared outputs.
- The odd slicer's clock is CKD inverted, so it samples about 110 ps after the even slicer's precharge
  begins. The even slicer's precharge pulls its integrating nodes XP/XN up unequally, and the
  imbalance couples through its input pair's gate capacitance into OUTP/OUTN. v(outp) - v(outn) at
  the odd slicer's sampling edge ($RUNS/offset/exp/x_line, wave.txt) was +4.3 mV with the even
  slicer reading ones and -1.8 mV with it reading zeros (even at -15 and +15), about 6 mV at the slicer
  input; v(xse.xp) / v(xse.xn) at that instant were 0.74 / 0.60 V against 0.60 / 0.76 V. The odd
  slicer's trip moved from -0.26 to +0.51 mV at the pad. With the line model taken out (pad capacitor
  only) -0.23 and +0.39 mV: most of it does not come through the line.
- The other slicer's trim code sets the same imbalance (its trim capacitors sit on XP or XN): with
  the even slicer always reading ones, its code -15, -11, -8 put the odd slicer's trip at -0.26,
  -0.08, -0.05 mV; always reading zeros, +15, +11, +8 put it at +0.51, +0.39, +0.23 mV
  ($RUNS/offset/exp/y_a, y_b).
- A slicer's own last decision (cells/sa_slicer.md: +-0.25 mV at its input at tt): the 0101 runs.

In mission this is a small inter-symbol term (a few mV at the slicer input against swings of
+0.35 / -0.6 V); in calibration, with the line idle, both slicers sit near their trips at once.

**Fix (in the bench):** a trial counts six decisions (whole periods of the patterns of period 1, 2 and
3) after its settling time, and the trip is the level above which the ones are a majority. Six
decisions after 0.8 ns and twelve after 2 ns then gave the same figures for every trip of that
sample within 0.0003 mV ($RUNS/offset/exp/base3, long3). The bench also prints, from every trial
at the same codes, the highest level that gave only zeros and the lowest that gave only ones
(`*_zeros_below_mv`, `*_ones_above_mv`): the band within which the decisions are patterned.
The circuit is not changed: a delay between the even slicer's precharge and the odd slicer's
sampling (the odd clock from its own phase rather than CKD inverted) would remove the first term.
