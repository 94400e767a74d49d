# offset: the receiver's offset before and after trim, with mismatch

Bench `offset` of signoff/jiroa.toml, command `python3 benches/offset.py` (search and reading of
ngspice in benches/offset_search.py, tested in tests/test_offset.py). Rows: `offset_trimmed`
(`offset.after_trim_mv`, at most 8 mV, 10 fixed mismatch samples, tt ss ff) and `offset_untrimmed`
(`offset.before_trim_mv`, printed). All figures below are from the **schematic** (ngspice on the
xschem netlists of cells/ with junction areas and estimated wire loads) with the kit's mismatch; mV
at the receiver pad unless said otherwise. Runs named $RUNS/hoff/... are of this deck (the
two-phase delay cell); $RUNS/offset/... are of the previous deck (the 4-bit cell and an inverter
for CKDB), kept where a check was not repeated.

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
  receiver's), E and O low behind 200 ohm, on its own ideal supply. Until this version the far end was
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
(docs/notes/offset-bench-old-delay-cell.md: the old 8-node instance left ngspice with no circuit).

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
sources are changed with `alter` and the run resumed. Each decision is Q read 30 ps before the
slicer's next rising clock edge (so it is that period's decision, held by the output latch), and must
lie within 20 % of VDD of a rail. A trial reads both slicers' decisions in time order and ends as soon
as those read settle what it asks of the slicers it serves (offset_search.majority: more than half of
its n decisions ones, or not, whatever the rest would read), so a clear trial costs three or four
periods instead of n; the answer is the one the full count gives.
1. **Idle level:** the pad's mean over the last clock period of the 8 ns warm-up (no injected
   current, both slicers at index 0).
2. **Calibration, as the logic's loop (docs/interfaces.md, rtl/jiroa_offset_cal.sv):** both slicers
   at once, the successive-approximation search of offset_search.trim_search: five trials, the first
   at index 0 on both (the sign), each next one halving the magnitude's interval, each slicer at its
   own index; at each trial 2 ns to settle, then the ones over N = 4 decisions (a trial is settled
   after three ones or two zeros); the result is the first index whose count is at most 2, as the
   linear search from -15 upwards found it; the range flag when the result is -15 with the count
   already at most 2 there, or +15 with it still above. Then both slicers are set to their results
   (the last trial need not be the result) and left 2 ns to settle (a trial of one decision each,
   which the band below does not count).
   The 2 ns: a trim bit's K node inside sa_slicer settles up to 0.93 ns after its pin at ss, and a
   decision made on the unsettled code can repeat once (docs/notes/offset-trim-settling.md). ngspice's
   transient is noiseless, so a few decisions per code suffice: there is nothing to average, only the
   slicers' patterned decisions near their trip (below) to read whole.
3. **After trim:** both slicers at their chosen codes, both toggle points by bisection on the
   injected current, on shared trials (offset_search.bisect_trips): 0.8 ns to settle, then up to 6
   decisions, "above" when most are ones. Each slicer keeps its own bracket: first -11 .. +21 uA (the
   chosen trip lies within a step above idle, and both ends lie beyond the band of patterned
   decisions), widened outwards when an end holds the wrong answer, halved to 1 uA; a trial asked for
   by one slicer moves the other's bracket too when it falls inside it, and the next trial is the
   point that the most brackets take. The trip is the pad level half-way between the pad levels of
   the bracket's ends, less the idle level.
4. **Before trim:** both slicers at index 0, the same, each first bracket +-16 uA about its trip
   after trim less code x 11 uA.
After each search, a slicer that no trial showed reading only zeros (only ones) gets one more trial
16 uA beyond its bracket's end (doubling, up to three), so both edges of its band are seen.

Near its trip a slicer's decisions are patterned (0101..., 011011...) by the memory of its own last
decision and of the other slicer's, which reaches it through the shared front-end outputs
(docs/notes/offset-decision-memory.md; at ss the two slicers lock together:
docs/notes/offset-odd-slicer-ss.md). Six decisions are whole periods of the patterns of period 1, 2
and 3, and three zeros or four ones already show a one or a zero of any such pattern. The bench prints,
from the bisection trials at the same codes, the highest level that gave only zeros and the lowest that
gave only ones (`*_zeros_below_mv`, `*_ones_above_mv`): the band of patterned decisions, which bounds
how well "the" trip is defined.

Printed: `before_trim_mv`, `after_trim_mv` (magnitudes, the worse slicer: the rows), and per slicer
`{even,odd}_before_trim_mv`, `_after_trim_mv` (signed), `_trim_code`, `_range_flag`,
`_trip_vs_ground_mv` (the trip before trim against ground), the band edges; `idle_pad_mv`,
`resolution_mv` (the widest final bracket at the pad), `trials`, `cpu_s`. The trials are in
SIGNOFF_DIR/offset_trials.txt, every command sent and ngspice's output in SIGNOFF_DIR/offset.log.

## Cost

The two-phase cell is some 220 MOSFETs in two chains, twice the rest of the deck. 20 ns of the deck
with no pauses ($RUNS/hoff/exp/prof, tt sample 1) took 13.65 s of analysis against 4.19 s with the
cell replaced by two bench pulses (a profile only), 1249 time points: the cell is about 70 % of each
simulated nanosecond, and the 20 ps largest step sets most of the points (1000 of 1249), so the cost
goes with the simulated time. The same 20 ns took 8.4 / 6.3 / 8.6 s at tt / ss / ff when the machine
was less loaded: the CPU per simulated ns of this bench varied from 0.32 to 0.77 s with the load of the
shared machine, so `cpu_s` is a loose figure; the simulated time is not.

With the first deck of this cell and the previous sequence ($RUNS/hoff/try1: a separate idle
trial, every trial counting all its decisions, four bisections one after another, 1 ns of trim
settling) sample 1 at tt took 48 trials, 332 ns and 203 s (sample 2: 39 trials, 189 s). The
sequence above takes 117 .. 251 ns (21 .. 43 trials) a sample; see the figures for its CPU. Left as they were, for what they measure:
the 20 ps step (50 ps chose a wrong code), N = 4 and 6 decisions, the 0.8 ns of pad settling, the
1 uA resolution. Tried and not used: ngspice's device bypass (`.options bypass=1`, 24 % less CPU on the
20 ns profile) skips a device's evaluation while its voltages move less than the tolerance, about
1.7 mV on a 1.7 V node at the default reltol, coarser than the 0.25 mV at the slicer input that the
bench resolves (reasoned, not run on the figures); `.options klu` gave the same figures and CPU on
tt sample 1 (ngspice 45 is built with KLU).

**The successive-approximation search against the linear one** (tt, samples 1 and 2, schematic with
kit mismatch; `signoff sim signoff/jiroa.toml offset --corner tt --samples 2 --out $RUNS/train/offset_before_tt`
with the linear search from -15, and `--out $RUNS/train/offset_after_tt` with the search above): the
same codes (sample 1 even -6 odd -6, sample 2 even +5 odd +4), the same trips after trim (0.124 and
0.627 mV worst; the row's bar is 8 mV) and before trim (3.95 and 2.76 mV). The calibration took 10
and 21 trials before, 5 (and the settling trial) after; a sample's whole bench 28 and 40 trials
before, 24 and 25 after; the simulated time 170 and 237 ns before, 144 and 152 ns after; `cpu_s`
227 and 345 s before, 132 and 114 s after (a loose figure, under other workers' load: the two runs
did not see the same load). The figures of the table below are of the linear search and were not
rerun at every corner with the new one. With the new search and the idle replica of the transmitter
(cells/grs_predrv.md), the CI run of these sources (README.md names it; its spec/offset/C_sample_k,
10 samples a corner) gives the worst after trim 0.68 / 0.57 / 0.78 mV and before trim 4.36 / 4.16 /
4.55 mV at tt / ss / ff; the replica's devices draw on the kit's mismatch generator too, so the
samples are other draws than the table's.

## Figures (10 samples a corner, schematic with kit mismatch)

Runs: `signoff sim signoff/jiroa.toml offset --corner C --samples 10 --out $RUNS/hoff/offset_C -j 2`
for C = tt, ss, ff. Worst = the row's figure (largest magnitude over the 10 samples and both
slicers); rms over the 20 slicer values (10 samples x 2 slicers) of the signed figure.

| corner | before trim: worst / rms | after trim: worst / rms | indices chosen | range flags | samples with both slicers alike | trials | simulated | CPU a sample |
|---|---|---|---|---|---|---|---|---|
| tt | 5.39 / 2.49 mV | 0.58 / 0.31 mV | even -8 .. +3, odd -8 .. +4 | 0 | 0 (none) | 30 .. 43 | 178 .. 242 ns (mean 220) | 93 .. 164 s (mean 132) |
| ss | 5.45 / 2.50 mV | 0.81 / 0.43 mV | even -9 .. +4, odd -9 .. +4 | 0 | 5 (1, 2, 5, 6, 9) | 21 .. 42 | 117 .. 246 ns (mean 191) | 70 .. 164 s (mean 120) |
| ff | 5.29 / 2.50 mV | 0.75 / 0.53 mV | even -6 .. +3, odd -7 .. +4 | 0 | 0 (none) | 30 .. 43 | 174 .. 251 ns (mean 219) | 83 .. 139 s (mean 111) |

CPU a sample is `cpu_s` of those runs, on the shared machine under other workers' load; the first set
of the same runs ($RUNS/hoff/prev/offset_C, the same figures) took 64 .. 139 s at tt (mean 104),
64 .. 110 s at ss (mean 90) and 102 .. 157 s at ff (mean 127). At the rates of the 20 ns profile on a
less loaded machine (0.42 / 0.32 / 0.43 s a simulated ns at tt / ss / ff; Cost above) the mean sample
would take about 92 / 61 / 94 s: an estimate, not a run.

The row offset_trimmed (after trim at most 8 mV) holds at every corner: worst 0.58 / 0.81 / 0.75 mV
at tt / ss / ff; offset_untrimmed (printed) is 5.39 / 5.45 / 5.29 mV. Every chosen code follows its
slicer's offset (one index moves the trip by 0.62..0.74 mV at tt, 0.55..0.75 at ss, 0.72..0.80 at ff,
from the slicers with codes of 3 or more), no range flag, and every residue lies
above idle within a step or the slicer's band (0.025 .. 0.81 mV), as the loop's rule puts it: between 0
and one step, never centred. Bands of patterned decisions: up to 1.0 mV wide after trim at tt (even
slicer, sample 5), 0.86 mV at ff, 1.08 mV at ss, where in 5 of 10 samples the two slicers read alike
in (nearly) every trial and the bench prints the same figures for both: at ss each slicer's
precharge begins just before the other samples, and a decision of ones moves the other's trip by
about 1.4 mV, so the calibration trims the locked pair (docs/notes/offset-odd-slicer-ss.md; the
previous deck's failure at ss, codes far from the odd slicer's offset and a residue of 7.78 mV, is
gone). No band is inverted (no hysteresis seen within a search).

The even and odd slicers' offsets before trim move together in many samples (tt sample 2: +5.10 /
+5.39 mV; sample 5: -1.80 / -2.36 mV): the front end's own mismatch is common to both slicers.
Input-referred rms about 2.5 mV at the pad at every corner, against about 1.9 mV expected from the
slicer alone (9.7 mV rms at its input, cells/sa_slicer.md, over a gain of 5) and about 2 mV from the
front end alone (cells/grs_rx_fe.md).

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
time: its clocks and pre-charge switch all the time, and a sample takes about twice the CPU (202 .. 342 s
against 88 .. 147 s; the bench's time-out in signoff/jiroa.toml is 15 minutes a run). Only tt was run
with the idle transmitter; ss and ff are not.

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
  sample 1; b_ss1_s05 against c_ss1_t10, ss sample 1; an intermediate version of the sequence, with
  0.5 ns of trim settling and narrower first brackets): the same codes; before trim within 0.027 mV,
  after trim within 0.05 mV (one resolution step, inside that slicer's band) at tt, within 0.0003 mV
  at ss.
  On the previous deck 20 ps against 5 ps: within 0.05 mV before trim, 0.27 mV after (the band); 50 ps
  chose a wrong code (docs/notes/offset-bench-time-step.md).
- The sequence against the previous one on this deck (tt sample 1; $RUNS/hoff/try1 against
  $RUNS/hoff/offset_tt): the same codes (0 and 1), trips within 0.046 mV before trim (one
  resolution step) and 0.015 mV after. The two final sets of runs ($RUNS/hoff/prev/offset_C, the
  bench before the band-edge trial, and $RUNS/hoff/offset_C) gave the same figures in every
  sample at every corner. At ss sample 1 the locked pair's trip after trim depends on the order of trials (0.46 against
  0.68 mV: docs/notes/offset-odd-slicer-ss.md), so there the figure holds to that.
- Trim settling: 0.5 ns gave wrong first decisions after code changes at tt, 1 and 1.5 ns at ss, 2 ns
  none (docs/notes/offset-trim-settling.md). On the previous deck: six decisions after 0.8 ns against
  twelve after 2 ns of pad settling gave the same figures within 0.0003 mV (tt sample 1,
  $RUNS/offset/exp/base3, long3); that check was not repeated on this deck.
- tests/test_offset.py: the calibration's code for known offsets of both signs, the range-out cases
  at both ends, two slicers at once in both orders, a count of exactly N/2, early decisions taken as
  the full count; the majority from partial decisions against every way of finishing the trial; the
  bisection's known trips (in and outside the first bracket) within 1 uA, alone and for two slicers on
  shared trials (fewer trials than two searches, each widened its own way); the whole bench against a
  stand-in for ngspice giving the known offsets, codes and the worse slicer in both orders, and a band
  of patterned decisions wider than the first brackets with both its edges seen; missing, garbled,
  erroring, non-pausing and NaN answers of ngspice, and no ngspice, each failing the run; the deck's
  text (above).

## Not run

- The figures above are from the schematic front end. Since the front end is drawn, sign-off runs
  this bench on its extraction (capacitance only) with every other block as its schematic: after trim
  0.73 / 0.82 / 0.66 mV, before 7.86 / 7.93 / 8.38 mV at tt / ss / ff (the CI run; docs/datasheet.md,
  Offset). The searches of this page were not rerun on the extraction.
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
