"""Tests of benches/spice.py Beside: a function run in a second process beside the caller's decks.
Run: python3 -m pytest tests/test_spice_beside.py"""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import spice  # noqa: E402


def test_the_result_comes_back():
    with spice.Beside(sum, [1, 2, 39]) as side:
        assert side.result() == 42


def test_what_it_prints_follows_the_callers_own_lines(capsys):
    with spice.Beside(print, "side_figure = 1") as side:
        print("own_figure = 2")
        assert side.result() is None
    assert capsys.readouterr().out == "own_figure = 2\nside_figure = 1\n"


def test_its_error_is_raised_at_result():
    with spice.Beside(int, "not a number") as side:
        with pytest.raises(ValueError):
            side.result()


def test_an_error_of_the_caller_still_waits_for_it():
    with pytest.raises(RuntimeError):
        with spice.Beside(sum, [1]) as side:
            raise RuntimeError("the caller's own deck failed")
    assert side._future.done()
