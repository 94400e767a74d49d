# Logic bench: user words never compared, and one time-out exercised

**Seen.** Read in tb/jiroa_tb.sv, not a failing run: tx_word was held at 0 and rx_word never read,
so a wrong word slip, a word boundary off by a bit or two bits crossed in the gearbox would have
passed every case (the mission tests ran the logic's own PRBS, which is self-synchronising and blind
to the slip); and only ALIVE's time-out was reached (cases line_dead, clock_dead).

**Cause (supposed from the bench's text).** The mission test was written for the error counters,
and the other time-outs need their registers shortened, which no case did.

**Fix.** Every case that trains now runs a user-word test before the PRBS tests: 1,024 words a bit,
a pseudo-random 16-bit word a bit and a word clock on tx_word, rx_word recorded every word clock and
compared word for word at each bit's best latency of 1..16 word clocks (`user_words_equal`; a wrong
slip leaves every word unequal at every latency). The cases to_offset, to_deskew, to_align, to_lock7
and to_lock31 shorten each time-out by its register and check FAIL, the event, FAIL_CODE, the loops
stopped and a clean new bring-up (tb/README.md). Tried on a scratch copy of the bench (not kept)
that moved lane 0's slip by one bit after training: the case nominal failed `user_words_equal` with
1,023 of 1,024 words unequal; on this tree every trained case passes it, every bit at a latency of
2 word clocks.
