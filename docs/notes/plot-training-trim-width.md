# plot_training: the training plot still read 5-bit trim codes after the trim went to 7 bits

**Seen** (measured): `python3 benches/plot_training.py` on the bus run's trace of CI run O at tt
(spec/blocks/tt/bus/trace.txt of that run, the 7-bit trim) stopped with `trim code 96 is not 5 bits`.

**Cause.** benches/plot_training.py decoded a pin code with the 5-bit layout written into it (TRIM4 the
sign, a magnitude mask of 15), and its test held the same constants, so the widening of TRIM_W to 7
(rtl/jiroa_pkg.sv; the slicer's 7-bit DAC, cells/sa_slicer.md) passed `make test` while the plot could
no longer read a trace. Nothing in the sign-off reads this plot, so CI run O was green with it.

**Fix.** The plot takes the width from one constant (TRIM_W = 7, its largest magnitude 63, as
rtl/jiroa_pkg.sv), decodes TRIM6 as the sign, and scales its axis to +-63; tests/test_plot_training.py
checks a positive and a negative 7-bit code, both ends, -0 and +0, the 5-bit sign bit read as a
magnitude bit, and codes outside 0..127 refused. docs/plots/training_trace.png is drawn again from run O.
