* tx_idle: the transmitter's driver idle and in mission, its supply current and energy per bit.
* A deck fragment: benches/jiroa_bench.py (bench blocks, tx_idle) puts the corner's models (.param vdd,
* .temp), the leaf cells, netlists/*.spice and channel/*.spice in front of it and .end after it.
*
* What it holds: the driver of netlists/grs_tx.spice (grs_tx_drv: two grs_predrv and two grs_pump), its
* four instances written out here with the same nets so that the predrivers (ammeter VIPD) and the
* pumps (ammeter VIPU) draw from the supply through ammeters of their own; the package channel
* pkg_channel (pads included) from its victim TV and at the far end RV the receiver front end fe_wired
* on its own supply, GRET to ground through the package return (5 mohm, 30 pH), each output loaded by
* 20 fF, as benches/blocks/tx_swing.cir. The neighbours and the clock line end in 50 ohm at the receiver.
*
* Stimulus: CK rises (50 %) at T_CK0 = 0.52 ns and every 1 ns, CKB its complement, 40 ps edges, each
* behind 50 ohm. E and O as ser8to2 gives them (each behind 200 ohm, 50 ps edges; the bit of half period
* h, starting at T_CK0 + h*0.5 ns, E for even h, O for odd h, changes 150 ps after the clock edge before
* that half period): PRBS7 (benches/jiroa_bench.py prbs7, from state 0x7F) from h = 0, whatever IDLE is
* (ser8to2 runs on in both states). IDLE (the logic's tx_idle, a static level behind 1 kohm) is high
* until 30.27 ns (50 ps edge; the middle of half period 59, between clock edges as the logic changes it)
* and low after.
*
* Windows (benches/jiroa_bench.py TX_IDLE_WINDOWS; whole clock periods from a CK rising edge, each holding
* one drive and one pre-charge of each pump): idle 12.52..28.52 ns (16 periods after 12 ns of
* settling), mission 34.52..97.52 ns (63 periods, 126 UI, 4 ns after IDLE fell).
* Figures: the driver's supply current (predrivers and pumps) idle and in mission and its step
* (meas.supply_step), the far end's level and peak-to-peak against GRET while idle (meas.window_level),
* and the energy per bit over the mission window (meas.energy_pj_per_bit): pumps, predrivers, both.
*
* Output tx_idle.txt: time, v(rv) - v(gret), v(tv), i(vipd), i(vipu) (ngspice counts a current into an
* ammeter's + node positive: these are the currents drawn from the supply).

* ---- include: put in front by the bench script (models and corner, leaf cells, netlists/, channel/)
* ---- parameters: none (the supply is the header's {vdd})

* ---- sources: supply with its two ammeters, clock phases, data, IDLE
VDD vdd_d 0 {vdd}
VIPD vdd_d vpd 0
VIPU vdd_d vpu 0
VCK cks 0 PULSE(0 {vdd} 0.5n 40p 40p 460p 1n)
RCK cks ck 50
VCKB ckbs 0 PULSE({vdd} 0 0.5n 40p 40p 460p 1n)
RCKB ckbs ckb 50
VE es 0 PWL(0.000000e+00 0 3.145000e-09 0 3.195000e-09 {vdd} 4.145000e-09 {vdd} 4.195000e-09 0 6.145000e-09 0 6.195000e-09 {vdd} 7.145000e-09 {vdd} 7.195000e-09 0 9.145000e-09 0 9.195000e-09 {vdd} 1.114500e-08 {vdd} 1.119500e-08 0 1.214500e-08 0 1.219500e-08 {vdd} 1.414500e-08 {vdd} 1.419500e-08 0 1.514500e-08 0 1.519500e-08 {vdd} 1.614500e-08 {vdd} 1.619500e-08 0 1.714500e-08 0 1.719500e-08 {vdd} 1.914500e-08 {vdd} 1.919500e-08 0 2.014500e-08 0 2.019500e-08 {vdd} 2.414500e-08 {vdd} 2.419500e-08 0 2.514500e-08 0 2.519500e-08 {vdd} 2.714500e-08 {vdd} 2.719500e-08 0 3.014500e-08 0 3.019500e-08 {vdd} 3.214500e-08 {vdd} 3.219500e-08 0 3.314500e-08 0 3.319500e-08 {vdd} 3.414500e-08 {vdd} 3.419500e-08 0 3.614500e-08 0 3.619500e-08 {vdd} 3.714500e-08 {vdd} 3.719500e-08 0 3.814500e-08 0 3.819500e-08 {vdd} 4.114500e-08 {vdd} 4.119500e-08 0 4.214500e-08 0 4.219500e-08 {vdd} 4.514500e-08 {vdd} 4.519500e-08 0 4.714500e-08 0 4.719500e-08 {vdd} 4.914500e-08 {vdd} 4.919500e-08 0 5.114500e-08 0 5.119500e-08 {vdd} 5.214500e-08 {vdd} 5.219500e-08 0 5.314500e-08 0 5.319500e-08 {vdd} 5.414500e-08 {vdd} 5.419500e-08 0 5.514500e-08 0 5.519500e-08 {vdd} 5.614500e-08 {vdd} 5.619500e-08 0 5.714500e-08 0 5.719500e-08 {vdd} 6.414500e-08 {vdd} 6.419500e-08 0 7.014500e-08 0 7.019500e-08 {vdd} 7.114500e-08 {vdd} 7.119500e-08 0 7.614500e-08 0 7.619500e-08 {vdd} 7.814500e-08 {vdd} 7.819500e-08 0 8.214500e-08 0 8.219500e-08 {vdd} 8.314500e-08 {vdd} 8.319500e-08 0 8.414500e-08 0 8.419500e-08 {vdd} 8.514500e-08 {vdd} 8.519500e-08 0 8.814500e-08 0 8.819500e-08 {vdd} 9.214500e-08 {vdd} 9.219500e-08 0 9.414500e-08 0 9.419500e-08 {vdd} 9.514500e-08 {vdd} 9.519500e-08 0)
VO os 0 PWL(0.000000e+00 0 6.645000e-09 0 6.695000e-09 {vdd} 7.645000e-09 {vdd} 7.695000e-09 0 1.264500e-08 0 1.269500e-08 {vdd} 1.464500e-08 {vdd} 1.469500e-08 0 1.864500e-08 0 1.869500e-08 {vdd} 1.964500e-08 {vdd} 1.969500e-08 0 2.064500e-08 0 2.069500e-08 {vdd} 2.164500e-08 {vdd} 2.169500e-08 0 2.464500e-08 0 2.469500e-08 {vdd} 2.864500e-08 {vdd} 2.869500e-08 0 3.064500e-08 0 3.069500e-08 {vdd} 3.164500e-08 {vdd} 3.169500e-08 0 3.464500e-08 0 3.469500e-08 {vdd} 3.564500e-08 {vdd} 3.569500e-08 0 3.664500e-08 0 3.669500e-08 {vdd} 3.864500e-08 {vdd} 3.869500e-08 0 4.064500e-08 0 4.069500e-08 {vdd} 4.364500e-08 {vdd} 4.369500e-08 0 4.464500e-08 0 4.469500e-08 {vdd} 4.564500e-08 {vdd} 4.569500e-08 0 4.664500e-08 0 4.669500e-08 {vdd} 4.764500e-08 {vdd} 4.769500e-08 0 4.964500e-08 0 4.969500e-08 {vdd} 5.464500e-08 {vdd} 5.469500e-08 0 5.564500e-08 0 5.569500e-08 {vdd} 5.664500e-08 {vdd} 5.669500e-08 0 6.064500e-08 0 6.069500e-08 {vdd} 6.364500e-08 {vdd} 6.369500e-08 0 6.664500e-08 0 6.669500e-08 {vdd} 6.764500e-08 {vdd} 6.769500e-08 0 6.964500e-08 0 6.969500e-08 {vdd} 7.064500e-08 {vdd} 7.069500e-08 0 7.264500e-08 0 7.269500e-08 {vdd} 7.464500e-08 {vdd} 7.469500e-08 0 7.564500e-08 0 7.569500e-08 {vdd} 7.764500e-08 {vdd} 7.769500e-08 0 7.864500e-08 0 7.869500e-08 {vdd} 7.964500e-08 {vdd} 7.969500e-08 0 8.064500e-08 0 8.069500e-08 {vdd} 8.264500e-08 {vdd} 8.269500e-08 0 8.364500e-08 0 8.369500e-08 {vdd} 8.764500e-08 {vdd} 8.769500e-08 0 8.864500e-08 0 8.869500e-08 {vdd} 9.064500e-08 {vdd} 9.069500e-08 0 9.364500e-08 0 9.369500e-08 {vdd} 9.564500e-08 {vdd} 9.569500e-08 0 9.664500e-08 0 9.669500e-08 {vdd} 9.764500e-08 {vdd} 9.769500e-08 0)
RE es e 200
RO os o 200
VIDLE idles 0 PWL(0 {vdd} 3.0245e-08 {vdd} 3.0295e-08 0)
RIDLE idles idle 1k

* ---- DUT: grs_tx_drv's four instances (netlists/grs_tx.spice), predrivers on vpd, pumps on vpu
XPA e ck ckb idle prea preba dposa dnega vpd 0 grs_predrv
XUA prea preba dposa dnega tv vpu 0 grs_pump
XPB o ckb ck idle preb prebb dposb dnegb vpd 0 grs_predrv
XUB preb prebb dposb dnegb tv vpu 0 grs_pump

* ---- loads: the package channel and the receiver front end at its far end (its own supply)
XCH ta1 tv ta2 tck ra1 rv ra2 rck pkg_channel
RRA1 ra1 0 50
RRA2 ra2 0 50
RRCK rck 0 50
LRET gret gret_m 30p
RRET gret_m 0 5m
VDDR vddr 0 {vdd}
XFE rv gret outp outn vddr 0 fe_wired
COUTP outp 0 20f
COUTN outn 0 20f

* ---- analysis and measures (in benches/jiroa_bench.py)
* KLU; an 8 ps largest step, as driver_current.cir (its figure moved by under 0.5 % against 2 ps)
.options klu
.tran 8p 98n
.control
set num_threads=1
option noinit
run
let vfar = v(rv) - v(gret)
let ipd = i(vipd)
let ipu = i(vipu)
wrdata tx_idle.txt vfar v(tv) ipd ipu
rusage totcputime
.endc
