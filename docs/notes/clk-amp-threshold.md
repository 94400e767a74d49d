# clk_amp: duty-cycle error from slicing the preamp outputs at an inverter threshold

**Seen.** Prototype decks in $RUNS/clk (schematic-level devices), 1 GHz sine through 2 kohm per side.
1. A complementary self-biased differential amplifier (NMOS and PMOS input pairs sharing their tails)
   driven straight from the preamp: its operating point sat badly (preamp common mode about 0.7 V, its
   output swinging 0.4..1.6 V with a strange phase), so CK came out inverted and late.
2. Preamp (NMOS pair, resistor loads) into plain inverters on each output, weak cross-coupling between the
   two paths: duty 53..56 % and CK, CKB both high for 30..60 ps (not complementary).

**Cause.** Case 2: the first inverter decides at its own threshold (about 0.85 V) while the preamp outputs
sit at 1.0..1.1 V, so each path is high for more than half a period; the weak cross-coupled pair cannot
pull two single-ended decisions together. Case 1: the self-biased pair needs both its NMOS and PMOS
halves conducting, which a 1.3 V input common mode at 1.71 V does not allow; it was dropped.

**Fix.** A differential decision: two five-transistor comparators (NMOS pair, PMOS mirror), one each way,
between the preamp and the inverters, so the edges fall where O1P crosses O1N whatever the common mode.
Then duty 51.0..51.5 % at every corner and input; I1's Wp and I2's Wn were then set so the path's rising
and falling delays match (49.4..50.4 %, CK/CKB crossings within 6 ps, tt/ss/ff, 200/400 mV, 1.0..1.3 V).
