# The deskew's loss against the best live code: the delay cell's code-to-time map, not the contour

**Seen (measured).** On the fits of run R (docs/notes/ci-time-minutes.md) and on perturbed copies of them,
the trained codes leave margin behind against the best live code of each bit (the blocks bench's
`timing_margin_loss_<set>_ui`, benches/meas.py `code_margins`: the margin at 1e-12, 2 ps rms jitter and
1 mV rms noise, from the bathtubs at the trained codes moved along the set's own delay tables). From
`python3 benches/jiroa_bench.py perturbed` on run R's ss fit: 0.043 UI on the fit, 0.045 / 0.033 /
0.010 / 0.101 on the delay x0.8 / x1.25 and clock -150 / +150 ps copies; the bench's own sets 0.078
(x0.7, whose range is 0.88 UI), 0.012 (x0.9), 0.093 (x1.1), 0.059 (x1.4), 0.043 (clock -300 ps),
0.031 (+300 ps). On the fit, bits 5, 6 and 12 sit 0.7 to 0.8 code early of their 1e-12 window's
middle (5.14, 4.18, 5.92 codes; trained 4, 4, 5 with the middle at 4.35 placed).

**Not the contour (measured).** A dwell of 64 words a code sees the window at an error rate near 1e-3.
Its middle against the 1e-12 window's middle on run R's bathtubs (`make deskew-study RUN=<clone>`,
table 1, the largest over 16 bits and both slicers): at BER 1e-2 / 1e-3 / 1e-4 / 1e-6, tt 0.0009 /
0.0007 / 0.0005 / 0.0002 UI, ss 0.0015 / 0.0011 / 0.0008 / 0.0004, ff 0.0007 / 0.0005 / 0.0003 /
0.0001. The eye's walls fall from 1e-3 to 1e-12 within 11 to 14 ps on both sides alike, so a placement
on the 1e-12 contour (two dwells and a Q-scale extrapolation of each wall) would move the instant by
under a picosecond: it is not built, and the deskew keeps its single dwell.

**The cause (measured, on a model of the placement).** The loop sees pass and fail per code, so it
places in codes; the loss is set by how codes map onto time. `make deskew-study` places every bit
three ways from the window that 64 words see (its walls at the sub-code crossing of 1e-3, so that
rounding to whole codes is not what is measured) and prints the worst bit's loss (table 2):

| corner | set | code-to-time map known | codes per UI known | codes per UI bounded (the logic's rule) |
|---|---|---|---|---|
| tt | fit | 0.000 | 0.020 | 0.040 |
| tt | delay x0.8 | 0.000 | 0.016 | 0.120 |
| ss | fit | 0.014 | 0.043 | 0.043 |
| ss | delay x1.25 | 0.013 | 0.036 | 0.056 |
| ss | delay x1.1 | 0.015 | 0.047 | 0.093 |
| ff | delay x1.25 | 0.020 | 0.020 | 0.086 |
| ff | clock +150 ps | 0.007 | 0.024 | 0.093 |
| ff | delay x1.4 | 0.007 | 0.007 | 0.097 |

With the map known (the middle taken in time through the set's own table) every set but one is
within 0.03 UI (tt clock -150 ps 0.037). With the mean codes per UI known but the map taken as linear,
ss loses 0.03 to 0.047 UI on most sets: the cell's steps at ss run from 21.5 ps in the middle of the
range to 17.5 ps at its top (run R's fit), so half a UI from a closure is 11.6 codes on one side and
up to 13 on the other. With the codes per UI bounded, as the loop must when no bit shows two like
edges (U_lo = P + F - 1, U_hi the range; docs/notes/logic-deskew-ui-measure.md), the loss reaches
0.09 to 0.12 UI where the bounds are far apart. The range holds 1.2 to 1.3 UI, so a bit shows a pair
only when its first edge lies in the first 0.2 to 0.3 UI of the range; nothing else the loop can
count is spaced by a known time: every other feature of the data repeats with the UI.

**Fix (supposed, not built).** The loop needs the cell's code-to-time map: a delay range of two UI
or more at every corner (every bit then shows two closures, whose spacing is one UI, and the map's
scale is measured at every bit), or a delay line whose steps are set against the forwarded clock's
period (a replica locked to it). Both are changes to the delay cell and its clock path, not to the
logic. Until then the project's aim of 0.03 UI (`timing_margin_loss`, signoff/jiroa.toml) is not met
at every corner and set, and stands in signoff/pending.
