# Jiroa

Jiroa is a ground-referenced, single-ended (GRS) die-to-die data slice for chiplets on an organic
package: 16 bits and a forwarded clock at 2 Gb/s per bit, on SKY130 at 1.8 V. Each bit's transmitter
is a two-pump charge-pump driver that swings the line symmetrically about ground (nominally 200 mVpp at
the far-end termination), so the supply current does not follow the data and the signal's only return
and reference is ground; the receiver terminates the line to ground and compares it with the
transmitter's ground return in a common-gate pair, then samples it with two StrongARM slicers at half
rate on the forwarded 1 GHz clock. The technique is that of Turner et al., "Ground-Referenced Signaling
for Intra-Chip and Short-Reach Chip-to-Chip Interconnects" (CICC 2018). One bit is built in transistors
here, with the logic that trains the 16 bits (rtl/, SystemVerilog) and the C++ model of the bus
(model/) that the logic trains on. The receiver front end is drawn in Magic (layout/grs_rx_fe.tcl),
signed off as drawn (signoff/grs_rx_fe.toml: DRC, LVS, its return loss) and simulated as extracted in
every bench of the lane; the other blocks are schematics. The logic goes through the kit's stock
OpenROAD flow (flow/), the model ships as an IBIS-AMI kit that pyibis-ami loads (model/ami/), and a
short link budget (model/link_budget.py) sets the margins out term by term beside the model's and the
lane's figures.

## Block diagram

```
 bytes 8b@250M ─► ser8to2 ─E,O@1G─► grs_predrv ×2 ─► grs_pump ×2 ─► pad ═╗   (CS 0.64 pF: each drive
                    ▲ CKI/CKIB (bench 1 GHz phases)   ▲ IDLE (tx_idle)  ║    dumps f·CS·(VDD−V_line))
                                                                       ║ pkg_channel: 25 mm stripline,
 clock lane: the same driver sending 0101… on CKQ/CKQB (quarter period late) ─► pad ═╗ ║ 3 dB at 1 GHz,
                                                                                     ║ ║ victim between two
                                                                                     ║ ║ aggressors, clock line
 RX data:  pad ═► grs_rx_fe* ─OUTP,OUTN─► sa_slicer even (CLK = CKD↑) ─QE─► des2to8 ─► Q[7:0]@250M
                                      └► sa_slicer odd  (CLK = CKDB↑) ─QO─┘   ▲ TRIME/TRIMO[6:0]
                                              ▲ CKD, CKDB = dly_cell(CK, CKB, DLY[4:0]): two matched chains
 RX clock: pad ═► grs_rx_fe* (+2 dummy slicers) ─► clk_amp ─► CK ─► clk_buf ─► clk_buf ×4 ─► trunk CK  to 16 bits
                                       └► CKB ─► clk_buf ─► clk_buf ×4 ─► trunk CKB to 16 bits; clkdiv ─► 250/125 MHz
           all on pkg_pdn: the shared package supply and ground of the transmitter and receiver dies
 * drawn in Magic (layout/grs_rx_fe.tcl), simulated as extracted (capacitance only); all else schematic

 logic (rtl/, 125/250 MHz): jiroa_ctrl ─ jiroa_seq (reset, offset calibration, deskew, PRBS check, mission)
   ├ jiroa_offset_cal (TRIME/TRIMO per bit, data transmitters idle) ├ jiroa_deskew (DLY per bit)
   ├ jiroa_prbs (PRBS7/31 generator and checkers)                ├ jiroa_gearbox (16b@125M ⇄ 8b@250M, slip)
   └ jiroa_regs (APB3)
 training: the logic's Verilator bench (tb/) closes its loops around the C++ model (model/) by DPI-C;
 the model's parameters are fitted at each corner to block simulations (benches/characterise.py), and
 the transistor lane then runs on the codes that the logic found.
 package teams: model/ami/ jiroa.ibs (the drive as the IBIS buffer), jiroa_tx.so, jiroa_rx.so (AMI over the
 model's Driver, RxFrontEnd, Slicer: the gap; the front end and aperture) and the .ami files, typ/min/max =
 tt/ss/ff, from the same block runs as the model's fit; ibis_channel.py: a Touchstone channel's impulse.
```

## Results

The lane's, the blocks' and the offset figures come from **schematics with the extracted front end**
(ngspice on the xschem netlists with junction areas and estimated wire loads, and on the Magic
extraction of the drawn receiver front end grs_rx_fe, capacitance only, in place of its schematic);
the fe row from the **extracted** front end alone; the channel rows from the **model of the package**;
the rows marked model from the C++ model on parameters fitted at that corner to those block runs;
the flow rows from the **routed logic** (OpenROAD, sky130hd). The figures below are from the CI
sign-off run of these sources (`.ci/run` on a clean clone with an empty HOME of the commit before
these docs, which differs from it only in docs, notes and pending reasons; run U of
docs/notes/ci-time-minutes.md): `make test` 973 passed, `SIGNOFF PASS` on signoff/grs_rx_fe.toml; on
signoff/jiroa.toml `SIGNOFF OPEN`: 41 of 57 rows met in a spec check of 3,531 s, every row not met one
of signoff/pending's (the board mode's rows, not built yet, and the project's own timing_margin_loss),
and its faults check caught both planted faults (446 s); 77 minutes and 359.4 CPU-minutes on this
machine's 8 cores (a 2.0 GHz Xeon by lscpu; the note's earlier runs name an AMD EPYC), exit 0, its own estimate for a
2-core machine 192.4 minutes. Every lane and offset figure equals run T's; the lanes' unchanged decks
took 1,658..1,752 CPU-s a lane against 695..717 in R and 1,042..1,085 in T, so the counts of the three
runs do not compare, and the 150 CPU-minutes and the 2-core bound are not shown by measurement here
(docs/notes/ci-time-minutes.md, run U). A row not met at every corner stands in
signoff/pending; a stretch row is printed and gates nothing.

| row | limit | tt | ss | ff | state |
|---|---|---|---|---|---|
| PRBS7 errors on the trained codes (prbs_tt_errors, prbs_errors) | 0 | 0 | 0 | 0 | met |
| PRBS7 bits compared (prbs_tt_bits, prbs_bits) | at least 254 | 279 | 275 | 274 | met |
| aggressor edges in the run | at least 100 | 319 | 319 | 411 | met |
| eye height at the receiver pad | at least 50 mV | 201.9 | 154.2 | 227.5 | met |
| eye width at the receiver pad | at least 0.55 UI | 0.962 | 0.945 | 0.976 | met |
| sampling margin, the smaller slicer's (sampling_margin) | at least 0.3 UI | 0.402 | 0.336 | 0.422 | met |
| the clock edge from its window's middle, the worse slicer (sampling_centre_error_ps; printed) | | 32.5 ps | 55.5 ps | 29.5 ps | printed |
| the decision instant (edge + the slicer's aperture delay, 38 / 54 / 27 ps) from its window's middle (sampling_centre_error_decision_ps; printed) | | 8.3 ps | 1.9 ps | 2.3 ps | printed |
| the transistor slicers' error-free span, the forwarded clock moved with the codes held: its nearer end from the trained instant (`make lane-scan` on run R's codes; printed, not in CI) | | 0.420 UI | 0.420 UI | 0.452 UI | printed |
| energy: TX, RX and 1/16 of the clock path | at most 20 pJ/b | 5.93 | 4.78 | 6.70 | met |
| model's pad eye height against the transistors' (model_eye_height) | at most 20 % | 0.21 | 4.64 | 3.19 | met |
| model's pad eye width against the transistors' (model_eye_width) | at most 20 % | 0.01 | 0.27 | 0.25 | met |
| model's early and late sampling margins against the transistors', worst slicer and side (model_sampling_margin) | at most 20 % | 4.48 | 7.74 | 2.37 | met |
| the transmitter die's supply bounce (VDD_TX - VSS_TX peak to peak, the lane's four lanes), model / transistors (printed) | within 20 % | 7.51 / 7.88 mV (0.953) | 6.46 / 6.62 mV (0.975) | 9.23 / 10.38 mV (0.889) | within |
| model eye height at the pad on the corner's fit (model) | at least 50 mV | 202.3 | 161.3 | 220.2 | met |
| model eye width at the pad on the corner's fit (model) | at least 0.55 UI | 0.962 | 0.943 | 0.978 | met |
| bus bits a data bit, trained, PRBS31 with crosstalk (model) | at least 1,000,000 | 1,000,000 | 1,000,000 | 1,000,000 | met |
| bus errors over 16 bits (model, 1 mV rms noise, 2 ps rms jitter) | 0 | 0 | 0 | 0 | met |
| timing margin at 1e-12 from the trained instant to the nearer wall, worst of 16 bits and both slicers, trained on five sets: the fit, its delay per code x0.8 and x1.25, its clock path -150 and +150 ps (timing_margin_perturbed; model estimate) | at least 0.3 UI | 0.307 | 0.352 | 0.354 | met (0.007 UI to spare at tt) |
| timing margin at 1e-12 from the trained instant to the nearer wall, worst of 16 bits and both slicers (model estimate; stretch) | at least 0.3 UI | 0.394 | 0.375 | 0.412 | met |
| training: word clocks from the release of reset to mission (jiroa_tb's trained_word_clocks; the logic's own TRAIN_WORDS, from CTRL.start, is 8 fewer) (model; stretch) | at most 50,000 | 5,147 | 5,147 | 5,148 | met |
| the best live delay code's margin at 1e-12 less the trained code's, worst bit, over the same five sets (timing_margin_loss: the project's row, not the specification's; model estimate) | at most 0.03 UI | 0.117 | 0.045 | 0.087 | not met (signoff/pending: the delay cell's code-to-time map) |
| bits trained more than a code step from the model's best code, modulo a UI (deskew_bits_off_best; printed) | | 0 | 0 | 0 | printed |
| transmitter swing at the far-end termination, settled ones minus settled zeros (each the mean over whole periods of the pumps' ripple; the far end ripples about it within each UI) (tx_swing) | 160 .. 240 mVpp | 202.8 | 182.8 | 187.8 | met |
| driver supply current per UI, deviation from its mean | at most 10 % | 4.33 | 5.30 | 2.87 | met |
| return loss at the receiver pad, DC to 1 GHz (blocks: the lane's pad) | at least 15 dB | 26.0 | 18.4 | 22.9 | met |
| return loss at the pad of the front end alone, extracted (fe_return_loss, signoff/grs_rx_fe.toml) | at least 15 dB | 26.08 | 18.33 | 22.92 | met |
| delay cell range (32 codes) | at least 250 ps | 589.0 | 624.6 | 544.4 | met |
| delay cell largest step | at most 25 ps | 19.78 | 22.10 | 18.40 | met |
| delay cell non-monotonic steps | 0 | 0 | 0 | 0 | met |
| slicer trim's reach at the pad, the smaller sign, both slicers, the front end's common mode and +-0.15 V of it (trim_range) | at least 15 mV | 18.50 | 18.26 | 20.98 | met |
| slicer trim's largest step at the pad, every code, both slicers, the same three common modes (trim_step) | at most 1 mV | 0.577 | 0.560 | 0.640 | met |
| offset after trim, worst of 10 mismatch samples (offset_trimmed) | at most 8 mV | 0.47 | 0.31 | 0.40 | met |
| offset before trim, worst of 10 mismatch samples (offset_untrimmed) | printed | 3.27 | 3.39 | 3.39 | printed |
| channel loss at 1 GHz, line alone (model of the package) | 3.0 .. 3.3 dB | 3.150 | | | met |
| channel impedance at 1 GHz (model of the package) | 47.5 .. 52.5 ohm | 50.00 | | | met |
| channel pulse against the IFFT of S21 (model of the package) | at most 5 % | 0.13 | | | met |
| logic bench: failures / cases / range-flag cases / reset unknowns | 0 / at least 4 / at least 1 / 0 | 0 / 47 / 2 / 0 | | | met (no corner) |
| flow: word clock period / derate early and late (routed logic) | at most 8 ns / at least 5 % | 8.0 ns / 5 % | | | met (no corner) |
| flow: worst setup / hold slack at the slow corner, ss_100C_1v60 | at least 0 ns | +0.567 / +0.302 ns | | | met (no corner) |
| flow: worst setup / hold slack at the fast corner, ff_n40C_1v95 | at least 0 ns | +2.182 / +0.115 ns | | | met (no corner) |
| flow: detailed-route DRC violations / antenna violations | 0 / 0 | 0 / 0 | | | met (no corner) |

Energy of the lane, block by block (the lane bench writes the victim's transmitter and this bit's
receiver out in its deck, each block on its own 0 V ammeter there, none in the IP's netlists, and
fails unless the parts add up to the row's figure within 0.005 pJ/b; docs/notes/lane-energy-breakdown.md;
the deck's operating point and first step: docs/notes/lane-latch-operating-point.md). pJ/b, the CI run's lanes:

| block | tt | ss | ff |
|---|---|---|---|
| pumps (grs_pump x2) | 1.80 | 1.31 | 2.04 |
| predrivers (grs_predrv x2, with the idle replica) | 0.93 | 0.84 | 1.05 |
| serialiser (ser8to2) | 0.44 | 0.41 | 0.48 |
| front end (grs_rx_fe with its wires; 0.89 mA) | 0.83 | 0.61 | 1.10 |
| slicers (sa_slicer x2; 7-bit trim, tail W 16) | 0.42 | 0.39 | 0.46 |
| deserialiser and its clock-pin load (des2to8, ckb_dummy) | 0.51 | 0.48 | 0.57 |
| delay cell (dly_cell, eight small loaded stages a phase; its CKD/CKDB load the slicers' clock pins) | 0.67 | 0.47 | 0.62 |
| receiver clock path / 16 (grs_rx_clk) | 0.16 | 0.13 | 0.20 |
| clock-lane driver / 16 | 0.17 | 0.13 | 0.19 |
| sum of the parts (the energy row's figure: 5.926 / 4.782 / 6.696) | 5.926 | 4.782 | 6.696 |

The project aims at 5 pJ/b at tt and is at 5.93 (the row `energy` allows 20). The 7-bit slicer (the
trim's reach and step: a full precharge of its integrating nodes, which the larger trim banks need, and a
tail of W 16 and an input pair of W 12 that bring its sampling window back; cells/sa_slicer.md) costs
0.42 against 0.24 pJ/b at tt for the two slicers, and its larger clock pins 0.67 against 0.61 pJ/b in the
delay cell: the lane 5.93 / 4.78 / 6.70 against 5.69 / 4.56 / 6.44 pJ/b with the 5-bit slicer (run N).
The front end draws 0.89 mA (the pair 13 um wide and the load units 5.21 long: the 1.10 mA sizes scaled
at the same current density, gain and common mode; cells/grs_rx_fe.md): 0.83 against 1.02 pJ/b at tt at
1.10 mA (run I). The
delay cell went from 1.72 to 0.60 pJ/b at tt (eight small loaded stages a phase and clk_buf's two stages
at the output, its range over one UI at every corner with no dead code: cells/dly_cell.md). The pumps'
share is the line's charge (about 2 mA for 0.5 ns from 1.8 V a bit at 200 mVpp) and the predrivers'
mostly the pump's switch gates. A serialiser and deserialiser of half the energy were built and run, and
taken out again (the lane's sampling margin at ss fell to 0.294 UI with the deskew of that time):
docs/notes/lane-energy-aim.md.

The transmitter's idle state (IDLE high: both drives off, the pump's pre-charge running, and a replica
of CS in each predriver charged and emptied into ground each period, cells/grs_predrv.md) draws about
the mission's supply current: 3.062 against 3.031 mA at tt,
a step of 1.0 / 4.4 / 1.7 % of the mission current at tt / ss / ff
(`tx_idle_step_pct` of the blocks bench, benches/blocks/tx_idle.cir; before the replica 74..77 %,
docs/notes/tx-idle-supply-step.md), while the far end rests at 31.05 mV
(0.011 mV peak to peak) at tt. One period after IDLE falls still draws about
one pump's charge less (a drive cut short by the edge).

The shared package supply (docs/datasheet.md, "The shared package supply"): the model's PackageSupply
solves channel/pkg_pdn.spice itself (within 9.5e-3 % of ngspice's AC of the deck), and the transmitters'
and front ends' supply currents, fitted at each corner, flow through it. In the lane the transmitter
die's bounce, v(VDD_TX) - v(VSS_TX) peak to peak, is 7.51 / 6.46 / 9.23 mV on the model against 7.88 /
6.62 / 10.38 mV on the transistors at tt / ss / ff (`model_lane_supply_bounce_ratio` 0.953 / 0.975 /
0.889, within 20 %). The 16-bit bus on the model (noiseless, at the trained codes) keeps its sampling
margin on the shared supply: 0.418 / 0.408 / 0.440 UI against 0.418 / 0.406 / 0.442 on an ideal one
(one step of the search is 0.002 UI), with a bounce of 6.32 / 5.42 / 8.76 mV
(`model_bus_supply_bounce_mv`); a full-swing terminated driver of the same swing, whose current follows
the data, bounces the same supply by 14.92 / 11.55 / 16.40 mV, 2.4 / 2.1 / 1.9 times the pump, though on
this package neither costs margin at that resolution. Runs: the CI run's lanes (transistors: schematic,
extracted front end) and blocks runs (model). Not in the model: the receiver die's clock tree, slicers
and deserialisers, supply-induced jitter.

The clock receiver's front end is loaded as a data one's (two dummy slicers held in precharge,
netlists/grs_rx_clk.spice): pad to front-end output, the clock's less a data bit's, is
-10.5 / -9.9 / -6.2 ps at tt / ss / ff (`clk_data_fe_delay_diff_ps` of the blocks bench; -4.3 / -4.6 /
-2.4 ps with the 5-bit slicer, whose input pair was smaller; before the dummies 29 ps against 51..55 ps,
docs/notes/clk-fe-dummy-load.md).

Training (rtl/README.md): the offset loop searches each slicer's trim by successive approximation
(seven trials over the 7-bit trim's signed indices -63..+63: the sign, then the magnitudes 32, 16, 8, 4,
2, 1; the range flag raised when the search keeps an end code, the same rule at both ends), and the deskew sweeps the 32 delay codes once for all 16 bits,
each bit judged by its own checker; a code at which a bit's data never moves is an end of the usable
range, not a wall; each bit is then placed in the middle of its timing window taken modulo one UI (the
gearbox's slip takes up a whole UI): a whole passing run as it is, otherwise half a UI from the middle
of a closure, with the codes per UI measured from two like edges of a bit where the range shows them
and otherwise bounded (at least the longest passing and failing runs together, at most the usable
range) and taken at the bounds' middle; no constant is chosen on a fit. No code is judged before the
training pattern has crossed the loop: code 0 waits 8 word clocks more than the settle of every later
code (rtl/README.md gives the loop latency this tolerates; docs/notes/deskew-first-code-stale.md).
Training takes 5,147 / 5,147 / 5,148 word clocks (5,139 / 5,139 / 5,140 without that wait; 4,843 with
the 5-bit trim's five trials a slicer; 3,705 with the deskew before, which assumed 24 and 27 codes per
UI where it saw no pair: docs/notes/logic-deskew-ui-measure.md, logic-deskew-perturbed-sets.md).

Beside the rows (printed by the blocks bench, not locked; model estimates at 1e-12 with 2 ps rms
jitter and 1 mV rms noise, every bit at its trained codes): the narrowest eye width at 1e-12 is
0.868 / 0.818 / 0.886 UI (tt / ss / ff; `timing_width_ui`), the voltage margin at the trained instant
375.7 / 253.9 / 420.9 mV at the slicer input, 73.3 / 54.3 / 81.0 mV referred to the pad
(`voltage_margin_mv`). The timing margin is taken from the trained sampling instant of each bit and
slicer to the nearer wall of its bathtub at 1e-12, the worst of the 32 (early / late side of the worst:
0.486 / 0.394 UI at tt, 0.375 / 0.463 at ss, 0.412 / 0.476 at ff); an instant outside its passing
window prints no figure. The row timing_margin_perturbed takes the same margin over five sets, each
trained by the logic: the fit (the bus run's) and four copies of it (benches/perturb.py: the delay
cell's delay per code x0.8 and x1.25, the clock path -150 and +150 ps; `timing_margin_perturbed_ui`, and
`timing_margin_perturbed_<set>_ui` for each copy), UI, the CI run's blocks runs:

| set | tt | ss | ff |
|---|---|---|---|
| the fit (timing_margin_ui) | 0.394 | 0.375 | 0.412 |
| delay per code x0.8 | **0.307** | 0.352 | 0.374 |
| delay per code x1.25 | 0.407 | 0.369 | 0.357 |
| clock path -150 ps | 0.395 | 0.386 | 0.414 |
| clock path +150 ps | 0.397 | 0.363 | 0.354 |

The row is met at every corner, at tt by 0.007 UI (the delay per code x0.8). At ss the clock path
+150 ps gave 0.301 in run T: there no bit showed a pair of like edges and the bounded codes per UI
placed every bit about two codes late; in this run bit 13's code 31, at its eye's late wall, failed
where it had passed (the sweep meets the model's noise 8 word clocks later), and that pair of late
edges measured U (docs/notes/deskew-first-code-stale.md): one marginal code, not a better rule. It was missed at ss with the
5-bit slicer (0.223 UI with the delay per code x1.25, run N): there every bit showed one closure, so the
codes per UI were only bounded (19 to 31), and the middle of the bounds placed every bit about 2.5 codes
early. The 7-bit slicer samples later (its aperture instant 38 / 54 / 27 ps after the clock edge at tt /
ss / ff against 31 / 45 / 23 ps) and moved that set's eye against the range's ends; the loop's weakness
where the range shows one closure is not mended, and another shift of the eye may bring the miss back
(docs/notes/slicer-7bit-perturbed-margin-ss.md, logic-deskew-harmonic-u.md).

The lane compares the model with the transistors where the slicers sample: at the lane's trained delay
code, on the same stimulus, without noise or jitter, the model's front-end output judged at its own
fitted clock edges by the same measurement as the lane's (benches/meas.py `slicer_margin`,
`margin_error_pct`): early / late margins, even and odd slicer, ps, lane against model (the model's
clock path and front-end delay now measured against its own clock pad and on the line's real swing:
docs/notes/lane-model-centre-offset.md):

| corner | even: lane | even: model | odd: lane | odd: model |
|---|---|---|---|---|
| tt | 201 / 266 | 210 / 262 | 204 / 263 | 212 / 259 |
| ss | 168 / 279 | 181 / 278 | 170 / 280 | 182 / 277 |
| ff | 211 / 270 | 216 / 264 | 214 / 267 | 219 / 261 |

Each slicer's clock edge sits early of its window's middle by 32.5 / 55.5 / 29.5 ps (even) at tt / ss /
ff (`sampling_centre_error_ps`), of which the slicer's aperture delay is 38 / 54 / 27 ps: the slicer
decides on its input an aperture after its clock edge, and the deskew centres that decision instant;
less the aperture the decision instants sit -5.3 / 1.9 / 2.3 ps (even) and -8.3 / 1.4 / -0.7 ps (odd)
from their windows' middles (`sampling_centre_error_decision_ps`; docs/notes/lane-centre-aperture.md).
So `sampling_margin`, read from the clock edge as the row states, is 0.402 / 0.336 / 0.422 UI and stays
about an aperture below the eye's half-width: the 0.42 UI aimed at is not reached at tt and ss.
The transistor slicers' own margin, measured by moving the forwarded clock's bench phase with run R's
codes held until the first error (`make lane-scan`, not in CI; docs/datasheet.md, "The lane's own timing
margin"; docs/notes/lane-margin-scan.md), is 0.420 / 0.420 / 0.452 UI from the trained instant to the
nearer wall (error-free from -234 to +210, -218 to +210 and -242 to +226 ps, each wall within 8 ps
beyond), the span's middle 12 / 4 / 8 ps early of the trained instant; the model's noiseless window at
the same codes lies within 11 ps of those walls.

Link budget (model/link_budget.py; model/README.md, "Link budget"): far-end swing, channel loss,
residual ISI, crosstalk, the driver's asymmetry, offset after trim, noise, jitter and slicer
sensitivity, from the corner's fitted parameters; the blocks and lane benches print it as `budget_*`.

| budget (model, fitted parameters of the corner) | tt | ss | ff |
|---|---|---|---|
| far-end swing | 201.6 mVpp | 187.1 mVpp | 181.3 mVpp |
| vertical margin at the pad (budget) / the model's voltage margin at the pad | 69.4 / 73.3 mV | 54.7 / 54.3 mV | 69.3 / 81.0 mV |
| horizontal margin, nearer side (budget) / the model's timing margin | 0.291 / 0.394 UI | 0.271 / 0.375 UI | 0.299 / 0.412 UI |
| pad eye height: budget / model / transistor lane | 193.1 / 202.3 / 201.9 mV | 154.3 / 161.3 / 154.2 mV | 212.3 / 220.2 / 227.5 mV |

Planted faults (tests/faults/, each a patch applied to a copy of the project by signoff's faults
check, which the same CI run reported caught): `logic-trim-sign`, the offset calibration's trim sign
mapped the wrong way round (regenerated for the successive-approximation search), caught by the logic
bench (logic_failures); `rxfe-term-width` (in place of `rxfe-term-mult`, the termination drawn as one
unit instead of four, which at the 0.89 mA sizes moved the model's eye below its row at ss alone:
docs/notes/fault-rxfe-term-mult.md), the front end's
termination row (RT, its copy RM and the replica's RS) drawn with the kit's 0.69 um wide high-po unit
instead of the 5.73 um one, in the schematic and in the layout script alike (so LVS still matches and
the benches simulate the faulty drawing's extraction), which raises the fitted pad resistance to 197 /
245 / 166 ohm at tt / ss / ff and closes the model's pad eye to 0 / 0 / 0.48 UI, caught by
model_eye_width_blocks at every corner (the CI run's faults check, whose three blocks runs print those
figures; docs/notes/fault-rxfe-term-width.md); `rxfe-balance-to-line` (signoff/grs_rx_fe.toml), the front end's
balance resistor RM wired from LINE instead of SG (a copy of RT that kept RT's LINE label), in the
schematic and the layout script's net table alike, so that the pad sees RM beside RT and the
extracted fe return loss falls to 11.2 / 14.2 / 9.2 dB at tt / ss / ff, caught by fe_return_loss at
every corner (docs/notes/fault-rxfe-balance-to-line.md); `layout-line-bus-short`
(signoff/grs_rx_fe.toml), the drawn front end's LINE bus cut short so that one RT unit hangs from a
floating net, caught by LVS.

The logic bench (tb/run_logic.py, bench `logic`; the model on the hand-written tt file and on the tt,
ss and ff fits of the blocks bench, tests/cases/model_params_{tt,ss,ff}_fit.txt, an older ss fit
with dead codes, and four perturbed copies of the fits) runs 47 cases: every sequencer time-out
(shortened by its register, then a clean new bring-up), an abort during OFFSET and one during DESKEW
(no trim or delay pin moves for 2,000 word clocks, then a new start trains cleanly), a bus whose every
bit deskew flags (FAIL with failure code 7, never MISSION), restart, abort and a start during a running
bring-up, a bring-up started one word clock later, every bit's receive path 8 to 14 UI longer than the
model's (one byte more and each of the deserialiser's four byte boundaries: the rx_late cases, on the
hand-written file and the three fits), the nominal case from Verilator's random initial
state at three fixed seeds (and the reset state alone at eight more), user words compared word for word
across the slip, and the range flag counted only when the out-of-range slicer's flag alone is raised
(2 cases; under the planted trim-sign fault every slicer's flag is raised). Each slicer's trained trim
is held to the model's offset within the offset search's own stated resolution
(docs/notes/logic-trim-check-resolution.md). The Icarus reset test starts with every register unknown,
checks every output at every byte clock through three resets (the last in MISSION) and a short
bring-up, and reads every register, each at its reset value after each release. Defects found and
repaired on the way (each a note in docs/notes/logic-*.md): the loops ran on after a time-out, a
restart took the old run's `done`, a bus with no bit deskewed reported trained, flags survived a
restart, the range flag was raised at -15 and never at +15. The logic's rules for abort, restart and
`rx_valid` are in rtl/README.md. Its margin cases (the three fits, four copies of our own choosing:
the ss fit's delay per code x0.9, the tt fit's x1.15, the ff fit's clock path -80 ps, the tt fit's
+220 ps, and the three fits' rx_late cases) add the bathtubs of the 16 bits at the trained codes and
fail below 0.3 UI from the trained instant: 0.336 to 0.422 UI (tb/README.md), `margin_misses` 0 and
`check_misses` 0.

The routed logic (flow/README.md): 24,005 cells (4,131 flops; fill, decap, tap and diode cells not counted), 242,242 um2 of cells in a 640 um square die, 2,240 s of the flow on 4 threads in the CI run, run U (6,059 CPU seconds on its 2.0 GHz Xeon, with OpenMP's idle threads asleep and the flow's processes on jemalloc, `libjemalloc2`, which `.ci/run` installs); docs/plots/logic_routed.png (redrawn from the CI run's flow bench). The slow corner's setup slack is +0.567 ns (flow/README.md; +0.031 ns when the 7-bit trims came in, +0.232 ns with the 5-bit ones; the global route's met1 and met2 derated 0.6 and 0.4 so that the trim's pins by the right edge route: flow/README.md); it rose from +0.045 to +0.232 ns before, because the gearbox's word-alignment search tests its slips beside the shifter, the register block decodes its address into select flops and reads in two register stages (a read has two wait states, a write one: docs/notes/flow-gearbox-align.md, flow-register-read.md). The flow pipelines
the transmit word, each bit's byte phase and the PRBS checkers' error flag, and times the word and
byte clocks as related (docs/notes/flow-timing.md).

The IBIS-AMI kit (model/ami/README.md; `make ami`), split as the standard splits a model: the `.ibs`
buffer is the drive (I-V tables while a pump drives, less its own [GND Clamp]; V-T tables into 50 and
100 ohm between their levels; C_comp of the pin with both drives off; typ/min/max = tt/ss/ff from the
blocks bench's decks benches/blocks/drv_iv.cir and drv_off.cir), and the transmitter's AMI GetWave adds
only the hand-over gap and the levels' asymmetry about it. The package team's recipe of its README, run
as written by `make test` from a Touchstone file of the package channel (channel/gen_touchstone.py),
gives an RX eye +3.43 / +2.28 / +0.39 % in height and within 0.25 % in width of the C++ model's at
typ / min / max, and far-end swings within 0.8 % of each corner's tx_swing (model, on the kit generated
from the blocks runs $RUNS/kit_tt, kit_ss, kit_ff of these sources). The libraries import nothing newer
than GLIBC_2.28, read and write numbers without the C locale, and take a second AMI_Close harmlessly;
`check-ami` passes the IBIS file's three AMI test configurations; a fuzz run of 800 malformed cases (seed
1, some under a decimal-comma locale) gets a message for every case and no crash.

The lane's trained codes (the logic on that corner's model; trim as the 7-bit pin code, TRIM6 the
sign: docs/interfaces.md): trim 0 / 0 and delay 24 at tt, 65 / 65 (index +1) and 5 at ss,
65 / 0 and 10 at ff. A few hundred bits in a noiseless transient prove no low
error rate; the model's bus carries the long runs. Plots: docs/plots/eye_tt.png, eye_ss.png,
eye_ff.png (the CI run's lanes),
layout_grs_rx_fe.png (the drawn front end), logic_routed.png (the routed logic), training_trace.png
(model; the blocks bench's bus run at tt in the CI run), bathtub.png (model; the same run, the worst
bit and slicer at tt, with the trained instant and its walls marked), channel_loss.png.
The offset bench calibrates with the victim's transmitter idle (IDLE high) at the far end of the
package line, by the logic's successive-approximation search (benches/offset_search.py,
benches/offset.md). At ss the two slicers' decisions couple through the front end's outputs (one
slicer's precharge starts before the other's decision: docs/notes/offset-odd-slicer-ss.md); the row
holds. The drawn front end's load resistors stand on a common centroid (cells/grs_rx_fe.md, "Layout"):
over 10 seeds at tt the front end's own offset sigma is 1.89 mV at the 0.89 mA sizes, 2.39 mV at 1.10 mA
and 3.35 mV on the drawing before the common centroid ($RUNS/fe_xmm_tt and $RUNS/layout/fe, the
layout's design runs; cells/grs_rx_fe.md). signoff's table calls the lane, blocks and offset rows
"met on the schematic", since eleven of the twelve leaves are schematics; its netlists folder holds
grs_rx_fe.spice "extracted by Magic", which those benches simulate.

CI's time (docs/notes/ci-time-minutes.md): run R, 27 minutes and 130.8 CPU-minutes on 8 cores,
its estimate for 2 cores 70.2 minutes (run O, the sources before, 37 minutes and 141.6 CPU-minutes on 6
of the 8 cores while run P of the same commit ran on the other 2, which took 77 minutes and 143.2
CPU-minutes, every figure the same; run M, an earlier commit on 2 cores, 86 minutes and 155.5). The flow on 4 threads (39.5 CPU-minutes
in O, 15.5 minutes of wall time; 47.8 in L: its OpenMP threads now sleep when idle and its processes
allocate through jemalloc, docs/notes/ci-time-flow-route.md) is the largest part, then the three lanes
(37.7), the blocks (20.9; 17.0 before, the trim deck's 127 indices at two common modes a slicer:
docs/notes/ci-time-trim-deck.md), the fault rxfe-term-width's three blocks runs (19.3) and the 30
offset samples (14.4). Every bench's longest run took at most 26 % of its time-out in O and 45 % in P
(the flow's); `.ci/run` prints that table at its end, then its own estimate for a 2-core machine from
each run's CPU, threads and start order (benches/ci_estimate.py): 78.4 minutes for O, 2 % above P. In R
the lanes took 35.2 CPU-minutes, the flow 31.9, the blocks 20.3, the fault's blocks runs 19.0 and the offset
samples 15.2; every bench's longest run at most 21 % of its time-out.

## Set-up and the two commands

Run folders: the docs name a `signoff sim` run by its `--out` folder as `$RUNS/...`, where `RUNS` is
the build tree's work folder: the folder `work` inside the checkout's `build` (set RUNS to that
relative path from the project's root before pasting a command). Those folders are not committed; a figure names the run that
made it, in this checkout or in an earlier one with the same sources for that bench.

The project needs these tools of the machine: `signoff` (the sign-off command: `signoff help`), ngspice
45, xschem, Magic (and the KLayout and Netgen that signoff runs for DRC and LVS), the SKY130 kit at
`$PDK_ROOT/sky130A`, Verilator, Icarus Verilog (iverilog, vvp), Yosys
(with read_slang), OpenROAD with the OpenROAD flow scripts at `$FLOW_HOME`, g++, GNU make and patch, the
jemalloc library (Debian's libjemalloc2, for the flow's speed only), and Python 3 with the packages of `requirements.txt`
(`python3 -m pip install -r requirements.txt`; `.ci/run` installs them and checks the rest).

    make lane     # the lane at typical: the characterisation and fit of the model, the logic's
                  # training on it, then PRBS7 through pads and channel on the trained codes;
                  # prints the codes, errors, bits, eye, sampling margins, energy by block and the model's eye and margins
    make test     # the project's tests: measurements, channel post-processing, the IP's netlist
                  # rules, the characterisation's fits and parsers, the model's unit tests, the
                  # bathtub margins and the link budget, the AMI libraries in pyibis-ami (eye
                  # against the model, check-ami, fuzz), the flow bench's readers, the logic's
                  # lint (Verilator, Icarus, Yosys)

Both install the Python packages of requirements.txt and build what they use (leaf netlists, the
front end's layout, the model, the AMI kit, the logic's benches). `make lane` runs `signoff sim signoff/jiroa.toml
lane --corner tt` (717 s at tt in the CI run, with the other benches beside it: one CPU,
and a second one for the clock path's decks during the first minutes of its characterisation). `make layout` draws the front end alone
(build/layout/grs_rx_fe.gds and .mag); `signoff run signoff/grs_rx_fe.toml` signs it off in under a
minute. `make logic` runs the logic bench alone; `make flow` runs the logic through the stock
OpenROAD flow in build/flow and prints the flow bench's figures (4 threads, 1,074 s and 2,871 CPU seconds in the CI run; `make
flow-plot` redraws docs/plots/logic_routed.png from it); `make ami` builds the IBIS-AMI kit in
build/model/ami/ (model/ami/README.md shows a package team its recipe from a Touchstone file in pyibis-ami;
`make touchstone` writes the package channel's, build/channel/pkg_channel.s8p);
`python3 model/link_budget.py --run RUN_FOLDER` prints a corner's link budget beside its model
figures. `make signoff` runs `signoff run` on
every configuration in signoff/, as CI does (`.ci/run`). `signoff`'s last line is its verdict: only `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.
`python3 benches/plot_eye.py RUN_FOLDER` redraws docs/plots/eye_tt.png from a lane run, and
`python3 benches/channel_plot.py` redraws docs/plots/channel_loss.png. `make lane-scan` (not in CI)
measures the lane's timing margin in transistors: at tt, ss and ff the lane runs again on a sign-off run's
fit and trained codes with the forwarded clock's bench phase moved early and late to the first error
(bracketed within half a UI, bisected to 10 ps), and prints each corner's error-free span beside the
lane's `sampling_margin`, `sampling_centre_error_decision_ps` and the model's noiseless window at the same
codes (benches/lane_scan.py; about 40 lane runs of one thread, 4 at once, into $RUNS/lane_scan).
`LANE_RUN` names the run, by default build/signoff/jiroa (what `make signoff` writes); for a CI run kept
in another checkout, give that checkout's build/signoff/jiroa, for instance `make lane-scan
LANE_RUN=../ci-r/build/signoff/jiroa` for a checkout `ci-r` beside this one. `python3
benches/plot_margin_scan.py` redraws docs/plots/margin_scan.png from its $RUNS/lane_scan/scan.json.

## Ports

| block | kind | ports (in, out, supply) |
|---|---|---|
| `grs_tx` | SPICE, netlists/grs_tx.spice | D0..D7 CK CKB RSTN IDLE → LINE CK250; VDD VSS (IDLE high: both drives off, the pre-charge running) |
| `grs_tx_drv` | SPICE, netlists/grs_tx.spice | E O CK CKB IDLE → LINE; VDD VSS (the two predrivers and pumps) |
| `ser8to2` | SPICE, netlists/ser8to2.spice | D0..D7 CK CKB RSTN → E O CK250; VDD VSS |
| `grs_predrv` | leaf, cells/ | D CK CKB IDLE → PRE PREB DPOS DNEG; VDD VSS |
| `grs_pump` | leaf, cells/ | PRE PREB DPOS DNEG → LINE; VDD VSS |
| `grs_rx` | SPICE, netlists/grs_rx.spice | LINE GRET CK CKB TRIME6..0 TRIMO6..0 DLY4..0 → Q0..Q7 CK250; VDD VSS |
| `grs_rx_fe` | leaf, cells/; drawn, layout/grs_rx_fe.tcl | LINE GRET → OUTP OUTN; VDD VSS (`fe_wired` in netlists/grs_rx.spice adds its wires to the pad and slicers) |
| `sa_slicer` | leaf, cells/ | INP INN CLK TRIM6..TRIM0 → Q QB; VDD VSS |
| `dly_cell` | leaf, cells/, drawn as a hierarchy (dly_chain, dly_stage, dly_unit, dly_gates: cells/dly_cell.md) | IN INB S4 S3 S2 S1 S0 → OUT OUTB; VDD VSS |
| `des2to8` | SPICE, netlists/des2to8.spice | E O CK → Q0..Q7 CK250; VDD VSS |
| `grs_rx_clk` | SPICE, netlists/grs_rx_clk.spice | LINE GRET → CK CKB CK250 CK125; VDD VSS |
| `clk_amp` | leaf, cells/ | INP INN → CK CKB; VDD VSS |
| `clk_buf` | leaf, cells/ | A → Y; VDD VSS |
| `clkdiv` | SPICE, netlists/clkdiv.spice | CK → CK250 CK125; VDD VSS |
| own digital leaves | leaves, cells/ | `inv`, `inv_x4`, `nor2`, `mux2`, `dff_r` |
| `jiroa_ctrl` | SystemVerilog, rtl/ (rtl/README.md lists every port) | clk_word clk_byte rst_n, APB3; per bit rx_byte[7:0] slicer_q[1:0] → tx_byte[7:0] trim_e[6:0] trim_o[6:0] dly[4:0]; tx_idle status[7:0] irq; user tx_word/rx_word (16 b per bit) |
| C++ model | model/ (model/README.md) | `jiroa_model pad|bathtub|bus|channel|impulse|supply-z|supply-run|lane-supply|bus-supply` (`pad --dly --edges`: the slicers' clock edges at a code; the supply commands: the package supply, model/README.md); the DPI layer `jm_*` of docs/interfaces.md |
| IBIS-AMI kit | model/ami/ (model/ami/README.md) | `jiroa_tx.so`, `jiroa_rx.so` (`AMI_Init`, `AMI_GetWave`, `AMI_Close`), `jiroa_tx.ami`, `jiroa_rx.ami`, `jiroa.ibs` (models jiroa_tx, jiroa_rx; typ/min/max = tt/ss/ff) |

Bench-only parts (never in the IP): `pkg_channel`, `pkg_line_nopad`, `pkg_pdn` (channel/), and the
bench sources of benches/jiroa_bench.py, each behind a real source impedance with real edges.

## Status of each block

| block | file | schematic | simulated (schematic) | layout | extracted |
|---|---|---|---|---|---|
| grs_pump | cells/grs_pump.sch | yes | yes: lane, blocks (tx swing, driver current), offset (idle) | no | no |
| grs_predrv (with the idle replica of CS) | cells/grs_predrv.sch | yes | yes: lane, blocks (tx idle step), offset (idle) | no | no |
| ser8to2 | netlists/ser8to2.spice | SPICE over leaves | yes: lane, blocks | no | no |
| grs_tx, grs_tx_drv | netlists/grs_tx.spice | SPICE over leaves | yes: lane, blocks | no | no |
| grs_rx_fe | cells/grs_rx_fe.sch | yes | yes: fe (against the extraction, cells/grs_rx_fe.md) | yes: layout/grs_rx_fe.tcl (Magic), DRC clean (KLayout deck and Magic's full rules), LVS match; 2,757 um2, RL1 and RL2 on a common centroid, a VSS shield between LINE and SG | yes, capacitance only: lane, blocks, offset, fe |
| sa_slicer (with its 7-bit trim DAC) | cells/sa_slicer.sch | yes | yes: lane (on the trained trim), blocks (every trim index of both slicers at three common modes; aperture), offset (mismatch, trim search) | no | no |
| dly_cell | cells/dly_cell.sch over dly_chain, dly_stage, dly_unit, dly_gates (cells/dly_*.sch, .sym) | yes | yes: blocks (32 codes), clock-path deck, lane | no | no |
| clk_amp | cells/clk_amp.sch | yes | yes: lane | no | no |
| clk_buf | cells/clk_buf.sch | yes | yes: lane | no | no |
| des2to8 | netlists/des2to8.spice | SPICE over leaves | yes: lane | no | no |
| clkdiv | netlists/clkdiv.spice | SPICE over leaves | yes: lane | no | no |
| grs_rx, grs_rx_clk | netlists/grs_rx.spice, grs_rx_clk.spice | SPICE over leaves | yes: lane | no | no |
| inv, inv_x4, nor2, mux2, dff_r | cells/*.sch | yes | yes: lane | no | no |
| pkg_channel, pkg_line_nopad, pkg_pdn | channel/ (bench only) | generated / SPICE | yes: channel, lane | n/a | n/a |
| logic (SystemVerilog) | rtl/ (7 modules and a package) | RTL; Verilator lint, Icarus, Yosys synth (about 21,600 generic cells) | yes: logic bench (Verilator, DPI to the model), Icarus reset test | routed: stock OpenROAD flow on sky130hd (flow/), no route or antenna violation, timed alone at the slow and fast corners | n/a |
| C++ model, DPI | model/ | C++17, one class a block (with PackageSupply, SupplyCurrent and SupplyBus: the shared package supply) | fitted at each corner by the blocks and lane benches; against the transistors' pad eye, sampling margins and supply bounce in the lane bench; the bus on the shared supply in the blocks bench | n/a | n/a |
| IBIS-AMI kit | model/ami/ | C++17 over the model's classes; .ibs and .ami generated from the blocks runs; ibis_channel.py (Python) | the README's recipe run as written by `make test` from a Touchstone file (eye against the C++ model, swing against tx_swing), check-ami, locale, GLIBC versions, fuzz | n/a | n/a |
| link budget | model/link_budget.py | Python | printed by the blocks and lane benches at each corner | n/a | n/a |

## Repository

`cells/` leaf schematics (xschem) with a note beside each, and the sub-cells of dly_cell (a symbol, a schematic and a note each) · `netlists/` SPICE levels above the leaves ·
`channel/` package channel (generated by channel/gen_channel.py; its Touchstone file by channel/gen_touchstone.py, `make touchstone`) and supply models · `benches/` the
bench script, block benches, measurements, decks and plots, and the characterisation that fits the
model's parameters at each corner (benches/characterise.py and .md; the benches `blocks` and `lane`
run it and write `model/params.txt` in their run folders) · `model/` the C++ model, its DPI layer and
command-line tool, the IBIS-AMI kit (model/ami/) and the link budget · `rtl/` the logic · `tb/` its
benches (Verilator with the model by DPI, Icarus) · `flow/` the logic's OpenROAD flow (config, SDC,
pins, the script and the bench `flow`) ·
`layout/` the front end's Magic script and its plot · `signoff/` configurations (jiroa.toml: the lane;
grs_rx_fe.toml: the drawn front end), locked limits, pending list · `docs/` datasheet, interfaces,
plots, design notes · `tests/` tests, their cases and the planted faults · `.ci/run` CI.
