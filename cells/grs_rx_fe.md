# grs_rx_fe — GRS receiver front end

Ports (netlist order): `LINE GRET OUTP OUTN VDD VSS`.
`LINE`: the receiver pad (the channel's 200 fF of pad and ESD sit outside, in the channel model).
`GRET`: the transmitter's ground return. `OUTP`/`OUTN`: to the two sa_slicer inputs (INP/INN) of the
bit, or to clk_amp in the clock path. OUTP - OUTN > 0 when LINE > GRET.

## Topology

A single-ended common-gate amplifier with resistive loads, after Turner et al., "Ground-Referenced
Signaling for Intra-Chip and Short-Reach Chip-to-Chip Interconnects", Section VII.A: the gain is set by
the device's transconductance and the load, the load is chosen so that the output pole sits far above
Nyquist (1 GHz here), and the stage shifts the near-ground line up to the next stage's input range.
Here the next stage is an NMOS-input StrongARM, so the output common mode sits at 1.1..1.3 V instead of
an inverter threshold. The pair makes the single-ended line pseudo-differential against GRET.

```
 VDD ──RL1──┬─ OUTP          VDD ──RL2──┬─ OUTN           VDD ──RB1..RB6──┬─ VB ──┬─ CB ── VSS
            M1 (G = VB)                 M2 (G = VB)                      M3 (G = D = VB)
 LINE ──────┘                SG ────────┘                     SR ────────┘
 LINE ──RT── VSS             SG ──RM── GRET                   SR ──RS── VSS
```

- **Sign.** A rise of LINE lowers M1's Vgs, its current falls and its drain rises, so OUTP is M1's drain
  (the LINE-side device) and OUTN is M2's (the GRET side). See docs/notes/rxfe-output-sign.md.
- **Termination.** RT (LINE to VSS) in parallel with M1's source input resistance, about
  1/(gm + gmbs) = 275 ohm (3.64 mS at tt), gives the pad 52 ohm (240 ohm and 50 ohm at the previous
  1.1 mA: section Current).
- **Balance.** M1's bias current flows into LINE and lifts it by I x RT (25 mV at tt with the line
  open at DC; 31 mV at the previous sizes). RM, a copy of RT between M2's source and GRET, lifts M2's source by the same amount, so
  the branches match. What is left depends on the line's DC source resistance
  (docs/notes/rxfe-offset-source.md).
- **Replica bias.** M3 is one quarter of M1 (one of its four 3.25 um fingers) with one RT unit (RS = 4 RT)
  in its source and six load units in series (RB = 6 RL) to VDD, diode-connected. M1 and M2 run at 4x
  the replica current at the same Vgs, so the outputs sit at VDD - (4 RL / 6 RL)(VDD - VB); all ratios
  are ratios of identical resistor units and device fingers, so process shifts of the poly sheet
  resistance and of the devices cancel to first order. The replica has no loop to stabilise.
- **CB** (cap_mim_m3_1, 22 x 22 um, about 1 pF) keeps the common gates at AC ground; without it LINE
  would move VB through M1's Cgs (about 15 fF) against the replica's roughly 1 kohm.

## Current

The front end draws 0.89 mA at tt (0.70 ss, 1.14 ff; extracted, bench fe), against 1.10 mA
(0.87, 1.40) with the previous sizes (M1, M2 W 16, loads 1.18 kohm). The pair is 13/16 as wide and
each load 16/13 as long in resistance, so the current density, the overdrive, the drop, the gain and
the output common mode are those of before, and the output pole falls with the current (2.26 against
2.71 GHz at tt, extracted). A lower overdrive at the previous load (0.60 mA) bent the forwarded
clock's duty and killed a delay code at ss (docs/notes/rxfe-low-current-overdrive.md); a narrower
pair than 13 um takes the clock/data front-end delay match past its 5 ps at ss
(docs/notes/rxfe-current-bandwidth-limit.md, which has the measured trade).

## Sizes and why

| device | size | reason |
|---|---|---|
| M1, M2 | nfet_01v8, W 13 um (nf 4 x 3.25 um), L 0.25 | 0.398 mA each at tt; Vov about 0.23 V (vdsat 0.183 V, the previous W 16's at 16/13 of the current): +-100 mV at LINE keeps the device on and the stage about as linear as before (section Current); gm + gmbs 3.64 mS, 275 ohm beside RT at the pad; L 0.25 for ro against RL, and standard Vt is fast enough |
| M3 | nfet_01v8, W 3.25 (nf 1), L 0.25 | one finger of M1: replica at 1/4 current (0.097 mA at tt) |
| RT, RM | res_high_po, 4 in parallel of W 5.73 L 3.18 | 63.2 ohm at tt (74.4 ss res high 110 C, 53.8 ff res low 0 C). Each unit is about 253 ohm, of which the poly head is about 59 ohm (KNOWN.md: the head adds a resistor), so L was set from the model, not from the sheet resistance alone. W 5.73 for the line current and matching |
| RS | res_high_po, 1 of W 5.73 L 3.18 | one RT unit = 4 RT for the 1/4 replica |
| RL1, RL2 | four res_high_po units W 1.41 L 5.21 each (RL1A..RL1D, RL2A..RL2D): two strings of two in series, in parallel | about 1.48 kohm at tt (one unit's resistance; L 5.21 makes the unit 16/13 of the L 4 unit's 1.18 kohm, heads included): drop about 0.59 V at 0.40 mA, gain 2 x drop / Vov about 5; pole RL x about 50 fF (slicers and wiring), 2.26 GHz at tt extracted. Four units, not one, so that the two loads can stand on a common centroid in the layout (section Layout): their mismatch goes straight into the offset. Two strings in parallel keep the value of RB's unit exactly, at every corner, where a series pair of shorter units would not (each unit's heads add a resistance of their own) |
| RB1..RB6 | 6 in series of the RL unit | sets the output common mode at VDD - (2/3)(VDD - VB) (five units put the slow corner too low, docs/notes/rxfe-replica-ratio.md) |
| CB | cap_mim_m3_1 22 x 22 um | about 1 pF, 160 ohm at 1 GHz on VB |

The block holds no wire loads: it is drawn (layout/grs_rx_fe.tcl) and its extraction gives its own
wiring. The wires between it and its neighbours are estimated in the level above, `fe_wired` in
netlists/grs_rx.spice: 4 fF on OUTP and on OUTN (about 20 um to the slicers), 10 fF on LINE and on
GRET (about 50 um from the pad and from the return bump). The figures of the next section
(Measured) are of the previous sizes (W 16, RL 1.18 kohm) and were measured with these
loads inside the block, before it was drawn, and with RL1 and RL2 as one unit each; electrically the
circuit is the same (the four units' resistance is one unit's; bench fe on the schematic gives the
same gain and common mode, and 3.34 against 3.41 GHz of bandwidth at tt: section Layout).
RDL1 and RDL2 are the load row's two dummy units (both ends and body on VSS), drawn in the schematic
as in the layout; the other rows' dummies are in the layout only (LVS leaves a device with every
terminal on VSS out when the other view has none).

All resistors use the generic `res_high_po.sym` with W (docs/notes/rxfe-res-mult.md: the fixed-width
wrappers ignore mult in ngspice).

## Measured (schematic netlist build/cells/grs_rx_fe.spice, decks in $RUNS/rxfe/)

**These two tables are of the previous sizes** (M1, M2 W 16, RL 1.18 kohm, 1.10 mA): the design decks
below (dc.tpl, op_ac.tpl, mk_tran.py, clk.tpl) were not rerun at the present sizes. The present
sizes keep the drop, the overdrive and the common mode, so the DC and swing figures should hold; the
current is 13/16 of these and the pole lower (section Bench fe and the extracted tables below, which
are redone, and the lane: section In the lane).

Models: the combined sky130 library's files in the order of its `.lib` sections; ss with res and
cap high, ff with res and cap low (what sign-off applies); tt 1.8 V 25 C, ss 1.71 V 110 C,
ff 1.89 V 0 C. Loads: the even and odd sa_slicer (netlist of cells/sa_slicer.sch as it stood on this
date, a version still being sized by its designer) on OUTP/OUTN unless said otherwise.

| figure | deck | tt | ss | ff |
|---|---|---|---|---|
| supply current, DC, LINE open | dc.tpl | 1.10 mA | 0.87 mA | 1.39 mA |
| supply current, mean over PRBS7 | mk_tran.py | 1.19 mA | 0.95 mA | 1.48 mA |
| output common mode, DC, LINE open | dc.tpl | 1.213 V | 1.161 V | 1.257 V |
| mean (OUTP+OUTN)/2 over PRBS7 (50 ohm source) | mk_tran.py | 1.159 V | 1.106 V | 1.210 V |
| LINE DC level, line open / with the 50 ohm source | dc.tpl, op_ac.tpl | 31 / 15 mV | 29 / 13 mV | 33 / 18 mV |
| VB | dc.tpl | 0.945 V | 0.917 V | 0.964 V |
| gain (OUTP-OUTN)/V(LINE), 1 MHz | op_ac.tpl | 5.09 | 4.68 | 5.10 |
| gain at 1 GHz | op_ac.tpl | 4.92 | 4.48 | 4.96 |
| -3 dB bandwidth, two slicers per output | op_ac.tpl | 4.26 GHz | 3.55 GHz | 5.07 GHz |
| -3 dB bandwidth, 2 x 10 fF per output | op_ac.tpl | 4.40 GHz | 3.65 GHz | 5.28 GHz |
| gain from GRET to (OUTP-OUTN), magnitude (inverting) | op_ac.tpl | 3.89 | 3.63 | 3.92 |
| pad impedance at 1 MHz / 1 GHz (with 200 fF pad) | return_loss.cir | 50.2 / 50.2-j4.0 | 60.1 / 59.8-j5.7 | 42.7 / 42.8-j2.9 ohm |
| worst return loss, 1 MHz..1 GHz | return_loss.cir | 28.0 dB | 19.7 dB | 21.6 dB |
| PRBS7 +-100 mV at the pad: OUTP-OUTN at the sampling point, ones / zeros | mk_tran.py, an_tran.py | +363..370 / -627..-624 mV | +354..362 / -623..-621 mV | +346..348 / -585..-579 mV |
| eye of OUTP-OUTN (height, width) | an_tran.py | 987 mV, 1.0 UI | 976 mV, 1.0 UI | 925 mV, 1.0 UI |
| OUTP range / OUTN range over PRBS7 | an_tran.py | 0.57..1.60 / 1.13..1.26 V | 0.52..1.54 / 1.09..1.20 V | 0.65..1.64 / 1.16..1.30 V |
| slicer decisions against bits sent | an_tran.py | 0 errors in 242 bits | 0 in 242 | 0 in 242 |
| forwarded clock 1 GHz +-100 mV: OUTP-OUTN max / min, time above 0 | clk.tpl (20 fF per output) | +0.36 / -0.61 V, 48.2 % | +0.35 / -0.61 V, 47.8 % | +0.34 / -0.56 V, 48.4 % |

PRBS7 bench: 254 bits at 2 Gb/s, a PWL of +-200 mV EMF with 60 ps edges behind 50 ohm (so the pad
sees about +-100 mV against the front end's 50 ohm), 200 fF pad, GRET to ground through 5 mOhm and
30 pH, slicer clocks at 1 GHz with 40 ps edges behind 100 ohm; the first 10 bits are left out of the
eye. The OUTN movement (about 0.1 V peak to peak) is the slicers' clock kickback; it is the same at
every sampling instant.

### Offset at OUTP - OUTN (no signal, GRET = 0)

The front end's own offset depends on what holds LINE at DC (docs/notes/rxfe-offset-source.md):

| LINE's DC path (besides RT) | tt out / in | ss out / in | ff out / in |
|---|---|---|---|
| open (high-impedance transmitter) | 0 / 0 mV | 0 / 0 mV | 0 / 0 mV |
| 1 kohm to ground (about 1/(f Cs) of a charge pump) | -7.3 / -1.4 mV | -7.4 / -1.6 mV | -6.7 / -1.3 mV |
| 50 ohm to ground (the PRBS bench's source) | -77 / -15 mV | -73 / -16 mV | -77 / -15 mV |
| LINE forced to 0 V | -157 / -31 mV | -135 / -29 mV | -170 / -33 mV |

"in" is the output offset divided by the small-signal gain of the corner. With device and resistor
mismatch on (MC_MM_SWITCH=1, 10 fixed seeds 1..10, tt, line open, no slicers; deck $RUNS/rxfe/mm/)
the output offset spread is -20..+13 mV, -3.9..+2.6 mV at the input (sigma about 2 mV at the input).

### Bench fe (signoff/grs_rx_fe.toml)

The bench of the row fe_return_loss: benches/fe.sp, with benches/fe_post.py for the return loss. The
front end alone as `fe_wired` (netlists/grs_rx.spice: 10 fF on LINE and on GRET, 4 fF on OUTP and on
OUTN), fed from {vdd}; 200 fF of pad and ESD at LINE; GRET through the package return (5 mOhm, 30 pH);
each output on the even and the odd sa_slicer's inputs (the netlist of cells/sa_slicer.sch, even CLK
high, odd CLK low, trim codes 0, on a supply of their own); the line idle (LINE open at DC). 1 A of AC
current into the pad gives Z = V(LINE); the return loss against 50 ohm is the worst from 1 MHz to 1 GHz
(meas.return_loss_db, as in the blocks bench's return_loss). signoff supplies grs_rx_fe: the extracted
netlist of the layout, or the schematic with `--schematic`, as here. Runs (schematic, present sizes):
`signoff sim signoff/grs_rx_fe.toml fe --corner C --schematic --out $RUNS/fe/w13_fe_s_C -j 1` in
$RUNS/fe/w13_fe_s_tt, _ss, _ff, and `--corner tt --schematic --samples 10` in $RUNS/fe/w13_fe_smm_tt. Rerun on these sources, with every figure below
the same to the digits shown: $RUNS/fe_s_C, and with 10 samples at each corner $RUNS/fe_smm_C.
In brackets the previous sizes' figures (the same bench on the previous schematic, with RL1 and RL2 as
one unit each, $RUNS/fe/tt, ss, ff and tt_mm).

| figure | tt | ss | ff |
|---|---|---|---|
| return_loss_db (row fe_return_loss, at least 15), worst at 1 GHz | 26.72 dB (27.93) | 18.46 dB (19.72) | 23.38 dB (21.53) |
| pad impedance at 1 MHz / 1 GHz | 52.2 / 52.0-j4.2 (50.2 / 50.1-j4.0) | 62.4 / 62.0-j6.0 (60.1 / 59.8-j5.8) | 44.4 / 44.4-j3.1 (42.7 / 42.8-j2.9) ohm |
| gain_1mhz / gain_1ghz, (OUTP-OUTN)/V(LINE) | 4.89 / 4.58 (4.90 / 4.67) | 4.48 / 4.11 (4.49 / 4.22) | 4.94 / 4.71 (4.94 / 4.76) |
| bandwidth_ghz (-3 dB) | 2.78 GHz (3.41) | 2.31 GHz (2.86) | 3.30 GHz (4.03) |
| out_cm_v (DC, line idle) | 1.213 V (1.213) | 1.162 V (1.161) | 1.258 V (1.257) |
| offset_out_mv / offset_in_mv, no mismatch | -0.008 / -0.002 mV | -0.006 / -0.001 mV | -0.010 / -0.002 mV |
| supply_ma (the front end's own) | 0.892 mA (1.099) | 0.706 mA (0.873) | 1.126 mA (1.386) |

Mismatch at tt (10 samples, seeds 1..10): offset_out_mv -23.8..+4.4 mV (sigma 9.1 mV), offset_in_mv
-4.83..+0.90 mV (sigma 1.84 mV), return_loss_db 26.19..26.85 dB (previous sizes: -20.1..+13.0 mV,
sigma 10.2 mV; -4.06..+2.67 mV, sigma 2.07 mV; 27.78..28.00 dB).

Against the tables above (previous sizes, both): the return loss, pad impedance, common mode and supply current agree (the blocks
bench's return_loss gives 27.9 / 19.7 / 21.5 dB on the same circuit). Two figures differ, and copies of
the tt, ss and ff decks with one change each ($RUNS/fe/diag) give the reasons:
- Gain, 4.90 against 5.09 at tt: this bench holds the line idle, LINE open at DC, while op_ac.tpl had a
  50 ohm source, which pulls LINE from 31 to 15 mV and gives M1 more current. With 50 ohm from LINE to
  ground the deck gives 5.09 / 4.68 / 5.10 (tt / ss / ff), the table's figures. The input offsets here
  are divided by the line-open gain, hence -4.06..+2.67 mV against -3.9..+2.6 mV for the same output
  offsets (-20..+13 mV, the same seeds).
- Bandwidth, 3.41 against 4.26 GHz at tt: the slicer as committed loads each output with 28.4 fF (both
  slicers, at 1 GHz with the outputs at 1.213 V), against about 20 fF of the version measured above.
  With 2 x 10 fF per output in place of the slicers the deck gives 4.37 / 3.63 / 5.24 GHz, against the
  table's 4.40 / 3.65 / 5.28. At ss the bandwidth stays at 2.9 GHz, above the 1 GHz Nyquist frequency.

## Layout

Drawn by `layout/grs_rx_fe.tcl` (`make layout`, Magic with the kit's device generators, wiring by
box and paint, the whole flattened into one cell); written to build/layout/grs_rx_fe.gds and .mag
(not committed). Picture: docs/plots/layout_grs_rx_fe.png (`layout/plot_layout.py`, from the
extracted drawing's GDS).

**Floorplan** (bottom to top, inside a p+ tap ring on VSS; 78.5 x 34.8 um over the ring, 2757 um2
by signoff's figure grs_rx_fe.area_um2, with 3.25 um fingers and load units of L 5.21; with 4 um
fingers and units of L 4 it was 78.5 x 34.3 um, 2721 um2; the drawing before that, with RL1 and RL2 one
unit each and no shield, 72.4 x 34.3 um, 2510 um2). The script draws the pair and load rows for any
finger width and unit length (its variables fw and ll): the figures set for 4 um fingers and L 4
units move with half the change beyond a finger's or a unit's end, and the rows above follow:

- termination row, 11 units of res_high_po W 5.73 L 3.18, the script's list
  `D RT RT RM RM RS RM RM RT RT D`: RT and RM on one centroid (the axis) with RS at the centre and a
  dummy (both ends on VSS) at each end. Pairs of like units rather than `RT RM RT RM`: a unit's head
  couples to its neighbour's across the 0.5 um between them, and this order leaves two places where an
  RT head (LINE) stands beside an RM head (SG) instead of six. Buses over the unit heads: VSS and GRET
  (metal2) over the bottom ends; over the top ones SG, a VSS shield and LINE (below).
  LINE leaves on the left, GRET on the right.
- a p+ tap strip (VSS) across the block under the pair row;
- pair row `D A B R B A D`: A = a half of M1, B = a half of M2 (nfet_01v8 nf 2, 3.25 um fingers, L 0.25,
  each half its own diffusion with the sources on the two outer strips and the drain on the middle one),
  R = M3 (one such finger) on the common centroid of M1 and M2, a dummy half at each end (gate, source
  and drain on VSS). The sources go down in metal3 to the LINE and SG buses, the drains up in metal2
  to the OUTP and OUTN straps; VB joins the gates by a poly bar over the fingers' top ends and metal1
  bars over the gate contacts at both ends (L 0.25 leaves room for contacts on alternate ends only).
- load row, 16 units of res_high_po W 1.41 L 5.21, list
  `D RB1 RB2 RB3 RL1A RL1B RL2A RL2B RL2C RL2D RL1C RL1D RB4 RB5 RB6 D` (below);
  VDD in metal2 over the bottom heads' upper band, from the left edge; RB chained head to head in
  metal1, RB3 to RB4 in metal2 over the top heads.
- CB (cap_mim_m3_1 22 x 22 um) on the right, beside the pair and load rows and clear of the LINE and SG
  buses; its top plate is reached from the VB spine (metal2, joining the gate bar, M3's drain and RB6)
  through metal3 and metal4, its bottom plate goes to the ring in metal2. The ring's right side sits
  6.1 um further out than its left side, for the wider load row.
- Ports on metal in the top cell, made in the order LINE GRET OUTP OUTN VDD VSS (LINE, GRET, OUTP, OUTN
  and VDD on metal2, VSS on the ring's metal1).

**RL1 and RL2 on a common centroid.** Their mismatch goes straight into the offset (OUTP - OUTN
moves by the load's relative error times its 0.59 V drop), and side by side a gradient of the sheet
resistance across the row moved one against the other. Each load is now four units of the RB unit,
two strings of two in series put in parallel (schematic RL1A + RL1B parallel to RL1C + RL1D): exactly
one unit's resistance at every corner, since every unit is the same. A string's two units stand side
by side, joined by a metal1 bridge over their top heads, so both its ends are bottom heads, next to
the straps. The strings stand in the order RL1 RL2 RL2 RL1 (units A A B B B B A A, an ABBA of strings)
about the axis x = 0, so both loads have their centroid there and a linear gradient moves them alike;
RB's six units keep three on each side (its centroid on the same axis, so the 4 RL / 6 RL ratio that
sets the output common mode holds too), and a dummy unit at each end of the row gives the outer units
the same surroundings as the inner ones. In each string one end is on VDD and the other on the
output; RL1's output ends are its two outermost units and RL2's its two innermost, so that no OUTP
head stands beside an OUTN head. The outputs leave their heads in metal1 straight down to the OUTP
and OUTN straps over the pair (the OUTP strap widened to RL1's outer units; RL2's lie over the OUTN
strap). RDL1 and RDL2 in the schematic are the load row's two dummies, so that LVS matches them
device for device (23 devices); the dummies of the termination and pair rows are in the layout alone,
as before (LVS matched 15 devices with them there and no dummy in the schematic).

**The shield between LINE and SG.** LINE and SG are the sources of M1 and M2: what couples them
moves M2's source with the pad and takes from the pseudo-differential gain. In the previous drawing
both were metal2 buses side by side over the termination row's top heads, 0.3 um apart, each also
crossing the other net's heads: 18.8 fF between them. Now (bottom to top over the top heads): SG is a
metal3 bus, reaching each RM unit through a metal2 pad on its head; a VSS metal2 line runs the whole
row between SG and LINE, onto the ring at both ends; under SG it widens into a plate over every top
head that is not an RM pad (the RT, RS and dummy heads), and over each RM head it covers the rest of
the head up to 0.25 um below LINE, so that no SG metal faces a LINE head and no LINE metal an SG head;
LINE's metal2 bus runs above the heads and reaches each RT unit by a tab over the upper part of its
head. Where M2's source stubs (metal3) cross the LINE bus to reach SG, the bus narrows to its upper
0.4 um. Why each part (measured on the extraction of intermediate drawings,
docs/notes/layout-shield-and-load-split.md): a shield line alone left 8.9 fF, since each bus still
lay over the other net's heads.

Wiring capacitance in the extracted netlist (Magic, "c" only; the nets' total, the part to VSS and
the largest other parts; this drawing (3.25 um fingers, L 5.21 units: the extraction in
$RUNS/fe/w13_fe_x_tt), then in brackets the drawing with 4 um fingers and L 4 units, then the one
before the shield, from the same extraction of each):

| net | total | to VSS | largest other parts |
|---|---|---|---|
| LINE | 31.9 fF (33.0; 39.1) | 24.5 fF (24.9; 15.6) | **4.1 fF to SG (4.3; 18.8)**; 2.0 fF to OUTP (2.4; 2.4) |
| SG | 27.4 fF (28.3; 36.1) | 17.3 fF (17.3; 8.7) | 4.1 fF to LINE; 2.0 fF to OUTN (2.4; 2.4) |
| GRET | 28.4 fF (28.4; 28.5) | 27.4 fF (27.4; 26.8) | 1.0 fF to SG (1.0; 1.7) |
| OUTP | 7.4 fF (7.9; 5.9) | 1.7 fF (1.7; 0.9) | 2.0 fF to LINE (2.4; 2.4); 1.5 fF to VDD (1.5; 0.0); 0.84 fF to OUTN (0.85; 1.0) |
| OUTN | 6.2 fF (6.8; 5.7) | 1.1 fF (1.1; 0.6) | 2.0 fF to SG (2.4; 2.4); 1.3 fF to VDD (1.3; 0.0); 0.84 fF to OUTP |
| VB | 57.2 fF (57.6; 57.4) | 52.0 fF (51.9; 51.6) | (beside CB's 1 pF) |
| all wiring | 167.6 fF (169.5; 156.5) | | |

The narrower fingers shorten the drain and source strips (about 0.4 fF less from each output to its
source net); the rest is the same drawing. The text below (the shield, the checks and the device
table) was written for the 4 um drawing; its figures are of that drawing where not said otherwise.

**LINE-SG coupling: 18.8 fF before, 4.3 fF after** (signoff's pex of each drawing, the net pair
LINE / sg of the extracted netlist). What is left (measured by erasing parts of copies of the
layout and extracting them again, $RUNS/layout/diag): about 1.7 fF inside the pair row (the source
strips of an M1 half and an M2 half stand 0.3 um apart), about 2 fF where M2's source stubs cross the
LINE bus, about 0.3 to 0.6 fF where an RT head stands beside an RM head (two places). At 1 GHz
4.3 fF is 37 kohm against SG's roughly 50 ohm: SG follows LINE by about 0.14 %, against 0.6 % before.
The shield and the plate add to both nets' capacitance to VSS (LINE 24.9 against 15.6 fF), but LINE's
total falls (33.0 against 39.1 fF): the pad sees 6 fF less. The outputs carry 2 and 1 fF more
wiring than before: each string's VDD end stands beside its output end (OUTP and OUTN to VDD, 1.5 and
1.3 fF), and the OUTP strap reaches out to RL1's outer units.

**Checks of this drawing** (`signoff run signoff/grs_rx_fe.toml -j 2`, report copied to
$RUNS/fe/signoff_grs_rx_fe_report, and again on these sources, $RUNS/grs_rx_fe_signoff, with the
same figures): SIGNOFF PASS; DRC: no violation in the kit's KLayout deck nor in
Magic's full rules (`drc style drc(full)`, 0 errors); LVS: 23 devices and 6 ports match, port order as
configured; pex: 167.6 fF of wiring capacitance, no wire resistance; fe_return_loss 26.08 / 18.33 /
22.92 dB at tt / ss / ff (at least 15); faults layout-line-bus-short (caught by LVS: seven
res_high_po in the layout against six) and rxfe-balance-to-line (caught by fe_return_loss, 11.21 /
14.18 / 9.18 dB) caught, both patches rebuilt on these sources.

**Checks of the drawing before** (4 um fingers, L 4 loads; `signoff run signoff/grs_rx_fe.toml -j 1`,
$RUNS/layout/signoff_grs_rx_fe): SIGNOFF PASS;
DRC: no violation in the kit's KLayout deck nor in Magic's full rules; LVS: 23 devices and 6 ports
match, port order as configured; pex: 169.5 fF of wiring capacitance, no wire resistance
(`parasitics = "c"`); fe_return_loss 27.01 / 19.56 / 21.17 dB at tt / ss / ff (at least 15); faults
layout-line-bus-short (caught by LVS) and rxfe-balance-to-line (caught by fe_return_loss, 10.89 /
13.75 / 8.93 dB) caught.

**Extracted netlist against the schematic** (the extraction of signoff's pex of this drawing, 3.25 um
fingers and L 5.21 units, $RUNS/fe/w13_fe_x_tt; one line per finger or unit, summed here):

| device | schematic | extracted |
|---|---|---|
| M1 (OUTP, VB, LINE) | W 13 nf 4 L 0.25; gate 3.25 um2; AD 1.885 um2 PD 14.16 um; AS 2.83 um2 PS 21.24 um | 4 fingers W 3.25 L 0.25 = W 13; gate 3.25 um2; drain (OUTP) 1.885 um2 / 14.16 um; source (LINE) 3.77 um2 / 28.32 um |
| M2 (OUTN, VB, SG) | as M1 | as M1 (drain OUTN 1.885 um2, source SG 3.77 um2) |
| M3 (VB, VB, SR) | W 3.25 nf 1 L 0.25; gate 0.81 um2; AD = AS = 0.9425 um2, PD = PS = 7.08 um | 1 finger W 3.25 L 0.25; 0.9425 um2 / 7.08 um on both sides |
| transistor dummies | none | 4 fingers (two nf 2 halves), all terminals on VSS |
| RT, RM | 4 in parallel, W 5.73 L 3.18 | 4 units each (res_high_po_5p73, l 3.18), LINE-VSS and SG-GRET |
| RS | 1, W 5.73 L 3.18 | 1 unit SR-VSS |
| RL1, RL2 | 4 units each, W 1.41 L 5.21: two strings of two in series, in parallel, VDD to OUTP / OUTN | 4 units each (res_high_po_1p41, l 5.21), the same strings |
| RB1..RB6 | W 1.41 L 5.21 in series VDD-RB1-..-RB6-VB | 6 units in series VDD to VB |
| load dummies RDL1, RDL2 | 2 units W 1.41 L 5.21, both ends and body on VSS | 2 units with both ends on VSS |
| termination dummies | none | 2 units with both ends on VSS |
| CB | cap_mim_m3_1 W 22 L 22, VB / VSS | cap_mim_m3_1 w 22 l 22, top plate VB, bottom VSS |

The drains keep the schematic's area exactly; each source has one outer strip more than a single
nf 4 device would (4.64 against 3.48 um2, about 1 fF more junction capacitance on LINE and on SG,
alike on both). Magic extracts the units as the fixed-width res_high_po_5p73 and _1p41; one unit of
each, at tt, gives 247.9 and 1178.2 ohm against 248.4 and 1176.5 ohm for the generic res_high_po with
W 5.73 and W 1.41 that the schematic uses (probe deck $RUNS/layout/rprobe.cir, one unit each, no
mult, run on the previous drawing's units, which are the same), within 0.2 %.

**What was checked before trusting the extraction.** The MIM and the gate capacitances come from the
same kit models in both netlists, so their sizes were compared, not simulated: CB is one
cap_mim_m3_1 of w 22 l 22 with its top plate on VB in both; every finger of M1, M2 and M3 has the
schematic's W and L (gate area 4.0, 4.0 and 1.0 um2); the drains' junction areas are the schematic's,
the sources' one strip larger (above). Not checked: the extraction's own wiring figures against
another extractor (there is none here besides Magic's).

### Extracted against schematic (bench fe, bench offset)

signoff/grs_rx_fe.toml's bench fe (section Bench fe) on the extracted netlist (capacitance only, the
netlist that every bench of the lane simulates) and on the schematic (`--schematic`), present sizes;
runs `signoff sim signoff/grs_rx_fe.toml fe --corner C [--schematic] --out $RUNS/fe/w13_fe_{x,s}_C -j 1`,
and for the front end's own offset the same with `--samples 10` (seeds 1..10) into
$RUNS/fe/w13_fe_{x,s}mm_C. Rerun on these sources, every figure of the table the same to the digits shown:
$RUNS/fe_xmm_C (extracted, nominal and 10 seeds), $RUNS/fe_s_C and $RUNS/fe_smm_C (schematic). The line is idle (open at DC), so the gains are the line-open ones. In
brackets, the extraction of the drawing before (4 um fingers, L 4 load units, 1.10 mA;
$RUNS/layout/fe/x_C and xmm_C, the table that stood here).

| figure | tt schematic | tt extracted | ss schematic | ss extracted | ff schematic | ff extracted |
|---|---|---|---|---|---|---|
| gain at 1 MHz, (OUTP-OUTN)/V(LINE) | 4.89 | 4.99 (5.00) | 4.48 | 4.54 (4.55) | 4.94 | 5.08 (5.07) |
| gain at 1 GHz | 4.58 | 4.54 (4.66) | 4.11 | 4.00 (4.14) | 4.71 | 4.73 (4.80) |
| -3 dB bandwidth | 2.78 GHz | 2.26 GHz (2.71) | 2.31 GHz | 1.89 GHz (2.26) | 3.30 GHz | 2.68 GHz (3.21) |
| output common mode, DC | 1.213 V | 1.211 V (1.211) | 1.162 V | 1.167 V (1.165) | 1.258 V | 1.249 V (1.250) |
| supply current | 0.892 mA | 0.895 mA (1.102) | 0.706 mA | 0.701 mA (0.868) | 1.126 mA | 1.141 mA (1.401) |
| pad impedance at 1 MHz | 52.2 ohm | 52.1 ohm (50.0) | 62.4 ohm | 62.3 ohm (60.0) | 44.4 ohm | 44.2 ohm (42.5) |
| return loss, worst 1 MHz..1 GHz (row fe_return_loss, at least 15 dB) | 26.72 dB | 26.08 dB (27.01) | 18.46 dB | 18.33 dB (19.56) | 23.38 dB | 22.92 dB (21.17) |
| front end's input-referred offset, 10 mismatch seeds | -4.83..+0.90 mV | -1.31..+3.96 mV (-3.46..+3.08) | -5.01..+0.94 mV | -1.37..+4.19 mV (-3.65..+3.26) | -4.76..+0.84 mV | -1.27..+3.83 mV (-3.39..+3.19) |
| its sigma (10 seeds) | 1.84 mV | 1.89 mV (2.39) | 1.88 mV | 1.97 mV (2.49) | 1.86 mV | 1.88 mV (2.39) |

The pole falls by 17 % at every corner, as the load resistor rises by 16/13 (23 %) and the pair's and
loads' own capacitance falls a little; the return loss at ss falls by 1.2 dB, as M1's input resistance
(about 1/(gm + gmbs)) rises with the narrower pair and lifts the pad from 60.0 to 62.3 ohm. The gains
are those of before within 0.3 % at 1 MHz (2 to 3 % lower at 1 GHz, the lower pole). The offsets'
spread is the drawing before's or smaller (10 seeds tell no difference: the same kit draw on other
devices).

The schematic of the drawing before (split loads RL1A..RL2D, 4 um fingers) gave 3.34 / 2.78 / 3.96 GHz
and offset sigmas of 1.77 / 1.80 / 1.82 mV; with one unit each the schematic
gave 3.41 / 2.86 / 4.03 GHz and offset sigmas of 2.07 / 2.12 / 2.13 mV. The
bench fe's mismatch samples of the two schematics differ in more than the loads: the kit draws each
device's mismatch in turn, and the two netlists hold different devices, so seed k is another sample.

**The receiver's offset (bench offset, benches/offset.py; benches/offset.md).** One bit's front end
with both slicers and their loads, the two-phase delay cell, the logic's trim search, then each
slicer's trip by bisection; mV at the pad against its idle level, 10 mismatch samples (seeds 1..10),
worst of the samples and both slicers, rms over the 20 slicer values of the signed figure. Runs:
`signoff sim signoff/jiroa.toml offset --corner C [--schematic] --out $RUNS/layout/offset_... -j 1`;
the previous drawing's and schematic's in a copy of the checkout before this change
($RUNS/layout/old). The previous drawing at ss and ff, from the CI run of that checkout
(docs/datasheet.md, Offset): before trim 7.93 / 8.38 mV, after 0.82 / 0.66 mV.

| front end | before trim: worst / rms | after trim: worst / rms (row offset_trimmed, at most 8 mV) | codes even / odd | range flags | run |
|---|---|---|---|---|---|
| **present sizes (W 13, L 5.21 loads), extracted, tt** | 3.69 / 1.84 mV | 0.67 / 0.37 mV | -1..+6 / -1..+6 | 0 | $RUNS/offset_tt |
| **present sizes, extracted, ss** | 3.78 / 1.87 mV | 0.56 / 0.39 mV | -2..+6 / -2..+7 | 0 | $RUNS/offset_ss |
| **present sizes, extracted, ff** | 3.85 / 1.85 mV | 0.75 / 0.42 mV | -1..+5 / -1..+5 | 0 | $RUNS/offset_ff |
| 4 um fingers, L 4 loads (1.10 mA), extracted, tt, the CI run of the sources before these | 2.92 / 1.85 mV | 0.85 / 0.45 mV | -2..+4 / -1..+6 | 0 | that run's offset/tt_sample_k |
| the same, ss | 2.87 / 1.86 mV | 1.01 / 0.41 mV | -1..+4 / -2..+6 | 0 | offset/ss_sample_k |
| the same, ff | 2.98 / 1.88 mV | 0.72 / 0.42 mV | -1..+4 / -1..+4 | 0 | offset/ff_sample_k |
| the drawing before the shield, extracted, tt | 7.86 / 3.20 mV | 0.73 / 0.39 mV | -13..+5 / -9..+6 | 0 | $RUNS/layout/offset_old_tt |
| 4 um fingers, L 4 loads (the drawing before), extracted, tt | 6.36 / 3.13 mV | 0.62 / 0.33 mV | -10..+5 / -9..+9 | 0 | $RUNS/layout/offset_new_tt |
| the drawing before, extracted, ss | 6.61 / 3.36 mV | 0.81 / 0.35 mV | -10..+6 / -9..+10 | 0 | $RUNS/layout/offset_new_ss |
| the drawing before, extracted, ff | 6.38 / 3.23 mV | 0.66 / 0.37 mV | -8..+5 / -8..+9 | 0 | $RUNS/layout/offset_new_ff |
| the schematic before (split loads), tt | 5.77 / 2.84 mV | 0.58 / 0.35 mV | -7..+2 / -9..+4 | 0 | $RUNS/layout/offset_new_tt_sch |
| previous schematic, tt | 5.39 / 2.49 mV | 0.58 / 0.31 mV | -8..+3 / -8..+4 | 0 | $RUNS/layout/offset_old_tt_sch (the same worst, rms and codes as benches/offset.md's $RUNS/hoff/offset_tt) |

The first six rows are of these sources and of the sources just before them (the same but for the
front end); the rows below them are of earlier sources (other slicer, delay cell and bench versions),
kept for the comparisons they were made for. At the present sizes the untrimmed rms is that of the
1.10 mA drawing on the same sources (1.84 / 1.87 / 1.85 against 1.85 / 1.86 / 1.88 mV), the worst
sample 0.8 to 0.9 mV further out at each corner (10 samples, the same seeds but other devices, so
another draw), and after the trim every slicer is within 0.75 mV (row offset_trimmed, at most 8 mV).
For the older rows: the untrimmed spread is the same within what 10 samples tell (rms 3.13 against 3.20 mV on the
extraction, 2.84 against 2.49 mV on the schematics; in each pair seed k draws another sample, since
the netlists hold other devices): the slicers' own offset (about 1.9 mV rms at the pad, benches/offset.md) and the pair's dominate it, and
the loads' share was small; the front end alone (bench fe above) shows the loads' part better, its
sigma 2.39 against 3.35 mV at tt (10 samples each; F = 1.96 with 9 and 9 degrees of freedom, about
the 16 % level, so not told from chance either). The trim takes either: offset_trimmed stays met.

What the differences between the extraction and the schematic come from (the gain, return-loss
and offset items measured on the previous drawing, $RUNS/fexp, run by hand with a copy of signoff's
start-up file; they hold for this drawing, whose devices are drawn as before):
- **Gain** (+2 %): the extracted transistors carry no nrd/nrs (the schematic's 0.29/W squares of
  source and drain); the schematic without them gave 4.996 at 1 MHz, the extraction's 4.996.
- **Bandwidth** (-19 % at tt, -14 % in the previous drawing): the wiring on the outputs, 7.9 fF on
  OUTP and 6.8 fF on OUTN, of which 2.4 fF to LINE or SG and 0.85 fF between the outputs (counted
  twice in the difference), against about 38 fF that the outputs carry besides (the slicers' 28.4 fF,
  fe_wired's 4 fF, the drains and the loads). In the previous drawing, with every capacitor on OUTP and
  OUTN removed, the extraction gave the schematic's 3.41 GHz again. At ss it was 2.26 GHz, 2.3 times
  the 1 GHz Nyquist frequency (2.45 GHz before), and is 1.89 GHz with the present sizes (1.9 times);
  the lane at ss meets its rows with the present sizes (section In the lane, $RUNS/lane_ss). The split loads cost 0.07 GHz on the schematic (3.34 against 3.41 GHz at tt: the kit's
  model of four units in place of one).
- **Return loss** (-0.9 dB at tt): the pad's 33 fF of wiring (39 fF before).
- **Offset spread**: the extracted netlist draws every finger and resistor unit on its own, the
  schematic draws one device for M1 (W 16, nf 4) and one for RT (mult 4); the kit scales each draw with
  the device's area, so both should spread alike. With 40 seeds at tt on the previous drawing
  ($RUNS/fex/xmm40_tt, smm40_tt) the extracted sigma was 3.24 against 2.69 mV, which 40 samples do not
  tell from chance (a variance ratio of 1.45 with 39 and 39 degrees of freedom, about the 13 % level).
  The slicers' trim (row offset_trimmed) takes either: its range is about +-55 mV at the slicer's
  input (fit_slc_trim_v at index -15 and +15).

## In the lane and the blocks bench (present sizes)

`signoff sim signoff/jiroa.toml blocks|lane --corner C --out $RUNS/{blocks,lane}_C -j 1` on these
sources (schematics with this extracted front end). In brackets the same figure in the CI run of the
sources before them, identical but for the front end at its previous sizes (1.10 mA; the per-corner
command.log files of that run). Every row of both benches is met at each corner, but those of
signoff/pending: trim_range and trim_step (not built yet) and timing_margin_perturbed, whose figure at
ss fell from 0.232 to 0.223 UI with these sizes (docs/notes/rxfe-089-perturbed-margin-ss.md).

| figure | tt | ss | ff |
|---|---|---|---|
| lane energy_pj_per_bit (row energy, at most 20) | 5.689 (5.889) | 4.564 (4.716) | 6.444 (6.705) |
| of which energy_front_end_pj | 0.828 (1.018) | 0.614 (0.760) | 1.096 (1.344) |
| of which energy_clock_path_pj (the receiver clock path / 16, its front end among it) | 0.162 (0.174) | 0.135 (0.144) | 0.197 (0.213) |
| lane sampling_margin_ui (at least 0.3) | 0.394 (0.400) | 0.332 (0.338) | 0.440 (0.440) |
| even early / late, odd early / late margin | 197 / 276, 201 / 271 ps (200 / 276, 205 / 269) | 166 / 292, 170 / 290 ps (169 / 293, 175 / 290) | 220 / 262, 224 / 258 ps (220 / 262, 225 / 257) |
| lane eye at the pad, height / width | 202.1 mV / 0.961 UI (201.2 / 0.964) | 154.2 / 0.945 (154.2 / 0.948) | 227.6 / 0.976 (224.9 / 0.978) |
| front-end output eye, height / width | 844.1 mV / 0.952 UI (872.0 / 0.957) | 558.4 / 0.929 (586.6 / 0.937) | 958.7 / 0.971 (977.9 / 0.975) |
| model_sampling_margin (at most 20 %) | 1.99 % (1.95) | 3.01 % (2.37) | 2.23 % (2.73) |
| blocks clk_data_fe_delay_diff_ps (the design's aim: within 5 ps) | -4.31 (-3.24) | -4.64 (-3.76) | -2.39 (-1.76) |
| blocks pad to CK less pad to CKB (char_clk_ckd/ckdb_delay_pad_s) | 6 ps (4) | 9 ps (6) | 2 ps (1) |
| blocks timing_margin (model, stretch row, at least 0.3 UI) | 0.396 (0.394) | 0.339 (0.359) | 0.419 (0.423) |
| blocks timing_margin_perturbed (pending, at least 0.3 UI) | 0.3095 (0.3077) | 0.2231 (0.2316) | 0.3481 (0.358) |
| blocks return_loss (row return_loss, at least 15 dB) | 26.08 dB (27.01) | 18.33 dB (19.56) | 22.92 dB (21.17) |
| fit_fe_gain / fit_fe_pole_hz | 5.12 / 2.31 GHz (5.15 / 2.77) | 4.68 / 1.93 GHz (4.71 / 2.31) | 5.19 / 2.73 GHz (5.18 / 3.27) |
| char_dly_dead_codes | none (none) | none (none) | none (none) |

The clock/data delay match is the tightest of the front end's own figures: 0.36 ps from its 5 ps at
ss. The lower pole narrows the front end's output eye (0.009 UI at ss) and with it the model's
margins at ss: the fit set's by 0.020 UI, the x1.25 set's (pending) by 0.009 UI. The lane's CPU per
simulated bit: 1.96 / 1.83 / 2.01 s at tt / ss / ff (three lanes and other runs beside); a lane took
704 / 663 / 718 s of wall time, a blocks run 212 / 189 / 185 s.

## For the other blocks

- Slicer input: common mode 1.16..1.26 V (DC), swing about +0.35 / -0.6 V differential for +-100 mV at the
  pad; OUTN carries only the GRET path and the slicers' kickback. The swing is larger for LINE
  negative (the square law): in the PRBS bench the mean common mode fell about 55 mV below the DC
  value, of which about 40 mV comes from that bench's 50 ohm DC path (an estimate from the offset table).
- Each front end sinks its GRET-side bias current, about 0.40 mA at tt (0.49 mA at the previous
  sizes), into GRET: the lane's four front ends (bit, clock, two aggressors) put about 1.6 mA into the
  return, and any DC resistance of GRET against VSS
  becomes an offset (GRET gain about 3.9).
- LINE sits about 25 mV above ground at tt with the line open at DC (23 / 27 mV at ss / ff; 31 mV at the
  previous sizes; less with a low-resistance transmitter); the transmitter sees this bias and the 0.40 mA.
- The output pole is lower than at the previous sizes (2.26 / 1.89 / 2.68 GHz extracted at tt / ss /
  ff, against 2.71 / 2.26 / 3.21): the front end's delay from pad to output is some 10 ps longer at
  ss (data_fe.cir of the blocks bench: 80 / 70 ps rising / falling against 68 / 60 ps, schematic with
  8 fF per output for the wiring, $RUNS/fe/h), alike in the data and the clock front end.
- The offset calibration should see the transmitter's mission DC output resistance (see the table above).

## Not run

- At the present sizes (W 13, L 5.21 load units): the design decks of section Measured (DC, AC, PRBS,
  clock, offset against the line's DC path) were not rerun. Rerun on these sources, at tt, ss and ff:
  `signoff run signoff/grs_rx_fe.toml` (DRC, LVS, bench fe, both faults: SIGNOFF PASS,
  $RUNS/grs_rx_fe_signoff, a copy of build/signoff/grs_rx_fe), bench fe on the extraction (10 seeds)
  and on the schematic (with and without 10 seeds: $RUNS/fe_xmm_C, $RUNS/fe_s_C, $RUNS/fe_smm_C), the
  blocks bench, the lane and the offset bench (10 samples) of signoff/jiroa.toml (section In the lane,
  the offset table). The blocks bench with the fault rxfe-term-mult ran at tt and ss only
  (docs/notes/fault-rxfe-term-mult.md), and with the fault rxfe-term-width, which replaced it, at tt, ss
  and ff (docs/notes/fault-rxfe-term-width.md); `signoff run signoff/jiroa.toml` (its faults check among
  the rest) was not run apart from CI.
- The tables before section Layout are from the schematic with estimated wire loads (the block's
  first design runs); section "Extracted against schematic" gives the extraction's figures beside the
  schematic's on one bench. The PRBS, clock and offset-against-source tables were not rerun on the
  extraction; the lane, which carries the extracted block with the real channel and transmitter, was.
- The transmitter's DC output resistance, which sets the residual offset, was estimated, not
  simulated apart (the offset bench holds the idle transmitter at the line's far end).
- In the first design runs, mismatch only at tt, front end alone, 10 seeds (section Layout has bench fe's
  10 seeds at every corner and the offset bench's 10 samples at tt, ss and ff).
- No supply-noise (PSRR) or GRET-noise transient; no supply or temperature sweep beyond the three corners.
- The forwarded-clock case of section Measured was run into 20 fF per output, not into clk_amp; the
  blocks bench's clock-path deck and the lane run the clock front end into clk_amp.
- The slicer loads of section Measured are a snapshot of cells/sa_slicer.sch taken while its sizes were
  still changing; bench fe and the lane use the slicer of these sources.
