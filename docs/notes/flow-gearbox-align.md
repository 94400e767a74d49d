# The slow corner's setup slack: the word alignment's search, the APB read, the port buffers

**Before (measured in the flow bench's runs of flow/README.md, not run again here).** The routed
logic met flow_setup_slow at ss_100C_1v60 by +0.045 ns (`u_regs.a_q[1]` -> the APB read multiplexer ->
`u_regs.prdata[6]`), and the gearbox's word alignment had swung between -0.088 and +0.089 ns in the
routings before (docs/notes/flow-deskew-setup.md, docs/notes/ci-time-flow-route.md): each bit's slip
register `s` (fan-out 32 inside its bit) through the four-stage slip shifter, the all-equal compare of
the shifted word, and the search's control into `s`, `run` and `aligned`, all in one word clock.

**What moved them.**
- jiroa_gearbox: the search's all-equal test is no longer made on the shifter's output. After the
  shifter's first stage (`sh8`, chosen by `s[3]`), the test of each of the 8 slips left is made at
  once from equal neighbours (c1), runs of them over 2, 4 and 8 pairs (c2, c4, c8) and, for each slip,
  an AND of four runs (15 pairs: all 16 bits; 13 pairs: the loose search's bits 1..14); `s[2:0]` then
  picks one result, and bit 8 of its word, by one-bit 8:1 multiplexers. The shifter is unchanged and
  drives only `rx_word`. The function is the same: Yosys `equiv_make`/`equiv_simple -seq 2`/
  `equiv_induct` against the previous module proves all 3,731 compared signals equal (NB 16,
  ALIGN_RUN 4; run in $RUNS/eqv, not a CI step), the logic bench gives every figure and every
  case report as before, and tb/unit_gearbox_tb.sv passes with its known answers unchanged.
- jiroa_regs: the word of an access is decoded from `paddr` at the end of the setup phase into one
  flop a select, registered with `a_q`: `sel_code[k]` (CODEk), `sel_err[k]` (ERRk) and, from flow5 on,
  `sel_misc[i]` for each of the 32 words of the control and status banks (before flow5 one flop for
  that bank, the word still decoded from `a_q`); a read's first access clock comes from a flop of its
  own (`rd_q`, equal to `pend && !w_q`; from flow4 on). Every word is read by an AND-OR on those
  selects, and the codes' write enables come from them. Before, `a_q` was decoded in the access clock
  and chose among the words through chains of comparisons. The behaviour at the ports is the same
  (the selects load exactly when `a_q` does and reset to the decode of `a_q`'s reset, 0): the logic
  bench's register case and the reset test's 192 reads give the same figures and case reports.
- flow/config.mk `BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_4` (from flow4 on): the
  port buffers were clock delay buffers (below).

**Runs** (each `python3 flow/flow_bench.py --work $RUNS/flowN` in this worktree, 4 threads; the
machine shared with other work, load 4 to 17 on 8 cores; slacks at ss_100C_1v60 unless said):

| run | logic | setup slow | hold slow | setup / hold fast | cells / flops / um2 | wall / CPU s |
|---|---|---|---|---|---|---|
| before | flow/README.md | +0.045 | +0.420 | +2.066 / +0.134 | 17,989 / 3,229 / 198,767 | 1,093 / 2,820 |
| flow1 | regs as above; gearbox with the shifted word registered (below) | +0.2265 | +0.3149 | +1.9932 / +0.1129 | 18,562 / 3,534 / 205,138 | 2,468 / 4,095 |
| flow2 | regs; every one of the 16 slips tested from the whole window | +0.0928 | +0.3028 | +1.9609 / +0.1142 | 20,993 / 3,262 / 212,007 | 1,142 / 2,366 |
| flow3 | regs; the 8 slips tested after the shifter's first stage | +0.2134 | +0.2718 | +2.0060 / +0.0990 | 20,208 / 3,262 / 207,548 | 745 / 1,921 |
| flow4 | as flow3, `rd_q`, port buffers buf_4 | **-0.0618** | +0.2788 | +2.1444 / +0.1094 | 20,173 / 3,263 / 203,224 | 764 / 1,988 |
| flow5 | as flow4, the control and status words by registered selects (these sources) | +0.1553 | +0.2825 | +2.1314 / +0.1067 | 20,596 / 3,291 / 206,733 | 830 / 2,166 |

Every run: 0 route and 0 antenna violations, period 8 ns, derate 5 %. flow1's CPU includes a third
detailed route (one antenna net after the second) and a load of 15 to 17.

**flow1: the shifted word registered (not kept).** `rx_word` from a register (`w_q`) and the search
judging it, waiting one word clock after each move of the slip for the word shifted by the new slip:
the search's paths left the worst list, but the search then moves at most every other word clock,
the ALIVE and ALIGN searches take up to 15 word clocks more each (3,706 -> 3,737 word clocks to
mission in the nominal case) and `rx_word` is a word clock later. The logic bench then failed 4
checks: in the cases uniform and dead_codes the offset search ended bit 1's and bit 8's odd trim at
index -1 against the model's best -3 (the bench allows 1), $RUNS/logic1; the same bench on the
sources before gave 0 failures ($RUNS/logic0). Cause (supposed, not traced): the offset search
starts later after the longer ALIVE, so the model's seeded noise falls on other decisions, as the
registers of flow-timing.md once moved codes by one; the search is that sensitive on those two
slicers. The exact restructuring above was chosen instead (docs/notes/logic-gearbox-search-latency.md).

**flow2 -> flow3.** Testing all 16 slips from the whole window (flow2) cost 2,400 cells more than
flow1 (212,007 um2); taking the tests after the shifter's first stage halves them (Yosys generic
cells 21,053 -> 19,819; flow1 18,428).

**The worst paths of flow2** (timing_slow.log of $RUNS/flow2):
1. clk_byte, +0.093 ns: `rx_byte[117]` (input port, 1 ns outside by its budget) -> a hold buffer
   `dlygate4sd3_1` (1.20 ns) -> the port buffer `clkdlybuf4s15_1` (0.92 ns) -> `u_gbx.g_bit[14].r0[5]`.
   The same net feeds `u_gbx.g_bit[14].cur[13]` (clk_word), whose hold at ff_n40C_1v95 (the word
   clock's tree reaches those flops about 0.25 ns after the byte clock's reference register) made the
   clock tree step's repair add the delay cell (257 hold buffers at 264 endpoints in that step); after
   the route that hold slack at ff is +0.561 ns against the 0.1 ns margin asked. The port buffer
   itself is a clock delay buffer: buffer_ports put `clkdlybuf4s15_1` on all 443 inputs and 668
   outputs (3_3_place_gp.log). flow1's worst was the same path (`rx_byte[98]`, +0.227 ns).
2. clk_word, +0.272 ns: `u_regs.w_q` -> the read enable and the AND-OR of the read multiplexer ->
   `u_regs.prdata[8]`.
3. clk_word, +0.275 ns: `u_seq.state[3]` -> the state's decode -> `status[5]` (output port, 2.4 ns
   outside; through a `clkdlybuf4s15_1` port buffer of 0.74 ns). The sequencer's status decode.
4. clk_word, +0.327 ns: `rx_byte[117]` -> `cur[13]` (the path of 1, to the word-domain flop).
In flow1 the clk_word group's worst was the deskew: `u_regs.dsk_settle[0]` -> the compare
`wcnt >= settle` of jiroa_deskew's S_SETTLE (a ripple of seven maj3_2 cells, 4.8 ns at ss) -> the
state's and `pass`'s load (buffered to 16 flops) -> `u_dsk.pass[15]`, +0.364 ns (+0.397, +0.403 at
`pass[8]`, `pass[6]`); in flow2 it is not among the three worst of the group.

**flow3** (the search tested after the shifter's first stage): worst +0.213 ns, the same port path
as flow2's first (`rx_byte[100]` -> `u_gbx.g_bit[12].r0[4]`); then in clk_word `u_gbx.g_bit[12].s[3]`
-> the shifter -> `rx_word[200]` (output port, through a `clkdlybuf4s15_1` port buffer of 0.86 ns)
+0.287, `u_cal.fin` -> `u_regs.trim_e[46]` (the offset search's code load) +0.337 and the search,
`u_gbx.g_bit[0].s[3]` -> `sh8` -> the slips' tests -> the 8:1 choice -> the control -> `run[0]`,
+0.338 ns. The deskew's `pass` loads: +1.67 ns.

**flow4** (port buffers buf_4): the rx_byte paths went from +0.213 to +0.643 ns (`rx_byte` ->
`u_gbx.g_bit[15].r0[7]`), the search into `s`/`run`/`aligned` +0.410 ns, the deskew's `pass` +1.70 ns;
but the APB read of a control or status word missed: `u_regs.a_q[1]` -> the decode of the word in the
access clock (clkinv_1, nand2_1, nor2_1) -> a22o_1, a221oi_1, nand4_1, o21ai_0 (small cells with slow
edges, 1.0..1.1 ns each at ss) -> `u_regs.prdata[3]`, **-0.062 ns**. At the global route that path was
not below the repair's 0.1 ns margin by the placement's estimate; the route made it 0.1..0.2 ns slower
than estimated. The code and error banks' selects of flow1 had left that bank's decode as it was.
Then: `u_seq.part[9]` -> `u_seq.part[14]` +0.367 and `u_seq.part[14]` -> `u_seq.alive[0]` +0.380 ns
(the sequencer's part mask and its liveness bits: the next-state cone over `part`), and in clk_byte
`u_gbx.ph_b[5]` (the merged byte-phase flop, buf_12 to 128 selects) -> `tx_byte[1]` +0.366 ns.

**flow5** (these sources): +0.155 ns, short of the +0.2 ns asked. The worst paths (timing_slow.log of
$RUNS/flow5):
1. clk_word, +0.155 ns: `u_regs.sel_err[11]` -> `u_regs.prdata[13]`: the select flop (a dfrtp_1)
   drives a long net to the error counters' AND terms, 2.39 ns from its clock to its output at ss,
   then buf_4 and buf_16 (1.65 ns), then 2.8 ns of AND-OR. The read gathers 496 code and counter bits
   from over the whole die into one register; what is left is wire, not logic depth.
2. clk_word, +0.187 ns: `u_gbx.g_bit[15].s[3]` -> the slip shifter -> `rx_word[240]` (output port,
   2.4 ns outside by its budget): the user's word through the shifter, as before these changes.
3. clk_word, +0.218 ns: `u_regs.cal_settle[6]` -> the control words' AND-OR -> `u_regs.prdata[6]`.
4. clk_byte, +0.530 ns: `u_gbx.ph_b[5]` (the merged byte-phase flop) -> `tx_byte[1]`.
At the global route flow5 had -0.27 ns on the deskew's place step, `u_dsk.l1_i[1]` -> the h arithmetic
-> `u_dsk.h_q[3]` (jiroa_deskew S_PLACE; "Unable to repair all setup violations" in 5_1_grt.log); the
route left it above +0.218 ns (not among the three worst of clk_word). The search's paths into
`s`, `run`, `aligned`: not among them either (+0.338 and +0.410 ns in flow3 and flow4).

**Not met.** flow_setup_slow at +0.2 ns and the aim of +0.5 ns: the sources here gave +0.155 ns
(flow5); flow3's sources gave +0.213 ns but carry the control words' read decode that missed by
-0.062 ns in flow4's placement. The run-to-run spread from the placement and route (0.1 to 0.3 ns on
the same kind of path, above) is as large as the margins asked. Left: the read of the code and error
banks (a second access clock for those banks, which changes the APB timing, or the banks' read
multiplexers placed by bit beside their registers and registered, which needs a wait state more);
the shifter to `rx_word` (a register on the user's word adds a word clock to its latency, which the
logic bench's latency search takes, but not the search, above); the deskew's place step (another
helper's, above).

**What the margin is made of.** The flow repairs setup to its 0.1 ns margin on the global route's
estimates (SETUP_SLACK_MARGIN); whatever was below it comes out of the route near the margin plus
the estimate's error, which moved paths by -0.2 to +0.3 ns between the global route's report and the
routed timing in these runs (flow2: +0.02 at the global route, +0.093 routed; flow3: +0.01, +0.213;
flow4: +0.03, -0.062). A routed slack well above +0.3 ns needs logic whose paths the repair never
has to touch, not only a shorter worst path.

**Cost of the flow** (flow_time.txt of each run, 4 threads): before 1,093 s and 2,820 CPU-s (flow/README.md);
flow1 2,468 s / 4,095 CPU-s with the machine at load 15 to 17 and a third detailed route; flow2 to
flow5 745..1,142 s and 1,921..2,366 CPU-s at load 4 to 9 (two detailed routes each). The thread count
(4) is unchanged.
