"""Tests of the offset bench's searches (benches/offset_search.py) and of its control of ngspice
(benches/offset.py), with fake slicers whose trip points are known, and with a stand-in for ngspice
(tests/cases/fake_ngspice.py) that answers as an ideal receiver or garbles its answers.
Run: python3 -m pytest tests/test_offset.py"""

import math
import re
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import offset  # noqa: E402
from offset_search import (OffsetError, bisect_trip, bisect_trips, check_clean, decision,  # noqa: E402
                           majority, trim_pins, trim_search, value_of)
from ip_rules import logical_lines  # noqa: E402

FAKE = ROOT / "tests" / "cases" / "fake_ngspice.py"


# ----------------------------------------------------------------------------------------------------
# Trim codes

def test_trim_pins_sign_magnitude():
    # docs/interfaces.md: TRIM6 = 1 for a positive index (trip point up), magnitude on TRIM5..0
    assert trim_pins(0) == (0, 0, 0, 0, 0, 0, 0)
    assert trim_pins(5) == (1, 0, 0, 0, 1, 0, 1)
    assert trim_pins(-5) == (0, 0, 0, 0, 1, 0, 1)
    assert trim_pins(-63) == (0, 1, 1, 1, 1, 1, 1)
    assert trim_pins(63) == (1, 1, 1, 1, 1, 1, 1)
    assert trim_pins(32) == (1, 1, 0, 0, 0, 0, 0)
    assert trim_pins(-16) == (0, 0, 1, 0, 0, 0, 0)


@pytest.mark.parametrize("bad", [64, -64, 1.0, True, "3", None])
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
    high = trim_search(fake_counts({"a": -80e-3}, 1e-3, 4), ["a"], 4)["a"]
    assert (high.code, high.flag) == (63, True)         # ones at every index: +63 kept, flag
    assert [i for i, _ in high.counts] == [0, 32, 48, 56, 60, 62, 63]
    low = trim_search(fake_counts({"a": 80e-3}, 1e-3, 4), ["a"], 4)["a"]
    assert (low.code, low.flag) == (-63, True)          # zeros already at -63: -63 kept, flag
    assert low.counts == ((0, 0), (-32, 0), (-48, 0), (-56, 0), (-60, 0), (-62, 0), (-63, 0))
    # an offset just inside either end is no range out
    edge = trim_search(fake_counts({"a": 62.5e-3}, 1e-3, 4), ["a"], 4)["a"]
    assert (edge.code, edge.flag) == (-62, False)


@pytest.mark.parametrize("trip", range(-65, 66))
def test_trim_search_same_code_as_the_linear_search_in_seven_trials(trip):
    # a slicer reading ones below index `trip` and zeros from it: the code is the first index that
    # reads zeros, as the linear search from -63 upwards finds it (clamped, flagged at the ends)
    def measure(codes):
        return {name: (4 if s < trip else 0) for name, s in codes.items()}
    got = trim_search(measure, ["a"], 4)["a"]
    want = min(max(trip, -63), 63)
    assert got.code == want
    assert got.flag == (trip <= -63 or trip > 63)
    assert len(got.counts) == 7 and got.counts[0][0] == 0      # seven trials, the first at index 0


def test_trim_search_two_slicers_each_its_own_code():
    calls = []
    got = trim_search(fake_counts({"even": 3.2e-3, "odd": -2.5e-3}, 1e-3, 4, calls), ["even", "odd"], 4)
    assert (got["even"].code, got["odd"].code) == (-3, 3)
    assert len(calls) == 7 and calls[0] == {"even": 0, "odd": 0}
    assert calls[1] == {"even": -32, "odd": 32}         # each slicer on its own side after the sign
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
# Majority from the decisions read so far (a trial stops as soon as the rest cannot change it)

@pytest.mark.parametrize("bits, n, want", [
    ("111", 4, True), ("11", 4, None), ("00", 4, False), ("0", 4, None), ("0101", 4, False), ("1011", 4, True),
    ("1101", 4, True), ("0110", 4, False), ("", 4, None),
    ("1111", 6, True), ("111", 6, None), ("000", 6, False), ("00", 6, None), ("01010", 6, False),
    ("10101", 6, None), ("101011", 6, True), ("101010", 6, False), ("011011", 6, True),
])
def test_majority_settles_as_the_full_count_would(bits, n, want):
    assert majority(bits, n) is want
    if want is not None:                        # every way of finishing the trial gives the same answer
        rest = n - len(bits)
        for k in range(1 << rest):
            full = bits + "".join("1" if k >> j & 1 else "0" for j in range(rest))
            assert (2 * full.count("1") > n) is want


@pytest.mark.parametrize("bits, n", [("0120", 4), ("11111", 4), (1101, 4), (None, 4), ("11", 0), ("11", True)])
def test_majority_refuses_garbled_decisions(bits, n):
    with pytest.raises(OffsetError):
        majority(bits, n)


def test_trim_search_takes_early_decisions_as_the_full_count():
    # decisions read until they settle the count: 3 ones reject a code, 2 zeros take it
    def measure(codes):
        return {name: ("111" if s < 3 else "010") for name, s in codes.items()}
    got = trim_search(measure, ["a"], 4)["a"]
    assert (got.code, got.flag) == (3, False)
    assert got.counts[-2:] == ((2, "111"), (3, "010"))
    with pytest.raises(OffsetError, match="settle"):
        trim_search(lambda codes: {"a": "11"}, ["a"], 4)        # two ones do not yet reject a code


# ----------------------------------------------------------------------------------------------------
# Two slicers' bisections on shared trials

def shared(trips, log=None):
    """decide(x, need) for slicers with known trips: ones above the trip; `log` gets (x, need)."""
    def decide(x, need):
        if log is not None:
            log.append((x, set(need)))
        return {name: x > trip for name, trip in trips.items()}
    return decide


@pytest.mark.parametrize("trips", [{"even": 3.3e-6, "odd": 7.9e-6}, {"even": 7.9e-6, "odd": 3.3e-6},
                                   {"even": -4.2e-6, "odd": 21.5e-6}, {"even": 0.5e-6, "odd": 0.6e-6}])
def test_bisect_trips_finds_each_known_trip_within_resolution(trips):
    found = bisect_trips(shared(trips), {name: (-1e-6, 15e-6) for name in trips}, 1e-6, 2e-3)
    for name, trip in trips.items():
        assert found[name].lo <= trip < found[name].hi
        assert found[name].hi - found[name].lo <= 1e-6 * (1 + 1e-9)


def test_bisect_trips_shares_trials_and_asks_only_the_slicers_it_moves():
    log = []
    trips = {"even": 3.3e-6, "odd": 7.9e-6}
    bisect_trips(shared(trips, log), {name: (-1e-6, 15e-6) for name in trips}, 1e-6, 2e-3)
    alone = sum(bisect_trip(lambda x, t=t: x > t, -1e-6, 15e-6, 1e-6, 2e-3).trials for t in trips.values())
    assert len(log) < alone                       # fewer trials than two searches one after the other
    assert log[0] == (7e-6, {"even", "odd"})       # both middles on the same trial
    assert any(need == {"odd"} for _, need in log) and any(need == {"even"} for _, need in log)


def test_bisect_tries_the_middle_first_then_the_end_left_open():
    log = []
    found = bisect_trips(shared({"a": 10e-6}, log), {"a": (0.0, 16e-6)}, 4e-6, 2e-3)
    assert [x for x, _ in log] == [8e-6, 16e-6, 12e-6]     # zeros at the middle: the top end, then halved
    assert (found["a"].lo, found["a"].hi) == (8e-6, 12e-6)
    log.clear()
    found = bisect_trips(shared({"a": 5e-6}, log), {"a": (0.0, 16e-6)}, 4e-6, 2e-3)
    assert [x for x, _ in log] == [8e-6, 0.0, 4e-6]         # ones at the middle: the bottom end
    assert (found["a"].lo, found["a"].hi) == (4e-6, 8e-6)


def test_bisect_trips_keeps_to_one_search_while_no_trial_serves_both():
    # brackets far apart (the trips before trim): each search runs on from the last trial's input, so
    # the injected current jumps from one slicer's bracket to the other's once, not at every trial
    for start, first in ((70e-6, "odd"), (-10e-6, "even")):
        log = []
        found = bisect_trips(shared({"even": -13e-6, "odd": 67e-6}, log),
                             {"even": (-20e-6, 0.0), "odd": (60e-6, 80e-6)}, 4e-6, 2e-3, start=start)
        order = [next(iter(need)) for _, need in log]
        assert all(len(need) == 1 for _, need in log)
        assert order[0] == first
        assert sum(a != b for a, b in zip(order, order[1:])) == 1      # one switch between the searches
        assert found["even"].lo <= -13e-6 < found["even"].hi and found["odd"].lo <= 67e-6 < found["odd"].hi


def test_bisect_trips_widens_each_bracket_its_own_way():
    trips = {"even": -37e-6, "odd": 52e-6}          # one below, one above the first guesses
    found = bisect_trips(shared(trips), {"even": (-8e-6, 8e-6), "odd": (-8e-6, 8e-6)}, 1e-6, 2e-3)
    assert found["even"].lo <= -37e-6 < found["even"].hi
    assert found["odd"].lo <= 52e-6 < found["odd"].hi


def test_bisect_trips_fails_on_an_unsettled_or_missing_answer():
    with pytest.raises(OffsetError, match="not True or False"):
        bisect_trips(lambda x, need: {"even": None, "odd": True}, {"even": (0, 1), "odd": (0, 1)}, 0.1, 2.0)
    with pytest.raises(OffsetError, match="one answer per slicer"):
        bisect_trips(lambda x, need: {"even": True}, {"even": (0, 1), "odd": (0, 1)}, 0.1, 2.0)
    with pytest.raises(OffsetError, match="zeros"):
        bisect_trips(lambda x, need: {"even": False}, {"even": (0, 1)}, 0.1, 2.0)
    with pytest.raises(OffsetError, match="empty bracket"):
        bisect_trips(lambda x, need: {"even": True}, {"even": (1, 1)}, 0.1, 2.0)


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
    res = offset.I_RESOLUTION * 50 * 1e3                  # the bisection's resolution at the pad, mV (0.2)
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
    trials = (tmp_path / "offset_trials.txt").read_text().splitlines()
    assert len(trials) == got["trials"] + 1
    # the first trial (index 0 on both): even (trip above idle) reads zeros, settled after two; odd
    # (below idle) ones, settled after three; then six more trials of the search, each slicer at
    # its own index; then the toggle-point search at the chosen codes (-5, 4), its middle first
    assert trials[1].split()[2:7] == ["0", "0", "0.000", "00", "111"]
    assert trials[2].split()[2:4] == ["-32", "32"]
    assert trials[8].split()[2:5] == ["-5", "4", "7.000"]
    # before trim (both at index 0) one slicer's search after the other's, the smaller code first: odd
    # (code 4) from the step's guess (0.45 mV = 9 uA at 50 ohm: 2 - 4 x 9 = -34 uA, its after-trim
    # trip of 2 uA known to half the resolution, +- 4 + 4 x 2.6 uA); the step it shows (12 uA) lies
    # outside the guess's spread (9 +- 2.6 uA), so even goes on from the guess: 4 + 5 x 9 = 49 uA,
    # +- 4 + 5 x 2.6 uA, where its trip (64 uA) lies
    before = [float(line.split()[4]) for line in trials[1:] if line.split()[2:4] == ["0", "0"]][1:]
    assert before[0] == pytest.approx(-34.0, abs=2.0)
    assert sum((a < 0) != (b < 0) for a, b in zip(before, before[1:])) == 1 and before[-1] > 0
    assert next(x for x in before if x > 0) == pytest.approx(49.0, abs=2.0)
    # the transient's counts as ngspice printed them, and the simulated time up to the last trial
    assert (got["timepoints"], got["newton_iterations"]) == (2345, 12345)
    assert got["simulated_ns"] == pytest.approx(float(trials[-1].split()[1]), abs=0.001)


def test_bench_worst_slicer_in_both_orders(tmp_path, capsys):
    env = fake_env(tmp_path, off_even=-1.1e-3, off_odd=4.1e-3, step=0.5e-3)
    offset.run(env, exe=str(FAKE))
    got = figures(capsys.readouterr().out)
    assert got["before_trim_mv"] == pytest.approx(4.1, abs=0.05)
    assert got["odd_trim_code"] == -8 and got["even_trim_code"] == 3


def test_bench_range_out_is_flagged(tmp_path, capsys):
    env = fake_env(tmp_path, off_even=-9.0e-3, off_odd=0.1e-3, step=0.125e-3)
    offset.run(env, exe=str(FAKE))
    got = figures(capsys.readouterr().out)
    assert got["even_trim_code"] == 63 and got["even_range_flag"] == 1
    assert got["even_after_trim_mv"] == pytest.approx(-9.0 + 63 * 0.125, abs=0.1)     # half the resolution
    assert got["after_trim_mv"] == pytest.approx(9.0 - 63 * 0.125, abs=0.1)


def test_bench_sees_both_edges_of_a_band_wider_than_its_first_brackets(tmp_path, capsys):
    # decisions alternate within +-0.6 mV of each trip: the trip found lies in that band, and the
    # bench reaches beyond it on both sides for every slicer before and after trim
    env = fake_env(tmp_path, off_even=2.1e-3, off_odd=-1.3e-3, step=0.6e-3, band=1.2e-3)
    offset.run(env, exe=str(FAKE))
    got = figures(capsys.readouterr().out)
    for name in ("even", "odd"):
        for when in ("before", "after"):
            low, high = got[f"{name}_{when}_zeros_below_mv"], got[f"{name}_{when}_ones_above_mv"]
            trip = got[f"{name}_{when}_trim_mv"]
            assert low <= trip <= high
            assert high - low >= 1.2 - 0.1                # the whole band, within a resolution step
    assert got["even_before_trim_mv"] == pytest.approx(2.1, abs=0.7)


@pytest.mark.parametrize("mode, says", [("exit", "ended|exited|closed"), ("garble", "not a number"),
                                        ("error", "out of interval"), ("nopause", "did not pause"),
                                        ("nan", "pad_idle"), ("norusage", "Transient timepoints")])
def test_bench_fails_on_missing_or_garbled_ngspice_output(tmp_path, capsys, mode, says):
    env = fake_env(tmp_path, off_even=1e-3, off_odd=1e-3, mode=mode)
    with pytest.raises(OffsetError, match=says):
        offset.run(env, exe=str(FAKE))
    assert "before_trim_mv" not in capsys.readouterr().out


def test_bench_refuses_a_read_before_q_is_valid(tmp_path, monkeypatch):
    # Q read 0.2 ns after the edge: the stand-in's Q is still switching there (valid from 0.31 ns), as
    # sa_slicer's is, and a level off the rails is no decision
    monkeypatch.setattr(offset, "Q_READ_AFTER_EDGE", 0.2e-9)
    with pytest.raises(OffsetError, match="no decision"):
        offset.run(fake_env(tmp_path, off_even=1e-3, off_odd=1e-3), exe=str(FAKE))


class RecordingNg:
    """Stands for Ngspice in Bench's source changes: records the commands, answers nothing."""

    def __init__(self):
        self.sent = []

    def cmd(self, command, what=None):
        self.sent.append(command)
        return ""


def test_bench_waits_for_what_changed_and_sends_no_change_twice():
    ng = RecordingNg()
    bench = offset.Bench(ng, 1.8)
    assert bench.settle() == 0.0                                   # nothing changed yet
    bench.set_trim("even", 0)                                      # index 0 is there already
    bench.set_current(0.0)
    assert ng.sent == [] and bench.settle() == 0.0
    bench.set_trim("odd", -5)
    assert ng.sent == [f"alter vto{bit} dc = {level}" for bit, level in
                       zip((6, 5, 4, 3, 2, 1, 0), ("0.0000", "0.0000", "0.0000", "0.0000", "1.8000", "0.0000", "1.8000"))]
    bench.set_current(3e-6)
    assert bench.settle() == offset.SETTLE_TRIM_S                  # a code changed: the longer wait
    assert bench.settle() == 0.0                                   # and only once
    bench.set_current(-2e-6)
    assert bench.settle() == offset.SETTLE_PAD_S
    sent = len(ng.sent)
    bench.set_trim("odd", -5)
    bench.set_current(-2e-6)
    assert len(ng.sent) == sent and bench.settle() == 0.0


def test_bench_fails_without_ngspice(tmp_path):
    with pytest.raises(OffsetError, match="could not start"):
        offset.run(fake_env(tmp_path), exe=str(tmp_path / "no-such-ngspice"))


def test_bench_refuses_to_run_outside_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(OffsetError, match="not run by signoff"):
        offset.environment()


# ----------------------------------------------------------------------------------------------------
# The deck: one bit's receiver as grs_rx builds it, every instance against its subcircuit's ports

DECK = offset.deck_text("HEADER.spice", "CELLS.spice", "tt", "1")


def subckt_ports():
    """{name: ports} of the leaf cells as netlisted (build/cells, by `make netlists`), grs_rx's level
    (ckb_dummy), grs_tx's (grs_tx_drv, the idle transmitter) and the package models."""
    files = sorted((ROOT / "build" / "cells").glob("*.spice"))
    assert files, "build/cells holds no netlisted leaf: run `make netlists`"
    files += [ROOT / "netlists" / "grs_rx.spice", ROOT / "netlists" / "grs_tx.spice", ROOT / "channel" / "pkg_channel.spice"]
    ports, bodies = {}, {}
    for path in files:
        inside = None
        for line in logical_lines(path.read_text()):
            words = line.split()
            if words[0].lower() == ".subckt":
                inside = words[1]
                ports[inside] = [w for w in words[2:] if "=" not in w]
                bodies[inside] = []
            elif words[0].lower().startswith(".ends"):
                inside = None
            elif inside and words[0][0] in "xX":
                bodies[inside].append(words)
    return ports, bodies


def instances(text):
    """{name: (nodes, subcircuit)} of the deck's X lines."""
    return {w[0]: (w[1:-1], w[-1]) for w in (line.split() for line in logical_lines(text)) if w[0].startswith("X")}


def test_deck_instances_match_their_subcircuits_ports():
    ports, _ = subckt_ports()
    for name, (nodes, sub) in instances(DECK).items():
        assert sub in ports, f"{name}: no subcircuit {sub}"
        assert len(nodes) == len(ports[sub]), f"{name}: {len(nodes)} nodes for {sub}'s {len(ports[sub])} ports"


def test_deck_clocks_both_slicers_through_the_two_phase_delay_cell():
    ports, _ = subckt_ports()
    assert ports["dly_cell"] == ["IN", "INB", "S4", "S3", "S2", "S1", "S0", "OUT", "OUTB", "VDD", "VSS"]
    x = instances(DECK)
    nodes, sub = x["XDLY"]
    assert sub == "dly_cell" and len(nodes) == 11
    assert nodes == ["ck", "ckb", "dly4", "dly3", "dly2", "dly1", "dly0", "ckd", "ckdb", "vdd", "0"]
    assert x["XSE"][1] == x["XSO"][1] == "sa_slicer"
    assert x["XSE"][0][2] == "ckd" and x["XSO"][0][2] == "ckdb"     # CLK: even on CKD, odd on CKDB
    # nothing else drives CKDB (the old inverter after CKD is gone): ckdb is an output of XDLY only
    assert [n for n, (nodes, sub) in x.items() if "ckdb" in nodes] == ["XDLY", "XSO", "XCKL"]
    # both phases carry des2to8's pin load, ckb_dummy
    assert x["XDES"] == (["ckd", "vdd", "0"], "ckb_dummy") and x["XCKL"] == (["ckdb", "vdd", "0"], "ckb_dummy")
    # the delay code, each pin tied to a rail behind 1 kohm
    for bit in range(5):
        rail = "vdd" if offset.DLY_CODE >> bit & 1 else "0"
        assert re.search(rf"(?m)^Rdly{bit} dly{bit} {rail} 1k$", DECK)


def test_deck_clock_pair_is_complementary_behind_50_ohm_with_real_edges():
    src = {w[0]: w for w in (line.split() for line in logical_lines(DECK)) if w[0] in ("VCKP", "VCKN", "RCKP", "RCKN")}
    assert src["RCKP"][1:] == ["ck_s", "ck", "50"] and src["RCKN"][1:] == ["ckb_s", "ckb", "50"]
    p = re.search(r"PULSE\((\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)\)", " ".join(src["VCKP"])).groups()
    n = re.search(r"PULSE\((\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)\)", " ".join(src["VCKN"])).groups()
    assert (p[0], p[1]) == ("0", "{vdd}") and (n[0], n[1]) == ("{vdd}", "0")     # CKB falls as CK rises
    assert p[2:] == n[2:]                                                         # same delay, edges, width, period
    assert float(p[3]) == float(p[4]) == pytest.approx(40e-12)
    assert float(p[6]) == pytest.approx(offset.TCK)


def pulse(t, delay, edge=40e-12, width=460e-12, period=1e-9):
    """PULSE(0 1 delay edge edge width period) at time t, as ngspice defines it."""
    if t < delay:
        return 0.0
    p = (t - delay) % period
    if p < edge:
        return p / edge
    if p < edge + width:
        return 1.0
    if p < 2 * edge + width:
        return 1.0 - (p - edge - width) / edge
    return 0.0


def test_transmitter_clock_is_the_pulse_pair_without_breakpoints():
    src = {w[0]: line for line, w in ((line, line.split()) for line in logical_lines(DECK))
           if w[0] in ("BTXCKP", "BTXCKN", "RTXCKP", "RTXCKN")}
    assert src["RTXCKP"].split()[1:] == ["txck_s", "txck", "50"] and src["RTXCKN"].split()[1:] == ["txckb_s", "txckb", "50"]
    delay = offset.T_CK0 + offset.T_TX_CK
    for name, want in (("BTXCKP", lambda t: pulse(t, delay)), ("BTXCKN", lambda t: 1.0 - pulse(t, delay))):
        words = src[name].split(None, 3)
        assert words[1:3] == [f"{name[1:].lower().replace('ckp', 'ck').replace('ckn', 'ckb')}_s", "0"]
        expr = words[3].removeprefix("V = {vdd}*")
        assert set(re.findall(r"[a-z]+", expr)) <= {"time", "min", "max", "floor", "e"}
        for k in range(4000):
            t = k * 1.37e-12                       # 0 .. 5.5 ns, off the period's grid
            got = eval(expr, {"__builtins__": {}}, {"time": t, "min": min, "max": max, "floor": math.floor})
            assert got == pytest.approx(want(t), abs=1e-6), (name, t)
    # the receiver's pair stays the lane's PULSE pair (its corners time the slicers' clocks)
    assert re.search(r"(?m)^VCKP ck_s 0 PULSE\(", DECK) and re.search(r"(?m)^VCKN ckb_s 0 PULSE\(", DECK)


def test_deck_solver_options_and_saved_vectors():
    assert re.search(r"(?m)^\.options klu bypass=1$", DECK)
    assert re.search(r"(?m)^\.save v\(line\) v\(qe\) v\(qo\) v\(ckd\) v\(ckdb\)$", DECK)


def test_clock_wave_refuses_a_pulse_longer_than_its_period():
    with pytest.raises(ValueError):
        offset.clock_wave(0.0, edge=300e-12, width=500e-12, period=1e-9)


def test_bench_cell_list_is_what_the_deck_instantiates():
    ports, bodies = subckt_ports()
    config = tomllib.loads((ROOT / "signoff" / "jiroa.toml").read_text())
    leaves = set(config["library"]["cells"])
    listed = next(b for b in config["bench"] if b["name"] == "offset")["cell"]
    used, todo = set(), [sub for _, sub in instances(DECK).values()]
    while todo:
        sub = todo.pop()
        if sub in used:
            continue
        used.add(sub)
        todo += [words[-1] for words in bodies.get(sub, []) if words[-1] in ports]
    assert sorted(used & leaves) == sorted(listed)
