# fe bench: a decade sweep to 20 GHz has no point on 1 GHz

**Seen:** the first version of benches/fe.sp ran one `ac dec 40 1e6 2e10` for both the pad impedance and
the gain. Its post script (benches/fe_post.py) stopped with "points up to f_max cover [1000000.0,
945611212.73] Hz; need 10000000.0 Hz to 1000000000.0 Hz" ($RUNS/fe/tt, first run), and the row
fe_return_loss was not measured.

**Cause:** ngspice fits a decade sweep's ratio to its stop frequency: `dec 40 1e6 2e10` gives 173 points
at a ratio slightly above 10^(1/40), with 945.6 and 1001.7 MHz around 1 GHz, while `dec 40 1e6 1e9`
ends on 1.000000e9 itself. meas.return_loss_db wants points reaching f_max (within 1e-9), so that it
never reports a worst case over a shorter span than asked.

**Fix:** two sweeps: the pad impedance on `ac dec 40 1e6 1e9` (the grid of the blocks bench's return_loss,
so the figures compare), the gain and its -3 dB frequency on `ac dec 40 1e6 2e10`, where the 1 GHz gain
is interpolated by `meas ... at=1e9`. tests/test_fe_post.py checks that the deck keeps the 1 GHz stop.
