"""Waveforms for the tests: as SPICE defines them, for the tests that check a bench's sources
(tests/test_bench_decks.py, tests/test_lane_cost.py), and a 1010 pattern with linear edges for the
characterisation's delay fits (tests/test_characterise.py, tests/test_poor_fit.py)."""
import numpy as np

PS = 1e-12


def pulse_value(t, v1, v2, td, tr, tf, pw, per):
    """A PULSE(V1 V2 TD TR TF PW PER) source's value at time t."""
    if t < td:
        return v1
    x = (t - td) % per
    if x < tr:
        return v1 + (v2 - v1) * x / tr
    if x < tr + pw:
        return v2
    if x < tr + pw + tf:
        return v2 + (v1 - v2) * (x - tr - pw) / tf
    return v1


def square_1010(t, first, high, low, rise_delay=0.0, fall_delay=0.0, edge=40 * PS, ui=500 * PS):
    """1010... from `first` (one bit a UI) on the time points t: each one starts at its bit's start +
    rise_delay and ends at its end + fall_delay, with linear edges of `edge` centred there, so the mid
    level is crossed exactly then."""
    tp, vp = [t[0]], [low]
    for k in range(0, 40, 2):
        a = first + k * ui + rise_delay
        b = first + (k + 1) * ui + fall_delay
        tp += [a - edge / 2, a + edge / 2, b - edge / 2, b + edge / 2]
        vp += [low, high, high, low]
    tp.append(t[-1])
    vp.append(low)
    return np.interp(t, tp, vp)


def uneven(t0, t1, step, seed=1):
    """An uneven time grid like ngspice's: a jittered grid of about `step` from t0 to t1."""
    rng = np.random.default_rng(seed)
    n = int((t1 - t0) / step)
    t = t0 + (np.arange(n) + rng.uniform(0.1, 0.9, n)) * step
    return np.concatenate(([t0], t, [t1]))
