# Logic bench: the per-slicer trim check spent its one code on a known difference

**Seen (reported, not reproduced here).** The bench's check `bitK_trim_e`/`bitK_trim_o` asked that
the trained trim index be within one index of the model's `jm_best_trim`; a bring-up started one word
clock later, with no change to the offset path, failed it (reported on patched scratch copies of
the logic; not re-run here). Here, with the former rule applied to the reports of the nominal case
started 1..16 word clocks later (`+start_delay`, $RUNS/sweep, the CTRL.start write delayed)
no slicer missed it; those runs also showed that a later start moves OFFSET only by an even
number of word clocks (ALIVE ends on the marker's two-word period), which is why `+start_delay` now
delays the release of reset instead.

**Cause (from the model's and the RTL's definitions).** `jm_best_trim` is the code whose trip
point lies nearest the idle level; the search ends at the first index whose trip point lies at or
above it (docs/interfaces.md). The two differ by one code about half the time, so a check of
"within one index of the nearest code" leaves the search no room for the noise of its counts on the
far side: with 5.09 mV rms of noise at the slicer against a 3.147 mV step (model_params_tt.txt), a
count of 64 decisions locates the crossing to about a third of a step (1 sigma), and one code more
is an ordinary outcome.

**Fix.** The check is against the search's own resolution: with r(s) = trip(s) - idle from the
model (new DPI `jm_trim_residual_v`) and d = `jm_trim_resolution_v(CAL_N, 4)` (the residual at
which a count of N decisions lies 4 of its sigma from N/2; 3.50 mV here), the trained index s must
have r(s) >= -d and r(s-1) <= +d (at -15 only the first, at +15 only the second: the search keeps
an end code for a slicer at or beyond it). Known answers in tests/model/test_model.cpp (residuals +8, +11.147
and +4.853 mV at indices 0, +1, -1; the resolution at no noise equal to the sensitivity, at the
default noise 3.4999 mV, solved apart). Measured: every case passes, nominal_late (reset released a
word clock later: 8 of the 32 trim codes differ from the nominal case's) among them (`signoff sim
signoff/jiroa.toml logic --out $RUNS/logic -j 1`: failures = 0), and so does the nominal case
with CTRL.start written 1..16 word clocks later ($RUNS/sweep). Over those runs' 1,174 trim
checks the smallest room left to the tolerance was 1.35 mV of 3.50. Under the planted trim-sign
fault the check fails on every slicer (index +15 with 57.9 mV one index below, and so on).
