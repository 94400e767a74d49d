# Logic: flags outlived a restart, a start during a bring-up was dropped, no abort

**Seen.** The case restart of the logic bench (tests/cases/logic_restart.case: bit 5's even slicer out
of trim range, bit 7's delay cell stuck at its eye's crossing), run on the logic before this repair
with the new bench: after a first bring-up, a start with skip_offset and skip_deskew still read
RANGE_E 0x0020 and DSK_FLAG 0x0080 in its ALIGN (`flags_cleared_with_skips` failed); a write of
CTRL bit 6 left the sequencer in ALIGN (`abort_to_idle` failed: there was no abort). That a start
written during a bring-up was dropped is read in the RTL (`restart = start && !busy`); the old run
of the case could not show it alone, since its missing abort had already changed the sequence.

**Cause (measured for the flags and the abort by the checks above; the dropped start read in the
RTL).** The range and deskew flags were cleared only when a loop started, so with a loop skipped the
last bring-up's flags stood; LOCKED kept its bits until DESKEW's first clock and ERRk until LOCK7's; the sequencer
took a start only in IDLE, MISSION and FAIL and had no way to stop a running bring-up.

**Fix.** A start is taken in every state (during a bring-up it aborts the running one) and clears
every flag of the last bring-up at once, loops run or not: RANGE_E, RANGE_O, DSK_FLAG, ALIVE,
ALIGNED, LOCKED, PRBS_FAIL, PART, FAIL_CODE, TRAIN_WORDS and ERRk. CTRL bit 6 (abort) ends a
bring-up or the mission in IDLE and wins over a start written with it. rtl/README.md, "Start,
abort, restart"; the case restart checks each step.
