# The package supply's time response rang for ever under the trapezoidal rule

**Seen (measured).** PackageSupply::respond (model/src/supply.cpp) first integrated the elements of
channel/pkg_pdn.spice by the trapezoidal rule at 5 ps. A 1 mA step into GRET (its bump: 30 mohm and
80 pH to the plane) gave +32.03, -31.97, +32.03 ... mV, sample after sample, where the settled answer is
I R = 0.03 mV; a 1 mA step at VDD_TX read -5.3 mV after 200 ns against its 0.035 mV (a unit test
written for it, run by hand before it went into tests/model/test_model.cpp). The first bus run on it
printed a ground bounce of 3.7 V.

**Cause.** The trapezoidal rule is A-stable but not L-stable: an inductor's voltage after a step of the
current forced into it, v(n+1) = -v(n) + (2L/dt)(i(n+1) - i(n)), alternates at the step's Nyquist rate
and never decays. A current source into a node whose only paths are inductive (every die port of the
deck) is exactly that case, and the currents start with a step at t = 0.

**Fix.** The second-order backward difference (Gear 2): a capacitor is 3C/(2dt) beside its history
current, an inductor 2dt/(3L) beside its own. The same steps then settle to I R_dc (0.03 mV, 0.035 mV;
the unit tests hold both), and against ngspice's transient of the deck (tests/test_supply.py, 1 ps,
Gear 2) the model at 2.5 ps is within 0.4 % of each rail's peak-to-peak on VDD_TX and 1.5 % on VSS_TX
(at 5 ps 1.1 % on VDD_TX, measured on the transmitter's pulses alone). The lane bench runs the model at
2.5 ps, the bus run at 5 ps.
