# layout: a shield line alone left half of LINE-SG; output drops from the top heads cost bandwidth

Two failures met while drawing the shield between the LINE and SG buses and the split load resistors
of grs_rx_fe (layout/grs_rx_fe.tcl; cells/grs_rx_fe.md, Layout). All figures are from Magic's
extraction (capacitance only) of the layout or from bench fe on it; none is from the schematic.

**1. A VSS line between the buses took LINE-SG from 18.8 to 8.9 fF only (measured).** The first try
kept both buses in metal2 over the termination row's top heads and put a 0.4 um VSS line between
them (SG narrowed to 0.8 um). The extraction (signoff's pex, build/signoff/grs_rx_fe, of that
uncommitted drawing, since overwritten) gave 8.94 fF between LINE and sg. **Cause (measured).** A bus
that runs along the row crosses the heads of every unit under it: SG's metal2 lay over the RT units'
top heads (metal1 on LINE), and LINE's over the RM units' (metal1 on SG), so the two nets met plate to
plate across one dielectric whatever lay between the buses. Erasing parts of the drawing and extracting
it again (Magic `extract all`, `ext2spice cthresh 0` on copies of the layout in
$RUNS/layout/diag, v*.spice and w*.spice) split the rest: about 1.7 fF inside the pair row (M1's and
M2's source strips 0.3 um apart, no room for a shield), about 2 fF where B's metal3 stubs cross the
LINE bus, 0.3 to 0.6 fF at each place where an RT head stands beside an RM head (0.5 um apart;
with the SG bus cut between the RM units, each RM unit's own share of LINE-SG: 0.91 fF for one with
RT on both sides, 0.60 fF for one beside RT and RS; the reorder below, from six such places to two,
took 1.2 fF off).
**Fix.** LINE's bus lies above the heads and reaches its RT units by a tab each; SG is a metal3 bus
over a VSS metal2 plate that covers every top head except the RM units' pads; the shield also covers
the rest of each RM head; the LINE bus narrows to 0.4 um where B's stubs cross it; the termination
row reads `D RT RT RM RM RS RM RM RT RT D` (two RT heads beside RM heads instead of six, RT and RM
still on one centroid). LINE-SG is 4.34 fF in the committed drawing (cells/grs_rx_fe.md, Layout).

**2. RL's output ends on the top heads cut the bandwidth from 2.92 to 2.52 GHz at tt (measured).**
Four units for each load, two strings of two in series put in parallel, give the load's
resistance from RB's unit; a string has both its ends on the same side of the row. The first drawing
(commit 3beeafe) put them on the top heads, away from the OUTP and OUTN straps, and brought the
outputs down in metal3 over the units, across the n3 bus, with an OUTN bar over the pair: OUTP carried
10.2 fF of wiring and OUTN 9.6 fF (against 5.9 and 5.7 fF in the previous drawing), OUTP-OUTN 2.33 fF,
and bench fe on the extraction gave a -3 dB bandwidth of 2.52 GHz at tt against 2.92 GHz
(`signoff sim signoff/grs_rx_fe.toml fe --corner tt --out $RUNS/layout/fe/x_tt_3beeafe`, run on a
clone of that commit). **Fix.** The strings' middles go to the top heads and their ends to the bottom
heads, beside the straps, with the VDD bus over the bottom heads' upper band; the outputs leave in
metal1 straight down as before; the n3 link (RB3 to RB4) moves to the top heads. RL1's output ends are
its two outermost units and RL2's its two innermost, so that no OUTP head stands beside an OUTN head.
OUTP 7.9 fF, OUTN 6.8 fF, OUTP-OUTN 0.85 fF, 2.71 GHz at tt ($RUNS/layout/fe/x_tt; 2.26 GHz at
ss, $RUNS/layout/fe/x_ss, against 2.45 GHz in the previous drawing). The rest of the difference from the
previous drawing: four units' heads on each output instead of one, and the OUTP strap widened to
RL1's outer units. The schematic with the split loads gives 3.34 GHz against 3.41 with one unit each
(the kit's model of four units, $RUNS/layout/fe/s_tt).

**At the present sizes** (3.25 um fingers, load units of L 5.21, 0.89 mA: cells/grs_rx_fe.md). The
figures above are of the 4 um, L 4 drawing. The present drawing's extraction (signoff's pex on these
sources, $RUNS/grs_rx_fe_signoff) holds 167.6 fF of wiring against 169.5 fF; bench fe on it gives
2.26 / 1.89 / 2.68 GHz at tt / ss / ff ($RUNS/fe_xmm_C), the pole lower with the longer load units
(cells/grs_rx_fe.md, Extracted against schematic).
