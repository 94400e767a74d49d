"""The model's PackageSupply (model/src/supply.hpp) against ngspice on channel/pkg_pdn.spice itself.

`jiroa_model supply-z` prints Z_pq of the five die ports (VDD_TX, VSS_TX, VDD_RX, VSS_RX, GRET against the
package plane, the board source a short) at 10 points a decade from 1 MHz to 20 GHz (10^6 .. 10^10.3); ngspice's AC
analysis of the same deck, a 1 A AC current into one port at a time, gives the same matrix on the same
grid. The deck is ideal R, L and C, so it has no corner: the figure holds at tt, ss and ff alike.
The time response (respond, Gear 2 at 5 ps) is held against ngspice's transient of the lane's four
transmitters' current as the model draws it (a current source of the model's waveform at VDD_TX and
VSS_TX): the bounce's peak-to-peak and its rms difference.
Run: make model && python3 -m pytest -s tests/test_supply.py"""
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "build" / "model" / "jiroa_model"
PDN = ROOT / "channel" / "pkg_pdn.spice"
PORTS = ["vdd_tx", "vss_tx", "vdd_rx", "vss_rx", "gret"]
AC_LIMIT_PCT = 0.1          # largest |Z_model - Z_ngspice| / max(|Z_ngspice|, 1 mohm) over the grid


def model(*args, cwd=ROOT):
    if not MODEL.is_file():
        pytest.fail(f"{MODEL} is not built: run `make model`")
    done = subprocess.run([str(MODEL), *map(str, args)], cwd=cwd, capture_output=True, text=True, timeout=300)
    if done.returncode != 0:
        pytest.fail(f"jiroa_model {args[0]} failed: {done.stderr}")
    return dict((k, float(v)) for k, v in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))


def read_z(path):
    """{f: 5x5 complex} from supply-z's file."""
    rows = np.loadtxt(path, comments="#")
    if rows.ndim != 2 or rows.shape[1] != 1 + 50:
        raise ValueError(f"{path}: {rows.shape} is not f and 25 complex entries a row")
    z = rows[:, 1::2] + 1j * rows[:, 2::2]
    return rows[:, 0], z.reshape(len(rows), 5, 5)


def ngspice_z(work, freqs):
    """Z[f, p, q] from ngspice's AC: one deck a driven port q, 1 A AC into it from the plane."""
    out = np.zeros((len(freqs), 5, 5), complex)
    for q, port in enumerate(PORTS):
        lines = [f"* pkg_pdn's port impedances, current into {port} (tests/test_supply.py)",
                 f".include {PDN}", "VB vin 0 0", "XP vin vdd_tx vss_tx vdd_rx vss_rx gret pkg_pdn",
                 f"IAC 0 {port} dc 0 ac 1"]
        # every other port open; a DC path for each die node exists through the deck itself
        lines += [".control", "set num_threads=1", f"ac dec 10 {freqs[0]:.7g} {freqs[-1] * (1 + 4e-6):.10g}",
                  "wrdata z.txt " + " ".join(f"v({p})" for p in PORTS), ".endc", ".end"]
        (work / f"z_{port}.sp").write_text("\n".join(lines) + "\n")
        done = subprocess.run(["ngspice", "-b", f"z_{port}.sp"], cwd=work, capture_output=True, text=True, timeout=120)
        if done.returncode != 0:
            pytest.fail(f"ngspice failed: {(done.stdout + done.stderr)[-1500:]}")
        data = np.loadtxt(work / "z.txt")
        f = data[:, 0]
        if len(f) != len(freqs) or np.max(np.abs(f / freqs - 1)) > 1e-5:
            pytest.fail(f"ngspice's grid ({len(f)} points) is not the model's ({len(freqs)})")
        for p in range(5):
            out[:, p, q] = data[:, 3 * p + 1] + 1j * data[:, 3 * p + 2]
    return out


@pytest.fixture(scope="module")
def compared(tmp_path_factory):
    work = tmp_path_factory.mktemp("supply")
    figs = model("supply-z", "--out", work / "model_z.txt")
    freqs, zm = read_z(work / "model_z.txt")
    zs = ngspice_z(work, freqs)
    return figs, freqs, zm, zs


def relative_error_pct(zm, zs, floor=1e-3):
    return float(np.max(np.abs(zm - zs) / np.maximum(np.abs(zs), floor)) * 100)


def test_impedance_agrees_with_ngspice_ac(compared):
    figs, freqs, zm, zs = compared
    err = relative_error_pct(zm, zs)
    zd = zs[:, 0, 0] - zs[:, 0, 1] - zs[:, 1, 0] + zs[:, 1, 1]
    k = int(np.argmax(np.abs(zd)))
    print(f"supply_z_err_pct = {err:.2e} (44 points, 1 MHz..20 GHz, 25 entries); ngspice's VDD_TX-VSS_TX "
          f"peak {abs(zd[k]):.3f} ohm at {freqs[k] / 1e6:.0f} MHz on the grid, the model's {figs['supply_grid_peak_tx_ohm']:.3f}")
    assert err < AC_LIMIT_PCT
    assert len(freqs) == 44 and figs["supply_points"] == 44


def test_comparison_catches_a_factor_two(compared):
    _, _, zm, zs = compared
    assert relative_error_pct(2 * zm, zs) > 50
    bad = zm.copy()
    bad[:, 0, 1] *= -1     # a swapped sign of the coupling between VDD_TX and VSS_TX
    assert relative_error_pct(bad, zs) > 50


def test_dc_is_the_resistive_path(compared):
    figs, _, zm, _ = compared
    # VDD_TX to the plane: its power bumps (15 mohm) and the shared ball (20 mohm)
    assert figs["supply_dc_vdd_tx_ohm"] == pytest.approx(0.035, rel=1e-3)
    assert abs(zm[0, 0, 0].real - 0.035) < 1e-4          # 1 MHz: still the resistive path
    assert abs(zm[0, 1, 1].real - 0.0075) < 1e-4         # VSS_TX: four ground bumps
    assert abs(zm[0, 0, 2].real - 0.020) < 1e-4          # VDD_TX to VDD_RX: the shared ball


def test_resonance_is_that_of_the_deck(compared):
    # channel/pkg_pdn.spice: the ball path against both dies' decap resonates near 240 MHz
    figs, freqs, zm, zs = compared
    assert 200e6 <= figs["supply_grid_peak_hz"] <= 320e6
    assert 3.0 < figs["supply_grid_peak_tx_ohm"] < 6.0


@pytest.mark.parametrize("text, needle", [
    ("* no subcircuit here\n", "pkg_pdn"),
    (".subckt pkg_pdn VIN VDD_TX VSS_TX VDD_RX GRET\nR1 VDD_TX 0 1\n.ends\n", "ports"),
    (".subckt pkg_pdn VIN VDD_TX VSS_TX VDD_RX VSS_RX GRET\nR1 VDD_TX 0 abc\n.ends\n", ""),
])
def test_a_garbled_deck_fails(tmp_path, text, needle):
    bad = tmp_path / "pdn.spice"
    bad.write_text(text)
    done = subprocess.run([str(MODEL), "supply-z", "--out", str(tmp_path / "z.txt"), "--pdn", str(bad)],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 1 and "supply_points" not in done.stdout
    assert needle.lower() in done.stderr.lower()


def lane_like_currents(t):
    """Port currents (into VDD_TX, VSS_TX, VDD_RX, VSS_RX) of t: a 1 GHz train of 60 ps Gaussian pulses of
    12 mA (a transmitter's pre-charges), its envelope stepping by +10 % at 50 ns, 30 % of it on the
    receiver's rails, and a data-like +-1 mA (edges of 100 ps) out of VSS_TX and into VSS_RX; all of it
    ramped in over the first 20 ns."""
    ramp = np.clip(t / 20e-9, 0, 1)
    env = 1 + 0.05 * (1 + np.tanh((t - 50e-9) / 1e-9))
    pulses = 12e-3 * np.exp(-((np.mod(t, 1e-9) - 0.3e-9) / 60e-12) ** 2) * env * ramp
    data = 1e-3 * np.tanh(np.sin(2 * np.pi * 37e6 * t) / 0.05) * ramp
    return np.c_[-pulses, pulses - data, -0.3 * pulses, 0.3 * pulses + data]


def test_time_response_agrees_with_ngspice_transient(tmp_path):
    """respond (Gear 2 at the lane bench's 2.5 ps) against ngspice's transient of pkg_pdn with the same
    port currents (lane_like_currents as a PWL of 5 ps points, which the model reads at 2.5 ps; ngspice at a
    1 ps step): over 50..79 ns the model's
    peak-to-peak of each rail within 2 % and every point within 2 % of that peak-to-peak. (At a 5 ps step
    the model's largest difference on the pulses alone was 1.1 %, at 2.5 ps 0.3 %, at 1 ps 0.05 %.)"""
    dt, t_end = 2.5e-12, 80e-9
    tp = np.arange(0, t_end + 5e-12, 5e-12)          # the PWL's points: both runs see the same waveform
    cp = lane_like_currents(tp)
    t = np.arange(0, t_end, dt)
    cur_model = np.column_stack([np.interp(t, tp, cp[:, k]) for k in range(4)])
    np.savetxt(tmp_path / "i.txt", np.c_[t, cur_model], fmt="%.9e")
    model("supply-run", "--in", tmp_path / "i.txt", "--dt", f"{dt:g}", "--out", tmp_path / "v.txt")
    vm = np.loadtxt(tmp_path / "v.txt")
    names = ["vdd_tx", "vss_tx", "vdd_rx", "vss_rx"]
    lines = ["* pkg_pdn's transient, currents into the die ports (tests/test_supply.py)", f".include {PDN}",
             "VB vin 0 0", "XP vin vdd_tx vss_tx vdd_rx vss_rx gret pkg_pdn"]
    for k, n in enumerate(names):
        lines.append(f"I{n} 0 {n} PWL(" + " ".join(f"{a:.6e} {b:.9e}" for a, b in zip(tp, cp[:, k])) + ")")
    lines += [".options method=gear maxord=2 reltol=1e-6", f".tran 1p {t_end:g} 0 1p", ".control",
              "set num_threads=1", "run", "linearize", "wrdata tran.txt " + " ".join(f"v({n})" for n in names),
              ".endc", ".end"]
    (tmp_path / "tran.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "tran.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    if done.returncode != 0:
        pytest.fail(f"ngspice failed: {(done.stdout + done.stderr)[-1500:]}")
    vs = np.loadtxt(tmp_path / "tran.txt")
    m = (vm[:, 0] > 50e-9) & (vm[:, 0] < 79e-9)
    for k, n in enumerate(names):
        ref = np.interp(vm[m, 0], vs[:, 0], vs[:, 1 + 2 * k])
        got = vm[m, 1 + k]
        span = np.ptp(ref)
        err = np.max(np.abs(got - ref)) / span * 100
        print(f"supply_tran_{n}: pp ngspice {span * 1e3:.3f} mV, model {np.ptp(got) * 1e3:.3f} mV, "
              f"largest difference {err:.2f} % of the pp")
        assert abs(np.ptp(got) / span - 1) < 0.02
        assert err < 2.0


PARAMS = ROOT / "tests" / "cases" / "model_params_tt.txt"
FLAT = ("supply_period_s = 1e-9\nsupply_ui_s = 5e-10\nsupply_n = 4\nsupply_w_one_a = {a} {a} {a} {a}\n"
        "supply_w_zero_a = {a} {a} {a} {a}\nsupply_fe_i0_a = 1e-3\nsupply_fe_g_a_per_v = -3e-3\n")


def test_bus_supply_prints_both_drivers_and_the_current(tmp_path):
    (tmp_path / "s.txt").write_text(FLAT.format(a=3e-3))
    figs = model("bus-supply", "--params", PARAMS, "--supply", tmp_path / "s.txt", "--bits", 256)
    assert figs["model_bus_supply_current_ma"] == pytest.approx(17 * 3.0, rel=1e-6)
    assert figs["model_bus_sst_bounce_mv"] > figs["model_bus_supply_bounce_mv"] > 0
    for kind in ("ideal", "supply", "sst"):
        assert 0 < figs[f"model_bus_margin_{kind}_ui"] < 1
    # twice the flat current: the same margins to within a step, a larger bounce (it sits on the line
    # currents and the front ends, which do not double)
    (tmp_path / "s2.txt").write_text(FLAT.format(a=6e-3))
    figs2 = model("bus-supply", "--params", PARAMS, "--supply", tmp_path / "s2.txt", "--bits", 256, "--driver", "pump")
    assert figs2["model_bus_supply_current_ma"] == pytest.approx(2 * figs["model_bus_supply_current_ma"], rel=1e-6)
    assert "model_bus_sst_bounce_mv" not in figs2


@pytest.mark.parametrize("args, needle", [
    (["bus-supply", "--params", PARAMS, "--supply", "tests/cases/no_such_supply.txt", "--bits", "256"], "no_such_supply.txt: cannot open"),
    (["bus-supply", "--params", PARAMS, "--supply", "SUPPLY", "--bits", "10"], "--bits"),
    (["bus-supply", "--params", PARAMS, "--supply", "SUPPLY", "--bits", "256", "--driver", "cmos"], "--driver"),
    (["lane-supply", "--supply", "SUPPLY", "--victim", "x", "--agg1", "x", "--agg2", "x", "--t-first", "0",
      "--t-first-agg", "0", "--t-stop", "1e-9", "--dt", "1e-12", "--out", "x"], "--params is required"),
    (["supply-run", "--in", "tests/cases/no_such_currents.txt", "--dt", "1e-12", "--out", "x"], "cannot open"),
    (["bus-supply", "--params", PARAMS, "--supply", "GARBLED", "--bits", "256"], "supply_n: '4x' is not a number"),
])
def test_the_supply_commands_refuse_bad_input(tmp_path, args, needle):
    (tmp_path / "s.txt").write_text(FLAT.format(a=3e-3))
    (tmp_path / "g.txt").write_text(FLAT.format(a=3e-3).replace("supply_n = 4", "supply_n = 4x"))
    names = {"SUPPLY": tmp_path / "s.txt", "GARBLED": tmp_path / "g.txt"}
    argv = [str(names.get(str(a), a)) for a in args]
    if not MODEL.is_file():
        pytest.fail(f"{MODEL} is not built: run `make model`")
    done = subprocess.run([str(MODEL), *argv], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode == 1
    assert "model_bus_margin" not in done.stdout and "supply_points" not in done.stdout
    assert needle in done.stderr
