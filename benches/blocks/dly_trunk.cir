* dly_trunk: one bit's delay cell on the clock trunks' own edges, with its real loads, stepped through its
* 32 codes, for the model's dly_delay_s, dlyb_delay_s, dly_dead_codes and the cell's part of
* clk_ckd_delay_s and clk_ckdb_delay_s (a deck fragment: the bench script puts the corner's model header
* (.param vdd, .temp), the leaf subcircuits, netlists/*.spice and channel/*.spice in front of it, and
* before this text the sources and parameters that benches/characterise.py makes from this bench's run of
* benches/blocks/clock_path.cir; .end after it).
*
* What it holds, as grs_rx holds it: the dly_cell XD, IN on the trunk CK and INB on CKB; its CKD loaded
* by the even sa_slicer's CLK and des2to8's CK pin (stood in for by ckb_dummy, which
* benches/blocks/des_pin.cir checks against des2to8 itself in the blocks bench), its CKDB by the odd
* sa_slicer's CLK and ckb_dummy; the slicers see 1.2 V / 1.1 V through 1 kohm (their CLK load, not their
* decisions, matters), as in benches/blocks/clock_path_full.cir.
* Written in front by the bench script (benches/characterise.py clock_path):
* - BCK, BCKB (nodes in, inb): the trunks' voltages as clock_path.cir measured them with the 16 cells'
*   inputs on them, against the receiver die's ground: one period (the mean of three settled ones),
*   repeated every 1 ns (B sources of time, which set no breakpoints; a PWL source's corners would hold
*   the time step to their spacing). The sources replay the trunk's own voltage, which the trunk's four
*   clk_buf in parallel made with its real load (130 fF of wire, the 16 cell inputs, the divider), so
*   the cell sees its real input edges with the duty cycle, edge rates and spacing of the two phases
*   that the clock path gives them; what the sources leave out is the cell's pull on the trunk as its
*   input changes with the code (2.14 to 2.12 fF at tt, of some 235 fF on the trunk) and with each edge,
*   which moved no code's delay by more than 1.5 ps against the cell in place (the one-time check of
*   docs/notes/ci-time-characterise.md). The real phases matter: the cell's delay at high codes depends
*   on its input's duty cycle (docs/notes/clk-dly-duty-memory.md), and with ideal 50 % phases the CKD
*   delay at code 31 came 5 ps off at tt (benches/blocks/dly_cell.cir against clock_path_full.cir);
* - VS4..VS0 (nodes s4_s .. s0_s, PWL): the code, 0 or {vrx} with 50 ps edges, each pin through 1 kohm
*   (a logic driver); the schedule (benches/characterise.py dly_schedule) puts each change at least
*   1.75 ns (3 ns for code 0, from the operating point) before the falling trunk edge that precedes a
*   measured rising edge of each phase, and the next change after the delays that those edges may take;
* - .param vrx: the receiver die's supply over that period (VDD_RX - VSS_RX, mean); .csparam tcode0 and
*   tend (s): 0.7 ns after the first change and after the end of the last code's slot (the search for
*   a code's edges may reach past its slot: an edge there is a slot too short, not a dead code).
* Runs: code 0 alone to tcode0 with an 8 ps largest step (as clock_path.cir), for the cell's part of
* clk_ckd_delay_s and clk_ckdb_delay_s, which the model takes as they are (dly_code0.txt); then all 32
* codes to tend with a 16 ps largest step (dly_trunk.txt), for the changes from code 0, which the model
* takes as differences: against an 8 ps step the 16 ps step moves each code's change from code 0 by
* under 0.3 ps and the absolute delay by some 2.5 ps (docs/notes/ci-time-characterise.md).
* Written: dly_code0.txt (time, v(ckd), v(ckdb)); dly_trunk.txt (time, v(ckd), v(ckdb), i(vdl): the cell's
* own supply current, for its power over the codes).
* benches/characterise.py dly_trunk_delays measures them: each code's trunk rising crossing (known from
* the replay) to CKD's and CKDB's rising VDD/2 crossings, or a dead code.

* ---- supplies: the receiver die's rails, the cell's (VDL, its supply current) and its loads' (VLD)
VDL vdd_dl 0 {vrx}
VLD vdd_ld 0 {vrx}
VIP vip_s 0 1.2
VIN vin_s 0 1.1
*
* ---- sources: the trunks and the code (written in front), each code pin through 1 kohm
RS0 s0_s s0 1k
RS1 s1_s s1 1k
RS2 s2_s s2 1k
RS3 s3_s s3 1k
RS4 s4_s s4 1k
*
* ---- DUT: one bit's delay cell
XD in inb s4 s3 s2 s1 s0 ckd ckdb vdd_dl 0 dly_cell
*
* ---- loads: CKD and CKDB as grs_rx loads them
RIP vip_s inp 1k
RIN vin_s inn 1k
XSE inp inn ckd 0 0 0 0 0 0 0 qe qeb vdd_ld 0 sa_slicer
XSO inp inn ckdb 0 0 0 0 0 0 0 qo qob vdd_ld 0 sa_slicer
XDS ckd vdd_ld 0 ckb_dummy
XDB ckdb vdd_ld 0 ckb_dummy
*
* ---- analysis: only the nodes read are kept; KLU
* Left at ngspice's defaults (docs/notes/ci-time-blocks-decks.md): bypass = 1 took some 25 % of the
* 32-code run's CPU off but moved the codes' delays by up to 0.38 ps at tt (1.2 ps from a run of all
* codes at 8 ps, against 0.9 ps as it is); the code sources VS4..VS0 as B-sources took 2 % of the
* iterations off and moved them by up to 0.35 ps.
.save v(ckd) v(ckdb) i(vdl)
.options klu
.control
set num_threads=1
tran 8p $&tcode0
wrdata dly_code0.txt v(ckd) v(ckdb)
rusage all
tran 16p $&tend
wrdata dly_trunk.txt v(ckd) v(ckdb) i(vdl)
rusage all
.endc
