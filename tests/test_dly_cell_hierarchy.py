"""The delay cell drawn as a hierarchy (cells/dly_cell.md): flattened, build/cells/dly_cell.spice holds the
180 kit devices and 18 wire estimates of the flat cell it replaced, size for size, and its units keep the
cell's rules (bit k: 2^k units on a chain's nodes in phase with IN and 2^k on those in antiphase)."""
import re
import sys
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import jiroa_bench as jb  # noqa: E402
from spice import BenchError  # noqa: E402

# (model, L, W, nf, mult): count, as in the flat netlist before the hierarchy (commit d6d4ed8's build)
DEVICES = {
    ("nfet", "0.15", "0.42", "1", "1"): 34, ("nfet", "0.15", "0.42", "1", "2"): 17,
    ("nfet", "0.15", "0.42", "1", "4"): 17, ("nfet", "0.15", "0.42", "1", "8"): 1,
    ("nfet", "0.15", "0.42", "1", "16"): 1, ("nfet", "0.15", "0.5", "1", "1"): 16,
    ("nfet", "0.15", "1.0", "1", "1"): 2, ("nfet", "0.15", "3.0", "2", "1"): 2,
    ("nfet", "0.66", "0.42", "1", "1"): 28, ("nfet", "0.66", "0.42", "1", "2"): 16,
    ("nfet", "0.66", "0.42", "1", "4"): 16,
    ("pfet", "0.15", "1.0", "1", "1"): 6, ("pfet", "0.15", "1.0", "1", "2"): 1,
    ("pfet", "0.15", "1.0", "1", "4"): 1, ("pfet", "0.15", "1.0", "1", "8"): 1,
    ("pfet", "0.15", "1.0", "1", "16"): 1, ("pfet", "0.15", "1.2", "1", "1"): 16,
    ("pfet", "0.15", "2.5", "1", "1"): 2, ("pfet", "0.15", "7.5", "2", "1"): 2,
}
WIRES = {"1.5f": 16, "2f": 2}


def flatten(subs, name, nodes=None, prefix=""):
    """[(path, nodes, words)] of the kit devices and wire capacitors under subcircuit NAME, nodes as
    hierarchical names (ports mapped to the caller's nodes)."""
    if name not in subs:
        raise BenchError(f"subcircuit {name} is not defined")
    ports, body = subs[name]
    where = dict(zip(ports, nodes if nodes is not None else ports))
    out = []
    for line in body:
        words = re.sub(r"'[^']*'", "e", line).split()
        kind = words[0][0].upper()
        if kind == "X" and not words[-1].startswith("sky130_fd_pr__") and "=" not in words[-1]:
            inner = [where.get(n, prefix + n) for n in words[1:-1]]
            out += flatten(subs, words[-1], inner, prefix + words[0] + ".")
        elif kind == "X":
            model = next(w for w in words if w.startswith("sky130_fd_pr__"))
            k = words.index(model)
            out.append((prefix + words[0], [where.get(n, prefix + n) for n in words[1:k]], words[k:]))
        elif kind == "C":
            out.append((prefix + words[0], [where.get(n, prefix + n) for n in words[1:3]], words[3:]))
        else:
            raise BenchError(f"unexpected element in {name}: {line}")
    return out


def device_key(words):
    params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
    return (words[0].split("__")[1].split("_")[0], params["L"], params["W"], params["nf"], params["mult"])


@pytest.fixture(scope="module")
def cell():
    path = ROOT / "build" / "cells" / "dly_cell.spice"
    assert path.exists(), "build/cells/dly_cell.spice missing: run `make netlists`"
    return flatten(jb.read_subckts([path.read_text()]), "dly_cell")


def test_flattened_cell_has_the_flat_cells_devices(cell):
    devices = Counter(device_key(w) for n, _, w in cell if w[0].startswith("sky130_fd_pr__"))
    wires = Counter(w[0] for n, _, w in cell if n.split(".")[-1].startswith("Cw_"))
    assert sum(devices.values()) == 180 and dict(devices) == DEVICES
    assert dict(wires) == WIRES


def test_each_bit_has_two_to_the_k_units_on_each_phase_of_a_chain(cell):
    for chain in ("XT", "XC"):
        units = Counter()
        for name, nodes, words in cell:
            # a unit's switch: drain on a loaded node of this chain, gate on a bit's line Gk, L 0.15, W 0.42
            if not name.startswith(chain + ".") or not words[0].endswith("nfet_01v8"):
                continue
            m = re.fullmatch(rf"{chain}\.N(\d)", nodes[0])
            if m and re.fullmatch(r"G\d", nodes[1]):
                node, bit = int(m.group(1)), int(nodes[1][1])
                units[(bit, node % 2)] += int(device_key(words)[4])
        # N2, N4, N6, N8 in phase with IN, N1, N3, N5, N7 in antiphase: 2^k units of bit k on each set
        assert {b: (units[(b, 0)], units[(b, 1)]) for b in range(5)} == {b: (2 ** b, 2 ** b) for b in range(5)}
        assert sum(units.values()) == 62


def test_flatten_refuses_an_undefined_sub_cell():
    subs = jb.read_subckts([".subckt top A VSS\nXU A G VSS dly_unit\n.ends\n"])
    with pytest.raises(BenchError):
        flatten(subs, "top")
