# Logic: the deskew abort on leaving DESKEW dropped the last bit's code

**Seen.** In the first run of the repaired logic, the case nominal failed `bit15_dly`: bit 15 ended
on delay code 31 (its last swept code) instead of 14 (the model's best 14); every other bit was right.

**Cause (measured: bit15_dly 31 in that run, and the loop's timing).** jiroa_deskew loads a bit's
chosen code and raises done in the same clock. The new abort on leaving DESKEW fired in that clock
(the state changes when done is taken), and an aborted loop loads no code, so bit 15's chosen code
never reached its register.

**Fix.** jiroa_seq aborts a loop only when its state is left any other way than by its own done
(`cal_abort`, `dsk_abort` exclude the clock of a taken done). The case nominal trains bit 15 to code
14 again, and the codes on the three corner fits equal those of the logic before the repairs.
