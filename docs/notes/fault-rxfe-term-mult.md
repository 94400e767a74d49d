# The circuit fault that moves a model row: the front end's termination drawn as one unit

**The fault.** tests/faults/rxfe_term_mult.patch draws grs_rx_fe's termination RT and its balance copy
RM as one res_high_po unit each (`mult=1`) instead of four in parallel, as if the unit had been placed
and its parallel count never set. signoff/jiroa.toml lists it as the [[fault]] `rxfe-term-mult`, to be
caught by the row model_eye_width_blocks on the blocks bench.

**Why this slip.** The first try (docs/notes/fault-pump-cs-not-caught.md) weakened the pump, which is
also the forwarded clock's driver, and the clock lane died at ss. The model's pad eye depends only on
the driver's and the termination's parameters (drv_*, fe_rin_ohm, fe_cin_f), and the driver and
grs_rx_fe are both shared with the clock lane, so a slip there that spares the clock was wanted. The
model showed one (runs of `build/model/jiroa_model pad` on copies of the clean blocks runs' params.txt
with fe_rin_ohm edited, the lane's PRBS7 stimulus and, for the clock, a 1010 victim; model figures):
a termination that is too high closes the data eye while the clock's swing at the pad grows, since the
pumps drive from some 600 ohm and the line then rings between a high source and a high load, which a
single 1 GHz tone does not see.

| fe_rin_ohm | tt eye (mV x UI) / clock swing (mV) | ss | ff |
|---|---|---|---|
| as fitted (50.2 / 60.1 / 42.7) | 170.3 x 0.959 / 91.5 | 128.6 x 0.938 / 72.1 | 221.6 x 0.973 / 116.9 |
| 137 | 128.4 x 0.675 / 117.8 | 92.6 x 0.661 / 86.7 | 182.3 x 0.685 / 162.6 |
| 170 | 88.3 x 0.472 / 121.4 | 61.5 x 0.444 / 89.3 | 131.6 x 0.505 / 167.6 |

A termination that is too low (fe_rin_ohm 15..20 ohm) lowers the clock's swing with the eye (to about
0.6 of it at 20 ohm), as the pump fault did.

**Caught (measured, schematic fits, model eye).** The patch applied to a copy of the project,
`make netlists`, then `signoff sim signoff/jiroa.toml blocks --corner tt|ss|ff -j 1` (out folders
$RUNS/fc/blocks_{tt,ss,ff} in that copy); the clean figures are those of the same bench on this
checkout ($RUNS/base/blocks_{tt,ss,ff}):

| figure | tt | ss | ff |
|---|---|---|---|
| fit_fe_rin_ohm (clean) | 135.3 (50.2) | 166.1 (60.1) | 114.2 (42.7) |
| return_loss_db (clean; the row wants at least 15) | 6.61 (27.93) | 5.32 (19.72) | 7.97 (21.53) |
| fit_fe_gain (clean) | 4.92 (5.05) | 4.55 (4.65) | 4.92 (5.06) |
| model eye height, mV (clean) | 126.3 (170.3) | 63.3 (128.6) | 206.2 (221.6) |
| model eye width, UI (clean; the row wants at least 0.55) | 0.683 (0.959) | **0.472** (0.938) | 0.786 (0.973) |
| model bus errors in 16 x 1,000,000 bits (clean: 0) | 7701 | 89 | 0 |
| timing margin at 1e-12, UI (clean) | none: bit 7 flagged | 0.096 (0.826) | 0.56 (0.898) |
| dead delay codes (clean) | none (none) | none (30, 31) | none (none) |

model_eye_width_blocks fails at ss; return_loss fails at every corner and model_bus_errors at tt and
ss. The clock lane kept every delay code live at all three corners. At tt the logic flagged 11 of the
16 bits on the model (bit<k>_flags 8, not alive, on 8 bits; 16, errors in the bring-up PRBS check, on
3, bit 7 among them); why tt trains worse than ss under this fault was not measured.

**A repair that this run found in the bench.** With bit 7 flagged, the blocks bench stopped before
the bathtub (lane_codes refuses a flagged bit) and exited 1, so signoff found none of its rows measured
at tt, the figures that it had printed included: a crash, which is no catch. A flagged victim bit is
a result of the blocks, as a logic that does not train already was: the bench now prints
`model_bus_lane_bit_flags`, runs no bathtub, prints no timing_margin_ui (that row is then not measured,
and fails) and keeps the figures before it (benches/jiroa_bench.py `lane_flags`; tests in
tests/test_bench_decks.py). Since the margin is read from all 16 bits' bathtubs, a flag on any bit
does the same (docs/notes/model-timing-margin-eye-width.md). The tt run above ran before that repair; with it, the same run would end
at the bathtub's step with the figures listed.

**Once the front end was drawn.** The lane now simulates the extraction of layout/grs_rx_fe.tcl, so a
slip in the schematic alone would no longer reach the benches (and would fail LVS). The patch makes
the same slip in both views: the schematic's RT and RM at one unit each, and the layout script's unit
list `{D RT RM D D RS D D D D D}` (the units beyond the first of RT and RM drawn as dummies); LVS
still matches, and the benches simulate the faulty drawing. Measured on a patched copy of this
checkout (`make netlists layout`, then `signoff sim signoff/jiroa.toml blocks --corner ss -j 1`,
extracted front end): fit_fe_rin_ohm 165.6 ohm (clean 60.0), return_loss_db 5.30 dB (19.53), model
eye 62.8 mV x **0.473 UI** (128.2 mV x 0.938 UI), model bus errors 130 (0), timing margin 0.016 UI
(0.822): model_eye_width_blocks fails at ss as before. The ALIVE change of
docs/notes/alive-marker-edge-bit.md came after this run; it does not touch the model's eye.

**On the drawing with the split loads and the shield** (cells/grs_rx_fe.md, Layout). The patch was
rebuilt on the new sources: the schematic's RT and RM at `mult=1`, and the termination row's list
`{D RT D RM D RS D D D D D}`, which keeps the first RT and the first RM of the new order
`D RT RT RM RM RS RM RM RT RT D` and draws the other three of each as dummies. Applied to a copy of
this checkout ($RUNS/layout/fc), `make netlists layout`: `signoff run signoff/grs_rx_fe.toml --only
drc,lvs` there passes (LVS still matches). Then `signoff sim signoff/jiroa.toml blocks --corner ss -j 1
--out $RUNS/layout/fault_term_mult/blocks_ss` in that copy (extracted front end): fit_fe_rin_ohm
165.6 ohm, return_loss_db 5.31 dB, fit_fe_gain 4.60, model eye 63 mV x **0.474 UI**, model bus errors
16401 in 1,000,000 bits, bits 0 and 7 flagged (16) on the model, so no bathtub ran and timing_margin
is not measured: model_eye_width_blocks fails at ss (at least 0.55 UI), as before. The clean blocks
bench was not rerun on this drawing; bench fe gives its pad 60.0 ohm at ss, as the previous
drawing's ($RUNS/layout/fe/x_ss).

**At the present sizes, and why the row changed to return_loss** (cells/grs_rx_fe.md, Current: M1, M2
W 13, L 5.21 load units, 0.89 mA). The patch was rebuilt on the new sources (the same slip: `mult=1`
and `{D RT D RM D RS D D D D D}`). On a patched copy of this checkout ($RUNS/fe/fc_term, `make netlists
layout`; `signoff run signoff/grs_rx_fe.toml --only drc,lvs` passes there):
- bench fe on its extraction ($RUNS/fe/fc_term_fe_C): pad 146.1 / 179.3 / 123.1 ohm at 1 MHz,
  fe_return_loss 6.08 / 4.90 / 7.32 dB at tt / ss / ff (clean 52.1 / 62.3 / 44.2 ohm): M1's input
  resistance, about 275 ohm at tt against 240 before, stands beside one RT unit;
- blocks bench at tt ($RUNS/fe/fc_term_blocks_tt): fit_fe_rin_ohm 146.1, return_loss 6.08 dB (row
  return_loss, at least 15: missed), tx_swing 542.7 mVpp (missed), driver_current_flat 15.9 % (missed),
  model eye 86.2 mV x 0.643 UI (model_eye_width_blocks met), model bus errors 0;
- blocks bench at ss ($RUNS/fe/fc_term_blocks_ss): after return_loss_db = 4.90 the driver's
  characterisation stops the bench: "the source rebuilt at the channel's pad: the zero levels ...
  differ by 1.14 %" (benches/characterise.py, DRV_SETTLED_PCT 1 %): the line rings longer behind the
  higher pad resistance and the level windows no longer agree. The bench exits 1 and no row is
  measured at ss: a crash, which is no catch.
So model_eye_width_blocks no longer catches the fault at any corner (met at tt, unmeasured at ss; ff
was not run with the fault: 0.786 UI at the previous sizes), and the fault's row in signoff/jiroa.toml
is now `spec:return_loss`, the blocks bench's return loss at the pad (cell grs_rx_fe), missed at tt
(6.08 dB) by a measured figure; by bench fe's figures it would be missed at ff too (7.3 dB). The model
rows are then no longer aimed at by any fault; a termination slip that the bench can still fit at ss
(a pad of about 155 .. 170 ohm there, by the table above) would aim at them again, but none of the unit
counts gives one (two units in parallel: about 100 ohm at ss). Not run: `signoff run
signoff/jiroa.toml` with the fault (its faults check), the fault at ff in the blocks bench.

**Replaced.** The planted circuit fault is now `rxfe-term-width` (docs/notes/fault-rxfe-term-width.md):
the same termination row with its unit drawn at the kit's 0.69 um width instead of 5.73 um (RT, RM and
RS at their counts), which raises the pad to 197 / 245 / 166 ohm at tt / ss / ff and fails
model_eye_width_blocks at every corner on the blocks bench (0 / 0 / 0.48 UI). The blocks bench no longer
stops at a fit's failed check (the zero levels 1.14 % apart above): it prints the check as a figure
(fit_poor_drv_rebuilt_spread_pct) and goes on (benches/characterise.md, "A poor fit"): this patch at ss
on that bench printed fit_poor_drv_rebuilt_spread_pct = 1.139, then the model's eye 40.0 mV x 0.323 UI
(docs/notes/fault-rxfe-term-width.md), which model_eye_width_blocks misses at ss; at tt it stays met
(0.643 UI), so the patch still catches at one corner only.
tests/faults/rxfe_term_mult.patch was taken out with that change (it is in the history).
