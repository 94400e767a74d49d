#!/usr/bin/env python3
"""Draw the model's bathtub: BER against the sampling phase for both slicers, with the trained sampling
instant (phase 0) and each slicer's walls at 1e-12 from it marked (meas.bathtub_walls).

    python3 benches/plot_bathtub.py BATHTUB.txt [OUT.png]

BATHTUB.txt is what `jiroa_model bathtub --out` writes (the blocks bench writes bathtub/bitNN.txt in
its run folder, one a bit, at the codes the logic trained; its stdout names the worst bit,
timing_margin_bit): a header line naming the bit, delay code and trims, then `phase_s phase_ui
log10_ber_even log10_ber_odd` rows. It comes from the model (model/src/bathtub.hpp), not from the
transistors. Default output: docs/plots/bathtub.png.
"""
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent


class BathtubError(ValueError):
    """A bathtub file that is missing, has no rows, or a row that is not four numbers."""


def read_bathtub(path):
    """(header, rows): the header's text and an (n, 4) array; anything else is an error."""
    path = Path(path)
    if not path.is_file():
        raise BathtubError(f"{path} is not a file")
    header, rows = None, []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if line.startswith("#"):
            header = line.lstrip("# ").strip()
            continue
        if not line.strip():
            continue
        try:
            row = [float(w) for w in line.split()]
        except ValueError:
            raise BathtubError(f"{path}:{number}: not four numbers: {line!r}") from None
        if len(row) != 4 or not all(np.isfinite(row)):
            raise BathtubError(f"{path}:{number}: not four finite numbers: {line!r}")
        rows.append(row)
    if header is None or len(rows) < 3:
        raise BathtubError(f"{path}: no header or fewer than 3 rows")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise BathtubError(f"{path}: the phases do not increase")
    return header, data


def plot(path, out, ber=1e-12):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    import meas

    header, data = read_bathtub(path)
    fig, ax = plt.subplots(figsize=(5.5, 3.4))
    ax.axhline(np.log10(ber), color="k", lw=0.6, ls="--", label=f"BER {ber:g}")
    ax.axvline(0.0, color="tab:green", lw=1.0, label="trained instant")
    for col, name, colour in ((2, "even", "tab:blue"), (3, "odd", "tab:orange")):
        try:
            walls = meas.bathtub_walls(data[:, 1], data[:, col], ber)
        except meas.MeasureError as error:
            raise BathtubError(f"{path}: {error}") from None
        label = f"{name} slicer"
        if walls.inside:
            label += f": early {walls.early:.3f}, late {walls.late:.3f} UI"
            ax.plot([-walls.early, walls.late], [np.log10(ber)] * 2, "o", color=colour, ms=4)
        else:
            label += ": trained instant outside its window"
        ax.plot(data[:, 1], data[:, col], label=label, color=colour)
    ax.set_ylim(-16, 0.5)
    ax.set_xlabel("sampling phase from the trained instant (UI)")
    ax.set_ylabel("log10 BER (model)")
    m = re.search(r"\((.*)\)", header)
    ax.set_title(f"Model bathtub, 2 ps rms jitter, 1 mV rms noise{': ' + m.group(1) if m else ''}", fontsize=8)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, loc="center")
    fig.tight_layout()
    fig.savefig(out, dpi=90)


if __name__ == "__main__":
    sys.path.insert(0, str(ROOT / "benches"))
    from plot_training import cli
    sys.exit(cli(sys.argv, __doc__, ROOT / "docs" / "plots" / "bathtub.png", plot, BathtubError, "plot_bathtub"))
