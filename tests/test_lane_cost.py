"""Tests of what the lane deck does for its cost (docs/notes/ci-time-lane.md): the bench's timed sources
as B-sources without breakpoints (without_breakpoints), the `.save` of the written vectors alone
(with_saves), and the solver options that the lane runs with.
Run: python3 -m pytest tests/test_lane_cost.py"""
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import jiroa_bench as jb  # noqa: E402
from spice import BenchError  # noqa: E402
from waves import pulse_value  # noqa: E402  (a PULSE source as SPICE defines it)

CODES = {"trim_e": 17, "trim_o": 0, "dly": 21}


def bsource_wave(line, vdd=1.8):
    """(times, values) of a B-source line `Bname a b V=pwl(time, t0, v0, ...)`, {vdd} as VDD."""
    body = re.fullmatch(r"B\w+ \S+ \S+ V=pwl\(time, (.*)\)", line).group(1)
    words = [w.strip() for w in body.split(",")]
    values = [vdd if w == "{vdd}" else float(w) for w in words[1::2]]
    return np.array([float(w) for w in words[0::2]]), np.array(values)


def test_pulse_becomes_the_same_waveform_without_breakpoints():
    # known answer: the bench clock's PULSE and its B-source agree at every picosecond up to t_end
    lines = jb.clock_sources("CKI", "cki", "ckib", 0.5e-9)
    out = jb.without_breakpoints(lines, 20e-9)
    assert out[1] == lines[1] and out[3] == lines[3]            # the 50 ohm resistors as they were
    assert out[0].startswith("BCKIP cki_s 0 V=pwl(time, ") and out[2].startswith("BCKIN ckib_s 0 ")
    t, v = bsource_wave(out[0])
    tn, vn = bsource_wave(out[2])
    grid = np.arange(0, 20e-9, 1e-12)
    want = np.array([pulse_value(x, 0, 1.8, 0.5e-9, 40e-12, 40e-12, 460e-12, 1e-9) for x in grid])
    assert np.max(np.abs(np.interp(grid, t, v) - want)) < 1e-6
    assert np.max(np.abs(np.interp(grid, tn, vn) - (1.8 - want))) < 1e-6
    # a rising edge lands where the PULSE has it, not one period off (half-way up at 0.52 ns + k ns)
    assert np.interp(5.52e-9, t, v) == pytest.approx(0.9)
    assert t[-1] == 1.0 and v[-1] == v[-2]                     # held after the last corner


def test_pwl_becomes_the_same_waveform_and_holds_its_last_value():
    points = jb.scale_pwl(jb.pwl_bits([0, 1, 1, 0, 1], 1e-9, 0.5e-9, 0, 1, 50e-12), "vdd")
    line = f"Vx x_s 0 PWL({points})"
    out, = jb.without_breakpoints([line], 10e-9)
    t, v = bsource_wave(out)
    words = points.replace("{vdd}", "1.8").split()
    t0, v0 = np.array(words[0::2], float), np.array(words[1::2], float)
    grid = np.arange(0, 5e-9, 1e-12)
    assert np.array_equal(np.interp(grid, t, v), np.interp(grid, t0, v0))
    # after the last corner it holds the last level, where a B-source's pwl would extrapolate the slope
    assert np.interp(0.5, t, v) == pytest.approx(1.8) and t[-1] == 1.0


def test_the_lane_and_pad_decks_hold_no_source_with_breakpoints():
    for body in (jb.lane_deck(1.8, CODES)[0], jb.pad_deck()[0]):
        assert not re.search(r"(?mi)^V.*\b(PWL|PULSE)\(", body)
        names = re.findall(r"(?m)^(B\w+) ", body)
        # the two clock pairs, the reset, the victim's eight bytes, both aggressors' E and O
        assert sorted(names) == sorted(["BCKIP", "BCKIN", "BCKQP", "BCKQN", "BRST"]
                                       + [f"BvD{b}" for b in range(8)] + ["Bae", "Bao", "Bbe", "Bbo"])
        # each still drives its node through its resistor
        for name in names:
            node = re.search(rf"(?m)^{name} (\S+) 0 ", body).group(1)
            assert re.search(rf"(?m)^R\w+ {node} \S+ (50|200)$", body), name


def test_the_sources_reach_past_the_end_of_the_transient():
    body = jb.lane_deck(1.8, CODES)[0]
    t_stop = jb.lane_t_stop()
    line = next(l for l in body.splitlines() if l.startswith("BCKQP "))
    t, v = bsource_wave(line)
    # the clock still toggles in the last nanosecond of the run
    grid = np.arange(t_stop - 1e-9, t_stop, 1e-12)
    wave = np.interp(grid, t, v)
    assert wave.max() == pytest.approx(1.8) and wave.min() == pytest.approx(0.0)


@pytest.mark.parametrize("line", [
    "Vx x 0 PWL(0 0 1n)",                    # a time without its value
    "Vx x 0 PWL(0 0 2e-9 1 1e-9 0)",         # times not increasing
    "Vx x 0 PWL(1e-9 0 2e-9 1)",             # not starting at 0
    "Vx x 0 PULSE(0 1 1e-9 4e-11 4e-11 1e-9)",          # a PULSE without its period
    "Vx x 0 PULSE(0 1 1e-9 4e-11 4e-11 9.6e-10 1e-9)",  # edges and width past the period
    "Vx x 0 SIN(0 1 1e9)",                   # a timed source it cannot write without breakpoints
    "Vx x 0 PWL(0 0 1.5 1)",                 # a corner past the 1 s hold
    "Vx x 0 PWL(0 0 1n 1)",                  # a time this bench does not write (a suffix)
])
def test_garbled_or_unknown_sources_fail(line):
    with pytest.raises(BenchError):
        jb.without_breakpoints([line], 10e-9)


def test_with_saves_keeps_every_written_vector_once():
    body = "\n".join(["V1 a 0 1", ".control", "run", "wrdata x.txt v(a) i(v1)", "* a comment",
                      "wrdata y.txt v(b) v(a)", ".endc"])
    out = jb.with_saves(body).split("\n")
    assert out[1] == ".save v(a) i(v1) v(b)" and out[2] == ".control"
    assert out[:1] + out[2:] == body.split("\n")


@pytest.mark.parametrize("body", [
    "V1 a 0 1\nrun",                                              # no control section
    "V1 a 0 1\n.save v(a)\n.control\nwrdata x.txt v(a)\n.endc",   # a .save already there
    "V1 a 0 1\n.control\nwrdata x.txt\n.endc",                    # a wrdata without vectors
    "V1 a 0 1\n.control\nrun\n.endc",                             # nothing written
])
def test_with_saves_refuses_a_deck_it_cannot_read(body):
    with pytest.raises(BenchError):
        jb.with_saves(body)


def test_the_lane_deck_saves_what_the_bench_reads():
    from test_energy import subckts
    body, _, order = jb.lane_energy_deck(jb.lane_deck(1.8, CODES)[0], subckts())
    lines = body.splitlines()
    save, = [l for l in lines if l.startswith(".save ")]
    saved = save.split()[1:]
    written = [v for l in lines if l.startswith("wrdata ") for v in l.split()[2:]]
    assert sorted(saved) == sorted(set(written)) and len(saved) == len(set(saved))
    assert lines.index(save) < lines.index(".control")
    # what lane() reads: the pads, the bytes, the supplies, the slicers, the breakdown's ammeters
    for vector in ("v(rv)", "v(gret)", "v(qck250)", "i(vicr)", "v(xrx.ckd)", "v(xrx.outn)"):
        assert vector in saved
    assert all(f"i({m.lower()})" in saved for m in order)


def test_the_lane_runs_with_bypass_and_its_reltol():
    from test_energy import subckts
    body, _, _ = jb.lane_energy_deck(jb.lane_deck(1.8, CODES)[0], subckts())
    lines = body.splitlines()
    klu = lines.index(".options klu")
    options = " ".join(l for l in lines[klu:lines.index(".control")] if l.startswith(".options"))
    assert "bypass=1" in options and f"reltol={jb.LANE_RELTOL:g}" in options
    assert jb.LANE_BYPASS == 1 and 1e-3 < jb.LANE_RELTOL <= 3e-3
    # the pad-eye check keeps ngspice's defaults
    assert "bypass" not in jb.pad_deck()[0] and "reltol" not in jb.pad_deck()[0]


def test_the_largest_step_is_written_as_tmax():
    # `.tran TSTEP TSTOP TSTART TMAX`: the largest step is the fourth value, LANE_TMAX, in both decks
    for body in (jb.lane_deck(1.8, CODES)[0], jb.pad_deck()[0]):
        tran, = re.findall(r"(?m)^\.tran .*$", body)
        words = tran.split()
        assert words[1] == "8p" and float(words[2]) == pytest.approx(jb.lane_t_stop(), rel=1e-4)
        assert words[3] == "0" and words[4] == f"{jb.LANE_TMAX * 1e12:g}p"
    assert 5e-12 <= jb.LANE_TMAX <= 10e-12
