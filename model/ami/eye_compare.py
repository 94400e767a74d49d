#!/usr/bin/env python3
"""The eye of the AMI libraries against the C++ model's, on the same package channel and parameters.

    python3 model/ami/eye_compare.py --params FILE [--bits 288] [--samples-per-ui 32] [--aperture]

Both sides carry the same PRBS7 victim (benches/jiroa_bench.py prbs7, D0 first) with the neighbours idle
(the AMI flow here has no aggressors), noiseless, and both eyes are measured by benches/meas.py `eye`.
- C++ model: `jiroa_model pad --agg1 idle --agg2 idle` (Driver, Channel, RxFrontEnd through the model's
  own FFT on its 1 ps grid), the front end's output v_fe, sampled every 1 ps.
- AMI: pyibis-ami loads build/model/ami/jiroa_tx.so and jiroa_rx.so headless (AMIModel,
  AMIModelInitializer; the parameters from the same file, model/ami/ami_ref.py); the channel impulse is
  `jiroa_model impulse` at the sample interval (per volt of source EMF, times 2 drv_vs_v: a unit of
  stimulus is the driver's full swing, model/ami/README.md); the transmitter's getWave on the NRZ
  stimulus (+-0.5), the convolution with the impulse, the receiver's AMI_Init on the impulse and its
  getWave on the channel's output.
The slicer's aperture is not in the C++ model's v_fe; without --aperture the receiver runs with
slc_aperture_width_s = 0 so that both sides are the same equations, with it the shipped receiver (the
eye through the aperture, which the slicer sees) is measured too.
Prints cpp_eye_height_v, cpp_eye_width_ui, ami_eye_height_v, ami_eye_width_ui, their differences in %
(relative to the C++ model's), ami_sample_phase_ui and, with --aperture, ami_ap_eye_height_v and
ami_ap_eye_width_ui. Exits 1 with a message on any failure.
"""
import argparse
import math
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model" / "ami"))
import ami_ref  # noqa: E402
import characterise  # noqa: E402
import meas  # noqa: E402
from jiroa_bench import T_FIRST_BIT, UI, prbs7  # noqa: E402

TOOL = ROOT / "build" / "model" / "jiroa_model"
AMI_DIR = ROOT / "build" / "model" / "ami"
IMPULSE_UI = 24          # impulse length: the pulse has fallen below 2e-4 of its peak 14 ns after launch


def run(argv):
    done = subprocess.run([str(a) for a in argv], capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"{Path(argv[0]).name} failed: {done.stderr.strip()}")
    return done.stdout


def cpp_eye(params, bits, folder):
    vic = folder / "victim.txt"
    vic.write_text(" ".join(str(b) for b in bits) + "\n")
    out = folder / "pad.txt"
    t_stop = T_FIRST_BIT + (len(bits) + 8) * UI
    run([TOOL, "pad", "--params", params, "--victim", vic, "--agg1", "idle", "--agg2", "idle",
         "--t-first", T_FIRST_BIT, "--t-stop", t_stop, "--dt", 1e-12, "--out", out])
    d = np.loadtxt(out)
    return meas.eye(d[:, 0], d[:, 2], UI, bits, T_FIRST_BIT, 8 * UI)


def ami_eye(pf, bits, spu, folder, aperture):
    from pyibisami.ami.model import AMIModel, AMIModelInitializer
    ts = UI / spu
    n_imp = int(math.ceil(IMPULSE_UI * spu))
    imp = folder / "impulse.txt"
    run([TOOL, "impulse", "--params", params_path, "--dt", ts, "--n", n_imp, "--out", imp])
    h = ami_ref.model_impulse(np.loadtxt(imp)[:, 1], ts, pf)
    # the NRZ stimulus sampled every ts (spu need not be whole): sample n carries bit floor(n ts / UI)
    n_x = int(math.floor(len(bits) * UI / ts))
    x = np.array(bits, dtype=float)[np.minimum(len(bits) - 1, np.floor(np.arange(n_x) * ts / UI).astype(int))] - 0.5
    tx_vals = ami_ref.tx_params(pf)
    rx_vals = ami_ref.rx_params(pf)
    if not aperture:
        rx_vals["slc_aperture_width_s"] = 0.0
    models = {}
    for root, vals in (("jiroa_tx", tx_vals), ("jiroa_rx", rx_vals)):
        m = AMIModel(str(AMI_DIR / f"{root}.so"))
        init = AMIModelInitializer({"root_name": root, **vals})
        init.channel_response = list(h)
        init.bit_time = UI
        init.sample_interval = ts
        m.initialize(init)
        if '"ok"' not in m.ami_params_out:
            raise RuntimeError(f"{root} AMI_Init: {m.msg}")
        models[root] = m
    # one getWave call each (pyibis-ami's clock times are right only then); its block is whole UIs of
    # int(UI / ts) samples, so a fractional spu is given the whole wave by a large bits_per_call
    bpc = int(math.ceil(x.size / max(1, int(UI / ts)))) + 1
    wt, _, pout = models["jiroa_tx"].getWave(x, bits_per_call=bpc)
    if '"ok"' not in pout[-1]:
        raise RuntimeError(f"jiroa_tx getWave: {pout[-1]}")
    pad = np.convolve(wt, h * ts)[: wt.size]
    wr, clocks, pout = models["jiroa_rx"].getWave(pad, bits_per_call=bpc)
    if '"ok"' not in pout[-1]:
        raise RuntimeError(f"jiroa_rx getWave: {pout[-1]}")
    phase = float(pout[-1].split("sample_phase_ui")[1].strip(" )"))
    t = np.arange(wr.size) * ts
    return meas.eye(t, wr, UI, bits, 0.0, 8 * UI), phase, clocks


params_path = None


def main(argv=None):
    global params_path
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--params", required=True)
    ap.add_argument("--bits", type=int, default=288)
    ap.add_argument("--samples-per-ui", type=float, default=32.0)
    ap.add_argument("--aperture", action="store_true")
    a = ap.parse_args(argv)
    params_path = a.params
    try:
        pf = characterise.read_params(Path(a.params).read_text())
        bits = prbs7(a.bits)
        with tempfile.TemporaryDirectory() as tmp:
            folder = Path(tmp)
            ce = cpp_eye(a.params, bits, folder)
            ae, phase, clocks = ami_eye(pf, bits, a.samples_per_ui, folder, aperture=False)
            print(f"corner = {pf['corner']}")
            print(f"cpp_eye_height_v = {ce.height_v:.6g}")
            print(f"cpp_eye_width_ui = {ce.width_ui:.6g}")
            print(f"ami_eye_height_v = {ae.height_v:.6g}")
            print(f"ami_eye_width_ui = {ae.width_ui:.6g}")
            print(f"eye_height_diff_pct = {100 * (ae.height_v - ce.height_v) / ce.height_v:.4g}")
            print(f"eye_width_diff_pct = {100 * (ae.width_ui - ce.width_ui) / ce.width_ui:.4g}")
            print(f"ami_sample_phase_ui = {phase:.6g}")
            print(f"ami_best_delay_mod_ui = {(ae.best_delay_s % UI) / UI:.6g}")
            steps = np.diff(clocks[clocks > 0])
            print(f"ami_clock_count = {clocks.size}")
            print(f"ami_clock_step_ui = {np.median(steps) / UI if steps.size else float('nan'):.6g}")
            if a.aperture:
                ape, phase_ap, _ = ami_eye(pf, bits, a.samples_per_ui, folder, aperture=True)
                print(f"ami_ap_eye_height_v = {ape.height_v:.6g}")
                print(f"ami_ap_eye_width_ui = {ape.width_ui:.6g}")
                print(f"ami_ap_sample_phase_ui = {phase_ap:.6g}")
    except (RuntimeError, OSError, characterise.FitError, meas.MeasureError) as err:
        print(f"eye_compare: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
