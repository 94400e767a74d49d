# Lane: the clock edge sits early of its window's middle by the slicer's aperture delay

**Seen (measured, schematic with the extracted front end).** The lane on the codes that the bounding
deskew trained (`signoff sim signoff/jiroa.toml lane --corner C --out $RUNS/lane_C -j 1` on the merged
sources, before the CI run) prints `sampling_centre_error_ps` 38 / 62 / 21 ps at tt / ss / ff (the even
slicer; odd 32 / 57.5 / 16), `sampling_margin` 0.400 / 0.338 / 0.440 UI, and the model on the same codes
and stimulus 36.5 / 60 / 16 ps: the model agrees with the transistors within 1.5 / 2 / 5 ps
(`model_sampling_centre_shift_*_ps`; docs/notes/lane-model-centre-offset.md), and the trained code is the
model's own best code for bit 7 at tt (24) and one code from it at ss and ff (5 against 6, 11 against 10).

**Cause (measured).** The lane's margins are measured, as the locked row `sampling_margin` reads, from
each slicer's clock edge to the ends of the window in which the front end's output has the sign of the
bit sent. A StrongARM slicer decides on its input seen through an aperture that lies after its clock
edge: the slicer's aperture bench (benches/characterise.py, char_slc_aperture) puts its centre
`slc_aperture_s` = 31.3 / 45.4 / 22.6 ps after the clock's rising VDD/2 at tt / ss / ff. The deskew
places the decision instant (the model samples through that aperture) in the middle of the eye, so the
clock edge sits an aperture early of the window's middle. Less the aperture, the lane's decision
instants sit 6.7 / 16.6 / -1.6 ps (even) and 0.7 / 12.1 / -6.6 ps (odd) from their windows' middles
(positive: early): at most 16.6 ps, the rest being the deskew's half-code rounding and, at ss, the bounded
codes per UI.

**What is done.** The lane prints both: `sampling_centre_error_ps` from the clock edge, as its margins
are, and `sampling_centre_error_decision_ps` (with `slc_aperture_ps` and each slicer's
`sampling_centre_decision_*_ps`), the same less the fit's aperture delay (meas.decision_centre_error,
tests/test_meas.py). The deskew is not moved to centre the clock edge: that would put every decision an
aperture (0.05 to 0.09 UI) late of the eye's middle, which costs the model's timing margins at 1e-12
(timing_margin, timing_margin_perturbed) as much as it adds to the clock-edge figure. So
`sampling_margin`, read from the clock edge, stays below the eye's half-width by about the aperture:
0.400 and 0.338 UI at tt and ss against the 0.42 UI aimed at; 0.440 at ff.
