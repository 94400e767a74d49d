# tx: the swing's level windows reached into the next run

**Seen.** The first design bench for the pump's far-end swing (runs $RUNS/pump/s1a .. s6_*, a script
that is not committed; the transmitter's schematics, the front end's extraction) read 199.1 / 186.6 / 176.5 mVpp for three designs whose own waveforms,
read again over the corrected windows, give 231.8 / 214.6 / 209.4 mVpp ($RUNS/pump/s6_tt variants m2 and
m1, $RUNS/pump/s2_tt variant d, tt): 14..16 % low. Both runs of each polarity read alike (within 0.25 %
of the swing), so the settling check did not catch it.

**Cause (measured).** Its windows were the 2 ns ending 0.7 ns after a run's last half period at the
transmitter. A bit reaches the far end about 0.4 ns after its half period starts (the drive's
0.16..0.19 ns and the line's 0.23 ns), so the last 0.3 ns of each window held the next run's edge.

**Fix.** The windows end 0.2 ns after the run's last half period (benches/blocks/tx_swing.cir, TX_SWING_WINDOWS
in benches/jiroa_bench.py): the last 2 ns of each run as it reaches RV, before the next run's first edge.
tests/test_bench_decks.py checks that every window lies over the end of a 16-bit run of its polarity and
that the run after it has the other polarity. Every figure in cells/grs_pump.md comes from the corrected
windows; the design variants of runs s1a .. s6_* were compared with each other on the old windows only,
which shifted them all by about the same 15 %.
