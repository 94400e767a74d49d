# rxfe: how far the front end's current can fall, and what stops it

**Why.** The front end took 1.02 pJ/b of the lane's 7.01 at tt (about 1.1 mA); the goal was about
0.65 mA with every row met. This note says what each way of cutting the current costs, measured, and
why the drawing stops at 0.89 mA (cells/grs_rx_fe.md).

**What the current buys.** Each branch carries I through RL, a drop of I x RL; the gain is about
2 x drop / Vov and the output pole about 1 / (2 pi RL C), with C about 50 fF on each output (the two
slicers' 28 fF, fe_wired's 4 fF, the drawing's wiring and the pair's and loads' own). So for a given
gain, drop and C, the current is proportional to the bandwidth. Two ways to cut it:
- keep RL and the pole, lower Vov (a wider pair) and the drop: the common mode rises and the stage
  turns lopsided (docs/notes/rxfe-low-current-overdrive.md);
- keep Vov and the drop (same current density, same common mode, same gain): a narrower pair and a
  longer RL in inverse ratio, and the pole falls with the current.

**Measured (a proxy, then the drawing).** Schematic front end with 8 fF on each output standing in for
the drawing's wiring, inside the blocks bench's own clock-path and data-front-end decks at ss
(benches/blocks/clock_path.cir, data_fe.cir as the bench wrote them, the cells of that run; harness
and decks in $RUNS/fe/h). The proxy gives the previous drawing's extracted figures within 0.3 ps
(diff -3.8 against -3.77 ps, CK - CKB 5.7 against 6.0 ps). "diff" is the clock front end's delay less
the data one's, the larger of the two edges (the row clk_data_fe_delay_diff_ps, within 5 ps); "CK -
CKB" is pad-to-CK less pad-to-CKB at clk_amp's outputs, the duty error that the delay cell sees.
Supply, common mode, gain and bandwidth: the same schematic at tt in bench fe's deck ($RUNS/fe/explore),
line open, 7 fF on each output.

| pair W / load unit L / RB units | supply tt | out CM tt | gain tt | -3 dB tt | clock FE rise / fall, ss | data FE rise / fall, ss | diff, ss | CK - CKB, ss |
|---|---|---|---|---|---|---|---|---|
| 16 / 4 / 6 (the previous drawing) | 1.099 mA | 1.213 V | 4.90 | 2.87 GHz | 64.0 / 58.2 ps | 67.8 / 60.3 ps | -3.8 ps | 5.7 ps |
| 14 / 4.75 / 6 | 0.961 mA | 1.212 V | 4.90 | 2.54 GHz | 71.1 / 64.2 | 75.4 / 66.6 | -4.4 | 6.9 |
| **13 / 5.21 / 6 (drawn)** | 0.892 mA | 1.213 V | 4.89 | 2.38 GHz | 75.4 / 67.8 | 80.1 / 70.3 | -4.7 | 7.9 |
| 12 / 5.74 / 6 | 0.823 mA | 1.213 V | 4.88 | 2.21 GHz | 80.3 / 71.8 | 85.3 / 74.5 | -5.0 | 9.0 |
| 10 / 7.5 / 6 | 0.664 mA | 1.207 V | 4.98 | 1.79 GHz | 95.7 / 83.7 | 101.6 / 86.7 | -5.9 | 12.9 |
| 24 / 4 / 9 (lower Vov) | 0.842 mA | 1.348 V | 5.53 | 2.64 GHz | 69.2 / 63.6 | 73.3 / 65.6 | -4.2 | 11.4 |
| 32 / 4 / 14 (lower Vov) | 0.600 mA | 1.477 V | 5.22 | 2.43 GHz | 78.0 / 68.5 | 82.9 / 70.5 | -4.9 | 22.2 |

**What limits it.**
- The delay match grows with RL: the clock front end drives clk_amp and two precharged dummy slicers,
  the data one two clocked slicers, and their delays part in proportion to the load resistor. At 12 um
  and below the proxy is at or past the row's 5 ps at ss. (One dummy slicer held evaluating, CLK at
  VDD, in a copy of netlists/grs_rx_clk.spice, moved the diff from -3.8 to +4.5 ps on the previous
  front end: far too much to trim it with, so the dummies stay.)
- The clock's duty at ss: CK - CKB grows as the pole falls (the stage's falling edge is driven by the
  device, its rising edge by RL alone) and, faster, as the overdrive falls and the common mode rises.
  The two-phase delay cell's top codes die at ss when its inputs are some 26 ps off
  (docs/notes/clk-dly-duty-memory.md): the 32 um design lost code 31 at 25.8 ps.
- The drawn 13 um front end in the blocks bench at ss ($RUNS/fe/blocks_ss, extracted, on the sources
  of then): diff -4.65 ps, CK - CKB 8 ps (clk_ckd_delay_s less clk_ckdb_delay_s), no dead code, the
  model's timing margin 0.379 UI (0.374 before), every row met.
- The same drawing on the present sources (deskew, characterisation and delay cell changed since;
  `signoff sim signoff/jiroa.toml blocks --corner ss --out $RUNS/blocks_ss -j 1`, extracted): diff
  -4.64 ps (-3.76 with the 1.10 mA sizes in the CI run of the sources before), pad to CK less pad to
  CKB 9 ps (6; char_clk_ckd_delay_pad_s less char_clk_ckdb_delay_pad_s), no dead code, the model's
  timing margin 0.339 UI (0.359), every row met but signoff/pending's; the pending row
  timing_margin_perturbed falls from 0.232 to 0.223 UI at ss with the lower pole
  (docs/notes/rxfe-089-perturbed-margin-ss.md).

**What would go further (not done).** A lower load on the outputs (the slicers' inputs are most of
it); a clock/data match that does not scale with RL (a dummy load that matches the data front end's
at every RL, not two precharged slicers); a clk_amp that keeps its duty at a higher input common mode
(then the lower-Vov design, 0.60 mA, would hold its gain and pole); the replica at 1/8 of a branch
instead of 1/4 (about 6 % of the current, with RS and RB redrawn).
