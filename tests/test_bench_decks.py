"""Tests of the decks that benches/jiroa_bench.py writes: the pad-eye check (pad_deck) must carry the
lane's own transmit side, supply and channel (the same lines as lane_deck's), and only front ends at
the receiver pads: no clock path, slicer or deserialiser.
Run: python3 -m pytest tests/test_bench_decks.py"""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import jiroa_bench as jb  # noqa: E402

CODES = {"trim_e": 0, "trim_o": 0, "dly": 8}


def instances(text):
    """{instance name: (nodes, subcircuit)} of the X lines of a deck."""
    out = {}
    for line in text.splitlines():
        if line.startswith("X"):
            words = line.split()
            out[words[0]] = (words[1:-1], words[-1])
    return out


def test_pad_deck_has_the_lanes_transmit_side():
    lane, lane_streams, lane_stop = jb.lane_deck(1.8, CODES)
    pad, pad_streams, pad_stop = jb.pad_deck()
    shared = "\n".join(jb.transmit_side(lane_streams))
    assert shared in lane and shared in pad
    assert pad_streams == lane_streams and pad_stop == lane_stop
    # the same transient as the lane's
    assert re.findall(r"(?m)^\.tran .*$", pad) == re.findall(r"(?m)^\.tran .*$", lane)


def test_pad_deck_ends_every_line_in_a_front_end_only():
    pad = instances(jb.pad_deck()[0])
    kinds = {sub for _, sub in pad.values()}
    assert not kinds & {"grs_rx", "grs_rx_clk", "sa_slicer", "des2to8", "dly_cell"}
    front_ends = {nodes[0] for nodes, sub in pad.values() if sub == "grs_rx_fe"}
    assert front_ends == {"rv", "ra1", "ra2", "rck"}
    # the lane's own receivers are the whole grs_rx and grs_rx_clk on rv and rck
    lane = instances(jb.lane_deck(1.8, CODES)[0])
    assert lane["XRX"][1] == "grs_rx" and lane["XRX"][0][0] == "rv"
    assert lane["XRXC"][1] == "grs_rx_clk" and lane["XRXC"][0][0] == "rck"
