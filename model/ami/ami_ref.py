"""The equations of the two AMI libraries (model/ami/jiroa_tx.cpp, jiroa_rx.cpp) again, in numpy.

An independent reference: model/ami/gen_ibis.py writes the golden data of the [AMI Test Configuration]
blocks of jiroa.ibs with it, and tests/test_ami.py holds the libraries against it. Each function's
docstring gives the equation; the libraries' comments give the same ones.

    tx_wave(x, ts, ui, p)      the transmitter's AMI_GetWave on a stimulus x (one call, from rest)
    rx_filter(x, ts, ui, p)    the receiver's filter (AMI_Init on a row, AMI_GetWave on a wave)
    tx_params(pf), rx_params(pf)   the .ami parameter values from a parameter file (docs/interfaces.md)
    model_impulse(h, ts, pf)       the impulse of the model's own buffer: the model's channel impulse per
                                   volt of EMF (`jiroa_model impulse`) with the start ramp, per unit of stimulus
"""
import math

import numpy as np

TX_KEYS = ("drv_asym", "drv_edge_s", "drv_edge_end_s", "drv_width_s")
RX_KEYS = ("fe_gain", "fe_pole_hz", "fe_delay_s", "slc_aperture_width_s")
RX_IGNORE_UI = 64       # UIs before the sampling phase is trained (the channel and filter fill)
RX_TRAIN_UI = 256       # UIs over which it is trained (two PRBS7 periods)
APERTURE_10_90 = 2.5631  # a Gaussian's 10-90 % width in sigmas (blocks.cpp, Slicer)


def tx_params(pf, asym=None):
    """The transmitter's Model_Specific values from a parameter file read by characterise.read_params.
    drv_asym is the buffer's: the kit's comes from the .ibs levels (model/ami/gen_ibis.py); given none, it
    is the model's own Driver's, drv_asym_v / (2 drv_vs_v) (its levels +-drv_vs_v + drv_asym_v)."""
    out = {k: float(pf[k]) for k in TX_KEYS if k != "drv_asym"}
    out["drv_asym"] = float(pf["drv_asym_v"]) / (2 * float(pf["drv_vs_v"])) if asym is None else float(asym)
    return {k: out[k] for k in TX_KEYS}


def rx_params(pf):
    """The receiver's Model_Specific values from a parameter file, with the phase training's counts."""
    out = {k: float(pf[k]) for k in RX_KEYS}
    out.update(rx_ignore_ui=RX_IGNORE_UI, rx_train_ui=RX_TRAIN_UI)
    return out


def split_ramps(p):
    """(buffer, start, end) ramps of the split (Driver::split_*_ramp_s): the buffer draws the faster edge,
    b = min(ramp, ramp_end) (ramp = drv_edge_s / 0.8, ramp_end = drv_edge_end_s / 0.8), GetWave the rest of
    each: sqrt(ramp^2 - b^2) at the start, sqrt(ramp_end^2 - b^2) at the end."""
    ramp, ramp_end = p["drv_edge_s"] / 0.8, p["drv_edge_end_s"] / 0.8
    b = min(ramp, ramp_end)
    return b, math.sqrt(max(0.0, ramp ** 2 - b ** 2)), math.sqrt(max(0.0, ramp_end ** 2 - b ** 2))


def ramp_integral(x, te):
    """The integral from -infinity to x of a unit step whose ramp of duration te is centred on 0."""
    x = np.asarray(x, dtype=float)
    if te > 0:
        return np.where(x <= -te / 2, 0.0, np.where(x >= te / 2, x, (x + te / 2) ** 2 / (2 * te)))
    return np.maximum(0.0, x)


def drive_integral(t, p):
    """The integral from -infinity to t of the drive that GetWave draws (Driver::split_drive_integral):
    d(t) = S(t) - E(t - drv_width_s), S and E unit steps with the start and end ramps of split_ramps."""
    _, ts_, te = split_ramps(p)
    return ramp_integral(t, ts_) - ramp_integral(np.asarray(t, dtype=float) - p["drv_width_s"], te)


def tx_latency(ts, ui, p):
    """The transmitter layer's delay: the symbol of UI k is read before the first sample its drive reaches."""
    return max(ui, 0.5 * ui + 2 * ts + split_ramps(p)[1] / 2)


def tx_wave(x, ts, ui, p):
    """y[n] = (1/ts) sum_k c_k (D((n+1) ts - t_k) - D(n ts - t_k)), c_k = a_k/2 + |a_k| drv_asym, D the
    drive's integral (drive_integral), a_k the sign of x at the first sample at or after the middle of UI k
    (0 when x is 0 there), t_k = k UI + latency: the mean over each sample's interval of
    y(t) = sum_k c_k d(t - t_k)."""
    x = np.asarray(x, dtype=float)
    n = x.size
    t0 = np.arange(n) * ts
    y = np.zeros(n)
    base = tx_latency(ts, ui, p)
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
        c = a / 2 + abs(a) * p["drv_asym"]
        tk = k * ui + base
        y += c * (drive_integral(t0 + ts - tk, p) - drive_integral(t0 - tk, p))
        k += 1
    return y / ts


def model_impulse(h, ts, pf):
    """The impulse that the model's own Driver makes as an IBIS buffer: the channel's impulse per volt of
    EMF behind the model's source impedance (`jiroa_model impulse`'s through column, sampled every ts, the
    step differenced at ts), times the buffer's full transition 2 drv_vs_v, through the buffer's ramp (the
    faster of the drive's edges, split_ramps): the buffer of a kit made from this parameter file alone."""
    h = np.asarray(h, dtype=float)
    ramp = split_ramps(pf)[0]
    # the step at ts, then the ramp: the step's mean over the ramp's window (a box of `ramp`), by
    # linear interpolation of the step's samples at a fine grid
    step = np.concatenate(([0.0], np.cumsum(h) * ts))
    t = np.arange(step.size) * ts
    fine = max(1, int(math.ceil(ramp / ts * 16)))
    offsets = (np.arange(fine) + 0.5) / fine * ramp - ramp / 2
    smooth = np.mean([np.interp(t - o, t, step, left=0.0) for o in offsets], axis=0)
    return 2 * float(pf["drv_vs_v"]) * np.diff(smooth) / ts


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
