#!/usr/bin/env python3
"""Generate the IBIS-AMI model kit's text files from the blocks bench's runs at tt, ss and ff.

    python3 model/ami/gen_ibis.py --run tt=DIR --run ss=DIR --run ff=DIR [--name tt=TEXT ...] [--out model/ami]

DIR is one corner's run folder of the blocks bench (`signoff sim signoff/jiroa.toml blocks --corner C`:
the folder that holds model/params.txt), which holds, from the same run,
- model/params.txt             the model's parameters fitted at that corner (benches/characterise.py),
- char_drv/drv_levels.txt      the driver into 50, 100 and 25 ohm and into the package channel
                               (benches/blocks/drv_levels.cir, from which those parameters are fitted),
- char_drv_iv/drv_iv.txt       the driver with its line held at eleven voltages (benches/blocks/drv_iv.cir).
--name C=TEXT is how the header names that run (default: DIR from its `build/` on); no machine path is
written. Writes into --out:
- jiroa.ibs      IBIS: component jiroa with the transmitter model jiroa_tx (Output) and the receiver model
                 jiroa_rx (Input), typ/min/max = tt/ss/ff:
                 [Pullup] / [Pulldown]: the driver's current while a pump drives a one / a zero, against the
                   held line voltage (drv_iv.txt), averaged over the flat part of each drive (between the
                   end of its start edge and the start of its end edge, their times from that run's
                   drv_delay_s, drv_width_s, drv_edge_s and drv_edge_end_s); references 0 V (the driver is
                   ground-referenced: a one drives the line positive, a zero negative); a corner's column is
                   NA where the typ grid (multiples of 1.8 V) lies beyond that corner's own (of its VDD);
                 [Ramp], [Rising Waveform], [Falling Waveform]: the 50 ohm copy of drv_levels.txt at the
                   zero-to-one step at half period 16 and the one-to-zero step at 24 (R_fixture 50 ohm to 0 V);
                 jiroa_rx [GND Clamp]: the front end's termination as fitted, I = (V - fe_lift_v)/fe_rin_ohm
                   (a line through the fit, not a sweep), C_comp = fe_cin_f;
                 [Algorithmic Model]: jiroa_tx.so / jiroa_rx.so with their .ami files and an
                   [AMI Test Configuration] each (testcfg/).
- jiroa_tx.ami, jiroa_rx.ami   the AMI parameters: each model parameter as Format Corner (typ slow fast =
                 tt ss ff) from the three parameter files; noise and jitter as reserved parameters.
- testcfg/       the [AMI Test Configuration] data at tt: the package channel's impulse
                 (`jiroa_model impulse`), the stimulus, and golden outputs computed by model/ami/ami_ref.py
                 (numpy, independent of the libraries).
Every file says in its header that it is generated, by this script, from which runs.
"""
import argparse
import math
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model" / "ami"))
import ami_ref  # noqa: E402
import characterise  # noqa: E402
import meas  # noqa: E402

CORNERS = ("tt", "ss", "ff")
UI = characterise.UI_S
HOLD_OVER_VDD = (-1.0, -0.75, -0.5, -0.25, -0.1, 0.0, 0.1, 0.25, 0.5, 0.75, 1.0)   # benches/blocks/drv_iv.cir
IV_ZERO_EDGES = (6.52e-9, 7.02e-9, 7.52e-9, 8.02e-9)     # drives of zeros (half periods 12..15), drv_iv.cir
IV_ONE_EDGES = (10.52e-9, 11.02e-9, 11.52e-9, 12.02e-9)  # drives of ones (half periods 20..23)
RISE_EDGE = 8.52e-9          # drv_levels.cir: the first one (half period 16) after zeros
FALL_EDGE = 12.52e-9         # the first zero (half period 24) after ones
WAVE_POINTS = 100            # rows of each V-T table
TESTCFG_SPU = 16             # samples a UI in the test configurations (31.25 ps)
TESTCFG_IMPULSE_UI = 24
TESTCFG_BITS = 160


class GenError(Exception):
    pass


# ---------------------------------------------------------------------------------------------
# What the runs hold
# ---------------------------------------------------------------------------------------------

def load_run(folder):
    folder = Path(folder)
    need = {"params": folder / "model" / "params.txt", "levels": folder / "char_drv" / "drv_levels.txt",
            "iv": folder / "char_drv_iv" / "drv_iv.txt"}
    for what, path in need.items():
        if not path.is_file():
            raise GenError(f"{path}: missing (the blocks bench's run folder holds it)")
    params = characterise.read_params(need["params"].read_text())
    t_l, w_l = meas.split_wrdata(meas.read_wrdata(need["levels"], ncols=20))
    t_i, w_i = meas.split_wrdata(meas.read_wrdata(need["iv"], ncols=24))
    return {"params": params, "levels": (t_l, w_l), "iv": (t_i, w_i)}


def flat_mean(t, v, edges, p):
    """The mean of v over the flat part of each drive launched at these bench clock edges."""
    ramp, ramp_end = p["drv_edge_s"] / 0.8, p["drv_edge_end_s"] / 0.8
    parts = []
    for e in edges:
        a = e + p["drv_delay_s"] + ramp / 2
        b = e + p["drv_delay_s"] + p["drv_width_s"] - ramp_end / 2
        if b - a < 20e-12:
            raise GenError(f"a drive's flat part is {b - a:.3g} s: no level to read")
        if b > t[-1]:
            continue
        parts.append(characterise.window_mean(t, v, a, b))
    if len(parts) < 2:
        raise GenError("fewer than two drives inside the held-voltage run")
    return float(np.mean(parts))


def iv_tables(run):
    """(hold voltages, current out of the driver in a one, in a zero) for one corner."""
    p = run["params"]
    t, w = run["iv"]
    if len(w) != 12:
        raise GenError(f"drv_iv.txt has {len(w)} vectors, not 12")
    currents = w[1:]
    v = np.array(HOLD_OVER_VDD) * p["vdd_v"]
    i_one = np.array([flat_mean(t, i, IV_ONE_EDGES, p) for i in currents])
    i_zero = np.array([flat_mean(t, i, IV_ZERO_EDGES, p) for i in currents])
    return v, i_one, i_zero


def on_grid(v_grid, v, i):
    """i(v) on v_grid by linear interpolation; None (NA) outside this corner's held range."""
    return [float(np.interp(x, v, i)) if v[0] - 1e-9 <= x <= v[-1] + 1e-9 else None for x in v_grid]


def vt_wave(run, edge):
    """The 50 ohm copy's voltage over a step at this half period's edge: from 200 ps before the new
    drive's 50 % start to the start of its end edge; and its 20-80 % ramp."""
    p = run["params"]
    t, w = run["levels"]
    v50 = w[0]
    start = edge + p["drv_delay_s"]
    a = start - 200e-12
    b = start + p["drv_width_s"] - p["drv_edge_end_s"] / 0.8 / 2
    tt = np.linspace(a, b, WAVE_POINTS)
    vv = np.interp(tt, t, v50)
    v_old = flat_mean(t, v50, (edge - UI,), p) if False else vv[0]
    v_new = vv[-1]
    swing = v_new - v_old
    lo, hi = v_old + 0.2 * swing, v_old + 0.8 * swing
    rising = swing > 0
    t20 = first_cross(tt, vv, lo, rising)
    t80 = first_cross(tt, vv, hi, rising)
    return tt - a, vv, abs(0.6 * swing), t80 - t20


def first_cross(t, v, level, rising):
    s = (v - level) if rising else (level - v)
    k = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    if k.size == 0:
        raise GenError(f"the step never crosses {level:.4g} V")
    i = k[-1]   # the last crossing: the gap's dip before the new drive is not the edge
    return t[i] + (t[i + 1] - t[i]) * (-s[i]) / (s[i + 1] - s[i])


# ---------------------------------------------------------------------------------------------
# Writers
# ---------------------------------------------------------------------------------------------

def fmt(x):
    return "NA" if x is None else f"{x:.6g}"


def tmm(vals):
    return " ".join(fmt(v) for v in vals)


def header_lines(names, comment):
    lines = [f"{comment} GENERATED by model/ami/gen_ibis.py; do not edit. From the blocks bench's runs",
             f"{comment} (`signoff sim signoff/jiroa.toml blocks --corner C`, ngspice on the schematics):"]
    lines += [f"{comment}   {c}: {names[c]}" for c in CORNERS]
    return lines


def write_ibs(runs, names, out):
    p = {c: runs[c]["params"] for c in CORNERS}
    iv = {c: iv_tables(runs[c]) for c in CORNERS}
    v_grid = iv["tt"][0]
    # IBIS currents are into the pin: minus the current out of the driver
    one = {c: on_grid(v_grid, iv[c][0], -iv[c][1]) for c in CORNERS}
    zero = {c: on_grid(v_grid, iv[c][0], -iv[c][2]) for c in CORNERS}
    rise = {c: vt_wave(runs[c], RISE_EDGE) for c in CORNERS}
    fall = {c: vt_wave(runs[c], FALL_EDGE) for c in CORNERS}
    L = []
    L.append("[IBIS Ver]      7.2")
    L.append("[Comment Char]  |_char")
    L += header_lines(names, "|")
    L += ["| Jiroa: one bit of a ground-referenced single-ended die-to-die slice on SKY130, 2 Gb/s.",
          "| typ/min/max = tt/ss/ff. The package is not here: it is the package team's channel (the project's",
          "| own is channel/pkg_channel.spice, pads included). model/ami/README.md says what each table is.",
          "[File Name]     jiroa.ibs",
          "[File Rev]      1.0",
          "[Source]        ngspice on the schematics of the blocks (benches/blocks/drv_levels.cir, drv_iv.cir, return_loss.cir, fe_idle.cir) and the model's fit (benches/characterise.py)",
          "[Notes]         The driver is a charge pump that drives a one positive and a zero negative about ground,",
          "                and neither pump drives for the rest of each UI (the hand-over gap): the I-V tables are",
          "                the current while a pump drives; the gap and the drives' asymmetry are in the AMI",
          "                model's GetWave (jiroa_tx.ami). The receiver is a 50 ohm common-gate front end.",
          "[Disclaimer]    Figures of simulations of schematics, not of silicon or of an extracted layout.",
          "|",
          "[Component]     jiroa",
          "[Manufacturer]  Jiroa design team",
          "[Package]",
          "| the package's R, L and C are the channel model's, not this file's",
          "|          typ    min    max",
          "R_pkg      0      NA     NA",
          "L_pkg      0      NA     NA",
          "C_pkg      0      NA     NA",
          "[Pin]  signal_name  model_name",
          "1      TX           jiroa_tx",
          "2      RX           jiroa_rx",
          "3      GND          GND",
          "|"]
    L += ["[Model]         jiroa_tx",
          "Model_type      Output",
          "| C_comp: the pump's own output capacitance is not characterised; the 200 fF pad and ESD are the",
          "| channel model's",
          "C_comp          0 NA NA",
          "[Voltage Range] " + tmm(p[c]["vdd_v"] for c in CORNERS),
          "[Pulldown Reference] 0 0 0",
          "[Pullup Reference]   0 0 0",
          "[Pulldown]",
          "| a zero: current into the pin against the pin voltage, while a pump drives (drv_iv.cir)",
          "| voltage   I(typ)   I(min)   I(max)"]
    for k, v in enumerate(v_grid):
        L.append(f"{v:.6g}  " + tmm(zero[c][k] for c in CORNERS))
    L += ["[Pullup]",
          "| a one: current into the pin against (0 V - pin voltage), while a pump drives (drv_iv.cir)",
          "| voltage   I(typ)   I(min)   I(max)"]
    for k in reversed(range(len(v_grid))):
        L.append(f"{-v_grid[k] + 0.0:.6g}  " + tmm(one[c][k] for c in CORNERS))
    L += ["[Ramp]",
          "| 20-80 % of the step into 50 ohm to 0 V (drv_levels.cir), gap included",
          "dV/dt_r  " + "  ".join(f"{rise[c][2]:.4g}/{rise[c][3]:.4g}" for c in CORNERS),
          "dV/dt_f  " + "  ".join(f"{fall[c][2]:.4g}/{fall[c][3]:.4g}" for c in CORNERS),
          "R_load = 50"]
    for kw, wv in (("[Rising Waveform]", rise), ("[Falling Waveform]", fall)):
        L += [kw, "R_fixture = 50", "V_fixture = 0", "V_fixture_min = 0", "V_fixture_max = 0",
              "| time   V(typ)   V(min)   V(max): 200 ps before the new drive's 50 % start to its end edge"]
        t_tt = wv["tt"][0]
        for k in range(WAVE_POINTS):
            vals = [float(np.interp(t_tt[k], wv[c][0], wv[c][1])) if t_tt[k] <= wv[c][0][-1] else None
                    for c in CORNERS]
            L.append(f"{t_tt[k]:.6g}  " + tmm(vals))
    L += ["[Algorithmic Model]",
          "Executable Linux_gcc_64 jiroa_tx.so jiroa_tx.ami",
          "[AMI Test Configuration] tx_getwave_tt",
          "Type Time_domain",
          "Executable_index 1",
          "AMI_input_parameters_file testcfg/tx_params.txt",
          "Input_IR_file testcfg/impulse_tt.txt",
          "Input_waveform_file testcfg/tx_stimulus.txt",
          "Golden_waveform_file testcfg/tx_golden_wave.txt",
          "[End Algorithmic Model]",
          "|"]
    L += ["[Model]         jiroa_rx",
          "Model_type      Input",
          "| C_comp: the front end's input capacitance beyond the channel's 200 fF pad (fe_cin_f)",
          "C_comp          " + tmm(p[c]["fe_cin_f"] for c in CORNERS),
          "[Voltage Range] " + tmm(p[c]["vdd_v"] for c in CORNERS),
          "| Vinl/Vinh: the slicer's trip point at the pad is the idle level fe_lift_v (the offset loop trims",
          "| to it); +-5 mV is a nominal band for tools that need the keywords, not a measured sensitivity",
          "| (the decision is the AMI model's, Rx_Receiver_Sensitivity in jiroa_rx.ami)",
          "Vinl = " + f"{p['tt']['fe_lift_v'] - 0.005:.4g}",
          "Vinh = " + f"{p['tt']['fe_lift_v'] + 0.005:.4g}",
          "[GND Clamp]",
          "| the termination as fitted: I = (V - fe_lift_v) / fe_rin_ohm (return_loss.cir, fe_idle.cir)",
          "| voltage   I(typ)   I(min)   I(max)"]
    for v in v_grid:
        L.append(f"{v:.6g}  " + tmm((v - p[c]["fe_lift_v"]) / p[c]["fe_rin_ohm"] for c in CORNERS))
    L += ["[Algorithmic Model]",
          "Executable Linux_gcc_64 jiroa_rx.so jiroa_rx.ami",
          "[AMI Test Configuration] rx_init_tt",
          "Type Statistical",
          "Executable_index 1",
          "AMI_input_parameters_file testcfg/rx_params.txt",
          "Input_IR_file testcfg/impulse_tt.txt",
          "Golden_IR_file testcfg/rx_golden_ir.txt",
          "[AMI Test Configuration] rx_getwave_tt",
          "Type Time_domain",
          "Executable_index 1",
          "AMI_input_parameters_file testcfg/rx_params.txt",
          "Input_IR_file testcfg/impulse_tt.txt",
          "Input_waveform_file testcfg/rx_input_wave.txt",
          "Golden_waveform_file testcfg/rx_golden_wave.txt",
          "[End Algorithmic Model]",
          "|",
          "[End]"]
    (out / "jiroa.ibs").write_text("\n".join(L) + "\n")


def corner_param(name, typ_type, vals, desc):
    return (f"        ({name} (Usage In) (Type {typ_type}) (Format Corner {vals[0]:.9g} {vals[1]:.9g} {vals[2]:.9g})\n"
            f"            (Description \"{desc}\"))")


TX_DESC = {
    "drv_vs_v": "Thevenin level while a pump drives, V: a one +drv_vs_v, a zero -drv_vs_v (the unit of the stimulus is the full swing 2 drv_vs_v)",
    "drv_asym_v": "level common to ones and zeros while a pump drives, V (the asymmetry of the two drives)",
    "drv_edge_s": "10-90 % time of the start of each drive, s",
    "drv_edge_end_s": "10-90 % time of the end of each drive, s",
    "drv_delay_s": "the drive's 50 % start after its UI's start (plus the layer's own latency), s",
    "drv_width_s": "width of one drive between its 50 % points, s (at most one UI): for the rest of the UI neither pump drives",
}
RX_DESC = {
    "fe_gain": "front end gain (OUTP-OUTN)/(LINE-GRET) at low frequency, V/V",
    "fe_pole_hz": "the front end's dominant pole, Hz",
    "fe_delay_s": "the front end's delay beyond the pole, s",
    "slc_aperture_width_s": "10-90 % width of the slicer's Gaussian aperture, s (0: none)",
}


def write_ami(runs, names, out):
    p = {c: runs[c]["params"] for c in CORNERS}
    noise_out = 1e-3 * p["tt"]["fe_gain"]
    tx = ["(jiroa_tx", *[f"    {x}" for x in header_lines(names, "|")],
          "    (Description \"Jiroa transmitter: the charge-pump driver's drive shape, hand-over gap and asymmetry (model/ami/README.md)\")",
          "    (Reserved_Parameters",
          "        (AMI_Version (Usage Info) (Type String) (Value \"7.1\") (Description \"IBIS-AMI version\"))",
          "        (Init_Returns_Impulse (Usage Info) (Type Boolean) (Value False)",
          "            (Description \"the drive is not LTI in the stimulus: it is all in GetWave\"))",
          "        (GetWave_Exists (Usage Info) (Type Boolean) (Value True) (Description \"time-domain model\"))",
          "    )",
          "    (Model_Specific"]
    tx += [corner_param(k, "Float", [p[c][k] for c in CORNERS], TX_DESC[k]) for k in ami_ref.TX_KEYS]
    tx += ["        (status (Usage Out) (Type String) (Value \"ok\") (Description \"ok, or the error of the last call\"))",
           "    )", ")"]
    rx = ["(jiroa_rx", *[f"    {x}" for x in header_lines(names, "|")],
          "    (Description \"Jiroa receiver: front end (one pole, delay) and the slicer's aperture; sampling phase trained on the eye (model/ami/README.md)\")",
          "    (Reserved_Parameters",
          "        (AMI_Version (Usage Info) (Type String) (Value \"7.1\") (Description \"IBIS-AMI version\"))",
          "        (Init_Returns_Impulse (Usage Info) (Type Boolean) (Value True) (Description \"the front end and aperture are LTI\"))",
          "        (GetWave_Exists (Usage Info) (Type Boolean) (Value True) (Description \"returns clock_times\"))",
          f"        (Ignore_Bits (Usage Info) (Type Integer) (Value {ami_ref.RX_IGNORE_UI + ami_ref.RX_TRAIN_UI})",
          "            (Description \"UIs before the sampling phase is trained\"))",
          f"        (Rx_Noise (Usage Info) (Type Float) (Format Gaussian 0 {noise_out:.6g})",
          "            (Description \"V rms at the decision point: the model's assumption of 1 mV rms at the pad times fe_gain at tt\"))",
          "        (Rx_Rj (Usage Info) (Type Float) (Value 2e-12)",
          "            (Description \"s rms of each sampling instant: the model's assumption (the specification's stretch row)\"))",
          f"        (Rx_Receiver_Sensitivity (Usage Info) (Type Float) (Value {p['tt']['slc_sens_v']:.6g})",
          "            (Description \"V at the decision point: slc_sens_v of the tt fit (the aperture bench's search floor when every input resolved)\"))",
          "    )",
          "    (Model_Specific"]
    rx += [corner_param(k, "Float", [p[c][k] for c in CORNERS], RX_DESC[k]) for k in ami_ref.RX_KEYS]
    rx += [f"        (rx_ignore_ui (Usage In) (Type Integer) (Format Value {ami_ref.RX_IGNORE_UI})",
           "            (Description \"UIs of output before the sampling phase is trained\"))",
           f"        (rx_train_ui (Usage In) (Type Integer) (Format Value {ami_ref.RX_TRAIN_UI})",
           "            (Description \"UIs over which the phase of the largest worst-case opening is found\"))",
           "        (status (Usage Out) (Type String) (Value \"ok\") (Description \"ok, or the error of the last call\"))",
           "        (sample_phase_ui (Usage Out) (Type Float) (Value 0.5) (Description \"the sampling instant within the UI, UI\"))",
           "    )", ")"]
    (out / "jiroa_tx.ami").write_text("\n".join(tx) + "\n")
    (out / "jiroa_rx.ami").write_text("\n".join(rx) + "\n")


def write_testcfg(runs, names, out, params_path):
    """[AMI Test Configuration] data at tt: the channel impulse from the tt fit, the stimulus, golden outputs."""
    from jiroa_bench import prbs7  # the lane's PRBS7
    folder = out / "testcfg"
    folder.mkdir(parents=True, exist_ok=True)
    p = runs["tt"]["params"]
    ts = UI / TESTCFG_SPU
    n = TESTCFG_IMPULSE_UI * TESTCFG_SPU
    tmp = folder / "impulse_raw.tmp"
    tool = ROOT / "build" / "model" / "jiroa_model"
    done = subprocess.run([str(tool), "impulse", "--params", str(params_path), "--dt", repr(ts), "--n", str(n),
                           "--out", str(tmp)], capture_output=True, text=True)
    if done.returncode != 0:
        raise GenError(f"jiroa_model impulse: {done.stderr.strip()} (run `make model`)")
    h = np.loadtxt(tmp)[:, 1] * 2 * p["drv_vs_v"]
    tmp.unlink()
    head = [f"# GENERATED by model/ami/gen_ibis.py from the tt run ({names['tt']}); do not edit."]

    def col(name, v, what):
        (folder / name).write_text("\n".join(head + [f"# {what}"] + [f"{x:.12e}" for x in v]) + "\n")

    col("impulse_tt.txt", h, f"the package channel's impulse, V/s per unit of stimulus (2 drv_vs_v x `jiroa_model impulse`), every {ts:g} s")
    bits = prbs7(TESTCFG_BITS)
    x = np.repeat(np.array(bits, dtype=float) - 0.5, TESTCFG_SPU)
    txp = ami_ref.tx_params(p)
    rxp = ami_ref.rx_params(p)
    col("tx_stimulus.txt", x, "PRBS7 NRZ stimulus, +-0.5, D0 first")
    col("tx_golden_wave.txt", ami_ref.tx_wave(x, ts, UI, txp), "the transmitter's GetWave output by model/ami/ami_ref.py tx_wave")
    col("rx_golden_ir.txt", ami_ref.rx_filter(h, ts, UI, rxp), "the receiver's AMI_Init output by model/ami/ami_ref.py rx_filter")
    pad = np.convolve(ami_ref.tx_wave(x, ts, UI, txp), h * ts)[: x.size]
    col("rx_input_wave.txt", pad, "the channel's output for that stimulus through the transmitter (ami_ref.py)")
    col("rx_golden_wave.txt", ami_ref.rx_filter(pad, ts, UI, rxp), "the receiver's GetWave output by ami_ref.py rx_filter")
    for root, vals in (("tx", txp), ("rx", rxp)):
        body = "\n".join(f"    ({k} {v!r})" if isinstance(v, float) else f"    ({k} {v})" for k, v in vals.items())
        (folder / f"{root}_params.txt").write_text(
            f"(Simulator_parameters\n  (Sample_interval {ts!r})\n  (Symbol_time {UI!r})\n  (Number_of_rows {n})\n"
            f"  (Wave_size {TESTCFG_BITS * TESTCFG_SPU})\n  (Aggressors 0)\n)\n"
            f"(Model_parameters\n  (jiroa_{root}\n{body}\n  )\n)\n")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--run", action="append", default=[], help="C=DIR, for tt, ss and ff")
    ap.add_argument("--name", action="append", default=[], help="C=TEXT: how the header names that run")
    ap.add_argument("--out", default=str(ROOT / "model" / "ami"))
    a = ap.parse_args(argv)
    try:
        dirs = dict(x.split("=", 1) for x in a.run)
        if sorted(dirs) != sorted(CORNERS):
            raise GenError(f"--run must be given once for each of {CORNERS}")
        names = {}
        for c in CORNERS:
            d = Path(dirs[c]).resolve()
            s = str(d)
            names[c] = s[s.index("build/"):] if "build/" in s else d.name
        names.update(dict(x.split("=", 1) for x in a.name))
        runs = {c: load_run(dirs[c]) for c in CORNERS}
        for c in CORNERS:
            if runs[c]["params"]["corner"] != c:
                raise GenError(f"{dirs[c]}: its params.txt is of corner {runs[c]['params']['corner']}, not {c}")
        out = Path(a.out)
        out.mkdir(parents=True, exist_ok=True)
        write_ibs(runs, names, out)
        write_ami(runs, names, out)
        write_testcfg(runs, names, out, Path(dirs["tt"]) / "model" / "params.txt")
    except (GenError, characterise.FitError, meas.MeasureError, ValueError, OSError) as err:
        print(f"gen_ibis: {err}", file=sys.stderr)
        return 1
    print(f"gen_ibis: wrote {out}/jiroa.ibs, jiroa_tx.ami, jiroa_rx.ami, testcfg/")
    return 0


if __name__ == "__main__":
    sys.exit(main())
