# sa_slicer: StrongARM slicer with offset-trim DAC and output latch

Ports, in netlist order: `INP INN CLK TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 Q QB VDD VSS`.

- `INP`, `INN`: from the receiver front end (`grs_rx_fe` OUTP/OUTN), common mode 1.0..1.3 V.
- `CLK`: evaluates on the rising edge, precharges while low (even slicer: CKD; odd slicer: CKD inverted).
- `TRIM4..TRIM0`: static CMOS levels from the logic. TRIM4 is the sign, TRIM3..TRIM0 the magnitude
  (weights 8 4 2 1, code 0 = no trim).
- `Q`, `QB`: Q = 1 when INP - INN is above the trip point at the rising edge. Both are held for the
  whole period: valid from about 310 ps after the rising edge (slow corner, 5 mV, 1.0 V common mode)
  until at least 125 ps after the next rising edge (the earliest change of Q or QB seen: fast corner,
  50 mV, 1.3 V). Q changes once per period.

Trim sign, as the offset loop must use it: **TRIM4 = 1 moves the trip point positive** (more INP is
needed for Q = 1), TRIM4 = 0 moves it negative, by about `magnitude x step`. So when the slicer reads
mostly Q = 1 with the line idle (its trip point is below zero), the loop must move towards TRIM4 = 1
and larger magnitudes; mostly Q = 0 means TRIM4 = 0 and larger magnitudes. Code +0 (TRIM4 = 0) and
code -0 (TRIM4 = 1, magnitude 0) give the same trip point. Ordered as -15 .. -1, -0, +0, +1 .. +15 the
trip point falls monotonically (trim sweeps at every code: tt, ss and ff at 1.0, 1.15 and 1.3 V common
mode, except ss at 1.3 V, which was not run).

## Topology

1. **StrongARM latch.** NMOS input pair M1/M2 (nfet_01v8_lvt) on the integrating nodes XP/XN, clocked
   tail MT, cross-coupled NMOS M3/M4 and PMOS M5/M6 on the outputs OUTA/OUTB, precharge PMOS MR1..MR4 on
   OUTA, OUTB, XP, XN while CLK is low. OUTA (the INP side) falls when INP > INN.
2. **Isolating inverters** MIA/MIB: OUTA -> DA, OUTB -> DB. They are the only load on the latch
   outputs besides the latch itself, equal on both sides, and their outputs are 0 in every precharge
   whatever Q holds. (The first version hung the output latch's pull-up PMOS directly on OUTA and
   showed a +-1.1 mV memory of the last decision: `docs/notes/slicer-output-latch-memory.md`.)
3. **Output latch** (an SR latch of the Nikolic kind, pull-up and pull-down driven separately): MQN pulls Q down when DB rises, MBN pulls QB
   down when DA rises; MNA/MNB invert DA/DB into NA/NB, which drive the pull-ups MQP (Q) and MBP (QB).
   Weak long-channel keepers MK* hold Q/QB while all drivers are off during the precharge. Q therefore
   changes only once per period, shortly after the rising edge.
4. **Trim DAC: switched MOS capacitors on the integrating nodes.** On each of XP and XN a binary bank of
   NMOS capacitors (gate on X, source/drain joined on a node K; mult 1, 2, 4, 8). K = 0 puts the
   capacitor in (the channel inverts while X is above Vt, which covers the whole integration); K = VDD
   leaves only overlap and depletion. Extra capacitance on one integrating node slows its discharge,
   which the input must make up: the trip point moves towards that side. Each K has its own inverter
   (MKN/MKP, mult 2^k) fed by A = bit AND side, a NOR2 of the inverted bit (MBB inverters) and the
   inverted side select (T4B for XP, TRIM4 for XN).

### Why capacitors on the integrating nodes, not an extra input pair

- The trim adds nothing to INP/INN: the front end sees the same load at every code, and the trim
  devices add no mismatch of their own in series with the signal.
- No static current, no bias generator, no extra clocked tails: the TRIM levels only set K nodes.
- The shift is about (dC/C) x Vov/2 of the input pair, so it scales with the same overdrive as the
  pair's own sensitivity; the step does vary with common mode and corner (table below), which the
  offset loop absorbs because it searches the code on the real slicer.
- Cost: the off-state capacitance loads XP/XN at every code (in the first sizing, taking the trim
  capacitors out saved 57 of 382 ps; not repeated on the final sizing), full scale adds about 5 ps
  (tt, 1.0 V: 242 against 237 ps), and the step
  compresses at high codes (3.7 mV for the first LSB, 2.7 mV for the last at tt, 1.15 V).
  An extra pair with binary-weighted tails would need a reference for its gates or a clocked tail per
  bit, would load the inputs or the tail node, and carries its own Vt mismatch.

## Sizes and why

| device | size | reason |
|---|---|---|
| MT (tail) | nfet_01v8 W 8 (nf 4) L 0.15 | pulls TAIL to about 50 mV within the 40 ps CLK edge; W 10 gave no speed, more CLK load |
| M1/M2 (input pair) | nfet_01v8_lvt W 8 (nf 4 x 2 um) L 0.2 | lvt for speed: at 1.0 V common mode the standard-Vt pair (W 4 / L 0.2) had about 0.45 V of overdrive and took 382 ps at 5 mV (tt), `docs/notes/slicer-speed-low-cm.md`. W x L = 1.6 um2 for offset (below). Going from W 6 / L 0.15 to W 8 / L 0.2 cut the sigma by 1.33 and was 6 ps faster |
| M3/M4 (cross NMOS) | nfet_01v8 W 3 (nf 2) L 0.15 | regeneration; its Vt error reaches the input with a weight of 0.29 (`sens.py`: a 10 mV source in series with one gate moved the trip point 2.86 mV; 10.0 mV for M1); W 4 was no faster |
| M5/M6 (cross PMOS) | pfet_01v8 W 2 (nf 2) L 0.15 | restores the high side; weight 0.005 (`sens.py`) |
| MR1/MR2 (precharge OUTA/OUTB) | pfet W 1.5 | settles within the 460 ps low phase; W 0.6 left a +-5.5 mV memory (`docs/notes/slicer-precharge-memory.md`) |
| MR3/MR4 (precharge XP/XN) | pfet W 1 | same, on the smaller integrating nodes |
| MIA/MIB | Wn 0.7 / Wp 1.4 | isolating inverters; small, so OUTA/OUTB stay light |
| MNA/MNB | Wn 1 / Wp 2 | drive the 3 um pull-up gates |
| MQP/MBP | pfet W 3 (nf 2) | pull Q/QB up into Cw 6 fF plus the next stage |
| MQN/MBN | nfet W 1.2 | pull Q/QB down |
| MKQP/MKQN/MKBP/MKBN | W 0.42 L 0.3 | keepers: hold through the precharge, weak enough to be overridden at once |
| MCPk/MCNk (trim caps) | nfet W 0.5 L 0.15, mult 1 2 4 8 | unit set for a first step near 3.7 mV and a range near +-47 mV at tt, 1.15 V; W 0.42 gave +-41 mV |
| MKNPk/MKNNk | nfet W 0.42, mult 2^k | pulls K to 0 with the same time constant for every bit |
| MKPPk/MKPNk | pfet W 1, mult 2^k | holds K at VDD in the off state, equally for every bit and side (`docs/notes/slicer-trim-off-state.md`) |
| MAP*/MAN* (NOR2), MBB* (bit inverters), MI4 (T4B) | W 0.42 (MI4P 0.84) | static logic, minimum size |
| Cw_INP/Cw_INN | 4 fF | estimated wire, about 20 um to the front end (0.2 fF/um) |
| Cw_CLK | 4 fF | about 20 um from the delay cell / clock inverter |
| Cw_Q/Cw_QB | 6 fF | about 30 um to des2to8 |
| Cw_OUTA/OUTB/XP/XN | 0.6 fF | about 3 um inside the latch |
| Cw_TRIM0..4 | 2 fF | about 10 um of the static trim route inside the cell |

Offset expected from the kit's Pelgrom constants (`models_global.spice`: nfet_01v8_lvt 5.456 mV um,
nfet_01v8 3.356 mV um with the model's W/L factor, pfet_01v8 5.856 mV um; sigma(Vt) = A / sqrt(W L)):
input pair 4.3 mV per device, 6.1 mV for the pair; M3/M4 8.3 mV per device, 11.8 mV for the pair, times
the weight 0.29 = 3.4 mV; M5/M6 under 0.1 mV. Expected input-referred sigma about 7.0 mV. The lvt pair
is about 20 % worse than a standard-Vt pair of the same size (4.3 vs 3.6 mV per device at W 8 / L 0.2);
the speed at 1.0 V common mode needs it.

## Figures (all from the schematic netlist `build/cells/sa_slicer.spice`)

Benches are in `$RUNS/slicer/` (not committed). Common to all: inputs from PWL or DC sources
behind 1 kohm each (the front end's load resistors are 1.2 kohm), CLK a 1 GHz pulse with 40 ps edges
behind 50 ohm (and, where said, from a CMOS inverter Wn 2 / Wp 4), Q and QB each loaded by an inverter
(Wn 0.5 / Wp 1.2) and 2 fF. Corners: tt 1.8 V 25 C, ss 1.71 V 110 C, ff 1.89 V 0 C; kit library
`sky130.lib.spice` with the corner's `tt`/`ss`/`ff` section.

### CLK-to-Q (`delay.py`, `char_delay.py`, `char_trimdelay.py`)

Alternating decisions (every edge toggles Q), CLK rising at VDD/2 to the later of Q and QB crossing
VDD/2; worst over the edges of a 15-edge sequence of +-5 and +-50 mV. Every decision was right.

| corner | common mode | +-5 mV | +-50 mV |
|---|---|---|---|
| tt | 1.00 / 1.15 / 1.30 V | 237 / 223 / 218 ps | 201 / 185 / 178 ps |
| ss | 1.00 / 1.15 / 1.30 V | 299 / 283 / 279 ps | 252 / 234 / 227 ps |
| ff | 1.00 / 1.15 / 1.30 V | 191 / 178 / 173 ps | 165 / 151 / 145 ps |
| trim at +15 and -15, inputs at the trimmed trip point +-5 mV, 1.0 V | tt / ss / ff | 242 / 307 / 196 ps | 207 / 258 / 170 ps |
| CLK from an inverter | tt 1.15 V / ss 1.0 V | 228 / 308 ps | 191 / 262 ps |

Targets of this block: under 300 ps at tt (met, worst 242 ps) and under 400 ps at ss (met, worst 308 ps).

### Trim step and range (`trim.py`, `offset.py`)

Trip point by bisection (12 steps over +-64 mV, 0.03 mV resolution) on a DC input difference; each
trial has one CLK edge with a +-20 mV preset (both signs, averaged; half their difference is the memory
of the last decision) and then the decision edge. No mismatch.

| corner | common mode | range (codes -15 / +15) | step, first LSB / smallest / mean | memory (max) |
|---|---|---|---|---|
| tt | 1.00 V | +-36.7 mV | 2.84 / 2.08 / 2.45 mV | +-0.23 mV |
| tt | 1.15 V | +-47.2 mV | 3.67 / 2.67 / 3.15 mV | +-0.25 mV |
| tt | 1.30 V | +-57.0 mV | 4.42 / 3.20 / 3.80 mV | +-0.30 mV |
| ss | 1.00 V | +-32.5 mV | 2.64 / 1.78 / 2.17 mV | +-0.61 mV |
| ss | 1.15 V | +-40.3 mV | 3.30 / 2.20 / 2.69 mV | +-0.84 mV |
| ff | 1.00 V | +-41.4 mV | 3.14 / 2.44 / 2.76 mV | +-0.09 mV |
| ff | 1.15 V | +-53.6 mV | 4.06 / 3.12 / 3.57 mV | +-0.11 mV |
| ff | 1.30 V | +-64.0 mV | 4.91 / 2.72 / 4.26 mV | +-0.12 mV |

Code +0 and code -0 trip within 0.02 mV of each other and of zero at every row. The step exceeds 4 mV
only at the first LSBs at 1.3 V (tt) and at 1.15..1.3 V (ff); the range is at least +-30 mV
everywhere, +-32.5 mV at its smallest (ss, 1.0 V).

### Offset with mismatch (`mc.py`, `mcfull.py`)

Kit mismatch switched on with the `<corner>_mm` library sections (`MC_MM_SWITCH=1`), `.option seed=N`
with fixed seeds 1..10, 1.15 V common mode. Before trim = trip point at code +0. After trim: the code
whose nominal shift best cancels it, and its two neighbours, measured with the same seed; the smallest
|trip| is kept (what a toggle search over the code finds).

| corner | before trim: worst of 10 seeds / rms | code chosen (range) | after trim: worst of 10 seeds |
|---|---|---|---|
| tt | 17.56 / 9.65 mV | -5 .. +3 | 1.69 mV |
| ss | 18.33 / 10.09 mV | -6 .. +4 | 1.44 mV |
| ff | 17.17 / 9.45 mV | -4 .. +3 | 1.66 mV |

The rms over 10 seeds (about 9.7 mV) is above the 7.0 mV expected from the Pelgrom figures; ten samples
put the true sigma between about 6.8 and 17 mV (95 %), so this is not yet a disagreement. The worst
seed uses 32 to 45 % of the trim range (45 % at ss); the after-trim residue is at most half a
step plus the memory, well inside the 8 mV limit.

A seed gives the same draws in every run (seed 1 run twice gave the same trip point). With an earlier input pair (W 6 /
L 0.15) the same seeds gave an rms of 12.0 mV at tt; the 20-seed rms with the final pair and the
earlier trim drive was 8.3 mV.

### Loads presented to other blocks

| figure | tt | ss | ff | bench |
|---|---|---|---|---|
| INP capacitance, AC 100 MHz, CLK low (precharge) | 9.9 fF | 9.9 fF | 10.0 fF | `cin.py`, includes Cw_INP 4 fF |
| INP capacitance, AC 100 MHz, CLK high (resolved) | 18.5 fF | 18.2 fF | 18.7 fF | `cin.py` |
| INP capacitance, average while clocked at 1 GHz | 18.6 fF | 19.3 fF | 18.7 fF | `cin.py` (10 mV sine at 0.75 GHz, 20 ns window; the same method gives 10.000 fF for an ideal 10 fF, `cin_check.py`) |
| CLK charge per rising edge / VDD | 20.5 fF | 20.4 fF | 20.9 fF | `delay.py`, includes Cw_CLK 4 fF |
| CLK capacitance, AC 100 MHz, CLK low / high | 17.5 / 19.6 fF | 17.3 / 19.4 fF | 17.6 / 20.0 fF | `cin.py`, includes Cw_CLK 4 fF |
| kickback at the inputs behind 1 kohm, peak differential / common mode | 5.0 / 158 mV | 4.9 / 146 mV | 6.6 / 179 mV | `kick.py` |
| kickback left 450 ps after the edge, differential / common mode | 0.002 / 0.006 mV | 0.03 / 0.07 mV | 0.000 / 0.001 mV | `kick.py` |
| supply current at 1 GHz, Q toggling every cycle | 151 uA | 150 uA | 156 uA | `delay.py`, 1.15 V, slicer alone |
| supply current at 1 GHz, same decision every cycle | 130 uA | 130 uA | 135 uA | `kick.py` |

The common-mode kick is large (about 150 mV peak behind 1 kohm) but gone long before the other
slicer on the same front-end output samples, 500 ps later. While Q holds the same value, Q/QB move
by at most 143 mV (ff), about 220 ps into the precharge, when NA/NB rise and couple through the pull-up
gates; the keepers restore it within the low phase.

Energy: about 150 uA x 1.8 V = 0.27 mW, 0.27 pJ per decision at 1 GHz (tt).

## Not run

- No layout; every figure is from the schematic with the estimated wire loads above.
- No transient noise (ngspice's devices are silent in transient) and no input-referred noise figure.
- CLK-to-Q was not run with mismatch, nor with a non-50 % clock duty cycle.
- The offset with the front end in front of the slicer (the `offset` bench of the specification) is
  not run here; the mismatch runs above are the slicer alone, at 1.15 V common mode only.
- The trim sweep at ss with 1.3 V common mode was not run.
- Input common mode was swept at 1.0, 1.15 and 1.3 V only.
