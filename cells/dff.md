# dff

Positive-edge master-slave D flop without reset. Ports (netlist order): `D CK Q QB VDD VSS`. Q takes
D on CK rising; QB = not Q. 24 transistors, all standard-Vt (nfet_01v8 / pfet_01v8), L 0.15 um,
junction areas and perimeters from the kit symbol's formulas.

It is dff_r without the reset gates and with smaller clock devices, for storage that is overwritten
every byte and runs at 250 MHz or on full-period paths: des2to8's counter, pair flops and byte
register, ser8to2's byte register and one of its counter copies (docs/notes/dig-ser-des-energy.md).
The shared dff_r is left as it was (the clock dividers, ser8to2's counter and output flops use it).

## Topology
- Local clock: CK -> ckn -> ckp (two inverters), as in dff_r.
- Master: TG1 (on while CK is low) writes m; m2 = not m; a tri-state keeper m2 -> m while CK is high.
- Slave: TG2 (on while CK is high) writes s from m2; s2 = not s; a tri-state keeper s2 -> s while CK
  is low.
- Q = not s and QB = not s2 through their own inverters, so an output load never sits on a storage node.

## Sizes and why
- Clock inverters n 0.42 / p 0.64 um (dff_r: 0.64 / 1.26): each drives four minimum TG or keeper gates
  and the next inverter, about 3 fF. This is where the clock charge goes: 12.7 uA at 1 GHz with D held
  against dff_r's 18.5 uA (tt, below), a third less.
- TG1 and both keepers minimum (0.42 um): the keepers are tri-stated while their TG writes.
- m2 inverter n 0.64 / p 1.26 and TG2 n 0.64 / p 0.84: they charge the slave node s (s2 inverter, keeper,
  Q inverter, about 4 fF) through TG2 without the charge sharing that dff_r's first sizes showed
  (docs/notes/dig-flop-slave-charge-sharing.md); clock-to-Q at ss stays under 270 ps (table).
- s2 inverter n 0.42 / p 0.84; Q inverter n 0.5 / p 1.2 (as `inv`): one or two flop D inputs or a block
  output of 5 fF plus wire; QB inverter n 0.42 / p 0.84 (light loads: a counter feedback, an inverter).
- `Cw_Q`, `Cw_QB` = 1 fF each: estimated wire loads, about 5 um of metal 1-2 at 0.2 fF/um.

## Figures (schematic, ngspice; decks in $RUNS/digi/flop, $RUNS/digi/char, $RUNS/digi/cin, not committed)
CK 1 GHz, 40 ps edges behind 50 ohm; D from 50 ps PWL edges behind 200 ohm; Q and QB loaded with 5 fF.
Clock-to-Q: CK rising (VDD/2) to Q (VDD/2), D set up well before. Setup: the latest D edge before CK
that is still taken with clock-to-Q within 110 % of that; hold: the earliest D edge after CK that is no
longer taken (10 ps steps, 41 offsets a polarity in one run, `char.py`). dff_r from the same deck for
comparison (its own note's figures come from another deck and differ by up to 20 ps).

| | tt 1.8 V 25 C | ss 1.71 V 110 C | ff 1.89 V 0 C |
|---|---|---|---|
| CK -> Q rise / fall | 179 / 197 ps | 234 / 264 ps | 142 / 153 ps |
| setup, D rising / falling | 10 / 20 ps | 20 / 30 ps | 10 / 20 ps |
| hold, D rising / falling after CK | 10 / 10 ps | 10 / 10 ps | 10 / 10 ps |
| dff_r in the same deck: CK -> Q, setup | not run | 203 / 238 ps, 50 / 60 ps | not run |
| supply current at 1 GHz, D held / D toggling every period | 12.7 / 38.7 uA | 12.2 / 37.7 uA | 13.4 / 40.5 uA |
| dff_r, the same | 18.5 / 42.3 uA | | |
| input C: D (CK low) / CK | 4.72 / 1.37 fF | 4.90 / 1.37 fF | 4.66 / 1.41 fF |
| dff_r CK input C in the same deck | 2.42 fF | 2.42 fF | 2.48 fF |

Input C is the charge that the source delivers on a rising edge divided by VDD (`cin.py`); dff_r's CK
figure equals its own note's, which checks the deck.

## Not run
No layout or extraction; no mismatch; no metastability time constant; minimum
clock pulse width not swept (the blocks run it at 460 ps high at 1 GHz and about 2 ns at 250 MHz).
