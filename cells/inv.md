# inv

Static CMOS inverter, `Y = not A`. Ports (netlist order): `A Y VDD VSS`.

## Topology and sizes
One nfet_01v8 (W 0.5 um) and one pfet_01v8 (W 1.2 um), L 0.15 um (minimum), one finger each,
junction areas and perimeters from the kit symbol's formulas.
- Wp / Wn = 2.4 roughly matches the hole / electron drive of the kit's standard-Vt devices, so rise
  and fall delays come out about equal (it buffers data and is the model for the flops' inverters).
- Small: it drives one to four gate inputs locally (the D-input inverters of ser8to2, the input
  buffers of des2to8).
- `Cw_Y` = 1 fF: estimated wire load on Y, about 5 um of metal 1-2 at 0.2 fF/um.

## Figures (schematic, ngspice, decks in $RUNS/dig/)
Delay, 50 % to 50 %, input from a 50 ps PWL edge behind 200 ohm, load four inv inputs (fan-out of
four), deck `tb_gates.tpl`:

| corner | input rise -> Y fall | input fall -> Y rise |
|---|---|---|
| tt 1.8 V 25 C | 59.5 ps | 66.8 ps |
| ss 1.71 V 110 C | 81.9 ps | 73.4 ps |
| ff 1.89 V 0 C | 48.2 ps | 61.4 ps |

Input capacitance (charge from the source on a rising edge / VDD, deck `tb_cin.tpl`, Y loaded with
5 fF): 2.14 fF tt, 2.14 fF ss, 2.19 fF ff.

## Not run
No layout, no extraction, no mismatch or leakage figures.
