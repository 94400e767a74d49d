* tx_swing: the transmitter's swing at the far-end termination (row tx_swing, blocks.tx_swing_mvpp).
* A deck fragment: benches/jiroa_bench.py (bench blocks) puts the corner's models (.param vdd, .temp),
* the leaf cells, netlists/*.spice and channel/*.spice in front of it and .end after it.
*
* What it holds: the transmitter's driver grs_tx_drv (two grs_predrv and two grs_pump, IDLE low as in
* mission) on its supply, the package channel pkg_channel (pads included) from its victim TV, and at
* the far end RV the receiver front end fe_wired (grs_rx_fe: its res_high_po termination to ground and
* its common-gate pair), whose GRET reaches ground through the package return (5 mohm, 30 pH, as in
* return_loss.cir), each output loaded by 20 fF (the two slicer inputs of netlists/grs_rx.spice). The
* neighbours and the clock line end in 50 ohm at the receiver and are left open at the transmitter.
*
* Stimulus as the lane's (benches/jiroa_bench.py): CK rises (50 %) at T_CK0 = 0.52 ns and every 1 ns, CKB
* its complement, 40 ps edges, each behind 50 ohm. E and O as ser8to2 gives them, each behind 200 ohm
* with 50 ps edges: the bit of the half period starting at T_CK0 + h*0.5 ns (E for even h: pump A
* driving while CK is high; O for odd h: pump B while CK is low) changes 150 ps after the clock edge
* before that half period. IDLE behind 1 kohm to ground (the logic's tx_idle, low in mission).
* Bits by half period h: zeros for h = 0..23 (12 ns: the pumps' pre-charge and the line settle from the
* operating point), ones h = 24..39, zeros h = 40..55, ones h = 56..71, zeros h = 72..87: runs of 16 bits
* (8 ns), each pump driving eight times.
*
* Level windows (benches/jiroa_bench.py TX_SWING_WINDOWS): the last 2 ns of each run (two drives of
* each pump, whole periods of the pumps' ripple), as it reaches the far end: a bit launched in half
* period h reaches RV about 0.4 ns after T_CK0 + h*0.5 ns (the drive's 0.16..0.19 ns plus the line's
* 0.23 ns), so each window ends 0.2 ns after the run's last half period ends at the transmitter, before
* the next run's first edge arrives: ones 18.72..20.72 and 34.72..36.72 ns, zeros 26.72..28.72 and
* 42.72..44.72 ns. tx_swing_mvpp = settled ones minus settled zeros (meas.settled_swing), the two windows
* of each polarity agreeing within 1 % of the swing.
*
* Output tx_swing.txt: time, v(rv) - v(gret) (the far-end termination's voltage against the return),
* v(tv) (the near-end pad), i(vitx) (the driver's supply current).

* ---- include: put in front by the bench script (models and corner, leaf cells, netlists/, channel/)
* ---- parameters: none (the supply is the header's {vdd})

* ---- sources: supply with its ammeter, clock phases, data, IDLE
VDD vdd_d 0 {vdd}
VITX vdd_d vtx 0
VCK cks 0 PULSE(0 {vdd} 0.5n 40p 40p 460p 1n)
RCK cks ck 50
VCKB ckbs 0 PULSE({vdd} 0 0.5n 40p 40p 460p 1n)
RCKB ckbs ckb 50
VE es 0 PWL(0.000000e+00 0 1.214500e-08 0 1.219500e-08 {vdd} 2.014500e-08 {vdd} 2.019500e-08 0 2.814500e-08 0 2.819500e-08 {vdd} 3.614500e-08 {vdd} 3.619500e-08 0)
RE es e 200
VO os 0 PWL(0.000000e+00 0 1.264500e-08 0 1.269500e-08 {vdd} 2.064500e-08 {vdd} 2.069500e-08 0 2.864500e-08 0 2.869500e-08 {vdd} 3.664500e-08 {vdd} 3.669500e-08 0)
RO os o 200
RIDLE idle 0 1k

* ---- DUT: the transmitter's driver
XDRV e o ck ckb idle tv vtx 0 grs_tx_drv

* ---- loads: the package channel and the receiver front end at its far end
XCH ta1 tv ta2 tck ra1 rv ra2 rck pkg_channel
RRA1 ra1 0 50
RRA2 ra2 0 50
RRCK rck 0 50
LRET gret gret_m 30p
RRET gret_m 0 5m
XFE rv gret outp outn vdd_d 0 fe_wired
COUTP outp 0 20f
COUTN outn 0 20f

* ---- analysis and measures (in benches/jiroa_bench.py)
* KLU; a 4 ps largest step resolves the pumps' drives and their ripple at the far end
.options klu
.tran 4p 45n
.control
set num_threads=1
option noinit
run
let vfar = v(rv) - v(gret)
wrdata tx_swing.txt vfar v(tv) i(vitx)
rusage totcputime
.endc
