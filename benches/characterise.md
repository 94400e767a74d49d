# Characterisation of the blocks and the fit of the model's parameters

`benches/characterise.py` runs ten block decks at one corner, fits the C++ model's parameters to
their output and writes `$SIGNOFF_DIR/model/params.txt` with exactly the keys of docs/interfaces.md.
The bench `blocks` runs it after its own figures (`model_fit` in benches/jiroa_bench.py):

    fit = characterise.characterise(env)      # env: benches/spice.py environment() (signoff's variables)
    fit.params    # {key: value} of docs/interfaces.md (lists for slc_trim_v, dly_delay_s, dlyb_delay_s)
    fit.checks    # the fits' residuals and cross-checks (also in $SIGNOFF_DIR/model/fit_checks.txt)
    fit.cpu_s     # CPU time of the decks
    fit.path      # the parameter file written

and prints each parameter as `fit_<key>` (a list by its ends: `fit_slc_trim_v_m63`, `_p63`,
`fit_dly_delay_s_code15`) and each check as `char_<name>`. `python3 benches/characterise.py`, run by
signoff as a command, does the same alone. The decks run through benches/spice.py, the same runner as
the other block benches; nothing is cached, so every bench that needs the parameters runs this again.
The clock path's three decks (clock_path.cir, dly_trunk.cir, data_fe.cir, the longest) run in a second
process beside the front end's, the driver's and the slicer's decks, which need none of their figures
(benches/spice.py `Beside`): in the lane always, from its start (it is the sign-off's longest run); in
the blocks bench, after the front end's decks, only if the machine has room at that moment (the
instant count of other runnable tasks in /proc/loadavg at most the cores; otherwise after the slicer,
in the same process). Each deck runs alone in its own folder
on one thread either way, so the figures do not depend on it; `char_clk_beside` says which way it ran,
and each stage's CPU check (`char_cpu_<stage>_s`) counts its own decks' ngspice runs.

All figures below are **schematic** (ngspice on the xschem netlists of cells/, with junction areas and
estimated wire loads) and come from the three runs

    signoff sim signoff/jiroa.toml blocks --corner tt --out $RUNS/fit/blocks_tt -j 1
    signoff sim signoff/jiroa.toml blocks --corner ss --out $RUNS/fit/blocks_ss -j 1
    signoff sim signoff/jiroa.toml blocks --corner ff --out $RUNS/fit/blocks_ff -j 1

(tt 1.8 V 25 C; ss 1.71 V 110 C, R and C high; ff 1.89 V 0 C, R and C low), each of which wrote a
complete `model/params.txt` (every key, read back under the reader's rules before it is written).
Each of these runs then stopped at the model's pad eye: the stand-in clock-path deck of that time gave
16 delay codes and the model's reader wants 32. The model's figures of the last section ran on a copy
of each run's params.txt with the two delay lists padded to 32 codes (which the pad waveform does not
use), and the transistors' pad eyes come from the pad-eye check, `make padeye` (benches/padeye.toml).
The clock path's figures and the CPU of each deck (sections "Clock path" and "Checks of the decks
themselves" below) come from the later runs

    signoff sim signoff/jiroa.toml blocks --corner C --out $RUNS/ctime/blocks_C -j 1    (C = tt, ss, ff)

of the present decks (the clock path up to the trunks, then the delay cell on the trunks' edges stepped
through its 32 codes), each of which ran the whole bench to its end (model eye, bus run, training,
bathtub), and from the runs $RUNS/ctime/base_C of the decks before them (the whole clock path with the
cell in place, now clock_path_full.cir).

## The decks and the fits

| deck (benches/blocks/) | DUT, source, load | measures | parameters |
|---|---|---|---|
| drv_levels.cir | grs_tx_drv (both predrivers and pumps), bench clock phases behind 50 ohm with 40 ps edges, E and O behind 200 ohm timed as ser8to2 gives them, runs of 8 ones and zeros; an ammeter at LINE, into the package channel (TV, pads included) ending in grs_rx_fe, its outputs loaded by 20 fF each; 25.05 ns at a 4 ps largest step | mean line level over the last 2 ns of each run; the current and voltage at TV (and its far pad); each pump's Cs as ngspice evaluates the kit's cap_mim_m3_1 for the instance | drv_cs_f, drv_vs_v, drv_asym_v, drv_edge_s, drv_edge_end_s, drv_delay_s, drv_width_s, drv_rsw_ohm; the driver's supply current (ammeter VIS between the supply and grs_tx_drv): one clock period of it in the settled ones and zeros, model/supply.txt (supply_fit) |
| drv_loads.cir | the same copy into 200 fF + 50 ohm, then 100 ohm, then 25 ohm (three transients of one copy, alter RL), 4 ps | mean line levels; the 50 ohm run's current | checks: the two-load R_out, the 25 ohm prediction, the source rebuilt at 50 ohm |
| return_loss.cir (the return-loss bench's own deck, run again) | grs_rx_fe with 200 fF pad, package return on GRET, both slicers on its outputs | pad impedance 1 MHz..1 GHz | fe_rin_ohm, fe_cin_f |
| fe_idle.cir | grs_rx_fe at the far end of the package channel from an idle driver (both clock phases low: no pump drives or pre-charges); a second copy with the pad alone | operating point: pad level, OUTP-OUTN, output common mode | fe_lift_v, fe_offset_v |
| fe_step.cir | grs_rx_fe with the pad, driven by an EMF behind 50 ohm stepping +-20 mV (and a copy at +-200 mV) with 20 ps edges; both slicers on its outputs, clocks held | OUTP-OUTN against LINE-GRET in time; AC transfer about the same point | fe_gain, fe_pole_hz, fe_delay_s (before data_fe.cir moves it); copy L's front-end supply current (ammeter VIFL) against its pad, model/supply.txt (supply_fe_fit) |
| slc_trim.cir | both sa_slicers, each on its own clk_buf (the delay cell's last stage; in phase, so one transient serves both), each on its own inputs behind 1.2 kohm, des2to8's pins; the front end beside them for its DC gain from the pad (two operating points, +-20 uA into the pad) | trip point at each signed trim index -63..+63 of the even slicer at the front end's idle output common mode and 0.15 V below it, of the odd one at that common mode and 0.15 V above it, by bisection, one CLK edge per trial from a fresh operating point | slc_offset_v, slc_trim_v (the even slicer at the common mode); the rows trim_range and trim_step (`trim_range_mv`, `trim_step_mv`: the smallest reach below or above index 0 and the largest step between neighbouring indices of all four searches, over the gain) |
| slc_aperture.cir | as slc_trim.cir at index 0, inputs stepped behind 50 ohm with 10 ps edges | step time at which the decision flips, for steps of 36/4, 20/20 and 4/36 mV about the trip point; smallest input resolved before CLK falls | slc_aperture_s, slc_aperture_width_s, slc_sens_v |
| clock_path.cir | the clock lane's grs_tx_drv (E high, O low, bench phases CKQ/CKQB behind 50 ohm) on the package supply, the uncoupled package line with its pads; grs_rx_clk, its trunks loaded by the 16 bits' delay-cell inputs as 16 x 2.1 fF; 9.5 ns | over the cycles after 5, 6, 7 ns: pad crossing (mean level) to the trunk CK rising and pad falling to CKB rising; the clock front end's delays; the trunks' and rails' waveforms (clock_trunk.txt) | the path's part of clk_ckd_delay_s, clk_ckdb_delay_s |
| dly_trunk.cir | one dly_cell, CKD and CKDB loaded as grs_rx loads them (both slicers' clock pins, ckb_dummy for des2to8's pin on CKD and on CKDB), IN and INB the trunks' voltages of clock_path.cir (one settled period, the mean of three, repeated by B sources), the cell's rails at the receiver die's supply of that period; the code S4..S0 behind 1 kohm stepped 0..31 by the bench script's schedule | code 0 at an 8 ps step: trunk rising to CKD rising and CKB rising to CKDB rising; then all 32 codes at a 16 ps step, each code's edges at least 1.75 ns after its change; a code is dead when CKD or CKDB gives no edge in its window | the cell's part of clk_ckd_delay_s, clk_ckdb_delay_s (code 0 at 8 ps); dly_delay_s, dlyb_delay_s (each code less code 0, both at 16 ps); dly_dead_codes |
| data_fe.cir | a data lane's grs_tx_drv (CKI/CKIB) on the package supply, the same line, grs_rx_fe with its two slicers | data pad crossing to the front end's output crossing 0, rising and falling | the move of fe_delay_s (fe_reference, below); checks (data_fe_delay_s, data_fe_delay_fall_s; with clock_path.cir's clk_fe_delay_ps and clk_fe_delay_fall_ps, clk_fe_delay_fall_s and clk_data_fe_delay_diff_s: the clock front end's delay less the data one's, the larger of the rising and falling edges, with its sign, meas.fe_delay_diff_ps; the blocks bench prints it as clk_data_fe_delay_diff_ps) |

**Driver.** The model's source (model/src/blocks.hpp) drives each bit for `drv_width_s` between its
50 % points, at `+vs + asym` for a one and `-vs + asym` for a zero, with a start edge `drv_edge_s` and
an end edge `drv_edge_end_s` (10-90 %), starting `drv_delay_s` after the bench clock edge that launches
it, and is 0 for the rest of the UI: between one pump's drive and the other's neither drives, at every
boundary, inside runs too (docs/notes/char-driver-hand-over-gap.md). Behind it sits
`Zs = 1/(f Cs) + drv_rsw_ohm`, the source of Turner et al., Section VI.A: f = drv_f_hz = 2 GHz, the
drives that reach the line a second (each of the two pumps dumps Cs once a 1 GHz period, on opposite
phases), and drv_rsw_ohm the drive switches' resistance.
drv_rsw_ohm is measured where the switches work (switch_resistance): in the channel copy, in the middle
of each of pump A's drives in the level windows (0.3..0.5 ns after its clock edge), the voltage across
its storage capacitor less the pad's, over the pad's current, is the resistance of the two switches in
series that carry it (M4 + M1 for a one, M3 + M2 for a zero; pump B pre-charges meanwhile, so no other
switch meets the line); the time average over each drive, the mean over each polarity's drives, and
drv_rsw_ohm the mean of the two polarities (`char_drv_rsw_one_ohm`, `char_drv_rsw_zero_ohm`).
As a check, the output resistance of the mean levels into two loads (`char_drv_r_out_ohm`): the fit
holds the levels into 50 ohm and takes the R_out that best gives the two levels into 100 ohm (least
squares on the ratio, one R_out for both polarities); 25 ohm is predicted and compared. Into a resistor
the pump is no source behind Zs: its line sits at ground between drives, so each drive dumps about
Cs x VDD whatever the load, and only the dump's time constant ((R + switches) x Cs) lets the charge fall
as the load grows; the two-load figure is therefore below Zs (cells/grs_pump.md has both). A driver
whose levels double with the load (a current source: no finite R_out fits them) gets R_out = 1/(f Cs)
plus the largest resistance that levels settled within 1 % resolve (4.9 kohm at 50 and 100 ohm), and
the check `char_drv_current_source` is 1.
drv_cs_f is read in ngspice: the capacitance that the kit's model gives the pump's own instance XCS at
the corner, `Ca (W + dW)(L + dW)` with the corner's Ca and dW; the bench checks the two pumps agree.
The source itself is rebuilt where the driver works, at the package channel's TV pad with grs_rx_fe at
the far end: `e = v + Zs i` from the pad's voltage and the ammeter's current, the EMF that behind
Zs drives the very current the driver drives into the channel (so the model's channel, which is the
same ladder, gives the measured near and far pads whatever Zs is). The fit holds e's mean over the
level windows of the runs of each polarity (each drive's area is that mean times one UI, so a long run
carries the measured level to the far end) and fits the delay, the width and both edges of the train
of drives to e by least squares over 6.02..25.02 ns (a coarse grid, then Nelder-Mead); drv_vs_v and
drv_asym_v are the half difference and the mean of the two drive levels. The same fit of the source
rebuilt at 50 ohm is a check of how far the load moves it.

```
 drv_levels.cir (the fit) and drv_loads.cir (the checks): one copy each, its own clock (50 ohm, 40 ps)
 and E/O (200 ohm) sources

  CK,CKB,E,O --> grs_tx_drv --VAM(0 V)--+-- l --+-- 200 fF -- 0      drv_loads.cir: RL = 50, then 100,
                                        |       +-- RL     -- 0      then 25 ohm (three transients)
  CK,CKB,E,O --> grs_tx_drv --VAM(0 V)--+-- lch = TV of pkg_channel ===== RV --+-- grs_rx_fe (GRET via
                                            (TA1, TA2, TCK open)              |    5 mohm + 30 pH; OUTP,
                                            (RA1, RA2, RCK: 50 ohm)           |    OUTN 20 fF each)
  written: v(lch), i(VAM of lch), v(rv, gret), the clock sources, pump A's capacitor (drv_channel.txt);
  v(l), i(VAM) of each load (drv_load_R.txt); the module puts the four runs on drv_channel.txt's points in
  char_drv/drv_levels.txt, the columns of the deck of four copies (v(l50), v(l100), v(l25), ...), which
  model/ami/gen_ibis.py reads
```

**Front end.** fe_rin_ohm is 1/Re Y at 1 MHz, fe_cin_f the least-squares capacitance of Im Y = w C
from 1 MHz to 1 GHz less the deck's 200 fF pad. fe_lift_v and fe_offset_v are the idle operating
point (LINE - GRET, OUTP - OUTN). The step fit is `y = b + G * P[x - x0](t - td)`, P one pole,
least squares over 0.2..2.29 ns (both steps) with G and b solved linearly for each (tau, td), input x
the pad voltage itself (so the source's edge and the pad's RC do not enter). On the line's own swing
the front end is slower on rising edges than this small-signal fit gives (data_fe.cir, 56.4 / 50.8 ps
rising / falling at tt, against 47.4 / 51.5 ps from the model on the same 1010... pattern of its own
driver and line), so after every stage the module runs the model on that pattern (`jiroa_model pad`,
char_fe_model/), measures its pad-to-output delays as data_fe.cir does (data_fe_delays) and adds to
fe_delay_s the mean over the two edges of the deck's less the model's (fe_reference, fe_reference_delay;
checks fe_delay_step_s, the step fit's, fe_model_delay_rise_s, fe_model_delay_fall_s and
fe_delay_data_diff_s, the move: +4.19 / +5.52 / +3.36 ps at tt / ss / ff on the CI run of 82a7b9a's
lane decks); a second run checks the moved mean within 0.5 ps, a move over 30 ps or a delay below 0
fails. One delay cannot give the two edges their own delays; the mean keeps the window's middle
(docs/notes/lane-model-centre-offset.md). The IBIS-AMI kit's fe_delay_s (model/ami/) is that of the
runs it was made from and was not regenerated with this move.

**Slicer.** The decks search; the module judges: each trip point (flip time, sensitivity) is the
middle of the narrowest bracket of the trials echoed, and every trial on one side must have given the
same decision, the bracket must be within its tolerance (0.5 uV at index 0 at the front end's common mode, 50 uV there
at the other two, 0.15 mV at the other indices,
1 ps in time), the 10 % point must come before the 50 % and the 90 %. slc_trim_v is each trip point
less index 0's. A step from vt0 - A to vt0 + B flips the decision where the slicer's window has
passed the share B/(A + B) of its weight, so the three step shapes give the window's 10, 50 and 90 %
points: slc_aperture_s is the 50 % point after CKD's rising VDD/2 crossing, slc_aperture_width_s
the 90 % less the 10 % point. slc_sens_v: the smallest |input - trip| for which Q (or QB) has crossed
VDD/2 by CKD's falling VDD/2 crossing (the precharge then erases an unresolved decision), with the
output latch preset to the other value by an earlier edge; the worse of the two signs.

**Clock path.** Two decks in a row (clock_path): clock_path.cir gives the pad to the trunks (the means
over the cycles after 5, 6, 7 ns) and writes the trunks' and the receiver rails' waveforms; the module
makes one period of CK and CKB from them (trunk_replay: the mean of the three settled periods from the
middle of CK's high time, against VSS_RX, made periodic and cut to a polyline within 0.2 mV; each
period's crossings within 2 ps of their mean or it fails) and the schedule of the codes (dly_schedule:
for each code and trunk, the rising edge after the first falling edge at least 1.75 ns after the change,
3 ns for code 0 from the operating point; the next change 50 ps after both edges may have left the cell,
their delay bounded by 1.5 times the pad-to-trunk delay plus 200 ps plus 30 ps a code), and writes them
in front of dly_trunk.cir as B sources of the time modulo 1 ns (a PWL source's corners would be
breakpoints that hold the time step to their spacing: 130,000 time points against 9,800) and PWL code
sources behind 1 kohm. dly_trunk_delays measures each code's delay in its waveforms, from the replay's
known trunk crossing to the next rising VDD/2 crossing of CKD (CKDB), searched from the previous live
code's delay less 150 ps to it plus 600 ps (code 0: within half a period of 1.5 times the pad-to-trunk
delay); no edge there is a dead code, an edge later than 50 ps before the next change fails (the slot
is too short), as does code 0 dead or more than 8 dead codes. The decks' CKD delay is the pad to CK plus
CK to CKD at code 0 in the 8 ps run; each live code's CKD delay is that plus its change from code 0 in
the 16 ps run (the same for CKDB from the pad's falling crossing). clk_ckd_delay_s and clk_ckdb_delay_s
are those delays measured from the **model's** clock pad (clock_pad_reference, after every stage): the
model makes its clock pad from the fitted driver (one drive shape for both polarities) and the uncoupled
line, and its crossings land some ps from the transistors'; clock_path.cir echoes where the transistors'
pad crosses in the period (clk_pad_rise_at_ps, clk_pad_fall_at_ps, after each whole ns: CKQ rises at
0.77 ns in the deck, the lane and the model alike), the module runs `jiroa_model pad --dly 0` on the
fitted parameters (char_clock_model/), takes the model's pad crossings (its CKD and CKDB edges less the
two delays), and takes from each delay how much later the model's crossing is (pad_reference; the checks
clk_pad_model_rise_diff_s, clk_pad_model_fall_diff_s, and the decks' own delays clk_ckd_delay_pad_s,
clk_ckdb_delay_pad_s); a second model run checks that CKD and CKDB now lie within 0.5 ps of where the
decks put them, and a diff over 60 ps fails. So the model's slicer edges are the transistors' in time
whatever its clock pad's error, and the two phases keep their own errors apart (docs/notes/
lane-model-centre-offset.md measured them: the model's pad rose 5 to 10 ps late and fell up to 6 ps
early in the CI lanes; the decks give +9.6 / -1.5 ps at tt, +10.2 / -0.1 ps at ss, +5.7 / -4.7 ps at ff,
rising / falling, in the runs $RUNS/blocks_tt, lane_ss and lane_ff of that note). dly_delay_s and
dlyb_delay_s each
code less code 0, `-1` at a dead code, and dly_dead_codes the dead codes (`none` when there is none;
docs/interfaces.md, where the model's reading of them is). The checks carry the number of live and dead
codes, the ranges over the live codes, code 0's cell delays at 8 ps and how far the 16 ps run's differ
(char_dly_step_code0_diff_s, some 2.4 ps), the schedule's least settling and run, the cell's power over
codes 0..15 and 16..31, and data_fe.cir's two delays. The split decks against the whole path with the
cell in place (clock_path_full.cir, run once by hand at tt, ss and ff; `python3 benches/characterise.py
--check-clock-path` repeats it): docs/notes/ci-time-characterise.md.

**The IBIS file's I-V deck** (not a fit). benches/blocks/drv_iv.cir runs in the blocks bench beside the
driver-current and delay-cell decks (benches/jiroa_bench.py `driver_iv`; `jiroa_bench.py ibis` runs it
alone): one copy of the driver, drv_levels.cir's stimulus, run eleven times with its line held at a
multiple of VDD from -1 to +1 behind the 200 fF pad capacitance, 12.6 ns each at a 4 ps largest step
(each run's line checked against its hold). jiroa_bench.py puts the eleven runs on a 1 ps grid in
char_drv_iv/drv_iv.txt, the columns of the deck of eleven copies that it replaces, and prints
no figure; model/ami/gen_ibis.py makes the [Pullup] / [Pulldown] tables of model/ami/jiroa.ibs from it
with the same run's params.txt (model/ami/README.md).

## Figures (schematic; runs $RUNS/fit/blocks_tt, blocks_ss, blocks_ff as above; the driver's rows from
$RUNS/pump/blocks_tt, blocks_ss, blocks_ff, the pump of CS 0.64 pF, cells/grs_pump.md)

| parameter | tt | ss | ff |
|---|---|---|---|
| drv_cs_f | 0.644 pF | 0.726 pF | 0.568 pF |
| drv_vs_v (while a pump drives) | 3.695 V | 2.782 V | 4.612 V |
| drv_asym_v | +32.9 mV | -32.9 mV | +134.5 mV |
| Zs (1/(f Cs) + drv_rsw_ohm, f = 2 GHz) | 987.4 ohm | 1051 ohm | 1016 ohm |
| drv_rsw_ohm (ones / zeros) | 211.5 ohm (237.9 / 185.1) | 362.6 ohm (397.9 / 327.3) | 135.0 ohm (144.1 / 126.0) |
| R_out of the levels into 50 and 100 ohm (a check) | 532.1 ohm | 558.1 ohm | 675.7 ohm |
| drv_edge_s (10-90 %, a drive's start) | 92.1 ps | 100.7 ps | 70.6 ps |
| drv_edge_end_s (10-90 %, its end) | 207.5 ps | 112.6 ps | 231.3 ps |
| drv_delay_s (clock edge to the drive's start) | 224.9 ps | 267.7 ps | 177.3 ps |
| drv_width_s | 283.5 ps | 312.2 ps | 247.7 ps |
| the source's mean over a run, ones / zeros | +2.114 / -2.077 V | +1.717 / -1.758 V | +2.352 / -2.219 V |
| the fit's rms misfit (char_drv_pulse_rms_pct) | 3.18 % | 4.14 % | 3.73 % |
| fe_rin_ohm | 50.20 ohm | 60.14 ohm | 42.71 ohm |
| fe_cin_f | 46.1 fF | 50.4 fF | 39.2 fF |
| fe_lift_v | 31.0 mV | 29.0 mV | 33.2 mV |
| fe_offset_v | -9.5 uV | -7.1 uV | -12.1 uV |
| fe_gain | 5.047 | 4.650 | 5.056 |
| fe_pole_hz | 3.482 GHz | 2.915 GHz | 4.104 GHz |
| fe_delay_s | 1.85 ps | 2.22 ps | 1.58 ps |
| slc_offset_v | -10.0 uV | -10.0 uV | -10.0 uV |
| slc_trim_v at -15 / +15 (the 5-bit trim of those runs) | -55.27 / +55.22 mV | -48.33 / +48.38 mV | -63.80 / +63.75 mV |
| trim step, smallest / largest (the 5-bit trim) | 3.31 / 4.11 mV | 2.89 / 3.73 mV | 3.78 / 4.77 mV |
| slc_aperture_s | 31.3 ps | 45.4 ps | 22.6 ps |
| slc_aperture_width_s | 28.7 ps | 39.3 ps | 24.0 ps |
| slc_sens_v | 1 uV (the search's floor) | 1 uV (floor) | 1 uV (floor) |
| CPU time of the characterisation (ngspice), with the stand-in clock path of that time | 162 s | 150 s | 175 s |

(clk_ckd_delay_s, clk_ckdb_delay_s, dly_delay_s, dlyb_delay_s and dly_dead_codes: section "Clock
path" below; these runs had the stand-in deck of the 4-bit cell.) The driver's source is larger than VDD
behind a Zs of about 1 kohm: into the line the pump is a charge source (each drive dumps most of CS),
and the Thevenin form carries the measured current at the channel's pad, not a physical EMF.

The slicer's input common mode is the front end's idle output common mode at the corner: 1.213 /
1.161 / 1.257 V.

## Clock path (schematic; runs $RUNS/ctime/blocks_tt, blocks_ss, blocks_ff)

| parameter | tt | ss | ff |
|---|---|---|---|
| clk_ckd_delay_s (pad rising to CKD rising, code 0): pad to the trunk CK + CK to CKD | 1109.7 ps (448.1 + 661.6) | 1466.6 ps (579.3 + 887.2) | 868.1 ps (358.6 + 509.4) |
| clk_ckdb_delay_s (pad falling to CKDB rising, code 0) | 1105.6 ps (443.9 + 661.7) | 1460.5 ps (573.2 + 887.3) | 867.0 ps (357.5 + 509.5) |
| dly_delay_s at code 31 | 574.9 ps | 646.9 ps | 528.8 ps |
| dlyb_delay_s at code 31 | 580.5 ps | 668.6 ps | 530.9 ps |
| dly_dead_codes | none | none | none |
| clock pad high time; pad to clk_amp's CK / CKB | 509.2; 247.5 / 243.5 ps | 510.7; 321.0 / 314.9 ps | 505.7; 196.1 / 195.0 ps |
| checks: data pad to the data front end's output, rising / falling (data_fe.cir); clock less data | 56.4 / 50.8 ps; -3.2 ps | 69.1 / 61.3 ps; -3.8 ps | 43.0 / 42.1 ps; -1.8 ps |
| the cell's code 0 at 16 ps less at 8 ps (char_dly_step_code0_diff_s) | 2.35 ps | 1.83 ps | 2.85 ps |
| the cell's deck: least settling, run | 1.76 ns, 141.1 ns | 1.76 ns, 148.3 ns | 1.75 ns, 137.0 ns |
| the cell's power over codes 0..15 / 16..31 (its own rail, settling included) | 2.48 / 3.65 mW | 2.27 / 3.15 mW | 2.77 / 4.27 mW |
| CPU of the clock path (clock_path.cir, dly_trunk.cir, data_fe.cir; char_cpu_clk_s) | 49 s (415 before) | 64 s (358) | 77 s (342) |
| CPU of the whole characterisation (char_cpu_s) | 115 s (594 before) | 138 s (523) | 173 s (457) |

Against the whole clock path with the cell in place (clock_path_full.cir, the runs $RUNS/ctime/base_C:
the same path with one cell and its loads on the trunks instead of a sixteenth 2.1 fF;
docs/notes/ci-time-characterise.md has every parameter):
clk_ckd_delay_s and clk_ckdb_delay_s within 0.4 ps, each code's change from code 0 within 1.4 ps,
the same dead codes (none at any corner with the present cell); the whole deck's own delays move by
+-0.6 ps from one cycle to the next with the package supply's 240 MHz resonance, and it measured each
code on one cycle. (The earlier cell's figures, with dead codes 30 and 31 at ss, were those of the runs
$RUNS/hcost/blocks_C of the whole deck: cells/dly_cell.md.) The model takes the delays as a table; the
lane's sampling-margin comparison (model_sampling_margin) judges them through margins of 170 ps and
more.

**With the small-stage delay cell** (cells/dly_cell.md; the same decks, runs $RUNS/dly/blocks_tt,
blocks_ss, blocks_ff; the figures above are of the previous cell): clk_ckd_delay_s 1076.1 / 1420.1 /
846.4 ps (trunk 441.0 / 571.1 / 352.7 + cell 635.0 / 848.9 / 493.7), clk_ckdb_delay_s 1072.0 / 1414.0 /
845.2 ps, dly_delay_s at code 31 585.9 / 623.0 / 541.5 ps, dlyb_delay_s 589.0 / 642.6 / 543.2 ps, no
dead code; the cell's power over codes 0..15 / 16..31 0.95 / 1.21, 0.88 / 1.08, 1.06 / 1.38 mW; code 0
at 16 ps less at 8 ps 2.51 / 1.80 / 3.20 ps; CPU of the clock path 49 / 68 / 58 s (char_cpu_clk_s, the
machine shared with other runs). Against clock_path_full.cir with this cell at tt ($RUNS/dly/cpfull_tt):
clk_ckd_delay_s within 0.1 ps, every code's CKD within 0.9 ps and CKDB within 0.9 ps.

## How well each model element holds

**Driver as a Thevenin source.** (Figures of the pump of CS 0.64 pF, runs $RUNS/pump/blocks_C; the
previous pump, whose saturated switches set the current, gave R_out 342 / 1955 ohm for the ones / zeros
at tt.) Into a resistor the pump is a charge source more than a source behind Zs: each drive dumps most
of CS (cells/grs_pump.md), and the load changes that charge only through the dump's time constant. The
two-load R_out is 532 / 558 / 676 ohm at tt / ss / ff (ones / zeros 434 / 687, 404 / 854, 707 / 643 ohm),
below Zs = 987 / 1051 / 1016 ohm; with one R_out and the levels into 50 ohm held, the fitted levels into
100 ohm are off by up to 1.7 / 2.6 / 0.3 % and the predicted levels into 25 ohm by up to 1.8 / 1.8 / 1.5 %
(char_drv_thevenin_fit_err_pct, _check_err_pct). The model uses Zs (the switches measured in place), not
the two-load figure, and rebuilds its source behind Zs at the channel's pad. Mean levels (ones / zeros):

| load | tt | ss | ff |
|---|---|---|---|
| 50 ohm (fit, held) | +104.2 / -100.5 mV | +80.6 / -79.9 mV | +111.9 / -104.4 mV |
| 100 ohm (fit) | +188.9 / -188.3 mV | +145.2 / -151.3 mV | +210.0 / -194.8 mV |
| 25 ohm (check) | +54.4 / -51.6 mV | +42.3 / -40.9 mV | +57.3 / -53.3 mV |
| package channel, TV pad (printed) | +161.2 / -87.9 mV | +142.9 / -81.2 mV | +157.1 / -75.5 mV |
| package channel, RV pad against GRET (printed) | +135.3 / -68.2 mV | +122.7 / -65.6 mV | +129.6 / -54.9 mV |

(The channel's pads carry the front end's lift of about 31 mV; their levels are printed, not fitted:
runs of 8 bits are shorter than tx_swing.cir's 16.)
Where the source resistance matters is how much of a reflection from the far end the transmitter sends
back: a source reflection of about 0.9 with 1 kohm; times the far end's reflection (0.05 at tt's 26.9 dB
return loss, 0.11 at ss's 19.5 dB) that is about 0.5 % (tt) and 1 % (ss) of the signal, as before.

**The drives.** (The previous pump's figures; for the pump of CS 0.64 pF the fit's rms misfit is 3.2 / 4.1 /
3.7 % at tt / ss / ff and its end edge the long one, 208 / 113 / 231 ps, for the dump's exponential tail:
cells/grs_pump.md.) Between one pump's drive and the other's the source returns to 0 at every UI boundary,
inside runs too (into 50 ohm at tt the line sits at 114 mV on the plateau of the ones and at 2 mV at the
bottom of the gap); a run's mean is 79 % of the plateau at tt. The source rebuilt from the current and
voltage hardly moves with the load: rebuilt at 50 ohm, its drive levels are 2.7 / 3.1 / 1.9 % above
those rebuilt at the channel's pad (tt / ss / ff), and its delay, width, start and end edges within
1.3, 1.5, 1.8 and 2.8 ps. The fitted train of drives misses the rebuilt source by 4.4 / 5.0 / 3.9 % rms of the step
between the levels (the overshoot at the end of each drive and the start of the zeros' drive, which is
later and slower than the ones'; the model gives both polarities one shape). The drive starts in
89 / 111 / 69 ps and ends in 39 / 47 / 35 ps (10-90 %); with one edge for both ends, as first tried,
the model's pad eye was 2.1 / 3.5 % low at tt / ss.

**Front end as a delayed single pole.** The step fit's rms residual is 0.12 / 0.10 / 0.14 % of the
output step; the rising and falling steps fitted alone agree within 0.2 % in gain and 1.4 % in pole.
The AC transfer about the same operating point has its -3 dB at 3.470 / 2.908 / 4.095 GHz against
the fit's 3.482 / 2.915 / 4.104 GHz, and differs from the fitted response by at most 2.7 / 2.9 / 2.4 %
of its DC gain up to 2 GHz (mostly gain: AC 5.19 at one end of the step, the step's slope 5.05). The
front end is not linear over the line's swing: across +-100 mV at the pad the output moves 4.84 /
4.41 / 4.92 times the input, 4.0 / 5.2 / 2.7 % below fe_gain; a linear model keeps fe_gain, the slope at small
signals, which sets the decisions near the trip point. The pad admittance differs from
`1/fe_rin_ohm + j w (fe_cin_f + 200 fF)` by at most 0.57 / 0.45 / 0.67 % up to 1 GHz. The idle level
through the channel from the idle driver equals that of the pad left open to within 0.01 uV (lift)
and 0.01 uV (offset): the off pumps do not load the line.

**Slicer.** (The 5-bit trim's runs; the 7-bit trim's figures: cells/sa_slicer.md.) No trim step is non-monotonic at any corner. The trip points of indices +s and -s are
mirror images about index 0's to within 0.05 / 0.09 / 0.05 mV (the bisection's own resolution is
0.1 mV). The window's 10 and 90 % points lie 14.0 and 14.7 ps either side of its middle at tt, so the
model's Gaussian window fits its quantiles. The sensitivity search reached its floor at every corner:
an input of 1 uV resolved before CLK fell (in a development run of the same circuit at 1.2 / 1.15 V
common mode, without the preset, Q crossed VDD/2 351 ps after CKD at tt and 467 ps at ss, against
CKD's fall 500 ps after its rise), so slc_sens_v is that floor, not a limit of the slicer;
ngspice's transient is noiseless, and the 1 mV rms of noise that the specification's margin row
assumes decides long before it.
The trip point at index 0, -10.0 uV at each corner within the bisection's 0.5 uV, is not zero; its
cause was not looked for.

**Clock path.** The model takes each code's delays as the deck measures them (a table, no
interpolation). With the present delay cell no code is dead at any corner, and at ss the steps fall
from about 21 ps to 14..17 ps at the top codes (cells/dly_cell.md). With an earlier cell, the CKDB
delay's steps at ss grew towards dead codes (20..26 ps up to code 27, then 31 and 45 ps to codes 28
and 29, codes 30, 31 dead): at a dead code the model holds both of the bit's slicers, while in the
circuit the even slicer keeps sampling on CKD (the parameter file carries no CKD delay for a dead
code).

## The model against the transistors at the receiver pad

The model's eye at the receiver pad (`jiroa_model pad`, as the benches' `model_pad_eye` runs it: the
lane's PRBS7 victim and aggressor streams, launched at the lane's times) on each corner's fit, against
the transistors' eye on the same stimulus, both measured by benches/meas.py `eye`. The transistors' eye
is the pad-eye check's (`make padeye CORNER=c`, benches/padeye.toml: the lane's transmitters, shared
supply and channel with every receiver cut down to its front end). At tt its pad waveform equals the
lane's (`signoff sim signoff/jiroa.toml lane --corner tt`) within 0.37 mV (0.11 mV rms) and its eye is
the lane's, 170.8 mV x 0.952 UI.

| corner | transistors (pad-eye check) | model on the fit | height error | width error |
|---|---|---|---|---|
| tt | 170.8 mV x 0.953 UI | 170.3 mV x 0.959 UI | -0.3 % | +0.7 % |
| ss | 129.6 mV x 0.933 UI | 128.6 mV x 0.938 UI | -0.7 % | +0.6 % |
| ff | 219.9 mV x 0.967 UI | 221.6 mV x 0.973 UI | +0.8 % | +0.7 % |

Runs: transistors $RUNS/fit/pe_tt, pe_ss (the same bench under a development configuration) and
$RUNS/fit/pe_ff (`signoff sim benches/padeye.toml padeye --corner ff --out $RUNS/fit/pe_ff -j 1`),
each about 9 to 10 CPU minutes; model: the parameter files of $RUNS/fit/blocks_tt, blocks_ss,
blocks_ff, padded to 32 delay codes as said above. Before the drives' gap was modelled, the model's
eye at tt was 138.3 mV x 0.953 UI (docs/notes/char-driver-hand-over-gap.md). At the transistors' sampling
point the model's ones sit within 1 mV of the transistors' on average at every corner and its zeros
4 mV above them (the zeros' slower start, not modelled); the worst ones and zeros, which make the eye,
agree within 1.8 mV.

## A poor fit: a check that fails on a circuit that simulates

Each fit checks itself (the level windows agree, a search's bracket is no wider than its tolerance, the
model lands on the decks). Such a check that fails on input that is there and reads is a result of the
blocks, not a failure of the bench (characterise.PoorFit, with the names and bounds of POOR_NAMES):

- where the fit has a value all the same (a spread of settled levels, a bracket too wide, the replayed
  clock not settled, code 0 at two steps, the model's moves against the decks), characterise records it
  in `poor`, goes on with that value (or, for a move of the model past its bound, with the value before
  the move), writes it to fit_checks.txt (`poor_<name>`) and to params.txt's comments; the bench
  prints it as `fit_poor_<name>` after the fit's other figures and goes on to the model;
- where it has none (a search whose outcomes contradict or show one side only, more dead codes than
  the model takes), the PoorFit is raised: the blocks bench prints `fit_poor_<name>`, then the blocks'
  own figures, and no figure of the model, whose rows signoff then finds not measured;
- the driver's output resistance and the front end's -3 dB point are checks only: when they cannot be
  made (drv_thevenin_ratio, fe_ac_fall_db) their figures are left out and the rest goes on.

A missing waveform, a NaN, a file that does not read or a deck's own error line is still a FitError (or
meas.MeasureError) and fails the bench, as does every check when characterise's functions are called
without a `poor` record (tests/test_poor_fit.py). On a circuit that meets every check nothing of this
is printed and no figure moves: the clean blocks bench at tt, ss and ff before and after this change
printed the same figures, CPU times aside, and the same params.txt (docs/notes/fault-rxfe-term-width.md).

## Checks of the decks themselves (tt)

- Time step. drv_levels (with the channel copy) at a 1 ps largest step instead of 2 ps
  ($RUNS/fit/drv1ps_tt): drv_vs_v within 0.03 mV, delay, width and both edges within 0.03 ps, at
  76 s of CPU against 58 s. slc_aperture at 2 ps instead of 5 ps: the same three flip times (1 ps
  bisection). clock_path at 2 ps instead of 5 ps: every delay within 0.5 ps. slc_trim at 2 ps instead
  of 5 ps (a development version of the deck, 1.2 V common mode, indices 0..+15): the same trip points
  or one bisection step (0.094 mV) apart, at about 2.3 times the CPU time. Those runs are in
  $RUNS/char/ and $RUNS/fit/ (not committed).
- Loads. The odd slicer on the same inputs moves the trip point at +15 by 1.0 mV (54.2 against
  53.1 mV, the same development version): it stays in the deck, as in grs_rx.
- Memory. Every trim trial starts from the precharged operating point, so it carries no memory of an
  earlier decision (cells/sa_slicer.md measures +-0.25 mV at tt, +-0.84 mV at ss with a preset of
  +-20 mV); the trip points here are the memoryless ones.
- Time step of the present decks (docs/notes/ci-time-characterise.md, runs $RUNS/ctime/exp): drv_levels
  and drv_loads at 4 ps instead of 2 ps move drv_edge_s by +0.66 ps (0.7 %), drv_width_s by -0.3 ps,
  drv_vs_v by 0.08 %, drv_rsw_ohm by -0.4 ohm, the checks' levels within 0.1 mV, at 0.6 times the CPU;
  slc_aperture at 10 ps instead of 5 ps moved the window's width by +0.6 ps at tt and +1.2 ps (5 %) at
  ff, and slc_trim at 7 or 10 ps the trip points at +-15 by 0.3 mV, so both stayed at 5 ps (the 5-bit
  trim's deck; the 7-bit deck runs at 20 ps: below);
  dly_trunk's stepping run at 16 ps instead of 8 ps moves each code's change from code 0 by under 0.3 ps
  and code 0 itself by 2.35 ps (so code 0 runs at 8 ps first), at 24 ps the changes by 2 ps.
- CPU per corner (this machine, shared with other runs; tt / ss / ff, ngspice; the runs
  $RUNS/ctime/blocks_C; load averages of 3 to 6): front end 9 / 9 / 12 s, driver 24 / 30 / 32 s
  (drv_levels.cir 9 / 12 / 13, drv_loads.cir 14 / 18 / 21), slicer 32 / 33 / 50 s (slc_trim.cir
  21 / 22 / 37), clock path 49 / 64 / 77 s (clock_path.cir 9 / 12 / 15, dly_trunk.cir 34 / 47 / 59,
  data_fe.cir 6 / 6 / 9); the whole characterisation 115 / 138 / 173 s. The same deck's CPU moves by up
  to 1.8 times from run to run with the load of the other runs (driver_current.cir, unchanged:
  86..159 s at tt). The slicer's trials: 16 at index 0 and 2 to 4 at each other (90 / 94 / 104 trim
  trials at tt / ss / ff), 33 aperture and 4 sensitivity trials. Before the decks were split and
  shortened the characterisation took 594 / 523 / 457 s ($RUNS/ctime/base_C), of which the clock path
  (the deck now clock_path_full.cir) took 415 / 358 / 342 s.

- The 7-bit trim's deck (slc_trim.cir as committed) runs at a largest time step of 20 ps: its trials
  number about 2 x 127 x 2.2 (each transient serving both slicers), and at 5 ps a transient cost 2.4
  times as much ($RUNS/trim_explore/st of this checkout, tt, index 0..9 at 1.06 V: the same trip
  points or one or two of the 0.075 mV half-brackets apart, 0.225 mV at most, 0.045 mV at the pad). The
  odd slicer's clock is its own clk_buf in phase with the even's (in grs_rx the two chains of the delay
  cell are alike, half a period apart), so a transient of 0.8 ns reads both.

## Not done

- No mismatch: the offset bench (10 seeds) is another bench; these are the nominal parameters.
- The front end's nonlinearity, the driver's two output resistances and the difference between the
  ones' and the zeros' drive shapes are reported, not modelled (docs/interfaces.md has one value each).
- Every bench that runs the model (blocks, lane, the pad-eye check) runs the characterisation again.
- The lane bench was not run with the split clock path (only the blocks bench, at tt, ss, ff).
