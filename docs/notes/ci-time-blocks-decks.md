# The blocks bench's own decks: which of the lane's means cut their CPU, and which moved their figures

**Why.** The blocks bench (benches/jiroa_bench.py blocks) runs six times a CI run (the spec check and
the fault rxfe-term-mult, each at tt, ss and ff). In the last CI run (8 cores, loaded) a blocks run at
tt took 583 CPU s and 759 s of wall time; its largest decks were driver_current.cir (about 197 s of
wall), dly_cell.cir (137 s of transient), the characterisation's dly_trunk.cir (89 s), drv_iv.cir
(about 44 s), tx_idle.cir (36 s) and tx_swing.cir (26 s). The lane took half its CPU off with device
bypass, RELTOL 3e-3, its bench sources as B-sources without breakpoints, a fitted largest step and
`.save` (docs/notes/ci-time-lane.md). Each of them was tried here on each of these decks.

**How (measured).** Each deck was run alone by the bench's own function (jiroa_bench.driver_current,
delay_cell, tx_idle, tx_swing, driver_iv; characterise.clock_path for dly_trunk.cir) on the last CI
run's model header and cells at each corner, with signoff's start-up file (`ngbehavior=hsa`,
one thread), from a script outside the project that changed the deck's text only as said and put
`rusage all` after each analysis; run folders
$RUNS/char2/exp/DECK_VARIANT_CORNER (the figures and counts of each in its exp.json). The decks as they
are ("base") gave the CI run's figures to every digit. Before-figures at ss and ff are the CI run's
own (its run folders' waveforms measured again by the same functions: the same values as CI printed).
Counts compare; CPU seconds compare only under like load (the load average is given; other
runs shared the machine at a load of 1.5 to 7). "ref" is the same deck at a finer largest step: the
figure's own step error, against which a move is judged where the deck's comment gives none that
holds today.

**Result.** One change is kept: driver_current.cir runs with `.options bypass=1` and a `.save` of the
vectors it writes. Every other deck stays as it was: each technique that cut its cost moved its
figures by more than its comment or a finer step shows they may. The decks' comments now say so.

| deck (at tt) | time points (rejected) | Newton iterations | device time, s | CPU s (load) | after |
|---|---|---|---|---|---|
| driver_current.cir, before (base2 / base3; ss: base3) | 11,240 (432); ss 11,489 (604) | 41,343; ss 41,081 | 62.8 / 52.6; ss 62.1 | 95.8 (3.2) / 81.9 (3.0); ss 94.9 (2.6) | |
| driver_current.cir, after: bypass, `.save` (fin3 / fin4; ss: fin4) | 11,246 (432); ss 11,487 (599) | 41,432; ss 41,091 | 55.9 / 49.3; ss 48.3 | 84.3 (3.5) / 76.7 (3.1); ss 74.6 (3.1) | kept |
| dly_cell.cir | 19,840 (0) | 74,401 | | 100.4 (6.6) | as it is |
| dly_trunk.cir, the 32 codes at 16 ps (code 0 at 8 ps: 747 points, 2,661 iterations) | 9,803 (0) | 41,393 | 47.8 | 87.7 with clock_path.cir and data_fe.cir (3.4) | as it is |
| drv_iv.cir, 11 runs | 36,553 (0) | 112,615 | 29.3 | 40.7 (3.0) | as it is |
| tx_idle.cir | 14,712 (421) | 51,010 | | 24.3 (3.7) | as it is |
| tx_swing.cir | 11,832 (0) | 36,773 | | 16.5 (4.6) | as it is |

driver_current.cir's before and after runs ran in pairs side by side (base2 with fin3, base3 with fin4 at
tt and at ss): 6..22 % less device time, 6..21 % less CPU, 11 s a run on average. Its ngspice grew to
748 MB keeping every node of the channel, 505 MB with the `.save`.

**What each technique did, deck by deck (measured, tt unless said; moves against the deck as it is).**

driver_current.cir (driver_current_dev_pct; its comment: 8 ps against 4 ps moves it by 0.013 points
at tt; the 4 ps runs here: 0.003 at ss, 0.011 at ff):

| variant | iterations | points (rejected) | tt | ss | ff |
|---|---|---|---|---|---|
| before (CI) | 41,343 | 11,240 (432) | 4.4975 % | 5.3755 % | 3.0180 % |
| 4 ps step (ref4) | | 20,027 (0) at ss and ff | | 5.3784 | 3.0291 |
| bypass (byp; kept, with `.save`: fin3) | 41,432 | 11,246 (432) | 4.4947 (-0.003) | 5.3762 (+0.001) | 3.0199 (+0.002) |
| bypass, RELTOL 2e-3 (br2) | 38,885 | 10,657 (28) | 4.4980 (+0.000) | 5.3871 (+0.012) | 3.0282 (+0.010) |
| bypass, B-sources (bnb) | 38,610 | 10,308 (480) | 4.4953 (-0.002) | 5.3605 (-0.015) | 3.0203 (+0.002) |
| bypass, B-sources, RELTOL 2e-3 | 35,609 | 9,604 (70) | 4.5047 (+0.007) | 5.3811 (+0.006) | 3.0372 (+0.019) |
| bypass, B-sources, RELTOL 3e-3 (A) | 35,046 | 9,509 (0) | 4.5216 (+0.024) | | |

Bypass moves the figure by 0.003 points at most; with RELTOL 2e-3 it came to 0.012 at ss for 6 % fewer
iterations, near the 0.013 allowed and 0.009 from the 4 ps step's: not kept. The B-sources (every bench
clock, reset and byte source without breakpoints) took 7 % of the iterations off but moved the figure at
ss by -0.015, 0.018 from the 4 ps step's where the deck as it is reads 0.003 from it: not kept. At an 8 ps
step almost every point sits at the largest step already (76 ns / 8 ps = 9,500 points); the step cannot
grow (12 ps moved the figure by 0.04 points, docs/notes/ci-time-characterise.md).

dly_cell.cir (delay_range_ps, delay_step_ps; its comment: 8 ps against 3 ps within 0.2 ps of range and
0.06 ps of step; the 3 ps runs here with signoff's start-up file: range 580.469 / 648.461 ps, step
19.27 / 21.7 ps at tt / ss, so the deck as it is reads 0.11 / 0.12 ps and 0.14 / 0.1 ps from them):

| variant | iterations | points | CPU s (load) | range tt | step tt | range ss | step ss | step ff |
|---|---|---|---|---|---|---|---|---|
| before (CI) | 74,401 | 19,840 | 100.4 (6.6) | 580.363 | 19.41 | 648.576 | 21.8 | 17.8 |
| bypass | 74,522 | 19,840 | 71.9 (5.3) | 579.784 (-0.58) | 19.51 (+0.10) | | | |
| bypass, clock as B-sources | 70,106 | 18,234 | 63.8 (5.3) | 580.025 (-0.34) | 19.41 | | | |
| bypass, RELTOL 5e-4, B-sources | 71,305 | 18,234 | 88.4 (3.5) | 580.131 (-0.23) | 19.28 (-0.13) | | | |
| bypass, RELTOL 3e-3, B-sources | 67,262 | 18,234 | 66.7 (7.0) | 578.123 (-2.24) | 19.94 (+0.53) | | | |
| clock as B-sources alone | 70,078 | 18,234 | 105.2 (2.9) | 580.317 (-0.05) | 19.28 (-0.13) | 648.820 (+0.24) | 22.3 (+0.5) | 18.0 (+0.2) |

Bypass took some 30 % of the CPU off (runs at other loads) and moved the range by 0.6 ps; every variant with it moved the range
by more than the 0.2 ps. The clock sources without breakpoints alone (the code sources' times are
expressions and keep theirs) took 6 % of the iterations off and matched the 3 ps step at tt, but moved
the largest step at ss by +0.5 ps, 0.6 ps from the 3 ps step's. Every point sits at the 8 ps step
already (144.4 ns / 8 ps = 18,050); a 16 ps step moved the range by 1.0 ps (docs/notes/ci-time-characterise.md).
The deck stays as it was.

dly_trunk.cir (dly_delay_s, dlyb_delay_s and the cell's part of clk_ckd_delay_s, clk_ckdb_delay_s; its
comment: the 16 ps step moves each code's change from code 0 by under 0.3 ps against 8 ps; a run of all
32 codes at 8 ps here, ref8, puts the deck as it is at up to 0.74 / 0.87 ps, mean 0.31 / 0.43 ps, from it):
bypass (byp) took 27 % of the 32-code run's device time off (47.8 to 34.7 s) for the same points and
iterations and moved the codes' delays by up to 0.38 ps (CKD, code 31) and 0.35 ps (CKDB), to 0.87 /
1.21 ps from ref8; the code sources VS4..VS0 as B-sources (snb) took 2 % of the points and iterations off
(9,613, 40,758) and moved them by up to 0.35 ps. Neither is kept. Code 0 (the 8 ps run, the model's
absolute delay) moved by 0.06 ps with bypass.

drv_iv.cir (no figure; the I-V tables' currents, which model/ami/gen_ibis.py averages over the middle
of each drive, compared here as the mean current over the zero and the one windows, 6.52..8.52 and
10.52..12.52 ns, of each of the 11 holds; 2 ps step, ref2, against the deck's 4 ps: 0.36 uA at most):
bypass took 17 % of the CPU off (40.7 to 33.7 s, 22.8 against 29.3 s in the devices) and moved the
window means by up to 1.14 uA (of 2.6 mA, 0.04 %), 0.84 uA from ref2; with the sources as B-sources
too, 1.13 uA. Not kept: the move is three times the step's own.

tx_idle.cir (printed figures, judged by no row; its comment: an 8 ps step as driver_current.cir's, whose
figure moved by under 0.5 % against 2 ps): the sources as B-sources took
10 % of the iterations off (45,654) and moved tx_idle_step_pct by -0.7 % of itself (1.0270 to 1.0201)
and, with bypass, tx_idle_far_pp_mv from 0.0110 to 0.0222 mV; the CPU did not measurably drop (22.3 and
25.2 against 24.3 s). Not kept.

tx_swing.cir (tx_swing_mvpp; no allowance written): bypass gave no CPU (17.8 against 16.5 s) and moved
the swing by +0.055 mV; an 8 ps step took 38 % of the iterations off (22,823) and 16 % of the CPU
(13.9 s) and moved it by -0.028 mV, 0.041 mV from a 2 ps step's (195.478 mV) where the 4 ps step reads
0.012 mV from it. Not kept: the 4 ps step's own error is the only allowance the deck shows.

**Every figure the kept change moves**, before (the CI run) / after (the final runs below), all rows
still met:

| figure | tt | ss | ff |
|---|---|---|---|
| driver_current_dev_pct (row: at most 10 %) | 4.498 / 4.495 (4.4975 / 4.4947) | 5.376 / 5.376 (5.3755 / 5.3762) | 3.018 / 3.02 (3.0180 / 3.0199) |

No other deck's text changed but for comments, so no other figure of the bench moves; the final runs
below give every figure of the bench again.

**The whole bench (measured).** `signoff sim signoff/jiroa.toml blocks --corner C -j 2 --out
$RUNS/char2/blocks_C` on these sources, tt and ss side by side, then ff beside the same command on the
parent's sources with this build ($RUNS/char2/base_blocks_tt), other runs beside (load 2..4);
each run's run_cost.txt, and the analysis time of two decks from their logs:

| run | wall, s | CPU, s | dly_cell.cir (unchanged: a gauge of the load), s | driver_current.cir, s |
|---|---|---|---|---|
| CI, tt (the three corners at once, beside the other benches) | 758.7 | 583.3 | 137.1 | (no counts) |
| parent, tt (base_blocks_tt) | 337.8 | 497.2 | 82.2 | (no counts) |
| these sources, tt | 286.9 | 424.8 | 67.7 | 83.6 |
| these sources, ss | 257.2 | 401.9 | 65.9 | 63.1 |
| these sources, ff | 324.1 | 490.6 | 96.7 | 82.4 |

The parent's run at tt took 72 CPU s more than this one, but its unchanged decks ran some 18 % slower
too (dly_cell.cir 82 against 68 s, the unchanged characterisation's char_cpu_s 156 against 134 s): most
of that is the load. The change is worth about 11 CPU s a run (the pairs above), 2..3 % of the bench.

Every figure the final runs print against the CI run's (command.log, 167 figures a corner): the same to
every printed digit but driver_current_dev_pct (above) and the cost figures (char_cpu_*_s,
model_bus_bits_per_cpu_s, and char_clk_beside, 1 here against 0 in CI: the characterisation ran its
clock decks beside, as the machine had room). The parent's run gave the CI run's figures to every digit.
Every row of the bench is met at each corner as before; trim_range, trim_step and
timing_margin_perturbed are not measured by this bench, as in CI.

The bench's time-out (signoff/jiroa.toml, minutes) is now 35 (20 before): over twice the longest wall
time measured, 12.6 minutes at tt in the loaded CI run, and 6.5 times the 5.4 minutes at ff here.

**Not done.** The serialiser (some 480 of driver_current.cir's 560 transistors) could run in a deck of
its own whose E and O the driver's deck replays, as dly_trunk.cir replays the trunks; it is not
tried. The fault rxfe-term-mult was not run with the new deck (its figures come from the front end,
which driver_current.cir's change does not touch; the deck's figure is not the fault's). The CI
machine's CPU was not measured; every CPU second above is this machine's under the load given.
