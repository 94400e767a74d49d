# The lane stopped at its first time step once its deck was written out for the energy breakdown

**Seen.** With the energy breakdown (the victim's grs_tx and this bit's grs_rx written out in the lane
deck, each block on its own 0 V ammeter: docs/notes/lane-energy-breakdown.md) the lane bench stopped
at its first time step, `doAnalyses: TRAN: Timestep too small; time = 8e-14`, ngspice naming the
aggressor's input node "ao", at tt in one CI run (its spec/lane/tt, delay code 24) while ss and ff
ran. The same failure, at 1e-14, ended a lane at ff on the one-buffer delay cell ($RUNS/int/lane_ff).
In the written-out operating point this bit's slicers and the clock receiver's two dummy slicers sat
with Q = QB = 0.73 V (the even slicer 0.99 V); with `.ic` on those nodes tt ran and ff failed instead.

**Measured.** Lane decks made by hand with the bench's own functions (lane_deck, energy_deck,
lane_energy_deck of benches/jiroa_bench.py) on the header, cells and trained codes of a lane run
stopped after its training at each corner ($RUNS/brk/gen_tt: trim 17 / 0, delay code 24; $RUNS/brk/gen_ss:
0 / 0, 30; $RUNS/brk/gen_ff: 0 / 0, 14), schematic with the extracted front end, `.tran` cut to 2 ns,
run as signoff runs them (ngspice -b with signoff's start-up file). Folders $RUNS/brk/rep/<deck>; the
Newton iteration counts are from copies of the same decks with `op` in place of `.tran`
($RUNS/brk/rep/op, `rusage totiter`). "Written out" = the bench's deck; "whole" = grs_tx and grs_rx
as instances, as before the breakdown.

| deck | corner | options | operating point (Newton iterations) | latch nodes at a balance point | first 2 ns |
|---|---|---|---|---|---|
| tt_whole | tt | defaults | direct (79) | none | ran |
| tt_out | tt | defaults | dynamic gmin stepping (1404) | xrx.qe/qeb 0.989 V, xrx.xse.outa/outb 0.815 V, xrx.qo/qob, xrxc.qde/qdeb, xrxc.qdo/qdob 0.732 V | Timestep too small at 8e-14, node "ao" |
| tt_whole_nso | tt | whole, `.nodeset` of every node at tt_out's operating point | direct, onto tt_out's (every node within 1 mV) | as tt_out | ran |
| tt_whole_vnode | tt | whole, one 0 V source more between each rail (tx_vdd, rx_vdd) and its instance | dynamic gmin stepping (1355) | xrx.qo/qob, xrxc.qd* 0.732 V | ran |
| tt_whole_vnode_itl | tt | as above, itl1 = 1000 | direct (873) | | ran |
| tt_whole_vnode_piv, _piv1 | tt | as tt_whole_vnode, pivrel = 0.1 and 1 | dynamic gmin stepping | | ran |
| tt_out_itl | tt | itl1 = 1000 | direct (599) | none (only des2to8's flops differ from tt_whole) | ran |
| tt_out_piv | tt | pivrel = 0.1 | direct | xrx.qe/qeb 0.989 V | ran |
| tt_out_piv001 | tt | pivrel = 0.01 | dynamic gmin stepping | | ran |
| tt_out_rdiag | tt | 1 Gohm from each rail to ground | dynamic gmin stepping | | ran |
| tt_out_sparse | tt | Sparse instead of KLU | direct | | ran |
| tt_bench2 | tt | pivrel = 0.1, itl1 = 1000 (the bench's) | direct (86) | | ran (tt_bench10: 10 ns ran) |
| ss_out | ss | defaults | dynamic gmin stepping | | ran |
| ss_out_piv | ss | pivrel = 0.1 | direct | | ran |
| ss_bench2 | ss | the bench's | direct (76) | xrx.qe/qeb 1.030 V, xrx.qo/qob 0.744 V | ran |
| ff_out | ff | defaults | dynamic gmin, true gmin and source stepping failed; ngspice's transient operating point still running after 13 CPU min, stopped | | - |
| ff_bench | ff | pivrel = 0.1 | dynamic gmin stepping | | ran |
| ff_bench_itl | ff | the bench's | direct (982) | xrxc.qd* 0.738 V | ran |

What the table shows:
- **The written-out deck is the same circuit.** Its operating point names the same 2,069 nodes as the
  whole deck's (plus the 11 ammeters' rail nodes and branches), the two differ only in latch and flop
  states, and the whole deck started at the written-out operating point converges onto it, every node
  within 1 mV (tt_whole_nso); at that one operating point both decks draw the same currents to six
  digits (VIRX 1.99098 mA, VICR 1.8377 mA, VSUP 6.03289 mA), so no node collided and no device or
  multiplier was lost (netgen was not run). Against tt_whole's resolved latches the balance points
  draw 0.79 mA more on VIRX and 11 uA more on VICR at t = 0.
- **The balance points are real operating points of this circuit,** not an error of the writing-out:
  the whole deck accepts them, and the direct Newton iteration reaches some of them too (ss_bench2,
  ff_bench_itl). The dummy slicers (CLK at VSS, precharged) hold Q/QB by their weak keepers alone, and
  a slicer whose clock is high at t = 0 evaluates with nearly equal inputs (the line idle): both have
  a balance point beside their two resolved states, and which one a deck starts from follows its Newton
  path. Both slicers cannot precharge at t = 0: their clocks (CKD, CKDB) are the two phases of the
  forwarded clock. This bit's slicers leave their balance points at their first clock edges, long
  before the energy window (12 ns after the first capture); the dummies are never clocked, and whether
  their keepers leave it was not measured: held, it would cost the 11 uA above, 0.0006 pJ/b in the
  clock path's sixteenth.
- **What the writing-out changes is the Newton path.** The rails tx_vdd and rx_vdd then meet only 0 V
  sources (VITX or VIRX and the blocks' ammeters), and the whole deck with just one 0 V source more on
  each rail behaves like the written-out deck (tt_whole_vnode: more than 100 iterations, gmin stepping,
  latches on balance points). In exact arithmetic a 0 V source leaves every Newton iterate as it was,
  so the path moves through the linear solves' rounding: with the default relative pivot threshold
  (pivrel 1e-3) the written-out tt deck needed 599 iterations, with 0.1 it needed 86 (the whole
  deck: 79). At ngspice's default of 100 iterations (itl1) each written-out deck at defaults went on to
  gmin stepping, which ends on balance points, and at ff failed outright.

**Cause.** Measured: the breakdown's ammeters put the two rails on 0 V sources alone; with them the
operating point's direct Newton iteration needed 599 iterations at tt (the whole deck 79) at ngspice's
default pivot threshold, past the default limit of 100, so the deck went to gmin stepping (tt, ss) or
found no operating point within 13 CPU minutes (ff). Supposed, not measured: why the first time step from tt's gmin-stepped start failed. The
step size fell to 1e-23 s with ngspice naming a node far from the latches (the aggressor's input "ao"),
which points at the linear solves (the same pivots, beside the large C/h terms of so short a step)
rather than at the circuit; every deck with pivrel 0.1 or 1 started (9 of 9,
whatever its operating point), while of the seven decks with 0 V-only rails at the default threshold one
failed its first step and one found no operating point.

**Fix.** The lane deck, as the bench writes it (benches/jiroa_bench.py, LANE_OPTIONS, beside
`.options klu`), sets `.options pivrel=0.1 itl1=3000`: larger pivots, and room for the direct Newton
iteration before gmin stepping (the runs below had itl1 = 1000; the limit was then raised to 3,000 for
ff's sake, which lets a direct solve of more than 1,000 iterations finish instead of going to gmin
stepping; no deck was re-run for that change alone). The circuit and its topology are as before; no node, source or device
of the IP changes. With them the written-out deck started at tt, ss and ff (tt_bench2, ss_bench2,
ff_bench_itl), each operating point by the direct Newton iteration (86, 76, 982 iterations). ff's 982
is close to the limit: past it ngspice goes on to gmin stepping, from which ff_bench (pivrel 0.1 alone)
also started. The latches' states at t = 0 stay those that the Newton iteration finds; the bench does
not force them. On these options the full lanes at tt and ss ($RUNS/brk/lane_tt, $RUNS/brk/lane_ss) found
their operating points directly and ran to their end with the breakdown
(docs/notes/lane-energy-breakdown.md); no full lane ran at ff.
