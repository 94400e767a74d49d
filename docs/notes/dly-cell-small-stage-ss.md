# dly_cell: the smallest stages compressed the slow corner's top codes and amplified a duty error

(Prototype decks of docs/notes/dly-cell-energy.md, $RUNS/dly/proto, not committed; one chain; schematic-level
kit devices.)

**Seen (measured).**
- Deck s5 (eight loaded stages Wn 0.42 / Wp 1.0, units 0.42 x 0.45 spread over N1..N8, the committed
  topology otherwise), the blocks bench's deck run by hand on that netlist ($RUNS/dly/dc_s5/ss): range 614 ps
  at ss, but the steps fell from about 21.5 ps at the low codes to 15.5 ps at 23 -> 24 and 11.1 ps at
  27 -> 28, and at code 31 a node kept 9.3 % of VDD from its low rail. At tt the steps stayed within
  17.8..19.6 ps.
- The same prototype at ss with an input high 526 ps or 474 ps instead of 500 (the two phases of a
  52.6 % clock; runs r_s5_h486_ss, r_s5_h434_ss): at code 31 the chain lost its pulses at both (at
  526 ps the in-phase nodes N2, N4, N6, N8 kept 6.6, 10.4, 16.8, 45 % of VDD from the low rail,
  growing along the chain), and at 474 ps code 28's output was high for only 375 ps. With the trunks' own duty at ss (506 / 494 ps in the characterisation of
  $RUNS/char2/blocks_ss) every code lived (runs r_s5_h466_ss, r_s5_h454_ss), and the two phases' code-31 delays differed by
  44 ps.
- Unequal units on the two kinds of node (in phase with IN 0.55, antiphase 0.35 um long: s6; 0.65 /
  0.28: s7; 0.35 / 0.55: s8) gave 44, 58 and 54 ps between the phases at code 31 with the same 506 /
  494 ps input: no better than equal units.

**Cause (supposed, from the node levels).** The small stages' edges are slow already at code 0 (some 95 ps
a stage at ss), so at high codes a node's loaded transition and its tail take up most of the half
period: each further unit adds less (the compression), and a phase shortened by a duty error is not
completed, so the next stage starts from part-way and the shortening grows along the chain.

**Fix.** Stronger small stages (Wn 0.5 / Wp 1.2) with larger units (0.42 x 0.66, for the same range):
the intrinsic edges are faster (code-0 delay 850 against 956 ps at ss in the prototype), which leaves
the loaded transitions more of the half period. Prototype t4 at ss: 14.5 ps at 27 -> 28, settling
5.8 %; the blocks bench and the characterisation of the committed cell: cells/dly_cell.md (at ss the
steps still fall to about 15 ps at the top codes, and the phases' code-31 changes differ by 20 ps on
the real clock path, as in the five-copy cell).
