# The lane's energy against the aim of 5 pJ/b at tt: 5.69, not met

**The aim.** The specification's row `energy` allows 20 pJ/b (met at every corner). The project aims
at 5 pJ/b at tt for the same figure, with every row met at every corner. This is the third recorded
attempt (the first two: 7.27 pJ/b with the charge pump of CS 0.64 pF, docs/notes/lane-energy-breakdown.md;
7.01 pJ/b after the idle replica and the switch sizes of cells/grs_predrv.md).

**What was cut and kept (measured).** The delay cell: eight small loaded stages a phase and clk_buf's
two stages at the output, 31 units a phase spread over the nodes (cells/dly_cell.md,
docs/notes/dly-cell-energy.md): 1.72 / 1.65 / 1.49 pJ/b before, 0.60 / 0.57 / 0.56 after at tt / ss / ff. The lane:
7.01 / 5.96 / 7.64 pJ/b before, 5.88 / 4.86 / 6.71 after (the CI run of the sources then, run G of
docs/notes/ci-time-minutes.md, schematic with the extracted front end).

The front end at 0.89 mA (the pair 13/16 as wide, the loads 16/13 as long: the same current density,
gain and common mode as at 1.10 mA; cells/grs_rx_fe.md, docs/notes/rxfe-current-bandwidth-limit.md),
built, taken out when the circuit fault rxfe-term-mult stopped moving a model row (below), and now in
these sources again (that fault's aim: signoff/jiroa.toml, docs/notes/fault-rxfe-term-mult.md). The lane
(`signoff sim signoff/jiroa.toml lane --corner C --out $RUNS/lane_C -j 1`, schematics with the
extracted front end) against the last CI run of the 1.10 mA sources (runs I and J of
docs/notes/ci-time-minutes.md, the same figures), pJ/b:

| part | tt | ss | ff |
|---|---|---|---|
| pumps | 1.796 (1.794) | 1.310 (1.308) | 2.037 (2.036) |
| predrivers | 0.930 (0.930) | 0.840 (0.840) | 1.048 (1.048) |
| serialiser | 0.438 (0.438) | 0.409 (0.409) | 0.483 (0.483) |
| front end | **0.828 (1.018)** | **0.614 (0.760)** | **1.096 (1.344)** |
| slicers | 0.244 (0.244) | 0.227 (0.226) | 0.264 (0.264) |
| delay cell | 0.608 (0.608) | 0.419 (0.419) | 0.561 (0.561) |
| deserialiser | 0.514 (0.514) | 0.477 (0.477) | 0.566 (0.566) |
| receiver clock path / 16 | 0.162 (0.174) | 0.135 (0.144) | 0.197 (0.213) |
| clock-lane driver / 16 | 0.170 (0.170) | 0.134 (0.134) | 0.192 (0.191) |
| sum (row energy, at most 20) | **5.689 (5.889)** | **4.564 (4.716)** | **6.444 (6.705)** |

The front end saves 0.19 / 0.15 / 0.25 pJ/b and the receiver clock path, whose front end is a like
stage (one sixteenth of the path a bit), 0.012 / 0.009 / 0.016. Every row of the lane, blocks and offset benches is met
at tt, ss and ff with it but those of signoff/pending; the pending row timing_margin_perturbed falls at
ss from 0.232 to 0.223 UI (docs/notes/rxfe-089-perturbed-margin-ss.md).

**Built, run and taken out again (measured).**

| block | its lane energy, tt / ss / ff (pJ/b) | why it is not in these sources |
|---|---|---|
| serialiser as a mux tree with a 250 MHz register, deserialiser sampling on the divider's four phases (docs/notes/dig-ser-des-energy.md) | 0.44 + 0.51 -> 0.29 + 0.20 at tt | with the small-stage delay cell the logic trained bit 7 at ss to code 29 and the lane's sampling margin there fell to 0.294 UI, under the row's 0.3 (run F) |

(The front end at 0.89 mA stood in this table until it came back: in run E the circuit fault
rxfe-term-mult no longer moved a model row, since at ss its blocks run stopped at the driver's fit,
which is no catch; docs/notes/fault-rxfe-term-mult.md.) The delay cell, front end, serialiser and
deserialiser together (run E) gave 5.19 / 4.25 / 5.90 pJ/b with every row met and the fault uncaught; run F (delay cell, serialiser and deserialiser) 5.38 /
4.40 / 6.15 pJ/b with the sampling margin at ss missed. The lane's sampling margin at ss with the
small-stage delay cell is 0.294..0.330 UI over these three sets of sources: the logic places a window
cut by the range's end on assumed codes per UI (24 or 27; docs/notes/logic-deskew-ui-measure.md),
while this cell's top codes at ss are 14..17 ps (about 30 codes per UI), so the trained instant sits
early in the eye (supposed from the early / late margins, 147 / 317 ps in run F, not measured apart).
A deskew that measures or bounds the codes per UI would give back that margin, and with it room for
the serialiser and deserialiser's 0.47 pJ/b.

**What is left at tt, pJ/b ($RUNS/lane_tt, the table above):** pumps 1.80, predrivers 0.93, front end 0.83, delay cell 0.61, deserialiser 0.51, serialiser 0.44, slicers 0.24, clock-lane driver / 16 0.17, receiver clock path / 16 0.16; sum 5.69.

**Why the rest does not come off easily (reasoned from these figures, not measured apart).**
- The pumps are the line's charge: 200 mVpp into the 50 ohm termination is about 2 mA for the 0.5 ns
  of a bit, drawn from 1.8 V: 1.8 pJ/b. Nothing but a lower swing or a lower pump supply cuts it,
  and the swing is the row tx_swing's (160..240 mVpp).
- The predrivers are mostly the pump's switch gates (40 / 20 um pre-charge, 2 x 12 um drive a pump)
  and the stages that give them their edges; the pre-charge switches are sized so that CS charges
  within the slow corner's window (cells/grs_predrv.md).
- The front end below 0.89 mA either raises its output common mode above clk_amp's input range
  (a lower overdrive, docs/notes/rxfe-low-current-overdrive.md) or widens the clock/data front-end
  delay difference past its 5 ps at ss (at 0.89 mA it is -4.64 ps, $RUNS/blocks_ss) and narrows the
  eye further (docs/notes/rxfe-current-bandwidth-limit.md, docs/notes/rxfe-089-perturbed-margin-ss.md).

**State.** 5.69 pJ/b at tt (4.56 ss, 6.44 ff) with the front end at 0.89 mA; the row `energy` (at
most 20 pJ/b) is met at every corner. The aim stays open; the next steps are the deskew above, then
the serialiser and deserialiser again (their 0.46 pJ/b at tt would bring it to about 5.2, supposed from the parts adding up).
