# dly_cell: the two-phase delay cell of each bit's slicer clocks

Ports, in netlist order: `IN INB S4 S3 S2 S1 S0 OUT OUTB VDD VSS`.

- `IN`, `INB`: the forwarded clock's two phases, grs_rx_clk's trunks CK and CKB (the cell takes both
  phases in: netlists/grs_rx_clk.spice has two trunks, netlists/grs_rx.spice passes CK and CKB).
- `S4..S0`: the delay code, S4 the MSB, 0 = least delay (grs_rx's DLY4..DLY0); static CMOS levels.
- `OUT` = IN delayed (grs_rx's CKD: the even slicer on its rising edge, and des2to8);
  `OUTB` = INB delayed by the same code (CKDB: the odd slicer on its rising edge).

The schematic cells/dly_cell.sch is written by cells/gen_dly_cell.py (84 devices in two identical
chains and the shared gate buffers); its text box gives the same topology and reasons in short.

## Topology and sizes

One loaded clock buffer a phase: each chain is six inverters of clk_buf's devices, and the switched
capacitive load sits on the two nodes that are in phase with the input.

    IN -> A -> N1 -> A -> N2* -> K -> N3 -> A -> N4* -> K -> N5 -> B -> OUT      (* a 5-bit bank)

| part | devices | sizes (um) | why |
|---|---|---|---|
| A | clk_buf's first stage | nfet 1 / pfet 2.5, L 0.15 | the specification's buffer "matched to those clock buffers": the same devices as the trunks' clk_buf, so the insertion delay tracks the clock tree over supply and temperature; IN sees one A gate, as before (the lane's `dly_cin`) |
| K (reads N2, N4) | clk_buf's first-stage devices, the nfet wider and the pfet narrower | after N2 nfet 1.6 / pfet 1.4, after N4 nfet 1.4 / pfet 1.6 | the bank slows its node's rise much more than its fall; a reader with a lowered threshold takes the slow rise early and the fall late, which gives the high phase back (without it OUT's high phase vanished at code 31: docs/notes/clk-dly-one-loaded-node.md); N2's reader the more, so that N4's high phase is long enough for N4 to reach its rail at ss, code 31 (with 1.4 / 1.6 there it stayed 20 % of VDD short). Wn 2 / Wp 1 on both gave too much back (OUT high 70..78 %) |
| B (drives OUT) | clk_buf's second stage | nfet 3 / pfet 7.5, two fingers | drives a slicer's CLK and a des2to8 pin (or ckb_dummy) with a sharp edge |
| bank on N2 and N4 (each chain) | 5 bits; bit k = 2^k unit branches (mult 2^k): nfet switch 0.42 / 0.15 in series with an NMOS gate capacitor (source, drain, body at VSS) | unit capacitor 1 x 0.45 on N2, 1 x 0.3 on N4 | identical units, so the weights are binary by construction (docs/notes/clk-dly-finger-switches.md); the NMOS capacitor behind an nfet switch loads its node only in a window around the 50 % point (docs/notes/clk-dly-settling.md); the two banks give 323..362 ps of range; N4, whose high phase is the shorter, gets the smaller share |
| gate buffers (shared by both chains) | per bit: MBIk nfet 0.42 / pfet 1, then MBGk the same unit with mult 2^(k+1) | | every unit branch sees the same gate-drive impedance; each S pin sees one small gate |
| wire estimates | Cw 6 fF on each loaded node, 2 fF on N1, N3, N5, OUT and OUTB | | about 30 um (the node with its bank) and 10 um of metal 1-2 at 0.2 fF/um |

Why only the nodes in phase with IN carry banks: an nfet switch passes a rise only up to VDD - Vtn,
and its capacitor keeps charging in weak inversion for as long as the node is high, so the node's
fall carries a memory of how long it was high (docs/notes/clk-dly-duty-memory.md). On a node in phase
with IN that fall makes OUT's falling edge; OUT's rising edge, the sampling instant, starts from
discharged capacitors. The previous cell (ten inverters, banks on all eight inner nodes) had half of
its banks out of phase, which put that memory on the sampling edge, and at ss its odd clock stopped at
codes 30 and 31.
Why two banks: one bank gave at most about 220 ps at ss however large (the window narrows there), and
a third in phase would shorten the high phase further (docs/notes/clk-dly-one-loaded-node.md).
Why two chains: the odd slicer's clock used to be an inverter after CKD, and came 0.18..0.26 UI late
(docs/notes/clk-ckdb-inverter-skew.md). Both sampling edges are rising edges of identical circuits
driven by the two phases.
Input: IN and INB each see one A stage, as in the previous cell: 4.34 / 4.34 / 4.45 fF at code 0 and
4.33 / 4.34 / 4.45 fF at code 31 (tt / ss / ff; charge drawn through a 0 V ammeter over a rising edge
from a clk_buf, over VDD; deck $RUNS/clock/cin/cin_X.sp, not committed). The lane's stand-in for the
other 15 cells, `dly_cin` = 4.3 fF on each trunk in benches/jiroa_bench.py, stays.

## What the change costs and buys

| | previous cell (ten inverters, eight banks) | this cell (block runs below) |
|---|---|---|
| insertion delay, code 0, IN to OUT, tt / ss / ff | 659 / 884 / 507 ps | 329.8 / 419.7 / 263.6 ps |
| range, tt / ss / ff (row: at least 250) | 580 / 649 / 533 ps | 361.4 / 322.1 / 356.0 ps |
| largest step (row: at most 25) | 19.3 / 21.9 / 17.7 ps | 12.16 / 12.14 / 11.92 ps |
| clock pad to CKD, code 0, tt / ss / ff | 1089 / 1438 / 854 ps | 791.8 / 1010 / 639 ps |
| dead codes in the clock path | 30, 31 at ss | none at any corner |
| ckdb_minus_ckd over the codes | tt 1.8..16.9, ss 12.2..85.8, ff -1.9..1.8 ps | tt -1.9..3.3, ss 8.3..47.4, ff -5.8..-4.3 ps |
| energy of the cell in the lane at tt | 1.87 pJ/b (code 25) | 0.61 pJ/b (code 19, $RUNS/clock/lane2_tt) |

What it costs: the range is no longer a whole UI, so it holds a centring code only because the clock
path's drift over the corners is now smaller (the sampling point against the data, T(0) = clock pad to
CKD at code 0 less data pad to the data front end's output, modulo 500 ps: tt 229, ss 441, ff 83 ps;
the centre needs T = 0 modulo 500 ps, so tt needs 271 ps of the range, ss 59 ps, and ff 417 ps of its
354, which leaves ff's last code some 60 ps early of the centre; the slicer's own aperture is not in
T). And the steps are about 12 ps where the logic's deskew constants (EARLY_TO_BEST = 14 and
BEST_TO_LATE = 8 codes, docs/notes/dsk-cut-eye.md) were set for about 18 ps: at ss the eye is cut by
the range's start and the logic takes 8 codes (97 ps instead of about 160) before its late edge. The
bus run's timing margin (stretch row, model estimate) went from 0.298 to 0.144 UI at ss (bit 8, odd
slicer, code 12: 0.675 UI to the early wall, 0.144 UI to the late one) and from 0.253 to 0.300 UI at ff
(bit 8, odd, code 28); at tt 0.380 UI (before 0.327; bit 12, odd, code 20). Every bit still trains,
with 0 errors in 10^6 bits a bit, at every corner (training_word_clocks 23,133 / 23,207 / 23,059). Setting the two constants to the new step (about 21 and 12 codes) would give ss's margin back;
that is a change of the logic (rtl/jiroa_deskew.sv and its unit bench) and was not made here.

## Block bench (benches/blocks/dly_cell.cir, schematic)

One cell stepped through its 32 codes in one transient (S4..S0 a binary counter behind 1 kohm: code 0
until 4.6 ns, then 4.5 ns a code), each phase from an ideal 1 GHz source behind 50 ohm through a
clk_buf with a trunk-stage load, OUT loaded by the even sa_slicer and ckb_dummy, OUTB by the odd
sa_slicer and ckb_dummy; a second run at code 31 with a 513 ps input high time gives
duty_skew_code31_ps. Runs `signoff sim signoff/jiroa.toml blocks --corner X --out $RUNS/clock/blocks3_X`
(X = tt, ss, ff).

| figure | tt | ss | ff |
|---|---|---|---|
| delay, code 0 / 16 / 31 (IN rising to OUT rising) | 329.8 / 518.3 / 691.2 ps | 419.7 / 607.1 / 741.7 ps | 263.6 / 445.1 / 619.6 ps |
| range (delay_range_ps; row at least 250) | 361.4 ps | 322.1 ps | 356.0 ps |
| largest / smallest step (delay_step_ps; row at most 25) | 12.16 / 10.80 ps | 12.14 / 7.70 ps | 11.92 / 10.46 ps |
| steps that do not increase the delay | 0 | 0 | 0 |
| worst skew: OUTB rising - OUT rising - 500 ps, over 32 codes | 0.01 ps | 0.01 ps | 0.01 ps |
| OUT high time (500 + falling delay - rising delay), code 0 / 16 / 31 | 596 / 518 / 406 ps | 637 / 555 / 463 ps | 579 / 499 / 399 ps |
| settling at code 31: worst distance from the low / high rail over a period | 2.7 / 10.9 % | 10.4 / 11.7 % | 0.9 / 5.7 % |
| duty_skew_code31_ps: what the cell adds to a 13 ps duty error of its inputs | 6.0 ps | 24.2 ps | 2.0 ps |
| ngspice's analysis time of the deck (shared machine) | 60 s | 86 s | 97 s |

Clock-path deck (benches/blocks/clock_path.cir: the clock lane's transmitter, the package line,
grs_rx_clk, this cell stepped through its codes on the trunks, the other 15 as 4.3 fF each), the same
runs:

| figure | tt | ss | ff |
|---|---|---|---|
| pad rising to CKD rising, code 0 | 791.8 ps | 1010.0 ps | 638.7 ps |
| CKD range over the live codes / its largest step | 357.8 / 12.3 ps | 310.7 / 12.5 ps | 354.3 / 12.1 ps |
| dead codes | none | none | none |
| pad to the trunks CK / CKB | 460.7 / 459.0 ps | 589.0 / 598.4 ps | 374.4 / 368.9 ps |
| clock front end, rising / falling (pad to OUTP - OUTN) | 59.9 / 56.9 ps | 65.6 / 71.5 ps | 53.6 / 47.8 ps |
| data front end, rising / falling (data_fe.cir) | 62.3 / 57.8 ps | 69.4 / 72.6 ps | 56.0 / 48.1 ps |
| clk_data_fe_delay_diff_ps | -2.41 ps | -3.78 ps | -2.36 ps |
| grs_rx_clk's supply power (clk_path_power_mw) | 5.78 mW | 4.81 mW | 7.05 mW |

The rows of the specification met at ss and ff by these runs: delay_range, delay_step,
delay_monotonic, model_bus_errors (0 in 10^6 bits a bit), training_time (23,207 / 23,059 word clocks).

## Energy

Prototype deck v20 ($RUNS/clock/x/r/v20: these sizes, written as plain SPICE by the prototype
generator; schematic-level devices; the cell's own supply through a 0 V ammeter, the OUT and OUTB
loads' charge included, mean over two settled periods at 1 GHz), pJ per bit at 2 Gb/s:

| code | tt | ss | ff |
|---|---|---|---|
| 0 | 0.42 | 0.39 | 0.46 |
| 16 | 0.58 | 0.51 | 0.66 |
| 31 | 0.70 | 0.58 | 0.84 |

(the previous cell: 1.1..1.8 pJ/b at tt over its codes, 1.87 pJ/b in the lane at code 25). The code-0
figure is the twelve inverters and the two outputs' loads (two slicer clocks, des2to8's pin and
ckb_dummy; their share, by an estimate of about 37 fF a phase, some 0.12 pJ/b, not measured apart);
each code adds the share of the banks that it switches in.

The same deck's delays (rising, IN to OUT, ps), code 0 / 16 / 31, and its settling at code 31:

| | tt | ss | ff |
|---|---|---|---|
| delay | 336.7 / 525.3 / 698.5 | 429.3 / 616.9 / 752.4 | 268.1 / 449.7 / 624.4 |
| range | 361.8 | 323.1 | 356.3 |
| OUT high time (500 + fall - rise), code 0 / 31 | 596 / 403 | 635 / 458 | 579 / 398 |
| duty skew at code 31 for a 13 ps duty error of the inputs | 6.1 | 24.3 | 2.1 |
| worst inner node at code 31: N4's top, % of VDD short of the rail | 11.8 | 12.5 | 6.0 |

## The lane

The lane at tt on these sizes ($RUNS/clock/lane2_tt): trained code 19, 0 errors in 278 bits, sampling
margin 0.336 UI, energy 6.084 pJ/b with 0.61 pJ/b in the delay cell (docs/notes/lane-energy-breakdown.md).
An earlier run on the prototype v16 sizes with the dummies clocked ($RUNS/clock/lane_tt): 0 errors in
274 bits, 0.404 UI, 6.108 pJ/b.

## Not run

Mismatch between the two chains (no Monte Carlo), supply noise on the cell, layout; the lane at ss and
ff with this cell.
