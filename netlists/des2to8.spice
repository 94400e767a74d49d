* des2to8: 2:8 deserialiser, two 1 Gb/s streams in (E from the even slicer, O from the odd slicer),
* 250 MHz bytes out. Ports: E O CK Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 CK250 VDD VSS (no reset input).
* Leaves (build/cells/*.spice from cells/*.sch): latch_n, dff, inv, inv_x4.
*
* Topology: a demultiplexer by the divide-by-4's phases, so that one latch and two flops run on the
* 1 GHz clock and every other storage element on 250 MHz clocks (a shift chain of eight flops on the
* falling edge, the even-bit capture flop and an inv_x4 clock driver ran at 1 GHz before; the block
* then took 0.557 mA, now 0.229 mA at tt: docs/notes/dig-ser-des-energy.md).
*
* Input timing it is built for: E changes 150..450 ps after CK rises and holds a period; O the same
* after CK falls. Each input passes two inv (the pin load stays one inv, as the slicers were sized for).
* - The even stream goes through a latch transparent while CK is low (xle): it opens half a period after
*   the edge that launched E(k) and closes on the next rising edge, so el carries E(k) from about half a
*   period after its edge to half a period after the next one, and E may change anywhere up to about
*   800 ps after its edge (the latch closes a whole period after it).
* - Divide-by-4: Johnson counter xc0 xc1 on CK rising (states c0 c1: 00 10 11 01, all four on the cycle,
*   so no reset). Its four transitions give four 250 MHz phases, each rising one CK edge after the other
*   (one inverter or inv_x4 behind a counter output): bck on edge 0 (c0 rises), p1 on edge 1 (c1 rises),
*   p2 on edge 2 (c0 falls), p3 on edge 3 (c1 falls); each rises 0.2..0.4 ns after its CK edge.
* - The pair E(k), O(k) is sampled on the phase of edge k+1 (O on the same phase two inv later): el
*   then holds E(k) (latch closed) and O(k) (launched half a period earlier) is halfway through its bit.
*   Input window at ss and ff: E may change 0..800 ps after its edge, O 0..600 ps (the contract's
*   150..450 ps with 150 ps or more either side); O sampled on E's phase lost its late side
*   (docs/notes/dig-des-odd-window.md). Pairs 0, 1, 2 of a byte go into the
*   pair flops xs0* (p1), xs1* (p2), xs2* (p3); pair 3 goes straight into the byte register on bck
*   (edge 4 = edge 0 of the next byte), together with the pair flops, which hold their pairs from their
*   own edges until one period or more after bck.
* - Byte register xq0..xq7 on bck: Q changes once every 4 ns, about 0.5 ns after the CK edge of bck.
* Byte: Q0 = E(0) (the first bit received, an even bit), Q1 = O(0), Q2 = E(1), Q3 = O(1), Q4 = E(2),
* Q5 = O(2), Q6 = E(3), Q7 = O(3) (the newest odd bit): the order is that of the shift chain before.
* The byte boundary is wherever the counter woke (the logic searches the alignment).
* CK250 = not c0 (inv_x4 from c0): it falls as the byte register loads (Q follows a flop delay later)
* and rises two CK periods later, in the middle of the 4 ns in which Q holds.
* Why these leaves: the 250 MHz storage (pair flops, byte register) and the counter are `dff`, a flop
* without reset and with smaller clock devices than dff_r (cells/dff.md: a third less clock charge);
* no element needs a reset. latch_n (cells/latch_n.md) is half a flop on the 1 GHz clock.
* CK pin load: two dff clock inputs and the latch's clock input over 3 fF of wire (about 8 fF, against
* 18.7 fF before); ckb_dummy (netlists/grs_rx.spice) stands for it on CKDB and in the delay-cell decks.
* It starts from ngspice's DC operating point with no reset and no .ic (benches with CK starting low
* and high, tt ss ff); figures and the input window are in docs/notes/dig-blocks.md.
.subckt des2to8 E O CK Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 CK250 VDD VSS
* input buffers
xbe1 E ea VDD VSS inv
xbe2 ea eb VDD VSS inv
xbo1 O oa VDD VSS inv
xbo2 oa ob VDD VSS inv
* 1 GHz: the even stream's latch (transparent while CK is low) and the divide-by-4
xle eb CK el VDD VSS latch_n
xc0 c1b CK c0 c0b VDD VSS dff
xc1 c0 CK c1 c1b VDD VSS dff
* the four 250 MHz phases: bck on CK edge 0 (c0 rises), p1 on edge 1 (c1 rises), p2 on edge 2 (c0
* falls), p3 on edge 3 (c1 falls); bck drives the eight byte flops, so it gets an inv_x4
xbck c0b bck VDD VSS inv_x4
xp1 c1b p1 VDD VSS inv
xp2 c0 p2 VDD VSS inv
xp3 c1 p3 VDD VSS inv
* the odd stream's phases: the same four, two inv later (about 0.1 ns at ss), so that O is sampled
* further into its bit (its input window is then about 0 .. 0.65 ns after its CK edge, not 0 .. 0.55)
xo1a p1 p1x VDD VSS inv
xo1b p1x p1o VDD VSS inv
xo2a p2 p2x VDD VSS inv
xo2b p2x p2o VDD VSS inv
xo3a p3 p3x VDD VSS inv
xo3b p3x p3o VDD VSS inv
xo0a bck bckx VDD VSS inv
xo0b bckx bcko VDD VSS inv
* pair flops: pair k (E(k), O(k)) on the phase one CK edge after E(k) was launched
xs0e el p1 s0e s0eb VDD VSS dff
xs0o ob p1o s0o s0ob VDD VSS dff
xs1e el p2 s1e s1eb VDD VSS dff
xs1o ob p2o s1o s1ob VDD VSS dff
xs2e el p3 s2e s2eb VDD VSS dff
xs2o ob p3o s2o s2ob VDD VSS dff
* byte register on bck: pairs 0..2 from the pair flops, pair 3 straight from el and ob
xq0 s0e bck Q0 q0b VDD VSS dff
xq1 s0o bck Q1 q1b VDD VSS dff
xq2 s1e bck Q2 q2b VDD VSS dff
xq3 s1o bck Q3 q3b VDD VSS dff
xq4 s2e bck Q4 q4b VDD VSS dff
xq5 s2o bck Q5 q5b VDD VSS dff
xq6 el bck Q6 q6b VDD VSS dff
xq7 ob bcko Q7 q7b VDD VSS dff
* byte clock out
xock c0 CK250 VDD VSS inv_x4
* estimated wire loads (metal 1-2, 0.2 fF/um): bck runs past eight flops, about 25 um; el and ob each
* reach four flop inputs, about 15 um; CK reaches the latch and two flops, about 15 um; the Q outputs
* leave the block, about 10 um each.
Cw_bck bck VSS 5f
Cw_el el VSS 3f
Cw_ob ob VSS 3f
Cw_CK CK VSS 3f
Cw_Q0 Q0 VSS 2f
Cw_Q1 Q1 VSS 2f
Cw_Q2 Q2 VSS 2f
Cw_Q3 Q3 VSS 2f
Cw_Q4 Q4 VSS 2f
Cw_Q5 Q5 VSS 2f
Cw_Q6 Q6 VSS 2f
Cw_Q7 Q7 VSS 2f
.ends des2to8
