# Where CI's minutes go, before and after, and what a 2-core machine takes

The specification's CI aims at 30 minutes and must land on a 2-core machine within 120. The project
holds itself to less: at most 40 minutes and 150 CPU-minutes for the whole `.ci/run` by its own count
on this machine's 8 cores, at most 90 minutes on 2 of them (a quarter of the 120 left for a slower
2-core machine), and each bench's longest run at most half its time-out (`minutes` in
signoff/jiroa.toml) on either. The runs of `.ci/run` compared here are each on a clean clone with an
empty HOME and `CI=true`, on this machine (8 cores of an AMD EPYC), with ../shared read-only:

- **A, the sources of the last landing before this work**: 80 minutes of wall time and 447.1
  CPU-minutes, `make test` 541 passed, the spec check 3,599 s and the faults check 955 s (the run of this
  note's previous version). The same sources on another 8-core machine (a 2.0 GHz Xeon) did not
  finish: the three lanes ran past their 55-minute time-out (each lane's ngspice had used 36
  CPU-minutes and was still in its transient), the blocks run at tt past its 40 minutes, the flow took
  58 of its 60, and the spec check ended after 6,791 s.
- **B, a first run of the cuts** (the offset bench, the flow's route, the characterisation and the
  lane, each with its note below): 48 minutes and 199.9 CPU-minutes; `make test` 612 passed; the spec
  check 1,989 s, the faults check 719 s; two benches over half their time-outs.
- **C, these sources** (B with the bathtub's sums, the bathtubs four at a time, driver_current.cir's
  device bypass and the blocks bench's time-out at 35 minutes): **36 minutes and 172.1 CPU-minutes**;
  `make test` 622 passed in 127 s; signoff/grs_rx_fe.toml SIGNOFF PASS; signoff/jiroa.toml SIGNOFF OPEN
  (38 of 56 spec rows met, every unmet row one of signoff/pending's, none of them met before), its
  spec check 1,591 s, its faults check 334 s with both planted faults caught; exit 0.
- **D, the same sources again** (C with one import of benches/jiroa_bench.py tidied, nothing that a
  deck runs changed): **38 minutes and 188.3 CPU-minutes**, every figure of the spec check the same as
  C's to the printed digit, the spec check 1,711 s, the faults check 395 s, both faults caught; exit 0.
  The same work cost 9 % more CPU than in C (the lanes 51.7 against 48.4 CPU-minutes, the fault's
  blocks runs 31.1 against 25.8): this machine's CPU seconds vary so from run to run, with nothing of
  this project's beside it. Against the 200 CPU-minutes D leaves 6 %.
- **E, F and G, the energy cuts** (docs/notes/lane-energy-aim.md), the same way on this machine:
  E (the small-stage delay cell, the front end at 0.89 mA, the new serialiser and deserialiser) 38
  minutes and 172.1 CPU-minutes, every spec row met, but its faults check failed (rxfe-term-mult not
  caught: docs/notes/fault-rxfe-term-mult.md), $RUNS/me/ci4.log; F (the front end back at 1.10 mA) missed
  sampling_margin at ss (0.294 UI) and was stopped in its faults check, $RUNS/me/ci5.log; **G, these
  sources** (the small-stage delay cell alone): **40 minutes and 196.8 CPU-minutes**, `make test` 622
  passed, signoff/grs_rx_fe.toml SIGNOFF PASS, signoff/jiroa.toml SIGNOFF OPEN (38 of 56 spec rows, the
  unmet ones signoff/pending's), the spec check 1,827 s, the faults check 336 s with both faults
  caught, exit 0, $RUNS/me/ci6.log. F's last minute ran beside G's first (its faults check, stopped).
  G's lanes took 57.0 CPU-minutes (2.99..3.09 CPU-s a bit) against 46.8 in E and 48.4 in C, the flow
  50.7 against 46.0 and 42.5: G leaves 1.6 % of the 200 CPU-minutes, within this machine's run-to-run
  spread (9 % between C and D), so a slower run may cross it.

The CPU is `.ci/run`'s own count (all its children, user + system). The benches' figures are those of
their run folders as the table that `.ci/run` prints at its end gives them (benches/run_costs.py: wall
and CPU from each run's `run_cost.txt`, which each command bench writes at its exit; a deck bench's
wall from its files' times, and no CPU). Every figure of C's spec check equals B's to the printed digit
but driver_current_flat (4.498 / 5.376 / 3.018 % in B, 4.495 / 5.376 / 3.020 % in C at tt / ss / ff:
docs/notes/ci-time-blocks-decks.md).

- **H, the sources of the last landing before the deskew that bounds its codes per UI** (82a7b9a), the
  same way on this machine, while five design runs of the next sources shared its 8 cores (load 8 to
  20): **69 minutes and 188.4 CPU-minutes**, `make test` 622 passed, signoff/grs_rx_fe.toml SIGNOFF
  PASS, signoff/jiroa.toml SIGNOFF OPEN (38 of 56 spec rows, the unmet ones signoff/pending's), the spec
  check 3,502 s, the faults check 377 s with both faults caught. Three benches ran over half their
  time-outs there, beside the other work (blocks 29.5 of 35 minutes, a lane 43.6 of 55, an offset
  sample 5.9 of 8): CPU under such load is not CPU alone (the lanes took 54.6 CPU-minutes against 30.6 in
  I for the same decks), so H is an upper figure for those sources, not a quiet one; a quiet run of them
  was not made.
- **I, the sources of the deskew that bounds its codes per UI** (09e6094: the deskew, the perturbed trainings, the logic
  bench's new cases, the corrected characterisation, the register read in two stages), the same way on
  this machine with nothing else running: **28 minutes and 128.7 CPU-minutes**, `make test` 703 passed,
  signoff/grs_rx_fe.toml SIGNOFF PASS, signoff/jiroa.toml SIGNOFF OPEN (38 of 56 spec rows met, every
  unmet one signoff/pending's: timing_margin_perturbed missed at ss, the others not built), the spec
  check 1,304 s, the faults check 218 s with both faults caught; every bench's longest run at most 26 %
  of its time-out. From `.ci/run`'s table (longest wall / CPU of all runs / time-out):

  | check and bench | runs | H (beside other work) | I |
  |---|---|---|---|
  | spec: blocks | 3 | 29.5 min / 30.3 / 35 min | 5.3 min / 15.2 / 35 min: 15 % |
  | spec: lane | 3 | 43.6 min / 54.6 / 55 min | 10.1 min / 30.6 / 55 min: 18 % |
  | spec: offset | 30 | 5.9 min / 33.3 / 8 min | 0.7 min / 13.7 / 8 min: 8 % |
  | spec: flow | 1 | 22.4 min / 43.9 / 60 min | 15.7 min / 42.5 / 60 min: 26 % |
  | spec: logic | 1 | 1.3 min / 0.6 / 30 min | 1.1 min / 1.4 / 30 min: 4 % |
  | fault rxfe-term-mult: blocks | 3 | 6.2 min / 17.3 / 35 min | 3.6 min / 17.8 / 35 min: 10 % |
  | fault logic-trim-sign: logic | 1 | 0.6 min / 0.5 / 30 min | 1.0 min / 1.0 / 30 min: 3 % |
  | the whole `.ci/run` | | 69 min / 188.4 | 28 min / 128.7 |

  What these sources add, by their own figures: the blocks bench's four perturbed trainings and 64
  bathtubs, 24 to 32 CPU s a run (docs/notes/model-perturbed-margin.md); the logic bench's 20 new cases
  and margin cases, 1.4 against 0.6 CPU-minutes; `make test` 703 tests against 622 (the tests stage 4.5
  CPU-minutes from the start against 5.2 in H, beside other work). The lanes' 1.47 to 1.63 CPU s a
  simulated bit in I against 2.99 to 3.09 in G are the quiet machine's, not a change of the deck. A
  2-core run of these sources was not made.
- **J, I's sources with the docs and one behaviour-preserving refactor of benches/meas.py after them**
  (3246422), the same way: 29 minutes and 129.6 CPU-minutes, exit 0, `make test` 703 passed, every one
  of the 42 figures of signoff/jiroa.toml's report equal to I's, both faults caught.
- **K, the sources with the front end at 0.89 mA** (759871a: the front end's current cut, the blocks
  bench that prints a poor fit's check and goes on, the fault rxfe-term-width, the IBIS-AMI kit
  regenerated, the stages record and the 2-core estimate), the same way with nothing else running:
  29 minutes and 130.1 CPU-minutes, `make test` 737 passed, signoff/grs_rx_fe.toml SIGNOFF PASS,
  signoff/jiroa.toml SIGNOFF OPEN (38 of 56 spec rows, the unmet ones signoff/pending's), the spec check
  1,344 s, the faults check 207 s with both faults caught; but **exit 1**: the estimate at its end
  stopped on jiroa.toml's rest (116 CPU-s in 7 s of wall outside the checks' spans, more than 8 cores
  give: the fault rxfe-term-width's build ran while the logic fault's run did). The estimate now adds
  such CPU at the smaller machine's cores (e4dc97e, tests/test_ci_estimate.py).
- **L, these sources** (e4dc97e), the same way; a docs worker (plots, text) ran beside it for its
  first minutes: **32 minutes and 145.0 CPU-minutes**, exit 0, `make test` 738 passed,
  signoff/grs_rx_fe.toml SIGNOFF PASS, signoff/jiroa.toml SIGNOFF OPEN (38 of 56 spec rows, the unmet
  ones signoff/pending's), the spec check 1,485 s, the faults check 230 s with both faults caught; every
  figure of jiroa.toml's spec and faults checks equal to K's. Every stage took 7 to 23 % more CPU than
  in K for the same work (the build 130 against 105 CPU-s, the lanes 37.3 against 32.0 CPU-minutes, the
  flow 47.8 against 44.6): this machine's spread (9 % between C and D above), here with the worker
  beside it. Its own estimate for 2 cores: 78.3 minutes.
- **N, L's sources with the docs, plots and two test-only refactors after them** (913ab30), the same
  way with nothing else running: 32 minutes and **146.2 CPU-minutes**, exit 0, `make test` 738 passed,
  the same verdicts, the spec check 1,502 s, the faults check 218 s, every figure equal to L's, its own
  2-core estimate 79.0 minutes. With nothing beside it, N took as much CPU as L (the build 145 against
  105 CPU-s in K, the flow 50.7 against 44.6 CPU-minutes): K's 130.1 was this machine's low, and 150
  leaves some 3 % above N.
- **M, L's commit on 2 of the 8 cores** (`taskset -c 0,1` around `.ci/run`; signoff and `nproc` take
  their cores from the affinity, so `make -j` and signoff ran 2 at a time), the same way with nothing
  else running: **86 minutes and 155.5 CPU-minutes**, exit 0, `make test` 738 passed, the same
  verdicts, the spec check 4,101 s and the faults check 742 s; every figure of jiroa.toml's spec and faults checks equal to L's, the times aside.
- **O and P, the sources with the 7-bit slicer trim, the shared supply in the model, the delay cell's
  hierarchy and the flow's CPU settings** (22e8b1d), run at the same time on one clean clone each: O
  on 6 of the 8 cores (`taskset -c 2-7`), P on the other 2 (`taskset -c 0,1`), nothing else running.
  O: **37 minutes and 141.6 CPU-minutes**, exit 0, `make test` 875 passed, grs_rx_fe.toml SIGNOFF PASS,
  jiroa.toml SIGNOFF OPEN with 41 of 56 rows met (every row not met one of signoff/pending's, the board
  mode's), the spec check 1,648 s, the faults check 390 s, both faults caught; its 2-core estimate 78.4
  minutes. P: **77 minutes and 143.2 CPU-minutes**, exit 0, the same verdicts, the spec check 3,610 s
  and the faults check 741 s, every printed figure equal to O's (the times and one scheduling flag,
  char_clk_beside, aside). Against N: the flow 39.5 against 50.7 CPU-minutes (its OpenMP threads asleep
  when idle and jemalloc; docs/notes/ci-time-flow-route.md), the blocks runs 416..420 against 329..343
  CPU-s each, six of them with the fault's (the trim deck: every index of the 7-bit trim, both slicers,
  two common modes each; docs/notes/ci-time-trim-deck.md), the offset samples 14.4 against 14.7
  CPU-minutes, the lanes 37.7 against 37.3. O ran with P beside it on the same machine, so its wall
  time is of 6 cores, not 8; neither was repeated alone.
- **Q, the sources with the IBIS-AMI kit split as the standard splits it** (b982a88: the kit's buffer in
  the `.ibs`, the blocks bench's drv_off.cir, the recipe test from a Touchstone file, the portable
  libraries), alone on all 8 cores, nothing else running: **27 minutes and 132.0 CPU-minutes**, exit 0,
  `make test` 897 passed in 149 s, grs_rx_fe.toml SIGNOFF PASS, jiroa.toml SIGNOFF OPEN with 41 of 56
  rows met (every row not met one of signoff/pending's, the board mode's), the spec check 1,209 s, the
  faults check 191 s, both faults caught, every figure of the spec check equal to O's; its own estimate
  for 2 cores 70.8 minutes. The command benches' runs took 125.5 CPU-minutes: the flow 32.3, the lanes
  36.3, the blocks 20.7 (drv_off.cir adds under a second a run), the fault's blocks runs 17.9, the offset
  samples 15.7. Against O the flow took 7.2 CPU-minutes less and the whole run 9.6 less with the same
  work (this machine's run-to-run spread, docs/notes above); no 2-core run of these sources was made.
- **R, Q's sources with gen_touchstone.py reading the SPICE file through the bench script's reader and
  its tests** (e7b5281), the same way, alone on 8 cores: **27 minutes and 130.8 CPU-minutes**, exit 0,
  `make test` 898 passed, the same verdicts (41 of 56 rows, both faults caught), the spec check 1,190 s,
  the faults check 201 s, every figure of the spec check equal to Q's; its 2-core estimate 70.2
  minutes. The command benches' runs: 124.1 CPU-minutes (the lanes 35.2, the flow 31.9, the blocks 20.3,
  the fault's blocks runs 19.0, the offset samples 15.2); every bench's longest run at most 21 % of its
  time-out. No 2-core run of these sources was made.
- **S, the sources with the deskew's loss figures, the margin scan's bench parameter and the flow's
  room** (4e3d6c4: timing_margin_loss and deskew_bits_off_best with six perturbed sets of the bench's own,
  the fits of tests/cases/ from run R, the sequencer, offset search and gearbox reworked for the slow
  corner, the flow's cell list and repair margin), the same way on this machine while a design run of
  other sources (a flow on 2 threads, logic benches) shared its cores (load 6 to 9): 47 minutes and
  194.9 CPU-minutes, `make test` 966 passed, signoff/grs_rx_fe.toml SIGNOFF PASS, signoff/jiroa.toml
  SIGNOFF OPEN (41 of 57 rows: the board mode's 15 and the project's timing_margin_loss, each in
  signoff/pending), the spec check 2,071 s, the faults check 336 s with both faults caught; exit 0. Its
  CPU is not these sources' alone: the lanes and the offset samples, whose decks did not change, took
  37 to 55 % more CPU than in R (a lane 958..999 against 695..717 CPU-s), so S is an upper figure, as H
  was.
- **T, S's sources again with nothing else running**: 40 minutes and 195.9 CPU-minutes, `make test` 966
  passed, the same verdicts and every figure of the spec check equal to S's; the spec check 1,830 s, the
  faults check 236 s; its 2-core estimate 104.3 minutes. Against R (130.8) that is 50 % more, but not these sources' own: the lanes and the offset samples, whose decks did not change, took 49 % more CPU than in R here too (a lane 1,042..1,085 against 695..717 CPU-s, an offset sample 73 against 34), so this machine ran slower than when R ran; by the lanes' ratio these sources would take about 131 CPU-minutes in R's conditions (a supposition from that ratio, not a measurement: R's sources were not run again beside them, and neither count is within the 150 CPU-minutes by measurement here). What the
  sources add by their own figures: the blocks bench's six own perturbed trainings and 96 bathtubs (a
  blocks run 678..686 CPU-s against 403..407 in R), the flow's repair at 0.4 ns (TFLOW CPU-s against 1,914).
- **U, the sources whose deskew judges no code before the training pattern has crossed the loop**
  (53e7af7: the deskew's first wait, the model's rx_delay_ui, the logic bench's four rx_late cases, three
  of them margin cases, and the documents of the transmitter swing and tx_idle), the same way with
  nothing else running, on this session's machine, whose lscpu names an Intel Xeon at 2.0 GHz (8
  cores): **77 minutes and 359.4 CPU-minutes**, exit 0, `make test` 973 passed, the same verdicts
  (41 of 57 rows met, every row not met one of signoff/pending's; both faults caught, the logic fault
  with failures 1,070), the spec check 3,531 s, the faults check 446 s; its 2-core estimate 192.4
  minutes. Every lane, offset and channel figure equals T's. The same decks cost far more CPU here: a
  lane 1,658..1,752 CPU-s (R 695..717, T 1,042..1,085), an offset sample 88 (R 34, T 73), the flow 101.0
  CPU-minutes (R 31.9), and the model's bus run 1.15e+06 bits a CPU second at tt against the 2.60e+06
  that the datasheet gave before this run; the logic bench, whose cases ran alone as well, took 3.64 CPU-s for its
  nominal case in CI and 3.20..3.64 alone after it. By the lanes' ratio to R (about 2.4) these sources
  would take about 150 CPU-minutes in R's conditions, by the offset samples' (2.6) about 138: a
  supposition from ratios that differ bench by bench, not a measurement; the 150 CPU-minutes and the
  2-core bound are not shown by measurement here. What the sources add by their own work: the logic
  bench's four cases and three margin cases (its run 290 CPU-s here) and 8 word clocks a training.
- **V, U's sources with the review's commit** (c79d18f: jiroa_deskew refuses a LOOP_WORDS outside
  1..255 at elaboration, an unused accessor removed, the training rows' wording), the same way on the
  same Xeon: **71 minutes and 337.9 CPU-minutes**, exit 0, `make test` 973 passed, the same verdicts
  (41 of 57 rows, both faults caught), the spec check 3,202 s, the faults check 511 s, every figure of
  the spec check (values.csv) equal to U's; its 2-core estimate 179.8 minutes (a lane 1,548 CPU-s at
  tt). The 150 CPU-minutes and the 2-core bound are not shown by measurement here either.

## Bench by bench

Longest wall time of a run / CPU-minutes of all runs / time-out, and the longest wall as a share of it.
A's figures are its note's (its run printed no such table: the blocks' CPU was not recorded, the lanes'
is from their printed CPU seconds a bit).

| check and bench | runs | A | B | C |
|---|---|---|---|---|
| spec: blocks | 3 | 18.5 min / not recorded / 40 min: 46 % | 13.0 min / 29.1 / 20 min: **65 %** | 6.8 min / 19.6 / 35 min: 20 % |
| spec: lane | 3 | 35.5 min / about 78 / 55 min: **65 %** | 20.2 min / 51.8 / 55 min: 37 % | 15.8 min / 48.4 / 55 min: 29 % |
| spec: offset | 30 | 3.8 min / 71.4 / 15 min: 25 % | 1.8 min / 30.3 / 8 min: 22 % | 1.2 min / 26.7 / 8 min: 15 % |
| spec: flow | 1 | 34.0 min / 141.6 / 60 min: **57 %** | 18.0 min / 45.1 / 60 min: 30 % | 17.1 min / 42.5 / 60 min: 28 % |
| spec: logic | 1 | under a minute | 0.9 min / 0.7 / 30 min: 3 % | 0.8 min / 0.8 / 30 min: 3 % |
| spec: channel (a deck) | 1 | under a minute | 0.2 min / - / 30 min: 1 % | 0.1 min / - / 30 min: 0 % |
| fault rxfe-term-mult: blocks | 3 | the faults check 955 s | 11.9 min / 35.0 / 20 min: **60 %** | 5.5 min / 25.8 / 35 min: 16 % |
| fault logic-trim-sign: logic | 1 | | 0.6 min / 0.6 / 30 min: 2 % | 0.7 min / 0.7 / 30 min: 2 % |
| grs_rx_fe.toml: fe (a deck), and its fault | 3 + 3 | under a minute | 0.0 min / - / 30 min | 0.0 min / - / 30 min |
| the whole `.ci/run` | | 80 min / 447.1 | 48 min / 199.9 | 36 min / 172.1 (D: 38 min / 188.3) |

In C the command benches' runs add up to 164.5 CPU-minutes; the build 2.1, `make test` 2.5 and
signoff/grs_rx_fe.toml 0.3 (the stage lines' differences), and signoff's own work on jiroa.toml
(extraction, netlists, copies for the faults) the rest, about 2.7. The lane (28 %), the flow (25 %),
the offset samples (16 %), the fault's blocks runs (15 %) and the blocks (11 %) are the large parts.

Each lane's CPU depends on what runs beside it: the lane's sources are the same in B and C, yet its
runs took 1,010..1,065 CPU s in B, while the blocks ran beside them for 13 minutes, and 954..984 in C
(2.51..2.61 CPU s a simulated bit, 147 CPU s of characterisation each). CPU seconds of one deck compare
only under like load (docs/notes/ci-time-characterise.md measured up to a factor of 1.8).

**The critical path in C.** signoff starts the runs in the order of the specification's rows: the
three blocks and three lanes, then the 30 offset samples in the two cores left, then the channel, the
flow and the logic once the last sample has started. The blocks ended about 7 minutes into the spec check,
the last offset sample started at 9.5 minutes, and the flow, started then, ended the spec check at
26.5 minutes (the lanes had ended at 15.8); the faults' three blocks runs then took 5.5 minutes.

## What took the minutes off (each a note)

| bench | what changed | note |
|---|---|---|
| lane | breakpoint-free bench sources (B-sources on the same waveforms), device bypass, RELTOL 3e-3, a 10 ps largest step, `.save` of what is read: 5.35 CPU s a simulated bit at tt before (a `signoff sim` run of A's sources), 2.5 in C | docs/notes/ci-time-lane.md |
| characterisation (in the blocks, each lane and the fault) | the clock path split into a deck up to the trunks and a delay-cell deck that replays the trunks' voltages; one driver copy a deck; narrower trim windows: 976..1,206 CPU s a run in the Xeon's run of A, 147 in C's lanes | docs/notes/ci-time-characterise.md |
| blocks and the fault's blocks | the characterisation above; the model's bathtubs in a third of the CPU and four at a time (on the faulty front end's fits they had been half the fault's wall time); driver_current.cir's device bypass; the other decks tried and left as they were | docs/notes/ci-time-bathtub.md, docs/notes/ci-time-blocks-decks.md |
| offset | the idle transmitter's clocks as B-sources, KLU and bypass, a 4 uA resolution of the search | docs/notes/ci-time-offset.md |
| flow | the pins spread, the global route's layer derates, antenna repair by diodes alone, 4 threads instead of 6 | docs/notes/ci-time-flow-route.md |

## A 2-core machine: the estimate `.ci/run` prints, and the run

**Before (C's sources, reasoned, not run).** From C's 172.1 CPU-minutes, about 90 minutes on two cores
of this machine's speed, and some 120 to 130 on a core 1.4 times slower. No 2-core run of the sources
before these was recorded here.

**The estimate.** `.ci/run` writes each stage's own wall and CPU to build/ci/stages.txt (`cores = N`,
then `stage = WALL CPU NAME` or `signoff = WALL CPU CONFIG`), and at its end benches/ci_estimate.py
reads it with every run folder of every configuration's spec check and faults, and prints what the run
would take on 2 cores. Every figure it uses is the run's own:
- each bench run is a job of work C (its run_cost.txt's CPU; a deck run's wall) that took W here with at
  most P threads at once (run_cost.txt's `threads`: the flow's NUM_CORES, the blocks' and lanes' four
  bathtubs at once; 1 elsewhere), split into a part at one thread and a part at P threads that took W
  together here: a = (C - W) / (P - 1) at P threads, W - a at one;
- signoff starts a check's runs in the order in which they started here (read from the run folders'
  times), as many at once as there are cores (here 8 started together), a new one as each ends, and the
  cores are shared evenly among the parts running, none taking more than its threads; the spec check's
  runs, then the faults';
- the rest (the stages with no bench run, and a signoff stage less its checks' spans: DRC, LVS,
  extraction, the faults' copies and builds) is one job of as many threads as the cores here, the
  least favourable split of its wall and CPU; CPU in it past what the cores here give in its wall (a
  fault's build beside another fault's runs) is added at the smaller machine's cores.
The same model at the run's own cores is printed beside each check's measured span: in L, 24.4 against
24.7 minutes for the spec check, 4.0 against 3.8 for the faults; in K 22.2 against 22.4 and 3.6 against
3.4. It also gives each bench's longest run there against its time-out.

**L's estimate against M.** L estimated 78.3 minutes on 2 cores (the spec check 63.0, the faults 9.6,
the rest 6.2; the flow's run 27.9 minutes, 46 % of its time-out, the longest share). M, the same commit
run on 2 cores: 86 minutes (the spec check 68.3, the faults 12.3); its own estimate
from its own record (the model at its 2 cores) 91.6 (the model is made for a run on more cores than it estimates: M's own walls already hold the sharing). Each bench's longest run in M against its
time-out:

| check and bench | runs | M: longest wall / CPU of all runs / time-out: share | L's estimate of that longest run | L (8 cores) |
|---|---|---|---|---|
| spec: blocks | 3 | 6.2 min / 19.4 / 35 min: 18 % | 5.7 min | 5.9 min / 17.0: 17 % |
| spec: lane | 3 | 16.5 min / 40.7 / 55 min: 30 % | 13.1 min | 12.7 min / 37.3: 23 % |
| spec: offset | 30 | 0.9 min / 18.2 / 8 min: 11 % | 0.7 min | 0.8 min / 15.7: 9 % |
| spec: flow | 1 | 28.9 min / 48.4 / 60 min: **48 %** | 27.9 min | 17.9 min / 47.8: 30 % |
| spec: logic | 1 | 1.5 min / 1.7 / 30 min: 5 % | 1.6 min | 1.2 min / 1.6: 4 % |
| spec: channel (a deck) | 1 | 0.1 min / - / 30 min: 0 % | 0.1 min | 0.1 min: 0 % |
| fault rxfe-term-width: blocks | 3 | 5.0 min / 17.1 / 35 min: 14 % | 5.8 min | 3.8 min / 16.8: 11 % |
| fault logic-trim-sign: logic | 1 | 1.1 min / 1.1 / 30 min: 4 % | 1.3 min | 1.2 min / 1.3: 4 % |
| grs_rx_fe.toml: fe (a deck), and its fault | 3 + 3 | 0.1 min / - / 30 min | 0.0 min | 0.0 min |
| the whole `.ci/run` | | **86 min / 155.5** | 78.3 min | 32 min / 145.0 |

L's estimate was 9 % short of M (78.3 against 86.1 minutes). Where it went short (measured, from the two
runs' records): the same runs took more CPU on 2 cores than on 8, 155.5 against 145.0 CPU-minutes for
the whole run (a lane 802..822 against 715..784 CPU-s, a blocks run 381..392 against 333..345), which the
estimate, reading L's CPU, cannot know; a cause supposed, not measured apart: on 2 cores each lane's
second process and the blocks' four bathtubs at once run beside the other run's, more processes than
cores. The faults check took 12.3 minutes against 9.6 estimated (its three blocks runs and the logic's
rerun, with their builds, on 2 cores).

So a 2-core machine of this one's speed lands within 86 minutes, under the 90 aimed at and the
specification's 120, every bench's longest run at most half its time-out (the flow 48 %); a core 1.4
times slower would take about 120 minutes, at the specification's limit, and the flow would then stand
at about 68 % of its time-out. The estimate, at 9 % short here, leaves less room than it shows.
