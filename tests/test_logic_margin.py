"""Tests of the logic bench's margin cases (tb/run_logic.py, margin_of and margin_cases): the margin from
the trained instant to the nearer wall read from bathtubs of known walls (the model's tool stood in for),
the 0.3 UI limit, listed misses against failures, missing and garbled input; and the committed perturbed
parameter files against their generator (tests/cases/perturbed_make_cases.py).
Run: python3 -m pytest tests/test_logic_margin.py"""
import importlib.util
import sys
from pathlib import Path

import pytest

import characterise

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(CASES))
import bathtub_make_cases as bathtubs  # noqa: E402  (its bathtub curve, walls known exactly)
_spec = importlib.util.spec_from_file_location("run_logic", ROOT / "tb" / "run_logic.py")
run_logic = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(run_logic)

_spec = importlib.util.spec_from_file_location("perturbed_make_cases", CASES / "perturbed_make_cases.py")
make_cases = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(make_cases)


def bathtub(path, even, odd):
    """A bathtub file with walls EVEN = (a, b) and ODD (UI; the passing window a..b; the instant at 0)."""
    xs = [k / 500 for k in range(-500, 501)]
    lines = ["# phase_s phase_ui log10_ber_even log10_ber_odd (a test case)"]
    lines += [f"{x * 5e-10:.6e} {x:.6f} {bathtubs.curve(x, *even):.4f} {bathtubs.curve(x, *odd):.4f}" for x in xs]
    Path(path).write_text("\n".join(lines) + "\n")


def write_report(path, trained=1, flags=None):
    vals = {"trained": trained, "state": 2}
    for bit in range(16):
        vals.update({f"bit{bit}_trim_e": 3, f"bit{bit}_trim_o": 19, f"bit{bit}_dly": 8 + bit,
                     f"bit{bit}_best_dly": 9 + bit, f"bit{bit}_flags": (flags or {}).get(bit, 0)})
    Path(path).write_text("".join(f"{k} = {v}\n" for k, v in vals.items()))


@pytest.fixture
def tool(tmp_path, monkeypatch):
    """The model's bathtub tool stood in for: WALLS[(case, bit)] = (even, odd) walls, default a wide eye
    (margin 0.4 UI); None writes no file. Records the calls."""
    walls, calls = {}, []

    def fake(env, name, argv, log_name=None):
        args = [str(a) for a in argv]
        case = name.removesuffix("_bathtub")
        bit = int(args[args.index("--bit") + 1])
        calls.append((case, bit, args))
        out = Path(args[args.index("--out") + 1])
        out.parent.mkdir(parents=True, exist_ok=True)
        w = walls.get((case, bit), ((-0.45, 0.40), (-0.42, 0.43)))
        if w is not None:
            bathtub(out, *w)
        return out.parent, ""
    monkeypatch.setattr(run_logic.jiroa_bench, "run_tool", fake)
    return walls, calls


NAMES = ["fit_ss", "ff_clk_m80ps"]


def run(tmp_path, names=NAMES, listed=None, reports=None):
    for name in names:
        write_report(tmp_path / f"{name}.report", **(reports or {}).get(name, {}))
    return run_logic.margin_cases(tmp_path, names, listed or {})


def test_margin_known_answer(tmp_path, tool, capsys):
    walls, calls = tool
    walls[("fit_ss", 6)] = ((-0.33, 0.52), (-0.61, 0.31))     # odd slicer's late wall: 0.31 UI
    write_report(tmp_path / "fit_ss.report")
    got = run_logic.margin_of(tmp_path, "fit_ss", run_logic.PARAMS_SS, run_logic.NOMINAL_CASE)
    assert got[0] == pytest.approx(0.31, abs=1e-6) and got[1:] == (6, 1, 14)
    # 16 phase bathtubs on the case's own parameter and case files, at its trained codes
    assert sorted(c[1] for c in calls) == list(range(16))
    args = calls[0][2]
    assert args[args.index("--params") + 1] == str(ROOT / run_logic.PARAMS_SS)
    assert args[args.index("--case") + 1] == str(ROOT / run_logic.NOMINAL_CASE)
    assert "--vout" not in args
    for key, value in (("--jitter-rms", "2e-12"), ("--noise-rms", "1e-3"), ("--ber", "1e-12")):
        assert args[args.index(key) + 1] == value
    bit3 = [c[2] for c in calls if c[1] == 3][0]
    assert bit3[bit3.index("--dly") + 1] == "11" and bit3[bit3.index("--trim-o") + 1] == "19"


def test_limit_both_sides_and_worst_in_either_case(tmp_path, tool, capsys):
    walls, _ = tool
    walls[("fit_ss", 2)] = ((-0.29, 0.50), (-0.50, 0.50))      # 0.29 UI: fails
    walls[("ff_clk_m80ps", 9)] = ((-0.50, 0.50), (-0.50, 0.301))   # 0.301 UI: passes
    failures, misses = run(tmp_path)
    assert (failures, misses) == (1, [])
    out = capsys.readouterr().out
    assert "case fit_ss: margin = 0.290 UI at bit 2 slicer 0 code 10" in out
    assert "case fit_ss: FAIL margin below 0.3 UI" in out
    assert "case ff_clk_m80ps: margin = 0.301 UI at bit 9 slicer 1 code 17" in out
    # the other way round
    walls[("fit_ss", 2)] = ((-0.50, 0.50), (-0.50, 0.50))
    walls[("ff_clk_m80ps", 9)] = ((-0.50, 0.50), (-0.15, 0.50))
    (tmp_path / "b").mkdir()
    assert run(tmp_path / "b") == (1, [])
    assert "case ff_clk_m80ps: FAIL" in capsys.readouterr().out


def test_listed_miss_is_not_a_failure_but_is_counted(tmp_path, tool, capsys):
    walls, _ = tool
    walls[("ff_clk_m80ps", 0)] = ((-0.2, 0.5), (-0.5, 0.5))
    failures, misses = run(tmp_path, listed={"ff_clk_m80ps": "why"})
    assert (failures, misses) == (0, ["ff_clk_m80ps"])
    err = capsys.readouterr().err
    assert "listed margin misses (below 0.3 UI or not measured): ff_clk_m80ps" in err
    # a listed case that passes is said, and is no miss
    walls[("ff_clk_m80ps", 0)] = ((-0.5, 0.5), (-0.5, 0.5))
    failures, misses = run(tmp_path, listed={"ff_clk_m80ps": "why"})
    assert (failures, misses) == (0, [])
    assert "is listed as a margin miss and passes now" in capsys.readouterr().err


def test_listed_miss_names_on_stderr(tmp_path, tool, capsys):
    walls, _ = tool
    walls[("fit_ss", 4)] = ((-0.1, 0.5), (-0.5, 0.5))
    run(tmp_path, listed={"fit_ss": "why"})
    err = capsys.readouterr().err
    assert "listed margin misses" in err and "fit_ss" in err


@pytest.mark.parametrize("report, why", [({"trained": 0}, "did not train"), ({"flags": {5: 4}}, "flags on bit 5 (4)")])
def test_case_without_margin_fails_or_is_a_miss(tmp_path, tool, capsys, report, why):
    _, calls = tool
    assert run(tmp_path, reports={"fit_ss": report}) == (1, [])
    assert f"case fit_ss: margin not measured: {why}" in capsys.readouterr().out
    assert not [c for c in calls if c[0] == "fit_ss"]
    assert run(tmp_path, reports={"fit_ss": report}, listed={"fit_ss": "why"}) == (0, ["fit_ss"])


def test_instant_outside_fails(tmp_path, tool, capsys):
    walls, _ = tool
    walls[("fit_ss", 12)] = ((0.05, 0.50), (-0.5, 0.5))          # the instant (0) before the early wall
    assert run(tmp_path) == (1, [])
    assert "instant outside its window at 1e-12: bit 12 even" in capsys.readouterr().out


def test_missing_or_garbled_input_fails(tmp_path, tool, capsys):
    walls, _ = tool
    with pytest.raises(run_logic.BenchError, match="fit_ss"):
        run_logic.margin_cases(tmp_path, ["fit_ss"], {})                 # no report
    (tmp_path / "fit_ss.report").write_text("trained = 1\nbit0_dly = x\n")
    with pytest.raises(run_logic.BenchError):
        run_logic.margin_cases(tmp_path, ["fit_ss"], {})
    walls[("fit_ss", 7)] = None                                          # no bathtub written
    with pytest.raises(run_logic.BenchError, match="margin"):
        run(tmp_path)


def test_margin_cases_are_cases():
    rows = {row[0]: row for row in run_logic.CASES}
    for name in run_logic.MARGIN_CASES:   # a whole bus trained on a fit or a copy of one, no bit failing
        assert rows[name][1] in ("dead_codes", "nominal")
        assert rows[name][2] in (run_logic.NOMINAL_CASE, run_logic.RX_LATE_CASE)
        assert rows[name][5] not in (run_logic.PARAMS, run_logic.PARAMS_DEAD)
    assert set(run_logic.MARGIN_MISSES) <= set(run_logic.MARGIN_CASES)
    assert run_logic.MARGIN_MIN_UI == 0.3


# ---- the committed perturbed copies are the generator's, and none is the row's

def test_committed_copies_are_generated(tmp_path):
    for path in make_cases.write_all(tmp_path):
        assert path.read_text() == (CASES / path.name).read_text(), path.name
    used = {row[5] for row in run_logic.CASES}
    for name, src, scale, shift in make_cases.COPIES:
        assert f"tests/cases/{name}" in used
        assert scale not in (0.8, 1.25) and round(shift * 1e12) not in (-150, 150)
        copy = characterise.read_params((CASES / name).read_text())
        base = characterise.read_params((CASES / src).read_text())
        live = [k for k in range(32) if k not in base["dly_dead_codes"]][-1]
        assert copy["dly_delay_s"][live] == pytest.approx(scale * base["dly_delay_s"][live], rel=1e-9)
        assert copy["clk_ckdb_delay_s"] == pytest.approx(base["clk_ckdb_delay_s"] + shift, rel=1e-9)


# ---- listed check misses

def test_listed_check_misses():
    listed = {("fit_ss", "bit7_trim_e"): "a note"}
    text = "check trained: PASS\ncheck bit7_trim_e: FAIL logic index 9, model best 7\ncheck bit3_dly: FAIL x\n"
    assert run_logic.listed_check_misses("fit_ss", text, listed) == ["bit7_trim_e"]     # bit3_dly is a failure
    assert run_logic.listed_check_misses("fit_tt", text, listed) == []                   # another case: a failure
    assert run_logic.listed_check_misses("fit_ss", "check bit7_trim_e: PASS logic index 7\n", listed) == []
    assert run_logic.listed_check_misses("fit_ss", "check bit7_trim_e_x: FAIL\n", listed) == []


def test_listed_check_misses_are_cases_with_notes():
    names = {row[0] for row in run_logic.CASES}
    for (case, check), note in run_logic.CHECK_MISSES.items():
        assert case in names and check
        assert (ROOT / note).is_file()


# ---- the bench's own count: a listed check miss is not a failure, any other FAIL is

def fake_bench(tmp_path, monkeypatch, fails):
    """run_logic.main with jiroa_tb, vvp and the margin cases stood in for: every case passes its 10
    checks but FAILS[case] (a list of check names); returns the printed figures and stderr."""
    tb = ROOT / "build" / "tb"
    for f in ("jiroa_tb", "reset_tb.vvp") + tuple(f"unit_{u}_tb.vvp" for u in run_logic.UNITS):
        if not (tb / f).is_file():
            pytest.fail(f"build/tb/{f} is not built (make tb)")

    def fake_run(cmd, log):
        if cmd[0] == "vvp":
            if "reset_tb" in cmd[-1]:
                return 0, ("reset_unknown_outputs = 0\nreset_output_bits = 668\nreset_samples = 10\n"
                           "reset_registers_read = 192\nreset_unknown_registers = 0\nreset_wrong_registers = 0\n"
                           "reset_wrong_pins = 0\nreset_bringup_trained = 1\n")
            return 0, "check a: PASS\nunit_checks = 1\nunit_failures = 0\n"
        args = dict(a[1:].split("=", 1) for a in cmd[1:] if "=" in a)   # +verilator+... take no value
        name = Path(args["report"]).stem
        failed = fails.get(name, [])
        text = "".join(f"check c{k}: PASS\n" for k in range(10 - len(failed)))
        text += "".join(f"check {c}: FAIL x\n" for c in failed)
        vals = {k: 0 for k in run_logic.REPORT_INT_KEYS}
        vals.update({"checks": 10, "failures": len(failed), "trained": 1, "cpu_s": 1.0})
        vals.update({f"bit{k}_dly": 20 for k in range(16)})
        Path(args["report"]).write_text("".join(f"{k} = {v}\n" for k, v in vals.items()))
        return 0, text
    monkeypatch.setattr(run_logic, "run", fake_run)
    monkeypatch.setattr(run_logic, "margin_cases", lambda out: (0, []))
    # the listed misses stood in for (the bench's own list is empty on these sources)
    monkeypatch.setattr(run_logic, "CHECK_MISSES", {("fit_ss", "bit7_trim_e"): "docs/notes/logic-offset-fit-ss-trim.md",
                                                    ("ss_dly_x0p9", "bit7_trim_e"): "docs/notes/logic-offset-fit-ss-trim.md"})
    assert run_logic.main(["--out", str(tmp_path), "--no-build"]) == 0


def printed(capsys):
    out = capsys.readouterr()
    return {m.split(" = ")[0]: int(m.split(" = ")[1]) for m in out.out.splitlines() if " = " in m and
            not m.startswith("case ")}, out.err


def test_listed_check_miss_counted_apart(tmp_path, monkeypatch, capsys):
    fake_bench(tmp_path, monkeypatch, {"fit_ss": ["bit7_trim_e"], "ss_dly_x0p9": ["bit7_trim_e"]})
    f, err = printed(capsys)
    assert (f["failures"], f["check_misses"]) == (0, 2)
    assert "fit_ss:bit7_trim_e, ss_dly_x0p9:bit7_trim_e" in err


def test_unlisted_fail_is_a_failure(tmp_path, monkeypatch, capsys):
    fake_bench(tmp_path, monkeypatch, {"fit_ss": ["bit7_trim_e", "bit3_dly"], "fit_tt": ["bit7_trim_e"]})
    f, err = printed(capsys)
    assert (f["failures"], f["check_misses"]) == (2, 1)       # fit_ss's bit3_dly and fit_tt's bit7_trim_e
    assert "ss_dly_x0p9:bit7_trim_e is listed as a check miss and passes now" in err
