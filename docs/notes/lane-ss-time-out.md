# The lane does not finish at ss within its 55 minutes

**Seen (measured).** `signoff sim signoff/jiroa.toml lane --corner ss --out build/work/me/lane4_ss -j 1`
(schematic): the characterisation (8 CPU minutes) and the logic's training ran (trained codes: trim
0 / 17, delay 6), and the lane deck had run 47 CPU minutes when the bench's 55 minutes ran out; at tt
the same deck takes 25 CPU minutes (4.8 CPU s a simulated bit) and at ff 25. A profile of the deck's
first 20 ns (the same deck, stop time 20 ns, run alone) took 4.0 CPU minutes at tt and more than 12 at
ss, where it was stopped: ss is some three times slower from the start, not only late in the run.

**Cause.** Not found: no time-step or convergence message in the log (lane.log), and the deck
writes no progress. Supposed: slower edges and 110 C leakage give the solver many more time points;
the number of accepted points at ss is not yet counted.

**What stands.** The lane's rows at ss give no value in CI until the deck is faster: signoff/pending
lists them with this note. At tt and ff every lane row is met (README).

**Next.** Count accepted and rejected time points at ss against tt over the first 20 ns (ngspice
`rusage` / `.options acct`), then try what cuts them without moving the eye or the margins: ngspice's
`trtol`, `method=gear`, fewer bytes (36 sent, 254 compared needed).
