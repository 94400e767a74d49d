#!/usr/bin/env python3
"""Write the test inputs of tests/test_channel.py (the files tests/cases/channel_*.txt).

    python3 tests/cases/channel_make_cases.py

The known answer: S21 = 2 g exp(-j w T) / (1 + j w tau), a single pole behind a pure delay, whose
response to a piecewise-linear source is known in closed form: the source is a sum of ramps
c_i (t - t_i) u(t - t_i) (c_i its slope changes at its corners t_i), and the pole's response to a unit
ramp is t - tau (1 - exp(-t / tau)). With 50 ohm at both ends the far-end voltage is S21 Vs / 2, so

    v(t) = g sum_i c_i r(t - t_i - T),   r(t) = (t - tau (1 - exp(-t / tau))) u(t).

Each file has the layout that ngspice's wrdata writes with wr_singlescale and wr_vecnames.
"""
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
G, T_DELAY, TAU = 0.45, 150e-12, 40e-12
DF, F_MAX = 100e6, 50e9          # S21 grid: 0..50 GHz, period 1/DF = 10 ns
T_END = 3e-9
# the source: one 500 ps UI with 30 ps edges, 1 V, starting at 100 ps (as benches/channel.sp)
CORNERS = np.array([0.0, 100e-12, 130e-12, 600e-12, 630e-12])
LEVELS = np.array([0.0, 0.0, 1.0, 1.0, 0.0])


def s21(f):
    w = 2 * np.pi * f
    return 2 * G * np.exp(-1j * w * T_DELAY) / (1 + 1j * w * TAU)


def times(seed=3):
    """The source's corners and a jittered grid of about 5 ps, as uneven as ngspice's steps."""
    rng = np.random.default_rng(seed)
    grid = np.arange(0, T_END, 5e-12) + rng.uniform(0, 5e-12, int(round(T_END / 5e-12)))
    return np.unique(np.concatenate((CORNERS, grid[grid < T_END], [T_END])))


def source(t):
    return np.interp(t, CORNERS, LEVELS, right=0.0)


def exact(t):
    slope = np.diff(LEVELS) / np.diff(CORNERS)
    kinks = np.diff(np.concatenate(([0.0], slope, [0.0])))
    v = np.zeros_like(t)
    for ti, ci in zip(CORNERS, kinks):
        u = t - ti - T_DELAY
        v += np.where(u > 0, ci * (u - TAU * (1 - np.exp(-np.clip(u, 0, None) / TAU))), 0.0)
    return G * v


def write(name, header, columns):
    rows = [" " + " ".join(f"{h:<17s}" for h in header)]
    for row in zip(*columns):
        rows.append(" " + " ".join(f"{v: .10e}" for v in row))
    (HERE / name).write_text("\n".join(rows) + "\n")


def main():
    f = np.arange(0, F_MAX + DF / 2, DF)
    h = s21(f)
    write("channel_pole_s21.txt", ["frequency", "s21_pads", "s21_pads"], [f, h.real, h.imag])
    t = times()
    vs, vo = source(t), exact(t)
    write("channel_pole_pulse.txt", ["time", "v(sv)", "v(rv)"], [t, vs, vo])
    write("channel_pole_x2_pulse.txt", ["time", "v(sv)", "v(rv)"], [t, vs, 2 * vo])
    write("channel_pole_neg_pulse.txt", ["time", "v(sv)", "v(rv)"], [t, vs, -vo])
    # two unequal deviations, in both orders: +2 % of the peak at t1 and -5 % at t2, then -5 % at t1
    # and +2 % at t2; the largest is 5 % in both, found at t2 and at t1
    peak = np.max(np.abs(vo))
    i1, i2 = np.searchsorted(t, 400e-12), np.searchsorted(t, 900e-12)
    for name, (d1, d2) in (("a", (0.02, -0.05)), ("b", (-0.05, 0.02))):
        bumped = vo.copy()
        bumped[i1] += d1 * peak
        bumped[i2] += d2 * peak
        write(f"channel_bumps_{name}_pulse.txt", ["time", "v(sv)", "v(rv)"], [t, vs, bumped])
    # garbled and unusable inputs
    ok_s21 = (HERE / "channel_pole_s21.txt").read_text().splitlines()
    ok_pulse = (HERE / "channel_pole_pulse.txt").read_text().splitlines()
    (HERE / "channel_empty.txt").write_text("")
    bad = ok_s21[:40]
    bad[20] = bad[20].replace("e", "x", 1)
    (HERE / "channel_token_s21.txt").write_text("\n".join(bad) + "\n")
    bad = ok_s21[:40]
    bad[25] = " ".join(bad[25].split()[:2])
    (HERE / "channel_short_row_s21.txt").write_text("\n".join(bad) + "\n")
    bad = ok_s21[:40]
    del bad[17]
    (HERE / "channel_uneven_s21.txt").write_text("\n".join(bad) + "\n")
    (HERE / "channel_no_dc_s21.txt").write_text("\n".join([ok_s21[0]] + ok_s21[2:40]) + "\n")
    (HERE / "channel_no_header_s21.txt").write_text("\n".join(ok_s21[1:40]) + "\n")
    bad = ok_pulse[:200]
    bad[120] = " ".join(bad[120].split()[:2] + ["nan"])
    (HERE / "channel_nan_pulse.txt").write_text("\n".join(bad) + "\n")
    # the run stopped before the pulse ended (the source is still at 1 V at the last point)
    (HERE / "channel_cut_pulse.txt").write_text("\n".join(ok_pulse[:60]) + "\n")
    bad = ok_pulse[:200]
    bad[50], bad[51] = bad[51], bad[50]
    (HERE / "channel_backwards_pulse.txt").write_text("\n".join(bad) + "\n")


if __name__ == "__main__":
    main()
