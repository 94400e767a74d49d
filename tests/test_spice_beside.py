"""Tests of benches/spice.py Beside and idle_cores: decks run in a second process beside the caller's
own, only when a core is idle. Run: python3 -m pytest tests/test_spice_beside.py"""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import spice  # noqa: E402


@pytest.mark.parametrize("idle", [1, 0])
def test_the_result_comes_back_either_way(idle):
    with spice.Beside(sum, [1, 2, 39], idle=idle) as side:
        assert side.beside == (idle == 1)
        assert side.result() == 42


@pytest.mark.parametrize("idle", [1, 0])
def test_what_it_prints_follows_the_callers_own_lines_either_way(capsys, idle):
    with spice.Beside(print, "side_figure = 1", idle=idle) as side:
        print("own_figure = 2")
        assert side.result() is None
    assert capsys.readouterr().out == "own_figure = 2\nside_figure = 1\n"


@pytest.mark.parametrize("idle", [1, 0])
def test_its_error_is_raised_at_result(idle):
    with spice.Beside(int, "not a number", idle=idle) as side:
        with pytest.raises(ValueError):
            side.result()


def test_an_error_of_the_caller_still_waits_for_it():
    with pytest.raises(RuntimeError):
        with spice.Beside(sum, [1], idle=1) as side:
            raise RuntimeError("the caller's own deck failed")
    assert side._future.done()


def test_idle_cores_counts_the_runnable_tasks_but_not_itself():
    # 8 cores; 3 runnable tasks now, this one among them: 2 others, 6 idle
    assert spice.idle_cores("2.10 1.90 1.50 3/412 9876\n", cores=8) == 6
    # all 8 taken by others (9 runnable with this one): none idle, and never below 0
    assert spice.idle_cores("8.00 8.00 8.00 9/500 1\n", cores=8) == 0
    assert spice.idle_cores("12.0 12.0 12.0 17/500 1\n", cores=8) == 0
    # the averages do not count, only the instant count: a high average with one runnable task
    assert spice.idle_cores("7.90 7.95 8.00 1/300 1\n", cores=8) == 8


@pytest.mark.parametrize("text", ["", "1.0 1.0 1.0\n", "1.0 1.0 1.0 x/y 12\n", "1.0 1.0 1.0 3 12\n"])
def test_idle_cores_fails_on_text_that_does_not_read(text):
    with pytest.raises(spice.BenchError):
        spice.idle_cores(text, cores=8)


def test_idle_cores_reads_this_machine():
    assert 0 <= spice.idle_cores() <= len(__import__("os").sched_getaffinity(0))
