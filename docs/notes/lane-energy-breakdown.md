# The lane's energy, block by block

**How it is measured.** The lane bench (benches/jiroa_bench.py, `lane`) writes the victim's
transmitter (grs_tx: ser8to2 and grs_tx_drv's two predrivers and two pumps) and this bit's receiver
(grs_rx: fe_wired, dly_cell, the two sa_slicer, des2to8, ckb_dummy) out in the deck, the same circuit
with the same nodes under new names (`energy_deck`: XRX's XDLY becomes XRX_XDLY, its node CKD stays
xrx.ckd), and gives each of those blocks its rail through its own 0 V ammeter in the deck
(`lane_energy_deck`); the IP's netlists hold no ammeter. ngspice's `.probe` reaches only the top
level's instances (`.probe i(XRX.XDLY,10)` is ignored with a warning), hence the written-out levels.
The clock lane's transmitter and the receiver's clock path keep their ammeters (VICT, VICR) and count
as sixteenths, as the energy figure counts them. `energy_figures` integrates every ammeter over the
same 24 bytes as `energy_pj_per_bit` (meas.energy_breakdown) and fails the bench when the parts do not
add up to that figure within 0.005 pJ/b (a block's ammeter missed or counted twice), or when a block on
a rail belongs to no group; the bench prints each part as `energy_<part>_pj` and their sum as
`energy_parts_sum_pj`. Written out, the rails meet only 0 V sources, and the deck needs
`.options pivrel=0.1 itl1=1000` to find its operating point directly and start at every corner
(docs/notes/lane-latch-operating-point.md). Cost: 11 more 0 V sources in a deck of some 2,000 devices.

**The lane at tt** (`signoff sim signoff/jiroa.toml lane --corner tt --out $RUNS/clock/lane_tt`,
schematic with the extracted front end; the delay cell of deck v16 in
docs/notes/clk-dly-one-loaded-node.md, one step before the committed sizes, and grs_rx_clk's dummy
slicers clocked by the trunks, one step before the committed precharged ones): 0 errors in 274 bits,
sampling margin 0.404 UI (even 202 / 266 ps, odd 210 / 259 ps early / late), trained delay code 19,
pad eye 170.1 mV and 0.9525 UI, energy 6.108 pJ/b (7.34 before the new delay cell), of which, pJ/b:

| pumps | predrivers | serialiser | front end | slicers | deserialiser and its pin load | delay cell | clock path / 16 | clock driver / 16 |
|---|---|---|---|---|---|---|---|---|
| 1.58 | 1.33 | 0.44 | 1.01 | 0.24 | 0.51 | 0.61 | 0.20 | 0.18 |

The parts add up to 6.109 pJ/b.

**The lane at tt on the sources of the one-buffer delay cell** (`signoff sim signoff/jiroa.toml lane --corner tt --out
$RUNS/clock/lane2_tt`, schematic with the extracted front end): trained delay code 19, 0 errors in
278 bits, sampling margin 0.336 UI (even 168 / 299 ps, odd 179 / 289 ps early / late), pad eye
170.1 mV and 0.9526 UI, 4.59 CPU s a bit, energy 6.084 pJ/b, of which, pJ/b:

| pumps | predrivers | serialiser | front end | slicers | deserialiser and its pin load | delay cell | clock path / 16 | clock driver / 16 |
|---|---|---|---|---|---|---|---|---|
| 1.58 | 1.33 | 0.44 | 1.01 | 0.24 | 0.51 | 0.61 | 0.18 | 0.18 |

The clock path's sixteenth fell from 0.20 to 0.18 pJ/b with the dummy slicers precharged.

**These sources.** Both runs above had the one-buffer delay cell and the previous charge pump (CS
3 pF). These sources hold the ten-inverter delay cell again (docs/notes/dly-cell-one-buffer-deskew.md)
and the pump of CS 0.64 pF (cells/grs_pump.md), and their lane runs the breakdown at every corner.

**The lane at tt on these sources** (`signoff sim signoff/jiroa.toml lane --corner tt --out
$RUNS/brk/lane_tt`, schematic with the extracted front end): trained trim codes 17 / 0, delay code 24,
0 errors in 275 bits, sampling margin 0.448 UI (even 224 / 251 ps, odd 231 / 244 ps early / late),
pad eye 207.6 mV and 0.9628 UI, 349 aggressor edges, 5.10 CPU s a bit, operating point found directly
(no gmin stepping in its log), energy 7.274 pJ/b, of which, pJ/b:

| pumps | predrivers | serialiser | front end | slicers | deserialiser and its pin load | delay cell | clock path / 16 | clock driver / 16 |
|---|---|---|---|---|---|---|---|---|
| 1.87 | 1.00 | 0.44 | 1.02 | 0.24 | 0.51 | 1.83 | 0.18 | 0.18 |

The parts add up to 7.274 pJ/b (energy_parts_sum_pj), the energy figure. Against the runs above the
delay cell went from 0.61 to 1.83 pJ/b (ten inverters again instead of one buffer), the pumps from
1.58 to 1.87 and the predrivers from 1.33 to 1.00 pJ/b (these sources' pump, CS 0.64 pF against 3 pF,
cells/grs_pump.md).

**The lane at ss on these sources** (`signoff sim signoff/jiroa.toml lane --corner ss --out
$RUNS/brk/lane_ss`, schematic with the extracted front end): trained trim codes 0 / 0, delay code 30,
0 errors in 276 bits, sampling margin 0.422 UI (even 237 / 227 ps, odd 254 / 211 ps early / late),
pad eye 166.1 mV and 0.9461 UI, 319 aggressor edges, 5.22 CPU s a bit, operating point found directly,
energy 6.188 pJ/b, of which, pJ/b:

| pumps | predrivers | serialiser | front end | slicers | deserialiser and its pin load | delay cell | clock path / 16 | clock driver / 16 |
|---|---|---|---|---|---|---|---|---|
| 1.40 | 0.90 | 0.41 | 0.76 | 0.23 | 0.48 | 1.71 | 0.15 | 0.14 |

The parts add up to 6.188 pJ/b, the energy figure; each part is below tt's (1.71 V against 1.8 V).

**ff: start-up and a short window only.** No full lane ran at ff on these sources. A deck of the
bench's form (lane_deck and lane_energy_deck on the header, cells and trained codes of $RUNS/brk/gen_ff:
trim 0 / 0, delay code 14), cut to 10 ns ($RUNS/brk/rep/ff_bench10, 104 CPU s), found its operating
point and ran; over 3..10 ns (the start-up, before the compared bytes; 14 bits) its parts add up to its
supplies' 8.240 pJ/b (pumps 2.12, predrivers 1.12, serialiser 0.49, front end 1.63, slicers 0.25,
deserialiser 0.54, delay cell 1.68, clock path / 16 0.22, clock driver / 16 0.20). The same window of
tt's ($RUNS/brk/rep/tt_bench10) gives 7.352 pJ/b against the full lane's 7.274: these are checks of
the sum, not the corner's energy figure.

**The small-stage delay cell** (cells/dly_cell.md, docs/notes/dly-cell-energy.md; `signoff sim
signoff/jiroa.toml lane --corner C --out $RUNS/dly/lane_C -j 2`, schematic with the extracted front end;
trained delay codes 23 / 29 / 11 at tt / ss / ff; every lane row met), pJ/b:

| corner | pumps | predrivers | serialiser | front end | slicers | deserialiser and its pin load | delay cell | clock path / 16 | clock driver / 16 | sum (energy) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.794 | 0.930 | 0.438 | 1.018 | 0.243 | 0.513 | 0.600 | 0.174 | 0.170 | 5.880 |
| ss | 1.308 | 0.840 | 0.409 | 0.760 | 0.226 | 0.476 | 0.565 | 0.144 | 0.134 | 4.862 |
| ff | 2.036 | 1.048 | 0.483 | 1.344 | 0.264 | 0.566 | 0.561 | 0.213 | 0.191 | 6.705 |

Against the five-copy cell's CI run (1.72 / 1.65 / 1.49 pJ/b for the cell, 7.01 / 5.96 / 7.64 for the
lane) the cell's part is a third, and the clock path's sixteenth fell by some 0.01 pJ/b with the smaller
cell inputs on the trunks (2.1 fF against 4.3). The lane's energy at tt is still above 5 pJ/b: the
pumps and the front end are now the largest parts.
