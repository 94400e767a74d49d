# Logic bench: range_flag_cases counted every raised flag

**Seen.** With the planted fault tests/faults/logic_trim_sign.patch applied (the trim sign the wrong
way round, so every slicer stops at its first index and raises its range flag), the logic bench still
printed `range_flag_cases = 2`: the count asked only that the out-of-range slicer's flag be raised.

**Cause (measured: the count above, and the bench's rule in tb/run_logic.py).** A case counted when
`range_flag_raised` passed, and `range_flag_alone` looked only at the other bits' flags, not at the
same bit's other slicer nor at the count's own rule.

**Fix.** `range_flag_alone` asks that the flags equal exactly the out-of-range slicer's (RANGE_E or
RANGE_O one bit, the other register 0), and a range case counts only when both checks pass
(`range_flag_counted`, tested in tests/test_logic_bench.py). Under the fault the bench now prints
`range_flag_cases = 0` and `failures = 508`; without it 2 and 0 (runs of tb/run_logic.py on a
scratch copy with the patch and on this tree).
