"""Tests of what the blocks bench's own decks run with for their cost (docs/notes/ci-time-blocks-decks.md):
driver_current.cir's device bypass and its `.save` of the written vectors, the delay decks left at
ngspice's default tolerances, and the lane's breakpoint-free sources, which now live in benches/spice.py.
Run: python3 -m pytest tests/test_blocks_cost.py"""
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import jiroa_bench as jb  # noqa: E402
import spice  # noqa: E402

BLOCKS = ROOT / "benches" / "blocks"


def options(text):
    """The words of a deck's `.options` and `.option` lines."""
    return [w for line in re.findall(r"(?mi)^\.options?\s+(.*)$", text) for w in line.split()]


def written(text):
    """The vectors that a deck's control section writes (wrdata), lower case."""
    return [v.lower() for line in re.findall(r"(?m)^\s*wrdata\s+\S+\s+(.*)$", text) for v in line.split()]


def saved(text):
    """The vectors of a deck's .save lines (with their + continuations), lower case."""
    body = re.sub(r"\n\+", " ", text)
    return [v.lower() for line in re.findall(r"(?mi)^\.save\s+(.*)$", body) for v in line.split()]


def test_driver_current_runs_with_bypass_at_the_default_tolerances():
    text = (BLOCKS / "driver_current.cir").read_text()
    words = options(text)
    assert "bypass=1" in words and "klu" in words
    # RELTOL moved its figure by more than the step's own error (the note): it stays at the default
    assert not any(w.lower().startswith(("reltol", "abstol", "vntol", "chgtol", "trtol")) for w in words)
    assert re.search(r"(?m)^\.tran 8p 76n$", text)        # the largest step and the run as before


def test_driver_current_saves_every_vector_it_writes():
    text = (BLOCKS / "driver_current.cir").read_text()
    want, have = written(text), saved(text)
    assert want == ["i(vidrv)", "v(tv)", "v(rv)", "v(e)", "v(o)", "v(ck)", "i(vdds)"]
    assert sorted(want) == sorted(have)      # nothing written that is not kept, nothing kept unwritten


@pytest.mark.parametrize("deck", ["dly_cell", "dly_trunk", "drv_iv", "tx_idle", "tx_swing"])
def test_the_decks_that_bypass_moved_run_without_it(deck):
    # bypass moved the delay cell's delays and the I-V currents by more than their step's own error
    words = [w.lower() for w in options((BLOCKS / f"{deck}.cir").read_text())]
    assert not any(w.startswith(("bypass", "reltol")) for w in words), deck


def test_dly_trunk_keeps_its_saves_for_what_it_writes():
    text = (BLOCKS / "dly_trunk.cir").read_text()
    assert set(written(text)) <= set(saved(text))


def test_the_lane_takes_the_breakpoint_free_sources_from_spice():
    assert jb.without_breakpoints is spice.without_breakpoints
    # known answer: a PULSE's corners from its delay, each period, held to 1 s
    points = spice.source_points("PULSE", "0 1 1e-9 1e-10 1e-10 4e-10 1e-9", 2.5e-9)
    assert [t for t, _ in points][:5] == pytest.approx([0.0, 1e-9, 1.1e-9, 1.5e-9, 1.6e-9], abs=1e-18)
    assert points[-1] == (1.0, "0") and len(points) == 1 + 4 * 2 + 1
