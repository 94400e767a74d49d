# dly_cell: one loaded node could not hold the range at ss, and more loaded nodes in phase killed the pulse

(The cell that these prototypes led to is not in these sources: docs/notes/dly-cell-one-buffer-deskew.md.)

**Seen (measured).** Prototype decks in $RUNS/clock/x (r/v1 .. r/v16; schematic-level devices, not
committed): the two-chain cell written as plain SPICE by a small generator, each phase from a 1 GHz
source behind 50 ohm through a clk_buf with 45 fF (as benches/blocks/dly_cell.cir), OUT and OUTB
loaded by a sa_slicer's CLK and a ckb_dummy each; eight copies of the cell side by side at codes 0, 1,
8, 15, 16, 31 and, on a clock pair with a 513 / 487 ps duty, codes 0 and 31; each delay after 8 ns.
Rising delays IN to OUT in ps, code 0 / code 31 (tt, ss, ff):

| deck | chain (inverters; loaded nodes) | tt | ss | ff | what went wrong |
|---|---|---|---|---|---|
| v1 | A A A B; N2, unit 1 x 0.5 um | 258 / 473 | 332 / 515 | 205 / 425 | range 183 ps at ss (under 250) |
| v2 | the same, unit 1 x 1.2 um | | 332 / 553 | | range 221 ps at ss: it hardly grows with the load |
| v7 | the same, switch 0.75, unit 1 x 0.9 um | 285 / 632 | 368 / 589 | 225 / 577 | 221 ps at ss; at tt, code 31, OUT's fall came before its rise (dying) |
| v10, v11 | A A A B; N1 and N2 | 306 / 515 | 402 / 552 | 240 / 483 | at ss code 31 came earlier than code 16 (not monotonic); 62..81 ps of duty skew |
| v5, v6 | A A A B; PMOS banks behind pfet switches on N1, N3, NMOS on N2 | | | | no OUT edge from code 15 (ss) or 31 (tt, ff) |
| v3, v12 | A A A A A B; N2 and N4 | 380 / dead | 491 / dead | 302 / 696 | no OUT edge at code 31 (ss, tt) |
| v13 | as v12, the readers of N2 and N4 Wn 2 / Wp 1 | 314 / 677 | 393 / 687 | 251 / 608 | OUT high 707..779 ps at code 0 (70..78 % duty) |

**Cause (measured on those figures).** An nfet switch with an NMOS capacitor loads its node in a window
around the 50 % point and slows its rise much more than its fall (v1 at tt, code 31: +215 ps on the
rise, +94 ps on the fall). One node therefore gives at most about 220 ps at ss, where the window is
narrowest: a larger bank, or a larger switch, adds almost nothing more (v2, v7). Two such nodes in
phase with IN add their rise delays, and OUT's high phase (500 ps + fall delay - rise delay) shrinks by
both until it vanishes at code 31 (v3, v12). Loading a node out of phase with IN (v10, v11) balances
the phases but puts the bank's memory (docs/notes/clk-dly-duty-memory.md) on OUT's rising edge; PMOS
banks on the out-of-phase nodes (v5, v6) slow OUT's rise as well, and the pulse dies sooner.

**Fix.** Two banks, on N2 and N4 (in phase with IN), each read by an inverter K of Wn 1.4 / Wp 1.6
(clk_buf's first-stage devices with the threshold lowered: the slow rise is read early, the fall late),
so that the high phase comes back without moving the memory onto the sampling edge: deck v16, OUT high
583 / 496 / 355 ps at codes 0 / 16 / 31 (tt), range 382 / 349 / 375 ps (tt / ss / ff), every code live.
v13's Wn 2 / Wp 1 gave too much back.

**Then (measured).** The block bench at ss on v16 ($RUNS/clock/blocks_ss, benches/blocks/dly_cell.cir)
stopped on its settling check: at code 31 a node stayed 20.1 % of VDD short of the high rail
(settle_high_pct); the prototype deck found it to be N4 (top 1.345 V of 1.71 V), the second bank's node,
whose high phase is shortened by the first bank's slow rise. A stronger driver of N4 (Wn 0.7 / Wp 3.5,
v18) cut the range at ss to 226 ps; units 1 x 0.3 on N4 (v19) left it at 15.4 %. **Fix:** N2's reader
Wn 1.6 / Wp 1.4 (more of the high phase given back before N4) and units 1 x 0.45 on N2, 1 x 0.3 on N4
(v20): N4 within 12.5 % of its rail at ss, range 362 / 323 / 356 ps (tt / ss / ff).
