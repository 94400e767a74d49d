# dff_r: slow clock-to-Q from charge sharing at the slave input

**Seen.** First sizing of `cells/dff_r.sch` (NAND pull-ups 0.64 um, TG2 0.42 um, output inverters
n 0.5 / p 1.2): clock-to-Q fall was 252 ps at tt and 350 ps at ss (1.71 V, 110 C), rise 181 / 243 ps
(bench `$RUNS/dig/dff_char.tpl`, Q loaded with 5 fF, schematic). A probe of the inner nets
(`dff_int.tpl`, tt) showed why: when TG2 opens, the master output m2 (held high by one 0.64 um pfet of
the NAND) drops from 1.80 V to 1.38 V as it shares its charge with the slave node s, and s then
climbs slowly (0.45 V 76 ps after CK, 1.0 V at 126 ps), so the Q inverter switches late.

**Cause.** The NAND that drives the slave through TG2 was sized like a gate that drives one input,
but it charges s, whose load is the NOR, the keeper and the Q inverter (about 5 fF).

**Fix.** NAND pfets and nfets 1.5 um, TG2 n 1.0 / p 1.5 um, clock inverters n 0.64 / p 1.26 um,
NOR n 0.64 / p 1.5 um, output inverters n 0.64 / p 1.5 um. Clock-to-Q became 148 / 171 ps (rise /
fall) at tt and 189 / 223 ps at ss; setup grew from 20..40 ps to 40..70 ps, which the blocks can
afford (their tightest flop-to-flop path has half a period, 500 ps).
