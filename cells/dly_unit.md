# dly_unit: one switched-capacitor unit of the delay cell

A sub-cell of dly_cell (cells/dly_cell.md): it has a symbol (cells/dly_unit.sym) and is netlisted
inside build/cells/dly_cell.spice, never on its own (Makefile).

Ports, in netlist order: `N G VSS`.

- `N`: the loaded node of a chain (dly_chain's N1..N8).
- `G`: the bit's gate line (dly_gates' output Gk): high puts the unit on N.
- `VSS`: the capacitor's plate and both devices' body.

| device | sizes (um) | connections | why |
|---|---|---|---|
| MS, the switch | nfet_01v8 W 0.42 L 0.15, nf 1, mult 1 | drain N, gate G, source K, body VSS | the smallest switch: its junction on N is the fixed load that the unit adds when it is off |
| MC, the capacitor | nfet_01v8 W 0.42 L 0.66, nf 1, mult 1 | gate K; drain, source and body VSS | an NMOS gate capacitor, inverted only above Vtn |

Why this unit: the switch passes N only up to VDD - Vtn, and the capacitor's channel forms only above
Vtn, so a unit loads N in a window around the 50 % point of its edge and little in the tails (a PMOS
capacitor, inverted down to 0 V, left the nodes unsettled at ss: docs/notes/clk-dly-settling.md);
the switch's overdrive at the 50 % point is smaller at the slow corner, which offsets the slower
drive. The code's weight is the number of identical units switched in, so the weights are binary to
first order (docs/notes/clk-dly-finger-switches.md).

Where it is used: at mult 1 in dly_chain for bits 1 and 0 (XB1[1:4] on N2, N3, N6, N7; XB0[1:2] on
N4, N5). dly_stage holds the same branch at mult 4, 2 and 1 for bits 4, 3 and 2, written out there
rather than as instances of this cell, because a multiplier would have to come in as a subcircuit
parameter, and benches/jiroa_bench.py's energy breakdown refuses subcircuits with parameters; so
every device keeps its own mult, as in the netlist before the hierarchy.

Not run on its own: no bench simulates this cell alone.
