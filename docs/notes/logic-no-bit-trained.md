# Logic: with every bit flagged the bus reported trained with rx_valid all zero

**Seen.** The case no_bit of the logic bench (tests/cases/logic_no_bit.case: 50 mV rms of noise at
every receiver pad, so every bit finds the marker but no delay code passes deskew), run on the logic
before this repair with the new bench: the sequencer reached MISSION (STATUS state 9, the trained
event 0x80) with DSK_FLAG 0xFFFF and rx_valid 0 (`halted_in_fail`, `never_valid`, `no_trained_event`
failed). The repaired logic ends in FAIL with FAIL_CODE 0x37 (state DESKEW, code 7).

**Cause (measured: the checks above; the mechanism read in the RTL).** ALIGN, LOCK7 and LOCK31 wait
for `&(ready | ~eligible)`; with no eligible bit that is true in their second clock, so they passed
with nothing to wait for, the PRBS checks judged no bit, and MISSION was entered.

**Fix.** jiroa_seq keeps PART, the bits that take part (alive, less deskew's flags, less the bits
with errors in a bring-up PRBS check), and ends in FAIL when none is left after DESKEW (failure code
7) or after a PRBS check (code 8). FAIL_CODE (0x38) gives the code and the state, PART (0x3A) the
bits; rtl/README.md has the table.
