# The model placed the even slicer's edge 14 to 16 ps later in its window than the transistors

**Seen (measured).** In the CI run of the sources at 82a7b9a, the lane bench's margins at the trained
code (benches/jiroa_bench.py lane) and the model's on the same stimulus and code put each slicer's
clock edge at these places from the middle of its passing window, (late - early) / 2 in ps
(positive: the edge early of the middle; the figures that the lane now prints as
sampling_centre_even_ps / _odd_ps and model_sampling_centre_even_ps / _odd_ps):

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

(each shift is a mean over the pairs, with an rms spread of 0.2 to 1.3 ps). Three causes, each of the
model's fit:

1. **The clock pad's duty (the larger part, and the one that sets the two slicers apart).** The model
   makes its clock pad from the fitted driver, one drive shape for both polarities; its pad rises 5 to
   10 ps late and falls up to 6 ps early of the transistors'. clk_ckd_delay_s and clk_ckdb_delay_s were
   measured from the transistors' pad crossings (clock_path.cir), so the model's CKD (from the rising
   crossing) came 3 to 7 ps late and its CKDB (from the falling one) 2 to 7 ps early.
2. **The data's arrival at the slicers: 8 to 11 ps early in the model**, on both edges, for two
   reasons that happen to be of one size: on rising edges the front end is slower on the line's own
   swing than its small-signal fit (10 to 14 ps more from pad to output; data_fe.cir shows the same
   asymmetry, 56.4 / 50.8 ps rising / falling at tt against the model's 49.5 / 49.3 ps on a 1010
   pattern of its own), and on falling edges the transistors' pad falls 9 to 11 ps later than the
   model's (the zeros' drive starts later and slower than the ones', benches/characterise.md, "The
   drives"; the model gives both one shape).
3. **The lane's clock path is 1 to 3 ps slower than the decks'**, and its clock pad some 3 ps later
   than clock_path.cir's (the coupled channel and the lane's shared supply, against the uncoupled line
   and the clock lane alone): small, and of the sign that partly offsets cause 2.

**Fix (cause 1).** The characterisation now measures clk_ckd_delay_s and clk_ckdb_delay_s from the
model's own clock pad (benches/characterise.py clock_pad_reference; benches/characterise.md, "Clock
path"): clock_path.cir echoes where the transistors' pad crosses in the period, the model is run on the
fitted parameters, each delay loses how much later the model's crossing is, and a second model run
checks that CKD and CKDB lie within 0.5 ps of where the decks put them. The blocks decks alone decide
the move; nothing is taken from the lane. The model's pad, and so the rows model_eye_height and
model_eye_width, do not change.

**Left (causes 2 and 3).** Not fixed in these sources. Cause 2 needs the model to give the front end's
rising delay on large signals (a delay fitted on data_fe.cir's crossings, say) and the zeros' own drive
start; both move parameters that the IBIS-AMI kit also carries (fe_delay_s, drv_delay_s), so they were
left for a change that also regenerates and checks the kit. Cause 3 is of the lane's environment,
not of a block's fit.

Runs: the CI lanes of 82a7b9a (read only, copied into build/work/ci_lanes/{tt,ss,ff}, not
committed); after the fix, RESULTS.
