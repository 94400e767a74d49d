# The model placed the even slicer's edge 14 to 16 ps later in its window than the transistors

**Seen (measured).** In the CI run of the sources at 82a7b9a, the lane bench's margins at the trained
code (benches/jiroa_bench.py lane) and the model's on the same stimulus and code put each slicer's
clock edge at these places from the middle of its passing window, (late - early) / 2 in ps
(positive: the edge early of the middle; the figures that the lane now prints as
sampling_centre_even_ps / _odd_ps and model_sampling_centre_even_ps / _odd_ps, and their difference
as model_sampling_centre_shift_even_ps / _odd_ps):

| corner, code | lane even / odd | model even / odd | model later by (even / odd) |
|---|---|---|---|
| tt, 23 | +56.5 / +49.5 | +41.5 / +46.0 | 15.0 / 3.5 |
| ss, 29 | +74.5 / +57.0 | +58.5 / +50.5 | 16.0 / 6.5 |
| ff, 11 | +21.0 / +16.0 | +7.0 / +12.0 | 14.0 / 4.0 |

So most of the lane's early instant is the deskew's rule (the model's own edge sat 7 to 59 ps early of
its middle), and the model's timing against the transistors' adds 14 to 16 ps on the even slicer and
3.5 to 6.5 ps on the odd one.

**Where it comes from (measured).** `python3 benches/lane_timing.py FOLDER` on copies of the three lane
run folders (lane/lane_pads.txt, lane/lane_rx.txt, model_eye/, model/params.txt, train/report.txt)
pairs the same events in the lane and in the model's run and gives the model's time less the lane's,
in ps, over the window that the lane judges:

| part | tt | ss | ff |
|---|---|---|---|
| clock pad, rising crossing of its mean level | +8.9 | +9.8 | +5.0 |
| clock pad, falling crossing | -2.5 | -0.7 | -5.6 |
| clock pad rising to CKD (fit less lane) | -2.1 | -3.0 | -1.9 |
| clock pad falling to CKDB (fit less lane) | -1.6 | -1.3 | -1.6 |
| CKD edges (the two above it added) | +6.8 | +6.8 | +3.1 |
| CKDB edges | -4.1 | -2.0 | -7.2 |
| data pad (against GRET) crossing fe_lift_v, rising / falling | +1.6 / -8.6 | +4.9 / -8.6 | -3.6 / -10.6 |
| pad to the front end's zero crossing, rising: lane / model | 60.3 / 49.9 | 75.9 / 61.3 | 45.5 / 39.0 |
| pad to the front end's zero crossing, falling: lane / model | 51.0 / 50.3 | 62.4 / 61.1 | 40.7 / 39.8 |
| front end's zero crossings, rising / falling | -8.8 / -9.4 | -9.7 / -9.9 | -10.1 / -11.4 |
| middle of the even / odd slicer's window | -8.2 / -7.6 | -9.3 / -8.5 | -10.9 / -11.2 |

(each shift a mean over the pairs, with an rms spread of 0.2 to 1.3 ps). Three causes:

1. **The model's clock pad duty** (the part that sets the two slicers apart). The model makes its clock
   pad from the fitted driver, one drive shape for both polarities; its pad rises 5 to 10 ps late and
   falls up to 6 ps early of the transistors'. clk_ckd_delay_s and clk_ckdb_delay_s were measured from
   the transistors' pad crossings (clock_path.cir), so the model's CKD (from the rising crossing) came
   3 to 7 ps late and its CKDB (from the falling one) 2 to 7 ps early. clock_path.cir gives the same
   duty error as the lanes: model less transistors +10.2 / -0.1 ps at ss, +5.7 / -4.7 ps at ff
   (char_clk_pad_model_rise_diff_s / _fall_diff_s of the runs below).
2. **The data's arrival at the slicers, 8 to 11 ps early in the model** on both edges, from two
   causes of about one size: on rising edges the front end is slower on the line's own swing than its
   small-signal step fit gives (10 to 14 ps more from pad to output in the lane; data_fe.cir shows the
   same, 56.4 / 50.8 ps rising / falling at tt against the model's 47.4 / 51.5 ps on the same 1010
   pattern), and on falling edges the transistors' pad falls 9 to 11 ps later than the model's (the
   zeros' drive starts later and slower than the ones', benches/characterise.md, "The drives"; the
   model gives both one shape).
3. **The lane's clock path is 1 to 3 ps slower than the decks'**, and its clock pad some 3 ps later than
   clock_path.cir's (the coupled channel and the lane's shared supply, against the uncoupled line and
   the clock lane alone): small, and of the sign that partly offsets cause 2. Not a fit's error.

**Fixes (in the characterisation; the blocks decks alone decide each move, nothing is taken from a
lane).**
- Cause 1: clk_ckd_delay_s and clk_ckdb_delay_s are measured from the model's own clock pad
  (benches/characterise.py clock_pad_reference): clock_path.cir echoes where the transistors' pad
  crosses in the period, the model runs on the fitted parameters, each delay loses how much later the
  model's crossing is, and a second model run checks CKD and CKDB within 0.5 ps of where the decks put
  them.
- Cause 2, its front-end part: fe_delay_s is moved so that the model's pad-to-output delay on
  data_fe.cir's pattern equals the deck's on the mean of the two edges (fe_reference): +4.19 / +5.52 /
  +3.36 ps at tt / ss / ff. The driver's part (the zeros' later start) is not fixed: the model's driver
  has one shape for both polarities.
Neither moves the model's pad, so the rows model_eye_height and model_eye_width do not change.

**After the fixes.** Runs (their folders in $RUNS/ of the worktree they ran in, not committed):
`signoff sim signoff/jiroa.toml lane --corner ss --out $RUNS/lane_ss -j 1`
and the same at ff ($RUNS/lane_ff), both with the first fix only (the second was written after
they started); the second fix then checked on the model's side alone: `python3 benches/lane_timing.py
FOLDER --params P --work W` makes the model's run again on a parameter file P, that run's fit with
characterise.fe_reference applied by hand to its own data_fe.cir figures (char_data_fe_delay_s and
_fall_s: what the characterisation now gives on the same decks), at the lane's code, and trains the logic on P to say which code it would pick. At tt no lane ran:
the fit is that of `signoff sim signoff/jiroa.toml blocks --corner tt --out $RUNS/blocks_tt -j 1`
(both fixes; the first fix alone is the same file with fe_delay_s put back to the step fit's), the
lane's waveforms those of the CI run (the logic trains code 23 on it, the CI lane's code, and the lane
deck is unchanged, so they are the lane's on this fit: at ss and ff the reruns gave the CI runs'
transistor figures to the last digit). Model later than the lane by, in ps, even / odd (the lane's waveforms are those of its
code; at that code the lane's transistors do not depend on the fit):

| corner, code | CI run (neither fix) | first fix (lane run) | both fixes (model run at the lane's code) | code the logic trains on both |
|---|---|---|---|---|
| tt, 23 | 15.0 / 3.5 | 6.0 / 5.0 (model run) | 1.5 / 1.0 | 23 |
| ss, 29 | 16.0 / 6.5 | 5.5 / 7.0 | 0.0 / 1.5 | 30 |
| ff, 11 | 14.0 / 4.0 | 8.0 / 8.0 | 5.0 / 5.0 | 11 |

model_sampling_margin (the model's early and late margins against the lane's, worst slicer and side):
8.84 / 11.46 / 6.82 % at tt / ss / ff in the CI run; 3.9 % (model run) / 4.46 / 4.09 % (the lane
runs) with the first fix; 1.1 / 1.3 / 2.7 % with both (the model runs). The model rows of the lane runs with the first fix:
model_eye_height 4.69 / 3.04 %, model_eye_width 0.21 / 0.18 % at ss / ff, as in the CI run. The blocks
runs with both fixes (`signoff sim signoff/jiroa.toml blocks --corner C --out $RUNS/blocks_C -j 1`):
model_eye_height_blocks 201.9 / 161.5 / 218.0 mV and model_eye_width_blocks 0.965 / 0.946 / 0.980 UI at
tt / ss / ff (as in the CI run), the bus's 1,000,000 bits with 0 errors at each, training in 3,705 /
3,706 / 3,706 word clocks; the stretch timing margin from the trained instant 0.395 / 0.361 / 0.403 UI
(0.398 / 0.379 / 0.406 in the CI run; at ss its worst bit now trains code 29 where the CI run's trained
30, and its early side is the shorter: the deskew's rule places the model's edge early in its own
window, as the lane's centre figures say).

**Not done.** With both fixes the logic trains code 30 at ss instead of 29, so the ss lane on the
committed fit runs another code than the runs here: its figures at code 30 were not simulated (a lane
run was not left). The tt lane was not run with either fix. The lane's own centre error stays the
deskew's (74.5 ps at ss, 21 ps at ff with the first fix, its code unchanged). The driver's two
polarities, cause 3, and the IBIS-AMI kit's fe_delay_s (model/ami/, from the runs it was made from)
are left as they were.
