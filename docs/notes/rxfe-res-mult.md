# rxfe: parallel poly resistors, the fixed-width subcircuit ignores `m`

**Seen:** a probe deck in the front end's run folder ($RUNS/rxfe/r_probe.cir, tt) gave 185.9 ohm for
`sky130_fd_pr__res_high_po_5p73 L=2 mult=4 m=4` — the value of one unit, not a quarter of it. The same
instance with only `m=4` gave 46.5 ohm, and so did the generic `sky130_fd_pr__res_high_po W=5.73 L=2 mult=4 m=4`.

**Cause:** in ngspice 45 the legacy fixed-width wrappers (`res_high_po_0p35` … `_5p73` in the kit's
`rescap/sky130_fd_pr__model__res.model.spice`) take `mult` as a subcircuit parameter and do not multiply
by it, and with `mult=` given, `m=` on the instance was not applied either. The xschem symbols of the
fixed-width resistors write both `mult=@mult m=@mult`, so a schematic with mult > 1 on them simulates
one unit.

**Fix:** grs_rx_fe uses the generic `res_high_po.sym` (W = 5.73 or 1.41, the fixed layout widths) for every
resistor; its netlist line `... W=5.73 L=3.18 mult=4 m=4` gives four units in parallel (63.2 ohm at tt,
checked by $RUNS/rxfe/r_probe2.tpl at tt, ss with res high, ff with res low).
