# dly_cell: the range spread too much over corners with MIM capacitors and strong switches

**Seen.** Prototype decks in $RUNS/clk (plain SPICE before the schematic, schematic-level devices):
one inverter node loaded through an nfet switch, delay added at tt, ss (1.71 V, 110 C) and ff (1.89 V, 0 C).
The locked rows need range >= 250 ps and largest step <= 25 ps at every corner, so the slow corner's
largest step divided by the fast corner's mean step (range/15) must stay below 1.5, mismatch of the binary
weights included. Ratios of the added delay ss/ff that were measured:
- fixed MIM capacitor on the node: 1.93 (rising) / 1.98 (falling);
- MIM behind a grounded nfet switch (bottom-plate switch): 1.76 / 1.84;
- MIM behind a series nfet W 2 um: 1.60 / 1.42;
- PMOS gate capacitor behind a series nfet W 2 um: 1.40 / 1.44; W 1 um: 1.37 / 1.28; W 0.42 um: 1.05 / 0.80.

**Cause.** The slow corner has weaker drive (lower supply, hot) and, with the kit's `cap` corner, a 11.5 %
larger MIM capacitance; the fast corner the opposite. A MIM load therefore adds both effects. A gate-oxide
capacitor moves the other way (oxide 3.6 % thicker at ss). A small series nfet switch works at low
overdrive at the 50 % point (VDD/2 - Vtn with body effect), which is smaller at the slow corner, so it
couples less of its capacitor there and offsets the weaker drive.

**Fix.** Unit branch = nfet W 0.42 um (minimum) in series with a PMOS gate capacitor (source, drain and
well at VDD). In the whole cell the range ratio ss/ff is about 1.10 and the largest-step ratio about 1.23,
which leaves about 10 % on each row. A first try with 2x2 um MIM units and a stronger switch had also had
far too much capacitance: delays beyond a clock period at ss made the measurement pair the wrong edges;
the measurement now takes the first OUT crossing after each IN crossing.

**Also seen.** An nfet switch passes a rising node fully but a falling one only below VDD - Vtn, so a bank
on a node slows mostly the edge on which that node rises (falling-node increment about 40 % of the rising
one). Banks sit on the A-stage outputs N1, N3 (for OUT's falling edge) as well as on the B-stage outputs
N2, N4 (rising edge), so both clock edges move with the code.

**Later (5-bit, two-phase cell).** The PMOS gate capacitor of this fix left the nodes unsettled at ss,
code 31, once the range had to double for 32 codes; the cell now uses NMOS gate capacitors behind the
same 0.42 um switch, five clk_buf copies a chain, and its range ss/ff is 1.22 (648.6 / 532.6 ps:
docs/notes/clk-dly-settling.md, cells/dly_cell.md).
