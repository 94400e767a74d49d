# The lane stopped at its first time step once its deck was written out for the energy breakdown

**Seen.** With the energy breakdown (the victim's grs_tx and this bit's grs_rx written out in the lane
deck, each block on its own 0 V ammeter: docs/notes/lane-energy-breakdown.md) the lane bench of these
sources stopped at its first time step, `doAnalyses: TRAN: Timestep too small; time = 8e-14`, ngspice
naming the aggressor's input node "ao", at tt in one CI run (its spec/lane/tt, delay code 24) while ss
and ff ran; the operating point had converged. The same failure, at 1e-14, ended a lane at ff on the
one-buffer delay cell ($RUNS/int/lane_ff).

**Measured.** Each deck re-run by hand for 1..2 ns (the run's lane.sp with signoff's start-up file,
.tran cut short; copies under /tmp, not kept):
- tt, written out: fails as in the run. The same deck with grs_tx and grs_rx left whole: runs. The two
  operating points differ only in latches: written out, this bit's slicers and the clock receiver's
  two dummy slicers sit with Q = QB = 0.73 V (the even slicer 0.99 V), their balance points; whole,
  every latch is resolved. `.nodeset` on the latch outputs did not move the operating point; `.ic`
  (without uic) did, and the tt deck then ran.
- With that `.ic` in every lane deck the next CI run's lane at ff failed at its first time step
  (1.6e-13) instead, with no latch on its balance point, while tt and ss ran. On that ff deck
  `.options gmin=1e-15` or `rshunt=1e12` ran; on the ss deck `rshunt=1e12` failed.
- The decks with grs_tx and grs_rx whole and no `.ic` ran at tt, ss and ff.

**Cause (supposed).** Not found. The written-out deck is the same circuit; the order of its equations
(and its extra ammeter branches) leaves the start of the transient on the edge of converging, and which
corner fails moves with any small change. No option was found that starts every corner.

**Fix.** The lane deck keeps grs_tx and grs_rx whole, as before the breakdown (benches/jiroa_bench.py
lane()); the breakdown's functions (energy_deck, energy_figures, meas.energy_breakdown) and their tests
stay, and are not run. The lane prints the energy row's figure from its supply ammeters as before, not
the breakdown; docs/notes/lane-energy-breakdown.md has the breakdown of the two lane runs at tt that ran
with it.
