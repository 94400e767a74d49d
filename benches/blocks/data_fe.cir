* data_fe: the data side of the clock path's timing: a data lane's pad to its front end's output (a
* deck fragment of the characterisation, run beside benches/blocks/clock_path.cir; the bench script puts
* the corner's model header (.param vdd, .temp), the leaf subcircuits, netlists/*.spice and
* channel/*.spice in front of it and .end after it).
*
* What it holds, as benches/jiroa_bench.py's lane holds it: a data lane's transmitter, grs_tx_drv with E
* tied high and O low behind 200 ohm (so 1010...), clocked by the lane's bench phases CKI/CKIB (1 GHz,
* 40 ps edges, each behind 50 ohm; CKI rises at 0.52 ns), on the transmitter die's rails of pkg_pdn;
* pkg_line_nopad (the uncoupled line of pkg_channel) with its 200 fF pad at each end; grs_rx_fe on the
* receiver die's rails, loaded by two sa_slicers clocked by bench phases, so that one evaluates while
* the other precharges, as in grs_rx.
* Why a deck of its own: in clock_path.cir, beside the clock path, this lane ran through all 32 delay
* codes for these two figures and made that deck 1.4 to 2 times as costly (docs/notes/clk-dly-deck-cost.md).
* Alone it does not share the package supply with the clock lane and the receiver's clock path.
*
* Figures (echoed, ps): data_fe_delay_ps: the data pad's rising crossing (v(rdat) - v(gret) through the
* mean of its levels, (max + min) / 2 over four settled periods) to the front end's output (OUTP - OUTN
* rising through 1 uV: docs/notes/clk-meas-zero-crossing.md); data_fe_delay_fall_ps the same for the
* falling edges. Each the mean over 3 settled cycles (pad crossings after 5, 6 and 7 ns). A failed
* `meas` is an ngspice error, and the bench stops on it.
* Cost: some 350 kit transistors for 9 ns: 5 s of analysis, 0.23 GB (runs hcost/blocks_{ss,ff}).

* ---- supplies: board source, shared package supply and ground (pkg_pdn)
VSUP vin 0 {vdd}
XPDN vin vdd_tx vss_tx vdd_rx vss_rx gret pkg_pdn
*
* ---- bench clock phases (as the lane): CKI rises (50 %) at 0.52 ns; the front end's two slicers on
* their own phases (one evaluates while the other precharges)
VCKIP cki_s 0 PULSE(0 {vdd} 0.5n 40p 40p 460p 1n)
RCKIP cki_s cki 50
VCKIN ckib_s 0 PULSE({vdd} 0 0.5n 40p 40p 460p 1n)
RCKIN ckib_s ckib 50
VCKSP cks_s 0 PULSE(0 {vdd} 0.6n 40p 40p 460p 1n)
RCKSP cks_s cks 50
VCKSN cksb_s 0 PULSE({vdd} 0 0.6n 40p 40p 460p 1n)
RCKSN cksb_s cksb 50
*
* ---- transmitter: the data lane (E high, O low, on CKI/CKIB)
RDE de vdd_tx 200
RDO do vss_tx 200
* IDLE (the logic's tx_idle) low as in mission, behind 1 kohm to the logic's ground
RIDLE txidle 0 1k
XTXD de do cki ckib txidle tdat vdd_tx vss_tx grs_tx_drv
*
* ---- line: pkg_channel's uncoupled line with its pads (200 fF of pad and ESD at each end)
XLD tdat rdat pkg_line_nopad
CPTD tdat 0 200f
CPRD rdat 0 200f
*
* ---- DUT: the data front end
XFD rdat gret dop don vdd_rx vss_rx fe_wired
*
* ---- loads: its two slicers
XSDE dop don cks vss_rx vss_rx vss_rx vss_rx vss_rx vss_rx vss_rx qde qdeb vdd_rx vss_rx sa_slicer
XSDO dop don cksb vss_rx vss_rx vss_rx vss_rx vss_rx vss_rx vss_rx qdo qdob vdd_rx vss_rx sa_slicer
*
* ---- analysis: only the nodes that the measurements read are kept; KLU; a 5 ps largest step, as the
* clock-path deck
.save v(rdat) v(gret) v(dop) v(don)
.options klu
.tran 5p 9n
.control
set num_threads=1
run
rusage all
let vdt = v(rdat) - v(gret)
let vfd = v(dop) - v(don)
meas tran dtmax max vdt from=4n to=8n
meas tran dtmin min vdt from=4n to=8n
let dtlv = (dtmax + dtmin) / 2
let sfd = 0
let sfdf = 0
let j = 0
while j < 3
  let tf = (5 + j) * 1e-9
  unlet tdr tdf yd yf
  meas tran tdr when vdt=$&dtlv rise=1 td=$&tf
  meas tran tdf when vdt=$&dtlv fall=1 td=$&tdr
  meas tran yd when vfd=1e-6 rise=1 td=$&tdr
  meas tran yf when vfd=1e-6 fall=1 td=$&tdf
  let sfd = sfd + yd - tdr
  let sfdf = sfdf + yf - tdf
  let j = j + 1
end
let sfd = sfd / 3 * 1e12
let sfdf = sfdf / 3 * 1e12
echo "data_fe_delay_ps = $&sfd"
echo "data_fe_delay_fall_ps = $&sfdf"
.endc
