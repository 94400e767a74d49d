"""Running ngspice for Jiroa's command benches: the helpers that benches/jiroa_bench.py and
benches/characterise.py share.

signoff runs a command bench from the project's root with SIGNOFF_HEADER (models, corner, temperature,
`.param vdd`), SIGNOFF_NETLIST (the leaf cells, as netlisted from cells/), SIGNOFF_DIR (the run
folder), SIGNOFF_CORNER and SIGNOFF_VDD set. Every deck written here includes both files, then the
hand-written SPICE levels of netlists/ and the bench-only package models of channel/. A deck runs in its
own folder of the run, on one thread; a failed run, or a log that carries an error line, raises
BenchError, so no figure is ever read from a failed simulation.

A deck that depends on no other may run in a second process beside the bench's own sequence (Beside),
but only when the machine has room at that moment (spare_cores): signoff gives each bench run one
core, and second processes on a machine whose cores are all taken slow every run beside them
(docs/notes/ci-beside-offset-time-out.md). Either way each deck runs alone in its own folder on one
thread, so the figures do not depend on it; only the time does.
"""
import contextlib
import io
import multiprocessing
import os
import re
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent


class BenchError(RuntimeError):
    """A simulation or a measurement of a bench failed; the bench exits non-zero."""


def environment():
    """The files and values that signoff gives a command bench; each must be there."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} not set "
                         "(run `signoff sim signoff/jiroa.toml BENCH --corner tt`)")
    env = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(env[name]).is_file():
            raise BenchError(f"{name} names {env[name]}, which is not a file")
    return env


def includes(env):
    """The lines that put models, leaf cells, SPICE levels and package models in front of a deck."""
    lines = [f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"]
    lines += [f".include {path}" for path in sorted((ROOT / "netlists").glob("*.spice"))]
    lines += [f".include {path}" for path in sorted((ROOT / "channel").glob("*.spice"))]
    return lines


# Lines of an ngspice log that make its results worthless.
_BAD_LINE = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|"
                       r"Unable to open|could not find a valid modelname|no such vector")


def run_deck(env, name, title, body):
    """Write the deck NAME in its own folder of the run, run ngspice on one thread, return (folder, log)."""
    folder = Path(env["SIGNOFF_DIR"]) / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([f"* {title} (corner {env['SIGNOFF_CORNER']})", *includes(env), body, ".end", ""]))
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines() if _BAD_LINE.search(line)]
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice failed on {deck}: {bad[0] if bad else 'exit ' + str(done.returncode)}; see {log}")
    return folder, text


def run_fragment(env, name, folder=None, params=None, sources=None):
    """Run benches/blocks/NAME.cir (sources, DUT, loads, analysis and control; no models or cells) in the
    run's folder FOLDER (default NAME). PARAMS, a dict, goes in front of the fragment as `.param` lines:
    values that an earlier deck of the same bench measured (for example an operating point). SOURCES, a
    list of netlist lines (one element or control line each), goes after them: sources that the bench
    script made from an earlier deck's waveforms, as the fragment's comments describe."""
    path = ROOT / "benches" / "blocks" / f"{name}.cir"
    if not path.is_file():
        raise BenchError(f"the block bench {path.relative_to(ROOT)} is missing")
    head = ""
    if params:
        for key, value in params.items():
            if not re.fullmatch(r"[a-z_][a-z0-9_]*", key) or not np.isfinite(float(value)):
                raise BenchError(f"parameter {key} = {value} for {name}.cir is not a name and a finite number")
        head = "* ---- parameters measured by an earlier deck of this bench\n"
        head += "".join(f".param {key}={float(value):.9g}\n" for key, value in params.items())
    if sources:
        for line in sources:
            if not isinstance(line, str) or not line.strip() or "\n" in line or line.lstrip().startswith(("*", "+")):
                raise BenchError(f"a source line for {name}.cir is empty, a comment or more than one line: {line!r}")
        head += "* ---- sources made by the bench script from an earlier deck of this bench\n"
        head += "".join(f"{line}\n" for line in sources)
    return run_deck(env, folder or name, f"Jiroa block bench {name}", head + path.read_text())


# ---------------------------------------------------------------------------------------------
# Bench sources without breakpoints
# ---------------------------------------------------------------------------------------------

_SOURCE_LINE = re.compile(r"^V(\w+) (\S+) (\S+) (PWL|PULSE)\((.*)\)$")


def source_points(kind, args, t_end):
    """The corners [(t, value)] of a PWL or PULSE source (ngspice's argument text ARGS; values stay as
    written, a number or a {parameter}) from t = 0 to past T_END, the last value held to t = 1 s."""
    words = args.split()
    try:
        return _source_points(kind, words, t_end)
    except ValueError:
        raise BenchError(f"a {kind} with a time that is not a number: {args!r}") from None


def _source_points(kind, words, t_end):
    args = " ".join(words)
    if kind == "PWL":
        if len(words) < 4 or len(words) % 2:
            raise BenchError(f"a PWL needs time-value pairs, got {args!r}")
        points = [(float(t), v) for t, v in zip(words[0::2], words[1::2])]
        if points[0][0] != 0 or any(b[0] <= a[0] for a, b in zip(points, points[1:])):
            raise BenchError(f"a PWL's times must start at 0 and increase: {args!r}")
    else:
        if len(words) != 7:
            raise BenchError(f"a PULSE needs V1 V2 TD TR TF PW PER, got {args!r}")
        v1, v2 = words[:2]
        td, tr, tf, pw, per = (float(w) for w in words[2:])
        if min(tr, tf, pw) <= 0 or td <= 0 or tr + pw + tf >= per:
            raise BenchError(f"a PULSE this bench does not write: {args!r}")
        points, k = [(0.0, v1)], 0
        while td + k * per <= t_end:
            t0 = td + k * per
            points += [(t0, v1), (t0 + tr, v2), (t0 + tr + pw, v2), (t0 + tr + pw + tf, v1)]
            k += 1
    if points[-1][0] >= 1.0:
        raise BenchError("a source corner at or past 1 s")
    return points + [(1.0, points[-1][1])]


def without_breakpoints(lines, t_end):
    """The bench's PWL and PULSE voltage sources among LINES as B-sources that follow the same
    piecewise-linear waveform (ngspice's pwl(time, ...)) to past T_END and hold it after; every other
    line as it was. Why: ngspice makes each corner of a PWL or PULSE source a breakpoint, lands a time
    point on it and restarts from a tenth of the previous step at first order; the lane's sources put
    some 11 corners in each nanosecond, which cost 14 % of its Newton iterations at an 8 ps largest step
    and 24 % at 16 ps, where the circuit's own edges needed no shorter steps (docs/notes/ci-time-lane.md).
    A B-source sets no breakpoint; its waveform and its resistor to the node are the PWL's."""
    out = []
    for line in lines:
        m = _SOURCE_LINE.match(line)
        if not m:
            if re.match(r"^V\S* .*\b(PWL|PULSE|SIN|EXP)\(", line, re.IGNORECASE):
                raise BenchError(f"a source line without_breakpoints cannot read: {line}")
            out.append(line)
            continue
        name, plus, minus, kind, args = m.groups()
        points = source_points(kind, args, t_end)
        out.append(f"B{name} {plus} {minus} V=pwl(time, " + ", ".join(f"{t:.6e}, {v}" for t, v in points) + ")")
    return out


def echoed(text, name):
    """A value that a deck echoed as `name = number`; it must be there once."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
    if len(found) != 1:
        raise BenchError(f"the deck printed {len(found)} values of {name}, not one")
    try:
        value = float(found[0])
    except ValueError:
        raise BenchError(f"the deck printed {name} = {found[0]}, not a number") from None
    if not np.isfinite(value):
        raise BenchError(f"the deck printed {name} = {found[0]}")
    return value


def figure(name, value, fmt="{:.4g}"):
    print(f"{name} = {fmt.format(value)}", flush=True)


def spare_cores(loadavg=None, cores=None):
    """The cores this process may run on (os.sched_getaffinity) less the other tasks that /proc/loadavg
    counts as runnable now (its fourth field, RUNNABLE/TOTAL, an instant count, not the averages; this
    process itself is not counted): negative when more tasks want a core than there are cores. LOADAVG
    and CORES stand in for the file's text and the core count in tests; text that does not read fails."""
    if loadavg is None:
        loadavg = Path("/proc/loadavg").read_text()
    if cores is None:
        cores = len(os.sched_getaffinity(0))
    fields = loadavg.split()
    found = re.fullmatch(r"(\d+)/(\d+)", fields[3]) if len(fields) >= 5 else None
    if not found:
        raise BenchError(f"/proc/loadavg reads {loadavg.strip()!r}: no RUNNABLE/TOTAL field")
    runnable = int(found.group(1))
    return cores - max(runnable - 1, 0)


def _captured(function, args):
    """function(*args) with what it prints caught: (its result, the printed text)."""
    out = io.StringIO()
    with contextlib.redirect_stdout(out):
        value = function(*args)
    return value, out.getvalue()


class Beside:
    """function(*args), decks that depend on nothing the caller does next, run in a second process while
    the caller goes on, if no more other tasks want a core than there are cores when the Beside is made
    (spare_cores at least 0: with the caller's own deck and this one the machine then runs at most two
    processes more than its cores, for a while); otherwise it runs in this process at result(), after
    the caller's own work. Use as

        with Beside(function, arg, ...) as side:
            ...                      # the caller's own work
            value = side.result()    # waits (or runs it); prints what function printed; returns or raises

    What the function prints is written out at result() in both cases, so the output is the same and in
    the same order whichever way it ran. A second process is a fresh interpreter (spawn), so that no
    numerical library's threads are forked; leaving the block, even on the caller's error, waits for it.
    `beside` says which way it runs (SPARE stands in for spare_cores() in tests, and forces the
    choice: 1 beside, -1 in this process)."""

    def __init__(self, function, *args, spare=None):
        self._call = (function, args)
        self.beside = (spare_cores() if spare is None else spare) >= 0
        self._pool = self._future = None
        if self.beside:
            self._pool = ProcessPoolExecutor(max_workers=1, mp_context=multiprocessing.get_context("spawn"))
            self._future = self._pool.submit(_captured, function, args)

    def result(self):
        if self._future is not None:
            value, printed = self._future.result()
        else:
            value, printed = _captured(*self._call)
        sys.stdout.write(printed)
        sys.stdout.flush()
        return value

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        if self._pool is not None:
            self._pool.shutdown(wait=True)
        return False
