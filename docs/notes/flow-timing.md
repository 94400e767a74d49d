# The logic through the stock flow: the timing failures met and their fixes

The logic (rtl/, top `jiroa_ctrl`) through the stock OpenROAD flow on sky130hd (flow/README.md),
word clock 8 ns, byte clock 4 ns, 5% derate early and late. Slacks are at the slow corner
(sky130_fd_sc_hd__ss_100C_1v60) unless said; "before repair" is the placed design with ideal clocks
and placement parasitics (ORFS 3_place.odb, read again with flow/jiroa_ctrl.sdc), "after" the routed
layout timed with that corner's Liberty alone (flow/sta_corner.tcl). All measured in the flow's own
reports, on the runs named: runs 1 and 2 were stopped after the clock tree (their folder, build/flow,
was used again by the next run), run 3 is the first that went through the route.

**1. The transmit path into the byte domain (an earlier placement of the logic with ideal clocks
gave -2.06 ns at the slow corner after repair_timing, -4.35 ns before, on paths that include this
one; that run is not repeated here, so the path's own slack before the fix is not measured).**
The sequencer's state decoded into `tx_sel` drove the 256-bit transmit multiplexer in jiroa_ctrl and
its result went straight into the byte multiplexer of jiroa_gearbox and the `tx_byte` flops, within
the 4 ns from a word edge to the middle byte edge; the byte multiplexer's select `mid = wt ^ wt_b`
came from a word-domain flop and fanned out to 128 selects within the same 4 ns. Fix: the transmit
word registered on clk_word in the gearbox (`txw_q`, one word clock of latency, rtl/README.md
Clocks) and a byte-phase flop per bit (`ph_b`, loads `~mid`, fan-out 8). The word-to-byte crossing
is now flop, one 2:1 multiplexer, flop. In the first run with the fix (build/flow, run 1, placed,
before repair) the transmit path's worst was -0.39 ns, at `u_gbx.g_bit[7].txw_q[6]` (from
`u_seq.state[2]` through the `tx_sel` decode with a fan-out of 256, on the 8 ns word path), which
repair_timing mends; no byte-domain path was among the failing ones.

**2. The PRBS checkers (measured, run 1, placed, before repair).** With the error flag registered
(`err_any`, `cnt_en` delayed with it), its worst path was still -0.58 ns, from `u_seq.state[2]`
through the state's decode into `sel31` (a fan-out of 256 XOR selects through a buffer tree, 4.6 ns
of the 8) and the checker's XOR and 31-bit zero detect into `u_prbs.err_any[11]`. Cause: the
polynomial select, decoded from the state, reached every checker combinationally. Fix: the checkers
take the select registered (`chk31` in jiroa_prbs; it changes one word clock after the generator's,
while the window still holds the bits sent before). In run 2 (placed, before repair) no `err_any`
or counter path fails.

**3. Output ports against an ideal clock (measured, run 1, after the clock tree and repair_timing,
both corners in the flow's session).** Worst setup -1.66 ns at `rx_word[157]`: the aligned word
leaves the `cur`/`prev` flops through the 4-stage slip multiplexer to the port, and with the clocks
propagated the launch flop's clock latency (about 1.2 ns at the slow corner) counted against the
output budget, while the outside register's clock, balanced with this block's leaves in the SoC,
was taken as ideal. Fix: the SDC counts every port budget from the clocks' mean arrival at the
block's registers, by a `-reference_pin` at a register whose arrival is nearest the mean
(flow/jiroa_ctrl.sdc). A first version that measured the mean as a number in the flow's session
mixed the corners (the mean of the slow late and the fast early arrival, 0.91 ns for clk_byte,
where the fast corner's is 0.49 ns): the hold repair then inserted 504 buffers and still left
`tx_byte[22]` 0.02 ns short of its 0.1 ns margin at the fast corner. With the reference pin the
timer takes that register's own arrival at each corner; on run 2's layout after the clock tree and
its repair the worst hold slack read +0.104 ns with both corners loaded, and in run 3 the flow's hold
repair needed 17 buffers.

**4. APB read and write decode (measured, run 1 and run 3, placed, before repair; jiroa_regs and
the gearbox's slip write are not changed here).** With 40% of the word clock outside (3.2 ns), the
APB read path `paddr[1]` -> the read decode and multiplexer of about 50 registers -> `u_regs.prdata[2]`
was -1.56 ns, and `paddr[2]` -> slip write decode -> `u_gbx.aligned[4]` -0.84 ns. The APB bridge and
the user's logic drive from registers: the budget outside is now 30% (2.4 ns), stated in the SDC with
its reason. Run 2 placed, before repair: `u_regs.prdata` -1.10 ns, the sequencer's `u_seq.wcnt`
-0.61 ns and `u_seq.state` -0.38 ns (the sequencer's time-out compare and next-state logic, not
changed here); after the repair in the flow of run 3 (post_cts.tcl) the worst setup slack was +0.054 ns
over a 0.05 ns margin, placement parasitics, both corners.

**5. The byte multiplexer far from its register (measured, run 3, routed, slow corner alone).**
Worst setup -0.101 ns at `u_gbx.tx_byte[108]` (and -0.027, -0.026 at tx_byte[102], [105]; -0.016 at
`u_gbx.g_bit[1].r0[6]` from `rx_byte[10]`): the byte phase flop through a buf_12 into a mux2_2 whose
output took 1.47 ns at ss, loaded by 0.165 pF: a wire of about 500 um from the multiplexer, placed
near the tx_word pins at the top edge (y = 579 um), to the tx_byte flop near its pin at the bottom
edge, with 23 antenna diodes that the antenna repair after the last timing repair had added on that
one net. Cause: the pin placement put each bit's tx_word and its tx_byte on opposite edges, so one
of the two registers' nets had to cross the die inside the 4 ns. Fix: each bit's transmit ports
(tx_word, tx_byte) together on the bottom edge and its receive ports (rx_byte, rx_word, rx_valid)
together on the top edge, bit by bit in order (flow/io_pins.tcl), and the flow's setup margin from
0.05 to 0.1 ns. Run `$RUNS/flow` (the final one): worst setup +0.076 ns at the slow corner, on the
APB read path (`paddr[4]` -> `u_regs.prdata[8]`); the byte domain's worst +0.221 ns
(`rx_byte[123]` -> `u_gbx.g_bit[15].r0[3]`); every flow row met (flow/README.md, Results).

The APB read path (jiroa_regs: the address decoded and the read multiplexer in the setup phase, into
`prdata` at its end) is now the tightest, with 0.076 ns; registering the address in the setup phase
and the read data at the end of the access phase would give it a whole word clock.
