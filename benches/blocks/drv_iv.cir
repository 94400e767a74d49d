* drv_iv: the transmitter's driver (grs_tx_drv: two grs_predrv and two grs_pump) with its line held at
* fixed voltages, for the I-V tables of the IBIS file (model/ami/gen_ibis.py). A deck fragment: the bench
* script puts the corner's models (.param vdd, .temp), the leaf cells, netlists/*.spice and channel/*.spice
* in front of it and .end after it.
*
* Eleven copies side by side in one transient, each with its own clock and data sources (the stimulus of
* drv_levels.cir, so that the same drives are measured), differing only in the voltage that holds LINE:
* -VDD, -0.75, -0.5, -0.25, -0.1, 0, +0.1, +0.25, +0.5, +0.75 and +1 times VDD (the IBIS I-V table's
* voltage, against ground). Each hold is a DC source behind the channel's 200 fF pad and ESD capacitance
* at the line, through a 0 V ammeter VAM inside the copy: the IBIS I-V table is by definition the current
* at a held pin voltage, so this load is the measurement, not a stage of the IP.
* Bits by half period as in drv_levels.cir: zeros to h = 15, ones h = 16..23 (pump A's drives from CK
* rising at 8.52 ns and 10.52 ns, pump B's between). The run ends at 12.6 ns: the zero window
* 6.52..8.52 ns and the one window 10.52..12.52 ns (two drives of each pump each, the levels settled as
* drv_levels.cir states) are read by the generator, which averages the current over the middle of each
* drive (their timing from this run's fit of drv_delay_s and drv_width_s).
*
* Output drv_iv.txt: time, the ideal clock source v(xd0.cks) (its 50 % crossings are the bench clock's
* edges), then i(v.xdK.vam), K = 0..10 (the current from the driver into the held line, A).

* ---- include: put in front by the bench script (models and corner, leaf cells, netlists/, channel/)
* ---- parameters: none (the supply is the header's {vdd})

* ---- sources: the supply; each copy's clock and data sources are inside drv_src
VDD vdd_d 0 {vdd}

* ---- DUT: one copy's sources and driver (as drv_levels.cir), a 0 V ammeter VAM from the driver to LINE
.subckt drv_src line vdd
VCK cks 0 PULSE(0 {vdd} 0.5n 40p 40p 460p 1n)
RCK cks ck 50
VCKB ckbs 0 PULSE({vdd} 0 0.5n 40p 40p 460p 1n)
RCKB ckbs ckb 50
VE es 0 PWL(0 0 8.145n 0 8.195n {vdd} 12.145n {vdd} 12.195n 0)
RE es e 200
VO os 0 PWL(0 0 8.645n 0 8.695n {vdd} 12.645n {vdd} 12.695n 0)
RO os o 200
* IDLE (the logic's tx_idle) low as in mission, behind 1 kohm to the logic's ground
RIDLE idle 0 1k
XDRV e o ck ckb idle drv vdd 0 grs_tx_drv
VAM drv line 0
.ends drv_src

XD0 l0 vdd_d drv_src
XD1 l1 vdd_d drv_src
XD2 l2 vdd_d drv_src
XD3 l3 vdd_d drv_src
XD4 l4 vdd_d drv_src
XD5 l5 vdd_d drv_src
XD6 l6 vdd_d drv_src
XD7 l7 vdd_d drv_src
XD8 l8 vdd_d drv_src
XD9 l9 vdd_d drv_src
XD10 l10 vdd_d drv_src

* ---- loads: the pad and ESD capacitance and the held voltage
CP0 l0 0 200f
VH0 l0 0 {-1.0*vdd}
CP1 l1 0 200f
VH1 l1 0 {-0.75*vdd}
CP2 l2 0 200f
VH2 l2 0 {-0.5*vdd}
CP3 l3 0 200f
VH3 l3 0 {-0.25*vdd}
CP4 l4 0 200f
VH4 l4 0 {-0.1*vdd}
CP5 l5 0 200f
VH5 l5 0 0
CP6 l6 0 200f
VH6 l6 0 {0.1*vdd}
CP7 l7 0 200f
VH7 l7 0 {0.25*vdd}
CP8 l8 0 200f
VH8 l8 0 {0.5*vdd}
CP9 l9 0 200f
VH9 l9 0 {0.75*vdd}
CP10 l10 0 200f
VH10 l10 0 {1.0*vdd}

* ---- analysis and measures
* KLU: eleven independent copies; a 2 ps largest step resolves the pumps' 100 ps gaps and edges (as drv_levels.cir)
.options klu
.tran 2p 12.6n
.control
set num_threads=1
option noinit
run
wrdata drv_iv.txt v(xd0.cks) i(v.xd0.vam) i(v.xd1.vam) i(v.xd2.vam) i(v.xd3.vam) i(v.xd4.vam) i(v.xd5.vam) i(v.xd6.vam) i(v.xd7.vam) i(v.xd8.vam) i(v.xd9.vam) i(v.xd10.vam)
echo "iv_hold_over_vdd = -1 -0.75 -0.5 -0.25 -0.1 0 0.1 0.25 0.5 0.75 1"
rusage totcputime
.endc
