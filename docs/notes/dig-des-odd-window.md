# des2to8 redesign: the odd stream sampled too early in its bit

(The serialiser and deserialiser of this note are not in these sources. Together with the small-stage
delay cell (cells/dly_cell.md) they moved the bit-7 training at ss to code 29, and the lane's sampling
margin there to 0.294 UI, under the row's 0.3 (the CI run of those sources, run F of
docs/notes/ci-time-minutes.md); with the delay cell alone it is 0.314 UI. They were taken out, and
their 0.47 pJ/b at tt with them, until the deskew centres the window on measured codes per UI:
docs/notes/lane-energy-aim.md.)

**Seen.** The first phase-sampled des2to8 (netlists/des2to8.spice; docs/notes/dig-ser-des-energy.md)
sampled each pair E(k), O(k) on one 250 MHz phase, one CK edge after E(k) was launched. Its input window
(the block bench of docs/notes/dig-blocks.md, one copy a timing case, 40 ns, runs $RUNS/digi/mar_des_ss
and mar_des_ff): E changing 0, 60, 700 or 800 ps after its edge passed at ss and ff (900 failed); O
changing 0, 60 or 500 ps passed, 600 failed at ss (2 errors) and ff (7 errors). So O's late side was
50..150 ps past the contract's 450 ps, against 300 ps or more before the redesign.
**Cause (supposed from the structure, not probed).** O(k) changes half a period after E(k) and reaches
the pair flop through two inv, then is sampled on the phase edge, 0.2..0.4 ns after CK rises: about
0.55 ns after its own edge at the pin. E(k) goes through the latch, which holds it until the next CK
falling edge, so E's window sits well around the same sampling edge.
**Fix.** The odd flops (xs0o, xs1o, xs2o, and xq7 for O(3)) take the same phases two inv later (p1o,
p2o, p3o, bcko); the even side keeps its phases, whose margin against the latch reopening would shrink
with a later edge. O changing 0, 60, 600 ps passes at ss and ff, 700 ps passes at ss and fails at ff
(runs mo_des_ss, mo_des_ff, 36 ns): a window of at least 0..600 ps, 150 ps or more either side of the
contract's 150..450 ps. The eight inv cost 24 uA at tt (0.205 mA without them, run n2_des_tt, one
timing case; 0.229 mA with them, fin_des_tt), about 0.02 pJ/b.
