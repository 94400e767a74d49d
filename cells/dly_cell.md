# dly_cell: the two-phase delay cell of each bit's slicer clocks

Ports, in netlist order: `IN INB S4 S3 S2 S1 S0 OUT OUTB VDD VSS`.

- `IN`, `INB`: the forwarded clock's two phases, grs_rx_clk's trunks CK and CKB (the cell takes both
  phases in: netlists/grs_rx_clk.spice has two trunks, netlists/grs_rx.spice passes CK and CKB).
- `S4..S0`: the delay code, S4 the MSB, 0 = least delay (grs_rx's DLY4..DLY0); static CMOS levels.
- `OUT` = IN delayed (grs_rx's CKD: the even slicer on its rising edge, and des2to8);
  `OUTB` = INB delayed by the same code (CKDB: the odd slicer on its rising edge).

## Hierarchy

The cell is drawn as a hierarchy of xschem cells, each with its symbol (.sym), its schematic (.sch)
and a note beside it; its text box gives the same topology and reasons in short:

```
dly_cell (cells/dly_cell.sch)         IN INB S4..S0 -> OUT OUTB
 ├ XT, XC: dly_chain                 one chain a phase, IN -> OUT and INB -> OUTB, on the same gate lines G4..G0
 │  ├ XS[1:8]: dly_stage             a small stage and its node's units of bits 4, 3, 2 (mult 4, 2, 1): N1..N8
 │  ├ XB1[1:4], XB0[1:2]: dly_unit   bit 1's units on N2, N3, N6, N7; bit 0's on N4, N5
 │  └ MAP/MAN, MBP/MBN, Cw_OUT       clk_buf's two stages, N8 -> N9 -> OUT
 └ XG: dly_gates                     the five bits' gate buffers, S4..S0 -> G4..G0
```

180 devices and 18 wire estimates in all, 34 devices written in the schematics: dly_unit 2, dly_stage
8 (and Cw_Y), dly_chain 4 (and Cw_OUT) and dly_gates 20. The rows of equal instances are xschem
instance arrays (cells/dly_chain.md). No device takes its mult from a subcircuit parameter: the
lane's energy breakdown refuses a subcircuit with parameters (benches/jiroa_bench.py read_subckts), so
the units of bits 4, 3, 2 are written out in dly_stage at mult 4, 2, 1 and the five gate buffers in
dly_gates at mult 1..16.

Netlisting: a cell with a symbol beside its schematic is a sub-cell (Makefile): xschem writes its
.subckt into build/cells/dly_cell.spice after dly_cell's own, with cells/ on its symbol path, and
`make netlists` gives it no build/cells/X.spice of its own, so every subcircuit is defined once in
the leaves' netlists and in signoff's concatenation of them (tests/test_ip_rules.py checks both).
signoff/jiroa.toml lists dly_cell alone, as before: the benches instantiate dly_cell, and its
netlist carries the sub-cells. To open the schematics in xschem, start it in cells/ (xschem finds the
symbols in the current folder) or add cells/ to its symbol path as the Makefile does
(docs/notes/dly-cell-hierarchy-netlist.md).

## The same circuit as the flat schematic before the hierarchy

The hierarchy replaced a flat schematic of the same 180 devices that had been written by a script.
Its netlist, build/cells/dly_cell.spice of a build of commit d6d4ed8 (equal, but for its path
comment, to the one in run N's checkout, run N of docs/notes/ci-time-minutes.md), was kept as
$RUNS/dly_lvs/flat_main.spice and compared with the new one ($RUNS/dly_lvs/hier.spice) in two ways.

**(a) netgen**, run in $RUNS/dly_lvs (netgen 1.5.321), once with the kit's setup and once with a
strict one:

    netgen -batch lvs "flat_main.spice dly_cell" "hier.spice dly_cell" $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl kit.out
    netgen -batch lvs "flat_main.spice dly_cell" "hier.spice dly_cell" strict_setup.tcl strict.out

Both gave `Circuit 1 contains 198 devices, Circuit 2 contains 198 devices.`,
`Circuit 1 contains 99 nets,    Circuit 2 contains 99 nets.`, `Netlists match uniquely.` and
`Final result: Circuits match uniquely.`, with no property errors (netgen flattens the four sub-cells of
the second circuit first). The kit's setup compares W and L (1 % tolerance) and the capacitors'
values, drops nf, mult, ad, as, pd, ps, nrd, nrs, sa, sb, sd and merges parallel devices. The strict
setup merges nothing and keeps every property but the six geometry expressions, which netgen cannot
evaluate (they are in the device's own W and nf); it compared W and nf at 0 % tolerance and the
capacitors' values at 1 % (the planted changes below):

    permute default
    property default
    property parallel none
    property series none
    foreach dev {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8} {
        foreach c {-circuit1 -circuit2} {
            permute "$c $dev" 1 3
            property "$c $dev" delete ad as pd ps nrd nrs
        }
    }

Those six were compared as text instead: every device line of both netlists (180 in the flat one, 34
in the sub-cells) carries the same string `ad='int((nf+1)/2) * W/nf * 0.29' ... sa=0 sb=0 sd=0`
($RUNS/dly_lvs/expressions.txt). That the comparison sees a difference was checked on copies of the new
netlist with one line changed each ($RUNS/dly_lvs/plant_*): nf 1 to 2 on dly_stage's MS2 (strict:
property errors on its 16 instances' nf; the kit's setup ignores nf), W 0.5 to 0.55 on dly_stage's MN
and Cw_Y 1.5 to 1.6 fF (both setups: property errors), mult 4 to 2 on dly_stage's MS4 and bit 0's
first unit moved from N4 to N3 (both: `Netlists do not match.`). The pass reads "Circuits match
uniquely" with no "Property errors were found" line below it. Kept in `make test`:
tests/test_dly_cell_hierarchy.py flattens build/cells/dly_cell.spice and holds its devices, counted by
model, L, W, nf and mult, and its wire estimates at the flat cell's, and each bit k at 2^k units on
each chain's in-phase nodes and 2^k on its antiphase ones.

**(b) the blocks bench's delay-cell deck**, benches/blocks/dly_cell.cir, on the new netlist:
`signoff sim signoff/jiroa.toml blocks --corner tt --out $RUNS/dly_blk_tt -j 1`, against run N's
blocks run at tt. The deck watches the chains' nodes under their new names (xdut.xt.n1 .. xdut.xc.n9
for xdut.nt1 .. xdut.nc9). Every one of the 131 figures of its log (delay, delayb, delay_fall and skew
at each of the 32 codes, settle_min_ps, settle_low_pct, settle_high_pct) is equal to run N's as
printed, and so are the 43 delay-cell lines of command.log (delay_range_ps 588.9, delay_step_ps
19.8, delay_nonmonotonic_steps 0, char_dly_range_s 5.862e-10, char_dlyb_range_s 5.887e-10,
char_dly_code0_ckd_s 6.35e-10, char_dly_power_codes_0_15_mw 0.9524 and 16_31 1.214, the fit's
fit_dly_delay_s_code31 5.862e-10, the perturbed trainings' margins). Of all 198 figure lines of
command.log only the six CPU times differ. The deck took the same 19,840 time points (74,428 Newton
iterations against 74,430), and the trunk deck's waveforms (char_dly_trunk/dly_trunk.txt, 9,056
points) lie within 0.24 uV on CKD, 4 nV on CKDB and 0.3 nA in the cell's supply of run N's (supposed: the same
equations in another order). The same at ss and ff (`--corner ss --out $RUNS/dly_blk_ss`, `--corner ff
--out $RUNS/dly_blk_ff`, against run N's blocks runs there): the 131 figures of the deck's log and all
198 figure lines of command.log equal to run N's but the CPU times (and, at ss, char_clk_beside 1
against 0: the clock characterisation ran in a second process there, which moved no figure); rows
delay_range 624.3 / 544.1 ps, delay_step 22.11 / 18.33 ps, delay_monotonic 0 / 0 (ss / ff), and at
ss timing_margin_perturbed 0.2231 UI, the row still in signoff/pending, as in run N.

**The lane at tt** on the hierarchy (`signoff sim signoff/jiroa.toml lane --corner tt --out
$RUNS/dly_lane_tt -j 1`): every row met, and 167 of its 182 figure lines other than CPU times equal to
run N's lane at tt; the other 15 moved in their last digits: PRBS7 bits compared 279 against 275 (0
errors in both), eye width 0.9616 against 0.9613 UI (eye height 202.1 mV in both), the odd slicer's
early margin 202 against 201 ps (sampling margin 0.394 UI in both), energy 5.688 against 5.689 pJ/b
(the delay cell's part 0.6079 pJ/b in both), the front end's eye 843.6 / 0.9519 against 844.1 mV /
0.9517 UI, the model's errors model_sampling_margin 1.485 against 1.99 %, model_eye_height 0.139
against 0.128 %, model_eye_width 0.017 against 0.042 %, the odd slicer's centre 34.5 against 35 ps.
The lane's transient took other time steps (lane_rx.txt 15,951 rows against 15,952). Whether that is
the netlist's order and not the circuit was tried on the flat cell itself: its netlist with its lines
in reverse order (the same circuit to netgen's strict setup), run the same way in place of the
hierarchy ($RUNS/dly_lane_flatrev/run), moved 18 of the 182 lines of run N's by as much (bits compared
281, eye width 0.9614 UI, margins by 1 ps, model_sampling_margin 1.485 %, energy 5.689 pJ/b). So the
lane's last digits follow the order in which ngspice meets the devices (measured on these two orders
only). README.md's lane figures (run L's) are left as they are: the hierarchy's differ from them by
as much as a reordering of the same flat netlist does. Both lane runs were held to one core
(`taskset -c 5`).

**The offset bench at tt** (`signoff sim signoff/jiroa.toml offset --corner tt --out $RUNS/dly_off_tt
-j 1`, one core): offset_trimmed met, worst 0.671 mV of 10 samples (run N 0.675), offset_untrimmed
worst 3.986 mV (run N 3.686), but the samples' offsets differ one by one from run N's, and so they do
with the flat netlist in reverse order ($RUNS/dly_off_flatrev): the mismatch draws follow the
netlist's order (docs/notes/offset-samples-follow-netlist-order.md).

Not run with the hierarchy: the lane at ss and ff, the offset bench at ss and ff,
benches/blocks/clock_path_full.cir.

## Topology and sizes

| part | devices | sizes (um) | why |
|---|---|---|---|
| chain (dly_chain, one per phase; the small stages are dly_stage's MP / MN) | eight small stages S1..S8, then clk_buf's two stages A and B: IN -> S1 -> N1 -> S2 -> N2 ... S8 -> N8 -> A -> N9 -> B -> OUT | S: nfet 0.5 / pfet 1.2; A: nfet 1 / pfet 2.5; B: nfet 3 / pfet 7.5 (two fingers); L 0.15 | the energy of a picosecond of added delay is the current of the stage that drives the loaded node (delay C V / 2I for a charge C V^2 a cycle), so every loaded node is driven by a small stage at clk_buf's stage-1 ratio (Wp / Wn 2.4); the strong stages (clk_buf's own, so the output edge is the clock tree's) only into the slicer clocks; N9 is left free so the B stage gets a sharp edge (docs/notes/dly-cell-energy.md) |
| units on N1..N8 (each chain: in dly_stage for bits 4, 3, 2, dly_unit for bits 1, 0) | unit branch: nfet switch in series with an NMOS gate capacitor (source, drain, body at VSS), gate on the branch node | switch 0.42 / 0.15; capacitor 0.42 x 0.66 | 31 identical units a phase: bit k is 2^k units on the nodes in phase with IN (N2, N4, N6, N8) and 2^k on those in antiphase (N1, N3, N5, N7), so each bit slows both output edges alike and OUT keeps IN's duty cycle; bits 4, 3, 2 have 4, 2, 1 units on every node (mult), bit 1 one unit on N2, N3, N6, N7, bit 0 one on N4 and N5 (mid-chain). The delay depends on how many identical units are in, so the weights are binary to first order (docs/notes/clk-dly-finger-switches.md on why identical units); 62 branches a chain instead of a full bank on each node (248), so the junctions of the switches that are off load the nodes a quarter as much |
| gate buffers (dly_gates, shared by both chains) | per bit: MIk nfet 0.42 / pfet 1, then MGk the same unit with mult 2^k | | one buffer unit per four branches of bit k, so every branch sees about the same gate-drive impedance, and a switching node cannot kick the S line of another bit; each S pin sees one small gate |
| wire estimates | Cw 1.5 fF on each loaded node, 2 fF on OUT and OUTB | | about 7 um of metal 1-2 a node (a small stage and up to eight branches) and 10 um to the slicer clock pins, at 0.2 fF/um |

Why two chains: the odd slicer's clock used to be an inverter after CKD, and came 0.18..0.26 UI late
(docs/notes/clk-ckdb-inverter-skew.md). Both sampling edges are rising edges of identical circuits
driven by the two phases, so they are as far apart as the phases at every code and corner.
Why an NMOS capacitor behind an nfet switch: the switch passes the node only up to VDD - Vtn and the
NMOS gate is inverted only above Vtn, so each unit loads its node in a window around the 50 % point and
little in the tails (a PMOS capacitor, inverted down to 0 V, left the nodes unsettled at ss, code 31:
docs/notes/clk-dly-settling.md); the switch's overdrive at the 50 % point is smaller at the slow corner,
which offsets its weaker drive (range ss/ff 1.15 on the real clock path).
Why eight loaded nodes: 32 codes need some 620 ps at ss for 540 ps at ff; at 1 GHz each node's share
must stay near 100 ps at ss so that its loaded edge settles within the half period.
Why these small stages: the smallest (nfet 0.42 / pfet 1.0) cost some 0.03 pJ/b less but made the
insertion delay longer than the previous cell's and compressed the slow corner's top codes (steps of
11 ps at 27 -> 28); nfet 0.5 / pfet 1.2 with units 0.42 x 0.66 is faster than the previous cell at every
corner (docs/notes/dly-cell-small-stage-ss.md).

Input: IN and INB each see one small stage, 2.14 fF at tt (2.14 ss, 2.20 ff) at code 0 and 2.12 fF at
code 31 (2.06..2.09 ss, 2.18 ff): the charge drawn through a 0 V ammeter over a rising and a falling
edge from a trunk-stage clk_buf, over VDD ($RUNS/dly/cin/{tt,ss,ff}, cin.sp, not committed; the same
deck gives clk_buf's input as 4.34 fF, the 4.33 fF of cells/clk_buf.md). The lane's stand-in for the
other 15 cells, `dly_cin` = 2.1 fF on each trunk in benches/jiroa_bench.py (and 16 x dly_cin in
benches/blocks/clock_path.cir), is that figure; the previous cell's input was 4.3 fF (one A stage).

## Block bench (benches/blocks/dly_cell.cir, schematic)

One cell stepped through its 32 codes in one transient (S4..S0 a binary counter behind 1 kohm: code 0
until 4.6 ns, then 4.5 ns a code; each code's figures from the last cycle of its slot, at least 1.2 ns
after the code change: docs/notes/clk-dly-deck-cost.md), each phase from an ideal 1 GHz source behind
50 ohm through a clk_buf with a trunk-stage load (CTR 39 fF: a quarter of the trunk wire and three other
cells' inputs), OUT loaded by the even sa_slicer and ckb_dummy (standing for des2to8's CK pin; checked
against des2to8 itself at every run by benches/blocks/des_pin.cir, des_pin_err_ps), OUTB by the odd
sa_slicer and ckb_dummy. Runs: `signoff sim signoff/jiroa.toml blocks --corner X --out
$RUNS/dly/blocks_X -j 2`, X = tt, ss, ff. Before: the previous cell (five clk_buf copies a phase, full
5-bit banks on N1..N8) in the runs $RUNS/hcost/blocks_X of this document's earlier version, with CTR
45 fF (the previous cell's 4.3 fF inputs).

| figure | tt | ss | ff | before (tt / ss / ff) |
|---|---|---|---|---|
| delay, code 0 / code 31 (IN rising to OUT rising) | 633.7 / 1222.6 ps | 847.3 / 1471.6 ps | 492.7 / 1036.8 ps | 659.1 / 884.4 / 507.3 ps at code 0 |
| range, code 31 minus code 0 (limit at least 250) | 588.9 ps | 624.3 ps | 544.1 ps | 580.4 / 648.6 / 532.6 ps |
| largest / smallest step (limit 25) | 19.80 / 17.54 ps | 22.11 / 14.70 ps | 18.33 / 15.75 ps | 19.29 / 21.90 / 17.72 ps largest |
| steps that do not increase the delay | 0 | 0 | 0 | 0 |
| worst skew: OUTB rising - OUT rising - 500 ps, over 32 codes | 0.01 ps | 0.10 ps | 0.01 ps | 0.01 / 0.10 / 0.01 ps |
| OUTB's delay minus OUT's, worst over 32 codes | 0.01 ps | 0.10 ps | 0.01 ps | 0.01 / 0.10 / 0.01 ps |
| OUT high time (500 + falling delay - rising delay), code 0 / 16 / 31 | 500 / 495 / 493 ps | 499 / 490 / 495 ps | 502 / 499 / 496 ps | 532 / 560 / 579 ps at tt; 403 ps at ss, code 31 |
| settling at code 31: worst distance from the low / high rail over a period | 0.1 / 0.2 % | 5.8 / 1.4 % | 0.0 / 0.0 % | 0.7 / 3.2, 10.3 / 3.0, 0.0 / 2.1 % |
| what the cell adds to a 13 ps duty error of its inputs, code 31 / code 0 (duty.sp) | 5.6 / -0.04 ps | 49.1 / 0.04 ps | 2.1 / 0.06 ps | 11.0 / 44.2 / 4.1 ps at code 31 |
| des_pin_err_ps (des2to8's pin against ckb_dummy) | 0.89 ps | 1.07 ps | 0.67 ps | 0.89 / 1.07 / 0.67 ps |
| least settling before a measured edge (settle_min_ps) | 1.72 ns | 1.75 ns | 2.20 ns | 1.73 / 1.76 / 1.72 ns |
| the deck's cost: ngspice's analysis time in the bench run | 69 s | 75 s | 73 s | 93 s at tt (codes only) |

Steps at tt rise from 17.5 ps at the bottom to 19.2..19.8 ps in the middle and stay there; at ff
15.8..18.3 ps. At ss they are 20.0..22.1 ps up to code 19 and fall at the top codes (17.7 ps at
23 -> 24, 14.7 ps at 27 -> 28, 16.5 ps at 30 -> 31): the loaded nodes' edges take up more of the half
period there, and each further unit adds less (docs/notes/dly-cell-small-stage-ss.md). The duty figure
is a side deck ($RUNS/dly/duty/{tt,ss,ff}, duty.sp, not committed: the cell at code 31 and a copy at
code 0, IN high 513 ps and INB its complement, each through a clk_buf with 39 fF, loads as the bench;
the figure is (OUTB rising - OUT rising) - (INB rising - IN rising) over a settled cycle).

What is weak:
- The slow corner's top codes: steps of 14.7..17.7 ps from code 23 up (above, and the clock path below),
  against 20..22 ps below code 20; monotonic, and within the step limit.
- Settling: at ss, code 31, a node keeps 5.8 % of VDD from its low rail (the bench fails at 15 %).
- Duty cycle: at high codes the delay still depends on the duty cycle of the phases: at ss, code 31, a
  13 ps duty error of the inputs becomes 62 ps between the sampling edges (49 ps added; before 44 ps),
  at tt 5.6 ps and at ff 2.1 ps added (before 11.0 and 4.1). On the real clock path (duty 50.6 % at ss)
  that is the 20 ps by which CKDB's range exceeds CKD's at ss, below.
- des2to8 captures the odd bit on CKD's falling edge; OUT's high time is now 490..502 ps at every code and
  corner (before, 403..607 ps), so CKD falls within 10 ps of CKDB's rising edge; against des2to8's stated
  input window (odd bit changing 150..450 ps after its clock edge) that is some 150 ps of hold margin
  (estimated from these figures, not simulated; before, some 50 ps at ff, code 31).

## The clock path (the characterisation: benches/blocks/clock_path.cir and dly_trunk.cir, schematic)

The clock lane's transmitter, the uncoupled package line with its pads and grs_rx_clk, its trunks loaded
by 16 x dly_cin (clock_path.cir); then one cell on the trunks' own replayed edges, CKD and CKDB loaded as
in grs_rx, stepped through its 32 codes (dly_trunk.cir; benches/characterise.md). The same runs as
above ($RUNS/dly/blocks_X: the decks char_clock_path and char_dly_trunk, and the model's parameters in
model/params.txt). Before: the blocks bench on the previous cell's sources, the same decks
($RUNS/char2/blocks_X; timing_margin 0.389 / 0.374 / 0.395 UI there).

| figure | tt | ss | ff | before (tt / ss / ff) |
|---|---|---|---|---|
| clock pad high time | 509.1 ps | 510.8 ps | 505.7 ps | |
| pad to the trunks CK / CKB (rising / falling pad edge) | 441.0 / 436.9 ps | 571.1 / 565.0 ps | 352.7 / 351.6 ps | |
| trunk to CKD rising, code 0 (dly_trunk.cir, 8 ps step) | 635.0 ps | 848.9 ps | 493.7 ps | 661.6 / 887.2 / 509.4 ps |
| pad to CKD rising, code 0 (the model's clk_ckd_delay_s) | 1076.1 ps | 1420.1 ps | 846.4 ps | 1110 / 1467 / 868 ps |
| CKD range, code 31 minus code 0 (dly_delay_s) / largest step | 585.9 / 19.8 ps | 623.0 / 22.0 ps | 541.5 / 18.2 ps | 574.9 / 646.9 / 528.8 ps range |
| CKDB range / largest step (dlyb_delay_s) | 589.0 / 19.9 ps | 642.6 / 22.2 ps | 543.2 / 18.4 ps | 668.6 ps / 28.4 ps at ss (30 -> 31) |
| smallest step, CKD / CKDB | 17.4 / 17.5 ps | 14.2 / 16.8 ps | 15.8 / 15.8 ps | |
| dead codes (CKD or CKDB does not toggle) | none | none | none | none |
| ckdb_minus_ckd (pad falling to CKDB less pad rising to CKD) over the 32 codes | -4.1 .. -1.0 ps | -6.4 .. +13.5 ps | -1.2 .. +0.5 ps | |
| the cell's supply power, mean over the slots of codes 0..15 / 16..31 | 0.952 / 1.213 mW | 0.876 / 1.079 mW | 1.057 / 1.382 mW | 2.479 / 3.648, 2.265 / 3.150, 2.770 / 4.267 mW |
| grs_rx_clk's supply power (clk_path_power_mw, shared by the 16 bits) | 5.57 mW | 4.61 mW | 6.79 mW | |

Every code of both phases is live at every corner, and the range is over one UI (500 ps) at every
corner, so a centring code exists modulo one UI wherever the path's delay lands: the bus run of the
blocks bench placed its worst bit at code 24 (tt), 30 (ss) and 11 (ff). The drift of the sampling
point over the corners is made of the path's delay: pad to CKD at code 0 moves +344 ps from tt to ss
and -230 ps from tt to ff (before +357 and -242 ps). At ss the odd phase's range exceeds the even
one's by 20 ps at code 31 (the trunks reach the cell at 50.6 % / 49.4 % there and the cell's delay at
high codes depends on its input's duty cycle: docs/notes/clk-dly-duty-memory.md); before, 22 ps.

The whole clock path with the cell in place, benches/blocks/clock_path_full.cir (the reference of the
split decks, docs/notes/ci-time-characterise.md), run by hand at tt on the same netlists and header
($RUNS/dly/cpfull_tt, 352 s of analysis): pad to CKD 1076.2 ps at code 0 and 1662.5 ps at code 31
against the split decks' 1076.1 and 1662.0; every code's CKD within -0.57..+0.88 ps and CKDB within
-0.93..+0.16 ps of the split decks' (their changes from code 0 within -0.70..+0.80 ps); the cell's power
0.948 / 1.204 mW (codes 0..15 / 16..31). It was not run at ss or ff with this cell.

## Blocks bench rows and the logic on the fitted model (same runs)

| figure | tt | ss | ff | before (tt / ss / ff) |
|---|---|---|---|---|
| delay_range / delay_step / delay_monotonic | 588.9 ps / 19.80 ps / 0 | 624.3 ps / 22.11 ps / 0 | 544.1 ps / 18.33 ps / 0 | range 580.4 / 648.6 / 532.5 ps, step 19.41 / 21.80 / 17.80 ps, 0 |
| timing_margin_ui (bit, slicer, code) | 0.3979 (12, odd, 24) | 0.3789 (12, even, 30) | 0.4055 (10, even, 11) | 0.389 / 0.374 / 0.395 |
| training_word_clocks | 3705 | 3705 | 3706 | 3705 / 3708 / 3706 ($RUNS/char2/blocks_X) |
| model_bus_errors (10^6 bits a bit) | 0 | 0 | 0 | 0 |
| the blocks bench's wall / CPU time (two processes, machine shared with other runs) | 230 / 369 s | 285 / 459 s | 235 / 393 s | 287 / 425, 257 / 402, 324 / 491 s |

Every row of the blocks bench was met at the three corners.

## Energy

Supply power of one cell with its loads' share excluded (its own rails) from the characterisation's
dly_trunk.cir (the cell on the real trunks, 1 GHz, means over the slots of the codes; table above):
0.95 / 1.21 mW at tt over codes 0..15 / 16..31, 0.48 / 0.61 pJ/b at 2 Gb/s (before 2.48 / 3.65 mW,
1.24 / 1.82 pJ/b). A prototype chain of these sizes (docs/notes/dly-cell-energy.md, deck t4) took 0.41 mW
at code 0 and 0.66 mW at code 31 at tt, of which some 0.2 mW is the output stage into the slicer
clocks.

The lane (`signoff sim signoff/jiroa.toml lane --corner C --out $RUNS/dly/lane_C -j 2`, schematic with
the extracted front end; every block's part on its own ammeter, docs/notes/lane-energy-breakdown.md),
pJ/b, against the CI run of the previous cell's sources (README.md's table):

| part, pJ/b | tt | ss | ff | before (tt / ss / ff) |
|---|---|---|---|---|
| delay cell (dly_cell) | **0.600** | **0.565** | **0.561** | 1.72 / 1.65 / 1.49 |
| pumps (grs_pump x2) | 1.794 | 1.308 | 2.036 | 1.79 / 1.31 / 2.04 |
| predrivers (grs_predrv x2) | 0.930 | 0.840 | 1.048 | 0.93 / 0.84 / 1.05 |
| serialiser (ser8to2) | 0.438 | 0.409 | 0.483 | 0.44 / 0.41 / 0.48 |
| front end (grs_rx_fe) | 1.018 | 0.760 | 1.344 | 1.02 / 0.76 / 1.34 |
| slicers (sa_slicer x2) | 0.243 | 0.226 | 0.264 | 0.24 / 0.23 / 0.26 |
| deserialiser and its clock-pin load | 0.513 | 0.476 | 0.566 | 0.51 / 0.48 / 0.57 |
| receiver clock path / 16 (grs_rx_clk) | 0.174 | 0.144 | 0.213 | 0.18 / 0.15 / 0.22 |
| clock-lane driver / 16 | 0.170 | 0.134 | 0.191 | 0.17 / 0.13 / 0.19 |
| energy_pj_per_bit (the parts' sum) | 5.880 | 4.862 | 6.705 | 7.01 / 5.96 / 7.64 |

| lane row | tt | ss | ff | before (tt / ss / ff) |
|---|---|---|---|---|
| trained codes: trim even / odd, delay | 17 / 0, 23 | 17 / 0, 29 | 0 / 17, 11 | |
| PRBS7 errors / bits compared | 0 / 279 | 0 / 278 | 0 / 276 | 0 / 277, 0 / 276, 0 / 278 |
| aggressor edges | 357 | 319 | 465 | 357 / 319 / 465 |
| eye height / width at the receiver pad | 201.2 mV / 0.964 UI | 154.3 mV / 0.948 UI | 224.9 mV / 0.978 UI | 201.0 / 154.2 / 224.8 mV; 0.964 / 0.948 / 0.978 UI |
| sampling margin (even early / late, odd early / late) | 0.362 UI (181 / 294, 188 / 287 ps) | 0.314 UI (157 / 306, 176 / 290 ps) | 0.440 UI (220 / 262, 225 / 257 ps) | 0.340 / 0.346 / 0.440 UI |
| model_eye_height / model_eye_width / model_sampling_margin | 0.33 / 0.09 / 8.84 % | 4.69 / 0.21 / 11.46 % | 3.04 / 0.18 / 6.82 % | 0.42 / 0.06 / 10.00, 4.74 / 0.20 / 11.56, 3.00 / 0.18 / 7.27 % |
| the lane bench's wall / CPU time; CPU s a simulated bit | 884 / 942 s; 2.53 | 896 / 997 s; 2.42 | 971 / 1050 s; 2.72 | |

Every row of the lane was met at the three corners. The cell's part fell from 1.72 to 0.60 pJ/b at tt
(from 1.65 to 0.57 at ss, 1.49 to 0.56 at ff), and the lane's energy from 7.01 to 5.88 pJ/b at tt. The
lane's sampling margin at ss fell from 0.346 to 0.314 UI: the logic placed the bit at code 29, 75 ps off
the transistors' eye centre towards its early wall (the model's eye at that code: 58 ps off). Supposed
cause, not measured: code 29 lies where the slow corner's steps are 14..17 ps, and the deskew places a
cut eye on an assumed number of codes per UI (docs/notes/logic-deskew-ui-measure.md) set on 20..22 ps
steps. At tt the margin rose from 0.340 to 0.362 UI and at ff it stayed 0.440 UI.

## Not run

Mismatch between the two chains (no Monte Carlo), supply noise on the cell, layout (the wire loads are
estimates), benches/blocks/clock_path_full.cir at ss and ff with this cell.
