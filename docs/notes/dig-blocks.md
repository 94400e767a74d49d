# Digital blocks: ser8to2, des2to8, clkdiv (timing contracts and figures)

All figures come from ngspice transients of the schematic netlists (`build/cells/*.spice` from
`cells/*.sch`, and `netlists/*.spice`) with the kit's models at tt (1.8 V, 25 C), ss (1.71 V, 110 C)
and ff (1.89 V, 0 C). Decks and analysis scripts are in `$RUNS/dig/` (not committed).
T = 1 ns is the CK period. Leaves: `inv`, `inv_x4`, `nor2`, `mux2`, `dff_r`, and since the energy
redesign of ser8to2 and des2to8 (docs/notes/dig-ser-des-energy.md) `dff` (a flop without reset) and
`latch_n` (see `cells/*.md`). The dividers (clkdiv) use `dff_r` with RN tied to VDD, unchanged.
The ser8to2 and des2to8 figures below come from benches recreated for the redesign in `$RUNS/digi/`
(`dig.py`, the stimulus and checks described with each table; not committed); clkdiv's from `$RUNS/dig/`.

## ser8to2 (`D0..D7 CK CKB RSTN E O CK250 VDD VSS`)
Topology (netlists/ser8to2.spice, since docs/notes/dig-ser-des-energy.md): a 4:1 mux2 tree in front of
each output flop, D2..D7 in a 250 MHz register; six flops on CK or CKB (twelve before).
Contract, for a CK250 rise on CK rising edge r (time 0) and the byte then on D (unchanged by the
redesign except where it says so):
- After RSTN rises (at least 200 ps before a CK rising edge), CK250 first rises on that first CK
  rising edge. Checked with RSTN 300 ps (tt, ss, ff) and 200 ps (ss) before the edge.
- D0 is sampled on the CK falling edge at +0.5 T, D1 on the CK rising edge at +1 T (through the trees);
  D2..D7 by the register at +0.2..0.4 T (its clock rises with CK250; before the redesign D0 D2 D4 D6 were
  sampled at +0.5 T and D1 D3 D5 D7 at +1 T).
- E carries D0 in the CK-high half [+1 T, +1.5 T], D2 in [+2 T, +2.5 T], D4 in [+3 T, +3.5 T],
  D6 in [+4 T, +4.5 T]; O carries D1 in the CK-low half [+1.5 T, +2 T], D3, D5, and D7 in
  [+4.5 T, +5 T]. Latency: D0 goes on the wire one CK period after the CK250 edge.
- D must hold from +0.15 T to +1.05 T: runs with the bytes arriving at +0.15 T and with them leaving at
  +1.05 T passed at ss and ff (at ss, +0.15 T pushes E's clock-to-output out by 26 ps: the edge of the
  window there). The lane changes D 2 T from each capture.
- While RSTN is low: E = O = 1, CK250 = 0.

Bench (recreated as `$RUNS/digi/dig.py ser`, not committed): 18 PRBS7 bytes (x^7 + x^6 + 1, seed 0x7F)
from PWL sources with 50 ps edges behind 200 ohm, changing 2 T before each capture edge (as the lane),
CK and CKB 1 GHz with 40 ps edges behind 50 ohm, RSTN rising at 2.0 ns (about 470 ps before the first
edge) behind 200 ohm, 15 fF on E, O and CK250. Each of 136 bits (17 bytes) is checked over its whole
window (no VDD/2 crossing, right level). Runs `$RUNS/digi/fin4_ser_{tt,ss,ff}` (the committed netlist),
`r300_ser_{tt,ss,ff}` and `r200_ser_ss` (RSTN 300 / 200 ps before the edge), `dwe4_{ss,ff}` and
`dwl4_{ss,ff}` (bytes arriving at +0.15 T, leaving at +1.05 T); before the redesign `base_ser_tt`.

| | tt | ss | ff |
|---|---|---|---|
| bit errors / bits | 0 / 136 | 0 / 136 | 0 / 136 |
| the same, RSTN 300 ps (and 200 ps) before the edge; CK250 first rises on that edge | 0 / 136 | 0 / 136 (0 / 136) | 0 / 136 |
| the same, D arriving at +0.15 T / leaving at +1.05 T | not run | 0 / 136, 0 / 136 | 0 / 136, 0 / 136 |
| E after CK falls, O after CK rises | 214..237 ps | 276..306 ps | 174..190 ps |
| output settled before its window | 262 ps | 193 ps | 310 ps |
| output holds after its window | 214 ps | 276 ps | 174 ps |
| CK250 after its CK edge | 329 ps | 423 ps | 263 ps |
| VDD current (with the 15 fF loads) | 0.335 mA | 0.327 mA | 0.351 mA |
| energy at 2 Gb/s (current x VDD / 2 Gb/s) | 0.301 pJ/b | 0.280 pJ/b | 0.332 pJ/b |
| before the redesign: current, CK250 delay | 0.498 mA (0.448 pJ/b), 308 ps | 0.498 mA, 396 ps | 0.532 mA, 244 ps |
| input C: CK / CKB / D (estimate from the leaves) | 10.3 / 9.2 / 2.1 fF | 10.3 / 9.2 / 2.1 fF | 10.4 / 9.4 / 2.2 fF |

Before the redesign the tt current came from `base_ser_tt` (0.498 mA, the same bench), ss and ff from
this note's earlier table (0.498 and 0.532 mA, the old bench `tb_ser8to2.tpl`). CK250 came 19..27 ps later
than before: q0b drives the register's inv_x4 beside CK250's (docs/notes/dig-ser-register-clock.md).
Input C is estimated from the leaves' figures: CK reaches three dff_r clock inputs and 3 fF of wire,
CKB two dff_r and one dff and 3 fF (18.5 fF each before, measured). RSTN drives four dff_r RN inputs
(4.6 fF each) and 4 fF of wire: about 22 fF (61 fF before), an estimate, not measured on the block.

## des2to8 (`E O CK Q0..Q7 CK250 VDD VSS`, no reset input)
Topology (netlists/des2to8.spice, since docs/notes/dig-ser-des-energy.md): demultiplexed by the four
250 MHz phases of its divide-by-4; one latch_n and two flops on CK (eleven flops and an inv_x4 before).
- E passes two `inv` and a latch transparent while CK is low; O passes two `inv`. The pair E(k), O(k)
  (E(k) launched on CK rising edge k, O(k) on the falling edge after it) is sampled on the 250 MHz phase
  of edge k+1, 0.2..0.4 ns after that edge (O two inverters later); pairs 0..2 of a byte in pair flops,
  pair 3 straight into the byte register. (Before: E sampled on the CK rising edge after its own, O on
  the CK falling edge after its own, through shift chains.)
- Q0 is the first bit received (an even bit), Q1 the odd bit after it, ..., Q7 (as before).
- Q[7:0] changes once per 4 T, about 0.2..0.3 ns after CK250 falls (Q7 about 0.1 ns after the others);
  CK250 rises 2 T later, in the middle: Q is settled at least 1.58 ns before and holds at least
  2.16 ns after each CK250 rising edge (all corners, table). Sample Q on CK250's rising edge.
- The byte boundary is where the divide-by-4 wakes (the logic searches the alignment).

Bench (recreated as `$RUNS/digi/dig.py des`, not committed): copies fed with one PRBS7 stream, E
changing 150 or 450 ps after CK rises and O 150 or 450 ps after CK falls, in the four combinations, one
copy each on its own supply; 50 ps edges behind 200 ohm; CK 1 GHz, 40 ps edges behind 50 ohm; 5 fF on
each Q (a logic flop input and wire), 15 fF on CK250. At every CK250 rise after 12 ns, Q[7:0] must be
eight consecutive stream bits in order, one alignment for the whole run, Q0 an even bit. Runs
`$RUNS/digi/fin_des_{tt,ss,ff}` (50 ns: 80 bits a case; the committed netlist), `hi_des_{tt,ss,ff}`
(CK starting high), `me_des_{ss,ff}` and `mo_des_{ss,ff}` (input window), `duty_des_ss` (CK high for
403 ps of its period); before the redesign `base_des_tt` (80 ns, 136 bits a case).

| | tt | ss | ff |
|---|---|---|---|
| errors / bits, each of the 4 timing cases | 0 / 80 | 0 / 80 | 0 / 80 |
| Q settled before / holds after CK250 rise | 1.70 / 2.21 ns | 1.588 / 2.29 ns | 1.77 / 2.16 ns |
| VDD current per copy | 0.229 mA | 0.221..0.223 mA | 0.241 mA |
| energy at 2 Gb/s (current x VDD / 2 Gb/s) | 0.206 pJ/b | 0.189..0.191 pJ/b | 0.227 pJ/b |
| before the redesign: errors, Q settled / holds, current | 0 / 136, 1.74 / 2.23 ns, 0.557 mA (0.501 pJ/b) | 0 / 136, 1.67 / 2.30 ns, 0.545 mA | 0 / 136, 1.80 / 2.19 ns, 0.584 mA |
| input C: CK / E (estimate from the leaves) | 8.0 / 2.1 fF | 8.0 / 2.1 fF | 8.2 / 2.2 fF |
| CK pin against ckb_dummy (des_pin_err_ps) | -0.03 ps | -0.11 ps | 0.00 ps |

Before the redesign: tt from `base_des_tt` (this bench, 80 ns), ss and ff from this note's earlier table
(the old bench `tb_des2to8.tpl`). Input C is estimated from the leaves' figures: CK reaches two dff clock
inputs (1.37 fF each at tt), latch_n's clock input (2.26 fF) and 3 fF of wire (18.7 fF before,
measured); E and O one inv. des_pin_err_ps: the blocks bench at tt ($RUNS/digi/blocks_tt) and a side
deck of the same two drivers at ss and ff ($RUNS/digi/pin).

Start-up: each run starts from the DC operating point (no reset, no `.ic`). The same check with CK
starting high (two cases, 150/150 and 450/450 ps, 40 ns, 56 bits a case) passed at tt, ss and ff.

Input window (one copy a case, 36..40 ns): E changing 0, 60, 800 ps after its edge with O at 300 ps
passes at ss and ff, 900 ps fails at both (runs me_des_ss, me_des_ff); O changing 0, 60, 600 ps with E at
300 ps passes at ss and ff, 700 ps passes at ss and fails at
ff (runs mo_des_ss, mo_des_ff). So the slicers' 150..450 ps sits inside a window of at least 0..800 ps
for E and 0..600 ps for O: 150 ps or more of margin on either side at the corners run (before: at least
0..750 ps for both). The first phase-sampled version sampled O 0.1 ns earlier and lost its late side
(docs/notes/dig-des-odd-window.md).

CK duty: with CK high for 403 ps of its 1 ns (the delay cell's OUT at ss, code 31, cells/dly_cell.md),
the latch reopens about 100 ps early: both cases 150/150 and 450/450 ps passed at ss, 0 / 56 bits each
(run duty_des_ss, 40 ns); the input window with that duty was not run.

## clkdiv (`CK CK250 CK125 VDD VSS`, no reset input)
Johnson counter (divide by 4) and a toggle flop that changes on the CK edge leaving state 00, so
CK125 changes only with a rising CK250 edge, both from flops on the same CK edge through equal
inv_x4 buffers. Bench `tb_clkdiv.tpl` (CK starting low) and `tb_clkdiv_hi.tpl` (CK starting high):
transient from the DC operating point, 1 GHz CK (40 ps edges, 50 ohm), 15 fF on each output, 40 ns.

| | tt | ss | ff |
|---|---|---|---|
| CK250 period / high time | 4.000 / 1.986 ns | 4.000 / 1.982 ns | 4.000 / 1.990 ns |
| CK125 period / high time | 8.000 / 3.987 ns | 8.000 / 3.982 ns | 8.000 / 3.992 ns |
| CK rise to CK250 rise / CK125 rise | 287 / 300 ps | 370 / 386 ps | 228 / 238 ps |
| VDD current (with loads) | 127 uA | 124 uA | 133 uA |

CK input C (charge on a rising edge / VDD, `tb_clkdiv_cin.tpl`): 10.3 fF tt, 10.3 fF ss, 10.4 fF ff. Start-up: `dig-divider-startup.md`; no `.ic` is needed.

## Not run
No layout or extraction of any of these; no mismatch; no supply noise; ser8to2's D window was run at
its two bounds at ss and ff only (no finer sweep, not at tt); ser8to2 was not run with CK and CKB
skewed; des2to8's input window not at tt; the new leaves' metastability not characterised.
