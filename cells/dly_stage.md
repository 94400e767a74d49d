# dly_stage: one loaded stage of the delay chain

A sub-cell of dly_cell (cells/dly_cell.md): it has a symbol (cells/dly_stage.sym) and is netlisted
inside build/cells/dly_cell.spice, never on its own (Makefile).

Ports, in netlist order: `A Y G4 G3 G2 VDD VSS`. Y = not A, delayed by the units switched in on Y.

| device | sizes (um) | connections | why |
|---|---|---|---|
| MP / MN, the small stage | pfet_01v8 W 1.2 / nfet_01v8 W 0.5, L 0.15, nf 1, mult 1 | A -> Y | clk_buf's stage-1 ratio (Wp / Wn 2.4) near the smallest width: the energy of a picosecond of added delay is the current of the stage that drives the loaded node (delay C V / 2I for a charge C V^2 a cycle), so the loaded node is driven by a small stage (docs/notes/dly-cell-energy.md). The smallest stage (nfet 0.42 / pfet 1.0) cost some 0.03 pJ/b less but made the insertion delay longer and compressed the slow corner's top codes (docs/notes/dly-cell-small-stage-ss.md) |
| MS4 / MC4 | switch nfet W 0.42 L 0.15, capacitor nfet W 0.42 L 0.66, mult 4 | Y, G4, K4 | bit 4: four units on every loaded node (the unit of cells/dly_unit.md at mult 4) |
| MS3 / MC3 | the same, mult 2 | Y, G3, K3 | bit 3: two units on every node |
| MS2 / MC2 | the same, mult 1 | Y, G2, K2 | bit 2: one unit on every node |
| Cw_Y | 1.5 fF | Y to VSS | estimated wire load: about 7 um of metal 1-2 (a small stage and up to eight branches) at 0.2 fF/um |

Bits 4, 3 and 2 have units on all eight nodes of a chain, so every stage carries them alike and the
chain is a row of eight equal instances (XS[1:8] in cells/dly_chain.sch). Bits 1 and 0 sit on some
nodes only (one unit each on N2, N3, N6, N7 and on N4, N5): dly_chain places them, as dly_unit.
The switches and capacitors are written out at their mult rather than as dly_unit instances: a
multiplier would have to be a subcircuit parameter, which the lane's energy breakdown
(benches/jiroa_bench.py) refuses; each device keeps the mult it had in the flat netlist.

Not run on its own: no bench simulates this cell alone; its figures are those of dly_cell.
