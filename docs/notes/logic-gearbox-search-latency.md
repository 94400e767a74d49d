# A word clock more in the alignment search moved two trim codes off the model's best

**Seen (measured).** With the gearbox's aligned word registered (`rx_word` from a flop, the search
judging that flop and waiting one word clock after each move of the slip: an extra pipeline stage for
the slow corner's setup, docs/notes/flow-gearbox-align.md), `python3 tb/run_logic.py --no-build --out
$RUNS/logic1` gave failures = 4 over 23 cases: in the cases uniform and dead_codes the checks
bit1_trim_o and bit8_trim_o read "logic index -1, model best -3" (the bench allows one code). Every
other case passed, the user words included (the bench finds the latency, 1..16 word clocks), and the
nominal bring-up took 3,737 word clocks against 3,706. The same bench on the sources before the change
gave failures = 0 ($RUNS/logic0).

**Cause (supposed, not traced).** The search moves the slip at most every other word clock, so ALIVE
ends up to 15 word clocks later and the offset search starts later; the model's seeded noise then
falls on other decisions of the two odd slicers of bits 1 and 8, whose search ends two codes from the
model's best. Nothing in the offset search was changed.

**Fix.** Not a pipeline stage: the search's all-equal test of each slip is made beside the shifter,
which keeps the ports' behaviour word clock for word clock (proven equal by Yosys against the
previous module). With it the logic bench gives every figure and case report as before (failures 0,
$RUNS/logic3). The offset search's sensitivity to its start time on those two slicers stays
as it is; a change of the bring-up's timing elsewhere can show it again.
