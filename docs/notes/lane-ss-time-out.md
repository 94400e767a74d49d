# The lane did not finish at ss within its 55 minutes

**Seen (measured).** `signoff sim signoff/jiroa.toml lane --corner ss --out $RUNS/me/lane4_ss -j 1`
(schematic): the characterisation (8 CPU minutes) and the logic's training ran (trained codes: trim
0 / 17, delay 6), and the lane deck had run 47 CPU minutes when the bench's 55 minutes ran out; at tt
the same deck takes 25 CPU minutes (4.8 CPU s a simulated bit) and at ff 25. A profile of the deck's
first 20 ns (the same deck, stop time 20 ns, run alone) took 4.0 CPU minutes at tt and more than 12 at
ss, where it was stopped: ss is some three times slower from the start, not only late in the run.

A second profile, the first 2 ns only at ss (stop time 2 ns, run alone on the ss models): 618 CPU s
for 1,040 time points, 0.59 CPU s a point, against 240 CPU s for 3,266 points (0.073 s a point) over
the first 20 ns at tt. The average step at ss there, 1.9 ps, is short but not the main cost: each
point costs eight times as much, so the solver iterates far more (or rejects far more steps) at ss.

Two more 2 ns profiles at ss narrow it down (measured, each run alone):
- the pad-eye check's deck (the lane's transmit side, channel and supply, receivers cut down to their
  front ends): 19.6 CPU s, 312 points: the transmit side is not the cause;
- the lane deck with the odd slicer's trim at other codes, all else the same (trained: 17, TRIM4 = 1
  and magnitude 1):

  | odd slicer's trim code | pins high | CPU s for 2 ns | time points |
  |---|---|---|---|
  | 0 | none | 84 | 389 |
  | 16 (TRIM4 only: the side select, no capacitor in) | TRIM4 | 310 | 586 |
  | 1 (TRIM0 only: one capacitor in on the other side) | TRIM0 | 459 | 904 |
  | 17 (trained) | TRIM4, TRIM0 | 618 | 1,040 |

  Any trim pin held high slows the deck, a capacitor or not; each pin is tied to the receiver's rail
  through 1 kohm (benches/jiroa_bench.py code_sources), as a logic output would hold it.

**Cause (measured in part).** A high trim pin of the odd slicer at ss makes the whole deck slow from
its start, up to eight times as costly a time point with the trained code 17. It is not the trim
capacitor alone (code 16 switches none in). Why a static high pin costs the solver so much is not
found; supposed: the pin's logic inside sa_slicer (its inverter, NOR2 and the K driver) or the pin's
1 kohm tie to the receiver's rail, whose package supply moves with every edge of the lane. tt and ff
train trim code 0 and do not meet it; the offset bench, which runs every trim code at ss, has no
package supply and uses a 20 ps step.

**Fix (measured at ss).** A profile with the high pins tied through the same 1 kohm to a quiet rail
took 43 CPU s and 335 points for the same 2 ns (against 618 s and 1,040). The logic that drives these
pins sits on its own supply, not on the receiver's package rail, so the bench now drives every code
pin from its own source, CODEHI at {vdd} for a 1 and ground for a 0, each behind 1 kohm
(benches/jiroa_bench.py code_sources). With it the lane at ss (`signoff sim signoff/jiroa.toml lane
--corner ss --out $RUNS/q/lane_ss -j 1`, schematic) ran its deck in 4.4 CPU s a simulated bit and
gave 0 errors in 279 bits, a 129.5 mV x 0.933 UI pad eye, a sampling margin of 0.39 UI (even slicer
195 / 256 ps, odd 218 / 232 ps), 5.51 pJ/b and the model's pad eye within 0.68 % and 0.59 %. The lane
at tt and ff was not rerun with the new ties before landing (their trim pins were all low, their
delay codes 25 and 15 partly high; the README's tt and ff figures are those of the old ties).
Why a pin that follows the package rail through 1 kohm costs the solver so much at ss is not found.

**Next.** Find why the tied pin costs so much (sa_slicer alone at ss, a pin behind 1 kohm to a rail
that moves as the package rail does, its trim logic's nodes written).
