# The lane's energy against the aim of 5 pJ/b at tt: 5.19, not met

**The aim.** The specification's row `energy` allows 20 pJ/b (met at every corner). The project aims
at 5 pJ/b at tt for the same figure, with every row met at every corner. This is the third recorded
attempt (the first two: 7.27 pJ/b with the charge pump of CS 0.64 pF, docs/notes/lane-energy-breakdown.md;
7.01 pJ/b after the idle replica and the switch sizes of cells/grs_predrv.md).

**What was cut (measured).** Three blocks, each in its own design run and then together (lanes at
tt, ss and ff of the merged sources, `signoff sim signoff/jiroa.toml lane --corner C --out
$RUNS/me/m1/lane_C`, schematic with the extracted front end; the CI run of the same sources gives the
same figures, README):

| block | before (tt / ss / ff) | after (tt / ss / ff) | how |
|---|---|---|---|
| delay cell | 1.72 / 1.65 / 1.49 | 0.57 / 0.54 / 0.53 | eight small loaded stages and clk_buf's two stages at the output, 31 units a phase spread over the nodes (cells/dly_cell.md, docs/notes/dly-cell-energy.md) |
| front end | 1.02 / 0.76 / 1.34 | 0.83 / 0.61 / 1.10 | the pair 13/16 as wide, the loads 16/13 as long: the same gain and common mode at 0.89 mA (cells/grs_rx_fe.md, docs/notes/rxfe-current-bandwidth-limit.md) |
| serialiser | 0.44 / 0.41 / 0.48 | 0.29 / 0.27 / 0.32 | mux tree with a 250 MHz register (docs/notes/dig-ser-des-energy.md) |
| deserialiser and its pin load | 0.51 / 0.48 / 0.57 | 0.20 / 0.18 / 0.22 | sampling on the divider's four phases (the same note) |
| the lane | 7.01 / 5.96 / 7.64 | 5.19 / 4.25 / 5.90 | |

**What is left at tt, pJ/b (the merged lane):** pumps 1.80, predrivers 0.93, front end 0.83, delay
cell 0.57, serialiser 0.29, slicers 0.24, deserialiser 0.20, clock-lane driver / 16 0.17, receiver
clock path / 16 0.16; sum 5.19.

**Why the rest does not come off easily (reasoned from these figures, not measured apart).**
- The pumps are the line's charge: 200 mVpp into the 50 ohm termination is about 2 mA for the 0.5 ns
  of a bit, drawn from 1.8 V: 1.8 pJ/b. Nothing but a lower swing or a lower pump supply cuts it,
  and the swing is the row tx_swing's (160..240 mVpp, 182.8 mVpp at ss).
- The predrivers are mostly the pump's switch gates (40 / 20 um pre-charge, 2 x 12 um drive a pump)
  and the stages that give them their edges; the pre-charge switches are sized so that CS charges
  within the slow corner's window (cells/grs_predrv.md), and narrower drive pfets lose swing (3.5 mV
  for 0.04 pJ/b at tt, the same note).
- The front end at a lower current either raises its output common mode above clk_amp's input range
  (a lower overdrive) or widens the clock/data front-end delay difference (narrower devices with
  larger loads: -4.65 ps at ss against the 5 ps aim): docs/notes/rxfe-low-current-overdrive.md and
  rxfe-current-bandwidth-limit.md.
- Two steps not tried: the front end's replica at one eighth of the pair instead of one quarter
  (about 6 % of the front end, 0.05 pJ/b), and a clock-path dummy load that follows the load resistor
  so that the pair could go narrower without the delay difference.

**State.** 5.19 pJ/b at tt, 0.19 pJ/b over the aim after three attempts; the row `energy` (at most
20 pJ/b) is met at every corner. The aim stays open; the next candidates are the two steps above.
