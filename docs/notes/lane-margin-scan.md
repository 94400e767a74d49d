# Lane: the transistor slicers' error-free span, the forwarded clock moved with the codes held

**What was run (measured, schematic with the extracted front end).** `make lane-scan` with `LANE_RUN`
set to run R's build/signoff/jiroa (run R of docs/notes/ci-time-minutes.md, the CI run of these sources
but for this scan's bench parameters): at tt, ss and ff the lane bench again on run R's fit and trained
codes of bit 7 (JIROA_LANE_FROM: no characterisation, no training), the victim, channel, receiver and
codes as in run R, and the forwarded clock's bench phases CKQ/CKQB moved by DT (`--at clock_shift_ps=DT`,
benches/jiroa_bench.py). On each side the scan brackets the first error within half a UI of the trained
instant and bisects between an error-free shift and an erring one to 10 ps (benches/lane_scan.py); 13
lane runs a corner, 39 in all, 8.4 to 14.0 minutes of wall time each with four at once beside other
work, 398 CPU-minutes ($RUNS/lane_scan/CORNER/dtN; the table and scan.json in $RUNS/lane_scan). At DT = 0
each corner printed the 82 figures that it shares with run R's lane run (its CPU time aside) unchanged (the scan fails
otherwise), and every run's deck was run R's but for the two clock sources, moved by DT.

| corner | error-free span (ps) | first errors beyond it | width | middle (positive: later) | nearer end | sampling_margin (run R) | model's noiseless window |
|---|---|---|---|---|---|---|---|
| tt | -234 .. +210 | -242: 1 / 279, +218: 4 / 279 | 444 ps | -12 ps | 0.420 UI | 0.402 UI | -243 .. +218 ps |
| ss | -218 .. +210 | -226: 3 / 275, +218: 3 / 275 | 428 ps | -4 ps | 0.420 UI | 0.336 UI | -226 .. +215 ps |
| ff | -242 .. +226 | -250: 17 / 274, +234: 2 / 282 | 468 ps | -8 ps | 0.452 UI | 0.422 UI | -239 .. +230 ps |

Each wall lies between the span's end and the first erring shift (8 ps), so each middle is known within
4 ps either way. docs/plots/margin_scan.png draws every run.

**What it shows.**
- The row's figure is low, most at ss, where the aperture is longest. From the trained instant to the
  nearer wall the transistor slicers keep 0.420 / 0.420 / 0.452 UI against `sampling_margin`'s
  0.402 / 0.336 / 0.422 UI, which is read from the clock edge on the front end's sign window
  (docs/notes/lane-centre-aperture.md): +0.018 / +0.084 / +0.030 UI. At ss the lane at -187 ps printed a
  sampling margin of 0 (the edge outside the sign window) and made no error down to -218 ps.
- The trained instant sits near the middle of the span: the span's middle lies 12 / 4 / 8 ps early of
  it (the instant late in it), within 0.03 UI. The estimate from the front end's sign window (each
  slicer's window from its clock edge moved by the fit's aperture delay, as the lane's
  `sampling_centre_decision_*_ps` are; for the bit, both slicers' windows together) puts the middle at
  -6.8 / +1.9 / +0.8 ps: 1 to 13 ps later than the scan finds. Against that estimate the late walls come
  6 to 15 ps early at every corner, the early walls within 5 ps of it at tt and ss and 4 to 12 ps beyond
  it at ff. Supposed, not measured apart: the slicer weighs its input over an aperture some 39 ps wide
  (10-90 %) and needs overdrive, which a single instant at the aperture's centre leaves out.
- The model's noiseless window of bit 7 at the same codes (`jiroa_model bathtub` with no noise and no
  jitter, ISI and crosstalk over every pattern, both slicers; its walls where a decision first errs)
  lies within 11 ps of the transistors' walls at every end (within the bracket at ss and ff late), and
  its middle (-12.5 / -5.5 / -4.5 ps) inside the span's middle's bracket at every corner: the model
  places the slicers' decision better than the sign-window estimate does.

**What was not run.** No noise, jitter or mismatch (the lane has none), one bit (bit 7 between two
aggressors), 274 to 282 bits of PRBS7 a run: a wall is where one of those bits first errs, not a BER,
and the model's window covers patterns that they do not. The walls are known to 8 ps. A run whose clock
edge has left the front end's sign window on one side exits 1 in the lane's margin comparison, after it
has printed its errors and bits; the scan reads only those, the shift and the bits' alignment, and the
model's figures of a moved run stay at the unmoved clock. Not in CI.
