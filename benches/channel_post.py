#!/usr/bin/env python3
"""Post script of bench `channel`: the ladder's transient pulse against the inverse FFT of its S21.

    python3 benches/channel_post.py                       files from $SIGNOFF_DIR (signoff runs it so)
    python3 benches/channel_post.py --s21 A --pulse B     named files (the tests use this)

benches/channel.sp writes, with ngspice's wrdata (wr_singlescale, wr_vecnames):
  channel_s21.txt    `frequency s21 s21`: S21 (real, imaginary) of the victim of pkg_channel with its
                     pads, every other port at 50 ohm, on a uniform grid from 0 Hz
  channel_pulse.txt  `time v(sv) v(rv)`: the 50 ohm source's open-circuit voltage (one 500 ps UI with
                     30 ps edges) and the far-end pad's voltage, from ngspice's transient

With 50 ohm source and load, the far-end voltage is S21 * Vs / 2 in the frequency domain. The source is
piecewise linear (a PWL source, sampled by ngspice at all its corners), so its Fourier transform is
computed exactly from its corners; the response is the inverse Fourier transform of S21/2 times that,
summed over the S21 grid (the sum that an inverse FFT makes) and evaluated at the transient's own time
points. The figure is

  pulse_fft_err_pct = max |v_tran(t) - v_ifft(t)| / max |v_ifft(t)| * 100

(model of the package), with pulse_peak_v = max |v_ifft| and pulse_err_time_ns (where the largest
difference is) for the datasheet. Any missing, empty or garbled file, or a grid that can't serve,
stops the script with a message and exit code 1: no figure is printed then.
"""
import argparse
import os
import sys
from pathlib import Path

for _name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")   # one thread, as every run here

import numpy as np  # noqa: E402

S21_NAME = "channel_s21.txt"
PULSE_NAME = "channel_pulse.txt"


class PostError(RuntimeError):
    """An input that can't give a figure."""


def read_wrdata(path, first, ncols):
    """Rows of a wrdata file written with wr_vecnames and wr_singlescale: a header whose first word is
    `first`, then `ncols` numbers on every row. Returns an array (rows, ncols)."""
    path = Path(path)
    if not path.is_file():
        raise PostError(f"{path}: missing")
    text = path.read_text(errors="replace")
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise PostError(f"{path}: empty")
    head = lines[0].split()
    if head[0].lower() != first or len(head) != ncols:
        raise PostError(f"{path}: header {' '.join(head)!r}, expected {first} and {ncols - 1} columns")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != ncols:
            raise PostError(f"{path}:{number}: {len(words)} columns, expected {ncols}")
        try:
            values = [float(w) for w in words]
        except ValueError:
            raise PostError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(np.isfinite(values)):
            raise PostError(f"{path}:{number}: not finite: {line.strip()!r}")
        rows.append(values)
    if len(rows) < 8:
        raise PostError(f"{path}: {len(rows)} rows of data, too few")
    return np.array(rows)


def read_s21(path):
    """(f, S21) on a uniform grid that starts at 0 Hz."""
    data = read_wrdata(path, "frequency", 3)
    f = data[:, 0]
    s21 = data[:, 1] + 1j * data[:, 2]
    if f[0] != 0.0:
        raise PostError(f"{path}: the grid starts at {f[0]:g} Hz, not 0 Hz")
    df = np.diff(f)
    step = (f[-1] - f[0]) / (len(f) - 1)
    if step <= 0 or np.max(np.abs(df - step)) > 1e-6 * step:
        raise PostError(f"{path}: the frequency grid is not uniform")
    if abs(s21[0].imag) > 1e-9 * max(abs(s21[0]), 1e-30) + 1e-15:
        raise PostError(f"{path}: S21 at 0 Hz is not real")
    return f, s21


def read_pulse(path):
    """(t, source voltage, output voltage), times strictly increasing from 0, repeated times removed."""
    data = read_wrdata(path, "time", 3)
    t, vs, vo = data[:, 0], data[:, 1], data[:, 2]
    if t[0] != 0.0:
        raise PostError(f"{path}: time starts at {t[0]:g} s, not 0")
    dt = np.diff(t)
    if np.any(dt < 0):
        raise PostError(f"{path}: time goes backwards")
    same = np.concatenate(([False], dt == 0))
    if np.any(same):
        # ngspice can write a time point twice at a breakpoint; the values must agree
        k = np.nonzero(same)[0]
        if np.any(vs[k] != vs[k - 1]):
            raise PostError(f"{path}: the source jumps at a repeated time point")
        t, vs, vo = t[~same], vs[~same], vo[~same]
    peak = np.max(np.abs(vs))
    if peak == 0:
        raise PostError(f"{path}: the source never moves")
    if abs(vs[0]) > 1e-9 * peak or abs(vs[-1]) > 1e-9 * peak:
        raise PostError(f"{path}: the source pulse does not start and end at 0 V inside the run")
    return t, vs, vo


def pwl_spectrum(t, x, f):
    """Fourier transform X(f) = integral x(t) exp(-j 2 pi f t) dt of the piecewise-linear waveform
    through (t, x), which is 0 before t[0] and after t[-1] (x[0] = x[-1] = 0)."""
    slope = np.diff(x) / np.diff(t)
    kinks = np.diff(np.concatenate(([0.0], slope, [0.0])))     # slope change at each corner
    keep = kinks != 0
    tk, ck = t[keep], kinks[keep]
    w = 2 * np.pi * np.asarray(f, float)
    out = np.empty(len(w), complex)
    zero = w == 0
    out[zero] = np.sum(0.5 * (x[1:] + x[:-1]) * np.diff(t))
    wz = w[~zero]
    out[~zero] = -(np.exp(-1j * np.outer(wz, tk)) @ ck) / wz ** 2
    return out


def inverse_response(f, h, x, t):
    """y(t) = integral H X exp(j 2 pi f t) df over -f_max..f_max, as the sum on the uniform grid f
    (from 0; the negative half is the conjugate), evaluated at the times t. On the grid f_k = k df the
    sum is a polynomial in z = exp(j 2 pi df t), evaluated by Horner's rule."""
    df = f[1] - f[0]
    weight = np.full(len(f), 2.0)
    weight[0] = 1.0
    a = weight * h * x * df
    z = np.exp(2j * np.pi * df * np.asarray(t, float))
    return np.real(np.polyval(a[::-1], z))


def compare(f, s21, t, vs, vo):
    """(error %, IFFT peak, time of the largest difference) of the transient vo against S21."""
    if t[-1] * (f[1] - f[0]) >= 0.5:
        raise PostError(f"the transient ({t[-1]:g} s) is longer than half the period 1/df of the S21 grid")
    x = pwl_spectrum(t, vs, f)
    y = inverse_response(f, s21 / 2, x, t)
    peak = np.max(np.abs(y))
    if not peak > 0:
        raise PostError("the inverse FFT response is zero")
    diff = np.abs(vo - y)
    k = int(np.argmax(diff))
    return 100 * diff[k] / peak, peak, t[k]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--s21", help=f"S21 file (default: $SIGNOFF_DIR/{S21_NAME})")
    ap.add_argument("--pulse", help=f"transient file (default: $SIGNOFF_DIR/{PULSE_NAME})")
    args = ap.parse_args(argv)
    try:
        if not (args.s21 and args.pulse):
            folder = os.environ.get("SIGNOFF_DIR")
            if not folder:
                raise PostError("SIGNOFF_DIR is not set and no --s21/--pulse files are named")
            args.s21 = args.s21 or str(Path(folder) / S21_NAME)
            args.pulse = args.pulse or str(Path(folder) / PULSE_NAME)
        f, s21 = read_s21(args.s21)
        t, vs, vo = read_pulse(args.pulse)
        err, peak, when = compare(f, s21, t, vs, vo)
    except PostError as error:
        print(f"channel_post: {error}", file=sys.stderr)
        return 1
    print(f"pulse_peak_v = {peak:.6g}")
    print(f"pulse_err_time_ns = {when * 1e9:.6g}")
    print(f"pulse_fft_err_pct = {err:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
