"""The supply's measurements of the bench script: benches/supply.py (bounce, ratio, compare) and
benches/characterise.py's supply fit (fold_period, supply_fit), on hand-made waveforms with known answers.
Run: python3 -m pytest tests/test_supply_bench.py"""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import characterise  # noqa: E402
import meas  # noqa: E402
import supply  # noqa: E402


def test_bounce_of_a_sine_is_twice_its_amplitude():
    t = np.linspace(0, 100e-9, 20001)
    v = 1.8 + 3e-3 * np.sin(2 * np.pi * 240e6 * t)
    b = supply.bounce(t, v, 20e-9, 80e-9)
    assert b.pp_v == pytest.approx(6e-3, rel=1e-3)
    assert b.rms_v == pytest.approx(3e-3 / np.sqrt(2), rel=1e-2)


def test_bounce_reads_only_its_window():
    t = np.linspace(0, 100e-9, 40001)
    v = np.where(t < 50e-9, 0.1, 0.0) + 1e-3 * (t > 60e-9) * np.sin(2 * np.pi * 1e9 * t)
    assert supply.bounce(t, v, 60e-9, 100e-9).pp_v == pytest.approx(2e-3, rel=2e-2)
    assert supply.bounce(t, v, 0, 100e-9).pp_v > 0.1


@pytest.mark.parametrize("t, v, t0, t1", [
    ([0, 1, 2], [0, 1], 0, 1),                        # lengths apart
    ([0, 2, 1] + list(range(3, 20)), [0] * 20, 0, 10),  # not in time order
    (list(range(20)), [0] * 19 + [np.nan], 0, 19),    # not finite
    (list(range(20)), [0] * 20, 5, 30),               # window outside the series
    (list(range(20)), [0] * 20, 5, 8),                # too few points
])
def test_bounce_refuses_garbled_input(t, v, t0, t1):
    with pytest.raises(meas.MeasureError):
        supply.bounce(np.array(t, float), np.array(v, float), t0, t1)


def test_ratio_is_model_over_lane_in_both_orders():
    assert supply.ratio(3.0, 4.0) == pytest.approx(0.75)
    assert supply.ratio(4.0, 3.0) == pytest.approx(4 / 3)
    with pytest.raises(meas.MeasureError):
        supply.ratio(3.0, 0.0)


def test_compare_judges_the_supply_difference():
    t = np.linspace(0, 200e-9, 40001)
    ring = 2e-3 * np.sin(2 * np.pi * 1e9 * t)
    lane = {"vdd_tx": 1.8 + ring, "vss_tx": -ring / 2, "vss_rx": 0 * t, "gret": 0 * t}
    model = {"vdd_tx": 0.5 * ring, "vss_tx": 0 * t, "vss_rx": 0 * t, "gret": 0 * t}
    out = supply.compare(t, lane, t, model, 40e-9, 150e-9)
    assert out["lane_supply_bounce_mv"] == pytest.approx(6.0, rel=1e-2)     # 2 mV - (-1 mV) amplitude: 3 mV
    assert out["model_supply_bounce_mv"] == pytest.approx(2.0, rel=1e-2)
    assert out["model_lane_supply_bounce_ratio"] == pytest.approx(1 / 3, rel=2e-2)
    assert out["lane_supply_vss_tx_mv"] == pytest.approx(2.0, rel=1e-2)


def synthetic_supply(bits, one, zero, t_ck0=characterise.SUPPLY_T_CK0, ui=characterise.UI_S, dt=2e-12):
    """A run whose half period h carries w_one or w_zero by the bit of half period h - 1."""
    t = np.arange(0, t_ck0 + len(bits) * ui, dt)
    n = characterise.SUPPLY_N
    ph = np.mod(t - t_ck0, characterise.SUPPLY_PERIOD) / characterise.SUPPLY_PERIOD * n
    h = np.floor((t - t_ck0) / ui).astype(int)
    prev = np.array([bits[k - 1] if 1 <= k <= len(bits) else 0 for k in h])
    grid = np.arange(n + 1)
    w1 = np.interp(ph, grid, np.append(one, one[0]))
    w0 = np.interp(ph, grid, np.append(zero, zero[0]))
    return t, np.where(prev == 1, w1, w0)


def test_supply_fit_finds_the_two_templates():
    n = characterise.SUPPLY_N
    k = np.arange(n)
    one = 3e-3 + 1e-3 * np.sin(2 * np.pi * k / n)
    zero = 3.2e-3 + 1e-3 * np.cos(4 * np.pi * k / n)
    t, i = synthetic_supply(characterise.DRV_BITS, one, zero)
    w, checks = characterise.supply_fit(t, i)
    assert np.max(np.abs(w["one"] - one)) < 2e-5
    assert np.max(np.abs(w["zero"] - zero)) < 2e-5
    assert checks["supply_mean_a"] == pytest.approx(3.1e-3, rel=1e-3)
    assert checks["supply_one_less_zero_pct"] == pytest.approx(-0.2 / 3.1 * 100, rel=1e-2)
    assert checks["supply_ui_max_err_pct"] < 0.5


def test_supply_fit_swapped_templates_show_in_the_check():
    # the fit's own check per half period catches a template assigned to the wrong polarity
    n = characterise.SUPPLY_N
    one, zero = np.full(n, 2e-3), np.full(n, 4e-3)
    t, i = synthetic_supply(characterise.DRV_BITS, one, zero)
    w, checks = characterise.supply_fit(t, i)
    assert checks["supply_one_less_zero_pct"] == pytest.approx(-66.7, rel=1e-2)
    text = characterise.format_supply({"one": w["zero"], "zero": w["one"]}, checks, "tt", "test")
    assert "supply_w_one_a = 4.0" in text


def test_supply_fit_refuses_a_garbled_run():
    t = np.linspace(0, 25e-9, 1000)
    with pytest.raises(characterise.FitError):
        characterise.supply_fit(t, np.full(999, 1e-3))
    with pytest.raises(characterise.FitError):
        characterise.supply_fit(t[:400], np.full(400, 1e-3))       # the windows lie beyond the run
    with pytest.raises(characterise.FitError):
        characterise.fold_period(t, np.ones(1000), [(6.52e-9, 8.02e-9)])   # not whole periods
