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
earlier one whose sources for that bench were the same. The CI run of 2026-12-19 on this checkout
(`.ci/run` on a clean clone, `SIGNOFF OPEN`, both planted faults caught) ran every bench again and gave
the same figure for every specification row below (its build/signoff/jiroa/report.json and spec/table.md). A short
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

Deskew: the delay range (31 steps of 18..22 ps, 1.07..1.3 UI) holds a sampling point in every eye
modulo one UI, but less than one UI and an eye, so an end of the range can cut the eye; the logic
then places the sample 14 codes after the eye's measured early edge (or 8 before its late edge),
where the model's margin peaks (docs/notes/dsk-cut-eye.md; docs/interfaces.md).

| figure | tt | ss | ff | source, run |
|---|---|---|---|---|
| trained trim codes, even / odd slicer (bit 7) | 0 / 0 | 0 / 17 (+1) | 0 / 0 | model, lane runs below |
| trained delay code (bit 7); the model's best | 25; 26 | 6; 6 | 15; 15 | model, lane runs below |
| word clocks from the start of bring-up to mission (row training_time, stretch, at most 50,000) | 22,601 | 22,795 | 22,602 | model, lane runs below |

The offset loop finds trim code 0 on the model at every corner: the model has no mismatch, and the
front end's own offset and the slicer's trip point sit within 10 uV of its idle output. With the
kit's mismatch the same search, run on the transistors by the offset bench, moves the trip point
within 1 mV of the idle level (the offset section).

## The lane (bench `lane`, benches/jiroa_bench.py, schematic)

PRBS7 bytes at 250 MHz into the victim's serialiser; both aggressors switching with other PRBS7 seeds
through the same predrivers and pumps; the clock lane's driver sending 0101... on phases a quarter
period late over the identical clock line; every driver on the shared package supply and ground
(pkg_pdn); the receiver clock path into this bit's delay cell and the other 15 bits' delay-cell
inputs (as their input capacitance); this bit's receiver on the trained codes.

Runs: the CI run of 2026-12-19 on this checkout, with the code pins driven from the bench's own quiet
source at every corner (tied to the receiver's package rail, a high pin made the ss deck eight times
as costly a time point and it timed out: docs/notes/lane-ss-time-out.md); the same figures as the
earlier `signoff sim signoff/jiroa.toml lane --corner C -j 1` runs $RUNS/me/lane3_tt and
lane3_ff (pins on the rail) and $RUNS/q/lane_ss (pins on the bench's source). Schematic.

| figure | row | limit | tt | ss | ff |
|---|---|---|---|---|---|
| bit errors | prbs_errors | 0 | 0 | 0 | 0 |
| bits compared | prbs_bits | at least 254 | 281 | 279 | 276 |
| aggressor edges | aggressor_edges | at least 100 | 319 | 319 | 319 |
| eye height at the receiver pad (v(pad) - v(GRET)) | eye_height | at least 50 mV | 170.8 mV | 129.5 mV | 219.8 mV |
| eye width at the receiver pad | eye_width | at least 0.55 UI | 0.952 UI | 0.933 UI | 0.966 UI |
| sampling margin, the smaller slicer's | sampling_margin | at least 0.3 UI | 0.426 UI | 0.390 UI | 0.382 UI |
| even slicer: early / late margin | | | 213 / 255 ps | 195 / 256 ps | 279 / 199 ps |
| odd slicer: early / late margin | | | 233 / 235 ps | 218 / 232 ps | 289 / 191 ps |
| energy: TX, RX, 1/16 of the clock path | energy | at most 20 pJ/b | 7.34 | 5.51 | 8.72 |
| model's pad eye height against the transistors' | model_eye_height | at most 20 % | 0.28 % | 0.68 % | 0.78 % |
| model's pad eye width against the transistors' | model_eye_width | at most 20 % | 0.70 % | 0.59 % | 0.72 % |
| CPU seconds per simulated bit (the lane deck) | | | 4.30 | 4.40 | 4.30 |

The eye is measured with the bits sent (benches/meas.py `eye`): the best sampling delay on a 1 ps grid,
its vertical opening, and the open interval around it. The bit comparison searches a bounded shift of
the received bytes against those sent (80 bits at most), with no polarity search. The sampling margin
(benches/meas.py `slicer_margin`) is, for each slicer, how far its clock edge (CKD for the even
slicer, CKDB for the odd one, VDD/2 crossings) can move early and late before the front end's output
OUTP - OUTN at the moved instant loses the sign of the bit sent, over the settled bits; the row takes
the smaller slicer's smaller side. It refers to the clock edge: the slicer's own decision instant is
22..31 ps after it (slc_aperture_s of the fit).

### Where the pad eye sits

The eye at the receiver pad is not centred on ground: at tt its ones reach about +120..+140 mV and its
zeros -55..-75 mV, about 30 mV above a symmetric eye. The front end's input transistor M1 carries its
bias current (about 0.49 mA) out of its source into LINE, and the only DC path back is the termination
RT (63 ohm at tt) and the far end's source: the idle line sits at I x RT, 31.0 mV at tt, 28..31 mV at
ss and 32.5..33.6 mV at ff (fit_fe_lift_v of the lane runs; the offset bench's idle pad level in
mV below). The balance resistor RM, a copy of RT between M2's source and GRET (cells/grs_rx_fe.md),
lifts the reference side by the same amount, so the front end's output is balanced at the idle level,
not at 0 V: the slicers' trip points, referred to the pad, sit about +30 mV above ground (25.7..37.2 mV
over the mismatch samples at tt and ss), and -2.4..+5.5 mV from the idle level before trim. Calibration runs with
the transmitters idle and moves each trip point onto the idle level; it removes only the mismatch (a
few mV), not the lift, which is common to the data and to the trip point and costs no eye. A
transmitter that held its line at ground while idle would pull LINE down and leave about 30 mV of
offset that calibration could not see (docs/notes/rxfe-offset-source.md).

## The model against the transistors, and the bus on the model

Bench `blocks` at each corner: the same characterisation and fit, the model's own eye at the pad for
the lane's stimulus, then the whole 16-bit bus on the model: the logic trains, then PRBS31 runs for a
million bits a data bit with the crosstalk of both neighbours and the noise, jitter and spreads of
benches/bus.case (1 mV rms at the pad, 2 ps rms of jitter), and the model's bathtub of bit 7 on its
trained code. Runs: $RUNS/base/blocks_tt, blocks_ss, blocks_ff of this checkout and the CI run
(model, on schematic fits).

| figure | row | limit | tt | ss | ff |
|---|---|---|---|---|---|
| model eye height at the pad, on the corner's fit | model_eye_height_blocks | at least 50 mV | 170.3 mV | 128.6 mV | 221.6 mV |
| model eye width at the pad | model_eye_width_blocks | at least 0.55 UI | 0.959 UI | 0.938 UI | 0.973 UI |
| bus bits a data bit (PRBS31) | model_bus_bits | at least 1,000,000 | 1,000,000 | 1,000,000 | 1,000,000 |
| bus errors, 16 bits | model_bus_errors | 0 | 0 | 0 | 0 |
| model speed, bus bits per CPU second | | | 2.1 M | 1.8 M | |
| timing margin at 1e-12, 2 ps rms jitter, 1 mV rms noise (model estimate) | timing_margin (stretch) | at least 0.3 UI | 0.874 UI | 0.826 UI | 0.898 UI |

docs/plots/bathtub.png is the model's bathtub (both slicers) on the trained code. The model's timing
margin is the whole width of the phases with a BER below 1e-12; the transistors' sampling margin is
the nearer side only, from the clock edge, so the two compare as 0.874 UI against the lane's window of
213 + 255 ps = 0.94 UI (even slicer, tt).

## Blocks (bench `blocks`, schematic)

Runs: $RUNS/base/blocks_tt, blocks_ss, blocks_ff of this checkout, and the CI run of 2026-12-19,
which gave the same figures.

| figure | row | limit | tt | ss | ff |
|---|---|---|---|---|---|
| driver supply current per UI, largest deviation from its mean (PRBS7, 127 UI) | driver_current_flat | at most 10 % | 3.37 % | 3.04 % | 4.38 % |
| return loss at the receiver pad, worst from 1 MHz to 1 GHz | return_loss | at least 15 dB | 27.9 dB | 19.7 dB | 21.5 dB |
| delay cell range, code 31 minus code 0 | delay_range | at least 250 ps | 580.4 ps | 648.6 ps | 532.6 ps |
| delay cell largest step | delay_step | at most 25 ps | 19.29 ps | 21.90 ps | 17.72 ps |
| delay cell steps that do not increase the delay | delay_monotonic | 0 | 0 | 0 | 0 |

Through the real clock path (benches/blocks/clock_path.cir, one cell in place stepped through its codes;
runs $RUNS/hcost/blocks_{tt,ss,ff}, schematic) the two sampling clocks are 14..29 ps (tt),
24..98 ps (ss, codes 0..29) and 9..13 ps (ff) further apart than 500 ps, and at ss codes 30 and 31 do
not clock the odd slicer (29..31 with the earlier deck of 16 cells; docs/notes/clk-dly-duty-memory.md):
the characterisation carries them to the model as dead codes (docs/interfaces.md), where the logic's
deskew never picks them (a frozen slicer's all-zero words count as errors: docs/notes/logic-deskew-frozen-zero.md).

Other block figures (each leaf's note in cells/ names its own decks): transmitter far-end swing
+-99 mV at tt (+-74 mV ss, +-133 mV ff), storage capacitor 3.0 pF (cells/grs_pump.md); front end gain
5.05, output common mode 1.16..1.26 V (cells/grs_rx_fe.md); slicer CLK-to-Q at +-5 mV 223 ps tt,
283 ps ss (cells/sa_slicer.md).

## Offset (bench `offset`, benches/offset.py, schematic with the kit's mismatch)

One bit's front end and both slicers with their loads, both clock phases through the two-phase delay
cell, the line idle (the package line with its far end open, as the idle transmitter is at DC), the
logic's trim search, then each slicer's trip by bisection on a current into the pad; mV at the pad
against its idle level. 10 mismatch samples (seeds 1..10) a corner; worst of the samples and both
slicers. Runs: `signoff sim signoff/jiroa.toml offset --corner C --samples 10 --out
$RUNS/hoff/offset_C -j 2`. Note: benches/offset.md. At ss each slicer's precharge starts 12..15 ps
before the other one samples and moves the front end's outputs during its decision: in 5 of 10 ss
samples the two slicers gave the same decisions and were trimmed as a pair (one slicer's ones lower
the other's trip by 1.3..1.4 mV at the pad; measured, docs/notes/offset-odd-slicer-ss.md). The row
holds, but the per-slicer offset at ss is not measured while the pair is locked.

| figure | row | limit | tt | ss | ff |
|---|---|---|---|---|---|
| offset after trim, worst | offset_trimmed | at most 8 mV | 0.58 mV | 0.81 mV | 0.75 mV |
| offset before trim, worst | offset_untrimmed | printed | 5.39 mV | 5.45 mV | 5.29 mV |
| range flags raised | | | 0 | 0 | 0 |

## The drawn front end (signoff/grs_rx_fe.toml; layout/grs_rx_fe.tcl; extracted)

![layout of grs_rx_fe](plots/layout_grs_rx_fe.png)

docs/plots/layout_grs_rx_fe.png (layout/plot_layout.py): the termination row at the bottom (RT, RM and
RS as 11 matched res_high_po units, `D RT RM RT RM RS RM RT RM RT D`, dummies at both ends), the pair
row above it (`D A B R B A D`: the halves of M1 and M2 on one centroid with the replica M3 at the
centre, dummy halves at the ends), the load row (RL1, RL2 at the centre of the six RB units, dummies
at both ends) at the top, CB (cap_mim_m3_1, 22 x 22 um) on the right, a p+ tap ring on VSS around it
all; 72.4 x 34.3 um, 2,510 um2 (grs_rx_fe.area_um2). `signoff run signoff/grs_rx_fe.toml`: no DRC
violation (the kit's KLayout deck and Magic's full rules), LVS match (15 devices, 6 ports, port order
LINE GRET OUTP OUTN VDD VSS), 156.5 fF of wiring extracted (pex), and the row on the extracted netlist:

| figure | row | limit | tt | ss | ff |
|---|---|---|---|---|---|
| return loss at the pad of the front end alone, worst from 1 MHz to 1 GHz (extracted) | fe_return_loss | at least 15 dB | 26.88 dB | 19.53 dB | 21.14 dB |

Bench fe (benches/fe.sp): the front end with its wires to the pad and slicers (fe_wired), 200 fF of
pad and ESD, both slicers on each output, the line idle. Beside the schematic (cells/grs_rx_fe.md,
section "Extracted against schematic", runs $RUNS/fex/): gain 5.00 / 4.55 / 5.07 at 1 MHz (schematic
4.90 / 4.49 / 4.94), -3 dB bandwidth 2.92 / 2.45 / 3.45 GHz (schematic 3.41 / 2.86 / 4.03 GHz; the
outputs' 5.9 fF of wiring), output common mode 1.211 / 1.165 / 1.250 V, input-referred offset over
10 mismatch seeds -6.5..+3.7 mV at tt (sigma 3.35 mV; schematic 2.07 mV; with 40 seeds 3.24 against
2.69 mV). The planted layout fault `layout-line-bus-short` (tests/faults/layout_line_bus_short.patch:
the LINE bus cut short, one RT unit left on a floating net) is caught by LVS.

## Channel (bench `channel`, model of the package)

| figure | row | limit | tt |
|---|---|---|---|
| insertion loss at 1 GHz, line alone | channel_loss | 3.0 .. 3.3 dB | 3.150 dB |
| characteristic impedance at 1 GHz | channel_impedance | 47.5 .. 52.5 ohm | 50.00 ohm |
| transient pulse against the IFFT of S21, of the peak | channel_pulse_fft | at most 5 % | 0.13 % |

docs/plots/channel_loss.png: insertion loss and crosstalk (channel/README.md). docs/plots/eye_tt.png,
eye_ss.png, eye_ff.png: the eye at the receiver pad, drawn by benches/plot_eye.py from lane3_tt,
q/lane_ss and lane3_ff. docs/plots/training_trace.png: the codes against word clocks in
blocks_tt's bus run (benches/plot_training.py); docs/plots/bathtub.png: the model's bathtub of bit 7 on
its trained code in blocks_tt (benches/plot_bathtub.py).

## Not measured yet

The logic's OpenROAD flow, the IBIS-AMI model and the link budget; the layout of every block but the
front end (they are simulated as schematics with estimated wire loads). signoff/pending lists each.
