# The routed logic missed setup at the slow corner after the deskew measured the codes per UI

**Seen (measured).** The flow bench on the sources with the all-bits deskew and the
successive-approximation offset search (`signoff sim signoff/jiroa.toml flow --out $RUNS/int2/flow`,
routed logic, sky130hd) met every row but flow_setup_slow: -2.597 ns at ss_100C_1v60 (hold +0.278,
fast corner +2.034 / +0.104 ns, no route or antenna violation; 19,328 cells, 3,172 flops). The three
violating paths (timing_slow.log of that run) start at u_dsk.idx and end at u_dsk.u (-2.597, -2.588 ns)
and u_dsk.code (-2.494 ns): the bit index chooses that bit's edges out of 16 (a mux4 and a mux2, 2.1 ns
from the clock), then the subtraction for its pair of edges and the comparison with U_MIN and with the
stored U (a ripple of five maj3 cells, 3.4 ns), then the register's enable, 11.86 ns after the clock's
1.74 ns latency against an 8 ns period; the place step's path (the choice, w = U - closure, h and its
clamp) is as long.

**Cause.** Each bit's measure step and place step did the choice and all its arithmetic in one word
clock (jiroa_deskew S_MEAS, S_PLACE, a bit a clock).

**Fix.** The chosen bit's edges are registered first, and the arithmetic after them is cut by
registers: S_MEAS takes 3 clocks a bit (edges; the pair and the closure; U and the smallest closure),
S_PLACE 4 (edges; w; h; the code). The codes chosen do not change (tb/unit_deskew_tb.sv: the same
expected codes; its time check is now 32 (settle + 2 + words) + 7 NB + 1 clocks); the deskew takes 80
word clocks more (2,353 with the defaults). The flow and the blocks bench were re-run in the CI run of
these sources (README.md names it).

**Seen next (measured).** The flow on the split deskew (`signoff sim signoff/jiroa.toml flow --out
$RUNS/int3/flow`) closed the deskew's paths but missed flow_setup_slow by -0.283 ns (hold +0.305, fast
corner +2.072 / +0.118 ns): three paths from the CAL_SETTLE register through the offset search's settle
compare (an 8-bit ripple, 5.8 ns) into the enables of the 16 slicers' `left` counters (fanout buffered,
2 ns more), 9.57 ns against 9.57 ns less setup.

**Fix.** jiroa_offset_cal loads `left` on each entry into its settle phase (it is not read there)
instead of on the settle compare's clock; the compare now drives only the state. The search's trials,
codes and time are unchanged (tb/unit_offset_tb.sv and the logic bench pass as before: 23 cases, 0
failures, 3,706 word clocks to mission on the nominal case; $RUNS/int4/logic). The flow on this change
ran in the CI run of these sources (README.md names it).

**Seen third (measured).** The CI run of these sources (README.md names it) routed the logic with the
settle compare moved: the offset search's and the deskew's paths closed, and flow_setup_slow missed
by -0.088 ns (hold +0.489, fast corner +2.010 / +0.147 ns, no route or antenna violation) on three
paths of one bit's word alignment in jiroa_gearbox (`u_gbx.g_bit[5].s[2]` through the four-stage slip
shifter, two mux4 levels of 1.2 ns each, the all-equal marker compare and the control into
`run[0]`, `run[1]` and `aligned[5]`, 9.46 ns against 9.50 ns less setup). That path is the gearbox's
own, unchanged by these sources; it had +0.195 ns in the routing of the smaller logic, and the
placement of the larger logic (about 18,100 generic cells against 15,200) left it slower.

**Not fixed in the logic; met by the route (measured).** Three routings missed the row (-2.597, -0.283,
-0.088 ns), and it stood in signoff/pending. The fix in view was to register the aligned word's
compare, which changes the alignment search's timing by a word clock (the slip would then move on the
previous word's result) and needs the search rewritten and the logic bench re-run; it was not done.
The same logic, routed with the pins spread and the route's settings of docs/notes/ci-time-flow-route.md,
meets the row: +0.045 ns at the slow corner (the worst path is then the APB read multiplexer, hold
+0.420 ns, fast corner +2.066 / +0.134 ns), in the flow bench's runs of that note and in the CI run of
docs/notes/ci-time-minutes.md (run C); the row has left signoff/pending. The margin is thin.
