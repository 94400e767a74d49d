# The lane's model comparison stopped on the model's clock-edge file

**Seen.** The first lane run with the model's sampling margins (`signoff sim signoff/jiroa.toml lane
--corner tt --out $RUNS/msm/lane_tt`) ran its transient and then stopped in the comparison:
`model_eye/model_edges.txt:1: 7 columns, expected 3`, so no model row was measured.

**Cause (measured).** `jiroa_model pad --dly --edges` wrote a `#` header line above its rows, and the
bench reads the file with meas.read_wrdata, which takes every line as numbers (it refuses the line, as
it must). The model's own test had skipped `#` lines, so it did not see it.

**Fix.** The edges file has no header line, like the pad file beside it (model/README.md), and the
test reads every line as three numbers. The transient was not re-run: the lane's measurements were
re-run on that run's own waveforms and fit (its lane/ and model/ folders), giving at tt
model_sampling_margin_err_pct = 8.48 % (the even slicer's early side, 243 ps in the model against
224 ps in the lane).
