"""The offset bench's searches and its reading of ngspice's answers (benches/offset.py uses them).

    trim_search      the logic's offset calibration (docs/interfaces.md, "The logic's loops"): the
                     signed trim index runs from -15 upwards; at each code the slicer's ones are counted
                     over N decisions; the chosen code is the first whose count is at most N/2; the
                     range flag is raised when no code gets there (+15 kept) or when -15 already does
    bisect_trip      the input at which a slicer toggles: a bracket [lo, hi] with zeros at lo and ones
                     at hi (widened outwards when the first guess holds no toggle), halved until it is
                     no wider than the resolution
    trim_pins        a signed trim index as the five pin levels TRIM4..TRIM0 (sign-magnitude)
    value_of, decision, check_clean
                     ngspice's printed values, a slicer output read as a decision, and the lines that
                     void a run; each fails on a missing, repeated, garbled or undecided answer

Nothing here runs a simulation: the bench passes in a function that does (and the tests a fake slicer).
Every failure raises OffsetError with a plain message; nothing returns a default in place of a value.
"""

import math
import re
from typing import Callable, Dict, Iterable, List, NamedTuple, Tuple

TRIM_LO = -15
TRIM_HI = 15
# A slicer output read as a decision must lie within this fraction of vdd from a rail (Q droops by at
# most 143 mV in the precharge, cells/sa_slicer.md: under 10 % of vdd).
DECIDED_FRACTION = 0.2


class OffsetError(RuntimeError):
    """A search, a simulation or a reading of its output failed; the bench exits non-zero."""


# ----------------------------------------------------------------------------------------------------
# Trim codes

def trim_pins(index):
    """(TRIM4, TRIM3, TRIM2, TRIM1, TRIM0) as 0/1 for the signed trim index -15..+15.

    docs/interfaces.md: sign-magnitude, TRIM4 the sign; s = TRIM4 ? +mag : -mag, so TRIM4 = 1 for s > 0
    (the trip point moves positive) and index 0 is magnitude 0 with TRIM4 = 0."""
    if isinstance(index, bool) or not isinstance(index, int):
        raise OffsetError(f"trim index {index!r} is not an integer")
    if not TRIM_LO <= index <= TRIM_HI:
        raise OffsetError(f"trim index {index} is outside {TRIM_LO}..{TRIM_HI}")
    mag = abs(index)
    return (1 if index > 0 else 0, mag >> 3 & 1, mag >> 2 & 1, mag >> 1 & 1, mag & 1)


def _count_of(value, n, who):
    if isinstance(value, bool) or not isinstance(value, int):
        raise OffsetError(f"{who}: count {value!r} is not an integer")
    if not 0 <= value <= n:
        raise OffsetError(f"{who}: count {value} is outside 0..{n}")
    return value


# ----------------------------------------------------------------------------------------------------
# The logic's offset calibration

class TrimResult(NamedTuple):
    code: int                       # the chosen signed trim index
    flag: bool                      # the range flag: no code brought the count to N/2 or below, or -15 did
    counts: Tuple[Tuple[int, int], ...]   # (index, ones counted) for every code tried, in order


def trim_search(measure: Callable[[Dict[str, int]], Dict[str, int]], slicers: Iterable[str], n: int,
                lo: int = TRIM_LO, hi: int = TRIM_HI) -> Dict[str, TrimResult]:
    """Run the offset calibration on several slicers at once.

    measure(codes) sets each slicer named in `codes` to its signed index (slicers already done keep
    their chosen code: measure is never told to change them), lets the codes settle, and returns the
    ones counted over n decisions for every slicer in `codes`. The search steps the index from lo
    upwards for the slicers not yet done; a slicer is done at the first index whose count is at most
    n/2. Flag as the logic raises it: chosen at lo (the count was already at most n/2 at -15), or no
    index up to hi got there (hi is kept)."""
    names = list(slicers)
    if not names or len(set(names)) != len(names):
        raise OffsetError(f"trim_search needs distinct slicer names, got {names!r}")
    if isinstance(n, bool) or not isinstance(n, int) or n < 1:
        raise OffsetError(f"decisions per code {n!r}: need a positive integer")
    if not TRIM_LO <= lo < hi <= TRIM_HI:
        raise OffsetError(f"trim range {lo}..{hi} is not within {TRIM_LO}..{TRIM_HI}")
    done: Dict[str, TrimResult] = {}
    trace: Dict[str, List[Tuple[int, int]]] = {name: [] for name in names}
    for index in range(lo, hi + 1):
        active = [name for name in names if name not in done]
        if not active:
            break
        counts = measure({name: index for name in active})
        if not isinstance(counts, dict) or set(counts) != set(active):
            raise OffsetError(f"at trim index {index} the measurement returned "
                              f"{sorted(counts) if isinstance(counts, dict) else counts!r}, not counts of {active}")
        for name in active:
            count = _count_of(counts[name], n, f"slicer {name} at trim index {index}")
            trace[name].append((index, count))
            if 2 * count <= n:
                done[name] = TrimResult(index, index == lo, tuple(trace[name]))
    for name in names:
        if name not in done:
            done[name] = TrimResult(hi, True, tuple(trace[name]))
    return done


# ----------------------------------------------------------------------------------------------------
# The toggle point of a slicer

class Trip(NamedTuple):
    lo: float                       # largest input tried that gave zeros
    hi: float                       # smallest input tried that gave ones
    trials: int                     # decisions asked of `decide`


def bisect_trip(decide: Callable[[float], bool], lo: float, hi: float, resolution: float,
                limit: float, max_trials: int = 40) -> Trip:
    """The input at which a slicer toggles, bracketed to within `resolution`.

    decide(x) is True when the slicer reads ones (a majority of its decisions) at input x; it must be
    False below the toggle and True above. [lo, hi] is the first guess: an end that holds the wrong
    answer moves outwards (the bracket's width doubling each time) until it holds the right one, never
    past +-limit. Then the bracket is halved until hi - lo <= resolution. Fails when no toggle lies
    within +-limit or the trials run out."""
    for name, value in (("lo", lo), ("hi", hi), ("resolution", resolution), ("limit", limit)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise OffsetError(f"bisect_trip: {name} = {value!r} is not a finite number")
    if not lo < hi:
        raise OffsetError(f"bisect_trip: empty bracket [{lo}, {hi}]")
    if not resolution > 0:
        raise OffsetError(f"bisect_trip: resolution {resolution} must be positive")
    if not (limit > 0 and -limit <= lo and hi <= limit):
        raise OffsetError(f"bisect_trip: bracket [{lo}, {hi}] must lie within +-{limit}")
    trials = 0

    def ask(x):
        nonlocal trials
        if trials >= max_trials:
            raise OffsetError(f"bisect_trip: no bracket within {max_trials} trials")
        trials += 1
        answer = decide(x)
        if not isinstance(answer, bool):
            raise OffsetError(f"bisect_trip: the decision at {x} is {answer!r}, not True or False")
        return answer

    width = hi - lo
    while ask(hi) is False:            # still zeros: the toggle lies above hi
        if hi >= limit:
            raise OffsetError(f"no toggle up to +{limit}: the slicer reads zeros there")
        lo, hi = hi, min(hi + width, limit)
        width *= 2
    width = hi - lo
    while ask(lo) is True:             # already ones: the toggle lies below lo
        if lo <= -limit:
            raise OffsetError(f"no toggle down to -{limit}: the slicer reads ones there")
        lo, hi = max(lo - width, -limit), lo
        width *= 2
    while hi - lo > resolution:
        mid = 0.5 * (lo + hi)
        if ask(mid):
            hi = mid
        else:
            lo = mid
    return Trip(lo, hi, trials)


# ----------------------------------------------------------------------------------------------------
# Reading ngspice

# Lines that void a run (as benches/jiroa_bench.py reads its batch logs), plus a failed measure.
_BAD = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|Unable to open|"
                  r"could not find a valid modelname|no such vector|^\s*meas(ure)?\b.*\bfailed|is not a valid|"
                  r"out of interval|doAnalyses: .*(abort|error)", re.IGNORECASE)


def check_clean(text, what):
    """Fail on the first line of ngspice's output that voids the run."""
    for line in text.splitlines():
        if _BAD.search(line):
            raise OffsetError(f"ngspice failed during {what}: {line.strip()}")


def value_of(text, name):
    """The number that ngspice printed as `name = number` (meas, print, let): exactly one, finite."""
    found = re.findall(rf"(?mi)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
    if len(found) != 1:
        raise OffsetError(f"ngspice printed {len(found)} values of {name}, not one")
    try:
        value = float(found[0])
    except ValueError:
        raise OffsetError(f"ngspice printed {name} = {found[0]!r}, not a number") from None
    if not math.isfinite(value):
        raise OffsetError(f"ngspice printed {name} = {found[0]}")
    return value


def decision(level, vdd, who):
    """A slicer output's level read as 1 or 0: within DECIDED_FRACTION of vdd from a rail, else no decision."""
    if not isinstance(level, (int, float)) or not math.isfinite(level) or not vdd > 0:
        raise OffsetError(f"{who}: level {level!r} against vdd {vdd!r}")
    if level >= (1 - DECIDED_FRACTION) * vdd:
        return 1
    if level <= DECIDED_FRACTION * vdd:
        return 0
    raise OffsetError(f"{who}: output at {level:.3f} V with vdd {vdd} V is no decision "
                      "(read while switching: the sampling time is wrong)")
