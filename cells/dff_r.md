# dff_r

Positive-edge master-slave D flop with active-low asynchronous reset.
Ports (netlist order): `D CK RN Q QB VDD VSS`. Q takes D on CK rising; RN = 0 forces Q = 0 and
QB = 1 at once, whatever CK does. 30 transistors, all standard-Vt (nfet_01v8 / pfet_01v8),
L 0.15 um, junction areas and perimeters from the kit symbol's formulas.

## Topology
- Local clock: CK -> ckn -> ckp (two inverters), so CK sees one inverter (2.4 fF) and the latches
  get a sharp two-phase clock.
- Master: transmission gate TG1 (on while CK is low) writes node m; m2 = NAND(m, RN); a tri-state
  keeper inverter m2 -> m closes the loop while CK is high.
- Slave: TG2 (on while CK is high) writes s from m2; s2 = NOR(s, rr) with rr = not RN; a tri-state
  keeper s2 -> s closes the loop while CK is low.
- Q = not s and QB = not s2 through their own inverters, so an output load never sits on a
  storage node.
- Reset: the NAND forces m2 = 1 and the NOR forces s2 = 0; they agree through TG2 (s = 1) in both
  clock phases, so the reset is asynchronous and never fights a latch.

## Sizes and why
- Clock inverters n 0.64 / p 1.26 um: each drives four TG or keeper gates and the next inverter
  (about 5 fF) in about 30 ps at tt.
- Reset inverter minimum (0.42 / 0.42 um): RN is static.
- TG1 and both keepers minimum (0.42 um): the keepers are tri-stated while their TG writes, so
  there is no fight, and they only hold a node.
- NAND n 1.5 (series) / p 1.5 (parallel) and TG2 n 1.0 / p 1.5 um: they charge the slave node
  (NOR, keeper, Q inverter, about 5 fF). First sizes (NAND p 0.64, TG2 0.42) gave 350 ps clock-to-Q
  at ss through charge sharing; see `docs/notes/dig-flop-slave-charge-sharing.md`.
- NOR n 0.64 (parallel) / p 1.5 (series): about equal edges on s2.
- Output inverters n 0.64 / p 1.5 um: each drives a mux input, a flop D input or an inv_x4.
- `Cw_Q`, `Cw_QB` = 1 fF each: estimated wire loads, about 5 um of metal 1-2 at 0.2 fF/um.

## Figures (schematic, ngspice, decks in $RUNS/dig/)
CK 1 GHz, 40 ps edges behind 50 ohm; D and RN from 50 ps PWL edges behind 200 ohm; Q and QB
loaded with 5 fF. Setup and hold: the D edge that pushes clock-to-Q out by 10 % (10 ps sweep
steps, deck `dff_char.tpl`, about 150 copies in one run). Recovery: `dff_rec.tpl`. QB delays:
`dff_int.tpl` (one copy, inner nets probed).

| | tt 1.8 V 25 C | ss 1.71 V 110 C | ff 1.89 V 0 C |
|---|---|---|---|
| CK -> Q rise / fall | 147.5 / 170.6 ps | 188.7 / 222.5 ps | 119.0 / 132.7 ps |
| CK -> QB rise / fall | 208.7 / 224.4 ps | 267.5 / 292.0 ps | 165.1 / 176.4 ps |
| setup, D rising / falling | 40 / 50 ps | 70 / 70 ps | 30 / 40 ps |
| hold, D falling / rising after CK | 0 / 30 ps | 0 / 30 ps | 0 / 20 ps |
| recovery (RN rise before CK) | -10 ps | -10 ps | -10 ps |

(A negative recovery means that RN may rise up to 10 ps after the CK edge and Q still follows D on
that edge.) The worst clock-to-Q plus setup at ss is 292 + 70 = 362 ps, so the flop runs at 1 GHz
(1000 ps) with a wide margin, and a half-period (500 ps) flop-to-flop path fits too; ser8to2 and
des2to8 use both at ss (their benches).

Input capacitance (`tb_cin.tpl`, charge on a rising edge / VDD): D 6.29 fF tt, 6.44 fF ss,
6.27 fF ff (master transparent: D charges m and the NAND); CK 2.42 / 2.42 / 2.48 fF;
RN 4.63 / 4.61 / 4.76 fF.

## Not run
No layout or extraction; no mismatch; no metastability time constant; setup and hold only with
the loads above. Minimum clock pulse width was not swept (the blocks run it at 460 ps high).
