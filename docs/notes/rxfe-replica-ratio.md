# rxfe: replica load ratio, first try put the common-gate pair in triode

**Seen:** the first exploratory front end ($RUNS/rxfe/fe_x.spice, tt) had the replica's drain
resistor equal to one load unit (1.2 kohm) with the replica device at 1/4 of the pair. The operating
point gave VB = 1.28 V and OUTP/OUTN at 0.25/0.29 V: the pair in triode, gain 0.7.

**Cause:** with the replica diode-connected, VB = VDD - I_rep R_B and each CG device carries k I_rep
(k = 4), so the output sits at VDD - k I_rep R_L = VDD - (k R_L / R_B)(VDD - VB). With R_B = R_L the
pair's drop is four times the replica's: the outputs fall below the gate.

**Fix:** R_B = 6 R_L (six load units in series, RB1..RB6), so the outputs sit at VDD - (2/3)(VDD - VB):
1.21 V tt, 1.16 V ss, 1.26 V ff (DC, LINE open; $RUNS/rxfe/dc.tpl). Five units were tried
(1.13 / 1.08 / 1.16 V) and left: in the PRBS7 bench (source behind 50 ohm) the mean output level
falls about 50 mV below the DC value (about 40 mV of it from the bench source's DC path, see
rxfe-offset-source.md, the rest because the square-law swing is larger downwards), which brought the
slow corner's mean to 1.03 V, at the edge of the 1.0..1.3 V range.
