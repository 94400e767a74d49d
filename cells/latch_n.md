# latch_n

D latch, transparent while its clock GN is low and holding while GN is high; no reset.
Ports (netlist order): `D GN Q VDD VSS`. Q = D while GN = 0; Q keeps the value that D had when GN
rose. 12 transistors, all standard-Vt (nfet_01v8 / pfet_01v8), L 0.15 um, junction areas and
perimeters from the kit symbol's formulas.

It is half a flop on the 1 GHz clock: des2to8 passes the even stream through it (GN = CK), so that the
even bit is held from one CK rising edge to the next falling edge and can be sampled on the same
250 MHz phase as the odd bit (netlists/des2to8.spice, docs/notes/dig-ser-des-energy.md).

## Topology
- Local clock: g = not GN (one inverter), so GN sees that inverter, the TG's pfet and the keeper's nfet.
- TG (nfet gate g, pfet gate GN) writes the storage node m from D while GN is low; mb = not m.
- Keeper: a tri-state inverter mb -> m, on while GN is high and tri-stated while the TG writes, so
  the TG never fights it.
- Q = not mb through its own inverter, so an output load never sits on m.

## Sizes and why
- Clock inverter n 0.42 / p 0.64 um: it drives two minimum gates (about 1.5 fF).
- TG n 0.42 / p 0.64 um and the keeper minimum (0.42 um): D comes from an `inv`; the keeper only holds m.
- m inverter n 0.42 / p 0.84 um: it drives the keeper and the output inverter (about 3 fF).
- Output inverter n 0.64 / p 1.5 um (as dff_r's): in des2to8 it drives four dff D inputs (about
  4.7 fF each) and 3 fF of wire, on paths with some 0.3 ns to spare.
- `Cw_Q` = 1 fF: estimated wire load, about 5 um of metal 1-2 at 0.2 fF/um.

## Figures (schematic, ngspice; decks in $RUNS/digi/char and $RUNS/digi/cin, not committed)
GN from a 1 GHz clock, 40 ps edges behind 50 ohm (the latch closes on GN rising); D from 50 ps PWL
edges behind 200 ohm; Q loaded with 5 fF. D to Q: D edges 150..200 ps into the transparent phase.
Setup: the latest D edge before GN rises that Q still holds after the close; hold: the earliest D edge
after GN rises that Q no longer takes (10 ps steps, `char.py`).

| | tt 1.8 V 25 C | ss 1.71 V 110 C | ff 1.89 V 0 C |
|---|---|---|---|
| D -> Q while transparent, rise / fall | 120 / 125 ps | 160 / 162 ps | 94 / 99 ps |
| setup to GN rising, D rising / falling | 50 / 20 ps | 60 / 30 ps | 40 / 20 ps |
| hold after GN rising, D rising / falling | 10 / 10 ps | 10 / 10 ps | 10 / 10 ps |

Input C (charge that the source delivers on a rising edge divided by VDD, `cin.py`, Q loaded with 5 fF):
D (transparent) 4.30 fF tt, 4.50 fF ss, 4.20 fF ff; GN 2.26 fF tt, 2.22 fF ss, 2.33 fF ff.

## Not run
No layout or extraction; no mismatch; no metastability time constant; no supply-current figure of the
cell alone (des2to8's figure includes it).
