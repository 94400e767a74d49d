# Logic bench: no case aborted a running loop

**Seen (reported).** A copy of the logic in which CTRL.abort no longer aborted the deskew loop
passed the logic bench: its only abort came in ALIGN (the case restart), when no loop runs.

**Cause.** The bench's abort was written after a start with both loops skipped; a loop's abort was
exercised only by the time-outs (to_offset, to_deskew) and by a start during DESKEW, which reach
the loops through other terms of `cal_abort`/`dsk_abort` (rtl/jiroa_seq.sv).

**Fix.** Two cases, abort_offset and abort_deskew: CTRL.abort 300 word clocks into OFFSET and 600
into DESKEW; IDLE at the next clock; for 2,000 word clocks no trim or delay pin moves, IDLE held,
zeros sent, tx_idle, tx_ready and rx_valid low, no time-out event; then a new start with both loops
beginning again and the checks of `nominal` on that bring-up. Measured on scratch copies (tb/README.md,
"Registers left out of reset: what was tried"): `|| abort` taken out of `dsk_abort` fails
abort_deskew, and out of `cal_abort` fails abort_offset; this tree passes both.
