# rxfe at 0.89 mA: the perturbed margin at ss falls from 0.232 to 0.223 UI (not fixed)

**Seen (model, measured).** With the front end at 0.89 mA (cells/grs_rx_fe.md, Current) the blocks
bench's row `timing_margin_perturbed` (at least 0.3 UI, in signoff/pending as not met at ss) reads
0.3095 / 0.2231 / 0.3481 UI at tt / ss / ff, against 0.3077 / 0.2316 / 0.358 in the CI run of the
1.10 mA sources. At ss the worst set is the same as before: the delay per code x1.25, bit 8, even
slicer, code 1, limited on its early side (early 0.223, late 0.606 UI). The logic trained the same
codes for every bit as in that CI run but bit 7 (1 against 0), so the eye moved, not the codes.
Every other row of the blocks, lane and offset benches is met at tt, ss and ff. Runs:
`signoff sim signoff/jiroa.toml blocks --corner C --out $RUNS/blocks_C -j 1`; the CI figures from that
run's per-corner command.log.

**Cause (model, measured).** The phase bathtub of bit 8 at code 1 (trims 1 / 5, `jiroa_model bathtub`
with the bench's assumed 2 ps jitter, 1 mV noise and BER 1e-12) on the x1.25 parameters of the ss run
($RUNS/blocks_ss/spec/blocks/ss/perturbed_dly_x1p25/params.txt), with one group of parameters put back
to the 1.10 mA CI run's x1.25 copy each time (files in $RUNS/diag/x125_*_ci.txt):

| parameters put back | width | early | late |
|---|---|---|---|
| none (0.89 mA) | 0.830 UI | 0.223 | 0.606 |
| the front end's (fe_*) and the clock path's delays (clk_ckd/ckdb_delay_s) | 0.842 | 0.231 | 0.611 |
| the clock path's delays alone (12 ps earlier) | 0.830 | 0.199 | 0.630 |
| the driver's (drv_*) alone | 0.830 | 0.223 | 0.606 |
| the slicer's (slc_*) alone | 0.830 | 0.224 | 0.605 |
| the delay cell's tables alone | 0.830 | 0.223 | 0.607 |
| all (the CI run's x1.25 file) | 0.842 | 0.232 | 0.610 |

So all of the loss is the front end's. Its output pole falls from 2.31 to 1.92 GHz at ss (fe_pole_hz of
the fits; bench fe on the extraction: 2.26 and 1.89 GHz), the data front end's delay grows by 12 ps
(char_data_fe_delay_s 81.1 against 69.1 ps) and the clock path's, through a like front end, by 12 ps
(clk_ckd_delay_s 1.4218 against 1.4099 ns): the mean delays track, but the slower edges carry more
of the last bits, the eye closes by 0.012 UI (6 ps) and the early wall moves later by 0.008 UI
(4 ps) against an instant that stays where the clock puts it. The same lower bandwidth takes the
fit set's margin at ss (stretch row timing_margin) from 0.359 to 0.339 UI, where bit 8 trained one
code lower (4 against 5), and the lane's sampling margin at ss from 0.338 to 0.332 UI
($RUNS/lane_ss).

**Why it is not fixed here (argued, not measured).** What leaves this set short of 0.3 UI is the
deskew's placement, about 0.128 UI early, from the codes per UI that it can only bound on this set
(docs/notes/logic-deskew-harmonic-u.md); the front end adds 0.008 UI to it. Neither way of giving
that 0.008 UI back in the circuit fits these sources:
- A later clock against the data (the clock front end's load, netlists/grs_rx_clk.spice) would lift
  this early-limited set but cut the late-limited ones by as much: tt x0.8 is at 0.3095 UI on its
  late side (bit 10, odd slicer), ff clock +150 ps at 0.348 late, and 4 ps is 0.008 UI.
- A faster front end is a higher current at the same current density (the pole is proportional to
  the current at a given gain, drop and load: docs/notes/rxfe-current-bandwidth-limit.md), that is,
  back toward the 1.10 mA sizes that this drawing was made to leave.
In a copy of the ss fit with only the front end's pole and delay put back and the clock path left
slow (no circuit: the data front end faster while the clock's front end, a like stage, stays slow), the logic saw the x1.25
set's range differently and placed it at 0.375 UI ($RUNS/diag/p_pole_ci, `python3
benches/jiroa_bench.py perturbed $RUNS/diag/ss_pole_ci.txt $RUNS/diag/p_pole_ci`): how far the set sits
from 0.3 UI turns on what the deskew can observe, not on the eye alone.

**State.** The row stays in signoff/pending; its figure at ss with these sources is 0.223 UI (0.232 in
the CI run of the 1.10 mA sources), at ff 0.348 (0.358), at tt 0.3095 (0.308). signoff/pending's reason
still quotes the 1.10 mA CI run's figures and was not changed here.
