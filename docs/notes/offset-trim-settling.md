# offset: a trim code takes up to 0.93 ns to settle inside sa_slicer, so 0.5 and 1 ns of bench settling were short

**Seen** (bench `offset`, schematic): with the calibration's settling after a code change cut from
1 ns to 0.5 ns (tried to save time), the first counted decision after a change was often wrong: at tt
($RUNS/hoff/offset_tt, 10 samples) the odd slicer read `0111` at codes (-15, -15) in 7 of 10
samples, straight after index 0, although its trip at -15 lay 4 mV or more below the idle level; in
sample 3 the even slicer read `0111` at -7 after `111` at -8. The count over four still rejected those
codes, but a code near the trip could have been taken or refused on a decision of the old code.

**Measured** (tt sample 3: $RUNS/hoff/exp/p3_s05, p3_s10; ss sample 3: p3_ss_s10, p3_ss_s15,
p3_ss_s20; codes (-8, -8) and (-7, -7) in turn, so bit 3 of each slicer's XN bank switches; nodes
written: te3, xse/xso.kp3, kn3, kp0, kn0, t4b, xp, xn, outa, outb, ckd, ckdb, qe, qo):
- The trim pin (1 kohm, 20 fF) settles within 0.1 ns. Inside sa_slicer the bank's K node KN3 reaches
  10 % of VDD from its new level 0.67..0.69 ns after the pin at tt and 0.91..0.93 ns at ss when the bit
  turns on (KN3 falling), 0.22..0.26 / 0.30..0.35 ns when it turns off.
- A decision made while K moves is wrong: at tt with 0.5 ns the odd slicer's first counted edge came
  0.66 ns after the change, with KN3 still at 0.87 V, and read 0 (p3_s05; with 1 ns, `1111`).
- At ss the next decision can repeat it. Both slicers should read ones at both codes (their chosen
  codes are -5 and -6). Of the readings after a change (two slicers per trial), those that began with
  a wrong 0: 4 of 8 with 1 ns of settling, 2 of 12 with 1.5 ns, 0 of 12 with 2 ns. With 1.5 ns the odd
  slicer's first counted decision, 1.5 ns after the change and with KN3 settled since 0.93 ns, read 0
  again although XP/XN at the end of that precharge (1.671 / 1.641 V) equal those of the later,
  correct periods: the memory of the last decisions (docs/notes/offset-decision-memory.md).

**Cause:** measured as above; why KN3 is slow is supposed from the schematic, not written: its driver
is an inverter of mult 8 whose input AN3 is pulled up through the two series PMOS of the sign select.

**Fix (in the bench):** SETTLE_TRIM_S = 2 ns in benches/offset.py, so the first counted decision comes
at least one whole period after the K nodes settle at ss. The logic waits whole word clocks (8 ns)
after each code change, so it is not affected. The bench's earlier 1 ns was short at ss: its ss
figures of the previous delay cell may hold such a decision in some counts (supposed, not rerun).

**Later, with the 7-bit trim** (measured: $RUNS/trim_explore/ksettle.py of this checkout, ss, the
slicer alone on a 1 GHz clock, magnitude 31 to 32 and back on the XN bank, pins behind 1 kohm and 20 fF):
the NOR2s that drive the K inverters now grow with the bit (mult 2, 4, 8 for bits 3, 4, 5), and the K
nodes reach 10 % of VDD from their new level 0.62 ns after the pins when a bit turns on (KN5, KN4), 0.31
to 0.35 ns when one turns off (KN0..KN4). The integrating nodes now precharge to VDD (MR3/MR4 W 3 and
MEQ), so a decision leaves a memory of 0.01 mV (docs/notes/slicer-trim-bank-precharge.md) and nothing to
repeat; with the final, faster sizes (MR3/MR4 W 4, docs/notes/slicer-speed-7bit-tail-pair.md) the memory
at index 0 is +-0.52 mV at the slicer at ss, 1.0 V, under half the smallest trim step there (1.00 mV),
and the offset bench at ss met offset_trimmed with it (0.31 mV at most, $RUNS/trim2_off_ss). The bench's SETTLE_TRIM_S is 1 ns: its first counted decision after a change comes at least
1 ns after the pins, 0.38 ns after the slowest K node settled; the two trials more that the 7-bit search
takes then cost about what the shorter waits save (benches/offset.md).
