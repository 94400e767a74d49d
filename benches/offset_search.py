"""The offset bench's searches and its reading of ngspice's answers (benches/offset.py uses them).

    trim_search      the logic's offset calibration (docs/interfaces.md, "The logic's loops"): a
                     successive-approximation search, seven trials a slicer (index 0 first, then the
                     magnitude halved), for the first signed index whose count of ones over N decisions
                     is at most N/2; the range flag is raised when no code gets there (+63 kept) or
                     when -63 already does
    bisect_trip      the input at which a slicer toggles: from a first guess [lo, hi], its middle tried
                     first, then the end on the side that the middle's answer leaves open (moved
                     outwards, the width doubling, while it holds the wrong answer), then halved until
                     the bracket is no wider than the resolution
    bisect_trips     the same for several slicers on shared trials: each keeps its own bracket, and a
                     trial that one of them asks for serves every other whose next point or open
                     bracket it falls in; between points that serve as many, the one nearest the last
                     trial's input (so a search that no other shares runs on without jumps)
    majority         whether more than half of a trial's n decisions are ones, from the decisions read
                     so far, as soon as the rest can no longer change it (so a trial can stop early)
    trim_pins        a signed trim index as the seven pin levels TRIM6..TRIM0 (sign-magnitude)
    value_of, decision, check_clean
                     ngspice's printed values, a slicer output read as a decision, and the lines that
                     void a run; each fails on a missing, repeated, garbled or undecided answer

Nothing here runs a simulation: the bench passes in a function that does (and the tests a fake slicer).
Every failure raises OffsetError with a plain message; nothing returns a default in place of a value.
"""

import math
import re
from typing import Callable, Dict, Iterable, List, NamedTuple, Tuple

TRIM_BITS = 7                       # the trim code's width (rtl/jiroa_pkg.sv TRIM_W): the search's trials
TRIM_HI = (1 << (TRIM_BITS - 1)) - 1    # the largest magnitude, 63
TRIM_LO = -TRIM_HI
# A slicer output read as a decision must lie within this fraction of vdd from a rail (Q droops by at
# most 143 mV in the precharge, cells/sa_slicer.md: under 10 % of vdd).
DECIDED_FRACTION = 0.2


class OffsetError(RuntimeError):
    """A search, a simulation or a reading of its output failed; the bench exits non-zero."""


# ----------------------------------------------------------------------------------------------------
# Trim codes

def trim_pins(index):
    """(TRIM6, TRIM5, .., TRIM0) as 0/1 for the signed trim index -63..+63.

    docs/interfaces.md: sign-magnitude, TRIM6 the sign; s = TRIM6 ? +mag : -mag, so TRIM6 = 1 for s > 0
    (the trip point moves positive) and index 0 is magnitude 0 with TRIM6 = 0."""
    if isinstance(index, bool) or not isinstance(index, int):
        raise OffsetError(f"trim index {index!r} is not an integer")
    if not TRIM_LO <= index <= TRIM_HI:
        raise OffsetError(f"trim index {index} is outside {TRIM_LO}..{TRIM_HI}")
    mag = abs(index)
    return (1 if index > 0 else 0,) + tuple(mag >> b & 1 for b in reversed(range(TRIM_BITS - 1)))


def _count_of(value, n, who):
    if isinstance(value, bool) or not isinstance(value, int):
        raise OffsetError(f"{who}: count {value!r} is not an integer")
    if not 0 <= value <= n:
        raise OffsetError(f"{who}: count {value} is outside 0..{n}")
    return value


def majority(bits, n):
    """Whether more than n/2 of a trial's n decisions are ones, from the decisions read so far (`bits`,
    a string of '0' and '1', at most n long): True or False as soon as the decisions not yet read can no
    longer change it, None until then. With n = 4 that is True after three ones and False after two
    zeros; with n = 6, after four ones or three zeros. It is the same answer as counting all n."""
    if isinstance(n, bool) or not isinstance(n, int) or n < 1:
        raise OffsetError(f"majority: decisions per trial {n!r}: need a positive integer")
    if not isinstance(bits, str) or set(bits) - {"0", "1"} or len(bits) > n:
        raise OffsetError(f"majority: decisions {bits!r} are not up to {n} of 0 and 1")
    ones, zeros = bits.count("1"), bits.count("0")
    if 2 * ones > n:
        return True
    if 2 * (n - zeros) <= n:            # even if every decision still to come were a one
        return False
    return None


def _over_half(value, n, who):
    """One code's measurement under the loop's rule: True when more than n/2 of its n decisions are ones.
    `value` is the count of ones over all n decisions (an int) or the decisions read (a str, at most n),
    which must already settle the answer."""
    if isinstance(value, str):
        answer = majority(value, n)
        if answer is None:
            raise OffsetError(f"{who}: decisions {value!r} do not yet settle the count over {n}")
        return answer
    return 2 * _count_of(value, n, who) > n


# ----------------------------------------------------------------------------------------------------
# The logic's offset calibration

class TrimResult(NamedTuple):
    code: int                       # the chosen signed trim index
    flag: bool                      # the range flag: the offset lies beyond the trim range
    counts: Tuple[Tuple[int, object], ...]   # (index, ones counted or decisions read) for every trial



def trim_search(measure: Callable[[Dict[str, int]], Dict[str, int]], slicers: Iterable[str], n: int,
                bits: int = TRIM_BITS) -> Dict[str, TrimResult]:
    """Run the offset calibration on several slicers at once, as rtl/jiroa_offset_cal.sv does: a
    successive-approximation search of `bits` trials a slicer.

    The signed index runs over -M..+M (M = 2^(bits-1) - 1, 63) and the loop looks for each slicer's
    first index whose count of ones over n decisions is at most n/2 (the code the linear search from
    -M upwards would stop at). With u the number of indices -M..+M whose count is above n/2, the code is
    u - M; u is found bit by bit, the most significant first: the trial of bit b, with the bits found so
    far u0, tries the index (u0 | 2^b) - 2^(bits-1), and a count above n/2 there keeps bit b. So every
    slicer's first trial is index 0 (the sign), the next ones halve the magnitude. The range flag as
    the logic raises it: u = 0 (the count was at most n/2 already at -M: -M kept) or u = 2^bits - 1
    (above n/2 still at +M: +M kept).

    measure(codes) sets each slicer named in `codes` to its signed index, lets the codes settle, and
    returns for every slicer in `codes` the ones counted over n decisions (an int) or the decisions it
    read (a string of 0 and 1) once they settle whether the count is at most n/2 (see majority). Every
    slicer takes part in every trial, each at its own index."""
    names = list(slicers)
    if not names or len(set(names)) != len(names):
        raise OffsetError(f"trim_search needs distinct slicer names, got {names!r}")
    if isinstance(n, bool) or not isinstance(n, int) or n < 1:
        raise OffsetError(f"decisions per code {n!r}: need a positive integer")
    if isinstance(bits, bool) or not isinstance(bits, int) or not 2 <= bits <= 8:
        raise OffsetError(f"trim width {bits!r}: need an integer 2..8")
    half = 1 << (bits - 1)
    top = half - 1
    found = {name: 0 for name in names}
    trace: Dict[str, List[Tuple[int, object]]] = {name: [] for name in names}
    for b in range(bits - 1, -1, -1):
        trial = {name: (found[name] | 1 << b) - half for name in names}
        counts = measure(dict(trial))
        if not isinstance(counts, dict) or set(counts) != set(names):
            raise OffsetError(f"at trial {bits - b} the measurement returned "
                              f"{sorted(counts) if isinstance(counts, dict) else counts!r}, not counts of {names}")
        for name in names:
            index = trial[name]
            over = _over_half(counts[name], n, f"slicer {name} at trim index {index}")
            trace[name].append((index, counts[name]))
            if over:
                found[name] |= 1 << b
    done: Dict[str, TrimResult] = {}
    for name in names:
        u = found[name]
        flag = u == 0 or u == (1 << bits) - 1
        done[name] = TrimResult(min(u - top, top), flag, tuple(trace[name]))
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
    False below the toggle and True above. [lo, hi] is the first guess: its middle is tried first, then
    the end that the middle's answer leaves open; an end that holds the wrong answer moves outwards
    (the bracket's width doubling each time) until it holds the right one, never past +-limit. Then
    the bracket is halved until hi - lo <= resolution. Fails when no toggle lies within +-limit or the
    trials run out. (bisect_trips with one slicer.)"""
    found = bisect_trips(lambda x, need: {"slicer": decide(x)}, {"slicer": (lo, hi)}, resolution, limit,
                         max_trials)
    return found["slicer"]


class _Bracket:
    """One slicer's bracket in bisect_trips. lo_ok / hi_ok: an answer has shown zeros at lo / ones at
    hi. While neither is shown the middle is tried (the first guess's centre); then, until both are
    shown, the open end (moved outwards, the width doubling, while it holds the wrong answer); then the
    bracket is halved. An answer inside the bracket moves the end on its side and shows it."""

    def __init__(self, name, lo, hi, resolution, limit):
        self.name, self.lo, self.hi = name, lo, hi
        self.lo_ok = self.hi_ok = False
        self.resolution, self.limit = resolution, limit
        self.width = hi - lo
        self.trials = 0

    def done(self):
        # the tolerance only absorbs the rounding of repeated halving in floating point
        return self.lo_ok and self.hi_ok and self.hi - self.lo <= self.resolution * (1 + 1e-9)

    def wants(self):
        """The input this slicer would try next on its own: its middle while no end is shown, then its
        open end, then its middle."""
        if not self.hi_ok and not self.lo_ok:
            return 0.5 * (self.lo + self.hi)
        if not self.hi_ok:
            return self.hi
        if not self.lo_ok:
            return self.lo
        return 0.5 * (self.lo + self.hi)

    def takes(self, x):
        """Whether an answer at x moves this bracket: x is its open end, or lies strictly inside it."""
        if self.done():
            return False
        return self.lo < x < self.hi or (x == self.hi and not self.hi_ok) or (x == self.lo and not self.lo_ok)

    def answer(self, x, ones):
        self.trials += 1
        if x == self.hi and not self.hi_ok:
            if ones:
                self.hi_ok = True
            else:                       # still zeros: the toggle lies above hi
                if self.hi >= self.limit:
                    raise OffsetError(f"slicer {self.name}: no toggle up to +{self.limit}: it reads zeros there")
                self.lo, self.lo_ok = self.hi, True
                self.hi = min(self.hi + self.width, self.limit)
                self.width *= 2
        elif x == self.lo and not self.lo_ok:
            if not ones:
                self.lo_ok = True
            else:                       # already ones: the toggle lies below lo
                if self.lo <= -self.limit:
                    raise OffsetError(f"slicer {self.name}: no toggle down to -{self.limit}: it reads ones there")
                self.hi, self.hi_ok = self.lo, True
                self.lo = max(self.lo - self.width, -self.limit)
                self.width *= 2
        elif self.lo < x < self.hi:
            if ones:
                self.hi, self.hi_ok = x, True
            else:
                self.lo, self.lo_ok = x, True
        else:
            raise OffsetError(f"slicer {self.name}: an answer at {x} outside its bracket [{self.lo}, {self.hi}]")


def bisect_trips(decide: Callable[[float, frozenset], Dict[str, object]], brackets: Dict[str, Tuple[float, float]],
                 resolution: float, limit: float, max_trials: int = 60, start: float = 0.0) -> Dict[str, Trip]:
    """The toggle points of several slicers at once, on trials that every one of them reads.

    brackets: each slicer's first guess [lo, hi]. decide(x, need) runs one trial at input x and returns
    {name: True (ones), False (zeros) or None} for every slicer; `need` names the slicers that take this
    answer, and for them None (not settled) is an error. Each slicer keeps its own bracket, as
    bisect_trip does: its middle first, then the end not yet shown to hold zeros (lo) or ones (hi),
    moved outwards (the width doubling, never past +-limit) while it holds the wrong answer; then the
    bracket is halved until it is no wider than `resolution`. Any answer strictly inside a slicer's
    bracket moves the end on its side. The next input is, of the points that the open slicers would try
    next, the one that the most of them take, then the one nearest the last trial's input (`start`
    before the first: the input as it stands), then the one of the widest bracket, then the first
    slicer's; every slicer that takes it is in `need`. Fails when a slicer has no toggle within
    +-limit, or after max_trials trials."""
    if not isinstance(brackets, dict) or not brackets:
        raise OffsetError(f"bisect_trips needs a bracket per slicer, got {brackets!r}")
    for value in [resolution, limit, start] + [v for pair in brackets.values() for v in pair]:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise OffsetError(f"bisect_trips: {value!r} is not a finite number")
    if not resolution > 0:
        raise OffsetError(f"bisect_trips: resolution {resolution} must be positive")
    for name, (lo, hi) in brackets.items():
        if not lo < hi:
            raise OffsetError(f"bisect_trips: slicer {name}: empty bracket [{lo}, {hi}]")
        if not (limit > 0 and -limit <= lo and hi <= limit):
            raise OffsetError(f"bisect_trips: slicer {name}: bracket [{lo}, {hi}] must lie within +-{limit}")
    state = {name: _Bracket(name, lo, hi, resolution, limit) for name, (lo, hi) in brackets.items()}
    trials = 0
    last = start
    while True:
        open_ = [b for b in state.values() if not b.done()]
        if not open_:
            break
        if trials >= max_trials:
            raise OffsetError(f"bisect_trips: the brackets did not close within {max_trials} trials")
        best = None
        for rank, b in enumerate(open_):
            x = b.wants()
            score = (sum(other.takes(x) for other in open_), -abs(x - last), b.hi - b.lo, -rank)
            if best is None or score > best[0]:
                best = (score, x)
        x = best[1]
        need = frozenset(b.name for b in open_ if b.takes(x))
        trials += 1
        last = x
        answers = decide(x, need)
        if not isinstance(answers, dict) or set(answers) != set(state):
            raise OffsetError(f"bisect_trips: the trial at {x} answered {answers!r}, not one answer per slicer")
        for name in sorted(need):
            if not isinstance(answers[name], bool):
                raise OffsetError(f"bisect_trips: slicer {name} at {x}: {answers[name]!r}, not True or False")
            state[name].answer(x, answers[name])
    return {name: Trip(b.lo, b.hi, b.trials) for name, b in state.items()}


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
