# The lane's aggressor-edge count fell from 357 to 319 at tt: the old count held 38 glitches

**Seen (measured).** The lane's `aggressor_edges` (benches/jiroa_bench.py: meas.count_edges of the two
aggressors' near ends, v(ta1) and v(ta2), through 0 V with a 20 mV hysteresis band) read 357 / 319 /
465 at tt / ss / ff on the sources before the front end's current cut, and 319 / 319 / 411 after it
(the CI run of these sources; the front end's design runs $RUNS/fe/lane_C gave the same). The row
(at least 100) is met either way.

**Cause (measured on the written pads).** In the delay cell's lane at tt on the sources before the cut
($RUNS/dly/lane_tt/spec/lane/tt/lane/lane_pads.txt), v(ta2) gives 183 crossings at a 0 V threshold
and 145 at 20 mV or 30 mV; v(ta1) 174 at each. The 38 extra crossings all lie from 147.7 ns to the end
of the run, two every 0.5 ns: there v(ta2) rises once a bit from about -120 mV to +11 mV and falls
back, just over the band's upper edge (measured); that the bumps are the hand-over gap between the two
pumps' drives at each bit boundary (cells/grs_predrv.md) is supposed from their timing, not measured. With the front end at 0.89 mA the
receiver's idle lift is lower (25 mV against 31 mV at tt), those bumps stay under +10 mV, and the count
is 174 + 145 = 319, the same at 0, 20 and 30 mV (the CI run's lane_pads.txt). So 319 is the count of
real edges, and the 357 before was 38 too many.

**Not changed here.** The count's threshold at 0 V sits near the bottom of the near end's levels
(about -90 / +147 mV at tt, tx_near_zero_mv and tx_near_one_mv of the blocks bench), where the
hand-over bumps reach; a threshold at the middle of the aggressor's own settled levels would not see
them. The measurement was left as it is in these sources; its figures above are the record.
