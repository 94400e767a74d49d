* ser8to2: 8:2 serialiser, 250 MHz bytes in, two 1 Gb/s streams out (E on CK high, O on CK low).
* Ports: D0 D1 D2 D3 D4 D5 D6 D7 CK CKB RSTN E O CK250 VDD VSS.
* Leaves (build/cells/*.spice from cells/*.sch): dff_r, dff, mux2, nor2, inv, inv_x4.
*
* Topology: each stream is a 4:1 multiplexer tree (three mux2) in front of one output flop, selected by
* the divide-by-4's state; the bytes wait in a 250 MHz register. So six flops run on the 1 GHz clocks
* (before: twelve, two four-flop shift registers with load muxes and the counter with its copy; the
* block took 0.498 mA, now 0.335 mA at tt: docs/notes/dig-ser-des-energy.md). The contract is
* unchanged (docs/notes/dig-blocks.md): the same D window, output windows, latency and reset.
*
* Clock domains: flops on CK (rising CK edges) and flops on CKB (rising CKB = falling CK edges).
* Divide-by-4: Johnson counter xq0 xq1 on CK (states q0 q1: 00 10 11 01), reset to 00 by RSTN
* (active low, asynchronous assert). While RSTN is low E = O = 1 and CK250 = 0.
* CK250 = q0 (inv_x4 from q0b): it first rises on the first CK rising edge after RSTN rises
* (RSTN high at least 200 ps before that edge; the flop's recovery is under 0 ps at every corner).
* The counter state is copied to the CKB domain (xp0 xp1: p = q half a period later). They need no
* reset: while RSTN is low they copy the reset counter (00) on every CKB edge. xp0 is a dff_r with its
* reset tied off (its faster, stronger output drives the E tree's three-level path, below), xp1 a dff.
* For a CK250 rise on CK rising edge r (time of r = 0, T = 1 ns):
* - E (CKB domain): the output flop xse loads on CK falling edges; the tree xeb xea xem, selected by
*   p0 p1 and s00 = nor(p0, p1) (which change just after each CKB edge, a full period before the next),
*   gives it D0 at +0.5 T (p = 00), D2 at +1.5 T (10), D4 at +2.5 T (11), D6 at +3.5 T (01). D0 passes
*   only the last mux2: through two, D arriving at +0.15 T reached xse too late at ss (D0 wrong in 8
*   of 17 bytes, docs/notes/dig-ser-register-clock.md). E = not se (inv_x4).
* - O (CK domain): the output flop xso loads on CK rising edges; the tree xoa xob xom, selected by
*   q0 q1, gives it D1 at +1 T (q = 10), D3 at +2 T (11), D5 at +3 T (01), D7 at +4 T (00).
* - So D0 leaves on E in the CK-high half [+1 T, +1.5 T], D1 on O in [+1.5 T, +2 T], ..., D7 on O in
*   [+4.5 T, +5 T], each launched by its flop half a period before its window, as before.
* - D0 and D1 go to the tree straight from their input inverters (they are sampled at +0.5 T and
*   +1 T); D2..D7 are sampled at +0.2..0.4 T by the register xr2..xr7 (dff, no reset) on rck, which
*   rises with CK250 (inv_x4 from q0b, beside CK250's own), and wait there until their turn
*   (+1.5 T .. +4 T). rck first rose with p0, half a period later: D2 then reached xse through the
*   register and two mux2 too late at ss (3 of 136 bits wrong, docs/notes/dig-ser-register-clock.md).
* So D must be stable from about +0.15 T to +1.05 T after the CK250 edge, as before (the register's
* sampling from +0.2 T, D0 through one mux2 and the flop's setup before +0.5 T, D1 until +1 T; runs at both
* bounds passed at ss and ff, docs/notes/dig-blocks.md).
* The D inputs, the register and the trees hold the inverted bits, so that E and O come from the
* output flops' Q outputs (one gate faster than QB) through one inv_x4.
* Why dff for xp1 and the register: a flop without reset and with smaller clock devices than dff_r
* (cells/dff.md: a third less clock charge); xp1's full-period paths and the register's 250 MHz leave
* room for its 30 ps longer clock-to-Q. xp0 feeds D6's path through three mux2 after it changes, where
* a dff pushed xse's clock-to-Q out at ss (docs/notes/dig-ser-register-clock.md), so it is a dff_r. The
* counter and the two output flops keep dff_r: they carry the reset (E = O = 1, CK250 = 0) and the
* output timing of the contract.
.subckt ser8to2 D0 D1 D2 D3 D4 D5 D6 D7 CK CKB RSTN E O CK250 VDD VSS
* divide-by-4 (CK domain)
xq0 q1b CK RSTN q0 q0b VDD VSS dff_r
xq1 q0 CK RSTN q1 q1b VDD VSS dff_r
* counter copy (CKB domain)
xp0 q0 CKB VDD p0 p0b VDD VSS dff_r
xp1 q1 CKB p1 p1b VDD VSS dff
* D inputs: one inv each (the inverted bits, see above)
xid0 D0 d0n VDD VSS inv
xid1 D1 d1n VDD VSS inv
xid2 D2 d2n VDD VSS inv
xid3 D3 d3n VDD VSS inv
xid4 D4 d4n VDD VSS inv
xid5 D5 d5n VDD VSS inv
xid6 D6 d6n VDD VSS inv
xid7 D7 d7n VDD VSS inv
* byte register for D2..D7, on rck (rises with CK250)
xrck q0b rck VDD VSS inv_x4
xr2 d2n rck r2 r2b VDD VSS dff
xr3 d3n rck r3 r3b VDD VSS dff
xr4 d4n rck r4 r4b VDD VSS dff
xr5 d5n rck r5 r5b VDD VSS dff
xr6 d6n rck r6 r6b VDD VSS dff
xr7 d7n rck r7 r7b VDD VSS dff
* E tree (mux2: Y = S ? B : A) and output flop (CKB domain): p = 00 D0, 10 D2, 11 D4, 01 D6; D0 passes
* one mux2 (the last, on s00 = p is 00), as the earlier load mux did, so D may arrive as late as before
xeb r6 r4 p0 eb VDD VSS mux2
xea r2 eb p1 ea VDD VSS mux2
xe00 p0 p1 s00 VDD VSS nor2
xem ea d0n s00 em VDD VSS mux2
xse em CKB RSTN se seb VDD VSS dff_r
* O tree and output flop (CK domain): q = 10 D1, 11 D3, 01 D5, 00 D7
xoa r7 d1n q0 oa VDD VSS mux2
xob r5 r3 q0 ob VDD VSS mux2
xom oa ob q1 om VDD VSS mux2
xso om CK RSTN so sob VDD VSS dff_r
* outputs
xoe se E VDD VSS inv_x4
xoo so O VDD VSS inv_x4
xock q0b CK250 VDD VSS inv_x4
* estimated wire loads of the nets that run across the block (metal 1-2, 0.2 fF/um):
* CK and CKB each reach three flops, about 15 um; RSTN reaches four flops, about 20 um;
* q0 crosses to the CKB copy and the O tree, about 15 um; p0 to the E tree, about 10 um;
* rck runs past six flops, about 20 um.
Cw_CK CK VSS 3f
Cw_CKB CKB VSS 3f
Cw_RSTN RSTN VSS 4f
Cw_q0 q0 VSS 3f
Cw_p0 p0 VSS 2f
Cw_rck rck VSS 4f
.ends ser8to2
