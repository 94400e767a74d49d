"""Tests of benches/lane_timing.py: a made-up lane run folder whose model is later than its transistors
by known amounts in each part (clock pad, clock path, data pad, front end), read back with the right
signs; a folder with a file missing or garbled fails.  Run: python3 -m pytest tests/test_lane_timing.py"""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import characterise  # noqa: E402
import jiroa_bench as jb  # noqa: E402
import lane_timing  # noqa: E402
import meas  # noqa: E402

PS = 1e-12
UI = jb.UI
DT = 4 * PS
CODE = 9
LIFT = 0.031
D_PAD = 1000 * PS         # the lane's pad carries bit k from T_FIRST_BIT + D_PAD + k UI
FE_LANE = 50 * PS         # pad to front end, lane
PATH_LANE = 1100 * PS     # clock pad rising to CKD, lane
# the model later than the lane by:
SH_CLK_PAD, SH_PATH, SH_PAD, SH_FE = 5 * PS, 7 * PS, 3 * PS, 4 * PS
OFF_EVEN, OFF_ODD = -60 * PS, +20 * PS     # the lane's edges from their bits' middles


def nrz(t, bits, t0, high, low, edge=40 * PS):
    """bits from t0, one a UI, linear ramps of `edge` centred on each boundary."""
    levels = np.where(np.array(bits) > 0, high, low)
    tp, vp = [t[0]], [levels[0]]
    for k in range(1, len(bits)):
        tb = t0 + k * UI
        tp += [tb - edge / 2, tb + edge / 2]
        vp += [levels[k - 1], levels[k]]
    tp.append(t[-1])
    vp.append(levels[-1])
    return np.interp(t, tp, vp)


def square(t, rises, high_time, low=0.0, high=1.8, edge=20 * PS):
    tp, vp = [t[0]], [low]
    for r in rises:
        tp += [r - edge / 2, r + edge / 2, r + high_time - edge / 2, r + high_time + edge / 2]
        vp += [low, high, high, low]
    tp.append(t[-1])
    vp.append(low)
    return np.interp(t, tp, vp)


def write_cols(path, t, vectors):
    cols = []
    for v in vectors:
        cols += [t, v]
    np.savetxt(path, np.column_stack(cols), fmt="%.9e")


def make_folder(root):
    sent = jb.lane_streams()[0]["victim"]
    t_stop = jb.lane_t_stop()
    t = np.arange(0, t_stop + DT / 2, DT)
    # data: pad, front end (5 x pad - lift, late by FE_LANE), the model later by SH_PAD and SH_PAD + SH_FE
    t0 = jb.T_FIRST_BIT + D_PAD
    pad = nrz(t, sent, t0, LIFT + 0.1, LIFT - 0.1)
    fe = 5 * (nrz(t, sent, t0 + FE_LANE, LIFT + 0.1, LIFT - 0.1) - LIFT)
    m_pad = nrz(t, sent, t0 + SH_PAD, LIFT + 0.1, LIFT - 0.1)
    m_fe = 5 * (nrz(t, sent, t0 + SH_PAD + FE_LANE + SH_FE, LIFT + 0.1, LIFT - 0.1) - LIFT)
    # clock: CKD samples the even bits OFF_EVEN from their middle, CKDB the odd ones OFF_ODD
    t_fe = t0 + FE_LANE
    m = np.arange(int(t_stop / jb.TCK) + 2)
    ckd = t_fe + 2 * m * UI + UI / 2 + OFF_EVEN
    ckdb = t_fe + (2 * m + 1) * UI + UI / 2 + OFF_ODD
    path_b = PATH_LANE + OFF_ODD - OFF_EVEN           # so the pad's falls sit 500 ps after its rises
    rises, falls = ckd - PATH_LANE, ckdb - path_b
    clk_pad = square(t, rises, jb.TCK / 2, -0.1, 0.1)
    assert np.allclose(falls - rises, jb.TCK / 2)
    lane = root / "lane"
    lane.mkdir(parents=True)
    gret = np.full_like(t, 0.002)
    write_cols(lane / "lane_pads.txt", t, [pad, pad + gret, gret, pad, pad, clk_pad, clk_pad + gret])
    zero = np.zeros_like(t)
    write_cols(lane / "lane_rx.txt", t, [square(t, ckd, UI), square(t, ckdb, UI), fe / 2 + 1.2, -fe / 2 + 1.2,
                                         zero, zero])
    model = root / "model_eye"
    model.mkdir()
    np.savetxt(model / "model_pad.txt", np.column_stack([t, m_pad, m_fe]), fmt="%.9e")
    # the model's pad crossings SH_CLK_PAD late, its path SH_PATH longer than the lane's
    params = characterise.read_params((ROOT / "tests" / "cases" / "model_params_tt.txt").read_text())
    params["clk_ckd_delay_s"] = PATH_LANE + SH_PATH - params["dly_delay_s"][CODE]
    params["clk_ckdb_delay_s"] = path_b + SH_PATH - params["dlyb_delay_s"][CODE]
    keep = ckd < t_stop
    np.savetxt(model / "model_edges.txt",
               np.column_stack([m[keep], (ckd + SH_CLK_PAD + SH_PATH)[keep], (ckdb + SH_CLK_PAD + SH_PATH)[keep]]),
               fmt=["%d", "%.9e", "%.9e"])
    (root / "model").mkdir()
    (root / "model" / "params.txt").write_text(characterise.format_params(params))
    (root / "train").mkdir()
    (root / "train" / "report.txt").write_text(f"trained = 1\nbit7_dly = {CODE}\n")
    return root


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return make_folder(tmp_path_factory.mktemp("lane_run"))


@pytest.fixture(scope="module")
def figures(folder):
    return lane_timing.analyse(folder)


def test_clock_parts_known_answer(figures):
    f = figures
    assert f["clk_pad_rise_shift_ps"] == pytest.approx(5, abs=0.5)
    assert f["clk_pad_fall_shift_ps"] == pytest.approx(5, abs=0.5)
    assert f["ckd_path_lane_ps"] == pytest.approx(1100, abs=0.5)
    assert f["ckd_path_shift_ps"] == pytest.approx(7, abs=0.5)
    assert f["ckdb_path_shift_ps"] == pytest.approx(7, abs=0.5)
    assert f["ckd_edge_shift_ps"] == pytest.approx(12, abs=0.5)     # pad and path added, not one of them
    assert f["ckdb_edge_shift_ps"] == pytest.approx(12, abs=0.5)
    assert f["code"] == CODE


def test_data_parts_known_answer(figures):
    f = figures
    assert f["data_pad_rise_shift_ps"] == pytest.approx(3, abs=0.5)
    assert f["data_pad_fall_shift_ps"] == pytest.approx(3, abs=0.5)
    assert f["fe_rise_shift_ps"] == pytest.approx(7, abs=0.5)
    assert f["fe_fall_shift_ps"] == pytest.approx(7, abs=0.5)
    assert f["fe_delay_rise_lane_ps"] == pytest.approx(50, abs=0.5)
    assert f["fe_delay_rise_model_ps"] == pytest.approx(54, abs=0.5)


def test_window_and_centre_known_answer(figures):
    f = figures
    # the lane's even edge 60 ps early of its bit's middle: early 190, late 310 (1 ps grid)
    assert f["margin_even_early_lane_ps"] == pytest.approx(190, abs=1.5)
    assert f["margin_even_late_lane_ps"] == pytest.approx(310, abs=1.5)
    # the model's edges 12 ps later against a front end 7 ps later: 5 ps later in the window
    assert f["centre_even_shift_ps"] == pytest.approx(5, abs=1.0)
    assert f["centre_odd_shift_ps"] == pytest.approx(5, abs=1.0)
    assert f["window_even_shift_ps"] == pytest.approx(7, abs=1.0)


def test_missing_or_garbled_files_fail(folder, tmp_path):
    import shutil
    bad = tmp_path / "bad"
    shutil.copytree(folder, bad)
    (bad / "model_eye" / "model_edges.txt").unlink()
    assert lane_timing.main([str(bad)]) == 1
    shutil.copy(folder / "model_eye" / "model_edges.txt", bad / "model_eye" / "model_edges.txt")
    (bad / "train" / "report.txt").write_text("trained = 1\n")           # no code
    assert lane_timing.main([str(bad)]) == 1
    (bad / "train" / "report.txt").write_text("trained = 1\nbit7_dly = 9\n")
    text = (bad / "lane" / "lane_rx.txt").read_text().splitlines()
    text[500] = text[500].replace("e", "x", 1)
    (bad / "lane" / "lane_rx.txt").write_text("\n".join(text) + "\n")
    assert lane_timing.main([str(bad)]) == 1


def test_path_delays_picks_the_launching_crossing():
    pad = 1e-9 * np.arange(0, 60)
    edges = pad[5:45] + 1.4e-9                       # a path longer than a period
    assert lane_timing.path_delays(pad, edges, 1.3e-9) == pytest.approx(1.4e-9)
    assert lane_timing.path_delays(pad, edges, 1.6e-9) == pytest.approx(1.4e-9)
    with pytest.raises(meas.MeasureError):
        lane_timing.path_delays(pad[:10], edges, 1.4e-9)     # too few crossings


def test_params_and_work_go_together_and_a_missing_file_fails(folder, tmp_path):
    assert lane_timing.main([str(folder), "--params", str(tmp_path / "p.txt")]) == 2        # no --work
    assert lane_timing.main([str(folder), "--params", str(tmp_path / "none.txt"),
                             "--work", str(tmp_path / "w")]) == 1                           # no such file
