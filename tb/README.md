# The logic's benches (tb/)

| file | what it is |
|---|---|
| `jiroa_tb.sv` | the self-checking bench: `jiroa_ctrl` closes its loops around the C++ model of the 16-bit bus (model/), linked by DPI-C; Verilator `--binary --timing` |
| `tb_util.cpp` | the bench's C helper (CPU time), by DPI-C |
| `reset_tb.sv` | the four-state reset test (Icarus): from unknown state, every output bit of `jiroa_ctrl` is 0 or 1 at every byte clock through three resets and a short bring-up, every register reads known values, and after each release its reset value, with every pin at its reset code |
| `unit_prbs_tb.sv`, `unit_deskew_tb.sv`, `unit_offset_tb.sv`, `unit_gearbox_tb.sv` | Icarus unit benches of the blocks against known answers (below) |
| `run_logic.py` | the `logic` bench of signoff/jiroa.toml: every case and the reset test, with the rows' figures |
| `rx_delay_scan.py` | `make logic-rx-scan` (not in CI): the deskew against a longer receive path, every bit's 0..128 UI longer on the model with noise off, the trained codes against those of 0 (rtl/README.md, the loop latency the deskew tolerates) |
| `logic.mk` | make targets `rtl-lint`, `tb`, `logic` (included by the top Makefile) |

    make tb                  build/tb/jiroa_tb, build/tb/reset_tb.vvp and build/tb/unit_*_tb.vvp (builds the model first)
    make logic               python3 tb/run_logic.py: every case; prints check_misses, margin_cases,
                             margin_misses, failures, cases, range_flag_cases, reset_unknown_outputs
                             (and exits non-zero when a bench cannot run)
    make logic-rx-scan       python3 tb/rx_delay_scan.py: 33 trainings, two at once; prints a line a
                             receive delay and rx_scan_unchanged_ui, rx_scan_max_move_codes
    signoff sim signoff/jiroa.toml logic --out $RUNS/NAME -j 1   the same through signoff

Tools: Verilator 5.046, Icarus Verilog 13 (`iverilog`, `vvp`), Yosys with `read_slang`, g++, Python 3.
The register addresses, states, failure codes and reset values come from rtl/jiroa_pkg.sv, which
the benches import (it is first in RTL_SRC, and the benches are compiled after it).

## jiroa_tb

    build/tb/jiroa_tb +params=FILE [+case=FILE] [+seed=N] [+mission_bits=N] [+prbs7_bits=N]
                      [+check=NAME] [+bit=K] [+report=FILE] [+trace=FILE]
                      [+start_delay=N] [+reset_words=N] [+verilator+rand+reset+2 +verilator+seed+S]

`+start_delay=N` releases reset N word clocks later, so the whole bring-up meets the model's noise N
word clocks later (a start written later moves OFFSET only by an even number of word clocks: ALIVE
ends on the marker's two-word period, which runs from the release). `+reset_words=N` checks the reset
state first (the checks `reset_pins`, `reset_idle`, `reset_registers` below). The bench is built with
`--x-assign unique --x-initial unique`: every variable's initial value (and every X the logic
assigns) is 0 by default, and random with `+verilator+rand+reset+2 +verilator+seed+S` (Verilator
5.046's run-time options), so that a register left out of reset starts from a random value.

`+trace=FILE` writes the training trace: one line `word_clock bit trim_e trim_o dly state` each
time a bit's pin codes change, and a line with bit -1 each time the sequencer's state changes (the
blocks bench writes it for its bus run; benches/plot_training.py draws docs/plots/training_trace.png).

Every byte clock (250 MHz) the bench gives the model the logic's 16 `tx_byte`, its codes (only when
they change) and `tx_idle`, steps the model one byte period (`jm_step_byte`) and drives `rx_byte`
and `slicer_q` with the model's decisions (`jm_get_rx`, `jm_get_slicer_q`), which the logic samples
at the next byte edge. The run: reset for 10 word clocks, then CTRL.start and a wait (at most
200,000 word clocks) until STATUS says trained or failed; then, if trained, the mission tests:
user words first (1,024 words a bit on tx_word, a pseudo-random 16-bit word a bit and a word clock,
never constant; rx_word recorded every word clock; for each bit the latency of 1..16 word clocks
with the fewest unequal words is taken and those words are counted: a wrong slip, a word
boundary off by a bit or two bits crossed leave every word unequal at every latency), then PRBS7
over `prbs7_bits` (default 16,000) and PRBS31 over `mission_bits` (default 64,000) bits per bit,
each sent by the logic's generator and judged by its own checkers (mission with CTRL.mis_prbs;
the counters are cleared once every taking-part checker has locked). Both lengths may be 0 (`+prbs7_bits=0
+mission_bits=0`: the bring-up and the user words alone, 1.3 to 1.5 CPU s a run on the fits, against
1.8 s with the defaults): the blocks bench's perturbed trainings run so, since their margin comes from
the bathtubs. The bench reads the parameter
file's `ui_s` and `dly_delay_s` itself (a file without them stops it), for the delay-code check. The model's own best codes
(`jm_best_dly`, `jm_best_trim`) are read at the start. The bench prints `check NAME: PASS|FAIL
detail` for each check of `+check` (below) and stops with `$fatal` (non-zero exit, no report) when
it cannot run: no parameter file, or the model does not open or fails.

Report (`+report=FILE`, `name = value` lines):

| key | meaning |
|---|---|
| `bit<k>_trim_e`, `bit<k>_trim_o`, `bit<k>_dly` | the trained pin codes of bit k (CODEk and DLYk), unsigned as on the pins (trims 7-bit, dly 5-bit) |
| `bit<k>_flags` | bit field: 1 even slicer's range flag, 2 odd slicer's range flag, 4 deskew flag (no code passed), 8 not alive, 16 errors in the bring-up PRBS check |
| `bit<k>_best_dly`, `bit<k>_best_trim_e`, `bit<k>_best_trim_o` | the model's own best codes (jm_best_dly: -1 when none) |
| `bit<k>_dsk_map` | the last deskew sweep's judgement of bit k, 32 letters from code 0: `P` passed, `F` failed, `D` dead or outside the usable range (read from jiroa_deskew's records; all `D` when no sweep ran) |
| `dsk_ui_codes` | the codes per UI that the last sweep measured from a pair of like edges (jiroa_deskew's `ui_codes`; 0 when no bit showed one and U was bounded) |
| `trained` | 1 when the logic reached MISSION |
| `state`, `events` | STATUS[3:0] and EVENTS after the bring-up |
| `trained_word_clocks` | word clocks from the release of reset to MISSION (-1 when not trained) |
| `train_words_logic` | the logic's own count, start to MISSION (TRAIN_WORDS) |
| `prbs7_bits_per_bit`, `prbs7_errors_total` | the mission PRBS7 test: bits per bit, errored words over the 16 bits |
| `mission_bits_per_bit` | bits per bit of the mission PRBS31 test |
| `errors_total` | errored words counted by the logic's own PRBS31 checkers over all 16 bits in that test (flagged bits included) |
| `user_words_per_bit`, `user_errors_total` | the mission test of user words: words compared a bit, unequal words over the bits that take part (each at its best latency) |
| `fail_code`, `part` | FAIL_CODE and PART after the bring-up (rtl/README.md) |
| `checks`, `failures` | checks made, checks failed |
| `cpu_s` | CPU seconds of the run |

The model's DPI layer offers no error count of its own, so the report has no `model_errors_total`.
The logic's counters count errored words (a word clock in which a checker saw an error); a wrong bit
on the line makes two or three with PRBS31.

### Checks (`+check=NAME`, `+bit=K` the bit the case is about)

| check | checks made |
|---|---|
| `nominal` | trained; no time-out event; no range or deskew flag; every bit alive and aligned; no error in the bring-up PRBS check; rx_valid and PART all ones, FAIL_CODE 0; every bit's `dly` samples within one code step of `jm_best_dly`'s instant or one UI from it (the slip takes up a whole UI; from the file's `dly_delay_s`), `trim_e` and `trim_o` each a code the offset search may end at, within its resolution (below); user words all equal; PRBS7 and PRBS31 mission tests without error |
| `dead_codes` | as `nominal`, but the delay codes are not held to `jm_best_dly`: where dead codes cut the eye the logic, which sees only passing and failing codes, cannot tell a dead code from an eye edge |
| `range_e`, `range_o` | bit K's even (odd) range flag raised (`range_flag_raised`) and no other flag of any slicer, bit K's other slicer included (`range_flag_alone`); every bit trained, aligned, valid (a range flag leaves the bit in), without PRBS check errors; the others' codes within one step of the model's best, user words and mission tests without error on them |
| `line_dead` | the alive time-out event; bit K not alive, every other bit alive; bit K's rx_valid low; the others deskewed, trained, valid, their codes within one step, user words and mission tests without error on them |
| `clock_dead` | the alive time-out event; the sequencer halted in FAIL with FAIL_CODE {ALIVE, 1}; no bit alive; rx_valid never high and MISSION never entered; irq low (IRQ_EN 0) |
| `deskew` | bit K's deskew flag raised and no other bit's; bit K's delay code 16; its rx_valid low; the others trained, valid, their codes within one step, user words and mission tests without error on them |
| `no_bit` | deskew flags every alive bit (some bit alive): FAIL with FAIL_CODE {DESKEW, 7}, PART 0, rx_valid never high, MISSION never entered, no trained event |
| `to_offset`, `to_deskew`, `to_align`, `to_lock7`, `to_lock31` | that time-out shortened by its register (TO_OFFSET 300, TO_DESKEW 600, TO_ALIGN 1, TO_LOCK 1; for LOCK31 TO_LOCK is written 1 once CHECK7 is reached): FAIL, that event alone of the time-outs, FAIL_CODE {state, code}; no trim or delay pin moves in 4096 word clocks of FAIL (the loops stopped); rx_valid, tx_ready, tx_idle low; then the time-out back to its default and a new start: the offset search begins again with its first trial (index 0, code 0) on every even slicer and the sweep at code 0 of bit 0 (a loop that kept running would not take the start, and its late done would end the new OFFSET early), and the checks of `nominal` on that bring-up |
| `restart` | (logic_restart.case: bit 5's even slicer out of range, bit K's delay cell at its eye's crossing) a bring-up with both flags; a start with skip_offset and skip_deskew: RANGE_E, RANGE_O, DSK_FLAG and FAIL_CODE read 0 in its ALIGN (no loop ran to clear them); CTRL.abort: IDLE at the next clock, 256 word clocks of IDLE with zeros sent and no pin moving; a start, and another one 600 word clocks into DESKEW: taken at once (ALIVE), no pin moves until OFFSET, both loops begin again; that bring-up trains with bit 5's range flag and bit K's deskew flag alone, the others' codes within one step, user words and mission tests without error |
| `abort_offset`, `abort_deskew` | a start, then CTRL.abort 300 word clocks into OFFSET (the even slicers' search running; 743 in all) or 600 into DESKEW (the sweep at code 15): IDLE at the next clock; for 2,000 word clocks no trim or delay pin moves (the loops stopped), the state stays IDLE with zeros sent (after 4 word clocks), tx_idle, tx_ready and rx_valid low; no time-out event; then a new start: the offset search begins with its first trial and the sweep at code 0 of bit 0, and the checks of `nominal` on that bring-up |
| `reset_state` | with `+reset_words=N` (required: the check `reset_state_checked`), the reset-state checks alone, no bring-up |
| `regs` | reset values of the set-up registers (the package's and the map's figures), STATUS, CTRL, EVENTS, IRQ_EN, FAIL_CODE, PART, CODE3 and ID; write and read-back (TO_ALIGN, CAL_N's 8 bits, CODE11 and its pins, CODE10 untouched, SLIP1, IRQ_EN); an unmapped address reads 0; the model's best codes written as overrides and kept through a bring-up with skip_offset and skip_deskew; irq on the trained event; EVENTS write-1-to-clear and irq cleared; a forced error (INJECT bit 6 in mission PRBS31) counted as 2 or 3 errored words on bit 6 and none elsewhere; clr_err |
| every check | the model reported no error (`jm_error()` empty) |
| with `+reset_words=N` | before the first start, from the release of reset: for N word clocks every trim pin 0 and every delay pin DLY_RESET (`reset_pins`; so no pin moves), STATUS 0, zeros sent, tx_idle, tx_ready, rx_valid and irq low (`reset_idle`); then every register 0x00..0x7E reads its reset value (`reset_registers`: the map's figures, the package's D_*). N = 512 in the cases: longer than a loop's longest wait between two code loads (DSK_SETTLE + DSK_WORDS + 2 = 70, CAL_SETTLE + CAL_N + 2 = 74 with the defaults, and at most 255 more from an 8-bit count), so a loop left running from a random state loads a code inside it |

**The per-slicer trim check** (`bitK_trim_e`, `bitK_trim_o`). The offset search
(rtl/jiroa_offset_cal.sv) is successive approximation over TRIM_W = 5 bits against the model
slicer's trim table (`slc_trim_v`): it ends at the first signed index s whose count of ones over N =
CAL_N decisions is at most N/2, so its resolution is one index of that table, on the side of the
crossing where the trip point lies at or above the idle level: with the residual r(s) = trip(s) -
idle (`jm_trim_residual_v`) its ideal result has r(s) >= 0 and r(s-1) < 0. That is not the model's
nearest code (`jm_best_trim`), from which it differs by one code about half the time. Each trial is
judged on a count of N decisions under the model's noise, so a trial within the count's resolution
d of the crossing may go either way: d = `jm_trim_resolution_v(N, 4)`, the residual at which the
count lies 4 of its sigma (sqrt(N)/2) from N/2 (3.50 mV on model_params_tt.txt: 5.09 mV rms of noise
at the slicer, 1 mV of sensitivity, N = 64; about 4.7 indices of its 0.749 mV table, resampled for the 7-bit trim). The check:
r(s) >= -d and r(s-1) <= +d; at the ends the search keeps its end code for a slicer at or beyond
it, the same rule both ways: at s = -63 only r(-63) >= -d, at s = +63 only r(62) <= +d (the restart
case checks bit 5's even slicer, 90 mV beyond the trim, there). Its line prints both residuals, d
and the model's best code. The former check (within one index of `jm_best_trim`) spent its one index on the
known difference between the nearest code and the search's code (docs/notes/logic-trim-check-resolution.md).

## The cases (tb/run_logic.py)

All on the hand-written parameter file `tests/cases/model_params_tt.txt` (not a fit; the model's
file; the case dead_codes on its copy with dead codes; the fit and margin cases on fitted files and
perturbed copies of them) with seed 1 and 64,000 mission bits per bit; the case files are the bench's
own in tests/cases/.

| case | check | case file | what it sets |
|---|---|---|---|
| uniform | nominal | none | no mismatch: every bit alike |
| nominal | nominal | logic_nominal.case | slicer offsets (sigma 12 mV) and bit skews (sigma 40 ps) drawn with a fixed seed |
| range_e | range_e, bit 5 | logic_range_e.case | as nominal, bit 5's even slicer +90 mV (beyond the +-47 mV trim range) |
| range_o | range_o, bit 10 | logic_range_o.case | as nominal, bit 10's odd slicer -90 mV |
| line_dead | line_dead, bit 3 | logic_line_dead.case | as nominal, bit 3's line carries nothing |
| clock_dead | clock_dead | logic_clock_dead.case | no forwarded clock |
| deskew | deskew, bit 7 | logic_deskew.case | as nominal, bit 7's delay cell stuck at code 24 (its eye's crossing) |
| no_bit | no_bit | logic_no_bit.case | as nominal, with 50 mV rms of noise at every receiver pad (2.4..3.1 % of bits wrong at the trained codes): every bit alive, no delay code passes 32 clean PRBS7 words |
| to_offset, to_deskew, to_align, to_lock7, to_lock31 | the same name | logic_nominal.case | each time-out of the sequencer, then a new start |
| abort_offset, abort_deskew | the same name | logic_nominal.case | CTRL.abort during OFFSET and during DESKEW, then a new start |
| nominal_late | nominal | logic_nominal.case | the bring-up one word clock later against the model's noise (`+start_delay=1`: reset released a word clock later) |
| nominal_rr1..3 | nominal | logic_nominal.case | from Verilator's random initial state, seeds 1, 2, 3 (`+verilator+rand+reset+2 +verilator+seed+S`), with the reset state checked first (`+reset_words=512`) |
| reset_rr4..11 | reset_state | logic_nominal.case | the reset state alone from the random initial state, seeds 4..11 |
| restart | restart, bit 7 | logic_restart.case | start with the loops skipped, abort, start during a running bring-up |
| regs | regs | logic_nominal.case | the register test |
| dead_codes | dead_codes | none | on `tests/cases/model_params_tt_dead.txt`: model_params_tt.txt with delay codes 10..14 dead (around the middle of every bit's passing run): the slicers hold at those codes, the logic must train elsewhere; run_logic.py also counts as a failure every bit whose trained code is dead |
| fit_tt, fit_ss, fit_ff | dead_codes | logic_nominal.case | on `tests/cases/model_params_{tt,ss,ff}_fit.txt`, the blocks bench's fits at tt, ss and ff in the CI run of commit 82a7b9a (generated copies, their headers say which run; no dead code; the delay cell 17.4..19.9 / 14.2..22.2 / 15.8..18.4 ps a code, 26.4 / 24.5 / 28.6 codes per UI from its 31 steps; the clock path 1,076 / 1,420 / 846 ps to CKD at code 0): trained, flags, user words and mission tests; the delay codes not held to the model's best (deskew completes a cut eye with its assumed codes per UI, docs/notes/logic-deskew-ui-measure.md); margin cases. fit_ss misses `bit7_trim_e` (a listed check miss, below) |
| fit_ss_dead | dead_codes | logic_nominal.case | on `tests/cases/model_params_ss_fit_2a4240d.txt`, the older ss fit of commit 2a4240d (codes 30 and 31 dead, 19..21 ps a code; the case fit_ss before its fit was refreshed): trained, flags, user words and mission tests; the delay codes not held to the model's best, since the dead codes end the passing run (docs/notes/logic-fit-ss-dead-codes.md) |
| ss_dly_x0p9, tt_dly_x1p15, ff_clk_m80ps, tt_clk_p220ps | dead_codes | logic_nominal.case | on perturbed copies of the fits (tests/cases/model_params_ss_fit_dly_x0p9.txt and the others, written by tests/cases/perturbed_make_cases.py with benches/perturb.py): the ss fit's delay per code x0.9, the tt fit's x1.15, the ff fit's clock path -80 ps, the tt fit's +220 ps (our own choice, not the row timing_margin_perturbed's 0.8 / 1.25 / -150 / +150 ps, which the blocks bench runs); checked as the fits; margin cases. ss_dly_x0p9 misses `bit7_trim_e` as fit_ss (the offset search does not see the delay cell) |
| rx_late | nominal | logic_rx_late.case | as nominal, every bit's receive path longer (the case file's `rx_delay_ui`): one byte clock (8 UI) more, as a retiming register on rx_byte would add, and each of des2to8's four byte boundaries (0, 2, 4 or 6 UI more: it wakes with no reset in one of its counter's four states) on four bits, bit k in state k mod 4: 8, 10, 12 or 14 UI. Every delay code must be judged on the running pattern: with code 0 judged before the pattern had crossed the loop, bit 11 trained two codes off its best |
| fit_tt_rx_late, fit_ff_rx_late | nominal | logic_rx_late.case | the same on the tt and ff fits (whose nominal case trains every bit within a code step of the model's best); margin cases. With code 0 judged before the pattern had crossed the loop, 9 and 4 bits trained off their best, margins 0.089 and 0.315 UI |
| fit_ss_rx_late | dead_codes | logic_rx_late.case | the same on the ss fit, checked as fit_ss (its codes sit up to two codes from the model's best with or without the longer path: docs/notes/deskew-loss-code-to-time.md); a margin case (0.250 UI with code 0 judged before the pattern had crossed the loop) |
| unit_prbs, unit_deskew, unit_offset, unit_gearbox | | | the unit benches (below) |
| reset | | | Icarus reset test |

**Margin cases** (MARGIN_CASES: fit_tt, fit_ss, fit_ff, the four perturbed copies and the three fits'
rx_late cases): after the case's
run, the model's phase bathtub of each of its 16 bits at the codes it trained (`jiroa_model bathtub`
through the blocks bench's `bathtub_set`, on the case's parameter and case files, 2 ps rms jitter, 1 mV
rms noise, BER 1e-12, no threshold sweep) and its margin from the trained instant to the nearer wall,
the worst bit and slicer (`case NAME: margin = ... UI at bit B slicer S code C`). A case fails below
0.3 UI (MARGIN_MIN_UI), or when it did not train, trained a bit with a flag or an instant outside its
passing window: a failure, unless the case is listed in MARGIN_MISSES, whose failures are counted in
`margin_misses` with their names on stderr (none is listed: every margin case passes on these sources,
0.335 to 0.422 UI in the CI run of these sources). A listed case that passes is said on stderr.

**Listed check misses** (CHECK_MISSES: case and check, each with its note): a FAIL of a listed check is
counted in `check_misses`, its case and check named on stderr, and not in `failures`; any other FAIL is a
failure, and a listed check that passes is said on stderr. None is listed on these sources (fit_ss's and
ss_dly_x0p9's `bit7_trim_e` were, while the trim check allowed one index: docs/notes/logic-offset-fit-ss-trim.md). No row reads `check_misses`, `margin_cases` or `margin_misses`;
they are printed so that no miss passes silently.

Measured in the CI run of these sources (its logic bench; the fits of tests/cases/ are run R's,
copied by tests/cases/fits_from_run.py, and the perturbed copies made from them by
tests/cases/perturbed_make_cases.py): 47 cases, failures 0, check_misses 0, margin_misses 0; margins
0.391 / 0.336 / 0.414 UI on the tt / ss / ff fits and the same on their rx_late cases, 0.377
(ss_dly_x0p9), 0.394 (tt_dly_x1p15), 0.422 (ff_clk_m80ps), 0.399 (tt_clk_p220ps). The same bench with
code 0 judged after DSK_SETTLE + 1 like the other codes gave failures 16: rx_late's bit11_dly, 9 and 4
delay checks of fit_tt_rx_late and fit_ff_rx_late, and the margins of fit_tt_rx_late (0.089 UI) and
fit_ss_rx_late (0.250) (docs/notes/deskew-first-code-stale.md). The bench's time in CI is in
docs/notes/ci-time-minutes.md.

`range_flag_cases` counts the range cases whose `range_flag_raised` and `range_flag_alone` checks
both passed: the flag raised on the out-of-range slicer alone (with the planted trim-sign fault every
slicer raises its flag, and the count drops to 0). `failures` adds the failed checks of every case
(but the listed check misses), the unit benches', one for a reset test with an unknown output, one for a
reset test whose bring-up did not reach MISSION, and one for each margin case that fails and is not
listed.

## Unit benches (Icarus, `vvp -n build/tb/unit_NAME_tb.vvp`)

Each prints `check NAME: PASS|FAIL`, then `unit_checks = N` and `unit_failures = N`.

| bench | block | known answers |
|---|---|---|
| unit_prbs | jiroa_prbs | PRBS7 keeps x[n] = x[n-7] ^ x[n-6] on bits 0 and 1, repeats every 127 bits from the first word with 64 ones a period, bits 0 and 1 differ; PRBS31 keeps x[n] = x[n-31] ^ x[n-28] and breaks the PRBS7 recurrence, about half ones; the checker, fed bit 0's stream 5 bits late, locks, counts 0 in 200 clean words, counts one flipped line bit as 1 or 2 (PRBS7) or 2 or 3 (PRBS31) errored words, clears, saturates at 0xFFFF and stays; an all-zero line (frozen decisions, which keep both recurrences) errs in every word and never locks, for PRBS7 and PRBS31 |
| unit_deskew | jiroa_deskew | tables of passing and dead codes (three bits swept at once), the codes chosen, the flags and the codes per UI measured, each worked by hand in the bench's comments: a pair of early edges (U = 25: a whole run 2..20 gives 11, a closure's eye before it 2, another 10); the same tables with every checker erring for the first wait and code 0's settle from the start (the pattern not yet round the loop: the same answers) and for one clock more (code 0 judged stale: a false early edge, 7 and 11 in place of 2 and 10) and of late edges (U = 25: 18, a closure's eye one UI over 25, 15); no pair, the bounds (U_lo 23, U_hi 31, U 27, ui_codes 0: 9, 25, 2); bounds that meet (U 31: a lone late edge 15, every code passing 16, a lone early edge 16); dead codes at both ends (range 2..27: a late edge 7, an early edge 17, a closure 20); dead codes inside the range on one bit only (dead for all: 9 and 15 beside them, every live code passing 16); no code passing and every code dead (flag, 16), every code passing (16); one passing code (3, 31, 0: never the failing code beside it); the sweep's length in clocks every time (the first wait of 8, 32 codes, then a scan of 33 clocks and 3 a bit to measure, two for U, a scan and 9 a bit to place) |
| unit_offset | jiroa_offset_cal | model slicers with known trip indices read from the pins as docs/interfaces.md defines them: the successive-approximation search of the 7-bit trim ends at the trip (-4, 27, 0, 53, -53, 2) with no flag; beyond either end (trips -64, -80, 64, 120) it keeps -63 or +63 with the flag; at exactly -63 and exactly +63 it keeps that index with the flag, at -62 and +62 without (the same rule at both ends: the flag marks a kept end code); exactly N/2 ones (10 of 20) ends at that index, 15 of 20 does not; at most 7 codes tried a slicer, and the search's length in clocks |
| unit_gearbox | jiroa_gearbox | loopback with 5, 12 and 0 bits of delay: low byte then high byte of each word; every bit aligned on the marker and rx_word the words sent, in order; a line stuck at ones and a frozen 0x55 byte never align while another bit does; a written slip moves rx_word by one bit; the loose search (ALIVE) aligns lines whose bit after each edge is random (a sampling point at the eye's edge), within one bit of the clean slip, and never a stuck line |

## reset_tb

`vvp -n build/tb/reset_tb.vvp`: inputs driven to known values, both clocks running, the line a
loopback (each bit's tx_byte back as its rx_byte one byte clock later, an unknown bit fed back as 0)
and the slicers reading 0. The logic starts from unknown state: for the first 4 word clocks rst_n
is high, so every register holds x (Icarus's initial value) and the outputs are not sampled; then
reset is asserted at no clock edge. Every output vector is tested alone, bit by bit (Icarus 13's
`$isunknown` on a concatenation is wrong), 1 ns after every rising edge of clk_byte (so at every
word clock too): from the first word clock in reset, through the release; for the 64 word clocks
after the release every trim pin 0, every delay pin DLY_RESET and STATUS 0; every register
0x00..0x7E read over APB before any write, each to read its reset value (the map's figures, the
package's D_*); a short bring-up (CAL_N 1, CAL_SETTLE 0, DSK_WORDS 1, DSK_SETTLE 1, PRBS_WORDS 8,
IRQ_EN 0xFF); a second reset asserted 200 word clocks into DESKEW at no clock edge; the pins and
every register again; the same bring-up to MISSION (about 3,000 word clocks); every register read in
MISSION; 32 word clocks of user words; a third reset in MISSION at no clock edge; the pins and every
register again. Prints `reset_unknown_outputs = N` (the most unknown bits at any one sample),
`reset_output_bits = 668`, `reset_samples`, `reset_registers_read` (256), `reset_unknown_registers`,
`reset_wrong_registers` (reads after a release off the reset value), `reset_wrong_pins` (word clocks
of those 64 with a pin off its reset code or STATUS not 0) and `reset_bringup_trained`; run_logic.py
counts one failure for unknown outputs, one for wrong registers or pins and one for a bring-up that
did not reach MISSION. A register left unreset reaches prdata when it is read (EVENTS or IRQ_EN
reach no other output while IRQ_EN is 0): copies of the RTL with EVENTS or with IRQ_EN left out of
the reset gave 8 unknown output bits (tried here on scratch copies, not kept). A register whose x
resolves itself (a state register whose x takes a case's default branch) is caught by the second and
third resets, which come when the loops, codes and flags are far from their reset values: such a
register keeps its value through them. tests/test_logic_bench.py runs the test on a stand-in of
jiroa_ctrl with known unknown outputs (with one register reading x, and with every register reading
0 and every pin at 0: 3 x 27 wrong registers and 3 x 64 wrong pin samples) to show that it counts
them.

## Registers left out of reset: what was tried

Scratch copies of this tree (under /tmp, never committed), each with one change to the logic,
run through the whole logic bench (`python3 tb/run_logic.py --no-build` after `make tb`; the
tree itself gives `failures = 0`):

| change (scratch copy) | result |
|---|---|
| the deskew's state register `st` left out of reset (rtl/jiroa_deskew.sv) | `failures = 7`: reset_rr4, 5 and 6 fail `reset_pins` and `reset_registers` (all 16 CODEk read 0x2400 or 0x2800: the sweep ran from its random state); nominal_rr1..3 and reset_rr7..11 pass (their random state was harmless: IDLE, an unused code sent to IDLE by the default branch, or, supposed, a placement state whose flag code is the reset code); the reset test: DSK_FLAG read 0xFFFF after the second reset, in DESKEW (`reset_wrong_registers = 1`) |
| CODE3's delay left out of reset (rtl/jiroa_regs.sv) | `failures = 25`: every random-state case fails `reset_pins` and `reset_registers` (CODE3 reads 0x6C00, 0x1C00, ...); regs fails `reg_code3_reset` (zeros: Verilator's default initial value); the reset test: 10 unknown output bits, CODE3 read XX00 after the first release and 0x3000 after the second, the pins off their reset codes after each release |
| `abort` taken out of the sequencer's `dsk_abort` (rtl/jiroa_seq.sv) | `failures = 1`: abort_deskew's `abort_deskew_loops_stopped` |
| `abort` taken out of the sequencer's `cal_abort` | `failures = 1`: abort_offset's `abort_offset_loops_stopped` |
| the planted fault tests/faults/logic_trim_sign.patch (applied with `git apply`) | `failures = 711`, `range_flag_cases = 0` |
| the former range rule (flag at u = 0 or 31 only; rtl/jiroa_offset_cal.sv) | `failures = 1`: unit_offset's `ends_flags` (000001: the slicer at exactly -15 flagged, the one at +15 not) |

So a register left out of reset is caught by the random-state cases only at a seed that gives it
a harmful value (3 of 11 for the deskew's state register), and deterministically by the reset
test when a bring-up has moved it before a reset.
