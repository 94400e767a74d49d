# slicer: first sizing too slow at the low end of the input common mode

**Seen:** CLK-to-Q deck `$RUNS/slicer/delay.py` (inputs behind 1 kohm, CLK 40 ps edges behind
50 ohm, Q/QB each loaded by an inverter and 2 fF), first version of `sa_slicer`: +-5 mV took 382 ps at
tt with the input common mode at 1.0 V (269 ps at 1.3 V), against the slicer's target of under 300 ps at tt.

**Cause:** three things. (1) The standard-Vt input pair (W 4 / L 0.2) had only about 0.45 V of
overdrive at 1.0 V common mode, so the integrating nodes fell slowly (1.8 V to 0.9 V took 110 ps).
(2) The trim capacitors loaded those nodes. (3) The output latch (inverters into a NOR2 SR latch with
series PMOS driving 10 fF) added about 150 ps after the StrongARM had decided.

**Fix:** nfet_01v8_lvt input pair, W 8 / L 0.2 (4 fingers), tail W 8, cross-coupled NMOS W 3, an output
latch of the Nikolic kind (pull-up and pull-down driven separately, weak long-channel keepers), trim
capacitors with a low off-state capacitance. Same deck, final schematic: 237 ps at tt and 299 ps at ss
(1.71 V, 110 C), both at 1.0 V common mode.
