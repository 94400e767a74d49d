"""Tests of the offset bench's searches (benches/offset_search.py) and of its control of ngspice
(benches/offset.py), with fake slicers whose trip points are known, and with a stand-in for ngspice
(tests/cases/fake_ngspice.py) that answers as an ideal receiver or garbles its answers.
Run: python3 -m pytest tests/test_offset.py"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import offset  # noqa: E402
from offset_search import (OffsetError, bisect_trip, check_clean, decision, trim_pins,  # noqa: E402
                           trim_search, value_of)

FAKE = ROOT / "tests" / "cases" / "fake_ngspice.py"


# ----------------------------------------------------------------------------------------------------
# Trim codes

def test_trim_pins_sign_magnitude():
    # docs/interfaces.md: TRIM4 = 1 for a positive index (trip point up), magnitude on TRIM3..0
    assert trim_pins(0) == (0, 0, 0, 0, 0)
    assert trim_pins(5) == (1, 0, 1, 0, 1)
    assert trim_pins(-5) == (0, 0, 1, 0, 1)
    assert trim_pins(-15) == (0, 1, 1, 1, 1)
    assert trim_pins(15) == (1, 1, 1, 1, 1)
    assert trim_pins(8) == (1, 1, 0, 0, 0)


@pytest.mark.parametrize("bad", [16, -16, 1.0, True, "3", None])
def test_trim_pins_refuses(bad):
    with pytest.raises(OffsetError):
        trim_pins(bad)


# ----------------------------------------------------------------------------------------------------
# The logic's offset calibration, on a fake slicer: trip(s) = offset + s * step, idle at 0

def fake_counts(offsets, step, n, calls=None):
    """measure() for slicers whose trip at index s is offsets[name] + s*step (idle level 0): n ones
    while the idle level is above the trip, none otherwise."""
    def measure(codes):
        if calls is not None:
            calls.append(dict(codes))
        return {name: (n if 0.0 > offsets[name] + s * step else 0) for name, s in codes.items()}
    return measure


@pytest.mark.parametrize("off, code", [
    (7.3e-3, -7),     # trip above idle at 0 (reads zeros): a negative index brings it down
    (-4.6e-3, 5),     # trip below idle (reads ones): a positive index lifts it
    (0.4e-3, 0),      # within the first step above idle: index 0 already reads zeros
    (-0.4e-3, 1),     # just below idle: index 1 is the first above
    (-14.2e-3, 15),   # the last index in range
])
def test_trim_search_known_offsets(off, code):
    got = trim_search(fake_counts({"even": off}, 1e-3, 4), ["even"], 4)["even"]
    assert got.code == code
    assert got.flag is False
    # the chosen trip lies at most one step above idle, and the one before lies below it
    assert 0 < off + code * 1e-3 <= 1e-3


def test_trim_search_range_out_both_ends():
    high = trim_search(fake_counts({"a": -20e-3}, 1e-3, 4), ["a"], 4)["a"]
    assert (high.code, high.flag) == (15, True)         # ones at every index: +15 kept, flag
    assert len(high.counts) == 31
    low = trim_search(fake_counts({"a": 20e-3}, 1e-3, 4), ["a"], 4)["a"]
    assert (low.code, low.flag) == (-15, True)          # zeros already at -15: -15 kept, flag
    assert low.counts == ((-15, 0),)


def test_trim_search_two_slicers_each_its_own_code_and_done_ones_left_alone():
    calls = []
    got = trim_search(fake_counts({"even": 3.2e-3, "odd": -2.5e-3}, 1e-3, 4, calls), ["even", "odd"], 4)
    assert (got["even"].code, got["odd"].code) == (-3, 3)
    # after even is done at -3, measure is never asked to change it again
    assert all("even" not in c for c in calls if list(c.values())[0] > -3)
    assert calls[-1] == {"odd": 3}
    # and in the other order of names the same codes
    got2 = trim_search(fake_counts({"even": 3.2e-3, "odd": -2.5e-3}, 1e-3, 4), ["odd", "even"], 4)
    assert (got2["even"].code, got2["odd"].code) == (-3, 3)


def test_trim_search_half_count_is_at_most_half():
    # a slicer alternating 0101 at its trip reads exactly N/2: the logic takes that code
    def measure(codes):
        s = codes["a"]
        return {"a": 4 if s < 2 else (2 if s == 2 else 0)}
    assert trim_search(measure, ["a"], 4)["a"].code == 2


@pytest.mark.parametrize("answer", [{"a": 5}, {"a": -1}, {"a": 2.0}, {}, {"a": 1, "b": 1}, [1]])
def test_trim_search_refuses_garbled_counts(answer):
    with pytest.raises(OffsetError):
        trim_search(lambda codes: answer, ["a"], 4)


# ----------------------------------------------------------------------------------------------------
# Bisection on a fake slicer with a known trip

@pytest.mark.parametrize("trip", [3.217e-6, -27.5e-6, 0.0, 39.9e-6, 95e-6, -330e-6])
def test_bisect_finds_known_trip_within_resolution(trip):
    found = bisect_trip(lambda x: x > trip, -40e-6, 40e-6, 1e-6, 2e-3)
    assert found.lo <= trip < found.hi
    assert found.hi - found.lo <= 1e-6
    assert found.trials <= 20


def test_bisect_out_of_range_fails_both_ways():
    with pytest.raises(OffsetError, match="zeros"):
        bisect_trip(lambda x: False, -40e-6, 40e-6, 1e-6, 2e-3)
    with pytest.raises(OffsetError, match="ones"):
        bisect_trip(lambda x: True, -40e-6, 40e-6, 1e-6, 2e-3)


@pytest.mark.parametrize("args", [(1.0, -1.0, 0.1, 2.0), (-1.0, 1.0, 0.0, 2.0), (-1.0, 3.0, 0.1, 2.0),
                                  (float("nan"), 1.0, 0.1, 2.0)])
def test_bisect_refuses_bad_arguments(args):
    with pytest.raises(OffsetError):
        bisect_trip(lambda x: x > 0, *args)


def test_bisect_refuses_a_non_boolean_answer():
    with pytest.raises(OffsetError):
        bisect_trip(lambda x: 1, -1.0, 1.0, 0.1, 2.0)


# ----------------------------------------------------------------------------------------------------
# Reading ngspice's output

def test_value_of_reads_one_number_and_refuses_the_rest():
    text = "ngspice 5 -> meas tran pad_3 avg v(line)\npad_3               =  3.273387e-02\n"
    assert value_of(text, "pad_3") == pytest.approx(0.03273387)
    with pytest.raises(OffsetError):
        value_of(text, "pad_4")                           # missing
    with pytest.raises(OffsetError):
        value_of(text + text, "pad_3")                    # repeated
    with pytest.raises(OffsetError):
        value_of("pad_3 = ????\n", "pad_3")               # garbled
    with pytest.raises(OffsetError):
        value_of("pad_3 = nan\n", "pad_3")                # not finite


def test_check_clean_fails_on_ngspice_errors():
    check_clean("8 : condition met: stop  when time > 8e-09\ndoAnalyses: pause requested\n", "x")
    for bad in ("Error: measure  even_q0  find(AT) : out of interval\n", "Timestep too small\n",
                "simulation(s) aborted\n", " meas tran even_q0 find v(qe) at=1e-08 failed!\n"):
        with pytest.raises(OffsetError):
            check_clean(bad, "x")


def test_decision_levels():
    assert decision(1.79, 1.8, "q") == 1
    assert decision(0.02, 1.8, "q") == 0
    with pytest.raises(OffsetError):
        decision(0.9, 1.8, "q")                           # mid-rail: no decision
    with pytest.raises(OffsetError):
        decision(float("nan"), 1.8, "q")


# ----------------------------------------------------------------------------------------------------
# The bench end to end on the ngspice stand-in

def fake_env(tmp_path, **fake):
    header = tmp_path / "header.spice"
    header.write_text("* fake header\n" + "".join(f"* FAKE {k}={v}\n" for k, v in fake.items()))
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path),
            "SIGNOFF_VDD": "1.8", "SIGNOFF_CORNER": "tt", "SIGNOFF_SEED": "1"}


def figures(text):
    out = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        out[name] = float(value)
    return out


def test_bench_known_offsets_through_the_stand_in(tmp_path, capsys):
    # even: trip 3.2 mV above idle at index 0, odd 2.3 mV below; 0.6 mV a step; 50 ohm at the pad
    env = fake_env(tmp_path, idle=0.0321, rpad=50, off_even=3.2e-3, off_odd=-2.3e-3, step=0.6e-3, mode="ok")
    offset.run(env, exe=str(FAKE))
    got = figures(capsys.readouterr().out)
    res = 1e-6 * 50 * 1e3                                  # the bisection's resolution at the pad, mV
    assert got["idle_pad_mv"] == pytest.approx(32.1, abs=1e-6)
    assert got["even_before_trim_mv"] == pytest.approx(3.2, abs=res)
    assert got["odd_before_trim_mv"] == pytest.approx(-2.3, abs=res)
    assert got["before_trim_mv"] == pytest.approx(3.2, abs=res)     # the worse of the two, a magnitude
    # codes: even -5 (3.2 - 5*0.6 = 0.2 mV above idle), odd +4 (-2.3 + 4*0.6 = 0.1 mV)
    assert (got["even_trim_code"], got["odd_trim_code"]) == (-5, 4)
    assert got["even_after_trim_mv"] == pytest.approx(0.2, abs=res)
    assert got["odd_after_trim_mv"] == pytest.approx(0.1, abs=res)
    assert got["after_trim_mv"] == pytest.approx(0.2, abs=res)
    assert got["even_trip_vs_ground_mv"] == pytest.approx(32.1 + 3.2, abs=res)
    assert got["resolution_mv"] <= res * 1.0001
    assert (got["even_range_flag"], got["odd_range_flag"]) == (0, 0)
    assert (tmp_path / "offset_trials.txt").read_text().count("\n") == got["trials"] + 1


def test_bench_worst_slicer_in_both_orders(tmp_path, capsys):
    env = fake_env(tmp_path, off_even=-1.1e-3, off_odd=4.1e-3, step=0.5e-3)
    offset.run(env, exe=str(FAKE))
    got = figures(capsys.readouterr().out)
    assert got["before_trim_mv"] == pytest.approx(4.1, abs=0.05)
    assert got["odd_trim_code"] == -8 and got["even_trim_code"] == 3


def test_bench_range_out_is_flagged(tmp_path, capsys):
    env = fake_env(tmp_path, off_even=-9.0e-3, off_odd=0.1e-3, step=0.5e-3)
    offset.run(env, exe=str(FAKE))
    got = figures(capsys.readouterr().out)
    assert got["even_trim_code"] == 15 and got["even_range_flag"] == 1
    assert got["even_after_trim_mv"] == pytest.approx(-9.0 + 7.5, abs=0.05)
    assert got["after_trim_mv"] == pytest.approx(1.5, abs=0.05)


@pytest.mark.parametrize("mode, says", [("exit", "ended|exited|closed"), ("garble", "not a number"),
                                        ("error", "out of interval"), ("nopause", "did not pause"),
                                        ("nan", "pad_1")])
def test_bench_fails_on_missing_or_garbled_ngspice_output(tmp_path, capsys, mode, says):
    env = fake_env(tmp_path, off_even=1e-3, off_odd=1e-3, mode=mode)
    with pytest.raises(OffsetError, match=says):
        offset.run(env, exe=str(FAKE))
    assert "before_trim_mv" not in capsys.readouterr().out


def test_bench_fails_without_ngspice(tmp_path):
    with pytest.raises(OffsetError, match="could not start"):
        offset.run(fake_env(tmp_path), exe=str(tmp_path / "no-such-ngspice"))


def test_bench_refuses_to_run_outside_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(OffsetError, match="not run by signoff"):
        offset.environment()
