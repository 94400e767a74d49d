# CI time: second processes only where the machine has room, and the clock-path decks at 8 ps

**Why.** CI must stay under an hour. On this machine it took 69 to 74 minutes before the front end was
drawn (signoff's spec check 45 to 49 minutes, its faults check 20 to 22, which reruns the blocks bench
at three corners for the circuit fault `rxfe-term-mult`); the extracted front end made every lane
transient about 8 % more costly (cpu_s_per_bit 6.03 against 5.59 at tt, in runs with the same load
beside them).

**What was done.**
- The clock-path and delay-cell decks (benches/blocks/clock_path.cir, dly_cell.cir), the longest of
  the characterisation and of the blocks bench, run at an 8 ps largest step instead of 5 ps, as the
  lane deck does: against 5 ps every delay moved by under 1.4 ps and the delay cell's range by under
  0.2 ps; the analysis time fell by 27 % (the decks' comments give the runs). In sign-off, delay_step
  went from 19.29 to 19.41 ps at tt, every other blocks figure stayed as it was (schematic front end,
  $RUNS/b8/blocks_tt against $RUNS/base/blocks_tt).
- A deck that needs no other's figures may run in a second process (benches/spice.py Beside), but
  only where the machine has room when it is about to start: no more other runnable tasks than cores,
  counted from /proc/loadavg's instant RUNNABLE field (spare_cores). The earlier attempt started the
  second processes unconditionally, and 17 processes on 8 cores made offset runs time out
  (docs/notes/ci-beside-offset-time-out.md). The lane, the longest run, always runs its clock-path
  decks beside; the blocks bench asks first. In the spec check the blocks benches then find the
  machine full and run in one process; in the faults check, where only the three blocks runs and the
  logic fault run, they take three processes each. The offset runs' time-out went from 6 to 10
  minutes for the first minutes of the spec check, when the lanes' second processes share the cores.
- `.ci/run` builds with `make -j` (2 minutes to 1 on this machine, measured on fresh clones).

**Measured, CI on a clean clone with an empty HOME (this machine).** With the 8 ps step and the
second processes on an idle core only (a core left over after the others): 59.4 minutes, SIGNOFF
OPEN, both faults of jiroa.toml caught; spec check 2577 s (the lane's characterisation 9.7 minutes,
its transient 31.9 minutes at tt), faults check 768 s. In the faults check the ff run of the blocks
bench found no idle core when its clock path was to start and ran it after its other decks: 12.7
minutes against 8.5 at ss. The rule was then widened to "no more other runnable tasks than cores"
(so at most two processes more than cores, for a while), and the build made parallel.

**Then (measured, the next CI on a clean clone).** 58.8 minutes: the faults check fell to 626 s (every
blocks run's clock path beside), but the spec check rose to 2735 s. Two of the three blocks runs of the
spec check had found room for their driver-current and delay-cell decks (their first look, about 20 s
after their start) before the lanes had started their own second processes, which waited for the
lanes' front-end decks (ss and ff: driver_current ended at 00:53:57 and 00:54:01, during their
characterisation; tt's at 01:07:51, after it); the lanes' clock path then took 11.0 minutes instead
of 9.7 and their transients 33.7 instead of 31.9. Cause: the order of the looks. Fix: the lane, which
always runs its clock path beside, starts it at once, before its front-end decks, so that every
other run's first look sees it.

**Last (measured, CI on a clean clone of the sources as submitted).** 58.1 minutes: spec check 2620 s
(the lanes' clock path 10.4 minutes, started at once, and their transients about 32 minutes; no blocks
run of the spec check took a second process), faults check 698 s, SIGNOFF OPEN with only the pending
rows failing, both faults of jiroa.toml and the layout fault caught, SIGNOFF PASS on grs_rx_fe.toml.
That is close to the hour: the lane (characterisation about 10 minutes under the load of the other
runs, transient about 32) is the spec check's critical path, and the faults check must wait for it.
Not tried: a shorter clock-path deck (fewer nanoseconds a code), which would move the fits and needs
every lane run again.
