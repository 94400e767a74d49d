# slicer: output latch loading the StrongARM outputs made a state-dependent offset

**Seen:** offset bisection deck `$RUNS/slicer/offset.py` (tt, 1.15 V common mode, schematic):
the trip point was +-1.1 mV apart depending on the previous decision, with precharge already strong.
Shrinking the output-latch pull-up PMOS (W 2 -> 1 um) halved it, which pointed at that device.

**Cause:** in the first Nikolic-style output latch the Q pull-up PMOS had its gate on the StrongARM
output OUTA itself. During evaluation both OUTA and OUTB dip together by about |Vtp| before they part;
the PMOS on the side whose Q is low starts to conduct and its drain (Q) moves, while on the other side
Q is already high and does not. The Miller charge through Cgd therefore loads only one side, and which
side depends on the decision held from the previous cycle: a memory (hysteresis) in the threshold.
(A NOR latch fed from inverters avoided this but was too slow: 380 ps at 5 mV, tt, 1.0 V common mode.)

**Fix:** the StrongARM outputs now drive only two equal inverters (DA, DB), whose outputs are 0 in every
precharge whatever Q holds. A second pair of inverters (NA, NB) gives the active-low pull-up drive, so
no device whose drain carries the held state hangs on OUTA/OUTB. Same deck: +-0.05 mV at that
sizing (+-0.25 mV at tt and +-0.84 mV at ss in the final trim sweeps). The extra inverter stage costs
about 30 ps: CLK-to-Q at 5 mV went from 216 to 243 ps (tt, 1.0 V common mode, `delay.py`, with the
NA/NB inverters and pull-ups resized), still inside the 300 ps limit.
