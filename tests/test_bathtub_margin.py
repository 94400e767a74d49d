"""Tests of the margins read from the model's bathtubs (benches/meas.py section 11, and the blocks bench's
bathtub_figures in benches/jiroa_bench.py) on hand-written bathtub files (tests/cases/bathtub_*.txt,
written by tests/cases/bathtub_make_cases.py, whose walls are known exactly).
Run: python3 -m pytest tests/test_bathtub_margin.py"""
import shutil
from pathlib import Path

import pytest

import jiroa_bench as jb
import meas

CASES = Path(__file__).resolve().parent / "cases"
PARAMS = CASES / "model_params_tt.txt"     # fe_gain = 5.09


def walls(name, column):
    _, data = meas.read_bathtub(CASES / name)
    return meas.bathtub_walls(data[:, 1], data[:, column], 1e-12)


# ---- one bathtub with a known answer, the instant off centre both ways

def test_known_walls_nearer_late_and_nearer_early():
    even = walls("bathtub_known.txt", 2)     # walls at -0.305 and +0.205 UI: nearer the late one
    assert even.inside
    assert even.early == pytest.approx(0.305, abs=1e-9)
    assert even.late == pytest.approx(0.205, abs=1e-9)
    assert even.margin == pytest.approx(0.205, abs=1e-9)
    odd = walls("bathtub_known.txt", 3)      # walls at -0.155 and +0.345 UI: nearer the early one
    assert odd.early == pytest.approx(0.155, abs=1e-9)
    assert odd.late == pytest.approx(0.345, abs=1e-9)
    assert odd.margin == pytest.approx(0.155, abs=1e-9)


def test_known_width_is_not_the_margin():
    _, data = meas.read_bathtub(CASES / "bathtub_known.txt")
    # 51 passing grid points (-0.30..+0.20 UI) of 0.01 UI: the eye width, twice and more the margin
    assert meas.width_below(data[:, 1], data[:, 2], 1e-12) == pytest.approx(0.51, abs=1e-9)
    assert meas.width_below(data[:, 1], data[:, 3], 1e-12) == pytest.approx(0.50, abs=1e-9)


def test_voltage_walls_known():
    even = walls("bathtub_v_known.txt", 2)   # contours at -120.3 and +80.7 mV
    assert even.early == pytest.approx(120.3, abs=1e-6) and even.late == pytest.approx(80.7, abs=1e-6)
    assert even.margin == pytest.approx(80.7, abs=1e-6)
    odd = walls("bathtub_v_known.txt", 3)    # -60.1 and +140.2 mV
    assert odd.early == pytest.approx(60.1, abs=1e-6) and odd.late == pytest.approx(140.2, abs=1e-6)
    assert odd.margin == pytest.approx(60.1, abs=1e-6)


def test_instant_outside_its_window_has_no_margin():
    w = walls("bathtub_outside.txt", 2)
    assert not w.inside
    assert w.margin is None and w.early is None and w.late is None
    assert w.log10_ber_at_zero > -12


def test_worst_of_slicers_and_bits_in_both_orders():
    a = {(3, "even"): walls("bathtub_known.txt", 2), (3, "odd"): walls("bathtub_known.txt", 3)}
    b = {(3, "even"): walls("bathtub_known_swapped.txt", 2), (3, "odd"): walls("bathtub_known_swapped.txt", 3)}
    assert meas.worst_walls(a)[0] == (3, "odd")
    assert meas.worst_walls(b)[0] == (3, "even")
    assert meas.worst_walls(a)[1].margin == pytest.approx(0.155, abs=1e-9)
    wide = {(5, "even"): walls("bathtub_wide.txt", 2), (5, "odd"): walls("bathtub_wide.txt", 3)}
    assert meas.worst_walls({**wide, **a})[0] == (3, "odd")
    assert meas.worst_walls({**a, **wide})[0] == (3, "odd")
    # an entry outside its window is worse than any margin, in either order
    out = {(9, "even"): walls("bathtub_outside.txt", 2)}
    assert meas.worst_walls({**a, **out})[0] == (9, "even")
    assert meas.worst_walls({**out, **a})[0] == (9, "even")


# ---- missing and garbled bathtubs fail

@pytest.mark.parametrize("name", ["no_such_bathtub.txt", "bathtub_garbled_nan.txt", "bathtub_garbled_short_row.txt",
                                  "bathtub_garbled_no_zero.txt", "channel_empty.txt"])
def test_missing_or_garbled_bathtub_fails(name):
    with pytest.raises(meas.MeasureError):
        meas.read_bathtub(CASES / name)


def test_window_open_to_the_end_of_the_sweep_fails():
    with pytest.raises(meas.MeasureError, match="end of the sweep"):
        walls("bathtub_open.txt", 3)


@pytest.mark.parametrize("x, f", [([-1, 0, 1], [-20, -20]), ([-1, 1, 2], [-20, -20, -20]),
                                  ([1, 0, -1], [-5, -20, -5]), ([-1, 0, 1], [-5, float("nan"), -5])])
def test_bad_walls_input_fails(x, f):
    with pytest.raises(meas.MeasureError):
        meas.bathtub_walls(x, f)


# ---- the blocks bench's figure over 16 bits and both slicers (the model's tool stood in for by copies
# of the hand-written files)

def report(flags=None):
    r = {}
    for bit in range(16):
        r.update({f"bit{bit}_trim_e": 1.0, f"bit{bit}_trim_o": 17.0, f"bit{bit}_dly": float(10 + bit),
                  f"bit{bit}_flags": float((flags or {}).get(bit, 0))})
    return r


def run_figures(tmp_path, monkeypatch, capsys, files, flags=None):
    """bathtub_figures with `jiroa_model bathtub` replaced by copying files[bit] (default the wide case)
    to --out and bathtub_v_known.txt to --vout; returns (result, {figure: value}, stderr)."""
    def fake_tool(env, name, argv, log_name=None):
        args = [str(a) for a in argv]
        bit = int(args[args.index("--bit") + 1])
        src = files.get(bit, "bathtub_wide.txt")
        if src is not None:
            shutil.copy(CASES / src, args[args.index("--out") + 1])
            shutil.copy(CASES / "bathtub_v_known.txt", args[args.index("--vout") + 1])
        return tmp_path, ""
    (tmp_path / "bathtub").mkdir()
    monkeypatch.setattr(jb, "run_tool", fake_tool)
    result = jb.bathtub_figures({"SIGNOFF_DIR": str(tmp_path)}, PARAMS, report(flags))
    out = capsys.readouterr()
    figs = {}
    for line in out.out.splitlines():
        name, value = (w.strip() for w in line.split("="))
        figs[name] = float(value)
    return result, figs, out.err


def test_bench_picks_the_worst_bit_and_slicer(tmp_path, monkeypatch, capsys):
    _, f, _ = run_figures(tmp_path, monkeypatch, capsys, {3: "bathtub_known.txt"})
    assert f["timing_margin_ui"] == pytest.approx(0.155, abs=1e-3)
    assert (f["timing_margin_bit"], f["timing_margin_slicer"], f["timing_margin_code"]) == (3, 1, 13)
    assert f["timing_margin_early_ui"] == pytest.approx(0.155, abs=1e-3)
    assert f["timing_margin_late_ui"] == pytest.approx(0.345, abs=1e-3)
    assert f["timing_width_ui"] == pytest.approx(0.50, abs=1e-3)   # bit 3's odd slicer: 50 points
    assert f["voltage_margin_mv"] == pytest.approx(60.1, abs=0.1)
    assert f["voltage_margin_pad_mv"] == pytest.approx(60.1 / 5.09, abs=0.01)
    assert f["voltage_margin_slicer"] == 1


def test_bench_worst_in_the_other_order(tmp_path, monkeypatch, capsys):
    _, f, _ = run_figures(tmp_path, monkeypatch, capsys, {3: "bathtub_wide.txt", 11: "bathtub_known_swapped.txt"})
    assert f["timing_margin_ui"] == pytest.approx(0.155, abs=1e-3)
    assert (f["timing_margin_bit"], f["timing_margin_slicer"], f["timing_margin_code"]) == (11, 0, 21)


def test_bench_instant_outside_prints_no_margin(tmp_path, monkeypatch, capsys):
    result, f, err = run_figures(tmp_path, monkeypatch, capsys, {3: "bathtub_known.txt", 9: "bathtub_outside.txt"})
    assert result is None
    assert "timing_margin_ui" not in f and "voltage_margin_mv" not in f
    assert "outside the passing window" in err and "bit 9 even" in err
    assert "timing_width_ui" in f


def test_bench_flagged_bit_runs_no_bathtub(tmp_path, monkeypatch, capsys):
    result, f, err = run_figures(tmp_path, monkeypatch, capsys, {}, flags={6: 4})
    assert result is None and "timing_margin_ui" not in f and "timing_width_ui" not in f
    assert f["model_bus_flagged_bits"] == 1 and "bit 6 (flags 4)" in err


def test_bench_missing_bathtub_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(meas.MeasureError):
        run_figures(tmp_path, monkeypatch, capsys, {4: None})


def test_bench_failed_bathtub_process_fails(tmp_path, monkeypatch):
    # the bathtubs run side by side: a tool that fails for one bit (bit 11, not the last to start)
    # still fails the bench, after the others have ended
    started = []

    def failing_tool(env, name, argv, log_name=None):
        args = [str(a) for a in argv]
        bit = int(args[args.index("--bit") + 1])
        started.append(bit)
        if bit == 11:
            raise jb.BenchError("jiroa_model failed (exit 1)")
        shutil.copy(CASES / "bathtub_wide.txt", args[args.index("--out") + 1])
        shutil.copy(CASES / "bathtub_v_known.txt", args[args.index("--vout") + 1])
        return tmp_path, ""
    (tmp_path / "bathtub").mkdir()
    monkeypatch.setattr(jb, "run_tool", failing_tool)
    with pytest.raises(jb.BenchError, match="exit 1"):
        jb.bathtub_figures({"SIGNOFF_DIR": str(tmp_path)}, PARAMS, report())
    assert sorted(started) == list(range(16))
