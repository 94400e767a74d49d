# dly_cell: multi-finger switches broke the binary weights at ss and ff

**Seen.** First netlist of `cells/dly_cell.sch`, fragment `benches/blocks/dly_cell.cir` run at each corner
(schematic, $RUNS/clk). At tt the steps were smooth, but at ss the steps that carry out of the LSB
(1->2, 3->4, 5->6, 7->8) were about 3 ps larger than the ones that only set it, and the 7->8 step was
26.5 ps (limit 25). At ff the sign reversed: 7->8 was the smallest step (16.9 ps against about 20 ps
around it). The prototype with the same sizes, where every bit was made of identical copies of the unit,
had had a smooth step profile at all three corners.

**Cause.** Bit k's switch had been drawn as one device of width 0.42*2^k um in 2^k fingers (LSB one
finger, MSB eight), with the kit's geometry formulas for drain and source areas and perimeters. With shared
diffusions the capacitor-side junction and the device's behaviour per unit of width are no longer the
same from bit to bit, and the difference moves with the corner; the weights drift by a few percent, which
is enough to break a 25 ps step limit at a 7->8 transition.

**Fix.** Every bit is now made of identical unit branches: switch W 0.42 um, nf 1, `mult=2^k`, and its
capacitor `mult=2^k`. Run again at ss and ff: steps smooth (ss 16.7..23.1 ps, ff 13.6..20.2 ps, no
alternation). The price is a slightly larger fixed load on the four loaded nodes (unshared drains): code-0
delay up by about 8 ps (ss 384 ps against 367 ps).
