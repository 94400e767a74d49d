# dly_chain: one phase of the delay cell

A sub-cell of dly_cell (cells/dly_cell.md): it has a symbol (cells/dly_chain.sym) and is netlisted
inside build/cells/dly_cell.spice, never on its own (Makefile). dly_cell holds two, XT (IN -> OUT)
and XC (INB -> OUTB), on the same gate lines.

Ports, in netlist order: `IN OUT G4 G3 G2 G1 G0 VDD VSS`. OUT = IN delayed by the code on G4..G0
(eight inversions and two more: OUT in phase with IN).

| part | instances / devices | sizes (um) | why |
|---|---|---|---|
| loaded stages | XS[1:8], dly_stage: IN -> N1 -> N2 ... -> N8 | small stage pfet 1.2 / nfet 0.5; bits 4, 3, 2 at 4, 2, 1 units on each node (cells/dly_stage.md) | eight loaded nodes keep each node's share of the code-31 delay near 100 ps at ss, so that its edge settles within the half period at 1 GHz; 32 codes need some 620 ps at ss for 540 ps at ff |
| bit 1 | XB1[1:4], dly_unit on N2, N3, N6, N7 | one unit each | two nodes in phase with IN (N2, N6) and two in antiphase (N3, N7) |
| bit 0 | XB0[1:2], dly_unit on N4, N5 | one unit each | one node of each phase, mid-chain |
| A stage | MAP / MAN: N8 -> N9 | pfet 2.5 / nfet 1, L 0.15 | clk_buf's stage 1 (cells/clk_buf.md); N9 is left unloaded so that the B stage gets a sharp edge |
| B stage | MBP / MBN: N9 -> OUT | pfet 7.5 / nfet 3, L 0.15, two fingers (nf 2) | clk_buf's stage 2: the output edge into the slicer clocks is the clock tree's own |
| Cw_OUT | 2 fF on OUT | | about 10 um to the slicer clock pins at 0.2 fF/um |

Each bit k has 2^k units on the nodes in phase with IN (N2, N4, N6, N8) and 2^k on those in
antiphase (N1, N3, N5, N7), so each bit slows the rising and the falling output edge alike and OUT
keeps IN's duty cycle. 62 units a chain (31 on each phase's nodes), against a full 5-bit bank on each
node (248 before): the junctions of the switches that are off load the nodes a quarter as much.

The rows of equal instances are xschem instance arrays: `XS[1:8]` with its A pin on the bus
`IN,N1,...,N7` and Y on `N1,...,N8` (the i-th instance on the i-th net), the gate lines and rails
(single nets) on every instance; the netlist has XS[1]..XS[8], XB1[1]..XB1[4], XB0[1], XB0[2].
The nodes N1..N9 are what benches/blocks/dly_cell.cir watches for settling (xdut.xt.nK, xdut.xc.nK).

Not run on its own: no bench simulates this cell alone; its figures are those of dly_cell.
