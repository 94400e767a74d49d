# nor2

Static CMOS two-input NOR, `Y = not (A or B)`. Ports: `A B Y VDD VSS`.

## Topology and sizes
Pull-up: two pfet_01v8 in series, 2.5 um each (MP1 gate A next to VDD, MP2 gate B next to Y);
pull-down: two nfet_01v8 in parallel, 0.84 um each; L 0.15 um.
- The series pair acts as one 1.25 um pfet; against one 0.84 um nfet that gives rise and fall in the
  same range (the rise is the slower edge, as the table shows).
- Sized for its use as the load-select decoder of ser8to2 (`lo`, `le`): it drives the select inputs
  of four mux2 (about 16 fF with wire) on a full-period path, so 100..150 ps is ample.
- `Cw_Y` = 3 fF: estimated wire load, about 15 um of metal 1-2 (the select line runs past four
  mux cells).

## Figures (schematic, decks in $RUNS/dig/)
Delay with four mux2 select inputs as load, the other input low, deck `tb_gates.tpl`:

| corner | A rise -> Y fall | A fall -> Y rise | B rise -> Y fall | B fall -> Y rise |
|---|---|---|---|---|
| tt | 77.7 ps | 132.5 ps | 66.7 ps | 118.2 ps |
| ss | 106.0 ps | 149.0 ps | 89.1 ps | 131.8 ps |
| ff | 64.0 ps | 115.5 ps | 55.4 ps | 102.7 ps |

Input capacitance of A (`tb_cin.tpl`, B low, Y loaded with 15 fF): 4.03 fF tt, 4.06 fF ss, 4.14 fF ff.

## Not run
No layout, no extraction, no mismatch. Input B's capacitance was not measured separately (same
gate widths as A).
