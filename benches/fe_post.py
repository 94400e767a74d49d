#!/usr/bin/env python3
"""Post script of bench `fe` (signoff/grs_rx_fe.toml): the worst return loss at the receiver pad.

    python3 benches/fe_post.py                 reads $SIGNOFF_DIR/fe_zin.txt (signoff runs it so)
    python3 benches/fe_post.py --zin FILE      a named file (the tests use this)

benches/fe.sp writes fe_zin.txt with ngspice's wrdata (wr_vecnames off): the complex pad impedance of
the front end with its 200 fF pad, as columns frequency (Hz), Re Z, Im Z (ohm), from 1 MHz upwards.
The figure is the project's measure, meas.return_loss_db, as the blocks bench's return_loss uses it:

  return_loss_db   worst -20 log10 |(Z - 50) / (Z + 50)| over the points from 1 MHz to 1 GHz (dB)
  return_loss_mhz  the frequency where it occurs (MHz), for the datasheet

A missing, empty or garbled file, or points that don't cover 10 MHz..1 GHz with 20 points, stop the
script with a message and exit code 1: no figure is printed then.
"""
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import meas  # noqa: E402

ZIN_NAME = "fe_zin.txt"
Z0_OHM = 50.0
F_MAX_HZ = 1e9


def pad_return_loss(path):
    """(worst return loss in dB, its frequency in Hz) of the impedance file at `path` (fe.sp's wrdata)."""
    freq, (z,) = meas.split_wrdata(meas.read_wrdata(path, ncols=3), complex_values=True)
    worst = meas.return_loss_db(freq, z.real, z.imag, z0=Z0_OHM, f_max=F_MAX_HZ)
    return worst.worst_db, worst.freq_hz


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--zin", help=f"impedance file (default $SIGNOFF_DIR/{ZIN_NAME})")
    args = ap.parse_args(argv)
    if args.zin:
        path = Path(args.zin)
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / ZIN_NAME
    else:
        print("fe_post: give --zin or set SIGNOFF_DIR", file=sys.stderr)
        return 1
    try:
        rl_db, f_hz = pad_return_loss(path)
    except meas.MeasureError as err:
        print(f"fe_post: {err}", file=sys.stderr)
        return 1
    print(f"return_loss_db = {rl_db:.3f}")
    print(f"return_loss_mhz = {f_hz / 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
