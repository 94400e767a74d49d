"""Tests of the poor fit (benches/characterise.py PoorFit, poor_check; benches/jiroa_bench.py blocks,
model_fit, tx_swing): a fit's own check that fails on input that is there and reads becomes a figure and
the bench goes on; a garbled or missing input still fails.
Run: python3 -m pytest tests/test_poor_fit.py"""

import pickle
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import characterise as C  # noqa: E402
from waves import square_1010, uneven  # noqa: E402  (1010 with linear edges; an ngspice-like grid)
import jiroa_bench as jb  # noqa: E402
import spice  # noqa: E402
from characterise import FitError, PoorFit  # noqa: E402

PS = 1e-12


def drive_levels(t):
    """+1 V in the ones' windows of DRV_WINDOWS, -1 V elsewhere."""
    ones = np.zeros(t.shape, dtype=bool)
    for a, b in C.DRV_WINDOWS["one"]:
        ones |= (t > a - 1e-9) & (t < b + 0.5e-9)
    return np.where(ones, 1.0, -1.0)


def window_centre_means(creep, windows):
    """The window means of 1 + creep x t / 25 ns (linear: the value at each window's middle)."""
    return [creep * (a + b) / 2 / 25e-9 for a, b in windows]


# ----------------------------------------------------------------------------------------------------
# The check and its record

def test_run_means_poor_spread_is_a_known_figure_and_the_means_stay():
    t = uneven(0.0, 25.05e-9, 5 * PS)
    creeping = drive_levels(t) + 0.02 * t / 25e-9          # the zeros' windows 1.34 % apart: not settled
    zeros = [-1.0 + c for c in window_centre_means(0.02, C.DRV_WINDOWS["zero"])]
    ones = [1.0 + c for c in window_centre_means(0.02, C.DRV_WINDOWS["one"])]
    want = (max(zeros) - min(zeros)) / abs(np.mean(zeros)) * 100       # 1.337 %; the ones' 0.67 % pass
    assert want == pytest.approx(1.337, abs=1e-3)
    poor = {}
    one, zero = C.run_means(t, creeping, "creeping", poor=poor, check="drv_rebuilt_spread_pct")
    assert list(poor) == ["drv_rebuilt_spread_pct"]
    found = poor["drv_rebuilt_spread_pct"]
    assert found.value == pytest.approx(want, rel=1e-3) and found.limit == C.DRV_SETTLED_PCT
    assert "zero levels" in str(found)
    # the means are those of the unchecked call: the fit goes on with what it has
    assert (one, zero) == C.run_means(t, creeping, "creeping", None)
    assert one == pytest.approx(np.mean(ones), abs=1e-4) and zero == pytest.approx(np.mean(zeros), abs=1e-4)
    # settled levels record nothing; without a record the poor check is raised, as before
    quiet = {}
    assert C.run_means(t, drive_levels(t), "steady", poor=quiet, check="drv_rebuilt_spread_pct") == \
        pytest.approx((1.0, -1.0), rel=1e-9)
    assert quiet == {}
    with pytest.raises(PoorFit) as raised:
        C.run_means(t, creeping, "creeping", check="drv_rebuilt_spread_pct")
    assert raised.value.value == pytest.approx(want, rel=1e-3)


def test_run_means_takes_the_worse_polarity_in_both_orders():
    t = uneven(0.0, 25.05e-9, 5 * PS)
    base = drive_levels(t)
    late_one = (t > C.DRV_WINDOWS["one"][1][0] - 1e-9) & (t < C.DRV_WINDOWS["one"][1][1] + 0.5e-9)
    last_zero = t > C.DRV_WINDOWS["zero"][2][0] - 1e-9
    for one_step, zero_step in ((0.02, 0.03), (0.03, 0.02)):     # 2 % and 3 %, each way round
        v = base + np.where(late_one, one_step, 0.0) - np.where(last_zero, -zero_step, 0.0)
        poor = {}
        C.run_means(t, v, "two steps", poor=poor, check="drv_load_50ohm_spread_pct")
        ones = [1.0, 1.0 + one_step]
        zeros = [-1.0, -1.0, -1.0 + zero_step]
        want = max((max(x) - min(x)) / abs(np.mean(x)) * 100 for x in (ones, zeros))
        assert poor["drv_load_50ohm_spread_pct"].value == pytest.approx(want, rel=1e-6)


def test_poor_check_keeps_the_larger_in_both_orders():
    for values in ((1.2, 3.4), (3.4, 1.2)):
        poor = {}
        for v in values:
            C.poor_check(poor, "slc_trim_bracket_ratio", v, 1.0, f"bracket {v}")
        assert poor["slc_trim_bracket_ratio"].value == 3.4
        assert str(poor["slc_trim_bracket_ratio"]) == "bracket 3.4"


def test_poor_fit_refuses_an_unknown_name_or_a_value_that_is_no_number():
    with pytest.raises(ValueError):
        PoorFit("drv_spread_typo_pct", 1.0, 1.0, "a name that no check has")
    for value in (float("nan"), float("inf"), None, "1.1"):
        with pytest.raises(ValueError):
            PoorFit("drv_rebuilt_spread_pct", value, 1.0, "no number")


def test_poor_fit_is_a_fit_error_and_crosses_a_process_whole():
    found = PoorFit("dly_dead_codes", 9, 8, "clock path: 9 dead codes")
    assert isinstance(found, FitError) and isinstance(found, spice.BenchError)
    back = pickle.loads(pickle.dumps(found))
    assert (back.name, back.value, back.limit, str(back)) == ("dly_dead_codes", 9.0, 8, "clock path: 9 dead codes")


def test_bracket_too_wide_is_recorded_with_its_middle():
    poor = {}
    b = C.bracket([(0.0, 0), (1.0, 1)], 0.5, poor=poor, search="slc_trim")
    assert b.middle == pytest.approx(0.5)
    assert poor["slc_trim_bracket_ratio"].value == pytest.approx(2.0)     # 1.0 wide over 0.5
    with pytest.raises(PoorFit):
        C.bracket([(0.0, 0), (1.0, 1)], 0.5, search="slc_trim")


def test_bracket_that_is_none_is_raised_as_a_poor_fit():
    with pytest.raises(PoorFit) as raised:
        C.bracket([(1.0, 0), (1.5, 1), (1.7, 0), (2.0, 1)], 10.0, poor={}, search="slc_trim")
    assert raised.value.name == "slc_trim_overlap_v" and raised.value.value == pytest.approx(0.2)
    with pytest.raises(PoorFit) as raised:
        C.bracket([(1.0, 1), (2.0, 1)], 10.0, poor={}, search="slc_aperture")
    assert raised.value.name == "slc_aperture_one_sided"


def test_trunk_replay_not_settled_is_recorded_and_replayed():
    t = np.linspace(0.0, 12e-9, 48001)
    vdd = np.full_like(t, 1.8)
    vss = np.zeros_like(t)

    def clock(shift):
        phase = ((t - 0.25e-9 - shift) % 1e-9) / 1e-9
        return 0.9 + 0.9 * np.clip(np.where(phase < 0.5, (phase - 0.0) * 40 - 1, (1.0 - phase) * 40 - 1), -1, 1)
    ck = clock(0.0)
    ckb = clock(0.5e-9)
    drift = ck.copy()
    late = t > 6.9e-9
    drift[late] = np.interp(t[late] - 3e-12, t, ck)         # CK 3 ps later from the second period on
    poor = {}
    rep = C.trunk_replay(t, drift, ckb, vdd, vss, poor=poor)
    # one or two of the three periods 3 ps late: the largest move from their mean is 2 ps either way
    assert poor["clk_replay_spread_s"].value == pytest.approx(2e-12, abs=0.2e-12)
    assert rep.ck[0][0] == 0.0 and rep.ck[0][-1] == pytest.approx(1e-9)
    with pytest.raises(PoorFit):
        C.trunk_replay(t, drift, ckb, vdd, vss)
    assert C.trunk_replay(t, ck, ckb, vdd, vss, poor=(quiet := {})) is not None and quiet == {}


# ----------------------------------------------------------------------------------------------------
# Garbled or missing inputs still fail, with or without a record

def test_garbled_input_is_no_poor_fit():
    t = uneven(0.0, 25.05e-9, 5 * PS)
    v = drive_levels(t)
    v[np.searchsorted(t, 11.5e-9)] = np.nan                 # inside a window of ones
    for poor in (None, {}):
        with pytest.raises(FitError) as raised:
            C.run_means(t, v, "a NaN", poor=poor, check="drv_rebuilt_spread_pct")
        assert not isinstance(raised.value, PoorFit)
        with pytest.raises(FitError) as raised:
            C.bracket([], 1.0, poor=poor, search="slc_trim")
        assert not isinstance(raised.value, PoorFit)
    with pytest.raises(FitError) as raised:
        C.thevenin_fit({50.0: (np.nan, -1.0), 100.0: (1.0, -1.0), 25.0: (1.0, -1.0)}, 50.0, 100.0, 25.0)
    assert not isinstance(raised.value, PoorFit)
    with pytest.raises(FitError) as raised:
        C.trunk_replay(t, v, v, v, v, poor={})
    assert not isinstance(raised.value, PoorFit)


def test_no_output_resistance_is_a_poor_fit_but_a_swapped_level_is_not():
    # levels into 100 ohm below those into 50 ohm: no source behind a resistance gives them
    with pytest.raises(PoorFit) as raised:
        C.thevenin_fit({50.0: (1.0, -1.0), 100.0: (0.9, -0.9), 25.0: (0.8, -0.8)}, 50.0, 100.0, 25.0)
    assert raised.value.name == "drv_thevenin_ratio" and raised.value.value == pytest.approx(0.9)
    with pytest.raises(FitError) as raised:
        C.thevenin_fit({50.0: (-1.0, 1.0), 100.0: (-1.5, 1.5), 25.0: (-0.7, 0.7)}, 50.0, 100.0, 25.0)
    assert not isinstance(raised.value, PoorFit)


# ----------------------------------------------------------------------------------------------------
# The bench: a poor fit printed, and what follows it

def fake_fit(tmp_path, poor):
    params = {"corner": "tt", "vdd_v": 1.8, "fe_rin_ohm": 52.0, "dly_dead_codes": []}
    checks = {"clk_data_fe_delay_diff_s": 1e-12, "slc_trim_range_pad_v": 17e-3, "slc_trim_step_pad_v": 0.6e-3}
    return C.Characterisation(params, checks, 1.0, tmp_path / "params.txt", poor)


def in_process(monkeypatch):
    """The bench's second process run in this one (a spawned one would not see the test's stand-ins)."""
    monkeypatch.setattr(jb, "Beside", lambda function, *args: spice.Beside(function, *args, spare=-1))


def printed(text):
    return [line.split(" = ")[0] for line in text.splitlines()]


def test_model_fit_prints_the_poor_checks_after_the_fit(tmp_path, monkeypatch, capsys):
    found = PoorFit("drv_rebuilt_spread_pct", 1.14, 1.0, "the zero levels differ by 1.14 %")
    monkeypatch.setattr(jb.characterise, "characterise", lambda env, clock_beside=None: fake_fit(tmp_path, {
        found.name: found}))
    jb.model_fit({})
    out, err = capsys.readouterr()
    assert "fit_poor_drv_rebuilt_spread_pct = 1.14" in out.splitlines()
    assert printed(out) == ["fit_vdd_v", "fit_fe_rin_ohm", "char_clk_data_fe_delay_diff_s",
                            "char_slc_trim_range_pad_v", "char_slc_trim_step_pad_v", "trim_range_mv",
                            "trim_step_mv", "clk_data_fe_delay_diff_ps", "fit_poor_drv_rebuilt_spread_pct"]
    assert "trim_range_mv = 17" in out.splitlines() and "trim_step_mv = 0.6" in out.splitlines()
    assert "a poor fit: the zero levels differ by 1.14 %" in err
    # a fit with every check met prints no poor figure
    monkeypatch.setattr(jb.characterise, "characterise", lambda env, clock_beside=None: fake_fit(tmp_path, {}))
    jb.model_fit({})
    assert not [n for n in printed(capsys.readouterr().out) if n.startswith("fit_poor_")]


def stand_ins(monkeypatch, fit):
    """blocks() with every deck and tool replaced by a stand-in that prints one figure."""
    in_process(monkeypatch)
    monkeypatch.setattr(jb, "return_loss", lambda env: jb.figure("return_loss_db", 6.0))
    monkeypatch.setattr(jb, "des_pin", lambda env: None)
    monkeypatch.setattr(jb, "block_decks", lambda env: jb.figure("tx_swing_mvpp", 742.0))
    monkeypatch.setattr(jb, "fit_model", fit)

    class Eye:
        height_v, width_ui = -0.0066, 0.0
    monkeypatch.setattr(jb, "model_pad_eye", lambda *a, **k: Eye())
    monkeypatch.setattr(jb, "bus_figures", lambda env, params: (jb.figure("model_bus_bits", 0, "{:d}"), None))
    monkeypatch.setattr(jb, "perturbed_figures", lambda *a: None)
    monkeypatch.setattr(jb, "budget_figures", lambda *a: jb.figure("budget_margin_mv", 1.0))


def test_blocks_goes_on_after_a_poor_fit(tmp_path, monkeypatch, capsys):
    def fit(env, clock_beside=None):
        jb.figure("fit_fe_rin_ohm", 196.9)
        jb.poor_figure(PoorFit("drv_rebuilt_spread_pct", 1.92, 1.0, "the zero levels differ by 1.92 %"), "goes on")
        return tmp_path / "params.txt"
    stand_ins(monkeypatch, fit)
    jb.blocks({"SIGNOFF_DIR": str(tmp_path)})
    assert printed(capsys.readouterr().out) == [
        "return_loss_db", "fit_fe_rin_ohm", "fit_poor_drv_rebuilt_spread_pct", "tx_swing_mvpp",
        "model_eye_height_mv", "model_eye_width_ui", "model_bus_bits", "budget_margin_mv"]


def test_blocks_without_a_fit_prints_the_check_and_the_blocks_and_no_model(tmp_path, monkeypatch, capsys):
    def fit(env, clock_beside=None):
        raise PoorFit("dly_dead_codes", 9, 8, "clock path: 9 dead codes")
    stand_ins(monkeypatch, fit)
    jb.blocks({"SIGNOFF_DIR": str(tmp_path)})
    out, err = capsys.readouterr()
    assert printed(out) == ["return_loss_db", "fit_poor_dly_dead_codes", "tx_swing_mvpp"]
    assert "fit_poor_dly_dead_codes = 9" in out.splitlines()
    assert "no parameter file" in err


def test_blocks_fails_on_a_garbled_input(tmp_path, monkeypatch):
    def fit(env, clock_beside=None):
        raise FitError("drv_loads: the run into 50 ohm ends at 1e-9 s, before the channel's")
    stand_ins(monkeypatch, fit)
    with pytest.raises(FitError) as raised:
        jb.blocks({"SIGNOFF_DIR": str(tmp_path)})
    assert not isinstance(raised.value, PoorFit)


def tx_swing_run(tmp_path, monkeypatch, second_one):
    """tx_swing.txt with the far end at +100 mV in the ones' windows (the second at SECOND_ONE) and -100
    mV elsewhere, the near end at twice that."""
    t = np.linspace(0.0, 46e-9, 46001)
    ones = np.zeros(t.shape, dtype=bool)
    for a, b in jb.TX_SWING_WINDOWS["ones"]:
        ones |= (t > a - 1e-9) & (t < b + 0.5e-9)
    far = np.where(ones, 0.1, -0.1)
    far[(t > jb.TX_SWING_WINDOWS["ones"][1][0] - 1e-9) & ones] = second_one
    C.write_wrdata(tmp_path / "tx_swing.txt", t, [far, 2 * far, 0 * t])
    monkeypatch.setattr(jb, "run_fragment", lambda env, name, folder=None: (tmp_path, ""))
    return jb.tx_swing({})


def test_tx_swing_settled_is_a_known_answer(tmp_path, monkeypatch, capsys):
    tx_swing_run(tmp_path, monkeypatch, 0.1)
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(out["tx_swing_mvpp"]) == pytest.approx(200.0, abs=0.1)
    assert float(out["tx_near_one_mv"]) == pytest.approx(200.0, abs=0.1)
    assert "tx_swing_poor_spread_pct" not in out


def test_tx_swing_unsettled_prints_its_spread_and_no_swing(tmp_path, monkeypatch, capsys):
    tx_swing_run(tmp_path, monkeypatch, 0.103)                  # the ones' windows 3 mV apart
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    want = 0.003 / (0.1015 + 0.1) * 100                         # 1.49 % of the swing
    assert float(out["tx_swing_poor_spread_pct"]) == pytest.approx(want, rel=1e-3)
    assert "tx_swing_mvpp" not in out and "tx_far_one_mv" not in out
    assert float(out["tx_near_one_mv"]) == pytest.approx(203.0, abs=0.1)     # the near end follows


def test_tx_swing_missing_waveform_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(jb, "run_fragment", lambda env, name, folder=None: (tmp_path, ""))
    with pytest.raises((jb.BenchError, jb.meas.MeasureError)):
        jb.tx_swing({})


# ----------------------------------------------------------------------------------------------------
# The model against the decks: a model that misses the decks is recorded, and the fit keeps its delays

def test_a_model_front_end_that_never_crosses_is_a_poor_fit_and_a_nan_is_not():
    t = np.arange(0, 9e-9, 1 * PS)
    pad = square_1010(t, 0.52e-9, 0.13, -0.07)
    with pytest.raises(PoorFit) as raised:
        C.data_fe_delays(t, pad, np.full_like(t, -0.4))
    assert raised.value.name == "fe_ref_model_crossing_s"
    assert raised.value.value == pytest.approx(5.52e-9, abs=1 * PS)   # the pad's first rise after 5 ns
    bad = pad.copy()
    bad[100] = np.nan
    with pytest.raises(FitError) as raised:
        C.data_fe_delays(t, bad, pad)
    assert not isinstance(raised.value, PoorFit)


def checks_of_the_decks():
    return {"data_fe_delay_s": 50 * PS, "data_fe_delay_fall_s": 45 * PS,
            "clk_pad_rise_at_s": 0.1e-9, "clk_pad_fall_at_s": 0.6e-9}


def test_fe_reference_keeps_the_step_fit_when_the_model_has_no_crossing(monkeypatch):
    def no_crossing(env, params, name):
        raise PoorFit("fe_ref_model_crossing_s", 8.5e-9, None, "data_fe_delays: no falling crossing after 8.5e-09 s")
    monkeypatch.setattr(C, "model_data_fe", no_crossing)
    params, checks, poor = {"fe_delay_s": 6.6 * PS}, checks_of_the_decks(), {}
    C.fe_reference({}, params, checks, poor)
    assert params["fe_delay_s"] == 6.6 * PS and checks["fe_delay_step_s"] == 6.6 * PS
    assert poor["fe_ref_model_crossing_s"].value == 8.5e-9
    assert "fe_delay_data_diff_s" not in checks
    with pytest.raises(PoorFit):
        C.fe_reference({}, {"fe_delay_s": 6.6 * PS}, checks_of_the_decks())


def test_fe_reference_moves_the_delay_and_records_a_move_too_large(monkeypatch):
    # the model 40 ps later than the decks on both edges: a move of -40 ps, past the 30 ps bound
    monkeypatch.setattr(C, "model_data_fe", lambda env, params, name: (90 * PS, 85 * PS))
    params, poor = {"fe_delay_s": 60 * PS}, {}
    C.fe_reference({}, params, checks_of_the_decks(), poor)
    assert params["fe_delay_s"] == 60 * PS
    assert poor["fe_ref_delay_diff_s"].value == pytest.approx(-40 * PS)
    # 10 ps later: moved by -10 ps, and the moved model (which the stand-in does not move) is off the decks
    monkeypatch.setattr(C, "model_data_fe", lambda env, params, name: (60 * PS, 55 * PS))
    params, poor = {"fe_delay_s": 60 * PS}, {}
    C.fe_reference({}, params, checks_of_the_decks(), poor)
    assert params["fe_delay_s"] == pytest.approx(50 * PS)
    assert poor["fe_ref_moved_off_s"].value == pytest.approx(10 * PS)


def test_clock_pad_reference_keeps_the_decks_delays_without_a_model_clock(monkeypatch):
    def few_edges(env, params, name):
        raise PoorFit("clk_pad_model_edges", 1, 3, "the model gave 1 clock edges in 1.4e-08 s")
    monkeypatch.setattr(C, "model_clock_edges", few_edges)
    params, checks, poor = {"clk_ckd_delay_s": 1.07e-9, "clk_ckdb_delay_s": 1.08e-9}, checks_of_the_decks(), {}
    C.clock_pad_reference({}, params, checks, poor)
    assert (params["clk_ckd_delay_s"], params["clk_ckdb_delay_s"]) == (1.07e-9, 1.08e-9)
    assert checks["clk_ckd_delay_pad_s"] == 1.07e-9 and poor["clk_pad_model_edges"].value == 1
