# channel: far-end crosstalk comes from the loss, not from unequal coupling

**What went wrong.** The first generator chose NEXT and FEXT targets separately (-30 and -32 dB from
one neighbour, relative to the through at 1 GHz) and solved for an inductive and a capacitive coupling
coefficient, expecting an inductive-dominated pair (Kl > Kc, as in an inhomogeneous dielectric). The
solver instead returned Kl = 0.033 < Kc = 0.041, and a map of Kl and Kc (computed with that first model, four skin branches) showed that inductive coupling
alone gives much less crosstalk than the same capacitive coupling (Kl = 0.06, Kc = 0: NEXT -38.6 dB;
Kl = 0, Kc = 0.06: NEXT -28.5 dB).

**Cause.** At 1 GHz this line's series impedance is dominated by its resistance and the skin effect's
internal reactance, which do not couple between lines; a mutual inductance acts only on the external
inductance, a third of the series impedance. So in this lossy line the inductive and capacitive
couplings do not cancel at the far end when Kl = Kc, as they would in a lossless stripline, and FEXT is
left over without any inhomogeneity.

**Fix.** The line is a stripline in one dielectric, so the generator sets Kl = Kc = K (a TEM line in a
homogeneous dielectric), with A1-A2 coupled inductively by K^2 (L proportional to the inverse of the
capacitance matrix), and solves K for NEXT = -30 dB alone. FEXT follows from the loss: -33.3 dB
(ngspice, bench `channel`, figure fext_1ghz_db). Both stay inside 25..35 dB below the through.

**How it was seen.** The solved coefficients, then a grid of NEXT and FEXT over Kl and Kc at 1 GHz.
