"""Tests of benches/characterise.py: the fits and parsers of the blocks' characterisation, on signals
with answers worked out by hand (tight enough to catch a factor of 2, a swapped sign or edge), worst
picks in both orders, and missing or garbled inputs that must fail.
Run: python3 -m pytest tests/test_characterise.py"""

import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import characterise as C  # noqa: E402
from waves import square_1010, uneven  # noqa: E402  (1010 with linear edges; an ngspice-like grid)
from characterise import FitError  # noqa: E402

CASES = ROOT / "tests" / "cases"
PS = 1e-12


# ----------------------------------------------------------------------------------------------------
# Thevenin fit of the driver

def levels_of(e1, e0, r_out, loads):
    return {r: (e1 * r / (r + r_out), e0 * r / (r + r_out)) for r in loads}


def test_thevenin_recovers_a_true_source():
    vs, asym, r_out = 1.2, 0.03, 700.0
    lv = levels_of(vs + asym, -vs + asym, r_out, (50.0, 100.0, 25.0))
    th = C.thevenin_fit(lv, 50.0, 100.0, 25.0)
    assert th.vs_v == pytest.approx(vs, rel=1e-9)
    assert th.asym_v == pytest.approx(asym, rel=1e-9)
    assert th.r_out_ohm == pytest.approx(r_out, rel=1e-9)
    assert th.r_out_one_ohm == pytest.approx(r_out, rel=1e-9)
    assert th.r_out_zero_ohm == pytest.approx(r_out, rel=1e-9)
    assert th.fit_err_pct < 1e-9 and th.check_err_pct < 1e-9


def test_thevenin_negative_asymmetry_keeps_its_sign():
    lv = levels_of(1.0 - 0.05, -1.0 - 0.05, 400.0, (50.0, 100.0, 25.0))
    th = C.thevenin_fit(lv, 50.0, 100.0, 25.0)
    assert th.asym_v == pytest.approx(-0.05, rel=1e-9)
    assert th.vs_v == pytest.approx(1.0, rel=1e-9)


def test_thevenin_current_source_takes_the_floor_plus_the_resolution():
    # a current source: the levels double with the load (ratio 2 and a hair past it, as measured)
    loads = (50.0, 100.0, 25.0)
    i = 0.2e-3
    lv = {r: (i * r, -i * r) for r in loads}
    lv[100.0] = (lv[100.0][0] * 1.0017, lv[100.0][1] * 1.0017)
    with pytest.raises(C.FitError):
        C.thevenin_fit(lv, *loads)                      # no floor given: no finite output resistance
    th = C.thevenin_fit(lv, *loads, r_floor_ohm=25e3, settled_pct=1.0)
    assert th.current_source
    # 1 % of the ratio 2 resolves 4.9 kohm at 50 / 100 ohm: R_out = 25 k + 4.9 k
    assert th.r_out_ohm == pytest.approx(25e3 + 4900.0, rel=1e-9)
    # the source behind it gives the measured line current into 50 ohm
    assert (th.vs_v + th.asym_v) / (50 + th.r_out_ohm) == pytest.approx(i, rel=1e-9)
    # a source that is not a current source is fitted as before, floor or not
    th2 = C.thevenin_fit(levels_of(1.2, -1.2, 700.0, loads), *loads, r_floor_ohm=333.0)
    assert not th2.current_source and th2.r_out_ohm == pytest.approx(700.0, rel=1e-9)


def test_thevenin_holds_the_line_levels_and_reports_the_misfit():
    # ones behind 300 ohm, zeros behind 2 kohm: one resistance can't give both at 100 ohm
    loads = (50.0, 100.0, 25.0)
    ones = levels_of(1.0, -1.0, 300.0, loads)
    zeros = levels_of(1.0, -1.0, 2000.0, loads)
    lv = {r: (ones[r][0], zeros[r][1] * 1.5) for r in loads}
    th = C.thevenin_fit(lv, *loads)
    assert th.r_out_one_ohm == pytest.approx(300.0, rel=1e-9)
    assert th.r_out_zero_ohm == pytest.approx(2000.0, rel=1e-9)
    assert 300.0 < th.r_out_ohm < 2000.0
    # the levels into the line's 50 ohm are held exactly
    assert (th.vs_v + th.asym_v) * 50 / (50 + th.r_out_ohm) == pytest.approx(lv[50.0][0], rel=1e-12)
    assert (-th.vs_v + th.asym_v) * 50 / (50 + th.r_out_ohm) == pytest.approx(lv[50.0][1], rel=1e-12)
    assert th.fit_err_pct > 1.0 and th.check_err_pct > 0.5


def worst_of_fit(one_scale, zero_scale):
    loads = (50.0, 100.0, 25.0)
    lv = levels_of(1.0, -1.0, 600.0, loads)
    lv[100.0] = (lv[100.0][0] * one_scale, lv[100.0][1] * zero_scale)
    return C.thevenin_fit(lv, *loads)


def test_thevenin_error_is_the_worse_polarity_in_both_orders():
    a = worst_of_fit(1.04, 1.00)
    b = worst_of_fit(1.00, 1.04)
    # the same misfit on either polarity reports the same worst error
    assert a.fit_err_pct == pytest.approx(b.fit_err_pct, rel=1e-9)
    c = worst_of_fit(1.04, 1.01)
    d = worst_of_fit(1.01, 1.04)
    assert c.fit_err_pct == pytest.approx(d.fit_err_pct, rel=1e-9)
    assert c.fit_err_pct > worst_of_fit(1.01, 1.01).fit_err_pct


@pytest.mark.parametrize("bad", [
    {50.0: (0.1, -0.1), 100.0: (0.1, -0.1), 25.0: (0.05, -0.05)},        # no change with the load: R = 0
    {50.0: (0.1, -0.1), 100.0: (0.25, -0.25), 25.0: (0.05, -0.05)},      # more than doubles: R < 0
    {50.0: (-0.1, 0.1), 100.0: (-0.18, 0.18), 25.0: (-0.05, 0.05)},      # polarity swapped
    {50.0: (0.1, -0.1), 100.0: (0.18, -0.18)},                            # the check load missing
    {50.0: (float("nan"), -0.1), 100.0: (0.18, -0.18), 25.0: (0.05, -0.05)},
])
def test_thevenin_refuses_what_is_no_source(bad):
    with pytest.raises(FitError):
        C.thevenin_fit(bad, 50.0, 100.0, 25.0)


# ----------------------------------------------------------------------------------------------------
# The source rebuilt behind the output resistance, and the drives' shape

def rc_response(t, e, r_load, r_out, c):
    """The line v(t) that e(t) behind r_out makes into r_load || c (fine Euler steps, then sampled)."""
    tf = np.arange(t[0], t[-1], 0.01 * PS)
    ef = np.interp(tf, t, e)
    g = 1 / r_out + 1 / r_load
    v = np.empty_like(tf)
    v[0] = ef[0] / r_out / g
    dt = tf[1] - tf[0]
    for i in range(1, tf.size):
        v[i] = v[i - 1] + dt * (ef[i - 1] / r_out - g * v[i - 1]) / c
    return np.interp(t, tf, v)


def test_rebuilt_source_is_the_same_from_any_load():
    t = uneven(0, 600 * PS, 0.5 * PS)
    e = np.interp(t, [0, 200 * PS, 300 * PS, 600 * PS], [-1.0, -1.0, 1.2, 1.2])
    for r_load, c in ((50.0, 200e-15), (100.0, 400e-15)):
        v = rc_response(t, e, r_load, 600.0, c)
        i = (e - v) / 600.0
        assert np.max(np.abs(C.rebuilt_source(t, v, i, 600.0) - e)) < 1e-9
    # the wrong source resistance (a factor of 2) does not give the source back
    v = rc_response(t, e, 50.0, 600.0, 200e-15)
    assert np.max(np.abs(C.rebuilt_source(t, v, (e - v) / 600.0, 300.0) - e)) > 0.4


@pytest.mark.parametrize("bad", ["nan", "short", "back", "r0"])
def test_rebuilt_source_refuses(bad):
    t = np.linspace(0, 1e-9, 50)
    v, i = np.zeros_like(t), np.zeros_like(t)
    if bad == "nan":
        v[3] = np.nan
    elif bad == "short":
        i = i[:-1]
    elif bad == "back":
        t = t[::-1]
    with pytest.raises(FitError):
        C.rebuilt_source(t, v, i, 0.0 if bad == "r0" else 600.0)


T_CK0 = 0.52e-9
UI = 500 * PS


def synthetic_drives(delay, width, edge, edge_end, one, zero, bump=0.0, step=1 * PS, seed=1):
    """The drv_levels.cir pattern's source as the model's Driver makes it (on an uneven grid), with an
    optional overshoot bump at the start of every drive (what the fit must average, not follow)."""
    t = uneven(0.0, 25.05e-9, step, seed)
    starts = [T_CK0 + h * UI for h in range(len(C.DRV_BITS))]
    e = C.drive_train(t, starts, C.DRV_BITS, one, zero, delay, width, edge, edge_end)
    if bump:
        for s0, b in zip(starts, C.DRV_BITS):
            e += bump * (one if b else zero) * np.exp(-0.5 * ((t - s0 - delay - 60 * PS) / (15 * PS)) ** 2)
    return t, e, starts


def test_drive_train_known_values():
    t = np.array([T_CK0 + 200 * PS, T_CK0 + 400 * PS, T_CK0 + 550 * PS, T_CK0 + 700 * PS, T_CK0 + 960 * PS])
    starts = [T_CK0, T_CK0 + UI]
    e = C.drive_train(t, starts, [1, 0], 1.5, -1.4, 100 * PS, 400 * PS, 60 * PS, 60 * PS)
    # leading 50 % of bit 0 at T_CK0 + 100 ps, trailing at + 500 ps; bit 1 from T_CK0 + 600 ps to 1000 ps
    assert e == pytest.approx([1.5, 1.5, 0.0, -1.4, -1.4], abs=1e-12)
    t = np.array([T_CK0 + 100 * PS, T_CK0 + 500 * PS, T_CK0 + 600 * PS])
    assert C.drive_train(t, starts, [1, 1], 1.5, -1.4, 100 * PS, 400 * PS, 60 * PS, 60 * PS) == \
        pytest.approx([0.75, 0.75, 0.75])
    # a slow start and a fast end: 10 ps after the leading 50 % point the start (ramp 100 ps) is at 0.6,
    # 10 ps before the trailing one the end (ramp 50 ps) at 0.7
    t = np.array([T_CK0 + 110 * PS, T_CK0 + 490 * PS])
    assert C.drive_train(t, starts[:1], [1], 1.0, -1.0, 100 * PS, 400 * PS, 80 * PS, 40 * PS) == \
        pytest.approx([0.6, 0.7], abs=1e-9)
    # the area of one drive is level x width, whatever the edges
    tf = np.arange(0, 3e-9, 0.1 * PS)
    for edge, edge_end in ((30 * PS, 30 * PS), (120 * PS, 40 * PS)):
        area = np.trapezoid(C.drive_train(tf, [T_CK0], [1], 1.0, -1.0, 100 * PS, 400 * PS, edge, edge_end), tf)
        assert area == pytest.approx(400 * PS, rel=1e-4)


@pytest.mark.parametrize("delay,width,edge,edge_end", [
    (205 * PS, 400 * PS, 90 * PS, 40 * PS), (205 * PS, 400 * PS, 40 * PS, 90 * PS),
    (150 * PS, 200 * PS, 40 * PS, 40 * PS), (250 * PS, 500 * PS, 110 * PS, 110 * PS)])
def test_drive_fit_recovers_a_known_drive(delay, width, edge, edge_end):
    one, zero = 1.45, -1.41
    t, e, starts = synthetic_drives(delay, width, edge, edge_end, one, zero)
    means = C.run_means(t, e, "synthetic")
    assert means[0] == pytest.approx(one * width / UI, rel=1e-3)     # a run's mean is level x width / UI
    fit = C.fit_drive_pulses(t, e, starts, C.DRV_BITS, means, UI, *C.DRV_FIT)
    assert fit.delay_s == pytest.approx(delay, abs=0.5 * PS)
    assert fit.width_s == pytest.approx(width, abs=0.5 * PS)
    assert fit.edge_s == pytest.approx(edge, abs=1.0 * PS)
    assert fit.edge_end_s == pytest.approx(edge_end, abs=1.0 * PS)
    assert fit.level_one_v == pytest.approx(one, rel=3e-3)
    assert fit.level_zero_v == pytest.approx(zero, rel=3e-3)
    assert fit.rms_rel < 0.01


def test_drive_fit_keeps_the_runs_mean_under_a_bump():
    one, zero = 1.45, -1.41
    t, e, starts = synthetic_drives(205 * PS, 400 * PS, 60 * PS, 60 * PS, one, zero, bump=0.15)
    means = C.run_means(t, e, "synthetic")
    fit = C.fit_drive_pulses(t, e, starts, C.DRV_BITS, means, UI, *C.DRV_FIT)
    # the drive's area is the measured run's, bump included
    assert fit.level_one_v * fit.width_s / UI == pytest.approx(means[0], rel=1e-9)
    assert fit.level_zero_v * fit.width_s / UI == pytest.approx(means[1], rel=1e-9)
    assert fit.width_s == pytest.approx(400 * PS, abs=15 * PS)
    assert fit.delay_s == pytest.approx(205 * PS, abs=15 * PS)
    assert fit.rms_rel > 0.01


def test_drive_fit_of_a_negative_asymmetry_keeps_its_sign():
    t, e, starts = synthetic_drives(205 * PS, 400 * PS, 60 * PS, 60 * PS, 1.40, -1.46)
    fit = C.fit_drive_pulses(t, e, starts, C.DRV_BITS, C.run_means(t, e, "synthetic"), UI, *C.DRV_FIT)
    assert (fit.level_one_v + fit.level_zero_v) / 2 == pytest.approx(-0.03, abs=0.002)


@pytest.mark.parametrize("bad", ["swapped", "bits", "window", "nan", "bit2"])
def test_drive_fit_refuses(bad):
    t, e, starts = synthetic_drives(205 * PS, 400 * PS, 60 * PS, 60 * PS, 1.45, -1.41, step=4 * PS)
    means = C.run_means(t, e, "synthetic")
    bits, window = list(C.DRV_BITS), C.DRV_FIT
    if bad == "swapped":
        means = (means[1], means[0])          # a one negative: the sign is wrong
    elif bad == "bits":
        bits = bits[:-1]
    elif bad == "window":
        window = (6e-9, 30e-9)
    elif bad == "nan":
        e = e.copy()
        e[100] = np.nan
    elif bad == "bit2":
        bits[3] = 2
    with pytest.raises(FitError):
        C.fit_drive_pulses(t, e, starts, bits, means, UI, *window)


def test_run_means_settled_or_not():
    t = uneven(0.0, 25.05e-9, 5 * PS)
    levels = np.where((t > 9e-9) & (t < 13e-9) | (t > 17.5e-9) & (t < 21.5e-9), 1.0, -1.0)
    assert C.run_means(t, levels, "steady") == pytest.approx((1.0, -1.0), rel=1e-9)
    creeping = levels + 0.02 * t / 25e-9           # 1.2 % of creep over the run: not settled
    with pytest.raises(FitError, match="differ"):
        C.run_means(t, creeping, "creeping")
    one, zero = C.run_means(t, creeping, "creeping", None)
    assert one == pytest.approx(1.0 + 0.02 * np.mean([11.52, 20.02]) / 25, abs=1e-4)


def test_clock_starts_of_ideal_phases():
    # drv_levels.cir's sources: PULSE(0 vdd 0.5n 40p 40p 460p 1n) and its complement
    t = np.arange(0, 26e-9, 2 * PS)
    ph = np.mod(t - 0.5e-9, 1e-9)
    ck = 1.8 * np.clip(np.minimum(ph / (40 * PS), (540 * PS - ph) / (40 * PS)), 0, 1) * (t >= 0.5e-9)
    ckb = 1.8 - ck
    starts = C.clock_starts(t, ck, ckb, 1.8, 49)
    expected = [T_CK0 + h * UI for h in range(49)]
    assert np.max(np.abs(np.array(starts) - expected)) < 2 * PS
    with pytest.raises(FitError):
        C.clock_starts(t, ck, ck, 1.8, 49)     # CKB never rises where pump B's edges are


# ----------------------------------------------------------------------------------------------------
# Front end: delayed single pole

def pole_step(t, t0, ramp, amp, gain, tau, delay, offset):
    """Exact output of offset + gain * single pole (tau) of a linear ramp of `amp` over [t0, t0+ramp],
    delayed by `delay`."""
    def unit(s):                       # response to a unit-slope ramp starting at s = 0
        s = np.maximum(s, 0)
        return s - tau * (1 - np.exp(-s / tau))
    u = (t - delay) - t0
    return offset + gain * amp / ramp * (unit(u) - unit(u - ramp))


def ramp_input(t, t0, ramp, amp, base):
    return base + amp * np.clip((t - t0) / ramp, 0, 1)


@pytest.mark.parametrize("gain,pole,delay", [(5.0, 3.5e9, 6 * PS), (-2.0, 1.0e9, 0.0), (5.0, 7.0e9, 20 * PS)])
def test_delayed_pole_is_recovered(gain, pole, delay):
    t = uneven(0, 1.2e-9, 0.7 * PS, seed=3)
    tau = 1 / (2 * math.pi * pole)
    x = ramp_input(t, 0.3e-9, 20 * PS, 0.02, 0.005)
    y = pole_step(t, 0.3e-9, 20 * PS, 0.02, gain, tau, delay, -0.13)
    fit = C.fit_delayed_pole(t, x, y, 0.2e-9, 1.15e-9)
    assert fit.gain == pytest.approx(gain, rel=2e-3)
    assert fit.pole_hz == pytest.approx(pole, rel=1e-2)
    assert fit.delay_s == pytest.approx(delay, abs=0.3 * PS)
    assert fit.offset == pytest.approx(-0.13, abs=1e-3)
    assert fit.rms_rel < 2e-3


def test_delayed_pole_tells_pole_from_delay():
    # the same 63 % time made by a pole alone and by half the pole's time constant plus a delay
    t = uneven(0, 1.2e-9, 0.7 * PS, seed=4)
    x = ramp_input(t, 0.3e-9, 20 * PS, 0.02, 0.0)
    a = C.fit_delayed_pole(t, x, pole_step(t, 0.3e-9, 20 * PS, 0.02, 5.0, 40 * PS, 0.0, 0.0), 0.2e-9, 1.15e-9)
    b = C.fit_delayed_pole(t, x, pole_step(t, 0.3e-9, 20 * PS, 0.02, 5.0, 20 * PS, 20 * PS, 0.0), 0.2e-9, 1.15e-9)
    assert a.pole_hz == pytest.approx(1 / (2 * math.pi * 40 * PS), rel=1e-2) and a.delay_s < 0.5 * PS
    assert b.pole_hz == pytest.approx(1 / (2 * math.pi * 20 * PS), rel=1e-2)
    assert b.delay_s == pytest.approx(20 * PS, abs=0.5 * PS)


def test_delayed_pole_fails_on_bad_input():
    t = uneven(0, 1.2e-9, 1 * PS)
    x = ramp_input(t, 0.3e-9, 20 * PS, 0.02, 0.0)
    y = pole_step(t, 0.3e-9, 20 * PS, 0.02, 5.0, 40 * PS, 0.0, 0.0)
    with pytest.raises(FitError):
        C.fit_delayed_pole(t, np.zeros_like(t), y, 0.2e-9, 1.1e-9)        # the input does not move
    bad = y.copy()
    bad[100] = np.nan
    with pytest.raises(FitError):
        C.fit_delayed_pole(t, x, bad, 0.2e-9, 1.1e-9)
    with pytest.raises(FitError):
        C.fit_delayed_pole(t, x, y, 0.2e-9, 2e-9)                         # window past the end
    with pytest.raises(FitError):
        C.fit_delayed_pole(t[:10], x[:10], y[:10], 0, 5 * PS)


def test_pole_check_of_its_own_model():
    fit = C.PoleFit(5.0, 3.5e9, 0.0, 0.0, 0.0)
    f = np.geomspace(1e7, 2e10, 120)
    h = 5.0 / (1 + 1j * f / 3.5e9)
    chk = C.pole_check(f, h, fit, 2e9)
    assert chk.err_pct < 1e-9
    assert chk.f3db_hz == pytest.approx(3.5e9, rel=5e-3)
    assert chk.gain_dc == pytest.approx(5.0, rel=1e-5)
    # twice the pole in the data: a large error
    assert C.pole_check(f, 5.0 / (1 + 1j * f / 7e9), fit, 2e9).err_pct > 10
    with pytest.raises(FitError):
        C.pole_check(f, np.full(f.size, 5.0 + 0j), fit, 2e9)                # never falls 3 dB


def test_input_admittance():
    f = np.geomspace(1e6, 1e9, 121)
    w = 2 * math.pi * f
    z = 1 / (1 / 50.2 + 1j * w * 246e-15)
    adm = C.input_admittance(f, z, 200e-15, 1e9)
    assert adm.rin_ohm == pytest.approx(50.2, rel=1e-9)
    assert adm.cin_f == pytest.approx(46e-15, rel=1e-6)
    assert adm.err_pct < 1e-9
    # the pad left in the data but not in the call: the capacitance comes out 200 fF larger
    assert C.input_admittance(f, z, 0.0, 1e9).cin_f == pytest.approx(246e-15, rel=1e-6)
    with pytest.raises(FitError):
        C.input_admittance(f[:60], z[:60], 200e-15, 1e9)                  # does not reach 1 GHz
    bad = z.copy()
    bad[5] = 0
    with pytest.raises(FitError):
        C.input_admittance(f, bad, 200e-15, 1e9)


# ----------------------------------------------------------------------------------------------------
# Slicer: bisection trials

def bisect_trials(trip, lo, hi, tol, key=0, ref=6.7e-10):
    """The trials a bisection makes on a decision with a known trip point (1 above it)."""
    out = [(key, lo, int(lo > trip), ref), (key, hi, int(hi > trip), ref)]
    while hi - lo > tol:
        mid = (lo + hi) / 2
        dec = int(mid > trip)
        out.append((key, mid, dec, ref))
        if dec:
            hi = mid
        else:
            lo = mid
    return out


def test_bracket_of_a_known_trip():
    tr = [(v, o) for _, v, o, _ in bisect_trials(3.21e-3, -16e-3, 16e-3, 0.05e-3)]
    b = C.bracket(tr, 0.05e-3)
    assert b.middle == pytest.approx(3.21e-3, abs=0.025e-3)
    assert b.lo < 3.21e-3 < b.hi


def test_bracket_orientation():
    # decision 1 for values below the switch (a step that comes early)
    tr = [(1.0, 1), (2.0, 1), (2.5, 0), (4.0, 0)]
    assert C.bracket(tr, 1.0, ones_above=False).middle == pytest.approx(2.25)
    with pytest.raises(FitError):
        C.bracket(tr, 1.0, ones_above=True)                                  # contradicts


@pytest.mark.parametrize("trials", [
    [],
    [(1.0, 1), (2.0, 1)],                   # only ones
    [(1.0, 0), (2.0, 0)],                   # only zeros
    [(1.0, 0), (1.5, 1), (1.7, 0), (2.0, 1)],   # not monotonic
])
def test_bracket_fails(trials):
    with pytest.raises(FitError):
        C.bracket(trials, 10.0)


def test_bracket_too_wide_fails():
    with pytest.raises(FitError):
        C.bracket([(0.0, 0), (1.0, 1)], 0.5)


def test_trim_trips_from_a_known_trim():
    trials = []
    truth = {s: 1e-5 + 1.2e-3 * s - 0.004e-3 * s * abs(s) for s in range(-63, 64)}
    for s, trip in truth.items():
        if s == 0:
            trials += bisect_trials(trip, -16e-3, 16e-3, 0.5e-6, key=0)
        else:
            trials += bisect_trials(trip, trip - 0.7e-3, trip + 0.8e-3, 0.1e-3, key=s)
    trips = C.trim_trips(trials, 0.5e-6, 0.1e-3)
    for s in range(-63, 64):
        assert trips[s] == pytest.approx(truth[s], abs=0.05e-3 if s else 0.25e-6)


def test_trim_trips_missing_or_extra_index_fails():
    trials = []
    for s in range(-63, 64):
        trials += bisect_trials(1e-3 * s, 1e-3 * s - 1e-3, 1e-3 * s + 1e-3, 0.1e-3, key=s)
    with pytest.raises(FitError):
        C.trim_trips([t for t in trials if t[0] != 7], 0.1e-3, 0.1e-3)
    with pytest.raises(FitError):
        C.trim_trips(trials + [(64, 0.0, 0, 0.0), (64, 1.0, 1, 0.0)], 0.1e-3, 0.1e-3)


# ---- the rows trim_range and trim_step (trim_figures) and the front end's DC gain (fe_dc_gain)

def table(step, bend=0.0, m=63, offset=0.0):
    """A trim table: trip(s) = offset + step x s - bend x s x |s| (V)."""
    return {s: offset + step * s - bend * s * abs(s) for s in range(-m, m + 1)}


def test_trim_figures_known_answer():
    # 1.0 mV a step at the slicer less a bend: reach 63 x 1.0 - 63^2 x 0.005 = 43.155 mV either side; the
    # largest step is the first (1.0 - 0.005 mV); a gain of 5 takes both to the pad (a factor 2 or a gain
    # taken the wrong way round moves them by 2 or 25)
    t = table(1.0e-3, 0.005e-3)
    f = C.trim_figures({("e", 1): t}, 5.0)
    assert f.range_v == pytest.approx(43.155e-3 / 5, rel=1e-9)
    assert f.step_v == pytest.approx(0.995e-3 / 5, rel=1e-9)
    assert f.nonmonotonic == 0
    # an offset of the whole table moves neither
    f2 = C.trim_figures({("e", 1): table(1.0e-3, 0.005e-3, offset=3e-3)}, 5.0)
    assert (f2.range_v, f2.step_v) == pytest.approx((f.range_v, f.step_v), rel=1e-9)


def test_trim_figures_worst_of_slicers_and_common_modes_in_both_orders():
    small, wide = table(0.8e-3), table(1.3e-3)
    for trips in ({("e", 0): small, ("o", 2): wide}, {("o", 2): small, ("e", 0): wide}):
        f = C.trim_figures(trips, 4.0)
        # the reach of the smaller trim, the step of the wider one: each from its own slicer
        assert f.range_v == pytest.approx(63 * 0.8e-3 / 4.0, rel=1e-9)
        assert f.step_v == pytest.approx(1.3e-3 / 4.0, rel=1e-9)
        assert f.range_at[:2] == [k for k, v in trips.items() if v is small][0]
        assert f.step_at[:2] == [k for k, v in trips.items() if v is wide][0]
    # the reach is the smaller side's: a table lifted on one side only
    lop = table(1.0e-3)
    for s in range(1, 64):
        lop[s] += 0.01e-3 * s
    f = C.trim_figures({("e", 1): lop}, 1.0)
    assert f.range_v == pytest.approx(63e-3, rel=1e-9) and f.range_at[2] == "below"
    lop2 = {s: -lop[-s] for s in lop}      # the same table mirrored: now the smaller side is above
    assert C.trim_figures({("e", 1): lop2}, 1.0).range_at[2] == "above"


def test_trim_figures_refuses_a_swapped_sign_and_bad_input():
    t = table(1.0e-3)
    with pytest.raises(FitError, match="swapped"):
        C.trim_figures({("e", 1): {s: -v for s, v in t.items()}}, 5.0)
    with pytest.raises(FitError):
        C.trim_figures({("e", 1): {s: v for s, v in t.items() if s != 17}}, 5.0)      # an index missing
    with pytest.raises(FitError):
        C.trim_figures({("e", 1): t, ("o", 1): dict(t) | {5: float("nan")}}, 5.0)      # a trip not a number
    for gain in (0.0, -5.0, float("nan"), float("inf"), None):
        with pytest.raises(FitError):
            C.trim_figures({("e", 1): t}, gain)
    with pytest.raises(FitError):
        C.trim_figures({}, 5.0)


def test_trim_figures_counts_a_step_that_falls():
    t = table(1.0e-3)
    t[10] = t[11] + 0.2e-3          # index 10 above 11: the step 10 -> 11 falls, 9 -> 10 is 2.2 mV
    f = C.trim_figures({("e", 1): t}, 1.0)
    assert f.nonmonotonic == 1 and f.step_v == pytest.approx(2.2e-3, rel=1e-9) and f.step_at[2] == 9


def test_fe_dc_gain_known_and_garbled():
    # two points: the pad at +1.0 and -1.0 mV, the outputs' difference at +5.2 and -5.0 mV: gain 5.1
    assert C.fe_dc_gain("x\nfe_dc_points = 1.0e-3 5.2e-3 -1.0e-3 -5.0e-3\n") == pytest.approx(5.1, rel=1e-12)
    for text in ("", "fe_dc_points = 1e-3 5e-3 -1e-3\n", "fe_dc_points = 1e-3 5e-3 -1e-3 abc\n",
                 "fe_dc_points = 1e-3 5e-3 -1e-3 -5e-3\nfe_dc_points = 1e-3 5e-3 -1e-3 -5e-3\n",
                 "fe_dc_points = 1e-3 5e-3 1e-3 -5e-3\n",             # the pad did not move
                 "fe_dc_points = 1e-3 -5e-3 -1e-3 5e-3\n",            # a gain of the wrong sign
                 "fe_dc_points = 1e-3 nan -1e-3 -5e-3\n"):
        with pytest.raises(FitError):
            C.fe_dc_gain(text)


def test_trim_log_of_the_7bit_deck_parses():
    # a run of the committed deck (tt): both slicers, every index, the searches e0, e1, o1, o2
    text = (CASES / "char_slc_trim7_tt.txt").read_text()
    gain = C.fe_dc_gain(text)
    assert 4.5 < gain < 5.5
    every = {}
    for x, c in C.SLC_TRIM_RUNS:
        trips = C.trim_trips(C.parse_trials(text, f"trim{x}{c}"), C.SLC_TOL_ZERO if c == 1 else C.SLC_TOL_ZERO_CM,
                             C.SLC_TOL_CODE)
        # TRIM6 = 1 (s > 0) moves the trip point positive, monotonically (docs/interfaces.md)
        assert all(trips[s + 1] > trips[s] for s in range(-63, 63))
        every[(x, c)] = trips
    f = C.trim_figures(every, gain)
    # the figures of that run (trim_range_mv = 18, trim_step_mv = 0.5765): the reach below the front
    # end's common mode, the largest step above it
    assert f.range_v == pytest.approx(18.0e-3, abs=0.01e-3) and f.range_at[1] == 0
    assert f.step_v == pytest.approx(0.5765e-3, abs=0.001e-3) and f.step_at[1] == 2
    assert f.nonmonotonic == 0


def test_trim_log_of_a_run_parses():
    text = (CASES / "char_slc_trim_tt.txt").read_text()
    trials = C.parse_trials(text, "trim")
    trips = C.trim_trips(trials, C.SLC_TOL_ZERO, 0.1e-3, m=15)   # a log of the 5-bit trim's deck
    assert abs(trips[0]) < 0.1e-3
    # TRIM4 = 1 (s > 0) moves the trip point positive, monotonically (docs/interfaces.md)
    assert all(trips[s + 1] > trips[s] for s in range(-15, 15))
    assert trips[15] > 40e-3 and trips[-15] < -40e-3


@pytest.mark.parametrize("line", [
    "trial trim 3 0.004 2 6.7E-10",         # outcome not 0/1
    "trial trim 3 abc 1 6.7E-10",           # not a number
    "trial trim 3 0.004 1",                 # a field missing
    "trial trim 3 nan 1 6.7E-10",
])
def test_garbled_trial_fails(line):
    text = "trial trim 0 0.001 1 6.7E-10\n" + line + "\n"
    with pytest.raises(FitError):
        C.parse_trials(text, "trim")


def test_no_trial_fails():
    with pytest.raises(FitError):
        C.parse_trials("Note: nothing\ntrim_trials = 0\n", "trim")
    with pytest.raises(FitError):
        C.parse_trials("trial trim 0 0.001 1 6.7E-10\n", "aperture")


def aperture_trials(quantiles, tclk=3.14e-10, moved=0.0):
    out = []
    for i, (p, tq) in enumerate(quantiles.items()):
        for v, o, _ in [(t, d, r) for _, t, d, r in bisect_trials(tq, tclk - 150 * PS, tclk + 150 * PS, 1 * PS)]:
            # decision 1 for a step before the quantile
            out.append((p, v, 1 - o, tclk + (moved if i == 2 else 0.0)))
    return out


def test_aperture_of_a_known_window():
    tclk = 3.14e-10
    q = {0.1: tclk + 17 * PS, 0.5: tclk + 31 * PS, 0.9: tclk + 46 * PS}
    ap = C.aperture(aperture_trials(q, tclk), 1 * PS)
    assert ap.instant_s == pytest.approx(31 * PS, abs=0.5 * PS)
    assert ap.width_s == pytest.approx(29 * PS, abs=1 * PS)


def test_aperture_swapped_window_fails():
    tclk = 3.14e-10
    q = {0.1: tclk + 46 * PS, 0.5: tclk + 31 * PS, 0.9: tclk + 17 * PS}
    with pytest.raises(FitError):
        C.aperture(aperture_trials(q, tclk), 1 * PS)


def test_aperture_moving_clock_or_missing_share_fails():
    tclk = 3.14e-10
    q = {0.1: tclk + 17 * PS, 0.5: tclk + 31 * PS, 0.9: tclk + 46 * PS}
    with pytest.raises(FitError):
        C.aperture(aperture_trials(q, tclk, moved=5 * PS), 1 * PS)
    with pytest.raises(FitError):
        C.aperture([t for t in aperture_trials(q, tclk) if t[0] != 0.9], 1 * PS)


def sens_trials(limit_pos, limit_neg, floor=1e-6):
    out = []
    for sign, limit in ((1, limit_pos), (-1, limit_neg)):
        lo, hi = math.log10(floor), -2.0
        out.append((sign, 10 ** hi, 1, 1.8e-9))
        out.append((sign, 10 ** lo, int(10 ** lo >= limit), 1.8e-9))
        if 10 ** lo < limit:
            while hi - lo > 0.05:
                mid = (lo + hi) / 2
                res = int(10 ** mid >= limit)
                out.append((sign, 10 ** mid, res, 1.8e-9))
                if res:
                    hi = mid
                else:
                    lo = mid
    return out


def test_sensitivity_is_the_worse_sign_in_both_orders():
    a = C.sensitivity(sens_trials(1e-5, 3e-5), 1e-6)
    b = C.sensitivity(sens_trials(3e-5, 1e-5), 1e-6)
    for s in (a, b):
        assert s.sens_v == pytest.approx(3e-5, rel=0.13)
        assert s.sens_v >= 3e-5 and not s.at_floor


def test_sensitivity_at_the_floor_is_flagged():
    s = C.sensitivity(sens_trials(1e-7, 1e-7), 1e-6)
    assert s.sens_v == pytest.approx(1e-6) and s.at_floor


def test_sensitivity_contradiction_or_missing_sign_fails():
    with pytest.raises(FitError):
        C.sensitivity([(1, 1e-2, 1, 0), (1, 1e-4, 1, 0), (1, 1e-3, 0, 0),
                       (-1, 1e-2, 1, 0), (-1, 1e-6, 1, 0)], 1e-6)
    with pytest.raises(FitError):
        C.sensitivity([(1, 1e-2, 1, 0), (1, 1e-6, 1, 0)], 1e-6)
    with pytest.raises(FitError):
        C.sensitivity([(1, 1e-2, 0, 0), (1, 1e-6, 0, 0), (-1, 1e-2, 1, 0)], 1e-6)


# ----------------------------------------------------------------------------------------------------
# Clock path echo lines

def clock_text(n=32, skip=None, extra="", dead=()):
    """Echo lines as benches/blocks/clock_path_full.cir prints them: codes 0..n-1, CKD 700 + 20 k ps, CKDB
    810 + 19 k ps, the codes in `dead` printed dead, the CKD line of `skip` left out."""
    lines = ["Note: Compatibility modes selected: hs a"]
    for k in range(n):
        if k in dead:
            lines.append(f"dead_code{k} = 1")
            continue
        if k != skip:
            lines.append(f"ckd_delay_code{k}_ps = {700 + 20 * k:.3f}")
        lines.append(f"ckdb_delay_code{k}_ps = {810 + 19 * k:.3f}")
        lines.append(f"ckdb_minus_ckd_code{k}_ps = {110 - k:.3f}")
    return "\n".join(lines) + "\n" + extra


def test_clock_path_known_answer():
    clk = C.parse_clock_path(clock_text())
    assert len(clk.ckd_s) == len(clk.ckdb_s) == 32 and clk.dead == []
    assert clk.ckd_s[0] == pytest.approx(700e-12)
    assert clk.ckd_s[31] == pytest.approx(1320e-12)
    assert clk.ckdb_s[1] == pytest.approx(829e-12)
    params, checks = C.clock_path_params(clk)
    assert params["clk_ckd_delay_s"] == pytest.approx(700e-12) and params["clk_ckdb_delay_s"] == pytest.approx(810e-12)
    assert params["dly_delay_s"][0] == 0 and params["dly_delay_s"][31] == pytest.approx(620e-12)
    assert params["dlyb_delay_s"][10] == pytest.approx(190e-12)
    assert params["dly_dead_codes"] == [] and checks["dly_dead_codes"] == 0 and checks["dly_codes"] == 32
    assert checks["dly_ckdb_minus_ckd_s"] == pytest.approx(110e-12)


def test_clock_path_dead_codes_are_carried():
    clk = C.parse_clock_path(clock_text(dead=(29, 30, 31)))
    assert clk.dead == [29, 30, 31]
    assert clk.ckd_s[29] is None and clk.ckdb_s[31] is None and clk.ckd_s[28] == pytest.approx(1260e-12)
    params, checks = C.clock_path_params(clk)
    assert params["dly_dead_codes"] == [29, 30, 31]
    assert params["dly_delay_s"][29:] == [C.DLY_DEAD_FILL] * 3 == params["dlyb_delay_s"][29:]
    assert params["dly_delay_s"][28] == pytest.approx(560e-12)
    # the range is over the live codes only: code 28, not the fill
    assert checks["dly_range_s"] == pytest.approx(560e-12) and checks["dly_dead_codes"] == 3
    assert checks["dly_codes"] == 29
    # dead codes in the middle are carried too, and 8 are still accepted
    clk = C.parse_clock_path(clock_text(dead=tuple(range(10, 18))))
    assert clk.dead == list(range(10, 18)) and clk.ckd_s[18] == pytest.approx(1060e-12)


def test_clock_path_of_a_run():
    # the echo lines of a run of the deck at ss (tests/cases/char_clock_path_ss.txt): dead codes at the top
    clk = C.parse_clock_path((CASES / "char_clock_path_ss.txt").read_text())
    live = [k for k in range(32) if k not in clk.dead]
    assert clk.dead == [30, 31] and live == list(range(30))
    assert all(clk.ckd_s[b] > clk.ckd_s[a] for a, b in zip(live, live[1:]))
    assert clk.ckd_s[0] == pytest.approx(1437.51e-12) and clk.ckdb_s[29] == pytest.approx(2107.35e-12, abs=2e-12)
    params, checks = C.clock_path_params(clk)
    assert params["dly_dead_codes"] == [30, 31] and params["dly_delay_s"][30] == C.DLY_DEAD_FILL
    C.read_params(C.format_params({**full_params(), **params}))     # what it gives is a file the reader takes


@pytest.mark.parametrize("text", [
    clock_text(skip=5),                                                 # a code neither dead nor measured
    clock_text().replace("ckd_delay_code31_ps = 1320.000\n", ""),       # the last CKD value missing
    clock_text().replace("ckdb_delay_code7_ps = 943.000\n", ""),        # a CKDB value missing
    clock_text(extra="ckd_delay_code3_ps = 760.000\n"),                # repeated
    clock_text(dead=(30,), extra="dead_code30 = 1\n"),                 # a dead code repeated
    clock_text(extra="dead_code30 = 1\n"),                             # dead and measured
    clock_text(dead=(30,)).replace("dead_code30 = 1", "dead_code30 = 0"),   # garbled dead line
    clock_text(dead=(30,)).replace("dead_code30 = 1", "dead_code30 = yes"),
    clock_text(dead=(0,)),                                              # the reference code dead
    clock_text(dead=tuple(range(20, 29))),                              # 9 dead codes: more than 8
    clock_text().replace("= 760.000", "= abc"),                         # garbled
    clock_text().replace("= 760.000", "= nan"),
    clock_text().replace("= 760.000", "= -760.000"),                    # not positive
    clock_text(16),                                                     # 16 codes: 16..31 missing
    clock_text(extra="ckd_delay_code32_ps = 900\nckdb_delay_code32_ps = 900\n"),   # code 32
    clock_text(extra="dead_code33 = 1\n"),
    "",
])
def test_clock_path_bad_input_fails(text):
    with pytest.raises(FitError):
        C.parse_clock_path(text)


# ----------------------------------------------------------------------------------------------------
# The trunks' replay (clock_path.cir) and the delay cell's deck (dly_trunk.cir)

def pulse_train(t, rises, width, edge=40e-12, vhigh=1.8):
    """Pulses of `width` between their VDD/2 crossings, rising at each of `rises`, linear edges of
    `edge` (0..100 %) centred on the crossings."""
    w = np.zeros_like(t)
    for r in rises:
        w += np.clip((t - r) / edge + 0.5, 0, 1) - np.clip((t - r - width) / edge + 0.5, 0, 1)
    return vhigh * w


def trapezoid(t, rise, fall, period=1e-9, vhigh=1.8):
    """A clock whose rising VDD/2 crossings are at rise + n period and falling ones at fall + n period."""
    n = np.arange(-2, int(t[-1] / period) + 2)
    return pulse_train(t, rise + n * period, fall - rise, vhigh=vhigh)


def trunk_waves(ck_rise=0.62e-9, ck_fall=1.137e-9, ckb_rise=1.125e-9, ckb_fall=1.630e-9, t_end=9.5e-9, vdd=1.8,
                vss=0.0005):
    t = uneven(0, t_end, 2e-12)
    ck = trapezoid(t, ck_rise, ck_fall, vhigh=vdd) + vss
    ckb = trapezoid(t, ckb_rise, ckb_fall, vhigh=vdd) + vss
    return t, ck, ckb, np.full_like(t, vdd + vss), np.full_like(t, vss)


def test_rdp_keeps_the_corners_within_the_tolerance():
    x = np.linspace(0, 1, 1001)
    y = np.interp(x, [0, 0.3, 0.35, 0.7, 0.75, 1], [0, 0, 1, 1, 0, 0])
    keep = C.rdp_indices(x, y, 1e-6)
    assert set(x[keep].round(6)) == {0, 0.3, 0.35, 0.7, 0.75, 1}
    assert np.max(np.abs(np.interp(x, x[keep], y[keep]) - y)) <= 1e-6
    for bad in ((x[::-1], y), (x, y[:-1]), (x[:1], y[:1])):
        with pytest.raises(FitError):
            C.rdp_indices(*bad, 1e-6)
    with pytest.raises(FitError):
        C.rdp_indices(x, y, 0)


def test_trunk_replay_known_answer():
    t, ck, ckb, vdd, vss = trunk_waves()
    rep = C.trunk_replay(t, ck, ckb, vdd, vss)
    assert rep.vrx_v == pytest.approx(1.8, abs=1e-9)
    # the period starts in the middle of CK's high time: CK rises at 5.62 ns, falls at 6.137 ns
    assert rep.start_s == pytest.approx((5.62e-9 + 6.137e-9) / 2, abs=0.1e-12)
    ck_rise, ck_fall = rep.edges["ck"]
    ckb_rise, ckb_fall = rep.edges["ckb"]
    assert ck_fall == pytest.approx(6.137e-9 - rep.start_s, abs=0.05e-12)
    assert ck_rise == pytest.approx(6.62e-9 - rep.start_s, abs=0.05e-12)
    assert ckb_rise == pytest.approx(6.125e-9 - rep.start_s, abs=0.05e-12)      # CKB, not CK
    assert ckb_fall == pytest.approx(6.630e-9 - rep.start_s, abs=0.05e-12)
    # one period, periodic, against VSS_RX, and few points (the flat parts cost none)
    for times, volts in (rep.ck, rep.ckb):
        assert times[0] == 0 and times[-1] == pytest.approx(1e-9) and volts[0] == volts[-1]
        assert times.size < 60 and volts.max() == pytest.approx(1.8, abs=1e-3) and volts.min() == pytest.approx(0, abs=1e-3)
    # the B source that repeats it
    line = C.replay_source("BCK", "in", rep.ck)
    assert line.startswith("BCK in 0 V = pwl(time - 1.000000e-09*floor(time/1.000000e-09), 0.000000e+00, ")
    assert line.count(",") == 2 * rep.ck[0].size


def test_trunk_replay_refuses_a_clock_that_has_not_settled_or_a_short_run():
    t, ck, ckb, vdd, vss = trunk_waves()
    drift = ck.copy()
    late = t > 6.9e-9
    drift[late] = np.interp(t[late] - 3e-12, t, ck)           # CK 3 ps later from the second period on
    with pytest.raises(FitError):
        C.trunk_replay(t, drift, ckb, vdd, vss)
    short = t < 8.5e-9
    with pytest.raises(FitError):
        C.trunk_replay(t[short], ck[short], ckb[short], vdd[short], vss[short])
    with pytest.raises(FitError):
        C.trunk_replay(t, np.zeros_like(t), ckb, vdd, vss)    # CK does not run
    with pytest.raises(FitError):
        C.trunk_replay(t, ck, ckb[:-1], vdd, vss)
    bad = ck.copy()
    bad[100] = np.nan
    with pytest.raises(FitError):
        C.trunk_replay(t, bad, ckb, vdd, vss)


def test_replay_source_refuses_a_wave_that_is_not_one_period():
    times = np.array([0, 0.5e-9, 1e-9])
    with pytest.raises(FitError):
        C.replay_source("B", "n", (times, np.array([0, 1.8, 0.1])))       # not periodic
    with pytest.raises(FitError):
        C.replay_source("B", "n", (times * 0.9, np.array([0, 1.8, 0])))   # not one period
    with pytest.raises(FitError):
        C.replay_source("B", "n", (times[::-1], np.array([0, 1.8, 0])))


def replay_of(ck=(0.741e-9, 0.259e-9), ckb=(0.246e-9, 0.752e-9), vrx=1.8):
    return C.TrunkReplay(0.0, vrx, None, None, {"ck": ck, "ckb": ckb})


def test_dly_schedule_settles_each_code_and_leaves_room_for_its_delays():
    rep = replay_of()
    sch = C.dly_schedule(rep, 0.9e-9, 30e-12)
    assert len(sch.changes) == 33 and len(sch.edges) == 32 and sch.changes[0] == 0
    assert all(b > a for a, b in zip(sch.changes, sch.changes[1:]))
    for k, (eck, eckb) in enumerate(sch.edges):
        for edge, (rise, fall) in ((eck, rep.edges["ck"]), (eckb, rep.edges["ckb"])):
            # a rising edge of its own trunk, the falling edge before it at least the settling after the change
            assert (edge - rise) / 1e-9 == pytest.approx(round((edge - rise) / 1e-9), abs=1e-6)
            before = edge - ((rise - fall) % 1e-9)
            assert before - sch.changes[k] >= (3e-9 if k == 0 else 1.75e-9) - 1e-15
            assert before - sch.changes[k] < (3e-9 if k == 0 else 1.75e-9) + 0.5e-9 + 1e-15 + (0.5e-9 if k == 0 else 0.5e-9)
        # the next change after both edges plus the bound on their delay and the margin
        assert sch.changes[k + 1] == pytest.approx(max(eck, eckb) + 0.9e-9 + k * 30e-12 + 50e-12)
    assert sch.settle_s >= 1.75e-9 - 1e-15 and sch.settle_s < 2.25e-9
    # a larger bound gives a longer run
    assert C.dly_schedule(rep, 1.2e-9, 30e-12).changes[-1] > sch.changes[-1] + 31 * 0.29e-9
    with pytest.raises(FitError):
        C.dly_schedule(rep, 0, 30e-12)


def pwl_level(line, t):
    words = re.search(r"PWL\((.*)\)", line).group(1).split()
    times, values = np.array(words[0::2], dtype=float), np.array(words[1::2], dtype=float)
    return float(np.interp(t, times, values))


def test_code_sources_count_in_binary_through_the_schedule():
    sch = C.dly_schedule(replay_of(), 0.9e-9, 30e-12)
    lines = C.code_sources(sch, 1.8)
    assert [line.split()[:3] for line in lines] == [[f"VS{b}", f"s{b}_s", "0"] for b in (4, 3, 2, 1, 0)]
    by_bit = {int(line[2]): line for line in lines}
    for k in range(32):
        mid = (sch.changes[k] + sch.changes[k + 1]) / 2
        bits = [pwl_level(by_bit[b], mid) for b in range(5)]
        assert all(v in (0.0, 1.8) for v in bits)
        assert sum(int(v > 0.9) << b for b, v in enumerate(bits)) == k
        # held at code k from 30 ps after its change until 30 ps before the next
        for tt in (sch.changes[k] + 30e-12, sch.changes[k + 1] - 30e-12):
            assert sum(int(pwl_level(by_bit[b], tt) > 0.9) << b for b in range(5)) == k
    with pytest.raises(FitError):
        C.code_sources(sch, 0)


def cell_waves(sch, delays, stuck=(), vdd=1.8):
    """CKD and CKDB of a cell in the slots of `sch`: each trunk rising edge (every 1 ns from the schedule's
    edges) comes out delays[k] (ckd, ckdb) later, k the code in force when it enters, as a 480 ps pulse;
    `stuck` codes give no CKDB pulse."""
    t_end = sch.changes[-1] + 1.5e-9
    t = uneven(0, t_end, 2e-12)
    out = []
    for i in (0, 1):
        first = sch.edges[0][i] % 1e-9
        rises = []
        for n in range(int(t_end / 1e-9) + 1):
            t_in = first + n * 1e-9
            k = min(int(np.searchsorted(sch.changes, t_in, side="right")) - 1, 31)
            if i == 1 and k in stuck:
                continue
            rises.append(t_in + delays[k][i])
        out.append(pulse_train(t, rises, 480e-12, vhigh=vdd))
    return t, out[0], out[1]


def test_dly_trunk_delays_known_answer_and_dead_codes():
    sch = C.dly_schedule(replay_of(), 0.9e-9, 30e-12)
    delays = [(660e-12 + 18.5e-12 * k, 662e-12 + 19e-12 * k) for k in range(32)]
    t, ckd, ckdb = cell_waves(sch, delays)
    got = C.dly_trunk_delays(t, ckd, ckdb, 1.8, sch, 672e-12)
    assert len(got) == 32
    for k in range(32):
        assert got[k][0] == pytest.approx(delays[k][0], abs=0.05e-12)
        assert got[k][1] == pytest.approx(delays[k][1], abs=0.05e-12)
    # codes 30 and 31 with a stuck CKDB are dead
    t, ckd, ckdb = cell_waves(sch, delays, stuck=(30, 31))
    got = C.dly_trunk_delays(t, ckd, ckdb, 1.8, sch, 672e-12)
    assert got[30] is None and got[31] is None and got[29][1] == pytest.approx(delays[29][1], abs=0.05e-12)
    # code 0 alone (the deck's first run)
    assert C.dly_trunk_delays(t, ckd, ckdb, 1.8, sch, 672e-12, codes=1)[0][0] == pytest.approx(660e-12, abs=0.05e-12)


def test_dly_trunk_delays_refuses_a_late_edge_a_dead_reference_or_a_short_run():
    sch = C.dly_schedule(replay_of(), 0.9e-9, 30e-12)
    late = [(660e-12 + 18.5e-12 * k, 662e-12 + 19e-12 * k) for k in range(32)]
    late[12] = (late[12][0], late[11][1] + 0.45e-9)     # CKDB at code 12 past the next change
    t, ckd, ckdb = cell_waves(sch, late)
    with pytest.raises(FitError):
        C.dly_trunk_delays(t, ckd, ckdb, 1.8, sch, 672e-12)
    ok = [(660e-12 + 18.5e-12 * k, 662e-12 + 19e-12 * k) for k in range(32)]
    t, ckd, ckdb = cell_waves(sch, ok, stuck=(0,))
    with pytest.raises(FitError):
        C.dly_trunk_delays(t, ckd, ckdb, 1.8, sch, 672e-12)
    t, ckd, ckdb = cell_waves(sch, ok)
    short = t < sch.changes[20]
    with pytest.raises(FitError):
        C.dly_trunk_delays(t[short], ckd[short], ckdb[short], 1.8, sch, 672e-12)
    with pytest.raises(FitError):
        C.dly_trunk_delays(t, ckd, ckdb, 1.8, sch, 672e-12, codes=33)


# ----------------------------------------------------------------------------------------------------
# The parameter file

def full_params():
    p = {k: 1.0 for k in C.KEYS}
    p["corner"] = "ss"
    p["slc_trim_v"] = [0.0008 * s for s in range(-63, 64)]
    p["dly_delay_s"] = [20e-12 * k for k in range(32)]
    p["dlyb_delay_s"] = [19e-12 * k for k in range(32)]
    p["dly_dead_codes"] = []
    p["fe_offset_v"] = -9.5e-6
    return p


def with_dead(p, dead):
    p["dly_dead_codes"] = list(dead)
    for key in ("dly_delay_s", "dlyb_delay_s"):
        p[key] = [C.DLY_DEAD_FILL if k in dead else v for k, v in enumerate(p[key])]
    return p


def test_params_round_trip():
    p = full_params()
    text = C.format_params(p, ["a comment"])
    assert text.startswith("# a comment\n")
    back = C.read_params(text)
    assert back["corner"] == "ss"
    assert back["fe_offset_v"] == pytest.approx(-9.5e-6, rel=1e-9)
    assert back["slc_trim_v"][63] == 0.0 and len(back["slc_trim_v"]) == 127  # value 64 of 127: index 0
    assert back["dly_delay_s"][31] == pytest.approx(620e-12, rel=1e-9)
    assert [line.split(" = ")[0] for line in text.splitlines()[1:]] == C.KEYS
    assert "dly_dead_codes = none\n" in text and back["dly_dead_codes"] == []


def test_params_round_trip_with_dead_codes():
    text = C.format_params(with_dead(full_params(), (31, 29, 30)))
    assert "dly_dead_codes = 29 30 31\n" in text
    back = C.read_params(text)
    assert back["dly_dead_codes"] == [29, 30, 31]
    assert back["dly_delay_s"][29] == -1.0 and back["dlyb_delay_s"][31] == -1.0
    assert back["dly_delay_s"][28] == pytest.approx(560e-12, rel=1e-9)


def test_params_file_reads_in_the_model(tmp_path):
    # the keys that the characterisation writes are the C++ reader's (model/src/params.cpp): a file of
    # plausible tt values opens the model; without drv_width_s it does not
    import subprocess
    tool = ROOT / "build" / "model" / "jiroa_model"
    if not tool.is_file():
        pytest.fail(f"{tool} is not built: run `make model`")
    p = full_params()
    p.update(corner="tt", vdd_v=1.8, ui_s=5e-10, drv_cs_f=3e-12, drv_f_hz=1e9, drv_vs_v=1.43, drv_rsw_ohm=275,
             drv_asym_v=0.02, drv_edge_s=89e-12, drv_edge_end_s=39e-12, drv_delay_s=208e-12, drv_width_s=400e-12, fe_rin_ohm=50.2,
             fe_cin_f=46e-15, fe_lift_v=0.031, fe_gain=5.05, fe_pole_hz=3.48e9, fe_delay_s=1.9e-12,
             slc_offset_v=0.0, slc_aperture_s=31e-12, slc_aperture_width_s=29e-12, slc_sens_v=1e-6,
             clk_ckd_delay_s=748e-12, clk_ckdb_delay_s=857e-12)
    good = tmp_path / "good.txt"
    good.write_text(C.format_params(p))
    done = subprocess.run([str(tool), "channel", "--params", str(good), "--out", str(tmp_path / "pulse.txt")],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stderr
    bad = tmp_path / "bad.txt"
    bad.write_text(C.format_params(p).replace(f"drv_width_s = {400e-12:.9g}\n", ""))
    done = subprocess.run([str(tool), "channel", "--params", str(bad), "--out", str(tmp_path / "pulse2.txt")],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert done.returncode != 0 and "drv_width_s" in done.stderr
    # dead codes as the characterisation writes them open the model too; a file without the key (an old
    # one) does not, and says which key
    dead = tmp_path / "dead.txt"
    dead.write_text(C.format_params(with_dead(p, (29, 30, 31))))
    done = subprocess.run([str(tool), "channel", "--params", str(dead), "--out", str(tmp_path / "pulse3.txt")],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stderr
    old = tmp_path / "old.txt"
    old.write_text(C.format_params(p).replace("dly_dead_codes = 29 30 31\n", ""))
    done = subprocess.run([str(tool), "channel", "--params", str(old), "--out", str(tmp_path / "pulse4.txt")],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert done.returncode != 0 and "dly_dead_codes" in done.stderr


@pytest.mark.parametrize("change", [
    lambda p: p.pop("fe_gain"),
    lambda p: p.pop("drv_width_s"),
    lambda p: p.pop("drv_edge_end_s"),
    lambda p: p.update(fe_extra=1.0),
    lambda p: p.update(slc_trim_v=[0.0] * 126),
    lambda p: p.update(slc_trim_v=[0.0] * 31),                        # the 5-bit trim's table
    lambda p: p.update(dly_delay_s=[0.0] * 31),
    lambda p: p.update(fe_gain=float("inf")),
    lambda p: p.update(corner="typ"),
    lambda p: p.pop("dly_dead_codes"),
    lambda p: p.update(dly_dead_codes=[30]),                          # dead, but its entries are delays
    lambda p: with_dead(p, [30]).update(dly_dead_codes=[]),           # the fill at a live code
    lambda p: with_dead(p, [0]),                                      # the reference code dead
    lambda p: with_dead(p, [30]).update(dly_dead_codes=[30, 30]),
    lambda p: with_dead(p, range(20, 29)),                            # 9 dead codes
    lambda p: with_dead(p, [32]),
])
def test_params_writer_refuses(change):
    p = full_params()
    change(p)
    with pytest.raises(FitError):
        C.format_params(p)


@pytest.mark.parametrize("edit", [
    lambda t: t.replace("fe_gain = 1\n", ""),                              # missing
    lambda t: t + "fe_gain = 1\n",                                         # repeated
    lambda t: t + "fe_gian = 1\n",                                         # unknown
    lambda t: t.replace("fe_gain = 1\n", "fe_gain = 1x\n"),                # unparsable
    lambda t: t.replace("fe_gain = 1\n", "fe_gain = nan\n"),               # not finite
    lambda t: t.replace("fe_gain = 1\n", "fe_gain = 1 2\n"),               # a list where one value is
    lambda t: t.replace("fe_gain = 1\n", "fe_gain\n"),
    lambda t: t.replace("dly_dead_codes = none\n", ""),                # an old file without the key
    lambda t: t.replace("dly_dead_codes = none\n", "dly_dead_codes =\n"),
    lambda t: t.replace("dly_dead_codes = none\n", "dly_dead_codes = 30\n"),      # entries not the fill
    lambda t: t.replace("dly_dead_codes = none\n", "dly_dead_codes = none 30\n"),
    lambda t: t.replace("dly_dead_codes = none\n", "dly_dead_codes = 3.0\n"),
    lambda t: t.replace("dly_dead_codes = none\n", "dly_dead_codes = -3\n"),
    lambda t: t + "dly_dead_codes = none\n",
])
def test_params_reader_refuses(edit):
    text = C.format_params(full_params())
    assert "fe_gain = 1\n" in text and "dly_dead_codes = none\n" in text
    with pytest.raises(FitError):
        C.read_params(edit(text))


def test_params_reader_refuses_a_dead_code_without_its_fill():
    text = C.format_params(with_dead(full_params(), (30, 31)))
    C.read_params(text)
    with pytest.raises(FitError):
        C.read_params(text.replace("dly_dead_codes = 30 31\n", "dly_dead_codes = 31\n"))   # -1 at a live code
    with pytest.raises(FitError):
        C.read_params(text.replace("dly_dead_codes = 30 31\n", "dly_dead_codes = 29 30 31\n"))


def test_window_mean_and_nearest():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 2.0, 2.0, 0.0])
    assert C.window_mean(t, v, 0.5, 2.5) == pytest.approx(1.75, rel=1e-12)
    assert C.window_mean(t, v, 1.0, 2.0) == pytest.approx(2.0)
    assert C.window_mean(t, v, 0.0, 1.0) == pytest.approx(1.0)
    with pytest.raises(FitError):
        C.window_mean(t, v, 2.0, 4.0)
    assert C.nearest([1.0, 2.0, 3.0], 2.1, 0.2) == 2.0
    with pytest.raises(FitError):
        C.nearest([1.0, 2.0, 3.0], 2.5, 0.6)
    with pytest.raises(FitError):
        C.nearest([1.0, 2.0, 3.0], 5.0, 0.2)


# ---- the drive switches' resistance in the middle of pump A's drives (switch_resistance)

def rsw_case(r_one=200.0, r_zero=300.0, flip=False):
    """Pump A drives in every even half period of DRV_BITS (launched at 0.52 ns + h x 0.5 ns); in the span
    of each drive the capacitor holds 1.5 V, the pad |0.1| V, and the current is (1.5 - 0.1) / R into the
    line for a one and out of it for a zero; elsewhere the current is 0."""
    starts = [0.52e-9 + h * 0.5e-9 for h in range(len(C.DRV_BITS))]
    t = np.arange(0, 26e-9, 5e-12)
    v_cs = np.full_like(t, 1.5)
    v_line = np.zeros_like(t)
    i = np.zeros_like(t)
    for h, (s, bit) in enumerate(zip(starts, C.DRV_BITS)):
        if h % 2:
            continue
        m = (t >= s + 0.25e-9) & (t <= s + 0.55e-9)
        sign = 1.0 if bit else -1.0
        v_line[m] = sign * 0.1
        i[m] = sign * (1.5 - 0.1) / (r_one if bit else r_zero) * (-1.0 if flip else 1.0)
    return t, v_cs, v_line, i, starts


def test_switch_resistance_known_answer_both_polarities():
    got = C.switch_resistance(*rsw_case(200.0, 300.0), C.DRV_BITS)
    assert got.one_ohm == pytest.approx(200.0, rel=1e-6)
    assert got.zero_ohm == pytest.approx(300.0, rel=1e-6)
    assert got.r_ohm == pytest.approx(250.0, rel=1e-6)
    # the other order: the polarities are not swapped
    got = C.switch_resistance(*rsw_case(300.0, 200.0), C.DRV_BITS)
    assert (got.one_ohm, got.zero_ohm) == (pytest.approx(300.0), pytest.approx(200.0))


def test_switch_resistance_refuses_a_current_of_the_wrong_sign():
    with pytest.raises(FitError, match="does not flow"):
        C.switch_resistance(*rsw_case(flip=True), C.DRV_BITS)


def test_switch_resistance_needs_drives_of_both_polarities_and_samples():
    t, v_cs, v_line, i, starts = rsw_case()
    with pytest.raises(FitError, match="no drive of ones"):
        C.switch_resistance(t, v_cs, v_line, i, starts, [0] * len(C.DRV_BITS))
    with pytest.raises(FitError, match="equal arrays"):
        C.switch_resistance(t, v_cs[:-1], v_line, i, starts, C.DRV_BITS)
    with pytest.raises(FitError, match="too few samples"):
        C.switch_resistance(t[::100], v_cs[::100], v_line[::100], i[::100], starts, C.DRV_BITS)


# ----------------------------------------------------------------------------------------------------
# The driver's runs (drv_levels.cir, drv_loads.cir): the loads' runs on the channel run's time points

def test_load_runs_on_the_channel_runs_points_and_the_merged_file(tmp_path):
    t = np.linspace(0, 25.05e-9, 2001)
    for r in C.DRV_LOADS:
        tr = uneven(0, 25.05e-9, 15e-12, seed=int(r))
        v = 1e-3 * r * np.sin(tr / 1e-9)                  # a different line level for each load
        i = v / r
        C.write_wrdata(tmp_path / f"drv_load_{r:g}.txt", tr, [v, tr * 0 + 0.9, tr * 0 + 0.9, i])
    runs = C.load_runs(tmp_path, t)
    assert sorted(runs) == sorted(C.DRV_LOADS)
    for r, (v, i) in runs.items():
        assert np.max(np.abs(v - 1e-3 * r * np.sin(t / 1e-9))) < 1e-3 * r * 2e-4     # interpolated, not swapped
        assert np.allclose(i * r, v)
    # the merged file reads back in wrdata's layout
    C.write_wrdata(tmp_path / "m.txt", t, [runs[50.0][0], runs[25.0][1]])
    tt, (a, b) = C.meas.split_wrdata(C.meas.read_wrdata(tmp_path / "m.txt", ncols=4))
    assert np.allclose(tt, t, rtol=1e-8) and np.allclose(a, runs[50.0][0], atol=1e-12)
    with pytest.raises(FitError):
        C.write_wrdata(tmp_path / "bad.txt", t, [t[:-1]])
    # a run that ends early, or a missing run, fails
    tr = np.linspace(0, 20e-9, 500)
    C.write_wrdata(tmp_path / "drv_load_100.txt", tr, [tr, tr, tr, tr])
    with pytest.raises(FitError):
        C.load_runs(tmp_path, t)
    (tmp_path / "drv_load_100.txt").unlink()
    with pytest.raises(C.meas.MeasureError):
        C.load_runs(tmp_path, t)


def test_main_refuses_unknown_arguments(capsys):
    assert C.main(["--bogus"]) == 2
    assert "unknown arguments" in capsys.readouterr().err


# ---------------------------------------------------------------------------------------------
# The clock path's delays from the model's own clock pad (pad_reference, clock_pad_reference)

def test_wrap_period_known_answer():
    assert C.wrap_period(1.2e-9) == pytest.approx(0.2e-9)
    assert C.wrap_period(-999e-12) == pytest.approx(1e-12)
    assert C.wrap_period(0.7e-9) == pytest.approx(-0.3e-9)


def test_pad_reference_known_answer_and_sign():
    # the model's pad rises 11 ps later than the transistors' and falls 4 ps earlier: CKD's delay from
    # the model's pad is 11 ps shorter, CKDB's 4 ps longer, so that both edges stay where the decks put them
    ckd, ckdb, rise, fall = C.pad_reference(1100 * PS, 1090 * PS, 170 * PS, 679 * PS, 181 * PS, 675 * PS)
    assert rise == pytest.approx(11 * PS) and fall == pytest.approx(-4 * PS)
    assert ckd == pytest.approx(1089 * PS) and ckdb == pytest.approx(1094 * PS)
    # the two phases are not swapped: the rising diff moves CKD only
    ckd2, ckdb2, _, _ = C.pad_reference(1100 * PS, 1090 * PS, 170 * PS, 679 * PS, 170 * PS, 679 * PS + 6 * PS)
    assert ckd2 == pytest.approx(1100 * PS) and ckdb2 == pytest.approx(1084 * PS)


def test_pad_reference_wraps_the_period():
    # the model's falling crossing read as -320 ps in the period, the deck's as 679 ps: 1 ps apart
    _, ckdb, _, fall = C.pad_reference(1100 * PS, 1090 * PS, 170 * PS, 679 * PS, 170 * PS, -320 * PS)
    assert fall == pytest.approx(1 * PS) and ckdb == pytest.approx(1089 * PS)


def test_pad_reference_bad_inputs_fail():
    with pytest.raises(FitError):
        C.pad_reference(1100 * PS, 1090 * PS, 170 * PS, 679 * PS, 300 * PS, 679 * PS)   # 130 ps apart
    with pytest.raises(FitError):
        C.pad_reference(1100 * PS, float("nan"), 170 * PS, 679 * PS, 181 * PS, 675 * PS)  # garbled
    with pytest.raises(FitError):
        C.pad_reference(1100 * PS, 1090 * PS, None, 679 * PS, 181 * PS, 675 * PS)        # missing


# ---------------------------------------------------------------------------------------------
# The front end's delay on the line's own swing (data_fe_delays, fe_reference_delay)

def test_data_fe_delays_known_answer_and_order():
    t = np.arange(0, 9e-9, 1 * PS)
    pad = square_1010(t, 0.52e-9, 0.13, -0.07)                 # mean of the extremes 30 mV
    # the output crosses 0 55 ps after the pad's rising crossing and 48 ps after its falling one
    out = square_1010(t, 0.52e-9, 0.4, -0.4, rise_delay=55 * PS, fall_delay=48 * PS)
    rise, fall = C.data_fe_delays(t, pad, out)
    assert rise == pytest.approx(55 * PS, abs=0.5 * PS)
    assert fall == pytest.approx(48 * PS, abs=0.5 * PS)        # the two edges not swapped
    rise, fall = C.data_fe_delays(t, pad, square_1010(t, 0.52e-9, 0.4, -0.4, 40 * PS, 62 * PS))
    assert rise == pytest.approx(40 * PS, abs=0.5 * PS) and fall == pytest.approx(62 * PS, abs=0.5 * PS)


def test_data_fe_delays_bad_inputs_fail():
    t = np.arange(0, 9e-9, 1 * PS)
    pad = square_1010(t, 0.52e-9, 0.13, -0.07)
    with pytest.raises(FitError):
        C.data_fe_delays(t, pad, np.full_like(t, -0.4))           # the output never crosses
    bad = pad.copy()
    bad[100] = np.nan
    with pytest.raises(FitError):
        C.data_fe_delays(t, bad, pad)                              # garbled
    with pytest.raises(FitError):
        C.data_fe_delays(t, pad[:-5], pad)                         # lengths differ


def test_fe_reference_delay_known_answer_and_sign():
    # deck 56.4 / 50.8 ps, model 47.4 / 51.5 ps: the model is (9.0 - 0.7) / 2 = 4.15 ps fast on the mean
    new, diff = C.fe_reference_delay(1.4 * PS, 56.4 * PS, 50.8 * PS, 47.4 * PS, 51.5 * PS)
    assert diff == pytest.approx(4.15 * PS) and new == pytest.approx(5.55 * PS)
    # a model slower than the deck shortens the delay
    new, diff = C.fe_reference_delay(5 * PS, 50 * PS, 50 * PS, 52 * PS, 54 * PS)
    assert diff == pytest.approx(-3 * PS) and new == pytest.approx(2 * PS)


def test_fe_reference_delay_bad_inputs_fail():
    with pytest.raises(FitError):
        C.fe_reference_delay(1 * PS, 90 * PS, 90 * PS, 50 * PS, 50 * PS)             # 40 ps apart
    with pytest.raises(FitError):
        C.fe_reference_delay(1 * PS, 40 * PS, 40 * PS, 45 * PS, 45 * PS)             # below 0
    with pytest.raises(FitError):
        C.fe_reference_delay(1 * PS, float("nan"), 50 * PS, 47 * PS, 51 * PS)       # garbled
    with pytest.raises(FitError):
        C.fe_reference_delay(1 * PS, None, 50 * PS, 47 * PS, 51 * PS)               # missing
