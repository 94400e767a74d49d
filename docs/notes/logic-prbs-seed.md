# Logic: the first PRBS7 word after a seed load was not all PRBS7

**Seen.** The unit bench of jiroa_prbs (tb/unit_prbs_tb.sv, check `prbs7_period_127`) found 6 bits of
bit 0's first 4,096 PRBS7 bits that differ from the bits 127 later; the recurrence check, which
starts at bit 31, passed.

**Cause (measured: the bits of the stream that the check compares).** The generator sends the
newest 16 of its 31 state bits and, for bit k, those k bits earlier too; right after a load the lower
state bits are the seed's, which were arbitrary and not PRBS7 history. The checker saw a few errors
at each pattern start, which the lock wait absorbed, so no model case failed.

**Fix.** The seed is 31 consecutive bits of the PRBS7 sequence that starts with seven ones
(31'h0A18207F, oldest in bit 0): every bit's PRBS7 is clean from its first word; any non-zero seed
serves PRBS31. The check passes on bits 0 and 1.
