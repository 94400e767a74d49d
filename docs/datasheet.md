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
inputs. Trim codes 0 (no offset calibration yet), delay code 8 (mid-range; no deskew loop yet).

LANE_TABLE

## Blocks (bench `blocks`, schematic)

BLOCKS_TABLE

## Channel (bench `channel`, model of the package)

| figure | row | limit | tt |
|---|---|---|---|
| insertion loss at 1 GHz, line alone | channel_loss | 3.0 .. 3.3 dB | CHANNEL_LOSS dB |
| characteristic impedance at 1 GHz | channel_impedance | 47.5 .. 52.5 ohm | CHANNEL_Z0 ohm |
| transient pulse against the IFFT of S21, of the peak | channel_pulse_fft | at most 5 % | CHANNEL_FFT % |

docs/plots/channel_loss.png: insertion loss and crosstalk (channel/README.md). docs/plots/eye_tt.png:
the eye at the receiver pad at tt, drawn by benches/plot_eye.py from the lane run.

## Not measured yet

Offset after trim (the offset bench with mismatch), the model's agreement with the transistors, the
timing margin at 1e-12 and the training time (the model and the logic are not built), and every
figure of the extracted front end (not drawn yet). signoff/pending lists each.
