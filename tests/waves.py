"""Waveforms as SPICE defines them, for the tests that check a bench's sources (tests/test_bench_decks.py,
tests/test_lane_cost.py)."""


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
