"""Tests of the link budget (model/link_budget.py): a triangular pulse whose budget is known by hand, a
budget that closes, missing and garbled inputs, the run-folder table, and the script on the model's own
channel (the hand-written parameter file tests/cases/model_params_tt.txt).
Run: make model && python3 -m pytest tests/test_link_budget.py"""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import link_budget as lb  # noqa: E402

CASES = ROOT / "tests" / "cases"
UI = 5e-10


def params_text(**over):
    """tests/cases/model_params_tt.txt with some keys replaced (values as text)."""
    lines = []
    for line in (CASES / "model_params_tt.txt").read_text().splitlines():
        key = line.split("=", 1)[0].strip() if "=" in line and not line.lstrip().startswith("#") else None
        lines.append(f"{key} = {over.pop(key)}" if key in over else line)
    assert not over, f"keys not in the file: {over}"
    return "\n".join(lines) + "\n"


# The hand case: drv_vs_v 1 V, fe_gain 5, a trim of 31 steps of 3 mV, sensitivity 0.5 mV, asymmetry
# 10 mV, delay steps of 20 ps, no dead code.
HAND = dict(drv_vs_v="1.0", fe_gain="5.0", slc_sens_v="0.5e-3", drv_asym_v="0.01",
            slc_trim_v=" ".join(f"{(k - 63) * 3e-3:.6g}" for k in range(127)),
            dly_delay_s=" ".join(f"{k * 20e-12:.6g}" for k in range(32)),
            dlyb_delay_s=" ".join(f"{k * 20e-12:.6g}" for k in range(32)))


def triangle_pulse(path, a=0.1, c=0.005, t_peak=1e-9):
    """A triangle of height a (per volt of EMF), zero at +-1 UI from its peak: no ISI at the peak, and
    cursors that always sum to a; the neighbour's pulse the same shape, height c."""
    t = np.arange(-2000, 14000) * 1e-12
    tri = np.clip(1 - np.abs(t - t_peak) / UI, 0, None)
    data = np.column_stack([t, a * tri, c * tri, 0 * t, a * tri])
    np.savetxt(path, data, fmt="%.8e")
    return path


def hand_budget(tmp_path, **over):
    params = tmp_path / "params.txt"
    params.write_text(params_text(**{**HAND, **over}))
    return lb.budget_of(params, triangle_pulse(tmp_path / "pulse.txt"))[1]


def test_triangle_budget_known(tmp_path):
    b = hand_budget(tmp_path)
    # levels at the trained instant t_tr = 65 ps after the peak (below): main 100 (1 - 2 x 65/500) + ISI
    # 100 x 65/500: the far-end amplitude is the cursors' sum, 100 mV, at any instant
    assert b["far_end_amplitude_mv"] == pytest.approx(100.0, abs=0.05)
    assert b["far_end_swing_mvpp"] == pytest.approx(200.0, abs=0.1)
    assert b["main_cursor_mv"] == pytest.approx(87.0, abs=0.3)
    assert b["isi_mv"] == pytest.approx(13.0, abs=0.3)
    assert b["channel_loss_mv"] == pytest.approx(13.0, abs=0.3)
    assert b["crosstalk_mv"] == pytest.approx(10.0, abs=0.05)          # 2 neighbours x 1 V x 5 mV
    assert b["asymmetry_mv"] == pytest.approx(1.1, abs=0.01)           # 10 mV x (0.1 + 2 x 0.005)
    assert b["offset_mv"] == pytest.approx(0.6, abs=1e-6)              # one 3 mV step / 5
    assert b["sensitivity_mv"] == pytest.approx(0.1, abs=1e-6)
    assert b["noise_mv"] == pytest.approx(6.937, abs=0.002)       # Q(6.937) = 2e-12
    # noiseless eye: 100 (1 - 2|t|/UI) > 11.8 mV: |t| < 0.441 UI; placement 0.125 x 0.882 + 10 ps
    assert b["placement_ui"] == pytest.approx(0.125 * 0.882 + 0.02, abs=0.003)
    # at t_tr: 100 x 0.74 - 11.8 - 6.937
    assert b["voltage_margin_pad_mv"] == pytest.approx(55.26, abs=0.5)
    assert b["voltage_margin_mv"] == pytest.approx(5 * b["voltage_margin_pad_mv"], rel=1e-9)
    # 1e-12 contour: 100 (1 - 2|t|/UI) > 18.737 mV: |t| < 0.4063 UI, less 6.937 x 2 ps at each wall
    assert b["timing_width_ui"] == pytest.approx(2 * (0.40632 - 0.02775), abs=0.004)
    assert b["timing_late_ui"] == pytest.approx(0.40632 - 0.02775 - 0.13025, abs=0.004)
    assert b["timing_early_ui"] == pytest.approx(0.40632 - 0.02775 + 0.13025, abs=0.004)
    assert b["timing_margin_ui"] == b["timing_late_ui"]
    assert b["sampling_margin_ui"] == pytest.approx(0.441 - 0.13025, abs=0.004)
    assert b["eye_height_mv"] == pytest.approx(2 * (100 - 10), abs=0.1)
    assert b["eye_width_ui"] == pytest.approx(0.90, abs=0.004)       # 100 (1 - 2|t|/UI) > 10


def test_budget_items_move_the_margins(tmp_path):
    base = hand_budget(tmp_path)
    # a negative asymmetry costs as much as a positive one; a trim step of 15 mV (3 mV at the pad) costs
    # 2.4 mV more at the instant, less what the narrower eye gives back by placing the instant earlier
    assert hand_budget(tmp_path, drv_asym_v="-0.01")["voltage_margin_pad_mv"] == \
        pytest.approx(base["voltage_margin_pad_mv"], abs=0.3)
    wide = hand_budget(tmp_path, slc_trim_v=" ".join(f"{(k - 63) * 15e-3:.6g}" for k in range(127)))
    assert wide["offset_mv"] == pytest.approx(3.0, abs=1e-6)
    assert wide["voltage_margin_pad_mv"] < base["voltage_margin_pad_mv"] - 1.0
    # a larger front-end gain refers the slicer's offset and sensitivity to a smaller pad level
    assert hand_budget(tmp_path, fe_gain="10.0")["offset_mv"] == pytest.approx(0.3, abs=1e-6)


def test_budget_that_closes_is_no_margin(tmp_path):
    params = tmp_path / "params.txt"
    params.write_text(params_text(**{**HAND, "drv_vs_v": "0.12"}))    # a 12 mV main cursor
    with pytest.raises(lb.NoMargin):
        lb.budget_of(params, triangle_pulse(tmp_path / "pulse.txt"))


@pytest.mark.parametrize("bad", ["missing", "columns", "nan", "grid", "short"])
def test_garbled_pulse_fails(tmp_path, bad):
    path = triangle_pulse(tmp_path / "pulse.txt")
    data = np.loadtxt(path)
    if bad == "missing":
        path = tmp_path / "none.txt"
    elif bad == "columns":
        np.savetxt(path, data[:, :4])
    elif bad == "nan":
        data[5000, 1] = np.nan
        np.savetxt(path, data)
    elif bad == "grid":
        data[:, 0] *= 2
        np.savetxt(path, data)
    else:
        np.savetxt(path, data[:500])
    with pytest.raises(lb.BudgetError):
        lb.read_pulse(path)


def test_garbled_params_fail(tmp_path):
    params = tmp_path / "params.txt"
    params.write_text(params_text(**HAND).replace("fe_gain = 5.0", "fe_gain = five"))
    with pytest.raises(lb.BudgetError):
        lb.budget_of(params, triangle_pulse(tmp_path / "pulse.txt"))
    with pytest.raises(lb.BudgetError):
        lb.budget_of(tmp_path / "none.txt", triangle_pulse(tmp_path / "pulse.txt"))
    assert lb.main(["link_budget.py", str(tmp_path / "none.txt")]) == 1


def test_run_folder_table(tmp_path, capsys):
    run = tmp_path / "blocks_tt" / "spec" / "blocks" / "tt"
    (run / "model").mkdir(parents=True)
    (run / "model" / "params.txt").write_text(params_text(**HAND))
    (run / "command.log").write_text("model_eye_height_mv = 171.5\njiroa_bench: a message\n"
                                     "timing_margin_ui = 0.3189\ntiming_width_ui = 0.864\n"
                                     "voltage_margin_mv = 355.6\n")
    lane = tmp_path / "lane.out"
    lane.write_text("eye_height_mv = 170.0\nsampling_margin_ui = 0.428\n")
    pulse = triangle_pulse(tmp_path / "pulse.txt")
    assert lb.main(["link_budget.py", "--run", str(tmp_path / "blocks_tt"), "--pulse", str(pulse),
                    "--lane", str(lane)]) == 0
    out = capsys.readouterr().out
    assert "| eye height at the pad, noiseless, mV | 180.0 | 171.5 | 170.0 |" in out
    assert "| timing margin at 1e-12 from the trained instant, UI | 0.249 | 0.319 | - |" in out
    assert "| sampling margin, noiseless, UI | 0.311 | - | 0.428 |" in out
    assert "| eye width at 1e-12, UI | 0.759 | 0.864 | - |" in out
    # a log of the bench before the margin was measured from the trained instant: its timing_margin_ui
    # (an eye width) is shown as the eye width, never as a margin
    (run / "command.log").write_text("timing_margin_ui = 0.872\n")
    assert lb.main(["link_budget.py", "--run", str(tmp_path / "blocks_tt"), "--pulse", str(pulse)]) == 0
    out = capsys.readouterr().out
    assert "| eye width at 1e-12, UI | 0.759 | 0.872 | - |" in out
    assert "| timing margin at 1e-12 from the trained instant, UI | 0.249 | - | - |" in out
    # a figure printed twice in the bench's log is an error
    (run / "command.log").write_text("timing_margin_ui = 0.3\ntiming_margin_ui = 0.4\n")
    assert lb.main(["link_budget.py", "--run", str(tmp_path / "blocks_tt"), "--pulse", str(pulse)]) == 1


def test_budget_on_the_model_channel():
    # the hand-written tt file through the model's channel: the far-end level is the EMF through the
    # source and termination divider and the channel's resistance (dc_through 0.0646 with the whole
    # drive; the pumps' hand-over gap makes nothing here: drv_width_s is one UI), less nothing else
    params, b = lb.budget_of(CASES / "model_params_tt.txt")
    assert b["far_end_amplitude_mv"] == pytest.approx(1.755 * 64.58, rel=0.03)
    assert 0 < b["isi_mv"] < b["main_cursor_mv"] / 2
    assert 0 < b["crosstalk_mv"] < 20
    assert 0.1 < b["timing_margin_ui"] < 0.5 and b["voltage_margin_pad_mv"] > 20
