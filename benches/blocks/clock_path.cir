* clock_path: the receiver's clock path from the forwarded clock's pad to each bit's sampling clocks,
* at all 32 delay codes, for the model (a deck fragment, like benches/blocks/dly_cell.cir: the bench script
* puts the corner's model header (.param vdd, .temp), the leaf subcircuits, netlists/*.spice and
* channel/*.spice in front of it and .end after it).
*
* What it holds, as benches/jiroa_bench.py's lane holds it:
* - the clock lane's transmitter, grs_tx_drv with E tied high and O low behind 200 ohm (its serialiser
*   would send 0x55), clocked by the bench phases CKQ/CKQB (1 GHz, 40 ps edges, each behind 50 ohm; CKQ
*   rises at 0.77 ns, a quarter period after the lane's CKI), on the transmitter die's rails of pkg_pdn;
* - the clock line: pkg_line_nopad (the uncoupled line of pkg_channel) with its 200 fF pad at each end;
* - grs_rx_clk on the receiver die's rails, its two trunks CK and CKB each loaded by the 16 bits' delay
*   cells (16 dly_cell instances, their IN on CK and INB on CKB), each cell's CKD and CKDB loaded as
*   grs_rx loads them: the even and the odd sa_slicer's CLK, and on CKD des2to8's CK pin (stood in for by
*   ckb_dummy, which benches/blocks/dly_cell.cir checks against des2to8 itself at every run), on CKDB
*   ckb_dummy; the slicers see 1.2 V / 1.1 V through 1 kohm (their CLK load, not their decisions, matters);
* - for the data side of the timing: a data lane of the same kind (grs_tx_drv, E high, O low, on the
*   lane's CKI/CKIB phases, so 1010...) on an identical line into a grs_rx_fe loaded by two sa_slicers
*   (clocked by bench phases, so that one evaluates while the other precharges, as in grs_rx).
* Codes: the 16 cells hold codes 0..15 in the first run (S4 low) and 16..31 in the second (S4 high,
*   alterparam s4hi=1 and reset): cell j has S3..S0 = j. All S pins through 1 kohm (a logic driver).
*
* Figures (echoed, ps unless said):
* - ckd_delay_code<k>_ps: from the clock pad's rising crossing (v(rck) - v(gret) through the mean of its
*   levels, (max + min) / 2 over four settled periods) to the rising VDD/2 crossing of CKD (the even
*   slicer's clock) of the cell at code k;
* - ckdb_delay_code<k>_ps: from the clock pad's falling crossing to CKDB's rising VDD/2 crossing (the odd
*   slicer's clock) of the same cell;
* - ckdb_minus_ckd_code<k>_ps: their difference: how much later than its own pad edge the odd sample
*   comes than the even one (the pad's rising and falling edges are launched by the transmitter's two
*   pumps, as the data's even and odd bits are; the sampling clocks' spacing less 500 ps is
*   clk_pad_high_ps - 500 + ckdb_minus_ckd);
* - clk_pad_high_ps: the clock pad's high time (falling minus rising crossing), 500 for an even duty;
* - clk_fe_delay_ps, data_fe_delay_ps: pad rising crossing to the front end's output (OUTP - OUTN rising
*   through 0), the clock front end (in grs_rx_clk) and the data front end; data_fe_delay_fall_ps the
*   same for the falling edges;
* - amp_ck_delay_ps, amp_ckb_delay_ps: pad rising (falling) crossing to clk_amp's CK (CKB) rising
*   VDD/2 crossing (nodes xrxc.cka, xrxc.ckab); trunk_ck_delay_ps, trunk_ckb_delay_ps: the same to the
*   trunks CK and CKB (the delay cells' IN and INB);
* - clk_path_power_mw: grs_rx_clk's supply power (shared by the 16 bits); dly_power_codes_0_15_mw and
*   dly_power_codes_16_31_mw: the mean supply power of one delay cell over that run's 16 codes.
* Each delay is the mean over 3 settled cycles (pad crossings after 5, 6 and 7 ns). A cycle counts only
* when every measurement of it exists (a failed `meas` keeps its old value, so each is preset to -1 and
* a cycle with any value still at -1 is left out: docs/notes/clk-chain-meas-average.md); the deck
* prints an Error line when fewer than 3 cycles of a figure count (and no figure for a code that has
* fewer), so no partial mean is ever read.
* Pairing: a CKD edge is searched from its pad edge plus a lower bound, 500 ps for code 0 and code k-1's
* delay less 150 ps for code k, so delays of several periods are paired with their own pad edge.
* Cost: some 7,400 kit instances; each of the two runs about 8..10 CPU minutes, 5.8 GB (tt, ss, ff).
* Known at ss: codes 29..31 give CKDB no edge and the deck prints an Error line for each
* (docs/notes/clk-dly-duty-memory.md).

* ---- parameters
.param s4hi=0
*
* ---- supplies: board source, shared package supply and ground (pkg_pdn)
VSUP vin 0 {vdd}
XPDN vin vdd_tx vss_tx vdd_rx vss_rx gret pkg_pdn
* 0 V ammeters from the receiver die's rails: the clock path, the 16 delay cells, their loads and the data front end
VICR vdd_rx crx_vdd 0
VIDL vdd_rx dl_vdd 0
VILD vdd_rx ld_vdd 0
*
* ---- bench clock phases (as the lane): CKI rises (50 %) at 0.52 ns, CKQ a quarter period later
VCKIP cki_s 0 PULSE(0 {vdd} 0.5n 40p 40p 460p 1n)
RCKIP cki_s cki 50
VCKIN ckib_s 0 PULSE({vdd} 0 0.5n 40p 40p 460p 1n)
RCKIN ckib_s ckib 50
VCKQP ckq_s 0 PULSE(0 {vdd} 0.75n 40p 40p 460p 1n)
RCKQP ckq_s ckq 50
VCKQN ckqb_s 0 PULSE({vdd} 0 0.75n 40p 40p 460p 1n)
RCKQN ckqb_s ckqb 50
* the data front end's two slicers on their own bench phases (one evaluates while the other precharges)
VCKSP cks_s 0 PULSE(0 {vdd} 0.6n 40p 40p 460p 1n)
RCKSP cks_s cks 50
VCKSN cksb_s 0 PULSE({vdd} 0 0.6n 40p 40p 460p 1n)
RCKSN cksb_s cksb 50
*
* ---- codes: S3..S0 of cell j = j (static), S4 of every cell = s4hi; each pin through 1 kohm
VSH s_hi 0 {vdd}
VSL s_lo 0 0
VS4 s4_s 0 {s4hi*vdd}
* slicer inputs
VIP vip_s 0 1.2
VIN vin_s 0 1.1
*
* ---- transmitters: the clock lane (E high, O low, on CKQ/CKQB) and the data lane (on CKI/CKIB)
RCE ce vdd_tx 200
RCO co vss_tx 200
XTXC ce co ckq ckqb tck vdd_tx vss_tx grs_tx_drv
RDE de vdd_tx 200
RDO do vss_tx 200
XTXD de do cki ckib tdat vdd_tx vss_tx grs_tx_drv
*
* ---- lines: pkg_channel's uncoupled line with its pads (200 fF of pad and ESD at each end)
XLC tck rck pkg_line_nopad
CPTC tck 0 200f
CPRC rck 0 200f
XLD tdat rdat pkg_line_nopad
CPTD tdat 0 200f
CPRD rdat 0 200f
*
* ---- DUT: the clock path and the 16 bits' delay cells
XRXC rck gret ck ckb ck250 ck125 crx_vdd vss_rx grs_rx_clk

XD0 ck ckb s4_0 s3_0 s2_0 s1_0 s0_0 ckd0 ckdb0 dl_vdd vss_rx dly_cell
RS4_0 s4_s s4_0 1k
RS3_0 s_lo s3_0 1k
RS2_0 s_lo s2_0 1k
RS1_0 s_lo s1_0 1k
RS0_0 s_lo s0_0 1k
XD1 ck ckb s4_1 s3_1 s2_1 s1_1 s0_1 ckd1 ckdb1 dl_vdd vss_rx dly_cell
RS4_1 s4_s s4_1 1k
RS3_1 s_lo s3_1 1k
RS2_1 s_lo s2_1 1k
RS1_1 s_lo s1_1 1k
RS0_1 s_hi s0_1 1k
XD2 ck ckb s4_2 s3_2 s2_2 s1_2 s0_2 ckd2 ckdb2 dl_vdd vss_rx dly_cell
RS4_2 s4_s s4_2 1k
RS3_2 s_lo s3_2 1k
RS2_2 s_lo s2_2 1k
RS1_2 s_hi s1_2 1k
RS0_2 s_lo s0_2 1k
XD3 ck ckb s4_3 s3_3 s2_3 s1_3 s0_3 ckd3 ckdb3 dl_vdd vss_rx dly_cell
RS4_3 s4_s s4_3 1k
RS3_3 s_lo s3_3 1k
RS2_3 s_lo s2_3 1k
RS1_3 s_hi s1_3 1k
RS0_3 s_hi s0_3 1k
XD4 ck ckb s4_4 s3_4 s2_4 s1_4 s0_4 ckd4 ckdb4 dl_vdd vss_rx dly_cell
RS4_4 s4_s s4_4 1k
RS3_4 s_lo s3_4 1k
RS2_4 s_hi s2_4 1k
RS1_4 s_lo s1_4 1k
RS0_4 s_lo s0_4 1k
XD5 ck ckb s4_5 s3_5 s2_5 s1_5 s0_5 ckd5 ckdb5 dl_vdd vss_rx dly_cell
RS4_5 s4_s s4_5 1k
RS3_5 s_lo s3_5 1k
RS2_5 s_hi s2_5 1k
RS1_5 s_lo s1_5 1k
RS0_5 s_hi s0_5 1k
XD6 ck ckb s4_6 s3_6 s2_6 s1_6 s0_6 ckd6 ckdb6 dl_vdd vss_rx dly_cell
RS4_6 s4_s s4_6 1k
RS3_6 s_lo s3_6 1k
RS2_6 s_hi s2_6 1k
RS1_6 s_hi s1_6 1k
RS0_6 s_lo s0_6 1k
XD7 ck ckb s4_7 s3_7 s2_7 s1_7 s0_7 ckd7 ckdb7 dl_vdd vss_rx dly_cell
RS4_7 s4_s s4_7 1k
RS3_7 s_lo s3_7 1k
RS2_7 s_hi s2_7 1k
RS1_7 s_hi s1_7 1k
RS0_7 s_hi s0_7 1k
XD8 ck ckb s4_8 s3_8 s2_8 s1_8 s0_8 ckd8 ckdb8 dl_vdd vss_rx dly_cell
RS4_8 s4_s s4_8 1k
RS3_8 s_hi s3_8 1k
RS2_8 s_lo s2_8 1k
RS1_8 s_lo s1_8 1k
RS0_8 s_lo s0_8 1k
XD9 ck ckb s4_9 s3_9 s2_9 s1_9 s0_9 ckd9 ckdb9 dl_vdd vss_rx dly_cell
RS4_9 s4_s s4_9 1k
RS3_9 s_hi s3_9 1k
RS2_9 s_lo s2_9 1k
RS1_9 s_lo s1_9 1k
RS0_9 s_hi s0_9 1k
XD10 ck ckb s4_10 s3_10 s2_10 s1_10 s0_10 ckd10 ckdb10 dl_vdd vss_rx dly_cell
RS4_10 s4_s s4_10 1k
RS3_10 s_hi s3_10 1k
RS2_10 s_lo s2_10 1k
RS1_10 s_hi s1_10 1k
RS0_10 s_lo s0_10 1k
XD11 ck ckb s4_11 s3_11 s2_11 s1_11 s0_11 ckd11 ckdb11 dl_vdd vss_rx dly_cell
RS4_11 s4_s s4_11 1k
RS3_11 s_hi s3_11 1k
RS2_11 s_lo s2_11 1k
RS1_11 s_hi s1_11 1k
RS0_11 s_hi s0_11 1k
XD12 ck ckb s4_12 s3_12 s2_12 s1_12 s0_12 ckd12 ckdb12 dl_vdd vss_rx dly_cell
RS4_12 s4_s s4_12 1k
RS3_12 s_hi s3_12 1k
RS2_12 s_hi s2_12 1k
RS1_12 s_lo s1_12 1k
RS0_12 s_lo s0_12 1k
XD13 ck ckb s4_13 s3_13 s2_13 s1_13 s0_13 ckd13 ckdb13 dl_vdd vss_rx dly_cell
RS4_13 s4_s s4_13 1k
RS3_13 s_hi s3_13 1k
RS2_13 s_hi s2_13 1k
RS1_13 s_lo s1_13 1k
RS0_13 s_hi s0_13 1k
XD14 ck ckb s4_14 s3_14 s2_14 s1_14 s0_14 ckd14 ckdb14 dl_vdd vss_rx dly_cell
RS4_14 s4_s s4_14 1k
RS3_14 s_hi s3_14 1k
RS2_14 s_hi s2_14 1k
RS1_14 s_hi s1_14 1k
RS0_14 s_lo s0_14 1k
XD15 ck ckb s4_15 s3_15 s2_15 s1_15 s0_15 ckd15 ckdb15 dl_vdd vss_rx dly_cell
RS4_15 s4_s s4_15 1k
RS3_15 s_hi s3_15 1k
RS2_15 s_hi s2_15 1k
RS1_15 s_hi s1_15 1k
RS0_15 s_hi s0_15 1k
*
* ---- loads: each cell's CKD and CKDB as grs_rx loads them
.subckt ckloads ckd ckdb vip vin vdd vss
RIP vip inp 1k
RIN vin inn 1k
XSE inp inn ckd vss vss vss vss vss qe qeb vdd vss sa_slicer
XSO inp inn ckdb vss vss vss vss vss qo qob vdd vss sa_slicer
XDS ckd vdd vss ckb_dummy
XDB ckdb vdd vss ckb_dummy
.ends ckloads
XL0 ckd0 ckdb0 vip_s vin_s ld_vdd vss_rx ckloads
XL1 ckd1 ckdb1 vip_s vin_s ld_vdd vss_rx ckloads
XL2 ckd2 ckdb2 vip_s vin_s ld_vdd vss_rx ckloads
XL3 ckd3 ckdb3 vip_s vin_s ld_vdd vss_rx ckloads
XL4 ckd4 ckdb4 vip_s vin_s ld_vdd vss_rx ckloads
XL5 ckd5 ckdb5 vip_s vin_s ld_vdd vss_rx ckloads
XL6 ckd6 ckdb6 vip_s vin_s ld_vdd vss_rx ckloads
XL7 ckd7 ckdb7 vip_s vin_s ld_vdd vss_rx ckloads
XL8 ckd8 ckdb8 vip_s vin_s ld_vdd vss_rx ckloads
XL9 ckd9 ckdb9 vip_s vin_s ld_vdd vss_rx ckloads
XL10 ckd10 ckdb10 vip_s vin_s ld_vdd vss_rx ckloads
XL11 ckd11 ckdb11 vip_s vin_s ld_vdd vss_rx ckloads
XL12 ckd12 ckdb12 vip_s vin_s ld_vdd vss_rx ckloads
XL13 ckd13 ckdb13 vip_s vin_s ld_vdd vss_rx ckloads
XL14 ckd14 ckdb14 vip_s vin_s ld_vdd vss_rx ckloads
XL15 ckd15 ckdb15 vip_s vin_s ld_vdd vss_rx ckloads
*
* ---- the data front end and its two slicers
XFD rdat gret dop don ld_vdd vss_rx grs_rx_fe
XSDE dop don cks vss_rx vss_rx vss_rx vss_rx vss_rx qde qdeb ld_vdd vss_rx sa_slicer
XSDO dop don cksb vss_rx vss_rx vss_rx vss_rx vss_rx qdo qdob ld_vdd vss_rx sa_slicer
*
* ---- analysis: only the nodes that the measurements read are kept
.save v(ck) v(ckb) v(xrxc.cka) v(xrxc.ckab) v(rck) v(gret) v(rdat) v(dop) v(don) v(xrxc.outp) v(xrxc.outn) v(vdd_rx) v(vss_rx) i(vicr)
+ i(vidl) v(ckd0) v(ckd1) v(ckd2) v(ckd3) v(ckd4) v(ckd5) v(ckd6) v(ckd7) v(ckd8) v(ckd9) v(ckd10)
+ v(ckd11) v(ckd12) v(ckd13) v(ckd14) v(ckd15) v(ckdb0) v(ckdb1) v(ckdb2) v(ckdb3) v(ckdb4) v(ckdb5)
+ v(ckdb6) v(ckdb7) v(ckdb8) v(ckdb9) v(ckdb10) v(ckdb11) v(ckdb12) v(ckdb13) v(ckdb14) v(ckdb15)
* KLU (the matrix is a set of loosely coupled blocks); a 5 ps largest step, as the delay-cell bench
.options klu
.tran 5p 10.5n
.control
set num_threads=1
set lbs = "500p"
* ---- first run: codes 0..15 (S4 low)
run
rusage totcputime
let vh = v(vdd_rx)[0] / 2
let vck = v(rck) - v(gret)
let vdt = v(rdat) - v(gret)
let vfc = v(xrxc.outp) - v(xrxc.outn)
let vfd = v(dop) - v(don)
* pad levels: the mean of the settled high and low levels, (max + min) / 2 over four periods
meas tran ckmax max vck from=4n to=8n
meas tran ckmin min vck from=4n to=8n
meas tran dtmax max vdt from=4n to=8n
meas tran dtmin min vdt from=4n to=8n
let cklv = (ckmax + ckmin) / 2
let dtlv = (dtmax + dtmin) / 2
* the pad crossings of 3 cycles: rising after 5, 6, 7 ns, falling after each rising one; each
* value preset to -1, which a failed meas leaves in place
let tpr0 = -1
let tpf0 = -1
let tdr0 = -1
let tdf0 = -1
meas tran tpr0 when vck=$&cklv rise=1 td=5n
meas tran tpf0 when vck=$&cklv fall=1 td=$&tpr0
meas tran tdr0 when vdt=$&dtlv rise=1 td=5n
meas tran tdf0 when vdt=$&dtlv fall=1 td=$&tdr0
let tpr1 = -1
let tpf1 = -1
let tdr1 = -1
let tdf1 = -1
meas tran tpr1 when vck=$&cklv rise=1 td=6n
meas tran tpf1 when vck=$&cklv fall=1 td=$&tpr1
meas tran tdr1 when vdt=$&dtlv rise=1 td=6n
meas tran tdf1 when vdt=$&dtlv fall=1 td=$&tdr1
let tpr2 = -1
let tpf2 = -1
let tdr2 = -1
let tdf2 = -1
meas tran tpr2 when vck=$&cklv rise=1 td=7n
meas tran tpf2 when vck=$&cklv fall=1 td=$&tpr2
meas tran tdr2 when vdt=$&dtlv rise=1 td=7n
meas tran tdf2 when vdt=$&dtlv fall=1 td=$&tdr2
* front ends: pad crossing to OUTP - OUTN crossing 0 (1 uV: docs/notes/clk-meas-zero-crossing.md)
let sfc = 0
let sfd = 0
let sfdf = 0
let shi = 0
let nok = 0
let yc0 = -1
let yd0 = -1
let yf0 = -1
meas tran yc0 when vfc=1e-6 rise=1 td=$&tpr0
meas tran yd0 when vfd=1e-6 rise=1 td=$&tdr0
meas tran yf0 when vfd=1e-6 fall=1 td=$&tdf0
if yc0 > 0 and yd0 > 0 and yf0 > 0 and tpr0 > 0 and tpf0 > 0 and tdr0 > 0 and tdf0 > 0
  let sfc = sfc + yc0 - tpr0
  let sfd = sfd + yd0 - tdr0
  let sfdf = sfdf + yf0 - tdf0
  let shi = shi + tpf0 - tpr0
  let nok = nok + 1
end
let yc1 = -1
let yd1 = -1
let yf1 = -1
meas tran yc1 when vfc=1e-6 rise=1 td=$&tpr1
meas tran yd1 when vfd=1e-6 rise=1 td=$&tdr1
meas tran yf1 when vfd=1e-6 fall=1 td=$&tdf1
if yc1 > 0 and yd1 > 0 and yf1 > 0 and tpr1 > 0 and tpf1 > 0 and tdr1 > 0 and tdf1 > 0
  let sfc = sfc + yc1 - tpr1
  let sfd = sfd + yd1 - tdr1
  let sfdf = sfdf + yf1 - tdf1
  let shi = shi + tpf1 - tpr1
  let nok = nok + 1
end
let yc2 = -1
let yd2 = -1
let yf2 = -1
meas tran yc2 when vfc=1e-6 rise=1 td=$&tpr2
meas tran yd2 when vfd=1e-6 rise=1 td=$&tdr2
meas tran yf2 when vfd=1e-6 fall=1 td=$&tdf2
if yc2 > 0 and yd2 > 0 and yf2 > 0 and tpr2 > 0 and tpf2 > 0 and tdr2 > 0 and tdf2 > 0
  let sfc = sfc + yc2 - tpr2
  let sfd = sfd + yd2 - tdr2
  let sfdf = sfdf + yf2 - tdf2
  let shi = shi + tpf2 - tpr2
  let nok = nok + 1
end
if nok < 3
  echo "Error: only $&nok of 3 cycles of the front ends were measured (no figure printed)"
else
  let sfc = sfc / nok * 1e12
  let sfd = sfd / nok * 1e12
  let sfdf = sfdf / nok * 1e12
  let shi = shi / nok * 1e12
  echo "clk_pad_high_ps = $&shi"
  echo "clk_fe_delay_ps = $&sfc"
  echo "data_fe_delay_ps = $&sfd"
  echo "data_fe_delay_fall_ps = $&sfdf"
end
* clk_amp's outputs and the trunks: CKA / CK from the rising pad crossing, CKAB / CKB from the falling one
let sa = 0
let sab = 0
let st = 0
let stb = 0
let nok = 0
let ya0 = -1
let yb0 = -1
let yt0 = -1
let yu0 = -1
meas tran ya0 when v(xrxc.cka)=$&vh rise=1 td=$&tpr0
meas tran yb0 when v(xrxc.ckab)=$&vh rise=1 td=$&tpf0
meas tran yt0 when v(ck)=$&vh rise=1 td=$&tpr0
meas tran yu0 when v(ckb)=$&vh rise=1 td=$&tpf0
if ya0 > 0 and yb0 > 0 and yt0 > 0 and yu0 > 0 and tpr0 > 0 and tpf0 > 0
  let sa = sa + ya0 - tpr0
  let sab = sab + yb0 - tpf0
  let st = st + yt0 - tpr0
  let stb = stb + yu0 - tpf0
  let nok = nok + 1
end
let ya1 = -1
let yb1 = -1
let yt1 = -1
let yu1 = -1
meas tran ya1 when v(xrxc.cka)=$&vh rise=1 td=$&tpr1
meas tran yb1 when v(xrxc.ckab)=$&vh rise=1 td=$&tpf1
meas tran yt1 when v(ck)=$&vh rise=1 td=$&tpr1
meas tran yu1 when v(ckb)=$&vh rise=1 td=$&tpf1
if ya1 > 0 and yb1 > 0 and yt1 > 0 and yu1 > 0 and tpr1 > 0 and tpf1 > 0
  let sa = sa + ya1 - tpr1
  let sab = sab + yb1 - tpf1
  let st = st + yt1 - tpr1
  let stb = stb + yu1 - tpf1
  let nok = nok + 1
end
let ya2 = -1
let yb2 = -1
let yt2 = -1
let yu2 = -1
meas tran ya2 when v(xrxc.cka)=$&vh rise=1 td=$&tpr2
meas tran yb2 when v(xrxc.ckab)=$&vh rise=1 td=$&tpf2
meas tran yt2 when v(ck)=$&vh rise=1 td=$&tpr2
meas tran yu2 when v(ckb)=$&vh rise=1 td=$&tpf2
if ya2 > 0 and yb2 > 0 and yt2 > 0 and yu2 > 0 and tpr2 > 0 and tpf2 > 0
  let sa = sa + ya2 - tpr2
  let sab = sab + yb2 - tpf2
  let st = st + yt2 - tpr2
  let stb = stb + yu2 - tpf2
  let nok = nok + 1
end
if nok < 3
  echo "Error: only $&nok of 3 cycles of clk_amp and the trunks were measured (no figure printed)"
else
  let sa = sa / nok * 1e12
  let sab = sab / nok * 1e12
  let st = st / nok * 1e12
  let stb = stb / nok * 1e12
  echo "amp_ck_delay_ps = $&sa"
  echo "amp_ckb_delay_ps = $&sab"
  echo "trunk_ck_delay_ps = $&st"
  echo "trunk_ckb_delay_ps = $&stb"
end
* supply power over four periods
meas tran icr avg i(vicr) from=5n to=9n
meas tran idl avg i(vidl) from=5n to=9n
let pcr = icr * v(vdd_rx)[0] * 1e3
let pdl = idl * v(vdd_rx)[0] * 1e3 / 16
echo "clk_path_power_mw = $&pcr"
echo "dly_power_codes_0_15_mw = $&pdl"
* the 16 cells: CKD from the rising pad crossing, CKDB from the falling one
let lb = $lbs
let j = 0
while j < 16
  set c = "$&j"
  let code = j + 0
  set k = "$&code"
  let sd = 0
  let sdb = 0
  let nok = 0
  let z0 = -1
  let w0 = -1
  let t0 = tpr0 + lb
  let u0 = tpf0 + lb
  meas tran z0 when v(ckd$c)=$&vh rise=1 td=$&t0
  meas tran w0 when v(ckdb$c)=$&vh rise=1 td=$&u0
  if z0 > 0 and w0 > 0 and tpr0 > 0 and tpf0 > 0
    let sd = sd + z0 - tpr0
    let sdb = sdb + w0 - tpf0
    let nok = nok + 1
  end
  let z1 = -1
  let w1 = -1
  let t1 = tpr1 + lb
  let u1 = tpf1 + lb
  meas tran z1 when v(ckd$c)=$&vh rise=1 td=$&t1
  meas tran w1 when v(ckdb$c)=$&vh rise=1 td=$&u1
  if z1 > 0 and w1 > 0 and tpr1 > 0 and tpf1 > 0
    let sd = sd + z1 - tpr1
    let sdb = sdb + w1 - tpf1
    let nok = nok + 1
  end
  let z2 = -1
  let w2 = -1
  let t2 = tpr2 + lb
  let u2 = tpf2 + lb
  meas tran z2 when v(ckd$c)=$&vh rise=1 td=$&t2
  meas tran w2 when v(ckdb$c)=$&vh rise=1 td=$&u2
  if z2 > 0 and w2 > 0 and tpr2 > 0 and tpf2 > 0
    let sd = sd + z2 - tpr2
    let sdb = sdb + w2 - tpf2
    let nok = nok + 1
  end
  if nok < 3
    echo "Error: code $k: only $&nok of 3 cycles were measured (no figure printed for it)"
  else
    let sd = sd / nok * 1e12
    let sdb = sdb / nok * 1e12
    let dsk = sdb - sd
    echo "ckd_delay_code{$k}_ps = $&sd"
    echo "ckdb_delay_code{$k}_ps = $&sdb"
    echo "ckdb_minus_ckd_code{$k}_ps = $&dsk"
    let lb = (sd - 150) * 1e-12
  end
  let j = j + 1
end
set lbs = "$&lb"
* ---- second run: codes 16..31 (S4 high)
alterparam s4hi=1
reset
run
rusage totcputime
let vh = v(vdd_rx)[0] / 2
let vck = v(rck) - v(gret)
let vdt = v(rdat) - v(gret)
let vfc = v(xrxc.outp) - v(xrxc.outn)
let vfd = v(dop) - v(don)
* pad levels: the mean of the settled high and low levels, (max + min) / 2 over four periods
meas tran ckmax max vck from=4n to=8n
meas tran ckmin min vck from=4n to=8n
meas tran dtmax max vdt from=4n to=8n
meas tran dtmin min vdt from=4n to=8n
let cklv = (ckmax + ckmin) / 2
let dtlv = (dtmax + dtmin) / 2
* the pad crossings of 3 cycles: rising after 5, 6, 7 ns, falling after each rising one; each
* value preset to -1, which a failed meas leaves in place
let tpr0 = -1
let tpf0 = -1
let tdr0 = -1
let tdf0 = -1
meas tran tpr0 when vck=$&cklv rise=1 td=5n
meas tran tpf0 when vck=$&cklv fall=1 td=$&tpr0
meas tran tdr0 when vdt=$&dtlv rise=1 td=5n
meas tran tdf0 when vdt=$&dtlv fall=1 td=$&tdr0
let tpr1 = -1
let tpf1 = -1
let tdr1 = -1
let tdf1 = -1
meas tran tpr1 when vck=$&cklv rise=1 td=6n
meas tran tpf1 when vck=$&cklv fall=1 td=$&tpr1
meas tran tdr1 when vdt=$&dtlv rise=1 td=6n
meas tran tdf1 when vdt=$&dtlv fall=1 td=$&tdr1
let tpr2 = -1
let tpf2 = -1
let tdr2 = -1
let tdf2 = -1
meas tran tpr2 when vck=$&cklv rise=1 td=7n
meas tran tpf2 when vck=$&cklv fall=1 td=$&tpr2
meas tran tdr2 when vdt=$&dtlv rise=1 td=7n
meas tran tdf2 when vdt=$&dtlv fall=1 td=$&tdr2
* supply power over four periods
meas tran icr avg i(vicr) from=5n to=9n
meas tran idl avg i(vidl) from=5n to=9n
let pcr = icr * v(vdd_rx)[0] * 1e3
let pdl = idl * v(vdd_rx)[0] * 1e3 / 16
echo "dly_power_codes_16_31_mw = $&pdl"
* the 16 cells: CKD from the rising pad crossing, CKDB from the falling one
let lb = $lbs
let j = 0
while j < 16
  set c = "$&j"
  let code = j + 16
  set k = "$&code"
  let sd = 0
  let sdb = 0
  let nok = 0
  let z0 = -1
  let w0 = -1
  let t0 = tpr0 + lb
  let u0 = tpf0 + lb
  meas tran z0 when v(ckd$c)=$&vh rise=1 td=$&t0
  meas tran w0 when v(ckdb$c)=$&vh rise=1 td=$&u0
  if z0 > 0 and w0 > 0 and tpr0 > 0 and tpf0 > 0
    let sd = sd + z0 - tpr0
    let sdb = sdb + w0 - tpf0
    let nok = nok + 1
  end
  let z1 = -1
  let w1 = -1
  let t1 = tpr1 + lb
  let u1 = tpf1 + lb
  meas tran z1 when v(ckd$c)=$&vh rise=1 td=$&t1
  meas tran w1 when v(ckdb$c)=$&vh rise=1 td=$&u1
  if z1 > 0 and w1 > 0 and tpr1 > 0 and tpf1 > 0
    let sd = sd + z1 - tpr1
    let sdb = sdb + w1 - tpf1
    let nok = nok + 1
  end
  let z2 = -1
  let w2 = -1
  let t2 = tpr2 + lb
  let u2 = tpf2 + lb
  meas tran z2 when v(ckd$c)=$&vh rise=1 td=$&t2
  meas tran w2 when v(ckdb$c)=$&vh rise=1 td=$&u2
  if z2 > 0 and w2 > 0 and tpr2 > 0 and tpf2 > 0
    let sd = sd + z2 - tpr2
    let sdb = sdb + w2 - tpf2
    let nok = nok + 1
  end
  if nok < 3
    echo "Error: code $k: only $&nok of 3 cycles were measured (no figure printed for it)"
  else
    let sd = sd / nok * 1e12
    let sdb = sdb / nok * 1e12
    let dsk = sdb - sd
    echo "ckd_delay_code{$k}_ps = $&sd"
    echo "ckdb_delay_code{$k}_ps = $&sdb"
    echo "ckdb_minus_ckd_code{$k}_ps = $&dsk"
    let lb = (sd - 150) * 1e-12
  end
  let j = j + 1
end
set lbs = "$&lb"
.endc
