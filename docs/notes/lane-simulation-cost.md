# The lane was too slow to simulate in CI

**Seen.** The first whole lane deck (four full transmitters with their serialisers, the receiver, the
clock path, fifteen other bits' delay cells as transistor loads; about 3,700 MOSFETs) ran 3 ns of
transient in 220 s with ngspice's Sparse solver and a 2 ps step: some 3 hours for the 170 ns that
254 compared bits need. Outside signoff's start-up file (without `set ngbehavior=hsa`) the netlist's
subcircuit expansion alone took 358 s, growing with the square of the number of kit devices
(500 flat MOSFETs 10 s, 1,000 32 s); with `hsa`, as signoff runs it, 33 s.

**Cause.** Matrix factoring with Sparse (117 s of the 3 ns), a largest step held at the 2 ps print
step (ngspice takes TSTEP as the largest step when none is given), and transistors that stood for
parts the lane does not judge.

**Fix.**
- `.options klu` in the lane deck: factoring fell from 117 s to 13 s for the same 3 ns.
- `.tran 8p`: the channel model's pulse stays within about 2 % of its FFT at an 8 ps step
  (channel/README.md gives 0.75 % at 5 ps and 2.3 % at 10 ps).
- The aggressors and the clock lane use the transmitter's driver (`grs_tx_drv`: the same predrivers
  and pumps) fed as the serialiser would feed them; the victim keeps its whole `grs_tx`. The clock
  lane's serialiser would only hold E high and O low.
- The other fifteen bits' delay cells load the clock trunk as one capacitor of their input
  capacitance; this bit's own delay cell, slicers and deserialiser stay transistors.
- 36 bytes (288 bits) instead of 42.
