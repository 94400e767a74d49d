"""The IP's netlists hold no ideal source, switch, delay or amplifier: only kit devices, the project's own
subcircuits and estimated wire loads (tests/ip_rules.py says what is allowed)."""
from pathlib import Path

import pytest

import ip_rules

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def ip_netlists():
    leaves = sorted((ROOT / "build" / "cells").glob("*.spice"))
    levels = sorted((ROOT / "netlists").glob("*.spice"))
    return leaves, levels


def sub_cells():
    """The cells with a symbol (cells/X.sym): sub-cells, netlisted inside the leaf that instantiates them."""
    return {s.stem for s in (ROOT / "cells").glob("*.sym")}


def test_every_schematic_is_netlisted():
    schematics = sorted((ROOT / "cells").glob("*.sch"))
    assert schematics, "no leaf schematic in cells/"
    leaves, _ = ip_netlists()
    missing = {s.stem for s in schematics} - sub_cells() - {p.stem for p in leaves}
    assert not missing, f"not netlisted (run make netlists): {sorted(missing)}"


def test_every_sub_cell_is_defined_once_inside_a_leaf():
    subs = sub_cells()
    assert subs, "no sub-cell symbol in cells/ (dly_cell's hierarchy)"
    for name in subs:
        assert (ROOT / "cells" / f"{name}.sch").exists(), f"cells/{name}.sym has no schematic"
    leaves, _ = ip_netlists()
    assert leaves, "no leaf netlists found (make netlists first)"
    alone = sorted(subs & {p.stem for p in leaves})
    assert not alone, f"sub-cells netlisted on their own (signoff would define them twice): {alone}"
    defined = {}
    for path in leaves:
        for line in ip_rules.logical_lines(path.read_text()):
            if line.lower().startswith(".subckt"):
                defined.setdefault(line.split()[1].lower(), []).append(path.name)
    twice = {n: f for n, f in defined.items() if len(f) > 1}
    assert not twice, f"subcircuits defined in more than one leaf netlist: {twice}"
    assert not sorted(n for n in subs if n.lower() not in defined), "a sub-cell that no leaf instantiates"


def test_ip_holds_no_ideal_element():
    leaves, levels = ip_netlists()
    assert leaves and levels, "no IP netlists found (make netlists first)"
    own = ip_rules.subckt_names(leaves + levels)
    bad = [v for path in leaves + levels for v in ip_rules.violations(path, own)]
    assert not bad, "\n".join(bad)


@pytest.mark.parametrize("element", [
    "B1 out 0 V=v(in)*2",
    "A1 in out gate",
    "S1 a b c d sw",
    "W1 a b vctl sw",
    "E1 a 0 b 0 10",
    "F1 a 0 vx 2",
    "G1 a 0 b 0 1m",
    "H1 a 0 vx 100",
    "V1 a 0 1.8",
    "I1 a 0 1m",
    "L1 a b 1n",
    "T1 a 0 b 0 z0=50 td=1n",
    "M1 d g s b nmos w=1 l=1",
    "R1 a b 50",
    "C1 a 0 1p",
    "X1 a b mystery_block",
])
def test_each_forbidden_element_is_caught(element, tmp_path):
    text = (CASES / "ip_rules_bad.spice").read_text().replace("* ELEMENT", element)
    probe = tmp_path / "probe.spice"
    probe.write_text(text)
    found = ip_rules.violations(probe, ip_rules.subckt_names([probe]))
    assert len(found) == 1 and element.split()[0] in found[0]


def test_a_clean_leaf_passes():
    path = CASES / "ip_rules_good.spice"
    assert ip_rules.violations(path, ip_rules.subckt_names([path])) == []


def test_an_unterminated_continuation_fails():
    with pytest.raises(ValueError):
        ip_rules.logical_lines("+ w=1\n")
