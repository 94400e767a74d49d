"""What may stand inside the IP's subcircuits: kit devices and the project's own subcircuits, and plain
capacitors named Cw_* that stand for estimated wire loads (and Rw_* for estimated wire resistance).

Anything else inside a .subckt of the IP is refused: B-sources, XSPICE devices (A), switches (S, W),
controlled sources (E, F, G, H), independent sources (V, I), ideal inductors and lines (L, K, T, O, U, Y),
MOSFETs, diodes and bipolars that are not the kit's subcircuits (M, D, Q, J, Z), and resistors or
capacitors that are not named as wire estimates. Kit devices are instantiated as X... sky130_fd_pr__*.
"""
import re
from pathlib import Path

WIRE = re.compile(r"^[cC]w_|^[rR]w_")
KIT = re.compile(r"^sky130_fd_pr__\w+$")


def logical_lines(text):
    """Join '+' continuation lines and drop comments and blank lines."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$ ")[0].rstrip() if "$ " in raw else raw.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise ValueError("a continuation line with nothing before it")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subckt_names(paths):
    names = set()
    for path in paths:
        for line in logical_lines(Path(path).read_text()):
            if line.lower().startswith(".subckt"):
                names.add(line.split()[1].lower())
    return names


def violations(path, own_subckts):
    """Every element inside a .subckt of the file that the IP may not hold, as 'file:subckt: line'."""
    found, inside = [], None
    for line in logical_lines(Path(path).read_text()):
        word = line.split()[0]
        low = word.lower()
        if low == ".subckt":
            inside = line.split()[1]
            continue
        if low.startswith(".ends"):
            inside = None
            continue
        if low.startswith("."):
            if inside and low not in (".param",):
                found.append(f"{path}:{inside}: a control line inside a subcircuit: {line}")
            continue
        if inside is None:
            found.append(f"{path}: an element outside any subcircuit: {line}")
            continue
        kind = low[0]
        if kind == "x":
            bare = re.sub(r"'[^']*'|\{[^}]*\}|\"[^\"]*\"", "v", line)     # quoted values hold spaces
            parts = [p for p in bare.split() if "=" not in p]
            target = parts[-1]
            if not (KIT.match(target) or target.lower() in own_subckts):
                found.append(f"{path}:{inside}: an instance of an unknown subcircuit {target}: {line}")
        elif kind in "cr" and WIRE.match(word):
            continue
        else:
            found.append(f"{path}:{inside}: an element the IP may not hold: {line}")
    return found
