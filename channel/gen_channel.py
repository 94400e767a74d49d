#!/usr/bin/env python3
"""Generate channel/pkg_channel.spice: the bench-only model of Jiroa's 25 mm organic-package stripline.

    python3 channel/gen_channel.py            write channel/pkg_channel.spice and print a summary
    python3 channel/gen_channel.py --check    regenerate in memory; exit 1 if the file differs beyond
                                              the fits' last digits (same_to_fit_precision)
    python3 channel/gen_channel.py --report   print the summary only

The model is a coupled RLGC ladder (ideal R, L, C and K elements; no T element, see
docs/notes/channel-delay-t-line.md). Every element value is computed here from the physical line:
length, the dielectric's relative permittivity and loss tangent, the copper's DC resistance, and
three targets that the specification fixes or this script chooses:

  * |Zc| = 50 ohm at 1 GHz (sqrt(Zopen*Zshort) of the line alone),
  * 3.15 dB insertion loss at 1 GHz between 50 ohm ports (the line alone, without pads; the middle of
    the locked 3.0..3.3 dB),
  * near-end crosstalk from each neighbour, relative to the victim's through signal at 1 GHz
    (NEXT_TARGET_DB below, argued there); far-end crosstalk follows from the line's loss.

The unknowns are the line's lossless impedance Ze (which sets the external inductance and the
capacitance per mm, with L*C fixed by the permittivity), its skin resistance at 1 GHz, and the
coupling coefficient K (inductive and capacitive alike, for a stripline in one dielectric). They are solved on the ladder exactly as written
(an AC nodal solution of the very elements that go into the file, values rounded as printed), so the
file meets its targets by construction; ngspice's own AC in benches/channel.sp measures them again.
The ladder is also compared with the exact distributed multiconductor line that has the same
per-unit-length impedances, which shows its lumping error; the numbers go into the file's comments.

Only numpy and scipy are used; nothing is read from the network.
"""
import argparse
import os
import re
import sys
import warnings
from pathlib import Path

for _name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")   # small matrices: one thread is fastest, and the machine is shared

import numpy as np  # noqa: E402
import scipy.linalg as sla  # noqa: E402
from scipy.optimize import brentq, fsolve, least_squares, nnls  # noqa: E402

HERE = Path(__file__).resolve().parent
OUT = HERE / "pkg_channel.spice"
COMMAND = "python3 channel/gen_channel.py"

# ---------------------------------------------------------------------------------------------
# The physical line
# ---------------------------------------------------------------------------------------------
C0 = 299.792458e6          # m/s
LENGTH = 25e-3             # m: the specification's 25 mm package route
ER = 3.7                   # epoxy build-up film and prepreg of an organic package: 3.3..4.0; 3.7 gives
                           # the dielectric delay sqrt(er)/c = 6.42 ps/mm
TAN_D = 0.02               # loss tangent at 1 GHz, the upper end of epoxy build-up films (0.005..0.02):
                           # the dielectric gives about 0.1 dB of the 3 dB, the copper the rest
RDC_PER_M = 150.0          # ohm/m = 0.15 ohm/mm: about 11 um x 10 um of copper (1.72e-8 ohm m), the fine
                           # lines that a 3 dB / 25 mm route at 1 GHz implies
Z_TARGET = 50.0            # ohm, |Zc| at 1 GHz
IL_TARGET_DB = 3.15        # dB at 1 GHz, line alone between 50 ohm ports
F_REF = 1e9                # the frequency of every target
Z_PORT = 50.0
C_PAD = 200e-15            # F: pad and ESD at each end of each line, to node 0

# Coupling. The line is a stripline between two planes in one dielectric, so its inductive and
# capacitive coupling coefficients are equal (Kl = Kc = K, as for any TEM line in a homogeneous
# dielectric); K is set so that NEXT from ONE neighbour is NEXT_TARGET_DB relative to the victim's
# through signal at 1 GHz, on pkg_channel with its pads and every port at 50 ohm. -30 dB is the middle
# of the 25..35 dB that a realistic package stripline shows, and power-summed over the two neighbours
# (-27 dB) it is within 1 dB of the -28 dB power sum of the crosstalk aggressors of the paper's
# on-package link (Turner et al., "Ground-Referenced Signaling for Intra-Chip and Short-Reach
# Chip-to-Chip Interconnects", Section VIII.B). FEXT is not a choice: in a lossless homogeneous
# stripline it would cancel, but here the series impedance is dominated by resistance and the skin
# effect's internal inductance, which do not couple, so FEXT is left over (about 3 dB below NEXT).
NEXT_TARGET_DB = -30.0

# ---------------------------------------------------------------------------------------------
# The ladder
# ---------------------------------------------------------------------------------------------
N_SECTIONS = 20            # LC sections: 1.25 mm each, 8 ps of dielectric delay (about 11.5 ps of phase
                           # delay at 1 GHz): the lumping error stays below 0.3 dB and 2 degrees to 6 GHz
N_CELLS = 10               # loss cells, one for every two LC sections (loss is a smooth perturbation and
                           # needs no finer lumping; this keeps the node count down)
N_SKIN = 5                 # parallel R-L branches in series: R*sqrt(f) from 3 MHz to 20 GHz
N_DIEL = 3                 # series R-C branches in shunt: G proportional to f from 10 MHz to 20 GHz
SKIN_BAND = (3e6, 20e9)
DIEL_BAND = (10e6, 20e9)
LINES3 = ("A1", "V", "A2")  # the coupled group: victim between its two neighbours


def r6(x):
    """A value as the file prints it (6 significant digits), so that the solver checks what is written."""
    return float(f"{x:.6g}")


# ---------------------------------------------------------------------------------------------
# Fits of the frequency-dependent loss
# ---------------------------------------------------------------------------------------------

def fit_skin(rdc_over_rs):
    """Parallel R-L branches whose series sum approximates (1+j)*sqrt(f/F_REF) (unit skin resistance
    at F_REF), weighted by the whole conductor impedance rdc_over_rs + (1+j)sqrt(f/F_REF).
    Returns (corner angular frequencies w_k = R_k/L_k, unit resistances r_k)."""
    f = np.logspace(np.log10(SKIN_BAND[0]), np.log10(SKIN_BAND[1]), 400)
    s = 2j * np.pi * f
    target = (1 + 1j) * np.sqrt(f / F_REF)
    weight = 1 / np.abs(rdc_over_rs + target)

    def inner(logf):
        wk = 2 * np.pi * 10 ** logf
        a = np.array([s / (s + w) for w in wk]).T * weight[:, None]
        aa = np.vstack([a.real, a.imag])
        bb = np.concatenate([(target * weight).real, (target * weight).imag])
        r, _ = nnls(aa, bb)
        return r, aa @ r - bb

    start = np.linspace(np.log10(SKIN_BAND[0]) + 0.7, np.log10(SKIN_BAND[1]) + 0.2, N_SKIN)
    sol = least_squares(lambda x: inner(x)[1], start)
    r, _ = inner(sol.x)
    order = np.argsort(sol.x)
    return 2 * np.pi * 10 ** sol.x[order], r[order]


def skin_z(f, wk, rk):
    s = 2j * np.pi * np.asarray(f, float)
    return sum(r * s / (s + w) for w, r in zip(wk, rk))


def fit_diel():
    """Series R-C branches in shunt whose conductance approximates w*tan_d (unit capacitance).
    Returns (corner angular frequencies w_k = 1/(R_k C_k), unit conductances g_k = 1/R_k)."""
    f = np.logspace(np.log10(DIEL_BAND[0]), np.log10(DIEL_BAND[1]), 400)
    w = 2 * np.pi * f
    target = w * TAN_D

    def inner(logf):
        wk = 2 * np.pi * 10 ** logf
        a = np.array([((w / q) ** 2 / (1 + (w / q) ** 2)) for q in wk]).T / target[:, None]
        g, _ = nnls(a, np.ones_like(target))
        return g, a @ g - 1

    start = np.linspace(np.log10(DIEL_BAND[0]) + 0.5, np.log10(DIEL_BAND[1]) + 0.3, N_DIEL)
    sol = least_squares(lambda x: inner(x)[1], start)
    g, _ = inner(sol.x)
    order = np.argsort(sol.x)
    return 2 * np.pi * 10 ** sol.x[order], g[order]


def diel_y(f, wk, gk):
    s = 2j * np.pi * np.asarray(f, float)
    return sum(g * (s / q) / (1 + s / q) for q, g in zip(wk, gk))


# ---------------------------------------------------------------------------------------------
# A small AC nodal solver for the elements that this script writes (R, C, L, K)
# ---------------------------------------------------------------------------------------------

class Circuit:
    """Flat list of elements on named nodes; '0' is ground."""

    def __init__(self):
        self.nodes = {"0": -1}
        self.res, self.cap, self.ind, self.kap = [], [], [], []
        self.lname = {}

    def n(self, name):
        if name not in self.nodes:
            self.nodes[name] = len(self.nodes) - 1
        return self.nodes[name]

    def add(self, kind, name, a, b=None, value=None):
        if kind == "R":
            self.res.append((self.n(a), self.n(b), value))
        elif kind == "C":
            self.cap.append((self.n(a), self.n(b), value))
        elif kind == "L":
            self.lname[name] = len(self.ind)
            self.ind.append((self.n(a), self.n(b), value))
        elif kind == "K":
            self.kap.append((a, b, value))  # names of two inductors
        else:
            raise ValueError(kind)

    def ymat(self, f, extra=()):
        n = len(self.nodes) - 1
        w = 2 * np.pi * f
        y = np.zeros((n, n), complex)

        def stamp(a, b, v):
            if a >= 0:
                y[a, a] += v
            if b >= 0:
                y[b, b] += v
            if a >= 0 and b >= 0:
                y[a, b] -= v
                y[b, a] -= v

        for a, b, r in self.res:
            stamp(a, b, 1 / r)
        for a, b, c in self.cap:
            stamp(a, b, 1j * w * c)
        for a, b, v in extra:
            stamp(a, b, v)
        if self.ind:
            m = np.diag([v for _, _, v in self.ind]).astype(float)
            for l1, l2, k in self.kap:
                i, j = self.lname[l1], self.lname[l2]
                m[i, j] = m[j, i] = k * np.sqrt(m[i, i] * m[j, j])
            inc = np.zeros((n, len(self.ind)))
            for k, (a, b, _) in enumerate(self.ind):
                if a >= 0:
                    inc[a, k] = 1
                if b >= 0:
                    inc[b, k] = -1
            y += inc @ np.linalg.solve(1j * w * m, inc.T)
        return y

    def sparams(self, ports, f):
        """S-parameters between the named ports, each a node to ground with Z_PORT."""
        idx = [self.nodes[p] for p in ports]
        out = []
        for ff in np.atleast_1d(f):
            y = self.ymat(ff)
            for p in idx:
                y[p, p] += 1 / Z_PORT
            z = np.linalg.inv(y)[np.ix_(idx, idx)]
            out.append(2 / Z_PORT * z - np.eye(len(idx)))
        return np.array(out)

    def zin(self, port, f, short=None):
        """Input impedance at port; the node `short` is tied to ground (else left open)."""
        out = []
        for ff in np.atleast_1d(f):
            y = self.ymat(ff)
            if short is not None:
                q = self.nodes[short]
                y[q, :] = 0
                y[:, q] = 0
                y[q, q] = 1
            e = np.zeros(len(y))
            e[self.nodes[port]] = 1
            out.append(np.linalg.solve(y, e)[self.nodes[port]])
        return np.array(out)


# ---------------------------------------------------------------------------------------------
# The model: per-unit-length values and the ladder's elements
# ---------------------------------------------------------------------------------------------

class Model:
    """Everything derived from the line's physics and the unknowns (ze, rs1, kl, kc)."""

    def __init__(self, ze, rs1, kl=0.0, kc=0.0, skin=None, diel=None):
        self.ze, self.rs1, self.kl, self.kc = ze, rs1, kl, kc
        self.tau = np.sqrt(ER) * LENGTH / C0                 # dielectric delay of the whole line
        self.rdc = RDC_PER_M * LENGTH                        # whole-line values from here on
        self.l_ext = ze * self.tau
        self.c11 = self.tau / ze                             # capacitance at F_REF, to everything
        self.skin = skin if skin is not None else fit_skin(self.rdc / rs1)
        self.diel = diel if diel is not None else fit_diel()
        wk, gk = self.diel
        # the branches add capacitance below their corners; C_inf makes the total c11 at F_REF
        self.c_inf = self.c11 - (diel_y(F_REF, wk, gk * self.c11)).imag / (2 * np.pi * F_REF)
        self.cm = kc * self.c11

    # per-unit-length (whole-line) impedance and admittance functions, for the distributed reference
    def z_line(self, f):
        wk, rk = self.skin
        return self.rdc + self.rs1 * skin_z(f, wk, rk) + 2j * np.pi * f * self.l_ext

    def y_line(self, f):
        wk, gk = self.diel
        return diel_y(f, wk, gk * self.c11) + 2j * np.pi * f * self.c_inf

    # ---- the ladder, as lists of SPICE elements on local node names
    def line_elements(self, tag, a, b, neighbours):
        """One line of the ladder from node a to node b. `neighbours` is how many coupled neighbours
        take a share of its capacitance (0 for an uncoupled line). Returns [(kind, name, n1, n2, value)]."""
        el = []
        ns, nc = N_SECTIONS, N_CELLS
        per = ns // nc
        node = lambda k: a if k == 0 else (b if k == ns else f"{tag}_{k}")
        l_sec = r6(self.l_ext / ns)
        c_gnd = self.c_inf - neighbours * self.cm
        for k in range(ns + 1):
            share = 0.5 if k in (0, ns) else 1.0
            el.append(("C", f"C{tag}_{k}", node(k), "0", r6(c_gnd / ns * share)))
        wk_s, rk_s = self.skin
        wk_d, gk_d = self.diel
        for cell in range(nc):
            first = cell * per
            mirrored = cell >= nc // 2
            # dielectric branches at the cell's middle node
            mid = node(first + per // 2)
            for j, (q, g) in enumerate(zip(wk_d, gk_d)):
                gj = g * self.c11 / nc
                el.append(("R", f"RG{tag}_{cell}_{j}", mid, f"{tag}_g{cell}_{j}", r6(1 / gj)))
                el.append(("C", f"CG{tag}_{cell}_{j}", f"{tag}_g{cell}_{j}", "0", r6(gj / q)))
            for k in range(first, first + per):
                lossy = (k == first + per - 1) if not mirrored else (k == first)
                n1, n2 = node(k), node(k + 1)
                if not lossy:
                    el.append(("L", f"L{tag}_{k}", n1, n2, l_sec))
                    continue
                # series loss: L_ext, skin branches, DC resistance (mirrored in the second half)
                chain = [("L", f"L{tag}_{k}", l_sec, None)]
                for j, (w, r) in enumerate(zip(wk_s, rk_s)):
                    rj = r * self.rs1 / nc
                    chain.append(("RL", f"{tag}_{k}_{j}", r6(rj), r6(rj / w)))
                chain.append(("R", f"RDC{tag}_{k}", r6(self.rdc / nc), None))
                if mirrored:
                    chain = chain[::-1]
                pts = [n1] + [f"{tag}_s{k}_{i}" for i in range(len(chain) - 1)] + [n2]
                for i, (kind, name, v1, v2) in enumerate(chain):
                    p, q_ = pts[i], pts[i + 1]
                    if kind == "RL":
                        el.append(("R", "RS" + name, p, q_, v1))
                        el.append(("L", "LS" + name, p, q_, v2))
                    else:
                        el.append((kind, name, p, q_, v1))
        return el

    def coupling_elements(self, tag1, tag2):
        el = []
        kl = r6(self.kl)
        cm = r6(self.cm / N_SECTIONS)
        for k in range(N_SECTIONS):
            el.append(("K", f"K{tag1}{tag2}_{k}", f"L{tag1}_{k}", f"L{tag2}_{k}", kl))
        for k in range(N_SECTIONS + 1):
            share = 0.5 if k in (0, N_SECTIONS) else 1.0
            n1 = f"{tag1}_{k}"
            n2 = f"{tag2}_{k}"
            el.append(("C", f"CM{tag1}{tag2}_{k}", n1, n2, r6(cm * share)))
        return el

    def ladder3(self):
        """The coupled group A1, V, A2 with ports T<tag> (transmitter end) and R<tag> (receiver end)."""
        el = []
        for tag in LINES3:
            el += self.line_elements(tag, f"T{tag}", f"R{tag}", 2 if tag == "V" else 1)
        el += self.coupling_elements("A1", "V") + self.coupling_elements("V", "A2")
        # second neighbours: in one dielectric L = mu eps C^-1, and the inverse of the tridiagonal
        # capacitance matrix couples A1 and A2 inductively by K^2 (their capacitance to each other is
        # screened by the victim and left out)
        k2 = r6(self.kl ** 2)
        el += [("K", f"KA1A2_{k}", f"LA1_{k}", f"LA2_{k}", k2) for k in range(N_SECTIONS)]
        # the coupling capacitors at the ends sit on the port nodes
        return [(k, n, port_name(a), port_name(b), v) for k, n, a, b, v in el]

    def ladder1(self, a="IN", b="OUT"):
        return self.line_elements("X", a, b, 0)


def port_name(node):
    """Ladder end nodes are named <tag>_0 and <tag>_N in coupling_elements; map them to the ports."""
    for tag in LINES3:
        if node == f"{tag}_0":
            return f"T{tag}"
        if node == f"{tag}_{N_SECTIONS}":
            return f"R{tag}"
    return node


def circuit_of(elements, prefix=""):
    c = Circuit()
    for kind, name, a, b, v in elements:
        if kind == "K":
            c.add("K", name, prefix + a, prefix + b, v)
        else:
            c.add(kind, prefix + name, a if a == "0" else prefix + a, b if b == "0" else prefix + b, v)
    return c


def add_to(c, elements, prefix, rename):
    """Add a subcircuit's elements to circuit c, with its ports renamed."""
    for kind, name, a, b, v in elements:
        if kind == "K":
            c.add("K", prefix + name, prefix + a, prefix + b, v)
            continue
        na = rename.get(a, a if a == "0" else prefix + a)
        nb = rename.get(b, b if b == "0" else prefix + b)
        c.add(kind, prefix + name, na, nb, v)


def channel_circuit(m):
    """pkg_channel, flattened: coupled group, clock line, and the pads."""
    c = Circuit()
    add_to(c, m.ladder3(), "x3.", {f"{e}{t}": f"{e}{t}" for t in LINES3 for e in "TR"})
    add_to(c, m.ladder1(), "xck.", {"IN": "TCK", "OUT": "RCK"})
    for p in PORTS:
        c.add("C", "CPAD" + p, p, "0", C_PAD)
    return c


PORTS = ["TA1", "TV", "TA2", "TCK", "RA1", "RV", "RA2", "RCK"]


# ---------------------------------------------------------------------------------------------
# The distributed reference: an exact multiconductor line with the same per-unit-length functions
# ---------------------------------------------------------------------------------------------

def mtl_s(m, f, nlines, pads=False):
    """S-parameters of the distributed line(s) (ports: near 0..n-1, far n..2n-1), 50 ohm ports."""
    out = []
    for ff in np.atleast_1d(f):
        w = 2 * np.pi * ff
        lm = np.eye(nlines)
        cm = np.eye(nlines) * 0j
        for i in range(nlines - 1):
            lm[i, i + 1] = lm[i + 1, i] = m.kl
            cm[i, i + 1] = cm[i + 1, i] = -1j * w * m.cm
        for i in range(nlines - 2):
            lm[i, i + 2] = lm[i + 2, i] = m.kl ** 2
        z = m.z_line(ff) * np.eye(nlines) + 1j * w * m.l_ext * (lm - np.eye(nlines))
        y = m.y_line(ff) * np.eye(nlines) + cm
        phi = sla.expm(-np.block([[np.zeros((nlines, nlines)), z], [y, np.zeros((nlines, nlines))]]))
        a, b = phi[:nlines, :nlines], phi[:nlines, nlines:]
        c, d = phi[nlines:, :nlines], phi[nlines:, nlines:]
        bi = np.linalg.inv(b)
        yy = np.block([[-bi @ a, bi], [-(c - d @ bi @ a), -d @ bi]])
        if pads:
            yy = yy + 1j * w * C_PAD * np.eye(2 * nlines)
        zz = np.linalg.inv(yy + np.eye(2 * nlines) / Z_PORT)
        out.append(2 / Z_PORT * zz - np.eye(2 * nlines))
    return np.array(out)


# ---------------------------------------------------------------------------------------------
# Solving for the unknowns
# ---------------------------------------------------------------------------------------------

def line_figures(m, f=F_REF):
    c = circuit_of(m.ladder1())
    s21 = c.sparams(["IN", "OUT"], f)[:, 1, 0]
    zo = c.zin("IN", f)
    zs = c.zin("IN", f, short="OUT")
    return s21, np.sqrt(zo * zs)


def solve_line():
    ze, rs1 = 34.0, 30.0
    skin = None
    for _ in range(6):   # the skin fit's weight depends on rdc/rs1: iterate to a fixed point
        m0 = Model(ze, rs1)
        skin = m0.skin

        def eqs(p):
            m = Model(p[0], p[1], skin=skin, diel=m0.diel)
            s21, zc = line_figures(m)
            return [abs(zc[0]) - Z_TARGET, -20 * np.log10(abs(s21[0])) - IL_TARGET_DB]

        with warnings.catch_warnings():
            # the values are rounded to 6 digits as printed, so the last digits of the solution are
            # noise to fsolve; the residual is checked below instead
            warnings.simplefilter("ignore", RuntimeWarning)
            ze_new, rs_new = fsolve(eqs, [ze, rs1], xtol=1e-9)
        done = abs(rs_new - rs1) < 1e-6 * rs1 and abs(ze_new - ze) < 1e-6 * ze
        ze, rs1 = ze_new, rs_new
        if done:
            break
    m = Model(ze, rs1, skin=skin)
    s21, zc = line_figures(m)
    if abs(abs(zc[0]) - Z_TARGET) > 1e-3 or abs(-20 * np.log10(abs(s21[0])) - IL_TARGET_DB) > 1e-4:
        raise SystemExit(f"gen_channel: no solution for Ze and Rs (|Zc| {abs(zc[0]):.5f} ohm, "
                         f"IL {-20 * np.log10(abs(s21[0])):.5f} dB)")
    return m


def xtalk(m, f=F_REF):
    """(through, NEXT, FEXT) of pkg_channel: victim through TV->RV, and A1 -> TV, A1 -> RV."""
    c = channel_circuit(m)
    s = c.sparams(PORTS, f)
    i = {p: k for k, p in enumerate(PORTS)}
    return s[:, i["RV"], i["TV"]], s[:, i["TV"], i["TA1"]], s[:, i["RV"], i["TA1"]]


def solve_coupling(m):
    """K = Kl = Kc such that NEXT from one neighbour is NEXT_TARGET_DB below the through at F_REF."""
    def next_err(k):
        mm = Model(m.ze, m.rs1, k, k, skin=m.skin, diel=m.diel)
        th, nx, _ = xtalk(mm)
        return 20 * np.log10(abs(nx[0] / th[0])) - NEXT_TARGET_DB

    k = brentq(next_err, 0.005, 0.2, xtol=1e-7)
    return Model(m.ze, m.rs1, k, k, skin=m.skin, diel=m.diel)


# ---------------------------------------------------------------------------------------------
# Writing the file
# ---------------------------------------------------------------------------------------------

def spice_lines(elements):
    out = []
    for kind, name, a, b, v in elements:
        if kind == "K":
            out.append(f"{name} {a} {b} {v:.6g}")
        else:
            out.append(f"{name} {a} {b} {v:.6g}")
    return out


def summary(m):
    """Figures of the model as written, and its comparison with the distributed line."""
    rows = {}
    f = np.array([10e6, 100e6, 500e6, 1e9, 2e9, 3e9, 6e9, 10e9])
    c1 = circuit_of(m.ladder1())
    s_lad = c1.sparams(["IN", "OUT"], f)[:, 1, 0]
    s_mtl = mtl_s(m, f, 1)[:, 1, 0]
    zo = c1.zin("IN", f)
    zs = c1.zin("IN", f, short="OUT")
    zc = np.sqrt(zo * zs)
    rows["f"] = f
    rows["il_ladder"] = -20 * np.log10(abs(s_lad))
    rows["il_mtl"] = -20 * np.log10(abs(s_mtl))
    rows["dphase"] = np.degrees(np.angle(s_lad / s_mtl))
    rows["zc"] = zc
    # phase delay of the line alone (unwrapped on a fine grid)
    fg = np.linspace(1e6, 10e9, 2001)
    ph = np.unwrap(np.angle(mtl_s(m, fg, 1)[:, 1, 0]))
    rows["tpd"] = {fv: -np.interp(fv, fg, ph) / (2 * np.pi * fv) for fv in (100e6, 1e9, 6e9)}
    th, nx, fx = xtalk(m, f)
    rows["through"] = 20 * np.log10(abs(th))
    rows["next"] = 20 * np.log10(abs(nx / th))
    rows["fext"] = 20 * np.log10(abs(fx / th))
    s3 = mtl_s(m, f, 3, pads=True)
    rows["next_mtl"] = 20 * np.log10(abs(s3[:, 1, 0] / s3[:, 4, 1]))
    rows["fext_mtl"] = 20 * np.log10(abs(s3[:, 4, 0] / s3[:, 4, 1]))
    c3 = channel_circuit(m)
    s_pad = c3.sparams(PORTS, f)
    rows["il_pads"] = -20 * np.log10(abs(s_pad[:, PORTS.index("RCK"), PORTS.index("TCK")]))
    # fit errors against the ideal laws, 10 MHz..10 GHz
    fe = np.logspace(7, 10, 61)
    wk, rk = m.skin
    ideal = m.rdc + m.rs1 * (1 + 1j) * np.sqrt(fe / F_REF)
    rows["skin_err"] = np.max(np.abs((m.rdc + m.rs1 * skin_z(fe, wk, rk)) / ideal - 1))
    wd, gd = m.diel
    derr = np.abs(diel_y(fe, wd, gd).real / (2 * np.pi * fe * TAN_D) - 1)
    rows["diel_err"] = np.max(derr)
    rows["diel_err30"] = np.max(derr[fe >= 30e6])
    rows["nodes1"] = len(c1.nodes) - 1 - 2
    rows["nodes_all"] = len(c3.nodes) - 1 - len(PORTS)
    return rows


def render(m):
    s = summary(m)
    L = m.l_ext
    wk, rk = m.skin
    wd, gd = m.diel
    mm = LENGTH * 1e3

    def tab(key, fmt="{:8.2f}"):
        return " ".join(fmt.format(v) for v in s[key])

    h = []
    h += ["* pkg_channel.spice: bench-only model of Jiroa's 25 mm organic-package stripline.",
          f"* GENERATED by channel/gen_channel.py (command: {COMMAND}); do not edit by hand:",
          "* change the script and run it again. Bench-only: ideal R, L, C and K elements, never in the IP.",
          "*",
          "* Subcircuits:",
          "*   pkg_channel TA1 TV TA2 TCK RA1 RV RA2 RCK   victim V between aggressors A1 and A2 (coupled",
          "*       to each neighbour), clock line CK (identical, uncoupled), 200 fF of pad and ESD at each",
          "*       end of each line; T* = transmitter-die pads, R* = receiver-die pads",
          "*   pkg_line_nopad IN OUT                       one uncoupled line alone, without pads",
          "*   pkg_ladder3 TA1 TV TA2 RA1 RV RA2           the coupled group, without pads (used by pkg_channel)",
          "* Reference conductor: node 0, the package ground plane.",
          "*",
          "* ---- The physical line",
          f"*   length {mm:.0f} mm; dielectric er {ER} (epoxy build-up and prepreg: 3.3..4.0), tan d {TAN_D}",
          f"*   dielectric delay sqrt(er)/c = {m.tau / mm * 1e12:.3f} ps/mm, {m.tau * 1e12:.1f} ps for the line",
          f"*   copper DC resistance {RDC_PER_M / 1e3:.3f} ohm/mm ({m.rdc:.3f} ohm)",
          "* ---- Solved so that the ladder as written meets |Zc| = 50 ohm and 3.15 dB at 1 GHz:",
          f"*   lossless impedance Ze = {m.ze:.3f} ohm: L_ext = {L / mm * 1e12:.2f} pH/mm, "
          f"C = {m.c11 / mm * 1e15:.2f} fF/mm at 1 GHz",
          f"*   skin resistance at 1 GHz Rs = {m.rs1 / mm:.4f} ohm/mm ({m.rs1:.3f} ohm), with the equal",
          "*   internal reactance of the skin effect: Z_cond = Rdc + Rs (1+j) sqrt(f / 1 GHz).",
          f"*   At 1 GHz R ({(m.rdc + m.rs1) / mm:.3f} ohm/mm) is close to wL_ext "
          f"({2 * np.pi * F_REF * L / mm:.3f} ohm/mm): 3 dB in 25 mm",
          "*   at 50 ohm makes the line this lossy, so its impedance is complex and falls with frequency",
          "*   (|Zc| below) and its delay at 1 GHz exceeds the dielectric's.",
          f"*   coupling to each neighbour: K = {m.kl:.4f}, inductive (mutual L / L_ext) and capacitive",
          "*   (Cm / C) alike, as for a TEM line in one dielectric between two planes;",
          f"*   Cm = {m.cm / mm * 1e15:.3f} fF/mm. The two outer aggressors keep the victim's self",
          "*   capacitance (their other neighbours, quiet, are folded into their capacitance to ground).",
          "*   A1 and A2 couple inductively by K^2 (in one dielectric L is proportional to the inverse of",
          "*   the capacitance matrix). The coupling capacitance carries no dielectric-loss branch (the",
          "*   dielectric gives 0.1 dB of the 3 dB).",
          f"*   K sets NEXT from one neighbour to {NEXT_TARGET_DB:.0f} dB relative to the victim's through at 1 GHz",
          "*   (pkg_channel, pads included, 50 ohm ports): the middle of the 25..35 dB of a realistic",
          "*   stripline, and power-summed over the two neighbours (-27 dB) within 1 dB of the -28 dB power",
          "*   sum of the crosstalk aggressors of the paper's on-package link (Turner et al., Ground-Referenced",
          "*   Signaling for Intra-Chip and Short-Reach Chip-to-Chip Interconnects, Section VIII.B).",
          "*   FEXT is not chosen: the resistance and the internal inductance, which dominate the series",
          "*   impedance, do not couple, so FEXT does not cancel as in a lossless stripline (table below).",
          "*",
          "* ---- Topology of each line (20 LC sections of 1.25 mm, 10 loss cells)",
          "*   node k: C/20 to node 0 (half at the two ends), less the share taken by the coupling",
          "*   capacitors Cm/20 to each neighbour's node k. Between nodes k and k+1: L_ext/20, coupled by",
          "*   K to the neighbours' inductor of the same section (A1 to A2 by K^2). Every second section",
          f"*   also carries its cell's series loss: {N_SKIN} parallel R-L branches in series (skin, R",
          "*   proportional to sqrt(f), each branch R_k || L_k with corner R_k/L_k) and the cell's DC",
          "*   resistance; the cell's middle node"
          f" carries {N_DIEL} series R-C branches to node 0 (dielectric, G proportional",
          "*   to f). The second half of the line is the mirror of the first, so the line is symmetric.",
          "*   Skin branches (whole line; each cell has a tenth of each R and L):",
          ]
    for w, r in zip(wk, rk):
        h.append(f"*     corner {w / 2 / np.pi / 1e9:9.4f} GHz  R = {r * m.rs1:9.4f} ohm  L = "
                 f"{r * m.rs1 / w * 1e9:9.4f} nH")
    h.append("*   Dielectric branches (whole line; each cell has a tenth of each conductance and capacitance):")
    for q, g in zip(wd, gd):
        gg = g * m.c11
        h.append(f"*     corner {q / 2 / np.pi / 1e9:9.4f} GHz  G = {gg * 1e3:9.4f} mS  C = {gg / q * 1e15:9.3f} fF")
    h += [f"*   C_inf (the capacitance above the branches' corners) = {m.c_inf * 1e12:.4f} pF of {m.c11 * 1e12:.4f} pF",
          f"*   Fit of the loss laws, 10 MHz..10 GHz: conductor impedance within {100 * s['skin_err']:.1f} % of",
          f"*   Rdc + Rs (1+j) sqrt(f); dielectric conductance within {100 * s['diel_err']:.1f} % of wC tan d",
          f"*   ({100 * s['diel_err30']:.1f} % from 30 MHz up; below, the dielectric's loss is under 0.003 dB).",
          f"*   Internal nodes: {s['nodes1']} in pkg_line_nopad, {s['nodes_all']} in pkg_channel (four lines).",
          "*   No T element: taking the delay out of this ladder into an ideal line moves its impedance and",
          "*   loss (docs/notes/channel-delay-t-line.md).",
          "*",
          "* ---- Figures of the model as written (computed by the generator's AC nodal solution of these",
          "*      elements; benches/channel.sp measures loss and impedance again in ngspice)",
          "*   f (GHz)            " + " ".join(f"{v / 1e9:8.2f}" for v in s["f"]),
          ]
    h += ["*   IL line alone (dB) " + tab("il_ladder"),
          "*   IL distributed (dB)" + tab("il_mtl"),
          "*   phase ladder-distr." + tab("dphase") + "  (degrees)",
          "*   |sqrt(Zo Zs)| (ohm)" + " ".join(f"{abs(v):8.2f}" for v in s["zc"]),
          "*   its angle (degrees)" + " ".join(f"{np.degrees(np.angle(v)):8.2f}" for v in s["zc"]),
          "*   (Zo, Zs: input impedance of the line alone, far end open and shorted; on a ladder the",
          "*   product ripples where the line nears its resonances, 2..3 GHz here)",
          "*   IL with pads (dB)  " + tab("il_pads"),
          "*   victim through (dB)" + tab("through"),
          "*   NEXT - through (dB)" + tab("next"),
          "*   NEXT distributed   " + tab("next_mtl"),
          "*   FEXT - through (dB)" + tab("fext"),
          "*   FEXT distributed   " + tab("fext_mtl"),
          "*   (distributed: the exact multiconductor line with the same per-unit-length functions; the",
          "*   difference is the ladder's lumping error)",
          "*   phase delay of the line: " + ", ".join(f"{v * 1e12:.1f} ps at {k / 1e9:g} GHz"
                                                  for k, v in s["tpd"].items()),
          "*"]
    body = []
    body += ["", ".subckt pkg_line_nopad IN OUT",
             "* one uncoupled line, without pads"]
    body += spice_lines(m.ladder1())
    body += [".ends pkg_line_nopad", "",
             ".subckt pkg_ladder3 TA1 TV TA2 RA1 RV RA2",
             "* victim V between aggressors A1 and A2, coupled to each neighbour, without pads"]
    body += spice_lines(m.ladder3())
    body += [".ends pkg_ladder3", "",
             ".subckt pkg_channel TA1 TV TA2 TCK RA1 RV RA2 RCK",
             "* the coupled group and the identical uncoupled clock line",
             "X3 TA1 TV TA2 RA1 RV RA2 pkg_ladder3",
             "XCK TCK RCK pkg_line_nopad",
             "* 200 fF of pad and ESD at each end of each line, to node 0"]
    body += [f"CPAD{p} {p} 0 {C_PAD:.6g}" for p in PORTS]
    body += [".ends pkg_channel", ""]
    return "\n".join(h + body), s


def print_summary(s, m):
    print(f"Ze = {m.ze:.4f} ohm, Rs(1 GHz) = {m.rs1:.4f} ohm, Kl = {m.kl:.5f}, Kc = {m.kc:.5f}")
    for key in ("il_ladder", "il_mtl", "dphase", "il_pads", "through", "next", "next_mtl", "fext", "fext_mtl"):
        print(f"{key:10s} " + " ".join(f"{v:8.3f}" for v in s[key]))
    print("|zc|       " + " ".join(f"{abs(v):8.3f}" for v in s["zc"]))
    print(f"skin fit err {100 * s['skin_err']:.2f} %, diel fit err {100 * s['diel_err']:.2f} %, "
          f"nodes {s['nodes1']} / {s['nodes_all']}")


def build():
    m = solve_coupling(solve_line())
    return m


NUMBER = re.compile(r"(?<![A-Za-z0-9_.])[-+]?(?:\d+\.\d*|\.\d+|\d+)(?:[eE][-+]?\d+)?")   # not in a name
CHECK_REL = 1e-4    # of the larger of two numbers: the fits' own reach (least squares at its default
                    # tolerances stops about 1e-5 apart on two machines whose floating point differs)


def _last_digit(token):
    """One unit of the last digit that a number token prints: '-8.67' 0.01, '2.31342e-13' 1e-18; a
    whole number written without a point or an exponent (a count) must match exactly: 0."""
    mantissa, _, exponent = token.lower().partition("e")
    if "." not in mantissa and not exponent:
        return 0.0
    decimals = len(mantissa.partition(".")[2])
    return 10.0 ** (int(exponent or 0) - decimals)


def same_to_fit_precision(committed, generated):
    """True when the two texts are the same but for their numbers, and each pair of numbers lies within
    CHECK_REL of the larger or within one unit of the last printed digit (a rounded figure such as
    -8.67 may turn to -8.68). Least squares and fsolve end where their tolerances stop them, so the
    last digits of a fit follow the machine's floating point; a change of an input or of the method
    moves the numbers far beyond this (tests/test_channel.py)."""
    if NUMBER.split(committed) != NUMBER.split(generated):
        return False
    for a, b in zip(NUMBER.findall(committed), NUMBER.findall(generated)):
        x, y = float(a), float(b)
        allowed = max(CHECK_REL * max(abs(x), abs(y)), _last_digit(a), _last_digit(b))
        if abs(x - y) > allowed * (1 + 1e-9):
            return False
    return True


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--check", action="store_true", help="exit 1 if channel/pkg_channel.spice is not what this writes, "
                    "to the fits' last digits")
    ap.add_argument("--report", action="store_true", help="print the summary, write nothing")
    args = ap.parse_args(argv)
    m = build()
    text, s = render(m)
    if args.check:
        if not OUT.is_file() or not same_to_fit_precision(OUT.read_text(), text):
            print(f"{OUT} differs from what {COMMAND} writes", file=sys.stderr)
            return 1
        print(f"{OUT} is up to date")
        return 0
    print_summary(s, m)
    if not args.report:
        OUT.write_text(text)
        print(f"wrote {OUT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
