# Logic: the deskew's bounded codes per UI, the middle of the bounds against their harmonic mean (tried, not kept)

**Seen (model, measured).** On a later ss fit (a blocks run of the merged sources) with the delay per
code x1.25, about 20 codes per UI (19.9), every bit showed one closure of 2 codes at codes 12..13 and
passed at every other code (bit 0's pass map in the logic, bit c = code c, read in an earlier run of
the same set: 11111111111111111100111111111111). No
bit showed a pair of like edges, so the deskew bounded U: U_lo = P + F - 1 = 19, U_hi = A1 - A0 = 31,
and took their middle, U = 25. Every bit was placed about 2.5 codes early and the worst margin at
1e-12 was 0.232 UI (bit 8, even slicer, code 1), below the row `timing_margin_perturbed` (0.3 UI).
Run: `python3 benches/jiroa_bench.py perturbed $RUNS/fit2_ss.txt OUT` (two processes at a time),
folder $RUNS/before_fit2_ss (scratch).

**Cause (measured on the figures, worked by hand).** An eye is placed U / 2 codes from its closure and
one code is 1 / U_true UI long, so the placement errs by (U - U_true) / (2 U_true) UI: (25 - 19.9) /
39.8 = 0.128 UI here, all of it taken from the early side.

**Rule tried (a copy of rtl/jiroa_deskew.sv, S_UH; not kept).** Where no pair is measured and U_lo < U_hi, 2 U = round(4 U_lo U_hi /
(U_lo + U_hi)), the harmonic mean of the bounds in half codes (halves up): over U_true in U_lo..U_hi it
makes the relative error of U equal at both bounds, so its worst is the least. No constant; nothing
chosen on a fit. A restoring divider in S_UH: 8 U_lo U_hi + D by shift and add over five clocks
(D = U_lo + U_hi, the rounding term), then six quotient bits against 2 D, one a clock; S_UH takes 14
word clocks instead of 2 (3,503 for the sweep with the defaults). A measured pair and U_lo >= U_hi
keep their rules. tb/unit_deskew_tb.sv's bounded cases are worked again (bounds: U_lo 23, U_hi 31,
2 U = 53; dead_mid: U_lo 11, 2 U = 32) and a case, dead_low, keeps the move off a dead run to its
lower side, which dead_mid no longer shows; 63 checks, 0 failures.

**Figures (model, measured).** The same command on each fit, the middle of the bounds (a copy of
build/tb/jiroa_tb built before the change) / the harmonic mean; worst margin at 1e-12, UI; folders
$RUNS/before_<family>_<corner> and $RUNS/after_<family>_<corner>:

| fits | corner | fit | delay x0.8 | delay x1.25 | clock -150 ps | clock +150 ps |
|---|---|---|---|---|---|---|
| later | tt | 0.394 / 0.411 | 0.308 / 0.292 | 0.402 / 0.402 | 0.406 / 0.380 | 0.402 / 0.402 |
| later | ss | 0.359 / 0.390 | 0.360 / 0.360 | 0.232 / 0.273 | 0.385 / 0.385 | 0.319 / 0.338 |
| later | ff | 0.423 / 0.423 | 0.381 / 0.381 | 0.358 / 0.388 | 0.420 / 0.420 | 0.364 / 0.331 |
| tests/cases | tt | 0.396 / 0.403 | 0.305 / 0.289 | 0.409 / 0.409 | 0.395 / 0.389 | 0.406 / 0.406 |
| tests/cases | ss | 0.366 / 0.398 | 0.373 / 0.355 | 0.386 / 0.386 | 0.382 / 0.382 | 0.329 / 0.334 |
| tests/cases | ff | 0.418 / 0.418 | 0.378 / 0.378 | 0.365 / 0.379 | 0.411 / 0.411 | 0.358 / 0.325 |

("later": the later fits, copied to $RUNS/fit2_{tt,ss,ff}.txt, scratch; "tests/cases":
tests/cases/model_params_{tt,ss,ff}_fit.txt.) The logic bench (`python3 tb/run_logic.py --no-build
--out $RUNS/logic`) gave failures 0 and margin_misses 0 with the harmonic mean.

**The harmonic mean does not lift every set to 0.3 UI.** On later ss x1.25, 2 U = 4 * 19 * 31 / 50 =
47.1: 47, U = 23.5, still 3.6 codes above U_true: the error falls from 0.128 to (23.5 - 19.9) / 39.8 =
0.090 UI, and the margin rises by 0.041 to 0.273 UI, still short of 0.3. On tt x0.8 the margin falls
below 0.3 on both families (0.308 to 0.292, 0.305 to 0.289). There the range is shorter than one UI
(about 33 codes per UI against 31 on the tests/cases fit, rtl/README.md), so U_true lies above U_hi,
outside the bounds, and any U below the middle places the eye farther off: with U_lo = 21 (the
tests/cases fit, rtl/README.md), 2 U = 4 * 21 * 31 / 52 = 50.1: 50, U = 25 against 26, and the
error (U - 33) / 66 grows from 0.106 to 0.121 UI, the 0.016 UI lost (supposed for the later fit,
whose U_lo was not read). The clock +150 ps sets at ff fall by 0.033 on both families. That cause was
not analysed. The worst over the 15 sets: later 0.232 to 0.273, tests/cases 0.305 to 0.289. Nothing
was tuned to these sets. The bounds are too wide for either estimate: an upper bound that holds U_true
when the cell covers less than one UI, or a tighter lower bound, would be needed. Neither was tried.

**Not kept.** The harmonic mean lowers the worst of the fifteen sets on the tests/cases fits (0.305 to
0.289) and three sets fall below 0.3 UI against one with the middle, so the deskew keeps the middle of
the bounds (rtl/jiroa_deskew.sv). With the middle, the later fits' ss x1.25 set stays at 0.232 UI: the row
`timing_margin_perturbed` stands in signoff/pending as not met at ss.

**Why no rule of the logic can close it (argued; docs/notes/logic-deskew-ui-measure.md).** Where the range
shows one closure, every feature of the received data repeats with the UI, so the codes per UI are not
observable and only bounded; on this set the truth (19.9) lies at the lower bound and on tt x0.8 (about
33) above the upper one, so any estimate inside the bounds errs at one of the row's sets. Bit 0 on the
later ss x1.25 set would show its pair of late edges if its first closure lay one code earlier (L1 = 11,
L2 = L1 + U = 30.9 against the last code 31). What would close it is in the circuits: a delay range of
about two UI (more than the 25 ps step allows with 31 steps), or a reference of known length in codes
(a replica cell whose delay is compared with the clock's half period by a sampling flop on two cells at
different codes). Neither is built.
