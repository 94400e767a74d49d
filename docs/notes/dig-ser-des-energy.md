# ser8to2 and des2to8: the serialiser's and deserialiser's energy cut

(The serialiser and deserialiser of this note are not in these sources. Together with the small-stage
delay cell (cells/dly_cell.md) they moved the bit-7 training at ss to code 29, and the lane's sampling
margin there to 0.294 UI, under the row's 0.3 (the CI run of those sources, run F of
docs/notes/ci-time-minutes.md); with the delay cell alone it is 0.314 UI. They were taken out, and
their 0.47 pJ/b at tt with them, until the deskew centres the window on measured codes per UI:
docs/notes/lane-energy-aim.md.)

**Why.** In the lane at tt (7.01 pJ/b against the goal of 5 pJ/b) the serialiser took 0.44 pJ/b and
the deserialiser with its clock-pin load 0.51 pJ/b (README's lane run, energy breakdown of
docs/notes/lane-energy-breakdown.md): 0.95 pJ/b for two blocks that hold a few dozen flops.

## Where it went (cost finding, schematic, tt)
One dff_r on a 1 GHz clock with D held draws 18.5 uA (its two clock inverters and the TG and keeper
gates that they drive, about 10 fF charged every period), and a change of D costs it about 24 fC more
(42.3 uA with D toggling every period); an inv_x4 clocking eight flops at 1 GHz, some 30 fF, about 55 uA
(decks $RUNS/digi/flop, one flop each on its own ammeter). des2to8 ran eleven dff_r on the 1 GHz clock
(two four-flop shift chains, the even-bit capture flop, the counter) and an inv_x4 for the falling-edge
clock of eight of them: some 200 uA of clock and 100 uA of data on 1 GHz flops out of 0.557 mA.
ser8to2 ran twelve dff_r on CK or CKB (two four-flop shift registers with load muxes, the counter, its
copy): some 220 uA of clock out of 0.498 mA. The 250 MHz parts (des2to8's byte register) were small.

## What was done
- **des2to8** (netlists/des2to8.spice): a demultiplexer by the divide-by-4's phases. The even stream
  passes a latch (new leaf latch_n, transparent while CK is low), which holds E(k) from the next rising
  edge to the falling edge after it; the pair E(k), O(k) is then sampled together on one 250 MHz phase,
  one CK edge after E(k) left the slicer; the four phases come from the Johnson counter's four
  transitions through one inverter each (the odd flops' phases two inverters later:
  docs/notes/dig-des-odd-window.md). Pairs 0..2 wait in pair flops, pair 3 goes straight into the byte
  register on the fourth phase. On the 1 GHz clock: one latch and the two counter flops (before: eleven
  flops and an inv_x4). Everything else toggles at 250 MHz or with the data. The byte order, the
  byte clock CK250 (rising in the middle of the 4 ns in which Q holds) and the start without reset
  are those of before.
- **ser8to2** (netlists/ser8to2.spice): each stream is a 4:1 tree of three mux2 in front of its output
  flop, selected by the counter (O) or its CKB copy (E); D2..D7 wait in a 250 MHz register clocked with
  CK250, D0 and D1 go to the trees from their input inverters. On CK and CKB: six flops (before:
  twelve). The contract is unchanged: the same sampling window of D, output windows, latency, reset
  behaviour (docs/notes/dig-blocks.md); three timing faults on the way are in
  docs/notes/dig-ser-register-clock.md.
- **New leaf dff** (cells/dff.sch, cells/dff.md): a flop without reset and with smaller clock devices
  (12.7 uA at 1 GHz with D held, against dff_r's 18.5), for everything that needs no reset and has
  time to spare: des2to8's counter, pair flops and byte register, ser8to2's register and the copy flop
  p1. dff_r, inv, inv_x4, mux2 and nor2 are unchanged, so the predrivers, the clock dividers and the
  other blocks that share them do not move.
- **ckb_dummy** (netlists/grs_rx.spice) follows des2to8's smaller CK pin (two dff clock inputs, the
  latch's clock and 3 fF: about 8 fF against 18.7 fF, an estimate from the leaves): two inv and 3.5 fF (was an inv_x4, three inv and
  3 fF). des_pin_err_ps (benches/blocks/des_pin.cir, the blocks bench's check of it): -0.03 ps at tt
  ($RUNS/digi/blocks_tt); in a side deck of the same drivers ($RUNS/digi/pin) -0.03 / -0.11 / 0.00 ps at
  tt / ss / ff, against +-0.5 ps for a fF more or less.
- Lists: dff and latch_n in signoff/jiroa.toml's library and in the blocks and lane benches' cells; the
  offset bench's list loses inv_x4 (its deck's ckb_dummy now holds only inv).

Rejected on the way: latch_n for ser8to2's counter copy (a hold race of some 100 ps at ff against the
counter's next change, for about 10 uA); a second byte register avoided by letting the last pairs out
unregistered (Q would hold under 3 ns); a TSPC flop (dynamic nodes and edge-rate sensitivity, for a
small gain over dff at these rates).

## Figures
Block benches (docs/notes/dig-blocks.md: E, O and CK250 loaded with 15 fF, Q with 5 fF), supply
current of the block alone and the energy per bit it makes at 2 Gb/s (I x VDD / 2 Gb/s):

| block | tt | ss | ff | runs |
|---|---|---|---|---|
| ser8to2 before | 0.498 mA, 0.448 pJ/b | 0.498 mA, 0.426 pJ/b | 0.532 mA, 0.503 pJ/b | base_ser_tt; ss, ff from dig-blocks.md's earlier table |
| ser8to2 after | 0.335 mA, 0.301 pJ/b | 0.327 mA, 0.280 pJ/b | 0.351 mA, 0.332 pJ/b | fin4_ser_{tt,ss,ff} |
| des2to8 before (a copy) | 0.557 mA, 0.501 pJ/b | 0.545 mA, 0.466 pJ/b | 0.584 mA, 0.552 pJ/b | base_des_tt; ss, ff as above |
| des2to8 after (a copy) | 0.229 mA, 0.206 pJ/b | 0.222 mA, 0.190 pJ/b | 0.241 mA, 0.227 pJ/b | fin_des_{tt,ss,ff} |

Timing at the corners (docs/notes/dig-blocks.md has the whole tables): ser8to2's outputs settle 262 /
193 / 310 ps before their windows and hold 214 / 276 / 174 ps after them at tt / ss / ff (263 / 196 /
313 and 214 / 276 / 173 before); des2to8's Q is settled 1.70 / 1.59 / 1.77 ns before CK250's rising
edge and holds 2.21 / 2.29 / 2.16 ns after it (1.74 / 1.67 / 1.80 and 2.23 / 2.30 / 2.19 before); its
input window is at least 0..800 ps (E) and 0..600 ps (O) at ss and ff, against the slicers' 150..450 ps.

The lane at tt, on these sources (`signoff sim signoff/jiroa.toml lane --corner tt --out
$RUNS/digi/lane_tt -j 2`, schematic with the extracted front end):

| | energy | pumps | predrivers | serialiser | front end | slicers | delay cell | deserialiser and its pin load | clock path / 16 | clock driver / 16 |
|---|---|---|---|---|---|---|---|---|---|---|
| before (README's lane run) | 7.008 | 1.794 | 0.930 | 0.438 | 1.019 | 0.238 | 1.725 | 0.513 | 0.181 | 0.170 |
| after ($RUNS/digi/lane_tt) | 6.544 | 1.794 | 0.930 | 0.287 | 1.018 | 0.239 | 1.726 | 0.198 | 0.181 | 0.170 |

(pJ/b; the parts add up to 6.544 pJ/b.) The serialiser and the deserialiser with its pin load: 0.951
-> 0.485 pJ/b. Every other part moved by 0.001 pJ/b or less: the delay cell drives about 10 fF less on
each phase (des2to8's pin and ckb_dummy), worth some 0.03 pJ/b, but training chose code 22 against 21
before, one more step of switched load. The lane's other figures: 0 errors in 275 bits (281 before),
pad eye 201.1 mV and 0.9641 UI (200.9 mV, 0.9638 UI), sampling margin 0.362 UI (0.340: even 181 / 295 ps,
odd 188 / 287 ps early / late, against 170 / 306 and 175 / 300), the model's margin error 9.4 % (10.6 %),
trained trims 17 / 0 (the same). CPU at tt: 2.25 s a bit against 5.35 before, under unlike load (the
whole run's characterisation took 131 CPU s against 598), so the two do not compare; the deck holds about
230 fewer transistors (ser8to2 about 420 against 490, des2to8 about 430 against 580).

The lane at ss (`--corner ss --out $RUNS/digi/lane_ss`), against README's CI run: energy 5.511 pJ/b
(5.956), serialiser 0.267 (0.41), deserialiser and its pin load 0.183 (0.48), delay cell 1.642 (1.65),
the other parts within 0.01 pJ/b (pumps 1.308, predrivers 0.840, front end 0.760, slicers 0.227, clock
path 0.151, clock driver 0.134); 0 errors in 278 bits (276), pad eye 154.3 mV and 0.948 UI (154.2 mV,
0.948 UI), sampling margin 0.370 UI (0.346; even 185 / 279 ps, odd 200 / 267 ps), model margin error
10.8 % (11.6 %), trained delay code 28.
The lane at ff (`--corner ff --out $RUNS/digi/lane_ff`): energy 7.137 pJ/b (7.639), serialiser 0.317
(0.48), deserialiser and its pin load 0.221 (0.57), delay cell 1.497 (1.49), the other parts within
0.01 pJ/b (pumps 2.036, predrivers 1.048, front end 1.344, slicers 0.263, clock path 0.221, clock driver
0.191); 0 errors in 272 bits (278), pad eye 224.9 mV and 0.978 UI (224.8 mV, 0.978 UI), sampling margin
0.462 UI (0.440; even 231 / 251 ps, odd 236 / 246 ps), model margin error 6.5 % (7.3 %), trained delay
code 11. So the two blocks together: 0.485 / 0.450 / 0.538 pJ/b at tt / ss / ff, against 0.95 / 0.89 /
1.05 before.

## Not run
No layout or extraction of these blocks; no mismatch; no supply noise; the blocks bench at ss and ff
(des_pin_err_ps there only from the side deck); the offset bench only at tt (its deck carries the new
ckb_dummy; `signoff sim signoff/jiroa.toml offset --corner tt --out $RUNS/digi/offset_tt`: after trim
0.04..0.65 mV over the 10 samples, met); des2to8 with a CK duty other than 50 % only as noted in dig-blocks.md. README.md and
docs/datasheet.md still give the figures from before this change.
