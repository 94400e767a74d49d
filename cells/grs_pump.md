# grs_pump: one charge pump of the GRS transmitter

Ports (netlist order): `PRE PREB DPOS DNEG LINE VDD VSS`.

The charge pump of Turner et al., "Ground-Referenced Signaling for Intra-Chip and Short-Reach
Chip-to-Chip Interconnects", Section VI.A (Fig. 5). Two of them, driven by two `grs_predrv`, make the
transmitter (`netlists/grs_tx.spice`): pump A drives E while CK is high, pump B drives O while CK is low.

## Topology

| device | between | gate | phase |
|---|---|---|---|
| CS (cap_mim_m3_1) | CTOP (c0) – CBOT (c1) | | storage capacitor |
| M5 pfet_01v8 | CTOP – VDD | PREB | pre-charge |
| M0 nfet_01v8 | CBOT – VSS | PRE | pre-charge |
| M1 nfet_01v8 | CBOT – VSS | DPOS | positive drive |
| M4 nfet_01v8 | CTOP – LINE | DPOS | positive drive |
| M3 nfet_01v8 | CTOP – VSS | DNEG | negative drive |
| M2 nfet_01v8 | CBOT – LINE | DNEG | negative drive |

Pre-charge charges CS to about VDD. Positive drive puts CS between ground (CBOT) and LINE (CTOP): the
line goes positive. Negative drive puts CS between ground (CTOP) and LINE (CBOT): CBOT and the line go
below ground. In both drives CBOT is below ground (positive drive: by M1's drop, since the line current
returns through M1; negative drive: by the line voltage plus M2's drop).

Back-termination: none. The pump is a high-impedance source (M3/M4 in saturation) and the receiver
terminates the line to ground. The eye through the package channel is open 0.98 UI at every corner
(figures below), so nothing asks for a termination at the transmitter.

## Sizes and why

- **CS = 3.0 pF** (38.6 × 38.6 µm, 1490 µm²). First estimate from the source model of the specification,
  V_line = VDD · 50 / (50 + 1/(f·CS) + RS) with f = 1 GHz per pump: ±100 mV at the far end of a 3 dB line
  needs ±141 mV at the source, 1/(f·CS) + RS = 588 Ω, and with RS ≈ 90 Ω, CS = 2.0 pF. Simulation shows
  that the line current is set by M3/M4 in saturation, not by CS: 2, 3 and 4 pF give the same eye
  (134, 135, 135 mV at ss through the channel). CS only has to hold one drive's charge (0.6 pC at ss,
  0.9 pC at tt, 1.2 pC at ff) with a small droop: 3 pF droops 0.21 / 0.29 / 0.40 V per drive at ss / tt /
  ff, 2 pF 0.31 / 0.43 / 0.58 V. The larger capacitor keeps CTOP at least 0.99 V at every corner (2 pF: 0.84 V
  at ff), which keeps M3/M4 in saturation, and leaves room for the kit's low-capacitance corner (-11 %).
- **M3 = 5.0 µm, M4 = 5.8 µm** (L 0.15, one finger each): the current-setting switches. In saturation they
  fix the line current: about 2.0 mA at tt (±99 mV at the far end of the channel), 1.5 mA at ss, 2.7 mA at
  ff. M4's source rides on LINE (less gate drive and a body effect), so M4 is wider than M3 for equal
  positive and negative amplitude. Both are single fingers so that they fall in the same model bin: with
  M3 as 5.0 µm in two fingers against a one-finger M4, the positive/negative ratio moved from +2 % at tt
  to +12 % at ss (docs/notes/tx-bin-tracking.md); with one finger each it stays within ±4 %.
- **M2 = 12 µm (4 fingers), M1 = 10 µm (4 fingers)**: low-side switches, in triode. They keep CBOT within
  0.41 V of ground in both drives (measured CBOT minimum −0.31 / −0.36 / −0.41 V at ss / tt / ff), so the
  n+ junctions on CBOT stay well below forward conduction and M0 and M1 (gates at 0 V while CBOT is below
  ground) stay in weak inversion. The negative path's M2 is the wider of the two, as the paper advises for
  the negative drive; a wider M2 (20 µm) was simulated and changed the slow corner's balance by less than
  1 %, so 12 µm was kept.
- **M5 = 80 µm pfet (16 fingers), M0 = 40 µm (8 fingers)**: pre-charge switches, about 50 Ω and 25 Ω at
  tt. The pre-charge window (both switches on) is only 225..340 ps (cells/grs_predrv.md), so they are
  sized to refill CS in it: CS starts each drive at 1.54 / 1.70 / 1.79 V at ss / tt / ff (VDD 1.71 /
  1.8 / 1.89). M0 is the standard-Vt nfet_01v8, not lvt: it is the device whose gate sits at 0 V while
  CBOT is below ground in a negative drive, the paper's main leakage path (its higher-threshold choice).
  No lvt device is used in this cell.
- **Wire loads** (estimated, 0.2 fF/µm): Cw_LINE 10 fF (50 µm from the pump to the pad), Cw_CTOP 15 fF
  (75 µm), Cw_CBOT 35 fF (65 µm of wire plus the bottom plate's area capacitance to the substrate,
  1490 µm² of met3 at about 0.015 fF/µm² = 22 fF, which the kit's MIM model leaves out). c1 (CBOT) is
  meant to be the bottom plate: CBOT swings least (within 0.5 V of ground), so its substrate capacitance
  costs least. All device geometries were checked for a valid model bin at ss/ff/tt, 0 and 110 °C (some
  widths in two or three fingers, e.g. 6 µm in 2, hit a bin whose mobility is negative at ff).

## Figures (schematic: build/cells/grs_pump.spice and grs_predrv.spice from the xschem files)

Design bench $RUNS/tx/bench.py (not committed): two grs_predrv and two grs_pump on one line; E and
O PRBS7 at 1 Gb/s each from PWL sources with 40 ps edges through 200 Ω, E changing 150 ps after CK falls
and O 150 ps after CK rises; CK/CKB 1 GHz, 40 ps edges, through 50 Ω; 152 bits, the first 20 left out.
Corners: tt 1.8 V 25 °C, ss 1.71 V 110 °C, ff 1.89 V 0 °C (kit tt/ss/ff, nominal R and C).

Through the package channel (channel/pkg_channel.spice, pads included; far end 50 Ω to ground; quiet
neighbours terminated):

| corner | far-end level at the eye centre | +/− asymmetry | eye height × width (far end) | 20–80 % rise / fall | mean line level |
|---|---|---|---|---|---|
| tt | +99 / −99 mV | 0.0 % | 181 mV × 0.98 UI | 195 / 248 ps | +1.1 mV |
| ss | +75 / −73 mV | +3.7 % | 135 mV × 0.98 UI | 207 / 269 ps | +1.9 mV |
| ff | +131 / −135 mV | −2.4 % | 243 mV × 0.98 UI | 179 / 221 ps | −0.1 mV |

Into a lossless 50 Ω, 160 ps line with 200 fF pads at both ends and 50 Ω at the far end (the far end
equals the source wave there):

| corner | far-end level | asymmetry | eye | rise / fall |
|---|---|---|---|---|
| tt | +119 / −113 mV | +4.7 % | 231 mV × 1.0 UI | 90 / 137 ps |
| ss | +91 / −87 mV | +5.0 % | 177 mV × 1.0 UI | 109 / 167 ps |
| ff | +152 / −154 mV | −1.5 % | 305 mV × 1.0 UI | 64 / 106 ps |

(The positive/negative balance was set on the line charge, which the channel's low-frequency response
follows: the mean far-end level over PRBS7 stays within 2 mV of the 0.8 mV that 64 ones and 63 zeros give.)

Equivalent source for the model (a fit, from the lossless-line levels, 1/(f·CS) = 333 Ω): total source
resistance 726 / 911 / 568 Ω at tt / ss / ff, i.e. RS ≈ 390 / 580 / 235 Ω. The pump behaves more like a
current source (M3/M4 saturated, 2.0 / 1.5 / 2.7 mA) than like a resistor; the IBIS/AMI tables should be
taken from the same runs.

Driver supply current (predrivers + pumps, the full transmitter with ser8to2; benches/blocks/driver_current.cir
run with the same includes as benches/jiroa_bench.py, by $RUNS/tx/runfrag.py): mean 3.27 / 2.70 / 4.15 mA at tt / ss / ff;
per-UI mean within 2.97 / 3.05 / 3.78 % of its mean over one PRBS7 period (the row allows 10 %).

## Not run

Mismatch, layout and extraction (the cell is not drawn), the shared package supply (the design bench
uses ideal supplies), aggressors switching (the neighbours were quiet), the lane itself, and corners
other than the three sign-off corners (no sf/fs, no 0 °C at ss or 110 °C at ff).
