* grs_rx: one bit's receiver (hand-written SPICE level over the leaves of cells/).
*
*   LINE, GRET -> grs_rx_fe -> OUTP/OUTN -> sa_slicer (even, clocked on CKD rising)  -> QE -> des2to8 -> Q[7:0]
*                                        -> sa_slicer (odd, clocked on CKDB rising)  -> QO ->
*   CK, CKB (the forwarded clock's two phases, grs_rx_clk's two trunks) -> dly_cell (code DLY[4:0]) -> CKD, CKDB
*
* The delay cell sits in this bit's slicer-clock branch, so its code moves the bit's sampling point
* against the forwarded clock. It delays CK and CKB through two identical chains set by the same code,
* so CKD rising (even sample) and CKDB rising (odd sample) come from the same edge of identical circuits
* and stay half a period apart at every code and corner. (CKDB used to be an inverter after CKD: the
* odd sample came 120..140 ps late, docs/notes/clk-ckdb-inverter-skew.md.)
* des2to8 runs on CKD, so its capture tracks the even slicer. Its CK pin (three flop clocks, an inv_x4
* and 3 fF) is a load that CKDB does not have; XCKL, the same load made of leaves (ckb_dummy below),
* hangs on CKDB so that both phases see equal loads (within 0.8 ps of des2to8's own pin at tt, ss, ff:
* cells/dly_cell.md).
* The slicers' trim codes (TRIME*, TRIMO*: sign bit 6, magnitude 5..0; sa_slicer's 7-bit DAC) come from
* the offset loop.
* Wire loads: each schematic leaf carries an estimated load on its own outputs (Cw_* in cells/); the
* drawn front end (grs_rx_fe) carries none, its own wiring comes from its extraction, and fe_wired below
* adds the wires that join it to the pad, the return bump and the slicers. The other nets here are short
* (one bit's column, under 30 um), so they add nothing more.
.subckt grs_rx LINE GRET CK CKB TRIME6 TRIME5 TRIME4 TRIME3 TRIME2 TRIME1 TRIME0
+ TRIMO6 TRIMO5 TRIMO4 TRIMO3 TRIMO2 TRIMO1 TRIMO0
+ DLY4 DLY3 DLY2 DLY1 DLY0 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 CK250 VDD VSS
XFE LINE GRET OUTP OUTN VDD VSS fe_wired
XDLY CK CKB DLY4 DLY3 DLY2 DLY1 DLY0 CKD CKDB VDD VSS dly_cell
XSE OUTP OUTN CKD TRIME6 TRIME5 TRIME4 TRIME3 TRIME2 TRIME1 TRIME0 QE QEB VDD VSS sa_slicer
XSO OUTP OUTN CKDB TRIMO6 TRIMO5 TRIMO4 TRIMO3 TRIMO2 TRIMO1 TRIMO0 QO QOB VDD VSS sa_slicer
XDES QE QO CKD Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 CK250 VDD VSS des2to8
XCKL CKDB VDD VSS ckb_dummy
.ends grs_rx

* fe_wired: grs_rx_fe with the estimated wires between it and its neighbours, which its layout does not
* hold: LINE and GRET about 50 um each from the pad and the return bump (10 fF each, about 0.2 fF/um),
* OUTP and OUTN about 20 um each to the two slicers' inputs (4 fF each). Every deck and level that uses
* the front end instantiates this (grs_rx, grs_rx_clk, the benches), so the schematic and the extracted
* layout are simulated with the same wires outside the block.
.subckt fe_wired LINE GRET OUTP OUTN VDD VSS
XFE LINE GRET OUTP OUTN VDD VSS grs_rx_fe
Cw_LINE LINE VSS 10f
Cw_GRET GRET VSS 10f
Cw_OUTP OUTP VSS 4f
Cw_OUTN OUTN VSS 4f
.ends fe_wired

* ckb_dummy: a clock-pin load equal to des2to8's CK pin, for the phase that does not clock des2to8.
* des2to8's CK drives an inv_x4 (its falling-edge clock) and three dff_r clock inputs (each one inverter
* of Wn 0.64 / Wp 1.26 inside the flop) over 3 fF of wire; here an inv_x4 and three inv (Wn 0.5 / Wp 1.2)
* with 3 fF. Their outputs drive nothing but their own wire estimates.
.subckt ckb_dummy CK VDD VSS
XN CK DN VDD VSS inv_x4
XA CK DA VDD VSS inv
XB CK DB VDD VSS inv
XC CK DC VDD VSS inv
Cw_CK CK VSS 3f
.ends ckb_dummy
