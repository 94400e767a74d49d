#!/usr/bin/env python3
"""Generate the IBIS-AMI model kit's text files from the blocks bench's runs at tt, ss and ff.

    python3 model/ami/gen_ibis.py --run tt=DIR --run ss=DIR --run ff=DIR [--name tt=TEXT ...]
                                  [--out model/ami] [--cases tests/cases]

DIR is one corner's run folder of the blocks bench (`signoff sim signoff/jiroa.toml blocks --corner C`:
the folder that holds model/params.txt), which holds, from the same run,
- model/params.txt             the model's parameters fitted at that corner (benches/characterise.py),
- char_drv_iv/drv_iv.txt       the driver with its line held at eleven voltages (benches/blocks/drv_iv.cir),
- char_drv_off/drv_off_ac.txt, drv_off_dc.txt   the driver with both drives off (benches/blocks/drv_off.cir):
                               the pin's admittance and its DC current against the held voltage,
- header.spice                 the corner's models and temperature (signoff's header of the run),
- command.log                  the bench's figures, of which tx_swing_mvpp (the row tx_swing).
--name C=TEXT is how the headers name that run (default: DIR from its `build/` on); no machine path is
written. Writes into --out:
- jiroa.ibs      IBIS 7.2: component jiroa with the transmitter model jiroa_tx (Output) and the receiver
                 model jiroa_rx (Input), typ/min/max = tt/ss/ff. jiroa_tx is the analog buffer of the
                 standard's split (model/ami/README.md):
                 [Pulldown] / [Pullup]: the driver's current while a pump drives a zero / a one, against the
                   held line voltage (drv_iv.txt), averaged over the flat part of each drive (between the
                   end of its start edge and the start of its end edge, their times from that run's
                   drv_delay_s, drv_width_s, drv_edge_s and drv_edge_end_s), less the off state's current at
                   the same voltage (drv_off_dc.txt), which is the [GND Clamp] table; references 0 V (the
                   driver is ground-referenced); a corner's column is NA where the typ grid (multiples of
                   1.8 V) lies beyond that corner's own held range (of its VDD);
                 C_comp: the pin's capacitance with both drives off at 1 GHz (drv_off_ac.txt);
                 [Rising Waveform] / [Falling Waveform] into 50 and 100 ohm to 0 V: from the level that the
                   tables give into that fixture with a zero's drive (the [Pulldown] and [GND Clamp]
                   tables as written, solved against the fixture's line) to the level with a one's
                   ([Pullup] and [GND Clamp]), or back, along the drive's start edge as the model fits it
                   from the same run (a linear ramp of drv_edge_s / 0.8 whose middle lies drv_delay_s
                   after the table's start: the bench clock's edge); [Ramp] its 20-80 % into 50 ohm;
                 [Temperature Range] from each run's header, [Voltage Range] from its params.txt;
                 jiroa_rx [GND Clamp]: the front end's termination as fitted, I = (V - fe_lift_v)/fe_rin_ohm
                   (a line through the fit, not a sweep), C_comp = fe_cin_f;
                 [Algorithmic Model]: jiroa_tx.so / jiroa_rx.so with their .ami files and an
                   [AMI Test Configuration] each (testcfg/).
- jiroa_tx.ami, jiroa_rx.ami   the AMI parameters: each model parameter as Format Corner (typ slow fast =
                 tt ss ff) from the three parameter files, and drv_asym from the buffer's levels into
                 50 ohm: (V_hi + V_lo) / (2 (V_hi - V_lo)); noise and jitter as reserved parameters.
- testcfg/       the [AMI Test Configuration] data at tt: the impulse that model/ami/ibis_channel.py builds
                 from the jiroa.ibs just written and the package channel's Touchstone file
                 (channel/gen_touchstone.py, victim TV to RV, every other port loaded by the buffers), the
                 stimulus, and golden outputs computed by model/ami/ami_ref.py (numpy, independent of the
                 libraries).
and into --cases (the project's own test inputs, for tests/test_ami.py's recipe test):
- ami_kit_params_C.txt   each corner's params.txt as the run wrote it, below a header naming the run,
- ami_kit_tx_swing.txt   each corner's tx_swing_mvpp from the same runs.
Every file says in its header that it is generated, by this script, from which runs.
"""
import argparse
import re
import sys
import tempfile
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model" / "ami"))
sys.path.insert(0, str(ROOT / "channel"))
import ami_ref  # noqa: E402
import characterise  # noqa: E402
import gen_touchstone  # noqa: E402
import ibis_channel  # noqa: E402
import meas  # noqa: E402

CORNERS = ("tt", "ss", "ff")
UI = characterise.UI_S
HOLD_OVER_VDD = (-1.0, -0.75, -0.5, -0.25, -0.1, 0.0, 0.1, 0.25, 0.5, 0.75, 1.0)   # benches/blocks/drv_iv.cir
IV_ZERO_EDGES = (6.52e-9, 7.02e-9, 7.52e-9, 8.02e-9)     # drives of zeros (half periods 12..15), drv_iv.cir
IV_ONE_EDGES = (10.52e-9, 11.02e-9, 11.52e-9, 12.02e-9)  # drives of ones (half periods 20..23)
OFF_POINTS = 81              # drv_off.cir's DC sweep: -VDD .. +VDD in VDD/40 steps
CLAMP_ROWS = 41              # rows of the [GND Clamp] table: -1.8 .. +1.8 V in 90 mV steps
FIXTURES = (50.0, 100.0)     # the V-T tables' R_fixture (to 0 V): the channel's own impedance and twice it
WAVE_DT = 2e-12              # the V-T tables' time step
WAVE_AFTER = 100e-12         # each V-T table runs this long past the slowest corner's edge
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
    need = {"params": folder / "model" / "params.txt", "iv": folder / "char_drv_iv" / "drv_iv.txt",
            "off_ac": folder / "char_drv_off" / "drv_off_ac.txt", "off_dc": folder / "char_drv_off" / "drv_off_dc.txt",
            "header": folder / "header.spice", "log": folder / "command.log"}
    for what, path in need.items():
        if not path.is_file():
            raise GenError(f"{path}: missing (the blocks bench's run folder holds it)")
    params = characterise.read_params(need["params"].read_text())
    t_i, w_i = meas.split_wrdata(meas.read_wrdata(need["iv"], ncols=24))
    off_dc = np.loadtxt(need["off_dc"], ndmin=2)
    if off_dc.shape != (OFF_POINTS, 2):
        raise GenError(f"{need['off_dc']}: not {OFF_POINTS} rows of voltage and current")
    return {"params": params, "params_text": need["params"].read_text(), "iv": (t_i, w_i),
            "c_comp": off_capacitance(np.loadtxt(need["off_ac"], ndmin=2)),
            # into the pin: minus the current into the holding source
            "off": (off_dc[:, 0], -off_dc[:, 1]),
            "temp_c": header_temperature(need["header"].read_text()),
            "tx_swing_mvpp": logged_figure(need["log"].read_text(), "tx_swing_mvpp")}


def off_capacitance(ac):
    """C_comp from drv_off_ac.txt: the blocks bench's own reading (benches/jiroa_bench.py off_capacitance)."""
    import jiroa_bench
    try:
        return jiroa_bench.off_capacitance(ac)
    except jiroa_bench.BenchError as err:
        raise GenError(str(err)) from None


def header_temperature(text):
    """The one `.temp T` line of a run's header (signoff's corner header)."""
    found = re.findall(r"(?mi)^\.temp\s+(\S+)\s*$", text)
    if len(found) != 1:
        raise GenError(f"the run's header has {len(found)} .temp lines, not one")
    return float(found[0])


def logged_figure(text, name):
    """The one `NAME = number` line of the bench's figures (command.log), read by benches/spice.py echoed."""
    import spice
    try:
        return spice.echoed(text, name)
    except spice.BenchError as err:
        raise GenError(f"the run's command.log: {err}") from None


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
    """(hold voltages, current into the pin while a pump drives a one, a zero, both less the off state's
    current at the same voltage) for one corner: the drive's own tables, the clamp being the
    [GND Clamp]'s (IBIS: the clamp tables are always there, so the drive's tables must not hold them)."""
    p = run["params"]
    t, w = run["iv"]
    if len(w) != 12:
        raise GenError(f"drv_iv.txt has {len(w)} vectors, not 12")
    currents = w[1:]
    v = np.array(HOLD_OVER_VDD) * p["vdd_v"]
    # drv_iv's currents are out of the driver: into the pin is minus that
    i_one = -np.array([flat_mean(t, i, IV_ONE_EDGES, p) for i in currents])
    i_zero = -np.array([flat_mean(t, i, IV_ZERO_EDGES, p) for i in currents])
    off = clamp_at(run, v)
    return v, i_one - off, i_zero - off


def clamp_at(run, v):
    """The off state's current into the pin at the voltages v (drv_off_dc.txt, interpolated); the sweep
    must span them."""
    vo, io = run["off"]
    if not (np.all(np.diff(vo) > 0) and vo[0] - 1e-9 <= np.min(v) and np.max(v) <= vo[-1] + 1e-9):
        raise GenError("the off state's sweep does not span the held voltages")
    return np.interp(v, vo, io)


def on_grid(v_grid, v, i):
    """i(v) on v_grid by linear interpolation; None (NA) outside this corner's held range."""
    return [float(np.interp(x, v, i)) if v[0] - 1e-9 <= x <= v[-1] + 1e-9 else None for x in v_grid]


def written(vals):
    """The numbers as the file holds them (fmt, read back): the levels are solved on what a reader gets."""
    return [None if x is None else float(fmt(x)) for x in vals]


def table_current(v_grid, column, v):
    """A written table's current at v (linear between its rows, its own non-NA rows only)."""
    pts = [(x, i) for x, i in zip(v_grid, column) if i is not None]
    if len(pts) < 2:
        raise GenError("a table with fewer than two values")
    xs, ys = zip(*sorted(pts))
    if not xs[0] <= v <= xs[-1]:
        raise GenError(f"{v:.4g} V is outside a table's {xs[0]:.4g} .. {xs[-1]:.4g} V")
    return float(np.interp(v, xs, ys))


def fixture_level(drive, clamp, r_fixture, v_fixture=0.0):
    """The pin's DC level with one drive on into a fixture R to V_fixture: the V at which the drive's
    current into the pin, drive(V), plus the clamp's, clamp(V), equals the fixture's, (V_fixture - V) / R.
    DRIVE and CLAMP are functions of the pin voltage (the written tables); the root is bracketed over
    -0.9 .. +0.9 V (within every corner's tables; the drive's levels into these fixtures are a few tenths
    of a volt) and must be one."""
    f = lambda v: drive(v) + clamp(v) - (v_fixture - v) / r_fixture   # noqa: E731
    lo, hi = -0.9, 0.9
    if not f(lo) < 0 < f(hi):
        raise GenError(f"no level into {r_fixture:g} ohm within {lo} .. {hi} V (the tables do not cross the fixture's line)")
    return brentq(f, lo, hi, xtol=1e-9)


def edge_wave(t, p, lo, hi):
    """The V-T table of a drive's start from LO to HI: lo + (hi - lo) r(t - drv_delay_s), r the buffer's
    ramp from 0 to 1, its middle at 0: the faster of the drive's two edges as the model fits them
    (ami_ref.split_ramps: min(drv_edge_s, drv_edge_end_s) / 0.8; the start at every corner's fit)."""
    ramp = ami_ref.split_ramps(p)[0]
    r = np.clip((t - p["drv_delay_s"]) / ramp + 0.5, 0.0, 1.0)
    return lo + (hi - lo) * r


def fmt(x):
    return "NA" if x is None else f"{x:.6g}"


def tmm(vals):
    return " ".join(fmt(v) for v in vals)


def header_lines(names, comment):
    lines = [f"{comment} GENERATED by model/ami/gen_ibis.py; do not edit. From the blocks bench's runs",
             f"{comment} (`signoff sim signoff/jiroa.toml blocks --corner C`, ngspice on the schematics):"]
    lines += [f"{comment}   {c}: {names[c]}" for c in CORNERS]
    return lines


def tx_tables(runs):
    """The transmitter's tables, each corner's column on the typ grid as the file writes it (numbers read
    back), and the levels that they give into each fixture: dict(v_grid, one, zero (current into the
    pin against the pin voltage), c_grid, clamp, levels {R: {c: (lo, hi)}})."""
    iv = {c: iv_tables(runs[c]) for c in CORNERS}
    v_grid = iv["tt"][0]
    c_grid = np.round(np.linspace(-runs["tt"]["params"]["vdd_v"], runs["tt"]["params"]["vdd_v"], CLAMP_ROWS), 9)
    one = {c: written(on_grid(v_grid, iv[c][0], iv[c][1])) for c in CORNERS}
    zero = {c: written(on_grid(v_grid, iv[c][0], iv[c][2])) for c in CORNERS}
    clamp = {}
    for c in CORNERS:
        vo, io = runs[c]["off"]
        clamp[c] = written(on_grid(c_grid, vo, io))
    levels = {}
    for r in FIXTURES:
        levels[r] = {}
        for c in CORNERS:
            cl = lambda v, c=c: table_current(c_grid, clamp[c], v)   # noqa: E731
            lo = fixture_level(lambda v, c=c: table_current(v_grid, zero[c], v), cl, r)
            hi = fixture_level(lambda v, c=c: table_current(v_grid, one[c], v), cl, r)
            if not lo < 0 < hi:
                raise GenError(f"{c}: the levels into {r:g} ohm are {lo:.4g} and {hi:.4g} V, not about 0 V")
            levels[r][c] = (lo, hi)
    return {"v_grid": v_grid, "one": one, "zero": zero, "c_grid": c_grid, "clamp": clamp, "levels": levels}


def asymmetry(levels50):
    """drv_asym of the buffer's levels into 50 ohm, (lo, hi): (hi + lo) / (2 (hi - lo))."""
    lo, hi = levels50
    return (hi + lo) / (2 * (hi - lo))


def write_ibs(runs, names, out, tab):
    p = {c: runs[c]["params"] for c in CORNERS}
    v_grid, c_grid, lev = tab["v_grid"], tab["c_grid"], tab["levels"]
    t_end = max(p[c]["drv_delay_s"] + ami_ref.split_ramps(p[c])[0] / 2 for c in CORNERS) + WAVE_AFTER
    t_wave = np.arange(0.0, t_end + WAVE_DT / 2, WAVE_DT)
    if t_wave.size > 1000:
        raise GenError(f"a V-T table of {t_wave.size} rows (IBIS allows 1000)")
    L = []
    L.append("[IBIS Ver]      7.2")
    L.append("[Comment Char]  |_char")
    L += header_lines(names, "|")
    L += ["| Jiroa: one bit of a ground-referenced single-ended die-to-die slice on SKY130, 2 Gb/s.",
          "| typ/min/max = tt/ss/ff. The package is not here: it is the package team's channel (the project's",
          "| own is channel/pkg_channel.spice, pads included). model/ami/README.md says what each table is.",
          "[File Name]     jiroa.ibs",
          "[File Rev]      2.0",
          "[Source]        ngspice on the schematics of the blocks (benches/blocks/drv_iv.cir, drv_off.cir, return_loss.cir, fe_idle.cir) and the model's fit (benches/characterise.py)",
          "[Notes]         The driver is a charge pump that drives a one positive and a zero negative about ground,",
          "                and neither pump drives for the rest of each UI (the hand-over gap). jiroa_tx is the",
          "                analog buffer of the standard's split: the I-V tables while a pump drives, the V-T",
          "                tables of a drive's start between their levels; the gap and the levels' asymmetry",
          "                about 0 V are in the AMI model's GetWave (jiroa_tx.ami). The receiver is a 50 ohm",
          "                common-gate front end.",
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
          "| C_comp: the pin with both drives off (IDLE high), -Im(Y)/(2 pi f) at 1 GHz (drv_off.cir): the pumps'",
          "| drive switches and wiring; the 200 fF pad and ESD are the channel model's",
          "C_comp          " + tmm(runs[c]["c_comp"] for c in CORNERS),
          "[Temperature Range] " + tmm(runs[c]["temp_c"] for c in CORNERS),
          "[Voltage Range] " + tmm(p[c]["vdd_v"] for c in CORNERS),
          "[Pulldown Reference] 0 0 0",
          "[Pullup Reference]   0 0 0",
          "[Pulldown]",
          "| a zero: current into the pin against the pin voltage while a pump drives (drv_iv.cir), less the",
          "| [GND Clamp]'s at the same voltage (drv_off.cir)",
          "| voltage   I(typ)   I(min)   I(max)"]
    for k, v in enumerate(v_grid):
        L.append(f"{v:.6g}  " + tmm(tab["zero"][c][k] for c in CORNERS))
    L += ["[Pullup]",
          "| a one: current into the pin against (0 V - pin voltage) while a pump drives (drv_iv.cir), less the",
          "| [GND Clamp]'s at the same pin voltage (drv_off.cir)",
          "| voltage   I(typ)   I(min)   I(max)"]
    for k in reversed(range(len(v_grid))):
        L.append(f"{-v_grid[k] + 0.0:.6g}  " + tmm(tab["one"][c][k] for c in CORNERS))
    L += ["[GND Clamp]",
          "| both drives off (IDLE high): current into the pin against the pin voltage (drv_off.cir's DC sweep):",
          "| the drive switches' junctions, which conduct below about -0.6 V, and their leakage",
          "| voltage   I(typ)   I(min)   I(max)"]
    for k, v in enumerate(c_grid):
        L.append(f"{v + 0.0:.6g}  " + tmm(tab["clamp"][c][k] for c in CORNERS))
    swing50 = {c: lev[50.0][c][1] - lev[50.0][c][0] for c in CORNERS}
    ramp20_80 = {c: 0.6 * ami_ref.split_ramps(p[c])[0] for c in CORNERS}
    L += ["[Ramp]",
          "| 20-80 % of a drive's start into 50 ohm to 0 V between the tables' levels (the V-T tables below)",
          "dV/dt_r  " + "  ".join(f"{0.6 * swing50[c]:.4g}/{ramp20_80[c]:.4g}" for c in CORNERS),
          "dV/dt_f  " + "  ".join(f"{0.6 * swing50[c]:.4g}/{ramp20_80[c]:.4g}" for c in CORNERS),
          "R_load = 50"]
    for kw, rising in (("[Rising Waveform]", True), ("[Falling Waveform]", False)):
        for r in FIXTURES:
            L += [kw, f"R_fixture = {r:g}", "V_fixture = 0", "V_fixture_min = 0", "V_fixture_max = 0",
                  f"| from the level of a {'zero' if rising else 'one'}'s drive into {r:g} ohm to that of a "
                  f"{'one' if rising else 'zero'}'s ([Pulldown], [Pullup] and [GND Clamp] solved",
                  "| against the fixture), along the drive's start edge as the model fits it (a ramp of",
                  "| drv_edge_s / 0.8, its middle drv_delay_s after the bench clock's edge at 0 s)",
                  "| time   V(typ)   V(min)   V(max)"]
            waves = {}
            for c in CORNERS:
                lo, hi = lev[r][c]
                waves[c] = edge_wave(t_wave, p[c], lo, hi) if rising else edge_wave(t_wave, p[c], hi, lo)
            for k, t in enumerate(t_wave):
                L.append(f"{t:.6g}  " + tmm(waves[c][k] for c in CORNERS))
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
          "[Temperature Range] " + tmm(runs[c]["temp_c"] for c in CORNERS),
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
    "drv_asym": "the buffer's levels' asymmetry about the gap's 0 V: (V_hi + V_lo) / (2 (V_hi - V_lo)) of its levels into 50 ohm (jiroa.ibs); a one drives at 0.5 + drv_asym of the stimulus unit, a zero at -0.5 + drv_asym, the gap and an idle line at 0",
    "drv_edge_s": "10-90 % time of the start of each drive, s (the buffer's V-T edge: GetWave draws the end's rest of it)",
    "drv_edge_end_s": "10-90 % time of the end of each drive, s",
    "drv_width_s": "width of one drive between its 50 % points, s (at most one UI): for the rest of the UI neither pump drives",
}
RX_DESC = {
    "fe_gain": "front end gain (OUTP-OUTN)/(LINE-GRET) at low frequency, V/V",
    "fe_pole_hz": "the front end's dominant pole, Hz",
    "fe_delay_s": "the front end's delay beyond the pole, s",
    "slc_aperture_width_s": "10-90 % width of the slicer's Gaussian aperture, s (0: none)",
}


def tx_ami_values(runs, tab):
    """The transmitter's Model_Specific values at each corner (ami_ref.tx_params with the buffer's drv_asym)."""
    return {c: ami_ref.tx_params(runs[c]["params"], asymmetry(tab["levels"][50.0][c])) for c in CORNERS}


def write_ami(runs, names, out, tab):
    p = {c: runs[c]["params"] for c in CORNERS}
    txv = tx_ami_values(runs, tab)
    noise_out = 1e-3 * p["tt"]["fe_gain"]
    tx = ["(jiroa_tx", *[f"    {x}" for x in header_lines(names, "|")],
          "    (Description \"Jiroa transmitter: what the IBIS buffer is not: each drive's end, the hand-over gap to the next and the levels' asymmetry about it (model/ami/README.md)\")",
          "    (Reserved_Parameters",
          "        (AMI_Version (Usage Info) (Type String) (Value \"7.1\") (Description \"IBIS-AMI version\"))",
          "        (Init_Returns_Impulse (Usage Info) (Type Boolean) (Value False)",
          "            (Description \"the gap and the asymmetry are not LTI in the stimulus: they are in GetWave only\"))",
          "        (GetWave_Exists (Usage Info) (Type Boolean) (Value True) (Description \"time-domain model\"))",
          "    )",
          "    (Model_Specific"]
    tx += [corner_param(k, "Float", [txv[c][k] for c in CORNERS], TX_DESC[k]) for k in ami_ref.TX_KEYS]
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


def write_testcfg(runs, names, out, tab):
    """[AMI Test Configuration] data at tt: the impulse that model/ami/ibis_channel.py builds from the
    jiroa.ibs just written (typ) and the package channel's Touchstone file, the stimulus, golden outputs."""
    from jiroa_bench import prbs7  # the lane's PRBS7
    folder = out / "testcfg"
    folder.mkdir(parents=True, exist_ok=True)
    p = runs["tt"]["params"]
    ts = UI / TESTCFG_SPU
    n = TESTCFG_IMPULSE_UI * TESTCFG_SPU
    with tempfile.TemporaryDirectory() as tmp:
        s8p = Path(tmp) / "pkg_channel.s8p"
        net = gen_touchstone.network(ROOT / "channel" / "pkg_channel.spice")
        net.write_touchstone(str(s8p.with_suffix("")), form="ri", skrf_comment=False)
        try:
            h = ibis_channel.impulse(out / "jiroa.ibs", s8p, "typ", ts, n)
        except ibis_channel.IbisError as err:
            raise GenError(f"the test configuration's impulse: {err}") from None
    head = [f"# GENERATED by model/ami/gen_ibis.py from the tt run ({names['tt']}); do not edit."]

    def col(name, v, what):
        (folder / name).write_text("\n".join(head + [f"# {what}"] + [f"{x:.12e}" for x in v]) + "\n")

    col("impulse_tt.txt", h, "the package channel's impulse at RV from TV, V/s per unit of stimulus, as "
        f"model/ami/ibis_channel.py builds it from jiroa.ibs (typ) and channel/gen_touchstone.py's file, every {ts:g} s")
    bits = prbs7(TESTCFG_BITS)
    x = np.repeat(np.array(bits, dtype=float) - 0.5, TESTCFG_SPU)
    txp = tx_ami_values(runs, tab)["tt"]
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


def write_cases(runs, names, cases):
    """The recipe test's inputs (tests/test_ami.py): each corner's params.txt under a header naming its
    run, and the three tx_swing_mvpp."""
    cases.mkdir(parents=True, exist_ok=True)
    for c in CORNERS:
        head = [f"# GENERATED by model/ami/gen_ibis.py: the model parameter file of the blocks bench's run at {c}",
                f"# ({names[c]}), copied unchanged below this header, from which the IBIS-AMI kit of model/ami/",
                "# was generated (tests/test_ami.py holds the kit's recipe against the C++ model on it)."]
        (cases / f"ami_kit_params_{c}.txt").write_text("\n".join(head) + "\n" + runs[c]["params_text"])
    lines = ["# GENERATED by model/ami/gen_ibis.py: the transmitter's far-end swing (tx_swing_mvpp, the row",
             "# tx_swing: settled ones minus settled zeros at the far-end termination, transistors) of the",
             "# blocks bench's runs from which the IBIS-AMI kit of model/ami/ was generated:"]
    lines += [f"#   {c}: {names[c]}" for c in CORNERS]
    lines += [f"{c} = {runs[c]['tx_swing_mvpp']:g}" for c in CORNERS]
    (cases / "ami_kit_tx_swing.txt").write_text("\n".join(lines) + "\n")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--run", action="append", default=[], help="C=DIR, for tt, ss and ff")
    ap.add_argument("--name", action="append", default=[], help="C=TEXT: how the header names that run")
    ap.add_argument("--out", default=str(ROOT / "model" / "ami"))
    ap.add_argument("--cases", default=str(ROOT / "tests" / "cases"))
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
        tab = tx_tables(runs)
        out = Path(a.out)
        out.mkdir(parents=True, exist_ok=True)
        write_ibs(runs, names, out, tab)
        write_ami(runs, names, out, tab)
        write_testcfg(runs, names, out, tab)
        write_cases(runs, names, Path(a.cases))
    except (GenError, characterise.FitError, meas.MeasureError, ValueError, OSError) as err:
        print(f"gen_ibis: {err}", file=sys.stderr)
        return 1
    print(f"gen_ibis: wrote {out}/jiroa.ibs, jiroa_tx.ami, jiroa_rx.ami, testcfg/ and {a.cases}/ami_kit_*.txt")
    return 0


if __name__ == "__main__":
    sys.exit(main())
