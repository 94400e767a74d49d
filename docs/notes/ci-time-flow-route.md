# The flow bench at a third of its CPU: pins spread, met3 and met4 routed, one pin-access analysis

**Why.** The bench `flow` was CI's largest single cost: 2,039 s of wall time and 8,496 CPU-s (141.6
CPU-min) on 6 threads in the last CI run, 58 of its 60 minutes on a slower 8-core 2.0 GHz machine.

**Before (measured).** The flow of the earlier settings on 2 threads (`python3 flow/run_flow.py
--cores 2`, a run folder outside the checkout, beside three other design runs: load 8 to 9 on the 8
cores): the same figures as the CI run to the last digit (setup / hold slack -0.0878 / +0.4886 ns
slow, +2.0099 / +0.1470 ns fast, 0 route and 0 antenna violations, 17,875 cells), 5,098 s of wall
time and 7,782 CPU-s (129.7 CPU-min). Where the CPU went (each step's `Elapsed ... CPU time` line):
the detailed route 6,372 s, the global route 834 s, placement 335 s, everything else 240 s.
- The global route's step ran `pin_access` (9:17..10:11 CPU-min) before a global_route of 2 s: its
  0.2 derating on all five layers put 40% of the wire on met1 and 41% on met2 (usage 54 / 53 / 23 /
  16 / 2% of met1..met5).
- The detailed route analysed every pin again (8:37 CPU-min), then its first pass left **13,423
  violations** (7,435 met1 shorts, 1,984 met1 spacing) in 16:14 CPU-min; passes 1 and 2 rip up
  every net again (14:49, 14:43), then 865, 109, 25, 14, 2, 2, 0: **10 passes**, 65:43 CPU-min.
- Then check_antennas found 35 nets: 37 diodes and a second detailed route of the whole design (pin
  access 8:54 CPU-min again, 4 passes from 1,091 violations), 2 nets more, 7 diodes and a third (9:23,
  4 passes from 8): **3 detailed routes, 18 passes, 3 pin-access analyses** in that step, and 4 in
  the flow. The global route's own antenna repair had reached 0 with 104 jumpers (wires lifted a
  layer) and 71 diodes; the detailed route does not keep the jumpers' wires.
- The pins: with the region `*` the placer packed the 384 bottom pins into 252..619 um at 0.92 um,
  the 400 top ones into 18..385 um and the 272 left ones into 270..638 um.

**Tried, one change at a time where the time allowed** (2 threads each, the runs from the same
synthesis; the placement and clock tree of run 1 are the inputs of runs 2 to 5):
1. Pins spread (flow/io_pins.tcl: each bit's group in its sixteenth of its edge, every side over
   20..620 um; `PLACE_PINS_ARGS = -min_distance 3 -min_distance_in_tracks`): 11,940 violations after
   the first pass against 13,423, the pass 15:09 CPU-min against 16:14. Kept (small, and it spreads
   the logic of all bits over the core instead of two corners).
2. Layer capacities before the global route (flow/grt_pre.tcl: 0.7 off met1, 0.5 off met2, 0.2 off
   met3..met5): usage 70 / 70 / 52 / 43 / 20% of the derated capacities (met1 19.6k, met2 35.8k, met3
   32.6k, met4 17.3k of demand), no overflow; **6,507 violations** after the first pass (1,652 met1
   shorts), 7:48 CPU-min for it, then 1,723, 1,608, 123, 8, 0: 6 passes, 28:24 CPU-min with the pin
   access. Kept. Its antenna check after the route still found 40 nets (49 diodes, a second route).
3. As 2, without the global route's pin access (grt_pre.tcl replaces `pin_access` for that step;
   global_route then places each pin by its shapes): the global route's step 341 CPU-s against 834;
   the detailed route's passes the same within 2% (6,496, 1,732, 1,318, ...). Kept. With the flow's
   antenna repair plus a second one at a 20% margin it still found 45 nets after the route and 2 after
   the first repair: 3 detailed routes again. The routed result met every row: setup slack +0.0887 ns
   slow (the word alignment path no longer the worst), hold +0.4198, fast +2.0627 / +0.1339 ns.
4. As 3, antennas by diodes only with a 20% margin (flow/grt_post.tcl, `SKIP_ANTENNA_REPAIR = 1`: no
   jumpers; 449 diodes): **8 nets** after the first route, one repair of 9 diodes, 0 after the second
   route: 2 detailed routes, 27:13 CPU-min and then 7:07 (pin access) + 4:08. Kept. Its setup slack at the slow corner came out
   -0.0450 ns (the APB read multiplexer, `u_regs.a_q[1]` -> `u_regs.prdata[6]`), hold +0.4230, fast
   +2.0658 / +0.1329 ns: the routing's detail moves that path by about 0.1 ns from run to run.
5. As 4, with `-min_access_points 1` to the detailed route (`DETAILED_ROUTE_ARGS`, the flow's own
   arguments and that one): pin access 1:32 CPU-min against 9:35 (4,959 access points generated
   against 9,154 with 3 a pin), the passes that rip up everything 3:14, 4:07, 3:50 CPU-min against
   9:24, 6:48, 6:24; 6,585, 1,513, 1,451, 51, 3, 2, 2, 0: 8 passes, 18:07 CPU-min; 7 antenna nets,
   7 diodes, the second route's pin access 2:15 and its 6 passes (from 284) 4:14 CPU-min. Kept. Setup slack +0.0448 ns slow.
   (A pin-access analysis alone on run 3's 5_1_grt.odb with one point a pin took 1:39 CPU-min.)
6. Not finished: a 760 um die at `PLACE_DENSITY = 0.40` (stopped in placement to free the cores) and
   a 50% antenna margin (924 diodes in its first repair round; stopped before the route). Not tried:
   fewer extra passes of the placer (`GPL_ROUTABILITY_DRIVEN`, `GPL_TIMING_DRIVEN`), a faster
   allocator for the pin access (half of its samples in malloc and free, `perf`), skipping the final
   report's IR-drop analysis and images (67 CPU-s in all).

**After (measured).** The bench with settings 1 to 5 (`signoff sim signoff/jiroa.toml flow --corner
tt -j 1 --out DIR`, 4 threads, beside up to three ngspice runs of other work, load 3 to 6.5):
**1,093 s of wall time and 2,820 CPU-s (47.0 CPU-min)**, 3.0 times less CPU than the CI run and 2.8
times less than the 2-thread run before; the detailed route's step 1,956 CPU-s (9:29 of wall time;
the first route 18:55 CPU-min, of which pin access 2:00 and the three passes that rip up every net
12:37), placement 413, the global route 186, the clock tree 74, synthesis 45, floorplan 27, fill and
the final report 77, the two corners' timing and the rest 42. The detailed
route started from **6,585 violations** and reached 0 in **8 passes**, then 7 antenna nets, one repair
and 6 passes: **2 detailed routes, 14 passes, 2 pin-access analyses** (against 3, 18 and 4). The
figures: period 8 ns, derate 5%, setup / hold slack **+0.0448** / +0.4204 ns slow, +2.0660 / +0.1342 ns
fast, 0 route and 0 antenna violations, 17,989 cells (3,229 flops), 198,766.9 um2, 456 diodes; every
flow row met, flow_setup_slow too. Run 5 on 2 threads gave the same figures and the same passes
(6,585 ... 0; 284 ... 0): the thread count moves only the time.

**Not met.** The aim was about 25 CPU-min and 12..15 minutes of wall time: 47 CPU-min and 18.2 minutes
are reached. What is left: the detailed route's three passes that rip up every net (12.6 CPU-min), the
rest of its step (20: its other passes, the antenna repair and second route, reading and writing),
placement (6.9; the global placement 2:18 of wall time with 4 threads), and about 8
minutes of wall time in steps that run on one thread (synthesis, floorplan, resizing, the clock tree's
repair, the global route's repairs, the final report). The slow corner's setup slack on the APB read
multiplexer is +0.045 ns: thin, and the routing's detail moved it between -0.045 and +0.089 ns in the
runs above; a change of the logic or of the flow can take it negative again.

**Change.** flow/io_pins.tcl, flow/config.mk (`PLACE_PINS_ARGS`, `PRE_GLOBAL_ROUTE_TCL =
grt_pre.tcl`, `POST_GLOBAL_ROUTE_TCL = grt_post.tcl`, `SKIP_ANTENNA_REPAIR = 1`, `DETAILED_ROUTE_ARGS`),
flow/grt_pre.tcl, flow/grt_post.tcl, flow/run_flow.py `CORES = 4`. The constraints (flow/jiroa_ctrl.sdc),
the repair margins and the RTL are unchanged. The bench's `minutes` stays 60 (at least twice 18.2).

## The antenna repairs after the route, and the flow's CPU on run N's logic

**Why.** CI stood at 146 of its 150 CPU-minutes; the flow bench was 3,042 of its CPU-s in run N
(docs/notes/ci-time-minutes.md; run folder build/signoff/jiroa/spec/flow/tt/orfs of that run), 2,138
of them the detailed route's step: its first route (pin access 1:56 CPU-min, then 21:11 to 0
violations), then the flow's antenna check found 10 nets, 13 diodes and a second route (pin access
1:34, 3:14), then 1 net (`net3334`), 1 diode and a third (1:47, 2:47).

**Where the antennas come from (measured).** The first route alone again on run N's 5_1_grt.odb
(`detailed_route` with the flow's arguments, 4 threads, then `check_antennas -verbose`; $RUNS/ant,
drt1.tcl): the same passes (7,778, 1,756, 1,464, 44, 6, 5, 5, 0 violations) and the same 10 nets,
13 pins, every one a side-area ratio against the limit of a gate with no diffusion on that layer:

| net | pin | layer | route ratio / limit | global route, same layer | global route, worst of its limits |
|---|---|---|---|---|---|
| net3329 | _27127_/A1 (mux2_2) | met3 | 1,604 / 400 | 7 / 400 | 0.24 (met4) |
| net3946 | _25197_/A (nand2_1) | met3 | 1,341 / 400 | 5 / 400 | 0.36 (met4) |
| u_regs.sel_code[2] | place3407/A, _32365_/A1 | met3 | 1,083 / 400 | 33 / 400 | 0.08 (met3) |
| rst_w_q[1] | place3911/A (buf_4) | met3 | 949 / 400 | 100 / 400 | 0.25 (met3) |
| slip[12] | _31011_/A1 (a222oi_1) | met3 | 609 / 400 | 144 / 400 | 0.36 (met3) |
| net2881 | _26635_/B (nor2_1) | met3 | 550 / 400 | 5 / 400 | 0.07 (met4) |
| u_regs.sel_code[10] | _32317_/B2 (a22o_1) | met3 | 525 / 400 | 240 / 400 | 0.60 (met3) |
| net3329 | _26574_/A0 (mux2_2) | met3 | 440 / 400 | 7 / 400 | 0.12 (met4) |
| net3244 | _27274_/A2, _27330_/A1 (o21ai_0) | met3 | 439 / 400 | 1,049 / 2,778 | 0.38 (met3) |
| net3336 | _27182_/A0 (mux2_2) | met2 | 431 / 400 | 527 / 2,778 | 0.19 (met2) |
| net3468 | _31325_/B2 (a22o_1) | met3 | 424 / 400 | 5 / 400 | 0.04 (met1) |

(The limit is 400 with no diffusion on the gate's piece of metal and about 2,780 with a diode's or a
driver's, the platform's PWL.) These are long nets (60 to 390 um across, 1 to 22 sinks) whose gate
has, in the detailed route, a long met3 (once met2) wire of its own before a via up to the rest.
The global routes had it otherwise: in four of them (net3946, net3329, net2881, net3468) the gate's
stack reaches met3 for one gcell, a met4 hop of one gcell, then the long met3 run, and the detailed
route makes the hop on met2 below instead, so the long run joins the gate below met4; in two
(net3244, net3336) the global route had the gate's wire joined to the driver on that layer (the
larger limit), and the detailed route put a via up between them; in the rest the detailed route's
piece of met3 is 2 to 33 times the global route's. So the global route's ratios of these pins were
0.04 to 0.60 of their limits: no `-ratio_margin` below 96 % would have put diodes on all of them.

**Tried, and not kept (measured on run N's data; the scripts, Tcl for openroad and Python readers of its reports, are in $RUNS/ant, not committed):**
- Estimates from the global routes (each net's guides): the net's whole length on a layer against
  the gate's area, with or without the diffusion credit and with short hops moved down two layers:
  to catch 10 to 13 of the 13 pins they flag 3,600 to 12,400 pins (13,329 for all 13 with the
  flow's own verbose check of the global routes and no diffusion credit above a ratio of 40). Not
  run: that many diodes, 7 to 25 times the 534 of the global route's repair.
- The detailed route's first pass alone (`-droute_end_iter 1`), its antenna check and repair, then
  the full route from its wires (prev.tcl): the first pass shows 8 nets, 6 of the 10 (the hop ones,
  not net3244, net3336, rst_w_q[1], sel_code[10], which come from the passes that rip up and route
  again), and the route started from those wires stalled at 1,756 violations to its 64th pass.
- A margin on the flow's own repair after the route: the third route's net (`net3334`) stood at
  0.51 of its limit after the first route and was moved over it by the second; no margin that is
  not the whole ratio would have caught it.

So the detailed route still runs two or three times here; the flow's check after it (`check_antennas`,
the flow's loop of `MAX_REPAIR_ANTENNAS_ITER_DRT`) and its count are unchanged.

**Changed instead: the same work at less CPU, every output the same** (flow/config.mk, flow/run_flow.py):
- `OMP_WAIT_POLICY = PASSIVE`: OpenMP's idle threads sleep at once. libgomp's default lets each idle
  thread spin and yield before it sleeps, and the spinning is CPU time. The global placement's step
  alone from run N's 3_2_place_iop.odb, 4 threads, run after each other beside the same load ($RUNS/gplA,
  $RUNS/gplB, `make ... do-3_3_place_gp`): 492.8 CPU-s and 216 s of wall time with the default, 272.9
  and 198 with PASSIVE, the same 3_3_place_gp.odb (sha1 e74b6a96, run N's). The first detailed route of
  run N's 5_1_grt.odb ($RUNS/ant drt1, drt2): 24:14 CPU-min (pin access 2:09) with the default, 20:46
  (1:53) with PASSIVE, the same violations after each pass and the same 10 antenna nets.
- jemalloc (Debian's libjemalloc2, on this machine as tmux's dependency) preloaded into the flow's
  processes in place of glibc's malloc, when the library is there (`flow_malloc = jemalloc` in the
  run folder's flow_malloc.txt; without it `glibc`, the same figures, only slower). The same first
  route with PASSIVE and jemalloc ($RUNS/ant drt3): 17:31 CPU-min, pin access 1:11, 5:07 of wall time
  against 6:49, the same violations after each pass (7,778 ... 0) and the same 10 nets. Half of the
  pin access's samples had been in malloc and free (`perf`, above).
- `PWR_NETS_VOLTAGES =` and `GND_NETS_VOLTAGES =`: the final report no longer runs the platform's
  static IR-drop analysis of VDD and VSS; no figure reads it and no power or IR analysis of the routed
  logic is claimed (flow/README.md).

**The whole bench (measured)**, `signoff sim signoff/jiroa.toml flow --corner tt -j 1 --out DIR`, 4
threads, this machine beside the other work of the day (load 6 to 9 on the 8 cores; the steps on one
thread, synthesis, floorplan, detailed placement, ran 15 to 30 % slower than in run N's CI run), the
logic of run N (the 5-bit trim):

| run | settings | flow_wall_s | flow_cpu_s | global placement | detailed route (step) |
|---|---|---|---|---|---|
| run N (CI) | before | 1,114 | 3,042 | 395 | 2,138 |
| $RUNS/flow_r1 | PASSIVE, no IR drop | 1,350 | 3,241 | 300 | 2,330 |
| $RUNS/flow_r2 | PASSIVE, no IR drop, jemalloc | 1,091 | 2,620 | 235 | 1,893 |

The figures of all three are the same to the printed digit: period 8 ns, derate 5 %, setup / hold
slack +0.2316 / +0.2744 ns slow and +2.1776 / +0.1095 ns fast, 0 route and 0 antenna violations,
22,775 cells (3,739 flops), 225,037.1 um2; the detailed route's passes the same (7,778 ... 0, then
10 antenna nets, 13 diodes, a second route, 1 net, 1 diode, a third, 0). r2 against r1, beside the
same load: 621 CPU-s (10.4 CPU-min, 19 %) and 259 s of wall time less; against run N 422 CPU-s (7.0
CPU-min) less, on a busier machine.

**Not met.** The aim was one detailed route with 0 antennas after it and at least 12 CPU-min less than
run N's 3,042 CPU-s at the same logic. The route still runs three times (the antenna repairs cost
about 9.5 CPU-min of the 31.5 of the route's step in flow_r2), and the bench measured 7.0 CPU-min
under run N here (10.4 under flow_r1 beside the same load); CI's next run will tell it on CI's load.
What is left: a prediction of the detailed route's long gate pieces before it (neither the global
route's ratios nor the first pass's foresee them, above), or a detailed route that keeps the global
route's layers on long nets; the three passes that rip up and route again (about 11 CPU-min); the
global placement (3.9 CPU-min with these settings).

**Change.** flow/config.mk (`OMP_WAIT_POLICY = PASSIVE`, `PWR_NETS_VOLTAGES =`, `GND_NETS_VOLTAGES =`),
flow/run_flow.py (jemalloc preloaded when present, flow_malloc.txt), flow/flow_bench.py (prints the
allocator on stderr), tests/test_run_flow.py. The flow's settings of placement, route and antenna
repair (but the global route's capacities for the 7-bit trim, below), its checks, the constraints and
the RTL are unchanged; the bench's `minutes` stays 60. CI must
have libjemalloc2 installed (here it comes with tmux) for the saving; without it the flow prints
`flow_malloc = glibc` and the same figures.

## The 7-bit trim: the global route congested by the right edge (a design failure, measured)

**Run.** The bench on this branch with the 7-bit trim merged (the trim branch's 0363b54, merged at
06:29 UTC; its io_pins.tcl moves the 80 delay-code pins `dly` to the right edge), `signoff sim
signoff/jiroa.toml flow --corner tt -j 1 --out $RUNS/flow_r3`: the global route's step failed
(GRT-0116, make.log) with 57 gcells' overflow after its 30 extra iterations (met1 4, met2 12, met3
13, met4 24, met5 4); 38 of the 44 congested gcells of its report lie by the right edge (x about
586..600 um, y 330..480 um), among the delay codes', APB's and port buffers' nets.

**Cause and fix.** The capacities that grt_pre.tcl leaves on met1 and met2 (0.7 and 0.5 taken off,
chosen on the 5-bit logic) are too few for the wider logic's nets by that edge. 0.6 and 0.4 (grt_pre.tcl):
the same run folder from its own 4_cts.odb (ORFS's make from the global route on, then run_flow.py's
two corners' timing and `flow_bench.py --no-run`; the earlier steps do not read grt_pre.tcl) routes
with no overflow (usage 76 / 72 / 54 / 44 / 28 % of met1..met5), the detailed route 10,889 violations
after its first pass and 0 after its 8th (first route 21:01 CPU-min, pin access 1:17), 12 antenna
nets, 15 diodes, one second route (681 ... 0), then 0 antenna nets. The figures: period 8 ns,
derate 5 %, setup / hold slack **+0.0313** / +0.2467 ns slow, +2.2147 / +0.0974 ns fast, 0 route and
0 antenna violations, 23,655 cells (3,850 flops), 231,945.0 um2: every flow row met, the slow corner's
setup thin again (the routing's detail moved the worst path by about 0.1 ns from run to run above).
The steps' CPU adds up to 2,402 s and their wall time to 924 s (the detailed route's step 1,724 s),
plus 17 s for the two corners' timing; no single bench run gives flow_cpu_s for it.

The whole bench in one piece on these sources afterwards (`--out $RUNS/flow_r4`, the trim branch
merged again for its tests, no change of rtl/ or flow/): the same figures to the printed digit,
flow_wall_s 1,116, flow_cpu_s 2,784 (4 threads, beside other work).

**Not run.** The 5-bit logic with 0.6 and 0.4 (this branch holds the 7-bit logic now).
