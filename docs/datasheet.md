# Jiroa datasheet (first figures)

One bit of a ground-referenced, single-ended die-to-die slice on SKY130 at 1.8 V: 2 Gb/s NRZ, half
rate on a forwarded 1 GHz clock (UI = 500 ps), over a 25 mm organic-package stripline (the project's
own channel model, 3.15 dB at 1 GHz, 50 ohm). No compliance with any standard is claimed.

Every figure here says where it comes from: **schematic** (ngspice on the xschem netlists of cells/
with junction areas and estimated wire loads, through the SPICE levels of netlists/), **model of the
package** (the channel's own RLGC model), or **extracted** (none yet: no block is drawn). Each names
the run that made it. A short transient proves no low error rate: the lane compares a few hundred bits,
and ngspice's devices are silent in transient (no noise, no jitter).

## Corners

| corner | process | supply | temperature | resistors, capacitors |
|---|---|---|---|---|
| tt | tt | 1.80 V | 25 C | typical |
| ss | ss | 1.71 V | 110 C | high |
| ff | ff | 1.89 V | 0 C | low |

## The lane (bench `lane`, benches/jiroa_bench.py, schematic)

PRBS7 bytes at 250 MHz into the victim's serialiser; both aggressors switching with other PRBS7
seeds through the same predrivers and pumps; the clock lane's driver sending 0101... on phases a
quarter period late over the identical clock line; every driver on the shared package supply and
ground (pkg_pdn); the receiver clock path into this bit's delay cell and the other 15 bits' delay-cell
inputs. Trim codes 0 (no offset calibration yet), delay code 8 of the 4-bit delay cell (no deskew loop
yet); the bench now holds code 5 of the 5-bit cell (docs/notes/lane-delay-code.md).

Run: the CI sign-off run (`signoff run signoff/jiroa.toml`, bench `lane`), schematic.

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| bit errors / bits compared | 0 / at least 254 | 0 / 280 | 0 / 278 | 67 / 277 |
| aggressor edges | at least 100 | 319 | 319 | 319 |
| eye height at the receiver pad (v(pad) - v(GRET)) | at least 50 mV | 170.8 mV | 129.5 mV | 219.7 mV |
| eye width at the receiver pad | at least 0.55 UI | 0.952 UI | 0.932 UI | 0.966 UI |
| energy: TX, RX, 1/16 of the clock path | at most 20 pJ/b | 5.87 | 4.78 | 7.46 |
| CPU seconds per simulated bit | | 5.1 | 4.8 | 5.0 |

The eye is measured with the bits sent (benches/meas.py `eye`): the best sampling delay on a 1 ps grid,
its vertical opening, and the open interval around it. The bit comparison searches a bounded shift of
the received bytes against those sent (80 bits at most), with no polarity search.

## Blocks (bench `blocks`, schematic)

Run: the CI sign-off run (bench `blocks`), schematic.

| figure | row | limit | tt | ss | ff |
|---|---|---|---|---|---|
| driver supply current per UI, largest deviation from its mean (PRBS7, 127 UI) | driver_current_flat | at most 10 % | 3.38 % | 3.04 % | 4.40 % |
| return loss at the receiver pad, worst from 1 MHz to 1 GHz | return_loss | at least 15 dB | 27.9 dB | 19.7 dB | 21.5 dB |
| delay cell range, code 15 minus code 0 | delay_range | at least 250 ps | 313.3 ps | 323.3 ps | 278.6 ps |
| delay cell largest step | delay_step | at most 25 ps | 22.3 ps | 23.3 ps | 19.9 ps |
| delay cell steps that do not increase the delay | delay_monotonic | 0 | 0 | 0 | 0 |

The three delay-cell rows above are those of the 4-bit single-chain cell that the CI run measured. The
cell is now the two-phase 5-bit dly_cell (cells/dly_cell.md); `signoff sim signoff/jiroa.toml blocks
--corner X` (runs build/work/clk/blocks_X, not a CI run, schematic) gives for its 32 codes:

| figure | row | limit | tt | ss | ff |
|---|---|---|---|---|---|
| delay cell range, code 31 minus code 0 | delay_range | at least 250 ps | 580.4 ps | 648.6 ps | 532.6 ps |
| delay cell largest step | delay_step | at most 25 ps | 19.28 ps | 21.84 ps | 17.75 ps |
| delay cell steps that do not increase the delay | delay_monotonic | 0 | 0 | 0 | 0 |
| odd sampling edge's deviation from 500 ps after the even one, ideal phases, worst code | (none) | | 0.09 ps | 0.07 ps | 0.12 ps |

Through the real clock path (benches/blocks/clock_path.cir, one cell in place stepped through its codes;
runs build/work/hcost/blocks_{tt,ss,ff}, schematic) the two sampling clocks are 14..29 ps (tt),
24..98 ps (ss, codes 0..29) and 9..13 ps (ff) further apart than 500 ps, and at ss codes 30 and 31 do
not clock the odd slicer (29..31 with the earlier deck of 16 cells; docs/notes/clk-dly-duty-memory.md):
the characterisation carries them to the model as dead codes (docs/interfaces.md), where the logic's
deskew never picks them.

Other block figures (each leaf's note in cells/ names its own decks): transmitter far-end swing
+-99 mV at tt (+-74 mV ss, +-133 mV ff), storage capacitor 3.0 pF (cells/grs_pump.md); front end gain
about 5, output common mode 1.16..1.26 V (cells/grs_rx_fe.md); slicer CLK-to-Q at +-5 mV 223 ps tt,
283 ps ss, trim range at least +-32 mV, offset after trim 1.7 mV worst of 10 mismatch seeds at the
slicer alone (cells/sa_slicer.md; front end and slicers together: the offset section below).

## Offset (bench `offset`, benches/offset.py, schematic with the kit's mismatch)

One bit's front end and both slicers with their loads, the clock through the delay cell, the line
idle (the package line with its far end open, as the idle transmitter is at DC), the logic's trim
search, then each slicer's trip by bisection on a current into the pad; mV at the pad against its
idle level. 10 mismatch samples (seeds 1..10) a corner; worst of the samples and both slicers, rms of
the 20 signed slicer values. Runs: `signoff sim signoff/jiroa.toml offset --corner C --samples 10
--out build/work/offset/C -j 1` (not yet the CI run). Note: benches/offset.md.

| figure | row | limit | tt | ss | ff |
|---|---|---|---|---|---|
| offset after trim, worst / rms | offset_trimmed | at most 8 mV | 0.69 / 0.39 mV | 7.78 / 1.99 mV | 0.83 / 0.44 mV |
| offset before trim, worst / rms | offset_untrimmed | printed | 4.52 / 2.49 mV | 4.17 / 2.64 mV | 4.57 / 2.46 mV |
| trim indices chosen (share of the range) | | | -9 .. +8 (60 %) | even -6 .. +6, odd -15 .. +15 | -6 .. +6 (40 %) |
| range flags raised | | | 0 | 5 (odd slicer) | 0 |
| idle pad level (mean of 10) | | | 31.3 mV | 29.3 mV | 33.6 mV |
| CPU a sample | | | 83 s | 88 s | 88 s |

At ss the odd slicer's calibration does not work: its clock (CKD inverted by grs_rx's minimum
inverter) has 300 ps edges there and does not let it precharge, so it holds its last decision over
several mV; its codes do not follow its offset and its residue reached 7.78 mV
(docs/notes/offset-odd-slicer-ss.md). The even slicer's worst at ss was 0.57 mV.

## Channel (bench `channel`, model of the package)

| figure | row | limit | tt |
|---|---|---|---|
| insertion loss at 1 GHz, line alone | channel_loss | 3.0 .. 3.3 dB | 3.150 dB |
| characteristic impedance at 1 GHz | channel_impedance | 47.5 .. 52.5 ohm | 50.00 ohm |
| transient pulse against the IFFT of S21, of the peak | channel_pulse_fft | at most 5 % | 0.13 % |

docs/plots/channel_loss.png: insertion loss and crosstalk (channel/README.md). docs/plots/eye_tt.png:
the eye at the receiver pad at tt, drawn by benches/plot_eye.py from the lane run.

## Not measured yet

The model's agreement with the transistors, the timing margin at 1e-12 and the training time (the model and the logic are not built), and every
figure of the extracted front end (not drawn yet). signoff/pending lists each.
