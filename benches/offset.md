# offset: the receiver's offset before and after trim, with mismatch

Bench `offset` of signoff/jiroa.toml, command `python3 benches/offset.py` (search and reading of
ngspice in benches/offset_search.py, tested in tests/test_offset.py). Rows: `offset_trimmed`
(`offset.after_trim_mv`, at most 8 mV, 10 fixed mismatch samples, tt ss ff) and `offset_untrimmed`
(`offset.before_trim_mv`, printed). The figures of the sequence below (runs $RUNS/offh/...) are from
the **extracted front end** (capacitance only) with every other block as its **schematic** (ngspice
on the xschem netlists of cells/ with junction areas and estimated wire loads), as sign-off runs the
bench, with the kit's mismatch; mV at the receiver pad unless said otherwise. Runs named
$RUNS/hoff/... are of earlier versions of this deck (the two-phase delay cell) on the schematic front
end; $RUNS/offset/... are of the previous deck (the 4-bit cell and an inverter for CKDB), kept where a
check was not repeated.

## The circuit (the deck that the bench writes, SIGNOFF_DIR/offset.sp)

- **DUT:** one bit's receiver as netlists/grs_rx.spice builds it: grs_rx_fe, the two-phase delay
  cell (`XDLY ck ckb dly4 .. dly0 ckd ckdb vdd 0 dly_cell`, code 16, mid-range of 32), the even
  slicer on CKD and the odd slicer on CKDB, both on OUTP/OUTN.
- **Clock:** a complementary bench pair (benches/jiroa_bench.py clock_sources: CK and CKB, 1 GHz,
  0..VDD, 40 ps edges, CKB falling as CK rises), each behind 50 ohm, into the cell's IN and INB, as
  grs_rx takes the two trunks of grs_rx_clk. The clock path before the cell (clk_amp, clk_buf trunk)
  is not simulated.
- **Loads:** each slicer's Q into des2to8's two input inverters (the second into a flop's D, 6.3 fF),
  QB unloaded as in grs_rx. CKDB carries ckb_dummy (grs_rx's XCKL: an inv_x4, three inv, 3 fF), CKD
  the same stand-in for des2to8's own CK pin, as benches/blocks/dly_cell.cir does (which checks it
  against des2to8 at every run, within 1.1 ps). The rest of des2to8 is not simulated.
- **Supply and return:** ideal VDD (at DC the package supply's 15 mohm drops under 20 uV); GRET to
  ground through one bump (80 pH, 30 mohm, as pkg_pdn).
- **Trim pins:** one bench source per pin behind 1 kohm with 20 fF (a logic output), set by `alter`.
- **The idle line and the idle transmitter:** in calibration the logic holds tx_idle high: the
  transmitter's drives are off (no pump switch meets its pad) while its clocks run and its pumps'
  pre-charge goes on every period (netlists/grs_tx.spice, cells/grs_predrv.md). The package line
  (channel/pkg_line_nopad) has no DC path to ground (series R-L, shunt C and R-C branches), so the pad's
  DC paths are the front end's termination and the idle transmitter's off switches, and LINE sits at
  about the front end's bias current times RT. The bench keeps the channel model's line, 25 mm, 200 fF of
  pad at each end, and puts the real transmitter's driver at its far end: grs_tx_drv with IDLE high
  behind 1 kohm, its own clock pair running (1 GHz, 40 ps edges, behind 50 ohm, 250 ps after the
  receiver's; the same trapezoids as the receiver's PULSE pair, made by B sources, which set no
  breakpoints: Cost), E and O low behind 200 ohm, on its own ideal supply. Until this version the far end was
  open (the transmitter stood for by nothing); the figures of both are compared below. On the deck before
  the two-phase delay cell the line itself cost little (60 ns: 14.03 s of CPU with the line, 13.80 s with
  the pad capacitor alone) and mattered at the 0.1 mV level (sample 1 at tt: -1.76 / +1.66 mV before
  trim without it against -1.85 / +1.76 mV with it; $RUNS/offset/exp/noline).
- **Moving the pad:** a bench transconductor (1 mA/V) from a control level, smoothed by 1 kohm and
  50 fF (50 ps edges), pushes a current into the pad. An ideal current source has no conductance, so
  the front end's DC source resistance stays that of the idle line (docs/notes/rxfe-offset-source.md:
  the front end's own offset depends on it). About 50 ohm at the pad: 1 uA moves it about 0.05 mV.

tests/test_offset.py checks the deck's text: every instance against the port count of its
subcircuit as netlisted (build/cells, netlists/grs_rx.spice, netlists/grs_tx.spice, channel/), the delay cell's 11 nodes with
CK/CKB in and CKD/CKDB out, nothing else on CKDB, ckb_dummy on both phases, the clock pair, and that
the bench's `cell` list in signoff/jiroa.toml is the set of leaves that the deck uses
(docs/notes/offset-bench-old-delay-cell.md: the old 8-node instance left ngspice with no circuit),
the transmitter's B-source clocks against the PULSE waveform at 4000 times, the solver options
(`.options klu bypass=1`, Cost) and the saved vectors (the pad, both Q, both clocks: what the bench
reads).

## The 7-bit trim (this version)

`signoff sim signoff/jiroa.toml offset --corner C --out $RUNS/trim_off_C -j 1`, every sample at tt, ss
and ff, on a machine shared with other runs (load average about 7 on 8 cores):

| corner | before trim, worst of 10 | after trim, worst of 10 (offset_trimmed, at most 8 mV) | codes | range flags | simulated time, 10 samples | CPU, 10 samples |
|---|---|---|---|---|---|---|
| tt | 3.74 mV | 0.47 mV | -8 .. +7 | 0 | 904 ns | 399.7 s |
| ss | 4.09 mV | 0.31 mV | -9 .. +8 | 0 | 837 ns | 349.0 s |
| ff | 3.80 mV | 0.40 mV | -7 .. +7 | 0 | 836 ns | 384.8 s |
| CI run N (5-bit trim) tt / ss / ff | 3.69 / 3.78 / 3.85 mV | 0.67 / 0.56 / 0.75 mV | -2 .. +7 | 0 | 859 / 919 / 823 ns | 296.5 / 295.9 / 288.4 s |

The simulated time of the 30 runs is 2,577 ns against run N's 2,601 ns: the two more trials of the
7-bit search cost what the 1 ns settling saves, and the before-trim searches run more often (a code
other than 0 is likelier with steps of 0.35 .. 0.6 mV). The CPU is 1,133.5 s against 880.8 s (+29 %):
the load of the machine, and the 7-bit slicer's larger netlist in every time step (the share of each
is not measured). After trim the offset is smaller (steps of about half the 5-bit trim's).

## Mismatch and samples

signoff writes each sample's header with `.param MC_MM_SWITCH=1` and `.option seed=k` for sample
k = 1..10 ($RUNS/hoff/offset_tt/spec/offset/tt_sample_1/header.spice), so the kit's AGAUSS draws
of every MOSFET and poly resistor differ per sample and per device. The bench reads the deck once per
sample and never resets it: the sample's draws hold for every step of its searches.
- Mismatch is on: the ten samples' trips before trim span -2.36 .. +5.39 mV at tt; with `--samples 0`
  (no mismatch, $RUNS/hoff/offset_tt_nomm) both slicers' trips lie 0.026 mV from the 30.96 mV
  idle level, both at code 0.
- Seed order is fixed (previous deck: sample 1 at tt gave the same figures in three separate runs,
  $RUNS/offset/try2, tt, exp/base3). Outside signoff, without its start-up file, the same seed
  gives another sample (docs/notes/offset-bench-seed-start-up.md); the hand runs on this deck
  ($RUNS/hoff/exp) use that file.

## The searches

One ngspice process per sample in pipe mode; one transient (20 ps largest step) runs the whole time
and is paused (`stop when time > T`) just after each read of a slicer's output; the trim and current
sources are changed with `alter` and the run resumed. A trial first waits for what changed since the
last one began: 1 ns after a trim code (2 ns with the 5-bit trim), 0.75 ns after the injected current, nothing when nothing did
(the decisions read last were already made at these levels). Each decision is Q read 0.7 ns after the
slicer's rising clock edge that made it (Q changes once a period, at most 414 ps after the edge in the
runs of this page, at ss, and is held through the precharge until past the next edge:
cells/sa_slicer.md), and must lie within 20 % of VDD of a rail. A trial reads both slicers' decisions
in time order and ends as soon as those read settle what it asks of the slicers it serves
(offset_search.majority: more than half of its n decisions ones, or not, whatever the rest would read),
so a clear trial costs three or four periods instead of n; the answer is the one the full count gives.
A trial begins just after a read, 0.7 ns after one slicer's edge, so the other slicer's next edge comes
0.77 .. 0.81 ns later (the two phases lie 484 .. 516 ps apart in these samples): the 0.75 ns lets that
edge count, where 0.8 ns waited a period longer for it.
1. **Idle level:** the pad's mean over the last clock period of the 6 ns warm-up (no injected
   current, both slicers at index 0). The pad's mean over a period lies within 1 uV of its later level
   from 4 ns on (tt sample 1).
2. **Calibration, as the logic's loop (docs/interfaces.md, rtl/jiroa_offset_cal.sv):** both slicers
   at once, the successive-approximation search of offset_search.trim_search: seven trials (the 7-bit
   trim), the first at index 0 on both (the sign), each next one halving the magnitude's interval, each
   slicer at its own index; at each trial 1 ns to settle (none for the first: the warm-up left both at
   index 0), then the ones over N = 4 decisions (a trial is settled after three ones or two zeros); the
   result is the first index whose count is at most 2, as the linear search from -63 upwards found it;
   the range flag when the result is -63 with the count already at most 2 there, or +63 with it still
   above. Then both slicers are set to their results (the last trial need not be the result), and the
   first trial after trim waits the 1 ns.
   The 1 ns: a trim bit's K node inside the 7-bit sa_slicer settles within 0.62 ns of its pin at ss, and
   its decisions carry no memory to repeat (docs/notes/offset-trim-settling.md; with the 5-bit slicer
   these were 0.93 ns and a repeat, and the wait was 2 ns). The two trials more than the 5-bit search's
   cost about what the shorter waits save. ngspice's
   transient is noiseless, so a few decisions per code suffice: there is nothing to average, only the
   slicers' patterned decisions near their trip (below) to read whole.
3. **After trim:** both slicers at their chosen codes, both toggle points by bisection on the
   injected current, on shared trials (offset_search.bisect_trips): up to 6 decisions a trial, "above"
   when most are ones. Each slicer keeps its own bracket, first -1 .. +15 uA (the loop leaves the trip
   within a step above idle, 0.5 .. 15 uA at tt); its middle is tried first, then the end that the
   middle's answer leaves open (moved outwards, the width doubling, while it holds the wrong answer),
   then the bracket is halved to 4 uA (about 0.2 mV at the pad; 0.17 mV at ff, 0.24 mV at ss, as the
   pad's ohms vary). A trial asked for by one slicer moves the other's bracket too when it falls inside
   it; the next trial is the point that the most brackets take, then the one nearest the last trial's
   current. The trip is the pad level half-way between the pad levels of the bracket's ends, less the
   idle level.
4. **Before trim:** both slicers at index 0 (the first trial waits the 1 ns). The two trips lie apart
   (no trial serves both), so one slicer's search runs after the other's: first the slicer of the
   smaller code, its first bracket about its trip after trim less code x 0.45 mV, +- (4 uA + code x
   0.13 mV), the mV made uA by the pad's ohms read off the bracket after trim (the 7-bit trim's steps
   near the codes the loop ends at are about 0.35 .. 0.6 mV at the pad, cells/sa_slicer.md; the 5-bit
   trim's were 0.52 .. 0.83 mV, with a guess of 0.70 +- 0.2 mV); then the other, from the step that the first one
   showed, +- (4 uA + code x 15 % of it), where that step lies within the first guess's spread (at ss
   a locked pair shows steps of its own; the two slicers' steps agree within 12 % elsewhere). A first
   bracket that holds no trip widens as in 3.
After each search, a slicer that no trial showed reading only zeros (only ones) gets one more trial
16 uA beyond its bracket's end (doubling, up to three), so both edges of its band are seen.

Near its trip a slicer's decisions are patterned (0101..., 011011...) by the memory of its own last
decision and of the other slicer's, which reaches it through the shared front-end outputs
(docs/notes/offset-decision-memory.md; at ss the two slicers lock together:
docs/notes/offset-odd-slicer-ss.md). Six decisions are whole periods of the patterns of period 1, 2
and 3, and three zeros or four ones already show a one or a zero of any such pattern. The bench prints,
from the bisection trials at the same codes, the highest level that gave only zeros and the lowest that
gave only ones (`*_zeros_below_mv`, `*_ones_above_mv`): the band of patterned decisions, which bounds
how well "the" trip is defined. The 4 uA resolution (0.17 .. 0.24 mV) is a third of a trim step and
2.5 % of the row's 8 mV; most bands are wider (0.09 .. 1.44 mV as the trials bound them, Figures), and
inside a band the majority's answer depends on the history of the trials (Checks), so a finer bracket
there says little more about the trip.

Printed: `before_trim_mv`, `after_trim_mv` (magnitudes, the worse slicer: the rows), and per slicer
`{even,odd}_before_trim_mv`, `_after_trim_mv` (signed), `_trim_code`, `_range_flag`,
`_trip_vs_ground_mv` (the trip before trim against ground), the band edges; `idle_pad_mv`,
`resolution_mv` (the widest final bracket at the pad), `trials`, `simulated_ns` (the transient's time
at the last read), `timepoints` and `newton_iterations` (ngspice's `rusage traniter tranpoints`: the
cost in counts that the machine's load does not change), `cpu_s`. The trials are in
SIGNOFF_DIR/offset_trials.txt, every command sent and ngspice's output in SIGNOFF_DIR/offset.log.

## Cost

**Where the CPU goes.** The deck holds 554 MOSFETs (the two-phase delay cell 220, the idle
transmitter 112, the two slicers 185, the loads 24, the extracted front end 13 with its parasitic
capacitors) and 3316 equations. On 20 ns of it with no pauses (tt sample 1, the previous deck's
numerics; $RUNS/offh/p_base) ngspice took 1747 time points and 7105 Newton iterations (4.1 a point),
and of its analysis time 72 % loaded the devices, 13 % factored and 6 % solved the matrix. So a
sample costs its Newton iterations times the devices: about 350 iterations a simulated ns, at 1.3 ..
2.9 ms an iteration on the previous deck in these runs, as the load of the shared machine varied.
The points crowd at the clock edges: every PULSE corner is a breakpoint, after which ngspice cuts the
step to a tenth and the integration to first order (the receiver's and the transmitter's pairs,
250 ps apart, made eight a period), and the 20 ps largest step sets the points between edges. An
earlier profile of this cell ($RUNS/hoff/exp/prof) put the delay cell at about 70 % of each simulated
ns; like for like (two runs side by side, $RUNS/offh/p_base, p_notx) the idle transmitter adds 16 % of
the Newton iterations and 8 % of the analysis time, not the factor of two that the runs of different
loads below suggested.

**Before** (the previous sequence: an 8 ns warm-up, 2 ns more before the first trial, a settling
trial after the calibration, Q read 30 ps before the next edge, 0.8 ns of pad settling, both ends of
each first bracket tried first, 1 uA resolution, the two before-trim searches side by side from a
guess of 11 uA a step; Sparse 1.3, no bypass, PULSE clocks): the 30 samples of these sources
($RUNS/offh/old10_C) took 20 .. 32 trials and 110 .. 182 ns a sample, 82 .. 197 s of CPU (mean 130 s)
and 64.8 CPU-minutes in all, 83 .. 216 s of wall time each, two runs of ours beside other workers'
(the CI run: 71.4 CPU-minutes). Tt sample 1: 26 trials, 149 ns, 13,669 time points, 56,327 Newton
iterations; the warm-up 8 ns, the calibration 28.6 ns (five trials and the settling trial), after
trim 40.5 ns (7 trials), before trim 72 ns (13 trials: two bisections of 32 uA down to 1 uA taking
turns, the current jumping by 30 .. 50 uA between them; the guess of 11 uA a step, against 9 .. 19.5 uA
measured over the corners, misses the trip by more than 16 uA from about four codes on).

**After** (this page's sequence; `.options klu bypass=1`; the idle transmitter's clocks from B
sources): 16 .. 22 trials and 81 .. 116 ns a sample, 5.8 .. 9.1 thousand time points, 23.5 .. 38.8
thousand Newton iterations, 35 .. 69 s of CPU (mean 50 s) and 24.9 CPU-minutes in all, 36 .. 71 s of
wall time each ($RUNS/offh/fin_C, two runs of ours beside other workers' at a load of 6 .. 10 on 8
cores; Figures). Tt sample 1: 18 trials, 92.9 ns, 6888 time points, 29,385 Newton
iterations: the warm-up 6 ns, the calibration 22.9 ns (5 trials), after trim 24.0 ns (5), before trim
40.0 ns (8, one of them a band trial). What each change gave (hand runs of the bench's classes on
signoff's sample headers with signoff's start-up file, which give signoff's figures; docs/notes/ci-time-offset.md
has the whole list):

| change | measured | gave |
|---|---|---|
| the sequence: 6 ns warm-up and no wait for the first trial; no settling trial; Q read 0.7 ns after its edge; each bracket's middle first; 4 uA; before-trim brackets from 14 uA a step, +- (4 + 2.5 x code) uA | tt sample 1, the previous numerics ($RUNS/offh/e_base1 against n1_tt1) | 26 -> 18 trials, 149 -> 95 ns, 56,327 -> 35,886 iterations |
| before trim one search after the other, the step in mV over the pad's ohms, the second from the first's step | ff sample 1 (n4_ff1d against n5_ff1); tt sample 2 (n4_tt against n7_tt2) | 17 -> 16 trials, 90.7 -> 82.7 ns; 98.9 -> 92.4 ns |
| 0.75 ns of pad settling in place of 0.8 (the other slicer's next edge, 0.77 .. 0.81 ns after a read, then counts) | ss sample 1 (n8_ss1_s08 against fin_ss); tt sample 2 (n8_tt2_s08 against fin_tt) | 93.1 -> 88.1 ns, 17 -> 16 trials; no change (no trial there ended sooner for it) |
| KLU and device bypass | ss sample 1, side by side (n7_ss1_nob against n7_ss1) | 25,806 -> 25,584 iterations; analysis 58.7 -> 41.0 s (loading 43.6 -> 28.4, factoring 7.4 -> 5.4, solving 3.2 -> 1.6 s) |
| the idle transmitter's clock pair from B sources | 20 ns profile (ts_20p_pulse against ts_20p_txb) | 1760 -> 1462 time points, 7184 -> 6124 iterations |

Tried and not taken: the receiver's clock pair from B sources too (5435 iterations on the profile,
but the slicers' clock edges 1.8 ps later and 1 ps apart from period to period, where the PULSE pair's
repeat to 0.1 ps); 30 ps and 40 ps largest steps (6124 -> 5459 and 5329 iterations on the profile, the clock
edges 2.7 and 4 ps later; a whole tt sample 1 at 30 ps took 8 % fewer iterations and moved the even
slicer's trip after trim by 0.19 mV, inside its band: $RUNS/offh/n7_tt1_t30); `method=gear` (8375
iterations against 7105); `reltol=2e-3` (11 % fewer iterations, the pad 31 uV lower); `vntol=1e-5`,
`abstol=1e-10` (no change); the transmitter's clock on the receiver's edges (6 % fewer time points; the
deck's 250 ps phase kept). Kept as they were, for what they measure: the 20 ps step (50 ps chose a wrong
code on the previous deck), N = 4 and 6 decisions (four decisions of a bisection trial would read a
period-3 pattern by its phase), the 2 ns of trim settling.

## Figures (10 samples a corner, extracted front end, the other blocks' schematics, kit mismatch)

Runs: `signoff sim signoff/jiroa.toml offset --corner C --samples 10 --out $RUNS/offh/fin_C -j 2`
for C = tt, ss, ff (this page's sequence); before: the same command on the previous sources,
`--out $RUNS/offh/old10_C -j 1`, whose figures are the CI run's (worst 0.68 / 0.57 / 0.78 mV after
and 4.36 / 4.16 / 4.55 mV before trim). Worst = the row's figure (largest magnitude over the 10
samples and both slicers); rms over the 20 slicer values of the signed figure; CPU = `cpu_s`, on the
shared machine beside other workers' runs (load 6 .. 10 on 8 cores), so a loose figure; the counts are
not.

| corner | sequence | before trim: worst / rms | after trim: worst / rms | indices chosen | range flags | trials | simulated | Newton iterations | CPU a sample | wall a sample |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | before ($RUNS/offh/old10_tt) | 4.36 / 2.41 mV | 0.68 / 0.43 mV | even -5 .. +6, odd -4 .. +8 | 0 | 22 .. 31 | 135 .. 182 ns (mean 165) | not printed (sample 1: 56,327) | 106 .. 197 s (mean 149) | 110 .. 216 s |
| tt | after ($RUNS/offh/fin_tt) | 4.38 / 2.40 mV | 0.65 / 0.41 mV | even -5 .. +6, odd -5 .. +8 | 0 | 17 .. 21 | 92 .. 115 ns (mean 103) | 29,385 .. 37,044 (mean 33,241) | 39 .. 68 s (mean 52) | 40 .. 69 s |
| ss | before ($RUNS/offh/old10_ss) | 4.16 / 2.46 mV | 0.57 / 0.29 mV | even -6 .. +6, odd -6 .. +8 | 0 | 20 .. 29 | 110 .. 171 ns (mean 148) | not printed | 82 .. 132 s (mean 105) | 83 .. 142 s |
| ss | after ($RUNS/offh/fin_ss) | 4.08 / 2.47 mV | 0.54 / 0.36 mV | even -5 .. +7, odd -6 .. +8 | 0 | 16 .. 20 | 83 .. 106 ns (mean 95) | 23,525 .. 30,482 (mean 27,096) | 35 .. 69 s (mean 49) | 36 .. 71 s |
| ff | before ($RUNS/offh/old10_ff) | 4.55 / 2.44 mV | 0.78 / 0.43 mV | even -4 .. +5, odd -4 .. +7 | 0 | 24 .. 32 | 142 .. 179 ns (mean 162) | not printed | 102 .. 169 s (mean 134) | 107 .. 174 s |
| ff | after ($RUNS/offh/fin_ff) | 4.53 / 2.42 mV | 0.72 / 0.36 mV | even -4 .. +5, odd -4 .. +7 | 0 | 16 .. 22 | 81 .. 116 ns (mean 94) | 28,323 .. 38,798 (mean 32,120) | 40 .. 59 s (mean 48) | 41 .. 61 s |

All 30 samples: 24.9 CPU-minutes after (a repeat of the same runs, $RUNS/offh/new10_C, one
sample at a time beside the previous sources' runs: the same figures to the last digit, 23.0
CPU-minutes), 64.8 before (the CI run: 71.4). The rms of the residues after trim is that of values
between 0 and a step: it follows where in the step the trips fall, not the bench's accuracy.

The row offset_trimmed (after trim at most 8 mV) holds at every corner with more than 7.2 mV to spare;
offset_untrimmed (printed) is 4.38 / 4.08 / 4.53 mV. No range flag; every chosen code follows its
slicer's offset (one index moves the trip by 0.60 .. 0.70 mV at tt, 0.68 .. 0.78 at ff, from the
slicers with codes of 3 or more not locked to the other; 0.55 at ss, where 7 of 10 samples lock), and
every residue lies above idle within a step or its band (0.035 .. 0.72 mV), as the loop's rule puts it. Bands of
patterned decisions, as the trials bound them: 0.09 .. 1.44 mV wide (the widest after trim at ss,
sample 4 and 8; the narrowest before trim at ss sample 8 and ff samples 2 and 8); none inverted. At ss
the two slicers read alike after trim in 7 of 10 samples (1, 2, 4, 6, 7, 8, 9; 6 of 10 with the
previous sequence), at tt in 2 (2, 10), at ff in 2 (5, 9): each slicer's precharge moves the front
end's outputs while the other evaluates, and the calibration trims the locked pair
(docs/notes/offset-odd-slicer-ss.md).

**The same 30 samples, before against after** (scripted over both sets of command.log; 120 trips):
- 8 slicers chose another code, each by one index, all where the trip at the code between the two
  lies at the idle level within the band of patterned decisions, so the four decisions of the
  calibration's trial there read a count of 2 or 3 with the phase of the pattern: tt sample 2 odd
  (-4 -> -5: at -5 the trip lies 0.044 mV above idle), tt 4 odd (+1 -> 0: 0.047 mV above), tt 5 odd
  (+2 -> +3: at +2 it lay 0.025 mV below), ff 1 even (-2 -> -3: 0.038 mV above), and at ss the locked
  pairs of samples 7 (-6, -2 -> -5, -1: at the old codes the pair's trip lay 0.21 mV below idle) and
  9 (+6, +2 -> +7, +3: 0.030 mV above). Their residues after trim move by up to a step (0.5 .. 0.75
  mV); the worst of each corner is another sample's.
- Of the other 112 trips, 100 moved by less than half the sum of the two runs' resolutions (0.12 mV at
  tt, 0.15 at ss, 0.11 at ff) and 11 lay inside the other run's band of patterned decisions; the
  12th, ss sample 8's locked pair after trim (0.209 -> 0.054 mV, both slicers alike in both runs),
  lies 3 uV outside the bands as both runs bound them, where the locked pair's trip after trim
  depends on the order of the trials (0.46 against 0.68 mV on the earlier deck, Checks). Over the slicers that kept
  their codes the trips before trim moved by +0.007 / +0.006 / +0.008 mV on average at tt / ss / ff
  (the largest -0.157 mV, ss sample 2 even, inside its band), after trim by -0.010 / -0.034 / -0.049
  mV (the largest -0.201 mV, ff sample 8 even, inside its band); supposed, not isolated: the first
  trial after trim, now at the middle of its bracket, comes into the band from another side, and the
  majority inside a band follows the history of the trials.

The earlier table of this page ($RUNS/hoff/offset_C: the schematic front end, the linear search, the
far end open) gave the worst 5.39 / 5.45 / 5.29 mV before and 0.58 / 0.81 / 0.75 mV after trim;
those runs are not comparable sample by sample (other draws: the transmitter's devices draw on the
kit's mismatch generator too).

The even and odd slicers' offsets before trim move together in many samples: the front end's own
mismatch is common to both slicers. Input-referred rms about 2.4 mV at the pad at every corner, against
about 1.9 mV expected from the slicer alone (9.7 mV rms at its input, cells/sa_slicer.md, over a gain
of 5) and about 2 mV from the front end alone (cells/grs_rx_fe.md).

## The idle transmitter at the far end against the open far end (tt)

Runs: this deck, `signoff sim signoff/jiroa.toml offset --corner tt --out $RUNS/pump/offset_tt -j 1`
(10 samples), and the previous deck with the far end open (the previous version's benches/offset.py, run
by a design configuration with the same cells and extraction, `--samples 5`, $RUNS/pump/offset_open_tt);
both on the extracted front end with every other block as its schematic and the kit's mismatch. mV at
the pad against the idle level; worst = largest magnitude over the samples and both slicers; rms over
the slicer values.

| deck | samples | before trim: worst / rms | after trim: worst / rms | idle pad level | codes (even, odd) | range flags | trials | CPU a sample |
|---|---|---|---|---|---|---|---|---|
| transmitter idle at the far end | 10 | 7.85 / 3.23 mV | 0.68 / 0.44 mV | 30.32 .. 31.63 mV | -8 .. +8, -4 .. +13 | 0 | 31 .. 52 | 202 .. 342 s |
| far end open | 5 | 7.86 / 3.85 mV | 0.57 / 0.32 mV | 30.56 .. 33.02 mV | -13 .. +5, -9 .. +6 | 0 | 29 .. 45 | 88 .. 147 s |
| far end open, the CI run of the previous checkout | 10 | 7.86 mV | 0.73 mV | | | | | |

The samples are not the same samples: the transmitter's transistors draw their own mismatch, so a seed
gives the front end and the slicers other draws in this deck (seed 3 gives 7.86 mV before trim with the
far end open, the CI run's worst at tt, and 4.79 mV here). Compared as sets, the idle transmitter moves
none of the figures beyond the spread of ten samples: before trim the same worst (7.85 against 7.86 mV)
and a similar rms; after trim every residue lies within a step above idle or inside the slicer's band
(0.07 .. 0.68 mV against 0.08 .. 0.57 mV for the five open samples and 0.73 mV worst in the CI run), no
range flag, and offset_trimmed holds with 7.3 mV to spare. The idle pad level stays the front end's lift
(30.3 .. 31.6 mV): the idle transmitter's off switches and its running pre-charge leave no DC path of
their own and couple 0.014 mV peak to peak at the receiver's pad (cells/grs_pump.md). What it costs is
time: its clocks and pre-charge switch all the time, and a sample took about twice the CPU in those runs
(202 .. 342 s against 88 .. 147 s, under different loads; like for like, on 20 ns side by side, it adds
16 % of the Newton iterations: Cost). Those two sets were run at tt only; the final runs above hold the
idle transmitter at every corner.

## The idle lift in the offset that calibration removes

| corner | idle pad level, 10 samples (mean) | trip before trim against ground | against the idle level |
|---|---|---|---|
| tt | 29.70 .. 32.73 mV (31.31) | 27.50 .. 37.21 mV | -2.36 .. +5.39 mV |
| ss | 27.82 .. 30.67 mV (29.34) | 25.73 .. 35.27 mV | -2.23 .. +5.45 mV |
| ff | 31.98 .. 34.99 mV (33.57) | 29.65 .. 39.37 mV | -2.48 .. +5.29 mV |

Against ground every trip sits near +30 mV: the front end's bias current times RT lifts the pad by
about 31 mV, and the front end's balance resistor RM (a copy of RT between M2 and GRET) lifts the
reference branch by the same amount, so the lift itself is no offset: without mismatch both trips lie
0.026 mV from the 30.96 mV idle level (tt, $RUNS/hoff/offset_tt_nomm). What the calibration
removes is the trip against the idle level, which holds the mismatch of the front end (its pair, RT
against RM, RL1 against RL2) and of the slicers; the sample-to-sample spread of the lift itself (3 mV
at tt) moves the trip with it and is not offset either. What it cannot remove: in mission the
transmitter's DC output resistance pulls the line below its idle level and unbalances the branches
(about -1.4 mV at the input for 1 kohm, docs/notes/rxfe-offset-source.md); this bench calibrates and
measures with the transmitter idle, as calibration runs.

## Checks of the bench itself

- Time step on this deck: 20 ps against 10 ps ($RUNS/hoff/exp/b_tt1_s05 against c_tt1_t10, tt
  sample 1; b_ss1_s05 against c_ss1_t10, ss sample 1; an intermediate version of the previous
  sequence): the same codes; before trim within 0.027 mV, after trim within 0.05 mV at tt, within
  0.0003 mV at ss. On the previous deck 20 ps against 5 ps: within 0.05 mV before trim, 0.27 mV after
  (the band); 50 ps chose a wrong code (docs/notes/offset-bench-time-step.md). With this page's
  sequence 30 ps moved the even slicer's trip after trim by 0.19 mV at tt sample 1 (inside its band;
  $RUNS/offh/n7_tt1 against n7_tt1_t30); 20 against 10 ps was not rerun with it.
- When Q is read: every decision of sample 1 at each corner, from v(qe), v(qo), v(ckd), v(ckdb)
  written over the whole run ($RUNS/offh/n1_tt1, n1_ss1, n4_ff1d): Q's last change after a rising
  edge came at most 315 / 414 / 268 ps after it at tt / ss / ff, never twice in a period; read 0.45,
  0.55, 0.65 or 0.97 ns after the edge every decision was the same and within 20 % of VDD of a rail
  (at 0.35 ns 13 were undecided at ss). The bench reads at 0.7 ns.
- The pad after a step of the injected current (20 uA at 10 ns, tt sample 1, $RUNS/offh/p_step, the
  pad at each phase of the period against its level 5 ns later): 40 % of the step still to come at
  0.1 ns, 30 % at 0.5 ns, 9 % at 0.77 ns, 3 % at 1.0 ns, 1 % at 1.2 ns, under 0.1 % from 1.4 ns. A
  bisection trial's first decision comes 0.77 .. 1.29 ns after the change, and one early decision
  against the rest does not turn the majority of six (three zeros or four ones are needed).
- Warm-up: the pad's mean over each period from 4 ns on lies within 1 uV of its later level (tt
  sample 1, $RUNS/offh/e_base1); the idle level over 5 .. 6 ns against 7 .. 8 ns: 0.2 uV.
- The solver options on this page's sequence: tt sample 1 without and with `.options klu bypass=1`
  (the rest of the first version of this sequence; $RUNS/offh/n1_tt1 against n1_tt1_bk): the same
  trials, the same decisions but one trial's pattern (10010 for 101010, the same majority), the
  trips against idle within 0.0055 mV; bypass lowers the pad's level by 15 uV at tt, 30 uV at ss,
  idle and trips alike (`idle_pad_mv`). Ss sample 1 ($RUNS/offh/n7_ss1_nob against n7_ss1): the same
  codes, after trim within 0.0016 mV; before trim one trial inside the odd slicer's band read the
  other way (01010 against 10111 at 28.5 uA), so its bisection ended in the next bracket: 1.78 against
  1.63 mV, both inside that band (0.74 .. 2.16 mV).
- The idle transmitter's B-source clocks: the same waveform as the PULSE pair at every time point
  (tests/test_offset.py, 4000 times); on the profile the slicers' clock edges 0.24 / 0.6 ps later
  (CKD / CKDB) than with the transmitter's PULSE pair, the same from period to period (ts_20p_pulse
  against ts_20p_txb); tt sample 1 within 0.005 mV of the run with PULSE clocks (n2_tt against
  n4_tt); tt sample 2 chose -5 for the odd slicer where the PULSE deck chose -4 (its trip at -5 lies
  0.044 mV above idle, inside its band: the calibration's four decisions there read 0110 against 1011).
- The sequence against the previous one: 30 samples, Figures. An earlier check of the previous
  sequence against the one before it ($RUNS/hoff/try1 against $RUNS/hoff/offset_tt): the same codes,
  trips within 0.046 mV before trim and 0.015 mV after; the successive-approximation search against
  the linear one ($RUNS/train/offset_before_tt, offset_after_tt, tt samples 1 and 2): the same codes
  and trips. At ss sample 1 of the earlier deck the locked pair's trip after trim depended on the
  order of trials (0.46 against 0.68 mV: docs/notes/offset-odd-slicer-ss.md), so there the figure
  holds to that.
- Trim settling: 0.5 ns gave wrong first decisions after code changes at tt, 1 and 1.5 ns at ss, 2 ns
  none (docs/notes/offset-trim-settling.md). On the previous deck: six decisions after 0.8 ns against
  twelve after 2 ns of pad settling gave the same figures within 0.0003 mV (tt sample 1,
  $RUNS/offset/exp/base3, long3); that check was not repeated on this deck.
- tests/test_offset.py: the calibration's code for known offsets of both signs, the range-out cases
  at both ends, two slicers at once in both orders, a count of exactly N/2, early decisions taken as
  the full count; the majority from partial decisions against every way of finishing the trial; the
  bisection's known trips (in and outside the first bracket) within the resolution, alone and for two
  slicers on shared trials (fewer trials than two searches, each widened its own way), its middle
  first and then the end that the answer leaves open, one switch between two searches that share no
  trial; the bench's waits (2 ns after a code, 0.75 ns after the current, none when nothing changed,
  no command for a level already there); the whole bench against a stand-in for ngspice giving the
  known offsets, codes and the worse slicer in both orders, the before-trim searches one after the
  other from the guessed and the shown step, a band of patterned decisions wider than the first
  brackets with both its edges seen, the counts that ngspice prints; missing, garbled, erroring,
  non-pausing and NaN answers of ngspice, no transient counts, no ngspice, and a read of Q before
  it is valid, each failing the run; the deck's text (above).

## Not run

- The figures of the sequence (Figures) are from the extracted front end, as sign-off runs the bench;
  the earlier tables and checks named $RUNS/hoff/... and $RUNS/offset/... are from the schematic
  front end and were not rerun on the extraction.
- The bench's sequence was not run on the schematic front end, and its 20 ps step not against 10 ps
  (Checks).
- No noise (a noiseless transient); no supply noise, no aggressors; the transmitter is its driver
  (grs_tx_drv) on an ideal supply, without ser8to2.
- The rest of des2to8 and the clock path before the delay cell (clk_amp, clk_buf trunk) are not
  simulated; the clock pair comes from bench sources, exactly complementary (the real pad's duty error
  of 11..13 ps is not in it).
- Only delay code 16; only the transmitter idle (the calibration's condition), one phase of its clock
  against the receiver's (250 ps).
- The logic searches the even slicers and then the odd ones (rtl/jiroa_offset_cal.sv); the bench,
  like the loop of docs/interfaces.md, searches both at once. With the slicers locked at ss the two
  orders can choose different codes; the logic's order was not run.
