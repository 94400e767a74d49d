# dly_cell

Ports, in netlist order: `IN S3 S2 S1 S0 OUT VDD VSS`.

## Topology and sizes (the text box of cells/dly_cell.sch)

dly_cell: the clock buffer of clk_buf with a switched capacitive load. OUT = IN delayed; code S3..S0 (S3 MSB), 0 = least delay.
Ports IN S3 S2 S1 S0 OUT VDD VSS.
Chain: three copies of clk_buf's devices, same sizes (A stage Wn 1 / Wp 2.75, B stage Wn 3 / Wp 7.5 in two fingers, L 0.15):
IN -> A1 -> N1 -> B1 -> N2 -> A2 -> N3 -> B2 -> N4 -> A3 -> N5 -> B3 -> OUT. The insertion delay tracks clk_buf.
Load: a 4-bit binary bank on each of N1, N2, N3, N4. Unit branch = nfet switch W 0.42 L 0.15 (gate = S bit) in series with
a PMOS gate capacitor (gate on the branch node; source, drain and well at VDD, so it stays inverted over the 0..VDD-Vtn swing
that the nfet passes). Bit k is 2^k identical unit branches (switch and capacitor both mult 2^k), so every branch has the same
switch-conductance to capacitance ratio and the weights are binary by construction. Switches drawn as one device in 2^k fingers
made the 7->8 step 26.5 ps at ss (docs/notes/clk-dly-finger-switches.md).
Why the switch is small: an nfet passes a rising node fully but a falling one only below VDD-Vtn, and its overdrive at the
50% point (VDD/2 - Vtn) is smaller at the slow corner, so it couples less of its capacitor there. That offsets the weaker
drive of the slow corner; with a stronger switch the range spreads more over corners (W 0.55 per unit: ss/ff range 1.25;
W 0.42: 1.10). The gate capacitor's oxide is thicker at ss, which helps the same way (a MIM capacitor grows at ss instead).
Edges: an nfet-switched load slows mainly the edge on which its node rises, so the rising OUT edge is set by N2, N4 (B stage
outputs, rising) and the falling OUT edge by N1, N3 (A stage outputs, rising when IN falls). Capacitor units: 1.13 x 1.13 um
on N2, N4 (B drives 3x more), 0.56 x 0.56 um on N1, N3; both edges then move by about 19 ps a code.
Spread over four nodes so that no node adds more than about 80 ps and every edge settles within the 500 ps half period.
Cw_*: estimated wire loads, 2 fF each = about 10 um of metal 1-2 at 0.2 fF/um: OUT (to the slicer clocks, its own bit's
column) and the four loaded nodes (each runs along its bank of four switches).

## Figures of the CI sign-off run (bench `blocks`, benches/blocks/dly_cell.cir, schematic)

Sixteen copies side by side, copy k at code k, each driven by one clk_buf from a 1 GHz source behind
50 ohm and loaded by the even slicer's CLK, an inverter into the odd slicer's CLK, and 10 fF for the
deserialiser's CK.

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| range, code 15 minus code 0 | at least 250 ps | 313.3 ps | 323.3 ps | 278.6 ps |
| largest step | at most 25 ps | 22.3 ps | 23.3 ps | 19.9 ps |
| steps that do not increase the delay | 0 | 0 | 0 | 0 |
