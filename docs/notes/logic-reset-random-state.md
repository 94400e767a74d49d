# Logic benches: a register left out of reset passed both the logic bench and the reset test

**Seen (reported, then measured here on scratch copies, not kept).** The deskew's state register
left out of reset passed the logic bench and the Icarus reset test; with Verilator's random initial
state it overwrote the user's CODEk registers on some seeds (reported: 3 of 6).

**Cause (measured: the runs below; the mechanism read in the RTL and the benches).** The Verilator
bench starts from zeros, which is the state register's reset value, so nothing was left to see.
Icarus starts it at x, and the first clock's `case (st)` sends an x to the default branch, which is
the idle state: the x resolved itself before the reset test's first sample, and the test compared
no register with its reset value and watched no pin after a release, so the second reset in DESKEW
(after which the unreset register kept sweeping) showed only as codes that the test did not check.

**Fix.** (1) The Verilator bench is built with `--x-assign unique --x-initial unique`; the cases
nominal_rr1..3 (seeds 1, 2, 3) and reset_rr4..11 run with `+verilator+rand+reset+2
+verilator+seed+S` and `+reset_words=512`: for 512 word clocks after the release every pin at its
reset code, IDLE, zeros sent, then every register at its reset value. (2) The reset test starts out
of reset with every register at x, asserts reset, and after each of three releases (the first, one
in DESKEW, one in MISSION) asks every register for its reset value and every pin for its reset code
for 64 word clocks. Measured on scratch copies with tb/run_logic.py (tb/README.md, "Registers left
out of reset: what was tried"): the deskew's state register left out of reset fails reset_rr4, 5
and 6 and the reset test (CODE reads off their reset value after the second reset); CODE3's delay
left out of reset fails every random-state case, the reset test (10 unknown output bits, wrong
registers and pins) and regs. A state register whose harmful values are few escapes a random-state
case at most seeds (3 of 11 caught it here: its idle value, the two unused codes and, supposed from
the RTL, the placement states, whose flag code equals the reset code, do nothing visible), so the
reset test's resets from a running bring-up are the deterministic half of the check.
