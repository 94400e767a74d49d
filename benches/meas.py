"""Jiroa measurements: the figures the benches report, computed from ngspice waveforms (and, in section
11, from the model's bathtub files).

Every figure of the lane and of the block benches that is not an ngspice `meas` comes from this module,
and from no other.  Each function states its definition in its docstring.  A measurement that cannot run
(missing, empty, truncated, non-numeric or NaN input, an empty window, too few samples) raises
MeasureError with a plain message: no function returns 0 or a default in its place.

Units are SI (seconds, volts, amperes, hertz, ohms) unless a name says otherwise (_ps, _pj, _db, _pct).
Waveforms are sampled at ngspice's uneven time steps; values between samples are linear interpolations.
Only numpy is used.
"""

import math
import os
from typing import NamedTuple, Optional

import numpy as np

# Eye search: the candidate sampling delays lie on this grid.
EYE_GRID_S = 1e-12
# The eye search spans at most this many UI (bounds the work and keeps the search near one alignment).
EYE_MAX_DELAY_UI = 8.0
# The eye needs at least this many bits of each value sampled inside the waveform at every delay.
EYE_MIN_BITS_EACH = 20
# Delays evaluated at once (memory only; no effect on the figures).
EYE_CHUNK = 256
# compare_bits needs at least this many bits compared at every shift searched.
COMPARE_MIN_BITS = 16
# sample_bits calls a level undecided when it lies within this fraction of vdd of the threshold.
UNDECIDED_FRACTION = 0.10
# per_ui_deviation_pct needs at least this many samples inside each UI window.
MIN_SAMPLES_PER_WINDOW = 2
# return_loss_db needs at least this many frequency points in [f_max/100, f_max].
RETURN_LOSS_MIN_POINTS = 20
# Relative tolerance on f_max (ngspice's log sweep can land a hair above or below its end point).
FREQ_REL_TOL = 1e-9


class MeasureError(ValueError):
    """A measurement that cannot run: its input is missing, empty, garbled, or too short."""


# ----------------------------------------------------------------------------------------------------
# Input checks shared by the measurements


def _vector(x, name, min_len=1):
    """x as a 1-D float array of finite numbers, at least min_len long."""
    try:
        a = np.asarray(x, dtype=float)
    except (TypeError, ValueError) as exc:
        raise MeasureError(f"{name}: not numeric ({exc})") from None
    if a.ndim != 1:
        raise MeasureError(f"{name}: expected a 1-D sequence, got shape {a.shape}")
    if a.size < min_len:
        raise MeasureError(f"{name}: {a.size} values, need at least {min_len}")
    bad = ~np.isfinite(a)
    if bad.any():
        i = int(np.argmax(bad))
        raise MeasureError(f"{name}: value {a[i]} at index {i} is not a finite number")
    return a


def _scalar(x, name, positive=False, nonnegative=False):
    """x as a finite float (positive or non-negative when asked)."""
    try:
        v = float(x)
    except (TypeError, ValueError):
        raise MeasureError(f"{name}: {x!r} is not a number") from None
    if not math.isfinite(v):
        raise MeasureError(f"{name}: {v} is not a finite number")
    if positive and not v > 0:
        raise MeasureError(f"{name}: {v} must be positive")
    if nonnegative and v < 0:
        raise MeasureError(f"{name}: {v} must not be negative")
    return v


def _count(x, name, minimum):
    """x as an int >= minimum (bools and fractional values refused)."""
    if isinstance(x, (bool, np.bool_)) or not isinstance(x, (int, np.integer)):
        raise MeasureError(f"{name}: {x!r} is not an integer")
    if x < minimum:
        raise MeasureError(f"{name}: {x} is less than {minimum}")
    return int(x)


def _waveform(t, v, name="v"):
    """(t, v) as float arrays: same length, at least 2 points, finite, t non-decreasing and spanning time."""
    t = _vector(t, "t", min_len=2)
    v = _vector(v, name, min_len=2)
    if t.size != v.size:
        raise MeasureError(f"{name}: {v.size} values against {t.size} time points")
    if np.any(np.diff(t) < 0):
        i = int(np.argmax(np.diff(t) < 0))
        raise MeasureError(f"t: time goes backwards after index {i} ({t[i]} s to {t[i + 1]} s)")
    if not t[-1] > t[0]:
        raise MeasureError("t: the waveform spans no time")
    return t, v


def _bits(x, name, min_len=1):
    """x as a list of 0/1 ints."""
    try:
        seq = list(x)
    except TypeError:
        raise MeasureError(f"{name}: not a sequence of bits") from None
    out = []
    for i, b in enumerate(seq):
        if isinstance(b, (bool, np.bool_)):
            out.append(int(b))
        elif isinstance(b, (int, np.integer)) and b in (0, 1):
            out.append(int(b))
        else:
            raise MeasureError(f"{name}: element {i} is {b!r}, not a bit (0 or 1)")
    if len(out) < min_len:
        raise MeasureError(f"{name}: {len(out)} bits, need at least {min_len}")
    return out


def _check_window(t, t_start, t_stop, what):
    if not t_stop > t_start:
        raise MeasureError(f"{what}: empty window [{t_start}, {t_stop}] s")
    if t_start < t[0] or t_stop > t[-1]:
        raise MeasureError(
            f"{what}: window [{t_start}, {t_stop}] s goes past the data [{t[0]}, {t[-1]}] s")


def _integral(t, y, a, b):
    """Trapezoidal integral of the piecewise-linear y(t) from a to b (arrays of equal shape), within t."""
    seg = np.diff(t) * (y[1:] + y[:-1]) / 2.0
    cum = np.concatenate(([0.0], np.cumsum(seg)))

    def upto(x):
        j = np.clip(np.searchsorted(t, x, side="right") - 1, 0, t.size - 2)
        return cum[j] + (x - t[j]) * (y[j] + np.interp(x, t, y)) / 2.0

    return upto(np.asarray(b, dtype=float)) - upto(np.asarray(a, dtype=float))


# ----------------------------------------------------------------------------------------------------
# 1. ngspice wrdata files


def read_wrdata(path, ncols=None):
    """Read a file written by ngspice's `wrdata` into a 2-D float array, one row per point.

    Format: whitespace-separated numbers, one row per point, every row ending with a line end.  With
    several vectors ngspice repeats the scale before each one (`t v1 t v2 ...`); a complex vector is
    written as scale, real, imaginary.  The array holds the columns exactly as written (split_wrdata
    takes them apart).  `set wr_vecnames` must be off: a header is a non-numeric token.

    ncols: the number of columns every row must have (None: the first row's count).
    Raises MeasureError on a missing or empty file, a non-numeric, NaN or infinite token, a row with
    another number of columns, or a last row without its line end (a truncated file).
    """
    path = os.fspath(path)
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path, "r", encoding="ascii", errors="replace") as f:
        text = f.read()
    if not text.strip():
        raise MeasureError(f"{path}: empty file")
    if not text.endswith("\n"):
        raise MeasureError(f"{path}: the last row has no line end (truncated file)")
    if ncols is not None:
        ncols = _count(ncols, "ncols", 1)
    rows = []
    for lineno, line in enumerate(text.splitlines(), start=1):
        tokens = line.split()
        if not tokens:
            continue
        if ncols is None:
            ncols = len(tokens)
        if len(tokens) != ncols:
            raise MeasureError(f"{path}:{lineno}: {len(tokens)} columns, expected {ncols}")
        try:
            row = [float(tok) for tok in tokens]
        except ValueError:
            bad = next(tok for tok in tokens if not _is_float(tok))
            raise MeasureError(f"{path}:{lineno}: {bad!r} is not a number") from None
        for tok, val in zip(tokens, row):
            if not math.isfinite(val):
                raise MeasureError(f"{path}:{lineno}: {tok!r} is not a finite number")
        rows.append(row)
    return np.array(rows, dtype=float)


def _is_float(tok):
    try:
        float(tok)
        return True
    except ValueError:
        return False


def split_wrdata(data, complex_values=False):
    """Take a read_wrdata array of the default layout apart: returns (scale, [vector, ...]).

    Real vectors: columns `s v1 s v2 ...` (pairs); complex vectors (complex_values=True): columns
    `s re1 im1 s re2 im2 ...` (triples), returned as complex arrays.  Every repeated scale column must
    equal the first one exactly (else the vectors come from different plots: MeasureError).
    """
    data = np.asarray(data, dtype=float)
    if data.ndim != 2 or data.shape[0] < 1:
        raise MeasureError("wrdata: expected a 2-D array with at least one row")
    group = 3 if complex_values else 2
    if data.shape[1] < group or data.shape[1] % group:
        raise MeasureError(
            f"wrdata: {data.shape[1]} columns do not split into groups of {group} (scale, vector)")
    scale = data[:, 0]
    vectors = []
    for g in range(data.shape[1] // group):
        c = g * group
        if not np.array_equal(data[:, c], scale):
            raise MeasureError(f"wrdata: scale column {c} differs from column 0")
        if complex_values:
            vectors.append(data[:, c + 1] + 1j * data[:, c + 2])
        else:
            vectors.append(data[:, c + 1].copy())
    return scale.copy(), vectors


# ----------------------------------------------------------------------------------------------------
# 2. Eye of an NRZ waveform with a known bit sequence


class Eye(NamedTuple):
    height_v: float  # max over tau of height(tau), V (negative when the eye is closed everywhere)
    width_ui: float  # length of the open interval of tau around the best delay, in UI (0..1)
    best_delay_s: float  # the tau of the largest height, s (the first on the grid if several tie)
    open_from_s: Optional[float]  # start of that open interval (tau, s); None when closed
    open_to_s: Optional[float]  # end of that open interval (tau, s); None when closed


def eye(t, v, ui, bits, t_first, max_delay):
    """Eye height and width of an NRZ waveform v(t) carrying the known bits.

    Bit k (bits[k], 0 or 1) is nominally launched at t_first + k*ui.  For each candidate delay tau on a
    1 ps grid in [0, max_delay] (tau = 0, 1 ps, 2 ps, ... <= max_delay; max_delay at most 8 UI), v is
    sampled, by linear interpolation between the waveform's points, at t_first + tau + k*ui for every k
    whose sample time lies inside the waveform [t[0], t[-1]];
        top(tau)    = min of those samples over the bits that are 1,
        bottom(tau) = max of those samples over the bits that are 0,
        height(tau) = top(tau) - bottom(tau)   (V).
    Eye height = max over tau of height(tau), V; best_delay_s = that tau (the smallest one on a tie).
    Eye width = length of the contiguous interval of tau containing best_delay_s where height(tau) > 0,
    its two ends placed where height crosses 0 by linear interpolation between grid points, divided by
    ui and capped at 1 UI.  An eye closed at every tau has a negative (or zero) height and width 0.

    Raises MeasureError when fewer than 20 bits of either value lie inside the waveform at some tau,
    or when the open interval reaches an end of the search and is shorter than 1 UI (the search does
    not contain the whole eye: move t_first or max_delay).
    """
    t, v = _waveform(t, v)
    ui = _scalar(ui, "ui", positive=True)
    t_first = _scalar(t_first, "t_first")
    max_delay = _scalar(max_delay, "max_delay", nonnegative=True)
    if max_delay > EYE_MAX_DELAY_UI * ui:
        raise MeasureError(f"max_delay {max_delay} s exceeds {EYE_MAX_DELAY_UI:g} UI")
    b = np.array(_bits(bits, "bits", min_len=1), dtype=bool)

    n_tau = int(math.floor(max_delay / EYE_GRID_S * (1 + 1e-12))) + 1
    taus = np.arange(n_tau) * EYE_GRID_S
    k = np.arange(b.size)
    height = np.empty(n_tau)
    for c in range(0, n_tau, EYE_CHUNK):  # a block of delays at a time, to bound memory
        tau = taus[c:c + EYE_CHUNK]
        ts = t_first + tau[:, None] + k[None, :] * ui  # sample times, one row per tau
        inside = (ts >= t[0]) & (ts <= t[-1])
        ones = inside & b[None, :]
        zeros = inside & ~b[None, :]
        n_ones, n_zeros = ones.sum(axis=1), zeros.sum(axis=1)
        if n_ones.min() < EYE_MIN_BITS_EACH or n_zeros.min() < EYE_MIN_BITS_EACH:
            i = int(np.argmin(np.minimum(n_ones, n_zeros)))
            raise MeasureError(
                f"eye: at delay {tau[i] * 1e12:.0f} ps only {n_ones[i]} ones and {n_zeros[i]} zeros "
                f"lie inside the waveform, need {EYE_MIN_BITS_EACH} of each")
        vs = np.interp(ts, t, v)
        top = np.where(ones, vs, np.inf).min(axis=1)
        bottom = np.where(zeros, vs, -np.inf).max(axis=1)
        height[c:c + EYE_CHUNK] = top - bottom

    best = int(np.argmax(height))
    h_best = float(height[best])
    if not h_best > 0:
        return Eye(h_best, 0.0, float(taus[best]), None, None)

    lo = best
    while lo > 0 and height[lo - 1] > 0:
        lo -= 1
    hi = best
    while hi < n_tau - 1 and height[hi + 1] > 0:
        hi += 1
    # Ends of the open interval: the zero crossings of height next to the open run.
    if lo > 0:
        h0, h1 = height[lo - 1], height[lo]
        open_from = taus[lo - 1] + (0.0 - h0) / (h1 - h0) * EYE_GRID_S
    else:
        open_from = taus[0]
    if hi < n_tau - 1:
        h0, h1 = height[hi], height[hi + 1]
        open_to = taus[hi] + (h0 - 0.0) / (h0 - h1) * EYE_GRID_S
    else:
        open_to = taus[-1]
    width_ui = (open_to - open_from) / ui
    if (lo == 0 or hi == n_tau - 1) and width_ui < 1.0:
        raise MeasureError(
            f"eye: the open interval [{open_from * 1e12:.1f}, {open_to * 1e12:.1f}] ps reaches an end "
            f"of the search [0, {max_delay * 1e12:.1f}] ps; move t_first or max_delay")
    return Eye(h_best, float(min(width_ui, 1.0)), float(taus[best]), float(open_from), float(open_to))


# ----------------------------------------------------------------------------------------------------
# 3. Received bits against sent bits


class BitCompare(NamedTuple):
    errors: int  # bits that differ at the chosen shift
    bits: int  # bits compared at the chosen shift
    shift: int  # the chosen shift s: received[i] is compared with sent[i + s]


def compare_bits(sent, received, max_shift):
    """Compare the received bit stream with the sent one, at the best alignment.

    For each shift s = 0 .. max_shift, received[i] is compared with sent[i + s] for every i where both
    exist (i = 0 .. min(len(received), len(sent) - s) - 1); errors(s) = the number that differ.  The
    chosen shift has the fewest errors (the smallest shift on a tie).  No polarity is searched: an
    inverted stream is all errors at its true shift.
    Raises MeasureError when fewer than 16 bits can be compared at some shift in 0 .. max_shift.
    """
    sent = np.array(_bits(sent, "sent"), dtype=np.int8)
    received = np.array(_bits(received, "received"), dtype=np.int8)
    max_shift = _count(max_shift, "max_shift", 0)
    best = None
    for s in range(max_shift + 1):
        n = min(received.size, sent.size - s)
        if n < COMPARE_MIN_BITS:
            raise MeasureError(
                f"compare_bits: only {max(n, 0)} bits can be compared at shift {s}, "
                f"need {COMPARE_MIN_BITS}")
        errors = int(np.count_nonzero(received[:n] != sent[s:s + n]))
        if best is None or errors < best.errors:
            best = BitCompare(errors, n, s)
    return best


# ----------------------------------------------------------------------------------------------------
# 4. Logic levels at sample times


def sample_bits(t, v_list, t_samples, threshold, vdd=None):
    """Logic levels of several node waveforms at given sample times.

    Each waveform v_list[n] (V, on the time points t) is read by linear interpolation at every
    t_samples[j]; bit = 1 when the level is above threshold (V), 0 when below.  A level within
    10% of vdd of the threshold (|v - threshold| <= 0.1*vdd) is undecided.  vdd defaults to
    2*threshold (the threshold is vdd/2).
    Returns a list with one entry per sample time, each a list of the nodes' bits in v_list order:
    result[j][n] = bit of node n at t_samples[j].
    Raises MeasureError on a sample time outside the waveform or an undecided level, naming the time
    and the node index.
    """
    threshold = _scalar(threshold, "threshold")
    vdd = 2.0 * threshold if vdd is None else _scalar(vdd, "vdd")
    if not vdd > 0:
        raise MeasureError(f"sample_bits: vdd {vdd} V must be positive")
    band = UNDECIDED_FRACTION * vdd
    if isinstance(v_list, np.ndarray) and v_list.ndim == 1:
        raise MeasureError("sample_bits: v_list must be a list of waveforms")
    try:
        v_list = list(v_list)
    except TypeError:
        raise MeasureError("sample_bits: v_list must be a list of waveforms") from None
    if not v_list:
        raise MeasureError("sample_bits: no waveforms")
    waves = [_waveform(t, v, name=f"node {n}") for n, v in enumerate(v_list)]
    ts = _vector(t_samples, "t_samples", min_len=1)
    t0, t1 = waves[0][0][0], waves[0][0][-1]
    words = []
    for tj in ts:
        if tj < t0 or tj > t1:
            raise MeasureError(f"sample_bits: sample time {tj} s is outside the waveform [{t0}, {t1}] s")
        word = []
        for n, (tn, vn) in enumerate(waves):
            level = float(np.interp(tj, tn, vn))
            if abs(level - threshold) <= band:
                raise MeasureError(
                    f"sample_bits: node {n} at {tj} s is {level:.4f} V, undecided "
                    f"(within {band:.4f} V of the {threshold:.4f} V threshold)")
            word.append(1 if level > threshold else 0)
        words.append(word)
    return words


# ----------------------------------------------------------------------------------------------------
# 5. Threshold crossings


def edge_times(t, v, threshold, direction, hysteresis=0.0):
    """Times of the threshold crossings of v(t), with hysteresis.

    The waveform is high once v > threshold + hysteresis/2 and low once v < threshold - hysteresis/2;
    inside that band it keeps its state (its first state is taken where it first leaves the band, and
    that is no edge).  An edge is a change of state: rising (low to high) or falling (high to low).
    Its time is the last crossing of the threshold itself before the band's far side was reached,
    linearly interpolated between the two samples around it.  So ringing that stays inside the band
    counts once.
    direction: "rising", "falling" or "both".  hysteresis: the band's full width, V (>= 0).
    Returns a sorted numpy array of edge times, s (empty when v never changes state).
    """
    t, v = _waveform(t, v)
    threshold = _scalar(threshold, "threshold")
    hysteresis = _scalar(hysteresis, "hysteresis", nonnegative=True)
    if direction not in ("rising", "falling", "both"):
        raise MeasureError(f"edge_times: direction {direction!r} is not rising, falling or both")

    # State at every sample: +1 high, -1 low, 0 inside the band; then carried through the band.
    raw = np.where(v > threshold + hysteresis / 2, 1, np.where(v < threshold - hysteresis / 2, -1, 0))
    idx = np.where(raw != 0, np.arange(v.size), 0)
    np.maximum.accumulate(idx, out=idx)
    if not (raw != 0).any():
        return np.array([])
    state = raw[idx]
    state[: int(np.argmax(raw != 0))] = 0  # no state before the waveform first leaves the band
    change = np.nonzero((state[1:] != state[:-1]) & (state[:-1] != 0))[0] + 1  # index where confirmed

    ups = np.nonzero((v[:-1] <= threshold) & (v[1:] > threshold))[0]    # crossing between i and i+1
    downs = np.nonzero((v[:-1] >= threshold) & (v[1:] < threshold))[0]
    times = []
    for j in change:
        rising = state[j] > 0
        if (direction == "rising" and not rising) or (direction == "falling" and rising):
            continue
        cands = ups if rising else downs
        i = cands[np.searchsorted(cands, j, side="left") - 1]  # last crossing before sample j
        times.append(t[i] + (threshold - v[i]) / (v[i + 1] - v[i]) * (t[i + 1] - t[i]))
    return np.array(times)


def count_edges(t, v, threshold, hysteresis):
    """Number of transitions (rising and falling) of v(t) through threshold, counted as edge_times does
    with the hysteresis band's full width `hysteresis` (V).  For aggressor activity."""
    return int(edge_times(t, v, threshold, "both", hysteresis).size)


# ----------------------------------------------------------------------------------------------------
# 6. Supply current averaged per UI


class UiDeviation(NamedTuple):
    deviation_pct: float  # max over k of |mean_k - mean| / |mean| * 100
    ui_means: np.ndarray  # mean_k for k = 0 .. n_ui-1, A
    mean: float  # mean over all n_ui windows, A
    worst_ui: int  # the k of the largest deviation (the first on a tie)


def per_ui_deviation_pct(t, i, ui, t_start, n_ui):
    """Largest deviation of the per-UI mean of i(t) from its mean over n_ui UIs, in percent.

    mean_k = (trapezoidal integral of i over [t_start + k*ui, t_start + (k+1)*ui]) / ui, for
    k = 0 .. n_ui-1 (A); mean = the average of the mean_k (the mean over all n_ui windows);
    deviation_pct = max over k of |mean_k - mean| / |mean| * 100.  The sign convention of i does not
    change the figure.
    Raises MeasureError when the windows go past the data, n_ui < 2, a window holds fewer than 2
    samples, or mean is 0.
    """
    t, i = _waveform(t, i, name="i")
    ui = _scalar(ui, "ui", positive=True)
    t_start = _scalar(t_start, "t_start")
    n_ui = _count(n_ui, "n_ui", 2)
    t_stop = t_start + n_ui * ui
    _check_window(t, t_start, t_stop, "per_ui_deviation_pct")
    edges = t_start + np.arange(n_ui + 1) * ui
    in_window = np.searchsorted(t, edges[1:], side="left") - np.searchsorted(t, edges[:-1], side="left")
    if in_window.min() < MIN_SAMPLES_PER_WINDOW:
        k = int(np.argmin(in_window))
        raise MeasureError(
            f"per_ui_deviation_pct: UI {k} holds {in_window[k]} samples, need {MIN_SAMPLES_PER_WINDOW}")
    means = _integral(t, i, edges[:-1], edges[1:]) / ui
    mean = float(means.mean())
    if mean == 0:
        raise MeasureError("per_ui_deviation_pct: the mean current is 0")
    dev = np.abs(means - mean) / abs(mean) * 100.0
    k = int(np.argmax(dev))
    return UiDeviation(float(dev[k]), means, mean, k)


# ----------------------------------------------------------------------------------------------------
# 6b. Settled swing of a driven line


def _window_mean(t, v, a, b, who, name):
    """The time average of the piecewise-linear v(t) over [a, b] (trapezoidal integral / length), for
    the function `who`'s window `name`: a and b finite, inside the data, at least MIN_SAMPLES_PER_WINDOW
    samples in it; else MeasureError."""
    _scalar(a, f"{name} window start")
    _scalar(b, f"{name} window stop")
    _check_window(t, a, b, f"{who} ({name})")
    inside = int(np.count_nonzero((t >= a) & (t <= b)))
    if inside < MIN_SAMPLES_PER_WINDOW:
        raise MeasureError(f"{who}: the {name} window [{a}, {b}] s holds {inside} samples, "
                           f"need {MIN_SAMPLES_PER_WINDOW}")
    return float(_integral(t, v, a, b)) / (b - a)


class SettledSwing(NamedTuple):
    swing_v: float  # mean level of the ones' windows minus that of the zeros' windows, V
    one_v: float  # mean level over the ones' windows, V
    zero_v: float  # mean level over the zeros' windows, V
    spread_pct: float  # largest spread of one polarity's window levels, % of |swing_v|


def settled_swing(t, v, ones, zeros, settled_pct=1.0):
    """Swing of a driven line between its settled levels: settled ones minus settled zeros.

    ones, zeros: lists of windows (t_start, t_stop), each lying over the end of a long run of ones
    (zeros), where the line has settled.  Each window's level is the time average of the
    piecewise-linear v(t) over it (trapezoidal integral / length).  one_v and zero_v are the means of
    their windows' levels; swing_v = one_v - zero_v (negative when the ones sit below the zeros: a
    swapped drive is reported, not hidden).  spread_pct = the larger over the two polarities of
    (max - min of its window levels) / |swing_v| * 100.
    Raises MeasureError when a polarity has no window, a window is empty or goes past the data, holds
    fewer than 2 samples, the swing is 0, or the spread exceeds settled_pct (the runs have not settled:
    the figure would depend on the run length). settled_pct None: the spread is returned, not judged
    (for a caller that judges it itself).
    """
    t, v = _waveform(t, v)
    if settled_pct is not None:
        settled_pct = _scalar(settled_pct, "settled_pct", positive=True)
    levels = {}
    for name, windows in (("ones", ones), ("zeros", zeros)):
        try:
            windows = [(float(a), float(b)) for a, b in windows]
        except (TypeError, ValueError):
            raise MeasureError(f"settled_swing: the {name} windows are not (start, stop) pairs") from None
        if not windows:
            raise MeasureError(f"settled_swing: no window of {name}")
        got = []
        for a, b in windows:
            got.append(_window_mean(t, v, a, b, "settled_swing", name))
        levels[name] = got
    one, zero = float(np.mean(levels["ones"])), float(np.mean(levels["zeros"]))
    swing = one - zero
    if swing == 0:
        raise MeasureError("settled_swing: the ones and the zeros sit at the same level")
    spread = max((max(x) - min(x)) / abs(swing) * 100.0 for x in levels.values())
    if settled_pct is not None and spread > settled_pct:
        raise MeasureError(f"settled_swing: window levels of one polarity differ by {spread:.2f} % of the "
                           f"swing (ones {levels['ones']}, zeros {levels['zeros']} V), more than "
                           f"{settled_pct:g} %: the runs have not settled")
    return SettledSwing(swing, one, zero, spread)


# ----------------------------------------------------------------------------------------------------
# 6c. A supply current's step between two states, and a line's level and noise over a window


class SupplyStep(NamedTuple):
    idle_a: float  # mean current over the idle window, A
    mission_a: float  # mean current over the mission window, A
    step_a: float  # mission_a - idle_a, A: what the supply sees change when the state changes
    step_pct: float  # |step_a| / |mission_a| * 100


def supply_step(t, i, idle, mission):
    """The step of a supply current between an idle and a mission state.

    idle, mission: windows (t_start, t_stop), each over whole periods of the circuit's clock so that the
    ripple averages out.  Each state's current is the time average of the piecewise-linear i(t) over
    its window (trapezoidal integral / length); step_a = mission_a - idle_a (positive when the mission
    draws more); step_pct = |step_a| / |mission_a| * 100, whichever state draws more.
    Raises MeasureError when a window is not a (start, stop) pair, is empty, goes past the data or holds
    fewer than 2 samples, when the windows overlap, or when the mission current is 0.
    """
    t, i = _waveform(t, i, name="i")
    got = {}
    for name, window in (("idle", idle), ("mission", mission)):
        try:
            a, b = (float(x) for x in window)
        except (TypeError, ValueError):
            raise MeasureError(f"supply_step: the {name} window is not a (start, stop) pair") from None
        got[name] = (a, b, _window_mean(t, i, a, b, "supply_step", name))
    (ia, ib, idle_a), (ma, mb, mission_a) = got["idle"], got["mission"]
    if ia < mb and ma < ib:
        raise MeasureError(f"supply_step: the windows [{ia}, {ib}] and [{ma}, {mb}] s overlap")
    if mission_a == 0:
        raise MeasureError("supply_step: the mission current is 0")
    step = mission_a - idle_a
    return SupplyStep(idle_a, mission_a, step, abs(step) / abs(mission_a) * 100.0)


class WindowLevel(NamedTuple):
    mean_v: float  # time average over the window, V
    pp_v: float  # largest minus smallest sample over the window, V


def window_level(t, v, t_start, t_stop):
    """A line's level over [t_start, t_stop]: its time average (trapezoidal integral / length) and its
    peak to peak (largest minus smallest of the samples inside and the values at the window's ends).
    Raises MeasureError on an empty window, one past the data, or one holding fewer than 2 samples."""
    t, v = _waveform(t, v)
    t_start = _scalar(t_start, "t_start")
    t_stop = _scalar(t_stop, "t_stop")
    _check_window(t, t_start, t_stop, "window_level")
    inside = (t >= t_start) & (t <= t_stop)
    if int(np.count_nonzero(inside)) < MIN_SAMPLES_PER_WINDOW:
        raise MeasureError(f"window_level: the window [{t_start}, {t_stop}] s holds "
                           f"{int(np.count_nonzero(inside))} samples, need {MIN_SAMPLES_PER_WINDOW}")
    values = np.concatenate((v[inside], np.interp([t_start, t_stop], t, v)))
    mean = float(_integral(t, v, t_start, t_stop)) / (t_stop - t_start)
    return WindowLevel(mean, float(values.max() - values.min()))


# ----------------------------------------------------------------------------------------------------
# 7. Return loss


class ReturnLoss(NamedTuple):
    worst_db: float  # smallest return loss over freq <= f_max, dB
    freq_hz: float  # the frequency where it occurs (the lowest on a tie)


def return_loss_db(freq, re_z, im_z, z0=50.0, f_max=1e9):
    """Worst return loss of an impedance Z = re_z + j*im_z (ohm) against z0 (ohm), up to f_max (Hz).

    gamma = (Z - z0) / (Z + z0); return loss = -20*log10|gamma| dB at each frequency.  Returns the
    smallest return loss over all points with freq <= f_max (1e-9 relative tolerance) and its
    frequency (the lowest on a tie); +inf dB only where gamma is exactly 0 at every point.
    Raises MeasureError unless the points reach from f_max/100 or below up to f_max, with at least 20
    points in that span.
    """
    f = _vector(freq, "freq", min_len=1)
    re = _vector(re_z, "re_z", min_len=1)
    im = _vector(im_z, "im_z", min_len=1)
    if not (f.size == re.size == im.size):
        raise MeasureError(f"return_loss_db: lengths differ (freq {f.size}, re {re.size}, im {im.size})")
    if np.any(f < 0):
        raise MeasureError("return_loss_db: negative frequency")
    z0 = _scalar(z0, "z0", positive=True)
    f_max = _scalar(f_max, "f_max", positive=True)
    keep = f <= f_max * (1 + FREQ_REL_TOL)
    f, z = f[keep], re[keep] + 1j * im[keep]
    if f.size == 0 or f.max() < f_max * (1 - FREQ_REL_TOL) or f.min() > f_max / 100 * (1 + FREQ_REL_TOL):
        span = f"[{f.min()}, {f.max()}] Hz" if f.size else "none"
        raise MeasureError(
            f"return_loss_db: points up to f_max cover {span}; need {f_max / 100} Hz to {f_max} Hz")
    n_span = int(np.count_nonzero(f >= f_max / 100 * (1 - FREQ_REL_TOL)))
    if n_span < RETURN_LOSS_MIN_POINTS:
        raise MeasureError(
            f"return_loss_db: {n_span} points in [f_max/100, f_max], need {RETURN_LOSS_MIN_POINTS}")
    if np.any(z + z0 == 0):
        raise MeasureError("return_loss_db: Z = -z0 at some point (gamma is infinite)")
    mag = np.abs((z - z0) / (z + z0))
    with np.errstate(divide="ignore"):
        rl = -20.0 * np.log10(mag)
    order = np.lexsort((f, rl))  # smallest return loss first, then lowest frequency
    k = int(order[0])
    return ReturnLoss(float(rl[k]), float(f[k]))


# ----------------------------------------------------------------------------------------------------
# 8. Delay cell steps


DELAY_CODES = 32  # the delay cell's codes: S4..S0, 0..31


class DelaySteps(NamedTuple):
    range_ps: float  # delay[31] - delay[0]
    step_ps: float  # largest delay[k+1] - delay[k], k = 0..30
    nonmonotonic_steps: int  # number of k with delay[k+1] - delay[k] <= 0


def delay_steps(delays_ps):
    """Range, largest step and non-monotonic steps of the 32 delays of codes 0..31 (ps, code order).

    range_ps = delay[31] - delay[0]; step_ps = max over k of delay[k+1] - delay[k];
    nonmonotonic_steps = the number of k (0..30) where delay[k+1] - delay[k] <= 0.
    Raises MeasureError unless exactly 32 finite delays are given.
    """
    d = _vector(delays_ps, "delays_ps", min_len=1)
    if d.size != DELAY_CODES:
        raise MeasureError(f"delay_steps: {d.size} delays, need {DELAY_CODES} (codes 0..{DELAY_CODES - 1})")
    steps = np.diff(d)
    return DelaySteps(float(d[-1] - d[0]), float(steps.max()), int(np.count_nonzero(steps <= 0)))


# ----------------------------------------------------------------------------------------------------
# 9. Energy per bit


def energy_pj_per_bit(t, currents, vdd, t_start, t_stop, bits):
    """Supply energy per bit, pJ.

    Each waveform in currents is a supply current in A on the time points t, positive when drawn from
    the supply into the circuit (ngspice's i(Vsupply) is the opposite sign: pass -i(Vsupply)).
    energy = sum over the waveforms of vdd * (trapezoidal integral of i over [t_start, t_stop]), J;
    returns energy / bits * 1e12 (pJ per bit).
    Raises MeasureError on an empty window or one past the data, bits < 1, vdd <= 0, no waveform, or a
    waveform whose net charge over the window is not positive (the sign convention was not met).
    """
    vdd = _scalar(vdd, "vdd", positive=True)
    t_start = _scalar(t_start, "t_start")
    t_stop = _scalar(t_stop, "t_stop")
    bits = _count(bits, "bits", 1)
    if isinstance(currents, np.ndarray) and currents.ndim == 1:
        raise MeasureError("energy_pj_per_bit: currents must be a list of waveforms")
    try:
        currents = list(currents)
    except TypeError:
        raise MeasureError("energy_pj_per_bit: currents must be a list of waveforms") from None
    if not currents:
        raise MeasureError("energy_pj_per_bit: no current waveforms")
    energy_j = 0.0
    for n, i in enumerate(currents):
        tn, i = _waveform(t, i, name=f"current {n}")
        _check_window(tn, t_start, t_stop, "energy_pj_per_bit")
        charge = float(_integral(tn, i, t_start, t_stop))
        if not charge > 0:
            raise MeasureError(
                f"energy_pj_per_bit: current {n} carries {charge} C over the window; it must be "
                f"positive when drawn from the supply (pass -i(Vsupply))")
        energy_j += vdd * charge
    return energy_j / bits * 1e12



# ----------------------------------------------------------------------------------------------------
# 10. Sampling margin of a slicer

# The shifts of a slicer's clock edges are searched on this grid, out to this many UI either way.
MARGIN_GRID_S = 1e-12
MARGIN_MAX_SHIFT_UI = 1.0
# A slicer's margin needs at least this many clock edges in the judged window.
MARGIN_MIN_EDGES = 50


class EnergyBreakdown(NamedTuple):
    parts_pj: dict          # {name: pJ per bit} in the order given
    total_pj: float         # the total from the supplies' own ammeters, pJ per bit
    sum_pj: float           # the sum of the parts, pJ per bit


def energy_breakdown(t, parts, totals, vdd, t_start, t_stop, bits, tol_pj=0.005):
    """Supply energy per bit of each part of a circuit, and the check that the parts add up to the whole.

    parts:  {name: (list of current waveforms, share)}: the part's energy is energy_pj_per_bit of its
            waveforms times share (1 for a block of this bit, 1/16 for one shared by 16 bits);
    totals: [(list of current waveforms, share), ...]: the supplies' own ammeters, with the same shares,
            whose sum is the whole (the lane's energy_pj_per_bit).
    Currents are positive when drawn from the supply (energy_pj_per_bit's convention).
    Raises MeasureError when the parts' sum differs from the whole by more than tol_pj (a part or a
    supply missed, or counted twice), on a share that is not in (0, 1], on no part, and on every input
    that energy_pj_per_bit refuses.
    """
    tol_pj = _scalar(tol_pj, "tol_pj", positive=True)
    if not parts:
        raise MeasureError("energy_breakdown: no parts")
    if not totals:
        raise MeasureError("energy_breakdown: no total to check the parts against")

    def energy(name, entry):
        try:
            currents, share = entry
        except (TypeError, ValueError):
            raise MeasureError(f"energy_breakdown: {name} is not (currents, share)") from None
        share = _scalar(share, f"{name} share", positive=True)
        if share > 1:
            raise MeasureError(f"energy_breakdown: {name} has a share of {share}, above 1")
        return energy_pj_per_bit(t, currents, vdd, t_start, t_stop, bits) * share

    values = {str(name): energy(name, entry) for name, entry in parts.items()}
    total = sum(energy(f"total {n}", entry) for n, entry in enumerate(totals))
    added = sum(values.values())
    if abs(added - total) > tol_pj:
        raise MeasureError(f"energy_breakdown: the parts add up to {added:.4f} pJ/b, the supplies to "
                           f"{total:.4f} pJ/b: a supply is missed or counted twice")
    return EnergyBreakdown(values, total, added)


def fe_delay_diff_ps(clk_rise, clk_fall, data_rise, data_fall):
    """How far the clock front end's delay (pad to its output) is from a data front end's: the difference
    clock minus data of the rising and of the falling edges, whichever is larger in size, with its sign
    (positive = the clock's front end is slower). All four in ps, each a finite number above 0."""
    values = [_scalar(v, n, positive=True) for v, n in
              ((clk_rise, "clk_rise"), (clk_fall, "clk_fall"), (data_rise, "data_rise"), (data_fall, "data_fall"))]
    rise, fall = values[0] - values[2], values[1] - values[3]
    return rise if abs(rise) >= abs(fall) else fall


class SlicerMargin(NamedTuple):
    early_s: float  # the largest e >= 0 such that every shift in [-e, 0] passes, s
    late_s: float  # the largest l >= 0 such that every shift in [0, l] passes, s
    margin_s: float  # min(early_s, late_s), s
    first_bit: int  # the index in bits of the bit that the first edge samples
    edges: int  # clock edges judged
    errors_at_edge: int  # edges at which the sign of d(t) is not that of the bit sampled (0 when both margins exist)


def slicer_margin(t, d, edges, bits, ui, bits_per_edge=2):
    """Timing margin of one slicer: how far its clock edges can move before the signal it samples no
    longer has the sign of the bit sent.

    d(t) (V, on the time points t) is the signal at the slicer's input, positive for a one (the front
    end's OUTP - OUTN); edges (s) are the slicer's sampling instants in the judged window, in order;
    the slicer samples every bits_per_edge-th bit (2 for each of the two half-rate slicers).  Edge i
    samples bit first_bit + bits_per_edge*i of bits; first_bit is the offset n (0 <= n, with every edge's
    bit inside bits) at which the most edges see d with the sign of their bit (2*bit - 1), the smallest
    n on a tie.  A shift s passes when, for every edge i, d(edges[i] + s) has the sign of its bit
    (d = 0 fails), d read by linear interpolation.  Shifts are searched on a 1 ps grid out to
    1 UI either way:
        early_s = the largest grid shift e >= 0 with every shift in [-e, 0] passing,
        late_s  = the largest grid shift l >= 0 with every shift in [0, l] passing,
        margin_s = min(early_s, late_s);
    when the shift 0 itself fails, early_s = late_s = margin_s = 0 and errors_at_edge counts the edges
    that see the wrong sign.
    Raises MeasureError on fewer than 50 edges, edges not increasing, a shifted edge outside the
    waveform, too few bits for the edges, or a window that passes out to the end of the search (it is
    wider than the search: the input is not a data signal).
    """
    t, d = _waveform(t, d, name="d")
    ui = _scalar(ui, "ui", positive=True)
    e = _vector(edges, "edges", min_len=MARGIN_MIN_EDGES)
    if np.any(np.diff(e) <= 0):
        raise MeasureError("slicer_margin: the edges must increase")
    step = _count(bits_per_edge, "bits_per_edge", 1)
    b = np.array(_bits(bits, "bits"), dtype=np.int8)
    span = step * (e.size - 1) + 1
    if b.size < span:
        raise MeasureError(f"slicer_margin: {e.size} edges need at least {span} bits, got {b.size}")
    n_grid = int(round(MARGIN_MAX_SHIFT_UI * ui / MARGIN_GRID_S))
    if e[0] - n_grid * MARGIN_GRID_S < t[0] or e[-1] + n_grid * MARGIN_GRID_S > t[-1]:
        raise MeasureError("slicer_margin: the edges shifted by 1 UI go past the waveform")

    want = 2 * b.astype(float) - 1  # +1 for a one, -1 for a zero
    at_edge = np.sign(np.interp(e, t, d))
    offsets = np.arange(b.size - span + 1)
    picks = offsets[:, None] + step * np.arange(e.size)[None, :]
    agree = (at_edge[None, :] == want[picks]).sum(axis=1)
    n0 = int(np.argmax(agree))
    sign = want[n0 + step * np.arange(e.size)]

    def passes(shifts):
        v = np.interp(e[None, :] + shifts[:, None], t, d)
        return np.all(np.sign(v) == sign[None, :], axis=1)

    if not passes(np.array([0.0]))[0]:
        return SlicerMargin(0.0, 0.0, 0.0, n0, int(e.size), int(e.size - agree[n0]))
    grid = np.arange(1, n_grid + 1) * MARGIN_GRID_S
    early_ok, late_ok = passes(-grid), passes(grid)
    if early_ok.all() or late_ok.all():
        raise MeasureError("slicer_margin: the passing window reaches the end of the 1 UI search")
    early = float(grid[np.argmin(early_ok)] - MARGIN_GRID_S)  # the last passing shift before the first failure
    late = float(grid[np.argmin(late_ok)] - MARGIN_GRID_S)
    return SlicerMargin(early, late, min(early, late), n0, int(e.size), 0)


def worst_margin(margins):
    """The slicer with the smallest margin_s among margins, a dict {name: SlicerMargin}: (name, margin);
    the first name in order on a tie.  Raises MeasureError on an empty dict."""
    if not margins:
        raise MeasureError("worst_margin: no slicers")
    name = min(margins, key=lambda k: margins[k].margin_s)
    return name, margins[name]


class CentreError(NamedTuple):
    error_s: float   # |signed| of the worse slicer, s
    slicer: str      # that slicer's name
    signed_s: dict   # {slicer name: (late_s - early_s) / 2, s} in the order given


def centre_error(margins):
    """How far each slicer's clock edge sits from the middle of its passing window, and the worse one.

    margins is a dict {slicer name: SlicerMargin} (slicer_margin's); each slicer's signed centre error
    is (late_s - early_s) / 2: positive when the edge sits early of the window's middle (its late side
    is the longer), negative when late.  The result's error_s is the largest |signed| (the first slicer
    in order on a tie), with that slicer's name and every slicer's signed figure.
    Raises MeasureError on an empty dict, an entry that is not a SlicerMargin, a side that is not a
    finite number >= 0, and a slicer whose own edges see a wrong bit (errors_at_edge > 0) or whose two
    sides are both 0: with no window there is no middle to place the edge in."""
    if not margins:
        raise MeasureError("centre_error: no slicers")
    signed = {}
    for name, m in margins.items():
        if not isinstance(m, SlicerMargin):
            raise MeasureError(f"centre_error: {name} is {m!r}, not a SlicerMargin")
        early = _scalar(m.early_s, f"{name} early_s", nonnegative=True)
        late = _scalar(m.late_s, f"{name} late_s", nonnegative=True)
        if m.errors_at_edge or not early + late > 0:
            raise MeasureError(f"centre_error: the {name} slicer has no passing window "
                               f"(early {early}, late {late}, {m.errors_at_edge} edges wrong)")
        signed[str(name)] = (late - early) / 2
    return _worst_centre(signed)


def _worst_centre(signed):
    """The CentreError of the signed figures {slicer: s}: the largest |figure|, the first in order on a tie."""
    worst = None
    for name, value in signed.items():
        if worst is None or abs(value) > abs(signed[worst]):
            worst = name
    return CentreError(abs(signed[worst]), worst, signed)


def decision_centre_error(centre, aperture_s):
    """Where each slicer's decision instant sits from the middle of its passing window: a StrongARM
    slicer decides on its input seen through an aperture centred aperture_s after its clock edge (the
    model's slc_aperture_s, fitted to the slicer's aperture bench), so its decision instant is early of
    the middle by centre.signed_s[name] - aperture_s.  centre is a centre_error result; returns a
    CentreError of those signed figures (positive: the decision instant early of the middle) with the
    worse slicer's |.| (the first slicer in order on a tie).  Raises MeasureError on a centre that is not
    a CentreError and an aperture that is not a finite number >= 0."""
    if not isinstance(centre, CentreError) or not centre.signed_s:
        raise MeasureError("decision_centre_error: needs a centre_error result")
    ap = _scalar(aperture_s, "aperture_s", nonnegative=True)
    return _worst_centre({name: value - ap for name, value in centre.signed_s.items()})


def centre_shift(model, lane):
    """How much later the model's clock edge sits in its own passing window than the lane's does in its
    window, per slicer: {name: lane.signed_s[name] - model.signed_s[name]} (s; CentreError's signed
    figures are positive for an edge early of the middle, so a positive shift is a model edge later of
    the middle than the lane's).  model and lane are centre_error results with the same slicers; the
    result is in the lane's order.  Raises MeasureError on slicers that differ or a figure that is not
    a finite number."""
    if not isinstance(model, CentreError) or not isinstance(lane, CentreError):
        raise MeasureError("centre_shift: needs two centre_error results")
    if set(model.signed_s) != set(lane.signed_s) or not lane.signed_s:
        raise MeasureError(f"centre_shift: the model's slicers {sorted(model.signed_s)} are not the "
                           f"lane's {sorted(lane.signed_s)}")
    return {name: _scalar(lane.signed_s[name], f"lane {name}") - _scalar(model.signed_s[name], f"model {name}")
            for name in lane.signed_s}


class MatchedShift(NamedTuple):
    mean_s: float    # mean of (other - reference) over the matched pairs, s
    rms_s: float     # rms of (other - reference) about that mean, s
    min_s: float     # the smallest and largest (other - reference), s
    max_s: float
    pairs: int       # pairs matched
    unmatched: int   # reference times with no partner, plus other times with no partner


def matched_shift(reference, other, max_apart, min_pairs=20):
    """How far the times `other` sit from the times `reference` (two lists of the same events, e.g. the
    edges of one clock in two simulations, or a signal's threshold crossings in two): each reference
    time is paired with the nearest other time when each is the other's nearest and they are at most
    max_apart apart; the figures are over the pairs of (other - reference).  Times in s, each list
    increasing.  Raises MeasureError on a list that is not increasing or not finite, a max_apart that
    is not positive, or fewer than min_pairs pairs."""
    a = _vector(reference, "reference", min_len=1)
    b = _vector(other, "other", min_len=1)
    for x, name in ((a, "reference"), (b, "other")):
        if np.any(np.diff(x) <= 0):
            raise MeasureError(f"matched_shift: the {name} times must increase")
    max_apart = _scalar(max_apart, "max_apart", positive=True)
    need = _count(min_pairs, "min_pairs", 1)

    def nearest(x, y):            # index into y of the nearest value to each x
        j = np.clip(np.searchsorted(y, x), 1, y.size - 1) if y.size > 1 else np.zeros(x.size, dtype=int)
        if y.size > 1:
            j = np.where(np.abs(y[j - 1] - x) <= np.abs(y[j] - x), j - 1, j)
        return j

    ja, jb = nearest(a, b), nearest(b, a)
    mutual = (jb[ja] == np.arange(a.size)) & (np.abs(b[ja] - a) <= max_apart)
    d = b[ja][mutual] - a[mutual]
    if d.size < need:
        raise MeasureError(f"matched_shift: {d.size} pairs within {max_apart * 1e12:.0f} ps, need {need}")
    return MatchedShift(float(d.mean()), float(d.std()), float(d.min()), float(d.max()), int(d.size),
                        int(a.size - d.size + b.size - d.size))


class MarginError(NamedTuple):
    err_pct: float  # the largest relative error, %
    slicer: str     # the slicer whose side gives it
    side: str       # "early" or "late"
    model_s: float  # that side's margin in the model, s
    lane_s: float   # and in the transistor lane, s


def margin_error_pct(model, lane):
    """The largest relative error of the model's sampling margins against the transistor lane's.

    model and lane are dicts {slicer name: SlicerMargin} with the same names (the lane's even and odd
    slicers, and the model's on the same stimulus and codes); for each slicer and each side (early_s,
    late_s) the error is |model - lane| / lane * 100; the result is the largest of them, the first slicer
    in the lane's order and early before late on a tie.  Raises MeasureError on an empty dict, names that
    differ, or a lane margin that is not positive (a closed eye: there is no margin to compare with)."""
    if not lane or not model:
        raise MeasureError("margin_error_pct: no slicers")
    if set(model) != set(lane):
        raise MeasureError(f"margin_error_pct: the model's slicers {sorted(model)} are not the lane's {sorted(lane)}")
    worst = None
    for name in lane:
        for side in ("early", "late"):
            ref = _scalar(getattr(lane[name], side + "_s"), f"lane {name} {side}")
            got = _scalar(getattr(model[name], side + "_s"), f"model {name} {side}")
            if not ref > 0:
                raise MeasureError(f"margin_error_pct: the lane's {name} {side} margin is {ref}: nothing to compare with")
            err = abs(got - ref) / ref * 100.0
            if worst is None or err > worst.err_pct:
                worst = MarginError(err, name, side, got, ref)
    return worst


# ----------------------------------------------------------------------------------------------------
# 11. The model's bathtub: margins from the trained instant

# A bathtub file (what `jiroa_model bathtub --out` or `--vout` writes) needs at least this many rows.
BATHTUB_MIN_ROWS = 3


def read_bathtub(path):
    """Read a bathtub file of the model (model/README.md, `jiroa_model bathtub`): (header, data).

    Format: one `#` header line (its text, without the `#`, is returned; it names the bit, the delay
    code and the trims), then rows of four finite numbers `x x_scaled log10_ber_even log10_ber_odd`,
    x strictly increasing: x is the sampling phase from the code's instant (s; x_scaled in UI) in the
    `--out` file, the shift of the slicer's threshold (V at the slicer input; x_scaled in mV) in the
    `--vout` file.  Exactly one row has x = 0: the trained instant, or the trained threshold.
    Raises MeasureError on a missing file, no header or more than one, fewer than 3 rows, a row that is
    not four finite numbers, x not increasing, or no row (or two) at x = 0.
    """
    path = os.fspath(path)
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path, "r", encoding="ascii", errors="replace") as f:
        lines = f.read().splitlines()
    header, rows = None, []
    for number, line in enumerate(lines, start=1):
        if line.startswith("#"):
            if header is not None or rows:
                raise MeasureError(f"{path}:{number}: a second header line, or one after the rows")
            header = line.lstrip("# ").strip()
            continue
        if not line.strip():
            continue
        tokens = line.split()
        try:
            row = [float(w) for w in tokens]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not four numbers: {line!r}") from None
        if len(row) != 4 or not all(math.isfinite(v) for v in row):
            raise MeasureError(f"{path}:{number}: not four finite numbers: {line!r}")
        rows.append(row)
    if header is None or len(rows) < BATHTUB_MIN_ROWS:
        raise MeasureError(f"{path}: no header or fewer than {BATHTUB_MIN_ROWS} rows")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: the first column does not increase")
    if np.count_nonzero(data[:, 0] == 0) != 1:
        raise MeasureError(f"{path}: no row, or more than one, at the trained instant (x = 0)")
    return header, data


class Walls(NamedTuple):
    inside: bool  # the BER at x = 0 is below the target
    early: Optional[float]  # distance from x = 0 to the crossing below it (units of x); None when outside
    late: Optional[float]  # distance from x = 0 to the crossing above it; None when outside
    margin: Optional[float]  # min(early, late); None when outside: never a zero
    log10_ber_at_zero: float  # log10 BER at x = 0


def bathtub_walls(x, log10_ber, target=1e-12):
    """The walls of a bathtub about x = 0 (the trained sampling instant, or the trained threshold).

    x: increasing grid holding 0 exactly; log10_ber: log10 of the BER at each x.  With lt = log10(target),
    a point passes when log10_ber < lt.  When x = 0 passes, the early wall is the first failing point
    below 0 and the late wall the first above it; each crossing is placed by linear interpolation of
    log10 BER between that point and the passing point next to it (nearer 0), and
        early = -(crossing below 0),  late = crossing above 0,  margin = min(early, late).
    When x = 0 fails, the instant is outside the passing window: inside = False, and early, late and
    margin are None (no figure, never a zero).
    Raises MeasureError on bad input (lengths, non-finite values, x not increasing, no point at 0, a
    target outside (0, 0.5)) or a passing run that reaches an end of the grid (no wall on that side: the
    sweep is too short to judge).
    """
    x = _vector(x, "x", min_len=BATHTUB_MIN_ROWS)
    f = _vector(log10_ber, "log10_ber", min_len=BATHTUB_MIN_ROWS)
    if x.size != f.size:
        raise MeasureError(f"bathtub_walls: {x.size} x values, {f.size} BER values")
    if np.any(np.diff(x) <= 0):
        raise MeasureError("bathtub_walls: x must increase")
    target = _scalar(target, "target", positive=True)
    if target >= 0.5:
        raise MeasureError("bathtub_walls: the target BER must be below 0.5")
    zero = np.flatnonzero(x == 0)
    if zero.size != 1:
        raise MeasureError("bathtub_walls: x must hold 0 exactly once (the trained instant)")
    i0 = int(zero[0])
    lt = math.log10(target)
    if not f[i0] < lt:
        return Walls(False, None, None, None, float(f[i0]))
    fail = ~(f < lt)

    def crossing(a, b):
        """x where log10 BER crosses lt between the passing point a and the failing point b."""
        frac = (lt - f[a]) / (f[b] - f[a]) if f[b] > f[a] else 0.0
        return float(x[a] + frac * (x[b] - x[a]))

    below = np.flatnonzero(fail[:i0])
    above = np.flatnonzero(fail[i0 + 1:])
    if below.size == 0 or above.size == 0:
        raise MeasureError("bathtub_walls: the passing window reaches an end of the sweep (no wall there)")
    b = int(below[-1])
    a = i0 + 1 + int(above[0])
    early = -crossing(b + 1, b)
    late = crossing(a - 1, a)
    return Walls(True, early, late, min(early, late), float(f[i0]))


def worst_walls(walls):
    """The entry with the smallest margin among walls, a dict {key: Walls} (a key per bit and slicer):
    (key, Walls).  An entry outside its window (inside = False) is worse than any margin; among those,
    and on a tie, the first key in order.  Raises MeasureError on an empty dict."""
    if not walls:
        raise MeasureError("worst_walls: no entries")
    outside = [k for k, w in walls.items() if not w.inside]
    if outside:
        return outside[0], walls[outside[0]]
    key = min(walls, key=lambda k: walls[k].margin)
    return key, walls[key]


def width_below(x, log10_ber, target=1e-12):
    """The eye width: the longest run of consecutive grid points with log10_ber < log10(target),
    anywhere on the grid, times the grid step (x[1] - x[0]); 0 when no point passes.  The model's own
    `timing_width_*` figures are this rule (model/src/bathtub.cpp, width_below).  Raises MeasureError
    on bad input."""
    x = _vector(x, "x", min_len=2)
    f = _vector(log10_ber, "log10_ber", min_len=2)
    if x.size != f.size or np.any(np.diff(x) <= 0):
        raise MeasureError("width_below: x and log10_ber must be as long, x increasing")
    lt = math.log10(_scalar(target, "target", positive=True))
    best = run = 0
    for ok in f < lt:
        run = run + 1 if ok else 0
        best = max(best, run)
    return float(best * (x[1] - x[0]))



# ----------------------------------------------------------------------------------------------------
# 12. The trained delay code against the other live codes of its bit


class CodeMargins(NamedTuple):
    margins: dict  # {code: margin in UI} of every live code (negative: outside the window)
    trained: float  # the margin at the trained code
    best_code: int  # the live code of the largest margin (the lowest code on a tie)
    best: float  # its margin
    loss: float  # best - trained (0 when the trained code is the best), UI


def code_margins(walls, delays, trained_code, ui, dead=(), origin=None):
    """The timing margin at BER 1e-12 that each live delay code of one bit would have, from the bathtubs
    taken at its trained code, and how much the trained code leaves behind (timing_margin_loss_ui).

    walls: [Walls] of the bit's two slicers at the trained instant (bathtub_walls on the phase in UI; each
    must be inside its window), delays: [table] of the two slicers' delay per code (s, 32 entries: dly_delay_s for the even
    slicer's CKD, dlyb_delay_s for the odd slicer's CKDB; a dead code's entry is not read), trained_code,
    ui (s), dead: the dead codes (no margin).  A code c moves slicer s's instant by
        d_s(c) = (delays[s][c] - delays[s][trained]) / ui   (UI)
    (origin: the two slicers' instants, s on the tables' time axis, at which the bathtubs were taken, when
    not those of the trained code: then d_s(c) = (delays[s][c] - origin[s]) / ui)
    and, the eye repeating every UI (the bathtub's data are random and stationary: one UI over is the next
    bit at the same place in its eye, which the word alignment takes up), by the whole number of UI
        k = round(mean_s d_s - mean_s m_s),  m_s = (late_s - early_s) / 2  (the window's middle),
    the same for both slicers (they share the code); then
        margin_s(c) = min(x + early_s, late_s - x),  x = d_s(c) - k   (UI),
        margin(c) = min over the two slicers (negative outside a window).
    The best code is the live code of the largest margin (margins within 1e-9 UI tie: the lower code); loss = best - margin(trained) >= 0.
    Raises MeasureError on a slicer outside its window, tables of the wrong length or non-finite, a
    trained code that is dead or not 0..31, or a non-positive UI."""
    ui = _scalar(ui, "ui", positive=True)
    if len(walls) != 2 or len(delays) != 2:
        raise MeasureError("code_margins: two slicers' walls and two delay tables")
    for w in walls:
        if not isinstance(w, Walls) or not w.inside:
            raise MeasureError("code_margins: a slicer's trained instant is outside its window (no margin)")
    tables = [_vector(t, "delay table", min_len=32) for t in delays]
    if any(t.size != 32 for t in tables):
        raise MeasureError("code_margins: a delay table needs 32 entries")
    dead = set(int(c) for c in dead)
    if not (isinstance(trained_code, (int, np.integer)) and 0 <= trained_code < 32) or trained_code in dead:
        raise MeasureError(f"code_margins: trained code {trained_code!r} is not a live code 0..31")
    middle = float(np.mean([(w.late - w.early) / 2 for w in walls]))
    if origin is None:
        ref = [float(t[trained_code]) for t in tables]
    else:
        ref = [_scalar(o, "origin") for o in origin]
        if len(ref) != 2:
            raise MeasureError("code_margins: origin needs the two slicers' instants")
    margins = {}
    for c in range(32):
        if c in dead:
            continue
        d = [float(t[c] - o) / ui for t, o in zip(tables, ref)]
        k = round(float(np.mean(d)) - middle)
        margins[c] = min(min(x - k + w.early, w.late - (x - k)) for x, w in zip(d, walls))
    best_code = max(margins, key=lambda c: (round(margins[c], 9), -c))   # within 1e-9 UI a tie: the lower code
    return CodeMargins(margins, margins[trained_code], best_code, margins[best_code],
                       margins[best_code] - margins[trained_code])


def off_best(trained_code, best_code, delays, ui):
    """Whether a trained delay code samples more than one code step from the model's best code, modulo
    one UI (the logic bench's own rule, tb/jiroa_tb.sv same_instant): e = t[trained] - t[best] less the
    nearest whole number of UI, against the larger of the steps on either side of the trained code (a
    dead neighbour, entry < 0, has none).  delays: the even slicer's table (dly_delay_s, s; dead codes
    hold -1).  Returns (off, e in s).  A best code of -1 (the model has none) is off.  Raises
    MeasureError on a table that is not 32 finite entries, a dead trained code or a bad UI."""
    ui = _scalar(ui, "ui", positive=True)
    t = _vector(delays, "delay table", min_len=32)
    if t.size != 32:
        raise MeasureError("off_best: a delay table needs 32 entries")
    if not (0 <= trained_code < 32) or t[trained_code] < 0:
        raise MeasureError(f"off_best: trained code {trained_code!r} is not a live code 0..31")
    if best_code < 0:
        return True, math.inf
    if best_code >= 32 or t[best_code] < 0:
        raise MeasureError(f"off_best: best code {best_code!r} is not a live code 0..31")
    e = float(t[trained_code] - t[best_code])
    e -= round(e / ui) * ui
    step = 0.0
    if trained_code < 31 and t[trained_code + 1] >= 0:
        step = max(step, float(t[trained_code + 1] - t[trained_code]))
    if trained_code > 0 and t[trained_code - 1] >= 0:
        step = max(step, float(t[trained_code] - t[trained_code - 1]))
    return not (abs(e) <= step * 1.001), e

__all__ = [
    "MeasureError", "read_wrdata", "split_wrdata", "eye", "Eye", "compare_bits", "BitCompare",
    "sample_bits", "edge_times", "count_edges", "per_ui_deviation_pct", "UiDeviation",
    "return_loss_db", "ReturnLoss", "delay_steps", "DelaySteps", "energy_pj_per_bit",
    "slicer_margin", "SlicerMargin", "worst_margin",
    "read_bathtub", "bathtub_walls", "Walls", "worst_walls", "width_below",
    "code_margins", "CodeMargins", "off_best",
]
