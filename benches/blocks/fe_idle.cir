* fe_idle: the receiver front end grs_rx_fe with the line idle (a deck fragment), for the model's
* fe_lift_v and fe_offset_v and for the slicer benches' input common mode (benches/characterise.py).
* The bench script puts the corner's models (.param vdd, .temp), the leaf cells, netlists/*.spice and
* channel/*.spice in front of it and .end after it.
*
* "Idle": the transmitter does not drive. Two copies, one operating point:
*   copy I (the figure): the victim line of the package channel (pkg_channel, pads included) from an
*     idle transmitter driver grs_tx_drv: IDLE high behind 1 kohm (the logic's tx_idle, as in
*     calibration), both clock phases held low behind 50 ohm (an operating point has no clock edges; with
*     IDLE high the drives stay off whatever the clocks do) and E, O low behind 200 ohm, so that no pump
*     drives and every pump switch that meets LINE is off; the channel's other lines end in 50 ohm at
*     the receiver and are left open at the transmitter, as in driver_current.cir.
*   copy O (a check): the pad alone with its 200 fF, nothing else on LINE (a transmitter of infinite
*     output resistance).
* Each front end: GRET to ground through the package return (5 mohm, 30 pH, as in return_loss.cir),
* supply {vdd}, OUTP/OUTN loaded by the even and odd sa_slicer as in netlists/grs_rx.spice (trim code
* 0), their clocks held as in return_loss.cir (even CLK high, odd low, each behind 100 ohm from a DC
* level): an operating point has no clock edges, and the slicers' inputs draw no DC current.
* Echoed: lift_v = v(line) - v(gret), offset_v = v(outp) - v(outn), cm_v = (v(outp) + v(outn))/2 of
* copy I, and the same of copy O with the suffix _open.

* ---- include: put in front by the bench script (models and corner, leaf cells, netlists/, channel/)
* ---- parameters: none (the supply is the header's {vdd})

* ---- sources: supply and the idle transmitter's inputs
VDD vdd_i 0 {vdd}
VCK ck_s 0 0
RCK ck_s ck 50
VCKB ckb_s 0 0
RCKB ckb_s ckb 50
VE e_s 0 0
RE e_s e 200
VO o_s 0 0
RO o_s o 200
VIDLE idle_s 0 {vdd}
RIDLE idle_s idle 1k

* ---- copy I: idle driver, channel, front end
XDRV e o ck ckb idle tv vdd_i 0 grs_tx_drv
XCH ta1 tv ta2 tck ra1 rv ra2 rck pkg_channel
RTA1 ra1 0 50
RTA2 ra2 0 50
RTCK rck 0 50
LRET gret gret_m 30p
RRET gret_m 0 5m
XFE rv gret outp outn vdd_i 0 fe_wired

* ---- copy O: the pad alone
CPADO line_o 0 200f
LRETO gret_o greto_m 30p
RRETO greto_m 0 5m
XFEO line_o gret_o outp_o outn_o vdd_i 0 fe_wired

* ---- loads: two slicers on each front end, clocks held
VCKE cke_s 0 {vdd}
RCKE cke_s cke 100
VCKO cko_s 0 0
RCKO cko_s cko 100
XSE outp outn cke 0 0 0 0 0 0 0 qe qeb vdd_i 0 sa_slicer
XSO outp outn cko 0 0 0 0 0 0 0 qo qob vdd_i 0 sa_slicer
XSEO outp_o outn_o cke 0 0 0 0 0 0 0 qeo qebo vdd_i 0 sa_slicer
XSOO outp_o outn_o cko 0 0 0 0 0 0 0 qoo qobo vdd_i 0 sa_slicer

* ---- analysis and measures
.control
set num_threads=1
op
let lift = v(rv) - v(gret)
let offs = v(outp) - v(outn)
let cm = (v(outp) + v(outn)) / 2
let lifto = v(line_o) - v(gret_o)
let offso = v(outp_o) - v(outn_o)
let cmo = (v(outp_o) + v(outn_o)) / 2
echo "lift_v = $&lift"
echo "offset_v = $&offs"
echo "cm_v = $&cm"
echo "lift_v_open = $&lifto"
echo "offset_v_open = $&offso"
echo "cm_v_open = $&cmo"
.endc
