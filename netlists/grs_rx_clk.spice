* grs_rx_clk: the receiver's forwarded-clock path (hand-written SPICE level over the leaves of cells/).
*
*   LINE, GRET -> grs_rx_fe (the same front end as the data bits) -> clk_amp -> CKA
*   CKA -> clk_buf -> clk_buf x4 in parallel -> CK, the trunk that reaches the 16 bits' delay cells
*   CK -> clkdiv -> CK250 (byte clock), CK125 (word clock)
*
* The front end is the data bits' own design, so the clock and the data see the same input delay and
* its drift over supply and temperature (section V of "Ground-Referenced Signaling for Intra-Chip and
* Short-Reach Chip-to-Chip Interconnects": the matched-delay forwarded clock).
* Trunk: 16 bits at about 40 um pitch, 640 um of metal 3 at about 0.2 fF/um: Cw_CK = 130 fF (its
* resistance, about 20 ohm for a 1.2 um wide wire, is small against the drivers' and is left out).
* The last stage is four clk_buf in parallel, each driving a quarter of the 16 delay-cell inputs and
* a quarter of the trunk, as a fan-out-of-four tree would.
.subckt grs_rx_clk LINE GRET CK CK250 CK125 VDD VSS
XFE LINE GRET OUTP OUTN VDD VSS grs_rx_fe
XAMP OUTP OUTN CKA CKAB VDD VSS clk_amp
XB1 CKA CK1 VDD VSS clk_buf
XB2A CK1 CK VDD VSS clk_buf
XB2B CK1 CK VDD VSS clk_buf
XB2C CK1 CK VDD VSS clk_buf
XB2D CK1 CK VDD VSS clk_buf
Cw_CK CK VSS 130f
XDIV CK CK250 CK125 VDD VSS clkdiv
.ends grs_rx_clk
