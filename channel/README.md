# channel: the package model of the bench (bench-only)

Two SPICE files model what lies between Jiroa's transmitter and receiver dies. They are bench-only
models of the package (ideal R, L, C and K elements), never part of the IP.

| file | what | how made |
|---|---|---|
| `pkg_channel.spice` | the 25 mm stripline: `pkg_channel`, `pkg_line_nopad`, `pkg_ladder3` | written by `gen_channel.py`; do not edit |
| `pkg_pdn.spice` | the shared package supply and ground: `pkg_pdn` | hand-written, values argued in its comments |
| `gen_channel.py` | computes every element of `pkg_channel.spice` from the physical line | Python 3, numpy and scipy |

## Subcircuits and ports

```
.subckt pkg_channel TA1 TV TA2 TCK RA1 RV RA2 RCK   T* transmitter-die pads, R* receiver-die pads
.subckt pkg_line_nopad IN OUT                       one uncoupled line alone, no pads
.subckt pkg_ladder3 TA1 TV TA2 RA1 RV RA2           the coupled group without pads (inside pkg_channel)
.subckt pkg_pdn VIN VDD_TX VSS_TX VDD_RX VSS_RX GRET
```

Node 0 is the package ground plane: the stripline's reference and the plane that the dies' ground
bumps reach. In `pkg_channel` the victim V runs between aggressors A1 and A2 and couples to each; the
clock line CK is identical and uncoupled; each of the eight ends has 200 fF of pad and ESD to node 0.
`pkg_pdn`: the bench's ideal source at {vdd} sits between VIN and node 0; GRET is the receiver-side
bump of the transmitter's ground return, which reaches the plane through its own bump.

## The line

Inputs (top of `gen_channel.py`): 25 mm; dielectric er 3.7 (6.42 ps/mm of dielectric delay), loss
tangent 0.02; copper 0.15 ohm/mm at DC. Targets: |Zc| = 50 ohm and 3.15 dB of insertion loss at 1 GHz
for the line alone between 50 ohm ports (the middle of the locked 3.0..3.3 dB), and NEXT from one
neighbour 30 dB below the victim's through at 1 GHz.

Solved on the ladder as written (values rounded as printed):

| quantity | value |
|---|---|
| lossless impedance Ze | 33.07 ohm: L_ext 212.2 pH/mm, C 194.0 fF/mm at 1 GHz |
| skin resistance at 1 GHz | 1.306 ohm/mm, with an equal internal reactance: Z = Rdc + Rs (1+j) sqrt(f/1 GHz) |
| coupling to each neighbour | K = 0.0391, inductive and capacitive alike (one dielectric); A1-A2 inductive K^2 |
| phase delay | 328 ps at 100 MHz, 232 ps at 1 GHz, 189 ps at 6 GHz (dielectric alone: 160 ps) |

3 dB in 25 mm at 50 ohm makes a very lossy line: at 1 GHz its resistance (1.46 ohm/mm) is as large as
wL (1.33 ohm/mm). Its impedance is therefore complex and falls with frequency (|Zc| 78 ohm at 100 MHz,
50 ohm at 1 GHz, 40 ohm at 6 GHz), and its delay exceeds the dielectric's. The dielectric gives about
0.1 dB of the 3 dB.

Crosstalk, chosen and why: NEXT -30 dB per neighbour relative to the through at 1 GHz, the middle of
the 25..35 dB of a realistic package stripline; power-summed over the two neighbours it is -27 dB,
within 1 dB of the -28 dB power sum of the crosstalk aggressors of the paper's on-package link
(Turner et al., "Ground-Referenced Signaling for Intra-Chip and Short-Reach Chip-to-Chip
Interconnects", Section VIII.B). FEXT is not a choice: the resistance and internal inductance, which do
not couple, dominate the series impedance, so FEXT does not cancel and comes out at -33.3 dB
(docs/notes/channel-fext-from-loss.md).

Topology of each line: 20 LC sections of 1.25 mm; every second section carries a loss cell: five
parallel R-L branches in series (skin effect, R proportional to sqrt(f) from 3 MHz to 20 GHz, within
2.9 % of the ideal law from 10 MHz to 10 GHz) and the cell's DC resistance, and three series R-C
branches in shunt (dielectric, G proportional to f, within 13 % from 30 MHz to 10 GHz); the second half
mirrors the first. K elements couple each section's inductor to the neighbours'; capacitors Cm couple
the nodes. 109 internal nodes for one line, 436 for `pkg_channel`. No T element
(docs/notes/channel-delay-t-line.md): moving part of this lossy line's delay into an ideal line moved
its impedance and loss.

Lumping error against the exact distributed line with the same per-unit-length functions (computed by
the generator; table in `pkg_channel.spice`): 0.02 dB at 1 GHz; 0.3 dB and 2 degrees at 6 GHz; 1.1 dB
and 9 degrees at 10 GHz.

## Figures

From the run `signoff sim $RUNS/channel/dev_channel.toml channel --corner tt` of 2026-12-18
(deck benches/channel.sp with post benches/channel_post.py; a private configuration holding only
`include = "signoff/jiroa.limits.toml"`, `[library] cells = []` and the `[[bench]]` entry
`name = "channel" deck = "benches/channel.sp" post = "python3 benches/channel_post.py"`). All are
from ngspice on the model of the package, at the typical corner (the rows' corner). The same bench run
at ss and ff (same private configuration, same day) printed the same figures to every digit: the
model has no corner or temperature dependence.

| figure | value | row |
|---|---|---|
| loss_1ghz_db (line alone, 50 ohm ports) | 3.150 dB | channel_loss 3.0..3.3: met |
| z0_ohm (sqrt(Zopen Zshort), line alone) | 50.00 ohm | channel_impedance 47.5..52.5: met |
| pulse_fft_err_pct (victim with pads) | 0.13 % | channel_pulse_fft at most 5: met |
| through_1ghz_db (victim with pads) | -3.27 dB | |
| next_1ghz_db, fext_1ghz_db (one neighbour, relative to the through) | -30.0 dB, -33.3 dB | |
| pulse_peak_v (1 V, 500 ps pulse through 50 ohm into 50 ohm) | 0.412 V | |

![loss and crosstalk](../docs/plots/channel_loss.png)

`docs/plots/channel_loss.png`: insertion loss of the line alone and of the victim with pads, and NEXT
and FEXT from one neighbour (absolute, as loss), 10 MHz to 10 GHz, from that run's files.

The pulse check compares ngspice's transient of the victim (through pads, every other port at 50 ohm,
one 500 ps UI with 30 ps edges behind 50 ohm, `.tran 2p`) with the inverse Fourier transform of its
own S21 (0 to 40 GHz in 10 MHz steps) times the source's exact spectrum. With coarser steps the
transient drifts from the AC: 0.75 % at a 5 ps limit, 2.3 % at 10 ps (runs in $RUNS/channel,
not rows). A lane deck should keep its step limit at 5 ps or below.

Speed: the four lines with `pkg_pdn`, driven at 2 Gb/s with 30 ps edges, take 30 s of CPU for a 170 ns
transient at a 2 ps step limit (87 000 points, ngspice alone, $RUNS/channel/speed; not a row).

`pkg_pdn` (ngspice AC of the file alone, board source a short): 5.1 ohm peak between VDD_TX and VSS_TX
at 240 MHz (the ball path with both dies' decap), 0.44 ohm at 1 GHz, 0.2 ohm at 10 GHz; the same 5.1
ohm from the transmitter's current to the receiver's rails at the peak. The share that the bench's
four lanes get of the 16-bit slice's bumps and decap (4/17) is argued in the file.

## Not run

- No field solver: the per-mm values come from the targets and the dielectric's permittivity, not
  from a cross-section; the copper width is only an estimate from the DC resistance.
- The coupling capacitance carries no dielectric-loss branch; second neighbours couple inductively
  only; the package plane's inductance between the two dies is left out of `pkg_pdn`, as are package
  decoupling capacitors.
- `pkg_pdn` has no row of its own; its figures above come from a development deck only.

## Regenerate

```
python3 channel/gen_channel.py            # writes channel/pkg_channel.spice, prints the solved values
python3 channel/gen_channel.py --check    # exit 1 if the file is not what the script writes (tests run it)
python3 -m pytest tests/test_channel.py   # the post script's known-answer tests and the model's checks
signoff sim CONFIG channel --corner tt     # the bench; then, on its run folder:
python3 benches/channel_plot.py build/signoff/<config>.sim.channel/spec/channel/tt --label "<run>"
python3 tests/cases/channel_make_cases.py # rewrites the test inputs tests/cases/channel_*.txt
```
