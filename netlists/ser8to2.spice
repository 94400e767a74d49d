* ser8to2: 8:2 serialiser, 250 MHz bytes in, two 1 Gb/s streams out (E on CK high, O on CK low).
* Ports: D0 D1 D2 D3 D4 D5 D6 D7 CK CKB RSTN E O CK250 VDD VSS.
* Leaves (build/cells/*.spice from cells/*.sch): dff_r, mux2, nor2, inv, inv_x4.
*
* Clock domains: flops on CK (rising CK edges) and flops on CKB (rising CKB = falling CK edges).
* Divide-by-4: Johnson counter xq0 xq1 on CK (states q0 q1: 00 10 11 01), reset to 00 by RSTN
* (active low, asynchronous assert). While RSTN is low E = O = 1 and CK250 = 0.
* CK250 = q0 (inv_x4 from q0b): it first rises on the first CK rising edge after RSTN rises
* (RSTN high at least 200 ps before that edge; the flop's recovery is under 0 ps at every corner).
* The counter state is copied to the CKB domain (xp0 xp1: p = q half a period later, flop to flop).
* Load selects: lo = q0 and not q1 = nor(q0b, q1) (CK domain); le = nor(p0, p1) (CKB domain);
* each is high for one CK period in four and reaches only its own domain's muxes (full-period paths).
* E lane: four flops on CKB (xse0..xse3) with load muxes; on the CK falling edge that follows the CK
*   rising edge where CK250 rises by half a period, they load D0 D2 D4 D6 (inverted); then they shift one
*   place a CK period, so E (= not se0, inv_x4 from se0) carries D0, D2, D4, D6 in four successive CK periods,
*   each launched after a CK falling edge and stable through the CK-high half that follows.
* O lane: four flops on CK (xso0..xso3); on the CK rising edge one period after the CK250 edge they
*   load D1 D3 D5 D7 (inverted); O (= not so0) carries D1, D3, D5, D7, each launched after a CK rising edge and stable
*   through the CK-low half that follows.
* So for a CK250 rise on CK rising edge r (time of r = 0): D0 D2 D4 D6 are sampled on the CK falling
* edge at +0.5 T, D1 D3 D5 D7 on the CK rising edge at +1 T (T = 1 ns), and D0 leaves on E in the
* CK-high half [+1 T, +1.5 T], D1 on O in [+1.5 T, +2 T], ..., D7 on O in [+4.5 T, +5 T].
* CK250 itself rises 244 (ff) .. 396 (ss) ps after that CK edge (15 fF load).
* D must be stable from about +0.15 T to +1.05 T after that CK edge (inv, mux2 and flop setup at ss
* add to about 0.34 ns before each sampling edge; an estimate from the leaf figures, not swept). The
* bench changes D at CK250's falling edge (+2 T plus CK250's delay), about 1 T from either bound.
.subckt ser8to2 D0 D1 D2 D3 D4 D5 D6 D7 CK CKB RSTN E O CK250 VDD VSS
* divide-by-4 (CK domain)
xq0 q1b CK RSTN q0 q0b VDD VSS dff_r
xq1 q0 CK RSTN q1 q1b VDD VSS dff_r
xlo q0b q1 lo VDD VSS nor2
* counter copy and load select (CKB domain)
xp0 q0 CKB RSTN p0 p0b VDD VSS dff_r
xp1 q1 CKB RSTN p1 p1b VDD VSS dff_r
xle p0 p1 le VDD VSS nor2
* D inputs: one inv each; the shift registers hold the inverted bits, so that E and O come from
* the flops' Q outputs (one gate faster than QB) through one inv_x4.
xid0 D0 d0n VDD VSS inv
xid1 D1 d1n VDD VSS inv
xid2 D2 d2n VDD VSS inv
xid3 D3 d3n VDD VSS inv
xid4 D4 d4n VDD VSS inv
xid5 D5 d5n VDD VSS inv
xid6 D6 d6n VDD VSS inv
xid7 D7 d7n VDD VSS inv
* E lane (CKB domain): se0 is the output stage
xme0 se1 d0n le de0 VDD VSS mux2
xse0 de0 CKB RSTN se0 se0b VDD VSS dff_r
xme1 se2 d2n le de1 VDD VSS mux2
xse1 de1 CKB RSTN se1 se1b VDD VSS dff_r
xme2 se3 d4n le de2 VDD VSS mux2
xse2 de2 CKB RSTN se2 se2b VDD VSS dff_r
xme3 VSS d6n le de3 VDD VSS mux2
xse3 de3 CKB RSTN se3 se3b VDD VSS dff_r
* O lane (CK domain): so0 is the output stage
xmo0 so1 d1n lo do0 VDD VSS mux2
xso0 do0 CK RSTN so0 so0b VDD VSS dff_r
xmo1 so2 d3n lo do1 VDD VSS mux2
xso1 do1 CK RSTN so1 so1b VDD VSS dff_r
xmo2 so3 d5n lo do2 VDD VSS mux2
xso2 do2 CK RSTN so2 so2b VDD VSS dff_r
xmo3 VSS d7n lo do3 VDD VSS mux2
xso3 do3 CK RSTN so3 so3b VDD VSS dff_r
* outputs
xoe se0 E VDD VSS inv_x4
xoo so0 O VDD VSS inv_x4
xock q0b CK250 VDD VSS inv_x4
* estimated wire loads of the nets that run across the block (metal 1-2, 0.2 fF/um):
* CK and CKB each reach six flops, about 20 um; RSTN reaches twelve flops, about 30 um;
* q0 and q1 cross from the CK flops to the CKB flops, about 10 um.
Cw_CK CK VSS 4f
Cw_CKB CKB VSS 4f
Cw_RSTN RSTN VSS 6f
Cw_q0 q0 VSS 2f
Cw_q1 q1 VSS 2f
.ends ser8to2
