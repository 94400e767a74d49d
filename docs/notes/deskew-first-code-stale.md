# The deskew judged its first delay code before the training pattern had crossed the loop

**Seen (measured, logic bench on the model).** With every bit's receive path made longer than the
model's own (the case file's `rx_delay_ui`: one byte clock, 8 UI, more on every bit, and each of
des2to8's four byte boundaries, 0, 2, 4 or 6 UI more, on four bits: tests/cases/logic_rx_late.case),
the logic trained bits far from the model's best delay code. The logic bench with that case on the
hand-written tt file and on run R's fits (`python3 tb/run_logic.py --no-build`, the deskew then
judging code 0 after DSK_SETTLE + 1 = 5 word clocks like every other code): rx_late's bit 11 two codes
off (39 ps); fit_tt_rx_late 9 bits off, up to 176 ps (bit 11 at code 4 against its best 21), margin at
1e-12 0.089 UI; fit_ff_rx_late 4 bits off, margin 0.315 UI; fit_ss_rx_late margin 0.250 UI; 16
failures in all. The same cases without the longer path train every bit within a code step on the
hand-written file and the tt and ff fits.

**The nodes that show it (measured).** jiroa_tb's report now writes each bit's judgement of the last
sweep (`bit<k>_dsk_map`, from jiroa_deskew's `pass_codes_q`, `dead_codes_q` and the usable range:
P passed, F failed, D dead) and the codes per UI it measured (`dsk_ui_codes`, its `ui_codes`). On
fit_tt_rx_late, code 0 failed on bits 3, 7, 11 and 15 (14 UI more) and 14 (12 UI more) and passed on
the others; bit 14's map read `FPPPPPPPPPPPPFFPPP...`: a false early edge at code 1 and its real one
at code 15 made a pair of like edges 14 codes apart, the largest pair over the bits, so U was taken
as 14 codes where about 24 to 26 lie in a UI (no bit shows a real pair on this fit, and U is bounded
there), and every bit placed from a closure with U = 14 landed wide of its eye: bit 3 at code 5
against 23.

**The cause (measured).** The sequencer loads the PRBS generator and starts the deskew in the same
word clock (DESKEW's first). The pattern then has to cross the transmit word and byte registers, the
serialiser, the line, the slicers, the deserialiser, the receive byte and word registers, the checker's
47-bit history and its registered flag before a checker judges it; until then it judges the decisions
of OFFSET's idle line, which fail. Code 0 was judged DSK_SETTLE + 1 = 5 word clocks (80 UI) after the
start, which the logic's own registers and the model's path used nearly all of. `make logic-rx-scan`
(tb/rx_delay_scan.py: the hand-written tt file, the nominal case's offsets and skews, every bit's
receive path D UI longer, noise and jitter off, the codes against D = 0's) on those sources: every code
unchanged at D = 8; from D = 12 up to two codes moved on 6 to 14 bits and 4 to 6 bits failed the delay
check. Code changes during the sweep were not the cause: they need only the receive path, which the
settle covers to D = 24 (below).

**The fix.** The deskew loads code 0 at its start and judges it after DSK_LOOP_WORDS + DSK_SETTLE + 1
= 13 word clocks (208 UI): a first wait of DSK_LOOP_WORDS = 8 word clocks (jiroa_pkg, the deskew's
state S_LOOP) before code 0's settle, 8 word clocks of training (a bring-up now takes 5,138..5,143
word clocks from the start on run R's fits). No code is judged before the pattern has crossed the loop,
so no edge and no pair of edges that sets U comes from such a judgement. tb/unit_deskew_tb.sv shows the
length of the wait: with every checker erring for the first wait and code 0's settle the answers are
those without (stale_inside); for one clock more code 0 fails and bit 1 trains at 7 instead of 2
(stale_beyond). After the fix the scan (measured): every code unchanged up to D = 24; from D = 28 a
code's judged words begin with decisions of the code before (the settle, 5 word clocks, is then
shorter than the receive path), which reads an early edge up to a code late: at most one code moved,
on up to 5 bits, and no check failed up to D = 128, the model's limit. The logic bench: 47 cases,
failures 0; the rx_late cases train every bit within a code step of the best on the hand-written file
and the tt and ff fits, and the three fits' rx_late margins are those of the fits (0.391 / 0.336 /
0.414 UI). rtl/README.md says what loop latency the deskew tolerates.

**What else moved (measured, `python3 benches/jiroa_bench.py perturbed` on run R's fits, before and
after the fix).** The lane bench's own training (no case file, as the lane bench trains) gives bit 7, the lane's
victim, the same codes at tt, ss and ff before and after (delay 24 / 5 / 10, trims 0 / 0, 65 / 65,
65 / 0), so the lane runs the same decks. With the model's own path code 0 was not judged stale: it
failed on the same bits before and after the fix in all 33 sets (the fit and the ten copies at three
corners) but one bit, tt clock -300 ps's bit 6, whose code 0 lies at its eye's wall and failed after
the fix only. The sweep now meets the model's noise 8 word clocks later, so marginal codes fall
otherwise: a few bits of the fit sets moved by
one code (tt bit 5, ss bits 2 and 12, ff bits 2 and 11). timing_margin_perturbed: tt 0.307 and ff 0.354
UI as before, ss 0.301 to 0.352; timing_margin_loss: tt 0.117 and ff 0.087 as before, ss 0.101 to 0.045.
The ss change is not this fix: on the clock +150 ps copy bit 13's code 31, one UI after its closure at
codes 7..8 and so at its eye's late wall, passed before and failed after; that failure is a pair of
late edges (6 and 30), U measured as 24, where before no bit showed a pair, U was bounded at
(24 + 31) / 2 = 27.5 and every bit was placed about two codes late (0.301 UI). So the ss figure of that
set depends on whether one marginal code passes; the code-to-time cause of
docs/notes/deskew-loss-code-to-time.md stands. The CI run of these sources (run U of
docs/notes/ci-time-minutes.md) gave the same figures from its own fits: timing_margin_perturbed 0.307 /
0.352 / 0.354 UI, timing_margin_loss 0.117 / 0.045 / 0.087 UI, timing_margin 0.394 / 0.375 / 0.412 UI
(0.388 / 0.369 / 0.412 in run T), training 5,147 / 5,147 / 5,148 word clocks, deskew_bits_off_best 0,
every lane figure as in run T, and the logic bench 47 cases with failures 0.
