* Driver-current bench (fragment): the transmitter's predrivers and pumps (grs_tx_drv) fed from their
* own supply through the ammeter VIDRV, the serialiser ser8to2 from another, PRBS7 bytes in, the line
* into the package channel's victim line, terminated at the far end.
* benches/jiroa_bench.py (bench blocks) prepends the models at the corner (.param vdd, .temp), every
* leaf subcircuit (build/cells/*.spice), every netlists/*.spice and the package models of channel/.
* It reads drv_current.txt (time, i(VIDRV)) and averages the current over each 500 ps UI from ui_start
* for ui_count UIs: driver_current_dev_pct = largest |UI mean - mean| / mean, in %.
*
* Timing: CK rises at 0.5 ns (1 GHz, 40 ps edges, behind 50 ohm), RSTN rises at 2.25 ns, so CK250
* first rises on the CK rising edge at 2.5 ns. Byte n is applied at 0.5 + 4n ns (a CK250 falling edge),
* captured at 3.0 + 4n ns (D0 D2 D4 D6) and 3.5 + 4n ns (D1 D3 D5 D7); its bit j is driven in the clock
* half that starts at 3.5 + 4n + 0.5j ns. The bytes are a PRBS7 (x^7 + x^6 + 1 from state 0x7F, the
* generator of benches/jiroa_bench.py), D0 first on the wire, 19 bytes = 152 bits.
* UIs: ui_start = 11.5 ns, a CK rising edge two bytes after the first (pipeline and pre-charge settled),
* 127 UIs (one PRBS7 period) to 75 ns. Each UI window runs from one clock edge to the next, so it holds
* one pump's drive and the other pump's pre-charge. The run ends at 76 ns.
*
* ---- supplies: the serialiser and the driver on separate sources, both at {vdd}
VDDS vdds 0 {vdd}
VDDD vddd 0 {vdd}
* 0 V ammeter: the predrivers and pumps (grs_tx_drv) only
VIDRV vddd vdrv 0
*
* ---- clock phases: 1 GHz, 40 ps edges, each behind 50 ohm
VCK ck_s 0 PULSE(0 {vdd} 0.5n 40p 40p 460p 1n)
RCK ck_s ck 50
VCKB ckb_s 0 PULSE({vdd} 0 0.5n 40p 40p 460p 1n)
RCKB ckb_s ckb 50
*
* ---- reset, released between clock edges, behind 200 ohm
VRST rst_s 0 PWL(0 0 2.25n 0 2.35n {vdd})
RRST rst_s rstn 200
*
* ---- PRBS7 bytes D0..D7 behind 200 ohm (a logic driver's output resistance), 50 ps edges
VD0 d0_s 0 PWL(0 0 12.475n 0 12.525n {vdd} 16.475n {vdd} 16.525n 0 20.475n 0 20.525n {vdd} 24.475n {vdd} 24.525n 0 36.475n 0 36.525n {vdd} 52.475n {vdd} 52.525n 0 60.475n 0 60.525n {vdd} 64.475n {vdd} 64.525n 0)
RD0 d0_s d0 200
VD1 d1_s 0 PWL(0 0 12.475n 0 12.525n {vdd} 16.475n {vdd} 16.525n 0 20.475n 0 20.525n {vdd} 28.475n {vdd} 28.525n 0 36.475n 0 36.525n {vdd} 48.475n {vdd} 48.525n 0 52.475n 0 52.525n {vdd} 56.475n {vdd} 56.525n 0 60.475n 0 60.525n {vdd} 64.475n {vdd} 64.525n 0 72.475n 0 72.525n {vdd})
RD1 d1_s d1 200
VD2 d2_s 0 PWL(0 0 8.475n 0 8.525n {vdd} 28.475n {vdd} 28.525n 0 32.475n 0 32.525n {vdd} 36.475n {vdd} 36.525n 0 52.475n 0 52.525n {vdd} 64.475n {vdd} 64.525n 0)
RD2 d2_s d2 200
VD3 d3_s 0 PWL(0 0 12.475n 0 12.525n {vdd} 16.475n {vdd} 16.525n 0 24.475n 0 24.525n {vdd} 28.475n {vdd} 28.525n 0 36.475n 0 36.525n {vdd} 44.475n {vdd} 44.525n 0 48.475n 0 48.525n {vdd} 56.475n {vdd} 56.525n 0 60.475n 0 60.525n {vdd} 64.475n {vdd} 64.525n 0 68.475n 0 68.525n {vdd})
RD3 d3_s d3 200
VD4 d4_s 0 PWL(0 0 4.475n 0 4.525n {vdd} 12.475n {vdd} 12.525n 0 16.475n 0 16.525n {vdd} 32.475n {vdd} 32.525n 0 36.475n 0 36.525n {vdd} 44.475n {vdd} 44.525n 0 56.475n 0 56.525n {vdd} 64.475n {vdd} 64.525n 0 68.475n 0 68.525n {vdd} 72.475n {vdd} 72.525n 0)
RD4 d4_s d4 200
VD5 d5_s 0 PWL(0 0 4.475n 0 4.525n {vdd} 8.475n {vdd} 8.525n 0 16.475n 0 16.525n {vdd} 20.475n {vdd} 20.525n 0 24.475n 0 24.525n {vdd} 36.475n {vdd} 36.525n 0 40.475n 0 40.525n {vdd} 52.475n {vdd} 52.525n 0 60.475n 0 60.525n {vdd} 68.475n {vdd} 68.525n 0)
RD5 d5_s d5 200
VD6 d6_s 0 PWL(0 {vdd} 4.475n {vdd} 4.525n 0 12.475n 0 12.525n {vdd} 16.475n {vdd} 16.525n 0 20.475n 0 20.525n {vdd} 24.475n {vdd} 24.525n 0 28.475n 0 28.525n {vdd} 32.475n {vdd} 32.525n 0 36.475n 0 36.525n {vdd} 64.475n {vdd} 64.525n 0)
RD6 d6_s d6 200
VD7 d7_s 0 PWL(0 0 24.475n 0 24.525n {vdd} 28.475n {vdd} 28.525n 0 48.475n 0 48.525n {vdd} 56.475n {vdd} 56.525n 0 72.475n 0 72.525n {vdd})
RD7 d7_s d7 200
*
* ---- IDLE (the logic's tx_idle) low as in mission, behind 1 kohm to the logic's ground
RIDLE idle 0 1k
*
* ---- the transmitter: serialiser on vdds, predrivers and pumps on vdrv (the ammeter)
XSER d0 d1 d2 d3 d4 d5 d6 d7 ck ckb rstn e o ck250 vdds 0 ser8to2
CCK250 ck250 0 5f
XDRV e o ck ckb idle tv vdrv 0 grs_tx_drv
*
* ---- load: the package channel (pads included); the victim's far end goes into a receiver front end
* (grs_rx_fe: its res_high_po termination and common-gate pair); the quiet neighbours and the clock
* line are terminated by 50 ohm to ground
XCH ta1 tv ta2 tck ra1 rv ra2 rck pkg_channel
* the victim's next stage is the receiver front end (its termination is the line's load)
VDDR vddr 0 {vdd}
XFE rv 0 fep fen vddr 0 fe_wired
CFEP fep 0 20f
CFEN fen 0 20f
RTA1 ra1 0 50
RTA2 ra2 0 50
RTCK rck 0 50
*
* ---- analysis
.option method=trap
* KLU factors the transmitter's and channel's matrix several times faster than Sparse.
* Largest step 8 ps, as the lane's (the channel's pulse within about 2 % of its FFT): at tt the figure
* is 3.367 % against 3.380 % with a 4 ps and 3.379 % with a 2 ps largest step, for 101 CPU s against
* 157 s and about 400 s (runs of this deck alone on the tt models, schematic; an earlier driver).
* bypass = 1: a transistor whose terminal voltages moved less than the tolerances since its last
* evaluation keeps its currents and charges (most of the serialiser between its edges): the same time
* points and Newton iterations, 6..22 % less time in the devices and 6..21 % less CPU (three pairs of
* runs, each beside the deck without it, at tt and ss). The figure moved by -0.003 / +0.001 / +0.002 points at
* tt / ss / ff, under the 0.013 points between the 8 ps and the 4 ps steps above. Left out (docs/notes/ci-time-blocks-decks.md): RELTOL 2e-3 (6 % fewer iterations, +0.012
* points at ss), 3e-3 (+0.024 at tt), and the bench sources as B-sources without breakpoints (7 % fewer
* iterations, -0.015 points at ss: 0.018 from a 4 ps step's, where the deck as it is reads 0.003).
* Only the written vectors are kept: ngspice grew to 748 MB keeping every node of the channel, 505 MB now.
.save i(vidrv) v(tv) v(rv) v(e) v(o) v(ck) i(vdds)
.options klu bypass=1
.tran 8p 76n
.control
set num_threads=1
run
* the transient's counts (time points, Newton iterations, device time) in the log, for its cost
rusage all
wrdata drv_current.txt i(vidrv)
wrdata drv_wave.txt v(tv) v(rv) v(e) v(o) v(ck) i(vdds)
echo "ui_start = 11.5e-9"
echo "ui_count = 127"
.endc
