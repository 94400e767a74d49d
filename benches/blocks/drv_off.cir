* drv_off: the transmitter's driver (grs_tx_drv: two grs_predrv and two grs_pump) with both drives off,
* for the IBIS file's C_comp and clamp table of the transmitter (model/ami/gen_ibis.py). A deck fragment:
* the bench script puts the corner's models (.param vdd, .temp), the leaf cells, netlists/*.spice and
* channel/*.spice in front of it and .end after it.
*
* IDLE high holds both predrivers' drive gates (DPOS, DNEG) low (cells/grs_predrv.md), so the four drive
* switches of each pump (M1..M4, cells/grs_pump.md) are off and LINE sees only what the pumps leave on
* it with no drive: the drive switches' drain junctions and overlaps and the wiring's estimated loads.
* That is the state of the line in every hand-over gap of mission too (neither pump drives), and the
* one the IBIS buffer's C_comp and clamp tables describe (always there, under the drives).
* The clocks are held static (CK high, CKB low, each behind 50 ohm as the bench clocks are): the pumps'
* pre-charge switches are then in one state; they do not touch LINE.
*
* Two analyses on one copy:
* - the small-signal admittance of LINE at its operating point, the line held at 0 V by VH with an AC
*   unit on it: .ac from 100 MHz to 5 GHz, ten points a decade. C_comp = -Im(i(vh)) / (2 pi f) (the
*   current into VH's + terminal is minus the current into the pin), read by the bench script at 1 GHz
*   and checked flat over the band (a capacitance, not a resistance or a resonance).
* - the pin's DC current with both drives off, against the held voltage: a .dc sweep of VH from -VDD
*   to +VDD in VDD/40 steps (the range and grid of drv_iv.cir's holds, multiples of VDD). It is the
*   current of the off switches' junctions that forward-bias below about -0.6 V (the clamp), and their
*   leakage elsewhere; the IBIS [GND Clamp] table of the transmitter, which the generator subtracts from
*   the drive's tables (drv_iv.cir's currents hold it too, under the drive).
*
* Output drv_off_ac.txt: frequency, i(vh) (real and imaginary parts in ngspice's complex wrdata);
* drv_off_dc.txt: the held voltage, i(vh). (The current into VH's + terminal is the current out of the
* pin: the bench script turns both into the pin's own.)

* ---- include: put in front by the bench script (models and corner, leaf cells, netlists/, channel/)
* ---- parameters: none (the supply is the header's {vdd})

* ---- sources: the supply, static clocks behind 50 ohm, data low behind 200 ohm, IDLE high behind 1 kohm
VDD vdd_d 0 {vdd}
VCK cks 0 {vdd}
RCK cks ck 50
VCKB ckbs 0 0
RCKB ckbs ckb 50
VE es 0 0
RE es e 200
VO os 0 0
RO os o 200
VIDLE idles 0 {vdd}
RIDLE idles idle 1k

* ---- DUT: the driver, its line held by VH
XDRV e o ck ckb idle line vdd_d 0 grs_tx_drv

* ---- loads: the held voltage (no pad capacitance: the channel's 200 fF pad is not the driver's)
VH line 0 DC 0 AC 1

* ---- analysis and measures
.control
set num_threads=1
let vsup = @vdd[dc]
ac dec 10 100meg 5g
wrdata drv_off_ac.txt i(vh)
setplot const
let vlo = -vsup
let vst = vsup / 40
dc vh $&vlo $&vsup $&vst
wrdata drv_off_dc.txt i(vh)
echo "off_sweep_points = 81"
rusage totcputime
.endc
