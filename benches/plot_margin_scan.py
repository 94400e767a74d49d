#!/usr/bin/env python3
"""Draw the lane's margin scan: errors against the forwarded clock's shift, one panel a corner.

    python3 benches/plot_margin_scan.py [SCAN.json] [OUT.png]

SCAN.json is what benches/lane_scan.py writes (`make lane-scan`: $RUNS/lane_scan/scan.json, the default): for each
corner its lane runs (shift in ps, errors, bits, the first sent bit, error-free or not), the error-free
span's ends and the model's noiseless window at the same codes. Each panel shows every run's errors per
bit compared (an error-free run at 0; a run with no error counted but its bits slipped to the next eye
drawn as a cross at the top), the error-free span shaded, and the model's window's ends as dashed lines.
Default output: docs/plots/margin_scan.png.
"""
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class ScanFileError(ValueError):
    """A scan file that is missing, or lacks what the plot reads."""


def read_scan(path):
    """The scan file's corners, each checked for what the plot reads: runs of five entries with a
    whole number of errors within the bits, and the span's ends about 0."""
    path = Path(path)
    if not path.is_file():
        raise ScanFileError(f"{path} is not a file")
    try:
        corners = json.loads(path.read_text())["corners"]
    except (ValueError, KeyError, TypeError) as error:
        raise ScanFileError(f"{path}: not a scan file ({error})") from None
    if not corners:
        raise ScanFileError(f"{path}: no corner")
    for c in corners:
        try:
            runs, early, late, model = c["runs"], float(c["early_ps"]), float(c["late_ps"]), c["model"]["bit"]
        except (KeyError, TypeError, ValueError) as error:
            raise ScanFileError(f"{path}: a corner without {error}") from None
        if not runs or any(len(r) != 5 or not 0 <= r[1] <= r[2] or r[2] <= 0 for r in runs):
            raise ScanFileError(f"{path}: corner {c.get('corner')}: a run that is not shift, errors, bits, bit, clean")
        if not early <= 0 <= late or len(model) != 2:
            raise ScanFileError(f"{path}: corner {c.get('corner')}: a span that does not hold the instant")
    return corners


def plot(path, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    corners = read_scan(path)
    top = max(0.05, 1.3 * max(r[1] / r[2] for c in corners for r in c["runs"]))
    fig, axes = plt.subplots(len(corners), 1, figsize=(6.4, 1.6 + 1.3 * len(corners)), sharex=True, squeeze=False)
    for ax, c in zip(axes[:, 0], corners):
        runs = sorted(c["runs"])
        ax.axvspan(c["early_ps"], c["late_ps"], color="tab:green", alpha=0.15, lw=0)
        for dt, errors, bits, _, clean in runs:
            if clean:
                ax.plot(dt, 0, "o", color="tab:green", ms=4)
            elif errors:
                ax.plot(dt, errors / bits, "o", color="tab:red", ms=4)
            else:                                   # no error counted, but the bits slipped
                ax.plot(dt, 0.9 * top, "x", color="tab:red", ms=5)
        early, late = c["model"]["bit"]
        for x in (-early, late):
            ax.axvline(x, color="0.3", ls="--", lw=0.8)
        ax.axvline(0, color="0.6", lw=0.6)
        ax.set_ylim(-0.06 * top, top)
        ax.set_ylabel(f"{c['corner']}\nerrors / bit", fontsize=8)
        ax.tick_params(labelsize=7)
        ax.text(0.01, 0.95, f"error-free {c['early_ps']:+.0f} .. {c['late_ps']:+.0f} ps; model's noiseless window "
                f"{-early:+.0f} .. {late:+.0f} ps", transform=ax.transAxes, fontsize=7, va="top")
    from matplotlib.lines import Line2D
    axes[0, 0].legend([Line2D([], [], ls="", marker="o", color="tab:green", ms=4),
                       Line2D([], [], ls="", marker="o", color="tab:red", ms=4),
                       Line2D([], [], ls="--", color="0.3", lw=0.8)],
                      ["error-free", "errors / bits compared", "model's noiseless window"],
                      fontsize=6, loc="center right", frameon=False)
    axes[-1, 0].set_xlabel("forwarded clock's bench phase moved (ps; 0 = the trained instant)", fontsize=8)
    fig.suptitle("Lane in transistors: PRBS7 errors against the clock's phase (trained codes held)", fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=90)
    plt.close(fig)


def main(argv):
    scan = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "work" / "lane_scan" / "scan.json"
    out = Path(argv[2]) if len(argv) > 2 else ROOT / "docs" / "plots" / "margin_scan.png"
    try:
        plot(scan, out)
    except ScanFileError as error:
        print(f"plot_margin_scan: {error}", file=sys.stderr)
        return 1
    print(f"plot_margin_scan: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
