# ngspice: `meas ... when v(x)=0` fails on a zero crossing

**Seen.** In the clock-amplifier benches ($RUNS/clk) `meas tran z0 when v(vdf)=0 rise=5` failed
("out of interval") on a node that does cross zero, at every corner; every duty and delay figure built on
it was then missing. (`when v(sp,sn)=...` was refused with "no such vector".)

**Cause.** ngspice's `when` search does not find a crossing of exactly 0 V on this waveform.

**Fix.** The differential source is copied onto a node by a bench-side E source, and the crossing is
searched at 1 uV (`when v(vdf)=1e-6`). Each measured value is used only if its `meas` succeeded: a failed
`meas` leaves no new value (or keeps an old one), so the benches give every measurement its own name,
or destroy the vectors after each use, and a missing one stops the run with an error.
