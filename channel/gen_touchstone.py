#!/usr/bin/env python3
"""Write the package channel's S-parameters as a Touchstone file, for the IBIS-AMI kit's recipe.

    python3 channel/gen_touchstone.py --out FILE.s8p [--spice channel/pkg_channel.spice]
                                      [--df 20e6] [--fmax 40e9]

The file is an 8-port Touchstone 1.1 file (`# Hz S RI R 50`), the ports in pkg_channel's own order:
TA1 TV TA2 TCK at the transmitter, RA1 RV RA2 RCK at the receiver (victim TV-RV between the aggressors
A1 and A2, the clock line CK), each a pad node to ground with a 50 ohm reference. It is what a package
team's extraction tool would hand over for this package: the passive channel, pads included, nothing of
the buffers (model/ami/README.md: the recipe terminates every port with the .ibs buffers).

How: the subcircuit pkg_channel of the SPICE file is flattened into its R, L, C and K elements (the
channel's only kinds, as channel/gen_channel.py writes them; any other element is an error), and at
each frequency f the nodal admittance
    Y(f) = G + j 2 pi f C + A M^-1 A^T / (j 2 pi f)
(A the inductors' incidence, M their inductance matrix with M_ij = k_ij sqrt(L_i L_j)) is solved with
every port loaded by 50 ohm: S = 2/50 Z_pp - I, Z_pp the ports' block of (Y + I_p/50)^-1. That is the
same nodal equation as the C++ model's Channel (model/src/channel.hpp), here with 50 ohm references in
place of the buffers. Frequencies: 1 kHz (the channel's DC divider, where the inductors are below 2
milliohm and the capacitors above 100 Mohm, as Channel takes DC), then DF, 2 DF, .. FMAX. The ladder
is below -140 dB from 40 GHz on (model/src/bus.cpp), so a simulator may take S as zero beyond FMAX.

The file is written at test time (tests/test_ami.py writes it into the test's folder, `make touchstone`
into build/channel/), not committed: about 4 MB of numbers, which this script makes again in seconds.
scikit-rf writes it. Prints the victim's |S21| at 1 GHz in dB as a check of what it wrote.
"""
import argparse
import os
import sys
from pathlib import Path

for _name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")   # small sparse solves: one thread, and the machine is shared

import numpy as np  # noqa: E402
import scipy.sparse as sp  # noqa: E402
import scipy.sparse.linalg as spla  # noqa: E402

HERE = Path(__file__).resolve().parent
PORTS = ("TA1", "TV", "TA2", "TCK", "RA1", "RV", "RA2", "RCK")
Z_REF = 50.0
F_DC = 1e3


class ChannelError(Exception):
    pass


def read_subckts(text):
    """{name: (ports, element lines as words)} of the .subckt blocks of a SPICE text, names and ports
    lower-cased, read by the bench script's reader (benches/jiroa_bench.py read_subckts: '+' lines joined,
    comments dropped)."""
    sys.path.insert(0, str(HERE.parent / "benches"))
    import jiroa_bench
    try:
        found = jiroa_bench.read_subckts([text])
    except jiroa_bench.BenchError as err:
        raise ChannelError(str(err)) from None
    return {name.lower(): ([p.lower() for p in ports], [line.split() for line in body])
            for name, (ports, body) in found.items()}


def number(word):
    """A SPICE number: plain or with an exponent (the generator writes no unit suffixes)."""
    try:
        v = float(word)
    except ValueError:
        raise ChannelError(f"'{word}' is not a number") from None
    if not np.isfinite(v):
        raise ChannelError(f"'{word}' is not finite")
    return v


def flatten(subckts, name, nodes, prefix, out):
    """Append the R, C, L and K elements of subckt NAME with its ports on NODES to OUT (lists by kind)."""
    if name not in subckts:
        raise ChannelError(f"subcircuit {name} is not in the file")
    ports, body = subckts[name]
    if len(ports) != len(nodes):
        raise ChannelError(f"{name} has {len(ports)} ports, called with {len(nodes)}")
    local = dict(zip(ports, nodes))

    def node(n):
        n = n.lower()
        return "0" if n == "0" else local.get(n, prefix + n)

    for words in body:
        kind = words[0][0].lower()
        ename = prefix + words[0].lower()
        if kind == "x":
            flatten(subckts, words[-1].lower(), [node(n) for n in words[1:-1]], ename + ".", out)
        elif kind in "rcl":
            if len(words) != 4:
                raise ChannelError(f"{words[0]}: expected two nodes and a value")
            value = number(words[3])
            if not value > 0:
                raise ChannelError(f"{words[0]}: a value that is not positive")
            out[kind].append((ename, node(words[1]), node(words[2]), value))
        elif kind == "k":
            if len(words) != 4:
                raise ChannelError(f"{words[0]}: expected two inductors and a coupling")
            k = number(words[3])
            if not -1 < k < 1:
                raise ChannelError(f"{words[0]}: coupling {k} outside (-1, 1)")
            out["k"].append((prefix + words[1].lower(), prefix + words[2].lower(), k))
        else:
            raise ChannelError(f"{words[0]}: an element of a kind that the channel does not hold")


class Ladder:
    """The flattened channel's nodal matrices."""

    def __init__(self, text, top="pkg_channel"):
        subckts = read_subckts(text)
        if top not in subckts:
            raise ChannelError(f"no subcircuit {top}")
        ports = subckts[top][0]
        if tuple(p.upper() for p in ports) != PORTS:
            raise ChannelError(f"{top}'s ports are {ports}, not {PORTS}")
        el = {"r": [], "c": [], "l": [], "k": []}
        flatten(subckts, top, list(ports), "", el)
        names = sorted({n for kind in "rcl" for _, a, b, _ in el[kind] for n in (a, b)} - {"0"})
        self.index = {n: i for i, n in enumerate(names)}
        self.ports = [self.index[p] for p in ports]
        n = len(names)
        self.n = n
        self.g = self._stamp(n, [(a, b, 1 / v) for _, a, b, v in el["r"]])
        self.c = self._stamp(n, [(a, b, v) for _, a, b, v in el["c"]])
        lidx = {name: i for i, (name, _, _, _) in enumerate(el["l"])}
        nl = len(el["l"])
        m = sp.lil_matrix((nl, nl))
        for i, (_, _, _, v) in enumerate(el["l"]):
            m[i, i] = v
        for l1, l2, k in el["k"]:
            if l1 not in lidx or l2 not in lidx:
                raise ChannelError(f"a coupling names an inductor that is not there: {l1}, {l2}")
            i, j = lidx[l1], lidx[l2]
            m[i, j] = m[j, i] = k * np.sqrt(m[i, i] * m[j, j])
        inc = sp.lil_matrix((n, nl))
        for i, (_, a, b, _) in enumerate(el["l"]):
            if a != "0":
                inc[self.index[a], i] = 1
            if b != "0":
                inc[self.index[b], i] = -1
        inc = inc.tocsc()
        if nl:                              # A M^-1 A^T, M^-1 A^T by a sparse LU of M (block-diagonal)
            self.gamma = sp.csc_matrix(inc @ spla.splu(m.tocsc()).solve(inc.T.toarray()))
        else:
            self.gamma = sp.csc_matrix((n, n))

    def _stamp(self, n, pairs):
        rows, cols, vals = [], [], []
        for a, b, v in pairs:
            ia = None if a == "0" else self.index[a]
            ib = None if b == "0" else self.index[b]
            for i, j, s in ((ia, ia, v), (ib, ib, v), (ia, ib, -v), (ib, ia, -v)):
                if i is not None and j is not None:
                    rows.append(i), cols.append(j), vals.append(s)
        return sp.csc_matrix((vals, (rows, cols)), shape=(n, n))

    def sparams(self, f):
        """S (8 x 8) at frequency f > 0, every port referenced to Z_REF."""
        w = 2 * np.pi * f
        y = (self.g + 1j * w * self.c + self.gamma / (1j * w)).tolil()
        for p in self.ports:
            y[p, p] += 1 / Z_REF
        rhs = np.zeros((self.n, len(self.ports)), complex)
        for k, p in enumerate(self.ports):
            rhs[p, k] = 1.0
        z = spla.splu(y.tocsc()).solve(rhs)[self.ports, :]
        return 2 / Z_REF * z - np.eye(len(self.ports))


def frequencies(df, fmax):
    if not (df > 0 and fmax > df and fmax / df <= 1e5):
        raise ChannelError("--df and --fmax must give 1 .. 1e5 points")
    return np.concatenate(([F_DC], np.arange(1, int(round(fmax / df)) + 1) * df))


def network(spice_path, df=20e6, fmax=40e9):
    """The channel as a scikit-rf Network (8 ports, PORTS order)."""
    import skrf
    ladder = Ladder(Path(spice_path).read_text())
    f = frequencies(df, fmax)
    s = np.array([ladder.sparams(x) for x in f])
    net = skrf.Network(frequency=skrf.Frequency.from_f(f, unit="Hz"), s=s, z0=Z_REF, name="pkg_channel")
    net.port_names = list(PORTS)
    return net


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", required=True, help="the .s8p file to write")
    ap.add_argument("--spice", default=str(HERE / "pkg_channel.spice"))
    ap.add_argument("--df", type=float, default=20e6)
    ap.add_argument("--fmax", type=float, default=40e9)
    a = ap.parse_args(argv)
    out = Path(a.out)
    if out.suffix.lower() != ".s8p":
        print("gen_touchstone: --out must end in .s8p (an 8-port file)", file=sys.stderr)
        return 2
    try:
        net = network(a.spice, a.df, a.fmax)
    except (ChannelError, OSError) as err:
        print(f"gen_touchstone: {err}", file=sys.stderr)
        return 1
    out.parent.mkdir(parents=True, exist_ok=True)
    net.write_touchstone(str(out.with_suffix("")), form="ri", skrf_comment=False)
    k = int(np.argmin(np.abs(net.f - 1e9)))
    print(f"touchstone_points = {net.f.size}")
    print(f"s21_victim_1ghz_db = {20 * np.log10(abs(net.s[k, PORTS.index('RV'), PORTS.index('TV')])):.4f}")
    print(f"gen_touchstone: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
