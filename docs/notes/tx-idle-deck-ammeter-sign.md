# bench: the tx_idle deck's first run read a negative supply charge

**Seen.** The first run of benches/blocks/tx_idle.cir ($RUNS/tx/base_idle_tt, tt) failed in
meas.energy_pj_per_bit: the predrivers' current carried −1.31e−10 C over the mission window.

**Cause (measured).** The deck wrote −i(vipd) and −i(vipu), assuming ngspice's sign for a supply source.
VIPD and VIPU are 0 V ammeters in series from the supply (vdd_d to vpd, vdd_d to vpu): the current that
enters their + node is counted positive, and that is the current drawn from the supply, so the negation
turned it round.

**Fix.** The deck writes i(vipd) and i(vipu) (the measurement's own check, a charge that must be
positive, caught it; the same run then read 0.735 mA idle and 3.192 mA in mission, the design bench's
0.74 and 3.19 mA of docs/notes/tx-idle-supply-step.md).
