# A second ngspice process inside the benches made the offset bench time out in CI

**Tried.** To shorten CI (74 minutes on this machine: spec 2930 s, then signoff's faults check 1296 s,
which reruns the blocks bench at three corners for the circuit fault), the characterisation ran its
clock-path decks in a second process beside the driver, front-end and slicer decks, and the blocks
bench ran its own decks (driver current, return loss, delay cell) beside the characterisation. Alone,
`signoff sim signoff/jiroa.toml blocks --corner tt -j 1` then took 10 minutes with the same figures
(28 minutes before, under the load of five other runs).

**Seen (measured), CI on a clean clone.** 65.7 minutes, `SIGNOFF FAIL`: the faults check took 788 s
instead of 1296 s, the spec check 2934 s instead of 2930 s, and 4 of the 30 offset runs (tt sample 1
among them) had not finished within the offset bench's 6 minutes. Six minutes after the start, 17
ngspice processes ran on the 8 cores (6 clock-path decks, 6 slicer-trim decks, 3 driver-current decks,
2 offset decks; `ps`), where signoff had started 8 bench runs of one process each. The lanes'
characterisation took 17 minutes instead of 16, so the lanes, the critical path, gained nothing; the
offset runs, which take up to 274 s in a CI run without the second processes, ran past 360 s.

**Cause (measured).** signoff schedules one core a bench run; the second processes oversubscribed the
machine while every core was already taken, and slowed the runs beside them past their time-outs.

**Fix.** Reverted: every bench runs one ngspice at a time again, as in the CI run that passed. A
second process pays only where cores are idle (signoff's faults check); it would need the bench to know
that, which it should not.
