# dly_gates: the gate buffers of the delay cell's switches

A sub-cell of dly_cell (cells/dly_cell.md): it has a symbol (cells/dly_gates.sym) and is netlisted
inside build/cells/dly_cell.spice, never on its own (Makefile). One instance, XG, drives the gate
lines of both chains.

Ports, in netlist order: `S4 S3 S2 S1 S0 G4 G3 G2 G1 G0 VDD VSS`. Gk = Sk through two inverters.

| devices (bit k = 4..0) | sizes (um) | why |
|---|---|---|
| MIkP / MIkN: Sk -> SBk | pfet 1.0 / nfet 0.42, L 0.15, mult 1 | each S pin (the logic's DLY line) sees one small gate |
| MGkP / MGkN: SBk -> Gk | pfet 1.0 / nfet 0.42, L 0.15, mult 2^k: 16, 8, 4, 2, 1 | one buffer unit per four units of bit k (2^(k+1) in each of the two chains), so every branch sees about the same gate-drive impedance, and a switching node cannot kick the S line of another bit |

The five bits' buffers differ only in the output stage's mult; they are written out one by one
(20 devices) rather than as one buffer cell with a multiplier parameter, which the lane's energy
breakdown (benches/jiroa_bench.py) refuses.

Not run on its own: no bench simulates this cell alone; it is in every run of dly_cell (its bench
benches/blocks/dly_cell.cir changes the code every 4.5 ns through these buffers).
