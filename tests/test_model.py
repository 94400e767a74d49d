"""Tests of the C++ model (model/): its unit-test binary and its command-line tool.

`make test` builds the model first (`make model`); a binary that is not there fails these tests (never
a skip). Known answers: the unit binary's (tests/model/test_model.cpp); here the tool's errors, the
bathtub's choice of the worse slicer in both orders, its walls against the code, the trims and
threshold sweep, an instant outside its window, and the bus's determinism.
Run: make model && python3 -m pytest tests/test_model.py"""
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "build" / "model" / "jiroa_model"
UNIT = ROOT / "build" / "model" / "test_model"
PARAMS = ROOT / "tests" / "cases" / "model_params_tt.txt"


def run(*args, cwd=ROOT):
    if not MODEL.is_file():
        pytest.fail(f"{MODEL} is not built: run `make model`")
    return subprocess.run([str(MODEL), *map(str, args)], cwd=cwd, capture_output=True, text=True, timeout=600)


def figures(text):
    """The `name = number` lines of a run, as {name: float}; each name once."""
    out = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text):
        assert name not in out, f"{name} printed twice"
        out[name] = float(value)
    return out


def test_unit_binary_passes():
    if not UNIT.is_file():
        pytest.fail(f"{UNIT} is not built: run `make model`")
    done = subprocess.run([str(UNIT)], cwd=ROOT, capture_output=True, text=True, timeout=600)
    last = done.stdout.strip().splitlines()[-1]
    assert done.returncode == 0, done.stdout
    assert re.fullmatch(r"\d+ passed, 0 failed", last), last
    assert int(last.split()[0]) >= 100


@pytest.mark.parametrize("args, needle", [
    (["bathtub", "--params", "tests/cases/no_such_file.txt", "--dly", "10", "--out", "x"], "cannot open"),
    (["pad", "--params", PARAMS], "--victim is required"),
    (["bathtub", "--params", PARAMS, "--dly", "40", "--out", "x"], "0..31"),
    (["bathtub", "--params", PARAMS, "--dly", "ten", "--out", "x"], "not a finite number"),
    (["bus", "--params", PARAMS, "--bits", "1000", "--colour", "red"], "unknown option"),
    (["eye", "--params", PARAMS], "unknown command"),
    (["bus", "--params", PARAMS, "--bits", "1000", "--case", "tests/cases/no_such_case.txt"], "cannot open"),
    (["channel", "--params", PARAMS, "--out", "x", "--channel", "tests/cases/no_such.spice"], "cannot open"),
])
def test_tool_fails_with_a_message(args, needle, tmp_path):
    done = run(*args, cwd=ROOT)
    assert done.returncode == 1
    assert needle in done.stderr
    assert "=" not in done.stdout     # no figure printed by a failed run


def test_pad_refuses_a_garbled_bit_file(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("0 1\n1\n0\n")
    bad = tmp_path / "bad.txt"
    bad.write_text("0 1 2\n")
    done = run("pad", "--params", PARAMS, "--victim", bad, "--agg1", good, "--agg2", good, "--t-first", "3.52e-9",
               "--t-stop", "5e-9", "--dt", "1e-12", "--out", tmp_path / "o.txt")
    assert done.returncode == 1 and "is not a bit" in done.stderr


def test_pad_writes_three_columns(tmp_path):
    bits = tmp_path / "b.txt"
    bits.write_text("1\n" * 40)     # a long run of ones: the pad settles at the DC level of a one
    quiet = tmp_path / "q.txt"
    quiet.write_text("0\n" * 40)    # aggressors holding zeros: no crosstalk once settled
    out = tmp_path / "pad.txt"
    done = run("pad", "--params", PARAMS, "--victim", bits, "--agg1", quiet, "--agg2", quiet, "--t-first", "3.52e-9",
               "--t-stop", "20e-9", "--dt", "1e-12", "--out", out)
    assert done.returncode == 0, done.stderr
    rows = [list(map(float, line.split())) for line in out.read_text().splitlines()]
    assert len(rows) == 20001 and all(len(r) == 3 for r in rows)
    # at 15 ns (23 bits of ones in): lift + DC divider of a one (1.755 V x 0.06458), within the
    # aggressors' small crosstalk and the channel's slow tail
    t, pad, fe = rows[15000]
    assert abs(t - 15e-9) < 1e-15
    assert pad == pytest.approx(0.029 + 1.755 * 0.064584, abs=0.004)
    assert fe == pytest.approx(-0.008 + 5.09 * 1.755 * 0.064584, abs=0.03)
    # before the first bit: the idle pad (the lift) and the front end's offset
    assert rows[1000][1] == pytest.approx(0.029, abs=1e-4) and rows[1000][2] == pytest.approx(-0.008, abs=1e-4)


def bathtub(tmp_path, case_text, *extra):
    case = tmp_path / "case.txt"
    case.write_text(case_text)
    done = run("bathtub", "--params", PARAMS, "--case", case, "--dly", "14", "--jitter-rms", "2e-12",
               "--noise-rms", "1e-3", "--ber", "1e-12", "--out", tmp_path / "bt.txt", *extra)
    assert done.returncode == 0, done.stderr
    return figures(done.stdout)


def test_bathtub_takes_the_worse_slicer_in_both_orders(tmp_path):
    # an offset that the trim can't take out (beyond its +-47 mV) narrows that slicer's bathtub
    even = bathtub(tmp_path, "bit7.slicer_offset_e_v = 0.2\n")
    odd = bathtub(tmp_path, "bit7.slicer_offset_o_v = 0.2\n")
    assert even["timing_width_even_ui"] < odd["timing_width_even_ui"] - 0.05
    assert odd["timing_width_odd_ui"] < even["timing_width_odd_ui"] - 0.05
    assert even["timing_width_ui"] == even["timing_width_even_ui"]
    assert odd["timing_width_ui"] == odd["timing_width_odd_ui"]
    # the margin from the code's instant: the nearer wall of the worse slicer
    for f in (even, odd):
        walls = [f[f"timing_{side}_{s}_ui"] for side in ("early", "late") for s in ("even", "odd")]
        assert f["timing_margin_ui"] == pytest.approx(min(walls), abs=1e-5)
    assert min(even["timing_early_even_ui"], even["timing_late_even_ui"]) < \
        min(even["timing_early_odd_ui"], even["timing_late_odd_ui"]) - 0.02
    assert min(odd["timing_early_odd_ui"], odd["timing_late_odd_ui"]) < \
        min(odd["timing_early_even_ui"], odd["timing_late_even_ui"]) - 0.02


def test_bathtub_margin_follows_the_code(tmp_path):
    # a later code moves the instant later in the same eye: the late wall nearer, the early farther,
    # by the delay cell's step (the hand-written file: 19.5 ps a code) for every code
    f14 = bathtub(tmp_path, "")
    case = tmp_path / "case.txt"
    done = run("bathtub", "--params", PARAMS, "--case", case, "--dly", "16", "--out", tmp_path / "bt16.txt")
    f16 = figures(done.stdout)
    step_ui = 2 * 19.5e-12 / 5e-10
    assert f16["timing_late_even_ui"] == pytest.approx(f14["timing_late_even_ui"] - step_ui, abs=0.01)
    assert f16["timing_early_even_ui"] == pytest.approx(f14["timing_early_even_ui"] + step_ui, abs=0.01)
    assert f16["timing_width_even_ui"] == pytest.approx(f14["timing_width_even_ui"], abs=0.006)


def test_bathtub_trims_and_threshold_sweep(tmp_path):
    best = bathtub(tmp_path, "")
    same = bathtub(tmp_path, "", "--trim-e", int(best["trim_even"]), "--trim-o", int(best["trim_odd"]),
                   "--vout", tmp_path / "v.txt")
    assert same["timing_margin_ui"] == best["timing_margin_ui"]
    rows = [line.split() for line in (tmp_path / "v.txt").read_text().splitlines()[1:]]
    assert any(float(r[0]) == 0 for r in rows) and len(rows[0]) == 4
    # the even slicer's signed trim index 24 up (24 x 0.749 mV in the hand-written file, resampled onto
    # the 7-bit trim): its threshold rises, so its upper contour comes nearer by about 18 mV and its
    # lower one moves away as much
    code = int(best["trim_even"])
    index = (code & 63) if code & 64 else -(code & 63)
    up = index + 24
    moved = bathtub(tmp_path, "", "--trim-e", 64 + up if up > 0 else -up, "--trim-o", int(best["trim_odd"]),
                    "--vout", tmp_path / "v2.txt")
    nearer = same["voltage_high_even_mv"] - moved["voltage_high_even_mv"]
    farther = moved["voltage_low_even_mv"] - same["voltage_low_even_mv"]
    assert nearer == pytest.approx(24 * 3.147 * 15 / 63, abs=1.5) and farther == pytest.approx(24 * 3.147 * 15 / 63, abs=1.5)
    assert moved["voltage_high_odd_mv"] == same["voltage_high_odd_mv"]


def test_bathtub_outside_its_window_prints_no_margin(tmp_path):
    case = tmp_path / "case.txt"
    case.write_text("bit7.slicer_offset_e_v = 0.9\n")   # far beyond every level: a coin toss everywhere
    done = run("bathtub", "--params", PARAMS, "--case", case, "--dly", "14", "--out", tmp_path / "bt.txt")
    assert done.returncode == 0, done.stderr
    f = figures(done.stdout)
    assert "timing_margin_ui" not in f and "outside the passing window" in done.stderr
    assert f["timing_width_ui"] == 0


@pytest.mark.parametrize("extra, needle", [(["--trim-e", "3"], "go together"),
                                           (["--trim-e", "3", "--trim-o", "128"], "0..127")])
def test_bathtub_bad_trims_fail(tmp_path, extra, needle):
    done = run("bathtub", "--params", PARAMS, "--dly", "14", "--out", tmp_path / "bt.txt", *extra)
    assert done.returncode == 1 and needle in done.stderr


def test_bathtub_narrows_with_noise(tmp_path):
    quiet = bathtub(tmp_path, "")
    done = run("bathtub", "--params", PARAMS, "--dly", "14", "--jitter-rms", "2e-12", "--noise-rms", "30e-3",
               "--ber", "1e-12", "--out", tmp_path / "bt2.txt")
    loud = figures(done.stdout)
    assert 0.3 < quiet["timing_width_ui"] <= 1.0
    assert loud["timing_width_ui"] < quiet["timing_width_ui"] - 0.1


def bus(seed, noise):
    done = run("bus", "--params", PARAMS, "--bits", "20000", "--seed", seed, "--noise-rms", noise)
    assert done.returncode == 0, done.stderr
    f = figures(done.stdout)
    return f


def test_bus_is_deterministic_and_counts_errors():
    a, b, c = bus(3, "0.04"), bus(3, "0.04"), bus(4, "0.04")
    assert a["bus_errors"] > 0          # 40 mV rms at the pad against a 170 mV eye: errors
    assert a["bus_errors"] == b["bus_errors"]
    assert c["bus_errors"] != a["bus_errors"]
    quiet = bus(3, "1e-3")
    assert quiet["bus_errors"] == 0 and quiet["bus_bits"] >= 20000


def codes_file(tmp_path, dly_of, extra=""):
    lines = []
    for b in range(16):
        lines += [f"bit{b}_trim_e = 19", f"bit{b}_trim_o = 19", f"bit{b}_dly = {dly_of(b)}"]
    path = tmp_path / "codes.txt"
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


def test_bus_runs_given_codes(tmp_path):
    """Codes given (as the logic's training would): an eye-centre code gives no error, a code at the
    eye's edge (23, where the hand-written case's worst-case margin is negative) gives errors on that bit."""
    good = run("bus", "--params", PARAMS, "--codes", codes_file(tmp_path, lambda b: 12), "--bits", "8000")
    assert good.returncode == 0, good.stderr
    assert figures(good.stdout)["bus_errors"] == 0
    edge = run("bus", "--params", PARAMS, "--codes", codes_file(tmp_path, lambda b: 23 if b == 5 else 12), "--bits", "8000")
    f = figures(edge.stdout)
    assert f["bit5_errors"] > 100 and f["bus_errors"] == f["bit5_errors"]


@pytest.mark.parametrize("extra, needle", [("bit3_dly = 4\n", "repeated"), ("bit3_dyl = 4\n", "not a code key"),
                                           ("", None)])
def test_bus_codes_file_is_strict(tmp_path, extra, needle):
    path = codes_file(tmp_path, lambda b: 12, extra)
    if needle is None:      # a missing key
        path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("bit9_dly")) + "\n")
        needle = "bit9_dly is missing"
    done = run("bus", "--params", PARAMS, "--codes", path, "--bits", "1000")
    assert done.returncode == 1 and needle in done.stderr


def test_pad_aggressor_start_moves_only_the_crosstalk(tmp_path):
    ones = tmp_path / "v.txt"
    ones.write_text("1\n" * 30)
    agg = tmp_path / "a.txt"
    agg.write_text("1 0 0 1 1 0 1 0 " * 4)
    outs = []
    for t_agg in ("3.52e-9", "0.52e-9"):
        out = tmp_path / f"pad{t_agg}.txt"
        done = run("pad", "--params", PARAMS, "--victim", ones, "--agg1", agg, "--agg2", agg, "--t-first", "3.52e-9",
                   "--t-first-agg", t_agg, "--t-stop", "12e-9", "--dt", "1e-12", "--out", out)
        assert done.returncode == 0, done.stderr
        outs.append([list(map(float, line.split())) for line in out.read_text().splitlines()])
    # at 2 ns only the early aggressors have started: the victim's pad shows their crosstalk alone
    assert abs(outs[0][2000][1] - 0.029) < 1e-5
    assert 1e-4 < abs(outs[1][2000][1] - 0.029) < 0.01
    diff = max(abs(a[1] - b[1]) for a, b in zip(outs[0], outs[1]))
    assert 1e-3 < diff < 0.02      # the through signal is the same; only crosstalk (a few mV) moves


SS_FIT = ROOT / "tests" / "cases" / "model_params_ss_fit_2a4240d.txt"   # an older ss fit, with codes 30 and 31 dead


def pad_edges(tmp_path, code, params=SS_FIT):
    bits = tmp_path / "b.txt"
    bits.write_text("1\n0\n" * 20)
    out, edges = tmp_path / "pad.txt", tmp_path / f"edges_{code}.txt"
    done = run("pad", "--params", params, "--victim", bits, "--agg1", "idle", "--agg2", "idle", "--t-first", "3.52e-9",
               "--t-stop", "20e-9", "--dt", "1e-12", "--out", out, "--dly", str(code), "--edges", edges)
    return done, edges


def test_pad_edges_follow_the_delay_code(tmp_path):
    rows = {}
    for code in (0, 5):
        done, edges = pad_edges(tmp_path, code)
        assert done.returncode == 0, done.stderr
        rows[code] = np.array([list(map(float, l.split())) for l in edges.read_text().splitlines()])
        assert rows[code].shape[1] == 3
    r0, r5 = rows[0], rows[5]
    # one row a clock period, 1 ns apart, through t_stop
    assert np.allclose(np.diff(r0[:, 1]), 1e-9, atol=1e-15) and r0[-1, 1] <= 20e-9 < r0[-1, 1] + 1e-9
    # code 5 moves CKD by dly_delay_s[5] and CKDB by dlyb_delay_s[5] of the ss fit, not by twice that
    n = min(len(r0), len(r5))
    assert np.allclose(r5[:n, 1] - r0[:n, 1], 9.928e-11, atol=1e-15)
    # CKDB rises half a period after CKD (the clock's falling pad crossing), not before it
    assert 0.4e-9 < r0[0, 2] - r0[0, 1] < 0.6e-9
    # the first CKD edge: the clock pad's first rising crossing plus clk_ckd_delay_s (1.448 ns at ss)
    assert 4.3e-9 < r0[0, 1] < 6.0e-9


@pytest.mark.parametrize("code, needle", [(30, "dead"), (32, "0..31"), (-1, "0..31")])
def test_pad_edges_refuse_a_bad_code(tmp_path, code, needle):
    done, _ = pad_edges(tmp_path, code)
    assert done.returncode != 0 and needle in done.stderr


def test_pad_edges_need_both_options(tmp_path):
    bits = tmp_path / "b.txt"
    bits.write_text("1\n0\n" * 20)
    done = run("pad", "--params", SS_FIT, "--victim", bits, "--agg1", "idle", "--agg2", "idle", "--t-first", "3.52e-9",
               "--t-stop", "20e-9", "--dt", "1e-12", "--out", tmp_path / "p.txt", "--dly", "3")
    assert done.returncode != 0 and "go together" in done.stderr
