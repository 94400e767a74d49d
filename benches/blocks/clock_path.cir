* clock_path: the receiver's clock path from the forwarded clock's pad to the two trunks that feed the
* 16 bits' delay cells, over a few settled cycles, for the model (a deck fragment, like
* benches/blocks/dly_cell.cir: the bench script puts the corner's model header (.param vdd, .temp), the
* leaf subcircuits, netlists/*.spice and channel/*.spice in front of it and .end after it).
*
* What it holds, as benches/jiroa_bench.py's lane holds it:
* - the clock lane's transmitter, grs_tx_drv with E tied high and O low behind 200 ohm (its serialiser
*   would send 0x55), clocked by the bench phases CKQ/CKQB (1 GHz, 40 ps edges, each behind 50 ohm; CKQ
*   rises at 0.77 ns, a quarter period after the lane's CKI), on the transmitter die's rails of pkg_pdn;
* - the clock line: pkg_line_nopad (the uncoupled line of pkg_channel) with its 200 fF pad at each end;
* - grs_rx_clk on the receiver die's rails, its two trunks CK and CKB each loaded by the 16 bits' delay
*   cells as their input capacitance (COB, COBB: 16 x dly_cin = 2.1 fF, the cell's input at tt,
*   cells/dly_cell.md; the lane deck has 15 of them and one cell in transistors).
* The delay cell itself runs in its own deck, benches/blocks/dly_trunk.cir: one cell with its real loads,
* its IN and INB the trunks' voltages that this deck writes (one settled period, replayed), stepped
* through its 32 codes (benches/characterise.py clock_path). Why two decks: the whole lane's clock path
* with the cell in place, stepped through 32 codes in 149.5 ns (benches/blocks/clock_path_full.cir, about
* 680 kit transistors), took 415 CPU s at tt, most of the characterisation; the delay of a code change
* is the cell's alone and the path up to the trunks does not depend on the code. The split against that
* deck at tt, ss and ff: docs/notes/ci-time-characterise.md.
* The data side of the timing (a data lane into its front end, data_fe_delay_ps) is its own deck,
* benches/blocks/data_fe.cir.
* The delay cells' code pins play no part here; the other parts are those of clock_path_full.cir, and up
* to its first code change (9.5 ns) this deck runs the same circuit less the one cell and its loads.
*
* Figures (echoed, ps unless said), each the mean over 3 settled cycles (pad crossings after 5, 6 and
* 7 ns), the pad's crossing through the mean of its levels (v(rck) - v(gret), (max + min) / 2 over four
* settled periods, 4..8 ns), CMOS edges VDD/2 crossings:
* - clk_pad_high_ps: the clock pad's high time (falling minus rising crossing), 500 for an even duty;
* - clk_fe_delay_ps: pad rising crossing to the clock front end's output (in grs_rx_clk: OUTP - OUTN
*   rising through 1 uV, as data_fe.cir measures the data front end: docs/notes/clk-meas-zero-crossing.md);
*   clk_fe_delay_fall_ps the same for the falling edges;
* - amp_ck_delay_ps, amp_ckb_delay_ps: pad rising (falling) crossing to clk_amp's CK (CKB) rising
*   VDD/2 crossing (nodes xrxc.cka, xrxc.ckab);
* - trunk_ck_delay_ps, trunk_ckb_delay_ps: pad rising crossing to the trunk CK's rising VDD/2 crossing,
*   pad falling crossing to CKB's (the delay cells' IN and INB): the first part of clk_ckd_delay_s and
*   clk_ckdb_delay_s (the cell's part is dly_trunk.cir's code 0);
* - clk_pad_rise_at_ps, clk_pad_fall_at_ps: the pad's rising crossing after each of 5, 6, 7 ns, less
*   that whole ns (CKQ rises at 0.77 ns + a whole ns), and its falling crossing after that rising one,
*   less the same whole ns: where the transistors' clock pad crosses in the period, against which the
*   model's own clock pad is set (benches/characterise.py clock_pad_reference);
* - clk_path_power_mw: grs_rx_clk's supply power (shared by the 16 bits), 5..9 ns.
* Written: clock_trunk.txt, time, v(ck), v(ckb), v(vdd_rx), v(vss_rx) (the trunks' replay is one
* period, the mean of three settled ones from 5 ns: benches/characterise.py trunk_replay).
* Every measure is a crossing of a running clock or an extreme over a window; one that fails is an Error
* line of ngspice, and the bench stops on it.
* Cost: about 260 kit transistors for 9.5 ns (docs/notes/ci-time-characterise.md).

* ---- parameters
.param dly_cin=2.1f
*
* ---- supplies: board source, shared package supply and ground (pkg_pdn)
VSUP vin 0 {vdd}
XPDN vin vdd_tx vss_tx vdd_rx vss_rx gret pkg_pdn
* 0 V ammeter from the receiver die's rails: the clock path
VICR vdd_rx crx_vdd 0
*
* ---- bench clock phases (as the lane): CKQ rises (50 %) at 0.77 ns, a quarter period after the lane's CKI
VCKQP ckq_s 0 PULSE(0 {vdd} 0.75n 40p 40p 460p 1n)
RCKQP ckq_s ckq 50
VCKQN ckqb_s 0 PULSE({vdd} 0 0.75n 40p 40p 460p 1n)
RCKQN ckqb_s ckqb 50
*
* ---- transmitter: the clock lane (E high, O low, on CKQ/CKQB)
RCE ce vdd_tx 200
RCO co vss_tx 200
* IDLE (the logic's tx_idle) low as in mission, behind 1 kohm to the logic's ground
RIDLE txidle 0 1k
XTXC ce co ckq ckqb txidle tck vdd_tx vss_tx grs_tx_drv
*
* ---- line: pkg_channel's uncoupled line with its pads (200 fF of pad and ESD at each end)
XLC tck rck pkg_line_nopad
CPTC tck 0 200f
CPRC rck 0 200f
*
* ---- DUT: the clock path
XRXC rck gret ck ckb ck250 ck125 crx_vdd vss_rx grs_rx_clk
*
* ---- loads: the 16 bits' delay-cell inputs on each trunk (their first inverter's gate)
COB ck vss_rx {16*dly_cin}
COBB ckb vss_rx {16*dly_cin}
*
* ---- analysis: the operating point has the pad idle (the bench phases sit still at t = 0), the clock
* front end's output at its balance and clk_amp with it, where Newton's first guess fails and ngspice fell
* back on gmin stepping (some 2,700 iterations, a fifth of the deck's CPU); .nodeset starts it on the side
* that gmin stepping found, CK high and CKB low (a first guess, not a constraint; the figures come from
* the cycles after 5 ns of running clock, which forget it).
.nodeset v(xrxc.cka)={vdd} v(xrxc.ckab)=0 v(xrxc.ck1)={vdd} v(xrxc.ckb1)=0 v(ck)={vdd} v(ckb)=0
* Only the nodes that the measurements read are kept; KLU; an 8 ps largest step, as the
* lane deck and clock_path_full.cir (against a 5 ps step it moved the pad, front-end, amplifier and
* trunk delays by under 0.31 ps)
.save v(ck) v(ckb) v(xrxc.cka) v(xrxc.ckab) v(rck) v(gret) v(xrxc.outp) v(xrxc.outn) v(vdd_rx) v(vss_rx)
+ i(vicr)
.options klu
.tran 8p 9.5n
.control
set num_threads=1
run
rusage all
let vh = v(vdd_rx)[0] / 2
let vck = v(rck) - v(gret)
let vfc = v(xrxc.outp) - v(xrxc.outn)
* pad levels: the mean of the settled high and low levels, (max + min) / 2 over four periods
meas tran ckmax max vck from=4n to=8n
meas tran ckmin min vck from=4n to=8n
let cklv = (ckmax + ckmin) / 2
let sfc = 0
let sfcf = 0
let shi = 0
let sa = 0
let sab = 0
let st = 0
let stb = 0
let spr = 0
let spf = 0
let j = 0
while j < 3
  let tf = (5 + j) * 1e-9
  unlet tpr tpf yc ycf ya yb yt yu
  meas tran tpr when vck=$&cklv rise=1 td=$&tf
  meas tran tpf when vck=$&cklv fall=1 td=$&tpr
  meas tran yc when vfc=1e-6 rise=1 td=$&tpr
  meas tran ycf when vfc=1e-6 fall=1 td=$&tpf
  meas tran ya when v(xrxc.cka)=$&vh rise=1 td=$&tpr
  meas tran yb when v(xrxc.ckab)=$&vh rise=1 td=$&tpf
  meas tran yt when v(ck)=$&vh rise=1 td=$&tpr
  meas tran yu when v(ckb)=$&vh rise=1 td=$&tpf
  let sfc = sfc + yc - tpr
  let sfcf = sfcf + ycf - tpf
  let shi = shi + tpf - tpr
  let sa = sa + ya - tpr
  let sab = sab + yb - tpf
  let st = st + yt - tpr
  let stb = stb + yu - tpf
  let spr = spr + tpr - tf
  let spf = spf + tpf - tf
  let j = j + 1
end
let sfc = sfc / 3 * 1e12
let sfcf = sfcf / 3 * 1e12
let shi = shi / 3 * 1e12
let sa = sa / 3 * 1e12
let sab = sab / 3 * 1e12
let st = st / 3 * 1e12
let stb = stb / 3 * 1e12
let spr = spr / 3 * 1e12
let spf = spf / 3 * 1e12
echo "clk_pad_high_ps = $&shi"
echo "clk_fe_delay_ps = $&sfc"
echo "clk_fe_delay_fall_ps = $&sfcf"
echo "amp_ck_delay_ps = $&sa"
echo "amp_ckb_delay_ps = $&sab"
echo "trunk_ck_delay_ps = $&st"
echo "trunk_ckb_delay_ps = $&stb"
echo "clk_pad_rise_at_ps = $&spr"
echo "clk_pad_fall_at_ps = $&spf"
* supply power of the clock path over four periods
meas tran icr avg i(vicr) from=5n to=9n
let pcr = icr * v(vdd_rx)[0] * 1e3
echo "clk_path_power_mw = $&pcr"
* the trunks and the receiver die's rails for the delay cell's deck, at the simulator's own time points
wrdata clock_trunk.txt v(ck) v(ckb) v(vdd_rx) v(vss_rx)
rusage all
.endc
