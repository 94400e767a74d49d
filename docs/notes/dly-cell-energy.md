# dly_cell: where the five-copy cell's energy went, and the small-stage cell that cuts it

**Seen (measured).** The lane's energy breakdown gave the five-copy delay cell (five clk_buf copies a phase) 1.73 pJ/b at tt, the
largest part after the pumps (docs/notes/lane-energy-breakdown.md). Prototype decks in $RUNS/dly/proto
(gen.py, not committed: one chain of the cell written as plain SPICE, several copies side by side at
static codes, each from a clk_buf behind 50 ohm with 45 fF, OUT loaded by a sa_slicer's CLK and a
ckb_dummy, each copy on its own supply; schematic-level kit devices; figures of the 9th ns) took the
chain apart, one chain's supply power at tt:

| deck | what it holds | code 0 | code 16 | code 31 | delay code 0 / range |
|---|---|---|---|---|---|
| ref | the five-copy chain as it was (A and B stages, full 5-bit banks on N1..N8) | 0.94 mW | 1.54 mW | 2.08 mW | 659 / 580 ps |
| e2 | one clk_buf into the slicer clocks alone | 0.205 mW | | | |
| e1 | nine A stages and a B stage, no banks | 0.395 mW | | | 335 ps |
| u1 | ref with A stages for B (the B stage at the output only), units 0.42 x 0.4 on every node | 0.76 mW | 1.17 mW | code 31 lost | 768 / (446 at code 16) |

**Cause (measured on those runs).** Three parts: (1) the output into the slicer clocks, some 0.2 mW a
chain, which any cell pays; (2) the B stages (Wn 3 / Wp 7.5) driving four of the eight loaded nodes: the
energy of a picosecond of added delay is the current of the stage that drives the loaded node (delay
C V / 2I for a charge C V² a cycle), so those nodes cost three times the A nodes' energy for their
delay; (3) the fixed load of the banks at every code: 248 unit switches a chain, each with its drain
junction on a node, and 4 to 6 fF of wire a node (ref against e1: 0.36 mW a chain at code 0 with A
stages, u1).

**Fix.** Every loaded node is driven by a small stage (Wn 0.5 / Wp 1.2, clk_buf's stage-1 ratio), the
strong stages only at the output (clk_buf's A then B), and the five bits are spread over the eight nodes
instead of a full bank on each: 31 identical units a phase, as many on the nodes in phase with IN as on
those in antiphase, so every bit slows both output edges alike (OUT keeps IN's duty) and the weights stay
binary by construction to first order (cells/dly_cell.md). That is 62 unit branches a chain instead of
248, so each unit is some four times the old one (NMOS gate 0.42 x 0.66 um behind the same 0.42 um
switch), and 1.5 fF of wire a node. Prototype decks on the way (one chain, tt):

| deck | loaded stages (Wn / Wp) | unit capacitor | code 0 / 16 / 31 power | delay code 0 / range | ss: range, 27 -> 28 step, settling |
|---|---|---|---|---|---|
| s5 | 0.42 / 1.0 | 0.42 x 0.45 | 0.395 / 0.504 / 0.600 mW | 698 / 586 ps | 614 ps, 11.1 ps, 9.3 % |
| t3 | 0.46 / 1.1 | 0.42 x 0.55 | 0.402 / 0.522 / 0.629 mW | 663 / 584 ps | 619 ps, 13.1 ps, 7.1 % |
| t4 (kept) | 0.5 / 1.2 | 0.42 x 0.66 | 0.410 / 0.542 / 0.660 mW | 636 / 590 ps | 624 ps, 14.5 ps, 5.8 % |

The smallest stages (s5) cost least but made the insertion delay longer than the five-copy cell's
(698 against 659 ps at tt) and compressed the slow corner's top codes (docs/notes/dly-cell-small-stage-ss.md);
t4 is faster than the old cell at every corner for some 0.03 pJ/b more at mid codes. The cell's own
figures (the blocks bench, the clock path, the lane) are in cells/dly_cell.md.
