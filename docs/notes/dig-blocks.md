# Digital blocks: ser8to2, des2to8, clkdiv (timing contracts and figures)

All figures come from ngspice transients of the schematic netlists (`build/cells/*.spice` from
`cells/*.sch`, and `netlists/*.spice`) with the kit's models at tt (1.8 V, 25 C), ss (1.71 V, 110 C)
and ff (1.89 V, 0 C). Decks and analysis scripts are in `$RUNS/dig/` (not committed).
T = 1 ns is the CK period. Leaves: `inv`, `inv_x4`, `nor2`, `mux2`, `dff_r` (see `cells/*.md`).
No latch cell and no flop without reset were needed: the dividers use `dff_r` with RN tied to VDD.

## ser8to2 (`D0..D7 CK CKB RSTN E O CK250 VDD VSS`)
Contract, for a CK250 rise on CK rising edge r (time 0) and the byte then on D:
- After RSTN rises (at least 200 ps before a CK rising edge), CK250 first rises on that first CK
  rising edge. Checked with RSTN 300 ps (tt, ss, ff) and 200 ps (ss) before the edge.
- D0 D2 D4 D6 are sampled on the CK falling edge at +0.5 T, D1 D3 D5 D7 on the CK rising edge at +1 T.
- E carries D0 in the CK-high half [+1 T, +1.5 T], D2 in [+2 T, +2.5 T], D4 in [+3 T, +3.5 T],
  D6 in [+4 T, +4.5 T]; O carries D1 in the CK-low half [+1.5 T, +2 T], D3, D5, and D7 in
  [+4.5 T, +5 T]. Latency: D0 goes on the wire one CK period after the CK250 edge.
- D must hold from about +0.15 T to +1.05 T (estimate from leaf figures); the bench changes it at
  CK250's falling edge (+2 T).
- While RSTN is low: E = O = 1, CK250 = 0.

Bench `tb_ser8to2.tpl`: 18 PRBS7 bytes (x^7 + x^6 + 1, seed 0x7F) from PWL sources with 50 ps edges
behind 200 ohm, CK and CKB 1 GHz with 40 ps edges behind 50 ohm, 15 fF on E, O and CK250. Each of
136 bits (17 bytes) is checked over its whole window (no crossing, right level).

| | tt | ss | ff |
|---|---|---|---|
| bit errors / bits | 0 / 136 | 0 / 136 (and 0 / 136 with RSTN 200 ps ahead) | 0 / 136 |
| E after CK falls, O after CK rises | 214..237 ps | 276..304 ps | 173..187 ps |
| output settled before its window | 263 ps | 196 ps | 313 ps |
| output holds after its window | 214 ps | 276 ps | 173 ps |
| CK250 after its CK edge | 308 ps | 396 ps | 244 ps |
| VDD current (with the 15 fF loads) | 0.508 mA | 0.498 mA | 0.532 mA |
| input C: CK / CKB / D | 18.5 / 18.5 / 2.2 fF | 18.5 / 18.5 / 2.2 fF | 18.9 / 18.9 / 2.2 fF |

Input C is the charge the source delivers on a rising edge divided by VDD (it includes the block's
wire-load estimates). RSTN drives twelve flop RN inputs (4.6 fF each) and 6 fF of wire: about
61 fF, an estimate from the leaf figure, not measured on the block.

## des2to8 (`E O CK Q0..Q7 CK250 VDD VSS`, no reset input)
- E is sampled on the CK rising edge after the one that launched it, O on the CK falling edge
  after its own (ckn = not CK inside the block); both pass two `inv` first.
- Q0 is the first bit received (an even bit), Q1 the odd bit after it, ..., Q7.
- Q[7:0] changes once per 4 T, about 0.2 ns after CK250 falls; CK250 rises 2 T later, in the middle:
  Q is settled at least 1.67 ns before and holds at least 2.19 ns after each CK250 rising edge (all
  corners, table). Sample Q on CK250's rising edge.
- The byte boundary is where the divide-by-4 wakes (the logic searches the alignment).

Bench `tb_des2to8.tpl`: four copies fed with one PRBS7 stream, E changing 150 or 450 ps after CK
rises and O 150 or 450 ps after CK falls, in the four combinations; 50 ps edges behind 200 ohm;
CK 1 GHz, 40 ps edges behind 50 ohm; 5 fF on each Q (a logic flop input and wire), 15 fF on CK250.
At every CK250 rise after 12 ns, Q[7:0] must be eight consecutive stream bits in order, one
alignment for the whole run.

| | tt | ss | ff |
|---|---|---|---|
| errors / bits, each of the 4 timing cases | 0 / 136 | 0 / 136 | 0 / 136 |
| Q settled before / holds after CK250 rise | 1.74 / 2.23 ns | 1.67 / 2.30 ns | 1.80 / 2.19 ns |
| VDD current per copy | 0.557 mA | 0.545 mA | 0.584 mA |
| input C: CK / E | 18.7 / 2.2 fF | 18.7 / 2.2 fF | 19.1 / 2.2 fF |

Start-up: each run starts from the DC operating point (no reset, no `.ic`). The same check with CK
starting high (`tb_des2to8_hi.tpl`, 40 bits a copy) passed at tt, ss and ff.

Input window (`tb_des2to8_margin.tpl`, E and O changing 0, 60, 750 or 850 ps after their edge,
40 bits a copy): at ss 0, 60 and 750 ps pass and 850 ps fails (setup); at ff all four pass. So the
slicers' 150..450 ps sits inside a window of at least 0..750 ps: 150 ps or more of hold margin and
300 ps or more of setup margin at the corners run.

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
No layout or extraction of any of these; no mismatch; no supply noise; no sweep of D timing at
ser8to2 (its D window above is an estimate); ser8to2 was not run with CK and CKB skewed.
