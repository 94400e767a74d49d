"""The model's Channel against ngspice: the pulse response of the very ladder of channel/pkg_channel.spice.

The model (build/model/jiroa_model channel) derives its pulse responses from the elements of
pkg_channel by a nodal solution per frequency and an inverse FFT. Here ngspice runs a transient of the
same subcircuit (a passive deck: no kit, no corner), terminated as the model terminates it: every
transmitter pad behind the driver's source impedance Zs = 1/(drv_f_hz drv_cs_f) + drv_rsw_ohm, every
receiver pad loaded by fe_rin_ohm || fe_cin_f, all from the hand-written parameter case. One drive of
1 V EMF (drv_width_s between its 50 % points) with the driver's linear edges (10-90 % = drv_edge_s at
its start, drv_edge_end_s at its end) enters the victim of one copy of the channel,
and the aggressor A1 and the clock line of a second copy. Compared: the through response (RV), the far-
end crosstalk at the victim's receiver from A1 (RV), the near-end crosstalk at the victim's own pad
from A1 (TV) and the clock line (RCK), over 12 ns at a 1 ps step.
Run: make model && python3 -m pytest -s tests/test_model_channel.py"""
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import meas  # noqa: E402

MODEL = ROOT / "build" / "model" / "jiroa_model"
PARAMS = ROOT / "tests" / "cases" / "model_params_tt.txt"
CHANNEL = ROOT / "channel" / "pkg_channel.spice"
T_PULSE = 1e-9          # the pulse's leading 50 % point in the deck
T_STOP = 12e-9


def param(name):
    m = re.search(rf"(?m)^{name}\s*=\s*(\S+)", PARAMS.read_text())
    return float(m.group(1))


def deck(zs, rin, cin, width, edge, edge_end):
    ramp, ramp_end = edge / 0.8, edge_end / 0.8
    pwl = (f"PWL(0 0 {T_PULSE - ramp / 2:.6e} 0 {T_PULSE + ramp / 2:.6e} 1 "
           f"{T_PULSE + width - ramp_end / 2:.6e} 1 {T_PULSE + width + ramp_end / 2:.6e} 0)")
    lines = ["* The model's Channel against ngspice: pulse responses of pkg_channel (tests/test_model_channel.py)",
             "* ---- include",
             f".include {CHANNEL}",
             "* ---- parameters (from tests/cases/model_params_tt.txt)",
             f".param zs={zs:.9g} rin={rin:.9g} cin={cin:.9g}",
             "* ---- sources: one drive of 1 V EMF, linear edges; copy 1 on the victim, copy 2 on A1 and the clock",
             f"VV1 ev1 0 {pwl}", f"VA2 ea2 0 {pwl}", f"VC2 ec2 0 {pwl}"]
    for c, driven in (("1", {"tv": "ev1"}), ("2", {"ta1": "ea2", "tck": "ec2"})):
        lines.append(f"* ---- DUT: copy {c} of the channel, its transmitter pads behind zs")
        lines.append(f"XCH{c} ta1_{c} tv_{c} ta2_{c} tck_{c} ra1_{c} rv_{c} ra2_{c} rck_{c} pkg_channel")
        for port in ("ta1", "tv", "ta2", "tck"):
            src = driven.get(port, "0")
            lines.append(f"RS{port}{c} {src} {port}_{c} {{zs}}")
        lines.append(f"* ---- loads: the front end's input at each receiver pad of copy {c}")
        for port in ("ra1", "rv", "ra2", "rck"):
            lines += [f"RL{port}{c} {port}_{c} 0 {{rin}}", f"CL{port}{c} {port}_{c} 0 {{cin}}"]
    lines += ["* ---- measures: written below",
              "* ---- control",
              f".tran 1p {T_STOP:.4e} 0 1p",
              ".control", "set num_threads=1", "run",
              "wrdata spice_pulse.txt v(rv_1) v(rv_2) v(tv_2) v(rck_2)", ".endc", ".end", ""]
    return "\n".join(lines)


@pytest.fixture(scope="module")
def compared(tmp_path_factory):
    if not MODEL.is_file():
        pytest.fail(f"{MODEL} is not built: run `make model`")
    work = tmp_path_factory.mktemp("model_channel")
    zs = 1 / (param("drv_f_hz") * param("drv_cs_f")) + param("drv_rsw_ohm")
    (work / "pulse.sp").write_text(deck(zs, param("fe_rin_ohm"), param("fe_cin_f"), param("drv_width_s"),
                                          param("drv_edge_s"), param("drv_edge_end_s")))
    done = subprocess.run(["ngspice", "-b", "pulse.sp"], cwd=work, capture_output=True, text=True, timeout=900)
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|ERROR|Fatal)\b", done.stdout + done.stderr):
        pytest.fail(f"ngspice failed: {(done.stdout + done.stderr)[-2000:]}")
    t, (thru, fext, nxt, clk) = meas.split_wrdata(meas.read_wrdata(work / "spice_pulse.txt", ncols=8))
    mod = subprocess.run([str(MODEL), "channel", "--params", str(PARAMS), "--out", str(work / "model.txt")],
                         cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert mod.returncode == 0, mod.stderr
    m = np.loadtxt(work / "model.txt")
    tm = m[:, 0] + T_PULSE
    spice = {"through": thru, "fext": fext, "next": nxt, "clock": clk}
    model = {name: np.interp(t, tm, m[:, col]) for name, col in (("through", 1), ("fext", 2), ("next", 3), ("clock", 4))}
    peak = np.max(np.abs(thru))
    out = {}
    for name in spice:
        err = np.max(np.abs(model[name] - spice[name]))
        out[name] = (err / peak * 100, err / np.max(np.abs(spice[name])) * 100)
        print(f"channel_{name}: max |model - ngspice| = {err * 1e6:.2f} uV = {out[name][0]:.3f} % of the through peak,"
              f" {out[name][1]:.2f} % of its own peak ({np.max(np.abs(spice[name])) * 1e3:.3f} mV)")
    return out, peak, t, spice, model


def test_through_pulse_agrees_with_ngspice(compared):
    out, peak, _, _, _ = compared
    assert 0.05 < peak < 0.07           # one UI of 1 V behind 723 ohm into 50 ohm: about 58 mV
    assert out["through"][0] < 0.1      # % of the peak (0.016 % when written)


def test_crosstalk_and_clock_agree_with_ngspice(compared):
    out, _, _, _, _ = compared
    assert out["clock"][0] < 0.1
    assert out["fext"][1] < 0.5 and out["fext"][0] < 0.02   # % of its own peak, and of the through peak
    assert out["next"][1] < 0.5 and out["next"][0] < 0.02


def test_comparison_would_catch_a_wrong_response(compared):
    """The same comparison against a through response scaled by 2 or of the wrong sign fails by far."""
    _, peak, _, spice, model = compared
    for wrong in (2 * model["through"], -model["through"]):
        assert np.max(np.abs(wrong - spice["through"])) / peak * 100 > 50
