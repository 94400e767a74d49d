#!/usr/bin/env python3
"""Draw the logic's training trace: the trim and delay codes against word clocks.

    python3 benches/plot_training.py TRACE [OUT.png]

TRACE is a trace file of the logic bench (build/tb/jiroa_tb +trace=FILE, tb/README.md): lines
`word_clock bit trim_e trim_o dly state`, a bit's pin codes each time they change, bit -1 each time
the sequencer's state changes. The blocks bench writes one for its bus run (bus/trace.txt in its
run folder). The plot shows each slicer's signed trim index (TRIM6 the sign, TRIM5..0 the magnitude,
docs/interfaces.md) and each bit's delay code, bit 7 (the lane's bit) drawn bold, with the
sequencer's state changes marked. Default output: docs/plots/training_trace.png.
"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# the sequencer's states (rtl/jiroa_seq.sv, S_IDLE .. S_FAIL)
STATES = {0: "idle", 1: "alive", 2: "offset", 3: "deskew", 4: "align", 5: "lock7", 6: "check7",
          7: "lock31", 8: "check31", 9: "mission", 10: "fail"}
N_BITS = 16


class TraceError(ValueError):
    """A trace file that is missing, empty or has a line that is not six integers."""


TRIM_W = 7                       # the slicer's trim pins (rtl/jiroa_pkg.sv TRIM_W): the sign and 6 magnitude bits
TRIM_MAX = (1 << (TRIM_W - 1)) - 1   # the largest magnitude, 63


def signed_trim(code):
    """Signed trim index of a 7-bit pin code: +magnitude with TRIM6 set, -magnitude without."""
    if not 0 <= code < (1 << TRIM_W):
        raise TraceError(f"trim code {code} is not {TRIM_W} bits")
    magnitude = code & TRIM_MAX
    return magnitude if code >> (TRIM_W - 1) else -magnitude


def read_trace(path):
    """The trace as (states, codes): states [(word_clock, state)], codes {bit: [(wc, te, to, dly)]}."""
    path = Path(path)
    if not path.is_file():
        raise TraceError(f"{path} is not a file")
    states, codes = [], {b: [] for b in range(N_BITS)}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.split()
        try:
            wc, bit, te, to, dly, state = (int(w) for w in words)
        except ValueError:
            raise TraceError(f"{path}:{number}: not six integers: {line!r}") from None
        if len(words) != 6 or not -1 <= bit < N_BITS or wc < 0:
            raise TraceError(f"{path}:{number}: not a trace line: {line!r}")
        if bit < 0:
            states.append((wc, state))
        else:
            codes[bit].append((wc, te, to, dly))
    if not states or not any(codes.values()):
        raise TraceError(f"{path} holds no state or code change")
    return states, codes


def steps(points, end):
    """x, y of a step plot holding each value until the next change, the last until `end`."""
    xs, ys = [], []
    for (x, y), nxt in zip(points, points[1:] + [(end, None)]):
        xs += [x, nxt[0]]
        ys += [y, y]
    return xs, ys


def plot(path, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    states, codes = read_trace(path)
    end = max([wc for wc, _ in states] + [c[0] for v in codes.values() for c in v]) + 200
    fig, (ax_t, ax_d) = plt.subplots(2, 1, figsize=(7.5, 5.2), sharex=True)
    for bit, changes in codes.items():
        if not changes:
            continue
        bold = bit == 7
        kw = dict(lw=1.6 if bold else 0.5, alpha=1.0 if bold else 0.35, zorder=3 if bold else 1)
        te = [(wc, signed_trim(a)) for wc, a, _, _ in changes]
        to = [(wc, signed_trim(b)) for wc, _, b, _ in changes]
        dl = [(wc, d) for wc, _, _, d in changes]
        ax_t.plot(*steps(te, end), color="tab:blue", label="bit 7 even slicer" if bold else None, **kw)
        ax_t.plot(*steps(to, end), color="tab:orange", label="bit 7 odd slicer" if bold else None, **kw)
        ax_d.plot(*steps(dl, end), color="tab:green", label="bit 7" if bold else ("other bits" if bit == 0 else None), **kw)
    for ax in (ax_t, ax_d):
        for wc, state in states:
            ax.axvline(wc, color="0.6", lw=0.5, ls=":")
    # label each state where it starts; states that last under 3 % of the run share one label
    label_at, label = None, []
    for wc, state in states + [(None, None)]:
        if label_at is not None and (wc is None or wc - label_at > 0.03 * end):
            ax_t.text(label_at, TRIM_MAX + 0.5, ",".join(label), fontsize=5, rotation=90, va="top", ha="right")
            label_at, label = None, []
        if wc is not None:
            label_at = wc if label_at is None else label_at
            label.append(STATES.get(state, str(state)))
    ax_t.set_ylabel("signed trim index")
    ax_t.set_ylim(-TRIM_MAX - 1, TRIM_MAX + 1)
    ax_d.set_ylabel("delay code")
    ax_d.set_ylim(-1, 32)
    ax_d.set_xlabel("word clocks (125 MHz) after reset")
    ax_t.legend(fontsize=7, loc="lower right")
    ax_d.legend(fontsize=7, loc="lower right")
    ax_t.set_title(f"Training on the model: {Path(path).parent.parent.name}/{Path(path).parent.name}", fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


def cli(argv, doc, default_out, draw, error, name):
    """The command line of this plot and of plot_bathtub.py: INPUT [OUT.png]; a bad input exits 1."""
    if len(argv) not in (2, 3):
        print(doc, file=sys.stderr)
        return 2
    out = Path(argv[2]) if len(argv) == 3 else default_out
    try:
        draw(argv[1], out)
    except error as e:
        print(f"{name}: {e}", file=sys.stderr)
        return 1
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(cli(sys.argv, __doc__, ROOT / "docs" / "plots" / "training_trace.png", plot, TraceError,
                 "plot_training"))
