#!/usr/bin/env python3
"""Jiroa's bench script: the command benches `blocks` and `lane` of signoff/jiroa.toml.

    python3 benches/jiroa_bench.py blocks   each block's figures (transmitter swing, driver current, the driver
                                            idle and in mission, return loss, delay cell),
                                            then the characterisation and fit of the model's parameters
    python3 benches/jiroa_bench.py ibis     the driver's held-voltage currents and its off state alone
                                            (benches/blocks/drv_iv.cir, drv_off.cir, also run by `blocks`), for
                                            the IBIS file's I-V tables, C_comp and clamp
    python3 benches/jiroa_bench.py lane     the whole one-bit lane in transistors: PRBS7 through pads and
                                            channel, aggressors switching, shared package supply

signoff runs it from the project's root once for each corner with SIGNOFF_HEADER (models, corner,
temperature, `.param vdd`), SIGNOFF_NETLIST (the leaf cells, as netlisted from cells/), SIGNOFF_DIR (the
run folder), SIGNOFF_CORNER and SIGNOFF_VDD set. Every deck it writes includes both files, then the
hand-written SPICE levels of netlists/ and the bench-only package models of channel/ (benches/spice.py,
shared with the characterisation, benches/characterise.py). It prints figures
as `name = number` lines on stdout (ngspice's own output goes to a log in the run folder), and exits
non-zero when a simulation fails or a figure can't be measured: a figure it can't make is never printed
as a zero. Three outcomes on the model are results of the blocks, not failures of the bench (`blocks`):
a logic that does not train, a bit that trained with a flag, and a trained sampling instant outside the
passing window of its bathtub at BER 1e-12; the bench then says so on stderr, exits 0 and leaves out the
figures that need them (the bus run's, the bathtub's), whose rows signoff then finds not measured.
A fit whose own check fails on a circuit that simulates (levels that have not settled, a bracket too
wide, the model further from the decks than its bound; characterise.POOR_NAMES) is a result too: the
check is printed as fit_poor_<name> and the bench goes on with the fit it has, printing every figure
after it; where the fit has no parameter to give (characterise.PoorFit raised), the blocks' own figures
follow and no figure of the model. Far-end levels of tx_swing.cir that have not settled print
tx_swing_poor_spread_pct instead of tx_swing_mvpp. A missing or garbled input still fails the bench.
After the bus run, `blocks` trains the logic again on four perturbed copies of the corner's fit
(benches/perturb.py: the delay per code x0.8 and x1.25, the clock path -150 ps and +150 ps) and prints
timing_margin_perturbed_ui, the worst margin over those and the fit (perturbed_figures); the same rules
hold for each copy. Beside them it trains six copies of its own (perturb.OWN_SETS: the delay per code
x0.7, x0.9, x1.1 and x1.4, the clock path -300 and +300 ps), and prints for every set how much margin
the trained codes leave behind against each bit's best live code (timing_margin_loss_<set>_ui, and
timing_margin_loss_ui over the fit and the row's four; loss_figures) and, from the bus run, the bits
trained more than a code step from the model's best (deskew_bits_off_best).

    python3 benches/jiroa_bench.py perturbed PARAMS OUT   that part alone on a parameter file, with the
                                            model and the logic bench and no ngspice (perturbed_alone)

The lane takes two bench parameters, given by the margin scan (benches/lane_scan.py, `make lane-scan`) and
never in sign-off: clock_shift_ps (`signoff sim ... lane --at clock_shift_ps=DT`) moves the forwarded
clock's bench phases CKQ/CKQB by DT ps, and JIROA_LANE_FROM (environment) names an earlier lane run at the
same corner whose fit and trained codes it takes instead of characterising and training (lane_clock_shift,
lane_from_run). Not given, the lane and its figures are those of sign-off.
"""
import json
import os
import re
import resource
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

import numpy as np


ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import meas  # noqa: E402  (the project's measurements, tested in tests/test_meas.py)
from spice import BenchError, Beside, echoed, environment, figure, run_fragment, run_deck  # noqa: E402,F401
from spice import without_breakpoints  # noqa: E402  (the lane's sources without breakpoints)
import characterise  # noqa: E402  (the blocks' characterisation and the model's fit)
import cost  # noqa: E402  (this run's wall and CPU time, for CI's table)
import perturb  # noqa: E402  (the perturbed copies of a parameter file)
import supply  # noqa: E402  (the shared package supply's figures)
sys.path.insert(0, str(ROOT / "model"))
import link_budget  # noqa: E402  (the link budget, model/link_budget.py)

UI = 500e-12            # one bit at 2 Gb/s
TCK = 2 * UI            # the 1 GHz clock
TBYTE = 4 * TCK         # one byte at 250 MHz


# ---------------------------------------------------------------------------------------------
# The C++ model and the logic's bench (built by `make model` and `make tb`)
# ---------------------------------------------------------------------------------------------

MODEL_TOOL = ROOT / "build" / "model" / "jiroa_model"
TB_TOOL = ROOT / "build" / "tb" / "jiroa_tb"
LANE_BIT = 7                 # the lane's victim stands for bit 7 of the bus: a neighbour on each side
BUS_CASE = ROOT / "benches" / "bus.case"   # the bus run's stated noise, jitter and spreads
BUS_BITS = 1_000_000         # mission PRBS31 bits per data bit in the blocks bench's bus run
LANE_TRAIN_BITS = 16_000     # mission bits per bit when the lane bench trains (it only needs the codes)


def run_tool(env, name, argv, log_name=None):
    """Run a built tool (its stdout and stderr to NAME.log, or LOG_NAME.log, in its own folder NAME of the
    run); return the folder and the text."""
    if not Path(argv[0]).is_file():
        raise BenchError(f"{argv[0]} is not built (run `make model tb`)")
    folder = Path(env["SIGNOFF_DIR"]) / name
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / f"{log_name or name}.log"
    with open(log, "w") as out:
        argv = [str(Path(a).resolve()) if isinstance(a, Path) else str(a) for a in argv]
        done = subprocess.run(argv, cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise BenchError(f"{Path(argv[0]).name} failed (exit {done.returncode}); see {log}")
    return folder, text


def read_report(path):
    """A report of `name = value` lines (the logic bench's); every other non-blank line is an error."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} was not written")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        match = re.fullmatch(r"([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)", line)
        if not match or match.group(1) in values:
            raise BenchError(f"{path}:{number}: not a single `name = value` line: {line!r}")
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            values[match.group(1)] = match.group(2)     # a name (the files it ran on); never a figure
    return values


def report_number(values, key, path="the report"):
    """A numeric entry of a report; a missing or non-numeric one is an error."""
    value = values.get(key)
    if not isinstance(value, float) or not np.isfinite(value):
        raise BenchError(f"{path} has no number {key} (got {value!r})")
    return value


def write_bits(path, bits):
    Path(path).write_text("\n".join(str(b) for b in bits) + "\n")


def model_pad_eye(env, params, streams, t_stop, name="model_eye"):
    """The model's receiver pad waveform for the lane's own stimulus (the same bits, launched at the same
    times), measured by the same eye as the transistor lane's (meas.eye)."""
    pad, _ = model_pad_run(env, params, streams, t_stop, name)
    return meas.eye(pad[:, 0], pad[:, 1], UI, streams["victim"], T_FIRST_BIT, max_delay=6 * UI)


def model_pad_run(env, params, streams, t_stop, name, dly=None):
    """The model's pad and front-end output for the lane's own stimulus (`jiroa_model pad`): the array
    of rows `t pad fe_out`; with a delay code dly, also the two slicers' clock edges at that code in the
    same time base (rows `m t_ckd t_ckdb`), else None."""
    params = Path(params)
    folder = Path(env["SIGNOFF_DIR"]) / name
    folder.mkdir(parents=True, exist_ok=True)
    for key in ("victim", "agg1", "agg2"):
        write_bits(folder / f"{key}.txt", streams[key])
    out = folder / "model_pad.txt"
    argv = [MODEL_TOOL, "pad", "--params", params, "--victim", folder / "victim.txt",
            "--agg1", folder / "agg1.txt", "--agg2", folder / "agg2.txt",
            "--t-first", f"{T_FIRST_BIT:.6e}", "--t-first-agg", f"{T_CK0:.6e}",
            "--t-stop", f"{t_stop:.6e}", "--dt", "1e-12", "--out", out]
    if dly is not None:
        argv += ["--dly", str(int(dly)), "--edges", folder / "model_edges.txt"]
    run_tool(env, name, argv)
    pad = meas.read_wrdata(out, ncols=3)
    edges = meas.read_wrdata(folder / "model_edges.txt", ncols=3) if dly is not None else None
    return pad, edges


def train(env, params, name, mission_bits, case=None, require=True, prbs7_bits=None):
    """The logic (jiroa_ctrl) trains itself on the model with these parameters (build/tb/jiroa_tb, the
    Verilator bench around the model by DPI) and runs its mission PRBS31 (and PRBS7 over prbs7_bits,
    the bench's default when None); returns its report. With require, a logic that did not train is an
    error; without, the report says so (trained = 0)."""
    report = (Path(env["SIGNOFF_DIR"]) / name / "report.txt").resolve()
    argv = [TB_TOOL, f"+params={Path(params).resolve()}", "+seed=1", f"+mission_bits={mission_bits}", f"+report={report}",
            f"+trace={report.parent / 'trace.txt'}"]
    if prbs7_bits is not None:
        argv.append(f"+prbs7_bits={prbs7_bits}")
    if case is not None:
        argv.append(f"+case={Path(case).resolve()}")
    report.parent.mkdir(parents=True, exist_ok=True)
    run_tool(env, name, argv)
    values = read_report(report)
    if require and report_number(values, "trained", report) != 1:
        raise BenchError(f"the logic did not train on the model (see {report})")
    return values


def lane_codes(report, bit=LANE_BIT):
    """The trained pin codes of one bit from the logic bench's report; the bit must carry no flag."""
    codes = {key: int(report_number(report, f"bit{bit}_{key}")) for key in ("trim_e", "trim_o", "dly")}
    flags = lane_flags(report, bit)
    if flags:
        raise BenchError(f"bit {bit} trained with flags {flags} on the model")
    return codes


def lane_flags(report, bit=LANE_BIT):
    """The flags of one bit in the logic bench's report (bit<k>_flags, tb/README.md: 1 and 2 the
    slicers' range flags, 4 deskew, 8 not alive, 16 errors in the bring-up PRBS check); a missing
    entry, or one that is not a whole number from 0 to 31, is an error."""
    value = report_number(report, f"bit{bit}_flags")
    if value != int(value) or not 0 <= value <= 31:
        raise BenchError(f"bit{bit}_flags is {value!r}, not a flag field 0..31")
    return int(value)


# ---------------------------------------------------------------------------------------------
# PRBS7 and the bench's sources
# ---------------------------------------------------------------------------------------------

def prbs7(n, state=0x7F):
    """n bits of PRBS7 (x^7 + x^6 + 1), from a non-zero 7-bit state."""
    if not 0 < state < 128:
        raise BenchError("a PRBS7 state is 1..127")
    bits = []
    for _ in range(n):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return bits


def pwl_bits(bits, t0, period, v0, v1, edge):
    """A PWL list for a level that holds bit k over [t0 + k*period, t0 + (k+1)*period) with real edges."""
    points = [(0.0, v1 if bits[0] else v0)]
    level = bits[0]
    for k, bit in enumerate(bits[1:], start=1):
        if bit != level:
            t = t0 + k * period
            points += [(t - edge / 2, v1 if level else v0), (t + edge / 2, v1 if bit else v0)]
            level = bit
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in points)


def byte_sources(prefix, bytes_bits, t_change, node, vdd_expr):
    """Eight bench sources D0..D7 of a serialiser's bytes, each behind 200 ohm (a logic driver's output
    resistance) with 50 ps edges; byte n is held from t_change + n*TBYTE to the next change."""
    lines = []
    for bit in range(8):
        levels = [b[bit] for b in bytes_bits]
        points = pwl_bits(levels, t_change, TBYTE, 0, 1, 50e-12)
        lines.append(f"V{prefix}D{bit} {prefix}d{bit}_s 0 PWL({scale_pwl(points, vdd_expr)})")
        lines.append(f"R{prefix}D{bit} {prefix}d{bit}_s {node}{bit} 200")
    return lines


def scale_pwl(points, vdd_expr):
    """Turn a 0/1 PWL into 0/vdd levels (ngspice takes an expression for each value)."""
    words = points.split()
    out = []
    for t, v in zip(words[0::2], words[1::2]):
        out += [t, "0" if float(v) == 0 else f"{{{vdd_expr}}}"]
    return " ".join(out)


def clock_sources(name, node_p, node_n, delay, vdd_expr="vdd"):
    """A 1 GHz bench clock pair with 40 ps edges, each phase behind 50 ohm (a clock driver's impedance);
    node_p rises at `delay`, node_n is its complement."""
    half = TCK / 2
    edge = 40e-12
    width = half - edge
    return [
        f"V{name}P {node_p}_s 0 PULSE(0 {{{vdd_expr}}} {delay:.4e} {edge:.3e} {edge:.3e} {width:.4e} {TCK:.4e})",
        f"R{name}P {node_p}_s {node_p} 50",
        f"V{name}N {node_n}_s 0 PULSE({{{vdd_expr}}} 0 {delay:.4e} {edge:.3e} {edge:.3e} {width:.4e} {TCK:.4e})",
        f"R{name}N {node_n}_s {node_n} 50",
    ]


# ---------------------------------------------------------------------------------------------
# Bench `blocks`: each block's figures, from the fragments in benches/blocks/
# ---------------------------------------------------------------------------------------------

def driver_current(env):
    """driver_current_dev_pct: the predrivers' and pumps' supply current (ammeter VIDRV), averaged over
    each UI of PRBS7, largest deviation from its mean, in %."""
    folder, text = run_fragment(env, "driver_current")
    data = meas.read_wrdata(folder / "drv_current.txt", ncols=2)
    start, count = echoed(text, "ui_start"), int(round(echoed(text, "ui_count")))
    flat = meas.per_ui_deviation_pct(data[:, 0], data[:, 1], UI, start, count)
    figure("driver_current_dev_pct", flat.deviation_pct)


# benches/blocks/tx_swing.cir: the level windows at the far end, over the last 2 ns of each 8 ns run as it
# reaches RV (the deck's comments give the timing)
TX_SWING_WINDOWS = {"ones": [(18.72e-9, 20.72e-9), (34.72e-9, 36.72e-9)],
                    "zeros": [(26.72e-9, 28.72e-9), (42.72e-9, 44.72e-9)]}
TX_SWING_SETTLED_PCT = 1.0      # the two windows of one polarity agree within this % of the swing


def tx_swing(env):
    """tx_swing_mvpp: the transmitter's swing at the far-end termination, through the package channel
    into the receiver front end: settled ones minus settled zeros (meas.settled_swing over the windows of
    TX_SWING_WINDOWS), mVpp; with it the two settled levels against the return (tx_far_one_mv,
    tx_far_zero_mv: they hold the front end's idle lift) and the near-end pad's (tx_near_one_mv,
    tx_near_zero_mv, over the same windows: printed, not judged). Far-end levels that have not settled (windows of one polarity
    more than TX_SWING_SETTLED_PCT of the swing apart) give no swing: their spread is printed instead
    (tx_swing_poor_spread_pct, %) and neither tx_swing_mvpp nor the far levels (the row tx_swing is then
    not measured); the near-end figures follow either way."""
    folder, _ = run_fragment(env, "tx_swing")
    data = meas.read_wrdata(folder / "tx_swing.txt", ncols=6)
    t, far, near = data[:, 0], data[:, 1], data[:, 3]
    got = meas.settled_swing(t, far, TX_SWING_WINDOWS["ones"], TX_SWING_WINDOWS["zeros"], None)
    if got.spread_pct > TX_SWING_SETTLED_PCT:
        figure("tx_swing_poor_spread_pct", got.spread_pct)
        print(f"jiroa_bench: the far end's levels have not settled (windows {got.spread_pct:.2f} % of the swing "
              f"apart, more than {TX_SWING_SETTLED_PCT:g} %): tx_swing_mvpp is not measured", file=sys.stderr)
    else:
        figure("tx_swing_mvpp", got.swing_v * 1e3)
        figure("tx_far_one_mv", got.one_v * 1e3)
        figure("tx_far_zero_mv", got.zero_v * 1e3)
    pad = meas.settled_swing(t, near, TX_SWING_WINDOWS["ones"], TX_SWING_WINDOWS["zeros"], None)
    figure("tx_near_one_mv", pad.one_v * 1e3)
    figure("tx_near_zero_mv", pad.zero_v * 1e3)
    return got


# benches/blocks/tx_idle.cir: the idle and mission windows (whole clock periods from a CK rising edge;
# IDLE falls at 30.27 ns; the deck's comments give the timing)
TX_IDLE_WINDOWS = {"idle": (12.52e-9, 28.52e-9), "mission": (34.52e-9, 97.52e-9)}


def tx_idle(env):
    """The transmitter's driver idle and in mission (benches/blocks/tx_idle.cir): its supply current
    (predrivers and pumps) in each state and the step between them (meas.supply_step: tx_idle_ma,
    tx_mission_ma, tx_idle_step_ma = mission less idle, tx_idle_step_pct of the mission current), the far
    end's level against GRET and its peak to peak while idle (meas.window_level: tx_idle_far_mv,
    tx_idle_far_pp_mv) and the driver's energy per bit in mission (meas.energy_pj_per_bit over the
    mission window's 126 UI: tx_pump_pj_per_bit, tx_predrv_pj_per_bit, tx_drv_pj_per_bit). Printed, not
    judged by a row."""
    folder, _ = run_fragment(env, "tx_idle")
    data = meas.read_wrdata(folder / "tx_idle.txt", ncols=8)
    t, far, ipd, ipu = data[:, 0], data[:, 1], data[:, 5], data[:, 7]
    idle, mission = TX_IDLE_WINDOWS["idle"], TX_IDLE_WINDOWS["mission"]
    step = meas.supply_step(t, ipd + ipu, idle, mission)
    figure("tx_idle_ma", step.idle_a * 1e3)
    figure("tx_mission_ma", step.mission_a * 1e3)
    figure("tx_idle_step_ma", step.step_a * 1e3)
    figure("tx_idle_step_pct", step.step_pct)
    level = meas.window_level(t, far, *idle)
    figure("tx_idle_far_mv", level.mean_v * 1e3)
    figure("tx_idle_far_pp_mv", level.pp_v * 1e3)
    vdd = float(env["SIGNOFF_VDD"])
    bits = int(round((mission[1] - mission[0]) / UI))
    pump = meas.energy_pj_per_bit(t, [ipu], vdd, *mission, bits)
    predrv = meas.energy_pj_per_bit(t, [ipd], vdd, *mission, bits)
    figure("tx_pump_pj_per_bit", pump)
    figure("tx_predrv_pj_per_bit", predrv)
    figure("tx_drv_pj_per_bit", pump + predrv)
    return step


def return_loss(env):
    """return_loss_db: worst return loss against 50 ohm at the receiver pad, DC to 1 GHz."""
    folder, _ = run_fragment(env, "return_loss")
    freq, (z,) = meas.split_wrdata(meas.read_wrdata(folder / "rx_zin.txt"), complex_values=True)
    worst = meas.return_loss_db(freq, z.real, z.imag, z0=50.0, f_max=1e9)
    figure("return_loss_db", worst.worst_db)


def des_pin(env):
    """The check of the delay cell's load stand-in for des2to8's CK pin (benches/blocks/des_pin.cir, which
    fails on its own Error line; it prints des_pin_err_ps)."""
    _, pin = run_fragment(env, "des_pin")
    echoed(pin, "des_pin_err_ps")


def delay_cell(env):
    """delay_range_ps, delay_step_ps, delay_nonmonotonic_steps over the 32 codes of dly_cell (one cell
    stepped through its codes, benches/blocks/dly_cell.cir)."""
    _, text = run_fragment(env, "dly_cell")
    delays = [echoed(text, f"delay_code{code}_ps") for code in range(32)]
    steps = meas.delay_steps(delays)
    figure("delay_range_ps", steps.range_ps)
    figure("delay_step_ps", steps.step_ps)
    figure("delay_nonmonotonic_steps", steps.nonmonotonic_steps, "{:d}")
    return delays


def model_fit(env, clock_beside=None):
    """The characterisation at this corner (benches/characterise.py): it writes $SIGNOFF_DIR/model/
    params.txt; each parameter is printed as fit_<key> (a list by its ends), each of the fits' own
    checks (residuals, cross-checks, CPU time) as char_<name>."""
    fit = characterise.characterise(env, clock_beside)
    dead = fit.params["dly_dead_codes"]
    for key, value in fit.params.items():
        if key in ("corner", "dly_dead_codes"):     # the dead codes: their count is char_dly_dead_codes
            continue
        if isinstance(value, list):
            first, last = (0, len(value) - 1)
            if key == "slc_trim_v":
                figure(f"fit_{key}_m{len(value) // 2}", value[first])
                figure(f"fit_{key}_p{len(value) // 2}", value[last])
            else:                                   # a delay list by its last live code
                last = max(k for k in range(len(value)) if k not in dead)
                figure(f"fit_{key}_code{last}", value[last])
        else:
            figure(f"fit_{key}", value)
    for name, value in fit.checks.items():
        figure(f"char_{name}", value)
    # the rows trim_range and trim_step: both slicers, every index, three common modes, referred to the
    # pad through the front end's DC gain measured in the same deck (benches/blocks/slc_trim.cir)
    figure("trim_range_mv", fit.checks["slc_trim_range_pad_v"] * 1e3)
    figure("trim_step_mv", fit.checks["slc_trim_step_pad_v"] * 1e3)
    # the clock front end's delay against a data front end's (pad to output; netlists/grs_rx_clk.spice)
    figure("clk_data_fe_delay_diff_ps", fit.checks["clk_data_fe_delay_diff_s"] * 1e12)
    # the fit's own checks that failed, the fit made all the same (characterise.POOR_NAMES)
    for found in fit.poor.values():
        poor_figure(found, "the fit goes on with the value it has")
    return fit


def poor_figure(found, then):
    """A fit's check that failed (characterise.PoorFit) as the figure fit_poor_<name>, and on stderr what
    failed and what the bench does next (THEN)."""
    figure(f"fit_poor_{found.name}", found.value)
    print(f"jiroa_bench: a poor fit: {found}; {then}", file=sys.stderr)


IV_HOLDS = (-1.0, -0.75, -0.5, -0.25, -0.1, 0.0, 0.1, 0.25, 0.5, 0.75, 1.0)   # benches/blocks/drv_iv.cir, x VDD
IV_HOLD_TOL_V = 1e-3    # each run's line must sit at its hold within this
IV_GRID_S = 1e-12       # drv_iv.txt's time step: the runs' own points are up to 2 ps apart


def driver_iv(env):
    """benches/blocks/drv_iv.cir: the driver's current with its line held at eleven voltages, one run
    each, put on one time grid of IV_GRID_S in $SIGNOFF_DIR/char_drv_iv/drv_iv.txt (time, the bench
    clock, the eleven currents) for the IBIS file's I-V tables (model/ami/gen_ibis.py reads it with this
    run's model/params.txt and char_drv/drv_levels.txt). It prints no figure: no row reads it."""
    folder, _ = run_fragment(env, "drv_iv", folder="char_drv_iv")
    runs = [meas.split_wrdata(meas.read_wrdata(folder / f"drv_iv_{k}.txt", ncols=6)) for k in range(len(IV_HOLDS))]
    vdd = float(env["SIGNOFF_VDD"])
    for hold, (_, (_, _, line)) in zip(IV_HOLDS, runs):
        if np.max(np.abs(line - hold * vdd)) > IV_HOLD_TOL_V:
            raise BenchError(f"drv_iv: the run held at {hold:g} x VDD has its line at {line.min():.4g}..{line.max():.4g} V")
    end = min(t[-1] for t, _ in runs)
    if any(t[0] > 0 for t, _ in runs) or end < 12.5e-9:
        raise BenchError(f"drv_iv: a held-voltage run does not span 0..12.5 ns (ends at {end:.4e} s)")
    grid = np.arange(0.0, end + IV_GRID_S / 2, IV_GRID_S)
    clock = np.interp(grid, runs[0][0], runs[0][1][0])
    currents = [np.interp(grid, t, w[1]) for t, w in runs]
    characterise.write_wrdata(folder / "drv_iv.txt", grid, [clock, *currents])


OFF_CCOMP_HZ = 1e9          # benches/blocks/drv_off.cir: C_comp is read here
OFF_CCOMP_FLAT_PCT = 2.0    # and must hold within this over the deck's 100 MHz .. 5 GHz
OFF_POINTS = 81             # the deck's .dc sweep: -VDD .. +VDD in VDD/40 steps


def driver_off(env):
    """benches/blocks/drv_off.cir: the driver with both drives off (IDLE high), for the IBIS file's
    transmitter C_comp and [GND Clamp] (model/ami/gen_ibis.py reads char_drv_off/drv_off_ac.txt and
    drv_off_dc.txt). Prints tx_c_comp_ff, the pin's capacitance at OFF_CCOMP_HZ, which must be a
    capacitance over the deck's band (within OFF_CCOMP_FLAT_PCT of it and positive); no row reads it."""
    folder, _ = run_fragment(env, "drv_off", folder="char_drv_off")
    c_comp = off_capacitance(np.loadtxt(folder / "drv_off_ac.txt", ndmin=2))
    dc = np.loadtxt(folder / "drv_off_dc.txt", ndmin=2)
    vdd = float(env["SIGNOFF_VDD"])
    if dc.shape != (OFF_POINTS, 2) or abs(dc[0, 0] + vdd) > 1e-6 or abs(dc[-1, 0] - vdd) > 1e-6:
        raise BenchError(f"drv_off: the DC sweep is not {OFF_POINTS} points from -VDD to +VDD")
    figure("tx_c_comp_ff", c_comp * 1e15)


def off_capacitance(ac):
    """C_comp (F) from drv_off_ac.txt's rows (frequency, Re, Im of the current into the holding source
    VH, per volt): -Im / (2 pi f) at OFF_CCOMP_HZ (interpolated on log f). Refused unless the file
    spans OFF_CCOMP_HZ, every point is a positive capacitance within OFF_CCOMP_FLAT_PCT of it, and the
    conductance stays below a tenth of the susceptance (the pin is a capacitor in this band)."""
    if ac.ndim != 2 or ac.shape[1] != 3 or ac.shape[0] < 3 or not np.all(np.isfinite(ac)):
        raise BenchError("drv_off: drv_off_ac.txt is not rows of frequency, Re, Im")
    f, re_i, im_i = ac[:, 0], ac[:, 1], ac[:, 2]
    if not (np.all(np.diff(f) > 0) and f[0] <= OFF_CCOMP_HZ <= f[-1]):
        raise BenchError(f"drv_off: the AC sweep does not span {OFF_CCOMP_HZ:g} Hz")
    c = -im_i / (2 * np.pi * f)
    c0 = float(np.interp(np.log(OFF_CCOMP_HZ), np.log(f), c))
    if not c0 > 0 or np.max(np.abs(c - c0)) > OFF_CCOMP_FLAT_PCT / 100 * c0:
        raise BenchError(f"drv_off: the pin is not a capacitance over the band ({c.min():.4g} .. {c.max():.4g} F)")
    if np.max(np.abs(re_i) / np.abs(im_i)) > 0.1:
        raise BenchError("drv_off: the pin's conductance is not small against its susceptance")
    return c0


def ibis_decks(env):
    """The IBIS file's decks alone (`jiroa_bench.py ibis`): drv_iv.cir and drv_off.cir."""
    driver_iv(env)
    driver_off(env)


def block_decks(env):
    """The blocks' own figures that take minutes: the transmitter's swing, the driver current, the
    driver idle and in mission (tx_idle), the delay cell alone, and the driver's held-voltage currents and
    its off state for the IBIS file."""
    tx_swing(env)
    driver_current(env)
    tx_idle(env)
    delay_cell(env)
    driver_iv(env)
    driver_off(env)


def blocks(env):
    # The short decks first (return loss, the delay cell's load check: seconds); then the driver-current
    # and delay-cell decks run in a second process beside the characterisation if the machine has room
    # (spice.Beside: no more other runnable tasks than cores; otherwise after it, in this process). They
    # share no figures; theirs are printed after the fit's either way.
    # A fit whose own check fails with no parameter to give (characterise.PoorFit raised) is a result of
    # the blocks: its check is printed, the blocks' own figures after it, and no figure of the model
    # (its rows are then not measured).
    return_loss(env)
    des_pin(env)
    with Beside(block_decks, env) as own:
        try:
            params = fit_model(env)
        except characterise.PoorFit as found:
            poor_figure(found, "no parameter file: the model's figures are not measured")
            params = None
        own.result()
    if params is None:
        return
    # The supply current's fit (drv_levels.cir) against driver_current.cir's PRBS7, a run it was not fitted on
    supply_fit_figures(env)

    # The model on this corner's fit: its eye at the pad for the lane's stimulus.
    streams = {name: prbs7(8 * N_BYTES, seed) for name, seed in SEEDS.items()}
    eye = model_pad_eye(env, params, streams, T_CAPTURE0 + (N_BYTES + 3) * TBYTE)
    figure("model_eye_height_mv", eye.height_v * 1e3)
    figure("model_eye_width_ui", eye.width_ui)

    fit_report, fit_bathtubs = bus_figures(env, params)
    # The bus on the shared package supply at the trained codes (noiseless), the pump's and an SST's
    bus_supply_figures(env, params, fit_report)
    # The logic trained again on four perturbed copies of this fit, and the margin over the five sets
    perturbed_figures(env, params, fit_report, fit_bathtubs)
    # The link budget on the same parameters (model/link_budget.py), printed last, beside the model's
    budget_figures(env, params)


def bus_figures(env, params):
    """The bus run and the bathtubs on this corner's fit (blocks). Returns the bus run's report and its
    BathtubSet (None when the margins are not measured: not trained, a flag, an instant outside)."""
    # The whole bus: the logic trains itself on the model, then carries PRBS31 on all 16 bits with the
    # crosstalk of its neighbours and the noise, jitter and spreads of benches/bus.case.
    # A logic that does not train on these parameters is a result of the blocks, not a failure of the
    # bench: it prints model_bus_trained = 0 and model_bus_bits = 0 and no error count (no mission ran),
    # and runs no bathtub (no trained code); the figures above stand.
    report = train(env, params, "bus", BUS_BITS, case=BUS_CASE, require=False)
    trained = report_number(report, "trained") == 1
    figure("model_bus_trained", int(trained), "{:d}")
    if not trained:
        figure("model_bus_bits", 0, "{:d}")
        print(f"jiroa_bench: the logic did not train on the model (state {report.get('state')}); "
              "no mission ran", file=sys.stderr)
        return report, None
    figure("training_word_clocks", report_number(report, "trained_word_clocks"), "{:.0f}")
    off_best_figures(params, report)   # deskew_bits_off_best: the trained codes against the model's best
    figure("model_bus_bits", report_number(report, "mission_bits_per_bit"), "{:.0f}")
    figure("model_bus_errors", report_number(report, "errors_total"), "{:.0f}")
    cpu = report_number(report, "cpu_s")
    figure("model_bus_bits_per_cpu_s", 16 * report_number(report, "mission_bits_per_bit") / cpu)

    # The margins at 1e-12 with 2 ps rms jitter and 1 mV rms noise (model estimates): every bit's bathtub
    # at the codes that the logic trained (bathtub_figures). A bit that the logic flagged has no trained
    # code to judge: like a logic that did not train, that is a result of the blocks.
    flags = lane_flags(report)
    figure("model_bus_lane_bit_flags", flags, "{:d}")
    return report, bathtub_figures(env, params, report)


# benches/blocks/driver_current.cir: its clock's first rising edge, its first bit's half period (bit k of
# the PRBS7 bytes leaves in the half period from 3.5 + 0.5 k ns), its bits
DRIVER_CURRENT_CK0 = 0.5e-9
DRIVER_CURRENT_H_FIRST = 6
DRIVER_CURRENT_BITS = 152


def supply_fit_figures(env):
    """supply_fit_prbs_rms_err_pct and _max_err_pct: the supply current of the fit (model/supply.txt, from
    drv_levels.cir's runs of ones and zeros) per UI against driver_current.cir's PRBS7 (ammeter VIDRV,
    the same predrivers and pumps), over that deck's 127 UIs; and the fit's own mean and one-less-zero."""
    folder = Path(env["SIGNOFF_DIR"])
    fit = supply.read_supply(folder / "model" / "supply.txt")
    data = meas.read_wrdata(folder / "driver_current" / "drv_current.txt", ncols=2)
    start, count = 11.5e-9, 127     # the deck's ui_start and ui_count (benches/blocks/driver_current.cir)
    model_ui = supply.per_ui_model(fit, prbs7(DRIVER_CURRENT_BITS), DRIVER_CURRENT_H_FIRST, DRIVER_CURRENT_CK0, UI,
                                   start, count)
    measured_ui = supply.per_ui_measured(data[:, 0], data[:, 1], UI, start, count)
    rms, worst = supply.fit_against_run(model_ui, measured_ui)
    figure("supply_fit_mean_ma", fit["supply_mean_a_check"] * 1e3)
    figure("supply_fit_one_less_zero_pct", fit["supply_one_less_zero_pct_check"])
    figure("supply_fit_fe_g_ma_per_v", fit["supply_fe_g_a_per_v"] * 1e3)
    figure("supply_fit_prbs_rms_err_pct", rms)
    figure("supply_fit_prbs_max_err_pct", worst)


def bus_supply_figures(env, params, report):
    """The bus's noiseless sampling margin on the ideal supply and on the shared package supply
    (`jiroa_model bus-supply`: SupplyBus on channel/pkg_pdn.spice for the whole slice, the supply current
    of this corner's fit, model/supply.txt) at the codes that the logic trained: model_bus_margin_ideal_ui
    and model_bus_margin_supply_ui (UI, worst bit and slicer), model_bus_supply_bounce_mv (peak-to-peak
    of the transmitter die's supply, v(VDD_TX) - v(VSS_TX), over the judged window), and the same for an
    SST of the same swing (model_bus_margin_sst_ui, model_bus_sst_bounce_mv). Model figures. A logic that
    did not train leaves no codes: nothing is run (the bus's own figures say so)."""
    if report_number(report, "trained") != 1:
        return
    folder = Path(env["SIGNOFF_DIR"]) / "bus_supply"
    folder.mkdir(parents=True, exist_ok=True)
    codes = folder / "codes.txt"
    codes.write_text("".join(f"bit{b}_{key} = {int(report_number(report, f'bit{b}_{key}'))}\n"
                             for b in range(16) for key in ("trim_e", "trim_o", "dly")))
    supply_file = Path(params).parent / "supply.txt"
    _, text = run_tool(env, "bus_supply", [MODEL_TOOL, "bus-supply", "--params", Path(params), "--supply", supply_file,
                                           "--case", BUS_CASE, "--codes", codes,
                                           "--bits", str(supply.BUS_SUPPLY_BITS)])
    values = {}
    for key, value in re.findall(r"(?m)^(\w+) = (\S+)$", text):
        try:
            values[key] = float(value)
        except ValueError:
            raise BenchError(f"bus-supply printed {key} = {value!r}, not a number") from None
    for kind in ("ideal", "supply", "sst"):
        for key in (f"model_bus_margin_{kind}_ui", f"model_bus_voltage_{kind}_mv"):
            figure(key, report_number(values, key))
    for kind in ("supply", "sst"):
        for key in ("bounce_mv", "vss_tx_mv", "rx_mv", "current_ma"):
            figure(f"model_bus_{kind}_{key}", report_number(values, f"model_bus_{kind}_{key}"))
    figure("model_bus_supply_margin_cost_ui",
           report_number(values, "model_bus_margin_ideal_ui") - report_number(values, "model_bus_margin_supply_ui"))
    figure("model_bus_sst_margin_cost_ui",
           report_number(values, "model_bus_margin_ideal_ui") - report_number(values, "model_bus_margin_sst_ui"))


def budget_figures(env, params):
    """budget_* (model/link_budget.py's items and margins) on this corner's fit and the package channel's
    pulse responses (`jiroa_model channel`, written to budget/pulse.txt). A budget that leaves no margin
    is a result of the blocks: said on stderr, its figures left out; a garbled pulse fails the bench."""
    out = Path(env["SIGNOFF_DIR"]) / "budget" / "pulse.txt"
    out.parent.mkdir(parents=True, exist_ok=True)
    run_tool(env, "budget", [MODEL_TOOL, "channel", "--params", Path(params), "--out", out])
    try:
        fitted = characterise.read_params(Path(params).read_text())
        items = link_budget.budget(fitted, *link_budget.read_pulse(out))
    except link_budget.NoMargin as result:
        print(f"jiroa_bench: the link budget leaves no margin: {result}", file=sys.stderr)
        return
    except link_budget.BudgetError as error:
        raise BenchError(f"link budget: {error}") from None
    for key, value in items.items():
        figure(f"budget_{key}", value)


# The model's bathtubs (jiroa_model bathtub): the BER target, and the noise and jitter that the
# specification's stretch row assumes (the same as benches/bus.case's; given on the command line so that
# the figure's assumptions are those of the row whatever the case file says).
BATHTUB_BER = 1e-12
BATHTUB_ASSUMED = ["--jitter-rms", "2e-12", "--noise-rms", "1e-3", "--ber", "1e-12"]
SLICERS = ("even", "odd")
BATHTUB_JOBS = 4   # bathtub processes at once (each one thread; docs/notes/ci-time-bathtub.md)


class BathtubSet(NamedTuple):
    """The bathtubs of the 16 bits of one trained parameter set (bathtub_set): flagged {bit: flags} for
    every bit; codes {bit: {trim_e, trim_o, dly}} (None when a bit is flagged: then no bathtub ran and
    the dicts below are empty); timing, volt {(bit, slicer): meas.Walls} of the phase and threshold
    sweeps (volt empty without the threshold sweep); width {(bit, slicer): UI}."""
    flagged: dict
    codes: dict
    timing: dict
    volt: dict
    width: dict

    def outside(self):
        """The (bit, slicer) pairs whose trained instant is outside its passing window, in order."""
        return [key for key, w in self.timing.items() if not w.inside]

    def worst(self):
        """((bit, slicer), meas.Walls) of the smallest margin (meas.worst_walls: one outside its window
        first); None when a bit is flagged (no bathtub ran)."""
        return meas.worst_walls(self.timing) if self.timing else None


def bathtub_set(env, params, report, name="bathtub", case=BUS_CASE, voltage=True):
    """The model's bathtubs (`jiroa_model bathtub`, model/src/bathtub.hpp) of all 16 bits of one trained
    parameter set: each bit at the trim and delay codes of the logic bench's REPORT, on PARAMS with the
    crosstalk and the per-bit offsets and skews of CASE, the noise and jitter of BATHTUB_ASSUMED; the
    files in $SIGNOFF_DIR/NAME. With VOLTAGE also the threshold sweep at the trained instant (--vout).
    Returns a BathtubSet; a flagged bit (its flags from the report) runs no bathtub. A tool that fails, or a
    missing or garbled bathtub file, is a BenchError / MeasureError, raised after every run has ended."""
    flagged = {bit: lane_flags(report, bit) for bit in range(16)}
    if any(flagged.values()):
        return BathtubSet(flagged, None, {}, {}, {})
    folder = Path(env["SIGNOFF_DIR"]) / name
    codes = {bit: {key: int(report_number(report, f"bit{bit}_{key}")) for key in ("trim_e", "trim_o", "dly")}
             for bit in range(16)}

    def one_bathtub(bit):
        code = codes[bit]
        out, vout = folder / f"bit{bit:02d}.txt", folder / f"bit{bit:02d}_v.txt"
        argv = [MODEL_TOOL, "bathtub", "--params", Path(params), "--case", Path(case), "--bit", str(bit),
                "--dly", str(code["dly"]), "--trim-e", str(code["trim_e"]), "--trim-o", str(code["trim_o"]),
                *BATHTUB_ASSUMED, "--out", out]
        run_tool(env, name, argv + (["--vout", vout] if voltage else []), log_name=f"bit{bit:02d}")
        return out, (vout if voltage else None)

    timing, volt, width = {}, {}, {}
    # the 16 bathtubs are independent processes of one thread each: BATHTUB_JOBS at a time (the same
    # CPU, less wall time); every one is waited for, and the first failure, in bit order, is raised
    with ThreadPoolExecutor(BATHTUB_JOBS) as pool:
        files = [pool.submit(one_bathtub, bit) for bit in range(16)]
    for bit, done in enumerate(files):
        out, vout = done.result()
        _, phase = meas.read_bathtub(out)
        shift = meas.read_bathtub(vout)[1] if voltage else None
        for col, slicer in enumerate(SLICERS, start=2):
            timing[bit, slicer] = meas.bathtub_walls(phase[:, 1], phase[:, col], BATHTUB_BER)
            width[bit, slicer] = meas.width_below(phase[:, 1], phase[:, col], BATHTUB_BER)
            if voltage:
                volt[bit, slicer] = meas.bathtub_walls(shift[:, 1], shift[:, col], BATHTUB_BER)
    return BathtubSet(flagged, codes, timing, volt, width)


def bathtub_figures(env, params, report):
    """The margins at BER 1e-12 from the model's bathtubs (bathtub_set) of all 16 bits, each at the trim
    and delay codes that the logic trained (the bus run's report), with the crosstalk and the per-bit
    offsets and skews of benches/bus.case:

      timing_margin_ui   min(early, late) from the trained sampling instant to the nearer wall of the
                         bathtub (meas.bathtub_walls), the worst of the 16 bits and both slicers;
                         timing_margin_early_ui / _late_ui, _bit, _slicer (0 even, 1 odd), _code its walls
                         and where it is
      timing_width_ui    the eye width at 1e-12 (the longest passing run of phase, meas.width_below),
                         the narrowest of the bits and slicers (_bit, _slicer): not a margin
      voltage_margin_mv  at the trained instant, from the slicer's trained threshold to the nearer
                         1e-12 contour (the threshold swept, `--vout`), mV at the slicer input (the
                         front end's output), the worst bit and slicer (_bit, _slicer, _code);
                         voltage_margin_pad_mv the same referred to the pad through fe_gain

    A flagged bit (no trained code) or a trained instant outside its passing window (its own BER at or
    above 1e-12) is a result of the blocks: the bench says which on stderr and prints no margin (never a
    zero) and returns None; the width is still printed when every bit has a code. A missing or garbled
    bathtub file, or a wall beyond the +-1 UI sweep, is a failure of the bench (BenchError /
    MeasureError). Returns the BathtubSet when the margins are printed."""
    gain = characterise.read_params(Path(params).read_text())["fe_gain"]
    bt = bathtub_set(env, params, report)
    figure("model_bus_flagged_bits", sum(1 for f in bt.flagged.values() if f), "{:d}")
    if bt.codes is None:
        which = ", ".join(f"bit {b} (flags {f})" for b, f in bt.flagged.items() if f)
        print(f"jiroa_bench: {which} trained with flags on the model (tb/README.md, bit<k>_flags); no "
              "bathtub ran, so timing_margin_ui, timing_width_ui and voltage_margin_mv are not measured",
              file=sys.stderr)
        return None
    timing, volt, width, codes = bt.timing, bt.volt, bt.width, bt.codes
    # every bit and slicer on stderr: the code, the walls (UI) and the voltage walls (mV at the slicer)
    for (bit, slicer), w in timing.items():
        v = volt[bit, slicer]
        walls = (f"early {w.early:.3f} late {w.late:.3f} UI, low {v.early:.1f} high {v.late:.1f} mV"
                 if w.inside else f"OUTSIDE its window (log10 BER {w.log10_ber_at_zero:.2f} there)")
        print(f"jiroa_bench: bathtub bit {bit:2d} {slicer:4s} dly {codes[bit]['dly']:2d}: width "
              f"{width[bit, slicer]:.3f} UI, {walls}", file=sys.stderr)

    narrow = min(width, key=lambda k: width[k])
    figure("timing_width_ui", width[narrow])
    figure("timing_width_bit", narrow[0], "{:d}")
    figure("timing_width_slicer", SLICERS.index(narrow[1]), "{:d}")
    (bit, slicer), worst = bt.worst()
    if not worst.inside:
        outside = ", ".join(f"bit {b} {s} slicer at delay code {codes[b]['dly']}" for b, s in bt.outside())
        print(f"jiroa_bench: the trained sampling instant is outside the passing window at BER 1e-12 for "
              f"{outside} (model bathtub); timing_margin_ui and voltage_margin_mv are not measured",
              file=sys.stderr)
        return None
    figure("timing_margin_ui", worst.margin)
    figure("timing_margin_early_ui", worst.early)
    figure("timing_margin_late_ui", worst.late)
    figure("timing_margin_bit", bit, "{:d}")
    figure("timing_margin_slicer", SLICERS.index(slicer), "{:d}")
    figure("timing_margin_code", codes[bit]["dly"], "{:d}")
    (vbit, vslicer), vworst = meas.worst_walls(volt)
    if not vworst.inside:      # the same BER at the instant as the phase bathtub's: cannot be outside here
        raise BenchError(f"bit {vbit} {vslicer}: the threshold sweep disagrees with the phase bathtub")
    figure("voltage_margin_mv", vworst.margin)
    figure("voltage_margin_pad_mv", vworst.margin / gain)
    figure("voltage_margin_bit", vbit, "{:d}")
    figure("voltage_margin_slicer", SLICERS.index(vslicer), "{:d}")
    figure("voltage_margin_code", codes[vbit]["dly"], "{:d}")
    return bt


# The perturbed trainings (row timing_margin_perturbed): the logic trains on each copy of the fit of
# perturb.ROW_SETS with the bus run's case (benches/bus.case) and the smallest mission the logic bench
# takes (no PRBS7 or PRBS31 after the bring-up, only its 1,024 user words a bit: the margin comes from the
# bathtubs, not from a mission's count); then each bit's phase bathtub at its trained codes (no
# threshold sweep: no figure of a perturbed set reads one).
PERTURBED_MISSION_BITS = 0
PERTURBED_PRBS7_BITS = 0
PERTURBED_SETS = ("fit",) + tuple(name for name, _, _ in perturb.ROW_SETS)   # timing_margin_perturbed_set


def codes_against_best(report):
    """Each bit's trained delay code against the model's best (bit<k>_dly, bit<k>_best_dly; -1 when the
    model has none), as text for stderr."""
    words = []
    for bit in range(16):
        best = int(report_number(report, f"bit{bit}_best_dly"))
        words.append(f"{bit}:{int(report_number(report, f'bit{bit}_dly'))}/{best if best >= 0 else '-'}")
    return " ".join(words)


def set_margin(label, report, bt):
    """The worst margin of one trained set, ((bit, slicer), meas.Walls, code), or None with the reason on
    stderr: the logic did not train (REPORT), a bit trained with a flag, or a trained instant outside its
    passing window at 1e-12 (BT, bathtub_set's; None when no bathtub ran)."""
    if report_number(report, "trained") != 1:
        print(f"jiroa_bench: set {label}: the logic did not train on the model (state {report.get('state')}, "
              f"fail code {report.get('fail_code')})", file=sys.stderr)
        return None
    print(f"jiroa_bench: set {label}: trained in {report_number(report, 'trained_word_clocks'):.0f} word clocks; "
          f"delay codes trained/model's best, bit by bit: {codes_against_best(report)}", file=sys.stderr)
    if bt is None or bt.codes is None:
        flagged = {b: lane_flags(report, b) for b in range(16)}
        which = ", ".join(f"bit {b} (flags {f})" for b, f in flagged.items() if f) or "no bit"
        print(f"jiroa_bench: set {label}: {which} trained with flags; no bathtub ran", file=sys.stderr)
        return None
    (bit, slicer), worst = bt.worst()
    if not worst.inside:
        outside = ", ".join(f"bit {b} {s} slicer at delay code {bt.codes[b]['dly']}" for b, s in bt.outside())
        print(f"jiroa_bench: set {label}: the trained sampling instant is outside the passing window at BER "
              f"1e-12 for {outside} (model bathtub)", file=sys.stderr)
        return None
    print(f"jiroa_bench: set {label}: margin {worst.margin:.3f} UI (early {worst.early:.3f}, late "
          f"{worst.late:.3f}) at bit {bit} {slicer} slicer, delay code {bt.codes[bit]['dly']}", file=sys.stderr)
    return (bit, slicer), worst, bt.codes[bit]["dly"]


def perturbed_figures(env, params, fit_report, fit_bathtubs):
    """The row timing_margin_perturbed: the logic trains on four perturbed copies of the corner's fit
    PARAMS (perturb.ROW_SETS, written to $SIGNOFF_DIR/perturbed_<set>/params.txt: the delay cell's
    delay per code x0.8 and x1.25, the clock path's delay -150 ps and +150 ps), BATHTUB_JOBS trainings at
    a time, each with the bus run's case and a short mission (PERTURBED_MISSION_BITS); then the phase
    bathtubs of its 16 bits at its trained codes (bathtub_set, no threshold sweep). The fifth set is the
    fit itself: the bus run's own report and bathtubs (FIT_REPORT, FIT_BATHTUBS: None when its margins
    were not measured), not trained again. Prints for each perturbed set that trained unflagged with
    every instant inside its window

      timing_margin_perturbed_<set>_ui   its worst margin (bits and slicers; meas.worst_walls), with
                                         _bit, _slicer (0 even, 1 odd) and _code where it is

    and, when all five sets have a margin, timing_margin_perturbed_ui (the worst) with _set (the index in
    PERTURBED_SETS: 0 the fit), _bit, _slicer and _code. A set that does not train, a flagged bit or an
    instant outside its window leaves out its figure and the worst (signoff then finds the row not
    measured), saying why on stderr. The bench's own sets (perturb.OWN_SETS) are trained and judged the
    same way beside them, for the loss figures alone (loss_figures). A garbled file, a tool that fails
    or a bathtub that does not read is a failure of the bench. Returns {set: ((bit, slicer), Walls, code)
    or None} of the five sets."""
    folder = Path(env["SIGNOFF_DIR"])
    sets = perturb.ROW_SETS + perturb.OWN_SETS
    files = {name: perturb.write_perturbed(params, folder / f"perturbed_{name}" / "params.txt", scale, shift)
             for name, scale, shift in sets}
    # the trainings are independent processes of one thread each (about 1.5 CPU s each): side by side
    with ThreadPoolExecutor(BATHTUB_JOBS) as pool:
        runs = {name: pool.submit(train, env, path, f"perturbed_{name}", PERTURBED_MISSION_BITS, BUS_CASE,
                                  False, PERTURBED_PRBS7_BITS) for name, path in files.items()}
    reports = {name: run.result() for name, run in runs.items()}
    results = {"fit": set_margin("fit", fit_report, fit_bathtubs) if fit_bathtubs is not None else None}
    judged = {"fit": (Path(params), fit_report, fit_bathtubs)}
    if fit_bathtubs is None:
        print("jiroa_bench: set fit: its margin is not measured (above)", file=sys.stderr)
    for name, path in files.items():
        report = reports[name]
        bt = None
        if report_number(report, "trained") == 1:
            bt = bathtub_set(env, path, report, name=f"perturbed_{name}/bathtub", voltage=False)
        result = set_margin(name, report, bt)
        judged[name] = (path, report, bt)
        if name not in PERTURBED_SETS:
            continue
        results[name] = result
        if result is not None:
            (bit, slicer), worst, code = result
            figure(f"timing_margin_perturbed_{name}_ui", worst.margin)
            figure(f"timing_margin_perturbed_{name}_bit", bit, "{:d}")
            figure(f"timing_margin_perturbed_{name}_slicer", SLICERS.index(slicer), "{:d}")
            figure(f"timing_margin_perturbed_{name}_code", code, "{:d}")
    loss_figures(judged)
    missing = [name for name in PERTURBED_SETS if results[name] is None]
    if missing:
        print(f"jiroa_bench: sets {', '.join(missing)} have no margin; timing_margin_perturbed_ui is not measured",
              file=sys.stderr)
        return results
    worst_set = min(PERTURBED_SETS, key=lambda name: results[name][1].margin)   # a tie: the first in order
    (bit, slicer), worst, code = results[worst_set]
    figure("timing_margin_perturbed_ui", worst.margin)
    figure("timing_margin_perturbed_set", PERTURBED_SETS.index(worst_set), "{:d}")
    figure("timing_margin_perturbed_bit", bit, "{:d}")
    figure("timing_margin_perturbed_slicer", SLICERS.index(slicer), "{:d}")
    figure("timing_margin_perturbed_code", code, "{:d}")
    return results


# The trained instant against the best live code (timing_margin_loss): the margin at BER 1e-12 that
# the best live delay code of each bit would have, less the trained code's (meas.code_margins: from the
# bathtubs at the trained code, moved along the set's own delay tables), the worst bit. Its aim is
# LOSS_AIM_UI; a set of the bench's own (perturb.OWN_SETS) above it is a listed miss (stderr and
# timing_margin_loss_own_misses), never a failure of the bench.
LOSS_AIM_UI = 0.03


def set_loss(label, params, bt):
    """(bit, meas.CodeMargins) of the worst bit of one trained set, or None (said on stderr) when the set
    has no margin (BT None or flagged, or an instant outside its window). PARAMS: the set's file."""
    if bt is None or bt.codes is None or bt.outside():
        print(f"jiroa_bench: set {label}: no loss figure (no margin, above)", file=sys.stderr)
        return None
    fitted = characterise.read_params(Path(params).read_text())
    tables = [fitted["dly_delay_s"], fitted["dlyb_delay_s"]]
    dead = fitted["dly_dead_codes"]
    live = [c for c in range(32) if c not in dead]
    span_ui = (max(tables[0][c] for c in live) - min(tables[0][c] for c in live)) / fitted["ui_s"]
    if span_ui < 1:
        print(f"jiroa_bench: set {label}: the delay cell's range is {span_ui:.3f} UI, shorter than a UI",
              file=sys.stderr)
    per_bit = {bit: meas.code_margins([bt.timing[bit, s] for s in SLICERS], tables, bt.codes[bit]["dly"],
                                      fitted["ui_s"], dead) for bit in range(16)}
    bit = max(per_bit, key=lambda b: (per_bit[b].loss, -b))
    cm = per_bit[bit]
    print(f"jiroa_bench: set {label}: the trained codes leave {cm.loss:.3f} UI at the worst, bit {bit} (code "
          f"{bt.codes[bit]['dly']}: {cm.trained:.3f} UI; best live code {cm.best_code}: {cm.best:.3f} UI); "
          "bit by bit: " + " ".join(f"{b}:{per_bit[b].loss:.3f}" for b in range(16)), file=sys.stderr)
    return bit, cm


def loss_figures(judged):
    """timing_margin_loss_<set>_ui (with _bit) for every set of JUDGED {set: (params, report, BathtubSet)}
    that has a margin; timing_margin_loss_ui (with _set, the index in PERTURBED_SETS, and _bit), the worst
    over the fit and the four sets of the row timing_margin_perturbed when all five have one; and
    timing_margin_loss_own_misses, the bench's own sets above LOSS_AIM_UI or without a figure."""
    losses = {}
    for name, (params, _, bt) in judged.items():
        losses[name] = set_loss(name, params, bt)
        if losses[name] is not None:
            bit, cm = losses[name]
            figure(f"timing_margin_loss_{name}_ui", cm.loss)
            figure(f"timing_margin_loss_{name}_bit", bit, "{:d}")
    own = [name for name, _, _ in perturb.OWN_SETS]
    misses = [name for name in own if losses.get(name) is None or losses[name][1].loss > LOSS_AIM_UI]
    if misses:
        print(f"jiroa_bench: listed misses of the bench's own sets (loss above {LOSS_AIM_UI} UI or none): "
              f"{', '.join(misses)}", file=sys.stderr)
    figure("timing_margin_loss_own_misses", len(misses), "{:d}")
    if any(losses.get(name) is None for name in PERTURBED_SETS):
        print("jiroa_bench: a set of the row has no loss figure; timing_margin_loss_ui is not measured",
              file=sys.stderr)
        return
    worst = max(PERTURBED_SETS, key=lambda name: (losses[name][1].loss, -PERTURBED_SETS.index(name)))
    bit, cm = losses[worst]
    figure("timing_margin_loss_ui", cm.loss)
    figure("timing_margin_loss_set", PERTURBED_SETS.index(worst), "{:d}")
    figure("timing_margin_loss_bit", bit, "{:d}")


def off_best_figures(params, report):
    """deskew_bits_off_best: the bits whose trained delay code (REPORT, the bus run's) samples more than
    one code step from the model's best code, modulo one UI (meas.off_best on the corner's fit PARAMS:
    the logic bench's own rule), on stderr by name. Not printed when the logic did not train."""
    if report_number(report, "trained") != 1:
        return
    fitted = characterise.read_params(Path(params).read_text())
    off = []
    for bit in range(16):
        code, best = int(report_number(report, f"bit{bit}_dly")), int(report_number(report, f"bit{bit}_best_dly"))
        if lane_flags(report, bit):
            continue
        is_off, e = meas.off_best(code, best, fitted["dly_delay_s"], fitted["ui_s"])
        if is_off:
            off.append(f"bit {bit} (code {code}, best {best}, {e * 1e12:+.1f} ps)")
    if off:
        print(f"jiroa_bench: trained more than a code step from the model's best: {'; '.join(off)}", file=sys.stderr)
    figure("deskew_bits_off_best", len(off), "{:d}")


def perturbed_alone(params, out):
    """The perturbed part of the blocks bench on a given parameter file, with the model and the logic
    bench alone (no ngspice): the fit set trained as the bus run trains it (benches/bus.case, seed 1; the
    short mission, which follows the training and so leaves the codes as they are) and its phase
    bathtubs, then perturbed_figures; the run's files in OUT. Returns perturbed_figures' result."""
    env = {"SIGNOFF_DIR": str(out)}
    Path(out).mkdir(parents=True, exist_ok=True)
    report = train(env, params, "bus", PERTURBED_MISSION_BITS, BUS_CASE, False, PERTURBED_PRBS7_BITS)
    bt = None
    if report_number(report, "trained") == 1:
        bt = bathtub_set(env, params, report, voltage=False)
    return perturbed_figures(env, params, report, bt)


def fit_model(env, clock_beside=None):
    """Characterise the blocks at this corner and fit the model's parameters (model_fit; CLOCK_BESIDE as
    characterise.characterise takes it); returns the path of the parameter file written in this run's
    folder."""
    return Path(model_fit(env, clock_beside).path)


# ---------------------------------------------------------------------------------------------
# Bench `lane`: the one-bit lane in transistors
# ---------------------------------------------------------------------------------------------

# The lane's trim and delay codes are those that the logic found on the model at this corner
# (train(), lane_codes()): the victim stands for bit LANE_BIT of the bus.
TRIM_BITS = 7       # trim code bits of sa_slicer (TRIM6 the sign, TRIM5..TRIM0 the magnitude; rtl TRIM_W)
DLY_BITS = 5        # delay code bits of dly_cell (DLY4..DLY0): 32 codes span at least one UI at every corner
N_BYTES = 36        # 288 PRBS7 bits; the first bytes fill the pipeline, at least 254 bits are compared
SEEDS = {"victim": 0x7F, "agg1": 0x35, "agg2": 0x5A}    # other PRBS7 starting states for the aggressors

# Transmitter timing (netlists/ser8to2.spice): the bench clock CKI first rises (50 %) at T_CK0; RSTN
# rises between clock edges, T_RST; the serialiser's CK250 first rises on the next CKI rising edge,
# T_CAPTURE0, and captures byte n at T_CAPTURE0 + n*TBYTE (D0 D2 D4 D6 half a period later, D1 D3 D5 D7
# a period later); D0 of byte 0 leaves on E in the CK-high half starting T_CAPTURE0 + TCK. The bench
# changes the bytes half a byte away from each capture, so a whole period of slip either way is safe.
T_CK0 = 0.5e-9 + 20e-12
T_RST = 2.0e-9
T_CAPTURE0 = T_CK0 + 2 * TCK
T_FIRST_BIT = T_CAPTURE0 + TCK
T_SETTLE_RX = 12e-9  # bytes received before this time after the first capture are not compared


def lane_streams():
    """The lane's PRBS7 bit streams (victim and both aggressors) and the end of its transient."""
    streams = {name: prbs7(8 * N_BYTES, seed) for name, seed in SEEDS.items()}
    return streams, lane_t_stop()


def lane_t_stop():
    """The end of the lane's transient: three bytes after the last byte's capture."""
    return T_CAPTURE0 + (N_BYTES + 3) * TBYTE


def transmit_side(streams, clock_shift_s=0.0):
    """The deck lines that the lane and the pad-eye check share: the shared package supply and ground,
    the bench clocks, the reset, the victim's bytes and whole grs_tx, the aggressors' and the clock
    lane's drivers (grs_tx_drv) on their streams, and the package channel. The bench's timed sources are
    B-sources with their PWL waveforms (without_breakpoints). CLOCK_SHIFT_S moves the forwarded clock's
    bench phases CKQ/CKQB (the clock lane's driver) by that much (positive: later) and nothing else; at 0
    the lines are those of the lane as signed off (lane_clock_shift)."""
    as_bytes = {name: [bits[8 * n:8 * n + 8] for n in range(N_BYTES)] for name, bits in streams.items()}
    t_change = T_CAPTURE0 - TBYTE / 2          # bytes change half a byte before each capture edge
    L = []
    L += ["", "* ---- supplies: board source, shared package supply and ground (pkg_pdn)",
          "VSUP vin 0 {vdd}",
          "XPDN vin vdd_tx vss_tx vdd_rx vss_rx gret pkg_pdn",
          "* 0 V ammeters from the die rails to each group of blocks (bench only)",
          "VITX vdd_tx tx_vdd 0     $ victim transmitter",
          "VIAG vdd_tx agg_vdd 0    $ the two aggressor transmitters",
          "VICT vdd_tx ctx_vdd 0    $ clock-lane transmitter",
          "VIRX vdd_rx rx_vdd 0     $ this bit's receiver",
          "VICR vdd_rx crx_vdd 0    $ receiver clock path",
          "VIOB vdd_rx ob_vdd 0     $ the aggressors' front ends (other bits' receivers)"]
    L += ["", "* ---- bench clock phases: CKI/CKIB for the data, CKQ/CKQB a quarter period late"]
    L += clock_sources("CKI", "cki", "ckib", T_CK0 - 20e-12)
    L += clock_sources("CKQ", "ckq", "ckqb", T_CK0 - 20e-12 + TCK / 4 + clock_shift_s)
    L += ["", "* ---- reset, released between clock edges, behind 200 ohm",
          f"VRST rst_s 0 PWL(0 0 {T_RST:.4e} 0 {T_RST + 100e-12:.4e} {{vdd}})", "RRST rst_s rstn 200"]
    L += ["", "* ---- IDLE (the logic's tx_idle) of every transmitter: low in mission, a static pin of the logic",
          "* behind 1 kohm to the logic's own ground (as code_sources)", "RIDLE txidle 0 1k"]
    L += ["", "* ---- PRBS7 bytes at 250 MHz for the victim's serialiser"]
    L += byte_sources("v", as_bytes["victim"], t_change, "vd", "vdd")
    L += ["", "* ---- the aggressors' bits (other PRBS7 seeds) as a serialiser would give them: E changes",
          "* 150 ps after CKI falls, O 150 ps after CKI rises; into the same predrivers and pumps"]
    for name, prefix in (("agg1", "a"), ("agg2", "b")):
        L += stream_sources(prefix, streams[name], "vdd")
    L += ["* clock lane: its serialiser would hold E high and O low (the byte 0x55: D0 D2 D4 D6 high), so",
          "* the line carries 0101... at 2 Gb/s = 1 GHz; the bench ties E and O to the rails behind 200 ohm"]
    L += ["RCE ce ctx_vdd 200", "RCO co vss_tx 200"]
    L += ["", "* ---- transmitters on the shared supply: the victim's whole grs_tx; the aggressors' and the",
          "* clock lane's drivers (grs_tx_drv: the same predrivers and pumps, the part that meets the line)"]
    ports = lambda p: " ".join(f"{p}d{b}" for b in range(8))
    L += [f"XTXV {ports('v')} cki ckib rstn txidle tv vck250 tx_vdd vss_tx grs_tx",
          "XTXA ae ao cki ckib txidle ta1 agg_vdd vss_tx grs_tx_drv",
          "XTXB be bo cki ckib txidle ta2 agg_vdd vss_tx grs_tx_drv",
          "XTXC ce co ckq ckqb txidle tck ctx_vdd vss_tx grs_tx_drv"]
    L += ["", "* ---- package channel: 25 mm stripline, victim between two aggressors, clock line, pads",
          "XCH ta1 tv ta2 tck ra1 rv ra2 rck pkg_channel"]
    return without_breakpoints(L, lane_t_stop())


def aggressor_receivers():
    """The aggressors' receivers: front ends of the same design terminate their lines, each output
    loaded by two slicer inputs (fe_load)."""
    L = ["", "* ---- the aggressors' receivers: front ends of the same design terminate their lines",
         "XFA ra1 gret fa1p fa1n ob_vdd vss_rx fe_wired", "XFB ra2 gret fa2p fa2n ob_vdd vss_rx fe_wired"]
    for node in ("fa1p", "fa1n", "fa2p", "fa2n"):
        L += [f"C{node} {node} vss_rx {{fe_load}}"]
    return L


def lane_deck(vdd, codes, clock_shift_s=0.0):
    """The lane deck's body for one corner: every block of the data path is a transistor subcircuit;
    the forwarded clock's bench phases moved by CLOCK_SHIFT_S (transmit_side)."""
    streams, t_stop = lane_streams()
    L = transmit_side(streams, clock_shift_s)
    L += ["", "* ---- receiver clock path and this bit's receiver",
          "XRXC rck gret rxck rxckb rxck250 rxck125 crx_vdd vss_rx grs_rx_clk",
          f"XRX rv gret rxck rxckb {trim_nodes('te')} {trim_nodes('to')} {dly_nodes()} "
          + " ".join(f"q{b}" for b in range(8)) + " qck250 rx_vdd vss_rx grs_rx"]
    L += code_sources(codes)
    L += ["", "* ---- the clock trunks' other load: the delay-cell inputs of the other 15 bits (their first",
          "* inverter's gate, cells/dly_cell.md), as one capacitor on each trunk; this bit's own delay cell is in XRX",
          "COB rxck vss_rx {15*dly_cin}", "COBB rxckb vss_rx {15*dly_cin}"]
    L += aggressor_receivers()
    L += analysis(t_stop, "lane", [
        "wrdata lane_q.txt " + " ".join(f"v(q{b})" for b in range(8)) + " v(qck250)",
        "wrdata lane_supply.txt i(vitx) i(virx) i(vict) i(vicr)",
        "* the shared supply's rails against the package plane (node 0) and the other groups' currents, for the",
        "* model's supply bounce against the transistors' (supply_figures)",
        "wrdata lane_rails.txt v(vdd_tx) v(vss_tx) v(vdd_rx) v(vss_rx) v(gret) i(viag) i(viob) i(vsup)",
        "* the timing of each slicer: its clock, the front end's output it samples, its decision",
        "wrdata lane_rx.txt v(xrx.ckd) v(xrx.ckdb) v(xrx.outp) v(xrx.outn) v(xrx.qe) v(xrx.qo)"])
    return "\n".join(L), streams, t_stop


# The transient's largest step. The channel's pulse against its FFT sets it (channel/README.md: 0.75 % at
# 5 ps, 2.3 % at 10 ps). In the lane's first 25 ns at tt, against a run at a 4 ps largest step and RELTOL
# 2.5e-4, a 10 ps step moved the slicers' clock edges by 1.5..1.9 ps on average (2.3 ps at most) and the
# pad by 1.4 mV at most, 8 ps by 0.8..1.0 ps and 0.8 mV (12 ps: 2.2..2.6 ps, 1.8 mV); 10 ps took 15 %
# fewer Newton iterations than 8 ps (docs/notes/ci-time-lane.md).
LANE_TMAX = 10e-12


def analysis(t_stop, prefix, writes):
    """The lane's and the pad-eye check's analysis: KLU, a LANE_TMAX largest step, one thread, the pads
    written to PREFIX_pads.txt, then `writes`."""
    return ["", "* ---- analysis",
            "* KLU: the lane's matrix (some 2,000 devices) factors ten times faster than with Sparse;",
            "* a 10 ps largest step keeps the channel's pulse within about 2.3 % of its FFT (channel/README.md);",
            "* the bench's sources set no breakpoints, so nearly every step is this largest one",
            "* (docs/notes/ci-time-lane.md)",
            ".options klu",
            f".tran 8p {t_stop:.4e} 0 {LANE_TMAX * 1e12:g}p",
            ".control",
            "set num_threads=1",
            "run",
            "rusage totcputime",
            f"wrdata {prefix}_pads.txt v(tv) v(rv) v(gret) v(ta1) v(ta2) v(tck) v(rck)",
            *writes,
            ".endc"]


def with_saves(body):
    """BODY with one `.save` line before its `.control`: every vector that the control section's wrdata
    lines write, in the order first written. ngspice otherwise keeps every node voltage and branch
    current of the deck (some 14,000 in the lane) at every time point in memory, which no figure reads:
    the lane's ngspice grew from 1.9 GB after its operating point to 3.3..3.7 GB at its end; the files
    written are the same byte for byte (docs/notes/ci-time-lane.md)."""
    lines = body.split("\n")
    if lines.count(".control") != 1 or any(line.lower().startswith(".save") for line in lines):
        raise BenchError("a deck for with_saves needs one .control line and no .save line")
    start = lines.index(".control")
    vectors = []
    for line in lines[start:]:
        words = line.split()
        if words and words[0] == "wrdata":
            if len(words) < 3:
                raise BenchError(f"a wrdata line without vectors: {line}")
            vectors += [v for v in words[2:] if v not in vectors]
    if not vectors:
        raise BenchError("the deck writes no vector")
    return "\n".join(lines[:start] + [".save " + " ".join(vectors)] + lines[start:])


def pad_deck():
    """The pad-eye check's deck body: the lane's transmit side, channel and shared supply (transmit_side)
    with every line's receiver cut down to its front end: the victim's and the clock line's grs_rx_fe
    each load their outputs with two slicer inputs (fe_load) instead of the slicers, clock path and
    deserialiser, which do not act on the pads."""
    streams, t_stop = lane_streams()
    L = transmit_side(streams)
    L += ["", "* ---- this bit's and the clock line's receivers cut down to their front ends",
          "XFV rv gret fvp fvn rx_vdd vss_rx fe_wired", "XFC rck gret fcp fcn crx_vdd vss_rx fe_wired"]
    for node in ("fvp", "fvn", "fcp", "fcn"):
        L += [f"C{node} {node} vss_rx {{fe_load}}"]
    L += aggressor_receivers()
    L += analysis(t_stop, "pad", [])
    return with_saves("\n".join(L)), streams, t_stop


def stream_sources(prefix, bits, vdd_expr):
    """A driver's E and O inputs from a bit stream (bits 0, 2, 4.. on E; 1, 3, 5.. on O), each behind
    200 ohm with 50 ps edges, timed as ser8to2 launches them: E 150 ps after CKI falls, so it holds
    through the CK-high half that follows; O 150 ps after CKI rises."""
    lines = []
    for lane, levels, t0 in (("e", bits[0::2], T_CK0 - TCK / 2 + 150e-12), ("o", bits[1::2], T_CK0 + 150e-12)):
        points = pwl_bits(levels, t0, TCK, 0, 1, 50e-12)
        lines.append(f"V{prefix}{lane} {prefix}{lane}_s 0 PWL({scale_pwl(points, vdd_expr)})")
        lines.append(f"R{prefix}{lane} {prefix}{lane}_s {prefix}{lane} 200")
    return lines


def trim_nodes(prefix):
    return " ".join(f"{prefix}{b}" for b in reversed(range(TRIM_BITS)))


def dly_nodes():
    return " ".join(f"dly{b}" for b in reversed(range(DLY_BITS)))


def code_sources(codes):
    """Static codes as the logic's outputs give them: each pin behind 1 kohm to a level of the logic's
    own supply, a bench source CODEHI at {vdd} for a 1 and ground for a 0. The logic sits on its own
    rails, not on the receiver's package rail: tied through 1 kohm to that rail, a high pin followed
    every bounce of the package supply and made the deck up to eight times as costly a time point at
    ss (docs/notes/lane-ss-time-out.md).
    codes: the pin codes {trim_e, trim_o, dly} (trim: TRIM6 the sign, TRIM5..0 the magnitude)."""
    for key, bits in (("trim_e", TRIM_BITS), ("trim_o", TRIM_BITS), ("dly", DLY_BITS)):
        if not 0 <= codes[key] < 1 << bits:
            raise BenchError(f"the {key} code {codes[key]} does not fit in {bits} bits")
    lines = ["* trim codes (sign TRIM6, magnitude TRIM5..0) and the delay code, as the logic's outputs on",
             "* the logic's own supply (bench source CODEHI) and ground, each behind 1 kohm",
             "VCODEHI codehi 0 {vdd}"]
    for prefix, value in (("te", codes["trim_e"]), ("to", codes["trim_o"])):
        for b in range(TRIM_BITS):
            lines.append(f"R{prefix}{b} {prefix}{b} {'codehi' if value >> b & 1 else '0'} 1k")
    for b in range(DLY_BITS):
        lines.append(f"Rdly{b} dly{b} {'codehi' if codes['dly'] >> b & 1 else '0'} 1k")
    return lines


# ---------------------------------------------------------------------------------------------
# The lane's energy breakdown: each block of this bit's transmitter and receiver on its own ammeter
# ---------------------------------------------------------------------------------------------

# How the deck is opened up for the breakdown: the victim's transmitter (grs_tx) and this bit's receiver
# (grs_rx) are written out in the deck one or two levels down (flatten_instance: the same circuit, the
# same nodes under new names), so that each block that they hold is an instance of the deck; then each
# instance that touches the supply rail of its group gets that rail through its own 0 V ammeter
# (split_rail), in the deck and never in the IP's netlists. The clock lane's transmitter and the
# receiver's clock path keep their own ammeters (VICT, VICR), each counted as a sixteenth.
ENERGY_FLATTEN = ("XTXV", "XRX")                 # the instances written out, down to the blocks
ENERGY_OPEN = ("grs_tx", "grs_tx_drv", "grs_rx")  # the levels opened on the way (the blocks are the rest)
ENERGY_RAILS = {"tx_vdd": "VITX", "rx_vdd": "VIRX"}
ENERGY_GROUPS = {            # the figure energy_<group>_pj: the subcircuits whose instances it holds
    "pumps": ("grs_pump",), "predrivers": ("grs_predrv",), "serialiser": ("ser8to2",),
    "front_end": ("fe_wired",), "slicers": ("sa_slicer",), "delay_cell": ("dly_cell",),
    "deserialiser": ("des2to8", "ckb_dummy"),     # ckb_dummy: des2to8's clock-pin load on CKDB
}
ENERGY_SHARED = {"clock_path": "VICR", "clock_driver": "VICT"}   # each a sixteenth (16 bits share them)
# The lane deck's solver options (docs/notes/lane-latch-operating-point.md). Written out, the rails tx_vdd
# and rx_vdd meet only 0 V sources (VITX, VIRX and the blocks' ammeters). Then, at ngspice's defaults,
# the operating point's direct Newton iteration stopped at its 100 iterations (it needed 599 at tt, the
# whole deck 79) and went to gmin stepping, which left latches on their balance points, and the first
# time step failed at tt (ff found none in 13 CPU minutes). With both options below the operating point came
# directly at tt, ss and ff (86, 76, 982 iterations) and every corner started. ff's 982 sits near 1,000,
# so the limit is 3,000: it only lets a direct solve that needs more than 1,000 iterations finish before
# gmin stepping (no deck has been seen to need that; the limit's own effect is not measured).
LANE_PIVREL = 0.1      # relative pivot threshold, ngspice's default 1e-3: larger pivots for KLU
LANE_ITL1 = 3000       # Newton iterations of the operating point before gmin stepping, default 100
# The transient's cost (docs/notes/ci-time-lane.md). Bypass lets ngspice skip a device's evaluation when
# its terminal voltages have not moved since the last one (within RELTOL and VNTOL): with it, the same
# Newton iterations (18,023 against 17,993 in the first 25 ns at tt) took 30 % less time in the devices.
# RELTOL 2e-3 (ngspice's default 1e-3) took 12 % of the Newton iterations off the transient, 3e-3 another
# 5 % at a 10 ps step (and at 3e-3 the operating point's direct iteration converged at tt in 156
# iterations, where it had run out of its 3,000 and gone on to gmin stepping). Against the run at a 4 ps step and RELTOL 2.5e-4, the slicers' clock edges moved
# by no more with these than with the defaults (0.1..0.3 ps on average at an 8 ps step, against
# 0.5..0.9 ps; 1.5..1.9 ps at 10 ps with 3e-3, as with 2e-3).
LANE_BYPASS = 1        # ngspice's default 0
LANE_RELTOL = 3e-3     # ngspice's default 1e-3
LANE_OPTIONS = [
    "* solver options: written out, the rails tx_vdd and rx_vdd meet only 0 V sources; at ngspice's defaults",
    "* the operating point went to gmin stepping (latches left on their balance points) and the first time",
    "* step failed at one corner or another (docs/notes/lane-latch-operating-point.md)",
    f".options pivrel={LANE_PIVREL} itl1={LANE_ITL1}",
    "* the transient's cost: device bypass and RELTOL 3e-3 (docs/notes/ci-time-lane.md)",
    f".options bypass={LANE_BYPASS} reltol={LANE_RELTOL:g}"]


def read_subckts(texts):
    """{name: (ports, body lines)} of the .subckt definitions in TEXTS (SPICE text; `+` lines joined,
    comments dropped). A name defined twice is an error."""
    subckts = {}
    for text in texts:
        lines = []
        for raw in text.splitlines():
            line = raw.split("$", 1)[0].rstrip() if " $" in raw else raw.rstrip()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line.strip())
        name = None
        for line in lines:
            words = line.split()
            if words[0].lower() == ".subckt":
                if name is not None:
                    raise BenchError(f"subcircuit {words[1]} opens inside {name}")
                name, ports, body = words[1], words[2:], []
                if any("=" in w for w in ports):
                    raise BenchError(f"subcircuit {name} has parameters; the breakdown cannot open it")
            elif words[0].lower() == ".ends":
                if name is None:
                    raise BenchError(".ends without .subckt")
                if name in subckts:
                    raise BenchError(f"subcircuit {name} is defined twice")
                subckts[name] = (ports, body)
                name = None
            elif name is not None:
                body.append(line)
    return subckts


def _element_nodes(words):
    """(name, nodes, tail) of an element line: X instances (nodes up to the subcircuit name) and the
    two-terminal R, C, L, V elements; any other element, or parameters on an X line, is an error."""
    kind = words[0][0].upper()
    if kind == "X":
        if any("=" in w for w in words):
            raise BenchError(f"{words[0]}: parameters on an instance line; the breakdown cannot open it")
        return words[0], words[1:-1], words[-1:]
    if kind in "RCLV" and len(words) >= 4:
        return words[0], words[1:3], words[3:]
    raise BenchError(f"{words[0]}: an element that the breakdown cannot open")


def flatten_instance(line, subckts, opened=ENERGY_OPEN):
    """An instance line of the deck written out through the levels OPENED: its subcircuit's body with the ports
    joined to the instance's nodes, each internal node named <instance>.<node> (lower case, as ngspice
    names it inside the instance, so v(xrx.ckd) is the same node) and each element <kind><instance>_<name>
    (XRX's XDLY is XRX_XDLY). Instances of any other subcircuit (the blocks) stay instances."""
    words = line.split()
    name, nodes, tail = _element_nodes(words)
    sub = tail[0]
    if name[0].upper() != "X" or sub not in opened:
        return [line]
    if sub not in subckts:
        raise BenchError(f"{name}: the subcircuit {sub} is not in the netlists")
    ports, body = subckts[sub]
    if len(ports) != len(nodes):
        raise BenchError(f"{name}: {len(nodes)} nodes for the {len(ports)} ports of {sub}")
    join = {port.lower(): node for port, node in zip(ports, nodes)}
    out = [f"* {name} ({sub}) written out for the energy breakdown"]
    for inner in body:
        iw = inner.split()
        iname, inodes, itail = _element_nodes(iw)
        mapped = [n if n == "0" else join.get(n.lower(), f"{name.lower()}.{n.lower()}") for n in inodes]
        new = " ".join([f"{iname[0]}{name[1:]}_{iname}", *mapped, *itail])
        out += flatten_instance(new, subckts, opened)
    return out


def split_rail(lines, rails):
    """Each element line that touches one of RAILS ({rail node: its ammeter}) gets the rail through its
    own 0 V ammeter VE_<element> (the rail node, then <rail>.<element>); returns (lines, {element:
    (ammeter, rail)}). An element of the rail other than an instance is an error."""
    out, meters = [], {}
    control = False
    for line in lines:
        words = line.split()
        if words and words[0].lower() in (".control", ".endc"):
            control = words[0].lower() == ".control"
        if control or not words or words[0].startswith(("*", ".")) or not set(words) & set(rails):
            out.append(line)
            continue
        name, nodes, tail = _element_nodes(words)
        hit = [r for r in rails if r in nodes]
        if not hit or name.upper() in {a.upper() for a in rails.values()}:
            out.append(line)
            continue
        if name[0].upper() != "X" or len(hit) > 1:
            raise BenchError(f"{name} sits on the rail {hit[0]} and is not one block")
        rail = hit[0]
        own = f"{rail}.{name.lower()}"
        meter = f"VE_{name}"
        meters[name] = (meter, rail)
        out.append(f"{meter} {rail} {own} 0")
        out.append(" ".join([name, *[own if n == rail else n for n in nodes], *tail]))
    return out, meters


def energy_deck(body, subckts):
    """The lane deck's body opened up for the breakdown (ENERGY_FLATTEN, ENERGY_RAILS): returns (body,
    groups) with groups {group: [ammeters]} for ENERGY_GROUPS. Every ammetered block must belong to one
    group and every group must hold a block, else BenchError."""
    lines = []
    for line in body.split("\n"):
        words = line.split()
        if words and words[0] in ENERGY_FLATTEN:
            lines += flatten_instance(line, subckts)
        else:
            lines.append(line)
    kinds = {}
    for line in lines:
        words = line.split()
        if words and words[0][0].upper() == "X":
            kinds[words[0]] = words[-1]
    lines, meters = split_rail(lines, ENERGY_RAILS)
    groups = {g: [] for g in ENERGY_GROUPS}
    for name, (meter, _) in meters.items():
        owner = [g for g, subs in ENERGY_GROUPS.items() if kinds.get(name) in subs]
        if len(owner) != 1:
            raise BenchError(f"{name} ({kinds.get(name)}) on a supply rail belongs to no energy group")
        groups[owner[0]].append(meter)
    empty = [g for g, m in groups.items() if not m]
    if empty:
        raise BenchError(f"energy groups with no block in the deck: {empty}")
    return "\n".join(lines), groups


def energy_writes(groups):
    """The deck's wrdata line of the breakdown's ammeters, in ENERGY_GROUPS order, and that order."""
    order = [m for g in ENERGY_GROUPS for m in groups[g]]
    return "wrdata lane_energy.txt " + " ".join(f"i({m.lower()})" for m in order), order


def energy_figures(supply, energy, order, groups, vdd, t_start, t_stop, bits):
    """The breakdown's figures from the lane's two supply files (lane_supply.txt: i(vitx) i(virx)
    i(vict) i(vicr); lane_energy.txt: the ammeters of ORDER), checked against the whole
    (meas.energy_breakdown); returns it."""
    t = supply[:, 0]
    if energy.shape[1] != 2 * len(order) or energy.shape[0] != supply.shape[0]:
        raise BenchError(f"lane_energy.txt has {energy.shape[1]} columns and {energy.shape[0]} rows, not "
                         f"{2 * len(order)} and {supply.shape[0]}")
    col = {m: energy[:, 1 + 2 * k] for k, m in enumerate(order)}
    sup = {"VITX": supply[:, 1], "VIRX": supply[:, 3], "VICT": supply[:, 5], "VICR": supply[:, 7]}
    parts = {g: ([col[m] for m in groups[g]], 1.0) for g in ENERGY_GROUPS}
    parts.update({g: ([sup[m]], 1 / 16) for g, m in ENERGY_SHARED.items()})
    totals = [([sup["VITX"], sup["VIRX"]], 1.0), ([sup["VICT"], sup["VICR"]], 1 / 16)]
    return meas.energy_breakdown(t, parts, totals, vdd, t_start, t_stop, bits)


def lane_energy_deck(body, subckts):
    """The lane deck's body as the bench runs it: grs_tx and grs_rx written out, each block on its own 0 V
    ammeter (energy_deck; the same circuit as the deck with them whole,
    docs/notes/lane-latch-operating-point.md), the breakdown's wrdata line (lane_energy.txt) before the
    .endc, the lane's solver options (LANE_OPTIONS) after `.options klu`, and a `.save` of the written
    vectors (with_saves). Returns (body, groups, order of the file's ammeters)."""
    body, groups = energy_deck(body, subckts)
    energy_write, order = energy_writes(groups)
    if body.count("\n.endc") != 1 or body.count("\n.options klu\n") != 1:
        raise BenchError("the lane deck has no single .options klu and .endc for the breakdown's lines")
    body = body.replace("\n.endc", f"\n{energy_write}\n.endc")
    body = body.replace("\n.options klu\n", "\n.options klu\n" + "\n".join(LANE_OPTIONS) + "\n")
    return with_saves(body), groups, order


def netlist_texts(env):
    """The SPICE text of the leaf cells ($SIGNOFF_NETLIST) and of netlists/*.spice, as the decks include them."""
    texts = [Path(env["SIGNOFF_NETLIST"]).read_text()]
    texts += [p.read_text() for p in sorted((ROOT / "netlists").glob("*.spice"))]
    return texts


# The lane's two bench parameters, for the margin scan (benches/lane_scan.py, `make lane-scan`); neither is
# given in sign-off, and neither touches the IP:
# - clock_shift_ps (`signoff sim signoff/jiroa.toml lane --at clock_shift_ps=DT`, which sets
#   SIGNOFF_CLOCK_SHIFT_PS): the forwarded clock's bench phases CKQ/CKQB move by DT ps (positive: later),
#   the victim, channel, receiver and codes as they were; not given, the deck is the signed-off one;
# - JIROA_LANE_FROM (environment): the folder of an earlier lane run at the same corner (signoff's
#   spec/lane/CORNER); its fit (model/params.txt, model/supply.txt) and trained codes (train/report.txt)
#   are taken instead of characterising and training again.
# The model's figures that follow the lane's (its pad eye, margins and centre, the supply, the budget) stay
# at the unmoved clock: the scan reads only the lane's errors, bits and compare_first_sent_bit.
LANE_SHIFT_MAX_S = UI   # a larger shift is refused: the scan looks within half a UI of the trained instant


def lane_clock_shift(environ=None):
    """The bench parameter clock_shift_ps (SIGNOFF_CLOCK_SHIFT_PS) in seconds, and whether it was given;
    (0.0, False) when it is not set. A value that is not a finite number, or beyond LANE_SHIFT_MAX_S
    either way, is a BenchError."""
    environ = os.environ if environ is None else environ
    text = environ.get("SIGNOFF_CLOCK_SHIFT_PS")
    if text is None:
        return 0.0, False
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"clock_shift_ps is {text!r}, not a number of picoseconds") from None
    if not np.isfinite(value) or abs(value) * 1e-12 > LANE_SHIFT_MAX_S:
        raise BenchError(f"clock_shift_ps is {text!r}: a finite shift of at most {LANE_SHIFT_MAX_S * 1e12:g} ps either way")
    return value * 1e-12, True


def lane_from_run(env, source):
    """The fit and trained codes of an earlier lane run at this corner (JIROA_LANE_FROM = SOURCE, that
    run's folder), copied into this run's model/ and train/ folders as this run's own: returns (the
    parameter file, the codes). The earlier run's parameter file must be of this corner
    (`corner = CORNER`), its supply fit there, its logic trained with bit LANE_BIT unflagged (lane_codes),
    and its report must name that parameter file; else a BenchError."""
    source = Path(source)
    params, supply_fit, report = source / "model" / "params.txt", source / "model" / "supply.txt", source / "train" / "report.txt"
    for path in (params, supply_fit, report):
        if not path.is_file():
            raise BenchError(f"JIROA_LANE_FROM: {path} is not a file (give a lane run's folder, spec/lane/CORNER)")
    fitted = characterise.read_params(params.read_text())
    if fitted.get("corner") != env["SIGNOFF_CORNER"]:
        raise BenchError(f"JIROA_LANE_FROM: {params} is the fit of corner {fitted.get('corner')!r}, "
                         f"not {env['SIGNOFF_CORNER']!r}")
    values = read_report(report)
    if report_number(values, "trained", report) != 1:
        raise BenchError(f"JIROA_LANE_FROM: the logic did not train in {report}")
    named = values.get("params")
    if not isinstance(named, str) or Path(named).name != "params.txt" or Path(named).parent.name != "model" \
            or Path(named).parent.parent.name != source.resolve().name:
        raise BenchError(f"JIROA_LANE_FROM: {report} trained on {named!r}, not on that run's model/params.txt")
    codes = lane_codes(values)
    folder = Path(env["SIGNOFF_DIR"])
    for path, where in ((params, "model"), (supply_fit, "model"), (report, "train")):
        (folder / where).mkdir(parents=True, exist_ok=True)
        shutil.copyfile(path, folder / where / path.name)
    print(f"jiroa_bench: the fit and trained codes of {source} (no characterisation, no training)", file=sys.stderr)
    return folder / "model" / "params.txt", codes


def lane(env):
    """The transistor lane on the codes that the logic found on the model fitted at this corner, then the
    model on the same stimulus against it. With the bench parameters above: the forwarded clock moved,
    and an earlier run's fit and codes."""
    vdd = float(env["SIGNOFF_VDD"])
    shift_s, shifted = lane_clock_shift()
    source = os.environ.get("JIROA_LANE_FROM")
    if source:
        params, codes = lane_from_run(env, source)
    else:
        # The lane is the longest bench run of the sign-off (its transient alone is about half an hour),
        # so its characterisation always runs the clock path in a second process: that shortens the
        # critical path while the shorter runs beside it (blocks, offset samples) have time to spare.
        params = fit_model(env, clock_beside=True)
        report = train(env, params, "train", LANE_TRAIN_BITS)
        codes = lane_codes(report)
    for key, value in codes.items():
        figure(f"trained_{key}", value, "{:d}")
    if shifted:
        figure("clock_shift_ps", shift_s * 1e12)
    body, streams, t_stop = lane_deck(vdd, codes, shift_s)
    body, groups, order = lane_energy_deck(body, read_subckts(netlist_texts(env)))
    deck_params = [".param dly_cin=2.1f  $ dly_cell's input capacitance on each phase, 2.14 fF at tt (cells/dly_cell.md)",
                   ".param fe_load=20f    $ two slicer inputs on each front-end output of an aggressor's receiver"]
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    folder, text = run_deck(env, "lane", "Jiroa one-bit lane, PRBS7 through pads and channel",
                            "\n".join(deck_params) + "\n" + body)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before

    pads = meas.read_wrdata(folder / "lane_pads.txt", ncols=14)
    t = pads[:, 0]
    v_tv, v_rv, v_gret, v_ta1, v_ta2 = pads[:, 1], pads[:, 3], pads[:, 5], pads[:, 7], pads[:, 9]

    # The eye at the receiver pad, against the transmitter's ground return, with the bits sent.
    sent = streams["victim"]
    t_first = T_FIRST_BIT          # bit k leaves the serialiser at t_first + k*UI; the search covers the
    eye = meas.eye(t, v_rv - v_gret, UI, sent, t_first, max_delay=6 * UI)   # driver and channel delay
    figure("eye_height_mv", eye.height_v * 1e3)
    figure("eye_width_ui", eye.width_ui)
    (folder / "lane_eye.json").write_text(json.dumps({
        "corner": env["SIGNOFF_CORNER"], "ui_s": UI, "t_first_s": t_first, "best_delay_s": eye.best_delay_s,
        "t_settled_s": T_CAPTURE0 + T_SETTLE_RX, "height_mv": eye.height_v * 1e3, "width_ui": eye.width_ui}))

    # The deserialised bytes, read at each rising edge of the receiver's byte clock (des2to8 raises
    # CK250 in the middle of the 4 ns in which Q holds), against the bytes sent.
    q = meas.read_wrdata(folder / "lane_q.txt", ncols=18)
    tq = q[:, 0]
    edges = meas.edge_times(tq, q[:, 17], vdd / 2, "rising")
    reads = [e for e in edges if e > T_CAPTURE0 + T_SETTLE_RX]
    if len(reads) < 33:
        raise BenchError(f"only {len(reads)} bytes were received after settling")
    levels = meas.sample_bits(tq, [q[:, 1 + 2 * b] for b in range(8)], reads, vdd / 2)
    received = [bit for word in levels for bit in word]      # Q0 first, byte after byte
    first_possible = int((reads[0] - TBYTE - t_first) / UI)
    compared = meas.compare_bits(sent[max(first_possible - 40, 0):], received, max_shift=80)
    figure("errors", compared.errors, "{:d}")
    figure("bits", compared.bits, "{:d}")
    if shifted:     # which sent bit the first received one is at the best alignment: a slip to the next eye moves it
        figure("compare_first_sent_bit", max(first_possible - 40, 0) + compared.shift, "{:d}")

    # Sampling margin of each slicer: how far its clock edge can move, early and late, before the front
    # end's output that it samples loses the sign of the bit sent (meas.slicer_margin), over the
    # settled window; the figure is the smaller of the two slicers'.
    # The window ends before the pad carries the last bits sent (the front end only adds delay, so an
    # edge before that time samples a bit of the stream).
    rx = meas.read_wrdata(folder / "lane_rx.txt", ncols=12)
    trx, fe = rx[:, 0], rx[:, 5] - rx[:, 7]
    t_last = min(trx[-1] - 2 * UI, t_first + eye.best_delay_s + (len(sent) - 2) * UI)
    margins = {}
    for name, col in (("even", 1), ("odd", 3)):
        edges = meas.edge_times(trx, rx[:, col], vdd / 2, "rising")
        edges = edges[(edges > T_CAPTURE0 + T_SETTLE_RX) & (edges < t_last)]
        margins[name] = meas.slicer_margin(trx, fe, edges, sent, UI)
        m = margins[name]
        figure(f"margin_{name}_early_ps", m.early_s * 1e12)
        figure(f"margin_{name}_late_ps", m.late_s * 1e12)
    worst_name, worst = meas.worst_margin(margins)
    figure("sampling_margin_ui", worst.margin_s / UI)
    fe_eye = meas.eye(trx, fe, UI, sent, t_first, max_delay=6 * UI)
    figure("fe_eye_height_mv", fe_eye.height_v * 1e3)
    figure("fe_eye_width_ui", fe_eye.width_ui)

    figure("aggressor_edges", meas.count_edges(t, v_ta1, 0.0, 0.02) + meas.count_edges(t, v_ta2, 0.0, 0.02), "{:d}")

    # Energy: transmitter, receiver and one sixteenth of the clock path (its transmitter and
    # receiver), from the ammeters, over whole bytes after settling.
    sup = meas.read_wrdata(folder / "lane_supply.txt", ncols=8)
    ts = sup[:, 0]
    w0 = T_CAPTURE0 + T_SETTLE_RX
    w1 = w0 + 24 * TBYTE
    tx_rx = meas.energy_pj_per_bit(ts, [sup[:, 1], sup[:, 3]], vdd, w0, w1, 24 * 8)
    clock = meas.energy_pj_per_bit(ts, [sup[:, 5], sup[:, 7]], vdd, w0, w1, 24 * 8)
    figure("energy_pj_per_bit", tx_rx + clock / 16)
    # The breakdown over the same window, each block on its own ammeter (lane_energy.txt), checked against
    # the supplies' ammeters (energy_figures: a block missed or counted twice fails the bench).
    energy = meas.read_wrdata(folder / "lane_energy.txt", ncols=2 * len(order))
    parts = energy_figures(sup, energy, order, groups, vdd, w0, w1, 24 * 8)
    for group, value in parts.parts_pj.items():
        figure(f"energy_{group}_pj", value)
    figure("energy_parts_sum_pj", parts.sum_pj)
    figure("cpu_s_per_bit", cpu / (t_stop / UI))

    # The model on the same stimulus, its eye at the pad against the transistors' (relative errors), and
    # its sampling margins at the lane's delay code against the lane's: the model's front-end output
    # (no noise, no jitter) judged at the model's own clock edges (the fitted clock path and delay cell)
    # by the same meas.slicer_margin, over the same window.
    pad_m, edges_m = model_pad_run(env, params, streams, t_stop, "model_eye", dly=codes["dly"])
    model_eye_figures(meas.eye(pad_m[:, 0], pad_m[:, 1], UI, sent, t_first, max_delay=6 * UI), eye)
    model_fe_eye = meas.eye(pad_m[:, 0], pad_m[:, 2], UI, sent, t_first, max_delay=6 * UI)
    figure("model_fe_eye_height_mv", model_fe_eye.height_v * 1e3)
    figure("model_fe_eye_width_ui", model_fe_eye.width_ui)
    model_margins = {}
    for name, col in (("even", 1), ("odd", 2)):
        e = edges_m[:, col]
        e = e[(e > T_CAPTURE0 + T_SETTLE_RX) & (e < t_last)]
        model_margins[name] = meas.slicer_margin(pad_m[:, 0], pad_m[:, 2], e, sent, UI)
        figure(f"model_margin_{name}_early_ps", model_margins[name].early_s * 1e12)
        figure(f"model_margin_{name}_late_ps", model_margins[name].late_s * 1e12)
    err = meas.margin_error_pct(model_margins, margins)
    print(f"jiroa_bench: the model's largest margin error is the {err.slicer} slicer's {err.side} side: "
          f"{err.model_s * 1e12:.1f} ps against the lane's {err.lane_s * 1e12:.1f} ps", file=sys.stderr)
    figure("model_sampling_margin_err_pct", err.err_pct)
    # The model's bounce of the transmitters' supply for the same four lanes and bits against the lane's
    lane_supply_figures(env, folder, params, streams, t_stop)
    # The link budget on the same fit, beside the lane's figures (model/link_budget.py)
    budget_figures(env, params)
    # Where each slicer's edge sits in its window, the lane's and the model's, last: a slicer with no
    # window has no centre, and the bench then fails after every other figure is out
    lane_centre = centre_figures("", margins)
    model_centre = centre_figures("model_", model_margins)
    # the model's edge less the lane's, each from the middle of its own window (positive: the model's later)
    for name, shift in meas.centre_shift(model_centre, lane_centre).items():
        figure(f"model_sampling_centre_shift_{name}_ps", shift * 1e12)
    # the lane's decision instants, an aperture after the clock edges (the fit's slc_aperture_s, from the
    # slicer's aperture bench): where the slicers decide, against the middle of their windows
    aperture = characterise.read_params(Path(params).read_text())["slc_aperture_s"]
    figure("slc_aperture_ps", aperture * 1e12)
    decision = meas.decision_centre_error(lane_centre, aperture)
    figure("sampling_centre_error_decision_ps", decision.error_s * 1e12)
    figure("sampling_centre_error_decision_slicer", SLICERS.index(decision.slicer), "{:d}")
    for name in SLICERS:
        figure(f"sampling_centre_decision_{name}_ps", decision.signed_s[name] * 1e12)


def lane_supply_figures(env, folder, params, streams, t_stop):
    """The transmitter die's supply bounce, v(VDD_TX) - v(VSS_TX) peak-to-peak over the settled window
    (benches/supply.py), of the lane (its deck's lane_rails.txt) and of the model for the same four
    transmitters and bits on the same deck (`jiroa_model lane-supply`: SupplyCurrent of this run's fit
    through PackageSupply), side by side with their ratio (model_lane_supply_bounce_ratio)."""
    out = Path(env["SIGNOFF_DIR"]) / "model_supply"
    out.mkdir(parents=True, exist_ok=True)
    for key in ("victim", "agg1", "agg2"):
        write_bits(out / f"{key}.txt", streams[key])
    rails = out / "model_rails.txt"
    run_tool(env, "model_supply", [MODEL_TOOL, "lane-supply", "--params", Path(params),
                                   "--supply", Path(env["SIGNOFF_DIR"]) / "model" / "supply.txt",
                                   "--victim", out / "victim.txt", "--agg1", out / "agg1.txt", "--agg2", out / "agg2.txt",
                                   "--t-first", f"{T_FIRST_BIT:.6e}", "--t-first-agg", f"{T_CK0:.6e}",
                                   "--t-stop", f"{t_stop:.6e}", "--dt", f"{supply.MODEL_DT:g}", "--out", rails])
    t_lane, lane_r = supply.lane_rails(folder / "lane_rails.txt")
    t_model, model_r = supply.model_rails(rails)
    t0, t1 = supply.window(T_FIRST_BIT, len(streams["victim"]), UI, t_stop)
    for key, value in supply.compare(t_lane, lane_r, t_model, model_r, t0, t1).items():
        figure(key, value)


def centre_figures(prefix, margins):
    """How far each slicer's clock edge sits from the middle of its passing window (meas.centre_error on
    the lane's margins, or the model's with prefix "model_"): PREFIXsampling_centre_error_ps, the worse
    slicer's |(late - early) / 2|, PREFIXsampling_centre_error_slicer (0 even, 1 odd), and each slicer's
    signed figure PREFIXsampling_centre_<slicer>_ps (positive: the edge early of the middle). Returns
    the meas.CentreError."""
    centre = meas.centre_error(margins)
    figure(f"{prefix}sampling_centre_error_ps", centre.error_s * 1e12)
    figure(f"{prefix}sampling_centre_error_slicer", SLICERS.index(centre.slicer), "{:d}")
    for name in SLICERS:
        figure(f"{prefix}sampling_centre_{name}_ps", centre.signed_s[name] * 1e12)
    return centre


def padeye(env):
    """The pad-eye check: the lane's transmitters, shared supply and channel with the receivers cut down
    to their front ends (pad_deck), a few minutes of CPU instead of the lane's half hour; the eye at the
    receiver pad measured as the lane's, then the model on this corner's fit on the same stimulus."""
    body, streams, t_stop = pad_deck()
    deck_params = [".param fe_load=20f    $ two slicer inputs on each front-end output"]
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    folder, _ = run_deck(env, "padeye", "Jiroa pad-eye check: the lane's transmitters, channel and front ends",
                         "\n".join(deck_params) + "\n" + body)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    pads = meas.read_wrdata(folder / "pad_pads.txt", ncols=14)
    eye = meas.eye(pads[:, 0], pads[:, 3] - pads[:, 5], UI, streams["victim"], T_FIRST_BIT, max_delay=6 * UI)
    figure("pad_eye_height_mv", eye.height_v * 1e3)
    figure("pad_eye_width_ui", eye.width_ui)
    figure("pad_cpu_s", cpu)
    (folder / "pad_eye.json").write_text(json.dumps({
        "corner": env["SIGNOFF_CORNER"], "ui_s": UI, "t_first_s": T_FIRST_BIT, "best_delay_s": eye.best_delay_s,
        "height_mv": eye.height_v * 1e3, "width_ui": eye.width_ui}))

    model_eye_against(env, fit_model(env), streams, t_stop, eye)


def model_eye_against(env, params, streams, t_stop, eye):
    """The model's pad eye on these parameters for the same stimulus, and its relative errors against
    the transistors' eye (model_eye_height_err_pct, model_eye_width_err_pct)."""
    model_eye_figures(model_pad_eye(env, params, streams, t_stop), eye)


def model_eye_figures(model, eye):
    """The model's pad eye and its relative errors against the transistors' eye."""
    figure("model_eye_height_mv", model.height_v * 1e3)
    figure("model_eye_width_ui", model.width_ui)
    figure("model_eye_height_err_pct", relative_error_pct(model.height_v, eye.height_v))
    figure("model_eye_width_err_pct", relative_error_pct(model.width_ui, eye.width_ui))


def relative_error_pct(model, reference):
    """|model - reference| / |reference| * 100; the reference must not be 0."""
    if not reference:
        raise BenchError("a relative error against a zero reference")
    return abs(model - reference) / abs(reference) * 100.0


def main(argv):
    if len(argv) == 4 and argv[1] == "perturbed":     # the model alone on a parameter file (perturbed_alone)
        try:
            perturbed_alone(Path(argv[2]), Path(argv[3]))
        except (BenchError, meas.MeasureError) as error:
            print(f"jiroa_bench: {error}", file=sys.stderr)
            return 1
        return 0
    if len(argv) != 2 or argv[1] not in ("blocks", "lane", "padeye", "ibis"):
        print("usage: jiroa_bench.py blocks|lane|padeye|ibis, or jiroa_bench.py perturbed PARAMS OUT", file=sys.stderr)
        return 2
    cost.start(threads=BATHTUB_JOBS)   # the bathtubs at once (and the characterisation's second process)
    try:
        env = environment()
        {"blocks": blocks, "lane": lane, "padeye": padeye, "ibis": ibis_decks}[argv[1]](env)
    except (BenchError, meas.MeasureError) as error:
        print(f"jiroa_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
