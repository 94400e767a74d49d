# The lane does not finish at ss within its 55 minutes

**Seen (measured).** `signoff sim signoff/jiroa.toml lane --corner ss --out build/work/me/lane4_ss -j 1`
(schematic): the characterisation (8 CPU minutes) and the logic's training ran (trained codes: trim
0 / 17, delay 6), and the lane deck had run 47 CPU minutes when the bench's 55 minutes ran out; at tt
the same deck takes 25 CPU minutes (4.8 CPU s a simulated bit) and at ff 25. A profile of the deck's
first 20 ns (the same deck, stop time 20 ns, run alone) took 4.0 CPU minutes at tt and more than 12 at
ss, where it was stopped: ss is some three times slower from the start, not only late in the run.

A second profile, the first 2 ns only at ss (stop time 2 ns, run alone on the ss models): 618 CPU s
for 1,040 time points, 0.59 CPU s a point, against 240 CPU s for 3,266 points (0.073 s a point) over
the first 20 ns at tt. The average step at ss there, 1.9 ps, is short but not the main cost: each
point costs eight times as much, so the solver iterates far more (or rejects far more steps) at ss.

Two more 2 ns profiles at ss narrow it down (measured, each run alone):
- the pad-eye check's deck (the lane's transmit side, channel and supply, receivers cut down to their
  front ends): 19.6 CPU s, 312 points: the transmit side is not the cause;
- the lane deck with the odd slicer's trim at code 0 instead of the trained 17 (TRIM4 = 1,
  magnitude 1; all else the same): 84 CPU s, 389 points, against 618 s and 1,040 points.

**Cause (measured in part).** The odd slicer's trained trim code at ss, 17, makes the whole deck slow
from its start: one trim capacitor of sa_slicer switched in (an NMOS capacitor whose gate rides on an
integrating node that falls by the supply every evaluation) costs the solver eight times as much a
time point. Why that code at that corner converges so badly is not found (supposed: the MOS
capacitor's charge model near its threshold at 110 C); tt and ff train trim code 0 and do not meet it,
and the offset bench, which runs every trim code at ss, uses a 20 ps step.

**What stands.** The lane's rows at ss give no value in CI until the deck is faster: signoff/pending
lists them with this note. At tt and ff every lane row is met (README).

**Next.** Run sa_slicer alone at ss with trim code 17 at the lane's 8 ps step and write its K node,
integrating nodes and the trim capacitor's gate charge, to find the device that converges badly, and
fix it in the cell (or the way the kit's MOS capacitor is used); then rerun the lane at ss.
