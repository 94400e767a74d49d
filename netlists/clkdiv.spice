* clkdiv: divide-by-4 and divide-by-8 of the received clock, no reset input.
* Ports: CK CK250 CK125 VDD VSS.
* Leaves (build/cells/*.spice from cells/*.sch): dff_r, nor2, mux2, inv_x4.
*
* A two-flop Johnson counter (xf0, xf1) on CK rising divides by 4: states q0 q1 run 00 10 11 01, and
* every one of the four states lies on that cycle, so whatever state the counter wakes in it divides.
* The divide-by-8 flop xf2 toggles on the CK edge that leaves state 00 (t = not(q0 or q1)), the same
* edge on which q0 rises, so CK125 changes only with a rising CK250 edge and both come from flops on
* the same CK edge through equal buffers (no ripple between them).
* CK250 = q0 and CK125 = q2 through inv_x4 from the QB outputs.
* The flops' resets are tied off (RN = VDD). Start-up from the DC operating point was checked in
* transient ($RUNS/dig bench tb_clkdiv, see docs/notes/dig-divider-startup.md).
* CK pin load: three flop clock inputs plus wire, 10.3 fF at tt (tb_clkdiv_cin, schematic).
.subckt clkdiv CK CK250 CK125 VDD VSS
xf0 q1b CK VDD q0 q0b VDD VSS dff_r
xf1 q0 CK VDD q1 q1b VDD VSS dff_r
xt q0 q1 t VDD VSS nor2
xm q2 q2b t d2 VDD VSS mux2
xf2 d2 CK VDD q2 q2b VDD VSS dff_r
xo250 q0b CK250 VDD VSS inv_x4
xo125 q2b CK125 VDD VSS inv_x4
* estimated wire load of the CK net inside the block: about 15 um of metal 1-2 at 0.2 fF/um
Cw_CK CK VSS 3f
.ends clkdiv
