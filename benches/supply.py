"""The shared package supply's figures of the bench script (benches/jiroa_bench.py): the model's bounce of the
transmitters' supply against the transistor lane's, and the bus's sampling margin with and without it.

The lane (bench `lane`) runs its four transmitters (the victim's whole grs_tx, the two aggressors' and the
clock lane's grs_tx_drv) on channel/pkg_pdn.spice and writes the rails against the package plane
(lane_rails.txt: v(vdd_tx) v(vss_tx) v(vdd_rx) v(vss_rx) v(gret), the aggressors' and the other receivers'
currents, the board source's). The model (`jiroa_model lane-supply`: SupplyCurrent of the corner's fit for
the same four lanes and the same bits, through PackageSupply on the same deck) writes the same rails.
Both are judged by `bounce` over the same settled window:

    bounce_pp   peak-to-peak of the transmitter die's supply, v(VDD_TX) - v(VSS_TX), V
    rms         its rms about its mean over the window, V

and the ratio model / transistors of the peak-to-peak. The window starts SETTLE_S after the bench clock
starts (the rails' start-up ring, 240 MHz at a Q of about 6, has fallen below 1e-3 of itself by then)
and ends at the victim's last bit.
"""
from pathlib import Path
from typing import NamedTuple

import numpy as np

import meas

SETTLE_S = 60e-9            # the window's start (the ring's time constant 2L/R is about 8 ns: e^-7.8)
MODEL_DT = 2.5e-12          # the model's time step for the lane's rails (tests/test_supply.py: its error at 2.5 ps)
BUS_SUPPLY_BITS = 2048      # bits a lane of the bus's supply run (noiseless)


class Bounce(NamedTuple):
    pp_v: float        # peak-to-peak of the series over the window
    rms_v: float       # rms about its mean over the window
    points: int


def bounce(t, v, t0, t1):
    """Peak-to-peak and rms (about the mean) of v(t) over t0 <= t <= t1. Fails (meas.MeasureError) when the
    series is garbled (not finite, not in time order, lengths apart) or the window holds fewer than 10
    points or lies outside the series."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise meas.MeasureError("bounce: time and values must be one-dimensional and of one length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))) or np.any(np.diff(t) <= 0):
        raise meas.MeasureError("bounce: a value is not finite, or the time is not increasing")
    if not (t1 > t0) or t0 < t[0] or t1 > t[-1]:
        raise meas.MeasureError(f"bounce: the window {t0:g}..{t1:g} s is empty or outside the series ({t[0]:g}..{t[-1]:g} s)")
    m = (t >= t0) & (t <= t1)
    if m.sum() < 10:
        raise meas.MeasureError(f"bounce: only {int(m.sum())} points in the window")
    w = v[m]
    return Bounce(float(w.max() - w.min()), float(np.sqrt(np.mean((w - w.mean()) ** 2))), int(m.sum()))


def ratio(model, lane):
    """model / lane of two peak-to-peak figures; fails when the lane's is not positive."""
    if not lane > 0 or not np.isfinite(model):
        raise meas.MeasureError(f"bounce ratio: the lane's bounce {lane!r} is not positive (or the model's {model!r} is not finite)")
    return model / lane


def lane_rails(path):
    """lane_rails.txt (the lane deck's wrdata of 8 vectors) as {name: array} and t."""
    data = meas.read_wrdata(path, ncols=16)
    names = ["vdd_tx", "vss_tx", "vdd_rx", "vss_rx", "gret", "i_agg", "i_other_rx", "i_board"]
    return data[:, 0], {n: data[:, 1 + 2 * k] for k, n in enumerate(names)}


def model_rails(path):
    """`jiroa_model lane-supply`'s file: t, the four transmitters' current, then the five rails."""
    data = meas.read_wrdata(path, ncols=7)
    names = ["i_tx", "vdd_tx", "vss_tx", "vdd_rx", "vss_rx", "gret"]
    return data[:, 0], {n: data[:, 1 + k] for k, n in enumerate(names)}


def window(t_first_bit, bits, ui, t_stop):
    """The settled window: SETTLE_S to the victim's last bit (or the run's end)."""
    return SETTLE_S, min(t_first_bit + bits * ui, t_stop)


def compare(t_lane, lane, t_model, model, t0, t1):
    """{figure: value} of the lane's and the model's bounce over the window: the transmitter's supply
    (VDD_TX - VSS_TX) and its ground (VSS_TX), peak-to-peak and rms, and the ratio of the supply's."""
    out = {}
    for tag, (t, r) in (("lane", (t_lane, lane)), ("model", (t_model, model))):
        tx = bounce(t, r["vdd_tx"] - r["vss_tx"], t0, t1)
        gnd = bounce(t, r["vss_tx"], t0, t1)
        rx = bounce(t, r["vss_rx"] - r["gret"], t0, t1)
        out[f"{tag}_supply_bounce_mv"] = tx.pp_v * 1e3
        out[f"{tag}_supply_bounce_rms_mv"] = tx.rms_v * 1e3
        out[f"{tag}_supply_vss_tx_mv"] = gnd.pp_v * 1e3
        out[f"{tag}_supply_vss_rx_mv"] = rx.pp_v * 1e3
    out["model_lane_supply_bounce_ratio"] = ratio(out["model_supply_bounce_mv"], out["lane_supply_bounce_mv"])
    return out


def read_supply(path):
    """model/supply.txt (benches/characterise.py format_supply) as {key: float or array}; a missing or
    garbled file, or one without the templates, fails."""
    path = Path(path)
    if not path.is_file():
        raise meas.MeasureError(f"{path} was not written")
    out = {}
    for line in path.read_text().splitlines():
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        key, sep, rest = line.partition("=")
        try:
            values = np.array([float(x) for x in rest.split()])
        except ValueError:
            raise meas.MeasureError(f"{path}: {line!r} is not `key = numbers`") from None
        if not sep or len(values) == 0 or not np.all(np.isfinite(values)):
            raise meas.MeasureError(f"{path}: {line!r} is not `key = numbers`")
        out[key.strip()] = values if len(values) > 1 else float(values[0])
    for key in ("supply_period_s", "supply_w_one_a", "supply_w_zero_a"):
        if key not in out:
            raise meas.MeasureError(f"{path} has no {key}")
    return out


def per_ui_model(fit, bits, h_first, t_ck0, ui, t_start, n_ui, samples=100):
    """The fitted supply current's mean in each of n_ui UIs from t_start (A): in the half period h (from
    t_ck0 + h ui) the template of the bit of half period h - 1 (bits[h - 1 - h_first]; zeros before the
    first), its phase from t_ck0 (the deck's own clock edge)."""
    period = fit["supply_period_s"]
    one, zero = np.asarray(fit["supply_w_one_a"]), np.asarray(fit["supply_w_zero_a"])
    grid = np.arange(len(one)) * period / len(one)
    out = []
    for m in range(n_ui):
        a = t_start + m * ui
        h = int(round((a - t_ck0) / ui))
        k = h - 1 - h_first
        shape = one if (0 <= k < len(bits) and bits[k]) else zero
        tt = a + (np.arange(samples) + 0.5) * ui / samples
        out.append(np.mean(np.interp(np.mod(tt - t_ck0, period), grid, shape, period=period)))
    return np.array(out)


def per_ui_measured(t, i, ui, t_start, n_ui, samples=100):
    """The measured current's mean in each of n_ui UIs from t_start (A), by the same midpoint rule."""
    t, i = np.asarray(t, float), np.asarray(i, float)
    if t_start < t[0] or t_start + n_ui * ui > t[-1]:
        raise meas.MeasureError("per_ui_measured: the UIs run past the data")
    out = []
    for m in range(n_ui):
        tt = t_start + m * ui + (np.arange(samples) + 0.5) * ui / samples
        out.append(np.mean(np.interp(tt, t, i)))
    return np.array(out)


def fit_against_run(model_ui, measured_ui):
    """(rms, largest) |model - measured| per UI in % of the measured mean."""
    model_ui, measured_ui = np.asarray(model_ui, float), np.asarray(measured_ui, float)
    if model_ui.shape != measured_ui.shape or len(model_ui) < 2 or not np.mean(measured_ui) > 0:
        raise meas.MeasureError("fit_against_run: the per-UI means are of other lengths or the current is not positive")
    err = (model_ui - measured_ui) / np.mean(measured_ui) * 100
    return float(np.sqrt(np.mean(err ** 2))), float(np.max(np.abs(err)))
