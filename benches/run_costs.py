#!/usr/bin/env python3
"""The cost of every bench run of a sign-off, from its run folders: CI's table of wall and CPU time
against each bench's time-out.

    python3 benches/run_costs.py signoff/jiroa.toml build/signoff/jiroa [CONFIG FOLDER ...]

For each configuration and the folder that `signoff run` wrote, every run folder of the spec check
(FOLDER/spec/BENCH/RUN) and of each fault (FOLDER/faults/FAULT/run/spec/BENCH/RUN) is read:

- a command bench's run holds run_cost.txt (benches/cost.py): its wall and CPU time;
- a deck bench's run (its [[bench]] has `deck`) holds no Python process around ngspice: its wall time
  is from its first file to its last (signoff writes the deck and the cells first, the post script's
  log last), and ngspice prints no CPU time, so its CPU is not given (one ngspice thread: about its
  wall time).

The time-out of a run is its bench's `minutes` in the configuration, or signoff's default of 30
minutes where none is set (signoff help spec: "A run may take 30 minutes (minutes = N)").

Printed: one line for each bench of the spec check and each fault's rerun of a bench: its runs, the
longest run's wall time, the sum of its runs' CPU, its time-out and the longest wall time as a share of
it, marked `OVER HALF` where that share passes 50 %; then the CPU of all the runs. A run folder of a
command bench without its record (a run that was killed or crashed), a garbled record, a configuration
that can't be read, or a folder with no run at all is an error: the script says which and exits 1 after
printing what it could.
"""
import sys
import tomllib
from pathlib import Path
from typing import NamedTuple

DEFAULT_MINUTES = 30.0
RUN_COST = "run_cost.txt"


class CostError(RuntimeError):
    """A run folder or configuration that gives no cost."""


class Run(NamedTuple):
    bench: str          # the bench's name
    where: str          # "spec" or "fault NAME"
    run: str            # the run folder's name (corner, corner_sample_k)
    wall_s: float
    cpu_s: float        # None for a deck run (ngspice prints no CPU time)


def read_record(path):
    """wall_s, cpu_s and threads of a run_cost.txt (threads 1 where the line is absent: a record of an
    older bench); anything else in it, a time missing or not a number not below zero, or a thread count
    that is not a whole number of at least 1, is an error."""
    values = {}
    for number, raw in enumerate(Path(path).read_text().splitlines(), start=1):
        line = raw.strip()
        if not line:
            continue
        name, eq, value = line.partition("=")
        name = name.strip()
        if not eq or name not in ("wall_s", "cpu_s", "threads") or name in values:
            raise CostError(f"{path}:{number}: not a wall_s, cpu_s or threads line: {raw!r}")
        if name == "threads":
            try:
                values[name] = int(value)
            except ValueError:
                raise CostError(f"{path}:{number}: {value.strip()!r} is not a whole number") from None
            if values[name] < 1:
                raise CostError(f"{path}:{number}: threads = {values[name]} is below 1")
            continue
        try:
            values[name] = float(value)
        except ValueError:
            raise CostError(f"{path}:{number}: {value.strip()!r} is not a number") from None
        if not 0 <= values[name] < float("inf"):
            raise CostError(f"{path}:{number}: {name} = {values[name]} is no time")
    missing = [n for n in ("wall_s", "cpu_s") if n not in values]
    if missing:
        raise CostError(f"{path}: no {' or '.join(missing)}")
    return values["wall_s"], values["cpu_s"], values.get("threads", 1)


def read_cost(path):
    """wall_s and cpu_s of a run_cost.txt (read_record without the thread count)."""
    return read_record(path)[:2]


def folder_wall_s(folder):
    """Wall time of a deck run: its files' modification times, first to last, s."""
    times = [p.stat().st_mtime for p in Path(folder).rglob("*") if p.is_file()]
    if len(times) < 2:
        raise CostError(f"{folder}: fewer than two files, no wall time")
    return max(times) - min(times)


def benches(config):
    """{bench name: (time-out in minutes, is a deck bench)} of a configuration (its own [[bench]]
    entries; included limit files hold none)."""
    try:
        data = tomllib.loads(Path(config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CostError(f"{config}: {error}") from None
    out = {}
    for entry in data.get("bench", []):
        if "name" not in entry:
            raise CostError(f"{config}: a [[bench]] without a name")
        minutes = float(entry.get("minutes", DEFAULT_MINUTES))
        if not minutes > 0:
            raise CostError(f"{config}: bench {entry['name']} has minutes = {minutes}")
        out[entry["name"]] = (minutes, "deck" in entry)
    if not out:
        raise CostError(f"{config}: no [[bench]]")
    return out


def runs(folder, table):
    """Every run of FOLDER's spec check and faults, as Run; the problems found, as text."""
    folder = Path(folder)
    found, problems = [], []
    places = [("spec", folder / "spec")]
    places += [(f"fault {f.name}", f / "run" / "spec") for f in sorted((folder / "faults").glob("*"))
               if (f / "run" / "spec").is_dir()]
    for where, spec in places:
        if not spec.is_dir():
            problems.append(f"{spec}: no run folders")
            continue
        for bench_dir in sorted(p for p in spec.iterdir() if p.is_dir()):
            if bench_dir.name not in table:
                problems.append(f"{bench_dir}: no bench {bench_dir.name} in the configuration")
                continue
            _, deck = table[bench_dir.name]
            for run_dir in sorted(p for p in bench_dir.iterdir() if p.is_dir()):
                try:
                    if deck:
                        found.append(Run(bench_dir.name, where, run_dir.name, folder_wall_s(run_dir), None))
                    else:
                        record = run_dir / RUN_COST
                        if not record.is_file():
                            raise CostError(f"{run_dir}: no {RUN_COST} (the run was killed or crashed, "
                                            "or its bench does not call benches/cost.py)")
                        found.append(Run(bench_dir.name, where, run_dir.name, *read_cost(record)))
                except CostError as error:
                    problems.append(str(error))
    if not found:
        problems.append(f"{folder}: no bench run found")
    return found, problems


class Line(NamedTuple):
    where: str
    bench: str
    count: int
    wall_max_s: float
    longest: str
    cpu_sum_s: float    # None when any run is a deck run
    minutes: float
    share_pct: float    # the longest wall time over the time-out, %


def summarise(found, table):
    """One Line for each (where, bench), in the order first seen."""
    groups = {}
    for r in found:
        groups.setdefault((r.where, r.bench), []).append(r)
    out = []
    for (where, bench), rs in groups.items():
        minutes = table[bench][0]
        longest = max(rs, key=lambda r: r.wall_s)
        cpu = None if any(r.cpu_s is None for r in rs) else sum(r.cpu_s for r in rs)
        out.append(Line(where, bench, len(rs), longest.wall_s, longest.run, cpu, minutes,
                        100.0 * longest.wall_s / (minutes * 60.0)))
    return out


def report(lines, name):
    """The printed table of one configuration's lines."""
    text = [f"-- bench costs of {name} (wall and CPU from each run folder; time-out = the bench's minutes)",
            f"{'check':30s} {'bench':8s} {'runs':>4s} {'longest wall':>13s} {'CPU, all runs':>14s} "
            f"{'time-out':>9s} {'wall/time-out':>13s}"]
    for ln in lines:
        cpu = "deck (n/a)" if ln.cpu_sum_s is None else f"{ln.cpu_sum_s / 60:.1f} min"
        flag = "  OVER HALF" if ln.share_pct > 50.0 else ""
        text.append(f"{ln.where:30s} {ln.bench:8s} {ln.count:4d} {ln.wall_max_s / 60:9.1f} min {cpu:>14s} "
                    f"{ln.minutes:5.0f} min {ln.share_pct:12.0f} %{flag}   (longest: {ln.longest})")
    total = sum(ln.cpu_sum_s for ln in lines if ln.cpu_sum_s is not None)
    text.append(f"   CPU of the command benches' runs: {total / 60:.1f} min")
    return "\n".join(text)


def main(argv):
    if len(argv) < 3 or len(argv) % 2 == 0:
        print("usage: run_costs.py CONFIG FOLDER [CONFIG FOLDER ...]", file=sys.stderr)
        return 2
    failed = False
    for config, folder in zip(argv[1::2], argv[2::2]):
        try:
            table = benches(config)
        except CostError as error:
            print(f"run_costs: {error}", file=sys.stderr)
            failed = True
            continue
        found, problems = runs(folder, table)
        if found:
            print(report(summarise(found, table), config))
        for problem in problems:
            print(f"run_costs: {problem}", file=sys.stderr)
        failed |= bool(problems)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
