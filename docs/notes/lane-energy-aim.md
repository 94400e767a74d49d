# The lane's energy against the aim of 5 pJ/b at tt: 5.88, not met

**The aim.** The specification's row `energy` allows 20 pJ/b (met at every corner). The project aims
at 5 pJ/b at tt for the same figure, with every row met at every corner. This is the third recorded
attempt (the first two: 7.27 pJ/b with the charge pump of CS 0.64 pF, docs/notes/lane-energy-breakdown.md;
7.01 pJ/b after the idle replica and the switch sizes of cells/grs_predrv.md).

**What was cut and kept (measured).** The delay cell: eight small loaded stages a phase and clk_buf's
two stages at the output, 31 units a phase spread over the nodes (cells/dly_cell.md,
docs/notes/dly-cell-energy.md): 1.72 / 1.65 / 1.49 pJ/b before, 0.60 / 0.57 / 0.56 after at tt / ss / ff. The lane:
7.01 / 5.96 / 7.64 pJ/b before, 5.88 / 4.86 / 6.71 after (the CI run of these sources, run G of
docs/notes/ci-time-minutes.md, schematic with the extracted front end).

**Built, run and taken out again (measured).**

| block | its lane energy, tt / ss / ff (pJ/b) | why it is not in these sources |
|---|---|---|
| front end at 0.89 mA: the pair 13/16 as wide, the loads 16/13 as long, the same gain and common mode (docs/notes/rxfe-current-bandwidth-limit.md) | 1.02 / 0.76 / 1.34 -> 0.83 / 0.61 / 1.10 | the circuit fault rxfe-term-mult no longer moved a model row: at ss its blocks run stops at the driver's fit, which is no catch (run E's faults check failed; docs/notes/fault-rxfe-term-mult.md) |
| serialiser as a mux tree with a 250 MHz register, deserialiser sampling on the divider's four phases (docs/notes/dig-ser-des-energy.md) | 0.44 + 0.51 -> 0.29 + 0.20 at tt | with the small-stage delay cell the logic trained bit 7 at ss to code 29 and the lane's sampling margin there fell to 0.294 UI, under the row's 0.3 (run F) |

All three together (run E: delay cell, front end, serialiser and deserialiser) gave 5.19 / 4.25 / 5.90
pJ/b with every row met and the fault uncaught; run F (delay cell, serialiser and deserialiser) 5.38 /
4.40 / 6.15 pJ/b with the sampling margin at ss missed. The lane's sampling margin at ss with the
small-stage delay cell is 0.294..0.330 UI over these three sets of sources: the logic places a window
cut by the range's end on assumed codes per UI (24 or 27; docs/notes/logic-deskew-ui-measure.md),
while this cell's top codes at ss are 14..17 ps (about 30 codes per UI), so the trained instant sits
early in the eye (supposed from the early / late margins, 147 / 317 ps in run F, not measured apart).
A deskew that measures or bounds the codes per UI would give back that margin, and with it room for
the serialiser and deserialiser's 0.47 pJ/b.

**What is left at tt, pJ/b (run G):** pumps 1.79, predrivers 0.93, front end 1.02, delay cell 0.60, deserialiser 0.51, serialiser 0.44, slicers 0.24, clock-lane driver / 16 0.17, receiver clock path / 16 0.17; sum 5.88.

**Why the rest does not come off easily (reasoned from these figures, not measured apart).**
- The pumps are the line's charge: 200 mVpp into the 50 ohm termination is about 2 mA for the 0.5 ns
  of a bit, drawn from 1.8 V: 1.8 pJ/b. Nothing but a lower swing or a lower pump supply cuts it,
  and the swing is the row tx_swing's (160..240 mVpp).
- The predrivers are mostly the pump's switch gates (40 / 20 um pre-charge, 2 x 12 um drive a pump)
  and the stages that give them their edges; the pre-charge switches are sized so that CS charges
  within the slow corner's window (cells/grs_predrv.md).
- The front end at a lower current either raises its output common mode above clk_amp's input range
  (a lower overdrive, docs/notes/rxfe-low-current-overdrive.md) or widens the clock/data front-end
  delay difference and loses the fault's model row (above).

**State.** 5.88 pJ/b at tt after three attempts; the row `energy` (at most 20 pJ/b) is met at every
corner. The aim stays open; the next steps are the deskew above, then the serialiser and deserialiser
again, and a fault that moves a model row on a front end of lower current.
