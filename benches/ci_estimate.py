#!/usr/bin/env python3
"""What `.ci/run` would take on a machine with fewer cores: an estimate from this run's own record.

    python3 benches/ci_estimate.py STAGES CORES CONFIG FOLDER [CONFIG FOLDER ...]

STAGES is the file that .ci/run writes as it goes (build/ci/stages.txt), one line a stage:

    cores = 8                                   the cores that this run had (its affinity)
    stage = 61 108.4 build                      a stage with no sign-off: wall s, CPU s, its name
    signoff = 1680 7480.2 signoff/jiroa.toml    `signoff run` of one configuration: wall s, CPU s, config

The CONFIG FOLDER pairs give each configuration's [[bench]] table and the folder that its `signoff run`
wrote (build/signoff/NAME), as for benches/run_costs.py; every `signoff =` line needs its pair.

The model; every figure in it is this run's own:
- A bench run (a run folder of the spec check or of a fault's rerun) is a job of work C (run_cost.txt's
  cpu_s; a deck run's wall time, one ngspice thread) that took W here with at most P threads at once
  (run_cost.txt's threads, benches/cost.py). It is taken as a part at one thread and a part at P
  threads that took W together here: a = (C - W) / (P - 1) seconds at P threads, s = W - a at one. Where
  C <= W or P = 1, the whole work C is at one thread (these benches are bound by their CPU: a run that
  took longer than its CPU here shared a busy machine's cores).
- signoff runs a check's bench runs in the order in which they started here, as many at once as the
  machine has cores (the count it took here: as many runs started together as there are cores), a new
  one as soon as one ends; the cores are shared evenly among the parts that run, none taking more than
  its threads. The spec check's runs first, then the faults' reruns.
- The rest (the stages with no bench run, and a signoff stage less the spans of its two checks' runs:
  DRC, LVS, extraction, the faults' copies and builds, signoff's own work) is, stage by stage, one job
  with as many threads as the cores here (the parallel builds); on m cores it takes
  W + (C - W) (M / m - 1) / (M - 1) with M the cores here, the most that its wall and CPU allow. A
  signoff stage's rest may hold more CPU than M x W (a fault's build runs while the runs of another
  fault do, inside the spans): the CPU past M x W is added at m cores, as if no core were idle then.
- The same model at this machine's own cores is printed beside each check's measured span, so that the
  model's error on this machine can be read.

Printed: a line for each stage (here, and estimated), the total, and whether it lies within BUDGET_MIN
(90 minutes: three quarters of the 120 minutes that the specification gives CI on a 2-core machine,
room for a slower one). A stages file or run folder that is missing, garbled, or that gives no run is
an error (exit 1).
"""
import sys
from collections import deque
from pathlib import Path
from typing import NamedTuple

sys.path.insert(0, str(Path(__file__).resolve().parent))
import run_costs  # noqa: E402
from run_costs import CostError  # noqa: E402

BUDGET_MIN = 90.0


class Job(NamedTuple):
    name: str
    start: float     # when it started here, s (the order signoff ran it in)
    end: float       # when it ended here, s
    serial: float    # work at one thread, s
    wide: float      # work at `threads` threads, CPU-s
    threads: int
    bench: str = ""  # its bench's name
    where: str = ""  # "spec", or "fault NAME"


def split(wall, cpu, threads):
    """(serial s, wide CPU-s) of a run that took WALL here with CPU s of work and at most THREADS."""
    if wall < 0 or cpu < 0 or threads < 1:
        raise CostError(f"wall {wall}, cpu {cpu}, threads {threads}: no run")
    if threads == 1 or cpu <= wall:
        return cpu, 0.0
    a = (cpu - wall) / (threads - 1)
    if a > wall:
        raise CostError(f"cpu {cpu:.1f} s in {wall:.1f} s is more than {threads} threads can do")
    return wall - a, a * threads


def waterfill(caps, cores):
    """Rates of parts that may each take at most CAPS[i] cores, sharing CORES evenly."""
    rates = [0.0] * len(caps)
    left, free = sorted(range(len(caps)), key=lambda i: caps[i]), float(cores)
    while left:
        share = free / len(left)
        i = left[0]
        if caps[i] <= share:
            rates[i] = float(caps[i])
            free -= caps[i]
            left.pop(0)
        else:
            for j in left:
                rates[j] = share
            break
    return rates


def schedule(jobs, cores):
    """(the time for JOBS, {job name: its wall there}), the jobs started in order of their start here, at
    most CORES at once, on CORES cores."""
    if cores < 1:
        raise CostError(f"{cores} cores")
    queue = deque(sorted(jobs, key=lambda j: (j.start, j.name)))
    running, t, walls = [], 0.0, {}    # [serial left, wide left, threads, name, started]
    while queue or running:
        while True:
            for r in running:
                if r[0] <= 1e-9 and r[1] <= 1e-9:
                    walls[r[3]] = t - r[4]
            running = [r for r in running if r[0] > 1e-9 or r[1] > 1e-9]
            if not queue or len(running) >= cores:
                break
            j = queue.popleft()
            running.append([j.serial, j.wide, j.threads, j.name, t])
        if not running:
            continue
        caps = [1 if r[0] > 1e-9 else r[2] for r in running]
        rates = waterfill(caps, cores)
        dt = min((r[0] if r[0] > 1e-9 else r[1]) / rate for r, rate in zip(running, rates))
        for r, rate in zip(running, rates):
            if r[0] > 1e-9:
                r[0] -= rate * dt
            else:
                r[1] -= rate * dt
        t += dt
    return t, walls


def makespan(jobs, cores):
    """The time for JOBS on CORES cores (schedule's)."""
    return schedule(jobs, cores)[0]


def rest_time(wall, cpu, here, cores):
    """Time on CORES of a stage part that took WALL s with CPU s here on HERE cores, as one job with
    HERE threads (split's parts): W + a (HERE / CORES - 1) with a = (C - W) / (HERE - 1)."""
    if wall < 0 or cpu < 0 or here < 1 or cores < 1:
        raise CostError(f"wall {wall}, cpu {cpu}, {here} cores here, {cores} cores: no stage")
    if cores >= here or here == 1 or cpu <= wall:
        return wall
    serial, wide = split(wall, cpu, here)
    return serial + wide / cores


def rest_part(wall, cpu, here, cores):
    """rest_time of a signoff stage's rest, whose CPU may pass what HERE cores give in its WALL: a fault's
    build runs while another fault's runs do, inside the checks' spans. The CPU past HERE x WALL is then
    added at CORES, as if no core were idle beside it."""
    fits = min(cpu, here * wall)
    return rest_time(wall, fits, here, cores) + (cpu - fits) / cores


def read_stages(path):
    """(cores here, [(kind, name, wall s, cpu s)]) of a stages file; anything garbled is an error."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise CostError(f"{path}: {error}") from None
    cores, stages = None, []
    for number, raw in enumerate(lines, start=1):
        if not raw.strip():
            continue
        key, eq, rest = raw.partition("=")
        key = key.strip()
        try:
            if key == "cores" and eq and cores is None:
                cores = int(rest)
                if cores < 1:
                    raise ValueError
                continue
            if key in ("stage", "signoff") and eq:
                wall, cpu, name = rest.split(None, 2)
                wall, cpu = float(wall), float(cpu)
                if not (0 <= wall < float("inf") and 0 <= cpu < float("inf")) or not name.strip():
                    raise ValueError
                stages.append((key, name.strip(), wall, cpu))
                continue
        except ValueError:
            pass
        raise CostError(f"{path}:{number}: not a cores, stage or signoff line: {raw!r}")
    if cores is None:
        raise CostError(f"{path}: no `cores =` line")
    if not stages:
        raise CostError(f"{path}: no stage")
    return cores, stages


def timed_runs(folder, table):
    """{"spec": [Job], "faults": [Job]} of a signoff folder's run folders (run_costs.runs' places)."""
    folder = Path(folder)
    places = [("spec", folder / "spec")]
    places += [("faults", f / "run" / "spec") for f in sorted((folder / "faults").glob("*"))
               if (f / "run" / "spec").is_dir()]
    out = {"spec": [], "faults": []}
    for where, spec in places:
        if not spec.is_dir():
            raise CostError(f"{spec}: no run folders")
        for bench_dir in sorted(p for p in spec.iterdir() if p.is_dir()):
            if bench_dir.name not in table:
                raise CostError(f"{bench_dir}: no bench {bench_dir.name} in the configuration")
            deck = table[bench_dir.name][1]
            for run_dir in sorted(p for p in bench_dir.iterdir() if p.is_dir()):
                name = f"{where} {spec.parent.parent.name if where == 'faults' else ''} {bench_dir.name}/{run_dir.name}"
                if deck:
                    times = [p.stat().st_mtime for p in run_dir.rglob("*") if p.is_file()]
                    if len(times) < 2:
                        raise CostError(f"{run_dir}: fewer than two files, no wall time")
                    start, end = min(times), max(times)
                    serial, wide, threads = end - start, 0.0, 1
                else:
                    record = run_dir / run_costs.RUN_COST
                    if not record.is_file():
                        raise CostError(f"{run_dir}: no {run_costs.RUN_COST}")
                    wall, cpu, threads = run_costs.read_record(record)
                    end = record.stat().st_mtime
                    start = end - wall
                    serial, wide = split(wall, cpu, threads)
                check = "spec" if where == "spec" else f"fault {spec.parent.parent.name}"
                out[where].append(Job(" ".join(name.split()), start, end, serial, wide, threads,
                                      bench_dir.name, check))
    if not out["spec"]:
        raise CostError(f"{folder}: no run of the spec check")
    return out


def span(jobs):
    return max(j.end for j in jobs) - min(j.start for j in jobs) if jobs else 0.0


def work(jobs):
    return sum(j.serial + j.wide for j in jobs)


def longest_lines(longest):
    """A line for each check's bench: its longest run's wall here and there, against its time-out
    (LONGEST: (wall there, job, time-out in minutes) of every run)."""
    by_bench = {}
    for wall_there, j, minutes in longest:
        key = (j.where, j.bench)
        if key not in by_bench or wall_there > by_bench[key][0]:
            by_bench[key] = (wall_there, j, minutes)
    out = []
    for (where, bench), (wall_there, j, minutes) in by_bench.items():
        share = 100.0 * wall_there / (60.0 * minutes)
        flag = "  OVER HALF" if share > 50.0 else ""
        out.append(f"   {'longest ' + where + ': ' + bench:41s} {(j.end - j.start) / 60:7.1f} m {'':>11s} "
                   f"{wall_there / 60:9.1f} m   {share:3.0f} % of its {minutes:.0f} min time-out{flag}")
    return out


def estimate(stages_path, cores, pairs):
    """The printed lines and the total estimate, s."""
    here, stages = read_stages(stages_path)
    tables = {}
    for config, folder in pairs:
        tables[str(Path(config))] = (run_costs.benches(config), folder)
    lines = [f"-- estimate of this run on {cores} cores (benches/ci_estimate.py: this run's own wall, CPU and "
             f"order of runs, on {here} cores here)",
             f"{'stage':44s} {'here':>9s} {'model here':>11s} {cores:>5d} cores"]
    total_here = total = 0.0
    longest = []        # (modelled wall there, job, time-out in minutes)
    for kind, name, wall, cpu in stages:
        if kind == "stage":
            t = rest_time(wall, cpu, here, cores)
            lines.append(f"{name:44s} {wall / 60:7.1f} m {'':>11s} {t / 60:9.1f} m")
        else:
            key = str(Path(name))
            if key not in tables:
                raise CostError(f"{stages_path}: no CONFIG FOLDER pair for {name}")
            table, folder = tables[key]
            runs = timed_runs(folder, table)
            spans = span(runs["spec"]) + span(runs["faults"])
            rest_wall = wall - spans
            if rest_wall < -2.0:
                raise CostError(f"{name}: its checks' runs span {spans:.0f} s, more than the stage's {wall:.0f} s")
            rest_cpu = max(cpu - work(runs["spec"]) - work(runs["faults"]), 0.0)
            t_rest = rest_part(max(rest_wall, 0.0), rest_cpu, here, cores)
            t = t_rest
            lines.append(f"signoff run {name:32s} {wall / 60:7.1f} m {'':>11s}")
            for check in ("spec", "faults"):
                jobs = runs[check]
                if not jobs:
                    continue
                t_check, walls = schedule(jobs, cores)
                t += t_check
                lines.append(f"   {check + ' check, ' + str(len(jobs)) + ' runs':41s} {span(jobs) / 60:7.1f} m "
                             f"{makespan(jobs, here) / 60:9.1f} m {t_check / 60:9.1f} m")
                longest.extend((walls[j.name], j, table[j.bench][0]) for j in jobs)
            lines.append(f"   {'the rest (drawn checks, fault builds)':41s} {max(rest_wall, 0.0) / 60:7.1f} m "
                         f"{'':>11s} {t_rest / 60:9.1f} m")
            lines.extend(longest_lines(longest))
            longest = []
        total_here += wall
        total += t
    within = "within" if total / 60 <= BUDGET_MIN else "OVER"
    lines.append(f"{'the whole run':44s} {total_here / 60:7.1f} m {'':>11s} {total / 60:9.1f} m   "
                 f"({within} {BUDGET_MIN:.0f} minutes on {cores} cores)")
    return lines, total


def main(argv):
    if len(argv) < 5 or len(argv) % 2 == 0:
        print("usage: ci_estimate.py STAGES CORES CONFIG FOLDER [CONFIG FOLDER ...]", file=sys.stderr)
        return 2
    try:
        cores = int(argv[2])
        lines, _ = estimate(argv[1], cores, list(zip(argv[3::2], argv[4::2])))
    except (CostError, ValueError) as error:
        print(f"ci_estimate: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
