# Where CI's minutes go (the CI run of these sources)

**Measured.** `.ci/run` on a clean clone with an empty HOME, on this machine (8 cores) with no other
run beside it: 80 minutes of wall time and 447.1 CPU-minutes (all children, user + system), make test 541 passed. By stage (the run's own stage lines): build 1 min, tests to 4 min, the front
end's sign-off under a minute, jiroa.toml's spec check 3,599 s, its faults check 955 s. Inside the
spec check, each bench's run folder (wall from its first file to its command.log; CPU where the bench
prints it):

| bench | runs | wall each | CPU |
|---|---|---|---|
| blocks | tt, ss, ff at once | 18.1 .. 18.5 min | not printed (two processes each while the driver and delay decks run beside the fit) |
| lane | tt, ss, ff at once | 35.5 / 34.7 / 33.1 min | 5.28 / 5.18 / 4.84 CPU s a simulated bit |
| offset | 30 samples | 1.5 .. 3.8 min | 71.4 CPU-minutes in all (cpu_s of the samples) |
| flow | one, 6 threads | 34.0 min (2,039 s) | 141.6 CPU-minutes (8,496 s) |
| logic, channel | one each | under a minute | |

The flow is the largest single cost in CPU, then the three lanes (about 26 CPU-minutes each), the
offset samples and the blocks. The wall time is set by the order in which signoff starts the benches:
the flow, the longest bench on threads, ended the spec check some 34 minutes after it started.

**Before and after these sources.** The offset bench's successive-approximation search cut a
sample's trials (5 calibration trials a slicer against 10..21) and its CPU: 71 CPU-minutes for 30
samples here, against about 100 with the linear search and the idle transmitter (the notes of the
previous sources; not measured on one machine state). The flow on 6 threads cost 8,496 CPU seconds
against 4,876 on 3 threads for the smaller logic (flow/README.md's earlier run), for the same result
figure for figure on the logic it was compared on (docs/notes/ci-time-flow-threads.md). The energy
breakdown's ammeters left the lane's cost a bit near 5 CPU seconds.

**Not done.** CI is over 60 minutes and over 150 CPU-minutes; at 447 CPU-minutes it would need at least
224 minutes on a 2-core machine, beyond the 120 it is allowed there: the flow alone is near that budget on 6
threads. A 3-thread flow (less CPU, more wall) and the lane's simulated length are the next places to
look; neither was tried here.
