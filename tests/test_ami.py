"""The IBIS-AMI kit (model/ami/): both libraries loaded headless by pyibis-ami, the eye through them
against the C++ model's on the package channel, the IBIS file parsed, its [AMI Test Configuration]
blocks run by check-ami, a fuzz run of malformed input, the libraries' portability (no GLIBC import
above 2.28, the same answers under a decimal-comma locale) and their handles' life (model/ami/README.md).
Run: make ami && python3 -m pytest -s tests/test_ami.py"""
import ctypes
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model" / "ami"))
import ami_ref  # noqa: E402
import characterise  # noqa: E402
import fuzz_ami  # noqa: E402

from pyibisami.ami.configurator import AMIParamConfigurator  # noqa: E402
from pyibisami.ami.model import AMIModel, AMIModelInitializer  # noqa: E402
from pyibisami.ibis.file import IBISModel  # noqa: E402

KIT = ROOT / "build" / "model" / "ami"
TOOL = ROOT / "build" / "model" / "jiroa_model"
PARAMS = ROOT / "tests" / "cases" / "model_params_tt.txt"
UI = 500e-12
FUZZ_CASES = 800          # recorded in model/ami/README.md
FUZZ_SEED = 1
EYE_TOL_PCT = 5.0


def figures(text):
    return {k: float(v) for k, v in re.findall(r"(?m)^(\w+) = (\S+)$", text) if k != "corner"}


def eye_compare(params, *extra):
    done = subprocess.run([sys.executable, str(ROOT / "model" / "ami" / "eye_compare.py"), "--params", str(params), *extra],
                          capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stderr
    return figures(done.stdout)


def gap_case(tmp_path):
    """The hand-written tt case with a hand-over gap and an asymmetry (its own width is one UI)."""
    text = PARAMS.read_text()
    for key, value in (("drv_width_s", "4.0e-10"), ("drv_asym_v", "0.03"), ("drv_edge_end_s", "4e-11")):
        text, n = re.subn(rf"(?m)^{key}\s*=\s*\S+", f"{key} = {value}", text)
        assert n == 1
    path = tmp_path / "gap.txt"
    path.write_text(text)
    return path


def load(root, values, h, ts, ui=UI):
    m = AMIModel(str(KIT / f"{root}.so"))
    init = AMIModelInitializer({"root_name": root, **values})
    init.channel_response = list(h)
    init.bit_time = ui
    init.sample_interval = ts
    m.initialize(init)
    return m


# ---- the eye against the C++ model

@pytest.mark.parametrize("spu", ["32", "23.7"])
def test_eye_matches_cpp_model_handwritten(spu):
    f = eye_compare(PARAMS, "--samples-per-ui", spu)
    assert abs(f["eye_height_diff_pct"]) < EYE_TOL_PCT and abs(f["eye_width_diff_pct"]) < EYE_TOL_PCT, f
    assert f["cpp_eye_height_v"] > 0.1      # an open eye, not two closed ones that agree


def test_eye_matches_cpp_model_with_gap_and_asymmetry(tmp_path):
    f = eye_compare(gap_case(tmp_path), "--bits", "600")
    assert abs(f["eye_height_diff_pct"]) < EYE_TOL_PCT and abs(f["eye_width_diff_pct"]) < EYE_TOL_PCT, f
    # the gap and asymmetry move the eye by more than the comparison's own differences: it sees them
    full = eye_compare(PARAMS)
    moved = abs(f["cpp_eye_height_v"] - full["cpp_eye_height_v"]) / full["cpp_eye_height_v"] * 100
    assert moved > abs(f["eye_height_diff_pct"]), (f, full)
    # the trained sampling phase lies where the measured eye is highest (within 0.1 UI), one clock a UI
    d = abs(f["ami_sample_phase_ui"] - f["ami_best_delay_mod_ui"])
    assert min(d, 1 - d) < 0.1, f
    assert f["ami_clock_count"] == 600 and f["ami_clock_step_ui"] == pytest.approx(1.0, abs=1e-6)


# ---- the libraries against their reference equations (model/ami/ami_ref.py), in blocks

def test_libraries_match_reference_in_blocks_and_are_reentrant():
    pf = characterise.read_params(gap_case_text())
    ts = UI / 20
    rng = np.random.default_rng(3)
    bits = rng.integers(0, 2, 200)
    x = np.repeat(bits - 0.5, 20)
    h = np.zeros(24 * 20)
    h[2] = 1 / ts
    txv, rxv = ami_ref.tx_params(pf), ami_ref.rx_params(pf)
    rxv2 = dict(rxv, fe_gain=2 * rxv["fe_gain"])
    tx = load("jiroa_tx", txv, h, ts)
    rx1 = load("jiroa_rx", rxv, h, ts)
    rx2 = load("jiroa_rx", rxv2, h, ts)      # a second instance, other parameters, calls interleaved
    assert np.allclose(rx1.initOut, ami_ref.rx_filter(h, ts, UI, rxv), rtol=1e-12, atol=1e-3)
    # blocks of 7 UI (140 samples): the state is kept between calls
    wt, _, _ = tx.getWave(x, bits_per_call=7)
    assert np.allclose(wt, ami_ref.tx_wave(x, ts, UI, txv), atol=1e-12)
    y1, y2 = [], []
    for k in range(0, x.size, 140):
        y1.append(rx1.getWave(wt[k:k + 140], bits_per_call=7)[0])
        y2.append(rx2.getWave(wt[k:k + 140], bits_per_call=7)[0])
    ref = ami_ref.rx_filter(wt, ts, UI, rxv)
    assert np.allclose(np.concatenate(y1), ref, atol=1e-12)
    assert np.allclose(np.concatenate(y2), 2 * ref, atol=1e-12)
    # the asymmetry: a one's drive is larger than a zero's by 2 drv_asym_v / (2 drv_vs_v) of the unit
    assert wt.max() == pytest.approx(0.5 + pf["drv_asym_v"] / (2 * pf["drv_vs_v"]), rel=1e-9)
    assert wt.min() == pytest.approx(-0.5 + pf["drv_asym_v"] / (2 * pf["drv_vs_v"]), rel=1e-9)


def gap_case_text():
    text = PARAMS.read_text()
    for key, value in (("drv_width_s", "4.0e-10"), ("drv_asym_v", "0.03"), ("drv_edge_end_s", "4e-11")):
        text = re.sub(rf"(?m)^{key}\s*=\s*\S+", f"{key} = {value}", text)
    return text


def test_transmitter_gap_returns_to_zero_between_equal_bits():
    # edges short enough that the source reaches 0 in the 100 ps gap (ramps of 62.5 and 50 ps)
    pf = characterise.read_params(re.sub(r"(?m)^drv_edge_s\s*=\s*\S+", "drv_edge_s = 5e-11", gap_case_text()))
    ts = UI / 50
    x = np.full(50 * 20, 0.5)                 # a run of ones
    tx = load("jiroa_tx", ami_ref.tx_params(pf), np.ones(10) / ts, ts)
    w, _, _ = tx.getWave(x, bits_per_call=20)
    mid = w[50 * 5: 50 * 15]
    assert mid.min() == pytest.approx(0.0, abs=1e-12)        # the gap: neither pump drives
    assert mid.max() == pytest.approx(0.5 + 0.03 / (2 * pf["drv_vs_v"]), rel=1e-9)
    # the mean of a long run is the level times drv_width_s / UI (Driver)
    assert mid.mean() == pytest.approx(mid.max() * 4.0e-10 / UI, rel=2e-2)


def test_errors_are_messages():
    ts = UI / 16
    h = np.zeros(64)
    h[0] = 1 / ts
    good = ami_ref.rx_params(characterise.read_params(PARAMS.read_text()))
    m = load("jiroa_rx", {**good, "fe_gain": -1.0}, h, ts)
    assert b"fe_gain" in m.msg and b"error" in m.msg and "error" in m.ami_params_out
    _, _, out = m.getWave(np.zeros(64), bits_per_call=4)
    assert "AMI_Init failed" in out[-1]
    m = load("jiroa_tx", dict(ami_ref.tx_params(characterise.read_params(PARAMS.read_text())), bogus=1.0), h, ts)
    assert b"'bogus' is not a parameter" in m.msg
    m = load("jiroa_rx", good, h, UI * 0.75)
    assert b"fewer than two samples a UI" in m.msg


# ---- the tool's impulse: known answers

def test_impulse_command(tmp_path):
    out = {}
    for ts in (10e-12, 25e-12):
        f = tmp_path / f"h{ts:g}.txt"
        done = subprocess.run([str(TOOL), "impulse", "--params", str(PARAMS), "--dt", str(ts), "--n", str(int(15e-9 / ts)),
                               "--out", str(f)], capture_output=True, text=True)
        assert done.returncode == 0, done.stderr
        fig = figures(done.stdout)
        h = np.loadtxt(f)
        out[ts] = (h, fig)
        # the step at its end is the DC divider (the channel's H(0)): Rin / (Zs + R + Rin), about 0.065
        assert h[:, 1].sum() * ts == pytest.approx(fig["dc_through"], rel=2e-3)
        assert 0.04 < fig["dc_through"] < 0.09
    # the step response is the same at both intervals (at 1 ns)
    s = {ts: np.cumsum(h[:, 1]) * ts for ts, (h, _) in out.items()}
    assert s[10e-12][99] == pytest.approx(s[25e-12][39], rel=1e-3)
    done = subprocess.run([str(TOOL), "impulse", "--params", str(PARAMS), "--dt", "0", "--n", "10", "--out", str(tmp_path / "x")],
                          capture_output=True, text=True)
    assert done.returncode == 1 and "--dt" in done.stderr


# ---- the IBIS file and the .ami files

def test_ibis_file_parses_and_names_the_kit():
    ibis = IBISModel(str(KIT / "jiroa.ibs"))
    models = ibis.model_dict["models"]
    assert set(models) == {"jiroa_tx", "jiroa_rx"}
    assert models["jiroa_tx"].executables[0][1] == ["jiroa_tx.so", "jiroa_tx.ami"]
    assert models["jiroa_rx"].executables[0][1] == ["jiroa_rx.so", "jiroa_rx.ami"]
    text = (KIT / "jiroa.ibs").read_text()
    assert "GENERATED by model/ami/gen_ibis.py" in text
    for c in ("tt", "ss", "ff"):      # each corner's run named, as a folder of that corner
        assert re.search(rf"(?m)^\|   {c}: \S+/{c}$", text), c
    # eleven rows each; a zero sinks current at 0 V (into the pin: positive), a one sources it
    pulldown = table(text, "jiroa_tx", "[Pulldown]")
    pullup = table(text, "jiroa_tx", "[Pullup]")
    assert len(pulldown) == 11 and len(pullup) == 11
    assert 0.5e-3 < pulldown[0.0][0] < 10e-3 and -10e-3 < pullup[0.0][0] < -0.5e-3
    gnd = table(text, "jiroa_rx", "[GND Clamp]")
    assert 40 < 0.9 / (gnd[0.9][0] - gnd[0.0][0]) < 70      # the 50 ohm termination


def table(text, model, keyword):
    """{voltage: [typ, min, max]} of a table of a model (None for NA)."""
    body = text.split(f"[Model]         {model}")[1].split(keyword + "\n")[1]
    rows = {}
    for line in body.splitlines():
        if line.startswith("["):
            break
        if line.startswith("|") or not line.strip():
            continue
        v, *i = line.split()
        rows[float(v)] = [None if x == "NA" else float(x) for x in i]
    return rows


def test_ami_files_give_the_corner_values():
    for root, keys in (("jiroa_tx", ami_ref.TX_KEYS), ("jiroa_rx", ami_ref.RX_KEYS)):
        cfg = AMIParamConfigurator((KIT / f"{root}.ami").read_text())
        assert not cfg.ami_parsing_errors, cfg.ami_parsing_errors
        typ = dict(cfg.input_ami_params)
        cfg.sim_corner = "min"
        slow = dict(cfg.input_ami_params)
        for k in keys:
            assert k in typ and k in slow
        assert typ["root_name"] == root
        info = cfg.info_ami_params
        assert info["GetWave_Exists"].pvalue is True
        # the library accepts what the configurator sends
        h = np.zeros(128)
        h[0] = 32 / UI
        m = AMIModel(str(KIT / f"{root}.so"))
        init = AMIModelInitializer(cfg.input_ami_params, info_params=cfg.info_ami_params)
        init.channel_response = list(h)
        init.bit_time = UI
        init.sample_interval = UI / 32
        m.initialize(init)
        assert '"ok"' in m.ami_params_out, m.msg
    rx = AMIParamConfigurator((KIT / "jiroa_rx.ami").read_text()).info_ami_params
    for name in ("Rx_Noise", "Rx_Rj", "Rx_Receiver_Sensitivity"):
        assert name in rx


CHECK_AMI = Path(sys.executable).parent / "check-ami"   # pyibis-ami's console script, beside this Python


def run_check_ami(ibs, model):
    assert CHECK_AMI.is_file(), f"{CHECK_AMI}: pyibis-ami's check-ami is not installed (make pydeps)"
    return subprocess.run([str(CHECK_AMI), "-m", model, "--tol-ir", "1", "--tol-wave", "1e-9", str(ibs)],
                          capture_output=True, text=True, timeout=300)


@pytest.mark.parametrize("model", ["jiroa_tx", "jiroa_rx"])
def test_check_ami_runs_the_test_configurations(model):
    done = run_check_ami(KIT / "jiroa.ibs", model)
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout.count(": PASS") >= 1 and "FAIL" not in done.stdout


def test_check_ami_fails_on_a_wrong_golden(tmp_path):
    kit = tmp_path / "kit"
    shutil.copytree(KIT, kit)
    g = kit / "testcfg" / "rx_golden_wave.txt"
    lines = g.read_text().splitlines()
    k = next(i for i, line in enumerate(lines) if not line.startswith("#")) + 300
    lines[k] = f"{float(lines[k]) * 2 + 1e-3:.12e}"
    g.write_text("\n".join(lines) + "\n")
    done = run_check_ami(kit / "jiroa.ibs", "jiroa_rx")
    assert done.returncode == 1 and "FAIL" in done.stdout


# ---- fuzz

def test_fuzz_every_case_gets_a_message_and_none_crashes(comma_locale):
    locpath, name = comma_locale
    done = subprocess.run([sys.executable, str(ROOT / "model" / "ami" / "fuzz_ami.py"), "--cases", str(FUZZ_CASES),
                           "--seed", str(FUZZ_SEED), "--locale", name], capture_output=True, text=True, timeout=600,
                          env=dict(os.environ, LOCPATH=locpath))
    assert done.returncode == 0, done.stdout[-3000:] + done.stderr[-3000:]
    f = figures(done.stdout)
    assert f["fuzz_cases"] == FUZZ_CASES and f["fuzz_failures"] == 0
    assert f["fuzz_defect_cases"] > FUZZ_CASES / 3
    assert f["fuzz_locale_cases"] > FUZZ_CASES / 4       # about half, drawn, also ran under the comma locale
    readme = (ROOT / "model" / "ami" / "README.md").read_text()
    assert f"{FUZZ_CASES} cases" in readme and f"seed {FUZZ_SEED}" in readme


# ---- the generator's measurements: known answers, missing input

def drive_params():
    return {"drv_delay_s": 200e-12, "drv_width_s": 400e-12, "drv_edge_s": 80e-12, "drv_edge_end_s": 40e-12}


def test_flat_mean_reads_the_drive_not_the_gap():
    import gen_ibis
    p = drive_params()
    t = np.arange(0, 13e-9, 1e-12)
    edges = gen_ibis.IV_ONE_EDGES
    i = np.zeros_like(t)
    for e in edges:                       # 2 mA on each drive's flat part, -5 mA in the gaps
        a, b = e + p["drv_delay_s"], e + p["drv_delay_s"] + p["drv_width_s"]
        i[(t >= a - 60e-12) & (t <= b + 30e-12)] = 2e-3
    i[i == 0] = -5e-3
    assert gen_ibis.flat_mean(t, i, edges, p) == pytest.approx(2e-3, rel=1e-9)
    bad = dict(p, drv_width_s=60e-12)     # no flat part between the edges: refused
    with pytest.raises(gen_ibis.GenError):
        gen_ibis.flat_mean(t, i, edges, bad)


def crossing(t, v, level):
    """The time at which the monotonic ramp part of v passes LEVEL."""
    inside = (v > min(v[0], v[-1]) + 1e-9) & (v < max(v[0], v[-1]) - 1e-9)
    tt, vv = t[inside], v[inside]
    return float(np.interp(level, vv, tt) if vv[-1] > vv[0] else np.interp(level, vv[::-1], tt[::-1]))


def test_edge_wave_is_the_buffers_ramp_between_the_levels():
    import gen_ibis
    p = dict(drive_params(), drv_edge_s=80e-12, drv_edge_end_s=200e-12)      # the start the faster: 100 ps
    t = np.arange(0, 500e-12, 0.5e-12)
    v = gen_ibis.edge_wave(t, p, -0.19, 0.17)
    assert v[0] == pytest.approx(-0.19) and v[-1] == pytest.approx(0.17)
    # its middle at drv_delay_s (200 ps), 100 ps from 0 to 100 %: 20-80 % in 60 ps
    assert crossing(t, v, -0.01) == pytest.approx(200e-12, abs=1e-15)
    assert crossing(t, v, -0.19 + 0.8 * 0.36) - crossing(t, v, -0.19 + 0.2 * 0.36) == pytest.approx(60e-12, rel=1e-6)
    # the end the faster (40 ps 10-90 %: a ramp of 50 ps): the buffer draws the end's edge, falling here
    w = gen_ibis.edge_wave(t, dict(p, drv_edge_end_s=40e-12), 0.17, -0.19)
    assert w[0] == pytest.approx(0.17) and w[-1] == pytest.approx(-0.19)
    assert crossing(t, w, -0.19 + 0.2 * 0.36) - crossing(t, w, -0.19 + 0.8 * 0.36) == pytest.approx(30e-12, rel=1e-6)


def test_fixture_level_known_answers():
    import gen_ibis
    # a linear Thevenin drive (E = 1 V behind 450 ohm) into 50 ohm: 0.1 V; into 100 ohm: 1/5.5 V
    drive = lambda v: (v - 1.0) / 450.0      # noqa: E731  current into the pin
    none = lambda v: 0.0                     # noqa: E731
    assert gen_ibis.fixture_level(drive, none, 50.0) == pytest.approx(0.1, abs=1e-8)
    assert gen_ibis.fixture_level(drive, none, 100.0) == pytest.approx(100 / 550, abs=1e-8)
    # a clamp that sinks 1 mA more at the pin moves the level down by 1 mA into 50 || 450 ohm (45 ohm)
    assert gen_ibis.fixture_level(drive, lambda v: 1e-3, 50.0) == pytest.approx(0.1 - 0.045, abs=1e-8)
    # a zero's drive (E = -1 V): the sign follows
    assert gen_ibis.fixture_level(lambda v: (v + 1.0) / 450.0, none, 50.0) == pytest.approx(-0.1, abs=1e-8)
    with pytest.raises(gen_ibis.GenError):       # no crossing within +-0.9 V (a drive of 10 V)
        gen_ibis.fixture_level(lambda v: (v - 10.0) / 10.0, none, 50.0)


def test_table_current_interpolates_its_own_rows_and_refuses_beyond():
    import gen_ibis
    grid = [-1.8, -0.9, 0.0, 0.9, 1.8]
    col = [None, -1e-3, 0.0, 2e-3, None]
    assert gen_ibis.table_current(grid, col, 0.45) == pytest.approx(1e-3)
    assert gen_ibis.table_current(grid, col, -0.45) == pytest.approx(-0.5e-3)
    with pytest.raises(gen_ibis.GenError):
        gen_ibis.table_current(grid, col, 1.0)      # beyond the last value (NA above)
    with pytest.raises(gen_ibis.GenError):
        gen_ibis.table_current(grid, [None, None, 1.0, None, None], 0.0)


def test_run_readers_known_answers_and_garbled():
    import gen_ibis
    assert gen_ibis.header_temperature("* ss\n.param vdd=1.71\n.temp 110\n") == 110.0
    for bad in ("* no temp\n", ".temp 25\n.temp 110\n"):
        with pytest.raises(gen_ibis.GenError):
            gen_ibis.header_temperature(bad)
    log = "fe_gain = 5.1\ntx_swing_mvpp = 202.8\ntx_far_one_mv = 129.3\n"
    assert gen_ibis.logged_figure(log, "tx_swing_mvpp") == 202.8
    for bad in ("tx_far_one_mv = 1\n", "tx_swing_mvpp = 1\ntx_swing_mvpp = 2\n", "tx_swing_mvpp = nan\n",
                "tx_swing_mvpp = abc\n"):
        with pytest.raises(gen_ibis.GenError):
            gen_ibis.logged_figure(bad, "tx_swing_mvpp")
    # the buffer's asymmetry: levels -0.19 / +0.17 into 50 ohm give (0.17 - 0.19) / (2 x 0.36)
    assert gen_ibis.asymmetry((-0.19, 0.17)) == pytest.approx(-0.02 / 0.72)
    assert gen_ibis.asymmetry((-0.17, 0.19)) == pytest.approx(+0.02 / 0.72)


def test_generator_fails_on_a_missing_run(tmp_path):
    run = tmp_path / "tt" / "model"
    run.mkdir(parents=True)
    (run / "params.txt").write_text(PARAMS.read_text())
    args = [sys.executable, str(ROOT / "model" / "ami" / "gen_ibis.py"), "--out", str(tmp_path / "out")]
    args += [f"--run={c}={tmp_path / c}" for c in ("tt", "ss", "ff")]
    done = subprocess.run(args, capture_output=True, text=True)
    assert done.returncode == 1 and "missing" in done.stderr
    assert not (tmp_path / "out" / "jiroa.ibs").exists()


def test_fuzz_fails_without_a_decimal_comma_locale(comma_locale):
    locpath, _ = comma_locale
    for name in ("C", "xx_NONE.UTF-8"):      # no comma / not loadable: the run fails, it is never a pass
        done = subprocess.run([sys.executable, str(ROOT / "model" / "ami" / "fuzz_ami.py"), "--cases", "4", "--locale", name],
                              capture_output=True, text=True, timeout=120, env=dict(os.environ, LOCPATH=locpath))
        assert done.returncode == 1 and name in done.stderr, (name, done.stdout, done.stderr)


# ---- portability: the C library versions the libraries need

GLIBC_MAX = (2, 28)
SO = [KIT / "jiroa_tx.so", KIT / "jiroa_rx.so"]


def glibc_version(text):
    """'GLIBC_2.28' -> (2, 28); anything that is not GLIBC_ and dotted decimal numbers is an error."""
    m = re.fullmatch(r"GLIBC_([0-9]+(?:\.[0-9]+)+)", text)
    if not m:
        raise ValueError(f"not a GLIBC version: {text!r}")
    return tuple(int(x) for x in m.group(1).split("."))


def glibc_needs(objdump_t):
    """{symbol: version} of every GLIBC_ version in `objdump -T` output (a garbled one raises)."""
    needs = {}
    for line in objdump_t.splitlines():
        tok = re.search(r"\(?(GLIBC_\S*?)\)?\s+(\S+)$", line)
        if tok:
            needs[tok.group(2)] = glibc_version(tok.group(1))
    return needs


def run_objdump(flag, path):
    objdump = shutil.which("objdump")
    assert objdump, "objdump is not installed (binutils): the GLIBC check cannot run"
    assert path.is_file(), f"{path} is missing (make ami)"
    done = subprocess.run([objdump, flag, str(path)], capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    return done.stdout


def test_glibc_version_comparison_known_answers():
    assert glibc_version("GLIBC_2.28") == (2, 28) and glibc_version("GLIBC_2.28") <= GLIBC_MAX
    assert glibc_version("GLIBC_2.2.5") <= GLIBC_MAX and glibc_version("GLIBC_2.3") < glibc_version("GLIBC_2.28")
    for newer in ("GLIBC_2.29", "GLIBC_2.30", "GLIBC_2.34", "GLIBC_2.36", "GLIBC_3.0"):
        assert glibc_version(newer) > GLIBC_MAX, newer
    for garbled in ("GLIBC_", "GLIBC_2", "GLIBC_2.x", "GLIBC_2.28a", "GLIBC 2.28", "GLIBC_PRIVATE"):
        with pytest.raises(ValueError):
            glibc_version(garbled)
    sample = ("0000000000000000      DF *UND*\t0000000000000000 (GLIBC_2.29) exp\n"
              "0000000000000000  w   DF *UND*\t0000000000000000 (GLIBC_2.34) pthread_once\n"
              "0000000000000000      DF *UND*\t0000000000000000 (GLIBC_2.2.5) free\n"
              "0000000000000000  w   D  *UND*\t0000000000000000  Base        __gmon_start__\n")
    assert glibc_needs(sample) == {"exp": (2, 29), "pthread_once": (2, 34), "free": (2, 2, 5)}
    with pytest.raises(ValueError):
        glibc_needs("0000000000000000      DF *UND*\t0000000000000000 (GLIBC_2.x) exp\n")


@pytest.mark.parametrize("path", SO, ids=lambda p: p.name)
def test_libraries_import_nothing_newer_than_glibc_2_28(path):
    needs = glibc_needs(run_objdump("-T", path))
    assert needs, f"objdump -T {path.name} shows no GLIBC_ version: the check has nothing to read"
    assert "malloc" in needs and "free" in needs      # it read the imports, not some other table
    newer = {k: ".".join(map(str, v)) for k, v in needs.items() if v > GLIBC_MAX}
    assert not newer, f"{path.name} imports symbols newer than GLIBC_2.28: {newer}"
    # what it exports: the three AMI functions only
    exported = {line.split()[-1] for line in run_objdump("-T", path).splitlines()
                if re.search(r"\s(DF|DO)\s+\.\w+\s", line) and "*UND*" not in line}
    assert exported == {"AMI_Init", "AMI_GetWave", "AMI_Close"}, exported
    needed = set(re.findall(r"(?m)^\s*NEEDED\s+(\S+)$", run_objdump("-p", path)))
    assert needed and needed <= {"libc.so.6", "libm.so.6", "libgcc_s.so.1", "ld-linux-x86-64.so.2"}, needed


# ---- the same answers under a decimal-comma locale

@pytest.fixture(scope="module")
def comma_locale(tmp_path_factory):
    """(LOCPATH, name) of de_DE.UTF-8, built here from the i18n sources (the `locales` package)."""
    localedef = shutil.which("localedef")
    assert localedef, "localedef is not installed (libc-bin): the locale tests cannot run"
    assert Path("/usr/share/i18n/locales/de_DE").is_file(), "/usr/share/i18n/locales/de_DE is missing (apt-get install locales)"
    folder = tmp_path_factory.mktemp("locale")
    done = subprocess.run([localedef, "-i", "de_DE", "-f", "UTF-8", str(folder / "de_DE.UTF-8")],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0 and (folder / "de_DE.UTF-8" / "LC_NUMERIC").is_file(), done.stdout + done.stderr
    return str(folder), "de_DE.UTF-8"


LOCALE_CHILD = r"""
import ctypes, json, locale, sys
sys.path.insert(0, sys.argv[3])
import fuzz_ami, ami_ref
from ctypes import byref, c_char_p, c_double, c_void_p
name, kit = sys.argv[1], sys.argv[2]
locale.setlocale(locale.LC_ALL, name)
res = {"decimal_point": locale.localeconv()["decimal_point"]}
UI, SPU = 500e-12, 16
ts = UI / SPU
for root in ("jiroa_tx", "jiroa_rx"):
    lib = fuzz_ami.load(kit + "/" + root + ".so")
    def init(params, ts=ts):
        h = (c_double * (24 * SPU))()
        h[3] = 1 / ts
        msg, out, hd = c_char_p(), c_char_p(), c_void_p()
        rc = lib.AMI_Init(h, 24 * SPU, 0, ts, UI, params.encode(), byref(out), byref(hd), byref(msg))
        return [rc, msg.value.decode(), out.value.decode(), bytes(h).hex()], hd
    good = ami_ref.params_string(root, fuzz_ami.VALID[root])
    r, hd = init(good)
    x = [0.5 if (k * 37 % 11) > 4 else -0.5 for k in range(40) for _ in range(SPU)]
    w = (c_double * len(x))(*x)
    clocks = (c_double * 48)()
    out = c_char_p()
    rc = lib.AMI_GetWave(w, len(x), clocks, byref(out), hd)
    r += [rc, out.value.decode(), bytes(w).hex(), list(clocks)]
    lib.AMI_Close(hd)
    first = next(iter(fuzz_ami.VALID[root]))
    texts = {k: fuzz_ami.value_text(v) for k, v in fuzz_ami.VALID[root].items()}
    comma = fuzz_ami.tree(root, dict(texts, **{first: texts[first].replace(".", ",")}))
    for params, t in ((good, -1e-12), (comma, ts)):
        e, hd = init(params, t)
        lib.AMI_Close(hd)
        r.append(e[1])
    res[root] = r
print(json.dumps(res))
"""


def run_in_locale(name, locpath):
    done = subprocess.run([sys.executable, "-c", LOCALE_CHILD, name, str(KIT), str(ROOT / "model" / "ami")],
                          capture_output=True, text=True, timeout=120, env=dict(os.environ, LOCPATH=locpath))
    assert done.returncode == 0, done.stderr
    return json.loads(done.stdout)


def test_decimal_comma_locale_gives_the_same_answers(comma_locale):
    locpath, name = comma_locale
    de, c = run_in_locale(name, locpath), run_in_locale("C", locpath)
    assert de.pop("decimal_point") == ",", "the comma locale did not take: the comparison would prove nothing"
    assert c.pop("decimal_point") == "."
    assert de == c         # every string, impulse, wave and clock the libraries hand back, identical
    for root in ("jiroa_tx", "jiroa_rx"):
        rc, msg, out, _, gw_rc, gw_out, _, _, neg_ts, comma = de[root]
        assert rc == 1 and "ready" in msg and '"ok"' in out and gw_rc == 1 and '"ok"' in gw_out, de[root][:6]
        assert "sample_interval -1e-12 is not a positive finite time" in neg_ts      # the exponent kept
        first = next(iter(fuzz_ami.VALID[root]))
        assert "error" in comma and first in comma and "not a finite number" in comma   # 5,15 is no number
    rx_out = de["jiroa_rx"][5]
    assert re.search(r"\(sample_phase_ui [0-9]+\.[0-9]{6}\)", rx_out) and "," not in rx_out, rx_out
    assert re.search(r"latency [0-9.]+e-[0-9]+ s", de["jiroa_rx"][1]), de["jiroa_rx"][1]


# ---- values that are not plain decimal numbers

def init_tree(lib, root, tree, ts=UI / 16):
    h = (ctypes.c_double * 256)()
    h[3] = 1 / ts
    msg, out, hd = ctypes.c_char_p(), ctypes.c_char_p(), ctypes.c_void_p()
    rc = lib.AMI_Init(h, 256, 0, ts, UI, tree.encode() if isinstance(tree, str) else tree, ctypes.byref(out),
                      ctypes.byref(hd), ctypes.byref(msg))
    return rc, msg.value.decode(), out.value.decode(), hd


def step_response(lib, hd, n=2000):
    w = (ctypes.c_double * n)(*([1.0] * n))
    out = ctypes.c_char_p()
    rc = lib.AMI_GetWave(w, n, None, ctypes.byref(out), hd)
    assert rc == 1, out.value
    return np.array(w)


def test_values_must_be_plain_decimal_numbers():
    lib = fuzz_ami.load(KIT / "jiroa_rx.so")
    texts = {k: fuzz_ami.value_text(v) for k, v in fuzz_ami.VALID["jiroa_rx"].items()}
    texts["fe_gain"] = "5.15"
    # known answers: each spelling of 5.15 gives the same filter, whose step settles at fe_gain
    ref = None
    for good in ("5.15", ".515e1", "5150e-3", "5.15E0", "515e-2", "5.150"):
        rc, msg, out, hd = init_tree(lib, "jiroa_rx", fuzz_ami.tree("jiroa_rx", dict(texts, fe_gain=good)))
        assert rc == 1 and '"ok"' in out, (good, msg)
        y = step_response(lib, hd)
        assert lib.AMI_Close(hd) == 1
        assert y[-1] == pytest.approx(5.15, rel=1e-9), good
        ref = y if ref is None else ref
        assert np.array_equal(y, ref), good
    rc, msg, _, hd = init_tree(lib, "jiroa_rx", fuzz_ami.tree("jiroa_rx", texts).replace("(fe_gain 5.15)", "( fe_gain\t 5.15  )"))
    assert rc == 1 and "ready" in msg, msg          # spaces around a value are the tree's, not the value's
    lib.AMI_Close(hd)
    # refused, the parameter named: quoted (the tree reader strips the quotes), hex, '+', spaces, inf, nan ...
    for bad in ('"3.6"', '"5.15"', "0x1p+2", "0X1.4p2", "+5.15", '" 5.15"', '"5.15 "', '"5.15\t"', "inf", "-inf",
                "infinity", "nan", "NaN", "nan(1)", "5,15", "1e999", "1e", "1e+", ".", "-", "5.15.2", "--5", "5e1.5"):
        rc, msg, out, hd = init_tree(lib, "jiroa_rx", fuzz_ami.tree("jiroa_rx", dict(texts, fe_gain=bad)))
        assert rc == 0 and "error" in msg and "fe_gain" in msg and '"error' in out, (bad, msg)
        assert lib.AMI_Close(hd) == 1
    rc, msg, _, hd = init_tree(lib, "jiroa_rx", fuzz_ami.tree("jiroa_rx", dict(texts, rx_train_ui='"8"')))
    assert rc == 0 and "rx_train_ui" in msg and "quoted" in msg, msg
    lib.AMI_Close(hd)


# ---- the handles' life

def test_close_twice_getwave_after_close_and_null_handles_are_harmless():
    # in its own process: a double free aborts the process, which must fail this test, not the run
    done = subprocess.run([sys.executable, "-c", "import sys; sys.path.insert(0, sys.argv[1]); import test_ami; "
                           "test_ami.handles_life(); print('handles_life passed')", str(Path(__file__).resolve().parent)],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0 and "handles_life passed" in done.stdout, (done.returncode, done.stdout, done.stderr[-3000:])


def handles_life():
    libs = {root: fuzz_ami.load(KIT / f"{root}.so") for root in ("jiroa_tx", "jiroa_rx")}
    seen = set()
    for root, lib in libs.items():
        good = ami_ref.params_string(root, fuzz_ami.VALID[root])
        rc, _, _, hd = init_tree(lib, root, good)
        assert rc == 1 and hd.value not in seen
        seen.add(hd.value)
        assert len(step_response(lib, hd, 64)) == 64
        assert lib.AMI_Close(hd) == 1
        assert lib.AMI_Close(hd) == 0                       # a second Close: nothing done
        w = (ctypes.c_double * 64)(*([0.25] * 64))
        clocks = (ctypes.c_double * 16)(*([7.0] * 16))
        out = ctypes.c_char_p()
        assert lib.AMI_GetWave(w, 64, clocks, ctypes.byref(out), hd) == 0          # GetWave after Close
        status = out.value.decode()
        assert status.startswith(f"({root} (status \"error:") and "closed" in status, status
        assert list(w) == [0.25] * 64                       # the wave left as it was
        if root == "jiroa_rx":
            assert clocks[0] == -1
        assert lib.AMI_Close(None) == 0                     # AMI_Close(NULL)
        assert lib.AMI_GetWave(w, 64, clocks, ctypes.byref(out), None) == 0 and b"error" in out.value
        # a new instance gets a new handle (a closed one is never reused)
        rc, _, _, hd2 = init_tree(lib, root, good)
        assert rc == 1 and hd2.value not in seen
        seen.add(hd2.value)
        # a failed AMI_Init keeps a handle that GetWave answers with the error and Close frees once
        rc, msg, _, hd3 = init_tree(lib, root, good, ts=UI)
        assert rc == 0 and hd3.value
        assert lib.AMI_GetWave(w, 64, clocks, ctypes.byref(out), hd3) == 0 and b"AMI_Init failed" in out.value
        assert lib.AMI_Close(hd3) == 1 and lib.AMI_Close(hd3) == 0
        # garbled handles: never made here, or made by the other library
        out = ctypes.c_char_p()
        assert lib.AMI_GetWave(w, 64, clocks, ctypes.byref(out), ctypes.c_void_p(0x1234_5678_9abc)) == 0
        assert b"error" in out.value and lib.AMI_Close(ctypes.c_void_p(0x1234_5678_9abc)) == 0
        other = next(r for r in libs if r != root)
        rc, _, _, ho = init_tree(libs[other], other, ami_ref.params_string(other, fuzz_ami.VALID[other]))
        assert lib.AMI_GetWave(w, 64, clocks, ctypes.byref(out), ho) == 0 and b"error" in out.value
        assert lib.AMI_Close(ho) == 0 and libs[other].AMI_Close(ho) == 1
        assert len(step_response(lib, hd2, 64)) == 64 and lib.AMI_Close(hd2) == 1


# ---- the receiver's clock times in the block in which training ends

def rx_clocks(blocks_ui, values, spu=16, total_ui=40, nan_at=None):
    lib = fuzz_ami.load(KIT / "jiroa_rx.so")
    ts = UI / spu
    rc, msg, _, hd = init_tree(lib, "jiroa_rx", ami_ref.params_string("jiroa_rx", values), ts=ts)
    assert rc == 1, msg
    bits = np.random.default_rng(5).integers(0, 2, total_ui)
    x = np.repeat(bits - 0.5, spu)
    if nan_at is not None:
        x[nan_at] = np.nan
    clocks, statuses, k = [], [], 0
    for b in blocks_ui:
        n = b * spu
        w = (ctypes.c_double * n)(*x[k:k + n])
        c = (ctypes.c_double * (b + 8))()
        out = ctypes.c_char_p()
        lib.AMI_GetWave(w, n, c, ctypes.byref(out), hd)
        statuses.append(out.value.decode())
        clocks += list(c[: list(c).index(-1)])
        k += n
    lib.AMI_Close(hd)
    return np.array(clocks), statuses


def test_receiver_clocks_before_training_end_carry_the_middle_of_the_ui():
    values = dict(fuzz_ami.VALID["jiroa_rx"], rx_ignore_ui=3, rx_train_ui=5)    # training ends at UI 8
    clocks, statuses = rx_clocks([40], values)                                  # one call over UIs 0..39
    phase = float(re.search(r"sample_phase_ui ([0-9.]+)\)", statuses[-1]).group(1))
    assert abs(phase - 0.5) > 0.1, phase            # a trained phase that the test can tell from UI/2
    k = np.arange(40)
    expect = np.where(k < 8, k * UI + UI / 2, k * UI + phase * UI) - UI / 2
    assert clocks.size == 40
    assert np.allclose(clocks, expect, rtol=0, atol=1e-18), (clocks - expect) / UI
    # the same clocks when the wave comes in blocks, one of which ends training inside it
    blocks, _ = rx_clocks([3, 4, 7, 26], values)
    assert np.allclose(blocks, clocks, rtol=0, atol=1e-18)
    # garbled input: a NaN sample fails its block, whose clock list is then empty
    _, statuses = rx_clocks([3, 4, 7, 26], values, nan_at=5 * 16 + 3)
    assert "error" in statuses[1] and "wave[" in statuses[1] and '"ok"' in statuses[0]


# ---- the package team's recipe (model/ami/README.md), run as written: a Touchstone file of the package
#      channel, the impulse from the .ibs buffers, AMI_Init and GetWave; against the C++ model on the
#      runs that the kit was generated from (tests/cases/ami_kit_*.txt, gen_ibis.py)

README = ROOT / "model" / "ami" / "README.md"
RECIPE_BITS = 600              # PRBS7 (benches/jiroa_bench.py prbs7), as eye_compare.py's
RECIPE_EYE_TOL_PCT = 5.0       # the RX eye, height and width, against the C++ model's
RECIPE_SWING_TOL_PCT = 10.0    # the far-end swing against the corner's tx_swing (transistors)
SWING_BITS = [0] * 24 + [1] * 16 + [0] * 16 + [1] * 16 + [0] * 16 + [0] * 8   # tx_swing.cir's runs of 16
KIT_CORNERS = (("typ", "tt"), ("min", "ss"), ("max", "ff"))


def recipe_block():
    """The Python block that follows the README's recipe marker, as written."""
    found = re.search(r"<!-- recipe: [^>]*-->\s*```python\n(.*?)```", README.read_text(), re.S)
    assert found, "model/ami/README.md has no recipe block after its <!-- recipe: ... --> marker"
    return found.group(1)


@pytest.fixture(scope="module")
def touchstone(tmp_path_factory):
    """The package channel's Touchstone file, written by channel/gen_touchstone.py for this test."""
    out = tmp_path_factory.mktemp("touchstone") / "pkg_channel.s8p"
    done = subprocess.run([sys.executable, str(ROOT / "channel" / "gen_touchstone.py"), "--out", str(out)],
                          capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stderr
    assert -3.3 < figures(done.stdout)["s21_victim_1ghz_db"] < -3.2      # the channel's own figure, pads included
    return out


@pytest.fixture(scope="module")
def recipe(touchstone):
    """The README's recipe block executed from the project's root, as a package team would paste it."""
    import os
    here = os.getcwd()
    os.chdir(ROOT)
    try:
        ns = {"__name__": "recipe"}
        exec(compile(recipe_block(), str(README) + " (recipe)", "exec"), ns)
    finally:
        os.chdir(here)
    assert callable(ns.get("run_recipe")), "the recipe block defines no run_recipe"

    def run(*args, **kw):
        os.chdir(ROOT)
        try:
            return ns["run_recipe"](touchstone, *args, **kw)
        finally:
            os.chdir(here)
    return run


def far_end_swing(t, pad, ui=UI):
    """Settled ones minus settled zeros of the recipe's pad waveform for SWING_BITS, as tx_swing.cir's
    windows take them (meas.settled_swing over 4 UI, two whole periods of the pumps' ripple, at the end of
    each run of 16, two runs of each), each window moved by the waveform's own delay d (the time it first
    crosses the middle of its first run's levels after that run of ones starts) and ending half a UI
    before the next run's edge reaches the middle. Returns meas's SettledSwing."""
    import meas
    lo = float(np.mean(pad[(t > 20 * ui) & (t < 24 * ui)]))
    hi = float(np.max(pad[(t > 24 * ui) & (t < 40 * ui)]))
    k = np.nonzero((t > 24 * ui) & (pad > 0.5 * (lo + hi)))[0]
    assert k.size, "the pad never rises in the first run of ones"
    d = t[k[0]] - 24 * ui
    win = lambda end: (end * ui - 4.5 * ui + d, end * ui - 0.5 * ui + d)    # noqa: E731
    return meas.settled_swing(t, pad, [win(40), win(72)], [win(56), win(88)], None)


def test_far_end_swing_known_answer():
    # a square wave of the swing stimulus's runs, +-0.1 V, delayed 0.3 ns: 200 mV; twice the levels, 400
    ui, ts = UI, UI / 32
    t = np.arange(len(SWING_BITS) * 32) * ts
    bit = np.array(SWING_BITS)[np.minimum(len(SWING_BITS) - 1, np.floor((t - 0.3e-9) / ui).astype(int).clip(0))]
    pad = np.where(bit == 1, 0.1, -0.1)
    assert far_end_swing(t, pad).swing_v == pytest.approx(0.2, rel=1e-9)
    assert far_end_swing(t, 2 * pad).swing_v == pytest.approx(0.4, rel=1e-9)
    with pytest.raises(AssertionError):        # no step at all: refused
        far_end_swing(t, np.zeros_like(t) - 0.1)


def kit_tx_swing():
    """{corner: tx_swing_mvpp} of tests/cases/ami_kit_tx_swing.txt (gen_ibis.py)."""
    out = {}
    for line in (ROOT / "tests" / "cases" / "ami_kit_tx_swing.txt").read_text().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        k, v = (x.strip() for x in line.split("="))
        out[k] = float(v)
    assert sorted(out) == ["ff", "ss", "tt"], out
    return out


def test_kit_and_recipe_cases_come_from_the_same_runs():
    # the .ami values of each corner are those of the parameter file the C++ model runs on below
    for root, keys in (("jiroa_tx", ("drv_edge_s", "drv_edge_end_s", "drv_width_s")), ("jiroa_rx", ami_ref.RX_KEYS)):
        for corner, c in KIT_CORNERS:
            cfg = AMIParamConfigurator((KIT / f"{root}.ami").read_text())
            cfg.sim_corner = corner
            vals = dict(cfg.input_ami_params)
            pf = characterise.read_params((ROOT / "tests" / "cases" / f"ami_kit_params_{c}.txt").read_text())
            assert pf["corner"] == c
            for k in keys:
                assert vals[k] == pytest.approx(float(pf[k]), rel=1e-8), (root, corner, k)
    text = (KIT / "jiroa.ibs").read_text()
    for c in ("tt", "ss", "ff"):
        run = re.search(rf"(?m)^\|   {c}: (\S+)$", text).group(1)
        assert run in (ROOT / "tests" / "cases" / f"ami_kit_params_{c}.txt").read_text()


@pytest.mark.parametrize("corner,c", KIT_CORNERS)
def test_recipe_as_written_gives_the_cpp_models_eye_and_the_corners_swing(recipe, corner, c, tmp_path):
    import eye_compare
    import meas
    from jiroa_bench import prbs7
    bits = prbs7(RECIPE_BITS)
    t, pad, y, clocks = recipe(bits, corner=corner)
    ami = meas.eye(t, y, UI, bits, 0.0, 8 * UI)
    cpp = eye_compare.cpp_eye(ROOT / "tests" / "cases" / f"ami_kit_params_{c}.txt", bits, tmp_path)
    dh = 100 * (ami.height_v - cpp.height_v) / cpp.height_v
    dw = 100 * (ami.width_ui - cpp.width_ui) / cpp.width_ui
    t2, pad2, _, _ = recipe(SWING_BITS, corner=corner)
    swing = far_end_swing(t2, pad2)
    target = kit_tx_swing()[c]
    ds = 100 * (swing.swing_v * 1e3 - target) / target
    print(f"\nrecipe {corner}: RX eye {ami.height_v * 1e3:.1f} mV {ami.width_ui:.4f} UI, C++ model "
          f"{cpp.height_v * 1e3:.1f} mV {cpp.width_ui:.4f} UI ({dh:+.2f} %, {dw:+.2f} %); far-end swing "
          f"{swing.swing_v * 1e3:.1f} mVpp against tx_swing {target:.1f} ({ds:+.2f} %); "
          f"clocks {np.count_nonzero(clocks >= 0)}")
    assert cpp.height_v > 0.3 and ami.height_v > 0.3        # open eyes, not two closed ones that agree
    assert abs(dh) < RECIPE_EYE_TOL_PCT and abs(dw) < RECIPE_EYE_TOL_PCT
    assert abs(ds) < RECIPE_SWING_TOL_PCT
    assert np.count_nonzero(clocks >= 0) == RECIPE_BITS      # one sampling instant a UI


def test_ibis_parses_with_no_warning(caplog):
    import logging
    with caplog.at_level(logging.WARNING):
        ibis = IBISModel(str(KIT / "jiroa.ibs"))
    assert ibis.model_dict.get("warnings") == [], ibis.model_dict.get("warnings")
    assert not [r for r in caplog.records if r.levelno >= logging.WARNING], [r.getMessage() for r in caplog.records]
    tx = ibis.model_dict["models"]["jiroa_tx"]
    assert all(c > 10e-15 for c in tx.ccomp)            # the driver's own C_comp, not 0
    assert tx.trange == [25.0, 110.0, 0.0] and tx.vrange == [1.8, 1.71, 1.89]


# ---- the simulator's part of the recipe (model/ami/ibis_channel.py): known answers, garbled input

def thevenin_ibs(e_hi=1.2, e_lo=-1.3, rs=300.0, fixtures=(50.0, 100.0), c_comp="56.5f", start=None):
    """A minimal .ibs of a linear Thevenin driver and a 50 ohm receiver, its V-T levels E R / (Rs + R)
    along a 100 ps ramp from 100 to 200 ps."""
    rows = lambda a, b: "\n".join(f"{t:.4g} {a + (b - a) * min(1, max(0, (t - 100e-12) / 100e-12)):.9g} NA NA"
                                  for t in np.arange(0, 400e-12, 10e-12))   # noqa: E731
    parts = ["[IBIS Ver] 7.2", "[Model] tx", "Model_type Output", f"C_comp {c_comp} NA NA"]
    for kw, a, b in (("[Rising Waveform]", e_lo, e_hi), ("[Falling Waveform]", e_hi, e_lo)):
        for r in fixtures:
            a0 = (start if start is not None and kw.startswith("[Rising") else a) * r / (rs + r)
            parts += [kw, f"R_fixture = {r:g}", "V_fixture = 0", rows(a0, b * r / (rs + r))]
    parts += ["[Model] rx", "Model_type Input", "C_comp 70f NA NA", "Vinl = 0.02", "Vinh = 0.03", "[GND Clamp]",
              "-1 -0.02 NA NA", "1 0.02 NA NA", "[End]"]
    return "\n".join(parts) + "\n"


def test_tx_buffer_thevenin_known_answer():
    import ibis_channel
    b = ibis_channel.tx_buffer(thevenin_ibs(), "tx", "typ")
    assert b["rs"] == pytest.approx(300.0, rel=1e-6)
    assert b["e_hi"] == pytest.approx(1.2, rel=1e-6) and b["e_lo"] == pytest.approx(-1.3, rel=1e-6)
    assert b["c_comp"] == pytest.approx(56.5e-15)
    assert b["s"][0] == 0 and b["s"][-1] == pytest.approx(1.0)
    # levels swapped between the edges: the source's polarity follows
    b2 = ibis_channel.tx_buffer(thevenin_ibs(e_hi=-1.2, e_lo=1.3), "tx", "typ")
    assert b2["e_hi"] == pytest.approx(-1.2, rel=1e-6)
    r = ibis_channel.rx_buffer(thevenin_ibs(), "rx", "typ")
    assert r["rin"] == pytest.approx(50.0) and r["c_comp"] == pytest.approx(70e-15)
    for bad in (thevenin_ibs(fixtures=(50.0,)),                  # one fixture: no impedance
                thevenin_ibs(start=0.0),                         # a rising edge that starts off the falling's end
                thevenin_ibs(c_comp="x"),                        # garbled
                thevenin_ibs().replace("[Model] tx", "[Model] other")):
        with pytest.raises(ibis_channel.IbisError):
            ibis_channel.tx_buffer(bad, "tx", "typ")


def test_channel_impulse_known_answer(tmp_path):
    # a 2-port that is a plain through (S21 = 1, matched): the receiver's pin sees the Norton source
    # E/Rs into Rs || Rin; the step at its end is swing * Rin / (Rs + Rin) (capacitances 0)
    import ibis_channel
    import skrf
    f = np.concatenate(([1e3], np.arange(1, 2001) * 20e6))
    s = np.zeros((f.size, 2, 2), complex)
    s[:, 0, 1] = s[:, 1, 0] = 1.0
    net = skrf.Network(frequency=skrf.Frequency.from_f(f, unit="Hz"), s=s, z0=50)
    net.write_touchstone(str(tmp_path / "thru"), form="ri", skrf_comment=False)
    ibs = tmp_path / "k.ibs"
    ibs.write_text(thevenin_ibs(c_comp="0").replace("C_comp 70f", "C_comp 0"))
    ts = 500e-12 / 32
    one = dict(tx_ports=(1,), rx_ports=(2,), tx_model="tx", rx_model="rx")
    h = ibis_channel.impulse(ibs, tmp_path / "thru.s2p", "typ", ts, 640, tx_port=1, rx_port=2, **one)
    step = np.cumsum(h) * ts
    assert step[-1] == pytest.approx(2.5 * 50 / 350, rel=1e-3)
    # the step's 50 % point is the buffer's edge's (150 ps into its table)
    k = np.argmax(step > 0.5 * step[-1])
    assert abs(k * ts - 150e-12) < 2 * ts
    with pytest.raises(ibis_channel.IbisError):                  # a port the file does not have
        ibis_channel.impulse(ibs, tmp_path / "thru.s2p", "typ", ts, 640, tx_port=1, rx_port=3,
                             **dict(one, rx_ports=(3,)))
    with pytest.raises(ibis_channel.IbisError):
        ibis_channel.impulse(ibs, tmp_path / "thru.s2p", "fast", ts, 640)
