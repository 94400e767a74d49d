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
through the state's decode into `sel31` (a fan-out of 512 XOR selects through a buffer tree, 4.6 ns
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
-0.61 ns and `u_seq.state` -0.38 ns (the time-out compare, in the module that is being reworked
apart); after the repair in the flow of run 3 (post_cts.tcl) the worst setup slack was +0.054 ns
over a 0.05 ns margin, placement parasitics, both corners.

The routed figures of the final run are in flow/README.md.
