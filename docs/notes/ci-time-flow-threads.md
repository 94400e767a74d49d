# The flow on 6 threads: the same routed result, started on idle cores

**Why.** In CI signoff starts the two benches that simulate no corner (`logic`, `flow`) only after the
corner benches have been taken up, and the flow is then the spec check's critical path: in the CI run
of the earlier sources it ran 36 minutes on 3 threads while five of the eight cores stood idle
(docs/notes/ci-time-flow.md).

**Measured.** `python3 flow/run_flow.py --work FLOW6 --cores 6` (FLOW6 a run folder outside the checkout; this checkout's sources
for flow/ and rtl/, niced, beside three other design runs that kept the machine at a load of 12..20 on
its 8 cores): `python3 flow/flow_bench.py --no-run --work` on that folder prints the same figures as
the CI run's 3-thread flow, to the last digit printed: setup / hold slack +0.0592 / +0.2699 ns at the
slow corner and +1.9876 / +0.0774 ns at the fast corner, 0 route and 0 antenna violations, 15,621
cells, 2,684 flops, 168,960.8 um2. Wall 3,695 s and 8,040 CPU s there, which say nothing of the time
on idle cores (the run was niced under a full machine); the CI run will.

**Change.** flow/run_flow.py's CORES = 6 is the thread count of the flow bench and of `make flow`.
On a machine with fewer cores the threads share them; the figures do not depend on it (3 and 6 gave
the same), only the time does.
