# The deskew centred a cut eye early: sampling margin 0.28 UI at tt

**Seen.** The lane at tt on the trained codes (`signoff sim signoff/jiroa.toml lane --corner tt --out
$RUNS/me/lane_tt -j 1`, schematic) carried PRBS7 with no error but printed
`sampling_margin_ui = 0.28` (the row asks at least 0.3): with delay code 21 the even slicer had 140 ps
of margin on its early side and 327 ps on its late side, the odd one 157 / 310 ps. Its clock edge sat
about 93 ps before the middle of the window in which the front end's output has the sign of the bit.
At ff ($RUNS/me/lane_ff, code 11) the same figures were 212 / 268 and 222 / 260 ps (0.424 UI).

**What was measured.**
- The model's timing is not the cause. From the lane's own waveforms (lane_pads.txt: v(rck) - v(gret);
  lane_rx.txt: v(xrx.ckd), v(xrx.ckdb)) the clock pad's rising crossing to CKD's rising edge is
  1481 ps at tt and 1037 ps at ff; the model's `clk_ckd_delay_s + dly_delay_s[code]` gives 1479 and
  1036 ps. The pad eye's best sampling delay is 758 ps in the transistors and 753 ps in the model
  (tt; 742 and 734 ps at ff).
- The logic's choice is. On the tt fit the model's worst-case margin (`Bus::worst_margin`, both
  slicers) passes at codes 0..8 and 11..31 and fails only at 9..10: the eye is 0.9 UI wide, the range
  (571 ps, 1.14 UI) is less than one UI plus an eye, and the eye that starts at code 11 goes on past
  code 31. The deskew took the middle of the longest passing run, 11..31, which is code 21, while the
  margin is largest at code 26 (389 mV against 327 mV at 21). The transistors' window (early edge
  140 ps before code 21, late edge 327 ps after it) is centred near code 26 too.
- The code of largest margin is not the middle of the eye: with the channel's post-cursor tail the
  margin rises slowly after the eye's early edge and falls fast before its late edge. On the tt fit
  it peaks 15 codes (277 ps) after the first passing code; on tests/cases/model_params_tt.txt, whose
  eye is cut by the range's start instead, 8 codes (156 ps) before the last one.

**Cause (measured).** The deskew's rule, the middle of the longest run, is right only for a run
that lies inside the range. With a range of 1.07..1.3 UI an eye can be cut by an end of the range
at any corner, and the middle of what is left of it is early (or late) by up to half of what is cut.
The old comment in rtl/jiroa_deskew.sv said that a cut eye appears whole inside the range; it does
not (that would need one UI plus an eye, about 1.9 UI).

**Fix.** rtl/jiroa_deskew.sv: from a run cut by the range's end, the code EARLY_TO_BEST = 14 codes
after its early edge; from a run cut by its start, BEST_TO_LATE = 8 codes before its late edge; from
a run inside the range, 5/8 of the way through it (where the margin peaks); each at least as far as
that share of the run, within the range. The model's own best code (`Bus::best_dly`, which the logic
bench holds the logic to within one step) is now the passing code of the largest margin, not the
middle of the passing run. On the tt and ff fits above the logic then chooses 25 (model best 26) and
15 (model best 15); tb/unit_deskew_tb.sv checks the rule on cut and whole runs. The lane runs on the
new codes are in the README's results.
