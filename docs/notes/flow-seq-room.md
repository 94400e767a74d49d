# The slow corner's setup slack with room: the sequencer's next-state cone, the user's word, the offset search's compares

**Seen (measured).** The flow bench in the CI run of the sources before these (run R of
docs/notes/ci-time-minutes.md; its build/signoff/jiroa/spec/flow/tt/orfs, timing_slow.log) met
flow_setup_slow at ss_100C_1v60 by +0.031 ns (+0.232 ns before the 7-bit trim's pins). Its worst path:
`u_seq.part[11]` -> the waits' reductions over `part` (`&(aligned | ~part)`, `&(lock | ~part)`,
`|(part & ~dsk_flag)`, `ok_chk == 0`) -> the next state `nxt` -> `nxt != S_ALIVE` -> the load enable
of the 16 `alive` and 16 `part` flops (buf_6 twice) -> `u_seq.alive[9]`, 9.41 ns against 9.44 ns.
The same routed layout timed again with the slow Liberty alone (a one-off session reading its
6_final.odb and 6_final.spef as flow/sta_corner.tcl does, every endpoint's worst path under +1 ns)
gave the next families: `u_gbx.g_bit[13].s[3]` -> the slip shifter -> `rx_word[217]` (output port,
2.4 ns outside by its budget) +0.217 ns; `u_regs.dsk_settle[0]` -> jiroa_deskew's settle compare ->
`u_dsk.pass[*]` +0.317 ns; `u_seq.state[1]` -> the decode of `align_en` (fan-out 16 bits) -> the word
alignment's slip `u_gbx.g_bit[4].s[1]` +0.365 ns; the alignment search `s[3]` -> `aligned`, `run`
+0.39 ns; `u_cal.b` -> the trim code (`code_of`, a subtraction) -> `u_regs.trim_e[*]` +0.49 ns;
`u_seq.state[3]` -> `rx_valid[0]` +0.54 ns; `u_gbx.ph_b[15]` (the 16 byte-phase flops merged into
one) -> `tx_byte[*]` +0.55 ns; `u_seq.tz` -> `cal_abort` -> `u_cal.left[*]` +0.56 ns. At the global
route 262 endpoints were under the repair's 0.1 ns margin (worst -0.798 ns before the repair).

**Cause.** Logic depth and fan-out on decisions that the registers could give a clock earlier or
from a shorter cone, in the blocks of this change: the sequencer wrote its loads and outputs as
decodes of the next state or of the 4-bit state; the user's word went from the slip register through
the shifter to the port in one word clock; the offset search compared its counts with CAL_SETTLE
and N by ripple compares (a nor2b and seven maj3 cells, 5.2 ns at ss) and formed its trim code by a
subtraction from the binary trial bit (a decode fanned out to all 16 slicers). And the cells that ABC
chose: ABC maps at the typical corner with no delay target that binds (ABC_CLOCK_PERIOD_IN_PS of 4000,
2500 and 1000 ps gave the same netlist to the bit, 1_synth.odb sha1 0d92e0db, in three synthesis runs
of the sources of r2 below: the platform's abc_speed.script takes no delay target), so it used
four-input OR and NOR cells freely, which at ss_100C_1v60 took 1.15 to 1.63 ns a cell in these paths
(or4_1, or4b_2, nor4_4).

**Fixes** (the function kept; every one checked as below):
- jiroa_seq: the next state is written once, one-hot (`st1_n`), from each state's own ways out; the
  4-bit state is its code and a one-hot copy (`st1`) is kept beside it, so every output decodes one
  flop. `align_en`, `align_loose`, `align_start`, the pattern select's PRBS bit and PRBS31 are flops
  loaded with the value they take in the next clock; ALIVE, PART and FAIL_CODE load from their
  states' ends (ALIVE's end is `(!entry && &aligned) || tout`, DESKEW's a skip, its done or its
  time-out), not from `nxt`. Yosys `equiv_make`/`equiv_simple -seq 2`/`equiv_induct` proved every
  output equal to the sequencer before for the version with `st1` loaded from `nxt` (189 signals);
  the one-hot next state itself is not provable by induction (a non-one-hot `st1` is unreachable but
  not excluded by it), so it was compared with the sequencer before by random stimulus, every output
  every clock: 0 differences in 1,400,000 clocks over 5 seeds, every state visited, and 1,606
  differences in 200,000 clocks for a copy with one event bit's state changed (an Icarus bench, a
  one-off check outside the project).
- jiroa_gearbox: `rx_word` is registered after the slip multiplexer (`w_q`): one word clock more
  from the line to the user (rtl/README.md). The search judges the multiplexer's own output, so its
  timing does not change. The 16 byte-phase flops `ph_b` carry `keep` (synthesis had merged them into
  one flop with a buffer tree to the 128 selects).
- jiroa_offset_cal: the trim code is formed without the subtraction, from what the search
  guarantees (during a trial the bits b..0 of u are 0): the trial bit is kept one-hot with the mask
  of the bits above it; both waits count down to zero (the count loaded with CAL_SETTLE when the
  code loads, then with N - 1), so no compare of the count with CAL_SETTLE or N sits in front of the
  state; an abort or a clear stops the control flops (state, code loads, done, flags) and no longer
  the enables of the 240 data flops, which no stopped search reads and every start sets again. The
  codes are those of the subtraction on all 255 reachable (u, trial bit) pairs (an exhaustive
  one-off Icarus check). CAL_SETTLE is now read when each wait begins, in the clock of the code load
  (it was read in every clock of the wait): the two differ only when CAL_SETTLE is written during a
  wait, and the block's header says when it is read (N was already to be held during a search).
- flow/config.mk `DONT_USE_CELLS` (added to the platform's list): the four-input OR and NOR cells
  (or4, or4b, or4bb, nor4, nor4b, nor4bb) and the four-high AOI and OAI cells (o41a/ai, o2111a/ai,
  a41o/oi, a2111o/oi), in synthesis and in the repairs. Each block synthesised alone with the flow's
  ABC script and timed at ss_100C_1v60 with no wires (a one-off session): the worst word-clock
  arrival of jiroa_gearbox 6.22 -> 5.69 ns, jiroa_deskew 5.95 -> 5.77, jiroa_offset_cal 4.37 -> 3.32,
  jiroa_seq 4.03 -> 3.69; the whole logic's synthesised area +0.7 % (214,150 against 212,749 um2,
  the synthesis of r5 against r4's). Leaving out the three-input OR and NOR cells as well gave 4.99,
  5.61, 3.23 and 3.31 ns there for +2.6 % on the gearbox; not run through the flow.
- flow/config.mk `SETUP_SLACK_MARGIN = 0.4` (0.1 before): the repairs after the clock tree and
  after the global route bring every setup path to 0.4 ns on their estimates, so the route's error
  on them (-0.2 to +0.3 ns in the runs of docs/notes/flow-gearbox-align.md) no longer eats the whole
  margin.

The logic bench after each RTL change (`make tb`, then `python3 tb/run_logic.py --no-build --out
$RUNS/logic_rN`): 43 cases, failures 0, check misses 0, margin misses 0, range-flag cases 2,
reset unknown outputs 0, and every case's report the same as the bench on the sources before
($RUNS/logic_base), line for line but cpu_s; the user words' latency is 4 word clocks against 3.
The unit benches pass (unit_gearbox 13 checks, unit_offset 30, unit_prbs 22, unit_deskew 56; the
gearbox's written-slip check reads rx_word a clock later). `make rtl-lint` is clean and `make test`
passes (907 tests).

**Runs** (run folders $RUNS/flow_rN of the checkout they ran in; 2 threads by JIROA_FLOW_CORES
(r2 1), beside the other work of the machine at a load of 6 to 8 on its 8 cores; r1, r2, r3, r5 and
the final run by `signoff sim signoff/jiroa.toml flow --out $RUNS/flow_NAME -j 1`, r4 and r6 by
flow/flow_bench.py on a copy of the sources with the one setting changed; slacks in ns):

| run | sources | setup slow | hold slow | setup / hold fast | cells / flops / um2 | wall / CPU s |
|---|---|---|---|---|---|---|
| CI run R | before these | +0.0313 | +0.2467 | +2.2147 / +0.0974 | 23,655 / 3,850 / 231,945 | 749 / 1,914 (4 threads) |
| r1 | the sequencer's one-hot copy loaded from `nxt`, ALIVE and PART from their states' ends; `rx_word` registered; the trim code without the subtraction (binary trial bit) | +0.3494 | +0.2250 | +2.2136 / +0.0986 | 24,035 / 4,103 / 240,107 | 1,274 / 2,215 |
| r2 | r1, and the search testing all 16 slips on the window (no shifter stage before the tests) | not routed: the bench's 60 minutes ran out on 1 thread; at the global route -0.563 before the repair (r1 -0.864), +0.046 after | | | | |
| r3 | r2, the sequencer's alignment controls, FAIL_CODE and `entry` from the states' ends; the trial bit one-hot and both waits down to zero; `ph_b` kept | +0.3911 | +0.2707 | +2.1822 / +0.1051 | 24,933 / 4,129 / 247,623 | 1,609 / 2,701 |
| r4 | these sources' RTL (r3 with the one-hot next state, the pattern-select flops, the offset search's stop on its control only, and the 8-slip search of r1 again), the flow's settings before | global route failed (GRT-0116): 4 gcells' overflow, met3 2 and met4 2, by the right edge (x 600..607 um, y 380..428 um) among the delay codes' and APB nets | | | | |
| r5 | r4 with `DONT_USE_CELLS` | +0.3515 | +0.2222 | +2.1890 / +0.0949 | 23,998 / 4,130 / 241,413 | 1,967 / 3,450 |
| r6 | r5 with `SETUP_SLACK_MARGIN = 0.4` (these sources) | **+0.6740** | +0.2344 | +2.1896 / +0.1030 | 24,007 / 4,130 / 241,634 | 1,949 / 3,350 |
| final | these sources, `signoff sim signoff/jiroa.toml flow --out $RUNS/flow_final -j 1` on 3 threads | **+0.6740** | +0.2344 | +2.1896 / +0.1030 | 24,007 / 4,130 / 241,634 | 1,457 / 3,233 |

Every run that routed: 0 route and 0 antenna violations, period 8 ns, derate 5 %. The final run gave
r6's figures to the printed digit (3 threads against 2, the flow's folder elsewhere). The CPU figures
are this machine's beside other work: synthesis alone, one thread and nearly the same work, took 43.5
CPU-s in the final run against 33.5 in run R's CI run; the detailed route did the same kind of work
as in run R (the final run: 11,565 violations after the first pass, 0 after the 6th, 11 antenna
violations, 24 diodes, a second route of 6 passes; run R 10,889, 8 passes, 12 nets, 15 diodes, a
second route), so CI's next run will tell the flow's CPU on these sources.

**What limited each run** (the routed layout timed again with the slow Liberty alone, as above):
- r1, +0.349: `u_regs.cal_settle[0]` -> the offset search's compare `wcnt >= settle` (a nor2b and
  seven maj3_2 cells, 5.2 ns) -> `u_cal.wcnt[0]`; then `u_regs.dsk_settle[0]` -> jiroa_deskew's same
  compare -> `u_dsk.pass[*]` +0.358, `u_gbx.ph_b[6]` (the merged byte-phase flop, buf_12 to 43 loads) ->
  `tx_byte[0]` +0.387, `u_prbs.g_chk[5].cnt[12]` -> `err_nz` -> `ok_chk == 0` -> `nxt` ->
  `u_seq.fail_code[0]` +0.410, the search `s[3]` -> `run[0]` +0.44, `u_cal.b[2]` (31 loads and two
  buffers, 3.3 ns to reach the 16 slicers' decodes) -> `u_regs.trim_e[52]` +0.554. The sequencer's
  path of run R had left the list (its `alive` loads +0.485 and over).
- r3, +0.391: `u_gbx.aligned[0]` -> `&aligned` (nand4, or4b_2 1.63 ns, nor4) -> ALIVE's end -> the
  `part` loads; `u_regs.skip_offset` -> `cal_abort` -> the offset search's stop into the enables of
  its `left` counters +0.425; the 16-slip search `prev[13]` -> `run[0]` +0.445 (the test from the
  window did not gain on r1's `s[3]` -> `run[0]`, +0.44, and cost 3 % more cells: taken out again);
  `u_seq.st1[8]` -> the pattern select's decode (nor2, inv, or3_1, or3_1: 3.3 ns) -> the 256
  transmit multiplexers -> `txw_q` +0.457.
- r4: the global route's congestion by the right edge, where the delay codes' 80 pins joined APB,
  the clocks and the status with the 7-bit trim (docs/notes/ci-time-flow-route.md had the same place
  overflow at 57 gcells with the capacities of the 5-bit logic). This placement was 4 gcells over;
  r5 and r6, the same RTL with the cells left out, routed with none. The margin is thin there.
- r5, +0.352: `u_seq.dsk_run` -> `dsk_abort` (2.2 ns in jiroa_seq) -> jiroa_deskew's stop into its
  sweep registers `ws`, `we`, `l2` (4.3 ns in jiroa_deskew); then the search `s[3]` -> `run[1]`
  +0.448 and jiroa_deskew's settle compare `u_dsk.wcnt[0]` -> `alv`, `pass` +0.58. With a 0.1 ns
  margin the repair leaves every path above it as it is; r6 measures what repairing them to 0.4 ns
  gives.
- r6, +0.674: `u_regs.dsk_settle[1]` -> jiroa_deskew's settle compare -> `u_dsk.alv[3]`,
  `u_dsk.pass[*]` (+0.674 to +0.744); then `u_gbx.g_bit[2].s[3]` -> `run[1]` +0.703, `rx_byte[3]`
  (input port) -> `u_gbx.g_bit[0].r0[3]` +0.721, `u_gbx.aligned[14]` -> `u_seq.alive[4]` +0.727. At
  the clock tree the repair reached +0.385 on its estimate (two endpoints short of 0.4), at the global
  route +0.420; it added 12 buffers and resized 41 cells there (+0.1 % of the area).

**Left, not done here.** The slow corner's worst path is now jiroa_deskew's (not changed here): the
settle compare `wcnt >= settle` from `u_regs.dsk_settle` into `pass` and `alv` (+0.317 ns in run R,
+0.358 in r1, +0.674 in r6), and its abort (`dsk_abort` into the stop of its sweep registers, +0.352
in r5). The offset search had both and they went with a count down to zero and a stop on its control
flops only (above); the same two changes in jiroa_deskew would take them off the list. The right
edge's global-route congestion (r4) comes back with any logic whose nets cross there. The header of
jiroa_ctrl.sv (not changed here) still says `rx_word` comes "from flops through the slip
multiplexer"; it is now registered after it (rtl/README.md). The three-input OR and NOR cells were
not left out (measured on the blocks alone only, above). The fast corner's hold (+0.095 to +0.105 ns
in these runs against the repair's 0.1 ns margin) is met, as in run R (+0.097).
