* grs_rx_clk: the receiver's forwarded-clock path (hand-written SPICE level over the leaves of cells/).
*
*   LINE, GRET -> grs_rx_fe (the same front end as the data bits) -> clk_amp -> CKA, CKAB (two phases)
*                 OUTP/OUTN also -> two dummy sa_slicers (even on CK, odd on CKB), as a data bit's two slicers
*   CKA  -> clk_buf -> clk_buf x4 in parallel -> CK,  the true trunk to the 16 bits' delay cells (IN)
*   CKAB -> clk_buf -> clk_buf x4 in parallel -> CKB, the complement trunk (their INB)
*   CK -> clkdiv -> CK250 (byte clock), CK125 (word clock)
*
* The front end is the data bits' own design, so the clock and the data see the same input delay and
* its drift over supply and temperature (section V of "Ground-Referenced Signaling for Intra-Chip and
* Short-Reach Chip-to-Chip Interconnects": the matched-delay forwarded clock).
* Matched load: a data bit's front end drives its two slicers' inputs (sa_slicer INP/INN, each clocked so
* that one evaluates while the other precharges) over the 4 fF wires of fe_wired; the clock's front end
* drove clk_amp alone (about 10 fF against about 28 fF), so its output crossed 22..26 ps earlier after
* its pad than a data front end's did (29 against 51..55 ps at tt). XSDE and XSDO are those two slicers
* as dummies: the same leaf, its inputs on OUTP/OUTN, trim code 0 (every TRIM pin at VSS), clocked by the
* trunks CK and CKB as a bit's slicers are by CKD and CKDB, so the front end sees the same capacitance
* and the same kickback once a period of each phase; their outputs drive nothing. Their CLK pins add one
* slicer clock input to each trunk (about 17 fF against the 130 fF wire and 16 delay-cell inputs).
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
XSDE OUTP OUTN CK VSS VSS VSS VSS VSS QDE QDEB VDD VSS sa_slicer
XSDO OUTP OUTN CKB VSS VSS VSS VSS VSS QDO QDOB VDD VSS sa_slicer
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
