Jiroa bench fe: the receiver front end grs_rx_fe alone, pad impedance, gain and DC figures
* Bench `fe` of signoff/grs_rx_fe.toml (row fe_return_loss); its post script is benches/fe_post.py.
* signoff supplies the models, the corner (.param vdd, .temp), the mismatch seed and grs_rx_fe: the
* extracted netlist of its layout, or its schematic with --schematic.
*
* Figures printed here (name = number):
*   gain_1mhz       (OUTP - OUTN) / V(LINE), real part at 1 MHz (positive: OUTP rises with LINE)
*   gain_1ghz       |(OUTP - OUTN) / V(LINE)| at 1 GHz
*   bandwidth_ghz   first frequency where that magnitude falls 3 dB below its 1 MHz value
*   zin_1mhz_ohm, zin_1ghz_re_ohm, zin_1ghz_im_ohm   pad impedance (200 fF pad included)
*   out_cm_v        (V(OUTP) + V(OUTN)) / 2 at DC, line idle
*   offset_out_mv   V(OUTP) - V(OUTN) at DC, line idle (mismatch samples give its spread)
*   offset_in_mv    offset_out_mv / gain_1mhz
*   supply_ma       the front end's own supply current at DC (the slicers have a supply of their own)
* benches/fe_post.py prints return_loss_db (and return_loss_mhz, where it occurs) from the file below.
* File written into the run folder: fe_zin.txt, wrdata of the complex pad impedance (1 A into the pad),
* columns frequency (Hz), Re Z (ohm), Im Z (ohm), 1 MHz to 1 GHz at 40 points a decade.

* ==== include ========================================================================================
* netlists/grs_rx.spice holds fe_wired: grs_rx_fe with the estimated wires that its layout does not hold
* (10 fF on LINE and on GRET from the pad and the return bump, 4 fF on OUTP and on OUTN to the slicers),
* as the lane and the blocks bench's return_loss use it, so the figures compare with those.
* build/cells/sa_slicer.spice (`make netlists`, from cells/sa_slicer.sch) is the slicer whose inputs
* load the outputs. sa_slicer is a leaf of signoff/jiroa.toml but not a cell of this configuration: listed
* here, its own layout would be judged with the front end's (drc, lvs), and it is not the block signed off
* here. signoff supplies only grs_rx_fe; it copies the text of both includes below into the run's deck as
* they stand in the checkout (it drops only copies of the cells it supplies, and these hold none), and
* notes the slicer's 93 kit devices as "decks with kit devices that are in no layout: fe (93)": they are
* the load, simulated as the slicer's schematic, not a part of the block.
.include $ROOT/netlists/grs_rx.spice
.include $ROOT/build/cells/sa_slicer.spice

* ==== parameters =====================================================================================
* {vdd} comes from signoff at each corner. The slicers' clocks sit still (a small-signal analysis has
* no clock edges): the even slicer's CLK high (evaluating), the odd one's low (reset), so both input
* states load the outputs, as in benches/blocks/return_loss.cir.
.param rck = 100
.param cpad = 200f

* ==== sources ========================================================================================
* VDD feeds the front end alone, VDDS the two slicers, so i(VDD) is the front end's supply current.
VDD vdd 0 {vdd}
VDDS vdds 0 {vdd}
VSS vss 0 0
* The pad: 1 A of AC current into LINE, so V(LINE) is the pad impedance in ohm; at DC the source is
* open (the line idle, a high-impedance transmitter: LINE's only DC path is the termination RT).
IPAD 0 line dc 0 ac 1
VCKE cke_s 0 {vdd}
RCKE cke_s cke {rck}
VCKO cko_s 0 0
RCKO cko_s cko {rck}

* ==== DUT ============================================================================================
* GRET to ground through the package return, 5 mOhm and 30 pH, as the lane has it.
LRET gret gret_m 30p
RRET gret_m vss 5m
XFE line gret outp outn vdd vss fe_wired

* ==== loads ==========================================================================================
* The channel's 200 fF of pad and ESD at LINE; on OUTP/OUTN the even and the odd slicer (XSE/XSO of
* grs_rx in netlists/grs_rx.spice), trim codes 0.
CPAD line vss {cpad}
XSE outp outn cke vss vss vss vss vss vss vss qe qeb vdds vss sa_slicer
XSO outp outn cko vss vss vss vss vss vss vss qo qob vdds vss sa_slicer

* ==== measures and control ===========================================================================
.control
set num_threads=1
unset wr_vecnames
* DC, line idle
op
let out_cm_v = (v(outp) + v(outn)) / 2
let offset_out_mv = (v(outp) - v(outn)) * 1e3
let supply_ma = -i(vdd) * 1e3
print out_cm_v
print offset_out_mv
print supply_ma
set offset_out = "$&offset_out_mv"
* The pad impedance, 1 MHz to 1 GHz at 40 points a decade (the sweep of the blocks bench's return_loss),
* for benches/fe_post.py. ngspice fits a decade sweep's ratio to its stop frequency, so this sweep has a
* point on 1 GHz itself and the 20 GHz one below has none (945.6 and 1001.7 MHz), which the return-loss
* measure refuses (docs/notes/fe-bench-ac-grid.md). Each meas prints its own name = value; a failed
* meas is an ngspice error, which voids the run (no stale value is printed).
ac dec 40 1e6 1e9
let zin = v(line)
wrdata fe_zin.txt zin
let zre = real(zin)
let zim = imag(zin)
meas ac zin_1mhz_ohm find zre at=1e6
meas ac zin_1ghz_re_ohm find zre at=1e9
meas ac zin_1ghz_im_ohm find zim at=1e9
* The gain, 1 MHz to 20 GHz, for the -3 dB frequency, read in GHz on a scale of its own (fghz); the
* figures at 1 GHz are interpolated between the two points around it.
ac dec 40 1e6 2e10
let g = (v(outp) - v(outn)) / v(line)
let gmag = mag(g)
let greal = real(g)
let fghz = real(frequency) / 1e9
meas ac gain_1mhz find greal at=1e6
meas ac gain_1ghz find gmag at=1e9
* 0.70794578 = 10^(-3/20); a gain of the wrong sign never crosses it, and the meas fails
let grel = gmag / gain_1mhz
meas ac bandwidth_ghz find fghz when grel=0.70794578 fall=1
let offset_in_mv = $offset_out / gain_1mhz
print offset_in_mv
.endc
.end
