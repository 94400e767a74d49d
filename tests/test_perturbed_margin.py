"""Tests of the blocks bench's perturbed trainings (benches/jiroa_bench.py, perturbed_figures: the row
timing_margin_perturbed): the worst of five sets with the logic bench and the model's bathtub tool stood
in for by known reports and the hand-written bathtub files of tests/cases/ (their walls known exactly,
tests/cases/bathtub_make_cases.py), and once on the real tools (build/model/jiroa_model and
build/tb/jiroa_tb, `make model tb`) on a hand-written parameter file.
Run: python3 -m pytest tests/test_perturbed_margin.py"""
import shutil
from pathlib import Path

import pytest

import characterise
import jiroa_bench as jb
import meas
import perturb

CASES = Path(__file__).resolve().parent / "cases"
PARAMS = CASES / "model_params_tt.txt"
SETS = jb.PERTURBED_SETS          # fit, dly_x0p8, dly_x1p25, clk_m150ps, clk_p150ps


def wide_margin():
    _, data = meas.read_bathtub(CASES / "bathtub_wide.txt")
    return min(meas.bathtub_walls(data[:, 1], data[:, c], 1e-12).margin for c in (2, 3))


def report(trained=1, flags=None, dly0=10):
    r = {"trained": float(trained), "trained_word_clocks": 3705.0 if trained else -1.0, "state": 2.0,
         "fail_code": 0.0}
    for bit in range(16):
        r.update({f"bit{bit}_trim_e": 1.0, f"bit{bit}_trim_o": 17.0, f"bit{bit}_dly": float(dly0 + bit),
                  f"bit{bit}_best_dly": float(dly0 + bit + 1), f"bit{bit}_flags": float((flags or {}).get(bit, 0))})
    return r


class Fakes:
    """train() and run_tool() stood in for: REPORTS {set: report} (default a trained one), FILES
    {(set, bit): bathtub file or None} (default the wide case); records what ran."""

    def __init__(self, tmp_path, monkeypatch, reports=None, files=None):
        self.reports, self.files = reports or {}, files or {}
        self.trained, self.bathtubs = [], []
        self.env = {"SIGNOFF_DIR": str(tmp_path)}
        monkeypatch.setattr(jb, "train", self.train)
        monkeypatch.setattr(jb, "run_tool", self.run_tool)

    def train(self, env, params, name, mission_bits, case=None, require=True, prbs7_bits=None):
        name = name.removeprefix("perturbed_")
        self.trained.append((name, Path(params), mission_bits, case, require, prbs7_bits))
        return self.reports.get(name, report())

    def run_tool(self, env, name, argv, log_name=None):
        args = [str(a) for a in argv]
        assert args[1] == "bathtub"
        name = name.removeprefix("perturbed_").removesuffix("/bathtub")
        name = "fit" if name == "bathtub" else name
        bit = int(args[args.index("--bit") + 1])
        self.bathtubs.append((name, bit, "--vout" in args, Path(args[args.index("--params") + 1])))
        src = self.files.get((name, bit), "bathtub_wide.txt")
        out = Path(args[args.index("--out") + 1])
        out.parent.mkdir(parents=True, exist_ok=True)
        if src is not None:
            shutil.copy(CASES / src, out)
        return out.parent, ""

    def fit(self):
        """The fit set's BathtubSet, as the bus run's bathtubs make it (through the fake tool)."""
        return jb.bathtub_set(self.env, PARAMS, self.reports.get("fit", report()), voltage=False)


def figures(capsys):
    out = capsys.readouterr()
    figs = {}
    for line in out.out.splitlines():
        name, value = (w.strip() for w in line.split("="))
        figs[name] = float(value)
    return figs, out.err


def run(tmp_path, monkeypatch, capsys, reports=None, files=None, fit=True):
    fakes = Fakes(tmp_path, monkeypatch, reports, files)
    fit_bt = fakes.fit() if fit else None
    result = jb.perturbed_figures(fakes.env, PARAMS, (reports or {}).get("fit", report()), fit_bt)
    figs, err = figures(capsys)
    return fakes, result, figs, err


# ---- the worst of the five sets, a known answer, the worse one in either place

def test_worst_set_known_answer(tmp_path, monkeypatch, capsys):
    fakes, _, f, _ = run(tmp_path, monkeypatch, capsys, files={("dly_x1p25", 3): "bathtub_known.txt"})
    assert f["timing_margin_perturbed_ui"] == pytest.approx(0.155, abs=1e-3)     # the odd slicer's early wall
    assert f["timing_margin_perturbed_set"] == SETS.index("dly_x1p25") == 2
    assert (f["timing_margin_perturbed_bit"], f["timing_margin_perturbed_slicer"], f["timing_margin_perturbed_code"]) == (3, 1, 13)
    assert f["timing_margin_perturbed_dly_x1p25_ui"] == pytest.approx(0.155, abs=1e-3)
    for name in ("dly_x0p8", "clk_m150ps", "clk_p150ps"):
        assert f[f"timing_margin_perturbed_{name}_ui"] == pytest.approx(wide_margin(), abs=1e-9)
    assert wide_margin() > 0.2                 # the known case is the worse one by far
    assert "timing_margin_perturbed_fit_ui" not in f       # the fit set's figure is timing_margin_ui


@pytest.mark.parametrize("where", ["fit", "dly_x0p8", "clk_p150ps"])
def test_worst_set_in_either_place(tmp_path, monkeypatch, capsys, where):
    _, _, f, _ = run(tmp_path, monkeypatch, capsys, files={(where, 11): "bathtub_known_swapped.txt"})
    assert f["timing_margin_perturbed_set"] == SETS.index(where)
    assert f["timing_margin_perturbed_ui"] == pytest.approx(0.155, abs=1e-3)
    assert (f["timing_margin_perturbed_bit"], f["timing_margin_perturbed_slicer"]) == (11, 0)


def test_two_sets_unequal_both_orders(tmp_path, monkeypatch, capsys):
    # bathtub_known (0.155 UI) against bathtub_wide: the smaller wins wherever it stands
    _, _, a, _ = run(tmp_path / "a", monkeypatch, capsys, files={("dly_x0p8", 2): "bathtub_known.txt",
                                                                 ("clk_m150ps", 2): "bathtub_wide.txt"})
    _, _, b, _ = run(tmp_path / "b", monkeypatch, capsys, files={("dly_x0p8", 2): "bathtub_wide.txt",
                                                                 ("clk_m150ps", 2): "bathtub_known.txt"})
    assert a["timing_margin_perturbed_set"] == SETS.index("dly_x0p8")
    assert b["timing_margin_perturbed_set"] == SETS.index("clk_m150ps")
    assert a["timing_margin_perturbed_ui"] == b["timing_margin_perturbed_ui"] == pytest.approx(0.155, abs=1e-3)


# ---- what runs: the copies, the trainings, the bathtubs

def test_copies_trainings_and_bathtubs(tmp_path, monkeypatch, capsys):
    fakes, _, _, err = run(tmp_path, monkeypatch, capsys)
    trained = {t[0]: t for t in fakes.trained}
    own = [name for name, _, _ in perturb.OWN_SETS]
    assert sorted(trained) == sorted(list(SETS[1:]) + own)   # the fit is not trained again
    for name, scale, shift in perturb.ROW_SETS:
        _, path, mission, case, require, prbs7 = trained[name]
        assert path == tmp_path / f"perturbed_{name}" / "params.txt"
        assert (mission, prbs7, require) == (0, 0, False) and case == jb.BUS_CASE
        copy = characterise.read_params(path.read_text())
        base = characterise.read_params(PARAMS.read_text())
        assert copy["dly_delay_s"][20] == pytest.approx(base["dly_delay_s"][20] * scale, rel=1e-9)
        assert copy["clk_ckd_delay_s"] == pytest.approx(base["clk_ckd_delay_s"] + shift, rel=1e-9)
        assert path.read_text().startswith("# GENERATED FILE")
    # 16 phase bathtubs a set, on its own copy, no threshold sweep
    for name in list(SETS[1:]) + own:
        runs = [b for b in fakes.bathtubs if b[0] == name]
        assert sorted(b[1] for b in runs) == list(range(16))
        assert all(not b[2] and b[3] == tmp_path / f"perturbed_{name}" / "params.txt" for b in runs)
    # each set's codes against the model's best on stderr
    for name in SETS:
        assert f"set {name}: trained in 3705 word clocks" in err
    assert "0:10/11 1:11/12" in err


# ---- a set without a margin: no row figure, the reason on stderr

def test_set_that_does_not_train(tmp_path, monkeypatch, capsys):
    fakes, result, f, err = run(tmp_path, monkeypatch, capsys, reports={"clk_m150ps": report(trained=0)})
    assert "timing_margin_perturbed_ui" not in f and "timing_margin_perturbed_clk_m150ps_ui" not in f
    assert "timing_margin_perturbed_clk_p150ps_ui" in f and result["clk_m150ps"] is None
    assert "set clk_m150ps: the logic did not train" in err
    assert not [b for b in fakes.bathtubs if b[0] == "clk_m150ps"]


def test_instant_outside_its_window(tmp_path, monkeypatch, capsys):
    _, _, f, err = run(tmp_path, monkeypatch, capsys, files={("dly_x1p25", 9): "bathtub_outside.txt"})
    assert "timing_margin_perturbed_ui" not in f and "timing_margin_perturbed_dly_x1p25_ui" not in f
    assert "timing_margin_perturbed_dly_x0p8_ui" in f
    assert "set dly_x1p25: the trained sampling instant is outside" in err and "bit 9 even" in err


def test_flagged_bit(tmp_path, monkeypatch, capsys):
    fakes, _, f, err = run(tmp_path, monkeypatch, capsys, reports={"dly_x0p8": report(flags={6: 4})})
    assert "timing_margin_perturbed_ui" not in f and "timing_margin_perturbed_dly_x0p8_ui" not in f
    assert "set dly_x0p8: bit 6 (flags 4) trained with flags" in err
    assert not [b for b in fakes.bathtubs if b[0] == "dly_x0p8"]


def test_fit_without_margin(tmp_path, monkeypatch, capsys):
    _, result, f, err = run(tmp_path, monkeypatch, capsys, fit=False)
    assert "timing_margin_perturbed_ui" not in f and result["fit"] is None
    assert all(f"timing_margin_perturbed_{name}_ui" in f for name in SETS[1:])
    assert "sets fit have no margin" in err


# ---- failures of the bench

def test_garbled_parameter_file_fails(tmp_path, monkeypatch, capsys):
    bad = tmp_path / "bad.txt"
    bad.write_text(PARAMS.read_text().replace("clk_ckd_delay_s = 8.16e-10", "clk_ckd_delay_s = 8.16e-10 1"))
    fakes = Fakes(tmp_path, monkeypatch)
    with pytest.raises(jb.BenchError, match="clk_ckd_delay_s"):
        jb.perturbed_figures(fakes.env, bad, report(), None)
    assert not fakes.trained


def test_missing_bathtub_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(meas.MeasureError):
        run(tmp_path, monkeypatch, capsys, files={("clk_p150ps", 4): None})


def test_garbled_bathtub_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(meas.MeasureError):
        run(tmp_path, monkeypatch, capsys, files={("dly_x0p8", 0): "bathtub_garbled_nan.txt"})


def test_garbled_report_fails(tmp_path, monkeypatch, capsys):
    r = report()
    del r["bit5_best_dly"]
    with pytest.raises(jb.BenchError, match="bit5_best_dly"):
        run(tmp_path, monkeypatch, capsys, reports={"dly_x1p25": r})


def test_failed_training_process_fails(tmp_path, monkeypatch):
    fakes = Fakes(tmp_path, monkeypatch)

    def failing(env, params, name, *args, **kwargs):
        if name.endswith("clk_m150ps"):
            raise jb.BenchError("jiroa_tb failed (exit 1)")
        return report()
    monkeypatch.setattr(jb, "train", failing)
    with pytest.raises(jb.BenchError, match="exit 1"):
        jb.perturbed_figures(fakes.env, PARAMS, report(), None)


# ---- on the real tools: the model's best codes move with the clock path's shift, the right way

def test_perturbed_alone_on_the_model(tmp_path, capsys):
    results = jb.perturbed_alone(PARAMS, tmp_path)
    f, err = figures(capsys)
    assert set(results) == set(SETS)
    best = {name: [int(jb.read_report(tmp_path / (f"perturbed_{name}" if name != "fit" else "bus") / "report.txt")
                       [f"bit{b}_best_dly"]) for b in range(16)] for name in SETS}
    step = 19.5e-12                         # model_params_tt.txt: dly_delay_s 19.5 ps a code
    per_ui = 500e-12 / step
    for name, shift in (("clk_m150ps", -150e-12), ("clk_p150ps", 150e-12)):
        for b in range(16):
            d = (best[name][b] - best["fit"][b] + per_ui / 2) % per_ui - per_ui / 2    # codes, within half a UI
            # a later clock (+150 ps) samples later: the best code moves 7.7 codes down, an earlier one up
            assert d == pytest.approx(-shift / step, abs=1.5), (name, b, best[name][b], best["fit"][b])
    for name in SETS[1:]:
        assert f"timing_margin_perturbed_{name}_ui" in f or f"set {name}:" in err


# ---- timing_margin_loss: the trained code against the best live code (meas.code_margins)

def test_loss_known_answer_both_orders(tmp_path, monkeypatch, capsys):
    # bit 3 of the fit trained at code 13 of model_params_tt.txt (19.5 ps a code on CKD, 19.8 on CKDB:
    # 0.039 and 0.0396 UI). bathtub_known: even window -0.305..+0.205 UI, odd -0.155..+0.345: code 13
    # keeps min(0.205, 0.155) = 0.155; code 14 min(0.205 - 0.039, 0.155 + 0.0396) = 0.166, code 15
    # 0.205 - 0.078 = 0.127: the loss is 0.011 UI. Swapped (even -0.155..+0.345, odd -0.305..+0.205):
    # code 14 keeps min(0.155 + 0.039, 0.205 - 0.0396) = 0.1654, a loss of 0.0104. The wide case elsewhere
    # loses nothing (its best code is its trained one).
    _, _, f, err = run(tmp_path / "a", monkeypatch, capsys, files={("fit", 3): "bathtub_known.txt"})
    assert f["timing_margin_loss_fit_ui"] == pytest.approx(0.011, abs=1e-4)
    assert f["timing_margin_loss_fit_bit"] == 3
    assert f["timing_margin_loss_ui"] == pytest.approx(0.011, abs=1e-4)
    assert (f["timing_margin_loss_set"], f["timing_margin_loss_bit"]) == (0, 3)
    for name in SETS[1:]:
        assert f[f"timing_margin_loss_{name}_ui"] == pytest.approx(0.0, abs=1e-9)
    assert "best live code 14" in err
    _, _, g, _ = run(tmp_path / "b", monkeypatch, capsys, files={("fit", 3): "bathtub_known_swapped.txt"})
    assert g["timing_margin_loss_ui"] == pytest.approx(0.0104, abs=1e-4)


def test_loss_worst_set_in_either_place(tmp_path, monkeypatch, capsys):
    _, _, f, _ = run(tmp_path, monkeypatch, capsys, files={("clk_p150ps", 3): "bathtub_known.txt"})
    assert f["timing_margin_loss_set"] == SETS.index("clk_p150ps")
    assert f["timing_margin_loss_ui"] > 0.005 and f["timing_margin_loss_fit_ui"] == pytest.approx(0.0, abs=1e-9)


def test_loss_not_measured_without_a_margin(tmp_path, monkeypatch, capsys):
    _, _, f, err = run(tmp_path, monkeypatch, capsys, files={("dly_x1p25", 9): "bathtub_outside.txt"})
    assert "timing_margin_loss_ui" not in f and "timing_margin_loss_dly_x1p25_ui" not in f
    assert "set dly_x1p25: no loss figure" in err


def test_own_sets_are_listed_misses(tmp_path, monkeypatch, capsys):
    # an own set that does not train has no loss figure: a listed miss, counted, the bench not failed
    own = perturb.OWN_SETS[0][0]
    _, _, f, err = run(tmp_path, monkeypatch, capsys, reports={own: report(trained=0)})
    assert f["timing_margin_loss_own_misses"] == 1 and "timing_margin_loss_ui" in f
    assert f"listed misses of the bench's own sets" in err and own in err


def test_deskew_bits_off_best(capsys):
    # report(): bit k trained at 10 + k, the model's best 11 + k: one code step apart, none off
    jb.off_best_figures(PARAMS, report())
    f, _ = figures(capsys)
    assert f["deskew_bits_off_best"] == 0
    r = report()
    r["bit4_best_dly"] = 16.0      # two codes late of 14: off
    jb.off_best_figures(PARAMS, r)
    f, err = figures(capsys)
    assert f["deskew_bits_off_best"] == 1 and "bit 4 (code 14, best 16" in err
    jb.off_best_figures(PARAMS, report(trained=0))
    f, _ = figures(capsys)
    assert "deskew_bits_off_best" not in f


# ---- benches/deskew_study.py: its own arithmetic (the rest is meas's, tested in tests/test_meas.py)

def test_study_bounded_codes_per_ui():
    import deskew_study as ds
    p, f = True, False
    # one closure of 3 codes at 12..14, passing 0..11 and 15..31: P + F - 1 = 17 + 3 - 1 = 19; no pair:
    # the middle of 19 and the range's 31 is 25
    one = [p] * 12 + [f] * 3 + [p] * 17
    assert ds.bounded_u([one]) == 25
    # a closure at 22..25 and a cut one at 0..3: early edges at 4 and 26, a pair of 22 codes, taken as
    # it is (above its bound P + F - 1 = 21)
    two = [f] * 4 + [p] * 18 + [f] * 4 + [p] * 6
    assert ds.bounded_u([two]) == 22
    # the other order of the bits: the same answer
    assert ds.bounded_u([one, two]) == ds.bounded_u([two, one]) == 22
