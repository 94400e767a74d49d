"""The simulator's part of the IBIS-AMI flow: a channel's impulse from a Touchstone file and the IBIS
buffers at both ends, as a channel simulator builds it before it calls the AMI models.

    import ibis_channel
    h = ibis_channel.impulse("jiroa.ibs", "channel.s8p", corner="typ", ts=500e-12 / 32, n=768,
                             tx_port=2, rx_port=6)        # V/s per unit of stimulus, one row

This file ships in the kit (build/model/ami/) beside jiroa.ibs so that a package team can compare its
own tool's impulse with this one; model/ami/README.md's recipe calls it and tests/test_ami.py runs that
recipe. It is the project's reading of the standard's split (IBIS 7.2, Section 10: the analog channel,
buffers included, is characterised by its impulse; the TX AMI's output is convolved with it), with the
buffers linearised as an LTI channel simulation does:

- The transmitter's buffer (the .ibs [Model] of Model_type Output, at the chosen corner): a Thevenin
  source whose two levels and impedance come from its V-T tables' end levels into two fixtures to 0 V:
  a level V_R into R_fixture R is E R / (Rs + R), so two fixtures R1, R2 give Rs = (V2 - V1) /
  (V1/R1 - V2/R2) for each level, their mean is the buffer's Rs, and the levels of the first fixture
  give E_hi and E_lo = V (Rs + R1) / R1. Its edge is the first [Rising Waveform]'s shape, s(t) = (V(t) -
  V(0)) / (V_end - V(0)) (the fixture's own RC, C_comp into R_fixture || Rs, a few ps, is not taken out).
  C_comp across the pin. Every other transmitter port of the Touchstone file (the idle neighbours) is
  loaded with the same Rs and C_comp.
- The receiver's buffer (Model_type Input): C_comp, and the slope of its [GND Clamp] at the middle of
  Vinl and Vinh as its input resistance (the termination). Every receiver port is loaded with it.
- The Touchstone file: an N-port S-matrix (any one real reference impedance Z0), read by scikit-rf;
  ports are numbered from 1 in the file's order. Each listed port carries its buffer's load, the
  transmitter's port the Norton current E / Rs too, solved in waves (channel_transfer). H(f) = V(rx) / E on the file's
  frequencies, linear in real and imaginary parts between them, the lowest one's value below it, 0 above
  the highest (the file must reach the channel's negligible band).
- The impulse per unit of stimulus: the response at the receiver's pin to the buffer's full transition
  (E_lo to E_hi with the edge s), the step g(t) from an inverse FFT on a 1 ps grid over one period of
  the file's frequency step, differenced at the sample interval: h[m] = (g((m + 1) ts) - g(m ts)) / ts,
  so that a stimulus held over each sample interval convolved with h ts gives the pin's waveform.
"""
import math
import re
from pathlib import Path

import numpy as np

SCALE = {"T": 1e12, "G": 1e9, "M": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
CORNERS = ("typ", "min", "max")
FINE_DT = 1e-12


class IbisError(Exception):
    pass


def ibis_number(word):
    """An IBIS number: a decimal with an optional exponent, then an optional scale letter and unit
    letters (2.5p, 56.5fF, 1.2e-13). NA is None."""
    if word == "NA":
        return None
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([TGMkmunpf]?)[A-Za-z]*", word)
    if not m:
        raise IbisError(f"'{word}' is not an IBIS number")
    return float(m.group(1)) * SCALE.get(m.group(2), 1.0)


def model_block(text, name):
    """The lines of [Model] NAME (comments and blank lines dropped), up to the next [Model] or [End]."""
    lines, inside = [], False
    for raw in text.splitlines():
        line = raw.split("|", 1)[0].rstrip()
        if not line.strip():
            continue
        head = line.split()[0].lower() if line.startswith("[") else ""
        if head == "[model]":
            inside = line.split()[1] == name
            continue
        if head in ("[end]", "[model selector]", "[component]") and inside:
            break
        if inside:
            lines.append(line)
    if not lines:
        raise IbisError(f"no [Model] {name}")
    return lines


def keyword_blocks(lines):
    """[(keyword lower-cased, [lines under it])] in order; lines before the first keyword under ''."""
    out = [("", [])]
    for line in lines:
        if line.startswith("["):
            kw = line[1:line.index("]")].strip().lower()
            rest = line[line.index("]") + 1:].strip()
            out.append((kw, [rest] if rest else []))
        else:
            out[-1][1].append(line.strip())
    return out


def column(values, corner):
    """A typ/min/max triple's value at the corner (min and max fall back to typ where NA)."""
    k = CORNERS.index(corner)
    v = values[k] if k < len(values) else None
    return values[0] if v is None else v


def triple_of(lines, key):
    """`key value value value` (or `key = v`) among the model's lines (not a keyword's own line); the numbers."""
    for line in lines:
        if line.startswith("["):
            continue
        words = line.replace("=", " ").split()
        if words and words[0].lower() == key.lower():
            vals = [ibis_number(w) for w in words[1:4]]
            if vals[0] is None:
                raise IbisError(f"{key}: no typical value")
            return vals
    raise IbisError(f"{key} is missing")


def waveform(lines, corner):
    """One [Rising Waveform] / [Falling Waveform]: (R_fixture, V_fixture, t, V) at the corner."""
    params, rows = {}, []
    for line in lines:
        if "=" in line:
            k, v = (x.strip() for x in line.split("=", 1))
            params[k.lower()] = ibis_number(v)
        else:
            w = line.split()
            if len(w) != 4:
                raise IbisError(f"a waveform row is not time typ min max: '{line}'")
            rows.append([ibis_number(x) for x in w])
    if "r_fixture" not in params or "v_fixture" not in params:
        raise IbisError("a waveform without R_fixture or V_fixture")
    if len(rows) < 2:
        raise IbisError("a waveform of fewer than two rows")
    r = params["r_fixture"]
    vf = params.get(f"v_fixture_{corner}", params["v_fixture"]) if corner != "typ" else params["v_fixture"]
    t = np.array([row[0] for row in rows])
    v = np.array([column(row[1:], corner) for row in rows])
    if not (np.all(np.diff(t) > 0) and np.all(np.isfinite(v)) and r > 0):
        raise IbisError("a waveform whose times do not increase, or whose R_fixture is not positive")
    return r, vf, t, v


def tx_buffer(ibs_text, model, corner):
    """The transmitter's linearised buffer at the corner: dict(e_hi, e_lo, rs, c_comp, t, s)."""
    lines = model_block(ibs_text, model)
    blocks = keyword_blocks(lines)
    c_comp = column(triple_of(lines, "C_comp"), corner)
    rising = [waveform(b, corner) for kw, b in blocks if kw == "rising waveform"]
    falling = [waveform(b, corner) for kw, b in blocks if kw == "falling waveform"]
    if len(rising) < 2 or len(falling) < 2:
        raise IbisError(f"{model}: the Thevenin source needs two fixtures of each edge, found "
                        f"{len(rising)} rising and {len(falling)} falling")
    for wv in rising[:2] + falling[:2]:
        if wv[1] != 0:
            raise IbisError(f"{model}: this reader takes fixtures to 0 V only (V_fixture {wv[1]})")
    (r1, _, t, v1), (r2, _, _, v2) = rising[:2]
    fall_r = {wv[0]: wv for wv in falling}
    if r1 not in fall_r or r2 not in fall_r or r1 == r2:
        raise IbisError(f"{model}: the falling waveforms' fixtures are not the rising ones'")
    hi = (v1[-1], v2[-1])
    lo = (fall_r[r1][3][-1], fall_r[r2][3][-1])
    if abs(rising[0][3][0] - lo[0]) > 1e-3 * abs(hi[0] - lo[0]):
        raise IbisError(f"{model}: the rising waveform does not start where the falling one ends")

    def rs_of(a, b):
        den = a / r1 - b / r2
        if den == 0:
            raise IbisError(f"{model}: the two fixtures give no source impedance")
        return (b - a) / den

    rs = 0.5 * (rs_of(*hi) + rs_of(*lo))
    if not rs > 0:
        raise IbisError(f"{model}: the fixtures' levels give a source impedance of {rs:.4g} ohm")
    e_hi, e_lo = hi[0] * (rs + r1) / r1, lo[0] * (rs + r1) / r1
    s = (v1 - v1[0]) / (v1[-1] - v1[0])
    return {"e_hi": e_hi, "e_lo": e_lo, "rs": rs, "c_comp": c_comp, "t": t, "s": s}


def rx_buffer(ibs_text, model, corner):
    """The receiver's linearised buffer at the corner: dict(rin, c_comp)."""
    lines = model_block(ibs_text, model)
    blocks = keyword_blocks(lines)
    c_comp = column(triple_of(lines, "C_comp"), corner)
    vinl = column(triple_of(lines, "Vinl"), corner)
    vinh = column(triple_of(lines, "Vinh"), corner)
    clamp = [b for kw, b in blocks if kw == "gnd clamp"]
    if not clamp:
        raise IbisError(f"{model}: no [GND Clamp] (the termination)")
    rows = [[ibis_number(x) for x in line.split()] for line in clamp[0]]
    v = np.array([r[0] for r in rows])
    i = np.array([column(r[1:], corner) for r in rows])
    vm = 0.5 * (vinl + vinh)
    k = int(np.searchsorted(v, vm))
    if k <= 0 or k >= v.size:
        raise IbisError(f"{model}: the [GND Clamp] does not span {vm:.4g} V")
    slope = (i[k] - i[k - 1]) / (v[k] - v[k - 1])
    if not slope > 0:
        raise IbisError(f"{model}: the termination's slope is not positive")
    return {"rin": 1 / slope, "c_comp": c_comp}


def read_touchstone(path):
    """(f, S, z0) of a Touchstone file, by scikit-rf."""
    import skrf
    net = skrf.Network(str(path))
    z0 = np.unique(np.round(net.z0.real, 9))
    if z0.size != 1 or np.any(net.z0.imag != 0):
        raise IbisError(f"{path}: this reader takes one real reference impedance for every port")
    return net.f, net.s, float(z0[0])


def channel_transfer(f, s, z0, tx, rx, tx_port, rx_port, tx_ports, rx_ports):
    """H(f) = V(rx_port) / E at each frequency, the buffers' loads on every listed port (1-based).
    In waves (a incident, b = S a reflected, V = sqrt(z0) (a + b), I = (a - b) / sqrt(z0) into the port),
    a port loaded by Y_L and fed by a Norton current I_s gives [(1 - S) + z0 Y_L (1 + S)] a = sqrt(z0) I_s:
    well posed for any passive S (a lossless through included), unlike Y = (1 - S)(1 + S)^-1 / z0."""
    n = s.shape[1]
    ports = set(tx_ports) | set(rx_ports)
    if not ({tx_port, rx_port} <= ports and all(1 <= p <= n for p in ports)):
        raise IbisError(f"ports {sorted(ports)} are not within the file's 1..{n} or miss the signal's own")
    eye = np.eye(n)
    h = np.empty(f.size, complex)
    for k, (fk, sk) in enumerate(zip(f, s)):
        w = 2 * math.pi * fk
        yl = np.zeros(n, complex)
        for p in tx_ports:
            yl[p - 1] = 1 / tx["rs"] + 1j * w * tx["c_comp"]
        for p in rx_ports:
            yl[p - 1] = 1 / rx["rin"] + 1j * w * rx["c_comp"]
        i = np.zeros(n, complex)
        i[tx_port - 1] = 1 / tx["rs"]
        a = np.linalg.solve((eye - sk) + z0 * yl[:, None] * (eye + sk), math.sqrt(z0) * i)
        h[k] = math.sqrt(z0) * ((eye + sk) @ a)[rx_port - 1]
    return h


def impulse(ibs, touchstone, corner="typ", ts=500e-12 / 32, n=768, tx_port=2, rx_port=6,
            tx_ports=(1, 2, 3, 4), rx_ports=(5, 6, 7, 8), tx_model="jiroa_tx", rx_model="jiroa_rx"):
    """The channel's impulse at the receiver's pin, per unit of stimulus, every ts, n samples (V/s).
    IBS and TOUCHSTONE are paths; the default ports are those of channel/gen_touchstone.py's file of the
    package channel (TA1 TV TA2 TCK, RA1 RV RA2 RCK)."""
    if corner not in CORNERS:
        raise IbisError(f"corner {corner!r} is not one of {CORNERS}")
    if not (ts > 0 and n >= 1):
        raise IbisError("ts must be positive and n at least 1")
    text = Path(ibs).read_text()
    tx = tx_buffer(text, tx_model, corner)
    rx = rx_buffer(text, rx_model, corner)
    f, s, z0 = read_touchstone(touchstone)
    hf = channel_transfer(f, s, z0, tx, rx, tx_port, rx_port, tx_ports, rx_ports)
    df = float(np.min(np.diff(f[f > 0]))) if f.size > 1 else 0.0
    if not df > 0:
        raise IbisError(f"{touchstone}: fewer than two frequencies")
    period = 1.0 / df
    if period < n * ts + 10 * ts:
        raise IbisError(f"{touchstone}: its frequency step ({df:g} Hz) gives a period shorter than the impulse asked for")
    nfft = int(2 ** math.ceil(math.log2(period / FINE_DT)))
    dt = period / nfft
    grid = np.arange(nfft // 2 + 1) / (nfft * dt)
    hg = np.interp(grid, f, hf.real, right=0.0) + 1j * np.interp(grid, f, hf.imag, right=0.0)
    hg[grid > f[-1]] = 0.0
    # the buffer's edge: its derivative on the fine grid, as a spectrum
    t = np.arange(nfft) * dt
    edge = np.interp(t, tx["t"], tx["s"], left=0.0, right=1.0)
    de = np.diff(np.concatenate(([0.0], edge)))
    step = np.cumsum(np.fft.irfft(hg * np.fft.rfft(de), nfft))   # the unit-EMF step through the edge
    swing = tx["e_hi"] - tx["e_lo"]
    g = swing * np.interp(np.arange(n + 1) * ts, t, step)
    return np.diff(g) / ts


def buffers(ibs, corner="typ", tx_model="jiroa_tx", rx_model="jiroa_rx"):
    """The two linearised buffers at the corner (for a report: levels, Rs, C_comp, Rin)."""
    text = Path(ibs).read_text()
    return tx_buffer(text, tx_model, corner), rx_buffer(text, rx_model, corner)
