* drv_iv: the transmitter's driver (grs_tx_drv: two grs_predrv and two grs_pump) with its line held at
* fixed voltages, for the I-V tables of the IBIS file (model/ami/gen_ibis.py). A deck fragment: the bench
* script puts the corner's models (.param vdd, .temp), the leaf cells, netlists/*.spice and channel/*.spice
* in front of it and .end after it.
*
* One copy of the driver with its own clock and data sources (the stimulus of drv_levels.cir, so that
* the same drives are measured), run eleven times, each with another voltage holding LINE: -VDD, -0.75,
* -0.5, -0.25, -0.1, 0, +0.1, +0.25, +0.5, +0.75 and +1 times VDD (the IBIS I-V table's voltage, against
* ground; alter VH, each run from its own operating point). The hold is a DC source behind the channel's
* 200 fF pad and ESD capacitance at the line, through a 0 V ammeter VAM inside the copy: the IBIS I-V
* table is by definition the current at a held pin voltage, so this load is the measurement, not a
* stage of the IP. Why one copy run eleven times and not eleven copies side by side in one transient,
* as before: each kit transistor carries its own model in ngspice, and the deck of eleven copies
* outgrew the caches (118 s at tt, a copy alone runs in under a tenth of that:
* docs/notes/ci-time-characterise.md).
* Bits by half period as in drv_levels.cir: zeros to h = 15, ones h = 16..23 (pump A's drives from CK
* rising at 8.52 ns and 10.52 ns, pump B's between). The run ends at 12.6 ns: the zero window
* 6.52..8.52 ns and the one window 10.52..12.52 ns (two drives of each pump each, the levels settled as
* drv_levels.cir states) are read by the generator, which averages the current over the middle of each
* drive (their timing from this run's fit of drv_delay_s and drv_width_s).
*
* Output drv_iv_K.txt, K = 0..10 (the holds in that order): time, the ideal clock source v(xd.cks) (its
* 50 % crossings are the bench clock's edges), i(v.xd.vam) (the current from the driver into the held
* line, A), v(l) (the held line, which the bench script checks against the hold). benches/jiroa_bench.py driver_iv puts them on one time grid in drv_iv.txt, as the deck of
* eleven copies wrote it (time, v(xd0.cks), then the eleven currents): model/ami/gen_ibis.py reads it.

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

XD l vdd_d drv_src

* ---- loads: the pad and ESD capacitance and the held voltage (altered for each run)
CP l 0 200f
VH l 0 0

* ---- analysis and measures
* KLU; a 4 ps largest step (as drv_levels.cir): the drive windows' mean currents within 0.36 uA of a
* 2 ps step's at tt. Left at ngspice's defaults: bypass = 1 took 17 % of the CPU off but moved them by
* up to 1.14 uA (docs/notes/ci-time-blocks-decks.md).
.options klu
.control
set num_threads=1
option noinit
let vsup = @vdd[dc]
* the holds as words (compose's list would read "-1 -0.75" as one difference)
let k = 0
foreach h -1 -0.75 -0.5 -0.25 -0.1 0 0.1 0.25 0.5 0.75 1
  let vhold = $h * vsup
  alter vh dc = $&vhold
  tran 4p 12.6n
  set kc = "$&k"
  wrdata drv_iv_{$kc}.txt v(xd.cks) i(v.xd.vam) v(l)
  destroy all
  setplot const
  let k = k + 1
end
echo "iv_hold_over_vdd = -1 -0.75 -0.5 -0.25 -0.1 0 0.1 0.25 0.5 0.75 1"
rusage totcputime
.endc
