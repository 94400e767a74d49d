# The 7-bit slicer's later aperture moves the perturbed training at ss above 0.3 UI (not a fix of its cause)

**Seen (model, measured).** With the 7-bit slicer (cells/sa_slicer.md) the blocks bench's row
`timing_margin_perturbed` (at least 0.3 UI) reads 0.3081 / 0.3521 / 0.3607 UI at tt / ss / ff, against
0.3095 / 0.2231 / 0.3481 UI in CI run N (the 5-bit slicer; the row stood in signoff/pending as missed
at ss). At ss the set of the delay per code x1.25 now trains bit 13's odd slicer to code 22 with a
margin of 0.356 UI (early 0.488, late 0.356), where run N's trained bit 8 to code 1 (early 0.223); the
worst set at ss is now x0.8 (0.352 UI). The row timing_margin is 0.3827 / 0.3627 / 0.4192 UI (run N
0.3959 / 0.3389 / 0.4185). Runs: `signoff sim signoff/jiroa.toml blocks --corner C --out
$RUNS/trim_blk_C -j 1` of this checkout; run N's figures from its per-corner command.log.

**Cause (model, measured in part).** The fitted slicer aperture (`fit_slc_aperture_s`, the sampling
instant after the clock edge) is 67.1 ps at ss against 44.8 ps in run N: the 7-bit slicer's integrating
nodes start at VDD (docs/notes/slicer-trim-bank-precharge.md) and take longer to decide. Every bit's
sampling instant moves 22 ps later against the same delay range, so the x1.25 set's eye no longer sits
where the deskew loop's codes per UI were only bounded (docs/notes/logic-deskew-harmonic-u.md). That the
move, not a change of the loop, lifts the margin is supposed from the figures above; the bathtubs of
the two runs were not compared bit by bit.

**Consequence.** The row leaves signoff/pending (met at every corner in these runs). The loop's own
weakness at the lower bound of the codes per UI is not mended: another shift of the eye may bring it
back. The lane bench (transistors) with the 7-bit slicer was run at ss only: its sampling_margin falls
to 0.294 UI, under the row's 0.3 (docs/notes/lane-sampling-margin-ss-7bit-slicer.md).

**With the faster slicer sizes** (measured; docs/notes/slicer-speed-7bit-tail-pair.md; `signoff sim
signoff/jiroa.toml blocks --corner C --out $RUNS/trim2_blk_C -j 1`): the row reads 0.3072 / 0.3009 /
0.3535 UI at tt / ss / ff, met at every corner, but at ss only 0.001 UI inside it. The fitted instant at
ss is 53.6 ps (between run N's 44.8 and the first 7-bit sizing's 67.1 ps), and the worst set at ss is now
the clock moved 150 ps later (bit 2's odd slicer at code 23; x0.8 0.352, x1.25 0.369, clock 150 ps
earlier 0.386 UI). The loop's weakness described above stays: the row follows the slicer's sampling
instant and may be missed again by the next shift of it.
