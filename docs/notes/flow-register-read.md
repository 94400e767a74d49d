# The slow corner's setup slack: the register block's read in two stages, the byte-phase flops kept apart

**Before (measured in $RUNS/flow5 of the flow bench's earlier runs, docs/notes/flow-gearbox-align.md;
not run again here).** The routed logic met flow_setup_slow at ss_100C_1v60 by +0.155 ns, short of
the +0.2 ns asked. Its worst path: `u_regs.sel_err[11]` (a select flop, dfrtp_1) -> a long net to the
error counters' AND terms (2.39 ns from its clock to its output, then buf_4 and buf_16, 1.65 ns) ->
the error bank's AND-OR -> the OR of the three banks and the load enable (o32a, 0.94 ns) ->
`u_regs.prdata[13]`. The read gathered 496 code, counter and control bits from over the whole die
into prdata in one word clock (8 ns). Next: `u_gbx.g_bit[15].s[3]` -> the slip shifter ->
`rx_word[240]` (output port) +0.187 ns, and `u_regs.cal_settle[6]` -> the control words' AND-OR ->
`prdata[6]` +0.218 ns. flow5's sources are not quite those here: the deskew loop has changed since
(another block; about 450 flops more in u_dsk), so flow5 is the nearest earlier run, not this
change's own baseline.

**Change 1 (flowA): the read in two register stages** (rtl/jiroa_regs.sv). A read now has two wait
states, a write still one. In a read's first access clock each bank's word, the AND-OR by its
registered one-hot selects (the control and status words, the code bank CODEk, the error bank
ERRk), is registered beside its bank (`rd_misc_q`, `rd_code_q`, `rd_err_q`; 47 flops, bit 15 of
the code word is a constant 0); these registers load every clock, since the selects hold from the
setup phase to the next access. In the second access clock (pready 0) the three registered words
are OR-ed into prdata (loaded when `rd2_q`, the read's second access clock); the access ends in the
third (pready 1). pready is now a flop of its own (`pready_q`, reset 1: 0 in the first access clock
and in a read's second). The benches' APB masters wait for pready, so they were not changed. The
selects were not duplicated: after the change the select nets were not among the worst paths
(below).

**Change 2 (flowB): the byte-phase flops kept apart** (rtl/jiroa_gearbox.sv). flowA's worst path
was in clk_byte: `u_gbx.ph_b[15]` -> buf_12 -> mux2 -> `u_gbx.tx_byte[8]`, +0.232 ns. The 16 byte-phase
flops `ph_b[k]` (each loads `~mid`) are equal, and synthesis had merged them into one
(`ph_b[15]`, the only one in 1_2_yosys.v), whose buffer tree reaches all 128 byte-multiplexer
selects along the die's bottom edge within the byte clock's 4 ns. flow5 had the same merged flop at
+0.530 ns (4th); flowA's placement put it 0.3 ns worse. The flops' always_ff now carries
`(* keep *)`, which stops Yosys merging them (checked with Yosys 0.69 on jiroa_gearbox alone: 16
`ph_b` flops after `synth -flatten; opt -full`, against one without it; a `(* keep *)` on the variable
does not stop the merge). The function is unchanged.

**Benches.** After each change the logic bench (`python3 tb/run_logic.py --no-build --out
$RUNS/logic` after change 1, `$RUNS/logic2` after change 2, each after `make tb`): 43
cases, failures 0, check misses 0, margin misses 0, range-flag cases 2, reset test unknown outputs
0 (its register reads through the new read included); `make test` passed (700 tests).

**Runs** (each `python3 flow/flow_bench.py --work $RUNS/flowN` in this worktree, 4 threads, on a
machine shared with other work; slacks in ns at ss_100C_1v60 unless said):

| run | logic | setup slow | hold slow | setup / hold fast | cells / flops / um2 | route / antenna violations | wall / CPU s |
|---|---|---|---|---|---|---|---|
| flowA | change 1 | +0.2316 | +0.2744 | +2.1776 / +0.1095 | 22,775 / 3,739 / 225,037 | 0 / 0 | 975 / 2,605 |
| flowB | changes 1 and 2 (these sources) | +0.0764 | +0.3017 | +2.1466 / +0.1094 | 22,692 / 3,754 / 225,935 | 0 / 0 | 889 / 2,376 |

**The worst paths of flowA** (timing_slow.log and timing_fast.log of $RUNS/flowA):
1. clk_byte, +0.232 ns: `u_gbx.ph_b[15]` (the merged byte-phase flop, dfrtp_4, 1.55 ns to its
   output) -> buf_12 (0.69 ns) -> mux2 (0.83 ns) -> `u_gbx.tx_byte[8]`: change 2.
2. clk_word, +0.253 ns: `u_prbs.g_chk[15].cnt[0]` -> the sequencer's liveness test (13 levels,
   nor4/nand4 then buffers to the bits) -> `u_seq.alive[4]` (jiroa_seq, not changed here).
3. hold: `pwdata[4]` (input port) -> `u_regs.slip_wdata[4]` (the setup-phase register of pwdata),
   +0.274 ns at ss_100C_1v60 and +0.109 ns at ff_n40C_1v95 (the flow repairs hold to 0.1 ns).

The read itself, timed again from flowA's 6_final.odb and 6_final.spef with the ss_100C_1v60
Liberty alone and flow/jiroa_ctrl.sdc (report_checks -to those pins, as flow/sta_corner.tcl reads
the corner; a one-off session, not a CI step): into `u_regs.rd_*_q` the worst is +2.037 ns
(`u_gbx.g_bit[12].s[1]` -> the SLIP word's AND-OR -> `rd_misc_q[1]`), into `u_regs.prdata` +4.607 ns
(`rd_code_q[2]` -> `prdata[2]`); `rx_word` ports +0.457 ns (`u_gbx.g_bit[7].s[3]` -> `rx_word[126]`).
So the read has left the worst list by about 1.9 ns; what limits the slow corner now is elsewhere.

**The worst paths of flowB** (timing_slow.log and timing_fast.log of $RUNS/flowB):
1. clk_word, +0.076 ns: `u_seq.state[3]` -> the MISSION decode (nand2b, nor2_4, 1.57 ns) -> and3
   with `part & aligned` (1.30 ns) -> port buffer -> `rx_valid[0]` (output port, 2.4 ns outside by
   its budget). jiroa_seq's `valid` is a decode of the state register and an AND, not a register.
   The same path had +0.724 ns in flowA: a swing of 0.65 ns with the placement, on sources that
   differ only in the byte-phase flops (16 against one).
2. clk_word, +0.121 ns: the same to `rx_valid[12]`; then `u_gbx.aligned[4]` -> the sequencer's part
   mask -> `u_seq.part[10]` +0.197 ns.
3. clk_byte: the byte-phase path left the list: into `u_gbx.tx_byte` the worst is now +1.499 ns
   (+0.232 ns in flowA); the byte clock's worst is `rx_byte[123]` (input port) +0.675 ns.
4. hold: +0.302 ns at ss (`rst_b_q[1]`, the byte domain's reset, removal), +0.109 ns at ff
   (`rst_b_q[1]` -> `u_gbx.g_bit[9].r0[4]`, removal).

The register read in flowB (the same one-off session): `rd_*_q` +2.026 ns, `prdata` +4.379 ns;
`rx_word` +0.399 ns.

**Not met.** The aim of +0.2 ns holds in flowA (+0.232 ns) but not in flowB (+0.076 ns; the locked
row, at least 0, is met in both); +0.25 ns was reached in neither, so by the two-run limit the work
stops here. Each change removed the path it was aimed at by more than 1.2 ns, and the next worst
path moved by more than the margin asked from one placement to the next. Left, cheap, not done (no
third flow run): `rx_valid` from a register (the state decode and the AND into 16 flops, the port then
a flop and a buffer: rx_valid a word clock later, which nothing in the logic reads (supposed, not run); it changes the
rx_valid rule's timing in rtl/README.md and wants the logic bench run again).

**What was not done.** The `rx_word` port path (+0.187 ns in flow5, +0.457 ns in flowA: the same
path moves with the placement): a register on the user's word (`rx_word` from a flop after the slip
shifter, 256 flops, one word clock more from the line to the user; the search does not use the
shifter's output, and the logic bench's latency search takes any whole-word latency) was written
and the gearbox unit bench passed with it (13 checks, its `slip_moves_word` check moved one word
clock later), but it was not run through the flow and is not in these sources: neither flowA nor
flowB named the path. The select flops were not duplicated (their nets were not named after change 1).

**Kept (the sources that run in CI).** The register read in two stages (flowA's sources); the byte-phase
flops' `(* keep *)` is taken out again: with it the slow corner's worst fell to +0.076 ns (flowB), without
it flowA gave +0.232 ns. The flow bench's run in CI, on these sources, gives the figures in the README.
