#!/usr/bin/env python3
"""The model's timing against the transistor lane's, part by part, from one lane run folder.

    python3 benches/lane_timing.py RUN_FOLDER [--json OUT]

    python3 benches/lane_timing.py RUN_FOLDER --params PARAMS --work WORK   the model's side again on PARAMS

RUN_FOLDER is a `lane` bench's run folder (signoff's, or `signoff sim ... lane --out FOLDER`): it reads
lane/lane_pads.txt and lane/lane_rx.txt (the transistors' pads, slicer clocks and front-end output),
model_eye/model_pad.txt and model_eye/model_edges.txt (the model's pad, front-end output and clock
edges on the same stimulus and delay code), model/params.txt (the fit) and train/report.txt (the code).
It writes nothing into the folder. It prints, as `name = number` lines (ps; every shift is the model's
time less the lane's, so a positive shift is a model event later than the transistors'):

  clk_pad_rise_shift_ps, clk_pad_fall_shift_ps   the clock pad's crossings of the mean of its levels
  ckd_path_lane_ps, ckd_path_model_ps            the clock pad's rising crossing to CKD rising (the lane's
                                                 mean over its cycles; the fit's clk_ckd_delay_s plus
                                                 dly_delay_s at the code), ckd_path_shift_ps their difference
  ckdb_path_lane_ps, ckdb_path_model_ps, ckdb_path_shift_ps   the same from the falling crossing to CKDB
  ckd_edge_shift_ps, ckdb_edge_shift_ps          the slicers' clock edges themselves (the two above added;
                                                 the fit's delays are taken from the model's own clock pad,
                                                 benches/characterise.py clock_pad_reference, so a pad shift
                                                 comes back with the other sign in the path's)
  data_pad_rise_shift_ps, data_pad_fall_shift_ps the victim's pad (against GRET) crossing fe_lift_v, where
                                                 the front end's output is at its balance
  fe_rise_shift_ps, fe_fall_shift_ps             the front end's output (OUTP - OUTN) crossing 0
  fe_delay_rise_lane_ps, fe_delay_rise_model_ps  pad crossing to the front end's crossing, each on its own
  fe_delay_fall_lane_ps, fe_delay_fall_model_ps  waveforms
  window_<slicer>_shift_ps                       the middle of each slicer's passing window (meas.slicer_margin:
                                                 edge + (late - early) / 2)
  centre_<slicer>_shift_ps                       the edge's place in its window, model less lane
                                                 (meas.centre_shift; = edge shift - window shift)

Each shift pairs the same events in both runs (meas.matched_shift) over the lane's judged window (the
one lane() judges its margins over) and is their mean; `_rms_ps` beside the crossings' shifts gives their
spread. Any file missing or garbled fails with a message, as the benches do.
"""
import argparse
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import meas  # noqa: E402
import characterise  # noqa: E402
import jiroa_bench as jb  # noqa: E402  (the lane's stimulus and time constants)

MATCH_S = 150e-12       # the same event in the two runs lies within this (the shifts met are some 20 ps)
CLK_MATCH_S = 250e-12   # a clock edge: half a UI


def clock_crossings(t, v, t_from, t_to):
    """Rising and falling crossings of v through the mean of its levels ((max + min) / 2 over
    [t_from, t_to]), with a hysteresis of a fifth of the swing, inside [t_from, t_to]."""
    inside = (t >= t_from) & (t <= t_to)
    if inside.sum() < 10:
        raise meas.MeasureError(f"clock_crossings: too few points in [{t_from}, {t_to}] s")
    hi, lo = float(v[inside].max()), float(v[inside].min())
    if not hi - lo > 1e-3:
        raise meas.MeasureError(f"clock_crossings: the clock pad swings {hi - lo:.3g} V")
    level = (hi + lo) / 2
    out = []
    for d in ("rising", "falling"):
        e = meas.edge_times(t, v, level, d, (hi - lo) / 5)
        out.append(e[(e >= t_from) & (e <= t_to)])
    return out[0], out[1]


def threshold_crossings(t, v, level, hysteresis, t_from, t_to):
    """Rising and falling crossings of v through level (meas.edge_times with the hysteresis) in the window."""
    out = []
    for d in ("rising", "falling"):
        e = meas.edge_times(t, v, level, d, hysteresis)
        out.append(e[(e >= t_from) & (e <= t_to)])
    return out[0], out[1]


def path_delays(pad_crossings, edges, guess):
    """The mean over the edges of the time from the pad crossing that launched each edge: the pad
    crossing nearest to edge - guess (so the path may differ from guess by up to half a clock period
    either way), s. Fails when fewer than 20 edges or pad crossings are given."""
    pad = meas._vector(pad_crossings, "pad crossings", min_len=20)
    e = meas._vector(edges, "edges", min_len=20)
    guess = meas._scalar(guess, "guess", positive=True)
    want = e - guess
    j = np.clip(np.searchsorted(pad, want), 1, pad.size - 1)
    j = np.where(np.abs(pad[j - 1] - want) <= np.abs(pad[j] - want), j - 1, j)
    d = e - pad[j]
    if np.any(np.abs(d - guess) > jb.TCK / 2):
        raise meas.MeasureError("path_delays: an edge has no pad crossing within half a period of the guess")
    return float(d.mean())


def read_code(report_path):
    values = jb.read_report(report_path)
    return int(jb.report_number(values, f"bit{jb.LANE_BIT}_dly", report_path))


def model_again(folder, params_path, work):
    """The model's run of the lane bench (model_eye/) made again on another parameter file, in WORK, at
    the code that the lane ran (the comparison needs the lane's waveforms of that code); the logic also
    trains on the file (jiroa_bench.train), and the code it finds there is returned beside: when it is
    not the lane's, the lane on that fit would run another code (said on stderr). Returns (params, code,
    folder of the model's files, the retrained code)."""
    params = characterise.read_params(Path(params_path).read_text())
    code = read_code(folder / "train" / "report.txt")
    work = Path(work).resolve()
    env = {"SIGNOFF_DIR": str(work)}
    report = jb.train(env, params_path, "train", jb.LANE_TRAIN_BITS)
    found = jb.lane_codes(report)["dly"]
    if found != code:
        print(f"lane_timing: the logic trains delay code {found} on {params_path}, the lane ran code {code}: "
              f"the figures compare the model and the lane at code {code}", file=sys.stderr)
    streams = {k: [int(x) for x in (folder / "model_eye" / f"{k}.txt").read_text().split()]
               for k in ("victim", "agg1", "agg2")}
    jb.model_pad_run(env, params_path, streams, jb.lane_t_stop(), "model_eye", dly=code)
    return params, code, work / "model_eye", found


def analyse(folder, params_path=None, work=None):
    """The figures of the module's docstring for one lane run folder, as a dict {name: value in ps}; with
    params_path (and a work folder), the model's side made again on that parameter file (model_again)."""
    folder = Path(folder)
    if params_path is None:
        params = characterise.read_params((folder / "model" / "params.txt").read_text())
        code = read_code(folder / "train" / "report.txt")
        model_dir = folder / "model_eye"
        retrained = None
    else:
        params, code, model_dir, retrained = model_again(folder, params_path, work)
    sent = jb.lane_streams()[0]["victim"]
    UI = jb.UI

    pads = meas.read_wrdata(folder / "lane" / "lane_pads.txt", ncols=14)
    t = pads[:, 0]
    v_rv, v_gret, v_rck = pads[:, 3], pads[:, 5], pads[:, 13]
    rx = meas.read_wrdata(folder / "lane" / "lane_rx.txt", ncols=12)
    trx, fe = rx[:, 0], rx[:, 5] - rx[:, 7]
    vdd = params["vdd_v"]                                  # the corner's supply, as lane() takes it
    m_pad = meas.read_wrdata(model_dir / "model_pad.txt", ncols=3)
    m_edges = meas.read_wrdata(model_dir / "model_edges.txt", ncols=3)

    # the lane's judged window, as lane() makes it
    eye = meas.eye(t, v_rv - v_gret, UI, sent, jb.T_FIRST_BIT, max_delay=6 * UI)
    t_from = jb.T_CAPTURE0 + jb.T_SETTLE_RX
    t_last = min(trx[-1] - 2 * UI, jb.T_FIRST_BIT + eye.best_delay_s + (len(sent) - 2) * UI)

    out = {}

    # ---- the clock: its pad, then the path to each slicer's clock pin
    lane_rise, lane_fall = clock_crossings(t, v_rck - v_gret, t_from - 3e-9, t_last)
    dly = params["dly_delay_s"][code]
    dlyb = params["dlyb_delay_s"][code]
    model_ckd_path = params["clk_ckd_delay_s"] + dly
    model_ckdb_path = params["clk_ckdb_delay_s"] + dlyb
    m_rise = m_edges[:, 1] - model_ckd_path
    m_fall = m_edges[:, 2] - model_ckdb_path
    keep = lambda x, a, b: x[(x >= a) & (x <= b)]
    for name, lane_x, model_x in (("rise", lane_rise, m_rise), ("fall", lane_fall, m_fall)):
        s = meas.matched_shift(lane_x, keep(model_x, t_from - 3e-9, t_last), CLK_MATCH_S)
        out[f"clk_pad_{name}_shift_ps"] = s.mean_s * 1e12
        out[f"clk_pad_{name}_shift_rms_ps"] = s.rms_s * 1e12
    lane_edges = {}
    for name, col, pad_x, model_path, mcol in (("ckd", 1, lane_rise, model_ckd_path, 1),
                                               ("ckdb", 3, lane_fall, model_ckdb_path, 2)):
        e = meas.edge_times(trx, rx[:, col], vdd / 2, "rising")
        e = e[(e > t_from) & (e < t_last)]
        lane_edges[name] = e
        lane_path = path_delays(pad_x, e, model_path)
        out[f"{name}_path_lane_ps"] = lane_path * 1e12
        out[f"{name}_path_model_ps"] = model_path * 1e12
        out[f"{name}_path_shift_ps"] = (model_path - lane_path) * 1e12
        me = m_edges[:, mcol]
        s = meas.matched_shift(e, me[(me > t_from - UI) & (me < t_last + UI)], CLK_MATCH_S)
        out[f"{name}_edge_shift_ps"] = s.mean_s * 1e12

    # ---- the data: the pad, then the front end's output
    lift = params["fe_lift_v"]
    pad_l = threshold_crossings(t, v_rv - v_gret, lift, 0.01, t_from, t_last)
    pad_m = threshold_crossings(m_pad[:, 0], m_pad[:, 1], lift, 0.01, t_from, t_last)
    fe_l = threshold_crossings(trx, fe, 0.0, 0.05, t_from, t_last)
    fe_m = threshold_crossings(m_pad[:, 0], m_pad[:, 2], 0.0, 0.05, t_from, t_last)
    for k, name in enumerate(("rise", "fall")):
        s = meas.matched_shift(pad_l[k], pad_m[k], MATCH_S)
        out[f"data_pad_{name}_shift_ps"] = s.mean_s * 1e12
        out[f"data_pad_{name}_shift_rms_ps"] = s.rms_s * 1e12
        s = meas.matched_shift(fe_l[k], fe_m[k], MATCH_S)
        out[f"fe_{name}_shift_ps"] = s.mean_s * 1e12
        out[f"fe_{name}_shift_rms_ps"] = s.rms_s * 1e12
        out[f"fe_delay_{name}_lane_ps"] = meas.matched_shift(pad_l[k], fe_l[k], MATCH_S).mean_s * 1e12
        out[f"fe_delay_{name}_model_ps"] = meas.matched_shift(pad_m[k], fe_m[k], MATCH_S).mean_s * 1e12

    # ---- each slicer's window and the edge's place in it
    lane_m, model_m = {}, {}
    for name, ck, mcol in (("even", "ckd", 1), ("odd", "ckdb", 2)):
        lane_m[name] = meas.slicer_margin(trx, fe, lane_edges[ck], sent, UI)
        me = m_edges[:, mcol]
        me = me[(me > t_from) & (me < t_last)]
        model_m[name] = meas.slicer_margin(m_pad[:, 0], m_pad[:, 2], me, sent, UI)
        for who, m in (("lane", lane_m[name]), ("model", model_m[name])):
            out[f"margin_{name}_early_{who}_ps"] = m.early_s * 1e12
            out[f"margin_{name}_late_{who}_ps"] = m.late_s * 1e12
    shift = meas.centre_shift(meas.centre_error(model_m), meas.centre_error(lane_m))
    for name, ck in (("even", "ckd"), ("odd", "ckdb")):
        out[f"centre_{name}_shift_ps"] = shift[name] * 1e12
        out[f"window_{name}_shift_ps"] = out[f"{ck}_edge_shift_ps"] - shift[name] * 1e12
    out["code"] = code
    if retrained is not None:
        out["retrained_code"] = retrained
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("folder")
    ap.add_argument("--json")
    ap.add_argument("--params", help="make the model's side again on this parameter file (it must train the lane's code)")
    ap.add_argument("--work", help="the folder for that run (with --params)")
    a = ap.parse_args(argv)
    if (a.params is None) != (a.work is None):
        print("lane_timing: --params and --work go together", file=sys.stderr)
        return 2
    try:
        out = analyse(a.folder, a.params, a.work)
    except (OSError, meas.MeasureError, characterise.FitError, jb.BenchError) as error:
        print(f"lane_timing: {error}", file=sys.stderr)
        return 1
    for k, v in out.items():
        print(f"{k} = {v:.2f}" if isinstance(v, float) else f"{k} = {v}")
    if a.json:
        Path(a.json).write_text(json.dumps(out, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
