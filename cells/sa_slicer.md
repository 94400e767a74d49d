# sa_slicer: StrongARM slicer with offset-trim DAC and output latch

Ports, in netlist order: `INP INN CLK TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 Q QB VDD VSS`.

- `INP`, `INN`: from the receiver front end (`grs_rx_fe` OUTP/OUTN), common mode 1.0..1.3 V.
- `CLK`: evaluates on the rising edge, precharges while low (even slicer: CKD; odd slicer: CKD inverted).
- `TRIM6..TRIM0`: static CMOS levels from the logic. TRIM6 is the sign, TRIM5..TRIM0 the magnitude
  (weights 32 16 8 4 2 1, code 0 = no trim): 7 bits, as many as the rows trim_range and trim_step need
  (below: "Why 6 magnitude bits").
- `Q`, `QB`: Q = 1 when INP - INN is above the trip point at the rising edge. Both are held for the
  whole period: valid from about 338 ps after the rising edge at index 0 and 378 ps at the widest trim
  (slow corner, 5 mV, 1.0 V common mode; 310 ps for the 5-bit slicer) until at least 125 ps after the
  next rising edge (the earliest change of Q or QB seen with the 5-bit slicer: fast corner, 50 mV,
  1.3 V; not rerun). Q changes once per period.

Trim sign, as the offset loop must use it: **TRIM6 = 1 moves the trip point positive** (more INP is
needed for Q = 1), TRIM6 = 0 moves it negative, by about `magnitude x step`. So when the slicer reads
mostly Q = 1 with the line idle (its trip point is below zero), the loop must move towards TRIM6 = 1
and larger magnitudes; mostly Q = 0 means TRIM6 = 0 and larger magnitudes. Code +0 (TRIM6 = 0) and
code -0 (TRIM6 = 1, magnitude 0) give the same trip point. Ordered by the signed index -63 .. +63 the
trip point rises monotonically (the blocks bench's trim deck at every index, both slicers, the front
end's output common mode and +-0.15 V of it, at tt, ss and ff: "Trim step and range" below).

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
   NMOS capacitors (gate on X, source/drain joined on a node K; mult 1, 2, 4, 8, 16, 32). K = 0 puts the
   capacitor in (the channel inverts while X is above Vt, which covers the whole integration); K = VDD
   leaves only overlap and depletion. Extra capacitance on one integrating node slows its discharge,
   which the input must make up: the trip point moves towards that side. Each K has its own inverter
   (MKN/MKP, mult 2^k) fed by A = bit AND side, a NOR2 of the inverted bit (MBB inverters) and the
   inverted side select (T6B for XP, TRIM6 for XN).
5. **Precharge of the integrating nodes:** MR3/MR4 (W 4) to VDD and MEQ (W 1) between XP and XN while
   CLK is low, so that both start every evaluation at VDD whatever the trim and the last decision
   (docs/notes/slicer-trim-bank-precharge.md: with the 6-bit banks the earlier W 1 left a memory of about
   16 mV and lost the trim's reach in a steady clock).

### Why capacitors on the integrating nodes, not an extra input pair

- The trim adds nothing to INP/INN: the front end sees the same load at every code, and the trim
  devices add no mismatch of their own in series with the signal.
- No static current, no bias generator, no extra clocked tails: the TRIM levels only set K nodes.
- The shift is about (dC/C) x Vov/2 of the input pair, so it scales with the same overdrive as the
  pair's own sensitivity; the step does vary with common mode and corner (table below), which the
  offset loop absorbs because it searches the code on the real slicer.
- Cost: the off-state capacitance loads XP/XN at every code (in the first sizing, taking the trim
  capacitors out saved 57 of 382 ps; not repeated on the final sizing), full scale adds about 5 ps
  with the 5-bit banks (tt, 1.0 V: 242 against 237 ps) and 23 to 36 ps with the 6-bit ones (CLK-to-Q
  below), and the step compresses at high codes (5-bit: 3.7 mV for the first LSB, 2.7 mV for the last
  at tt, 1.15 V; 6-bit: the first steps are 1.3 times the mean, "Trim step and range"). With the
  6-bit banks the integrating nodes also need a stronger precharge (item 5), which costs speed at every
  code: the reach that the rows ask for (15 mV at the pad, about 70 mV at the slicer) is near what this
  principle gives within the 400 ps of the locked CLK-to-Q row.
  An extra pair with binary-weighted tails would need a reference for its gates or a clocked tail per
  bit, would load the inputs or the tail node, and carries its own Vt mismatch.

## Sizes and why

| device | size | reason |
|---|---|---|
| MT (tail) | nfet_01v8 W 16 (nf 8) L 0.15 | with the 7-bit banks the tail current sets the sampling window: W 16 with the pair of W 12 raises the pair's overdrive, which shortens integration and regeneration (CLK-to-Q at ss, 1.0 V, index 0: 337.5 against 347.4 ps with W 12; aperture width 50.4 against 55.4 ps) and gives more trim reach per unit; W 24 / 32 were 4 / 7 ps narrower but load CLK with 39 / 46 fF against 33 fF (docs/notes/slicer-speed-7bit-tail-pair.md). (5-bit slicer: W 8 pulled TAIL to about 50 mV within the 40 ps CLK edge; W 10 gave no speed there) |
| M1/M2 (input pair) | nfet_01v8_lvt W 12 (nf 6 x 2 um) L 0.2 | W 12 with the tail of W 16: faster integration (docs/notes/slicer-speed-7bit-tail-pair.md); a pair of W 16 dilutes the trim units with its drain capacitance (reach 61 against 76 mV with W 8 at ss, 1.0 V) and needs MR3/MR4 W 5; the inputs' capacitance at 100 MHz, ss, CLK high, rises from 18.1 to 25.1 fF (the slicer without its wire). lvt for speed: at 1.0 V common mode the standard-Vt pair (W 4 / L 0.2) had about 0.45 V of overdrive and took 382 ps at 5 mV (tt), `docs/notes/slicer-speed-low-cm.md`. W x L = 1.6 um2 for offset (below). Going from W 6 / L 0.15 to W 8 / L 0.2 cut the sigma by 1.33 and was 6 ps faster |
| M3/M4 (cross NMOS) | nfet_01v8 W 3 (nf 2) L 0.15 | regeneration; its Vt error reaches the input with a weight of 0.29 (`sens.py`: a 10 mV source in series with one gate moved the trip point 2.86 mV; 10.0 mV for M1); W 4 was no faster |
| M5/M6 (cross PMOS) | pfet_01v8 W 2 (nf 2) L 0.15 | restores the high side; weight 0.005 (`sens.py`) |
| MR1/MR2 (precharge OUTA/OUTB) | pfet W 1.5 | settles within the 460 ps low phase; W 0.6 left a +-5.5 mV memory (`docs/notes/slicer-precharge-memory.md`) |
| MR3/MR4 (precharge XP/XN) | pfet W 4 | bring XP/XN to VDD within the low phase with up to 63 trim units in inversion on one of them: with the pair of W 12 and units of L 0.20, W 3 read the same decision at every edge at index +-63 in a steady clock, W 4 every decision right (docs/notes/slicer-speed-7bit-tail-pair.md); with the pair of W 8, W 1 left them 0.4..0.5 V short at ss, W 2 (with MEQ) a memory of +-2.1 mV (docs/notes/slicer-trim-bank-precharge.md) |
| MEQ (XP to XN, CLK low) | pfet W 1 | equalises XP and XN in the precharge: with MR3/MR4 W 4 (final sizes) the memory of the last decision is +-0.52 mV at index 0 at ss, 1.0 V (with the first sizing and MR3/MR4 W 3: 0.01 mV; W 4 without MEQ there: +-2.8 mV) |
| MIA/MIB | Wn 0.7 / Wp 1.4 | isolating inverters; small, so OUTA/OUTB stay light |
| MNA/MNB | Wn 1 / Wp 2 | drive the 3 um pull-up gates |
| MQP/MBP | pfet W 3 (nf 2) | pull Q/QB up into Cw 6 fF plus the next stage |
| MQN/MBN | nfet W 1.2 | pull Q/QB down |
| MKQP/MKQN/MKBP/MKBN | W 0.42 L 0.3 | keepers: hold through the precharge, weak enough to be overridden at once |
| MCPk/MCNk (trim caps) | nfet W 0.42 L 0.20, mult 1 2 4 8 16 32 | L 0.20 with the pair of W 12 and the tail of W 16: the larger pair's drain capacitance dilutes the units, L 0.20 gives back the reach (one-edge trip at index +63, ss, 1.0 V: 81.7 mV against 76.3 mV for the slicer with the pair of W 8 and L 0.18; docs/notes/slicer-speed-7bit-tail-pair.md). W at the kit's minimum, so the unit is set by L; with the pair of W 8: L 0.15 reached 15.5 mV at the pad at ss, 1.02 V (72.7 mV at the slicer over the front end's 4.68), too little margin over the row's 15 mV; L 0.18 reaches 17.9 mV there with the largest step 0.69 mV at the pad (ff, 1.40 V) (one-edge trials with MR3/MR4 W 1, $RUNS/trim_explore d.txt, e.txt; the final figures in "Trim step and range") |
| MKNPk/MKNNk | nfet W 0.42, mult 2^k | pulls K to 0 with the same time constant for every bit |
| MKPPk/MKPNk | pfet W 1, mult 2^k | holds K at VDD in the off state, equally for every bit and side (`docs/notes/slicer-trim-off-state.md`) |
| MAP*/MAN* (NOR2), MBB* (bit inverters), MI6 (T6B) | W 0.42 (MI6P 0.84); NOR2 of bits 3, 4, 5 mult 2, 4, 8, MBB of bits 4, 5 mult 2, 4, MI6 mult 4 | static logic; the NOR2 drives the K inverter (mult 2^k), so its mult grows with the bit (no NOR2 drives more than four times its own unit load): the mult-8 inverter of bit 3 behind a unit NOR2 took 0.93 ns to settle at ss (docs/notes/offset-trim-settling.md), a mult-32 one would take about four times that |
| Cw_INP/Cw_INN | 4 fF | estimated wire, about 20 um to the front end (0.2 fF/um) |
| Cw_CLK | 4 fF | about 20 um from the delay cell / clock inverter |
| Cw_Q/Cw_QB | 6 fF | about 30 um to des2to8 |
| Cw_OUTA/OUTB/XP/XN | 0.6 fF | about 3 um inside the latch |
| Cw_TRIM0..6 | 2 fF | about 10 um of the static trim route inside the cell |

Offset expected from the kit's Pelgrom constants (`models_global.spice`: nfet_01v8_lvt 5.456 mV um,
nfet_01v8 3.356 mV um with the model's W/L factor, pfet_01v8 5.856 mV um; sigma(Vt) = A / sqrt(W L)):
input pair 4.3 mV per device, 6.1 mV for the pair; M3/M4 8.3 mV per device, 11.8 mV for the pair, times
the weight 0.29 = 3.4 mV; M5/M6 under 0.1 mV. Expected input-referred sigma about 7.0 mV. The lvt pair
is about 20 % worse than a standard-Vt pair of the same size (4.3 vs 3.6 mV per device at W 8 / L 0.2);
the speed at 1.0 V common mode needs it. These figures are of the pair of W 8; the final pair of W 12 /
L 0.2 gives 3.5 mV per device, 5.0 mV for the pair, and about 6.0 mV in all if M3/M4's weight stays 0.29
(not measured with the final sizes; the tables below are of the W 8 pair).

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
The table above is of the 5-bit slicer. The 7-bit slicer with its final sizes (MT W 16, M1/M2 W 12,
units L 0.20, MR3/MR4 W 4, MEQ W 1), the same alternating +-5 mV about the one-edge trip point at 1.0 V
common mode, inputs behind 1.2 kohm, CLK from a clk_buf behind 50 ohm, the odd slicer beside it on an
inverter, 8 edges (scratch `ph.py`, $RUNS/trim2_x, `vC20m4_C.txt`; docs/notes/slicer-speed-7bit-tail-pair.md
for the variants tried and where the time goes), beside the locked slicer_clk_to_q (400 ps at index 0 on
the extraction, lock/signoff/sa_slicer.limits.toml), and the first 7-bit sizing (MT W 8, M1/M2 W 8, L 0.18,
MR3/MR4 W 3; $RUNS/trim_explore/clkq.py, `q7_C.txt`):

| corner | index 0 | index +63 | index -63 | first 7-bit sizing: 0 / +63 / -63 |
|---|---|---|---|---|
| tt | 262.8 ps | 286.0 ps | 289.7 ps | 294.8 / 320.9 / 324.8 ps |
| ss | 337.5 ps | 373.2 ps | 377.5 ps | 390.9 / 420.2 / 427.1 ps |
| ff | 205.3 ps | 221.3 ps | 226.2 ps | 231.4 / 254.3 / 258.0 ps |

The widest trim adds 16 to 40 ps; at ss the slicer is 62 ps inside the locked 400 ps at index 0 in the
schematic (the 5-bit slicer: 299 ps). Every decision was right. Of the 337.5 ps at ss, index 0 (the slowest
edge), 69.2 ps are integration, 110.1 ps regeneration and 158.2 ps the output latch (the phases as
defined in the note; the first 7-bit sizing: 85.7 / 144.3 / 161.6 ps).

### Trim step and range: the 7-bit DAC (benches/blocks/slc_trim.cir)

The blocks bench's trim deck (`signoff sim signoff/jiroa.toml blocks --corner C --out
$RUNS/trim2_blk_C -j 1` of this checkout, C = tt, ss, ff; the final sizes; generated from its
char_slc_trim logs with the bench's own parsers by the scratch `table2.py`, $RUNS/trim2_x): the schematic slicers with the extracted
front end, both slicers at every signed index -63..+63, one CLK edge per trial from the precharged
operating point, bisection to 0.15 mV, largest time step 20 ps; the even slicer at the front end's
output common mode and 0.15 V below it, the odd one at it and 0.15 V above it. "Gain" is the front
end's DC gain from the pad to its outputs, measured in the same deck (two operating points, +-20 uA into
the pad). The two slicers (the same circuit on the same kind of clock driver) trip alike to the bracket.

| corner | slicer | common mode | gain | reach at the slicer (-63 / +63) | reach at the pad | step at the slicer: first / smallest / mean / largest | largest / mean step at the pad |
|---|---|---|---|---|---|---|---|
| tt | even | 1.061 V | 4.987 | -92.2 / +92.3 mV | 18.50 / 18.51 mV | 1.86 / 1.11 / 1.46 / 1.94 mV | 0.388 / 0.294 mV |
| tt | even | 1.211 V | 4.987 | -116.6 / +116.6 mV | 23.38 / 23.38 mV | 2.27 / 1.49 / 1.85 / 2.35 mV | 0.471 / 0.371 mV |
| tt | odd | 1.211 V | 4.987 | -116.6 / +116.6 mV | 23.38 / 23.38 mV | 2.27 / 1.49 / 1.85 / 2.35 mV | 0.471 / 0.371 mV |
| tt | odd | 1.361 V | 4.987 | -139.2 / +139.3 mV | 27.92 / 27.93 mV | 2.73 / 1.79 / 2.21 / 2.88 mV | 0.576 / 0.443 mV |
| ss | even | 1.017 V | 4.535 | -82.8 / +82.8 mV | 18.26 / 18.26 mV | 1.67 / 1.00 / 1.31 / 1.68 mV | 0.369 / 0.290 mV |
| ss | even | 1.167 V | 4.535 | -105.7 / +105.7 mV | 23.30 / 23.30 mV | 2.12 / 1.30 / 1.68 / 2.13 mV | 0.469 / 0.370 mV |
| ss | odd | 1.167 V | 4.535 | -105.7 / +105.7 mV | 23.30 / 23.30 mV | 2.12 / 1.30 / 1.68 / 2.13 mV | 0.469 / 0.370 mV |
| ss | odd | 1.317 V | 4.535 | -128.3 / +128.3 mV | 28.29 / 28.29 mV | 2.54 / 1.60 / 2.04 / 2.54 mV | 0.559 / 0.449 mV |
| ff | even | 1.099 V | 5.075 | -106.5 / +106.5 mV | 20.98 / 20.98 mV | 2.13 / 1.30 / 1.69 / 2.20 mV | 0.433 / 0.333 mV |
| ff | even | 1.249 V | 5.075 | -133.0 / +133.0 mV | 26.21 / 26.21 mV | 2.72 / 1.64 / 2.11 / 2.72 mV | 0.537 / 0.416 mV |
| ff | odd | 1.249 V | 5.075 | -133.0 / +133.0 mV | 26.21 / 26.21 mV | 2.72 / 1.64 / 2.11 / 2.72 mV | 0.537 / 0.416 mV |
| ff | odd | 1.399 V | 5.075 | -158.5 / +158.6 mV | 31.24 / 31.24 mV | 3.18 / 1.98 / 2.52 / 3.25 mV | 0.640 / 0.496 mV |

No step is non-monotonic anywhere; +s and -s mirror about index 0 within 0.15 mV (the bracket). The
rows: `trim_range_mv` 18.50 / 18.26 / 20.98 mV at tt / ss / ff (at least 15: the smallest at ss, 1.017 V,
22 % above the limit), `trim_step_mv` 0.5765 / 0.5595 / 0.6403 mV (at most 1.0: the largest at ff,
1.399 V, 36 % below it). The first 7-bit sizing (MT W 8, M1/M2 W 8, units L 0.18, MR3/MR4 W 3,
$RUNS/trim_blk_C) gave 18.00 / 17.40 / 20.88 mV and 0.5765 / 0.5512 / 0.6256 mV; the reach after a
preset edge in a steady clock is about 4 % under these one-edge figures with the final sizes
(docs/notes/slicer-speed-7bit-tail-pair.md), which the rows do not see. A first run of the same searches with the odd slicer on an inverter after CKD
(the inverter then loaded CKD) and both slicers at all three common modes gave reaches 1 to 5 % larger
(17.07 mV at ss, 1.017 V; $RUNS/trim_explore/st2_C.log, schematic front end): the trim's shift
follows the clock edge a little.

**Why 6 magnitude bits** (measured). The rows need a reach of 15 mV with no step above 1.0 mV, at the pad,
at every corner and common mode. Over the table above the largest step is 2.21 times the smallest mean
step (0.640 / 0.290 mV; 2.26 with the first 7-bit sizing, 2.45 in the first run above): the step grows about 1.5 times from 0.15 V below to 0.15 V above the common
mode, the first steps are 1.3 times the mean (the shift compresses as capacitance adds on the node),
and the front end's gain cancels only part of the corners' spread. With 31 magnitude codes (5 bits)
that ratio may be at most 31 / 15 = 2.07, and a 5-bit bank of W 0.5 / L 0.15 units measured 2.12 before
any margin (reach 12.7 mV at the pad at ss, 1.017 V: `c1.txt`; first step 0.86 mV at the pad at ff,
1.399 V: `c2.txt`; one-edge trials, $RUNS/trim_explore). So 6 bits (63 codes, a ratio of up to 4.2)
with the unit at the kit's smallest width: the reach sets the unit (L 0.18 with the first sizing's pair
of W 8, L 0.20 with the final pair of W 12), and the largest step then has 36 % of margin.

**Memory and the steady clock** (measured, ss, 1.0 V; docs/notes/slicer-trim-bank-precharge.md): after
a preset edge of +20 or -20 mV the trip points agree within 0.01 mV at indices 0 and +-63, and the reach
after a preset edge lies within 1 % of the one-edge trial's, so the one-edge trials stand for the slicer
in a steady clock.

**Code settling** (measured, ss, `ksettle.py`): a K node reaches 10 % of VDD from its new level 0.62 ns
after its pin when its bit turns on, 0.31..0.35 ns when it turns off.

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

### Reach in sigma of the offset seen, and a slice's yield

The offset that the trim must take out, at the pad: the offset bench of CI run N (the 5-bit slicer with
the extracted front end, the spec/offset/C_sample_k/command.log files of that run,
`even_before_trim_mv` and `odd_before_trim_mv`: 10 mismatch samples x 2 slicers at each of tt, ss, ff)
has an rms of 1.85 mV over its 60 values (1.84 / 1.87 / 1.85 mV at tt / ss / ff, mean -1.0 mV, worst
3.85 mV); the slicer alone at 1.15 V (the table above, 10 seeds) had 9.65 mV rms at its input, 1.9 mV at
the pad through a gain of 5.05. The 7-bit trim's smallest reach, 17.40 mV at the pad (ss, 1.017 V), is
9.4 times that sigma (8.1 times for the row's 15 mV; 8.9 times from the mean of -1.0 mV). Assuming the
offset Gaussian with sigma 1.85 mV (its source: those 60 values, which share seeds across corners, so
they are 10 draws of each slicer, not 60), a slicer beyond the reach (either side) has a chance of about 5e-21 and
a slice of 32 slicers about 2e-19. With a sigma of 3 mV (the larger figure that the 5-bit trim's reach of
8..11 mV was judged against, 2.7 to 3.7 sigma) the reach is 5.8 sigma: about 7e-9 a slicer, 2e-7 a
slice. The 5-bit trim's smallest reach, 10.4 mV at ss at the common mode itself (CI run N: 48.7 mV over
a gain of 4.68), was 5.6 sigma of 1.85 mV (2e-8 a slicer, 6e-7 a slice). The mismatch figures of the 7-bit slicer are the offset
bench's: with the 7-bit slicer (`signoff sim signoff/jiroa.toml offset --corner C --out
$RUNS/trim_off_C -j 1` of this checkout) the same 60 values have an rms of 1.62 mV (1.60 / 1.64 /
1.63 mV, mean -0.41 mV, worst 4.09 mV at ss) and the offset after trim is at most 0.47 / 0.31 / 0.40 mV
at tt / ss / ff (codes -9 .. +8, no range flag); the slicer-alone table above was not rerun. With the
final sizes (`signoff sim signoff/jiroa.toml offset --corner C --out $RUNS/trim2_off_C -j 1`, C = tt,
ss, ff): the 60 values have an rms of 1.60 mV (1.60 / 1.61 / 1.58 mV, mean -0.53 mV, worst 3.44 mV), the
offset after trim is at most 0.47 / 0.31 / 0.57 mV at tt / ss / ff (offset_trimmed met), codes -7 .. +8,
no range flag; the smallest reach, 18.26 mV at the pad (ss,
1.017 V), is 9.9 times the sigma of 1.85 mV used above.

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
- The 7-bit DAC was not rerun through the 5-bit slicer's benches of this page (kickback, input and clock
  capacitance, supply current, the slicer-alone mismatch table): those figures are of the 5-bit slicer.
  The 7-bit slicer's loads were measured only as AC capacitances at 100 MHz, ss, of the slicer alone
  without the wires outside the cell (scratch `cap.py`, $RUNS/trim2_x): CLK low / high 33.1 /
  35.8 fF (the first 7-bit sizing 24.0 / 22.6 fF), INP with CLK low / high 13.0 / 25.1 fF (10.0 /
  18.1 fF); kickback, supply current and the clocked input capacitance were not rerun.
- The first 7-bit sizing (MT W 8, M1/M2 W 8, units L 0.18, MR3/MR4 W 3) was slower (391 ps at ss, 1.0 V,
  index 0) and its sampling window 1.8 times as wide as the 5-bit slicer's, which took the lane's
  sampling_margin at ss to 0.294 UI (docs/notes/lane-sampling-margin-ss-7bit-slicer.md). With the final
  sizes (docs/notes/slicer-speed-7bit-tail-pair.md) the blocks bench at ss fits slc_aperture_width_s
  53.3 ps (5-bit slicer 39.3 ps) and the lane at ss reads 0.336 UI ($RUNS/trim2_lane_ss). The
  steady-clock memory at index 0 is +-0.52 mV at ss, 1.0 V (the first 7-bit sizing +-0.01 mV), and the
  reach after a preset edge is 3.7 % under the one-edge figure that the trim rows use.
- Input common mode of the trim: the front end's at each corner and 0.15 V either side of it only.
