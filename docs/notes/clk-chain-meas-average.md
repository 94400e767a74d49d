# Clock-path decks: a failed measurement inside an average

**Seen (measured).** A three-line control-language test in $RUNS/clk/proto (ctl.cir: `meas` on a
1 GHz pulse, once on an edge that exists and once, on purpose, on the ninth edge of a three-period run):
the second `meas` failed, and its vector kept the value of the first (1.32 ns); a `let d = tt1*1e12`
after it failed too ("RHS invalid") and left `d` at its earlier value, 1320 ps, which the following
`echo` printed as if it had been measured. So a delay averaged over several cycles in a loop can be
built from a stale value, or from fewer terms than it is divided by, whenever one cycle's edge falls
outside the run or its search window: a figure that looks measured and is not. (A second trap met on
the way: `meas ... when v(a)=...` on a node named `a` fails although the node crosses; node names of
one letter are avoided.)

**Cause.** ngspice keeps a vector that a failed `meas` or `let` would have replaced (also in
../shared/KNOWN.md, the facts about these tools); an `Error:` line goes to the log, but the figure line follows regardless.

**Fix (in benches/blocks/clock_path.cir and benches/blocks/dly_cell.cir).**
- Every measured time is preset to -1 (clock_path.cir) or its vector is cleared with `unlet` before
  the `meas` (dly_cell.cir), so a failed measurement leaves a value that cannot pass as a time.
- An average counts only the cycles whose measurements all exist, and divides by that count; the deck
  prints an `Error:` line whenever fewer than all cycles count, and the bench script stops on any
  `Error` line in the log (benches/jiroa_bench.py, `run_deck`), so no partial mean is ever read.
- Each figure comes from its own measurement names; none is reused across codes without being cleared.
