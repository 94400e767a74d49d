"""Tests of the lane's energy breakdown (meas.energy_breakdown; jiroa_bench's energy_deck, which writes
the victim's transmitter and this bit's receiver out in the deck with an ammeter on each block) and of
the clock front end's delay against a data one (meas.fe_delay_diff_ps).
Run: python3 -m pytest tests/test_energy.py"""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import jiroa_bench as jb  # noqa: E402
import meas  # noqa: E402
from spice import BenchError  # noqa: E402

T = np.linspace(0.0, 110e-9, 1101)
W0, W1, BITS, VDD = 5e-9, 105e-9, 200, 1.8   # 1 mA over the window: 1.8 V * 1 mA * 100 ns / 200 = 0.9 pJ/b


def flat(ma):
    return np.full_like(T, ma * 1e-3)


# ---- meas.energy_breakdown -------------------------------------------------------------------------

def test_breakdown_known_answer_and_shares():
    parts = {"pumps": ([flat(1.0)], 1.0), "slicers": ([flat(2.0), flat(0.5)], 1.0), "clock": ([flat(16.0)], 1 / 16)}
    totals = [([flat(3.5)], 1.0), ([flat(16.0)], 1 / 16)]
    got = meas.energy_breakdown(T, parts, totals, VDD, W0, W1, BITS)
    assert got.parts_pj["pumps"] == pytest.approx(0.9, rel=1e-9)
    assert got.parts_pj["slicers"] == pytest.approx(2.25, rel=1e-9)
    assert got.parts_pj["clock"] == pytest.approx(0.9, rel=1e-9)
    assert got.total_pj == pytest.approx(4.05, rel=1e-9)
    assert got.sum_pj == pytest.approx(got.total_pj, abs=1e-9)
    assert list(got.parts_pj) == ["pumps", "slicers", "clock"]


def test_breakdown_missing_or_double_supply_fails():
    totals = [([flat(3.0)], 1.0)]
    with pytest.raises(meas.MeasureError, match="missed"):       # a block left out
        meas.energy_breakdown(T, {"a": ([flat(1.0)], 1.0)}, totals, VDD, W0, W1, BITS)
    with pytest.raises(meas.MeasureError, match="missed"):       # a block counted twice
        meas.energy_breakdown(T, {"a": ([flat(3.0)], 1.0), "b": ([flat(1.0)], 1.0)}, totals, VDD, W0, W1, BITS)
    with pytest.raises(meas.MeasureError):                       # a share of 2 instead of 1/2
        meas.energy_breakdown(T, {"a": ([flat(6.0)], 2.0)}, totals, VDD, W0, W1, BITS)
    with pytest.raises(meas.MeasureError):                       # the raw ngspice sign of a source
        meas.energy_breakdown(T, {"a": ([-flat(3.0)], 1.0)}, totals, VDD, W0, W1, BITS)


def test_breakdown_garbled_input_fails():
    totals = [([flat(1.0)], 1.0)]
    bad = flat(1.0)
    bad[10] = np.nan
    for parts in ({}, {"a": ([bad], 1.0)}, {"a": ([flat(1.0)[:-5]], 1.0)}, {"a": [flat(1.0)]}, {"a": ([], 1.0)}):
        with pytest.raises(meas.MeasureError):
            meas.energy_breakdown(T, parts, totals, VDD, W0, W1, BITS)
    with pytest.raises(meas.MeasureError):
        meas.energy_breakdown(T, {"a": ([flat(1.0)], 1.0)}, [], VDD, W0, W1, BITS)


# ---- meas.fe_delay_diff_ps -------------------------------------------------------------------------

def test_fe_delay_diff_known_sign_and_worst_edge():
    # the unloaded clock front end: 29 / 27 ps against 54.5 / 50.9 ps
    assert meas.fe_delay_diff_ps(29.0, 27.0, 54.5, 50.9) == pytest.approx(-25.5)
    # a slower clock front end is positive
    assert meas.fe_delay_diff_ps(56.0, 52.0, 54.5, 50.9) == pytest.approx(1.5)
    # the larger of the two edges' differences, in both orders
    assert meas.fe_delay_diff_ps(50.0, 47.0, 52.0, 50.0) == pytest.approx(-3.0)
    assert meas.fe_delay_diff_ps(47.0, 50.0, 50.0, 52.0) == pytest.approx(-3.0)
    assert meas.fe_delay_diff_ps(55.0, 50.0, 52.0, 51.0) == pytest.approx(3.0)


def test_fe_delay_diff_missing_or_garbled_fails():
    for args in ((None, 27.0, 54.5, 50.9), (29.0, "x", 54.5, 50.9), (29.0, 27.0, 0.0, 50.9),
                 (29.0, 27.0, 54.5, float("nan")), (-29.0, 27.0, 54.5, 50.9)):
        with pytest.raises(meas.MeasureError):
            meas.fe_delay_diff_ps(*args)


# ---- the lane deck opened up for the breakdown ------------------------------------------------------

CODES = {"trim_e": 0, "trim_o": 0, "dly": 8}


def subckts():
    cells = sorted((ROOT / "build" / "cells").glob("*.spice"))
    assert cells, "build/cells/*.spice missing: run `make netlists` first"
    texts = [p.read_text() for p in cells] + [p.read_text() for p in sorted((ROOT / "netlists").glob("*.spice"))]
    return jb.read_subckts(texts)


def test_energy_deck_puts_every_block_on_its_own_ammeter():
    body, _, _ = jb.lane_deck(1.8, CODES)
    opened, groups = jb.energy_deck(body, subckts())
    counts = {g: len(m) for g, m in groups.items()}
    assert counts == {"pumps": 2, "predrivers": 2, "serialiser": 1, "front_end": 1, "slicers": 2,
                      "delay_cell": 1, "deserialiser": 2}
    lines = opened.splitlines()
    # the hierarchy is gone where it was opened, kept elsewhere
    assert not [l for l in lines if l.split()[:1] in (["XRX"], ["XTXV"], ["XTXV_XDRV"])]
    assert [l for l in lines if l.startswith("XRXC ")]
    # the delay cell: its VDD through its own ammeter, its nodes those the lane writes (xrx.ckd)
    dly = [l for l in lines if l.startswith("XRX_XDLY ")][0].split()
    assert dly[-1] == "dly_cell" and dly[1:3] == ["rxck", "rxckb"] and dly[8:10] == ["xrx.ckd", "xrx.ckdb"]
    assert dly[10] == "rx_vdd.xrx_xdly" and "VE_XRX_XDLY rx_vdd rx_vdd.xrx_xdly 0" in lines
    # nothing but the ammeters (and the rail's own) on the rails any more
    for rail, own in jb.ENERGY_RAILS.items():
        on = [l.split()[0] for l in lines if l.split() and not l.startswith("*") and rail in l.split()[1:-1]]
        assert set(on) == {own} | {m for g in groups.values() for m in g if f" {rail} " in
                                   next(x for x in lines if x.startswith(m + " ")) + " "}
    # the same devices: every leaf of grs_rx and grs_tx once
    kinds = sorted(l.split()[-1] for l in lines if l.startswith(("XRX_", "XTXV_")))
    assert kinds == sorted(["fe_wired", "dly_cell", "sa_slicer", "sa_slicer", "des2to8", "ckb_dummy",
                            "ser8to2", "grs_predrv", "grs_pump", "grs_predrv", "grs_pump"])


def test_energy_deck_refuses_a_block_it_cannot_count():
    body, _, _ = jb.lane_deck(1.8, CODES)
    base = subckts()
    ports, inner = base["grs_rx"]
    for extra in ("XNEW CK VDD VSS clkdiv_dummy", "CNEW VDD VSS 1p"):
        subs = dict(base, grs_rx=(ports, inner + [extra]))
        with pytest.raises(BenchError):
            jb.energy_deck(body, subs)


def test_lane_deck_runs_the_breakdown():
    # the deck that lane() runs: the blocks written out on their ammeters, every ammeter in the wrdata
    # line once, the pivot threshold beside KLU, and the whole deck's nodes that the bench reads
    body, _, _ = jb.lane_deck(1.8, CODES)
    opened, groups, order = jb.lane_energy_deck(body, subckts())
    lines = opened.splitlines()
    meters = [m for g in groups.values() for m in g]
    assert sorted(order) == sorted(meters) and len(set(order)) == len(order) == 11
    write = [l for l in lines if l.startswith("wrdata lane_energy.txt ")]
    assert len(write) == 1 and write[0].split()[2:] == [f"i({m.lower()})" for m in order]
    assert lines.index(write[0]) < lines.index(".endc")
    klu = lines.index(".options klu")
    assert f".options pivrel={jb.LANE_PIVREL} itl1={jb.LANE_ITL1}" in lines[klu:klu + 6]
    assert 0.01 < jb.LANE_PIVREL <= 1 and jb.LANE_ITL1 > 100
    for meter in meters:
        assert sum(l.startswith(meter + " ") for l in lines) == 1
    assert "wrdata lane_rx.txt v(xrx.ckd) v(xrx.ckdb) v(xrx.outp) v(xrx.outn) v(xrx.qe) v(xrx.qo)" in lines
    # a deck without its analysis section cannot take the breakdown's lines
    with pytest.raises(BenchError):
        jb.lane_energy_deck(body.replace("\n.endc", "\n"), subckts())


def test_energy_figures_block_missing_or_counted_twice_fails():
    # this bit's blocks: 3.5 mA on VITX, 5.5 mA on VIRX (the deserialiser on two ammeters, des2to8 and
    # ckb_dummy, as in the deck); the clock lane's 32 + 16 mA count as sixteenths: 12 mA, 10.8 pJ/b
    groups = {"pumps": ["VE_A"], "predrivers": ["VE_B"], "serialiser": ["VE_C"], "front_end": ["VE_D"],
              "slicers": ["VE_E"], "delay_cell": ["VE_F"], "deserialiser": ["VE_G", "VE_H"]}
    ma = {"VE_A": 1.0, "VE_B": 2.0, "VE_C": 0.5, "VE_D": 1.5, "VE_E": 0.25, "VE_F": 2.5, "VE_G": 0.75,
          "VE_H": 0.5}
    supply = np.column_stack([T, flat(3.5), T, flat(5.5), T, flat(32.0), T, flat(16.0)])

    def run(groups):
        _, order = jb.energy_writes(groups)
        energy = np.column_stack([c for m in order for c in (T, flat(ma[m]))])
        return jb.energy_figures(supply, energy, order, groups, VDD, W0, W1, BITS)

    got = run(groups)
    assert got.total_pj == pytest.approx(10.8, rel=1e-9)
    assert got.sum_pj == pytest.approx(got.total_pj, abs=1e-9)
    assert got.parts_pj["deserialiser"] == pytest.approx(0.9 * 1.25, rel=1e-9)
    assert list(got.parts_pj) == ["pumps", "predrivers", "serialiser", "front_end", "slicers", "delay_cell",
                                  "deserialiser", "clock_path", "clock_driver"]
    with pytest.raises(meas.MeasureError, match="missed"):      # ckb_dummy's ammeter left out
        run(dict(groups, deserialiser=["VE_G"]))
    with pytest.raises(meas.MeasureError, match="missed"):      # the serialiser counted twice
        run(dict(groups, predrivers=["VE_B", "VE_C"]))


def test_energy_figures_from_the_files():
    groups = {"pumps": ["VE_A"], "predrivers": ["VE_B"], "serialiser": ["VE_C"], "front_end": ["VE_D"],
              "slicers": ["VE_E"], "delay_cell": ["VE_F"], "deserialiser": ["VE_G"]}
    _, order = jb.energy_writes(groups)
    ma = [1.0, 2.0, 0.5, 1.5, 0.25, 2.5, 0.75]
    energy = np.column_stack([c for m in ma for c in (T, flat(m))])
    supply = np.column_stack([T, flat(3.5), T, flat(5.0), T, flat(32.0), T, flat(16.0)])
    got = jb.energy_figures(supply, energy, order, groups, VDD, W0, W1, BITS)
    assert got.parts_pj["delay_cell"] == pytest.approx(2.25, rel=1e-9)
    assert got.parts_pj["clock_driver"] == pytest.approx(1.8, rel=1e-9)
    assert got.parts_pj["clock_path"] == pytest.approx(0.9, rel=1e-9)
    assert got.total_pj == pytest.approx(0.9 * (8.5 + 3.0), rel=1e-9)
    # a block's column missing from the file fails
    with pytest.raises(BenchError):
        jb.energy_figures(supply, energy[:, :-2], order, groups, VDD, W0, W1, BITS)
    # a block drawing a current that the totals do not hold fails
    energy[:, 1] *= 2
    with pytest.raises(meas.MeasureError):
        jb.energy_figures(supply, energy, order, groups, VDD, W0, W1, BITS)


# ---- the delay cell's bench watches every inner node of the netlisted cell ---------------------------

def test_dly_bench_settling_covers_every_inner_node():
    """The deck watches each chain's nodes N1..N9 (dly_chain's own nets, not its ports) in both chains of
    the netlisted cell (dly_cell's instances of dly_chain, XT and XC), and nothing else of the cell."""
    import re
    path = ROOT / "build" / "cells" / "dly_cell.spice"
    assert path.exists(), "build/cells/dly_cell.spice missing: run `make netlists`"
    subs = jb.read_subckts([path.read_text()])
    assert "dly_cell" in subs and "dly_chain" in subs, "dly_cell.spice holds no dly_cell and dly_chain"
    chains = [line.split()[0] for line in subs["dly_cell"][1] if line.split()[-1] == "dly_chain"]
    assert sorted(chains) == ["XC", "XT"]
    ports, body = subs["dly_chain"]
    nodes = {w for line in body for w in line.split()[1:] if re.fullmatch(r"N\d+", w)} - set(ports)
    assert nodes == {f"N{k}" for k in range(1, 10)}
    inner = {f"XDUT.{c}.{n}" for c in chains for n in nodes}
    deck = (ROOT / "benches" / "blocks" / "dly_cell.cir").read_text()
    watched = re.search(r"(?m)^foreach nd (.*)$", deck).group(1).split()
    saved = set(re.findall(r"v\((xdut\.[^)]*)\)", deck))
    assert {n.upper() for n in watched if n.startswith("xdut.")} == inner
    assert {n.upper() for n in saved} == inner
