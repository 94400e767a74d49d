# The lane stopped at its first time step: slicer latches left on their balance point

**Seen.** The lane bench at tt of these sources (the CI run's spec/lane/tt; trained delay code 24)
stopped at its first time step: `doAnalyses: TRAN: Timestep too small; time = 8e-14`, ngspice naming
the aggressor's input node "ao". The operating point had converged. The same failure, at 1e-14, ended a
lane at ff on the one-buffer delay cell ($RUNS/int/lane_ff).

**Measured.** The deck re-run by hand for 2 ns (the run's lane.sp with its start-up file, .tran cut to
2 ns, /tmp copies not kept): with the lane deck's energy breakdown (the victim's grs_tx and this bit's
grs_rx written out with their ammeters, docs/notes/lane-energy-breakdown.md) it fails as in the run;
with the same deck but the two instances left whole it runs. The two operating points differ only in
latches: written out, this bit's slicers and the clock receiver's two dummy slicers (held in
precharge, netlists/grs_rx_clk.spice) sit with Q = QB = 0.73 V (the odd slicer and both dummies) and
0.99 V (the even slicer), their balance points; left whole, every latch is resolved. The circuit is
the same in both; the order of the equations leads Newton to another of the latch's solutions.

**Cause (measured as far as above).** A symmetric latch on its balance point at t = 0, from which the
first time step does not converge; ngspice's node name points elsewhere. `.nodeset` on the latch
outputs did not move the operating point off the balance point; `.ic` did.

**Fix.** The lane deck (benches/jiroa_bench.py, LANE_LATCH_IC) holds the four latches (xrx.qe/qeb,
xrx.qo/qob, xrxc.qde/qdeb, xrxc.qdo/qdob) on one side for the operating point only (`.ic` without
`uic`, released at t = 0); with it the hand run above passes its 2 ns. The slicers resolve on their
first clock edge whatever their start, so no figure depends on the side chosen; the first bytes fill
the pipeline and are not compared. Nothing of the IP changes.
