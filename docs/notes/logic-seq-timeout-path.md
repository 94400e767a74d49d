# Logic: the sequencer's time-out compare sat in front of the next state

**Seen.** Not in a run of this repository: a placement of the logic on sky130hd with ideal clocks and
a 5 % derate gave a worst setup slack of -2.06 ns at ss_100C_1v60 after repair_timing; one of the
long paths went from the sequencer's 16-bit word counter through the time-out compare to the next
state and back into the counter's clear (`wcnt >= to_cur` -> `nxt` -> `entry`, `wcnt`).

**Cause (supposed, from the path's logic; this change was not placed or timed here).** One clock
held a 16-bit mux of the limit by state, a 16-bit magnitude compare, the next-state decode, the
`nxt != state` compare and the 16-bit counter's clear and increment.

**Fix.** jiroa_seq counts down: a 16-bit counter loaded with the state's limit in the state's first
clock (the limit chosen by the registered state) and a flag registered from it (`tz`: the counter
was at 0 or 1). The next state reads the flag alone; the counter's own paths are its decrement and
a 15-input zero test into a flop. A time-out now ends its state TO + 1 word clocks after the state's
first clock (at least 2), and a PRBS check waits 3 word clocks after counting before it judges the
counters (room for a registered error flag in the checkers). The bring-up takes 10 word clocks
more: 23,112 against 23,102 word clocks on the tt fit of the blocks bench, with the same codes at
tt, ss and ff (rtl/README.md, "Time-outs"). The flow's timing of it belongs to the flow's run.
