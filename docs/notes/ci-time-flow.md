# CI time with the logic's flow: 72 minutes, the flow the spec check's critical path

**Measured (the CI run of these sources: `.ci/run` on a clean clone with an empty HOME, this machine,
8 cores).** 72 minutes of wall time and 296 CPU-minutes (all of .ci/run's children, user + system, as
.ci/run now prints them): install and build 1 minute, `make test` 1.5, signoff/grs_rx_fe.toml 2 (its
faults 3 s), signoff/jiroa.toml 70: its spec check 3,612 s and its faults check 574 s. The last CI
before the flow and the AMI kit took 58 minutes (spec check 2,620 s, faults 698 s;
docs/notes/ci-time-spare-cores.md).

**Where the spec check's hour went** (the start and end times of each bench's run folder in that
run's build/signoff/jiroa/spec): signoff started the three blocks runs, the three lanes, the channel
and the first two offset samples at once; the offset samples ran two at a time after that; the two
benches that simulate no corner, `logic` and `flow`, started only when the last offset sample had
ended, 24 minutes in. The lanes ended 29 minutes in (their transients ran with less load beside them
than in the last CI: 3.2..3.4 CPU s a bit against 5.5..6.0). The flow (3 threads) then ran 36 minutes
beside little else (2,164 s wall, 5,545 CPU s; 25 minutes alone on an idle machine), and ended the
spec check at 60 minutes. So the flow is now the critical path by about 31 minutes, and it started
late rather than ran long.

**Not done here, and why.** Three changes would shorten it, none tried in this checkout:
- Start the flow first. The order in which signoff takes the benches is its own (the no-corner
  benches came last although `flow` is declared before `offset` in signoff/jiroa.toml); nothing in the
  configuration was found to change it.
- More threads for the flow (its `--cores`, NUM_CORES of ORFS): when it starts, five cores are idle.
  The routed result may depend on the thread count, and the slow corner's setup slack is +0.059 ns:
  a change needs its own flow run before CI.
- A routing-friendlier floorplan: the detailed route's first pass leaves about 11,000 violations
  (mostly met1 shorts near the 1,114 pins) that its later passes and five rounds of antenna repair
  clear; that is about 1,000 s of the 1,481 s of the flow alone.
On a 2-core machine the spec check's CPU (about 280 CPU-minutes) alone takes over two hours, past
CI's limit there: the CPU cut to 150 CPU-minutes is open work.

**A second CI run (the final code, the same figures).** 56 minutes and 259 CPU-minutes: spec check
2,656 s, faults check 546 s. The flow was the same bench; it started earlier in that run, so the
spec check took 44 minutes instead of 60. When signoff starts it is not set by this project.
