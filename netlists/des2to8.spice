* des2to8: 2:8 deserialiser, two 1 Gb/s streams in (E from the even slicer, O from the odd slicer),
* 250 MHz bytes out. Ports: E O CK Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 CK250 VDD VSS (no reset input).
* Leaves (build/cells/*.spice from cells/*.sch): dff_r, inv, inv_x4.
*
* Input timing it is built for: E changes 150..450 ps after CK rises and holds a period; O the same
* after CK falls. So E is sampled on the next CK rising edge (xe0) and O on the next CK falling edge
* (xg0, clocked by ckn = not CK); two inv in each input add about 60..90 ps to the hold margin.
* The even bit is then moved into the falling-edge domain (xf0, half a period later), so that each
* pair E(k), O(k) enters the falling-edge chains xf0..xf3 and xg0..xg3 on the same edge.
* Divide-by-4: Johnson counter xc0 xc1 on CK rising, no reset (all four states lie on the cycle).
* Byte clock bck = c0 (inv_x4 from c0b) clocks the byte register xq0..xq7 once in four CK periods, on
* a rising CK edge plus the counter's delay: midway between two changes of the falling-edge chains.
* Byte: Q0 = f3 (oldest even bit), Q1 = g3 (the odd bit after it), Q2 = f2, Q3 = g2, Q4 = f1,
* Q5 = g1, Q6 = f0, Q7 = g0 (newest odd bit). Q0 is the first bit received; the byte boundary is
* wherever the counter woke (the logic searches the alignment).
* CK250 = not c0 (inv_x4 from c0): it falls as Q changes (Q follows about one flop delay later)
* and rises two CK periods later, in the middle of the 4 ns in which Q holds.
* It starts from ngspice's DC operating point with no reset and no .ic (benches with CK starting low
* and high, tt ss ff); figures and the input window are in docs/notes/dig-blocks.md.
.subckt des2to8 E O CK Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 CK250 VDD VSS
* input buffers
xbe1 E ea VDD VSS inv
xbe2 ea eb VDD VSS inv
xbo1 O oa VDD VSS inv
xbo2 oa ob VDD VSS inv
* falling-edge clock for eight flops
xckn CK ckn VDD VSS inv_x4
* CK rising domain: even-bit capture and the counter
xe0 eb CK VDD e0 e0b VDD VSS dff_r
xc0 c1b CK VDD c0 c0b VDD VSS dff_r
xc1 c0 CK VDD c1 c1b VDD VSS dff_r
* CK falling domain: even chain (f) and odd chain (g)
xf0 e0 ckn VDD f0 f0b VDD VSS dff_r
xf1 f0 ckn VDD f1 f1b VDD VSS dff_r
xf2 f1 ckn VDD f2 f2b VDD VSS dff_r
xf3 f2 ckn VDD f3 f3b VDD VSS dff_r
xg0 ob ckn VDD g0 g0b VDD VSS dff_r
xg1 g0 ckn VDD g1 g1b VDD VSS dff_r
xg2 g1 ckn VDD g2 g2b VDD VSS dff_r
xg3 g2 ckn VDD g3 g3b VDD VSS dff_r
* byte clock and byte register
xbck c0b bck VDD VSS inv_x4
xq0 f3 bck VDD Q0 q0b VDD VSS dff_r
xq1 g3 bck VDD Q1 q1b VDD VSS dff_r
xq2 f2 bck VDD Q2 q2b VDD VSS dff_r
xq3 g2 bck VDD Q3 q3b VDD VSS dff_r
xq4 f1 bck VDD Q4 q4b VDD VSS dff_r
xq5 g1 bck VDD Q5 q5b VDD VSS dff_r
xq6 f0 bck VDD Q6 q6b VDD VSS dff_r
xq7 g0 bck VDD Q7 q7b VDD VSS dff_r
* byte clock out
xock c0 CK250 VDD VSS inv_x4
* estimated wire loads (metal 1-2, 0.2 fF/um): ckn and bck each run past eight flops, about 25 um;
* CK reaches three flops and the ckn driver, about 15 um; the Q outputs leave the block, about 10 um each.
Cw_ckn ckn VSS 5f
Cw_bck bck VSS 5f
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
