#!/usr/bin/env python3
"""Plot the package channel model's loss and crosstalk from a run of bench `channel`.

    python3 benches/channel_plot.py RUN_FOLDER [--out docs/plots/channel_loss.png] [--label TEXT]

RUN_FOLDER holds the files that benches/channel.sp writes (channel_xt.txt, channel_s21.txt), e.g.
build/signoff/<config>.sim.channel/spec/channel/tt after `signoff sim <config> channel --corner tt`.
The plot shows, 10 MHz to 10 GHz: the insertion loss of the line alone (pkg_line_nopad) and of the
victim with its pads (pkg_channel), and NEXT and FEXT from one neighbour (aggressor A1), all from
ngspice's AC of the model (model of the package). The PNG is kept small (under 100 kB).
"""
import argparse
import os
import sys
from pathlib import Path

for _name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

import matplotlib  # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from channel_post import PostError, read_wrdata  # noqa: E402


def db(x):
    return 20 * np.log10(np.abs(x))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("run", help="the run folder of bench channel")
    ap.add_argument("--out", default=str(ROOT / "docs" / "plots" / "channel_loss.png"))
    ap.add_argument("--label", default="", help="the run's name for the plot's footnote")
    args = ap.parse_args(argv)
    run = Path(args.run)
    try:
        xt = read_wrdata(run / "channel_xt.txt", "frequency", 7)
        pads = read_wrdata(run / "channel_s21.txt", "frequency", 3)
    except PostError as error:
        print(f"channel_plot: {error}", file=sys.stderr)
        return 1
    f = xt[:, 0]
    if not np.array_equal(f, pads[:, 0]):
        print("channel_plot: the two files have different frequency grids", file=sys.stderr)
        return 1
    keep = (f >= 10e6) & (f <= 10e9)
    f = f[keep]
    line = xt[keep, 1] + 1j * xt[keep, 2]
    nxt = xt[keep, 3] + 1j * xt[keep, 4]
    fxt = xt[keep, 5] + 1j * xt[keep, 6]
    s21p = pads[keep, 1] + 1j * pads[keep, 2]

    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    ax.semilogx(f, -db(line), label="insertion loss, line alone (pkg_line_nopad)", color="C0")
    ax.semilogx(f, -db(s21p), label="insertion loss, victim with pads (pkg_channel)", color="C1", ls="--")
    ax.semilogx(f, -db(nxt), label="NEXT from one neighbour (as loss)", color="C2")
    ax.semilogx(f, -db(fxt), label="FEXT from one neighbour (as loss)", color="C3")
    k = np.argmin(np.abs(f - 1e9))
    ax.plot([f[k]], [-db(line[k])], "o", color="C0", ms=4)
    ax.annotate(f"{-db(line[k]):.2f} dB at 1 GHz", (f[k], -db(line[k])), textcoords="offset points",
                xytext=(6, -12), fontsize=8)
    ax.set_xlim(10e6, 10e9)
    ax.set_ylim(0, 80)
    ax.invert_yaxis()
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("loss (dB)")
    ax.set_title("Jiroa package channel: 25 mm stripline (model of the package)", fontsize=10)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=7, loc="lower right")
    note = "ngspice AC of channel/pkg_channel.spice, bench benches/channel.sp"
    if args.label:
        note += f"; run {args.label}"
    fig.text(0.01, 0.01, note, fontsize=6, color="0.3")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out, dpi=100)
    size = out.stat().st_size
    print(f"wrote {out} ({size} bytes)")
    if size >= 100_000:
        print("channel_plot: the PNG is 100 kB or more", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
