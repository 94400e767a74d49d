# ser8to2 redesign: a register clock half a period late, and D0 behind two muxes

(The serialiser and deserialiser of this note are not in these sources. Together with the small-stage
delay cell (cells/dly_cell.md) they moved the bit-7 training at ss to code 29, and the lane's sampling
margin there to 0.294 UI, under the row's 0.3 (the CI run of those sources, run F of
docs/notes/ci-time-minutes.md); with the delay cell alone it is 0.314 UI. They were taken out, and
their 0.47 pJ/b at tt with them, until the deskew centres the window on measured codes per UI:
docs/notes/lane-energy-aim.md.)

Three timing faults met while ser8to2 was rebuilt as two 4:1 mux2 trees with a 250 MHz byte register
(netlists/ser8to2.spice; docs/notes/dig-ser-des-energy.md). Schematic, ngspice, the block bench of
docs/notes/dig-blocks.md (18 PRBS7 bytes, 136 bits checked over their windows), runs under $RUNS/digi
(not committed).

## 1. Register clocked with the CKB copy: D2 late at ss
**Seen.** The first version clocked the register xr2..xr7 on rck = inv_x4(p0b), which rises half a
period after the CK250 edge. At ss 3 of 136 bits were wrong (run fin_ser_ss); E came 383 ps after the
CK falling edge at +1.5 T (the others 276..304 ps): D2 reached the output flop xse too late.
**Cause (from the leaf figures, ss).** CKB edge at +0.5 T, p0b (dff QB, about 300 ps) and inv_x4 (75 ps),
the register's clock-to-Q (about 260 ps), two mux2 (about 180 ps each) and xse's setup (about 60 ps):
some 1.05 ns after +0.5 T, against the edge at +1.5 T.
**Fix.** rck = inv_x4(q0b), beside CK250's own inv_x4: the register samples at +0.2..0.4 T, half a
period earlier; 0 / 136 at ss and ff (runs fin2_ser_ss, fin2_ser_ff). CK250's delay grew from 369 to
423 ps at ss with the second inv_x4 on q0b.

## 2. D0 behind two mux2: the D window's early side lost at ss
**Seen.** With the bytes arriving at +0.15 T after the CK250 edge (the early side of the D window in
docs/notes/dig-blocks.md), D0 was wrong in 8 of 17 bytes at ss (run dwe_ss); ff passed.
**Cause.** D0 went inv, xea, xem into xse's setup before +0.5 T: about 80 + 2 x 180 + 60 ps from
+0.15 T, past +0.5 T. The shift-register serialiser before had one mux2 on that path.
**Fix.** D0 on the last mux2 alone (xem, selected by s00 = nor(p0, p1)); the other three bits in a
two-level tree. 0 / 136 at ss and ff with the bytes at +0.15 T (dwe3_ss, dwe3_ff).

## 3. D6 behind three mux2 after p0 falls: E pushed out at ss
**Seen.** With the tree of fix 2, E came up to 314 ps after CK fell at +3.5 T at ss (run fin3_ser_ss),
the others up to 303 ps: no error, but the flop's clock-to-Q pushed out by 11 ps, so its data came
near its setup time.
**Cause.** Entering p = 01 (D6), p0 falls just after the CKB edge at +2.5 T and the new bit passes
xeb, xea and xem before the edge at +3.5 T; p0 (a dff) drives xeb's select and the nor2's 2.5 um pfet.
Any binary tree with D0 alone on the last mux has one such three-level transition.
**Fix.** p0 is a dff_r (tied reset; faster and a stronger output than dff): E at most 306 ps after CK
falls at ss, output settled 193 ps before its window (fin4_ser_ss; 196 ps before the redesign), for
about 6 uA more at tt. With the bytes at +0.15 T, E still comes 329 ps after CK falls at +0.5 T at ss
(dwe4_ss, 0 errors): +0.15 T is the edge of the D window at ss, as the estimate in dig-blocks.md had it.
