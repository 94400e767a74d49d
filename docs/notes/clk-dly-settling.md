# dly_cell: the switched load did not settle within the half period at ss, code 31

**Seen (measured).** Prototype decks in $RUNS/clk/proto (plain SPICE with the kit's devices, one
chain of clk_buf copies with a 5-bit bank on each loaded node, driven by a clk_buf from a 1 GHz source
behind 50 ohm, loaded by a sa_slicer; schematic-level devices), slow corner (ss, 1.71 V, 110 C), code 31,
each loaded node's minimum and maximum over one settled period written:
- four clk_buf copies, all seven inner nodes loaded, nfet switch W 0.42 L 0.15 with a PMOS gate
  capacitor (source, drain and well at VDD), A-node units 0.42 x 0.27 um, B-node units 0.9 x 0.9 um
  (deck p3): at code 30 the last A node N7 fell only to 0.56 V and OUT rose only to 1.31 V; at code 31
  OUT reached 0.82 V and edges were lost;
- the same with smaller units (0.42 x 0.22, 0.8 x 0.8; deck w1, all nodes written): N1 fell from 1.71 V
  to 0.7 V in about 150 ps and then crept to 0.09 V over the rest of the half period, while the unit's
  capacitor node behind the switch swung 0.09..0.95 V; the residual grew along the chain (lowest level
  reached: N1 0.09, N3 0.17, N5 0.21, N7 0.34 V).

**Cause (measured on those waveforms).** The PMOS capacitor stays inverted over the whole 0..VDD-Vtn
swing that the nfet switch passes, so a falling node has to drain its bank's whole charge in its tail,
through the A stage's 1 um nfet; each node's slow tail then slows the next stage's input, so the
residual builds up along the chain.

**Fix.** An NMOS gate capacitor (source, drain and body at VSS) behind the same switch: inverted only
above Vtn, so a unit loads its node in the window Vtn..VDD-Vtn around the 50 % point and hardly in the
tails; and five clk_buf copies instead of four, banks on N1..N8 (N9, before the output stage, free),
so that no node carries more than about 85 ps of the code-31 delay at ss. With four copies and NMOS
capacitors the last A node still stayed at 0.57 V (deck v6); with five (decks v9, v15) the worst
residual at ss, code 31, is N7's, 0.176 V (10.3 % of VDD), every other node under 9 %, OUT and OUTB
under 3 %. The block bench (benches/blocks/dly_cell.cir) prints these two figures at every run
(settle_low_pct, settle_high_pct) and fails above 10 %, so at ss it reports this residual as an
error; see cells/dly_cell.md for the figures and what is still open (the residual also makes the
delay at high codes depend on the clock's duty cycle: docs/notes/clk-dly-duty-memory.md).
