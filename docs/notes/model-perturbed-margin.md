# The perturbed trainings: the timing margin missed 0.3 UI at ss with the deskew that assumed its codes per UI

**What is run.** The row timing_margin_perturbed: the blocks bench (benches/jiroa_bench.py,
`perturbed_figures`) writes four copies of the corner's fit (benches/perturb.py: `dly_delay_s` and
`dlyb_delay_s`, the delay cell's delay per code, x0.8 and x1.25, dead codes kept; `clk_ckd_delay_s` and
`clk_ckdb_delay_s`, the clock path, -150 and +150 ps), lets the logic train on each (build/tb/jiroa_tb,
benches/bus.case, seed 1, no mission after the bring-up but its user words: `+mission_bits=0
+prbs7_bits=0`, the smallest the bench takes), runs the phase bathtubs of the 16 bits at each copy's
trained codes and prints the worst margin from the trained instant to the nearer wall, over the copies
and the fit's own bus run (`timing_margin_perturbed_ui`).

**Seen (measured).** Runs of these sources, one corner each (`signoff sim signoff/jiroa.toml blocks
--corner C --out $RUNS/blocks_C -j 1`), margins in UI (bit, slicer, code of the worst):

| set | tt | ss | ff |
|---|---|---|---|
| fit (the bus run's, timing_margin_ui) | 0.398 (12 odd 24) | 0.379 (12 even 30) | 0.406 (10 even 11) |
| delay per code x0.8 | **0.309** (12 odd 27) | 0.281 (9 even 31) | **0.301** (4 even 19) |
| delay per code x1.25 | 0.409 (5 even 20) | **0.255** (4 odd 27) | 0.337 (12 odd 7) |
| clock path -150 ps | 0.398 (10 odd 30) | 0.382 (12 even 14) | 0.411 (12 even 21) |
| clock path +150 ps | 0.406 (12 even 18) | 0.375 (13 even 21) | 0.377 (4 odd 29) |
| timing_margin_perturbed_ui | 0.309 | **0.255** | 0.301 |

Every set trained (3,704 to 3,706 word clocks) with no flag and every instant inside its window. The row
(at least 0.3 UI) is met at tt and ff and missed at ss: it stays in signoff/pending.

**Cause (supposed from the codes; the deskew's own decisions were not traced here).** The two misses at ss
are the delay cell's scale, never the clock path's shift (which the slip and the sweep take up: the
trained codes follow the model's best within one or two codes). With x1.25 (about 25 ps a code, 20 codes
per UI) bit 4 trained code 27 where the model's best is 24, about 75 ps (0.15 UI) late of the middle;
with x0.8 (about 16 ps a code, 31 codes a UI) bits 0, 9 and 13 trained code 31, the end of the range,
where the best is 4: the eye one UI after code 4 is cut by the range's end, and the deskew completes a cut
eye with its assumed codes per UI (24 / 27, chosen on the corners' fits, docs/notes/logic-deskew-ui-measure.md),
which a cell 0.8 or 1.25 times as fast is not.

**Fix.** The deskew (rtl/jiroa_deskew.sv) rebuilt to bound its codes per UI instead of assuming them
(rtl/README.md, docs/notes/logic-deskew-perturbed-sets.md); figures below. This change builds the measurement, its tests (tests/test_perturb.py,
tests/test_perturbed_margin.py) and the logic bench's margin cases on sets of its own (tb/README.md),
which all pass on these sources (0.315 to 0.424 UI).

**Cost (measured).** The perturbed part alone on each run's fit and bus report (perturbed_figures with
`build/tb/jiroa_tb` and `build/model/jiroa_model`, the machine loaded 13 to 20 on 8 cores): 24.4 / 30.0 /
32.4 CPU s and 10.6 / 13.5 / 14.9 s of wall time at tt / ss / ff, four trainings (about 1.5 CPU s each)
and 64 phase bathtubs (about 0.35 CPU s each without the threshold sweep, against 1.3 s with it),
BATHTUB_JOBS (4) at a time. Against the blocks runs' 492 / 524 / 527 CPU s, about 5 %; against the last CI
run's 196.8 CPU-minutes, 87 CPU s is 0.7 %. The fault that reruns the blocks bench (rxfe-term-mult) runs
it too: on the fits and bus reports of its three blocks runs in the CI run of commit 82a7b9a (read only),
36.5 / 2.4 / 31.3 CPU s at tt / ss / ff (at ss every copy trains with a flag, so no bathtub runs; load
about 4). The logic bench's margin cases add about 37 CPU s (tb/README.md). All told about 200 CPU s,
1.7 % of that CI run.

**After the deskew that bounds its codes per UI (measured, model).** The perturbed part alone on the
fits of the CI run of commit 82a7b9a (tests/cases/model_params_{tt,ss,ff}_fit.txt, the same files as that
run's blocks fits), `python3 benches/jiroa_bench.py perturbed tests/cases/model_params_C_fit.txt
$RUNS/ptb_C` on the merged sources; margins in UI (bit, slicer, code of the worst):

| set | tt | ss | ff |
|---|---|---|---|
| delay per code x0.8 | **0.305** (8 even 1) | 0.374 (7 even 6) | 0.378 (9 even 13) |
| delay per code x1.25 | 0.409 (5 even 20) | 0.386 (6 odd 3) | 0.365 (10 odd 6) |
| clock path -150 ps | 0.395 (5 even 7) | 0.382 (12 even 14) | 0.412 (12 even 21) |
| clock path +150 ps | 0.406 (12 even 18) | **0.329** (2 even 23) | **0.358** (3 even 3) |

Every set trained (4,842 to 4,845 word clocks) with no flag and every instant inside its window; the
fit sets are the bus runs' own (timing_margin_ui, in the CI run). The row is met at every corner. The
thinnest set is tt x0.8: about 33 codes per UI there, more than the range's 31 steps, so the deskew's
upper bound (the range covers at least one UI) is wrong by two codes and the middle of its bounds lands
about one code early. The CI run's figures are in the README.
