# CI time: the model's bathtubs in a third of the time, bit for bit the same

**Seen (measured).** The blocks bench runs `jiroa_model bathtub` for each of the 16 bits, one after
another, on its corner's fit (benches/jiroa_bench.py, bathtub_figures). In the last CI run before this
change (a clean clone on this 8-core machine, the whole `.ci/run`) the fault rxfe-term-mult's blocks run
at tt took 11.9 minutes, of which its bathtubs took six and a half (the times of the bus log and the last bathtub log). Timed again on
that run's inputs (below), the 16 bathtubs take 46 / 37 / 34 s at tt / ss / ff on the spec check's fits,
but 392 / 322 / 349 s (20 to 30 s a bit) on the faulty front end's fits: the six runs' bathtubs add up
to 1,180 s, about 20 of that CI run's 200 CPU-minutes; after the change 420 s.

**Cause (measured).** `Bathtub::ber_of` sums, at every phase, jitter step and trip-point offset, one term for each point of the interference's distribution
and each of the two bits, each term two `erfc` calls. The distribution has one point on a grid of a tenth
of the noise's sigma over the whole span of the interference, so its size grows with the sum of the
interfering taps: on the faulty front end's fits, whose mismatched far end rings on the package line,
the taps are larger and the distributions several times longer. Most of those points lie so far from the
trip point that their terms are exact zeros in double precision, yet each still cost its two `erfc`
calls. (`perf record` on one bit of the old binary: 52 % of the samples in libm's `erfc`, 34 % in `ber_of`
itself, 9 % in `exp`, 2 % in building the distribution.)

**Fix.** `ber_of` now sums only the run of points whose terms can be nonzero, found by binary search on
the distribution's points (they rise in grid order), model/src/bathtub.cpp:
- a one errs below +-sens; where its input lies more than 39 sigma above +sens its term is at most
  0.5 erfc(27.6), below the smallest double (about 5e-324), so exactly zero;
- a zero's term is 1 - cdf(.); where its input lies more than 12 sigma below -sens, cdf(.) is within
  0.5 erfc(8.5) = 1e-33 of 1 and rounds to 1 (the doubles just below 1 are 1.1e-16 apart), so exactly
  zero.
Every term left out was an exact zero, so every sum, and so every figure and file, is the same to the
last bit.

**And four at a time.** The 16 bathtubs are independent processes of one thread each; the bench now runs
four at once (BATHTUB_JOBS in benches/jiroa_bench.py), which costs the same CPU in less wall time. A
blocks run at tt on these sources ($RUNS/me/blocks_tt, `signoff sim signoff/jiroa.toml blocks --corner
tt -j 2`, load 2 to 3): its bathtubs took 5 s from the bus run's end to the last one's (54 s one after
another in the last CI run), their files the same byte for byte as that CI run's, and every figure the
same but driver_current_dev_pct (4.495 against 4.498, docs/notes/ci-time-blocks-decks.md) and the cost
figures; the whole run 248 s of wall time and 407 CPU s. tests/test_bathtub_margin.py: a bathtub that
fails for one bit fails the bench after all 16 have ended.

**Check (measured).** The old and the new binary on the same inputs (each bit's trained codes from the
run's bus report, its fit, 2 ps jitter, 1 mV noise, BER 1e-12, the bench's own arguments), comparing the
phase bathtub, the voltage bathtub and the printed figures byte for byte:
- the last CI run's spec blocks runs at tt, ss and ff: all 16 bits the same at each corner; the 16
  bathtubs took 46 -> 20 s, 37 -> 18 s and 34 -> 16 s;
- the fault rxfe-term-mult's blocks runs at tt, ss and ff: all 16 bits the same at each corner; the 16
  bathtubs took 392 -> 122 s, 322 -> 142 s and 349 -> 102 s.
(The times are wall seconds of one process each while the machine ran other work beside, 2 to 8 processes;
they compare roughly. One first comparison of a fault bit at tt differed: it ran while the binary was being
rebuilt with deliberately tight cut-offs for the tests below; run again on the rebuilt binary it was the
same.)

**Tests.** tests/model/test_model.cpp, test_bathtub: a one's tail at 30 sigma (BER Q(30)/2, 5e-198) and a
zero's at 6 sigma (Q(6)/2) are still counted. Built in a copy with the one's cut-off at 20 sigma, the
first fails (209 of 210 pass); with the zero's at 4 sigma, the second and four older bathtub tests fail.

**Left as it was.** The zero's side computes 1 - cdf(.), which loses a term below about 1e-16 to rounding
(the one's side reaches 1e-308). A term lost so is under 1.1e-16 and the weights sum to one, so the BER
moves by under 1.1e-16, far below the specification's 1e-12; the far tails of the printed bathtub (below
1e-16 on a zero's side) are not exact. Computing it as cdf(-.) would change those tails, so that change
was not made here, where the aim was the same figures in less time.
