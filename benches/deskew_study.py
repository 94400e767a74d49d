#!/usr/bin/env python3
"""Where the deskew's trained instant loses margin: a study on a finished blocks run (model estimates,
no ngspice, no logic bench). `make deskew-study RUN=<clone of a CI run>`; not in CI.

It reads, for each corner, the run's fit (spec/blocks/<corner>/model/params.txt), the bus run's trained
codes (bus/report.txt) and its bathtubs at those codes (bathtub/bitNN.txt: BER against the phase, both
slicers, 2 ps rms jitter and 1 mV rms noise), and prints two tables:

1. The window's middle at other error rates against its middle at 1e-12: for each bit and slicer the
   window (meas.bathtub_walls) at BER 1e-2, 1e-3, 1e-4 and 1e-6, its middle less the 1e-12 window's
   middle, the largest over the bits and slicers (UI). This is what a dwell at 64 words a code (an error
   rate near 1e-3) costs against a placement on the 1e-12 contour.
2. The loss (meas.code_margins: the best live code's margin at 1e-12 less the placed code's, the worst
   bit) of three placements of every bit, on the fit and on perturbed copies (benches/perturb.py's
   ROW_SETS and OWN_SETS; the bathtub moved along each copy's delay tables, the eye repeating every UI):
     code-to-time known   the middle of the window that a dwell of 64 words sees (codes whose expected
                          errors over 64 x 16 bits are below 0.7), its walls placed to the sub-code
                          crossing of 1e-3, its middle (or a closure's middle plus or less half a UI)
                          taken in time through the copy's own delay table: what the loop could do if
                          it knew its delay cell's code-to-time map;
     codes per UI known   the same in codes, with the copy's mean codes per UI: the map's scale known,
                          its nonlinearity not;
     codes per UI bounded the same with the codes per UI that the loop can bound (jiroa_deskew's rule:
                          a pair of edges when one shows, else the middle of P + F - 1 and the range).
   These are not the logic: the blocks bench prints the logic's own timing_margin_loss_ui.
"""
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import characterise  # noqa: E402
import meas  # noqa: E402
import perturb  # noqa: E402

LEVELS = (1e-2, 1e-3, 1e-4, 1e-6)
WORDS, BITS_A_WORD = 64, 16          # the deskew's default dwell (rtl/jiroa_deskew.sv, DSK_WORDS)
SETS = (("fit", 1.0, 0.0),) + perturb.ROW_SETS + perturb.OWN_SETS


class Bit:
    """One bit's bathtub (log10 BER of both slicers against the phase, s) at its trained code."""

    def __init__(self, path, code, tables):
        _, data = meas.read_bathtub(path)
        self.x, self.logs, self.code = data[:, 0], (data[:, 2], data[:, 3]), code
        self.t0 = [t[code] for t in tables]        # the fit's instants of the trained code (s)

    def log_ber(self, slicer, t, ui):
        """log10 BER of SLICER at instant T (s, on the fit's time axis), the eye repeating every UI."""
        x = (t - self.t0[slicer] + ui / 2) % ui - ui / 2
        return float(np.interp(x, self.x, self.logs[slicer]))


def centre_table(run, corner):
    folder = Path(run) / "build/signoff/jiroa/spec/blocks" / corner
    worst = [0.0] * len(LEVELS)
    for bit in range(16):
        _, data = meas.read_bathtub(folder / "bathtub" / f"bit{bit:02d}.txt")
        for col in (2, 3):
            w12 = meas.bathtub_walls(data[:, 1], data[:, col], 1e-12)
            m12 = (w12.late - w12.early) / 2
            for i, level in enumerate(LEVELS):
                w = meas.bathtub_walls(data[:, 1], data[:, col], level)
                worst[i] = max(worst[i], abs((w.late - w.early) / 2 - m12))
    return worst


def runs_of(passing):
    out, k = [], 0
    while k < len(passing):
        j = k
        while j + 1 < len(passing) and passing[j + 1] == passing[k]:
            j += 1
        out.append((passing[k], k, j))
        k = j + 1
    return out


def place(bit, tables, ui, mode, u_codes):
    """The placed code (float) of one bit on a copy's TABLES (s), or None when no window shows."""
    codes = np.arange(32)
    mean_t = (np.asarray(tables[0]) + np.asarray(tables[1])) / 2

    def worst_log(x):    # the larger log10 BER of the two slicers at fractional code x
        return max(bit.log_ber(s, float(np.interp(x, codes, tables[s])), ui) for s in (0, 1))

    n = WORDS * BITS_A_WORD
    passing = [n * (10 ** bit.log_ber(0, tables[0][c], ui) + 10 ** bit.log_ber(1, tables[1][c], ui)) / 2 < 0.7
               for c in range(32)]
    walls = []
    for c in range(31):
        if passing[c] != passing[c + 1]:
            lo, hi = float(c), float(c + 1)
            for _ in range(30):      # the sub-code crossing of 1e-3
                mid = (lo + hi) / 2
                if (worst_log(mid) > -3) == (worst_log(lo) > -3):
                    lo = mid
                else:
                    hi = mid
            walls.append(("E" if passing[c + 1] else "L", (lo + hi) / 2))
    early = [p for k, p in walls if k == "E"]
    late = [p for k, p in walls if k == "L"]
    to_t = lambda x: float(np.interp(x, codes, mean_t))
    to_c = lambda t: float(np.interp(t, mean_t, codes))
    for e in early:
        for l in late:
            if l > e:
                return to_c((to_t(e) + to_t(l)) / 2) if mode == "time" else (e + l) / 2
    for l in late:
        for e in early:
            if e > l:
                if mode == "time":
                    m = (to_t(l) + to_t(e)) / 2
                    cands = [to_c(t) for t in (m - ui / 2, m + ui / 2) if mean_t[0] <= t <= mean_t[-1]]
                else:
                    m = (l + e) / 2
                    cands = [x for x in (m - u_codes / 2, m + u_codes / 2) if -0.5 <= x <= 31.5]
                return min(cands) if cands else None
    return None


def bounded_u(maps):
    """jiroa_deskew's codes per UI from the pass maps: the largest pair of like edges, else the middle of
    max(P + F - 1) and the range (31 codes)."""
    pairs, low = [], 0
    for passing in maps:
        r = runs_of(passing)
        e = [s for i, (p, s, _) in enumerate(r) if p and i > 0]
        l = [t for i, (p, _, t) in enumerate(r) if p and i < len(r) - 1]
        pairs += [e[1] - e[0]] if len(e) > 1 else []
        pairs += [l[1] - l[0]] if len(l) > 1 else []
        P = max([t - s + 1 for p, s, t in r if p] + [0])
        F = max([t - s + 1 for p, s, t in r if not p] + [0])
        if F:
            low = max(low, P + F - 1)
    if pairs:
        return max(max(pairs), low)
    return (low + 31) / 2 if low < 31 else low


def loss_table(run, corner):
    folder = Path(run) / "build/signoff/jiroa/spec/blocks" / corner
    fit = characterise.read_params((folder / "model/params.txt").read_text())
    ui = fit["ui_s"]
    report = dict(re.findall(r"(?m)^(\w+) = (\S+)$", (folder / "bus/report.txt").read_text()))
    fit_tables = [np.asarray(fit["dly_delay_s"]), np.asarray(fit["dlyb_delay_s"])]
    bits = [Bit(folder / "bathtub" / f"bit{b:02d}.txt", int(report[f"bit{b}_dly"]), fit_tables) for b in range(16)]
    rows = {}
    for name, scale, shift in SETS:
        tables = [t * scale + shift for t in fit_tables]
        n = WORDS * BITS_A_WORD
        maps = [[n * (10 ** b.log_ber(0, tables[0][c], ui) + 10 ** b.log_ber(1, tables[1][c], ui)) / 2 < 0.7
                 for c in range(32)] for b in bits]
        u_mean = 31 * ui / (tables[0][31] - tables[0][0])
        u_bound = bounded_u(maps)
        row = []
        for mode, u in (("time", None), ("codes", u_mean), ("codes", u_bound)):
            worst = 0.0
            for b in bits:
                x = place(b, tables, ui, mode, u)
                if x is None:
                    worst = math.inf
                    break
                k = int(min(31, max(0, math.floor(x + 0.5))))
                walls = [meas.bathtub_walls(b.x / ui, b.logs[s], 1e-12) for s in (0, 1)]
                # the bathtubs were taken at the fit's trained instants b.t0: the copy's code k against them
                worst = max(worst, meas.code_margins(walls, tables, k, ui, origin=b.t0).loss)
            row.append(worst)
        rows[name] = (row, u_mean, u_bound)
    return rows


def main(argv):
    if len(argv) != 2:
        raise SystemExit(__doc__)
    run = argv[1]
    print("# 1. the window's middle at BER " + ", ".join(f"{l:g}" for l in LEVELS) +
          " less its middle at 1e-12, the largest over bits and slicers (UI)")
    for corner in ("tt", "ss", "ff"):
        print(f"{corner}  " + "  ".join(f"{v:.4f}" for v in centre_table(run, corner)))
    print("# 2. loss (UI, worst bit): code-to-time known / codes per UI known / codes per UI bounded; "
          "codes per UI: the copy's mean, the bounded estimate")
    for corner in ("tt", "ss", "ff"):
        for name, (row, u_mean, u_bound) in loss_table(run, corner).items():
            print(f"{corner} {name:11s} " + "  ".join(f"{v:.3f}" for v in row) + f"   U {u_mean:.1f} {u_bound:.1f}")


if __name__ == "__main__":
    main(sys.argv)
