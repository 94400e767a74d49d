# offset: the receiver's offset before and after trim, with mismatch

Bench `offset` of signoff/jiroa.toml, command `python3 benches/offset.py` (search and reading of
ngspice in benches/offset_search.py, tested in tests/test_offset.py). Rows: `offset_trimmed`
(`offset.after_trim_mv`, at most 8 mV, 10 fixed mismatch samples, tt ss ff) and `offset_untrimmed`
(`offset.before_trim_mv`, printed). All figures below are from the **schematic** (ngspice on the
xschem netlists of cells/ with junction areas and estimated wire loads) with the kit's mismatch; mV
at the receiver pad unless said otherwise.

## The circuit (the deck that the bench writes, SIGNOFF_DIR/offset.sp)

- **DUT:** one bit's receiver as netlists/grs_rx.spice builds it: grs_rx_fe, the delay cell (code 8,
  mid-range, as the lane), the `inv` that makes CKDB, the even slicer on CKD and the odd slicer on
  CKDB, both on OUTP/OUTN.
- **Loads:** each slicer's Q into des2to8's two input inverters (the second into a flop's D, 6.3 fF),
  QB unloaded as in grs_rx; CKD into des2to8's inv_x4 clock inverter (loaded by eight flops' CK and
  its wire) and three flops' CK with their wire (10.3 fF). The rest of des2to8 is not simulated.
- **Clock:** a 1 GHz bench source, 0..VDD, 40 ps edges, behind 50 ohm, into the delay cell.
- **Supply and return:** ideal VDD (at DC the package supply's 15 mohm drops under 20 uV); GRET to
  ground through one bump (80 pH, 30 mohm, as pkg_pdn).
- **Trim pins:** one bench source per pin behind 1 kohm with 20 fF (a logic output), set by `alter`.
- **The idle line:** in calibration the transmitter does not drive and at DC its output is open; the
  package line (channel/pkg_line_nopad) has no DC path to ground (series R-L, shunt C and R-C
  branches), so the pad's only DC path is the front end's termination and LINE sits at the front end's
  bias current times RT. The bench keeps the channel model's line, 25 mm, 200 fF of pad at each end,
  far end open. It is the faithful choice and it is cheap: 60 ns of this deck took 14.03 s of CPU with
  the line and 13.80 s with the pad capacitor alone. It matters at the 0.1 mV level: without it, sample
  1 at tt gave -1.76 / +1.66 mV before trim against -1.85 / +1.76 mV with it (the slicers' kickback
  that comes back from the open end; build/work/offset/exp/noline).
- **Moving the pad:** a bench transconductor (1 mA/V) from a control level, smoothed by 1 kohm and
  50 fF (50 ps edges), pushes a current into the pad. An ideal current source has no conductance, so
  the front end's DC source resistance stays that of the idle line (docs/notes/rxfe-offset-source.md:
  the front end's own offset depends on it). About 50 ohm at the pad: 1 uA moves it about 0.05 mV.

## Mismatch and samples

signoff writes each sample's header with `.param MC_MM_SWITCH=1` and `.option seed=k` for sample
k = 1..10 (build/work/offset/tt/spec/offset/tt_sample_1/header.spice), so the kit's AGAUSS draws of
every MOSFET and poly resistor differ per sample and per device. The bench reads the deck once per
sample and never resets it: the sample's draws hold for every step of its searches.
- Mismatch is on: the ten samples' trips before trim span -3.7 .. +4.6 mV at tt; with
  `--samples 0` (no mismatch, build/work/offset/nomm) the two slicers' trips are -0.11 and +0.26 mV.
- Seed order is fixed: sample 1 at tt gave before/after 1.850 / 0.4131 mV in three separate runs
  (build/work/offset/try2, build/work/offset/tt, and by hand with signoff's start-up file,
  build/work/offset/exp/base3). Outside signoff, without that start-up file, the same seed gives
  another sample (docs/notes/offset-bench-seed-start-up.md).

## The searches

One ngspice process per sample in pipe mode; one transient (20 ps largest step,
docs/notes/offset-bench-time-step.md) runs the whole time and is paused (`stop when time > T`) at the
end of each trial; the trim and current sources are changed with `alter` and the run resumed. Each
decision is Q read 30 ps before the slicer's next rising clock edge (so it is that period's
decision, held by the output latch), and must lie within 20 % of VDD of a rail.
1. **Idle level:** no injected current; the pad's mean over one clock period.
2. **Calibration, as the logic's loop (docs/interfaces.md):** both slicers at once, the signed
   index from -15 upwards; at each code 1 ns to settle, then the ones over N = 4 decisions; a slicer
   keeps the first index whose count is at most 2, and holds it while the other goes on; the range
   flag at -15 or when no index gets there. ngspice's transient is noiseless, so a few decisions
   per code suffice: there is nothing to average, only the slicers' patterned decisions near their
   trip (below) to read whole.
3. **After trim:** both slicers at their chosen codes, each slicer's toggle point by bisection on the
   injected current: 0.8 ns to settle, then 6 decisions, "above" when most are ones; first bracket
   -10 .. +25 uA (the chosen trip lies within a step above idle), widened outwards when an end holds
   the wrong answer, halved to 1 uA. The trip is the pad level half-way between the pad levels of the
   bracket's ends, less the idle level.
4. **Before trim:** both slicers at index 0, the same bisection, the first bracket +-15 uA about
   the code's estimate (-code x 11 uA).

Near its trip a slicer's decisions are patterned (0101..., 011011...) by the memory of its own last
decision and of the other slicer's, which reaches it through the shared front-end outputs
(docs/notes/offset-decision-memory.md). Six decisions are whole periods of the patterns of period 1,
2 and 3; six after 0.8 ns and twelve after 2 ns gave the same figures within 0.0003 mV. The bench
prints, from all trials at the same codes, the highest level that gave only zeros and the lowest
that gave only ones (`*_zeros_below_mv`, `*_ones_above_mv`): the band of patterned decisions, which
bounds how well "the" trip is defined.

Printed: `before_trim_mv`, `after_trim_mv` (magnitudes, the worse slicer: the rows), and per slicer
`{even,odd}_before_trim_mv`, `_after_trim_mv` (signed), `_trim_code`, `_range_flag`,
`_trip_vs_ground_mv` (the trip before trim against ground), the band edges; `idle_pad_mv`,
`resolution_mv` (the widest final bracket at the pad), `trials`, `cpu_s`. The trials are in
SIGNOFF_DIR/offset_trials.txt, every command sent and ngspice's output in SIGNOFF_DIR/offset.log.

## Figures (10 samples a corner, schematic with kit mismatch)

Runs: `signoff sim signoff/jiroa.toml offset --corner C --samples 10 --out build/work/offset/C -j 1`
for C = tt, ss, ff. Worst = the row's figure (largest magnitude over the 10 samples and both
slicers); rms over the 20 slicer values (10 samples x 2 slicers) of the signed figure.

| corner | before trim: worst / rms | after trim: worst / rms | indices chosen | largest share of the range | range flags | CPU a sample |
|---|---|---|---|---|---|---|
| tt | 4.52 / 2.49 mV | 0.69 / 0.39 mV | -9 .. +8 | 60 % | 0 | 68 .. 99 s (mean 83) |
| ss | 4.17 / 2.64 mV | **7.78** / 1.99 mV | even -6 .. +6, odd -15 .. +15 | 100 % (odd) | 5 (odd) | 61 .. 104 s (mean 88) |
| ff | 4.57 / 2.46 mV | 0.83 / 0.44 mV | -6 .. +6 | 40 % | 0 | 73 .. 105 s (mean 88) |

The row offset_trimmed (after trim at most 8 mV) holds at every corner. At tt and ff every chosen code follows
its slicer's offset (about -1 index per 0.55 mV at the pad) and the residue lies within a step above
idle, as the loop's rule puts it: between 0 and one step, never centred. **At ss the odd slicer's
calibration does not work:** its codes do not follow its offset (index -11 for +1.15 mV, the range's
ends with the flag in 5 samples) and its residue reached 7.78 mV; the even slicer's worst was
0.57 mV. Its clock, CKD inverted by grs_rx's minimum `inv`, has 300 ps edges at ss and does not let it
precharge, so it holds its last decision over several mV (docs/notes/offset-odd-slicer-ss.md). The
row holds there only because that residue stayed under 8 mV.

The even and odd slicers' offsets before trim move together in many samples (tt sample 5: -3.72 /
-3.74 mV; sample 6: +4.05 / +4.52 mV): the front end's own mismatch is common to both slicers.
Input-referred rms about 2.5 mV at the pad, against about 1.9 mV expected from the slicer alone
(9.7 mV rms at its input, cells/sa_slicer.md, over a gain of 5) and about 2 mV from the front end
alone (cells/grs_rx_fe.md).

Bands of patterned decisions after trim: up to 0.5 mV wide at tt (odd slicer, samples 2 and 6:
-0.50 .. +0.05 mV), up to 0.37 mV at ff; at ss the odd slicer's lowest all-ones level lies below its
highest all-zeros level in sample 4 (a hysteresis).

## The idle lift in the offset that calibration removes

| corner | idle pad level, 10 samples (mean) | trip before trim against ground | against the idle level |
|---|---|---|---|
| tt | 29.70 .. 32.73 mV (31.31) | 26.12 .. 36.07 mV | -3.74 .. +4.52 mV |
| ss | 27.82 .. 30.67 mV (29.34) | 23.92 .. 33.75 mV | -4.03 .. +4.17 mV |
| ff | 31.97 .. 34.99 mV (33.57) | 28.36 .. 38.35 mV | -3.76 .. +4.57 mV |

Against ground every trip sits near +30 mV: the front end's bias current times RT lifts the pad by
about 31 mV, and the front end's balance resistor RM (a copy of RT between M2 and GRET) lifts the
reference branch by the same amount, so the lift itself is no offset: without mismatch the trips lie
-0.11 and +0.26 mV from the 30.96 mV idle level (tt). What the calibration removes is the trip
against the idle level, which holds the mismatch of the front end (its pair, RT against RM, RL1
against RL2) and of the slicers; the sample-to-sample spread of the lift itself (3 mV at tt) moves the
trip with it and is not offset either. What it cannot remove: in mission the transmitter's DC output
resistance pulls the line below its idle level and unbalances the branches (about -1.4 mV at the
input for 1 kohm, docs/notes/rxfe-offset-source.md); this bench calibrates and measures with the
transmitter open, as calibration runs.

## Checks of the bench itself

- Settling and decisions: six decisions after 0.8 ns against twelve after 2 ns (and 1 ns against
  2 ns of settling in the calibration): the same codes and figures within 0.0003 mV (tt sample 1; build/work/offset/exp/base3,
  long3).
- Time step: 20 ps against 5 ps: before trim within 0.05 mV, after trim within the band of patterned
  decisions, 0.27 mV; 50 ps chose a wrong code (docs/notes/offset-bench-time-step.md).
- tests/test_offset.py: the calibration's code for known offsets of both signs, the range-out cases at
  both ends, two slicers at once in both orders, a count of exactly N/2; the bisection's known trips
  (in and outside the first bracket) within 1 uA; the whole bench against a stand-in for ngspice
  giving the known offsets, codes and the worse slicer in both orders; missing, garbled, erroring,
  non-pausing and NaN answers of ngspice, and no ngspice, each failing the run.

## Not run

- No layout: schematic with estimated wire loads only.
- No noise (a noiseless transient); no supply noise, no aggressors, no transmitter in the bench.
- The rest of des2to8 and of the clock path (clk_amp, clk_buf trunk) are not simulated; the clock
  comes from the bench source into the delay cell.
- Only delay code 8; only the transmitter open at DC (the calibration's condition).
- The fixes for the odd slicer at ss were tried only on sample 2 at ss, with cells patched in the run
  folder (not in cells/ or netlists/).
