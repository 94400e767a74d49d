# Logic: the loops ran on after their state was left, and a restart took the old run's done

**Seen.** The case to_deskew of the logic bench (TO_DESKEW 3,000 word clocks, tests/cases/
logic_nominal.case on model_params_tt.txt), run on the logic before this repair with the new bench:
`to_deskew_loops_stopped` failed (delay pins kept changing in FAIL), and after the new start
`to_deskew_loops_restarted` failed (the sweep never began again at code 0 of bit 0), DSK_FLAG read
0x00F8 and bits 2..8 ended on wrong codes (bit 2 on code 8 against the model's best 16; bits 3..7 on
the flag code 16). The case to_offset (TO_OFFSET 300) failed `to_offset_loops_stopped` the same way
(trim pins moving in FAIL). The repaired logic passes both cases.

**Cause (measured: the checks above; the mechanism read in the RTL).** Neither loop had an abort:
jiroa_ctrl left their `busy` unconnected, so after a time-out the sequencer sat in FAIL while the
loop swept on and loaded codes. A restart then reached DESKEW (or OFFSET) with the loop still
running: the loop ignored the new start (it takes one only when idle), and the sequencer took the old
run's done when it came, leaving DESKEW with the old run's codes and flags.

**Fix.** Each loop has an `abort` input (stop at once; no code loaded in that clock; no done) and a
`clear` input (the same, and its flags cleared). jiroa_seq aborts the offset loop when OFFSET is left
any other way than by its done (time-out, skip, start, abort) and the deskew loop likewise, and clears
both on every start taken. It takes a loop's done only while the start it gave in this state stands
(`cal_run`, `dsk_run`). rtl/README.md, "The loops' abort and done".
