# Where the lane's transient spent its CPU, and what took half of it off

**Before (measured).** The lane deck of these sources' parent at tt (trained codes trim 17 / 0, delay 21),
run alone by ngspice with `rusage all` (run folder laneh/exp/runs/b_full, the deck that
`signoff sim signoff/jiroa.toml lane --corner tt` wrote, beside one other lane run and other benches:
load average about 5.5 on 8 cores): 1,690 CPU s for 158.5 ns, 5.33 s a simulated bit (the bench's
`cpu_s_per_bit`: 5.354 in the baseline lane run of the same sources, 5.28 / 5.18 / 4.84 at tt / ss / ff
in the last CI run).

| part | count | CPU s |
|---|---|---|
| netlist, subcircuits, models | 13,900 equations, 122,995 non-zeros | about 13 |
| operating point | 3,140 Newton iterations: the direct iteration used its 3,000 (itl1) and failed, then dynamic gmin stepping | 49 |
| transient | 29,872 time points (27,328 accepted, 2,544 rejected), 115,455 Newton iterations (3.9 a point) | 1,638 |
| of it: device evaluation (load) | 10.2 ms an iteration: some 2,350 transistors, each with five inner nodes (the kit's rbodymod = 1 and drain and source resistances) | 1,181 |
| of it: factor, solve (KLU) | | 204, 43 |

Where the time points came from: 44 % of the accepted points sat at the 8 ps largest step; the mean step
was 5.8 ps. The rest came mostly from the bench's own sources, not from the circuit. ngspice makes each
corner of a PWL or PULSE source a breakpoint: it lands a time point on it, drops to first order and
restarts from a tenth of the step before (or of the gap to the next breakpoint), doubling back from
there. The lane's sources put 11.2 corners in each nanosecond (the two bench clock pairs CKI and CKQ
eight, the aggressors' E and O about two, the victim's bytes and the reset the rest): in the first 25 ns
there were 3.4 accepted points in the 10 ps after each corner against 1.25 at the largest step, and the
points of a clock period (folded over 130 periods) bunch at the corners' phases, 5..7 points in 25 ps
against 3.1 elsewhere. With the same waveforms and no breakpoints (below) the deck took 3,187 accepted
points in 25 ns against the 3,125 of the 8 ps step alone: the circuit's own edges asked for almost no
shorter steps.

**What was tried (measured).** Each on the same deck cut to its first 25 ns at tt (laneh/exp/runs/NAME,
ngspice run alone as signoff runs it, `rusage all`), changed only as the table says. CPU seconds of
these runs do not compare (the machine's load moved between 4 and 11); the counts do. The accuracy
columns compare each run with a reference run of the same 25 ns at RELTOL 2.5e-4 and a 4 ps largest step
(`ref`, 31,127 iterations): the mean shift of the slicers' clock edges (CKD / CKDB rising, 15 edges
after 10 ns) and the largest difference of the pad voltage (RV - GRET) from 4 ns on. "B" is the bench's
timed sources as B-sources (below); "bypass" is `.options bypass=1` (ngspice's default 0 here: the same
deck without it took other counts and times).

| run | change | Newton iterations | time points (rejected) | device load, CPU s | clock edges against ref, ps | pad against ref, mV |
|---|---|---|---|---|---|---|
| b25 | none (the lane deck before) | 17,993 | 4,702 (402) | 197 | +0.85 / +0.45 | 0.47 |
| byp | bypass | 18,023 | 4,697 (398) | 138 | +0.40 / +0.14 | 0.50 |
| bsave | bypass, `.save` of the written vectors | 18,023 | 4,697 (398) | (files byte for byte as byp's) | | |
| br2 | bypass, RELTOL 2e-3 | 15,783 | 4,109 (95) | | +0.09 / +0.29 | 0.56 |
| bgear | bypass, method = gear | 20,254 | 5,324 (671) | | +2.01 / +0.98 | 1.70 |
| brc13 | br2 and CHGTOL 1e-13 | 15,345 | 3,965 (0) | | -0.10 / +0.26 | 0.57 |
| brtr | br2 and TRTOL 14 | 15,345 | 3,965 (0) | | -0.10 / +0.26 | 0.57 |
| bra | br2 and ABSTOL 1e-10, VNTOL 1e-5 | 15,418 | 4,106 (94) | | -0.40 / -0.31 | 0.58 |
| bt16 | bypass, 16 ps largest step | 15,811 | 3,915 (605) | | +1.80 / +1.38 | 1.56 |
| br2t16 | br2, 16 ps | 13,229 | 3,151 (339) | | +2.37 / +2.04 | 2.12 |
| bsrc8 | br2, B | 13,528 | 3,337 (150) | | +0.76 / +0.96 | 0.82 |
| bsrc | br2, B, 16 ps | 10,077 | 2,156 (309) | | +4.30 / +4.36 | 3.10 |
| bs8r5 | bypass, RELTOL 5e-3, B | 12,721 | 3,133 (0) | | -0.31 / -1.14 | 0.94 |
| bs10 | br2, B, 10 ps | 11,519 | 2,711 (135) | | +1.64 / +1.82 | 1.29 |
| bs12 | br2, B, 12 ps | 11,076 | 2,505 (238) | | +2.24 / +2.55 | 1.76 |
| bs10r3 | bypass, RELTOL 3e-3, B, 10 ps: **the lane now** | 10,924 | 2,552 (33) | | +1.48 / +1.90 | 1.37 |

What each gave:
- **Bypass** (kept): the same iterations, 30 % less time in the devices (197 -> 138 s; 10.2 -> 7.3 ms an
  iteration in the full runs). Supposed: most transistors of the serialiser, the deserialiser and the
  divider sit between their edges at most time points.
- **RELTOL** (kept at 3e-3): 2e-3 took 12 % of the iterations off and almost every LTE rejection; 3e-3
  another 5 % at 10 ps, with the same accuracy as 2e-3 there; 5e-3 another 6 % at 8 ps but moved the
  odd slicer's clock by 1.1 ps on average and 2 ps at most. CHGTOL, TRTOL, ABSTOL and VNTOL gave 2..3 %
  each: the step was set by the largest step and the breakpoints, not by the truncation error. Gear
  took 12 % more iterations than trap (bgear against byp) and moved the clock by 2 ps. Left out.
- **The sources without breakpoints** (kept): each PWL and PULSE source of the transmit side (the clock
  pairs, the reset, the victim's bytes, the aggressors' E and O) became a B-source with the same
  corners, `V=pwl(time, ...)`, the last value held to 1 s (benches/jiroa_bench.py `without_breakpoints`;
  a B-source's pwl extrapolates its last segment otherwise, which a first try showed on the reset: the
  serialiser's data went wrong after 17 ns). The same resistors drive the same nodes; the waveform is
  the same at every instant. 14 % fewer iterations at 8 ps, 24 % at 16 ps; at a 10 ps step nearly every
  accepted point (95 %) sits at the largest step. Without breakpoints no time point lands on a ramp's
  corner: at 8 ps the clock edges moved by 0.8..1.0 ps against ref, against 0.1..0.3 ps with them (br2).
- **The largest step** (10 ps now): 16 ps moved the clock edges by 1.4..2.4 ps with breakpoints and by
  4.3 ps without; 12 ps by 2.2..2.6 ps; 10 ps by 1.5..1.9 ps (2.3 at most) and the pad by 1.4 mV at most,
  for 15 % fewer iterations than 8 ps. The channel's own pulse check gives 2.3 % at 10 ps against 0.75 %
  at 5 ps (channel/README.md); in the lane the pad eye moved by 0.1 mV (below).
- **`.save` of the written vectors** (kept, for memory): without it ngspice keeps every node voltage and
  branch current (some 14,000) at every time point; the lane's ngspice grew from 1.9 GB after its
  operating point to 3.86 GB at its end (b_full) and now stays at 1.89 GB. The written files are the
  same byte for byte; no CPU to speak of.
- **The operating point's limit itl1** (left as it is): at tt the direct iteration fails and its 3,000
  iterations cost some 30..45 s (0.1 s a bit). With itl1 = 200 the tt deck reached the same operating
  point to every printed digit in 340 iterations (laneh/exp/runs/op200), but at ff (trim 0 / 17, delay
  10; laneh/exp/runs/opff3000, opff200) the direct iteration needs 365, and with 200 the deck went to gmin
  stepping and started from another state (185 nodes: deserialiser flops, clock-path dummies). 2 % at tt
  does not pay for that risk.
- **Settling and length** (left as they are): the receiver is settled early (the margins over the edges
  from 6.5 ns are those from 14.5 ns, base run), but the read before the first compared one holds a bit
  from before the stream at tt (received[0] would align with sent[-1], which compare_bits cannot
  shift to), so T_SETTLE_RX cannot come down without changing the comparison; and the compared bits
  (281 / 276 / 274 in CI) leave 20 bits above 254, one byte less (2.5 % of the run) would leave 12 at ff.
  Not worth the rows' margin.
- What no figure reads and what sets no step: the wrdata files write every accepted point (36 MB
  before, 21 MB now); writing them costs no measurable time. No part of the deck set the step beside
  the sources' breakpoints and the largest step (with neither, 3,187 of 3,125 points).

**The options' effect on the start (measured).** The operating point depends on the Newton path: with
bypass alone 404 nodes came out elsewhere at tt (the receiver clock divider's state), with bypass and
RELTOL 2e-3 eleven (the odd slicer's inner nodes); at ss (the hand-made ss deck,
laneh/exp/runs/ss25 against ssC25) 345 nodes, the clock path's trunk high instead of low at t = 0, so
its first edges came 3 ns later. After 10 ns the two runs' slicer clocks agreed within 2 ps (-0.9 and
-1.3 ps on average). In the full runs this moved the deserialiser's byte boundary at tt by half a byte
(the first read after settling at 16.9 ns instead of 14.9 ns): 277 bits compared instead of 281.

**After (measured).** The full tt deck as the bench now writes it, run alone (laneh/exp/runs/fE, the same
load as b_full): 715.7 CPU s, 2.26 s a simulated bit; operating point 156 iterations (at RELTOL 3e-3 the
direct iteration converges at tt, where at 1e-3 and 2e-3 it ran out of its 3,000 and went on to gmin
stepping: some 35 s of fE's gain over fD); transient 16,122 time points (15,926 accepted, 196 rejected), 69,573 Newton iterations, device
load 505 s (7.3 ms an iteration), factor 98 s, solve 22 s.

The same counts at each corner, the parent's deck against this one on the same trained codes, each run
alone (laneh/exp/runs/b_full, fE at tt; oldss, fEss at ss; oldff, newff at ff; newff ran beside a CI run,
load 9..10, the others at 1..6):

| corner | Newton iterations, transient: before / after | time points (rejected): before / after | operating point's iterations: before / after |
|---|---|---|---|
| tt | 115,455 / 69,573 | 29,872 (2,544) / 16,122 (196) | 3,140 (gmin stepping) / 156 |
| ss | 114,717 / 68,170 | 31,099 (3,163) / 16,848 (633) | 45 / 45 |
| ff | 111,561 / 73,074 | 27,815 (1,464) / 15,861 (0) | 365 / 490 |

Full-length runs at tt on the way (laneh/exp/runs/NAME, the trained codes 17 / 0 / 21):

| run | deck | CPU s (s a bit) | accepted points | eye mV / UI | margins even, odd (early / late ps) | sampling margin UI | energy pJ/b | bits |
|---|---|---|---|---|---|---|---|---|
| b_full | before | 1,690 (5.33) | 27,328 | 200.9 / 0.9638 | 170 / 306, 175 / 300 | 0.340 | 7.008 | 281 |
| fA | bypass, RELTOL 2e-3 | 1,226 (3.87) | 25,442 | 201.0 / 0.9638 | 169 / 306, 176 / 300 | 0.338 | 7.009 | 281 |
| fB | fA and 16 ps | 990 (3.12) | 17,793 | 200.7 / 0.9643 | 172 / 303, 178 / 298 | 0.344 | 7.010 | 281 |
| fC | fA and B | 1,001 (3.16) | 20,175 | 201.1 / 0.9640 | 170 / 305, 176 / 300 | 0.340 | 7.007 | 281 |
| fD | fC and 10 ps | 908 (2.86) | 16,306 | 201.0 / 0.9637 | 170 / 305, 177 / 299 | 0.340 | 7.008 | 281 |
| fE | fD and RELTOL 3e-3: the lane now | 716 (2.26) | 15,926 | 201.0 / 0.9643 | 170 / 305, 176 / 299 | 0.340 | 7.007 | 277 |

(fA..fD ran at a load of 7..10, fE and b_full at about 5.5: the CPU seconds compare within a group.)

**The three corners through signoff (measured).** `signoff sim signoff/jiroa.toml lane --corner C -j 1
--out laneh/lane_C` on these sources (schematic, extracted front end; the whole bench: characterisation,
training, lane, model), one corner at a time, with other runs beside (load average 5..6 at tt
and ss, 1..2 at ff). Before: the last CI run's figures (README.md), which the baseline lane run of the
parent sources gave again at tt to the last digit, and the parent's decks run alone at ss and ff on the
same trained codes (laneh/exp/runs/oldss, oldff: every figure as in CI but the aggressor edges, below).

| | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| trained codes (trim E / O, delay) | 17 / 0, 21 | 17 / 0, 21 | 17 / 17, 27 | 17 / 17, 27 | 0 / 17, 10 | 0 / 17, 10 |
| cpu_s_per_bit | 5.28 (CI), 5.354 (baseline run) | 2.495 | 5.18 (CI), 4.49 (oldss) | 2.202 | 4.84 (CI), 4.60 (oldff) | 2.493 |
| the transient's CPU (cpu_s_per_bit x 317 bits), s | 1,674 (CI), 1,697 | 791 | 1,642 (CI), 1,425 | 698 | 1,534 (CI), 1,459 | 790 |
| the bench's wall time (CI: the three corners at once, beside the other benches) | 35.5 min (CI) | 20.3 min | 34.7 min (CI) | 16.7 min | 33.1 min (CI) | 18.8 min |
| the lane ngspice's memory at its end | 3.86 GB (b_full) | 1.89 GB | 3.91 GB | 1.89 GB | 3.79 GB | 1.89 GB |
| errors / bits compared | 0 / 281 | 0 / 277 | 0 / 276 | 0 / 276 | 0 / 274 | 0 / 278 |
| aggressor edges | 357 | 357 | 319 | 319 | 469 | 465 |
| eye height at the pad, mV | 200.9 | 201.0 | 154.3 | 154.2 | 224.5 | 224.8 |
| eye width at the pad, UI | 0.9638 | 0.9643 | 0.948 | 0.948 | 0.978 | 0.9782 |
| margins even, odd (early / late), ps | 170 / 306, 175 / 300 | 170 / 305, 176 / 299 | 174 / 290, 186 / 279 | 173 / 290, 186 / 279 | 219 / 263, 224 / 258 | 220 / 262, 226 / 257 |
| sampling margin, UI | 0.340 | 0.340 | 0.348 | 0.346 | 0.438 | 0.440 |
| energy, pJ/b | 7.008 | 7.007 | 5.958 | 5.956 | 7.638 | 7.639 |
| model_eye_height, % | 0.46 | 0.42 | 4.67 | 4.74 | 2.87 | 3.00 |
| model_eye_width, % | 0.11 | 0.07 | 0.21 | 0.21 | 0.20 | 0.18 |
| model_sampling_margin, % | 10.59 | 10.59 | 10.92 | 11.56 | 7.76 | 7.27 |

Every row stays met at every corner. How far each figure moved, against what it may: the pad eye by
0.3 mV and 0.0005 UI at most (0.2 %), within the 1.4 mV that the 10 ps step moved the pad against the
reference; the slicers' margins by 2 ps at most, within the 1.5..2.3 ps that it moved their clock
edges, and the sampling margin by 0.002 UI; the energy by 0.002 pJ/b at most and each part of its
breakdown at tt by 0.001 pJ/b at most (against the baseline run's), within the breakdown's own 0.005 pJ/b; the model's errors by up to 0.64 points (one picosecond of
the lane's even early margin at ss, 173 against 174 ps, is 0.6 % of it). The bits compared moved with
the deserialiser's byte boundary at the start (above): 277 at tt, 278 at ff, 276 at ss, 20 or more above
254. The aggressor edges at ff: both decks send the same 291 transitions; the count, 0 V with a 20 mV
hysteresis band (edges at +-10 mV), also takes two glitches on the first aggressor's line (52.6 and
116.1 ns) that reach the band's upper edge: the old run's crossed it (9.8 mV read on a 10 ps grid) and
counted two crossings each, the new one's stayed some 0.6 mV lower: 469 against 465, against a row of at
least 100.

The bench's time-out (signoff/jiroa.toml, minutes = 55) stays: the longest corner took 20.3 minutes
here, so it is over twice the wall time, and it leaves room for a slower machine.

**The pad-eye check.** It shares the transmit side and the analysis (benches/jiroa_bench.py pad_deck), so
it now runs with the same B-sources, 10 ps step and `.save`, with ngspice's default solver options (the
lane's options are the lane's alone). Its deck alone at tt (laneh/exp/runs/padold, padnew; beside a CI
run): the pad eye 201.12 mV / 0.9639 UI before, 201.16 mV / 0.9638 UI now; 113,419 Newton iterations
before, 92,511 now; memory 1.74 GB before, 0.80 GB now. The whole `make padeye` (characterisation and
model) was not run.

**Not done.** The pad-eye check was not given the lane's bypass and RELTOL (supposed: about a third
less again). The figures of the CI run (README.md) and of docs/datasheet.md are not rewritten here: they
change only by the amounts above.
