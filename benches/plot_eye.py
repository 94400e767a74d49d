#!/usr/bin/env python3
"""Plot the eye at the receiver pad from a lane run: docs/plots/eye_tt.png.

    python3 benches/plot_eye.py RUN_FOLDER [OUT.png]

RUN_FOLDER is the lane's folder of a run (for instance build/signoff/jiroa.sim.lane/spec/lane/tt/lane,
left by `make lane`); it holds lane_pads.txt (ngspice wrdata) and lane_eye.json (the eye that
benches/jiroa_bench.py measured). The waveform v(rv) - v(gret) after settling is folded over two UI,
centred on the measured best sampling delay. The PNG is generated: regenerate it with this script.
"""
import json
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import meas  # noqa: E402


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__, file=sys.stderr)
        return 2
    folder = Path(argv[1])
    out = Path(argv[2]) if len(argv) == 3 else Path(__file__).resolve().parent.parent / "docs/plots/eye_tt.png"
    info = json.loads((folder / "lane_eye.json").read_text())
    pads = meas.read_wrdata(folder / "lane_pads.txt", ncols=14)
    t, v = pads[:, 0], (pads[:, 3] - pads[:, 5]) * 1e3
    ui = info["ui_s"]
    centre = info["t_first_s"] + info["best_delay_s"]
    keep = t > info["t_settled_s"]
    phase = ((t[keep] - centre + ui) % (2 * ui)) - ui          # -1..1 UI around a sampling instant
    # Break the trace where the fold wraps, so each pass is one line.
    order_breaks = np.where(np.diff(phase) < 0)[0] + 1
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=110)
    for seg_t, seg_v in zip(np.split(phase / ui, order_breaks), np.split(v[keep], order_breaks)):
        ax.plot(seg_t, seg_v, color="tab:blue", lw=0.5, alpha=0.5)
    ax.axvline(0, color="k", lw=0.6, ls=":")
    ax.set_xlabel("time from the best sampling instant (UI, 500 ps)")
    ax.set_ylabel("v(pad) - v(GRET) (mV)")
    ax.set_title(f"Receiver pad, PRBS7, corner {info['corner']} (schematics, extracted front end): "
                 f"{info['height_mv']:.0f} mV, {info['width_ui']:.2f} UI", fontsize=8)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
