* grs_rx_clk: the receiver's forwarded-clock path (hand-written SPICE level over the leaves of cells/).
*
*   LINE, GRET -> grs_rx_fe (the same front end as the data bits) -> clk_amp -> CKA, CKAB (two phases)
*                 OUTP/OUTN also -> two dummy sa_slicers (CLK at VSS), the rest of a data front end's load
*   CKA  -> clk_buf -> clk_buf x4 in parallel -> CK,  the true trunk to the 16 bits' delay cells (IN)
*   CKAB -> clk_buf -> clk_buf x4 in parallel -> CKB, the complement trunk (their INB)
*   CK -> clkdiv -> CK250 (byte clock), CK125 (word clock)
*
* The front end is the data bits' own design, so the clock and the data see the same input delay and
* its drift over supply and temperature (section V of "Ground-Referenced Signaling for Intra-Chip and
* Short-Reach Chip-to-Chip Interconnects": the matched-delay forwarded clock).
* Matched load: a data bit's front end drives its two slicers' inputs (sa_slicer INP/INN) over the 4 fF
* wires of fe_wired; the clock's front end drove clk_amp alone (about 10 fF against about 28 fF), so its
* output crossed some 25 ps earlier after its pad than a data front end's did. XSDE and XSDO are two
* slicers as dummies: the same leaf, its inputs on OUTP/OUTN, trim code 0 and CLK held at VSS (every
* TRIM pin and CLK at VSS: precharged, so they draw no supply current and load no trunk); their outputs
* drive nothing. With clk_amp's input beside them the front end's delay from its pad is then a data
* front end's within 4 ps at tt, ss and ff (benches/blocks/clock_path.cir against data_fe.cir:
* clk_data_fe_delay_diff_ps, cells/dly_cell.md). Two clocked dummies (on CK and CKB, or on CKA and CKAB)
* were 10..14 ps too slow: an evaluating slicer's inputs load more than a precharged one's, and with
* clk_amp beside them the clock's front end carried more than a data one
* (docs/notes/clk-fe-dummy-load.md).
* Two trunks: each bit samples on the rising edges of both phases (CKD from CK, CKDB from CKB, through
* the two identical chains of its dly_cell), so the two phases run through identical trees with
* identical loads all the way from clk_amp's complementary outputs; no phase is made by inverting the
* other after a delay (that made the odd sample 120..140 ps late: docs/notes/clk-ckdb-inverter-skew.md).
* Trunk: 16 bits at about 40 um pitch, 640 um of metal 3 at about 0.2 fF/um: Cw_CK = Cw_CKB = 130 fF
* (the two run side by side; their resistance, about 20 ohm for a 1.2 um wide wire, is small against the
* drivers' and is left out). The last stage of each is four clk_buf in parallel, each driving a quarter
* of the 16 delay-cell inputs and a quarter of the trunk, as a fan-out-of-four tree would.
* The divider's CK pin (three flop clock inputs and 3 fF, 10.3 fF at tt) loads CK only; XDVD, three inv
* with 3 fF (clkdiv_dummy below), puts the same load on CKB.
.subckt grs_rx_clk LINE GRET CK CKB CK250 CK125 VDD VSS
XFE LINE GRET OUTP OUTN VDD VSS fe_wired
XAMP OUTP OUTN CKA CKAB VDD VSS clk_amp
XSDE OUTP OUTN VSS VSS VSS VSS VSS VSS VSS VSS QDE QDEB VDD VSS sa_slicer
XSDO OUTP OUTN VSS VSS VSS VSS VSS VSS VSS VSS QDO QDOB VDD VSS sa_slicer
XB1 CKA CK1 VDD VSS clk_buf
XB2A CK1 CK VDD VSS clk_buf
XB2B CK1 CK VDD VSS clk_buf
XB2C CK1 CK VDD VSS clk_buf
XB2D CK1 CK VDD VSS clk_buf
Cw_CK CK VSS 130f
XBB1 CKAB CKB1 VDD VSS clk_buf
XBB2A CKB1 CKB VDD VSS clk_buf
XBB2B CKB1 CKB VDD VSS clk_buf
XBB2C CKB1 CKB VDD VSS clk_buf
XBB2D CKB1 CKB VDD VSS clk_buf
Cw_CKB CKB VSS 130f
XDIV CK CK250 CK125 VDD VSS clkdiv
XDVD CKB VDD VSS clkdiv_dummy
.ends grs_rx_clk

* clkdiv_dummy: a load equal to clkdiv's CK pin (three dff_r clock inputs, each one inverter of
* Wn 0.64 / Wp 1.26 inside the flop, and 3 fF of wire): three inv (Wn 0.5 / Wp 1.2) and 3 fF.
.subckt clkdiv_dummy CK VDD VSS
XA CK DA VDD VSS inv
XB CK DB VDD VSS inv
XC CK DC VDD VSS inv
Cw_CK CK VSS 3f
.ends clkdiv_dummy
