* drv_levels: the transmitter's driver (grs_tx_drv: two grs_predrv and two grs_pump) into the package
* channel, for the fit of the model's Driver (benches/characterise.py). A deck fragment: the bench script
* puts the corner's models (.param vdd, .temp), the leaf cells, netlists/*.spice and channel/*.spice in
* front of it and .end after it. Its companion benches/blocks/drv_loads.cir runs the same copy into three
* resistive loads (the checks of the source resistance and of how far the load moves the source).
*
* The copy: the driver with its own clock and data sources (drv_src, as drv_loads.cir and drv_iv.cir
* have it) into the package channel itself (pkg_channel's victim TV, pads included) ending in the
* receiver's front end grs_rx_fe at RV, where the driver works in the lane; it gives the source's levels
* and the shape of each drive (the source rebuilt from the driver's current and voltage at TV).
* Why not beside the resistive copies, as before: each kit transistor carries its own model in ngspice,
* and a deck of four copies costs more than four decks of one (its working set outgrows the caches:
* 92 CPU s against 20 + 3 x 13 s at tt; docs/notes/ci-time-characterise.md).
* The channel copy: a 0 V ammeter VAM between the driver and TV; the neighbours' lines are left open
* at the transmitter (an idle driver's pumps are off: fe_idle.cir) and end in 50 ohm at the
* receiver, as in fe_idle.cir; the front end's GRET reaches ground through the package return (5 mohm,
* 30 pH, as in return_loss.cir) and each of its outputs carries 20 fF, the two slicer inputs of
* netlists/grs_rx.spice (the slicers themselves do not act on the pad and would cost CPU here).
*
* Clock phases as in the lane (benches/jiroa_bench.py): CK rises (50 %) at T_CK0 = 0.52 ns and every
* 1 ns, CKB is its complement, 40 ps edges, each behind 50 ohm. E and O as ser8to2 gives them, each
* behind 200 ohm with 50 ps edges: the bit of the half period starting at T_CK0 + h*0.5 ns (E for even h,
* pump A driving while CK is high; O for odd h, pump B while CK is low) changes 150 ps after the clock
* edge before that half period.
* Bits by half period h: 0 for h = 0..15, 1 for h = 16..23, 0 for h = 24..32, 1 for h = 33..40,
* 0 for h = 41..48. So the four steps are: up at h = 16 (pump A, CK rising at 8.52 ns), down at h = 24
* (pump A, 12.52 ns), up at h = 33 (pump B, CK falling at 17.02 ns), down at h = 41 (pump B, 21.02 ns).
* The first run is 8 ns long: at ss the levels take about 5 ns to settle from the operating point
* (the first 1 ns windows of the run read 72, 90, 97, 98.5 % of the settled level).
* Level windows (the last 2 ns = 4 UI of each run, two drives of each pump): zeros 6.52..8.52 ns,
* ones 10.52..12.52 ns, zeros 15.02..17.02 ns, ones 19.02..21.02 ns, zeros 23.02..25.02 ns.
*
* Output drv_channel.txt: time, the ideal clock source v(xdch.cks) (its 50 % crossings are the bench
* clock's edges) and v(xdch.ckbs), the TV pad v(lch), the current i(v.xdch.vam) from the driver into TV,
* the far-end pad against the return v(rv, gret), and the voltage across pump A's storage capacitor,
* v(xdch.xdrv.xua.ctop, xdch.xdrv.xua.cbot): with the pad's voltage and current it gives the drive
* switches' resistance in the middle of each of pump A's drives. (benches/characterise.py writes
* char_drv/drv_levels.txt from it and drv_loads.cir's runs, in the columns of the deck of four copies:
* model/ami/gen_ibis.py reads that file.)
* The deck also echoes the capacitance that the kit's cap_mim_m3_1 model gives each pump's storage
* capacitor XCS at this corner, as ngspice evaluates it for the instance (cs_a_f, cs_b_f).

* ---- include: put in front by the bench script (models and corner, leaf cells, netlists/, channel/)
* ---- parameters: none (the supply is the header's {vdd})

* ---- sources: the supply; each copy's clock and data sources are inside drv_src
VDD vdd_d 0 {vdd}

* ---- DUT: one copy's sources and driver, a 0 V ammeter VAM from the driver to LINE
.subckt drv_src line vdd
VCK cks 0 PULSE(0 {vdd} 0.5n 40p 40p 460p 1n)
RCK cks ck 50
VCKB ckbs 0 PULSE({vdd} 0 0.5n 40p 40p 460p 1n)
RCKB ckbs ckb 50
VE es 0 PWL(0 0 8.145n 0 8.195n {vdd} 12.145n {vdd} 12.195n 0 17.145n 0 17.195n {vdd} 21.145n {vdd} 21.195n 0)
RE es e 200
VO os 0 PWL(0 0 8.645n 0 8.695n {vdd} 12.645n {vdd} 12.695n 0 16.645n 0 16.695n {vdd} 20.645n {vdd} 20.695n 0)
RO os o 200
* IDLE (the logic's tx_idle) low as in mission, behind 1 kohm to the logic's ground
RIDLE idle 0 1k
* 0 V ammeter: the driver's supply current (the model's transmitter supply current, benches/characterise.py)
VIS vdd vdrv 0
XDRV e o ck ckb idle drv vdrv 0 grs_tx_drv
VAM drv line 0
.ends drv_src

XDCH lch vdd_d drv_src

* ---- loads: the package channel and the front end
XCH ta1 lch ta2 tck ra1 rv ra2 rck pkg_channel
RRA1 ra1 0 50
RRA2 ra2 0 50
RRCK rck 0 50
LRET gret gret_m 30p
RRET gret_m 0 5m
XFE rv gret outp outn vdd_d 0 fe_wired
COUTP outp 0 20f
COUTN outn 0 20f

* ---- analysis and measures
* KLU; a 2 ps largest step resolves the pumps' 100 ps gaps and edges
.options klu
.tran 4p 25.05n
.control
set num_threads=1
option noinit
run
wrdata drv_channel.txt v(xdch.cks) v(xdch.ckbs) v(lch) i(v.xdch.vam) v(rv,gret) v(xdch.xdrv.xua.ctop,xdch.xdrv.xua.cbot)
wrdata drv_supply.txt i(v.xdch.vis)
let csa = @c.xdch.xdrv.xua.xcs.c1[capacitance]
let csb = @c.xdch.xdrv.xub.xcs.c1[capacitance]
echo "cs_a_f = $&csa"
echo "cs_b_f = $&csb"
rusage totcputime
.endc
