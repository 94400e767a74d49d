# dly_cell: at high codes the delay depends on the clock's duty cycle, and at ss the odd clock dies

**Seen (measured).**
- Block-bench set-up in $RUNS/clk/proto (duty.cir: the two-chain dly_cell as in
  benches/blocks/dly_cell.cir, one copy with IN high 500 ps and one with IN high 526 ps, so INB rises
  526 ps after IN): at tt, code 0, the two chains' rising delays differ by 0.08 ps; at code 31 the true
  chain's delay fell by 16.6 ps and the complement's rose by 8.2 ps, so the odd edge came 24.8 ps later
  still than the 26 ps of the inputs. At ff the same duty error gave 8.6 ps more (bench
  benches/blocks/dly_cell.cir at ff, figure duty_skew_code31_ps with the 526 ps copy); at ss, code 31,
  the complement chain lost its pulses altogether (no OUTB edge).
- Clock-path deck benches/blocks/clock_path.cir (the real forwarded clock, whose pad is high 513.4 ps
  at tt, 510.9 ps at ss, 512.6 ps at ff): ckdb_minus_ckd (the odd clock's delay from the pad's falling
  crossing less the even clock's from its rising crossing) grows with the code, tt 4.0 ps at code 0 to
  18.6 ps at code 31, ff -0.5 to 3.5 ps, ss 15.4 ps at code 0 to 82 ps at code 28; at ss codes 29, 30
  and 31 CKDB has no edges (the deck prints an Error line for each).
- Waveforms (w3.cir, tt, code 31, nodes and capacitor nodes written): after a B node rises, the
  capacitor node behind a switch of its bank keeps creeping up for the whole high phase (0.69 V at the
  end of the edge, 0.98 V 450 ps later); after it falls, the capacitor node is at 0 V within 100 ps.
  The same holds on the A nodes. A chain with banks on the B nodes only (v12) gave a rising delay that
  moved 0.5 ps for the same 26 ps duty error.

**Cause (measured on those runs).** An nfet switch passes its node's rise only up to VDD - Vtn, and its
NMOS capacitor is inverted there, so the capacitor keeps charging through the switch in weak inversion
for as long as the node stays high: its charge when the node falls depends on how long the node was
high. The A nodes fall as the output rises, so the rising output edge carries that memory of the A
nodes' high time, which is the length of IN's low phase; the two chains see complementary phases, so
a duty error moves their rising edges apart. At high codes the chains' edges are slow enough (about
1.5 ns through the cell at ss) that the memory grows and, at ss, the phase that the chain shortens (the
output's high phase, by about 100 ps at code 31) vanishes when the input is 2.6 % off 50 %. In the
clock path, clk_amp's outputs are themselves 14.3 ps apart from the pad's edges at ss (CKAB rising
306.2 ps after the pad's falling crossing, CKA 291.9 ps after its rising one; ff -1.7 ps), which adds
to the pad's own 10.9 ps, so the trunks reach the cells at about 52.6 % duty at ss.

**Tried (prototypes in $RUNS/clk/proto, not kept).**
- Transmission-gate switches on the B nodes only (v13, v14): no memory at tt and ff (0.15 ps and
  0.9 ps for 26 ps), but 18 ps at ss and an ss/ff range ratio of 1.35 (1.22 with nfet switches).
- Cross-coupled inverters between the true and complement chains at every node (p2ph): the output
  keeps the input's duty at every code and the ss/ff ratio falls to 1.11, but at ss, code 31, a 2.6 %
  duty error stopped both chains; weaker or fewer cross-couplers (xc1, xc2) gave 160..190 ps of skew.
- A NAND pulse generator at each chain's input (a fixed pulse after each rising edge, so that both
  chains see the same waveform whatever the duty): a 250 ps pulse, the widest that the generator can
  make while IN stays high, did not survive the loaded nodes at code 31.
- Five clk_buf copies with a lighter last A node (v22) settled better but lost the odd clock at ss for
  a 51.8 % duty from code 24 up (ssduty.cir); six or seven copies (v18, v20) made the duty error grow
  more along the longer chain.

**Fix: not done.** What would remove it: a duty-cycle corrector in grs_rx_clk (so that both chains see
50 %), or a self-timed input pulse of about half a period with an edge-triggered output latch, so
that each chain carries only its own rising edge; both are new blocks. Until then the cell's own skew
(ideal phases, benches/blocks/dly_cell.cir) is under 0.1 ps, the clock path's is as listed above, and
at ss the codes above 28 do not clock the odd slicer; codes 0..24 already span 504 ps there, so a
centring code exists among the codes that work, and the deskew loop sees the dead codes as failing ones
(cells/dly_cell.md).

**Later (measured).** The present clock-path deck (one cell in place stepped through its codes, the
other 15 cells as capacitors, docs/notes/clk-dly-deck-cost.md; runs $RUNS/hcost/blocks_ss) finds
codes 30 and 31 dead at ss and code 29 live (CKDB 2107 ps, steady over 30 ns); the characterisation
now carries dead codes to the model (dly_dead_codes, docs/interfaces.md) instead of failing.

**With the small-stage cell (measured).** The cell of eight small loaded stages (cells/dly_cell.md,
docs/notes/dly-cell-energy.md) loads the nodes of both phases alike, so OUT keeps its input's duty
(490..502 ps high at every code and corner, ideal phases) and, on the real clock path, no code is dead
at any corner ($RUNS/dly/blocks_{tt,ss,ff}); the memory is still there: a 13 ps duty error of the
inputs gains 49 ps at ss, code 31 (5.6 ps at tt, 2.1 ps at ff; side deck $RUNS/dly/duty), and at ss
the odd phase's range exceeds the even one's by 20 ps on the trunks' 50.6 % duty.
