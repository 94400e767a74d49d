# tx: "Timestep too small" at clock edges in the design benches

**Seen.** Several design runs of the predrivers and pumps stopped with "Timestep too small; ...
timestep = 1.25e-24" at a clock breakpoint (for example exactly 10 ns or 23 ns), naming node ck, ckb or
an inner node of a gate, with `.tran 1p` and either `method=gear` or trap.

**Cause.** Not found in full; it depends on the step: the same decks ran with `.tran 2p` (the lane's
step), with `tmax = 2p`, or with `.option minbreak=1e-14`, and failed at the same time point with other
options (rshunt, reltol, gmin, itl4). It looks like two breakpoints of the PULSE and PWL sources lying
too close together for a 1 ps step.

**Fix.** The benches use `.tran 2p` with the default trap method. benches/blocks/driver_current.cir does
the same; it was run at tt, ss and ff in ngspice's `hsa` compatibility mode (as signoff starts it) with
no error.
