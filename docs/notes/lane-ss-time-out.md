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

**Cause.** Not found. No time-step or convergence message in the log (lane.log). Measured: the cost at
ss is per time point (above), from the first nanoseconds. Supposed: a node that converges badly at
110 C from the start (a floating or high-impedance node, or a block at the edge of switching); the
blocks that the characterisation runs alone at ss (the clock path with one delay cell, the driver,
the front end, the slicers) do not show it.

**What stands.** The lane's rows at ss give no value in CI until the deck is faster: signoff/pending
lists them with this note. At tt and ff every lane row is met (README).

**Next.** Count the iterations and rejected points at ss against tt over the first 2 ns (ngspice
`rusage` / `.options acct`), then cut the lane into its blocks at ss (transmit side alone: the pad-eye
deck; receiver alone) to find the one that does not converge, and fix it there.
