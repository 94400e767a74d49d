# The model's timing margin was an eye width

**Failure.** The blocks bench's `timing_margin_ui` (the stretch row timing_margin, "timing margin at
BER 1e-12 from the trained sampling instant to the nearer wall of the bathtub, the worst of the 16
bits and both slicers at the codes the logic trained") printed the model bathtub's `width_below`: the
longest run of sampling phases with BER below 1e-12 anywhere in the +-1 UI sweep, of bit 7 alone,
the smaller of its two slicers. That is the eye's width at 1e-12. It does not depend on where the
slicer samples: on one fit, bit 7's bathtub gave the same 0.87 UI at every delay code, including
codes whose instant sat a few ps from a wall. Cause: measured (below); the rule was in
model/src/bathtub.cpp (`width_below`) and the bench read the tool's figure.

Before (the bench before this change, model estimates, 2 ps rms jitter, 1 mV rms noise):
0.872 UI at tt, 0.822 at ss, 0.896 at ff ($RUNS/xb/blocks_tt, blocks_ss, blocks_ff: the blocks runs of
the sources before this change; their `bathtub/bathtub.log`, bit 7 at codes 23, 5 and 14).

**Fix.**
- `jiroa_model bathtub` takes the trained trims (`--trim-e`, `--trim-o`) as well as the delay code,
  writes the BER against the slicers' threshold at the code's instant (`--vout`), and prints the eye
  width under its own name (`timing_width_*_ui`), the walls from the instant (`timing_early_*_ui`,
  `timing_late_*_ui`) and, only when the instant's own BER is below the target, `timing_margin_ui`
  (model/src/bathtub.hpp `Bathtub::walls`, `vsweep`; unit tests in tests/model/test_model.cpp: an eye
  centred 40 ps late and one 40 ps early, an instant outside, a threshold 3 mV off the levels' middle).
- The blocks bench runs it on all 16 bits at the trim and delay codes of the bus run's report, with
  benches/bus.case (the per-bit offsets and skews of the bus run that trained those codes), and measures
  the files itself (benches/meas.py section 11, tests/test_bathtub_margin.py on hand-written bathtubs
  with known walls): `timing_margin_ui` = min(early, late) from the trained instant, the worst bit and
  slicer, with `timing_margin_early_ui`, `_late_ui`, `_bit`, `_slicer` (0 even, 1 odd), `_code`;
  `timing_width_ui`, the narrowest eye width at 1e-12 (the old rule, now over all bits); and
  `voltage_margin_mv`, at the trained instant from the trained threshold to the nearer 1e-12 contour
  (mV at the slicer input; `voltage_margin_pad_mv` referred to the pad through fe_gain), the worst bit
  and slicer. A trained instant outside its passing window is a result of the blocks: the bench names
  the bit, slicer and code on stderr and prints no margin (the row is then not measured), never a zero;
  a missing or garbled bathtub file fails the bench. Every bit's walls go to stderr.
- benches/plot_bathtub.py marks the trained instant and each slicer's walls; docs/plots/bathtub.png is
  the worst bit at tt (bit 3, code 25, $RUNS/blocks_tt `bathtub/bit03.txt`).

**After** (model estimates, 2 ps rms jitter, 1 mV rms noise, crosstalk of both neighbours, the bus
case's spreads; each the worst of 16 bits x 2 slicers):

| corner | timing_margin_ui (bit, slicer, code; early / late) | timing_width_ui | voltage_margin_mv at the slicer input (pad) (bit, slicer, code) | run |
|---|---|---|---|---|
| tt | 0.319 (bit 3, odd, 25; 0.556 / 0.319) | 0.864 | 355.6 (69.1) (bit 7, even, 23) | $RUNS/blocks_tt (this bench) |
| ss | 0.298 (bit 7, odd, 5; 0.527 / 0.298) | 0.812 | 180.1 (38.3) (bit 9, even, 24) | bathtub step on $RUNS/xb/blocks_ss |
| ff | 0.253 (bit 6, even, 15; 0.644 / 0.253) | 0.892 | 495.5 (95.6) (bit 7, even, 14) | bathtub step on $RUNS/xb/blocks_ff |

"Bathtub step on $RUNS/xb/blocks_C": benches/jiroa_bench.py `bathtub_figures` of this change run
alone on that run's `model/params.txt` and `bus/report.txt` (the fit and the training are not touched
by this change; at tt the same step on $RUNS/xb/blocks_tt gave the figures of the tt row). The stretch
row's 0.3 UI is met at tt and missed at ss and ff; a stretch row gates nothing, so it has no pending row.

Where the instant sits. The nearer wall is the late one on all 32 slicers at tt (early walls
0.49..0.56 UI, late 0.32..0.39) and at ff (early 0.58..0.64, late 0.25..0.32): the deskew chooses the
code 5/8 of the way through its run of passing codes (docs/interfaces.md), so the trained instant sits
0.1..0.2 UI after the middle of the 1e-12 eye. At ss it is the late one on 26 of 32: bits 0, 9 and 13
trained on code 24, one UI of codes after their best codes 3..4 (the eye cut by the end of the range,
docs/notes/dsk-cut-eye.md), and sit early in the next eye (early walls 0.300..0.371 UI) and on its
slope, where the voltage margin is least (180..213 mV at the slicer input, against 219..236 mV on the
other bits).

**A reading without the case file gives lower figures.** The same bathtubs without `--case` at the
trained delay codes give 0.276 UI at tt (bit 12, code 27), 0.233 at ss (bit 9, code 24) and 0.240 at ff
(bit 12, code 16) (measured here with `jiroa_model bathtub --params P --bit B --dly CODE` on those runs'
parameter files), and 0.430 UI for bit 12 at code 23 at tt. Without the case every bit's line has no
skew and no slicer offset, but the logic trained each code on the bus with the bus case's 20 ps rms
skews: a bit trained four codes late to meet its own late data is then judged as if its data were
not late. With the case (the bench's reading), bit 12 at code 27 gives 0.327 UI at tt.

The link budget (model/link_budget.py, model/README.md "Link budget") gives 0.283 / 0.257 / 0.299 UI on
the same fits by hand rules: within 0.05 UI of the model at each corner.
