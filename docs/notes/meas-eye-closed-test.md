# meas: the first closed-eye test case was open one UI late

**How it was seen.** `tests/test_meas.py::test_eye_closed_everywhere_is_a_figure` first used the synthetic
ISI waveform (level of bit k = a*s_k + c*s_(k-1), see the test file) with c = 120 mV > a = 100 mV and
searched two UI of delay. It expected the flat-part height 2*(a - c) = -40 mV; `meas.eye` returned +40 mV.

**Cause.** The test case, not the measurement. With c > a the previous bit's term dominates the level, so
the waveform carries bit k most clearly during bit k+1: sampled one UI late the eye is open, with height
2*(c - a) = +40 mV. The eye search (max over tau of min(1s) - max(0s)) found that alignment, as it should.

**Fix.** The closed-eye case now searches only the flat part of the aligned bit (p = 200..300 ps after the
boundary), where the height is -40 mV at every delay and the width 0; the same waveform searched over two
UI is kept as a second check that the best delay is found one UI late (height +40 mV).

Run: `python3 -m pytest tests/test_meas.py` (all cases pass). No ngspice was run for this module.
