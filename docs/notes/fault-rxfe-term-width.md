# The circuit fault that moves a model row: the front end's termination row drawn at the 0.69 um width

**The fault.** tests/faults/rxfe_term_width.patch draws grs_rx_fe's termination row with the kit's
0.69 um wide high-po unit instead of the 5.73 um one, at the same length (3.18 um) and the same counts:
RT (four in parallel, LINE to VSS), its balance copy RM (four, SG to GRET) and the replica's RS (one)
at `W=0.69` in the schematic, and the layout script's `unit_t` made with
`sky130_fd_pr__res_high_po_0p69` instead of `sky130_fd_pr__res_high_po_5p73`, as if the neighbouring
width had been picked from the kit's list of fixed-width resistors. signoff/jiroa.toml lists it as the
[[fault]] `rxfe-term-width`, to be caught by the row model_eye_width_blocks (blocks bench, the model's
eye at the pad on the corner's fit, at least 0.55 UI). It replaces `rxfe-term-mult`
(docs/notes/fault-rxfe-term-mult.md), whose row at these sizes had become return_loss, which is not a
model row.

**Why this slip.** The model's pad eye depends on the driver's and the termination's parameters only
(drv_*, fe_rin_ohm, fe_cin_f). The driver and grs_rx_fe are both shared with the forwarded clock lane,
and a weaker driver had killed the clock at ss (docs/notes/fault-pump-cs-not-caught.md); a termination
that is too high closes the data eye while the clock's swing at the pad grows
(docs/notes/fault-rxfe-term-mult.md). How high it must be, at each corner, was measured on the model
alone first: `build/model/jiroa_model pad` on copies of the clean blocks runs' params.txt of this branch
(an unpatched copy's $RUNS/clean_C, below) with fe_rin_ohm edited, the lane's PRBS7 stimulus, and the
bench's own eye (jiroa_bench.model_pad_eye; model figures, the model's runs not kept):

| fe_rin_ohm | tt eye (mV x UI) | ss | ff |
|---|---|---|---|
| as fitted (52.1 / 62.3 / 44.2) | 202.3 x 0.962 | 161.4 x 0.943 | 220.2 x 0.978 |
| 123 | | | 157.7 x 0.822 |
| 146 | 97.8 x 0.642 | 85.9 x 0.594 | 111.8 x 0.633 |
| 155 | | 73.3 x 0.519 | 93.4 x 0.570 |
| 160 | 71.9 x 0.533 | 66.3 x 0.483 | 83.3 x 0.538 |
| 170 | 53.5 x 0.457 | 52.2 x 0.412 | 63.0 x 0.470 |
| 180 | 34.5 x 0.369 | 37.8 x 0.340 | 42.0 x 0.390 |
| 200 | -4.4 x 0 | 8.1 x 0.153 | -0.7 x 0 |

So the row fails at every corner only with a pad above about 160 ohm at tt and ff and 152 ohm at ss.
The pad is RT beside M1's own input (about 370 / 480 / 300 ohm at tt / ss / ff, worked out from bench
fe's pads with four RT units and with one). One RT unit instead of four (the old fault) gives 146 / 179 /
123 ohm (measured), caught at ss only (0.643 UI at tt, measured), and no unit count gives more while RT
still carries M1's current: leaving RT out would leave M1's bias current no path but the line
(supposed, not run). A unit of higher resistance at the same counts keeps every ratio of the row (RT :
RS for the bias, RT = RM for the balance) and so the bias rule and the balance; the 0.69 um unit has
about eight times the 5.73 um one's resistance (the 1.41 um one about four times, which would give
about the old fault's pad: supposed, not run), which puts the pad above 160 ohm at every corner.

The bus fault that the model does not see: the same params.txt at tt with fe_pole_hz set to 1 GHz,
600 MHz and 400 MHz (clean 2.3 GHz) trained and ran the bus with no error (jiroa_tb with benches/bus.case, as the bench's bus run),
so a slower front end is no model catch either.

**The faulty drawing.** The patch applied to a copy of this checkout (the patched copy), `make netlists
layout`: `signoff run signoff/grs_rx_fe.toml --only drc,lvs` passes there (LVS 2 of 2, DRC 1 of 1: the
narrower units at the same pitch). Bench fe on its extraction (`signoff sim signoff/grs_rx_fe.toml fe
--corner C -j 1`, the patched copy's $RUNS/fe_C; clean: the unpatched copy's $RUNS/fe_C):

| figure (fault / clean) | tt | ss | ff |
|---|---|---|---|
| pad resistance at 1 MHz, ohm | 196.9 / 52.1 | 245.0 / 62.3 | 166.4 / 44.2 |
| fe_return_loss, dB | 4.41 / 26.08 | 3.53 / 18.33 | 5.24 / 22.92 |
| supply current, mA | 0.734 / 0.895 | 0.578 / 0.701 | 0.933 / 1.141 |
| gain at 1 MHz | 4.58 / 4.99 | 4.14 / 4.54 | 4.68 / 5.08 |
| output common mode, V | 1.318 / 1.211 | 1.263 / 1.167 | 1.367 / 1.249 |

(The current falls by about a fifth: RS, eight times higher, takes a larger part of the supply from
the replica's RB chain, whose current the pair copies four times; supposed from the cell's bias rule,
cells/grs_rx_fe.sch, the currents measured.)

**Caught (measured, extracted front end, blocks bench).** `signoff sim signoff/jiroa.toml blocks
--corner C -j 1 --out $RUNS/new_C` in the patched copy (on these sources' bench code, which prints a
poor fit's check and goes on); the clean figures are the same bench on an unpatched copy ($RUNS/clean_C
there, on the bench code before that change):

| figure (fault / clean) | tt | ss | ff |
|---|---|---|---|
| fit_fe_rin_ohm | 196.9 / 52.06 | 245.0 / 62.32 | 166.4 / 44.21 |
| **model eye width, UI (model_eye_width_blocks, at least 0.55)** | **0 / 0.962** | **0 / 0.943** | **0.482 / 0.978** |
| model eye height, mV (model_eye_height_blocks, at least 50) | -6.6 / 202.3 | -45.3 / 161.4 | 48.6 / 220.2 |
| model bus: trained, bits, errors (clean: 1, 1,000,000, 0) | 0, 0, none | 0, 0, none | 1, 1,000,000, 198,541 (14 bits flagged) |
| return_loss_db (at least 15) | 4.41 / 26.08 | 3.53 / 18.33 | 5.24 / 22.92 |
| tx_swing_mvpp (160 .. 240) | 741.9 / 202.8 | 635.1 / 182.8 | 762.8 / 187.8 |
| driver_current_dev_pct (at most 10) | 26.3 / 4.3 | 22.8 / 5.3 | 20.1 / 2.9 |
| fit_fe_gain | 5.19 / 5.12 | 4.88 / 4.68 | 5.12 / 5.19 |
| delay_range_ps; dead delay codes (char_dly_dead_codes) | 588.9; 0 / 588.9; 0 | 624.3; 7 / 624.3; 0 | 544.1; 0 / 544.1; 0 |
| the fit's failed checks (fit_poor_*) | none | drv_rebuilt_spread_pct 1.92, clk_replay_spread_s 2.92e-12, fe_ref_model_crossing_s 8.51e-9 | none |

model_eye_width_blocks fails at tt, ss and ff; model_eye_height_blocks at all three too (48.6 mV at ff,
just under its 50), model_bus_bits at tt and ss (the logic does not train) and model_bus_errors at ff.
At ss the bench used to stop at the driver's fit (the source rebuilt at the channel's pad 1.92 % apart
against the fit's 1 %, as the old fault's 1.14 %: the patched copy's $RUNS/old_ss, the bench before
this branch's change, which exited 1 with no row measured); it now prints those checks and goes on. At
tt and ff the bench before the change gave the same figures ($RUNS/old_tt, old_ff). The old fault's run
that stopped (the termination at one unit, at ss) goes on as well on this bench: a copy with
rxfe_term_mult.patch of the commit before this fault (`make netlists layout`, then the blocks bench at ss,
$RUNS/mult_ss there) printed fit_poor_drv_rebuilt_spread_pct = 1.139 and then every figure after it:
fit_fe_rin_ohm 179.3, return_loss_db 4.90, tx_swing_mvpp 474.5, model eye 40.0 mV x 0.323 UI, the logic
not trained on the model (model_bus_bits 0).

**The forwarded clock lane** keeps working at every corner: the clock path's decks measure every
delay code at tt and ff and the delay rows hold their clean figures (delay_range, delay_step,
delay_monotonic are the cell's own deck); at ss seven codes (25..31, the longest delays) do not toggle in
every measured cycle of the cell on the replayed trunks, and the replayed trunk clock moves by 2.9 ps
between periods (clean: none, and within 2 ps): the clock lane is impaired there, not dead. The row that
catches the fault is the data pad's eye, which does not depend on the clock path.

**The design was not weakened for it.** The branch changes no design file: cells/grs_rx_fe.sch and
layout/grs_rx_fe.tcl are as before, the fault exists only in the patch; no limit and no row was moved.
The bench change that this fault needed (benches/characterise.py PoorFit, benches/characterise.md "A poor
fit") leaves every figure of a clean run as it was: the clean blocks bench at tt, ss and ff before and
after it (the unpatched copy's $RUNS/clean_C and after_C, the latter on this branch's final bench code)
printed the same 198 figures in the same order with the same values except the six CPU-time figures
(char_cpu_*_s, model_bus_bits_per_cpu_s), and wrote the same params.txt, at each corner.

**Not run.** `signoff run signoff/jiroa.toml` with its faults check (the coordinator's CI run); the
lane with the fault. The wall time of each faulty blocks run was 256 / 223 / 222 s at tt / ss / ff
(run_cost.txt; up to three runs side by side).
