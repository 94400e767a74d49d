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
earlier one whose sources for that bench were the same. The CI run of this checkout (`.ci/run` on a
clean clone with an empty HOME: `SIGNOFF OPEN` on jiroa.toml, where only the two rows of
signoff/pending fail, `SIGNOFF PASS` on grs_rx_fe.toml, all four planted faults caught) ran every
bench again; the specification rows below are its figures (its build/signoff/jiroa/spec/table.md and
values.csv), and so are the flow's and the margins beside the rows. A short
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
| trained trim codes, even / odd slicer (bit 7) | 17 / 17 (+1 / +1) | 0 / 0 | 0 / 0 | model, the CI run's lanes |
| trained delay code (bit 7); the model's best | 25; 26 | 6; 5 | 15; 15 | model, the CI run's lanes |
| word clocks from the start of bring-up to mission (the lane's training) | 22,614 | 22,616 | 22,615 | model, the CI run's lanes |

The offset loop finds trim code 0 or +1 on the model at every corner: the model has no mismatch, and
the front end's own offset and the slicer's trip point sit within 10 uV of its idle output, a small
part of one trim step, so the loop stops on either side of it.
Before the offset loop, ALIVE checks every bit on the training marker on the reset delay code 16; at
ss that code samples at the edge of the eye (11 codes from the trained one), and the search leaves
the end bits of each marker word free there (docs/notes/alive-marker-edge-bit.md). With the
kit's mismatch the same search, run on the transistors by the offset bench, moves the trip point
within 1 mV of the idle level (the offset section).

## The lane (bench `lane`, benches/jiroa_bench.py, schematic, extracted front end)

PRBS7 bytes at 250 MHz into the victim's serialiser; both aggressors switching with other PRBS7 seeds
through the same predrivers and pumps; the clock lane's driver sending 0101... on phases a quarter
period late over the identical clock line; every driver on the shared package supply and ground
(pkg_pdn); the receiver clock path into this bit's delay cell and the other 15 bits' delay-cell
inputs (as their input capacitance); this bit's receiver on the trained codes.

Runs: the CI run of this checkout (its lane bench at C = tt, ss, ff; the receiver front ends, the
victim's, the clock lane's and the aggressors', are the extraction of the drawn grs_rx_fe, every
other block its schematic); `signoff sim signoff/jiroa.toml lane --corner tt -j 1` of the sources
before the logic's repairs gave the same figures at tt ($RUNS/xl/lane_tt). The code pins are driven from the bench's own quiet source (tied to the
receiver's package rail, a high pin made the ss deck eight times as costly a time point and it timed
out: docs/notes/lane-ss-time-out.md).

| figure | row | limit | tt | ss | ff |
|---|---|---|---|---|---|
| bit errors | prbs_errors | 0 | 0 | 0 | 0 |
| bits compared | prbs_bits | at least 254 | 277 | 277 | 274 |
| aggressor edges | aggressor_edges | at least 100 | 319 | 319 | 319 |
| eye height at the receiver pad (v(pad) - v(GRET)) | eye_height | at least 50 mV | 170.0 mV | 129.1 mV | 219.0 mV |
| eye width at the receiver pad | eye_width | at least 0.55 UI | 0.953 UI | 0.933 UI | 0.966 UI |
| sampling margin, the smaller slicer's | sampling_margin | at least 0.3 UI | 0.428 UI | 0.392 UI | 0.382 UI |
| even slicer: early / late margin | | | 214 / 254 ps | 196 / 254 ps | 280 / 199 ps |
| odd slicer: early / late margin | | | 233 / 236 ps | 218 / 232 ps | 289 / 191 ps |
| energy: TX, RX, 1/16 of the clock path | energy | at most 20 pJ/b | 7.34 | 5.51 | 8.73 |
| model's pad eye height against the transistors' | model_eye_height | at most 20 % | 0.17 % | 0.68 % | 0.77 % |
| model's pad eye width against the transistors' | model_eye_width | at most 20 % | 0.69 % | 0.58 % | 0.73 % |
| CPU seconds per simulated bit (the lane deck, with other runs beside it) | | | 6.03 | 5.47 | 5.89 |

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
benches/bus.case (1 mV rms at the pad, 2 ps rms of jitter), and the model's bathtub of every bit and slicer on its
trained codes. Run: the CI run of this checkout (model, on fits to the schematics with the extracted
front end).

| figure | row | limit | tt | ss | ff |
|---|---|---|---|---|---|
| model eye height at the pad, on the corner's fit | model_eye_height_blocks | at least 50 mV | 169.7 mV | 128.2 mV | 220.7 mV |
| model eye width at the pad | model_eye_width_blocks | at least 0.55 UI | 0.959 UI | 0.938 UI | 0.973 UI |
| bus bits a data bit (PRBS31) | model_bus_bits | at least 1,000,000 | 1,000,000 | 1,000,000 | 1,000,000 |
| bus errors, 16 bits | model_bus_errors | 0 | 0 | 0 | 0 |
| model speed, bus bits per CPU second (with other runs beside it) | | | 0.93 M | 1.14 M | 1.02 M |
| timing margin at 1e-12 from the trained instant to the nearer wall, worst of 16 bits and both slicers, 2 ps rms jitter, 1 mV rms noise (model estimate) | timing_margin (stretch) | at least 0.3 UI | 0.327 UI (bit 12, odd, code 27) | 0.298 UI (bit 7, odd, code 5) | 0.253 UI (bit 6, even, code 15) |
| the same, early / late side of that slicer | | | 0.542 / 0.327 UI | 0.527 / 0.298 UI | 0.644 / 0.253 UI |
| eye width at 1e-12, narrowest bit and slicer (not a margin) | | | 0.864 UI | 0.812 UI | 0.892 UI |
| voltage margin at 1e-12 at the trained instant, worst bit and slicer: slicer input (pad) | | | 355.6 (69.1) mV | 180.1 (38.3) mV | 495.5 (95.6) mV |
| word clocks from the start of bring-up to mission, the bus run | training_time (stretch) | at most 50,000 | 23,132 | 23,206 | 23,059 |

docs/plots/bathtub.png is the model's bathtub (both slicers) of the worst bit at tt (bit 12, code 27),
with the trained instant and each slicer's walls at 1e-12 marked. The timing margin is read, for each
of the 16 bits and both slicers at the codes the logic trained (the bus run's report, with the bus
case's per-bit skews and offsets that the training saw), from the trained sampling instant to the
nearer wall of that slicer's bathtub at 1e-12; the row takes the worst of the 32, and an instant
outside its passing window prints no figure (the row is then not measured). Before these sources the
row printed bit 7's eye width at 1e-12 (0.872 / 0.822 / 0.896 UI), which is not a margin
(docs/notes/model-timing-margin-eye-width.md). The nearer wall is the late one on every worst slicer:
the deskew's rule (14 codes after the early edge, or 8 before the late one) puts the instant 0.1..0.2
UI after the eye's middle; at ss bits 0, 9 and 13 trained on code 24, one UI of codes past their best,
where the range's end cuts the eye. The stretch row is met at tt and missed at ss and ff; it gates
nothing. The transistors' sampling margin (the lane's row) is noiseless and from the clock edge, so the
two do not compare one for one: the lane's is 0.428 UI at tt.

## Blocks (bench `blocks`, schematic, extracted front end)

Run: the CI run of this checkout (the same figures as the blocks runs $RUNS/xb/blocks_C of the
sources before this checkout's logic, margin and AMI changes). The clock-path and delay-cell decks run at an 8 ps largest step (against
5 ps: within 0.8 ps on every code's delay; benches/blocks/dly_cell.cir, clock_path.cir).

| figure | row | limit | tt | ss | ff |
|---|---|---|---|---|---|
| driver supply current per UI, largest deviation from its mean (PRBS7, 127 UI) | driver_current_flat | at most 10 % | 3.36 % | 3.04 % | 4.37 % |
| return loss at the receiver pad, worst from 1 MHz to 1 GHz | return_loss | at least 15 dB | 26.9 dB | 19.5 dB | 21.1 dB |
| delay cell range, code 31 minus code 0 | delay_range | at least 250 ps | 580.4 ps | 648.6 ps | 532.5 ps |
| delay cell largest step | delay_step | at most 25 ps | 19.41 ps | 21.80 ps | 17.80 ps |
| delay cell steps that do not increase the delay | delay_monotonic | 0 | 0 | 0 | 0 |

Through the real clock path (benches/blocks/clock_path.cir, one cell in place stepped through its codes;
runs $RUNS/hcost/blocks_{tt,ss,ff}, schematic) the two sampling clocks are 14..29 ps (tt),
24..98 ps (ss, codes 0..29) and 9..13 ps (ff) further apart than 500 ps, and at ss codes 30 and 31 do
not clock the odd slicer (29..31 with the earlier deck of 16 cells; docs/notes/clk-dly-duty-memory.md):
the characterisation carries them to the model as dead codes (docs/interfaces.md), where the logic's
deskew never picks them (a frozen slicer's all-zero words count as errors: docs/notes/logic-deskew-frozen-zero.md).

Other block figures (each leaf's note in cells/ names its own decks): transmitter far-end swing
+-99 mV at tt (+-74 mV ss, +-133 mV ff), storage capacitor 3.0 pF (cells/grs_pump.md); front end gain
5.00 (extracted, line idle), output common mode 1.17..1.25 V (cells/grs_rx_fe.md); slicer CLK-to-Q at +-5 mV 223 ps tt,
283 ps ss (cells/sa_slicer.md).

## Offset (bench `offset`, benches/offset.py, schematic with the kit's mismatch, extracted front end)

One bit's front end and both slicers with their loads, both clock phases through the two-phase delay
cell, the line idle (the package line with its far end open, as the idle transmitter is at DC), the
logic's trim search, then each slicer's trip by bisection on a current into the pad; mV at the pad
against its idle level. 10 mismatch samples (seeds 1..10) a corner; worst of the samples and both
slicers. Run: the CI run of this checkout (its spec/offset/C_sample_k folders); the schematic front
end's figures before it were 0.58 / 0.81 / 0.75 mV after trim and 5.39 / 5.45 / 5.29 mV before
(`signoff sim signoff/jiroa.toml offset --corner C --samples 10 --out $RUNS/hoff/offset_C`). The
extraction draws every finger and resistor unit on its own, and its spread before trim came out wider
(cells/grs_rx_fe.md, "Extracted against schematic"). Note: benches/offset.md. At ss each slicer's precharge starts 12..15 ps
before the other one samples and moves the front end's outputs during its decision: in 4 of 10 ss
samples of the CI run (samples 4, 5, 7, 9; 5 of 10 on the schematic front end) the two slicers gave the
same decisions and were trimmed as a pair (one slicer's ones lower
the other's trip by 1.3..1.4 mV at the pad; measured, docs/notes/offset-odd-slicer-ss.md). The row
holds, but the per-slicer offset at ss is not measured while the pair is locked.

| figure | row | limit | tt | ss | ff |
|---|---|---|---|---|---|
| offset after trim, worst | offset_trimmed | at most 8 mV | 0.73 mV | 0.82 mV | 0.66 mV |
| offset before trim, worst | offset_untrimmed | printed | 7.86 mV | 7.93 mV | 8.38 mV |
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
eye_ss.png, eye_ff.png: the eye at the receiver pad, drawn by benches/plot_eye.py from
the CI run's lanes (extracted front end). docs/plots/training_trace.png: the codes against word clocks in
the bus run of the CI run's blocks bench at tt (benches/plot_training.py); docs/plots/bathtub.png: the
model's bathtub of bit 12, the worst at tt, on its trained codes in the same run (benches/plot_bathtub.py);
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
| far-end swing | 207.9 mVpp | 177.4 mVpp | 246.0 mVpp |
| channel loss at the main cursor | 8.4 mV | 11.2 mV | 5.7 mV |
| residual ISI | 9.0 mV | 11.3 mV | 7.2 mV |
| crosstalk | 5.0 mV | 4.3 mV | 5.8 mV |
| driver asymmetry | 1.5 mV | 2.4 mV | 1.0 mV |
| offset after trim | 0.7 mV | 0.7 mV | 0.8 mV |
| noise at 1e-12 | 6.9 mV | 6.9 mV | 6.9 mV |
| vertical margin at the pad: budget / model | 72.3 / 69.1 mV | 52.0 / 38.3 mV | 95.5 / 95.6 mV |
| horizontal margin, nearer side: budget / model | 0.283 / 0.327 UI | 0.257 / 0.298 UI | 0.299 / 0.253 UI |
| pad eye height: budget / model / transistor lane | 164.1 / 169.7 / 170.0 mV | 123.4 / 128.2 / 129.1 mV | 214.3 / 220.7 / 219.0 mV |
| pad eye width: budget / model / transistor lane | 0.942 / 0.959 / 0.953 UI | 0.914 / 0.938 / 0.933 UI | 0.956 / 0.973 / 0.966 UI |

At ss the model's voltage margin is below the budget's because its worst bits are the three trained
one UI of codes late (above); the other ss bits give 219..236 mV at the slicer input.

## The logic (rtl/, bench `logic`; flow/, bench `flow`)

The logic bench (tb/run_logic.py: Verilator with the model by DPI, and the Icarus reset test) runs
23 cases on the model: the hand-written tt parameter file and the ss and ff fits of the blocks bench
(tests/cases/model_params_{ss,ff}_fit.txt). Every sequencer time-out is exercised (shortened by its
register); a bus on which deskew flags every bit must end in FAIL with failure code 7; restart, abort
and a start during a bring-up; user words compared word for word across the slip; the range flag
counted only when the out-of-range slicer's flag alone is raised. The rules for abort, restart and
`rx_valid` are in rtl/README.md.

| figure | row | limit | value |
|---|---|---|---|
| failed checks | logic_failures | 0 | 0 |
| cases | logic_cases | at least 4 | 23 |
| cases with the range flag raised on the out-of-range slicer alone | logic_range_flag | at least 1 | 2 |
| outputs unknown in the Icarus reset test | logic_reset_unknown | 0 | 0 |

The routed logic: the stock ORFS flow of `$FLOW_HOME` on sky130hd (flow/README.md: slang front end,
both corners repaired together, the SDC's clocks related, 5 % derate early and late), then each corner
timed alone with its own Liberty on the routed layout and its extracted parasitics.

| figure | row | limit | value |
|---|---|---|---|
| word clock period timed (the byte clock 4 ns, related) | flow_period | at most 8 ns | 8.0 ns |
| derate, early and late | flow_derate | at least 5 % | 5 % |
| worst setup / hold slack, ss_100C_1v60 | flow_setup_slow, flow_hold_slow | at least 0 | +0.059 / +0.270 ns |
| worst setup / hold slack, ff_n40C_1v95 | flow_setup_fast, flow_hold_fast | at least 0 | +1.988 / +0.077 ns |
| detailed-route DRC violations | flow_route_violations | 0 | 0 |
| antenna violations | flow_antenna_violations | 0 | 0 |
| cells / flops / cell area | | | 15,621 / 2,684 / 168,960 um2 (fill, decap, tap and diode cells not counted; die 640 um square) |

![routed logic](plots/logic_routed.png)

## IBIS-AMI kit (model/ami/, model)

`make ami` builds `jiroa_tx.so` and `jiroa_rx.so` (a thin `extern "C"` layer over the model's Driver,
RxFrontEnd and Slicer), `jiroa_tx.ami`, `jiroa_rx.ami` and `jiroa.ibs` into build/model/ami/; typ /
min / max are tt / ss / ff. The `.ibs` tables and the `.ami` values are generated by
model/ami/gen_ibis.py from the blocks bench's runs at each corner: [Pullup] and [Pulldown] from the
driver with its line held (benches/blocks/drv_iv.cir), [Ramp] and the waveforms from the driver's
levels into 50 ohm, the receiver's clamp and C_comp from the fitted termination. Not characterised:
the transmitter's C_comp (0 in the file) and the receiver's Vinl / Vinh (a nominal +-5 mV).
Through pyibis-ami on the package channel (PRBS7, the neighbours idle, 32 samples a UI, at the front
end's output; model/ami/eye_compare.py on the fits of the blocks bench's runs of these sources,
$RUNS/ibis_tt, ibis_ss, ibis_ff, whose fitted parameters and driver tables are those of the CI
run's blocks runs, file for file; the committed .ibs and .ami files are generated from the CI run's):

| figure | tt | ss | ff |
|---|---|---|---|
| eye height, C++ model / AMI | 857.5 / 854.9 mV | 579.5 / 577.6 mV | 1141.2 / 1137.7 mV |
| eye width, C++ model / AMI | 0.9763 / 0.9762 UI | 0.9494 / 0.9490 UI | 0.9896 / 0.9898 UI |

`make test` loads both libraries headless (IBISModel, AMIParamConfigurator, AMIModel,
AMIModelInitializer, getWave), compares the eye within 5 %, runs `check-ami` on three `[AMI Test
Configuration]` blocks and a fuzz run of 500 malformed cases (seed 1): every case gets a message and
none crashes. model/ami/README.md shows how to load the kit and what each parameter means.

## Not measured yet

The transmitter's far-end swing as a row (tx_swing) and the model's sampling margins against the
lane's (model_sampling_margin); the layout of every block but the front end (they are simulated as
schematics with estimated wire loads). signoff/pending lists the two rows.
