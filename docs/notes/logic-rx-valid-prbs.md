# Logic: rx_valid ignored errors in the bring-up PRBS checks

**Seen.** Read in the RTL, not simulated: `rx_valid[k]` was MISSION & aligned & not flagged & alive,
so a bit whose checker counted errors in CHECK7 or CHECK31 (PRBS_FAIL, event 6) was still reported
valid in MISSION, and it still held up the LOCK31 wait.

**Cause (supposed from the RTL; no case of the bench makes a bit pass deskew and then err in a PRBS
check).** The PRBS checks set PRBS_FAIL and the event but fed nothing back into the set of bits that
take part.

**Fix.** A bit with errors in either bring-up PRBS check leaves PART (the set of bits that take part)
at the end of that check; rx_valid = MISSION & PART & ALIGNED. When no bit is left the sequencer
ends in FAIL (failure code 8). In MISSION rx_valid does not follow errors (the logic cannot judge
the user's words; ERRk counts them with mis_prbs). rtl/README.md, "The rx_valid rule".
