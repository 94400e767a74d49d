# Dividers without reset: the DC operating point can sit on a latch's metastable point

**Seen.** `netlists/clkdiv.spice` has no reset input. Its bench (`$RUNS/dig/tb_clkdiv.tpl`,
CK 1 GHz, 40 ps edges behind 50 ohm, 15 fF on CK250 and CK125, transient from ngspice's DC
operating point, schematic) was run with CK starting low and starting high (`tb_clkdiv_hi.tpl`) at
tt, ss and ff. In five of the six runs the operating point had every latch at a rail. At ff with CK
starting high, the master latch of the first counter flop (xf0) sat at its metastable point
(m = 0.86 V, m2 = 0.83 V with VDD = 1.89 V) and its Q at 1.57 V.

**Why it does no harm here.** A master latch only holds while CK is high; at the first CK low half
its transmission gate writes it from D, which came from the other flop at a rail. The same holds
for a slave latch at the first CK high half. So a metastable DC state lasts until the first
opening of that latch, before any divided edge depends on it: in that run CK250 stayed high until
its first regular fall and from then on had 4.000 ns periods; CK125 8.000 ns. In all six runs the
outputs showed no short level (the shortest level from t = 0 on is the first, partial one) and
spent only the normal edge time between 20 % and 80 % of VDD.

**What a bench needs.** Nothing: no `.ic` is needed. The divider of des2to8 (a Johnson counter, all
four states on its cycle) starts the same way; its bench also starts from the DC point.
A state of the 2-flop Johnson counter is always on the divide cycle, so whatever state it wakes in,
it divides by 4; the divide-by-8 flop toggles from any state.
