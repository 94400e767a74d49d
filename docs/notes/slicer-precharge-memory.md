# slicer: weak precharge left a memory of the last decision

**Seen:** during sizing of `sa_slicer` (offset bisection deck `$RUNS/slicer/offset.py`, tt, input
common mode 1.0 V, schematic with trial sizes), the trip point depended on the previous decision: with
the previous cycle preset to the opposite sign the threshold moved by +-5.5 mV. The CLK-to-Q bench
showed a +5 mV input resolving the wrong way after a -50 mV cycle.

**Cause:** the precharge PMOS on the latch outputs OUTA/OUTB had been cut to W = 0.6 um to save clock
load. One output ends each evaluation at 0 V; with about 20 fF on it and roughly 8 kohm of PMOS the
time constant is about 160 ps, so after the 460 ps low phase the node was still tens of mV short of
VDD, on the side of the last decision. That imbalance is a differential initial condition for the next
evaluation.

**Fix:** precharge PMOS on OUTA/OUTB W = 1.5 um and on XP/XN W = 1 um (time constant well under
100 ps). The same bench then gave +-0.4 mV, and after the output-latch fix (see
`slicer-output-latch-memory.md`) +-0.05 mV at tt.
