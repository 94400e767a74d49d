# Deskew passed a delay code whose slicers had stopped at zero

**Seen (measured).** The logic bench (build/tb/jiroa_tb, check nominal, seed 1) on
tests/cases/model_params_tt_dead.txt, the hand-written parameter file with delay codes 10..14 dead
around every bit's eye centre (code 11): 14 of the 16 bits trained on code 4, but bits 7 and 14
ended on code 11, a dead code; their word alignment then timed out (ALIGNED bf7f, event 3) and the
bus did not train. The model holds both slicers of a bit at a dead code (docs/interfaces.md).

**Cause (measured on that run, and by the recurrence).** Deskew judges a code by the bit's
self-synchronising PRBS7 checker, which predicts each bit from the received bits 7 and 6 before it.
Bits 7 and 14 reached the dead codes with both slicers' last decisions 0, so they received all zeros
there, and an all-zero input keeps x[n] = x[n-7] ^ x[n-6] (and the PRBS31 recurrence): the checker saw
no error, the dead run 10..14 joined the passing codes around it, and its middle was dead. A bit whose
slicers held a 1, or a 1 and a 0, saw errors (a quarter of the bits are expected to hold 00, as here).

**Fix (rtl/jiroa_prbs.sv).** A word clock whose newest 31 received bits are all zero is an errored
word (neither sequence has 31 zeros in a row: PRBS7 at most 6, PRBS31 at most 30). The same run then
trained all 16 bits on code 4, no bit on a dead code, with no error in the PRBS7 and PRBS31 mission
tests (case dead_codes of tb/run_logic.py). tb/unit_prbs_tb.sv checks that an all-zero line errs in
every word and never locks, for both sequences; the Yosys count of jiroa_ctrl rose from 13.6 k to
14.0 k cells (a 31-input NOR a bit).
