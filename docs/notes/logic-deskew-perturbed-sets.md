# Logic: the deskew placed cut eyes from assumed codes per UI and missed 0.3 UI on perturbed cells

**Seen (model, measured).** The former deskew (rtl/jiroa_deskew.sv of 82a7b9a: U_LO = 24 and
U_HI = 27 codes per UI assumed where no bit shows a pair, U_MIN = 21) trained on each corner's fit of
the CI run of the main branch made while this was written (`build/signoff/jiroa/spec/blocks/C/model/params.txt`)
and on four copies of each: `dly_delay_s` and `dlyb_delay_s` scaled by 0.8 and 1.25 (dead entries
kept), `clk_ckd_delay_s` and `clk_ckdb_delay_s` both moved by -150 and +150 ps. Worst timing margin at
1e-12 over the 16 bits and both slicers, from the model's bathtub at the trained codes
(`build/tb/jiroa_tb +params=P +case=benches/bus.case +seed=1 +mission_bits=16000`, then
`build/model/jiroa_model bathtub ... --jitter-rms 2e-12 --noise-rms 1e-3 --ber 1e-12` on every bit and
benches/meas.py `bathtub_walls`; a scratch script, not kept):

| corner | fit | delay x0.8 | delay x1.25 | clock -150 ps | clock +150 ps |
|---|---|---|---|---|---|
| tt | 0.398 | 0.309 | 0.409 | 0.398 | 0.406 |
| ss | 0.379 | 0.281 | 0.255 | 0.382 | 0.375 |
| ff | 0.406 | 0.301 | 0.337 | 0.411 | 0.377 |

On the older fits of tests/cases (model_params_ss_fit.txt, dead codes 30 and 31; model_params_ff_fit.txt)
and their copies: ss 0.181 / 0.063 / 0.326 / 0.066 / 0.336, ff 0.396 / 0.294 / 0.350 / 0.433 / 0.361
(same order). The row `timing_margin_perturbed` asks at least 0.3 UI on every set at every corner.

**Cause (measured on the codes).** Three faults of the rule, each seen in those runs:
- U assumed: on ss x1.25 (about 20 codes per UI) each bit's one closure (late edge 11, early edge 14
  on bit 0) was completed with U_LO = 24, so the eye after it was placed at (11 + 14 + 24) / 2 = 24.5,
  two codes (0.1 UI) late of the model's best, 22; on the x0.8 copies (30..36 codes per UI) the
  assumed U was as far below.
- Dead codes taken for walls: on the old ss fit with the clock -150 ps, bit 0 passed 23..29 after a
  closure at 20..22 and the dead codes 30 and 31 failed, so 23..29 was taken for a whole eye and its
  middle, 26, sat 0.09 UI from the eye's wall (the best code 9; 0.066 UI on the worst bit); on the old
  ss fit itself the trained codes were 23..24 against a best of 2..5.
- A run cut by an end of the range taken for a whole eye where no edge lay beyond it.

**Fix.** rtl/jiroa_deskew.sv now (its header, rtl/README.md): dead codes (data that never moves) end
the usable range; a cut run is a partial window; a closure's eye is taken one UI over where the range
cuts it; U comes from a pair of like edges, else from the middle of bounds it can see (U_lo = P + F - 1
from a bit's longest passing and failing runs, U_hi = the usable range, which the delay cell is
designed to make at least one UI); no constant is chosen on a fit. The same runs on it: worst 0.305 /
0.329 / 0.358 at tt / ss / ff over the five sets (rtl/README.md has every bit), and every bit of the
three fits within one code of the model's best instant modulo one UI.

**Rules weighed before the choice (model pass maps, hand script, not kept).** For each set and bit,
one bathtub at code 16 (the eye taken as UI-periodic) gave each code's chance of passing 64 words and
its margin at 1e-12; rules were run on those maps (not on the logic). Worst over the fifteen sets of
the CI run's fits: U taken as the lower bound 0.244 (a mid-range closure leaves U_lo far below U: tt x0.8
22 against 33); as the upper bound 31, 0.243 (ss fit, U 25); the middle of the bounds 0.300 (U_lo = P + F)
and 0.305 (U_lo = P + F - 1, chosen: the strict bound); the harmonic middle 0.305 (no better, and a
divider). Of the two candidates one UI apart, the lower one: on the old ss fit the higher one gave
0.251 and the one farther from the range's ends 0.322, the lower one 0.372 (the odd slicer's cell is
up to 64 ps slower than the even one's at the top codes there, so the slicers' eyes part as the code
grows). The logic's runs agree with these maps to 0.01 UI.

**Left.** Two sets are close to the row: tt x0.8 (0.305) has 33 codes per UI, more than the 31 steps
of the range, so the design's own bound U <= 31 is wrong there; ss +150 ps (0.329) has its lower bound
near U and the middle of the bounds 2.5 codes above it. Where every bit shows one closure, U is not
observable (docs/notes/logic-deskew-ui-measure.md), and no rule on these data does better on both.
With tests/cases/logic_nominal.case (bit skews of 40 ps rms) in place of benches/bus.case, trained and
judged the same way, tt x0.8 gave 0.2997 UI, below the row; the other fourteen sets at least 0.343.
