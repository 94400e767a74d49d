# slicer: trim capacitors in the off state made code +0 and code -0 differ

**Seen:** trim sweep with the offset bisection deck (`$RUNS/slicer/offset.py`, schematic): with
the first trim drive, code +0 (TRIM4 = 0) tripped at +1.77 mV and code -0 (TRIM4 = 1, magnitude 0) at
-1.77 mV at tt, 1.15 V common mode, while codes +1 and -1 were +-1.5 mV: the characteristic was not
monotonic around zero.

**Cause:** each trim capacitor is an NMOS whose gate sits on the integrating node (XP or XN) and whose
source/drain node K sets its state (K = 0: capacitor in). K was the output of a NAND2 of the bit and
the side select. In the off state the NAND holds K at VDD through one PMOS or through two in
parallel, depending on which input is low, so the two sides were held with different stiffness. X
falls by 1.8 V in every evaluation and couples into K through the overlap and depletion capacitance;
a softly held K follows X and hides part of that capacitance, so the off-state load differed between
the sides. (An earlier version left K floating in the off state and carried charge from cycle to cycle.)

**Fix:** first the NAND pull-ups were made W 1 um scaled with the bit weight, which brought the
+0/-0 split down to +-0.38 mV at 1.15 V but still +-0.77 mV at 1.3 V. Then each K got its own
inverter (NMOS W 0.42, PMOS W 1, both mult 2^k) fed by a NOR2 of the inverted bit and the inverted
side select, so K is driven the same way in every off state. Same deck, tt, 1.3 V: code +0 and
code -0 both trip at 0.000 mV (the bisection resolves 0.03 mV).
