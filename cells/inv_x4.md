# inv_x4

Static CMOS inverter with four times the drive of `inv`, `Y = not A`. Ports: `A Y VDD VSS`.

## Topology and sizes
nfet_01v8 W 2.0 um and pfet_01v8 W 4.8 um, each in two fingers (nf = 2, 1.0 / 2.4 um a finger),
L 0.15 um; junction areas and perimeters from the kit symbol's formulas (they account for the
shared drain of two fingers).
- Same 2.4 p/n ratio as `inv` for equal edges.
- Four times the drive: it takes a block output (E and O of ser8to2 into 15 fF of predriver input,
  CK250 outputs) or a local clock net of eight flop clock inputs (ckn and bck in des2to8, about
  25 fF with wire).
- `Cw_Y` = 2 fF: estimated wire load, about 10 um of metal 1-2 at 0.2 fF/um.

## Figures (schematic, decks in $RUNS/dig/)
Delay driven by an `inv` (its real drivers are flop outputs), load 15 fF, deck `tb_gates.tpl`:

| corner | input rise -> Y fall | input fall -> Y rise |
|---|---|---|
| tt | 55.5 ps | 56.0 ps |
| ss | 68.7 ps | 75.3 ps |
| ff | 44.1 ps | 44.1 ps |

Input capacitance (`tb_cin.tpl`, Y loaded with 15 fF): 8.46 fF tt, 8.48 fF ss, 8.66 fF ff.

## Not run
No layout, no extraction, no mismatch.
