"""Tests of benches/meas.py: signals with answers worked out by hand, worst/best picked in both orders,
and missing or garbled inputs that must fail.  Run: python3 -m pytest tests/test_meas.py"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import meas  # noqa: E402
from meas import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"
PS = 1e-12
UI = 500 * PS


def prbs7(n, seed=0x7F):
    """PRBS7 (x^7 + x^6 + 1), n bits."""
    r, out = seed, []
    for _ in range(n):
        b = ((r >> 6) ^ (r >> 5)) & 1
        r = ((r << 1) | b) & 0x7F
        out.append(b)
    return out


def resample(tp, vp, t_end, seed=1, step=20 * PS):
    """The piecewise-linear waveform (tp, vp) at uneven time points, as ngspice would write it: its own
    breakpoints plus a jittered grid, so linear interpolation between samples is exact."""
    rng = np.random.default_rng(seed)
    grid = np.arange(tp[0], t_end, step) + rng.uniform(0, step, size=np.arange(tp[0], t_end, step).size)
    t = np.unique(np.concatenate((tp, grid[grid < tp[-1]])))
    return t, np.interp(t, tp, vp)


# ----------------------------------------------------------------------------------------------------
# read_wrdata / split_wrdata


def test_read_wrdata_tran_two_vectors():
    data = meas.read_wrdata(CASES / "meas_wrdata_tran.txt")
    assert data.shape == (5, 4)
    assert data[2].tolist() == [2.5e-11, 0.45, 2.5e-11, 1.35]
    assert meas.read_wrdata(CASES / "meas_wrdata_tran.txt", ncols=4).shape == (5, 4)
    t, (v1, v2) = meas.split_wrdata(data)
    assert t.tolist() == [0.0, 1e-11, 2.5e-11, 6e-11, 1e-10]
    assert v1[-1] == 1.8 and v2[-1] == 0.0


def test_read_wrdata_complex_ac():
    data = meas.read_wrdata(CASES / "meas_wrdata_ac.txt", ncols=3)
    f, (z,) = meas.split_wrdata(data, complex_values=True)
    assert f.tolist() == [1e7, 1e8, 1e9]
    assert z[2] == complex(50.0, -1.0)


@pytest.mark.parametrize("name, message", [
    ("meas_wrdata_missing.txt", "no such file"),
    ("meas_wrdata_empty.txt", "empty"),
    ("meas_wrdata_token.txt", "not a number"),
    ("meas_wrdata_nan.txt", "not a finite number"),
    ("meas_wrdata_short_row.txt", "3 columns, expected 4"),
    ("meas_wrdata_truncated.txt", "truncated"),
])
def test_read_wrdata_bad_files_fail(name, message):
    assert name == "meas_wrdata_missing.txt" or (CASES / name).is_file()
    with pytest.raises(MeasureError, match=message):
        meas.read_wrdata(CASES / name)


def test_read_wrdata_wrong_ncols_fails():
    with pytest.raises(MeasureError, match="4 columns, expected 3"):
        meas.read_wrdata(CASES / "meas_wrdata_tran.txt", ncols=3)


def test_split_wrdata_scale_mismatch_fails():
    data = meas.read_wrdata(CASES / "meas_wrdata_scale_mismatch.txt")
    with pytest.raises(MeasureError, match="differs"):
        meas.split_wrdata(data)
    with pytest.raises(MeasureError, match="groups of 3"):
        meas.split_wrdata(meas.read_wrdata(CASES / "meas_wrdata_tran.txt"), complex_values=True)


# ----------------------------------------------------------------------------------------------------
# eye
#
# Synthetic NRZ with one ISI step: with s_k = +1/-1 for bit k, the level of bit k is
#     L_k = a*s_k + c*s_(k-1),
# reached by a linear ramp of duration tr centred on the bit boundary B_k = B_0 + k*ui.
# Sampling bit k at phase p after B_k (by hand, every 3-bit pattern occurs in PRBS7):
#   entering ramp, p in [0, tr/2]: worst 1 comes from -a-c, worst 0 from a+c, so
#       height(p) = 2*(2*a*x - a - c) with x = 1/2 + p/tr: zero at p = tr*c/(2a);
#   flat part, p in [tr/2, ui - tr/2]: height = 2*(a - c);
#   leaving ramp, p in [ui - tr/2, ui]: worst 1 goes a-c -> -(a-c), so height = 2*(a - c)*(1 - 2x),
#       x = (p - ui + tr/2)/tr: zero at p = ui.
# With a = 100 mV, c = 50 mV, tr = 400 ps, ui = 500 ps: height 100 mV, open for p in (100, 500) ps,
# width 0.8 UI, best delay in the flat part p in [200, 300] ps.  Reversing the waveform in time mirrors
# the eye: open for p in (0, 400) ps.

A, C, TR = 0.100, 0.050, 400 * PS


def isi_waveform(bits, a=A, c=C, tr=TR, b0=2 * UI):
    s = [-1, -1] + [2 * b - 1 for b in bits] + [-1]  # s_(-2), s_(-1), bits, one bit after
    level = [a * s[j] + c * s[j - 1] for j in range(1, len(s))]  # L_(-1) .. L_N
    tp, vp = [b0 - 2 * UI], [level[0]]
    for k in range(len(bits) + 1):
        bk = b0 + k * UI
        tp += [bk - tr / 2, bk + tr / 2]
        vp += [level[k], level[k + 1]]
    tp.append(b0 + (len(bits) + 2) * UI)
    vp.append(level[-1])
    tp, vp = np.array(tp), np.array(vp)
    return resample(tp, vp, tp[-1])


def reversed_waveform(t, v):
    t_end = t[-1]
    return (t_end - t)[::-1], v[::-1].copy()


BITS = prbs7(254)


@pytest.mark.parametrize("d", [137.3 * PS, 1213.7 * PS])  # the eye early and late in the search
def test_eye_isi_step(d):
    t, v = isi_waveform(BITS)
    b0 = 2 * UI
    e = meas.eye(t, v, UI, BITS, t_first=b0 - d, max_delay=4 * UI)
    assert e.height_v == pytest.approx(2 * (A - C), abs=1e-9)
    assert e.width_ui == pytest.approx(0.8, abs=1e-6)
    assert e.open_from_s == pytest.approx(d + 100 * PS, abs=1e-15)
    assert e.open_to_s == pytest.approx(d + 500 * PS, abs=1e-15)
    assert d + 199 * PS <= e.best_delay_s <= d + 301 * PS


def test_eye_mirrored_in_time():
    t, v = reversed_waveform(*isi_waveform(BITS))
    bits = BITS[::-1]
    # Original bit k spans [B_k, B_k + ui); reversed, bit j = N-1-k starts at t_end - B_0 - N*ui + j*ui.
    b0 = t[-1] - 2 * UI - len(bits) * UI
    d = 213.7 * PS
    e = meas.eye(t, v, UI, bits, t_first=b0 - d, max_delay=3 * UI)
    assert e.height_v == pytest.approx(2 * (A - C), abs=1e-9)
    assert e.width_ui == pytest.approx(0.8, abs=1e-6)
    assert e.open_from_s == pytest.approx(d + 0 * PS, abs=1e-15)
    assert e.open_to_s == pytest.approx(d + 400 * PS, abs=1e-15)


def test_eye_closed_everywhere_is_a_figure():
    # c = 120 mV > a: in the flat part (p in [200, 300] ps, the whole search here) height = 2*(a - c).
    t, v = isi_waveform(BITS, c=0.120)
    e = meas.eye(t, v, UI, BITS, t_first=2 * UI + 200 * PS, max_delay=100 * PS)
    assert e.height_v == pytest.approx(2 * (0.100 - 0.120), abs=1e-9)  # -40 mV
    assert e.width_ui == 0.0 and e.open_from_s is None and e.open_to_s is None
    # Searched over two UI, the same waveform opens one UI late: there the previous bit's term c
    # dominates, height 2*(c - a) = +40 mV in bit k+1's flat part, p in [700, 800] ps.
    e = meas.eye(t, v, UI, BITS, t_first=2 * UI - 100 * PS, max_delay=2 * UI)
    assert e.height_v == pytest.approx(2 * (0.120 - 0.100), abs=1e-9)
    assert 100 * PS + 699 * PS <= e.best_delay_s <= 100 * PS + 801 * PS


def test_eye_cut_by_the_search_fails():
    t, v = isi_waveform(BITS)
    with pytest.raises(MeasureError, match="reaches an end"):
        meas.eye(t, v, UI, BITS, t_first=2 * UI + 150 * PS, max_delay=2 * UI)


def test_eye_bad_inputs_fail():
    t, v = isi_waveform(BITS)
    with pytest.raises(MeasureError, match="need 20 of each"):
        meas.eye(t, v, UI, BITS[:30], t_first=2 * UI - 100 * PS, max_delay=UI)
    vn = v.copy()
    vn[100] = np.nan
    with pytest.raises(MeasureError, match="not a finite number"):
        meas.eye(t, vn, UI, BITS, t_first=2 * UI - 100 * PS, max_delay=UI)
    with pytest.raises(MeasureError, match="not a bit"):
        meas.eye(t, v, UI, BITS[:-1] + [2], t_first=2 * UI - 100 * PS, max_delay=UI)
    with pytest.raises(MeasureError, match="exceeds"):
        meas.eye(t, v, UI, BITS, t_first=2 * UI - 100 * PS, max_delay=9 * UI)
    with pytest.raises(MeasureError, match="values against"):
        meas.eye(t, v[:-1], UI, BITS, t_first=2 * UI - 100 * PS, max_delay=UI)


# ----------------------------------------------------------------------------------------------------
# compare_bits


def test_compare_bits_known_shift_and_errors():
    sent = prbs7(254)
    rx = sent[3:203]
    rx[10] ^= 1
    rx[150] ^= 1
    r = meas.compare_bits(sent, rx, max_shift=8)
    assert (r.errors, r.bits, r.shift) == (2, 200, 3)


@pytest.mark.parametrize("shift", [0, 8])  # the best shift first and last in the search
def test_compare_bits_best_shift_both_ends(shift):
    sent = prbs7(254)
    r = meas.compare_bits(sent, sent[shift:shift + 100], max_shift=8)
    assert (r.errors, r.bits, r.shift) == (0, 100, shift)


def test_compare_bits_tie_takes_smallest_shift():
    sent = [0, 1] * 40
    r = meas.compare_bits(sent, [1, 0] * 20, max_shift=4)  # matches at shifts 1 and 3
    assert (r.errors, r.shift, r.bits) == (0, 1, 40)


def test_compare_bits_inverted_is_errors_not_a_match():
    sent = prbs7(254)
    inv = [1 - b for b in sent[:200]]
    assert meas.compare_bits(sent, inv, max_shift=0) == (200, 200, 0)
    assert meas.compare_bits(sent, inv, max_shift=8).errors > 60


def test_compare_bits_too_few_or_garbled_fails():
    with pytest.raises(MeasureError, match="only 15 bits"):
        meas.compare_bits(prbs7(30), prbs7(15), max_shift=0)
    with pytest.raises(MeasureError, match="only 15 bits"):
        meas.compare_bits(prbs7(20), prbs7(20), max_shift=5)
    with pytest.raises(MeasureError, match="not a bit"):
        meas.compare_bits(prbs7(40), prbs7(39) + [float("nan")], max_shift=0)


# ----------------------------------------------------------------------------------------------------
# sample_bits


def digital(pattern, period=1e-9, edge=50 * PS, vdd=1.8):
    tp, vp = [0.0], [vdd * pattern[0]]
    for k in range(1, len(pattern)):
        tp += [k * period - edge / 2, k * period + edge / 2]
        vp += [vdd * pattern[k - 1], vdd * pattern[k]]
    tp.append(len(pattern) * period)
    vp.append(vdd * pattern[-1])
    return np.array(tp), np.array(vp)


def test_sample_bits_words_in_node_order():
    t, q0 = digital([1, 0, 1, 1])
    _, q1 = digital([0, 0, 1, 0])
    words = meas.sample_bits(t, [q0, q1], [0.5e-9, 1.5e-9, 2.5e-9, 3.5e-9], threshold=0.9)
    assert words == [[1, 0], [0, 0], [1, 1], [1, 0]]


def test_sample_bits_undecided_and_outside_fail():
    t, q0 = digital([1, 0, 1, 1])
    _, q1 = digital([0, 1, 1, 0])
    with pytest.raises(MeasureError, match=r"node 1 at 1e-09 s .* undecided"):
        meas.sample_bits(t, [q0.copy() * 0 + 1.8, q1], [0.5e-9, 1.0e-9], threshold=0.9)
    with pytest.raises(MeasureError, match="outside the waveform"):
        meas.sample_bits(t, [q0, q1], [0.5e-9, 4.5e-9], threshold=0.9)
    # 1.0 V is 0.1 V from a 0.9 V threshold: inside 10% of 1.8 V, undecided.
    with pytest.raises(MeasureError, match="undecided"):
        meas.sample_bits(t, [np.full(t.size, 1.0)], [0.5e-9], threshold=0.9)
    assert meas.sample_bits(t, [np.full(t.size, 1.1)], [0.5e-9], threshold=0.9) == [[1]]
    with pytest.raises(MeasureError, match="not a finite number"):
        meas.sample_bits(t, [q0], [float("nan")], threshold=0.9)


# ----------------------------------------------------------------------------------------------------
# edge_times / count_edges


def ringing_waveform():
    # rise 1.0 -> 1.1 ns (crosses 0.9 V at 1.05 ns); ringing dips to 0.8 V at 1.25 ns (crossings at
    # 1.245 and 1.255 ns); fall 3.0 -> 3.2 ns (crosses at 3.1 ns); rise 5.0 -> 5.1 ns (5.05 ns).
    tp = np.array([0, 1.0, 1.1, 1.2, 1.25, 1.3, 3.0, 3.2, 5.0, 5.1, 6.0]) * 1e-9
    vp = np.array([0, 0, 1.8, 1.8, 0.8, 1.8, 1.8, 0, 0, 1.8, 1.8])
    return resample(tp, vp, tp[-1], step=7 * PS)


def test_edge_times_hysteresis_counts_ringing_once():
    t, v = ringing_waveform()
    rise = meas.edge_times(t, v, 0.9, "rising", hysteresis=0.4)
    fall = meas.edge_times(t, v, 0.9, "falling", hysteresis=0.4)
    assert rise == pytest.approx([1.05e-9, 5.05e-9], abs=1e-15)
    assert fall == pytest.approx([3.1e-9], abs=1e-15)
    assert meas.edge_times(t, v, 0.9, "both", 0.4) == pytest.approx([1.05e-9, 3.1e-9, 5.05e-9], abs=1e-15)
    assert meas.count_edges(t, v, 0.9, 0.4) == 3


def test_edge_times_without_hysteresis_sees_the_ringing():
    t, v = ringing_waveform()
    assert meas.edge_times(t, v, 0.9, "falling") == pytest.approx([1.245e-9, 3.1e-9], abs=1e-15)
    assert meas.edge_times(t, v, 0.9, "rising") == pytest.approx([1.05e-9, 1.255e-9, 5.05e-9], abs=1e-15)
    assert meas.count_edges(t, v, 0.9, 0.0) == 5


def test_edge_time_is_last_threshold_crossing_before_the_band_edge():
    # Slow rise wobbling inside the 0.7..1.1 V band: up through 0.9 V at 1.5 ns, back down at 2.5 ns,
    # up again at 3.5 ns, then out of the band: one rising edge, at 3.5 ns.
    tp = np.array([0, 1, 2, 3, 4, 5]) * 1e-9
    vp = np.array([0.0, 0.8, 1.0, 0.8, 1.0, 1.8])
    t, v = resample(tp, vp, tp[-1], step=11 * PS)
    assert meas.edge_times(t, v, 0.9, "both", 0.4) == pytest.approx([3.5e-9], abs=1e-15)
    # A waveform that never changes state has no edges (a measured 0, not a failure).
    assert meas.count_edges(t, np.zeros(t.size), 0.9, 0.2) == 0


def test_edge_times_bad_inputs_fail():
    t, v = ringing_waveform()
    with pytest.raises(MeasureError, match="direction"):
        meas.edge_times(t, v, 0.9, "up")
    with pytest.raises(MeasureError, match="backwards"):
        meas.edge_times(t[::-1], v, 0.9, "both")
    with pytest.raises(MeasureError, match="not numeric"):
        meas.count_edges(t, ["x"] * t.size, 0.9, 0.1)


# ----------------------------------------------------------------------------------------------------
# per_ui_deviation_pct
#
# 1 mA everywhere, UI k carries a trapezoid of height h: ramps 100..150 ps and 350..400 ps into the UI,
# flat between, so it adds h * 250 ps of charge and mean_k = 1 mA + h/2.

T0 = 0.3e-9  # first window start, off the sampling grid


def bumped_current(bumps, t_end=6e-9):
    tp, vp = [0.0], [1e-3]
    for k, h in sorted(bumps.items()):
        s = T0 + k * UI
        tp += [s + 100 * PS, s + 150 * PS, s + 350 * PS, s + 400 * PS]
        vp += [1e-3, 1e-3 + h, 1e-3 + h, 1e-3]
    tp.append(t_end)
    vp.append(1e-3)
    return resample(np.array(tp), np.array(vp), t_end, step=13 * PS)


@pytest.mark.parametrize("k", [0, 9])  # the worst UI first and last
def test_per_ui_one_bump(k):
    t, i = bumped_current({k: 0.3e-3})
    r = meas.per_ui_deviation_pct(t, i, UI, T0, 10)
    mean = (9 * 1e-3 + 1.15e-3) / 10
    assert r.deviation_pct == pytest.approx((1.15e-3 - mean) / mean * 100, rel=1e-9)  # 13.30 %
    assert r.worst_ui == k and r.mean == pytest.approx(mean, rel=1e-12)
    assert r.ui_means[k] == pytest.approx(1.15e-3, rel=1e-12)
    assert np.delete(r.ui_means, k) == pytest.approx(np.full(9, 1e-3), rel=1e-12)
    # The supply's sign convention does not change the figure.
    assert meas.per_ui_deviation_pct(t, -i, UI, T0, 10).deviation_pct == pytest.approx(r.deviation_pct)


@pytest.mark.parametrize("dip, worst, pct", [
    (-0.2e-3, 2, 0.145 / 1.005 * 100),  # bump 1.15 mA in UI 2 beats dip 0.90 mA in UI 7 (mean 1.005)
    (-0.4e-3, 7, 0.195 / 0.995 * 100),  # dip 0.80 mA in UI 7 beats bump 1.15 mA in UI 2 (mean 0.995)
])
def test_per_ui_bump_against_dip(dip, worst, pct):
    t, i = bumped_current({2: 0.3e-3, 7: dip})
    r = meas.per_ui_deviation_pct(t, i, UI, T0, 10)
    assert r.worst_ui == worst
    assert r.deviation_pct == pytest.approx(pct, rel=1e-9)


def test_per_ui_bad_inputs_fail():
    t, i = bumped_current({3: 0.3e-3})
    with pytest.raises(MeasureError, match="past the data"):
        meas.per_ui_deviation_pct(t, i, UI, T0, 12)
    with pytest.raises(MeasureError, match="mean current is 0"):
        meas.per_ui_deviation_pct(t, np.zeros(t.size), UI, T0, 10)
    with pytest.raises(MeasureError, match="samples"):
        tc = np.linspace(0, 6e-9, 7)
        meas.per_ui_deviation_pct(tc, np.full(7, 1e-3), UI, T0, 10)
    with pytest.raises(MeasureError, match="less than 2"):
        meas.per_ui_deviation_pct(t, i, UI, T0, 1)
    i_nan = i.copy()
    i_nan[-1] = np.nan
    with pytest.raises(MeasureError, match="not a finite number"):
        meas.per_ui_deviation_pct(t, i_nan, UI, T0, 10)


# ----------------------------------------------------------------------------------------------------
# supply_step, window_level


def two_state_current(idle_a, mission_a, t_change=10e-9, t_end=20e-9, step=7e-12):
    """idle_a before t_change, mission_a after, with a 1 GHz ripple of +-50 % of each level that averages
    out over whole periods."""
    t = np.arange(0.0, t_end + step / 2, step)
    level = np.where(t < t_change, idle_a, mission_a)
    return t, level * (1.0 + 0.5 * np.sin(2 * np.pi * 1e9 * t))


@pytest.mark.parametrize("idle_a, mission_a", [(0.74e-3, 3.19e-3), (3.19e-3, 0.74e-3)])
def test_supply_step_known_answer_both_orders(idle_a, mission_a):
    t, i = two_state_current(idle_a, mission_a)
    got = meas.supply_step(t, i, (2e-9, 9e-9), (12e-9, 19e-9))
    assert got.idle_a == pytest.approx(idle_a, rel=1e-3)
    assert got.mission_a == pytest.approx(mission_a, rel=1e-3)
    assert got.step_a == pytest.approx(mission_a - idle_a, rel=1e-3)      # the sign says which draws more
    assert got.step_pct == pytest.approx(abs(mission_a - idle_a) / mission_a * 100, rel=1e-3)


def test_supply_step_bad_inputs_fail():
    t, i = two_state_current(0.74e-3, 3.19e-3)
    with pytest.raises(MeasureError, match="past the data"):
        meas.supply_step(t, i, (2e-9, 9e-9), (12e-9, 25e-9))
    with pytest.raises(MeasureError, match="overlap"):
        meas.supply_step(t, i, (2e-9, 13e-9), (12e-9, 19e-9))
    with pytest.raises(MeasureError, match="pair"):
        meas.supply_step(t, i, (2e-9,), (12e-9, 19e-9))
    with pytest.raises(MeasureError, match="empty window"):
        meas.supply_step(t, i, (9e-9, 2e-9), (12e-9, 19e-9))
    with pytest.raises(MeasureError, match="mission current is 0"):
        meas.supply_step(t, np.where(t < 10e-9, 1e-3, 0.0), (2e-9, 9e-9), (12e-9, 19e-9))
    garbled = i.copy()
    garbled[100] = np.nan
    with pytest.raises(MeasureError, match="not a finite number"):
        meas.supply_step(t, garbled, (2e-9, 9e-9), (12e-9, 19e-9))
    with pytest.raises(MeasureError, match="against"):
        meas.supply_step(t, i[:-1], (2e-9, 9e-9), (12e-9, 19e-9))


def test_window_level_known_answer():
    t = np.arange(0.0, 10e-9, 5e-12)
    v = 31e-3 + 0.5e-3 * np.sin(2 * np.pi * 1e9 * t)          # 31 mV with 1 mV peak to peak
    got = meas.window_level(t, v, 2e-9, 8e-9)
    assert got.mean_v == pytest.approx(31e-3, rel=1e-4)
    assert got.pp_v == pytest.approx(1e-3, rel=1e-3)
    # a spike inside the window is seen; one outside it is not
    v2 = v.copy()
    v2[np.searchsorted(t, 5e-9)] += 10e-3
    v2[np.searchsorted(t, 9e-9)] -= 50e-3
    assert meas.window_level(t, v2, 2e-9, 8e-9).pp_v == pytest.approx(10.5e-3, rel=0.05)


def test_window_level_bad_inputs_fail():
    t = np.arange(0.0, 10e-9, 5e-12)
    v = np.full(t.size, 31e-3)
    with pytest.raises(MeasureError, match="past the data"):
        meas.window_level(t, v, 2e-9, 12e-9)
    with pytest.raises(MeasureError, match="empty window"):
        meas.window_level(t, v, 8e-9, 2e-9)
    with pytest.raises(MeasureError, match="not a number"):
        meas.window_level(t, v, "start", 8e-9)
    v[3] = np.inf
    with pytest.raises(MeasureError, match="not a finite number"):
        meas.window_level(t, v, 2e-9, 8e-9)


# ----------------------------------------------------------------------------------------------------
# return_loss_db

F = np.logspace(7, 9, 41)  # 20 points a decade, 10 MHz to 1 GHz


def rl_by_hand(mag):
    return -20 * math.log10(mag)


def test_return_loss_parallel_rc_worst_at_top():
    # 50 ohm || 200 fF: gamma = -j*w*R*C / (2 + j*w*R*C), |gamma| = x / sqrt(4 + x^2), x = w*R*C.
    z = 50.0 / (1 + 2j * np.pi * F * 50.0 * 200e-15)
    r = meas.return_loss_db(F, z.real, z.imag)
    x = 2 * math.pi * 1e9 * 50.0 * 200e-15
    assert r.worst_db == pytest.approx(rl_by_hand(x / math.sqrt(4 + x * x)), abs=1e-9)  # 30.06 dB
    assert r.freq_hz == pytest.approx(1e9)


def test_return_loss_series_c_worst_at_bottom():
    # 50 ohm + 1 nF in series: gamma = -jX / (100 - jX), X = 1/(w*C); worst at the lowest frequency.
    z = 50.0 + 1 / (2j * np.pi * F * 1e-9)
    r = meas.return_loss_db(F, z.real, z.imag)
    xc = 1 / (2 * math.pi * 1e7 * 1e-9)
    assert r.worst_db == pytest.approx(rl_by_hand(xc / math.sqrt(100 ** 2 + xc ** 2)), abs=1e-9)  # 16.08
    assert r.freq_hz == pytest.approx(1e7)


def test_return_loss_flat_tie_and_points_above_f_max():
    f = np.append(F, 2e9)  # a bad point above f_max must be ignored
    re = np.append(np.full(F.size, 60.0), 5.0)
    r = meas.return_loss_db(f, re, np.zeros(f.size))
    assert r.worst_db == pytest.approx(rl_by_hand(10 / 110), abs=1e-9)  # 20.83 dB
    assert r.freq_hz == pytest.approx(1e7)
    # ngspice's sweep end a hair above 1 GHz still counts as reaching f_max.
    f2 = F.copy()
    f2[-1] *= 1 + 1e-15
    assert meas.return_loss_db(f2, np.full(F.size, 60.0), np.zeros(F.size)).worst_db == pytest.approx(
        r.worst_db)


def test_return_loss_coverage_and_garbage_fail():
    z = np.full(F.size, 50.0 + 5j)
    with pytest.raises(MeasureError, match="cover"):
        meas.return_loss_db(F * 2, z.real, z.imag)  # starts at 20 MHz
    with pytest.raises(MeasureError, match="cover"):
        meas.return_loss_db(F * 0.9, z.real, z.imag)  # stops at 900 MHz
    with pytest.raises(MeasureError, match="points in"):
        meas.return_loss_db(F[::4], z.real[::4], z.imag[::4])
    bad = z.real.copy()
    bad[5] = np.nan
    with pytest.raises(MeasureError, match="not a finite number"):
        meas.return_loss_db(F, bad, z.imag)
    with pytest.raises(MeasureError, match="lengths differ"):
        meas.return_loss_db(F, z.real[:-1], z.imag)


# ----------------------------------------------------------------------------------------------------
# delay_steps


@pytest.mark.parametrize("big", [2, 29])  # the largest step early and late
def test_delay_steps(big):
    steps = [18.0] * 31
    steps[big] = 30.0
    steps[6] = 0.0    # flat: counts as non-monotonic
    steps[19] = -4.0  # backwards
    delays = np.concatenate(([100.0], 100.0 + np.cumsum(steps)))
    r = meas.delay_steps(delays)
    assert r.range_ps == pytest.approx(18 * 28 + 30 + 0 - 4)  # 530 ps
    assert r.step_ps == pytest.approx(30.0)
    assert r.nonmonotonic_steps == 2


def test_delay_steps_range_is_last_minus_first():
    # Code 31 below code 30 and code 1 below code 0: the range is delay[31] - delay[0], not max - min.
    steps = [-5.0] + [20.0] * 29 + [-7.0]
    delays = np.concatenate(([100.0], 100.0 + np.cumsum(steps)))
    assert meas.delay_steps(delays) == (-5 + 20 * 29 - 7, 20.0, 2)


def test_delay_steps_monotonic_and_bad_inputs():
    r = meas.delay_steps([10.0 + 20 * k for k in range(32)])
    assert r == (620.0, 20.0, 0)
    with pytest.raises(MeasureError, match="need 32"):
        meas.delay_steps([10.0 + 20 * k for k in range(31)])
    with pytest.raises(MeasureError, match="need 32"):
        meas.delay_steps([10.0 + 20 * k for k in range(16)])   # the old 4-bit cell's codes
    with pytest.raises(MeasureError, match="not a finite number"):
        meas.delay_steps([10.0] * 31 + [float("nan")])


# ----------------------------------------------------------------------------------------------------
# energy_pj_per_bit


def test_energy_two_supplies():
    # Window 5..105 ns, 200 bits, 1.8 V.  i1 = 1 mA: 100 pC.  i2 = 0.5 mA (50 pC) plus a trapezoid of
    # 2 mA, 100 ps ramps and 800 ps flat at 50 ns (1.8 pC).  (100 + 50 + 1.8) pC * 1.8 V / 200 bits.
    tp = np.array([0, 50.0, 50.1, 50.9, 51.0, 110.0]) * 1e-9
    t, i2 = resample(tp, np.array([0.5, 0.5, 2.5, 2.5, 0.5, 0.5]) * 1e-3, tp[-1], step=97 * PS)
    i1 = np.full(t.size, 1e-3)
    e = meas.energy_pj_per_bit(t, [i1, i2], 1.8, 5e-9, 105e-9, 200)
    assert e == pytest.approx((100 + 50 + 1.8) * 1.8 / 200, rel=1e-9)  # 1.3662 pJ/b
    assert meas.energy_pj_per_bit(t, [i1], 1.8, 5e-9, 105e-9, 200) == pytest.approx(0.9, rel=1e-12)


def test_energy_sign_window_and_garbage_fail():
    t = np.linspace(0, 110e-9, 1101)
    i = np.full(t.size, 1e-3)
    with pytest.raises(MeasureError, match="drawn from the supply"):
        meas.energy_pj_per_bit(t, [i, -i * 0.1], 1.8, 5e-9, 105e-9, 200)  # raw ngspice i(V) sign
    with pytest.raises(MeasureError, match="past the data"):
        meas.energy_pj_per_bit(t, [i], 1.8, 5e-9, 115e-9, 200)
    with pytest.raises(MeasureError, match="empty window"):
        meas.energy_pj_per_bit(t, [i], 1.8, 50e-9, 50e-9, 200)
    with pytest.raises(MeasureError, match="less than 1"):
        meas.energy_pj_per_bit(t, [i], 1.8, 5e-9, 105e-9, 0)
    with pytest.raises(MeasureError, match="no current"):
        meas.energy_pj_per_bit(t, [], 1.8, 5e-9, 105e-9, 200)
    with pytest.raises(MeasureError, match="not a finite number"):
        meas.energy_pj_per_bit(t, [i], float("nan"), 5e-9, 105e-9, 200)


# ----------------------------------------------------------------------------------------------------
# slicer_margin / worst_margin

MT0 = 1000.3 * PS      # bit k occupies [MT0 + k*UI, MT0 + (k+1)*UI); off the 1 ps grid on purpose
EDGE_W = 40 * PS      # each transition is a linear ramp of this width centred on the bit boundary


def nrz(bits, amplitude=0.1):
    """d(t) of the bits: +-amplitude, linear ramps of EDGE_W centred on the boundaries, so d crosses 0
    exactly at the boundary between two unequal bits."""
    tp, vp = [0.0], [amplitude * (2 * bits[0] - 1)]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            tb = MT0 + k * UI
            tp += [tb - EDGE_W / 2, tb + EDGE_W / 2]
            vp += [amplitude * (2 * bits[k - 1] - 1), amplitude * (2 * bits[k] - 1)]
    end = MT0 + (len(bits) + 2) * UI
    tp.append(end)
    vp.append(vp[-1])
    return resample(np.array(tp), np.array(vp), end)


def slicer_edges(first_bit, count, offset):
    """Edges of a half-rate slicer sampling bits first_bit, first_bit + 2, ... at the bit centre + offset."""
    return MT0 + (first_bit + 2 * np.arange(count)) * UI + UI / 2 + offset


def test_slicer_margin_late_edge_known_answer():
    bits = prbs7(300)
    t, d = nrz(bits)
    m = meas.slicer_margin(t, d, slicer_edges(11, 120, 100 * PS), bits, UI)
    # The edge sits 350 ps after its bit's start and 150 ps before its end; d = 0 at the boundary fails,
    # so the last passing 1 ps grid shift lies under 1 ps inside each.
    assert m.first_bit == 11 and m.edges == 120 and m.errors_at_edge == 0
    assert 349 * PS <= m.early_s <= 350 * PS
    assert 149 * PS <= m.late_s <= 150 * PS
    assert m.margin_s == m.late_s


def test_slicer_margin_early_edge_is_not_swapped():
    bits = prbs7(300)
    t, d = nrz(bits)
    m = meas.slicer_margin(t, d, slicer_edges(10, 120, -100 * PS), bits, UI)
    assert 149 * PS <= m.early_s <= 150 * PS
    assert 349 * PS <= m.late_s <= 350 * PS
    assert m.margin_s == m.early_s and m.first_bit == 10


def test_slicer_margin_inverted_signal_has_no_margin():
    bits = prbs7(300)
    t, d = nrz(bits)
    m = meas.slicer_margin(t, -d, slicer_edges(10, 120, 0.0), bits, UI)
    # PRBS7 inverted still agrees with some other offset of itself on many but not all edges
    assert m.margin_s == 0.0 and m.errors_at_edge > 0


def test_worst_margin_in_both_orders():
    bits = prbs7(300)
    t, d = nrz(bits)
    even = meas.slicer_margin(t, d, slicer_edges(10, 120, 100 * PS), bits, UI)    # 150 ps
    odd = meas.slicer_margin(t, d, slicer_edges(11, 120, -40 * PS), bits, UI)     # 210 ps
    assert meas.worst_margin({"even": even, "odd": odd})[0] == "even"
    assert meas.worst_margin({"odd": odd, "even": even})[0] == "even"
    odd2 = meas.slicer_margin(t, d, slicer_edges(11, 120, 180 * PS), bits, UI)    # 70 ps
    assert meas.worst_margin({"even": even, "odd": odd2}) == ("odd", odd2)
    assert meas.worst_margin({"odd": odd2, "even": even}) == ("odd", odd2)
    with pytest.raises(MeasureError):
        meas.worst_margin({})


def sm(early_ps, late_ps):
    """A SlicerMargin with these sides (the other fields do not enter margin_error_pct)."""
    e, l = early_ps * PS, late_ps * PS
    return meas.SlicerMargin(e, l, min(e, l), 0, 100, 0)


def test_margin_error_known_answer():
    lane = {"even": sm(200, 250), "odd": sm(220, 240)}
    model = {"even": sm(210, 250), "odd": sm(220, 180)}      # +5 % early even, -25 % late odd
    w = meas.margin_error_pct(model, lane)
    assert w.err_pct == pytest.approx(25.0) and (w.slicer, w.side) == ("odd", "late")
    assert w.model_s == pytest.approx(180 * PS) and w.lane_s == pytest.approx(240 * PS)
    # the error is relative to the lane's figure, not the model's: 300 against 200 is 50 %, not 33 %
    assert meas.margin_error_pct({"even": sm(300, 250)}, {"even": sm(200, 250)}).err_pct == pytest.approx(50.0)


def test_margin_error_worst_in_both_orders():
    lane = {"even": sm(200, 200), "odd": sm(200, 200)}
    a, b = sm(230, 200), sm(200, 150)                        # 15 % early, 25 % late
    for model in ({"even": a, "odd": b}, {"odd": b, "even": a}):
        w = meas.margin_error_pct(model, lane)
        assert (w.slicer, w.side) == ("odd", "late") and w.err_pct == pytest.approx(25.0)
    for model in ({"even": b, "odd": a}, {"odd": a, "even": b}):
        w = meas.margin_error_pct(model, lane)
        assert (w.slicer, w.side) == ("even", "late") and w.err_pct == pytest.approx(25.0)
    # a model margin below the lane's counts as much as one above it (no sign is lost)
    assert meas.margin_error_pct({"even": sm(160, 200)}, {"even": sm(200, 200)}).err_pct == pytest.approx(20.0)


def test_margin_error_bad_inputs_fail():
    lane = {"even": sm(200, 250), "odd": sm(220, 240)}
    with pytest.raises(MeasureError):
        meas.margin_error_pct({}, lane)                                   # no model slicers
    with pytest.raises(MeasureError):
        meas.margin_error_pct(lane, {})                                   # no lane slicers
    with pytest.raises(MeasureError):
        meas.margin_error_pct({"even": sm(200, 250)}, lane)               # a slicer missing
    with pytest.raises(MeasureError):
        meas.margin_error_pct(lane, {"even": sm(0, 250), "odd": sm(220, 240)})   # a closed lane eye
    with pytest.raises(MeasureError):
        meas.margin_error_pct({"even": sm(float("nan"), 250), "odd": sm(220, 240)}, lane)   # garbled


def test_centre_error_known_answer():
    # even: 150 early, 350 late -> the edge 100 ps early of the middle (+100); odd: 260 / 200 -> 30 ps late
    c = meas.centre_error({"even": sm(150, 350), "odd": sm(260, 200)})
    assert c.error_s == pytest.approx(100 * PS) and c.slicer == "even"
    assert c.signed_s["even"] == pytest.approx(+100 * PS)       # half the difference, not the whole
    assert c.signed_s["odd"] == pytest.approx(-30 * PS)         # late of the middle is negative
    assert list(c.signed_s) == ["even", "odd"]


def test_centre_error_from_measured_margins():
    # the edge placed 100 ps after its bit's middle: early 350, late 150 -> -100 ps (late of the middle)
    bits = prbs7(300)
    t, d = nrz(bits)
    late = meas.slicer_margin(t, d, slicer_edges(11, 120, 100 * PS), bits, UI)
    early = meas.slicer_margin(t, d, slicer_edges(10, 120, -60 * PS), bits, UI)
    c = meas.centre_error({"even": late, "odd": early})
    assert c.signed_s["even"] == pytest.approx(-100 * PS, abs=1 * PS)
    assert c.signed_s["odd"] == pytest.approx(+60 * PS, abs=1 * PS)
    assert c.slicer == "even" and c.error_s == pytest.approx(100 * PS, abs=1 * PS)


def test_centre_error_worst_in_both_orders():
    a, b = sm(200, 240), sm(260, 180)                           # +20 ps and -40 ps
    for margins in ({"even": a, "odd": b}, {"odd": b, "even": a}):
        c = meas.centre_error(margins)
        assert c.slicer == "odd" and c.error_s == pytest.approx(40 * PS)
    a, b = sm(140, 240), sm(210, 200)                           # +50 ps and -5 ps
    for margins in ({"even": a, "odd": b}, {"odd": b, "even": a}):
        c = meas.centre_error(margins)
        assert c.slicer == "even" and c.error_s == pytest.approx(50 * PS)
    # a late edge counts as much as an early one: -50 against +50 is a tie, the first in order wins
    assert meas.centre_error({"odd": sm(250, 150), "even": sm(150, 250)}).slicer == "odd"


def test_centre_error_bad_inputs_fail():
    good = sm(200, 240)
    with pytest.raises(MeasureError):
        meas.centre_error({})                                                  # no slicers
    with pytest.raises(MeasureError):
        meas.centre_error({"even": good, "odd": None})                         # a margin missing
    with pytest.raises(MeasureError):
        meas.centre_error({"even": good, "odd": (200 * PS, 240 * PS)})         # not a SlicerMargin
    with pytest.raises(MeasureError):
        meas.centre_error({"even": good, "odd": sm(float("nan"), 240)})        # garbled
    with pytest.raises(MeasureError):
        meas.centre_error({"even": good, "odd": sm(-10, 240)})                 # a negative side
    with pytest.raises(MeasureError):
        meas.centre_error({"even": good, "odd": meas.SlicerMargin(0.0, 0.0, 0.0, 0, 100, 7)})  # closed
    with pytest.raises(MeasureError):
        meas.centre_error({"even": good, "odd": sm(0, 0)})                     # no window at all


def test_centre_shift_known_answer_and_sign():
    lane = meas.centre_error({"even": sm(157, 306), "odd": sm(170, 300)})     # +74.5, +65 ps (early)
    model = meas.centre_error({"odd": sm(180, 290), "even": sm(175, 292)})    # +55, +58.5 ps
    s = meas.centre_shift(model, lane)
    assert list(s) == ["even", "odd"]                                       # the lane's order
    assert s["even"] == pytest.approx(16 * PS) and s["odd"] == pytest.approx(10 * PS)   # model later
    back = meas.centre_shift(lane, model)                                   # the other way round
    assert back["even"] == pytest.approx(-16 * PS) and back["odd"] == pytest.approx(-10 * PS)


def test_centre_shift_bad_inputs_fail():
    lane = meas.centre_error({"even": sm(157, 306), "odd": sm(170, 300)})
    with pytest.raises(MeasureError):
        meas.centre_shift(meas.centre_error({"even": sm(175, 292)}), lane)   # a slicer missing
    with pytest.raises(MeasureError):
        meas.centre_shift({"even": 0.0, "odd": 0.0}, lane)                   # not a centre_error result
    garbled = meas.CentreError(1e-12, "even", {"even": float("nan"), "odd": 0.0})
    with pytest.raises(MeasureError):
        meas.centre_shift(garbled, lane)


def test_matched_shift_known_answer_and_sign():
    ref = 1e-9 * np.arange(1, 41)                      # 40 events 1 ns apart
    other = ref + 12 * PS
    other[::2] += 4 * PS                               # half 16 ps late, half 12 ps: mean 14
    s = meas.matched_shift(ref, other, 100 * PS)
    assert s.mean_s == pytest.approx(14 * PS) and s.pairs == 40 and s.unmatched == 0
    assert s.min_s == pytest.approx(12 * PS) and s.max_s == pytest.approx(16 * PS)
    assert s.rms_s == pytest.approx(2 * PS)
    back = meas.matched_shift(other, ref, 100 * PS)    # the other way round: the sign turns
    assert back.mean_s == pytest.approx(-14 * PS)


def test_matched_shift_leaves_out_events_without_partner():
    ref = 1e-9 * np.arange(1, 41)
    other = np.sort(np.concatenate([ref[5:] - 20 * PS, [0.3e-9, 50e-9]]))   # 5 missing, 2 extra
    s = meas.matched_shift(ref, other, 100 * PS)
    assert s.pairs == 35 and s.unmatched == 7 and s.mean_s == pytest.approx(-20 * PS)
    with pytest.raises(MeasureError):
        meas.matched_shift(ref, ref + 150 * PS, 100 * PS)                      # none close enough


def test_matched_shift_bad_inputs_fail():
    ref = 1e-9 * np.arange(1, 41)
    with pytest.raises(MeasureError):
        meas.matched_shift(ref[::-1], ref, 100 * PS)                          # not increasing
    with pytest.raises(MeasureError):
        meas.matched_shift(ref, np.append(ref[:-1], np.nan), 100 * PS)        # garbled
    with pytest.raises(MeasureError):
        meas.matched_shift(ref, [], 100 * PS)                                 # missing
    with pytest.raises(MeasureError):
        meas.matched_shift(ref, ref, 0.0)                                     # no tolerance
    with pytest.raises(MeasureError):
        meas.matched_shift(ref[:10], ref[:10], 100 * PS)                      # too few pairs


def test_slicer_margin_bad_inputs_fail():
    bits = prbs7(300)
    t, d = nrz(bits)
    edges = slicer_edges(10, 120, 0.0)
    bad = d.copy()
    bad[40] = np.nan
    with pytest.raises(MeasureError):
        meas.slicer_margin(t, bad, edges, bits, UI)                      # NaN in the signal
    with pytest.raises(MeasureError):
        meas.slicer_margin(t, d, edges[:30], bits, UI)                   # too few edges
    with pytest.raises(MeasureError):
        meas.slicer_margin(t, d, edges[::-1], bits, UI)                  # edges not increasing
    with pytest.raises(MeasureError):
        meas.slicer_margin(t, d, edges + 400 * UI, bits, UI)             # past the waveform
    with pytest.raises(MeasureError):
        meas.slicer_margin(t, d, edges, bits[:150], UI)                  # too few bits
    with pytest.raises(MeasureError):
        meas.slicer_margin(t, d[:-3], edges, bits, UI)                   # lengths differ
    flat_t = np.linspace(0, 200e-9, 2001)
    with pytest.raises(MeasureError):                                     # never closes: not a data signal
        meas.slicer_margin(flat_t, np.full(flat_t.size, 0.1), edges, [1] * 300, UI)


# ----------------------------------------------------------------------------------------------------
# 6b. settled_swing


def swing_wave(one=0.12, zero=-0.08, ripple=0.01, t_run=8e-9, n_runs=4, step=5 * PS):
    """Runs of ones and zeros (ones first), each with a ripple of period 1 ns about its level (a
    pump's drives), at uneven time points; returns (t, v, ones windows, zeros windows): 2 ns at the
    end of each run."""
    t_end = n_runs * t_run
    t = np.unique(np.concatenate(([0.0, t_end], np.random.default_rng(3).uniform(0, t_end, int(t_end / step)))))
    run = (t // t_run).astype(int)
    v = np.where(run % 2 == 0, one, zero) + ripple * np.sin(2 * np.pi * t / 1e-9)
    ones = [((k + 1) * t_run - 2.1e-9, (k + 1) * t_run - 0.1e-9) for k in range(0, n_runs, 2)]
    zeros = [((k + 1) * t_run - 2.1e-9, (k + 1) * t_run - 0.1e-9) for k in range(1, n_runs, 2)]
    return t, v, ones, zeros


def test_settled_swing_known_answer():
    t, v, ones, zeros = swing_wave(one=0.12, zero=-0.08)
    got = meas.settled_swing(t, v, ones, zeros)
    # 0.2 V between the levels; the ripple averages out over whole periods (within the sampling)
    assert got.swing_v == pytest.approx(0.200, abs=2e-4)
    assert got.one_v == pytest.approx(0.12, abs=2e-4)
    assert got.zero_v == pytest.approx(-0.08, abs=2e-4)
    # half the swing is caught (a factor of 2), and an offset common to both levels does not count
    t2, v2, _, _ = swing_wave(one=0.06 + 0.03, zero=-0.04 + 0.03)
    assert meas.settled_swing(t2, v2, ones, zeros).swing_v == pytest.approx(0.100, abs=2e-4)


def test_settled_swing_sign_and_order():
    # the ones below the zeros (a swapped drive): the swing comes out negative, not its magnitude
    t, v, ones, zeros = swing_wave(one=-0.09, zero=0.11)
    assert meas.settled_swing(t, v, ones, zeros).swing_v == pytest.approx(-0.200, abs=2e-4)
    # windows given in either order give the same figure
    t, v, ones, zeros = swing_wave()
    a = meas.settled_swing(t, v, ones, zeros).swing_v
    b = meas.settled_swing(t, v, ones[::-1], zeros[::-1]).swing_v
    assert a == pytest.approx(b, abs=1e-12)


def test_settled_swing_not_settled_fails():
    # the second run of ones sits 5 mV (2.5 % of the swing) above the first: not settled
    t, v, ones, zeros = swing_wave()
    v = v + np.where((t > 16e-9) & (t < 24e-9), 0.005, 0.0)
    with pytest.raises(MeasureError, match="not settled"):
        meas.settled_swing(t, v, ones, zeros)
    assert meas.settled_swing(t, v, ones, zeros, settled_pct=5).swing_v == pytest.approx(0.2025, abs=3e-4)


@pytest.mark.parametrize("case", ["no_ones", "no_zeros", "past_end", "empty", "garbled", "nan", "flat", "sparse"])
def test_settled_swing_bad_input_fails(case):
    t, v, ones, zeros = swing_wave()
    if case == "no_ones":
        ones = []
    elif case == "no_zeros":
        zeros = []
    elif case == "past_end":
        ones = ones + [(t[-1] - 1e-9, t[-1] + 1e-9)]
    elif case == "empty":
        zeros = [(10e-9, 10e-9)]
    elif case == "garbled":
        ones = [(1e-9,)]
    elif case == "nan":
        v = v.copy()
        v[100] = np.nan
    elif case == "flat":
        v = np.zeros_like(v)
    elif case == "sparse":
        t, v = np.array([0.0, 40e-9]), np.array([0.1, 0.1])
        ones, zeros = [(1e-9, 2e-9)], [(3e-9, 4e-9)]
    with pytest.raises(MeasureError):
        meas.settled_swing(t, v, ones, zeros)


# ---- the decision instant: the clock edge plus the slicer's aperture delay

def test_decision_centre_error_known_answer_and_sign():
    # even: the edge 38 ps early of its middle (200 / 276), odd 32 ps early (205 / 269); an aperture of
    # 31 ps puts the decisions 7 and 1 ps early: the aperture is taken off, never added (38 + 31 = 69)
    c = meas.centre_error({"even": sm(200, 276), "odd": sm(205, 269)})
    d = meas.decision_centre_error(c, 31 * PS)
    assert d.signed_s["even"] == pytest.approx(7 * PS) and d.signed_s["odd"] == pytest.approx(1 * PS)
    assert d.slicer == "even" and d.error_s == pytest.approx(7 * PS)
    # an edge already at the middle: its decision an aperture late of it (negative)
    d = meas.decision_centre_error(meas.centre_error({"even": sm(240, 240), "odd": sm(250, 250)}), 20 * PS)
    assert d.signed_s["even"] == pytest.approx(-20 * PS) and d.error_s == pytest.approx(20 * PS)


def test_decision_centre_error_worst_in_both_orders():
    # even +38 -> +7, odd +70 -> +39 (aperture 31): the odd slicer is worse, whatever the order
    a, b = sm(200, 276), sm(170, 310)
    for margins in ({"even": a, "odd": b}, {"odd": b, "even": a}):
        d = meas.decision_centre_error(meas.centre_error(margins), 31 * PS)
        assert d.slicer == "odd" and d.error_s == pytest.approx(39 * PS)
    # even +10 -> -21, odd +40 -> +9: the even one, late of the middle, is worse
    a, b = sm(230, 250), sm(200, 280)
    for margins in ({"even": a, "odd": b}, {"odd": b, "even": a}):
        d = meas.decision_centre_error(meas.centre_error(margins), 31 * PS)
        assert d.slicer == "even" and d.error_s == pytest.approx(21 * PS)


def test_decision_centre_error_bad_inputs_fail():
    c = meas.centre_error({"even": sm(200, 276), "odd": sm(205, 269)})
    for bad in (float("nan"), float("inf"), -1 * PS, None, "thirty"):
        with pytest.raises(MeasureError):
            meas.decision_centre_error(c, bad)
    with pytest.raises(MeasureError):
        meas.decision_centre_error({"even": 1.0}, 31 * PS)          # not a centre_error result


# ---- 12. code_margins and off_best: the trained delay code against the other live codes

def _walls(early, late):
    return meas.Walls(True, early, late, min(early, late), -300.0)


def _table(step_ps=20.0, first_ps=0.0):
    return [first_ps * PS + k * step_ps * PS for k in range(32)]


def test_code_margins_known_answer():
    # window -0.40..+0.44 UI about code 10's instant (middle +0.02 UI); 20 ps = 0.04 UI a code. Code 10
    # keeps min(0.40, 0.44) = 0.40; code 11 (+0.04 UI) min(0.44, 0.40) = 0.40; code 10 and 11 tie at 0.40,
    # the lower wins; code 12 (+0.08) 0.36: a factor 2 in the step or a swapped wall would move these
    w = [_walls(0.40, 0.44), _walls(0.40, 0.44)]
    cm = meas.code_margins(w, [_table(), _table()], 10, UI)
    assert cm.trained == pytest.approx(0.40)
    assert cm.margins[12] == pytest.approx(0.36)
    assert cm.margins[9] == pytest.approx(0.36)
    assert cm.best_code == 10 and cm.loss == pytest.approx(0.0)
    # trained at code 7 (0.12 UI early of code 10): margin 0.28, the best code 10 or 11 keeps 0.40
    cm = meas.code_margins([_walls(0.28, 0.56)] * 2, [_table(), _table()], 7, UI)
    assert cm.trained == pytest.approx(0.28) and cm.best == pytest.approx(0.40)
    assert cm.best_code == 10 and cm.loss == pytest.approx(0.12)


def test_code_margins_one_ui_over_and_worse_slicer():
    # 25 codes of 20 ps = one UI: code 10 + 25 = 35 is out of range, but code 0 lies 0.4 UI early of code
    # 10, so its instant one UI over (k = -1 ... taken as +0.6 - 1 = -0.4) is the same place as code 10 - 20
    # ps x 20; check the wrap with a window about -0.1: code 30 (+0.8 UI = -0.2 UI one UI over) keeps
    # min(-0.2 + 0.45, 0.25 + 0.2) = 0.25
    w = [_walls(0.45, 0.25)] * 2
    cm = meas.code_margins(w, [_table(), _table()], 10, UI)
    assert cm.margins[30] == pytest.approx(0.25)
    # the two slicers: the odd one 0.1 UI shorter on its late side sets the bit's margin
    cm = meas.code_margins([_walls(0.40, 0.44), _walls(0.40, 0.34)], [_table(), _table()], 10, UI)
    assert cm.trained == pytest.approx(0.34)
    # the same with the slicers given in the other order: the same margins
    cm2 = meas.code_margins([_walls(0.40, 0.34), _walls(0.40, 0.44)], [_table(), _table()], 10, UI)
    assert cm2.margins == pytest.approx(cm.margins)


def test_code_margins_dead_and_garbled():
    w = [_walls(0.40, 0.44)] * 2
    cm = meas.code_margins(w, [_table(), _table()], 10, UI, dead=(11, 12))
    assert 11 not in cm.margins and 12 not in cm.margins
    with pytest.raises(MeasureError):
        meas.code_margins(w, [_table(), _table()], 11, UI, dead=(11,))
    with pytest.raises(MeasureError):
        meas.code_margins([meas.Walls(False, None, None, None, -3.0), w[1]], [_table(), _table()], 10, UI)
    with pytest.raises(MeasureError):
        meas.code_margins(w, [_table()[:31], _table()], 10, UI)
    with pytest.raises(MeasureError):
        meas.code_margins(w, [_table()[:31] + [float("nan")], _table()], 10, UI)
    with pytest.raises(MeasureError):
        meas.code_margins(w, [_table(), _table()], 10, 0.0)
    with pytest.raises(MeasureError):
        meas.code_margins(w, [_table(), _table()], 32, UI)


def test_off_best_known_answer():
    t = _table()
    assert meas.off_best(10, 11, t, UI) == (False, pytest.approx(-20 * PS))
    off, e = meas.off_best(10, 12, t, UI)
    assert off and e == pytest.approx(-40 * PS)
    off, e = meas.off_best(12, 10, t, UI)        # the other order: the same distance, the other sign
    assert off and e == pytest.approx(40 * PS)
    # one UI (25 codes) over: code 35 would be code 10; code 0 is 10 codes early = 0.4 UI, not within
    assert meas.off_best(0, 25, t, UI)[0] is False    # 25 codes = one UI: the same instant
    assert meas.off_best(5, -1, t, UI)[0] is True     # no best code: off
    with pytest.raises(MeasureError):
        meas.off_best(10, 11, t[:31], UI)
    dead = list(t)
    dead[11] = -1.0
    with pytest.raises(MeasureError):
        meas.off_best(11, 10, dead, UI)
    with pytest.raises(MeasureError):
        meas.off_best(10, 11, t, -UI)


def test_code_margins_origin():
    # the bathtubs taken 40 ps (two codes) before code 10's instant: code 10 then sits at +0.08 UI of them;
    # with the window -0.40..+0.44, code 10 keeps min(0.48, 0.36) = 0.36 and code 8 (at 0) 0.40
    w = [_walls(0.40, 0.44)] * 2
    origin = [_table()[8], _table()[8]]
    cm = meas.code_margins(w, [_table(), _table()], 10, UI, origin=origin)
    assert cm.trained == pytest.approx(0.36) and cm.margins[8] == pytest.approx(0.40)
    assert cm.loss == pytest.approx(0.04)
    with pytest.raises(MeasureError):
        meas.code_margins(w, [_table(), _table()], 10, UI, origin=[0.0])
