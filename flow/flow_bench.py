#!/usr/bin/env python3
"""The command bench `flow` of signoff/jiroa.toml: the stock OpenROAD flow on the logic, its figures.

    python3 flow/flow_bench.py [--work DIR] [--no-run]

Runs flow/run_flow.py (the ORFS flow on jiroa_ctrl for sky130hd, then each corner timed alone) in
DIR (default: orfs/ in $SIGNOFF_DIR, else build/flow), unless --no-run, then reads its reports and
prints one `name = number` line a figure:

    period_ns             clk_word's period as the timing read it (the SDC written back by the
                          slow corner's session)
    derate_pct            the smallest of the four derates (cell and net delays, early and late)
                          in that SDC, as a percentage off 1
    setup_slack_slow_ns   report_worst_slack -max with only the slow Liberty (ss_100C_1v60) loaded,
    hold_slack_slow_ns    -min; on 6_final.odb with 6_final.spef, clocks propagated
    setup_slack_fast_ns   the same with only the fast Liberty (ff_n40C_1v95) loaded
    hold_slack_fast_ns
    route_violations      the last `DRT-0199 Number of violations` of the detailed route's log
                          (checked against detailedroute__route__drc_errors of 5_2_route.json)
    antenna_violations    the last `ANT-0002 Found N net violations` of that log (checked against
                          detailedroute__antenna__violating__nets)
    logic_cells           cells of the routed logic (every instance but fill, decap, tap and
                          diode cells) and their area, from the slow corner's session
    logic_area_um2
    logic_flops
    flow_wall_s           the flow's wall and CPU time (run_flow.py; absent with --no-run)
    flow_cpu_s

A missing report, a line that is not there once (where once is asked) or a value that is not a
number makes it exit non-zero with no figure printed: never a silent zero.
"""
import argparse
import json
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))
import run_flow  # noqa: E402
sys.path.insert(0, str(ROOT / "benches"))
import cost  # noqa: E402  (this run's wall and CPU time, for CI's table)

NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    """A report of the flow is missing or cannot be read."""


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: not written")
    return path.read_text(errors="replace")


def to_float(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{what}: {text!r} is not finite")
    return value


def parse_route_violations(text):
    """The last `[INFO DRT-0199] Number of violations = N.` of a detailed-route log (the count after
    the router's last iteration); none raises FlowError."""
    counts = re.findall(r"DRT-0199\]\s+Number of violations\s*=\s*(\d+)", text)
    if not counts:
        raise FlowError("route log: no 'DRT-0199 Number of violations' line")
    return int(counts[-1])


def parse_antenna_violations(text):
    """The last `[INFO ANT-0002] Found N net violations.` of a log (check_antennas after the detailed
    route); none raises FlowError."""
    counts = re.findall(r"ANT-0002\]\s+Found\s+(\d+)\s+net violations", text)
    if not counts:
        raise FlowError("route log: no 'ANT-0002 Found N net violations' line")
    return int(counts[-1])


def parse_route_json(text):
    """(drc_errors, antenna violating nets) from ORFS's 5_2_route.json metrics."""
    try:
        data = json.loads(text)
    except json.JSONDecodeError as err:
        raise FlowError(f"5_2_route.json: {err}") from None
    out = []
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = data.get(key)
        if not isinstance(value, int) or isinstance(value, bool):
            raise FlowError(f"5_2_route.json: {key} = {value!r} is not a count")
        out.append(value)
    return tuple(out)


def parse_worst_slack(text):
    """(setup, hold) worst slack in ns from one corner's session: its single `worst slack max X` and
    `worst slack min X` lines (OpenSTA's report_worst_slack)."""
    out = []
    for kind in ("max", "min"):
        found = re.findall(rf"^worst slack {kind} (\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise FlowError(f"timing log: {len(found)} lines 'worst slack {kind} X' (one expected)")
        out.append(to_float(found[0], f"worst slack {kind}"))
    return tuple(out)


def parse_logic_cells(text):
    """(cells, flops, area in um2) from the `jiroa logic ...` lines of a corner's session."""
    out = []
    for key, conv in (("cells", int), ("flops", int), ("area_um2", float)):
        found = re.findall(rf"^jiroa logic {key} (\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise FlowError(f"timing log: {len(found)} lines 'jiroa logic {key}' (one expected)")
        value = to_float(found[0], key)
        if conv is int:
            if value != int(value):
                raise FlowError(f"jiroa logic {key}: {found[0]!r} is not a count")
            value = int(value)
        if value <= 0:
            raise FlowError(f"jiroa logic {key} = {found[0]}: nothing counted")
        out.append(value)
    return tuple(out)


def parse_sdc(text, clock="clk_word"):
    """(period of CLOCK in ns, smallest derate in %) from an SDC written by OpenSTA's write_sdc: one
    create_clock of that name, and set_timing_derate lines covering early and late, cell and net
    delays (each derate counts as |factor - 1|)."""
    clocks = [line for line in text.splitlines()
              if line.startswith("create_clock") and re.search(rf"-name\s+{clock}(\s|$)", line)]
    if len(clocks) != 1:
        raise FlowError(f"SDC: {len(clocks)} create_clock lines of {clock} (one expected)")
    m = re.search(rf"-period\s+({NUM})(\s|$)", clocks[0])
    if not m:
        raise FlowError(f"SDC: no -period in {clocks[0]!r}")
    period = to_float(m.group(1), "period")
    if period <= 0:
        raise FlowError(f"SDC: period {period} of {clock}")
    derates = {}
    for line in text.splitlines():
        if not line.startswith("set_timing_derate"):
            continue
        words = line.split()
        m = re.fullmatch(NUM, words[-1])
        if not m:
            raise FlowError(f"SDC: no factor at the end of {line!r}")
        factor = to_float(words[-1], "derate")
        kinds = [k for k in ("cell_delay", "net_delay") if f"-{k}" in words] or ["cell_delay", "net_delay"]
        sides = [s for s in ("early", "late") if f"-{s}" in words] or ["early", "late"]
        for k in kinds:
            for s in sides:
                derates.setdefault((k, s), []).append(factor)
    needed = [(k, s) for k in ("cell_delay", "net_delay") for s in ("early", "late")]
    missing = [f"{s} {k}" for k, s in needed if (k, s) not in derates]
    if missing:
        raise FlowError(f"SDC: no derate on {', '.join(missing)}")
    pct = min(abs(f - 1.0) * 100.0 for key in needed for f in derates[key])
    for k, s in needed:
        for f in derates[(k, s)]:
            if (s == "early" and f > 1.0) or (s == "late" and f < 1.0):
                raise FlowError(f"SDC: {s} derate {f} on {k} goes the wrong way")
    return period, pct


def parse_flow_time(text):
    """(wall, cpu) seconds from run_flow.py's flow_time.txt."""
    out = []
    for key in ("flow_wall_s", "flow_cpu_s"):
        found = re.findall(rf"^{key} = (\S+)$", text, re.M)
        if len(found) != 1:
            raise FlowError(f"flow_time.txt: {len(found)} lines {key} (one expected)")
        out.append(to_float(found[0], key))
    return tuple(out)


def figures(work, timed=True):
    """Every figure of a flow run folder, as a list of (name, value)."""
    work = Path(work)
    logs = work / "logs" / "sky130hd" / "jiroa" / "base"
    route_log = read_text(logs / "5_2_route.log")
    route = parse_route_violations(route_log)
    antenna = parse_antenna_violations(route_log)
    j_route, j_antenna = parse_route_json(read_text(logs / "5_2_route.json"))
    if (j_route, j_antenna) != (route, antenna):
        raise FlowError(f"5_2_route.json gives {j_route} route and {j_antenna} antenna violations, "
                        f"its log {route} and {antenna}")
    period, derate = parse_sdc(read_text(work / "timing_slow.sdc"))
    setup_s, hold_s = parse_worst_slack(read_text(work / "timing_slow.log"))
    setup_f, hold_f = parse_worst_slack(read_text(work / "timing_fast.log"))
    cells, flops, area = parse_logic_cells(read_text(work / "timing_slow.log"))
    out = [("period_ns", period), ("derate_pct", derate),
           ("setup_slack_slow_ns", setup_s), ("hold_slack_slow_ns", hold_s),
           ("setup_slack_fast_ns", setup_f), ("hold_slack_fast_ns", hold_f),
           ("route_violations", route), ("antenna_violations", antenna),
           ("logic_cells", cells), ("logic_flops", flops), ("logic_area_um2", area)]
    if timed:
        wall, cpu = parse_flow_time(read_text(work / "flow_time.txt"))
        out += [("flow_wall_s", wall), ("flow_cpu_s", cpu)]
    return out


def fmt(value):
    if isinstance(value, int):
        return str(value)
    return f"{value:.1f}" if abs(value) >= 1000 else f"{value:.4f}"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    default = Path(os.environ["SIGNOFF_DIR"]) / "orfs" if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow"
    ap.add_argument("--work", default=str(default))
    ap.add_argument("--no-run", action="store_true", help="read an existing run folder")
    args = ap.parse_args(argv)
    try:
        cores = run_flow.flow_cores()   # the flow's NUM_CORES (CORES, or JIROA_FLOW_CORES)
    except SystemExit as err:
        print(f"flow_bench: {err}", file=sys.stderr)
        return 1
    cost.start(threads=cores)
    try:
        if not args.no_run:
            run_flow.run(args.work, cores)
        found = figures(args.work, timed=not args.no_run)
    except (FlowError, SystemExit) as err:
        print(f"flow_bench: {err}", file=sys.stderr)
        return 1
    print(f"flow_bench: run folder {args.work}", file=sys.stderr)
    malloc = Path(args.work) / "flow_malloc.txt"
    if malloc.is_file():   # run_flow.py's allocator (not a figure; older run folders have none)
        print(f"flow_bench: {malloc.read_text().strip()}", file=sys.stderr)
    for name, value in found:
        print(f"{name} = {fmt(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
