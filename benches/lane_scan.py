#!/usr/bin/env python3
"""The lane's timing margin in transistors: the forwarded clock moved early and late to the first error.

    python3 benches/lane_scan.py [--run RUN] [--corners tt,ss,ff] [--out OUT] [--jobs 4]
    make lane-scan [LANE_RUN=RUN]            the same, with the defaults below

RUN is the folder that `signoff run signoff/jiroa.toml` (or CI, `.ci/run`) wrote, holding
spec/lane/CORNER/ for each corner: by default build/signoff/jiroa of this checkout; for a CI run kept in
another checkout, that checkout's build/signoff/jiroa. Each lane run of the scan is the lane bench
(benches/jiroa_bench.py lane) through `signoff sim signoff/jiroa.toml lane --corner C --at
clock_shift_ps=DT -j 1` with JIROA_LANE_FROM set to RUN's lane run at that corner: the same fit and
trained codes (no characterisation, no training), the same victim, channel, receiver and codes, and the
forwarded clock's bench phases CKQ/CKQB moved by DT picoseconds (positive: later). Each run is one ngspice
process of one thread; at most --jobs run at once. Everything is written into OUT, by default $RUNS/lane_scan
(lane_scan in the build tree's work folder, README.md "Set-up").

At each corner the scan runs the lane at DT = 0 first: every figure that it shares with RUN's lane run
must be the same (the parameter given as 0 and the reused fit and codes change nothing), and it gives
the alignment of the received bits with the bits sent. Then on each side (early, late) it brackets the
first error within half a UI of the trained instant (DT = -+HALF_UI_PS) and bisects between an error-free
shift and an erring one until they are at most --step-ps apart. A run is error-free when it has no error
and its bits line up with the bits sent as at DT = 0 (Probe.clean): a shift that carries the slicers
into the next eye errs by a bit's slip, even with no error counted. A half UI that is error-free leaves
that side open (no wall within half a UI). Every lane run's deck must be RUN's deck but for the
forwarded clock's two sources, moved by DT, and its leaf netlists must be RUN's (same_deck).

It prints, for each corner, the error-free span (its early and late ends, the nearest erring shifts
beyond them, its width and its middle against the trained instant), beside RUN's lane figures
sampling_margin (from the clock edge) and sampling_centre_error_decision_ps, and the model's noiseless
window of the bit at the same codes (model_window: `jiroa_model bathtub` with no noise and no jitter,
ISI and crosstalk over every pattern, the walls where a decision first errs; both slicers), and writes
OUT/scan.json (benches/plot_margin_scan.py draws it). A lane run that fails before it prints its errors
and bits, a deck that is not RUN's, or a figure at DT = 0 that is not RUN's fails the scan (exit 1).
"""
import argparse
import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import meas  # noqa: E402  (read_bathtub, bathtub_walls: tests/test_bathtub_margin.py)

UI_PS = 500.0
HALF_UI_PS = UI_PS / 2      # the bracket's end on each side: past about half a UI late the slicers reach the next eye
STEP_PS = 10.0              # the bisection stops when the error-free and the erring shift are this close
BYTE_BITS = 8               # the lane compares from the first byte read after settling (see Probe.clean)
CORNERS = ("tt", "ss", "ff")
MODEL_TOOL = ROOT / "build" / "model" / "jiroa_model"
# The model's noiseless window: the bathtub tool with no noise and no jitter gives the BER over every
# pattern of ISI and crosstalk, exactly 0 where no pattern errs (its file's floor is log10 BER = -300); the
# walls are read where it leaves that floor.
MODEL_WINDOW_BER = 1e-299
LANE_BIT = 7
# figures of the lane run at DT = 0 that need not equal RUN's: its CPU time
RUN_TO_RUN = {"cpu_s_per_bit"}
# figures that the comparison at DT = 0 must find in both runs
MUST_MATCH = ("errors", "bits", "eye_height_mv", "eye_width_ui", "sampling_margin_ui", "margin_even_early_ps",
              "margin_even_late_ps", "margin_odd_early_ps", "margin_odd_late_ps", "energy_pj_per_bit",
              "sampling_centre_error_decision_ps", "model_sampling_margin_err_pct")


class ScanError(RuntimeError):
    """A scan that can't go on: a missing or garbled input, a lane run that failed, a deck not RUN's."""


# ---------------------------------------------------------------------------------------------
# Reading a bench's log
# ---------------------------------------------------------------------------------------------

FIGURE_LINE = re.compile(r"([A-Za-z_]\w*) = (\S+)")


def read_figures(text, where="the log"):
    """The `name = number` lines of a command bench's log (stdout and stderr together: every other line
    is left alone) as {name: float}. A name printed twice, or a value that is not a finite number, is a
    ScanError."""
    found = {}
    for line in text.splitlines():
        m = FIGURE_LINE.fullmatch(line.strip())
        if not m:
            continue
        name, word = m.groups()
        try:
            value = float(word)
        except ValueError:
            raise ScanError(f"{where}: {name} = {word!r} is not a number") from None
        if not math.isfinite(value):
            raise ScanError(f"{where}: {name} = {word}")
        if name in found:
            raise ScanError(f"{where}: {name} is printed twice")
        found[name] = value
    return found


def whole(figures, name, where="the log"):
    """A figure that must be there and be a whole number."""
    if name not in figures:
        raise ScanError(f"{where}: no {name} was printed")
    value = figures[name]
    if value != int(value):
        raise ScanError(f"{where}: {name} = {value:g} is not a whole number")
    return int(value)


def bench_error(text):
    """The bench's last own error line (`jiroa_bench: ...`), or ''."""
    lines = [line for line in text.splitlines() if line.startswith("jiroa_bench: ")]
    return lines[-1][len("jiroa_bench: "):] if lines else ""


class Probe(NamedTuple):
    """One lane run of the scan: the shift DT (ps), errors and bits compared, and first_bit, the index of
    the sent bit that the first received bit was compared with (the bench's compare_first_sent_bit)."""
    dt_ps: float
    errors: int
    bits: int
    first_bit: int

    def clean(self, reference):
        """Error-free, with the bits lined up as at DT = 0 (REFERENCE, that run's first_bit). The lane
        compares from the first byte that its byte clock reads after settling, and a shift that moves a
        byte clock edge across that time starts the comparison a byte (8 bits) earlier or later, with no
        slip (at ff an edge sits 170 ps before it); a slip to the next eye moves the alignment by a bit,
        which is not a multiple of 8."""
        return self.errors == 0 and (self.first_bit - reference) % BYTE_BITS == 0


def probe_from_log(text, dt_ps, codes, where="the lane run"):
    """A Probe from a scan run's command log: its clock_shift_ps must be DT_PS, its trained codes CODES
    ({trim_e, trim_o, dly}); errors and bits whole numbers with 0 <= errors <= bits and bits > 0. A lane
    run that stopped before it printed them is a ScanError (with the bench's own error)."""
    figures = read_figures(text, where)
    missing = [name for name in ("clock_shift_ps", "errors", "bits", "compare_first_sent_bit") if name not in figures]
    if missing:
        raise ScanError(f"{where}: no {', '.join(missing)} printed (the bench: {bench_error(text) or 'no error line'})")
    if abs(figures["clock_shift_ps"] - dt_ps) > 1e-6:
        raise ScanError(f"{where}: the bench moved the clock by {figures['clock_shift_ps']:g} ps, not {dt_ps:g}")
    for key, value in codes.items():
        if whole(figures, f"trained_{key}", where) != value:
            raise ScanError(f"{where}: trained_{key} = {figures[f'trained_{key}']:g}, not RUN's {value}")
    errors, bits = whole(figures, "errors", where), whole(figures, "bits", where)
    if not 0 <= errors <= bits or bits <= 0:
        raise ScanError(f"{where}: {errors} errors in {bits} bits")
    return Probe(float(dt_ps), errors, bits, whole(figures, "compare_first_sent_bit", where))


def same_figures(reference, scan):
    """The figures that the lane run at DT = 0 (SCAN) and RUN's lane run (REFERENCE) both printed,
    outside RUN_TO_RUN, that differ: [(name, RUN's, the scan's)]. Each of MUST_MATCH must be in both."""
    for name in MUST_MATCH:
        if name not in reference or name not in scan:
            raise ScanError(f"the comparison at DT = 0 has no {name} in {'RUN' if name not in reference else 'the scan'}")
    return [(name, reference[name], scan[name]) for name in sorted(set(reference) & set(scan) - RUN_TO_RUN)
            if reference[name] != scan[name]]


# ---------------------------------------------------------------------------------------------
# The decks: RUN's but for the forwarded clock
# ---------------------------------------------------------------------------------------------

CLOCK_SOURCES = ("BCKQP", "BCKQN")    # the forwarded clock's bench phases in the lane deck (without_breakpoints)


def clock_start(line):
    """The time (s) of the first corner after t = 0 of a forwarded-clock source line `B... V=pwl(time, 0,
    v, t1, v, ...)`: the start of its first edge."""
    m = re.search(r"pwl\(time,\s*([^,]+),\s*[^,]+,\s*([^,]+),", line)
    if not m or float(m.group(1)) != 0.0:
        raise ScanError(f"not a forwarded-clock source the scan can read: {line[:80]!r}")
    return float(m.group(2))


def same_deck(reference, scan, dt_ps):
    """Whether the scan's lane deck (text SCAN) is RUN's (REFERENCE) with the forwarded clock moved by
    DT_PS: every line but the .include lines (paths) and the two clock sources equal, in order; each
    clock source's first edge DT_PS later (within 0.01 ps). Returns '' when it is, else what differs."""
    def lines(text):
        return [line for line in text.splitlines() if not line.startswith(".include ")]
    a, b = lines(reference), lines(scan)
    if len(a) != len(b):
        return f"{len(b)} lines against RUN's {len(a)}"
    seen = 0
    for number, (x, y) in enumerate(zip(a, b), start=1):
        name = x.split(" ", 1)[0]
        if name in CLOCK_SOURCES:
            if y.split(" ", 1)[0] != name:
                return f"line {number}: {y[:40]!r} where RUN has {name}"
            seen += 1
            moved = (clock_start(y) - clock_start(x)) * 1e12
            if abs(moved - dt_ps) > 0.01:
                return f"{name} moved by {moved:.3f} ps, not {dt_ps:g}"
        elif x != y:
            return f"line {number}: {y[:60]!r} against RUN's {x[:60]!r}"
    if seen != len(CLOCK_SOURCES):
        return f"{seen} forwarded-clock sources, not {len(CLOCK_SOURCES)}"
    return ""


# ---------------------------------------------------------------------------------------------
# The bisection on one side
# ---------------------------------------------------------------------------------------------

def next_shift(good, bad, step=STEP_PS):
    """The next shift (ps) between an error-free shift GOOD and an erring one BAD on the same side of
    the trained instant, or None when they are at most STEP apart: GOOD moved toward BAD by half their
    distance, rounded down to a whole ps (never GOOD or BAD)."""
    if not (math.isfinite(good) and math.isfinite(bad)) or step <= 0:
        raise ScanError(f"a bracket of {good!r} and {bad!r} ps, step {step!r}")
    if abs(bad) <= abs(good) or (good != 0 and (good > 0) != (bad > 0)):
        raise ScanError(f"the erring shift {bad:g} ps is not beyond the error-free {good:g} ps on its side")
    distance = abs(bad - good)
    if distance <= step:
        return None
    return good + math.copysign(math.floor(distance / 2), bad - good)


class Side:
    """One side's search: SIGN -1 early, +1 late; the shifts run and their results (clean or not). The
    bracket's end is SIGN x LIMIT; good the error-free shift nearest the wall so far (0 at first: the
    trained instant, itself a run of the scan), bad the erring one (None before the end has erred)."""

    def __init__(self, sign, limit=HALF_UI_PS, step=STEP_PS):
        if sign not in (-1, 1) or not limit > step > 0:
            raise ScanError(f"a side of sign {sign!r}, limit {limit!r}, step {step!r}")
        self.sign, self.limit, self.step = sign, float(limit), float(step)
        self.good, self.bad, self.results = 0.0, None, {}

    def record(self, dt, clean):
        """The result of the run at DT (clean: error-free and lined up). It must lie between good and
        bad (or be the bracket's end); a clean run beyond an erring one, or an erring one short of a clean
        one, is a ScanError (it cannot happen in this order)."""
        dt = float(dt)
        if dt in self.results or (dt > 0) != (self.sign > 0) or abs(dt) > self.limit:
            raise ScanError(f"side {self.sign:+d}: a run at {dt:g} ps is not one of its own")
        if abs(dt) <= abs(self.good) or (self.bad is not None and abs(dt) >= abs(self.bad)):
            raise ScanError(f"side {self.sign:+d}: {dt:g} ps is outside its bracket {self.good:g}..{self.bad}")
        self.results[dt] = bool(clean)
        if clean:
            self.good = dt
        else:
            self.bad = dt

    def next(self):
        """The next shift to run, or None when the side is done (bracketed to STEP, or open: its end at
        half a UI error-free)."""
        end = self.sign * self.limit
        if self.bad is None:
            return None if end in self.results else end
        return next_shift(self.good, self.bad, self.step)

    def open(self):
        """Done with no error within the bracket: its end was error-free."""
        return self.bad is None and self.sign * self.limit in self.results


def span(early, late):
    """The error-free span from the early end EARLY (ps, at or before the trained instant: <= 0) to the
    late end LATE (>= 0): (width, middle, nearer). Middle: where its middle lies from the trained instant,
    positive later (the instant early of it); nearer: the nearer end's distance from the instant."""
    if not (math.isfinite(early) and math.isfinite(late)) or early > 0 or late < 0:
        raise ScanError(f"a span from {early!r} to {late!r} ps does not hold the trained instant")
    return late - early, (early + late) / 2, min(-early, late)


# ---------------------------------------------------------------------------------------------
# The model's noiseless window at the same codes
# ---------------------------------------------------------------------------------------------

def model_window(data, target=MODEL_WINDOW_BER):
    """The model's noiseless window of one bit from its bathtub rows (meas.read_bathtub's data: phase_s,
    phase_ui, log10 BER even, odd) at no noise and no jitter: {slicer: (early_ps, late_ps)} from the
    code's instant to where each slicer's BER leaves 0 (meas.bathtub_walls at TARGET), and 'bit': the
    window in which both decide right (the nearer wall on each side). An instant outside its window is
    a ScanError."""
    out = {}
    for col, slicer in ((2, "even"), (3, "odd")):
        w = meas.bathtub_walls(data[:, 0], data[:, col], target)
        if not w.inside:
            raise ScanError(f"the model's {slicer} slicer errs at the trained instant with no noise")
        out[slicer] = (w.early * 1e12, w.late * 1e12)
    out["bit"] = (min(out["even"][0], out["odd"][0]), min(out["even"][1], out["odd"][1]))
    return out


def run_model_window(params, codes, folder):
    """`jiroa_model bathtub` of bit LANE_BIT at CODES, no noise and no jitter, into FOLDER; its window."""
    folder.mkdir(parents=True, exist_ok=True)
    out = folder / "model_window.txt"
    argv = [str(MODEL_TOOL), "bathtub", "--params", str(params), "--bit", str(LANE_BIT), "--dly", str(codes["dly"]),
            "--trim-e", str(codes["trim_e"]), "--trim-o", str(codes["trim_o"]), "--noise-rms", "0",
            "--jitter-rms", "0", "--ber", "1e-12", "--out", str(out)]
    if not MODEL_TOOL.is_file():
        raise ScanError(f"{MODEL_TOOL} is not built (make model)")
    done = subprocess.run(argv, capture_output=True, text=True)
    (folder / "model_window.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise ScanError(f"jiroa_model bathtub failed: {done.stderr.strip()}")
    _, data = meas.read_bathtub(out)
    return model_window(data)


# ---------------------------------------------------------------------------------------------
# The runs
# ---------------------------------------------------------------------------------------------

def shift_name(dt):
    return f"dt{int(dt):+d}" if dt != 0 else "dt0"


class Corner:
    """One corner of the scan: RUN's lane run (its figures, codes and fit), the runs and both sides."""

    def __init__(self, name, run, out, step):
        self.name, self.source, self.out = name, Path(run) / "spec" / "lane" / name, Path(out) / name
        log = self.source / "command.log"
        if not log.is_file():
            raise ScanError(f"{log} is not a file: RUN must hold a lane run at {name} (spec/lane/{name})")
        self.figures = read_figures(log.read_text(errors="replace"), str(log))
        self.codes = {key: whole(self.figures, f"trained_{key}", str(log)) for key in ("trim_e", "trim_o", "dly")}
        if whole(self.figures, "errors", str(log)) != 0:
            raise ScanError(f"{log}: the lane erred at its trained codes; there is no error-free instant to scan from")
        for path in (self.source / "lane" / "lane.sp", self.source / "cells.spice", self.source / "model" / "params.txt"):
            if not path.is_file():
                raise ScanError(f"{path} is not a file: RUN's lane run at {name} is not whole")
        self.deck = (self.source / "lane" / "lane.sp").read_text()
        self.cells = (self.source / "cells.spice").read_text()
        self.params = self.source / "model" / "params.txt"
        # the model's window first: a few seconds, where the lane runs take hours
        self.model = run_model_window(self.params, self.codes, self.out)
        self.sides = {"early": Side(-1, step=step), "late": Side(1, step=step)}
        self.reference = None       # first_bit at DT = 0
        self.probes = {}            # dt: Probe

    def ready(self, busy):
        """The shifts that can start now (none of them in BUSY): DT = 0 first, then each side's next."""
        if 0.0 not in self.probes and 0.0 not in busy:
            return [0.0]
        if self.reference is None:
            return []
        shifts = []
        for side in self.sides.values():     # one run at a time on each side: the next one follows from it
            side_busy = any(b != 0 and (b > 0) == (side.sign > 0) for b in busy)
            dt = side.next()
            if dt is not None and not side_busy:
                shifts.append(dt)
        return shifts

    def done(self):
        return self.reference is not None and all(side.next() is None for side in self.sides.values())

    def progress(self, dt):
        """The shifts already run on the side of DT (0 for DT = 0 itself)."""
        if dt == 0:
            return 0
        return len(self.sides["late" if dt > 0 else "early"].results)

    def record(self, probe, figures):
        self.probes[probe.dt_ps] = probe
        if probe.dt_ps == 0:
            if probe.errors:
                raise ScanError(f"{self.name}: the lane at DT = 0 erred ({probe.errors} in {probe.bits})")
            differ = same_figures(self.figures, figures)
            if differ:
                raise ScanError(f"{self.name}: the lane at DT = 0 is not RUN's: " +
                                ", ".join(f"{n} {a:g} against {b:g}" for n, a, b in differ[:6]))
            self.reference = probe.first_bit
        else:
            side = self.sides["late" if probe.dt_ps > 0 else "early"]
            side.record(probe.dt_ps, probe.clean(self.reference))

    def lane_run(self, dt):
        """One lane run at DT through signoff sim (or its result kept from an earlier scan into the same
        folder, when that was of the same RUN and codes); returns (Probe, figures)."""
        name = shift_name(dt)
        keep = self.out / f"{name}.json"
        folder = self.out / name
        if keep.is_file():
            kept = json.loads(keep.read_text())
            if kept.get("source") == str(self.source) and kept.get("codes") == self.codes:
                return Probe(*kept["probe"]), kept["figures"]
        self.out.mkdir(parents=True, exist_ok=True)
        argv = ["signoff", "sim", "signoff/jiroa.toml", "lane", "--corner", self.name, "--at", f"clock_shift_ps={dt:g}",
                "--out", str(folder), "-j", "1"]
        env = dict(os.environ, JIROA_LANE_FROM=str(self.source))
        with open(self.out / f"{name}.signoff.log", "w") as log:
            subprocess.run(argv, cwd=ROOT, env=env, stdout=log, stderr=subprocess.STDOUT)
        runs = list((folder / "spec" / "lane").glob("*/command.log"))
        if len(runs) != 1:
            raise ScanError(f"{self.name} {dt:+g} ps: {len(runs)} lane runs in {folder} (see {name}.signoff.log)")
        text = runs[0].read_text(errors="replace")
        where = f"{self.name} {dt:+g} ps ({runs[0]})"
        probe = probe_from_log(text, dt, self.codes, where)
        deck = runs[0].parent / "lane" / "lane.sp"
        differs = same_deck(self.deck, deck.read_text(), dt) if deck.is_file() else "no deck"
        if differs:
            raise ScanError(f"{where}: the deck is not RUN's moved by {dt:g} ps: {differs}")
        if (runs[0].parent / "cells.spice").read_text() != self.cells:
            raise ScanError(f"{where}: the leaf netlists are not RUN's (build this checkout as RUN was built)")
        figures = read_figures(text, where)
        keep.write_text(json.dumps({"source": str(self.source), "codes": self.codes, "probe": list(probe),
                                    "figures": figures, "bench_error": bench_error(text)}))
        return probe, figures

    def summary(self):
        """What the corner's scan found, as a dict (scan.json)."""
        ends, beyond = {}, {}
        for key, side in self.sides.items():
            ends[key] = side.good
            beyond[key] = None if side.open() else side.bad
        width, middle, nearer = span(ends["early"], ends["late"])
        model = self.model
        f = self.figures
        return {
            "corner": self.name, "source": str(self.source), "codes": self.codes,
            "runs": [[p.dt_ps, p.errors, p.bits, p.first_bit, p.clean(self.reference)]
                     for _, p in sorted(self.probes.items())],
            "early_ps": ends["early"], "late_ps": ends["late"], "early_erring_ps": beyond["early"],
            "late_erring_ps": beyond["late"], "width_ps": width, "middle_ps": middle, "nearer_ps": nearer,
            "nearer_ui": nearer / UI_PS,
            "lane": {k: f[k] for k in ("sampling_margin_ui", "margin_even_early_ps", "margin_even_late_ps",
                                       "margin_odd_early_ps", "margin_odd_late_ps", "sampling_centre_error_decision_ps",
                                       "sampling_centre_decision_even_ps", "sampling_centre_decision_odd_ps",
                                       "slc_aperture_ps") if k in f},
            "model": {"even": model["even"], "odd": model["odd"], "bit": model["bit"],
                      "width_ps": model["bit"][0] + model["bit"][1],
                      "middle_ps": (model["bit"][1] - model["bit"][0]) / 2},
        }


def scan(corners, jobs):
    """Run every corner's lane runs, at most JOBS at once, until each side is bracketed."""
    running = {}
    with ThreadPoolExecutor(jobs) as pool:
        while True:
            # a free slot goes to the search that has run the fewest shifts so far (DT = 0 counts as a
            # corner's first), the slower corner first on a tie (the order of CORNERS given): each side is
            # a chain of runs one after another, and the chains then end at about the same time
            while len(running) < jobs:
                busy = {id(c): {dt for (k, dt) in running.values() if k is c} for c in corners}
                ready = [(c.progress(dt), n, c, dt) for n, c in enumerate(corners) for dt in c.ready(busy[id(c)])]
                if not ready:
                    break
                _, _, corner, dt = min(ready, key=lambda r: r[:2])
                running[pool.submit(corner.lane_run, dt)] = (corner, dt)
                print(f"lane_scan: {corner.name} {dt:+g} ps started", flush=True)
            if not running:
                if all(c.done() for c in corners):
                    return
                raise ScanError("nothing to run and the scan is not done")
            finished, _ = wait(running, return_when=FIRST_COMPLETED)
            for future in finished:
                corner, dt = running.pop(future)
                try:
                    probe, figures = future.result()
                except ScanError:
                    for other in running:          # let the others end; start nothing new
                        other.cancel()
                    wait(running)
                    raise
                corner.record(probe, figures)
                print(f"lane_scan: {corner.name} {dt:+g} ps: {probe.errors} errors in {probe.bits} bits, "
                      f"first sent bit {probe.first_bit}", flush=True)


def report(results):
    """The scan's table on stdout, and its figures as `name = value` lines."""
    print("\ncorner  codes (dly trim_e trim_o)  error-free span (ps)   errors at (ps)   width  middle  nearer end   "
          "lane sampling_margin  centre_error_decision   model noiseless window (ps)  width  middle")
    for r in results:
        c, lane, model = r["codes"], r["lane"], r["model"]
        err = lambda v: "none" if v is None else f"{v:+.0f}"
        print(f"{r['corner']:6s}  {c['dly']:2d} {c['trim_e']:3d} {c['trim_o']:3d}"
              f"               {r['early_ps']:+5.0f} .. {r['late_ps']:+5.0f}        {err(r['early_erring_ps']):>5s} "
              f"{err(r['late_erring_ps']):>5s}     {r['width_ps']:4.0f}  {r['middle_ps']:+5.1f}  "
              f"{r['nearer_ps']:4.0f} ({r['nearer_ui']:.3f} UI)  {lane.get('sampling_margin_ui', float('nan')):.3f} UI"
              f"            {lane.get('sampling_centre_error_decision_ps', float('nan')):5.1f} ps"
              f"                 {-model['bit'][0]:+5.0f} .. {model['bit'][1]:+5.0f}            "
              f"{model['width_ps']:4.0f}  {model['middle_ps']:+5.1f}")
    for r in results:
        p = f"scan_{r['corner']}_"
        for key in ("early_ps", "late_ps", "width_ps", "middle_ps", "nearer_ps", "nearer_ui"):
            print(f"{p}{key} = {r[key]:.4g}")
        model = r["model"]
        print(f"{p}model_early_ps = {-model['bit'][0]:.4g}")
        print(f"{p}model_late_ps = {model['bit'][1]:.4g}")
        print(f"{p}model_middle_ps = {model['middle_ps']:.4g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--run", default=str(ROOT / "build" / "signoff" / "jiroa"),
                        help="the sign-off run folder holding spec/lane/CORNER (default build/signoff/jiroa)")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--out", default=str(ROOT / "build" / "work" / "lane_scan"))
    parser.add_argument("--jobs", type=int, default=4, help="lane runs at once (one thread each; at most 4)")
    parser.add_argument("--step-ps", type=float, default=STEP_PS)
    args = parser.parse_args(argv)
    try:
        if not 1 <= args.jobs <= 4:
            raise ScanError("--jobs is 1 to 4")
        names = args.corners.split(",")
        if not names or any(n not in CORNERS for n in names) or len(set(names)) != len(names):
            raise ScanError(f"--corners {args.corners!r}: some of {', '.join(CORNERS)}, each once")
        corners = [Corner(n, Path(args.run).resolve(), Path(args.out).resolve(), args.step_ps) for n in names]
        # the slowest corner first: ss, then tt, then ff
        corners.sort(key=lambda c: ("ss", "tt", "ff").index(c.name))
        scan(corners, args.jobs)
        results = [c.summary() for c in sorted(corners, key=lambda c: CORNERS.index(c.name))]
    except (ScanError, meas.MeasureError) as error:
        print(f"lane_scan: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    (out / "scan.json").write_text(json.dumps({"run": str(Path(args.run).resolve()), "step_ps": args.step_ps,
                                               "half_ui_ps": HALF_UI_PS, "corners": results}, indent=1))
    report(results)
    return 0


if __name__ == "__main__":
    sys.exit(main())
