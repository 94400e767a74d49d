# meas: the delay-cell tests did not pin down which range is measured

**How it was seen.** A mutation run (a throw-away script in the build folder, not committed: each mutant of
`benches/meas.py` is run against `tests/test_meas.py` and must fail at least one test) replaced
`range_ps = delay[15] - delay[0]` by `max(delay) - min(delay)`, and every test still passed. The other 19
mutants (a factor of 2 in the eye width, per-UI mean and energy; swapped top/bottom, rising/falling and
gamma; the worst/best picked the wrong way or the wrong tie; a reversed delay search; a lost truncation
check) were each caught.

**Cause.** Every delay set in the tests had its smallest delay at code 0 and its largest at code 15, so the
two definitions agreed.

**Fix.** `test_delay_steps_range_is_last_minus_first` has code 1 below code 0 and code 15 below code 14;
the range is delay[15] - delay[0] = 248 ps there, not max - min. After it, the mutation run caught all 20
mutants.
