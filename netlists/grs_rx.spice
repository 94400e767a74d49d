* grs_rx: one bit's receiver (hand-written SPICE level over the leaves of cells/).
*
*   LINE, GRET -> grs_rx_fe -> OUTP/OUTN -> sa_slicer (even, clocked on CKD rising) -> QE -> des2to8 -> Q[7:0]
*                                        -> sa_slicer (odd, clocked on CKDB = not CKD) -> QO ->
*   CK (the forwarded clock, from grs_rx_clk) -> dly_cell (code DLY[3:0]) -> CKD -> inv -> CKDB
*
* The delay cell sits in this bit's slicer-clock branch, so its code moves the bit's sampling point
* against the forwarded clock; des2to8 runs on the same CKD, so its capture tracks the slicers.
* The slicers' trim codes (TRIME*, TRIMO*: sign bit 4, magnitude 3..0) come from the offset loop.
* Wire loads: each leaf carries an estimated load on its own outputs (Cw_* in cells/); the nets here
* are short (one bit's column, under 30 um), so they add nothing more.
.subckt grs_rx LINE GRET CK TRIME4 TRIME3 TRIME2 TRIME1 TRIME0 TRIMO4 TRIMO3 TRIMO2 TRIMO1 TRIMO0
+ DLY3 DLY2 DLY1 DLY0 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 CK250 VDD VSS
XFE LINE GRET OUTP OUTN VDD VSS grs_rx_fe
XDLY CK DLY3 DLY2 DLY1 DLY0 CKD VDD VSS dly_cell
XCKB CKD CKDB VDD VSS inv
XSE OUTP OUTN CKD TRIME4 TRIME3 TRIME2 TRIME1 TRIME0 QE QEB VDD VSS sa_slicer
XSO OUTP OUTN CKDB TRIMO4 TRIMO3 TRIMO2 TRIMO1 TRIMO0 QO QOB VDD VSS sa_slicer
XDES QE QO CKD Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 CK250 VDD VSS des2to8
.ends grs_rx
