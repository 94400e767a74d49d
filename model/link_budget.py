#!/usr/bin/env python3
"""model/link_budget.py: the link budget of one bit of the bus, by hand-calculation rules, from a corner's
model parameter file (docs/interfaces.md) and the package channel's pulse responses.

    python3 model/link_budget.py PARAMS [--pulse FILE]          budget_* figures, `name = value` lines
    python3 model/link_budget.py --run BLOCKS_RUN [--lane LANE]  the budget beside the model's (and the
                                                                 transistor lane's) figures, a table

PARAMS: a parameter file. --pulse: what `jiroa_model channel --params PARAMS --out FILE` writes (columns
`t through fext_a1 next_a1 clock`, per volt of the driver's EMF, one drive of drv_width_s with its edges,
at the receiver pad); without it the script runs build/model/jiroa_model itself. BLOCKS_RUN: a
`signoff sim ... blocks --out DIR` folder (its spec/blocks/C/model/params.txt and the bench's figures in
spec/blocks/C/command.log); LANE: a lane run folder of the same corner, or the lane bench's stdout file.

The rules (every level at the receiver pad, one side of the eye, in mV, unless said otherwise). On a
1 ps grid of sampling instants t (+-1 UI about the through pulse p's peak), cursors h_k(t) = drv_vs_v
p(t + k UI), f the pulse of one neighbour (fext_a1: far-end and reflected near-end crosstalk together;
the channel is symmetric, so both neighbours give it):
  far-end amplitude  A    = sum_k h_k: a long run of ones against the idle level (half the far-end swing,
                            the pumps' hand-over gap included)
  channel loss            A - h_0: what the channel's loss takes from one bit's main cursor
  residual ISI            sum_{k!=0} |h_k|: the worst pattern of the own line's other bits
  crosstalk               2 drv_vs_v sum_k |f(t + k UI)|: both neighbours, their worst pattern
  driver asymmetry        |drv_asym_v| (sum_k p + 2 sum_k f): both levels shift alike, and the trim centres
                            the threshold on the idle level, so the nearer side loses all of it
  residual offset         one trim step (the mean of slc_trim_v's 126 steps) through fe_gain: the offset
                            loop stops on the first code past the idle level (docs/interfaces.md)
  slicer sensitivity      slc_sens_v through fe_gain
  noise                   x_n sigma_n, sigma_n = 1 mV rms at the pad (the specification's assumption),
                            x_n = Q^-1(2e-12) = 6.93: at 1e-12 one level alone errs (BER = Q/2)
  M(t) = h_0 - ISI - crosstalk - asymmetry - offset - sensitivity (noiseless, against the threshold)
  noiseless eye W_0       the run of t about the peak with M(t) > 0; its centre t_c
  trained instant t_tr    t_c + (5/8 - 1/2) W_0 + half a delay step (the mean step of dly_delay_s): the
                            deskew chooses the code 5/8 of the way through its run of passing codes
                            (docs/interfaces.md), taken here as W_0, and the code grid costs up to half a
                            step (late, where the nearer wall already is)
  vertical margin         M(t_tr) - noise (and times fe_gain at the slicer input)
  eye width at 1e-12      the run with M(t) > noise, less x_n sigma_j at each wall (sigma_j = 2 ps rms,
                            the specification's assumption); the timing margin is the distance from t_tr
                            to its nearer wall
Noiseless, for the pad eyes and the lane: budget_eye_height_mv = 2 (h_0 - ISI - crosstalk) at the peak
and budget_eye_width_ui (the run with h_0 - ISI - crosstalk > 0) at the pad, as meas.eye measures them;
budget_sampling_margin_ui, from t_tr to the nearer end of W_0 (no noise, no jitter).
It leaves out the front end's pole and the slicer's aperture (the model has them: its pole at 3..4 GHz
leaves 1e-4 of a cursor a UI later) and every per-bit spread but the trim's and the delay code's steps.
A missing or garbled file, or a pulse that does not open an eye, fails (exit 1); nothing is printed
as a zero in place of a figure.
"""
import argparse
import re
import subprocess
import sys
import tempfile
from pathlib import Path
from statistics import NormalDist

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import characterise  # noqa: E402  (read_params: the reader's rules of docs/interfaces.md)

MODEL_TOOL = ROOT / "build" / "model" / "jiroa_model"
BER = 1e-12
NOISE_RMS_V = 1e-3       # at the pad: the specification's stretch row and benches/bus.case
JITTER_RMS_S = 2e-12     # of every sampling instant: the same
X_ONE_SIDE = -NormalDist().inv_cdf(2 * BER)   # 6.93: Q(x) = 2e-12, one level alone errs
PLACEMENT = 5 / 8 - 1 / 2                     # the deskew's rule, docs/interfaces.md
GRID_S = 1e-12


class BudgetError(ValueError):
    """A parameter file, pulse file or run folder that is missing or garbled, or a pulse with no eye."""


class NoMargin(BudgetError):
    """The budget closes: no margin at 1e-12 is left (a result, not a garbled input)."""


def read_pulse(path):
    """(t, through, fext) from a `jiroa_model channel` file: five finite columns, t uniform on 1 ps."""
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"{path}: no such pulse file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BudgetError(f"{path}: not a table of numbers ({error})") from None
    if data.shape[0] < 1000 or data.shape[1] != 5 or not np.all(np.isfinite(data)):
        raise BudgetError(f"{path}: expected at least 1000 rows of 5 finite numbers, got {data.shape}")
    t = data[:, 0]
    if not np.allclose(np.diff(t), GRID_S, rtol=1e-3, atol=1e-16):
        raise BudgetError(f"{path}: the time column is not a 1 ps grid")
    return t, data[:, 1], data[:, 2]


def pulse_of(params_path):
    """Run `jiroa_model channel` on a parameter file; return read_pulse of its output."""
    if not MODEL_TOOL.is_file():
        raise BudgetError(f"{MODEL_TOOL} is not built (run `make model`)")
    with tempfile.TemporaryDirectory() as tmp:
        out = Path(tmp) / "pulse.txt"
        done = subprocess.run([str(MODEL_TOOL), "channel", "--params", str(params_path), "--out", str(out)],
                              capture_output=True, text=True)
        if done.returncode != 0:
            raise BudgetError(f"jiroa_model channel failed: {done.stderr.strip()}")
        return read_pulse(out)


def cursor_sums(t, p, ts, ui):
    """(p(ts), sum over k != 0 of |p(ts + k ui)|, sum over all k of p(ts + k ui)) for each ts (an array),
    p read by linear interpolation, zero outside the file."""
    ks = np.arange(int(np.floor((t[0] - ts.max()) / ui)) - 1, int(np.ceil((t[-1] - ts.min()) / ui)) + 2)
    grid = ts[:, None] + ks[None, :] * ui
    v = np.interp(grid, t, p, left=0.0, right=0.0)
    main = np.interp(ts, t, p, left=0.0, right=0.0)
    return main, np.abs(v).sum(axis=1) - np.abs(main), v.sum(axis=1)


def run_bounds(ok, i0):
    """(lo, hi): the indices of the first and last True of the run of consecutive True about index i0 of
    ok. An ok that is False at i0, or a run that reaches an end of the array (no wall there), is an error."""
    if not ok[i0]:
        raise NoMargin("the pulse's peak is not inside the eye")
    lo, hi = i0, i0
    while lo > 0 and ok[lo - 1]:
        lo -= 1
    while hi < ok.size - 1 and ok[hi + 1]:
        hi += 1
    if lo == 0 or hi == ok.size - 1:
        raise BudgetError("the eye reaches the end of the time grid")
    return lo, hi


def budget(params, t, through, fext, noise_rms_v=NOISE_RMS_V, jitter_rms_s=JITTER_RMS_S):
    """The budget of the module's docstring: a dict of its items (mV at the pad unless named, UI)."""
    ui, vs, asym, gain = params["ui_s"], params["drv_vs_v"], params["drv_asym_v"], params["fe_gain"]
    if not (ui > 0 and vs > 0 and gain > 0):
        raise BudgetError("ui_s, drv_vs_v and fe_gain must be positive")
    trim = np.asarray(params["slc_trim_v"])
    step_v = (trim[-1] - trim[0]) / (trim.size - 1)
    delays = np.asarray(params["dly_delay_s"])
    live = [k for k in range(1, delays.size) if k not in params["dly_dead_codes"]]
    dly_step_s = delays[live[-1]] / live[-1]
    i_pk = int(np.argmax(through))
    n = int(round(ui / GRID_S))
    ts = t[i_pk] + np.arange(-n, n + 1) * GRID_S           # +-1 UI about the peak, on 1 ps
    h0, isi, total = (vs * x for x in cursor_sums(t, through, ts, ui))
    f_main, f_rest, f_total = cursor_sums(t, fext, ts, ui)
    xt = 2 * vs * (np.abs(f_main) + f_rest)
    asym_v = abs(asym) * (total / vs + 2 * f_total)
    offset_v = step_v / gain
    sens_v = params["slc_sens_v"] / gain
    noise_v = X_ONE_SIDE * noise_rms_v
    open0 = h0 - isi - xt                                    # the noiseless pad eye, one side
    margin = open0 - asym_v - offset_v - sens_v              # against the trained threshold
    # the noiseless eye against the threshold, its centre, and the trained instant the deskew's rule
    # places after it (late by the placement and, at worst, half a delay step)
    lo0, hi0 = run_bounds(margin > 0, n)
    w0 = (hi0 - lo0 + 1) * GRID_S
    placement_s = PLACEMENT * w0 + dly_step_s / 2
    i_tr = int(round((lo0 + hi0) / 2 + placement_s / GRID_S))
    lo, hi = run_bounds(margin > noise_v, n)                 # the 1e-12 contour in time, before jitter
    wall_s = X_ONE_SIDE * jitter_rms_s
    early_s = (i_tr - lo + 0.5) * GRID_S - wall_s            # each run point stands for one grid step
    late_s = (hi - i_tr + 0.5) * GRID_S - wall_s
    lo_e, hi_e = run_bounds(open0 > 0, n)
    b = {
        "far_end_swing_mvpp": 2e3 * total[i_tr],
        "far_end_amplitude_mv": 1e3 * total[i_tr],
        "channel_loss_mv": 1e3 * (total[i_tr] - h0[i_tr]),
        "main_cursor_mv": 1e3 * h0[i_tr],
        "isi_mv": 1e3 * isi[i_tr],
        "crosstalk_mv": 1e3 * xt[i_tr],
        "asymmetry_mv": 1e3 * asym_v[i_tr],
        "offset_mv": 1e3 * offset_v,
        "noise_mv": 1e3 * noise_v,
        "sensitivity_mv": 1e3 * sens_v,
        "voltage_margin_pad_mv": 1e3 * (margin[i_tr] - noise_v),
        "voltage_margin_mv": 1e3 * (margin[i_tr] - noise_v) * gain,
        "eye_height_mv": 2e3 * open0[n],
        "eye_width_ui": (hi_e - lo_e + 1) * GRID_S / ui,
        "jitter_ui": wall_s / ui,
        "placement_ui": placement_s / ui,
        "timing_width_ui": ((hi - lo + 1) * GRID_S - 2 * wall_s) / ui,
        "timing_early_ui": early_s / ui,
        "timing_late_ui": late_s / ui,
        "timing_margin_ui": min(early_s, late_s) / ui,
        "sampling_margin_ui": min(i_tr - lo0 + 0.5, hi0 - i_tr + 0.5) * GRID_S / ui,
    }
    if not (lo < i_tr < hi) or b["voltage_margin_pad_mv"] <= 0 or b["timing_margin_ui"] <= 0:
        raise NoMargin(f"the budget leaves no margin at 1e-12 (vertical {b['voltage_margin_pad_mv']:.1f} mV, "
                          f"timing {b['timing_margin_ui']:.3f} UI)")
    return b


def budget_of(params_path, pulse_path=None):
    params_path = Path(params_path)
    if not params_path.is_file():
        raise BudgetError(f"{params_path}: no such parameter file")
    try:
        params = characterise.read_params(params_path.read_text())
    except characterise.FitError as error:
        raise BudgetError(f"{params_path}: {error}") from None
    t, through, fext = read_pulse(pulse_path) if pulse_path else pulse_of(params_path)
    return params, budget(params, t, through, fext)


def read_figures(path):
    """The `name = number` lines of a bench's stdout (signoff's command.log); other lines are skipped
    (the bench's messages); a name printed twice is an error."""
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"{path}: no such file")
    out = {}
    for name, value in re.findall(r"(?m)^([A-Za-z_]\w*) = (\S+)$", path.read_text(errors="replace")):
        if name in out:
            raise BudgetError(f"{path}: {name} is printed twice")
        try:
            out[name] = float(value)
        except ValueError:
            raise BudgetError(f"{path}: {name} = {value!r} is not a number") from None
    return out


def run_files(folder, bench):
    """(params.txt or None, command.log) of a `signoff sim` run folder of BENCH (one corner)."""
    folder = Path(folder)
    logs = sorted(folder.glob(f"spec/{bench}/*/command.log"))
    if len(logs) != 1:
        raise BudgetError(f"{folder}: expected one spec/{bench}/CORNER/command.log, found {len(logs)}")
    params = logs[0].parent / "model" / "params.txt"
    return (params if params.is_file() else None), logs[0]


# The table of --run: (what, budget key, the model's figure, the lane's figure, format)
TABLE = [
    ("far-end swing at the sampling instant, mVpp", "far_end_swing_mvpp", None, None, "{:.1f}"),
    ("eye height at the pad, noiseless, mV", "eye_height_mv", "model_eye_height_mv", "eye_height_mv", "{:.1f}"),
    ("eye width at the pad, noiseless, UI", "eye_width_ui", "model_eye_width_ui", "eye_width_ui", "{:.3f}"),
    ("voltage margin at 1e-12, slicer input, mV", "voltage_margin_mv", "voltage_margin_mv", None, "{:.1f}"),
    ("voltage margin at 1e-12, at the pad, mV", "voltage_margin_pad_mv", "voltage_margin_pad_mv", None, "{:.1f}"),
    ("eye width at 1e-12, UI", "timing_width_ui", "timing_width_ui", None, "{:.3f}"),
    ("timing margin at 1e-12 from the trained instant, UI", "timing_margin_ui", "timing_margin_ui", None, "{:.3f}"),
    ("sampling margin, noiseless, UI", "sampling_margin_ui", None, "sampling_margin_ui", "{:.3f}"),
]


def table(b, model, lane):
    rows = ["| figure | budget | model | lane |", "|---|---|---|---|"]
    for what, key, mkey, lkey, fmt in TABLE:
        m = fmt.format(model[mkey]) if mkey and mkey in model else "-"
        l = fmt.format(lane[lkey]) if lane and lkey and lkey in lane else "-"
        rows.append(f"| {what} | {fmt.format(b[key])} | {m} | {l} |")
    return "\n".join(rows)


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("params", nargs="?", help="a model parameter file")
    ap.add_argument("--pulse", help="the pulse responses of `jiroa_model channel` (else the tool runs)")
    ap.add_argument("--run", help="a blocks run folder: the budget beside its model figures")
    ap.add_argument("--lane", help="a lane run folder of the same corner, or the lane bench's stdout")
    args = ap.parse_args(argv[1:])
    try:
        if args.run:
            params, log = run_files(args.run, "blocks")
            if params is None:
                raise BudgetError(f"{args.run}: the blocks run wrote no model/params.txt")
            fitted, b = budget_of(params, args.pulse)
            model = read_figures(log)
            if "timing_margin_ui" in model and "timing_width_ui" not in model:
                # a run of the bench before the margin was measured from the trained instant: its
                # timing_margin_ui was the eye width at 1e-12 (docs/notes/model-timing-margin-eye-width.md)
                model["timing_width_ui"] = model.pop("timing_margin_ui")
                print("(this run's timing_margin_ui is the eye width at 1e-12 of the bench before the margin "
                      "was measured from the trained instant: shown as the eye width)")
            lane = None
            if args.lane:
                lane = read_figures(run_files(args.lane, "lane")[1] if Path(args.lane).is_dir() else args.lane)
            print(f"link budget at {fitted['corner']} ({params}) beside the model ({log})"
                  + (f" and the lane ({args.lane})" if lane else ""))
            print(table(b, model, lane))
        elif args.params:
            _, b = budget_of(args.params, args.pulse)
            for key, value in b.items():
                print(f"budget_{key} = {value:.4g}")
        else:
            ap.error("give a parameter file or --run")
    except BudgetError as error:
        print(f"link_budget: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
