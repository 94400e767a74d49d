# The logic through the stock OpenROAD flow (flow/)

The slice's logic (rtl/, top `jiroa_ctrl`) through the stock OpenROAD flow of `$FLOW_HOME` (ORFS)
on sky130hd: synthesis (Yosys, slang front end), floorplan, placement, clock tree, global and
detailed route, then the routed layout timed at each corner with that corner's Liberty alone.

    make flow           the flow in build/flow and its figures (flow/flow_bench.py; 4 threads, flow/run_flow.py CORES;
                        JIROA_FLOW_CORES=N sets N instead, for a run beside other work: a garbled value stops it)
    make flow-plot      docs/plots/logic_routed.png from build/flow (KLayout's module in $PYTHON_EXE)
    signoff sim signoff/jiroa.toml flow --corner tt -j 1 --out $RUNS/flow   the bench `flow`

| file | what it is |
|---|---|
| config.mk | the ORFS design configuration (DESIGN_CONFIG); every path counts from this folder |
| jiroa_ctrl.sdc | the constraints: clocks, uncertainty, derates, asynchronous inputs, IO budgets |
| io_pins.tcl | pin placement (IO_CONSTRAINTS): which edge and which part of it each port group takes |
| grt_pre.tcl | PRE_GLOBAL_ROUTE_TCL: the padding, each routing layer's capacity for the global router, no pin access there |
| grt_post.tcl | POST_GLOBAL_ROUTE_TCL: antennas repaired with diodes and a 20% margin before the detailed route |
| post_cts.tcl | POST_CTS_TCL: the SDC again with the tree built, repair_timing at both corners, legalisation |
| padding.tcl | PRE_*_TCL before each legalisation: one site of padding beside conb_1 (npc.2) |
| sta_corner.tcl | one corner timed alone: `openroad -no_init`, its Liberty, 6_final.odb, 6_final.spef, the SDC |
| run_flow.py | runs the flow (`make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk WORK_HOME=DIR` in DIR), then sta_corner.tcl at slow and fast; prints the wall and CPU time |
| flow_bench.py | the bench `flow`: runs run_flow.py and reads its reports into the figures (tests/test_flow_bench.py) |
| plot_routed.py | the routed layout's picture from 6_final.gds |

Everything the flow writes goes under its run folder (logs/, reports/, results/, objects/ of ORFS,
make.log, timing_slow.log, timing_fast.log, the SDC as each corner read it, flow_time.txt); nothing
is written in `$FLOW_HOME`. The bench runs the flow in `orfs/` of its run folder.

## Settings

- `SYNTH_HDL_FRONTEND = slang`; `ADDER_MAP_FILE :=` (the platform's adder map gave ha_4 ripple
  chains that miss setup at the slow corner); `ABC_CLOCK_PERIOD_IN_PS = 4000` (the byte clock).
- `CORNERS = slow fast` with `SLOW_LIB_FILES` = sky130_fd_sc_hd__ss_100C_1v60.lib and
  `FAST_LIB_FILES` = sky130_fd_sc_hd__ff_n40C_1v95.lib (`$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib`):
  the flow repairs both corners together. `HOLD_SLACK_MARGIN = 0.1`, `SETUP_SLACK_MARGIN = 0.4`
  (0.1 before: the route moves a repaired path by -0.2 to +0.3 ns from the repair's estimate, and
  with 0.1 the same logic routed at +0.35 ns against +0.67 with 0.4; docs/notes/flow-seq-room.md).
- `DONT_USE_CELLS` (added to the platform's list): the four-input OR and NOR cells (or4, or4b,
  or4bb, nor4, nor4b, nor4bb) and the four-high AOI and OAI cells (o41a/ai, o2111a/ai, a41o/oi,
  a2111o/oi), left out of synthesis and of the repairs. ABC maps at the typical corner and its
  script here takes no delay target (ABC_CLOCK_PERIOD_IN_PS of 4000, 2500 and 1000 ps gave the same
  netlist), so it used those cells freely, 1.15 to 1.63 ns a cell at ss_100C_1v60 in the worst paths;
  without them the blocks' worst paths are 3 to 24 % shorter for +0.7 % of the synthesised
  area (docs/notes/flow-seq-room.md).
- `SKIP_CTS_REPAIR_TIMING = 1` and `POST_CTS_TCL = post_cts.tcl`: with the tree built the SDC is read
  again (`::clock_tree_built 1`: clocks propagated, port budgets from the tree), then repair_timing
  and detailed placement. `SDC_FILE` is unset by then; the SDC's path comes as `JIROA_SDC`.
- Floorplan: die 640 um square, core 10 um in from each edge; the cells fill about 37% of the core
  after synthesis. `PLACE_DENSITY = 0.45`. Pins (1,114 port bits): each bit's transmit group (24
  pins) in its own sixteenth of the bottom edge and its receive group (25) in the same sixteenth of
  the top edge (met2), bit 0 to 15 along each, between 20 and 620 um; the analog codes on the left
  edge and the clocks, APB and status on the right (met3), each over 20..620 um;
  `PLACE_PINS_ARGS = -min_distance 3 -min_distance_in_tracks` (1.38 um on met2, 2.04 um on met3).
- Port buffers: `BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_4` (the platform's port
  buffer). Without it buffer_ports chose `sky130_fd_sc_hd__clkdlybuf4s15_1`, a clock delay buffer of
  0.65..0.92 ns at ss_100C_1v60, for every input and output port (docs/notes/flow-gearbox-align.md).
- Global route (grt_pre.tcl): capacity taken off met1..met5 0.6, 0.4, 0.2, 0.2, 0.2 (0.7 and 0.5 on
  met1 and met2 until the 7-bit trim, whose logic they left congested by the right edge; the platform
  takes 0.2 off all), so met3 and met4 carry more of the route; the step's own pin access is not run
  (the detailed route analyses every pin again in its step). Antennas (grt_post.tcl,
  `SKIP_ANTENNA_REPAIR = 1`): diodes only, 20% margin on the ratios, in place of the flow's jumpers
  and diodes.
- Detailed route: `DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5
  -min_access_points 1` (the flow's own arguments, one access point a pin at least instead of 3).
  docs/notes/ci-time-flow-route.md gives what each of these settings saves.
- conb_1 padding (`set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1`) before
  each legalisation: repair_timing after placement, detailed placement, the clock tree, global route.
- CPU: `OMP_WAIT_POLICY = PASSIVE` (OpenMP's idle threads sleep instead of spinning first), and
  run_flow.py preloads jemalloc (`/usr/lib/x86_64-linux-gnu/libjemalloc.so.2`, Debian's libjemalloc2)
  into the flow's processes when the machine has it, `flow_malloc = jemalloc` or `glibc` in the run
  folder's flow_malloc.txt (flow_bench.py prints it on stderr). Both leave every output the same (the
  global placement's odb to the bit, the detailed route's violations after each pass, every figure)
  and take about a fifth off the flow's CPU here. No static IR-drop analysis in the final report
  (`PWR_NETS_VOLTAGES =`, `GND_NETS_VOLTAGES =`). docs/notes/ci-time-flow-route.md gives the runs.
- Antennas after the detailed route: the flow's own check and repair (`repair_antennas`, then the
  route again, until `check_antennas` finds none) still finds about 10 nets after the first route on
  this logic, all long met3 (once met2) pieces that the detailed route joins to a gate where the global
  route had a via hop or the driver; the global route's ratios of those pins were 0.04 to 0.60 of their
  limits, so no margin of grt_post.tcl's repair removes them (docs/notes/ci-time-flow-route.md).

## Clocks and constraints (jiroa_ctrl.sdc)

- `clk_word` 8 ns (125 MHz) and `clk_byte` 4 ns (250 MHz), both 50% duty, **phase 0**: rising edges
  together at 0, so every other rising edge of clk_byte is clk_word's. They come from one source and
  are timed as related (no clock groups): the word-to-byte crossings have 4 ns, from a word edge to
  the middle byte edge (rtl/README.md, Clocks).
- Uncertainty: 0.10 ns setup and 0.05 ns hold within each clock (the source's jitter); 0.20 ns setup
  and 0.10 ns hold between them, both ways (the jitter and the two clocks' edge misalignment at the
  block's pins, 0.1 ns assumed).
- Derate: `set_timing_derate` 0.95 early and 1.05 late on cell and net delays.
- Asynchronous inputs: `rst_n` is a false path (asserted asynchronously, released through two flops
  in each domain; the synchronised resets are timed, recovery and removal). `slicer_q` has no hold
  check and a 4 ns max delay with clock latency ignored (a bound on the port-to-synchroniser wires
  and on the 32 decisions' skew, well inside the synchroniser's two word clocks that the offset
  loop's settle covers).
- IO budgets, counted from the clocks' mean arrival at the block's registers (after the tree, each
  clock's budgets take as `-reference_pin` the register nearest that mean, so the timer uses its
  arrival at each corner): APB and the user's words (clk_word) 30% of the period outside (2.4 ns; the
  SoC's registers on the other side), hold 0.1 ns in, 0 out; the serialisers and deserialisers
  (clk_byte) 25% (1.0 ns), hold 0.1 ns in, 0 out. Inputs are driven by a sky130_fd_sc_hd__buf_4,
  outputs load 10 fF.

## Results

Run: the CI run of these sources (run U of docs/notes/ci-time-minutes.md, the bench `flow` on 4
threads of a 2.0 GHz Xeon, its build/signoff/jiroa/spec/flow/tt): the routed layout (6_final.odb,
6_final.spef from the flow's own RC extraction), each corner timed alone by flow/sta_corner.tcl. The
sources before the deskew's first wait (one state more in jiroa_deskew; run T) gave
+0.682 / +0.233 ns slow and +2.172 / +0.102 ns fast with 24,068 cells, their worst setup path
`rx_byte[39]` -> `u_gbx.g_bit[4].r0[7]`; the same sources as T on 3 threads beside other work
(`signoff sim signoff/jiroa.toml flow --out $RUNS/flow_final -j 1`, JIROA_FLOW_CORES=3;
docs/notes/flow-seq-room.md, run "final") gave +0.674 / +0.234 ns slow and +2.190 / +0.103 ns fast,
24,007 cells: the thread count and any change to the logic move the placement a little.

| figure | value | row |
|---|---|---|
| period_ns (clk_word) | 8.0 | flow_period, at most 8: met |
| derate_pct | 5.0 | flow_derate, at least 5: met |
| setup_slack_slow_ns (ss_100C_1v60) | +0.567 | flow_setup_slow, at least 0: met (`penable`, an input of the APB port, -> `u_regs.sel_code[13]`) |
| hold_slack_slow_ns | +0.302 | flow_hold_slow: met |
| setup_slack_fast_ns (ff_n40C_1v95) | +2.182 | flow_setup_fast: met |
| hold_slack_fast_ns | +0.115 | flow_hold_fast: met |
| route_violations (last DRT-0199) | 0 | flow_route_violations: met |
| antenna_violations (last ANT-0002) | 0 | flow_antenna_violations: met |
| logic_cells (no fill, decap, tap or diode cells) | 24,005 | |
| logic_flops | 4,131 | |
| logic_area_um2 (those cells) | 242242 um2 | |
| flow_wall_s / flow_cpu_s | 2,240 s / 6,059 s (4 threads of the Xeon; run T's 1,062 s / 2,710 s) | |

On the 3-thread run (its own figures follow) the next worst setup paths at the slow corner: `u_gbx.g_bit[2].s[3]` -> the word alignment's search
-> `run[1]` (+0.703 ns), `rx_byte[3]` (input port) -> `u_gbx.g_bit[0].r0[3]` (+0.721 ns, clk_byte),
`u_gbx.aligned[14]` -> ALIVE's end -> `u_seq.alive[4]` (+0.727 ns). The repairs reached +0.385 ns
after the clock tree and +0.420 ns after the global route on their estimates (the margin 0.4 ns).
The detailed route: 11,565 violations after its first pass, 0 after its 6th; 11 antenna violations,
24 diodes and a second route (510 after its first pass, 0 after its 6th), then 0 antenna nets;
931,854 um of wire.

Before these sources (the CI run of the sources before, run R of docs/notes/ci-time-minutes.md, its
build/signoff/jiroa/spec/flow/tt): setup / hold slack +0.031 / +0.247 ns slow (`u_seq.part[11]` ->
the sequencer's next state -> the `alive` loads), +2.215 / +0.097 ns fast, 0 route and 0 antenna
violations, 23,655 cells (3,850 flops), 231,945 um2, 749 s and 1,914 CPU-s on 4 threads. The runs
between (docs/notes/flow-seq-room.md): +0.349, +0.391 and +0.352 ns with the repair's margin at 0.1
ns, one global route that failed on the right edge's congestion (4 gcells), +0.674 with 0.4.

The 7-bit trim's logic with 0.6 and 0.4 off met1 and met2 ($RUNS/flow_r3 of
docs/notes/ci-time-flow-route.md, from its clock tree on after the global route had failed with 0.7
and 0.5): setup / hold slack +0.031 / +0.247 ns slow, +2.215 / +0.097 ns fast, its steps' CPU 2,402 s.
The 5-bit trim's logic (the CI run L, its figures in the table of these sources before this change;
$RUNS/flowA of docs/notes/flow-register-read.md, $RUNS/flow_r1 and flow_r2 of
docs/notes/ci-time-flow-route.md gave the same): setup / hold slack +0.232 / +0.274 ns slow
(`u_gbx.ph_b` -> the byte multiplexer -> `tx_byte[8]`), +2.178 / +0.110 ns fast, 22,775 cells (3,739
flops), 225,037 um2, 1,074 s and 2,871 CPU-s on 4 threads (990 s / 2,678 s in run K, 945 s / 2,551 s
in run I; 1,114 s / 3,042 s in run N; with the CPU settings above 1,091 s and 2,620 CPU-s in
$RUNS/flow_r2, glibc's malloc 1,350 s and 3,241 CPU-s in $RUNS/flow_r1).

Earlier runs on the way (flow5, the register read in one stage, with a deskew of about 450 fewer
flops; docs/notes/flow-gearbox-align.md):
The detailed route: 8,701 violations after its first pass, 0 after its 7th; one antenna repair and a
second detailed route of 4 passes (1,075 after the first, 0 after the last); 930,826 um of wire.
The next worst setup paths at the slow corner: `u_gbx.g_bit[15].s[3]` -> the slip shifter ->
`rx_word[240]` (+0.187 ns), `u_regs.cal_settle[6]` -> the control words' read -> `u_regs.prdata[6]`
(+0.218 ns); in clk_byte `u_gbx.ph_b[5]` -> `tx_byte[1]` (+0.530 ns). The runs on the way
(docs/notes/flow-gearbox-align.md) gave -0.062 to +0.227 ns on logic that differs in a few
registers: the placement and route move the worst path by 0.1 to 0.3 ns from run to run, as much as
the margin; the +0.2 ns asked is not reached here.

Before these sources (the flow bench in signoff, the same settings but the port buffers, on the
logic before the changes of docs/notes/flow-gearbox-align.md): setup / hold slack +0.045 / +0.420 ns
slow (`u_regs.a_q[1]` -> the APB read multiplexer -> `u_regs.prdata[6]`), +2.066 / +0.134 ns fast,
0 route and 0 antenna violations, 17,989 cells (3,229 flops), 198,767 um2, 1,093 s and 2,820 CPU-s
on 4 threads (1,024 s and 2,552 CPU-s in the CI run of those sources, docs/notes/ci-time-minutes.md,
run C); its detailed route 6,585 violations after the first pass, 8 passes, 7 antenna diodes and a
second route of 6 passes. Before the route's settings (the CI run of the earlier floorplan, 6 threads:
2,039 s and 8,496 CPU-s; the same flow on 2 threads here, with the same figures: 13,423 violations
after the first pass, 10 passes, two antenna repairs and three detailed routes) the slow corner's
setup missed by -0.088 ns on the gearbox's word alignment (docs/notes/ci-time-flow-route.md).

The die is 640 um square (0.41 mm2). The logic grew with the all-bits deskew and the successive-approximation offset search
(about 15,200 to 18,100 generic cells in Yosys); its first routing missed setup at the slow corner on
the deskew's one-clock measure and place steps (-2.597 ns, $RUNS/int2/flow), then on the offset
search's settle compare into its 16 counters' enables (-0.283 ns, $RUNS/int3/flow); both were cut by
registers or moved; the CI run's routing then missed by -0.088 ns on the gearbox's word alignment (the slip
shifter into the marker compare), which stood in signoff/pending (docs/notes/flow-deskew-setup.md);
routed with the pins spread and met3 and met4 taking more of the wire, that path meets and the read
multiplexer is again the worst (+0.045 ns; docs/notes/ci-time-flow-route.md). The search's
all-equal tests made beside the shifter, the APB read by registered one-hot selects and the port
buffers moved both (docs/notes/flow-gearbox-align.md, about 19,800 generic cells). The worst paths of the earlier logic (3 cores,
15,621 cells): setup, slow: `u_regs.a_q[2]` (the registered APB address) -> the read multiplexer over
every register -> `u_regs.prdata[2]`, +0.059 ns; hold, fast: +0.077 ns.

On the way (docs/notes/flow-timing.md, docs/notes/flow-apb-wait-state.md): the pipelined logic alone
met timing at +0.076 ns (`paddr[4]` -> the read decode, with no APB wait state then); with the loops'
repairs merged it missed by 0.521 ns on the APB read and write decode and by 0.440 ns on the offset
loop's registers behind the next-state cone, mended by one APB wait state and the aborts written
from their own states' ways out. A run with `SETUP_SLACK_MARGIN = 0.2` instead of 0.1 (on the
pipelined logic before the repairs) gave +0.062 against +0.076 ns: the larger margin before the
route bought nothing after it then, on logic whose worst path the repair could not mend; with the
logic's paths shortened, 0.4 gives +0.67 against +0.35 ns (docs/notes/flow-seq-room.md).

The routed layout: docs/plots/logic_routed.png (the five routing metals, flow/plot_routed.py, drawn from
the 6_final.gds of the CI run's flow bench, run U).

Synthesis merges equal registers: the 16 per-bit byte-phase flops of jiroa_gearbox (`ph_b`, equal
inputs) became one flop with a buffer tree to the 128 selects, inside the byte domain (flop, buffers,
multiplexer, flop: no word-to-byte crossing). Kept apart by `(* keep *)` (flowB of
docs/notes/flow-register-read.md) that path rose from +0.232 to +1.499 ns, but the placement moved the
`rx_valid` port path from +0.724 to +0.076 ns, and the slow corner's worst fell to +0.076 ns; so the
merged flop was kept then. With `rx_valid` from the sequencer's one-hot state the flops are kept
apart again (these sources; the merged flop was at +0.387 ns in r1 of docs/notes/flow-seq-room.md).


## What was not run

The flow's own `make lvs` fails as installed (the project's LVS is Magic and Netgen on the analog
cells); no LVS, no KLayout DRC and no power or IR analysis of the routed logic were run. Route DRC is
the detailed router's own count.
