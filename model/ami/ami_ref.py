"""The equations of the two AMI libraries (model/ami/jiroa_tx.cpp, jiroa_rx.cpp) again, in numpy.

An independent reference: model/ami/gen_ibis.py writes the golden data of the [AMI Test Configuration]
blocks of jiroa.ibs with it, and tests/test_ami.py holds the libraries against it. Each function's
docstring gives the equation; the libraries' comments give the same ones.

    tx_wave(x, ts, ui, p)      the transmitter's AMI_GetWave on a stimulus x (one call, from rest)
    rx_filter(x, ts, ui, p)    the receiver's filter (AMI_Init on a row, AMI_GetWave on a wave)
    tx_params(pf), rx_params(pf)   the .ami parameter values from a parameter file (docs/interfaces.md)
"""
import math

import numpy as np

TX_KEYS = ("drv_vs_v", "drv_asym_v", "drv_edge_s", "drv_edge_end_s", "drv_delay_s", "drv_width_s")
RX_KEYS = ("fe_gain", "fe_pole_hz", "fe_delay_s", "slc_aperture_width_s")
RX_IGNORE_UI = 64       # UIs before the sampling phase is trained (the channel and filter fill)
RX_TRAIN_UI = 256       # UIs over which it is trained (two PRBS7 periods)
APERTURE_10_90 = 2.5631  # a Gaussian's 10-90 % width in sigmas (blocks.cpp, Slicer)


def tx_params(pf):
    """The transmitter's Model_Specific values from a parameter file read by characterise.read_params."""
    return {k: float(pf[k]) for k in TX_KEYS}


def rx_params(pf):
    """The receiver's Model_Specific values from a parameter file, with the phase training's counts."""
    out = {k: float(pf[k]) for k in RX_KEYS}
    out.update(rx_ignore_ui=RX_IGNORE_UI, rx_train_ui=RX_TRAIN_UI)
    return out


def drive(t, p):
    """One pump's drive r(t) (Driver::pulse): 1 between its 50 % points 0 and drv_width_s, linear edges of
    0-100 % duration edge / 0.8, 0 elsewhere."""
    ramp, ramp_end = p["drv_edge_s"] / 0.8, p["drv_edge_end_s"] / 0.8
    up = np.clip(t / ramp + 0.5, 0.0, 1.0)
    down = np.clip((t - p["drv_width_s"]) / ramp_end + 0.5, 0.0, 1.0)
    return up - down


def tx_latency(ts, ui, p):
    """The transmitter layer's delay: a drive starts only after the middle of its UI has been read."""
    return max(ui, 0.5 * ui + ts + p["drv_edge_s"] / 0.8 / 2 - p["drv_delay_s"])


def tx_wave(x, ts, ui, p):
    """y(t) = sum_k L_k / (2 drv_vs_v) r(t - t_k), L_k = a_k drv_vs_v + |a_k| drv_asym_v, a_k the sign of x at
    the first sample at or after the middle of UI k (0 when x is 0 there), t_k = k UI + latency + drv_delay_s."""
    x = np.asarray(x, dtype=float)
    n = x.size
    t = np.arange(n) * ts
    y = np.zeros(n)
    base = tx_latency(ts, ui, p) + p["drv_delay_s"]
    k = 0
    while True:
        m = int(math.ceil((k + 0.5) * ui / ts - 1e-9))
        # the library reads the symbol at the first sample whose time is at or after the middle
        while m > 0 and (m - 1) * ts >= (k + 0.5) * ui:
            m -= 1
        while m * ts < (k + 0.5) * ui:
            m += 1
        if m >= n:
            break
        a = float(np.sign(x[m]))
        level = a * p["drv_vs_v"] + abs(a) * p["drv_asym_v"]
        y += level / (2 * p["drv_vs_v"]) * drive(t - (k * ui + base), p)
        k += 1
    return y


def rx_kernel(ts, p):
    """The receiver's delay-and-aperture kernel: (first lag, weights) on the front end's output z[n - lag]."""
    sigma = p["slc_aperture_width_s"] / APERTURE_10_90
    J = int(math.ceil(4 * sigma / ts)) if sigma > 0 and 4 * sigma >= ts / 4 else 0
    j = np.arange(-J, J + 1)
    w = np.ones(1) if J == 0 else np.exp(-0.5 * (j * ts / sigma) ** 2)
    w = w / w.sum()
    d = p["fe_delay_s"] / ts
    di = int(math.floor(d))
    fr = d - di
    c = np.zeros(2 * J + 2)
    for jj, wj in zip(j, w):
        lag = di + J + jj
        c[lag - di] += wj * (1 - fr)
        c[lag + 1 - di] += wj * fr
    return di, c, J


def rx_filter(x, ts, ui, p):
    """z[n] = a z[n-1] + g (b0 x[n] + b1 x[n-1]), a = exp(-u), u = 2 pi fe_pole_hz ts, b0 = 1 - (1-a)/u,
    b1 = (1-a)/u - a (the pole, exact for an input linear between samples), then
    y[n] = sum_i c_i z[n - lag0 - i] (fe_delay_s by linear interpolation, the Gaussian aperture)."""
    x = np.asarray(x, dtype=float)
    u = 2 * math.pi * p["fe_pole_hz"] * ts
    a = math.exp(-u)
    oma = -math.expm1(-u)
    b0, b1 = 1 - oma / u, oma / u - a
    g = p["fe_gain"]
    z = np.empty_like(x)
    zp, xp = 0.0, 0.0
    for i, xi in enumerate(x):
        zp = a * zp + g * (b0 * xi + b1 * xp)
        xp = xi
        z[i] = zp
    lag0, c, _ = rx_kernel(ts, p)
    y = np.zeros_like(x)
    for i, ci in enumerate(c):
        lag = lag0 + i
        if lag < x.size:
            y[lag:] += ci * z[:x.size - lag]
    return y


def params_string(root, values):
    """The AMI_parameters_in tree of these values, as pyibis-ami writes it."""
    return "(" + root + " " + "".join(f"({k} {v!r})" if isinstance(v, float) else f"({k} {v})"
                                       for k, v in values.items()) + ")"
