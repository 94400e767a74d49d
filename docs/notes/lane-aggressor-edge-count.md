# The lane's aggressor-edge count: 357 at tt with the front end at 1.10 mA, of which 38 were glitches

**Seen (measured).** The lane's `aggressor_edges` (benches/jiroa_bench.py: meas.count_edges of the two
aggressors' near ends, v(ta1) and v(ta2), through 0 V with a 20 mV hysteresis band) reads 357 / 319 /
465 at tt / ss / ff with the front end at 1.10 mA (the CI run, run G of docs/notes/ci-time-minutes.md)
and read 319 / 319 / 411 with the front end at 0.89 mA (run E and $RUNS/me/m1/lane_C of those sources;
docs/notes/rxfe-current-bandwidth-limit.md), and again 319 / 319 / 411 with the front end at 0.89 mA
in these sources (`signoff sim signoff/jiroa.toml lane --corner C --out $RUNS/lane_C -j 1`). The row
(at least 100) is met either way.

**Cause (measured on the written pads).** In the delay cell's design lane at tt, the circuit of those 1.10 mA sources
($RUNS/dly/lane_tt/spec/lane/tt/lane/lane_pads.txt), v(ta2) gives 183 crossings at a 0 V threshold
and 145 at 20 mV or 30 mV; v(ta1) 174 at each. The 38 extra crossings all lie from 147.7 ns to the end
of the run, two every 0.5 ns: there v(ta2) rises once a bit from about -120 mV to +11 mV and falls
back, just over the band's upper edge (measured); that the bumps are the hand-over gap between the two
pumps' drives at each bit boundary (cells/grs_predrv.md) is supposed from their timing, not measured. With the front end at 0.89 mA the
receiver's idle lift is lower (25 mV against 31 mV at tt), those bumps stay under +10 mV, and the count
is 174 + 145 = 319 at 0 V (175 + 146 at 20 mV) ($RUNS/me/m1/lane_tt, the sources of run E, its lane_pads.txt). So at tt 319 is the count of
real edges, and the 357 of the 1.10 mA sources was 38 too many (the row holds on either).

**Not changed here.** The count's threshold at 0 V sits near the bottom of the near end's levels
(about -90 / +147 mV at tt, tx_near_zero_mv and tx_near_one_mv of the blocks bench), where the
hand-over bumps reach; a threshold at the middle of the aggressor's own settled levels would not see
them. The measurement was left as it is; its figures above are the record.
