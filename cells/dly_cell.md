# dly_cell: the two-phase delay cell of each bit's slicer clocks

Ports, in netlist order: `IN INB S4 S3 S2 S1 S0 OUT OUTB VDD VSS`.

- `IN`, `INB`: the forwarded clock's two phases, grs_rx_clk's trunks CK and CKB (the cell takes both
  phases in: netlists/grs_rx_clk.spice has two trunks, netlists/grs_rx.spice passes CK and CKB).
- `S4..S0`: the delay code, S4 the MSB, 0 = least delay (grs_rx's DLY4..DLY0); static CMOS levels.
- `OUT` = IN delayed (grs_rx's CKD: the even slicer on its rising edge, and des2to8);
  `OUTB` = INB delayed by the same code (CKDB: the odd slicer on its rising edge).

The schematic cells/dly_cell.sch is written by cells/gen_dly_cell.py (some 220 devices in two identical
chains); its text box gives the same topology and reasons in short.

## Topology and sizes

| part | devices | sizes (um) | why |
|---|---|---|---|
| chain (one per phase) | five copies of clk_buf's two stages: A = nfet 1 / pfet 2.5, B = nfet 3 / pfet 7.5 (two fingers), L 0.15 | as clk_buf | the specification's "clock buffer of clk_buf": the insertion delay tracks the clock tree over supply and temperature; IN -> A -> N1 -> B -> N2 ... N9 -> B -> OUT |
| bank on N1..N8 (each chain) | 5 bits; bit k = 2^k unit branches (mult 2^k): nfet switch 0.42 / 0.15 in series with an NMOS gate capacitor (source, drain, body at VSS) | B-node unit capacitor 0.8 x 0.8, A-node unit 0.42 x 0.15 | identical units, so the delay depends only on the number of units in and the weights are binary by construction (docs/notes/clk-dly-finger-switches.md); the B stage drives 3x the A stage, so its nodes take the larger units; N9 is left free so the last stage restores a sharp edge into the slicer clocks |
| gate buffers (shared by both chains) | per bit: MBIk nfet 0.42 / pfet 1, then MBGk the same unit with mult 2^(k+1) | | every unit branch sees the same gate-drive impedance, and the switching nodes cannot kick the S lines; each S pin sees one small gate |
| wire estimates | Cw 4 fF on each A-node bank, 6 fF on each B-node bank, 2 fF on OUT and OUTB | | about 20 / 30 / 10 um of metal 1-2 at 0.2 fF/um |

Why two chains: the odd slicer's clock used to be an inverter after CKD, and came 0.18..0.26 UI late
(docs/notes/clk-ckdb-inverter-skew.md). Now both sampling edges are rising edges of identical circuits
driven by the two phases, so they are as far apart as the phases at every code and corner.
Why an NMOS capacitor behind an nfet switch: the switch passes the node only up to VDD - Vtn and the
NMOS gate is inverted only above Vtn, so each unit loads its node in a window around the 50 % point and
little in the tails (a PMOS capacitor, inverted down to 0 V, left the nodes unsettled at ss, code 31:
docs/notes/clk-dly-settling.md); the switch's overdrive at the 50 % point is smaller at the slow corner,
which offsets its weaker drive (range ss/ff 1.22).
Why five copies: 32 codes need about 650 ps at ss for 500 ps at ff; spread over eight loaded nodes each
carries about 80 ps of it (four copies left the last A node at 0.57 V at ss, code 31).
Input: IN and INB each see one A stage, 4.33 fF at tt (4.28 ss, 4.45 ff) at code 0 and 4.19 fF at code
31 ($RUNS/clk/proto/cbuf.cir, runs $RUNS/clk/runs/cbuf_*; not committed). The lane's stand-in
for the other 15 cells, `dly_cin` = 4.3 fF on each trunk in benches/jiroa_bench.py, is that figure.

## Block bench (benches/blocks/dly_cell.cir, schematic)

One cell stepped through its 32 codes in one transient (S4..S0 a binary counter behind 1 kohm: code 0
until 4.6 ns, then 4.5 ns a code; each code's figures from the last cycle of its slot, at least 1.2 ns
after the code change: docs/notes/clk-dly-deck-cost.md), each phase from an ideal 1 GHz source behind
50 ohm through a clk_buf with a trunk-stage load, OUT loaded by the even sa_slicer and ckb_dummy
(standing for des2to8's CK pin; checked against des2to8 itself at every run by
benches/blocks/des_pin.cir, des_pin_err_ps), OUTB by the odd sa_slicer and ckb_dummy; a second run at
code 31 with a 513 ps input high time gave duty_skew_code31_ps in these runs (the deck no longer runs it:
no figure read it, and the characterisation now takes the cell on the trunks' own duty cycle,
benches/blocks/dly_trunk.cir; docs/notes/ci-time-characterise.md). Runs:
`signoff sim signoff/jiroa.toml blocks --corner X --out $RUNS/hcost/blocks_X -j 1`, X = tt, ss, ff.

| figure | tt | ss | ff |
|---|---|---|---|
| delay, code 0 / code 31 (IN rising to OUT rising) | 659.1 / 1239.5 ps | 884.4 / 1533.0 ps | 507.3 / 1039.9 ps |
| range, code 31 minus code 0 (limit at least 250; aim 500) | 580.4 ps | 648.6 ps | 532.6 ps |
| largest / smallest step (limit 25) | 19.29 / 17.41 ps | 21.90 / 19.45 ps | 17.72 / 15.42 ps |
| steps that do not increase the delay | 0 | 0 | 0 |
| worst skew: OUTB rising - OUT rising - 500 ps, over 32 codes | 0.01 ps | 0.10 ps | 0.01 ps |
| OUTB's delay minus OUT's, worst over 32 codes | 0.01 ps | 0.10 ps | 0.01 ps |
| OUT high time (500 + falling delay - rising delay), code 0 / 16 / 31 | 532 / 560 / 579 ps | 493 / 499 / 403 ps | 550 / 582 / 607 ps |
| settling at code 31: worst distance from the low / high rail over a period | 0.7 / 3.2 % | 10.3 / 3.0 % | 0.0 / 2.1 % |
| duty_skew_code31_ps: what the cell adds to a 13 ps duty error of its inputs | 11.0 ps | 44.2 ps | 4.1 ps |
| des_pin_err_ps (des2to8's pin against ckb_dummy) | 0.89 ps | 1.07 ps | 0.67 ps |
| least settling before a measured edge (settle_min_ps) | 1.73 ns | 1.76 ns | 1.72 ns |

Against the deck of four copies that it replaces (each stepping 8 codes, 6 ns a code; run again on
main's deck at tt and ss, $RUNS/hcost/old_dc_tt, old_dc_ss): every code's rising, odd and falling
delay within 0.10 ps at both corners, duty_skew_code31_ps within 0.1 ps (11.03 / 44.30 ps there, after
44 ns at code 31 against 10 ns here). Every code moves both sampling edges together (OUTB's delay
follows OUT's within 0.1 ps). The steps are smooth (tt 17.4 at the bottom rising to 19.3 near code 15,
back to 18.0 at the top). Cost of the deck (ngspice's analysis time in the bench run, both runs; the
machine shared with other runs): 190 s at ss, 138 s at ff, 0.37 GB; /usr/bin/time -v on the deck alone:
163 s at tt, 144 s at ss ($RUNS/hcost/dcnew2_tt, dcnew2_ss). The four-copy deck took 706 s (tt) and
699 s (ss) and 2.2 GB; des_pin.cir takes about 10 s and 0.5 GB.

What is not met or is weak:
- Settling: at ss, code 31, node N7 (the last loaded A node) keeps 10.3 % of VDD at the end of its low
  phase; every other node is under 9 %, OUT and OUTB under 3 %. The bench fails only at 15 %.
- Duty cycle: at high codes the delay depends on the duty cycle of the phases (a 13 ps duty error
  becomes 44 ps at ss, code 31), and OUT's own duty moves from 40 % (ss, code 31) to 61 % (ff, code 31).
  With the real clock path at ss the odd clock stops at codes 30 and 31 (29..31 in the deck of 16
  cells; below and docs/notes/clk-dly-duty-memory.md). des2to8 samples both bits on phases of its divider that follow
  CKD's rising edges (netlists/des2to8.spice), and CKD's falling edge only reopens its even-bit latch: a
  short high time (403 ps at ss, code 31) reopens it about 100 ps early, which takes about that much from
  the margin between the latch's output changing and the even pair flops sampling it (an estimate from
  the structure; des2to8's bench with CK high for 403 ps passed its two timing cases at ss, the margin
  itself not measured: docs/notes/dig-blocks.md). (The des2to8 before captured
  the odd bit on CKD's falling edge, which at ff, code 31, came 107 ps after CKDB's rising edge.)

## Clock-path deck (now benches/blocks/clock_path_full.cir, schematic)

(The characterisation now runs this path as two decks, the path up to the trunks and the cell on the
trunks' edges, benches/blocks/clock_path.cir and dly_trunk.cir; the whole deck below is their reference,
docs/notes/ci-time-characterise.md. The figures of this section are of the earlier runs named.)

The clock lane's transmitter, the uncoupled package line with its pads, grs_rx_clk, on its trunks one
cell in place (CKD and CKDB loaded as in grs_rx) and the other 15 bits' cells as 15 x 4.3 fF on each
trunk, as the lane deck has it; the cell steps through its 32 codes in one transient (code 0 until
9.5 ns, then 4.5 ns a code). Each delay is from the clock pad's crossing (v(rck) - v(gret) through the
mean of its levels) to the clock's rising VDD/2 crossing: code 0 and the clock-path figures the mean
of 3 settled cycles (pad crossings after 5, 6, 7 ns), codes 1..31 the last cycle of their slot, at
least 1.2 ns after the code change (docs/notes/clk-dly-deck-cost.md). The data front end's delays come
from benches/blocks/data_fe.cir (the data lane alone). Runs $RUNS/hcost/blocks_{tt,ss,ff} (the
characterisation's decks char_clock_path, char_data_fe).

| figure | tt | ss | ff |
|---|---|---|---|
| pad rising to CKD rising, code 0 | 1089.1 ps | 1437.5 ps | 854.1 ps |
| CKD range, last live code minus code 0 / largest step | 569.7 / 19.4 ps | codes 0..29: 583.9 / 21.0 ps | 528.8 / 17.7 ps |
| pad falling to CKDB rising, code 0 | 1090.9 ps | 1450.1 ps | 852.2 ps |
| ckdb_minus_ckd over the live codes | 1.8 .. 16.9 ps | 12.2 .. 85.8 ps (codes 0..29) | -1.9 .. 1.8 ps |
| dead codes (CKD or CKDB does not toggle) | none | 30, 31 (no CKDB edge) | none |
| clock pad high time | 512.3 ps | 511.7 ps | 511.0 ps |
| pad to clk_amp's CK / CKB (rising / falling pad edge) | 227.4 / 229.9 ps | 292.6 / 305.1 ps | 183.1 / 181.4 ps |
| pad to the trunks CK / CKB | 427.8 / 430.1 ps | 550.7 / 563.2 ps | 345.3 / 343.5 ps |
| data pad to the data front end's output (rising / falling; data_fe.cir) | 54.5 / 50.9 ps | 60.7 / 64.6 ps | 48.8 / 42.2 ps |
| least settling before a measured edge (settle_min_ps) | 2.11 ns | 1.76 ns | 1.99 ns |
| the deck's cost: ngspice analysis time, peak size | 464 s CPU with data_fe.cir (char_cpu_clk_s) | 503 s, 0.56 GB | 351 s, 0.56 GB |

Against the deck of 16 cells that it replaces (codes 0..15, then 16..31, all 16 cells on the trunks;
run again on main's deck at tt and ss, $RUNS/hcost/old_cp_tt, old_cp_ss; 809 / 970 CPU s, 5.8 GB),
per code, new minus old:

| | CKD code 0 / 31 | CKD, worst over the codes | CKDB code 0 / 31 | CKDB, worst over the codes |
|---|---|---|---|---|
| tt | 1088.4 -> 1089.1 / 1659.7 -> 1658.8 ps | -0.95 ps (code 14) | 1092.4 -> 1090.9 / 1678.3 -> 1675.7 ps | -2.7 ps (code 15) |
| ss | 1437.5 -> 1437.5 / code 28: 2000.6 -> 2003.1 ps | +2.5 ps (code 28) | 1453.0 -> 1450.1 / code 28: 2082.6 -> 2062.6 ps | -4.9 ps up to code 25; -6.3, -9.9, -20.0 ps at codes 26, 27, 28 |

At ss the old deck's dead codes were 29..31; here code 29 is live (CKD 2021.4 ps, CKDB 2107.2 ps,
steady within 0.5 ps over 30 ns in a development run that held it, after 27 and 28 or from the start)
and 30, 31 are dead. Near the codes where the odd clock dies its delay is steep in what loads and
feeds the cell; the two decks differ there in the other 15 cells (16 switching cells and 32 slicers
on the receiver supply and on the trunks in the old deck, capacitors here and in the lane deck),
which is the supposed cause of the difference, not measured. The ff corner was not run on the old
deck; the old figures of cells/dly_cell.md's earlier version ($RUNS/clk/runs/clock_path_ff)
were 854.5 / 854.0 ps at code 0, 529.9 ps of range, -0.5 .. 3.5 ps of ckdb_minus_ckd.

The odd clock's delay from its own pad edge exceeds the even one's by what clk_amp and the front end
add (2.5 / 12.5 / -1.7 ps at tt / ss / ff) plus what the cell adds to the pad's duty error at high
codes. The sampling clocks' spacing is therefore 500 ps plus the pad's duty error (11..12 ps) plus
ckdb_minus_ckd: 14..29 ps at tt, 9..13 ps at ff, 24..98 ps at ss (codes 0..29).

## Drift of the sampling point against the data, and the range

The sampling point against the data, at code k: T(k) = (clock pad to CKD rising) - (data pad to the
data front end's output rising), from the deck of 16 cells ($RUNS/clk/runs; the present deck
moves CKD by at most 2.5 ps up to code 28); the clock lane is launched a quarter period
after the data lane, so its pad edges mark the data bits' centres, and sampling at a bit's centre needs
T(k) = 0 modulo 500 ps. (The slicer's own aperture, from its clock edge to its effective sampling
instant, is not included: it drifts too, and the slicer bench that measures it is not built.)

| code | T at tt | T at ss | T at ff | drift tt -> ff | drift tt -> ss |
|---|---|---|---|---|---|
| 0 | 1034.1 ps | 1377.4 ps | 805.9 ps | -228.2 ps | +343.3 ps |
| 16 | 1330.1 ps | 1704.5 ps | 1074.5 ps | -255.6 ps | +374.4 ps |

So the sampling point comes about 0.5 UI earlier against the data at ff and 0.7..0.75 UI later at ss
than at tt (the old 3-copy cell's path drifted -170 / +235 ps at code 8; this path is longer). The
drift is taken up modulo one UI: the range is at least 500 ps at every corner (533 ps at ff), so
whatever T(0) is, some code puts T within half a step of a multiple of 500 ps. Centring codes from the
deck: 25 at tt (T off by -0.5 ps), 6 at ss (-2.7 ps), 12 at ff (+5.3 ps). At ss only codes 0..29 clock
the odd slicer (0..28 in the deck of 16 cells), and codes 0..24 already span 504 ps there, so a
centring code exists among them; the characterisation carries codes 30 and 31 to the model as dead
codes (docs/interfaces.md), and the deskew loop sees them as failing codes. No single code centres all three corners: the best fixed
one, code 5, is off by +123 ps at tt, -23 ps at ss and -114 ps at ff (docs/notes/lane-delay-code.md).

## Energy

Supply power of one cell with its loads' share excluded (its own rails), 1 GHz clock
($RUNS/clk/old/oldskew.cir, runs oldskew_*; the clock-path decks give means over codes):

| | tt | ss | ff |
|---|---|---|---|
| this cell, code 8 / code 16 | 2.48 / 3.08 mW | 2.27 / 2.75 mW | 2.78 / 3.53 mW |
| mean over codes 0..15 / 16..31 (clock-path deck of 16 cells) | 2.44 / 3.62 mW | 2.23 / 2.99 mW | 2.73 / 4.23 mW |
| mean over the slots of codes 0..15 / 16..31 (present clock-path deck, one cell, settling included) | 2.46 / 3.62 mW | 2.24 / 3.10 mW | 2.75 / 4.24 mW |
| the previous single-chain cell at code 8 | 0.83 mW | 0.73 mW | 0.94 mW |
| grs_rx_clk (front end, clk_amp, two trees, divider; shared by 16 bits) | 5.76 mW | 4.79 mW | 7.04 mW |

At 2 Gb/s the cell costs 1.1..1.8 pJ/b at tt (0.8..1.4 pJ/b more than the single-chain cell at code 8) and the
clock path 0.18 pJ/b as its sixteenth. The lane at tt with code 5 (`signoff sim signoff/jiroa.toml lane
--corner tt`, run $RUNS/clk/lane_tt) measured 6.611 pJ/b (5.87 pJ/b with the old cell at code 8;
limit 20), with 0 errors in 280 bits.

## Not run

Mismatch between the two chains (no Monte Carlo), supply noise on the cell, layout, the lane at ss and
ff with this cell (the lane ran at tt only, code 5).
