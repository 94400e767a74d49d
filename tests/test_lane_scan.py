"""Tests of the lane's margin scan (benches/lane_scan.py, `make lane-scan`) and of the lane bench's two
parameters that it uses (benches/jiroa_bench.py: clock_shift_ps, JIROA_LANE_FROM): the bisection's
bracket, the span's width and middle, the model's noiseless window, the decks' comparison and the
readers of a lane run's log, each with a known answer that a factor of two or a swapped sign would miss,
and garbled input failing.
Run: python3 -m pytest tests/test_lane_scan.py"""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import jiroa_bench as jb  # noqa: E402
import lane_scan as ls  # noqa: E402

CODES = {"trim_e": 65, "trim_o": 0, "dly": 10}
CASES = Path(__file__).resolve().parent / "cases"


# ---- the bench parameter clock_shift_ps

def test_clock_shift_not_given_is_zero_and_said_so():
    assert jb.lane_clock_shift({}) == (0.0, False)
    assert jb.lane_clock_shift({"SIGNOFF_CLOCK_SHIFT_PS": "-240"}) == (pytest.approx(-240e-12), True)
    assert jb.lane_clock_shift({"SIGNOFF_CLOCK_SHIFT_PS": "0.0"}) == (0.0, True)


@pytest.mark.parametrize("text", ["", "early", "nan", "inf", "600", "-500.5"])
def test_clock_shift_garbled_or_too_far_fails(text):
    with pytest.raises(jb.BenchError):
        jb.lane_clock_shift({"SIGNOFF_CLOCK_SHIFT_PS": text})


def test_no_shift_leaves_the_lane_deck_as_signed_off():
    plain = jb.lane_deck(1.71, CODES)[0]
    assert jb.lane_deck(1.71, CODES, 0.0)[0] == plain
    assert ls.same_deck(plain, plain, 0.0) == ""


def test_a_shift_moves_the_forwarded_clock_only_and_by_its_own_amount():
    plain = jb.lane_deck(1.71, CODES)[0]
    moved = jb.lane_deck(1.71, CODES, -240e-12)[0]
    changed = [a.split()[0] for a, b in zip(plain.splitlines(), moved.splitlines()) if a != b]
    assert changed == ["BCKQP", "BCKQN"]
    assert ls.same_deck(plain, moved, -240) == ""
    # the sign and the size of the shift are checked: +240 or -120 is not what this deck holds
    assert "moved by -240.000 ps, not 240" in ls.same_deck(plain, moved, 240)
    assert "not -120" in ls.same_deck(plain, moved, -120)
    # the data clock CKI stays where it was: its first edge at T_CK0 - 20 ps in both
    cki = [line for line in moved.splitlines() if line.startswith("BCKIP")][0]
    assert ls.clock_start(cki) == pytest.approx(jb.T_CK0 - 20e-12, abs=1e-15)
    ckq = [line for line in moved.splitlines() if line.startswith("BCKQP")][0]
    assert ls.clock_start(ckq) == pytest.approx(jb.T_CK0 - 20e-12 + jb.TCK / 4 - 240e-12, abs=1e-15)


def test_another_deck_is_not_the_runs():
    plain = jb.lane_deck(1.71, CODES)[0]
    other = jb.lane_deck(1.71, dict(CODES, dly=11), -100e-12)[0]
    assert ls.same_deck(plain, other, -100).startswith("line ")
    assert "lines against" in ls.same_deck(plain, plain + "\n* one more", 0)
    no_clock = "\n".join(line for line in plain.splitlines() if not line.startswith("BCKQN"))
    assert ls.same_deck(no_clock, no_clock, 0) == "1 forwarded-clock sources, not 2"
    # the include lines (paths of another checkout) are not compared
    assert ls.same_deck(".include /a/cells.spice\n" + plain, ".include /b/cells.spice\n" + plain, 0) == ""


# ---- the bench parameter JIROA_LANE_FROM

def earlier_run(folder, corner="tt", trained=1, flags=0, params_name=None):
    """A lane run's folder with a fit (the hand-written case), a supply fit and a report."""
    (folder / "model").mkdir(parents=True)
    (folder / "train").mkdir()
    text = (CASES / "model_params_tt.txt").read_text().replace("corner = tt", f"corner = {corner}")
    (folder / "model" / "params.txt").write_text(text)
    (folder / "model" / "supply.txt").write_text("# a supply fit\n")
    named = params_name or str(folder / "model" / "params.txt")
    (folder / "train" / "report.txt").write_text(
        f"params = {named}\ntrained = {trained}\nbit7_trim_e = 65\nbit7_trim_o = 0\nbit7_dly = 10\nbit7_flags = {flags}\n")
    return folder


def test_an_earlier_runs_fit_and_codes_are_taken(tmp_path):
    source = earlier_run(tmp_path / "spec" / "lane" / "tt")
    env = {"SIGNOFF_DIR": str(tmp_path / "new"), "SIGNOFF_CORNER": "tt"}
    params, codes = jb.lane_from_run(env, source)
    assert codes == CODES
    assert params == tmp_path / "new" / "model" / "params.txt"
    assert params.read_text() == (source / "model" / "params.txt").read_text()
    assert (tmp_path / "new" / "model" / "supply.txt").is_file()
    assert (tmp_path / "new" / "train" / "report.txt").is_file()


@pytest.mark.parametrize("kind", ["corner", "untrained", "flagged", "other_params", "missing"])
def test_an_earlier_run_that_does_not_fit_fails(tmp_path, kind):
    folder = tmp_path / "spec" / "lane" / "tt"
    if kind == "corner":
        earlier_run(folder, corner="ss")
    elif kind == "untrained":
        earlier_run(folder, trained=0)
    elif kind == "flagged":
        earlier_run(folder, flags=4)
    elif kind == "other_params":
        earlier_run(folder, params_name=str(tmp_path / "spec" / "lane" / "ss" / "model" / "params.txt"))
    else:
        earlier_run(folder)
        (folder / "model" / "supply.txt").unlink()
    with pytest.raises(jb.BenchError):
        jb.lane_from_run({"SIGNOFF_DIR": str(tmp_path / "new"), "SIGNOFF_CORNER": "tt"}, folder)


# ---- the bisection

def test_next_shift_halves_toward_the_erring_shift_on_either_side():
    assert ls.next_shift(0, 250) == 125
    assert ls.next_shift(0, -250) == -125
    assert ls.next_shift(125, 250) == 187          # 62.5 rounded down
    assert ls.next_shift(-187, -250) == -218
    assert ls.next_shift(234, 250) == 242
    assert ls.next_shift(242, 250) is None         # 8 ps apart: done at a 10 ps step
    assert ls.next_shift(230, 240) is None         # 10 ps apart: done
    assert ls.next_shift(229, 240) == 234


@pytest.mark.parametrize("good,bad", [(125, 100), (125, -250), (-125, 250), (float("nan"), 250), (0, 0)])
def test_next_shift_refuses_a_bracket_that_is_not_one(good, bad):
    with pytest.raises(ls.ScanError):
        ls.next_shift(good, bad)


def search(sign, wall, limit=ls.HALF_UI_PS):
    """A side's search against a lane whose runs are clean up to WALL (ps, on the side of SIGN) and err
    beyond it; returns the side and the shifts run, in order."""
    side, order = ls.Side(sign, limit=limit), []
    while (dt := side.next()) is not None:
        order.append(dt)
        side.record(dt, abs(dt) < abs(wall))
    return side, order


def test_a_side_brackets_its_wall_to_the_step():
    side, order = search(1, 228.0)
    assert order == [250, 125, 187, 218, 234, 226]
    assert (side.good, side.bad) == (226, 234) and not side.open()
    side, order = search(-1, -215.5)
    assert order == [-250, -125, -187, -218, -202, -210]
    assert (side.good, side.bad) == (-210, -218)
    assert side.good > -215.5 > side.bad and abs(side.bad - side.good) <= ls.STEP_PS


def test_a_side_with_no_error_within_half_a_ui_is_open():
    side, order = search(1, 300.0)
    assert order == [250] and side.open() and side.good == 250 and side.bad is None
    side, order = search(-1, -40.0)           # a wall near the instant: found all the same
    assert order == [-250, -125, -62, -31, -46, -38]
    assert side.good == -38 and side.bad == -46 and not side.open()


def test_a_side_refuses_a_run_outside_its_bracket():
    side = ls.Side(1)
    side.record(250, False)
    side.record(125, True)
    for dt in (100, 260, 250, -50, 125):
        with pytest.raises(ls.ScanError):
            side.record(dt, True)


# ---- the span

def test_span_width_middle_and_nearer_end():
    assert ls.span(-215, 215) == (430, 0, 215)
    width, middle, nearer = ls.span(-240, 200)   # a middle 20 ps early of the instant
    assert (width, middle, nearer) == (440, -20, 200)
    assert ls.span(-190, 230)[1] == 20           # and 20 ps late of it
    for early, late in ((10, 200), (-200, -10), (float("nan"), 10)):
        with pytest.raises(ls.ScanError):
            ls.span(early, late)


# ---- a lane run's log

LOG = """jiroa_bench: the fit and trained codes of run/spec/lane/tt (no characterisation, no training)
trained_trim_e = 65
trained_trim_o = 0
trained_dly = 10
clock_shift_ps = -240
eye_height_mv = 154.2
errors = 35
bits = 275
compare_first_sent_bit = 44
jiroa_bench: meas.slicer_margin: an edge left the front end's sign window
"""


def test_a_lane_log_gives_its_run():
    probe = ls.probe_from_log(LOG, -240, CODES)
    assert probe == ls.Probe(-240.0, 35, 275, 44)
    assert not probe.clean(44)
    assert ls.read_figures(LOG)["eye_height_mv"] == 154.2


@pytest.mark.parametrize("change,what", [
    (("errors = 35\nbits = 275\n", ""), "no errors, bits"),                 # the bench stopped before them
    (("clock_shift_ps = -240", "clock_shift_ps = 240"), "not -240"),        # the shift did not reach the deck
    (("errors = 35", "errors = 300"), "300 errors in 275"),
    (("errors = 35", "errors = 3.5"), "not a whole number"),
    (("errors = 35", "errors = many"), "not a number"),
    (("bits = 275", "bits = nan"), "bits = nan"),
    (("trained_dly = 10", "trained_dly = 11"), "not RUN's 10"),
    (("eye_height_mv = 154.2", "bits = 275"), "printed twice"),
])
def test_a_garbled_lane_log_fails(change, what):
    with pytest.raises(ls.ScanError, match=what):
        ls.probe_from_log(LOG.replace(*change), -240, CODES)


def test_the_bench_error_is_said_when_the_run_stopped_early():
    text = LOG.split("errors = 35")[0] + "jiroa_bench: ngspice failed (exit 1); see lane.log\n"
    with pytest.raises(ls.ScanError, match="ngspice failed"):
        ls.probe_from_log(text, -240, CODES)


def test_clean_is_no_error_and_the_same_eye():
    ref = 44
    assert ls.Probe(10, 0, 275, 44).clean(ref)
    assert ls.Probe(200, 0, 275, 36).clean(ref)          # a byte earlier: the comparison's start, no slip
    assert ls.Probe(290, 0, 274, 45).clean(ref) is False  # the next eye: one bit off
    assert ls.Probe(-290, 0, 274, 43).clean(ref) is False
    assert ls.Probe(240, 1, 275, 44).clean(ref) is False


def test_the_run_at_zero_must_print_the_runs_figures():
    ref = {name: 1.0 for name in ls.MUST_MATCH} | {"cpu_s_per_bit": 5.0, "fit_fe_gain": 5.1}
    scan = dict(ref, cpu_s_per_bit=6.0, clock_shift_ps=0.0)
    assert ls.same_figures(ref, scan) == []
    assert ls.same_figures(ref, dict(scan, sampling_margin_ui=0.9)) == [("sampling_margin_ui", 1.0, 0.9)]
    with pytest.raises(ls.ScanError):
        ls.same_figures(ref, {k: v for k, v in scan.items() if k != "errors"})


# ---- the model's noiseless window

def noiseless_bathtub(even, odd, step_ps=1.0):
    """Bathtub rows whose BER is 0 (log10 -300, the tool's floor) inside each slicer's window
    (early_ps, late_ps from the instant) and 1e-5 outside."""
    phase = np.arange(-500.0, 500.0 + step_ps / 2, step_ps)
    rows = [phase * 1e-12, phase / 500.0]
    for early, late in (even, odd):
        rows.append(np.where((phase >= -early) & (phase <= late), -300.0, -5.0))
    return np.column_stack(rows)


def test_model_window_known_walls_each_slicer_and_the_bit():
    w = ls.model_window(noiseless_bathtub((240, 220), (230, 225)))
    assert w["even"] == (pytest.approx(240, abs=0.01), pytest.approx(220, abs=0.01))
    assert w["odd"] == (pytest.approx(230, abs=0.01), pytest.approx(225, abs=0.01))
    assert w["bit"] == (pytest.approx(230, abs=0.01), pytest.approx(220, abs=0.01))


def test_model_window_refuses_an_instant_that_errs():
    with pytest.raises(ls.ScanError):
        ls.model_window(noiseless_bathtub((-10, 220), (230, 225)))


def test_model_window_from_the_tool_on_the_hand_written_case(tmp_path):
    """The tool's noiseless bathtub at a code of the hand-written case: a window that holds the instant,
    within a UI, and within 2 ps of the walls that the tool itself prints at BER 1e-12 (no pattern errs
    below it but those of 1e-12 and less, which move the walls by about 1 ps)."""
    if not ls.MODEL_TOOL.is_file():
        pytest.fail("build/model/jiroa_model is not built (make model)")
    w = ls.run_model_window(CASES / "model_params_tt.txt", {"trim_e": 0, "trim_o": 0, "dly": 8}, tmp_path)
    printed = ls.read_figures((tmp_path / "model_window.log").read_text())
    for slicer in ("even", "odd"):
        early, late = w[slicer]
        assert 0 < early < 500 and 0 < late < 500
        assert early == pytest.approx(printed[f"timing_early_{slicer}_ui"] * 500, abs=2)
        assert late == pytest.approx(printed[f"timing_late_{slicer}_ui"] * 500, abs=2)
    assert w["bit"] == (min(w["even"][0], w["odd"][0]), min(w["even"][1], w["odd"][1]))
    assert math.isfinite(sum(w["bit"]))


# ---- the plot's reader (benches/plot_margin_scan.py)

def scan_file(path, **change):
    corner = {"corner": "ss", "runs": [[0, 0, 275, 13, True], [-240, 35, 275, 13, False], [250, 42, 274, 13, False]],
              "early_ps": -218, "late_ps": 218, "model": {"bit": [244, 221]}}
    corner.update(change)
    path.write_text(__import__("json").dumps({"corners": [corner]}))
    return path


def test_the_plot_draws_a_scan(tmp_path):
    import plot_margin_scan as pm
    out = tmp_path / "scan.png"
    pm.plot(scan_file(tmp_path / "scan.json"), out)
    assert out.stat().st_size > 1000


@pytest.mark.parametrize("change", [{"runs": [[0, 300, 275, 13, True]]}, {"runs": [[0, 0, 275]]}, {"runs": []},
                                    {"early_ps": 20}, {"late_ps": -5}, {"model": {}}])
def test_the_plot_refuses_a_garbled_scan(tmp_path, change):
    import plot_margin_scan as pm
    with pytest.raises(pm.ScanFileError):
        pm.read_scan(scan_file(tmp_path / "scan.json", **change))
    with pytest.raises(pm.ScanFileError):
        pm.read_scan(tmp_path / "none.json")
