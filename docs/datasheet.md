# Jiroa datasheet

One bit of a ground-referenced, single-ended die-to-die slice on SKY130 at 1.8 V: 2 Gb/s NRZ, half
rate on a forwarded 1 GHz clock (UI = 500 ps), over a 25 mm organic-package stripline (the project's
own channel model, 3.15 dB at 1 GHz, 50 ohm), with the logic that trains the 16 bits of the slice and
a C++ model of the bus. No compliance with any standard is claimed.

Every figure here says where it comes from: **schematic** (ngspice on the xschem netlists of cells/
with junction areas and estimated wire loads, through the SPICE levels of netlists/), **model** (the
C++ model of model/ on parameters fitted to that corner's schematic block runs), **model of the
package** (the channel's own RLGC model), or **extracted**: the receiver front end grs_rx_fe is drawn
(layout/grs_rx_fe.tcl) and every lane, blocks, offset and fe figure simulates its extraction
(capacitance only) in place of its schematic, with the other blocks as schematics; such figures are
marked "schematic, extracted front end". Each names
the run that made it; runs named `$RUNS/...` are `signoff sim` runs of this checkout or of an
earlier one whose sources for that bench were the same. Runs under `$RUNS/pump/`, `$RUNS/clock/`, `$RUNS/layout/`,
`$RUNS/int/` and `$RUNS/old/` are design runs made while these sources were built (the transmitter's,
the clock path's and the front end's drawing apart, then merged); each figure from them says which
blocks it had where that differs from these sources. "The CI run" below is `.ci/run` on a clean clone with an empty HOME of these sources (of the commit before these docs, which differs from it only in docs, notes, plots and pending reasons; run U of docs/notes/ci-time-minutes.md, the deskew that judges no code before the training pattern has crossed the loop): `make test` 973 passed, `SIGNOFF PASS` on signoff/grs_rx_fe.toml; on signoff/jiroa.toml `SIGNOFF OPEN`, 41 of 57 rows met in a spec check of 3,531 s, every row not met one of signoff/pending's (the board mode's rows, whose parts are not built yet, and the project's own timing_margin_loss), its faults check caught both planted faults, logic-trim-sign and rxfe-term-width (446 s); 77 minutes and 359.4 CPU-minutes on the machine's 8 cores (a 2.0 GHz Xeon by lscpu; docs/notes/ci-time-minutes.md's earlier runs name an AMD EPYC), exit 0 (its own estimate for a 2-core machine: 192.4 minutes; the 150 CPU-minutes are not shown by measurement here, docs/notes/ci-time-minutes.md). Every lane, offset and channel figure of its spec check equals run T's and run R's. Every lane, blocks, offset, channel, logic and
flow figure and the margins beside the rows are that run's (its build/signoff/jiroa/spec/table.md and
values.csv, and each bench's command.log). A short
transient proves no low error rate: the lane compares a few hundred bits, and ngspice's devices are
silent in transient (no noise, no jitter); long runs are the model's.

## Corners

| corner | process | supply | temperature | resistors, capacitors |
|---|---|---|---|---|
| tt | tt | 1.80 V | 25 C | typical |
| ss | ss | 1.71 V | 110 C | high |
| ff | ff | 1.89 V | 0 C | low |

## How the lane trains itself

At each corner the bench first characterises the blocks in transistors (benches/characterise.py:
driver levels and source, front-end gain, pole, offset and termination, slicer trim steps and
aperture, the clock path and the delay per code, in situ) and fits the model's parameters to them
(docs/interfaces.md). The logic (rtl/, `jiroa_ctrl`) then brings the 16-bit bus up on the model, in
its Verilator bench with the model linked by DPI-C (tb/): reset, offset calibration of every slicer
with the transmitters idle, deskew of every bit on PRBS7, word alignment, PRBS7 and PRBS31 checks,
mission. The transistor lane then runs on the trim and delay codes that the logic chose for bit 7
(the lane's victim has a neighbour on each side). docs/plots/training_trace.png shows one such
training (codes against word clocks, from the blocks bench's bus run).

Offset: each slicer's trim (7 bits: the sign and 6 magnitude bits, signed indices -63..+63) by successive
approximation, seven trials (the sign at index 0, then the magnitudes 32, 16, 8, 4, 2, 1), with the range
flag raised when the search keeps an end code, -63 or +63, the
same rule at both ends (docs/notes/logic-range-flag-ends.md). Deskew: the 32 delay codes swept once
for all 16 bits, each bit's passing codes judged by its own checker over 64 word clocks a code; a code
at which a bit's data never moves (a delay code whose clock stops) is an end of the usable range, not
a wall; then each bit is placed in the middle of its timing window, taken modulo one UI (the gearbox's
slip by one bit takes up a whole UI). A whole passing run is centred as it is. Where a closure is seen,
the eye is placed half a UI from its middle, which needs the codes per UI U: measured from two like
edges of a bit where the range shows them, otherwise bounded, never assumed: at least the longest
passing run and the longest failing run together (U_lo), at most the usable range (U_hi, the cell being
designed to cover at least one UI), and taken at their middle. Where the range shows one closure, every
feature of the data repeats with the UI, so U cannot be measured there; the placement's error is then a
quarter of the bounds' spread at most while the true U lies inside them (rtl/README.md;
docs/notes/logic-deskew-ui-measure.md, logic-deskew-perturbed-sets.md, logic-deskew-harmonic-u.md).

| figure | tt | ss | ff | source, run |
|---|---|---|---|---|
| trained trim pin codes, even / odd slicer (bit 7; 7 bits, TRIM6 the sign: 65 is index +1) | 0 / 0 | 65 / 65 | 65 / 0 | model, the CI run's lanes |
| trained delay code (bit 7) | 24 | 5 | 10 | model, the CI run's lanes |
| word clocks from the release of reset to mission (the bus run of the blocks bench; from CTRL.start 8 fewer) | 5,147 | 5,147 | 5,148 | model, the CI run's blocks runs |

The offset loop finds trim index 0 or +1 on the model at every corner: the model has no mismatch, and
the front end's own offset and the slicer's trip point sit within 10 uV of its idle output, a small
part of one trim step, so the loop stops on either side of it.
Before the offset loop, ALIVE checks every bit on the training marker on the reset delay code 16; at
ss that code samples at the edge of the eye (11 codes from the trained one), and the search leaves
the end bits of each marker word free there (docs/notes/alive-marker-edge-bit.md). With the
kit's mismatch the same search, run on the transistors by the offset bench, moves the trip point
within 1 mV of the idle level (the offset section).

## The lane (bench `lane`, benches/jiroa_bench.py, schematic, extracted front end)

PRBS7 bytes at 250 MHz into the victim's serialiser, every transmitter's IDLE low (mission) from the
logic's level behind 1 kohm; both aggressors switching with other PRBS7 seeds
through the same predrivers and pumps; the clock lane's driver sending 0101... on phases a quarter
period late over the identical clock line; every driver on the shared package supply and ground
(pkg_pdn); the receiver clock path into this bit's delay cell and the other 15 bits' delay-cell
inputs (as their input capacitance); this bit's receiver on the trained codes.

Runs: the CI run's lanes (`signoff sim`'s spec/lane/tt, ss, ff in that run; the receiver front ends,
the victim's, the clock lane's and the aggressors', are the extraction of the drawn grs_rx_fe, every
other block its schematic). The victim's grs_tx and this bit's grs_rx are written out in the deck, each
block on its own 0 V ammeter there (the IP's netlists hold none), with `.options pivrel=0.1 itl1=3000`
so that the operating point comes from the direct Newton iteration at every corner
(docs/notes/lane-latch-operating-point.md). The code pins are driven from the bench's own quiet source (tied to the
receiver's package rail, a high pin made the ss deck eight times as costly a time point and it timed
out: docs/notes/lane-ss-time-out.md).

| figure | row | limit | tt | ss | ff |
|---|---|---|---|---|---|
| bit errors | prbs_errors | 0 | 0 | 0 | 0 |
| bits compared | prbs_bits | at least 254 | 279 | 275 | 274 |
| aggressor edges | aggressor_edges | at least 100 | 319 | 319 | 411 |
| eye height at the receiver pad (v(pad) - v(GRET)) | eye_height | at least 50 mV | 201.9 mV | 154.2 mV | 227.5 mV |
| eye width at the receiver pad | eye_width | at least 0.55 UI | 0.962 UI | 0.945 UI | 0.976 UI |
| sampling margin, the smaller slicer's | sampling_margin | at least 0.3 UI | 0.402 UI | 0.336 UI | 0.422 UI |
| even slicer: early / late margin | | | 201 / 266 ps | 168 / 279 ps | 211 / 270 ps |
| odd slicer: early / late margin | | | 204 / 263 ps | 170 / 280 ps | 214 / 267 ps |
| the transistor slicers' error-free span, the forwarded clock moved with the codes held: its nearer end from the trained instant (margin scan, below; printed, not CI) | | | 0.420 UI | 0.420 UI | 0.452 UI |
| the clock edge from its window's middle, worse slicer (positive: early) | sampling_centre_error_ps (printed) | | 32.5 ps | 55.5 ps | 29.5 ps |
| the slicer's aperture delay (fit, slc_aperture_s) | slc_aperture_ps (printed) | | 37.8 ps | 53.6 ps | 27.3 ps |
| the decision instant (edge + aperture) from its window's middle, worse slicer | sampling_centre_error_decision_ps (printed) | | 8.3 ps | 1.9 ps | 2.3 ps |
| energy: TX, RX, 1/16 of the clock path | energy | at most 20 pJ/b | 5.93 | 4.78 | 6.70 |
| model's pad eye height against the transistors' | model_eye_height | at most 20 % | 0.21 % | 4.64 % | 3.19 % |
| model's pad eye width against the transistors' | model_eye_width | at most 20 % | 0.01 % | 0.27 % | 0.25 % |
| model's early and late sampling margins against the transistors', worst slicer and side | model_sampling_margin | at most 20 % | 4.48 % | 7.74 % | 2.37 % |
| model: even slicer early / late margin | | | 210 / 262 ps | 181 / 278 ps | 216 / 264 ps |
| model: odd slicer early / late margin | | | 212 / 259 ps | 182 / 277 ps | 219 / 261 ps |
| front-end output eye height, OUTP - OUTN: transistors / model | | | 806.0 / 894.2 mV | 533.2 / 607.3 mV | 926.3 / 1018 mV |
| front-end output eye width: transistors / model | | | 0.946 / 0.951 UI | 0.918 / 0.922 UI | 0.966 / 0.972 UI |
| CPU seconds per simulated bit (the lane deck, with other runs beside it; docs/notes/ci-time-lane.md) | | | 1.65 | 1.76 | 1.78 |

The model's sampling margins are read as the lane's: at the lane's trained delay code, on the same
bits launched at the same times, without noise or jitter, the model's front-end output (`jiroa_model
pad`) judged at the model's own clock edges for that code (the fitted clock path and delay cell,
`--dly --edges`) by the same benches/meas.py `slicer_margin` over the same window; the row takes the
largest relative error of the four (benches/meas.py `margin_error_pct`). Both refer to the slicers'
clock edges, not to the slicer's own decision instant. With the deskew placing the instant in the middle of the window the lane's
margins sit early of their clock edges (the early side is the shorter at every corner) and the
sampling margin fell at tt and ss against the earlier rule (0.448 / 0.422 / 0.378 UI then, $RUNS/v/lane_C;
docs/notes/lane-margin-after-centring.md); the row is met.

### The lane's own timing margin: the forwarded clock moved (margin scan)

`make lane-scan` (benches/lane_scan.py; not in CI) runs the lane again with the forwarded clock's bench
phases CKQ/CKQB moved by DT and everything else held, early and late to the first error: bracketed
within half a UI of the trained instant, bisected to 10 ps. Run: **run R's codes and fit** (`LANE_RUN`
= run R's build/signoff/jiroa, docs/notes/ci-time-minutes.md; no characterisation or training again),
the **schematic-level lane with the extracted front end** as in the table above, 13 lane runs a corner
($RUNS/lane_scan; 398 CPU-minutes in all). At DT = 0 each corner printed every figure of run R's lane
again (82 shared, the CPU time aside). What was run: PRBS7 with both aggressors, no noise, jitter or
mismatch, bit 7 only, 274 to 282 bits a run (a wall is where one of them first errs, not a BER), each
wall known to 8 ps. docs/plots/margin_scan.png draws every run; docs/notes/lane-margin-scan.md says what
the scan shows.

| figure | tt | ss | ff |
|---|---|---|---|
| trained codes of bit 7: delay / trim even / trim odd (run R's lanes) | 24 / 0 / 0 | 5 / 65 / 65 | 10 / 65 / 0 |
| error-free span of the clock's shift, early .. late end | -234 .. +210 ps | -218 .. +210 ps | -242 .. +226 ps |
| the first erring shifts beyond it (errors / bits) | -242 (1 / 279), +218 (4 / 279) | -226 (3 / 275), +218 (3 / 275) | -250 (17 / 274), +234 (2 / 282) |
| width of the span (its error-free ends) | 444 ps | 428 ps | 468 ps |
| its middle from the trained instant (positive: later; within 4 ps) | -12 ps | -4 ps | -8 ps |
| its nearer end from the trained instant: the lane's timing margin | 210 ps, 0.420 UI | 210 ps, 0.420 UI | 226 ps, 0.452 UI |
| sampling margin from the clock edge (sampling_margin, run R) | 0.402 UI | 0.336 UI | 0.422 UI |
| the decision instant from its sign window's middle, worse slicer (sampling_centre_error_decision_ps, run R); signed even / odd, positive: the instant early | 8.3 ps; -5.3 / -8.3 | 1.9 ps; +1.9 / +1.4 | 2.3 ps; +2.3 / -0.7 |
| the model's noiseless window of bit 7 at the same codes, both slicers (no noise or jitter, every pattern; model) | -243 .. +218 ps | -226 .. +215 ps | -239 .. +230 ps |
| its width / middle (positive: later) | 461 / -12.5 ps | 441 / -5.5 ps | 469 / -4.5 ps |

The transistor slicers keep 0.018 / 0.084 / 0.030 UI more than the row's figure, which is read from
the clock edge an aperture before they decide; the trained instant lies within 12 ps of the span's
middle, and the model's noiseless window at the same codes lies within 11 ps of the transistors' walls
at every end, its middle within the span's middle's 4 ps at every corner.

Energy, block by block (the lane's ammeters, over the same 24 bytes as the energy row; the bench fails
unless the parts add up to the row's figure within 0.005 pJ/b; docs/notes/lane-energy-breakdown.md). pJ/b:

| block | tt | ss | ff |
|---|---|---|---|
| pumps (grs_pump x2) | 1.80 | 1.31 | 2.04 |
| predrivers (grs_predrv x2, with the idle replica) | 0.93 | 0.84 | 1.05 |
| serialiser (ser8to2) | 0.44 | 0.41 | 0.48 |
| front end (grs_rx_fe with its wires) | 0.83 | 0.61 | 1.10 |
| slicers (sa_slicer x2; the 7-bit trim) | 0.42 | 0.39 | 0.46 |
| deserialiser and its clock-pin load (des2to8, ckb_dummy) | 0.51 | 0.48 | 0.57 |
| delay cell (dly_cell) | 0.67 | 0.47 | 0.62 |
| receiver clock path / 16 (grs_rx_clk) | 0.16 | 0.13 | 0.20 |
| clock-lane driver / 16 | 0.17 | 0.13 | 0.19 |
| sum of the parts (the energy row's figure) | 5.926 (5.926) | 4.782 (4.782) | 6.696 (6.696) |

The pumps' share is the line's charge (about 2 mA for 0.5 ns from 1.8 V a bit at 200 mVpp,
cells/grs_pump.md), the predrivers' mostly the pump's switch gates. The project aims at 5 pJ/b at tt
and is at 5.93 (the row allows 20). The 7-bit slicer (a full precharge of its integrating nodes for the
larger trim banks, a tail of W 16 and a pair of W 12 that keep its sampling window narrow:
cells/sa_slicer.md) costs 0.42 against 0.24 pJ/b at tt for the two slicers and, through its larger clock
pins, 0.67 against 0.61 in the delay cell (5.69 / 4.56 / 6.44 pJ/b with the 5-bit slicer, run N). The
delay cell went from 1.72 to 0.61 pJ/b at tt before (cells/dly_cell.md), the
front end, now at 0.89 mA, from 1.02 to 0.83 (1.10 mA in run I of docs/notes/ci-time-minutes.md), the
lane from 7.01 / 5.96 / 7.64 pJ/b. A serialiser and deserialiser of half the energy were built, run and
taken out again; what is left and why: docs/notes/lane-energy-aim.md.

The eye is measured with the bits sent (benches/meas.py `eye`): the best sampling delay on a 1 ps grid,
its vertical opening, and the open interval around it. The bit comparison searches a bounded shift of
the received bytes against those sent (80 bits at most), with no polarity search. The sampling margin
(benches/meas.py `slicer_margin`) is, for each slicer, how far its clock edge (CKD for the even
slicer, CKDB for the odd one, VDD/2 crossings) can move early and late before the front end's output
OUTP - OUTN at the moved instant loses the sign of the bit sent, over the settled bits; the row takes
the smaller slicer's smaller side. It refers to the clock edge: the slicer's own decision instant is
27..54 ps after it (slc_aperture_s of the fit).

### Where the pad eye sits

The eye at the receiver pad is not centred on ground: at tt its settled ones sit at about +129 mV and
its zeros at about -74 mV (each the mean over whole periods of the pumps' ripple; the far end ripples about it within each UI; the blocks table below), about 28 mV above a symmetric eye. The front end's
input transistor M1 carries its bias current (about 0.40 mA at tt, cells/grs_rx_fe.md) out of its source
into LINE, and the only DC path back is the termination RT (63 ohm at tt) and the far end's source: the
idle line sits at I x RT, 25.2 mV at tt, 23.3 mV at ss and 27.4 mV at ff (fit_fe_lift_v of the lane
runs; the offset bench's idle pad level over its mismatch samples: 24.2..26.0, 22.3..24.0 and
26.3..28.1 mV). The balance resistor RM, a copy of RT between M2's source and GRET (cells/grs_rx_fe.md),
lifts the reference side by the same amount, so the front end's output is balanced at the idle level,
not at 0 V: the slicers' trip points, referred to the pad, sit about +23 mV above ground (19.1..26.9 mV
over the mismatch samples at tt and ss), and -3.9..+1.5 mV from the idle level before trim (every
corner). Calibration runs with
the transmitters idle and moves each trip point onto the idle level; it removes only the mismatch (a
few mV), not the lift, which is common to the data and to the trip point and costs no eye. A
transmitter that held its line at ground while idle would pull LINE down and leave about 25 mV of
offset that calibration could not see (docs/notes/rxfe-offset-source.md).

## The model against the transistors, and the bus on the model

Bench `blocks` at each corner: the same characterisation and fit, the model's own eye at the pad for
the lane's stimulus, then the whole 16-bit bus on the model: the logic trains, then PRBS31 runs for a
million bits a data bit with the crosstalk of both neighbours and the noise, jitter and spreads of
benches/bus.case (1 mV rms at the pad, 2 ps rms of jitter), and the model's bathtub of every bit and slicer on its
trained codes. Run: the CI run of this checkout (model, on fits to the schematics with the extracted
front end).

| figure | row | limit | tt | ss | ff |
|---|---|---|---|---|---|
| model eye height at the pad, on the corner's fit | model_eye_height_blocks | at least 50 mV | 202.3 mV | 161.3 mV | 220.2 mV |
| model eye width at the pad | model_eye_width_blocks | at least 0.55 UI | 0.962 UI | 0.943 UI | 0.978 UI |
| bus bits a data bit (PRBS31) | model_bus_bits | at least 1,000,000 | 1,000,000 | 1,000,000 | 1,000,000 |
| bus errors, 16 bits | model_bus_errors | 0 | 0 | 0 | 0 |
| model speed, bus bits per CPU second (the CI run's 2.0 GHz Xeon, eight runs at once) | | | 1.15e+06 | 1.35e+06 | 1.14e+06 |
| timing margin at 1e-12 from the trained instant to the nearer wall, worst of 16 bits and both slicers, 2 ps rms jitter, 1 mV rms noise (model estimate) | timing_margin (stretch) | at least 0.3 UI | 0.394 UI (bit 7, slicer 1, code 23) | 0.375 UI (bit 13, slicer 0, code 2) | 0.412 UI (bit 8, slicer 0, code 9) |
| the same, early / late side of that slicer | | | 0.486 / 0.394 UI | 0.375 / 0.463 UI | 0.412 / 0.476 UI |
| the same over five sets each trained by the logic: the fit, its delay per code x0.8 and x1.25, its clock path -150 and +150 ps (model estimate) | timing_margin_perturbed | at least 0.3 UI | 0.307 UI (x0.8) | 0.352 UI (x0.8) | 0.354 UI (clock +150 ps) |
| the best live delay code's margin at 1e-12 less the trained code's, worst bit (each bit's margin the smaller slicer's), over the same five sets (model estimate; the project's row, not the specification's) | timing_margin_loss | at most 0.03 UI | 0.117 UI (x0.8, bit 5) | 0.045 UI (x0.8, bit 12) | 0.087 UI (clock +150 ps, bit 7) |
| the same on the fit alone / on the bench's own six sets (x0.7, x0.9, x1.1, x1.4, clock -300 and +300 ps), the worst; own sets above 0.03 UI (listed misses) | | | 0.040 / 0.159 UI (x0.7); 4 | 0.043 / 0.093 UI (x1.1); 5 | 0.023 / 0.124 UI (x0.7); 6 |
| bits trained more than a code step from the model's best code, modulo a UI, on the fit (printed) | deskew_bits_off_best | | 0 | 0 | 0 |
| eye width at 1e-12, narrowest bit and slicer (not a margin) | | | 0.868 UI | 0.818 UI | 0.886 UI |
| voltage margin at 1e-12 at the trained instant, worst bit and slicer: slicer input (pad) | | | 375.7 (73.3) mV | 253.9 (54.3) mV | 420.9 (81.0) mV |
| word clocks from the release of reset to mission, the bus run (from CTRL.start 8 fewer) | training_time (stretch) | at most 50,000 | 5,147 | 5,147 | 5,148 |

docs/plots/bathtub.png is the model's bathtub (both slicers) of the worst bit at tt (bit
7, code 23), with the trained instant and each slicer's walls at 1e-12 marked. The timing margin is read, for each
of the 16 bits and both slicers at the codes the logic trained (the bus run's report, with the bus
case's per-bit skews and offsets that the training saw), from the trained sampling instant to the
nearer wall of that slicer's bathtub at 1e-12; the row takes the worst of the 32, and an instant
outside its passing window prints no figure (the row is then not measured). The deskew places each bit
in the middle of its timing window modulo one UI, with the codes per UI measured or bounded ("How the
lane trains itself"). timing_margin_perturbed is met at every corner, at tt by 0.007 UI (the delay per
code x0.8); at ss the clock path +150 ps gave 0.301 UI in run T and 0.363 here, from one marginal code
whose failure measured the codes per UI (docs/notes/deskew-first-code-stale.md), not from a better rule. With the 5-bit slicer it was missed at ss with the delay per code x1.25 (0.223 UI, run N): every
bit showed one closure there, the codes per UI (19.9) lay at the lower bound (19) of the bounds 19..31, and
the middle placed every bit about 2.5 codes early (docs/notes/logic-deskew-harmonic-u.md). The 7-bit
slicer samples later (its aperture 38 / 54 / 27 ps against 31 / 45 / 23 ps) and moved that set's eye
against the range's ends (0.369 UI now); the loop's weakness where the range shows one closure is not
mended, and another shift of the eye may bring a miss back (docs/notes/slicer-7bit-perturbed-margin-ss.md;
the other sets, README.md). The transistors' sampling margin (the lane's row) is noiseless and from the
clock edge, an aperture before the slicer decides, so the two do not compare one for one: the lane's is
0.402 UI at tt (docs/notes/lane-centre-aperture.md), and the transistor slicers' own, from the trained
instant with the forwarded clock moved, 0.420 UI (the margin scan, in the lane's section).

**What the trained codes leave behind (timing_margin_loss).** For each bit the blocks bench moves the
bathtubs taken at its trained codes along the set's own delay tables to every live code (the eye
repeating every UI), takes each code's margin at 1e-12 as the smaller slicer's, and prints the best
code's margin less the trained code's (benches/meas.py `code_margins`). The project holds it to 0.03 UI;
it is not met at any corner (signoff/pending). The window that the deskew's 64 words a code see has its
middle within 0.0015 UI of the 1e-12 window's at every corner (the walls fall from 1e-3 to 1e-12 within
11 to 14 ps on both sides), so the loss does not come from the error rate the loop places on; it comes
from the delay cell's code-to-time map, which the loop cannot see when no bit shows two like edges and
which is not linear: placed with the map known, the same windows lose at most 0.037 UI on these sets
(`make deskew-study`, docs/notes/deskew-loss-code-to-time.md; model estimates, on run R's bathtubs).
Training takes 5,147 / 5,147 / 5,148 word clocks (within the 50,000 of training_time), 8 of them the deskew's
first wait, so that no code is judged before the training pattern has crossed the loop (rtl/README.md).

## The shared package supply (model; lane: schematic, extracted front end)

The lane runs on channel/pkg_pdn.spice: the board source, one ball path and power plane that both dies
share, each die's bumps and 400 pF of decap, for the lane's 4 lanes (4/17 of the slice); the ball path
resonates with the decap at 251 MHz, where the transmitter die sees 4.69 ohm between VDD_TX and VSS_TX
(model of the package: `jiroa_model supply-z`, the model's PackageSupply, within 9.5e-3 % of ngspice's
AC of the deck over 1 MHz..20 GHz, tests/test_supply.py; the deck is ideal R, L and C, the same at
every corner). The bus's supply in the model is the whole slice: the deck's impedance times 4/17 for
the 17 lanes. "Bounce" below is the **peak-to-peak of the transmitter die's supply, v(VDD_TX) -
v(VSS_TX)**, over a settled window (the lane: 60 ns to the victim's last bit, 147.5 ns; the bus: 60 ns
to its last bit, 2,048 bits a lane).

What the transmitters draw (model, fitted on benches/blocks/drv_levels.cir's settled runs of ones and
zeros, ammeter VIS; benches/characterise.py supply_fit, model/supply.txt): a clock period of current
per polarity of the bit before (the pump refills in the half period after its drive, f Cs (VDD -
V_cs)). The fit gives a mean of 3.01 / 2.48 / 3.27 mA at tt / ss / ff, and a one draws 5.8 / 7.4 / 3.3 %
less than a zero (a one's near-end level is a little larger, so its capacitor keeps a little more); per
UI over drv_levels.cir's own run the fit is within 0.81 / 0.94 / 0.86 % rms (2.29 / 2.43 / 1.98 % at
most). The receiver's front end draws a current that follows its pad: -3.16 / -2.43 / -3.79 mA/V
(fe_step.cir's copy L, ammeter VIFL). Runs: the CI run's lanes and blocks runs (the same fit in both).

### The lane: the model's bounce against the transistors'

Bench `lane` (the CI run's lanes, the 7-bit slicer; the design runs with the 5-bit slicer,
$RUNS/pdn_lane_tt2, pdn_lane_ss, pdn_lane_ff, read 8.25 / 7.00 / 10.40 against 7.52 / 6.46 / 9.23 mV):
the four transistor lanes (the victim's whole grs_tx, the two aggressors' and
the clock lane's grs_tx_drv, the receivers) on pkg_pdn, and the model (`jiroa_model lane-supply`:
SupplyCurrent of the corner's fit for the same four lanes and bits, the lines' return currents and
the three data receivers' front ends, through PackageSupply on the same deck).

| figure | tt | ss | ff |
|---|---|---|---|
| bounce, transistors (lane_supply_bounce_mv), mV | 7.88 | 6.62 | 10.38 |
| bounce, model (model_supply_bounce_mv), mV | 7.51 | 6.46 | 9.23 |
| model / transistors (model_lane_supply_bounce_ratio; within 20 %: 0.8 .. 1.2) | 0.953 | 0.975 | 0.889 |
| rms of the same, transistors / model, mV | 1.18 / 1.20 | 1.06 / 0.95 | 1.63 / 1.51 |
| ground v(VSS_TX) peak-to-peak, transistors / model, mV | 6.26 / 5.34 | 5.38 / 4.34 | 7.55 / 8.16 |
| receiver's reference, v(VSS_RX) - v(GRET) peak-to-peak, transistors / model, mV | 3.69 / 3.75 | 3.73 / 2.93 | 4.84 / 5.64 |

Half of the lane's bounce is not the transmitters': the receiver die's current reaches VDD_TX through
the ball path and plane that both dies share, at the resonance, and the receiver's front end draws a
current that follows the data (measured: docs/notes/model-supply-receiver-current.md; a first model
without it gave 0.43 at tt). The model leaves out the serialiser's, the deserialiser's and the clock
path's data-dependent currents, which the lane has: it reads 3 to 11 % low.

### The 16-bit bus on the shared supply (model)

Bench `blocks` (the CI run's blocks runs):
after the logic trains on the bus, `jiroa_model bus-supply` runs the whole bus at the trained codes,
noiseless (no noise, no jitter: what the supply alone does), 2,048 bits a lane of PRBS31, on the ideal
supply and on the shared supply, for the charge pump and for a full-swing terminated driver of the
same swing into the same termination (an SST whose current, I_one = 200 mV / 50 ohm about 4 mA while
a one drives, follows the data; its current on the same supply class; its swing follows its supply as
the pump's does; everything else, channel, receiver, clock and codes, the same). Sampling margin: how
far every sampling instant of a slicer can move early and late before a decision of the run loses the
sign of its bit, the smaller side, worst of 16 bits and both slicers (1 ps steps); voltage margin: the
smallest |y - trip| of the decisions at the slicer input.

| figure | tt | ss | ff |
|---|---|---|---|
| noiseless sampling margin, ideal supply (model_bus_margin_ideal_ui), UI | 0.418 | 0.406 | 0.442 |
| the same on the shared supply, the pump (model_bus_margin_supply_ui), UI | 0.418 | 0.408 | 0.440 |
| the same, the SST (model_bus_margin_sst_ui), UI | 0.420 | 0.404 | 0.444 |
| voltage margin at the instants, ideal / pump / SST, mV at the slicer input | 408.2 / 406.9 / 404.8 | 282.4 / 280.8 / 281.2 | 454.5 / 453.4 / 454.5 |
| bounce v(VDD_TX) - v(VSS_TX) peak-to-peak, the pump (model_bus_supply_bounce_mv), mV | 6.32 | 5.42 | 8.77 |
| the same, the SST (model_bus_sst_bounce_mv), mV | 14.92 | 11.55 | 16.39 |
| ground v(VSS_TX) peak-to-peak, pump / SST, mV | 4.85 / 4.16 | 3.59 / 3.16 | 7.23 / 6.20 |
| the front end's input shift peak-to-peak, pump / SST, mV at the pad | 3.07 / 4.08 | 2.23 / 3.09 | 4.08 / 5.95 |
| mean current from VDD_TX, 17 lanes, pump / SST, mA | 51.1 / 32.2 | 42.2 / 24.3 | 55.5 / 35.2 |
| the supply current's fit against driver_current.cir's PRBS7 per UI, rms / largest, % | 1.42 / 3.54 | 2.13 / 4.49 | 0.82 / 2.15 |

Runs: the CI run's blocks runs (bus_supply/bus_supply.log of each for the worst bit and slicer). The
shared supply moves the pump's noiseless margin by 0.000 / -0.002 / +0.002 UI and the SST's by -0.002 /
+0.002 / -0.002 UI (ideal less supply, model_bus_supply_margin_cost_ui and model_bus_sst_margin_cost_ui;
a step of the search is 0.002 UI), the voltage margins by under 4 mV of 280..455: at this resolution
neither costs margin on this package. (The design runs with the 5-bit slicer, $RUNS/pdn_blocks_C, gave
the same bounces and currents and margins within 0.03 UI of these.)

The pump's supply current is flat with the data (a one draws 3 to 7 % less than a zero), so the 17
lanes' current varies little from bit to bit; the SST's follows the data (about 4 mA a lane while a one
drives, nothing for a zero), and its bounce is 2.4 / 2.1 / 1.9 (tt / ss / ff) times the pump's although its mean current is
lower (reasoned, not measured apart: a PRBS's runs put that current's variation near the 240 MHz
resonance). On this package model neither costs
the noiseless margin more than a step of the search: a swing that follows its supply moves by the
bounce over VDD (under 1 %), and the receiver compares its pad with its own ground return GRET, whose
bump carries no supply current (in the lane GRET moves 0.25 / 0.29 / 0.35 mV peak-to-peak at tt / ss / ff,
against 3.7 / 3.6 / 4.8 mV on VSS_RX: the design runs $RUNS/pdn_lane_tt2, pdn_lane_ss, pdn_lane_ff, lane_rails.txt).
Not modelled: the receiver die's own clock tree, slicers and deserialisers,
the bounce's effect on timing (supply-induced jitter), noise.

What it costs in CPU (measured on the design runs $RUNS/pdn_lane_C and pdn_blocks_C): the lane's model step (`lane-supply` at 2.5 ps and its
comparison) 0.76 CPU s of a lane run (819.8 / 934.8 / 900.1 CPU s at ff / tt / ss, run_cost.txt of the
lane runs above, on a machine shared with other runs); the bus's supply run (`bus-supply`, three runs
of 2,048 bits a lane) 0.68 CPU s at tt and the supply fit's check under 0.1 s of a blocks run (387.4 / 398.3 / 356.6
CPU s at tt / ss / ff; bus-supply 0.68 / 1.26 / 0.92 CPU s); the extra vectors written by drv_levels.cir, fe_step.cir and the lane deck cost
nothing measurable.

## Blocks (bench `blocks`, schematic, extracted front end)

Run: the CI run of this checkout. A fit whose own check fails is printed as a figure `fit_poor_<name>`
and the bench goes on (benches/characterise.md, "A poor fit: a check that fails on a circuit that simulates"); no lane or blocks run of the CI run's
spec check printed one. The delay-cell deck runs at an 8 ps largest step (against 5 ps: within
0.8 ps on every code's delay; benches/blocks/dly_cell.cir); the characterisation's clock path up to the
trunks at 8 ps and the cell on the trunks' edges at 8 ps for code 0 and 16 ps for the changes from it
(benches/blocks/clock_path.cir, dly_trunk.cir; docs/notes/ci-time-characterise.md).

| figure | row | limit | tt | ss | ff |
|---|---|---|---|---|---|
| transmitter swing at the far-end termination, settled ones minus settled zeros (each the mean over whole periods of the pumps' ripple; the far end ripples about it within each UI), through the package channel into the front end | tx_swing | 160 .. 240 mVpp | 202.8 mVpp | 182.8 mVpp | 187.8 mVpp |
| settled ones / zeros at the far end, against GRET (each the mean over whole periods of the pumps' ripple; the far end ripples about it within each UI; printed; the front end's idle lift is about +25 mV) | | | +129.3 / -73.5 mV | +115.4 / -67.5 mV | +125.0 / -62.8 mV |
| clock front end's delay less a data front end's, pad to output (printed; -4.3 / -4.6 / -2.4 ps with the 5-bit slicer, run N) | | | -10.5 ps | -9.9 ps | -6.2 ps |
| driver supply current per UI, largest deviation from its mean (PRBS7, 127 UI) | driver_current_flat | at most 10 % | 4.33 % | 5.30 % | 2.87 % |
| driver supply current idle / in mission, and the step (printed; benches/blocks/tx_idle.cir) | | | 3.062 / 3.033 mA, 1.0 % | 2.628 / 2.519 mA, 4.3 % | 3.212 / 3.267 mA, 1.7 % |
| the far end while idle: level / peak to peak (printed) | | | 25.20 / 0.011 mV | 23.25 / 0.017 mV | 27.36 / 0.010 mV |
| driver energy, pumps + predrivers (printed; the same deck in mission) | | | 1.799 + 0.931 pJ/b | 1.313 + 0.841 pJ/b | 2.039 + 1.048 pJ/b |
| return loss at the receiver pad, worst from 1 MHz to 1 GHz | return_loss | at least 15 dB | 26.0 dB | 18.4 dB | 22.9 dB |
| delay cell range, code 31 minus code 0 | delay_range | at least 250 ps | 589.0 ps | 624.6 ps | 544.4 ps |
| delay cell largest step | delay_step | at most 25 ps | 19.78 ps | 22.10 ps | 18.40 ps |
| delay cell steps that do not increase the delay | delay_monotonic | 0 | 0 | 0 | 0 |

Through the real clock path (the characterisation's decks benches/blocks/clock_path.cir and
dly_trunk.cir, schematic; runs $RUNS/dly/blocks_{tt,ss,ff} of the delay cell's design, these sources'
cell) every code of both sampling clocks is live at every corner, and the range is over one UI at every
corner (CKD 585.9 / 623.0 / 541.5 ps, CKDB 589.0 / 642.6 / 543.2 ps at tt / ss / ff); the two sampling
clocks are -4.1..-1.0 ps (tt), -6.4..+13.5 ps (ss) and -1.2..+0.5 ps (ff) further apart than the pad's
two edges over the 32 codes (cells/dly_cell.md). The characterisation still carries any code that does
not clock a slicer to the model as a dead code (docs/interfaces.md), where the logic's deskew never
picks it (docs/notes/logic-deskew-frozen-zero.md); these sources have none.

The transmitter is the technique's charge pump: each drive dumps most of the 0.64 pF storage capacitor
into the line, so the settled swing follows f·CS·(VDD - V_line); cells/grs_pump.md tables the far-end
swing against CS (three values) and against VDD at each corner (design-bench runs $RUNS/pump/tab_*,
on the previous pre-charge switches of 48 / 24 um), the pre-charge switches' size against the driver's
energy (40 / 20 um now: 0.12..0.16 pJ/b less than 48 / 24, design runs $RUNS/tx/v_e*), and the model's
fitted switch resistance drv_rsw_ohm (204 / 336 / 134 ohm in this run) against the
switches' own triode resistance. IDLE high holds both drives off with the pump's pre-charge running,
and a replica of CS in each predriver is charged each period and emptied into ground instead of the
line, so the supply draws about the mission's current (the table above; before the replica 0.74 mA
against 3.19 mA at tt, docs/notes/tx-idle-supply-step.md; cells/grs_predrv.md); one period after IDLE
falls still draws about one pump's charge less (a drive cut short by the edge; reasoned, not measured).
Other block figures (each leaf's note in cells/ names its own decks): front end gain
4.99 at tt (extracted, line idle), output common mode 1.17..1.25 V, 0.89 / 0.70 / 1.14 mA at tt / ss / ff
(cells/grs_rx_fe.md); slicer CLK-to-Q at +-5 mV, trim index 0, 1.0 V common mode
262.8 ps tt, 337.5 ps ss, 205.3 ps ff, and 286.0 / 373.2 / 221.3 ps at index +63 (the 7-bit slicer,
schematic; cells/sa_slicer.md); the slicer's trim (7 bits) reaches 18.50 / 18.26 / 20.98 mV at the pad
(trim_range, at least 15) with steps of at most 0.577 / 0.560 / 0.640 mV (trim_step, at most 1) at tt /
ss / ff (the CI run's blocks runs; benches/blocks/slc_trim.cir).

## Offset (bench `offset`, benches/offset.py, schematic with the kit's mismatch, extracted front end)

One bit's front end and both slicers with their loads, both clock phases through the two-phase delay
cell, the line idle: the package line with the transmitter's driver (grs_tx_drv, IDLE high, its clocks,
pre-charge and idle replica running) at its far end; the logic's successive-approximation trim search
(seven trials a slicer with the 7-bit trim, benches/offset_search.py; five with the 5-bit trim before
these sources, and the ramp from -15 before that took 10..21),
then each slicer's trip by bisection on a current into the pad; mV at the pad
against its idle level. 10 mismatch samples (seeds 1..10) a corner; worst of the samples and both
slicers. Run: the CI run of this checkout (its spec/offset/C_sample_k folders). The replica's devices
draw on the kit's mismatch generator too, so a seed gives the receiver other mismatch than in the runs
before it. With the far end open (an earlier deck) the bench gave 0.57 mV after trim and 7.86 mV before over 5
samples at tt ($RUNS/pump/offset_open_tt), the idle transmitter 0.68 / 7.85 mV over 10
($RUNS/pump/offset_tt): the transmitter's transistors draw on the mismatch generator too, so a seed
gives the receiver other mismatch in the two decks and they compare as sets, not sample by sample
(benches/offset.md). On the front end's schematic and on the previous drawing the worst before trim
at tt was 5.77 and 7.86 mV, on this drawing 6.36 mV ($RUNS/layout/offset_new_tt_sch, offset_old_tt,
offset_new_tt; cells/grs_rx_fe.md, "Extracted against schematic"). At ss each slicer's precharge
starts before the other one samples and moves the front end's outputs during its decision, so the two
slicers may give the same decisions and be trimmed as a pair (docs/notes/offset-odd-slicer-ss.md).
The row holds, but the per-slicer offset at ss is not measured while the pair is locked.

| figure | row | limit | tt | ss | ff |
|---|---|---|---|---|---|
| offset after trim, worst | offset_trimmed | at most 8 mV | 0.47 mV | 0.31 mV | 0.40 mV |
| offset before trim, worst | offset_untrimmed | printed | 3.27 mV | 3.39 mV | 3.39 mV |

## The drawn front end (signoff/grs_rx_fe.toml; layout/grs_rx_fe.tcl; extracted)

![layout of grs_rx_fe](plots/layout_grs_rx_fe.png)

docs/plots/layout_grs_rx_fe.png (layout/plot_layout.py): the termination row at the bottom (RT, RM and
RS as 11 matched res_high_po units, `D RT RT RM RM RS RM RM RT RT D`: RT and RM on one centroid,
dummies at both ends), the pair row above it (`D A B R B A D`: the halves of M1 and M2 on one centroid
with the replica M3 at the centre, dummy halves at the ends), the load row at the top (16 units: RL1
and RL2 four units each, two strings of two in parallel, standing RL1 RL2 RL2 RL1 about the axis, the
six RB units three on each side, a dummy at each end), CB (cap_mim_m3_1, 22 x 22 um) on the right, a p+
tap ring on VSS around it all; M1 and M2 W 13 um as four 3.25 um fingers, the load units L 5.21 (0.89 mA
at tt); 78.5 x 34.8 um, 2,757 um2 (grs_rx_fe.area_um2). Between the LINE and SG
buses a VSS shield (SG in metal3 over a VSS plate, LINE above the heads): LINE to SG 4.1 fF against
18.8 fF in the drawing without the shield, LINE's total 31.9 against 39.1 fF, the outputs 1.5 and 0.5 fF more
(cells/grs_rx_fe.md, "Layout"). `signoff run signoff/grs_rx_fe.toml` in the CI run: no DRC violation (the kit's
KLayout deck and Magic's full rules), LVS match (23 devices, 6 ports, port order LINE GRET OUTP OUTN
VDD VSS), 167.6 fF of wiring extracted (pex), and the row on the extracted netlist:

| figure | row | limit | tt | ss | ff |
|---|---|---|---|---|---|
| return loss at the pad of the front end alone, worst from 1 MHz to 1 GHz (extracted) | fe_return_loss | at least 15 dB | 26.08 dB | 18.33 dB | 22.92 dB |

Bench fe (benches/fe.sp, the front end's design runs $RUNS/fe/w13_fe_x_C and w13_fe_xmm_C; cells/grs_rx_fe.md, "Extracted
against schematic"): supply current 0.895 / 0.701 / 1.141 mA at tt / ss / ff, -3 dB bandwidth 2.26 /
1.89 / 2.68 GHz (2.71 / 2.26 / 3.21 GHz at 1.10 mA: the pole falls with the current at the same gain,
docs/notes/rxfe-current-bandwidth-limit.md), the front end's input-referred offset over 10 mismatch
seeds, sigma 1.89 / 1.97 / 1.88 mV (2.39 / 2.49 / 2.39 mV at 1.10 mA). The planted layout fault
`layout-line-bus-short` (tests/faults/layout_line_bus_short.patch: the LINE bus cut short, one RT unit
left on a floating net) is caught by LVS, `rxfe-balance-to-line` by fe_return_loss (9.18 dB at ff in
the CI run's faults check). On signoff/jiroa.toml the planted circuit fault is `rxfe-term-width`
(tests/faults/rxfe_term_width.patch: the termination row drawn with the kit's 0.69 um high-po unit
instead of the 5.73 um one, in the schematic and the layout alike, so LVS still matches), caught by
model_eye_width_blocks at tt, ss and ff (0 / 0 / 0.48 UI, at least 0.55; the pad at 197 / 245 / 166
ohm). It replaced `rxfe-term-mult` (RT and RM at one unit each), which at 0.89 mA raised the pad to
146 / 179 / 123 ohm only: the model's eye stayed open at tt (0.643 UI) and the blocks bench stopped at
ss on the driver's fit, so no model row moved (the bench now prints such a failed check as
`fit_poor_<name>` and goes on, where that fault gives 0.323 UI at ss: one corner; docs/notes/fault-rxfe-term-mult.md,
fault-rxfe-term-width.md).

## Channel (bench `channel`, model of the package)

| figure | row | limit | tt |
|---|---|---|---|
| insertion loss at 1 GHz, line alone | channel_loss | 3.0 .. 3.3 dB | 3.150 dB |
| characteristic impedance at 1 GHz | channel_impedance | 47.5 .. 52.5 ohm | 50.00 ohm |
| transient pulse against the IFFT of S21, of the peak | channel_pulse_fft | at most 5 % | 0.13 % |

docs/plots/channel_loss.png: insertion loss and crosstalk (channel/README.md). docs/plots/eye_tt.png,
eye_ss.png, eye_ff.png: the eye at the receiver pad, drawn by benches/plot_eye.py from
the CI run's lanes (extracted front end). docs/plots/training_trace.png: the codes against word clocks in
the bus run of the CI run's blocks bench at tt (benches/plot_training.py); docs/plots/bathtub.png: the
model's bathtub of the worst bit at tt on its trained codes in the same run (benches/plot_bathtub.py);
docs/plots/logic_routed.png: the routed logic (flow/plot_routed.py, the flow bench of these sources).

## Link budget (model/link_budget.py, model)

The budget adds the far-end swing and takes off, term by term, the channel's loss at the main cursor,
the residual ISI, the two neighbours' crosstalk, the driver's asymmetry, the offset after trim, the
noise at 1e-12 (1 mV rms at the pad) and the slicer's sensitivity; horizontally the jitter at 1e-12
(2 ps rms) and the placement of the trained instant. Its inputs are the corner's fitted parameters
(the blocks runs of the CI run) and the channel's pulse; model/README.md, "Link budget", gives each
rule. The blocks and lane benches print it as `budget_*`.

| figure | tt | ss | ff |
|---|---|---|---|
| far-end swing | 201.6 mVpp | 187.1 mVpp | 181.3 mVpp |
| channel loss at the main cursor | 9.3 mV | 13.8 mV | 3.3 mV |
| residual ISI | 10.3 mV | 14.1 mV | 5.6 mV |
| crosstalk | 3.4 mV | 3.4 mV | 2.5 mV |
| driver asymmetry | 1.2 mV | 0.2 mV | 2.6 mV |
| offset after trim | 0.4 mV | 0.4 mV | 0.4 mV |
| noise at 1e-12 | 6.9 mV | 6.9 mV | 6.9 mV |
| vertical margin at the pad: budget / model | 69.4 / 73.3 mV | 54.7 / 54.3 mV | 69.3 / 81.0 mV |
| horizontal margin, nearer side: budget / model | 0.291 / 0.394 UI | 0.271 / 0.375 UI | 0.299 / 0.412 UI |
| pad eye height: budget / model / transistor lane | 193.1 / 202.3 / 201.9 mV | 154.3 / 161.3 / 154.2 mV | 212.3 / 220.2 / 227.5 mV |
| pad eye width: budget / model / transistor lane | 0.946 / 0.962 / 0.962 UI | 0.920 / 0.943 / 0.945 UI | 0.966 / 0.978 / 0.976 UI |


## The logic (rtl/, bench `logic`; flow/, bench `flow`)

The logic bench (tb/run_logic.py: Verilator with the model by DPI, and the Icarus reset test) runs
47 cases on the model: the hand-written tt parameter file, the tt, ss and ff fits of the blocks bench
(tests/cases/model_params_{tt,ss,ff}_fit.txt), an older ss fit with dead codes, four perturbed
copies of the fits, and the hand-written file and the three fits with every bit's receive path 8 to 14
UI longer than the model's (the rx_late cases: one byte more and each of the deserialiser's four byte
boundaries; the deskew judges no code before the training pattern has crossed the loop, rtl/README.md)
(the fits' and copies' margins from the trained instant at 1e-12: 0.336 to 0.422 UI, each case
failing below 0.3). Every sequencer time-out is exercised (shortened by its register); aborts during
OFFSET and during DESKEW (no pin moves for 2,000 word clocks, then a clean bring-up); a bus on which
deskew flags every bit must end in FAIL with failure code 7; restart, abort and a start during a
bring-up; a start one word clock later; the nominal case from Verilator's random initial state at
three fixed seeds; user words compared word for word across the slip; the range flag counted only when
the out-of-range slicer's flag alone is raised. The Icarus reset test starts from every register
unknown and goes through three resets. The rules for abort, restart and
`rx_valid` are in rtl/README.md.

| figure | row | limit | value |
|---|---|---|---|
| failed checks | logic_failures | 0 | 0 |
| cases | logic_cases | at least 4 | 47 |
| cases with the range flag raised on the out-of-range slicer alone | logic_range_flag | at least 1 | 2 |
| outputs unknown in the Icarus reset test | logic_reset_unknown | 0 | 0 |

The routed logic: the stock ORFS flow of `$FLOW_HOME` on sky130hd (flow/README.md: slang front end,
both corners repaired together, the SDC's clocks related, 5 % derate early and late), then each corner
timed alone with its own Liberty on the routed layout and its extracted parasitics.

| figure | row | limit | value |
|---|---|---|---|
| word clock period timed (the byte clock 4 ns, related) | flow_period | at most 8 ns | 8.0 ns |
| derate, early and late | flow_derate | at least 5 % | 5 % |
| worst setup / hold slack, ss_100C_1v60 | flow_setup_slow, flow_hold_slow | at least 0 | +0.567 / +0.302 ns |
| worst setup / hold slack, ff_n40C_1v95 | flow_setup_fast, flow_hold_fast | at least 0 | +2.182 / +0.115 ns |
| detailed-route DRC violations | flow_route_violations | 0 | 0 |
| antenna violations | flow_antenna_violations | 0 | 0 |
| cells / flops / cell area | | | 24,005 / 4,131 / 242242 um2 (fill, decap, tap and diode cells not counted; die 640 um square) |

The first routing of the all-bits deskew missed setup at the slow corner by 2.6 ns (the choice of a
bit's edges and the arithmetic on them in one word clock; each step now has a clock of its own), the
second by 0.28 ns (the offset search's settle compare into its counters' enables, moved), and the CI
run before these sources' flow settings by 0.088 ns on the gearbox's word alignment (the slip shifter
into the marker compare), a path that the larger logic's placement left slower. With the pins spread
and the route's settings of docs/notes/ci-time-flow-route.md the slow corner's setup was met at +0.045 ns
(docs/notes/flow-deskew-setup.md); the gearbox's search now tests its slips beside the shifter and the
register block reads in two register stages (a read has two wait states, a write one), and the slow
corner's setup was met at +0.232 ns (docs/notes/flow-gearbox-align.md, flow-register-read.md). With the
7-bit trims (32 x 2 more trim pins, the delay pins moved to the right edge, the global route's met1 and
met2 derated 0.6 and 0.4: flow/README.md) it is met at +0.031 ns, little to spare.
The sequencer's next state written one-hot from each state's own ways out, the offset search's trim
code without a subtraction and its waits counting down, the received word registered after the slip
multiplexer (one word clock more to the user), the four-input OR/NOR and four-high AOI/OAI cells left
out of synthesis and the repair's setup margin at 0.4 ns bring it to +0.682 ns (run T), the worst path
an input of the byte domain, `rx_byte[39]` into the gearbox (docs/notes/flow-seq-room.md). With the
deskew's first wait (one state more) the CI run's flow gives +0.567 ns, its worst path the APB port's
`penable` into the register block's bank select (`u_regs.sel_code[13]`).

![routed logic](plots/logic_routed.png)

## IBIS-AMI kit (model/ami/, model)

`make ami` builds the kit in build/model/ami/: `jiroa.ibs` (IBIS 7.2; models jiroa_tx, Output, and
jiroa_rx, Input; typ / min / max = tt / ss / ff), `jiroa_tx.so` and `jiroa_rx.so` (a thin `extern "C"`
layer over the model's Driver, RxFrontEnd and Slicer), `jiroa_tx.ami`, `jiroa_rx.ami`, the `[AMI Test
Configuration]` data and `ibis_channel.py` (the simulator's part of the recipe below). It is split as the
standard splits a model: the `.ibs` buffer is the drive (its levels, source impedance, edge and
C_comp), from which a simulator builds the channel's impulse with its own passive channel; the
transmitter's GetWave adds only what the buffer is not, each drive's end, the hand-over gap to the next
at 0 V and the levels' asymmetry about it; the receiver's AMI model is the front end's pole and delay
and the slicer's aperture, with a trained sampling phase. All of it is generated by model/ami/gen_ibis.py
from the blocks bench's runs at each corner on these sources ($RUNS/kit_tt, kit_ss, kit_ff; schematics
with the extracted front end; model/ami/README.md).

What the kit holds (from those runs): the transmitter's [Pulldown] and [Pullup] (the current while a pump
drives, its line held at -VDD .. +VDD, benches/blocks/drv_iv.cir) less its [GND Clamp] (both drives off,
benches/blocks/drv_off.cir), its C_comp (56.6 / 62.2 / 53.1 fF at tt / ss / ff, the same deck's .ac),
V-T tables into 50 and 100 ohm to 0 V between the tables' levels along the drive's faster edge as the
model fits it, [Ramp], [Temperature Range] 25 / 110 / 0 C and [Voltage Range] 1.8 / 1.71 / 1.89 V; the
receiver's C_comp and its termination as fitted. What it does not: I-V tables beyond -VDD .. +VDD (IBIS
asks for -VDD .. 2 VDD; the lane's line stays within +-0.4 V), the drive's tables below about -0.6 V to
better than about 1 mA (what is left there of junction currents of tens of mA, which grow with
temperature, so the ss column is not the weakest there), the receiver's input as a sweep (a line
through the fitted termination), Vinl / Vinh (a nominal +-5 mV), the drive's shape beyond its fitted
trapezoid, crosstalk in GetWave, noise (Rx_Noise, Rx_Rj are the model's assumptions, for the simulator
to apply), the shared package supply, and any package (the channel is the user's). pyibis-ami's
`IBISModel` parses the file with no warning.

The package team's recipe, run as written by `make test` (tests/test_ami.py): the package channel as a
Touchstone file (channel/gen_touchstone.py, `make touchstone`), the impulse from it and the `.ibs`
buffers at both ends, AMI_Init and GetWave in pyibis-ami, PRBS7 of 600 bits, the neighbours idle,
noiseless, 32 samples a UI; the eye after the receiver against the C++ model's front-end output on the
same runs' fits, and the far-end swing against the corner's tx_swing (transistors). From the model
(both sides), on the kit of $RUNS/kit_tt, kit_ss, kit_ff:

| figure | tt (typ) | ss (min) | ff (max) |
|---|---|---|---|
| RX eye height, recipe / C++ model | 963.8 / 931.8 mV (+3.43 %) | 651.3 / 636.8 mV (+2.28 %) | 1066.9 / 1062.7 mV (+0.39 %) |
| RX eye width, recipe / C++ model | 0.9732 / 0.9740 UI (-0.08 %) | 0.9416 / 0.9396 UI (+0.21 %) | 0.9872 / 0.9896 UI (-0.25 %) |
| far-end swing, recipe / tx_swing | 202.1 / 202.8 mVpp (-0.33 %) | 182.0 / 182.8 mVpp (-0.42 %) | 186.3 / 187.8 mVpp (-0.78 %) |

The test holds the eyes within 5 % and the swings within 10 %. The libraries import no symbol newer
than GLIBC_2.28 (GLIBC_2.25 at most, `objdump -T`; not loaded on an older host here: no such machine),
read and write numbers without the C locale (a decimal-comma locale gives the same answers, byte for
byte), take a second AMI_Close harmlessly, and refuse quoted, hex and other non-plain numbers;
`check-ami` runs three `[AMI Test Configuration]` blocks and a fuzz run of 800 malformed cases (seed 1,
with a decimal-comma locale) gets a message for every case and no crash. model/ami/README.md shows how
to load the kit and what each parameter means.

## Not measured yet

The 7-bit slicer's kickback, input and clock capacitance against its common mode, its supply current and the
slicer-alone mismatch table (cells/sa_slicer.md gives those of the 5-bit slicer); its reach in a steady
clock at 1.3 V common mode is 7 % under the one-edge trials' that the trim rows use
(docs/notes/slicer-steady-clock-reach-high-cm.md). The layout of every block but the front end (they are simulated as schematics with estimated wire
loads); the transmitter's mismatch, and the idle replica's mismatch against its pump; the supply
current in the period after IDLE rises or falls (one period draws about one pump's charge less after
it falls, reasoned from the drive window, not measured); the codes per UI on the corners' fits (no bit
shows two like edges there, so the deskew assumes them: docs/notes/logic-deskew-ui-measure.md).
