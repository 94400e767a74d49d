# CI time: the 7-bit trim's deck in the blocks bench costs more than the 60 CPU-s it was allowed

**Seen** (measured; blocks bench at each corner, `signoff sim signoff/jiroa.toml blocks --corner C --out
$RUNS/trim_blk_C -j 1`, on a machine shared with other runs at a load average of about 7 on 8 cores;
the CI run N of the sources before the change, its spec/blocks/C run folders, on an
otherwise idle machine):

| stage (characterise.py, ngspice CPU) | run N tt / ss / ff | this change tt / ss / ff |
|---|---|---|
| front end (char_cpu_fe_s) | 7.2 / 6.9 / 6.7 s | 14.2 / 10.9 / 9.4 s |
| driver (char_cpu_drv_s) | 20.0 / 19.4 / 20.3 s | 32.1 / 24.0 / 24.0 s |
| slicer (char_cpu_slc_s: slc_trim.cir and slc_aperture.cir) | 32.5 / 30.7 / 39.8 s | 170.9 / 154.0 / 120.6 s |
| clock path (char_cpu_clk_s) | 42.6 / 47.0 / 44.7 s | 93.4 / 66.1 / 55.5 s |
| whole run (run_cost.txt cpu_s) | 329.4 / 332.8 / 343.1 s | 652.8 / 565.6 / 470.7 s |
| slicer trials (char_slc_trials) | 127 / 128 / 141 | 1193 / 1208 / 1198 |

The unchanged stages (front end, driver, clock path) took 1.6 to 2.2 times (tt), 1.2 to 1.6 times (ss)
and 1.2 to 1.4 times (ff) their run-N CPU here, so the load inflates every figure of these runs. Scaled
by the mean of those ratios (1.93 at tt, 1.41 at ss, 1.28 at ff), the slicer stage costs about 89 / 109 /
94 s against run N's 33 / 31 / 40 s: about 55 to 80 CPU-s more a blocks run, at or above the 60 s
allowed (supposed from the scaling; not measured on an idle machine). The perturbed trainings' OFFSET state is 296 word clocks
longer (7 trials a slicer; training_word_clocks 5139 against 4843), under 1 % of their Verilator time.

**Cause** (measured): the rows need both slicers' trip points at every one of 127 indices, at three
common modes. Two trials bracket an index (a 0 below and a 1 above), so the deck runs at least 2 x 127
transients a pass. It holds two slicers a transient (each searched at its own common mode: the even at
the front end's common mode and 0.15 V below it, the odd at it and 0.15 V above it; two passes), reads
both on in-phase clocks in 0.8 ns, and runs at a 20 ps largest step (5 ps cost 2.4 times as much for
trip points within 0.225 mV, $RUNS/trim_explore): about 620 transients, each about 0.12..0.2 s of
CPU here. A transient's cost grows with the slicers it holds (1 pair: 0.20 s, 3 pairs: 0.59 s,
$RUNS/trim_explore/cost2.py), so stacking the searches saves nothing.

The deck alone (the committed slc_trim.cir with the schematic front end, tt, two runs side by side on
the loaded machine, $RUNS/trim_explore/st3_tt.log): 95.0 CPU-s, 621 transients; the 5-bit deck took
21 / 22 / 37 s at tt / ss / ff in the runs of benches/characterise.md.

Tried and not taken (measured, the same pair of runs): ngspice's `bypass=1` (the offset bench's) saved
6 % (89.5 s) and moved trip points by up to 0.6 mV (the largest step 0.585 against 0.570 mV at the pad,
st3b_tt.log).

**Not done, left:** ways to pay for it, none measured: one
slicer in the deck with three passes (0.75 of the CPU, the odd slicer then not searched: in this deck
it is the same circuit on the same clock driver); a start for each index from both neighbours' steps at
the other common modes (fewer trials where the first guess misses, about 10 % of them); or savings in
the other stages of the blocks bench. The offset bench's total: benches/offset.md and the report of
this change.

**With the final slicer sizes** (measured; docs/notes/slicer-speed-7bit-tail-pair.md; `signoff sim
signoff/jiroa.toml blocks --corner C --out $RUNS/trim2_blk_C -j 1`, at a load average of about 6
to 8 on 8 cores, three runs of this checkout side by side):

| stage (characterise.py, ngspice CPU) | run N tt / ss / ff | final sizes tt / ss / ff |
|---|---|---|
| front end (char_cpu_fe_s) | 7.2 / 6.9 / 6.7 s | 15.1 / 10.3 / 15.2 s |
| driver (char_cpu_drv_s) | 20.0 / 19.4 / 20.3 s | 30.0 / 21.9 / 31.0 s |
| slicer (char_cpu_slc_s) | 32.5 / 30.7 / 39.8 s | 169.7 / 117.1 / 151.7 s |
| clock path (char_cpu_clk_s) | 42.6 / 47.0 / 44.7 s | 72.5 / 55.5 / 72.0 s |
| whole run (run_cost.txt cpu_s) | 329.4 / 332.8 / 343.1 s | 615.3 / 419.1 / 553.2 s |
| slicer trials (char_slc_trials) | 127 / 128 / 141 | 1189 / 1216 / 1207 |

Scaled as above by the mean ratio of the unchanged stages (1.77 at tt, 1.27 at ss, 1.81 at ff), the
slicer stage costs about 96 / 92 / 84 s against run N's 33 / 31 / 40 s: about 44 to 63 CPU-s more a
blocks run (supposed from the scaling; not measured on an idle machine), so the faster slicer did not
change the deck's cost much, and it is still at or above the 60 s allowed at tt and ss. The ways to pay
for it listed above were not tried.
