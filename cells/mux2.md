# mux2

Two-input multiplexer, `Y = S ? B : A`. Ports: `A B S Y VDD VSS`.

## Topology and sizes
- `sb = not S`: inverter n 0.42 / p 0.84 um.
- Two clocked (tri-state) inverters onto one node x: the A branch (MP2 gate A, MP3 gate S, MN3
  gate sb, MN2 gate A) conducts while S = 0, the B branch (MP4 gate B, MP5 gate sb, MN5 gate S, MN4
  gate B) while S = 1. The select devices sit next to x, so the off branch adds only one drain to x.
  Stacked nfets 0.64 um, stacked pfets 1.26 um: a stack of two acts as half its width, so x sees
  about the drive of the `inv` cell.
- Output inverter n 0.5 / p 1.2 um (as `inv`): Y = not x = the selected input. It drives a flop D
  input (6.3 fF) plus wire.
- L 0.15 um everywhere; `Cw_Y` = 1 fF (about 5 um of metal 1-2 to the flop beside it).

## Figures (schematic, decks in $RUNS/dig/)
Delay with a dff_r D input as load, deck `tb_gates.tpl` (A path with S low, B path with S high,
S path with A = 0 and B = 1):

| corner | A rise / fall -> Y | B rise / fall -> Y | S rise / fall -> Y |
|---|---|---|---|
| tt | 116.1 / 142.0 ps | 113.4 / 143.6 ps | 93.4 / 104.6 ps |
| ss | 159.1 / 181.6 ps | 155.7 / 184.4 ps | 124.1 / 137.4 ps |
| ff | 91.1 / 112.8 ps | 89.2 / 114.0 ps | 74.8 / 80.9 ps |

Input capacitance (`tb_cin.tpl`, Y loaded with 3 fF): A and B 2.35 fF tt, 2.36 fF ss, 2.42 fF ff;
S 4.03 fF tt, 4.02 fF ss, 4.13 fF ff.

In ser8to2 the mux sits on full-period (1 ns) paths only, so its 150..185 ps at ss is not critical.

## Not run
No layout, no extraction, no mismatch.
