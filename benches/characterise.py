"""Characterisation of Jiroa's blocks at one corner and the fit of the C++ model's parameters.

    characterise(env) -> Characterisation(params, checks, cpu_s, path)

runs the block decks of benches/blocks/ through benches/spice.py (the helpers that benches/jiroa_bench.py
uses), fits the model's parameters from their output, writes them to $SIGNOFF_DIR/model/params.txt in
the format and with the keys of docs/interfaces.md, and returns them (`params`, keyed as in that file)
with the fit's own checks (`checks`: residuals and cross-checks, for the bench to print) and the CPU
time of the decks. benches/characterise.md says what each deck measures and how each fit is made.

| deck (benches/blocks/) | parameters |
|---|---|
| drv_levels.cir   | drv_cs_f, drv_vs_v, drv_asym_v, drv_rsw_ohm, drv_edge_s, drv_edge_end_s, drv_delay_s, drv_width_s |
| drv_loads.cir    | (checks: the source resistance from two loads, the source rebuilt at 50 ohm) |
| return_loss.cir  | fe_rin_ohm, fe_cin_f (the return-loss bench's pad impedance, read again here) |
| fe_idle.cir      | fe_lift_v, fe_offset_v (and the slicer benches' input common mode) |
| fe_step.cir      | fe_gain, fe_pole_hz, fe_delay_s |
| slc_trim.cir     | slc_offset_v, slc_trim_v |
| slc_aperture.cir | slc_aperture_s, slc_aperture_width_s, slc_sens_v |
| clock_path.cir   | the pad-to-trunk part of clk_ckd_delay_s, clk_ckdb_delay_s; the trunks' waveforms for dly_trunk.cir |
| dly_trunk.cir    | the cell's part of clk_ckd_delay_s, clk_ckdb_delay_s; dly_delay_s, dlyb_delay_s, dly_dead_codes |
| data_fe.cir      | (checks: the data front end's delay against the clock one's) |

(clock_path_full.cir, the whole clock path with the cell in place, is the split pair's reference, run
only by clock_path_check: `python3 benches/characterise.py --check-clock-path`.)

Every fit and parser here is a plain function of arrays or text (tested in tests/test_characterise.py);
each raises FitError when its input is missing, garbled or does not describe what it should (a bracket
that is not one, a load that gives no positive source resistance, a list with a gap). Nothing is cached:
the benches share no results, so each bench that needs the parameters runs this again.

A fit whose own check fails on input that is there and reads (a circuit that simulates but that the fit
describes poorly: levels that have not settled, a bracket wider than its tolerance, a model that lands
further from the decks than it should) is no failure of the bench: the check is a PoorFit, a FitError
with a name and a value. Where the fit has a value all the same, characterise() records the check in
`poor` ({name: PoorFit}) and goes on with that value; the bench prints each as fit_poor_<name> (POOR_NAMES
lists them). Where it has none (no parameter can be made), the PoorFit is raised: the bench prints it and
the blocks' own figures, and no figure of the model. A missing waveform, a NaN or a file that does not
read is still a FitError (or meas.MeasureError) and fails the bench. Called without a `poor` dict, every
check raises, as before.
"""
import math
import re
import resource
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np
from scipy import optimize, signal

sys.path.insert(0, str(Path(__file__).resolve().parent))
import meas  # noqa: E402
import spice  # noqa: E402


class FitError(spice.BenchError):
    """A fit or a parser of the characterisation cannot run on its input."""


class PoorFit(FitError):
    """A fit's own check failed on input that is there and reads: NAME (one of POOR_NAMES; the bench
    prints it as fit_poor_<name>), VALUE the checked figure in the unit that its name ends in, LIMIT the
    bound it failed (None where the check is a kind, not a bound)."""

    def __init__(self, name, value, limit, message):
        if name not in POOR_NAMES:
            raise ValueError(f"PoorFit: {name!r} is not one of POOR_NAMES")
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise ValueError(f"PoorFit {name}: the value {value!r} is not a finite number")
        super().__init__(message)
        self.name, self.value, self.limit = name, float(value), limit

    def __reduce__(self):       # whole across a process (spice.Beside)
        return (PoorFit, (self.name, self.value, self.limit, str(self)))


# Every check that can become a PoorFit: the name, printed by the bench as fit_poor_<name>, and what it is.
POOR_NAMES = {
    "drv_load_50ohm_spread_pct": "the driver's level windows into 50 ohm, one polarity's spread, % (limit 1)",
    "drv_load_100ohm_spread_pct": "the same into 100 ohm",
    "drv_load_25ohm_spread_pct": "the same into 25 ohm",
    "drv_rebuilt_spread_pct": "the source rebuilt at the channel's pad, one polarity's windows' spread, % (limit 1)",
    "drv_rebuilt_50ohm_spread_pct": "the source rebuilt at the 50 ohm copy, the same",
    "drv_thevenin_ratio": "levels into 100 over those into 50 ohm, outside 1..2: no output resistance (checks only)",
    "fe_ac_fall_db": "the front end's transfer falls only this far (dB) in the sweep: no -3 dB point (checks only)",
    "slc_trim_bracket_ratio": "the trim search's widest bracket over its tolerance (limit 1)",
    "slc_trim_overlap_v": "the trim search's outcomes contradict by this much, V: no trip point (no fit)",
    "slc_trim_one_sided": "1: an index of the trim search saw one outcome only: no trip point (no fit)",
    "slc_aperture_bracket_ratio": "the aperture search's widest bracket over its tolerance (limit 1)",
    "slc_aperture_overlap_s": "the aperture search's outcomes contradict by this much, s: no flip time (no fit)",
    "slc_aperture_one_sided": "1: a share of the aperture search saw one outcome only (no fit)",
    "slc_aperture_disorder_s": "the aperture window's 90 % point less its 10 % point where it is not positive (no fit)",
    "slc_sens_contradict_v": "the sensitivity search: an unresolved amplitude this far above a resolved one, V (no fit)",
    "slc_sens_none": "1: no amplitude of the sensitivity search resolved (no fit)",
    "clk_replay_spread_s": "the trunks' crossings between replayed periods, largest move, s (limit 2 ps)",
    "dly_code0_step_diff_s": "the cell's code 0 at an 8 ps and at a 16 ps step, difference, s (limit 10 ps)",
    "dly_dead_codes": "dead delay codes, more than the model takes (8; no fit)",
    "fe_ref_delay_diff_s": "the model's front end against data_fe.cir's on the line's swing, s (limit 30 ps; unmoved)",
    "fe_ref_moved_off_s": "the moved model's front end against the deck's, s (limit 0.5 ps)",
    "fe_ref_model_crossing_s": "the model's pad or front end on data_fe.cir's stimulus: no crossing after this time, s "
                               "(the step fit's delay kept)",
    "clk_pad_ref_diff_s": "the model's clock pad against the transistors', the larger edge, s (limit 60 ps; unmoved)",
    "clk_pad_ref_moved_off_s": "the moved model's CKD, CKDB against the decks', s (limit 0.5 ps)",
    "clk_pad_model_edges": "the model's clock edges on the fit, fewer than 3 (the delays left unmoved)",
}


def poor_check(poor, name, value, limit, message):
    """A fit's check that failed: raised as a PoorFit without POOR (a dict), else recorded in it (the
    larger value where the same check fails twice) and returned, so that the fit goes on."""
    found = PoorFit(name, value, limit, message)
    if poor is None:
        raise found
    if name not in poor or abs(found.value) > abs(poor[name].value):
        poor[name] = found
    return found


# ---------------------------------------------------------------------------------------------
# The parameter file (docs/interfaces.md)
# ---------------------------------------------------------------------------------------------

KEYS = ["corner", "vdd_v", "ui_s", "drv_cs_f", "drv_f_hz", "drv_vs_v", "drv_rsw_ohm", "drv_asym_v",
        "drv_edge_s", "drv_edge_end_s", "drv_delay_s", "drv_width_s", "fe_rin_ohm", "fe_cin_f", "fe_lift_v",
        "fe_gain", "fe_pole_hz", "fe_delay_s", "fe_offset_v", "slc_offset_v", "slc_trim_v", "slc_aperture_s",
        "slc_aperture_width_s", "slc_sens_v", "dly_delay_s", "dlyb_delay_s", "dly_dead_codes",
        "clk_ckd_delay_s", "clk_ckdb_delay_s"]
LIST_LENGTHS = {"slc_trim_v": (127,), "dly_delay_s": (32,), "dlyb_delay_s": (32,)}
CORNERS = ("tt", "ss", "ff")

# Dead delay codes (docs/interfaces.md): codes whose in-situ clock does not toggle in the measured cycle
# of benches/blocks/dly_trunk.cir (the cell on the trunks' own edges, with its real loads). `dly_dead_codes` lists them (ascending, or the word `none`); their
# entries of dly_delay_s and dlyb_delay_s hold DLY_DEAD_FILL, which is no delay (the model's reader
# checks that a dead code holds it and a live one does not, and never uses it as a time).
DLY_CODES = 32
DLY_DEAD_MAX = 8            # more dead codes than this and the range may hold no centring code: a failure
DLY_DEAD_FILL = -1.0        # s; a live code's entry is a delay change, within +-10 ns (DLY_LIVE_MAX_S)
DLY_LIVE_MAX_S = 1e-8
DLY_NONE = "none"

UI_S = 500e-12          # one bit at 2 Gb/s
DRV_F_HZ = 2e9          # drives that reach the line a second: each of the two pumps dumps its storage
                        # capacitor into the line once per 1 GHz clock period, on opposite phases, so a
                        # long run carries 2 GHz x Cs x (VDD - V_line) (cells/grs_pump.md; Turner et al.,
                        # Section VI.A, f the switching frequency)
C_PAD_F = 200e-15       # the channel's pad and ESD at each end (channel/pkg_channel.spice)


def format_params(params, comments=()):
    """The text of a parameter file: `name = value` lines in the order of KEYS, lists space-separated.
    Every key of KEYS must be there and no other; numbers must be finite; lists must have their length."""
    if set(params) != set(KEYS):
        missing = [k for k in KEYS if k not in params]
        extra = sorted(set(params) - set(KEYS))
        raise FitError(f"parameter file: missing {missing}, unknown {extra}")
    lines = [f"# {c}" for c in comments]
    for key in KEYS:
        value = params[key]
        if key == "corner":
            if value not in CORNERS:
                raise FitError(f"parameter file: corner {value!r} is not one of {CORNERS}")
            lines.append(f"{key} = {value}")
            continue
        if key == "dly_dead_codes":
            dead = check_dead_codes(value)
            lines.append(f"{key} = " + (" ".join(str(k) for k in dead) if dead else DLY_NONE))
            continue
        if key in LIST_LENGTHS:
            values = [float(v) for v in value]
            if len(values) not in LIST_LENGTHS[key]:
                raise FitError(f"parameter file: {key} has {len(values)} values, not {LIST_LENGTHS[key]}")
        else:
            values = [float(value)]
        if not all(math.isfinite(v) for v in values):
            raise FitError(f"parameter file: {key} = {values} is not finite")
        lines.append(f"{key} = " + " ".join(f"{v:.9g}" for v in values))
    check_dead_fill(params)
    return "\n".join(lines) + "\n"


def check_dead_codes(codes):
    """The dead delay codes as a sorted list: whole numbers 1..31, none repeated, at most DLY_DEAD_MAX
    (code 0 is the reference of every delay and must be measured)."""
    out = []
    for code in codes:
        if isinstance(code, bool) or not float(code).is_integer():
            raise FitError(f"dly_dead_codes: {code!r} is not a delay code")
        out.append(int(code))
    if len(set(out)) != len(out):
        raise FitError(f"dly_dead_codes {out}: a code is repeated")
    if any(not 1 <= k < DLY_CODES for k in out):
        raise FitError(f"dly_dead_codes {out}: a dead code must be 1..{DLY_CODES - 1} (code 0 is the reference)")
    if len(out) > DLY_DEAD_MAX:
        raise FitError(f"dly_dead_codes {out}: more than {DLY_DEAD_MAX} dead codes")
    return sorted(out)


def check_dead_fill(params):
    """Each dead code's entries of dly_delay_s and dlyb_delay_s are DLY_DEAD_FILL, every live code's a delay
    change within +-DLY_LIVE_MAX_S (docs/interfaces.md)."""
    dead = set(check_dead_codes(params["dly_dead_codes"]))
    for key in ("dly_delay_s", "dlyb_delay_s"):
        for k, v in enumerate(params[key]):
            if k in dead and v != DLY_DEAD_FILL:
                raise FitError(f"{key}[{k}] = {v:g}: code {k} is dead and must hold {DLY_DEAD_FILL:g}")
            if k not in dead and not abs(v) < DLY_LIVE_MAX_S:
                raise FitError(f"{key}[{k}] = {v:g}: code {k} is live and needs a delay within +-{DLY_LIVE_MAX_S:g} s")


def read_params(text):
    """Read the text of a parameter file back (the reader's rules of docs/interfaces.md): an unknown,
    missing, repeated, non-finite or unparsable key fails with the key's name."""
    found = {}
    for lineno, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        if line.count("=") != 1:
            raise FitError(f"parameter file line {lineno}: expected `name = value`, got {raw!r}")
        key, rest = (part.strip() for part in line.split("="))
        if key not in KEYS:
            raise FitError(f"parameter file line {lineno}: {key!r} is not a key of docs/interfaces.md")
        if key in found:
            raise FitError(f"parameter file line {lineno}: {key} is repeated")
        words = rest.split()
        if not words:
            raise FitError(f"parameter file line {lineno}: {key} has no value")
        if key == "corner":
            if len(words) != 1 or words[0] not in CORNERS:
                raise FitError(f"parameter file line {lineno}: corner {rest!r} is not one of {CORNERS}")
            found[key] = words[0]
            continue
        if key == "dly_dead_codes":
            if words == [DLY_NONE]:
                found[key] = []
                continue
            if not all(re.fullmatch(r"[0-9]+", w) for w in words):
                raise FitError(f"parameter file line {lineno}: dly_dead_codes = {rest!r} is neither "
                               f"{DLY_NONE!r} nor a list of codes")
            found[key] = check_dead_codes([int(w) for w in words])
            continue
        try:
            values = [float(w) for w in words]
        except ValueError:
            raise FitError(f"parameter file line {lineno}: {key} = {rest!r} is not a number") from None
        if not all(math.isfinite(v) for v in values):
            raise FitError(f"parameter file line {lineno}: {key} = {rest!r} is not finite")
        if key in LIST_LENGTHS:
            if len(values) not in LIST_LENGTHS[key]:
                raise FitError(f"parameter file line {lineno}: {key} has {len(values)} values")
            found[key] = values
        else:
            if len(values) != 1:
                raise FitError(f"parameter file line {lineno}: {key} has {len(values)} values, not one")
            found[key] = values[0]
    missing = [k for k in KEYS if k not in found]
    if missing:
        raise FitError(f"parameter file: missing {missing}")
    check_dead_fill(found)
    return found


# ---------------------------------------------------------------------------------------------
# Small helpers on waveforms
# ---------------------------------------------------------------------------------------------

def window_mean(t, v, a, b):
    """Time average of the piecewise-linear v(t) over [a, b] (end points interpolated)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if not (t[0] <= a < b <= t[-1]):
        raise FitError(f"window {a:.4e}..{b:.4e} s is not inside the waveform {t[0]:.4e}..{t[-1]:.4e} s")
    inside = (t > a) & (t < b)
    tt = np.concatenate(([a], t[inside], [b]))
    vv = np.concatenate(([np.interp(a, t, v)], v[inside], [np.interp(b, t, v)]))
    return float(np.trapezoid(vv, tt) / (b - a))


def nearest(times, t_nominal, tolerance):
    """The one time of `times` within `tolerance` of t_nominal (a measured clock edge near its nominal
    place); fails when there is none or more than one."""
    times = np.asarray(times, dtype=float)
    near = times[np.abs(times - t_nominal) <= tolerance]
    if near.size != 1:
        raise FitError(f"{near.size} edges within {tolerance:.3g} s of {t_nominal:.4e} s, not one")
    return float(near[0])


# ---------------------------------------------------------------------------------------------
# Driver: Thevenin source from the levels into two loads; edge and delay from the steps
# ---------------------------------------------------------------------------------------------

class Thevenin(NamedTuple):
    vs_v: float             # source level: +vs for a one, -vs for a zero (plus asym)
    current_source: bool    # the ratio lay at or past a current source's: r_out is the floor below
    asym_v: float           # shift common to both levels
    r_out_ohm: float        # output resistance of the fit
    r_out_one_ohm: float    # output resistance that the ones alone give (the two loads)
    r_out_zero_ohm: float   # the same for the zeros
    fit_err_pct: float      # largest error of the fitted levels at the second load, % of its level
    check_err_pct: float    # largest error of the predicted levels at the check load, %


def _r_out_of_ratio(g, r_a, r_b):
    """The output resistance R for which a source's level into r_b over its level into r_a is g:
    g = r_b (r_a + R) / (r_a (r_b + R)); g lies between 1 (R = 0) and r_b/r_a (R infinite)."""
    lo, hi = sorted((1.0, r_b / r_a))
    if not math.isfinite(g):
        raise FitError(f"the levels into {r_a:g} and {r_b:g} ohm give the ratio {g}, not a number")
    if not lo < g < hi:
        raise PoorFit("drv_thevenin_ratio", g, (lo, hi),
                      f"the levels into {r_a:g} and {r_b:g} ohm (ratio {g:.4f}) give no positive finite "
                      "output resistance: the driver is not a source behind a resistance there")
    return r_a * r_b * (1 - g) / (g * r_a - r_b)


def _r_resolved(r_a, r_b, settled_pct):
    """The output resistance past which levels known within settled_pct no longer tell a source behind
    a resistance from a current source: the R whose ratio lies settled_pct short of r_b/r_a."""
    return _r_out_of_ratio((r_b / r_a) * (1 - settled_pct / 100), r_a, r_b)


def thevenin_fit(levels, r_line, r_second, r_check, r_floor_ohm=None, settled_pct=1.0):
    """Source levels and output resistance of the driver from its DC line levels into resistive loads.

    levels: {R: (level of a long run of ones, level of a long run of zeros)} in V, for the loads
    r_line (the line's own impedance, the load the channel presents), r_second and r_check (ohm).
    Model: the line sees E1 = vs + asym for a one and E0 = -vs + asym for a zero, behind R_out, so into
    R it sits at E R / (R + R_out). The fit holds the levels into r_line exactly (they are the levels
    the channel sees) and takes the R_out that best gives the two levels into r_second (least squares
    on the ratio g = level(r_second) / level(r_line), common to ones and zeros); r_check is predicted,
    not fitted. r_out_one / r_out_zero are what each polarity alone would give.
    A driver that behaves as a current source (the ratio at or past r_second / r_line: its levels
    double when the load does) has no finite R_out to fit. With r_floor_ohm given (the part of R_out
    that the model's form fixes, 1/(f Cs)), R_out is then r_floor_ohm plus the largest resistance the
    levels resolve (their settled_pct: about 4.9 kohm for 50 and 100 ohm at 1 %), and current_source
    is set; without it such levels fail, as do levels below the ratio of R_out = 0.
    """
    for r in (r_line, r_second, r_check):
        if r not in levels:
            raise FitError(f"no levels into {r} ohm")
        one, zero = (float(x) for x in levels[r])
        if not (math.isfinite(one) and math.isfinite(zero)) or not (one > 0 > zero):
            raise FitError(f"levels into {r} ohm: ones {one} V, zeros {zero} V (a one must be positive "
                           "and a zero negative)")
    v1a, v0a = levels[r_line]
    v1b, v0b = levels[r_second]
    g = (v1a * v1b + v0a * v0b) / (v1a ** 2 + v0a ** 2)
    g_source = r_second / r_line

    def r_of(ratio):
        if r_floor_ohm is not None and ratio >= g_source:
            return r_floor_ohm + _r_resolved(r_line, r_second, settled_pct)
        return _r_out_of_ratio(ratio, r_line, r_second)

    current_source = r_floor_ohm is not None and g >= g_source
    r_out = r_of(g)
    e1 = v1a * (1 + r_out / r_line)
    e0 = v0a * (1 + r_out / r_line)

    def err_pct(r):
        pred = np.array([e1, e0]) * r / (r + r_out)
        meas_ = np.array(levels[r], dtype=float)
        return float(np.max(np.abs(pred - meas_) / np.abs(meas_)) * 100)

    return Thevenin(vs_v=(e1 - e0) / 2, current_source=current_source, asym_v=(e1 + e0) / 2, r_out_ohm=r_out,
                    r_out_one_ohm=r_of(v1b / v1a), r_out_zero_ohm=r_of(v0b / v0a),
                    fit_err_pct=err_pct(r_second), check_err_pct=err_pct(r_check))


def rebuilt_source(t, v, i, r_out):
    """The EMF e(t) behind r_out that drives the current i(t) into the line at the voltage v(t), whatever
    the load: e = v + r_out i (the model's Driver seen from its pad)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    i = np.asarray(i, dtype=float)
    if not (t.size == v.size == i.size) or t.size < 3 or np.any(np.diff(t) <= 0):
        raise FitError("rebuilt_source: t, v, i must be equal arrays of rising times, at least three")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(i))):
        raise FitError("rebuilt_source: non-finite samples")
    if not r_out > 0:
        raise FitError(f"rebuilt_source: the source resistance {r_out} ohm is not positive")
    return v + r_out * i


def drive_train(t, starts, bits, level_one, level_zero, delay, width, edge, edge_end):
    """The model's Driver EMF (model/src/blocks.hpp): bit k (1 or 0) launched by the clock edge starts[k]
    drives level_one or level_zero between its 50 % points starts[k] + delay and starts[k] + delay +
    width, with linear edges of 10-90 % time `edge` at its start and `edge_end` at its end, and 0
    between the drives. t must rise."""
    t = np.asarray(t, dtype=float)
    r_on, r_off = edge / 0.8, edge_end / 0.8
    out = np.zeros_like(t)
    for start, bit in zip(starts, bits):
        # each drive touches only its own span of t
        lo, hi = np.searchsorted(t, [start + delay - r_on / 2, start + delay + width + r_off / 2])
        x = t[lo:hi] - start - delay
        pulse = np.clip(x / r_on + 0.5, 0.0, 1.0) - np.clip((x - width) / r_off + 0.5, 0.0, 1.0)
        out[lo:hi] += (level_one if bit else level_zero) * pulse
    return out


class DrivePulses(NamedTuple):
    level_one_v: float      # the source's level while a pump drives a one (vs + asym)
    level_zero_v: float     # and a zero (-vs + asym)
    delay_s: float          # clock edge to the drive's leading 50 % point
    width_s: float          # the drive's width between its 50 % points
    edge_s: float           # 10-90 % of its start
    edge_end_s: float       # 10-90 % of its end
    rms_rel: float          # rms misfit over the fit window / (level_one - level_zero)


def fit_drive_pulses(t, e, starts, bits, means, ui, t_from, t_to, dt=1e-12, guess=None):
    """The model's Driver (drive_train) fitted to a source waveform e(t) (rebuilt_source).

    starts, bits: each half period's launching clock edge and its bit, over the whole waveform;
    means: (mean of e over a settled run of ones, over one of zeros). Every drive has the same area
    as the measured source's over one UI of a run, so the levels are means x ui / width and a long
    run carries exactly the measured mean (what the channel's low frequencies pass); delay, width and
    both edges are the least-squares fit of the train to e over [t_from, t_to] (Nelder-Mead from the
    best point of a coarse grid, or from `guess`, a DrivePulses of a like waveform), with width at
    most ui and at least half the sum of the edges' ramps.
    """
    t = np.asarray(t, dtype=float)
    e = np.asarray(e, dtype=float)
    if t.size != e.size or t.size < 3 or np.any(np.diff(t) <= 0) or not np.all(np.isfinite(e)):
        raise FitError("fit_drive_pulses: t and e must be equal finite arrays of rising times")
    if len(starts) != len(bits) or not len(bits) or any(b not in (0, 1) for b in bits):
        raise FitError("fit_drive_pulses: one bit (0 or 1) for each clock edge")
    if not (t[0] <= t_from < t_to <= t[-1]):
        raise FitError("fit_drive_pulses: the fit window is not inside the waveform")
    m1, m0 = (float(x) for x in means)
    if not (math.isfinite(m1) and math.isfinite(m0)) or not m1 > 0 > m0:
        raise FitError(f"fit_drive_pulses: mean source levels {m1}, {m0} V (a one must be positive, a zero negative)")
    grid = np.arange(t_from, t_to, dt)
    eg = np.interp(grid, t, e)
    starts = np.asarray(starts, dtype=float)
    near = (starts > t_from - 2 * ui) & (starts < t_to)
    st, bt = starts[near], [b for b, n in zip(bits, near) if n]
    step = m1 - m0

    def cost(delay, width, edge, edge_end):
        if not (0 < edge and 0 < edge_end and (edge + edge_end) / 1.6 <= width <= ui):
            return math.inf
        model = drive_train(grid, st, bt, m1 * ui / width, m0 * ui / width, delay, width, edge, edge_end)
        return float(np.mean((model - eg) ** 2))

    best = (math.inf, None)
    if guess is not None:
        best = (0.0, (guess.delay_s, guess.width_s, guess.edge_s, guess.edge_end_s))
    else:
        for delay in np.arange(0, ui + 1e-15, ui / 20):
            for width in np.linspace(0.3 * ui, ui, 15):
                for edge in (0.08 * ui, 0.2 * ui):
                    for edge_end in (0.08 * ui, 0.2 * ui):
                        c = cost(delay, width, edge, edge_end)
                        if c < best[0]:
                            best = (c, (delay, width, edge, edge_end))
    if best[1] is None:
        raise FitError("fit_drive_pulses: no drive shape fits")
    scale = 1e-12
    found = optimize.minimize(lambda x: cost(*(x * scale)) / step ** 2, np.array(best[1]) / scale,
                              method="Nelder-Mead", options={"xatol": 0.05, "fatol": 1e-10, "maxiter": 3000})
    delay, width, edge, edge_end = (float(v) for v in found.x * scale)
    if not math.isfinite(found.fun):
        raise FitError("fit_drive_pulses: the fit left the allowed shapes")
    return DrivePulses(m1 * ui / width, m0 * ui / width, delay, width, edge, edge_end,
                       math.sqrt(found.fun) * width / ui)


# ---------------------------------------------------------------------------------------------
# Front end: delayed single pole fitted to the step; the pad's admittance
# ---------------------------------------------------------------------------------------------

class PoleFit(NamedTuple):
    gain: float             # output per volt of input at low frequency
    pole_hz: float          # the pole, 1 / (2 pi tau)
    delay_s: float          # pure delay before the pole
    offset: float           # output with the input at its first value
    rms_rel: float          # rms residual over the fit / (gain x the input's peak-to-peak)


def _single_pole(x, dt, tau):
    """First-order low-pass of x (uniform grid dt), exact for an input linear between samples, starting
    settled at x[0]: y[i] = a y[i-1] + b0 x[i] + b1 x[i-1], a = exp(-dt/tau)."""
    a = math.exp(-dt / tau)
    b0 = 1 - tau / dt * (1 - a)
    b1 = tau / dt * (1 - a) - a
    zi = signal.lfiltic([b0, b1], [1, -a], y=[x[0]], x=[x[0]])
    y, _ = signal.lfilter([b0, b1], [1, -a], x, zi=zi)
    return y


def fit_delayed_pole(t, x, y, t_from, t_to, dt=0.25e-12):
    """Least-squares fit of y(t) = offset + gain * P[x - x(t_from)](t - delay), P a single pole with
    time constant tau, to a step response: x the input (at the pad), y the output, both sampled at
    ngspice's time points, over [t_from, t_to]; x must be settled at t_from. gain and offset are solved
    linearly for each (tau, delay); tau and delay by scipy's least_squares from the best point of a
    coarse grid; delay >= 0."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if not (t.size == x.size == y.size) or t.size < 20:
        raise FitError("fit_delayed_pole: t, x, y must be equal arrays of at least 20 points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise FitError("fit_delayed_pole: non-finite samples")
    if not (t[0] <= t_from < t_to <= t[-1]):
        raise FitError("fit_delayed_pole: the fit window is not inside the waveform")
    grid = np.arange(t_from, t_to, dt)
    xg = np.interp(grid, t, x) - np.interp(t_from, t, x)
    yg = np.interp(grid, t, y)
    swing = float(np.ptp(xg))
    if not swing > 0:
        raise FitError("fit_delayed_pole: the input does not move")

    def model_basis(tau, delay):
        f = _single_pole(xg, dt, tau)
        return np.interp(grid - delay, grid, f, left=0.0)

    def solve(params):
        # params: log(tau / s) and the delay in ps (both of order 1, as least_squares' steps need)
        tau, delay = math.exp(params[0]), params[1] * 1e-12
        fd = model_basis(tau, delay)
        basis = np.column_stack([np.ones_like(fd), fd])
        coef, *_ = np.linalg.lstsq(basis, yg, rcond=None)
        return coef, basis @ coef - yg

    best = None
    for tau in np.geomspace(2e-12, 500e-12, 15):
        for delay_ps in np.linspace(0, 100, 11):
            _, r = solve([math.log(tau), delay_ps])
            cost = float(r @ r)
            if best is None or cost < best[0]:
                best = (cost, tau, delay_ps)
    found = optimize.least_squares(lambda p: solve(p)[1], [math.log(best[1]), best[2]],
                                   bounds=([math.log(0.5e-12), 0.0], [math.log(5e-9), 300.0]),
                                   xtol=1e-10, ftol=1e-12)
    coef, r = solve(found.x)
    offset, gain = coef
    if not gain != 0:
        raise FitError("fit_delayed_pole: no gain")
    tau = math.exp(found.x[0])
    rms = math.sqrt(float(r @ r) / r.size) / abs(gain * swing)
    return PoleFit(float(gain), 1 / (2 * math.pi * tau), float(found.x[1]) * 1e-12, float(offset), rms)


class PoleCheck(NamedTuple):
    err_pct: float          # largest |H - H_fit| up to f_max, % of |H| at the lowest frequency
    f3db_hz: float          # where |H| first falls 3 dB below its lowest-frequency value
    gain_dc: float          # |H| at the lowest frequency


def pole_check(freq, h, fit, f_max):
    """A small-signal transfer h(freq) (complex) against a PoleFit's gain / (1 + j f / pole) with its
    delay, up to f_max; and h's own -3 dB frequency (linear interpolation in log f)."""
    freq = np.asarray(freq, dtype=float)
    h = np.asarray(h, dtype=complex)
    if freq.size != h.size or freq.size < 10 or np.any(np.diff(freq) <= 0) or not np.all(np.isfinite(h)):
        raise FitError("pole_check: need rising frequencies and a finite transfer at each")
    band = freq <= f_max * (1 + 1e-9)
    if band.sum() < 5:
        raise FitError(f"pole_check: fewer than 5 points up to {f_max:.3g} Hz")
    model = fit.gain / (1 + 1j * freq / fit.pole_hz) * np.exp(-2j * np.pi * freq * fit.delay_s)
    g0 = abs(h[0])
    err = float(np.max(np.abs(h[band] - model[band])) / g0 * 100)
    below = np.nonzero(np.abs(h) < g0 / math.sqrt(2))[0]
    if below.size == 0:
        raise PoorFit("fe_ac_fall_db", 20 * math.log10(float(np.min(np.abs(h))) / g0), -3.0,
                      "pole_check: the transfer never falls 3 dB in the sweep")
    i = int(below[0])
    lf = np.log(freq[i - 1:i + 1])
    lm = np.abs(h[i - 1:i + 1])
    f3 = float(np.exp(np.interp(g0 / math.sqrt(2), lm[::-1], lf[::-1])))
    return PoleCheck(err, f3, float(g0))


class Admittance(NamedTuple):
    rin_ohm: float          # 1 / Re Y at the lowest frequency
    cin_f: float            # least-squares capacitance of Im Y = w C up to f_max, less c_pad
    err_pct: float          # largest |Y - (1/rin + j w (cin + c_pad))| / |Y| up to f_max, %


def input_admittance(freq, z, c_pad, f_max):
    """Input resistance at DC and capacitance of a pad impedance z(freq) (complex, ohm) measured with
    c_pad on the pad: the lowest frequency stands for DC; C by least squares through the origin of
    Im(1/z) against 2 pi f, over f <= f_max; c_pad is taken off."""
    freq = np.asarray(freq, dtype=float)
    z = np.asarray(z, dtype=complex)
    if freq.size != z.size or freq.size < 10:
        raise FitError("input_admittance: need at least 10 frequency points and one impedance each")
    if np.any(np.diff(freq) <= 0) or not freq[0] > 0:
        raise FitError("input_admittance: frequencies must be positive and rising")
    if not np.all(np.isfinite(z)) or np.any(z == 0):
        raise FitError("input_admittance: a non-finite or zero impedance")
    band = freq <= f_max * (1 + 1e-9)
    if band.sum() < 10 or freq[band][-1] < 0.99 * f_max:
        raise FitError(f"input_admittance: the sweep does not reach {f_max:.3g} Hz with 10 points")
    y = 1 / z[band]
    w = 2 * np.pi * freq[band]
    g0 = y[0].real
    if not g0 > 0:
        raise FitError(f"input_admittance: Re Y = {g0} S at {freq[0]:.3g} Hz is not positive")
    c = float(np.sum(w * y.imag) / np.sum(w * w))
    model = g0 + 1j * w * c
    err = float(np.max(np.abs(y - model) / np.abs(y)) * 100)
    return Admittance(1 / g0, c - c_pad, err)


# ---------------------------------------------------------------------------------------------
# Slicer: trials echoed by the search decks
# ---------------------------------------------------------------------------------------------

_TRIAL = re.compile(r"(?m)^trial\s+(\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


def parse_trials(text, kind):
    """The `trial KIND KEY VALUE OUTCOME REF` lines of a search deck's log, as (key, value, outcome, ref)
    floats/ints: KEY a code, ratio or sign, VALUE the input tried, OUTCOME 0 or 1, REF a clock time.
    A line of that kind that does not parse fails; no line of that kind fails."""
    found = []
    for line in text.splitlines():
        if not line.startswith(f"trial {kind} "):
            continue
        m = _TRIAL.match(line)
        if not m:
            raise FitError(f"garbled trial line: {line!r}")
        try:
            key, value, ref = float(m.group(2)), float(m.group(3)), float(m.group(5))
            outcome = int(m.group(4))
        except ValueError:
            raise FitError(f"garbled trial line: {line!r}") from None
        if outcome not in (0, 1) or not all(map(math.isfinite, (key, value, ref))):
            raise FitError(f"garbled trial line: {line!r}")
        found.append((key, value, outcome, ref))
    if not found:
        raise FitError(f"the deck's log holds no `trial {kind}` line")
    return found


class Bracket(NamedTuple):
    middle: float
    lo: float               # the largest value with the outcome below the switch
    hi: float               # the smallest value with the outcome above it


def bracket(trials, tolerance, ones_above=True, poor=None, search=None):
    """The switch point of a monotonic search: trials are (value, outcome 0/1); with ones_above every
    value that gave 1 must lie above every value that gave 0 (else below, ones_above=False). Returns
    the middle of the narrowest bracket; fails when the outcomes contradict each other, one side was
    never seen, or the bracket is wider than tolerance. With SEARCH (slc_trim or slc_aperture) these are
    its PoorFit checks (SEARCH_overlap_<unit>, SEARCH_one_sided, SEARCH_bracket_ratio); a bracket too wide
    is then recorded in POOR and its middle returned all the same."""
    if not trials:
        raise FitError("bracket: no trials")
    ones = [v for v, o in trials if o == 1]
    zeros = [v for v, o in trials if o == 0]
    if not ones or not zeros:
        message = f"bracket: only outcome {1 if ones else 0} seen in {len(trials)} trials"
        if search is None:
            raise FitError(message)
        raise PoorFit(f"{search}_one_sided", 1, None, message)
    if ones_above:
        lo, hi = max(zeros), min(ones)
    else:
        lo, hi = max(ones), min(zeros)
    if not lo < hi:
        message = f"bracket: outcomes contradict (switch below {hi:.6g} and above {lo:.6g})"
        if search is None:
            raise FitError(message)
        unit = "v" if search == "slc_trim" else "s"
        raise PoorFit(f"{search}_overlap_{unit}", lo - hi, 0.0, message)
    if hi - lo > tolerance * (1 + 1e-3):
        message = f"bracket: {lo:.6g}..{hi:.6g} is wider than {tolerance:.3g}"
        if search is None:
            raise FitError(message)
        poor_check(poor, f"{search}_bracket_ratio", (hi - lo) / tolerance, 1.0, message)
    return Bracket((lo + hi) / 2, lo, hi)


SLC_TRIM_M = 63             # the trim's largest magnitude: signed indices -63..+63 (7-bit trim, docs/interfaces.md)


def trim_trips(trials, tol_zero, tol_code, poor=None, m=SLC_TRIM_M):
    """Trip points of the 2m+1 signed trim indices from `trial trim` lines: {s: trip in V}. Every index
    -m..+m must be there, each bracketed (0 below, 1 above) within its tolerance (a bracket that is no
    bracket or is too wide: bracket's PoorFit checks of slc_trim, recorded in POOR where given)."""
    by_code = {}
    for key, value, outcome, _ in trials:
        if key != round(key):
            raise FitError(f"trim index {key} is not an integer")
        by_code.setdefault(int(round(key)), []).append((value, outcome))
    codes = sorted(by_code)
    if codes != list(range(-m, m + 1)):
        missing = sorted(set(range(-m, m + 1)) - set(codes))
        raise FitError(f"trim trials: indices {missing} missing, {sorted(set(codes) - set(range(-m, m + 1)))} unknown")
    return {s: bracket(by_code[s], tol_zero if s == 0 else tol_code, poor=poor, search="slc_trim").middle
            for s in codes}


class Aperture(NamedTuple):
    instant_s: float        # the window's middle after CLK's rising VDD/2 crossing
    width_s: float          # its 10-90 % width
    t10_s: float
    t90_s: float


def aperture(trials, tolerance, poor=None):
    """Sampling instant and window width from `trial aperture P TS DEC TCLK` lines: for each share P
    (0.1, 0.5, 0.9) the step time TS at which the decision flips (1 for a step before it, 0 after) is
    the window's P-quantile; the instant is the 0.5 one after TCLK, the width 0.9 minus 0.1. TCLK must
    be the same in every trial (within 1 ps); the 0.9 point must come after the 0.1 point (brackets and
    order: PoorFit checks of slc_aperture, a bracket too wide recorded in POOR where given)."""
    by_p = {}
    tclk = []
    for p, ts, dec, tc in trials:
        by_p.setdefault(round(p, 6), []).append((ts, dec))
        tclk.append(tc)
    if sorted(by_p) != [0.1, 0.5, 0.9]:
        raise FitError(f"aperture trials: shares {sorted(by_p)}, not 0.1, 0.5, 0.9")
    if max(tclk) - min(tclk) > 1e-12:
        raise FitError("aperture trials: the clock edge moved by more than 1 ps between trials")
    flips = {p: bracket(v, tolerance, ones_above=False, poor=poor, search="slc_aperture").middle
             for p, v in by_p.items()}
    t_clk = float(np.mean(tclk))
    if not flips[0.1] < flips[0.5] < flips[0.9]:
        raise PoorFit("slc_aperture_disorder_s", min(flips[0.5] - flips[0.1], flips[0.9] - flips[0.5]), 0.0,
                      f"aperture: the window's 10/50/90 % points {flips} are not in order")
    return Aperture(flips[0.5] - t_clk, flips[0.9] - flips[0.1], flips[0.1] - t_clk, flips[0.9] - t_clk)


class Sensitivity(NamedTuple):
    sens_v: float           # the larger of the two signs' smallest resolved inputs
    at_floor: bool          # True when even the search's floor resolved (sens_v is then that floor)
    per_sign: dict


def sensitivity(trials, floor):
    """Smallest input resolved in time from `trial sens SIGN AMP RES TFALL` lines: per sign the smallest
    amplitude that resolved, every larger amplitude tried must have resolved and every smaller one not;
    the result is the worse (larger) of the two signs. at_floor when a sign resolved at `floor`."""
    by_sign = {}
    for sign, amp, res, _ in trials:
        if sign not in (1.0, -1.0) or not amp > 0:
            raise FitError(f"sensitivity trial: sign {sign}, amplitude {amp}")
        by_sign.setdefault(int(sign), []).append((amp, res))
    if sorted(by_sign) != [-1, 1]:
        raise FitError(f"sensitivity trials: signs {sorted(by_sign)}, not both")
    per_sign = {}
    floor_hit = False
    for sign, tr in by_sign.items():
        ok = [a for a, r in tr if r == 1]
        bad = [a for a, r in tr if r == 0]
        if not ok:
            raise PoorFit("slc_sens_none", 1, None, f"sensitivity: no amplitude resolved for sign {sign:+d}")
        smallest = min(ok)
        if bad and max(bad) >= smallest:
            raise PoorFit("slc_sens_contradict_v", max(bad) - smallest, 0.0,
                          f"sensitivity: sign {sign:+d}: {max(bad):.3g} V unresolved but {smallest:.3g} V resolved")
        per_sign[sign] = smallest
        floor_hit |= smallest <= floor * (1 + 1e-6)
    return Sensitivity(max(per_sign.values()), floor_hit, per_sign)


# ---------------------------------------------------------------------------------------------
# Clock path: the echo lines of benches/blocks/clock_path_full.cir (the reference of the split decks)
# ---------------------------------------------------------------------------------------------

_CLOCK_LINE = re.compile(r"^\s*(ckdb?)_delay_code(\d+)_ps\s*=\s*(.*?)\s*$")
_DEAD_LINE = re.compile(r"^\s*dead_code(\d+)\s*=\s*(.*?)\s*$")


class ClockPath(NamedTuple):
    ckd_s: list             # pad rising crossing to CKD rising, per code (None for a dead code)
    ckdb_s: list            # pad falling crossing to CKDB rising, per code (None for a dead code)
    dead: list              # the dead codes, ascending: CKD or CKDB did not toggle in every measured cycle


def parse_clock_path(text):
    """The 32 codes of benches/blocks/clock_path_full.cir: each code k either measured, with
    ckd_delay_code<k>_ps and ckdb_delay_code<k>_ps each once and a positive finite number, or dead,
    with `dead_code<k> = 1` once and no delay. A code that is both or neither, a code outside 0..31,
    a repeated or garbled line, code 0 dead (it is every delay's reference) or more than DLY_DEAD_MAX
    dead codes fails."""
    values = {"ckd": {}, "ckdb": {}}
    dead = set()
    for line in text.splitlines():
        m = _DEAD_LINE.match(line)
        if m:
            code, word = int(m.group(1)), m.group(2)
            if word != "1":
                raise FitError(f"dead_code{code} = {word!r}: a dead code is printed as 1")
            if code in dead:
                raise FitError(f"dead_code{code} is printed more than once")
            dead.add(code)
            continue
        m = _CLOCK_LINE.match(line)
        if not m:
            continue
        name, code, word = m.group(1), int(m.group(2)), m.group(3)
        if code in values[name]:
            raise FitError(f"{name}_delay_code{code}_ps is printed more than once")
        try:
            value = float(word)
        except ValueError:
            raise FitError(f"{name}_delay_code{code}_ps = {word!r} is not a number") from None
        if not math.isfinite(value) or not value > 0:
            raise FitError(f"{name}_delay_code{code}_ps = {word} is not a positive finite number")
        values[name][code] = value * 1e-12
    codes = set(values["ckd"]) | set(values["ckdb"]) | dead
    outside = sorted(k for k in codes if not 0 <= k < DLY_CODES)
    if outside:
        raise FitError(f"clock path: codes {outside} are not 0..{DLY_CODES - 1}")
    for k in range(DLY_CODES):
        has = [k in values["ckd"], k in values["ckdb"]]
        if k in dead and any(has):
            raise FitError(f"clock path: code {k} is printed dead and with a delay")
        if k not in dead and not all(has):
            missing = [n for n, h in zip(("ckd", "ckdb"), has) if not h]
            raise FitError(f"clock path: code {k} is neither dead nor measured ({', '.join(missing)} missing)")
    if 0 in dead:
        raise FitError("clock path: code 0, the reference of every delay, is dead")
    if len(dead) > DLY_DEAD_MAX:
        raise FitError(f"clock path: {len(dead)} dead codes {sorted(dead)}, more than {DLY_DEAD_MAX}")
    return ClockPath([values["ckd"].get(k) for k in range(DLY_CODES)],
                     [values["ckdb"].get(k) for k in range(DLY_CODES)], sorted(dead))


# ---------------------------------------------------------------------------------------------
# The decks
# ---------------------------------------------------------------------------------------------

# drv_levels.cir: the resistive loads, the bits of each half period, the level windows (s), the window of
# the drive-shape fit
DRV_LOADS = (50.0, 100.0, 25.0)           # r_line, r_second (fit), r_check
DRV_BITS = [0] * 16 + [1] * 8 + [0] * 9 + [1] * 8 + [0] * 8     # half periods h = 0..48 from T_CK0
DRV_WINDOWS = {"zero": [(6.52e-9, 8.52e-9), (15.02e-9, 17.02e-9), (23.02e-9, 25.02e-9)],
               "one": [(10.52e-9, 12.52e-9), (19.02e-9, 21.02e-9)]}
DRV_FIT = (6.02e-9, 25.02e-9)             # the drive-shape fit: from the first level window to the end
DRV_SETTLED_PCT = 1.0                     # windows of one polarity must agree within this (settled)


def run_means(t, v, what, settled_pct=DRV_SETTLED_PCT, poor=None, check=None):
    """Mean of v over each polarity's level windows (DRV_WINDOWS): (ones, zeros); the windows of one
    polarity must agree within settled_pct (the runs have settled; None: not asked, for a pad whose
    level still creeps with the lossy line's slow tail, which is printed, not fitted). A spread past it
    is the PoorFit CHECK (a name of POOR_NAMES: the larger polarity's spread, %), raised, or recorded in
    POOR and the means returned all the same."""
    pol = {}
    worst = None
    for name, windows in DRV_WINDOWS.items():
        means = [window_mean(t, v, a, b) for a, b in windows]
        if not all(map(math.isfinite, means)) or np.mean(means) == 0:
            raise FitError(f"{what}: the {name} levels {means} are not finite numbers apart from zero")
        spread = (max(means) - min(means)) / abs(np.mean(means)) * 100
        if settled_pct is not None and spread > settled_pct and (worst is None or spread > worst[0]):
            worst = (spread, f"{what}: the {name} levels {means} differ by {spread:.2f} % (more than {settled_pct:g} %)")
        pol[name] = float(np.mean(means))
    if worst is not None:
        if check is None:
            raise FitError(worst[1])
        poor_check(poor, check, worst[0], settled_pct, worst[1])
    return pol["one"], pol["zero"]


def clock_starts(t, ck, ckb, vdd, n):
    """The launching edge of each half period h = 0..n-1: CK's rising 50 % crossing for even h (pump A),
    CKB's for odd h (pump B), each measured on the ideal clock source near T_CK0 + h UI."""
    rises, falls = meas.edge_times(t, ck, vdd / 2, "rising"), meas.edge_times(t, ckb, vdd / 2, "rising")
    t_ck0 = 0.52e-9
    return [nearest(rises if h % 2 == 0 else falls, t_ck0 + h * UI_S, 50e-12) for h in range(n)]


class SwitchResistance(NamedTuple):
    r_ohm: float            # the mean of the two polarities'
    one_ohm: float          # over pump A's drives of ones
    zero_ohm: float         # over its drives of zeros


DRV_RSW_SPAN = (0.3e-9, 0.5e-9)     # the middle of a drive: this span after its launching clock edge


def switch_resistance(t, v_cs, v_line, i_line, starts, bits, span=DRV_RSW_SPAN):
    """The drive switches' resistance in the middle of pump A's drives (the half periods h = 0, 2, 4 ..
    launched by starts[h]) inside the level windows (DRV_WINDOWS): while pump A drives, pump B
    pre-charges and no other switch meets the line, so the capacitor's voltage v_cs less the pad's
    |v_line| drops across the two switches in series (M4 + M1 for a one, M3 + M2 for a zero) that carry
    the pad's current: R = (v_cs - |v_line|) / |i_line|, its time average over [start + span[0],
    start + span[1]] of each such drive, then the mean of each polarity's drives. Fails when a polarity
    has no drive in its windows, the current is not positive into the line for a one and negative for a
    zero throughout the span, or a resistance is not positive."""
    t = np.asarray(t, dtype=float)
    v_cs, v_line, i_line = (np.asarray(x, dtype=float) for x in (v_cs, v_line, i_line))
    if not (t.size == v_cs.size == v_line.size == i_line.size) or t.size < 3:
        raise FitError("switch_resistance: t, v_cs, v_line, i_line must be equal arrays")
    got = {1: [], 0: []}
    for h, (start, bit) in enumerate(zip(starts, bits)):
        a, b = start + span[0], start + span[1]
        windows = DRV_WINDOWS["one" if bit else "zero"]
        if h % 2 or not any(w0 <= a and b <= w1 for w0, w1 in windows):
            continue
        inside = (t >= a) & (t <= b)
        if np.count_nonzero(inside) < 3:
            raise FitError(f"switch_resistance: the drive at {start:.4e} s holds too few samples")
        sign = 1.0 if bit else -1.0
        cur = sign * i_line[inside]
        if not np.all(cur > 0):
            raise FitError(f"switch_resistance: the pad's current in the drive at {start:.4e} s does not "
                           f"flow {'into' if bit else 'out of'} the line throughout")
        r = (v_cs[inside] - np.abs(v_line[inside])) / cur
        got[bit].append(float(np.trapezoid(r, t[inside]) / (t[inside][-1] - t[inside][0])))
    for bit in (1, 0):
        if not got[bit]:
            raise FitError(f"switch_resistance: no drive of {'ones' if bit else 'zeros'} by pump A in the level windows")
        if not all(math.isfinite(r) and r > 0 for r in got[bit]):
            raise FitError(f"switch_resistance: resistances {got[bit]} ohm are not all positive")
    one, zero = float(np.mean(got[1])), float(np.mean(got[0]))
    return SwitchResistance((one + zero) / 2, one, zero)


def write_wrdata(path, t, vectors):
    """A file in ngspice's wrdata layout (`t v1 t v2 ...` a row), for the readers of a deck's output."""
    t = np.asarray(t, dtype=float)
    cols = []
    for v in vectors:
        v = np.asarray(v, dtype=float)
        if v.shape != t.shape or not np.all(np.isfinite(v)):
            raise FitError(f"write_wrdata {path}: a vector is not finite or not of the scale's length")
        cols += [t, v]
    np.savetxt(path, np.column_stack(cols), fmt="%.9e")


def load_runs(folder, t):
    """drv_loads.cir's three runs on the time points t: {R: (line voltage, current into the load)}."""
    out = {}
    for r in DRV_LOADS:
        tr, (v, _, _, i) = meas.split_wrdata(meas.read_wrdata(folder / f"drv_load_{r:g}.txt", ncols=8))
        if tr[0] > t[0] or tr[-1] < t[-1]:
            raise FitError(f"drv_loads: the run into {r:g} ohm ends at {tr[-1]:.4e} s, before the channel's")
        out[r] = (np.interp(t, tr, v), np.interp(t, tr, i))
    return out


def driver(env, poor=None):
    """drv_levels.cir: Cs, the source's levels and drive shape from the channel copy; drv_loads.cir: the
    source resistance from the mean levels into two loads and the source rebuilt at 50 ohm (checks).
    The levels' settling and the output resistance are PoorFit checks (recorded in POOR where given).
    Writes char_drv/drv_levels.txt, the runs on the channel run's time points in the columns of the deck
    of four copies that it replaces (model/ami/gen_ibis.py reads it). Returns (params, checks)."""
    folder, text = spice.run_fragment(env, "drv_levels", folder="char_drv")
    cs = [spice.echoed(text, "cs_a_f"), spice.echoed(text, "cs_b_f")]
    if abs(cs[0] - cs[1]) > 1e-3 * cs[0]:
        raise FitError(f"the two pumps' storage capacitors differ: {cs}")
    # The deck reads the pumps' own instance (xua.xcs, xub.xcs) by name, so whatever the schematic
    # draws is what is fitted (3.0 pF for 38.6 x 38.6 um at tt); only a value that is no capacitance
    # at all is refused. The figure is printed (fit_drv_cs_f) with the other parameters.
    if not (math.isfinite(cs[0]) and 1e-15 < cs[0] < 1e-9):
        raise FitError(f"the storage capacitor reads {cs[0]:.4g} F, which is no capacitance of a pump")
    t, (ck, ckb, v_tv, i_tv, v_far, v_cs) = meas.split_wrdata(meas.read_wrdata(folder / "drv_channel.txt",
                                                                                ncols=12))
    loads_folder, _ = spice.run_fragment(env, "drv_loads", folder="char_drv_loads")
    runs = load_runs(loads_folder, t)
    lines = {r: runs[r][0] for r in DRV_LOADS}
    i50 = runs[50.0][1]
    write_wrdata(folder / "drv_levels.txt", t, [lines[50.0], lines[100.0], lines[25.0], ck, ckb, v_tv, i_tv,
                                                v_far, i50, v_cs])
    vdd = float(env["SIGNOFF_VDD"])

    levels = {r: run_means(t, v, f"driver into {r:g} ohm", poor=poor, check=f"drv_load_{r:g}ohm_spread_pct")
              for r, v in lines.items()}
    r_pump = 1 / (DRV_F_HZ * cs[0])
    try:
        th = thevenin_fit(levels, *DRV_LOADS, r_floor_ohm=r_pump, settled_pct=DRV_SETTLED_PCT)
    except PoorFit as found:    # the source resistance is a check only: its figures are left out
        if poor is None:
            raise
        poor_check(poor, found.name, found.value, found.limit, str(found))
        th = None

    # The switches' resistance where the driver works: in the middle of each of pump A's drives in the
    # level windows, the voltage across its capacitor less the pad's, over the pad's current.
    starts = clock_starts(t, ck, ckb, vdd, len(DRV_BITS))
    rsw = switch_resistance(t, v_cs, v_tv, i_tv, starts, DRV_BITS)
    zs = r_pump + rsw.r_ohm

    # The source where the driver works: rebuilt at the channel's TV pad from its current and voltage,
    # so that behind Zs = 1/(f Cs) + the switches it drives the very current that the driver drives into
    # the channel.
    e_ch = rebuilt_source(t, v_tv, i_tv, zs)
    means_ch = run_means(t, e_ch, "the source rebuilt at the channel's pad", poor=poor, check="drv_rebuilt_spread_pct")
    pulses = fit_drive_pulses(t, e_ch, starts, DRV_BITS, means_ch, UI_S, *DRV_FIT)
    # The same rebuilt from the 50 ohm copy: how far the load moves it
    e50 = rebuilt_source(t, lines[50.0], i50, zs)
    p50 = fit_drive_pulses(t, e50, starts, DRV_BITS, run_means(t, e50, "the source rebuilt at 50 ohm", poor=poor,
                                                               check="drv_rebuilt_50ohm_spread_pct"),
                           UI_S, *DRV_FIT, guess=pulses)

    params = {"drv_cs_f": cs[0], "drv_f_hz": DRV_F_HZ,
              "drv_vs_v": (pulses.level_one_v - pulses.level_zero_v) / 2,
              "drv_asym_v": (pulses.level_one_v + pulses.level_zero_v) / 2,
              "drv_rsw_ohm": rsw.r_ohm,
              "drv_edge_s": pulses.edge_s, "drv_edge_end_s": pulses.edge_end_s, "drv_delay_s": pulses.delay_s,
              "drv_width_s": pulses.width_s}
    near_one, near_zero = run_means(t, v_tv, "the channel's TV pad", None)
    far_one, far_zero = run_means(t, v_far, "the channel's RV pad", None)
    checks = {"drv_zs_ohm": zs, "drv_rsw_one_ohm": rsw.one_ohm, "drv_rsw_zero_ohm": rsw.zero_ohm}
    if th is not None:
        checks.update({
            "drv_r_out_ohm": th.r_out_ohm, "drv_r_out_one_ohm": th.r_out_one_ohm,
            "drv_r_out_zero_ohm": th.r_out_zero_ohm,
            "drv_thevenin_fit_err_pct": th.fit_err_pct, "drv_thevenin_check_err_pct": th.check_err_pct,
            "drv_current_source": int(th.current_source)})
    checks.update({
        "drv_pulse_rms_pct": pulses.rms_rel * 100,
        "drv_source_mean_one_v": means_ch[0], "drv_source_mean_zero_v": means_ch[1],
        "drv_level_one_v": pulses.level_one_v, "drv_level_zero_v": pulses.level_zero_v,
        "drv_chan_near_one_v": near_one, "drv_chan_near_zero_v": near_zero,
        "drv_chan_far_one_v": far_one, "drv_chan_far_zero_v": far_zero,
        "drv_50ohm_level_diff_pct": 100 * max(abs(p50.level_one_v / pulses.level_one_v - 1),
                                              abs(p50.level_zero_v / pulses.level_zero_v - 1)),
        "drv_50ohm_delay_diff_s": p50.delay_s - pulses.delay_s,
        "drv_50ohm_width_diff_s": p50.width_s - pulses.width_s,
        "drv_50ohm_edge_diff_s": p50.edge_s - pulses.edge_s,
        "drv_50ohm_edge_end_diff_s": p50.edge_end_s - pulses.edge_end_s,
        "drv_50ohm_pulse_rms_pct": p50.rms_rel * 100,
    })
    for r, (one, zero) in levels.items():
        checks[f"drv_level_one_{r:g}ohm_v"] = one
        checks[f"drv_level_zero_{r:g}ohm_v"] = zero
    return params, checks


# fe_step.cir: the two steps of the EMF (s); the fit runs from before the first to the end
FE_STEP_UP, FE_STEP_DOWN, FE_STOP = 0.3e-9, 1.3e-9, 2.3e-9
FE_AC_CHECK_HZ = 2e9        # the fit's frequency check runs up to here (twice the data's Nyquist)


def front_end(env, poor=None):
    """return_loss.cir (pad admittance), fe_idle.cir, fe_step.cir. Returns (params, checks); the
    checks carry fe_out_cm_v, the output common mode with the line idle, for the slicer decks. A
    transfer with no -3 dB point in its sweep is the PoorFit fe_ac_fall_db (recorded in POOR where
    given, and the frequency check's figures left out)."""
    folder, _ = spice.run_fragment(env, "return_loss", folder="char_fe_zin")
    freq, (z,) = meas.split_wrdata(meas.read_wrdata(folder / "rx_zin.txt"), complex_values=True)
    adm = input_admittance(freq, z, C_PAD_F, 1e9)

    _, text = spice.run_fragment(env, "fe_idle", folder="char_fe_idle")
    idle = {name: spice.echoed(text, name) for name in
            ("lift_v", "offset_v", "cm_v", "lift_v_open", "offset_v_open", "cm_v_open")}

    folder, _ = spice.run_fragment(env, "fe_step", folder="char_fe_step")
    t, w = meas.split_wrdata(meas.read_wrdata(folder / "fe_step.txt", ncols=16))
    x_s, y_s = w[0] - w[1], w[2] - w[3]
    x_l, y_l = w[4] - w[5], w[6] - w[7]
    t_from = FE_STEP_UP - 100e-12
    fit = fit_delayed_pole(t, x_s, y_s, t_from, FE_STOP - 10e-12)
    rise = fit_delayed_pole(t, x_s, y_s, t_from, FE_STEP_DOWN - 20e-12)
    fall = fit_delayed_pole(t, x_s, y_s, FE_STEP_DOWN - 100e-12, FE_STOP - 10e-12)
    # Check in frequency: the small-signal transfer about the same operating point against the fit
    freq, (h_in, h_out) = meas.split_wrdata(meas.read_wrdata(folder / "fe_ac.txt", ncols=6),
                                           complex_values=True)
    try:
        ac = pole_check(freq, h_out / h_in, fit, FE_AC_CHECK_HZ)
    except PoorFit as found:
        if poor is None:
            raise
        poor_check(poor, found.name, found.value, found.limit, str(found))
        ac = None
    # Large signal (+-100 mV at the pad): the settled output's change over the input's, against fe_gain
    levels = {}
    for name, tt in (("low", FE_STEP_UP - 20e-12), ("high", FE_STEP_DOWN - 20e-12)):
        levels[name] = (window_mean(t, x_l, tt - 50e-12, tt), window_mean(t, y_l, tt - 50e-12, tt))
    dx = levels["high"][0] - levels["low"][0]
    dy = levels["high"][1] - levels["low"][1]

    params = {"fe_rin_ohm": adm.rin_ohm, "fe_cin_f": adm.cin_f, "fe_lift_v": idle["lift_v"],
              "fe_offset_v": idle["offset_v"], "fe_gain": fit.gain, "fe_pole_hz": fit.pole_hz,
              "fe_delay_s": fit.delay_s}
    checks = {"fe_admittance_err_pct": adm.err_pct, "fe_step_rms_pct": fit.rms_rel * 100,
              "fe_gain_rise": rise.gain, "fe_gain_fall": fall.gain,
              "fe_pole_rise_hz": rise.pole_hz, "fe_pole_fall_hz": fall.pole_hz,
              "fe_delay_rise_s": rise.delay_s, "fe_delay_fall_s": fall.delay_s,
              "fe_gain_large": dy / dx, "fe_out_cm_v": idle["cm_v"]}
    if ac is not None:
        checks.update({"fe_ac_err_pct": ac.err_pct, "fe_ac_f3db_hz": ac.f3db_hz, "fe_ac_gain": ac.gain_dc})
    checks.update({"fe_lift_open_diff_v": idle["lift_v_open"] - idle["lift_v"],
                   "fe_offset_open_diff_v": idle["offset_v_open"] - idle["offset_v"]})
    return params, checks


SLC_TOL_ZERO = 0.5e-6       # slc_trim.cir's bracket at index 0 (V), at the front end's common mode
SLC_TOL_ZERO_CM = 50e-6     # and at the other two common modes
SLC_TOL_CODE = 0.15e-3      # and at every other index
SLC_TOL_TIME = 1e-12        # slc_aperture.cir's bracket of a flip time (s)
SLC_SENS_FLOOR = 1e-6       # and the floor of its sensitivity search (V)
SLC_TRIM_RUN_S = 0.8e-9     # slc_trim.cir's trial run (each decision is read at its clock's first fall, about 0.67 ns)
SLC_TRIM_CM_V = 0.15        # slc_trim.cir's common modes: the front end's, and this much below and above it
SLC_TRIM_SLICERS = ("e", "o")   # the even slicer (CKD) and the odd one (CKDB)
# the (slicer, common mode) pairs that slc_trim.cir searches: common mode 0, 1, 2 = SLC_TRIM_CM_V below the
# front end's, the front end's, SLC_TRIM_CM_V above it (the deck's banner says why these four)
SLC_TRIM_RUNS = (("e", 0), ("e", 1), ("o", 1), ("o", 2))


def fe_dc_gain(text):
    """The front end's DC gain from the pad to its outputs from slc_trim.cir's line
    `fe_dc_points = PAD1 OUT1 PAD2 OUT2` (two operating points: the pad's and the outputs' differential
    levels, V): (OUT1 - OUT2) / (PAD1 - PAD2). No line, two lines, a garbled one, pad levels less than
    0.1 mV apart or a gain that is not positive and finite fail."""
    lines = [line for line in text.splitlines() if line.startswith("fe_dc_points")]
    if len(lines) != 1:
        raise FitError(f"slc_trim: {len(lines)} fe_dc_points lines, not one")
    parts = lines[0].split("=", 1)[1].split() if "=" in lines[0] else []
    try:
        pad1, out1, pad2, out2 = (float(v) for v in parts)
    except ValueError:
        raise FitError(f"slc_trim: garbled line {lines[0]!r}") from None
    if not all(map(math.isfinite, (pad1, out1, pad2, out2))) or abs(pad1 - pad2) < 1e-4:
        raise FitError(f"slc_trim: the pad moved {abs(pad1 - pad2):.3g} V between the gain's points ({lines[0]!r})")
    gain = (out1 - out2) / (pad1 - pad2)
    if not (math.isfinite(gain) and gain > 0):
        raise FitError(f"slc_trim: the front end's DC gain {gain:.4g} is not positive")
    return gain


class TrimFigures(NamedTuple):
    range_v: float          # the reach at the pad: the smallest of every slicer's and common mode's reach
    range_at: tuple         #   below (trip(0) - trip(-m)) and above (trip(+m) - trip(0)), V; and where
    step_v: float           # the largest step between neighbouring indices at the pad, every slicer,
    step_at: tuple          #   common mode and index, V; and where (slicer, common mode, lower index)
    nonmonotonic: int       # steps that are not positive (the trip point must rise with the index)


def trim_figures(trips, gain, m=SLC_TRIM_M):
    """The rows trim_range and trim_step from the trip points of each slicer at each common mode,
    trips {(slicer, cm): {s: trip V}} with every index -m..+m, referred to the pad through the front
    end's gain. Fails on a missing index, on no trips, on a gain that is not positive and finite, and on a
    trim whose end codes do not lie on either side of index 0 (a swapped sign)."""
    if not trips:
        raise FitError("trim figures: no trip points")
    if not (isinstance(gain, (int, float)) and math.isfinite(gain) and gain > 0):
        raise FitError(f"trim figures: gain {gain!r} is not positive")
    reach, step, bad = None, None, 0
    for key in sorted(trips):
        t = trips[key]
        if sorted(t) != list(range(-m, m + 1)) or not all(math.isfinite(t[s]) for s in t):
            raise FitError(f"trim figures: {key} does not hold every index -{m}..+{m}")
        below, above = t[0] - t[-m], t[m] - t[0]
        if not (below > 0 and above > 0):
            raise FitError(f"trim figures: {key}: the end codes do not lie either side of index 0 "
                           f"(below {below:.4g} V, above {above:.4g} V): the trim's sign is swapped")
        for r, where in ((below, "below"), (above, "above")):
            if reach is None or r < reach[0]:
                reach = (r, key + (where,))
        for s in range(-m, m):
            d = t[s + 1] - t[s]
            bad += d <= 0
            if step is None or abs(d) > step[0]:
                step = (abs(d), key + (s,))
    return TrimFigures(reach[0] / gain, reach[1], step[0] / gain, step[1], bad)


def slicer(env, vcm, poor=None):
    """slc_trim.cir, then slc_aperture.cir at its trip point. Returns (params, checks); a search's bracket
    too wide is recorded in POOR where given (PoorFit), one that is no bracket is raised."""
    _, text = spice.run_fragment(env, "slc_trim", folder="char_slc_trim", params={"vcm": vcm})
    gain = fe_dc_gain(text)
    every = {}
    n_trials = 0
    for x, c in SLC_TRIM_RUNS:
        trials = parse_trials(text, f"trim{x}{c}")
        n_trials += len(trials)
        # every trial must have read its decision before its run ended (SLC_TRIM_RUN_S)
        if max(tr[3] for tr in trials) > SLC_TRIM_RUN_S - 20e-12:
            raise FitError(f"slc_trim: slicer {x}'s clock fell too near the end of the trial's run")
        every[(x, c)] = trim_trips(trials, SLC_TOL_ZERO if c == 1 else SLC_TOL_ZERO_CM, SLC_TOL_CODE, poor=poor)
    figs = trim_figures(every, gain)
    trips = every[("e", 1)]        # the model's: the even slicer at the front end's common mode
    m = SLC_TRIM_M
    trim = [trips[s] - trips[0] for s in range(-m, m + 1)]
    steps = np.diff(trim)

    _, text = spice.run_fragment(env, "slc_aperture", folder="char_slc_aperture",
                                 params={"vcm": vcm, "vt0": trips[0]})
    ap_trials = parse_trials(text, "aperture")
    ap = aperture(ap_trials, SLC_TOL_TIME, poor=poor)
    sens_trials = parse_trials(text, "sens")
    if max(tr[3] for tr in sens_trials) > 1.95e-9 - 20e-12:
        raise FitError("slc_aperture: CKD's second fall came too near the end of the trial's run")
    sens = sensitivity(sens_trials, SLC_SENS_FLOOR)

    params = {"slc_offset_v": trips[0], "slc_trim_v": trim, "slc_aperture_s": ap.instant_s,
              "slc_aperture_width_s": ap.width_s, "slc_sens_v": sens.sens_v}
    checks = {"slc_trim_step_min_v": float(steps.min()), "slc_trim_step_max_v": float(steps.max()),
              "slc_trim_nonmonotonic": figs.nonmonotonic,
              "slc_trim_mirror_err_v": float(max(abs(trips[s] + trips[-s] - 2 * trips[0]) for s in range(1, m + 1))),
              "slc_fe_dc_gain": gain, "slc_trim_range_pad_v": figs.range_v, "slc_trim_step_pad_v": figs.step_v,
              # where the worst lies: the slicer (0 even, 1 odd), the common mode (-1, 0, +1 x SLC_TRIM_CM_V
              # from the front end's), the side (-1 below index 0, +1 above) or the step's lower index
              "slc_trim_range_at_slicer": SLC_TRIM_SLICERS.index(figs.range_at[0]),
              "slc_trim_range_at_cm": figs.range_at[1] - 1,
              "slc_trim_range_at_side": -1 if figs.range_at[2] == "below" else 1,
              "slc_trim_step_at_slicer": SLC_TRIM_SLICERS.index(figs.step_at[0]),
              "slc_trim_step_at_cm": figs.step_at[1] - 1, "slc_trim_step_at_index": figs.step_at[2],
              "slc_trials": n_trials + len(ap_trials) + len(sens_trials), "slc_sens_at_floor": int(sens.at_floor),
              "slc_aperture_t10_s": ap.t10_s, "slc_aperture_t90_s": ap.t90_s}
    return params, checks


def clock_path_params(clk):
    """The parameters of a parsed clock path: code 0's delays, each code's change from them, the dead codes
    (their entries DLY_DEAD_FILL, which the model never uses as a time), and the checks."""
    def change(values):
        return [DLY_DEAD_FILL if v is None else v - values[0] for v in values]
    params = {"clk_ckd_delay_s": clk.ckd_s[0], "clk_ckdb_delay_s": clk.ckdb_s[0],
              "dly_delay_s": change(clk.ckd_s), "dlyb_delay_s": change(clk.ckdb_s),
              "dly_dead_codes": list(clk.dead)}
    live = [k for k in range(DLY_CODES) if k not in clk.dead]
    checks = {"dly_codes": len(live), "dly_dead_codes": len(clk.dead),
              "dly_range_s": max(params["dly_delay_s"][k] for k in live),
              "dlyb_range_s": max(params["dlyb_delay_s"][k] for k in live),
              "dly_ckdb_minus_ckd_s": clk.ckdb_s[0] - clk.ckd_s[0]}
    return params, checks


# clock_path.cir and dly_trunk.cir: the clock path up to the trunks, then the delay cell on the trunks' edges
CLK_PERIOD_S = 1e-9         # the forwarded clock (bench phases CKQ/CKQB)
REPLAY_FROM_S = 5e-9        # the replay averages the periods from the first CK rising crossing after this
REPLAY_PERIODS = 3          # (clock_path.cir's figures are the means over the cycles after 5, 6, 7 ns)
REPLAY_DT_S = 0.25e-12      # the grid on which the periods are averaged
REPLAY_TOL_V = 0.2e-3       # the replay's polyline keeps within this of the averaged period
REPLAY_SPREAD_S = 2e-12     # each period's crossings within this of their mean: the clock has settled
DLY_SETTLE_S = 1.75e-9      # a code change to the falling trunk edge before a measured rising edge (at ss,
                            # sequential codes: 1.26 ns left up to 3.3 ps, 1.76 ns under 1.2 ps;
                            # docs/notes/clk-dly-deck-cost.md; clock_path_full.cir left 1.62..2.11 ns)
DLY_SETTLE0_S = 3e-9        # code 0, from the operating point
DLY_MARGIN_S = 50e-12       # a measured edge leaves the cell this long before the next change
DLY_STEP_BOUND_S = 30e-12   # the schedule's bound on a code's delay step (about 16..25 ps: docs/interfaces.md)
DLY_CODE0_FACTOR = 1.5      # code 0's cell delay is about 1.5 times the trunk's delay from the pad (both
DLY_CODE0_MARGIN_S = 0.2e-9 # clk_buf chains: 1.48 / 1.61 / 1.48 at tt / ss / ff); the schedule's bound
                            # is that plus this, and the search for code 0's edge is centred on it
DLY_STEP_CODE0_MAX_S = 10e-12  # the two runs of the cell's deck must agree on code 0 within this
DLY_TAIL_S = 0.7e-9         # each run goes on this long after its last change: the search windows end there
DLY_EDGE_HYST = 0.02        # hysteresis of the cell's output edges, of VDD (meas.edge_times)
DLY_SEARCH_S = (150e-12, 600e-12)   # a code's edge is searched from the previous live code's delay less
                            # the first to it plus the second (as clock_path_full.cir); none: a dead code


class TrunkReplay(NamedTuple):
    start_s: float          # the time of clock_path.cir that the replay's time 0 stands for
    vrx_v: float            # VDD_RX - VSS_RX, the mean over the replayed periods
    ck: tuple               # (times, volts): one period of CK - VSS_RX from 0 to CLK_PERIOD_S, periodic
    ckb: tuple              # the same of CKB
    edges: dict             # {"ck": (rising, falling), "ckb": (...)}: VDD/2 crossings in the period, s


def rdp_indices(x, y, tol):
    """The points that a polyline through (x, y) keeps so that no point of y lies further than tol from
    it (Ramer, Douglas and Peucker; the ends are kept)."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.size != y.size or x.size < 2 or np.any(np.diff(x) <= 0) or not tol > 0:
        raise FitError("rdp_indices: need rising x, y of the same length (at least 2) and a positive tolerance")
    keep = np.zeros(x.size, dtype=bool)
    keep[[0, -1]] = True
    stack = [(0, x.size - 1)]
    while stack:
        a, b = stack.pop()
        if b <= a + 1:
            continue
        line = y[a] + (y[b] - y[a]) * (x[a + 1:b] - x[a]) / (x[b] - x[a])
        i = int(np.argmax(np.abs(y[a + 1:b] - line)))
        if abs(y[a + 1 + i] - line[i]) > tol:
            keep[a + 1 + i] = True
            stack += [(a, a + 1 + i), (a + 1 + i, b)]
    return np.nonzero(keep)[0]


def _one_crossing(t, v, level, direction, what):
    found = meas.edge_times(t, v, level, direction)
    if found.size != 1:
        raise FitError(f"{what}: {found.size} {direction} crossings of {level:.4g} V in one period, not one")
    return float(found[0])


def trunk_replay(t, ck, ckb, vdd, vss, t_from=REPLAY_FROM_S, periods=REPLAY_PERIODS, period=CLK_PERIOD_S,
                 dt=REPLAY_DT_S, tol=REPLAY_TOL_V, spread=REPLAY_SPREAD_S, poor=None):
    """One period of the two trunks for the delay cell's deck, from clock_path.cir's waveforms: CK and CKB
    against VSS_RX, the mean of `periods` periods that start in the middle of CK's high time after the
    first CK rising VDD/2 crossing after t_from (where both trunks are flat: CKB is low), on a grid of dt,
    made periodic (the last value is the first) and cut to a polyline within tol. Each period must hold
    one rising and one falling crossing of each trunk, within `spread` of the periods' mean (the
    PoorFit clk_replay_spread_s: recorded in POOR where given, and the mean period replayed all the
    same); the waveform must reach the last period's end."""
    t, ck, ckb, vdd, vss = (np.asarray(x, dtype=float) for x in (t, ck, ckb, vdd, vss))
    if not (t.size == ck.size == ckb.size == vdd.size == vss.size) or t.size < 10 or np.any(np.diff(t) <= 0):
        raise FitError("trunk_replay: t, ck, ckb, vdd, vss must be equal arrays of rising times")
    if not all(np.all(np.isfinite(x)) for x in (ck, ckb, vdd, vss)):
        raise FitError("trunk_replay: non-finite samples")
    ckr, ckbr, rail = ck - vss, ckb - vss, vdd - vss
    inside = (t >= t_from) & (t <= t_from + (periods + 1) * period)
    if not (t[0] <= t_from and t[-1] >= t_from + (periods + 1) * period):
        raise FitError(f"trunk_replay: the waveform {t[0]:.4e}..{t[-1]:.4e} s does not hold {periods + 1} periods "
                       f"from {t_from:.4e} s")
    vh = float(np.mean(rail[inside])) / 2
    rises = meas.edge_times(t, ckr, vh, "rising")
    rises = rises[rises >= t_from]
    if rises.size == 0:
        raise FitError("trunk_replay: CK does not rise after the replay's start")
    falls = meas.edge_times(t, ckr, vh, "falling")
    falls = falls[falls > rises[0]]
    if falls.size == 0 or falls[0] - rises[0] >= period:
        raise FitError("trunk_replay: CK does not fall within a period of its rising edge")
    start = (rises[0] + falls[0]) / 2
    if start + periods * period > t[-1]:
        raise FitError("trunk_replay: the waveform ends before the replay's last period")
    grid = np.arange(0.0, period, dt)
    grid = np.append(grid[grid < period - dt / 2], period)
    sums = {"ck": np.zeros(grid.size), "ckb": np.zeros(grid.size)}
    per_edges = {name: [] for name in sums}
    for n in range(periods):
        at = start + n * period + grid
        for name, wave in (("ck", ckr), ("ckb", ckbr)):
            w = np.interp(at, t, wave)
            sums[name] += w
            per_edges[name].append([_one_crossing(grid, w, vh, d, f"trunk {name.upper()}, period {n}")
                                    for d in ("rising", "falling")])
    for name, edges in per_edges.items():
        edges = np.array(edges)
        moved = float(np.max(np.abs(edges - edges.mean(axis=0))))
        if moved > spread:
            poor_check(poor, "clk_replay_spread_s", moved, spread,
                       f"trunk_replay: {name.upper()}'s crossings move by {moved:.3g} s, more than {spread:.3g} s, "
                       "between periods: the clock path has not settled")
    vrx = float(np.mean(rail[(t >= start) & (t <= start + periods * period)]))
    waves, edges = {}, {}
    for name, total in sums.items():
        w = total / periods
        w[-1] = w[0]
        keep = rdp_indices(grid, w, tol)
        waves[name] = (grid[keep], w[keep])
        edges[name] = tuple(_one_crossing(grid[keep], w[keep], vrx / 2, d, f"the replay of {name.upper()}")
                            for d in ("rising", "falling"))
    return TrunkReplay(float(start), vrx, waves["ck"], waves["ckb"], edges)


def replay_source(name, node, wave, period=CLK_PERIOD_S):
    """The B source line that repeats one period (times from 0 to period, volts) at NODE against ground:
    pwl() of the time modulo the period (a B source sets no breakpoints, so the time step stays free)."""
    times, volts = (np.asarray(x, dtype=float) for x in wave)
    if times.size < 2 or times[0] != 0 or abs(times[-1] - period) > 1e-18 or np.any(np.diff(times) <= 0):
        raise FitError(f"replay_source {name}: the points must run from 0 to {period:g} s")
    if not np.all(np.isfinite(volts)) or volts[0] != volts[-1]:
        raise FitError(f"replay_source {name}: the period's first and last values must be equal and finite")
    points = ", ".join(f"{a:.6e}, {v:.6f}" for a, v in zip(times, volts))
    return f"{name} {node} 0 V = pwl(time - {period:.6e}*floor(time/{period:.6e}), {points})"


class DlySchedule(NamedTuple):
    changes: list           # s: changes[k] the change to code k (changes[0] = 0), changes[codes] the end
    edges: list             # per code (CK's, CKB's measured rising crossing), s
    settle_s: float         # the least time from a change to the falling trunk edge before a measured one


def _next_at(phase, after, period=CLK_PERIOD_S):
    """The first time phase + n period (n whole) at or after `after`."""
    return phase + math.ceil((after - phase) / period - 1e-9) * period


def dly_schedule(replay, d_bound_s, step_bound_s=DLY_STEP_BOUND_S, codes=DLY_CODES, settle_s=DLY_SETTLE_S,
                 settle0_s=DLY_SETTLE0_S, margin_s=DLY_MARGIN_S, period=CLK_PERIOD_S):
    """When the delay cell's deck changes its code, and which trunk edges it measures: code 0 from the
    start; for each code k and each trunk, the rising crossing after the first falling crossing at least
    settle_s (settle0_s for code 0) after the change; the next change margin_s after both edges' outputs
    may have left the cell, at most d_bound_s + k step_bound_s after them."""
    if not (d_bound_s > 0 and step_bound_s >= 0 and settle_s > 0 and settle0_s > 0 and margin_s >= 0):
        raise FitError("dly_schedule: bounds, settling and margin must be positive")
    changes, edges, settle = [0.0], [], math.inf
    for k in range(codes):
        wait = settle0_s if k == 0 else settle_s
        pair = []
        for name in ("ck", "ckb"):
            rise, fall = replay.edges[name]
            f = _next_at(fall, changes[k] + wait, period)
            pair.append(_next_at(rise, f, period))
            settle = min(settle, f - changes[k]) if k else settle
        edges.append(tuple(pair))
        changes.append(max(pair) + d_bound_s + k * step_bound_s + margin_s)
    return DlySchedule(changes, edges, settle)


def code_sources(schedule, v_high, edge_s=50e-12):
    """The PWL sources VS4..VS0 (nodes s4_s .. s0_s) of the schedule's codes: each bit 0 or v_high, its
    changes edge_s long centred on the schedule's changes."""
    if not v_high > 0 or not edge_s > 0:
        raise FitError("code_sources: the level and the edge must be positive")
    changes = schedule.changes
    if any(b - a <= edge_s for a, b in zip(changes, changes[1:])):
        raise FitError("code_sources: two changes are closer than an edge")
    lines = []
    for bit in range(5):
        points, level = [(0.0, 0.0)], 0
        for k in range(1, len(changes) - 1):
            new = (k >> bit) & 1
            if new != level:
                points += [(changes[k] - edge_s / 2, level * v_high), (changes[k] + edge_s / 2, new * v_high)]
                level = new
        lines.append(f"VS{bit} s{bit}_s 0 PWL(" + " ".join(f"{a:.6e} {v:.6f}" for a, v in points) + ")")
    return lines[::-1]


def dly_trunk_delays(t, ckd, ckdb, vdd, schedule, d0_guess_s, codes=None, search=DLY_SEARCH_S,
                     margin_s=DLY_MARGIN_S, hyst=DLY_EDGE_HYST, period=CLK_PERIOD_S):
    """Each code's delays in dly_trunk.cir's waveforms: from the schedule's trunk edge to the next rising
    VDD/2 crossing of CKD (of CKDB from CKB's edge), searched from the previous live code's delay less
    search[0] to it plus search[1] (code 0: within half a period of d0_guess_s). A code whose CKD or CKDB
    has no such edge is dead (None); one whose edge comes later than margin_s before the next change fails
    (the slot is too short), as does code 0 dead. Returns [(ckd, ckdb) or None] for codes 0..codes-1."""
    t, ckd, ckdb = (np.asarray(x, dtype=float) for x in (t, ckd, ckdb))
    codes = len(schedule.edges) if codes is None else codes
    if codes > len(schedule.edges):
        raise FitError(f"dly_trunk_delays: the schedule has {len(schedule.edges)} codes, not {codes}")
    rises = {name: meas.edge_times(t, w, vdd / 2, "rising", hysteresis=hyst * vdd)
             for name, w in (("ckd", ckd), ("ckdb", ckdb))}
    out, last = [], None
    for k in range(codes):
        deadline = schedule.changes[k + 1] - margin_s
        got = []
        for i, name in enumerate(("ckd", "ckdb")):
            t0 = schedule.edges[k][i]
            if last is None:
                lo, hi = t0 + d0_guess_s - period / 2, t0 + d0_guess_s + period / 2
            else:
                lo, hi = t0 + last[i] - search[0], t0 + last[i] + search[1]
            if hi > t[-1]:
                raise FitError(f"delay code {k}: the run ends before {name.upper()}'s search window does")
            found = rises[name][(rises[name] >= lo) & (rises[name] < hi)]
            if found.size and found[0] > deadline:
                raise FitError(f"delay code {k}: {name.upper()}'s edge comes after the next code change "
                               "(the slot is too short)")
            got.append(float(found[0] - t0) if found.size else None)
        if None in got:
            if k == 0:
                raise FitError("delay code 0, the reference of every delay, is dead in the cell's deck")
            out.append(None)
            continue
        out.append(tuple(got))
        last = got
    return out


def clock_path(env, poor=None):
    """clock_path.cir: the clock path from the pad to the trunks; dly_trunk.cir: the delay cell on the
    trunks' own edges (replayed) through its 32 codes; data_fe.cir: the data lane's pad to its front end,
    the other side of the sampling point's timing (its two figures are checks: the model takes the front
    end from fe_step.cir). clk_ckd_delay_s is the pad to the trunk CK plus CK to CKD at code 0 (the cell's
    deck at an 8 ps step), each other code that plus its change from code 0 (at a 16 ps step). The
    replay's settling and the two runs' code 0 are PoorFit checks (recorded in POOR where given); more
    dead codes than the model takes is raised as one (no parameter file can hold them)."""
    folder, text = spice.run_fragment(env, "clock_path", folder="char_clock_path")
    trunk = {e: spice.echoed(text, f"trunk_{e}_delay_ps") * 1e-12 for e in ("ck", "ckb")}
    t, (ck, ckb, vdd_rx, vss_rx) = meas.split_wrdata(meas.read_wrdata(folder / "clock_trunk.txt", ncols=8))
    replay = trunk_replay(t, ck, ckb, vdd_rx, vss_rx, poor=poor)
    d0_guess = DLY_CODE0_FACTOR * max(trunk.values())
    schedule = dly_schedule(replay, d0_guess + DLY_CODE0_MARGIN_S)
    sources = [replay_source("BCK", "in", replay.ck), replay_source("BCKB", "inb", replay.ckb),
               *code_sources(schedule, replay.vrx_v)]
    sources += [f".csparam tcode0 = {schedule.changes[1] + DLY_TAIL_S:.9e}",
                f".csparam tend = {schedule.changes[-1] + DLY_TAIL_S:.9e}"]
    cell, _ = spice.run_fragment(env, "dly_trunk", folder="char_dly_trunk", params={"vrx": replay.vrx_v},
                                 sources=sources)
    t0, (ckd0, ckdb0) = meas.split_wrdata(meas.read_wrdata(cell / "dly_code0.txt", ncols=4))
    code0 = dly_trunk_delays(t0, ckd0, ckdb0, replay.vrx_v, schedule, d0_guess, codes=1)[0]
    t, (ckd, ckdb, i_dl) = meas.split_wrdata(meas.read_wrdata(cell / "dly_trunk.txt", ncols=6))
    steps = dly_trunk_delays(t, ckd, ckdb, replay.vrx_v, schedule, d0_guess)
    step0 = max(abs(steps[0][i] - code0[i]) for i in (0, 1))
    if step0 > DLY_STEP_CODE0_MAX_S:
        poor_check(poor, "dly_code0_step_diff_s", step0, DLY_STEP_CODE0_MAX_S,
                   f"the cell's code 0 reads {code0} s at 8 ps and {steps[0]} s at 16 ps: more apart than "
                   f"{DLY_STEP_CODE0_MAX_S:g} s (a step's bias is some 2.4 ps)")
    absolute = [None if d is None else (trunk["ck"] + code0[0] + d[0] - steps[0][0],
                                        trunk["ckb"] + code0[1] + d[1] - steps[0][1]) for d in steps]
    clk = ClockPath([None if a is None else a[0] for a in absolute],
                    [None if a is None else a[1] for a in absolute],
                    [k for k, a in enumerate(absolute) if a is None])
    if len(clk.dead) > DLY_DEAD_MAX:
        raise PoorFit("dly_dead_codes", len(clk.dead), DLY_DEAD_MAX,
                      f"clock path: {len(clk.dead)} dead codes {clk.dead}, more than {DLY_DEAD_MAX}")
    params, checks = clock_path_params(clk)
    checks["dly_code0_ckd_s"], checks["dly_code0_ckdb_s"] = code0
    checks["dly_step_code0_diff_s"] = max(abs(steps[0][i] - code0[i]) for i in (0, 1))
    checks["dly_settle_min_s"] = schedule.settle_s
    checks["dly_run_s"] = schedule.changes[-1]
    halves = ((2e-9, schedule.changes[16]), (schedule.changes[16], schedule.changes[-1]))
    for (a, b), name in zip(halves, ("0_15", "16_31")):
        checks[f"dly_power_codes_{name}_mw"] = -window_mean(t, i_dl, a, b) * replay.vrx_v * 1e3
    _, data = spice.run_fragment(env, "data_fe", folder="char_data_fe")
    for name in ("data_fe_delay", "data_fe_delay_fall"):
        checks[f"{name}_s"] = spice.echoed(data, f"{name}_ps") * 1e-12
    # the clock front end against a data one, pad to front-end output (grs_rx_clk's dummy slicers make
    # its load a data front end's): the larger difference of the rising and falling edges, clock - data
    for e in ("rise", "fall"):     # where the transistors' clock pad crosses in the period (clock_pad_reference)
        checks[f"clk_pad_{e}_at_s"] = spice.echoed(text, f"clk_pad_{e}_at_ps") * 1e-12
    fe = [spice.echoed(text, f"clk_fe_delay{e}_ps") for e in ("", "_fall")]
    checks["clk_fe_delay_fall_s"] = fe[1] * 1e-12
    checks["clk_data_fe_delay_diff_s"] = meas.fe_delay_diff_ps(
        fe[0], fe[1], checks["data_fe_delay_s"] * 1e12, checks["data_fe_delay_fall_s"] * 1e12) * 1e-12
    return params, checks


# The model's clock pad against the transistors' (clock_pad_reference)
MODEL_TOOL = Path(__file__).resolve().parent.parent / "build" / "model" / "jiroa_model"
CLK_PAD_REF_MAX_S = 60e-12      # the model's clock pad this far from the transistors' is a broken fit
CLK_PAD_REF_STOP_S = 14e-9      # the model's run: its clock edges through this time
CLK_PAD_REF_TOL_S = 0.5e-12     # the corrected model's CKD and CKDB against where the decks put them


def wrap_period(x, period=CLK_PERIOD_S):
    """x brought into [-period/2, period/2) by whole periods."""
    return (float(x) + period / 2) % period - period / 2


def pad_reference(ckd_s, ckdb_s, deck_rise_at_s, deck_fall_at_s, model_rise_at_s, model_fall_at_s,
                  period=CLK_PERIOD_S, max_s=CLK_PAD_REF_MAX_S):
    """The clock path's two delays measured from the model's own clock pad instead of the transistors'.

    ckd_s, ckdb_s: clk_ckd_delay_s and clk_ckdb_delay_s as the decks measure them, from the transistors'
    pad crossings (rising, falling), which lie at deck_rise_at_s, deck_fall_at_s in the period; the
    model's clock pad crosses at model_rise_at_s, model_fall_at_s in the same period (the same bench
    clock). Each delay less how much later the model's crossing is (wrapped into half a period either
    way), so that the model puts CKD and CKDB where the decks do. Returns (ckd, ckdb, rise_diff,
    fall_diff), the diffs model less transistors. Raises FitError on a value that is not a finite
    number, and the PoorFit clk_pad_ref_diff_s on a diff over max_s (the model's driver or line is far
    from the transistors')."""
    values = [ckd_s, ckdb_s, deck_rise_at_s, deck_fall_at_s, model_rise_at_s, model_fall_at_s]
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
        raise FitError(f"pad_reference: {values} are not all finite numbers")
    rise = wrap_period(model_rise_at_s - deck_rise_at_s, period)
    fall = wrap_period(model_fall_at_s - deck_fall_at_s, period)
    for name, d in sorted((("rising", rise), ("falling", fall)), key=lambda x: -abs(x[1])):
        if abs(d) > max_s:
            raise PoorFit("clk_pad_ref_diff_s", d, max_s,
                          f"pad_reference: the model's clock pad crosses {d * 1e12:.1f} ps from the transistors' "
                          f"({name}), more than {max_s * 1e12:.0f} ps")
    return ckd_s - rise, ckdb_s - fall, rise, fall


def run_model_pad(env, params, folder, name, t_first, t_stop, dly=None):
    """`jiroa_model pad` on these parameters in FOLDER: a victim of 1010... (40 bits) launched from
    t_first and no aggressor bit inside the run; returns (the rows `t pad fe_out`, the rows `m t_ckd
    t_ckdb` of the clock edges at code dly, or None without one)."""
    if not MODEL_TOOL.is_file():
        raise FitError(f"{MODEL_TOOL} is missing: `make model` builds it")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}_params.txt").write_text(format_params(params))
    (folder / "bits.txt").write_text("1\n0\n" * 20)
    argv = [str(MODEL_TOOL), "pad", "--params", str(folder / f"{name}_params.txt"),
            "--victim", str(folder / "bits.txt"), "--agg1", str(folder / "bits.txt"), "--agg2", str(folder / "bits.txt"),
            "--t-first", f"{t_first:.6e}", "--t-first-agg", f"{2 * t_stop:.6e}", "--t-stop", f"{t_stop:.6e}",
            "--dt", "1e-12", "--out", str(folder / f"{name}_pad.txt")]
    if dly is not None:
        argv += ["--dly", str(int(dly)), "--edges", str(folder / f"{name}_edges.txt")]
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(argv, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise FitError(f"jiroa_model pad failed on the fitted parameters; see {folder / (name + '.log')}")
    pad = meas.read_wrdata(folder / f"{name}_pad.txt", ncols=3)
    edges = meas.read_wrdata(folder / f"{name}_edges.txt", ncols=3) if dly is not None else None
    return pad, edges


def model_clock_edges(env, params, name):
    """The model's CKD and CKDB rising edges at code 0 on these parameters (run_model_pad): the array of
    rows `m t_ckd t_ckdb`."""
    _, edges = run_model_pad(env, params, Path(env["SIGNOFF_DIR"]) / "char_clock_model", name, 0.0,
                             CLK_PAD_REF_STOP_S, dly=0)
    if edges.shape[0] < 3:
        raise PoorFit("clk_pad_model_edges", edges.shape[0], 3,
                      f"the model gave {edges.shape[0]} clock edges in {CLK_PAD_REF_STOP_S} s")
    return edges


def clock_pad_reference(env, params, checks, poor=None):
    """Measure clk_ckd_delay_s and clk_ckdb_delay_s from the model's own clock pad (pad_reference): the
    model makes its clock pad from the fitted driver and the channel, and its crossings land some ps
    from the transistors' (the driver's one shape for both polarities); the delays from the
    transistors' crossings would carry that into the slicers' edges. Runs the model on the fitted
    parameters, moves the two delays, runs it again and checks that CKD and CKDB now lie where the
    decks put them (within CLK_PAD_REF_TOL_S). Adds the checks clk_pad_model_rise_diff_s and
    clk_pad_model_fall_diff_s (model less transistors) and the delays as the decks measured them
    (clk_ckd_delay_pad_s, clk_ckdb_delay_pad_s). With POOR (a dict) the model's clock missing or too far
    from the transistors' (PoorFit clk_pad_model_edges, clk_pad_ref_diff_s) is recorded there and the
    decks' delays kept; the moved model off the decks (clk_pad_ref_moved_off_s) is recorded and the moved
    delays kept."""
    ckd, ckdb = params["clk_ckd_delay_s"], params["clk_ckdb_delay_s"]
    checks["clk_ckd_delay_pad_s"], checks["clk_ckdb_delay_pad_s"] = ckd, ckdb
    try:
        edges = model_clock_edges(env, params, "fit")
        rise_at = float(np.mean([wrap_period(e) for e in edges[:, 1] - ckd]))
        fall_at = float(np.mean([wrap_period(e) for e in edges[:, 2] - ckdb]))
        new_ckd, new_ckdb, d_rise, d_fall = pad_reference(ckd, ckdb, checks["clk_pad_rise_at_s"],
                                                          checks["clk_pad_fall_at_s"], rise_at, fall_at)
        moved = dict(params, clk_ckd_delay_s=new_ckd, clk_ckdb_delay_s=new_ckdb)
        again = model_clock_edges(env, moved, "moved")
    except PoorFit as found:
        if poor is None:
            raise
        poor_check(poor, found.name, found.value, found.limit, str(found))
        return
    for col, want in ((1, checks["clk_pad_rise_at_s"] + ckd), (2, checks["clk_pad_fall_at_s"] + ckdb)):
        off = max(abs(wrap_period(e - want)) for e in again[:, col])
        if off > CLK_PAD_REF_TOL_S:
            poor_check(poor, "clk_pad_ref_moved_off_s", off, CLK_PAD_REF_TOL_S,
                       f"clock_pad_reference: the moved model's edges lie {off * 1e12:.2f} ps from the decks'")
    params["clk_ckd_delay_s"], params["clk_ckdb_delay_s"] = new_ckd, new_ckdb
    checks["clk_pad_model_rise_diff_s"], checks["clk_pad_model_fall_diff_s"] = d_rise, d_fall


# The model's front end on the line's own swing against data_fe.cir's (fe_reference)
FE_REF_MAX_S = 30e-12           # the model's pad-to-output delay this far from the transistors' is a broken fit
FE_REF_STOP_S = 9e-9            # the model's run, as data_fe.cir's transient
FE_REF_TOL_S = 0.5e-12          # the corrected model's delays against the deck's


def data_fe_delays(t, pad, out, level_from=4e-9, level_to=8e-9, starts=(5e-9, 6e-9, 7e-9), out_level=1e-6):
    """A data lane's pad to its front end's output as benches/blocks/data_fe.cir measures it: the pad's
    level the mean of its extremes over [level_from, level_to]; after each start, the pad's first rising
    crossing of it and the falling one after that, and the output's first rising (falling) crossing of
    out_level after each; returns the means over the starts of (output rising - pad rising) and (output
    falling - pad falling), s. Raises FitError on arrays that are not there or not finite, and the PoorFit
    fe_ref_model_crossing_s on a crossing that is not there."""
    t = np.asarray(t, dtype=float)
    pad = np.asarray(pad, dtype=float)
    out = np.asarray(out, dtype=float)
    if not (t.size == pad.size == out.size) or t.size < 20 or not np.all(np.isfinite(pad)) or not np.all(np.isfinite(out)):
        raise FitError("data_fe_delays: t, pad and out must be equal finite arrays of at least 20 points")
    w = (t >= level_from) & (t <= level_to)
    if not w.any():
        raise FitError("data_fe_delays: no point in the level window")
    level = (pad[w].max() + pad[w].min()) / 2

    def first(v, lv, rising, after):
        for x in meas.edge_times(t, v, lv, "rising" if rising else "falling"):
            if x > after:
                return x
        raise PoorFit("fe_ref_model_crossing_s", after, None,
                      f"data_fe_delays: no {'rising' if rising else 'falling'} crossing after {after:.4g} s")

    rise, fall = [], []
    for start in starts:
        tr = first(pad, level, True, start)
        tf = first(pad, level, False, tr)
        rise.append(first(out, out_level, True, tr) - tr)
        fall.append(first(out, out_level, False, tf) - tf)
    return float(np.mean(rise)), float(np.mean(fall))


def fe_reference_delay(fe_delay_s, deck_rise_s, deck_fall_s, model_rise_s, model_fall_s, max_s=FE_REF_MAX_S):
    """fe_delay_s moved so that the model's pad-to-output delay on the line's own swing is, on the mean of
    its rising and falling edges, the transistors' (data_fe.cir): plus the mean of (deck - model) over the
    two edges. Returns (new fe_delay_s, that mean). Raises FitError on a value that is not a finite
    number, and the PoorFit fe_ref_delay_diff_s on a mean over max_s or a delay that would fall below 0."""
    values = [fe_delay_s, deck_rise_s, deck_fall_s, model_rise_s, model_fall_s]
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
        raise FitError(f"fe_reference_delay: {values} are not all finite numbers")
    diff = ((deck_rise_s - model_rise_s) + (deck_fall_s - model_fall_s)) / 2
    if abs(diff) > max_s:
        raise PoorFit("fe_ref_delay_diff_s", diff, max_s,
                      f"fe_reference_delay: the model's front end is {diff * 1e12:.1f} ps from the transistors' "
                      f"on the line's swing, more than {max_s * 1e12:.0f} ps")
    if fe_delay_s + diff < 0:
        raise PoorFit("fe_ref_delay_diff_s", diff, -fe_delay_s,
                      f"fe_reference_delay: fe_delay_s {fe_delay_s} s would fall below 0 ({diff} s)")
    return fe_delay_s + diff, diff


def model_data_fe(env, params, name):
    """The model's pad and front-end output for data_fe.cir's stimulus (a data lane sending 1010... from
    the bench clock's first rise at 0.52 ns, no aggressor bit inside the run), then data_fe_delays on it."""
    folder = Path(env["SIGNOFF_DIR"]) / "char_fe_model"
    pad, _ = run_model_pad(env, params, folder, name, 0.52e-9, FE_REF_STOP_S)
    return data_fe_delays(pad[:, 0], pad[:, 1], pad[:, 2])


def fe_reference(env, params, checks, poor=None):
    """Give the model's front end the transistors' delay on the line's own swing (fe_reference_delay):
    the step fit's fe_delay_s is a small-signal figure, and on the line's swing the front end is slower
    on rising edges than its small-signal pole gives (data_fe.cir against the model on the same
    pattern). Adds the checks fe_delay_step_s (the step fit's), fe_model_delay_rise_s and
    fe_model_delay_fall_s (the model before the move) and fe_delay_data_diff_s (the move); a second
    model run checks the moved delays against the deck's (within FE_REF_TOL_S on the mean). With POOR
    (a dict) a model with no crossing to measure (fe_ref_model_crossing_s) or a move over its bound
    (fe_ref_delay_diff_s) is recorded there and the step fit's delay kept; the moved model off the deck
    (fe_ref_moved_off_s) is recorded and the move kept."""
    checks["fe_delay_step_s"] = params["fe_delay_s"]
    try:
        rise, fall = model_data_fe(env, params, "fit")
        checks["fe_model_delay_rise_s"], checks["fe_model_delay_fall_s"] = rise, fall
        new, diff = fe_reference_delay(params["fe_delay_s"], checks["data_fe_delay_s"],
                                       checks["data_fe_delay_fall_s"], rise, fall)
        moved = dict(params, fe_delay_s=new)
        rise2, fall2 = model_data_fe(env, moved, "moved")
    except PoorFit as found:
        if poor is None:
            raise
        poor_check(poor, found.name, found.value, found.limit, str(found))
        return
    off = abs((rise2 + fall2) / 2 - (checks["data_fe_delay_s"] + checks["data_fe_delay_fall_s"]) / 2)
    if off > FE_REF_TOL_S:
        poor_check(poor, "fe_ref_moved_off_s", off, FE_REF_TOL_S,
                   f"fe_reference: the moved model's front end is {off * 1e12:.2f} ps from the deck's")
    checks["fe_delay_data_diff_s"] = diff
    params["fe_delay_s"] = new


class Characterisation(NamedTuple):
    params: dict            # the parameter file's keys and values (docs/interfaces.md)
    checks: dict            # the fits' residuals and cross-checks (benches/characterise.md)
    cpu_s: float            # CPU time of the decks (ngspice), s
    path: Path              # the parameter file written
    poor: dict              # {name: PoorFit}: the fit's own checks that failed, the fit made all the same


def _cpu():
    use = resource.getrusage(resource.RUSAGE_CHILDREN)
    return use.ru_utime + use.ru_stime


def stage(env, name, run, params, checks):
    """run(env) -> (params, checks), merged into PARAMS and CHECKS, with its decks' CPU as cpu_NAME_s."""
    before = _cpu()
    p, c = run(env)
    params.update(p)
    checks.update(c)
    checks[f"cpu_{name}_s"] = _cpu() - before


def _timed(function, env):
    """function(env) and the CPU time of the simulations that it ran, s (in the process that ran them)."""
    before = _cpu()
    value = function(env)
    return value, _cpu() - before


def _clock_path_poor(env):
    """clock_path with its own record of poor checks (it may run in a second process): (params, checks,
    poor)."""
    poor = {}
    params, checks = clock_path(env, poor)
    return params, checks, poor


def characterise(env, clock_beside=None):
    """Run every deck at env's corner, fit, write $SIGNOFF_DIR/model/params.txt, return it all. The clock
    path's decks run in a second process if the machine has room after the front end's (spice.Beside;
    CLOCK_BESIDE None), or always, from the start (True), or never (False); the figures are the same
    either way. A fit's check that fails with the fit made all the same is recorded in the result's
    `poor` (and in fit_checks.txt as poor_<name>); one that leaves no fit is raised (PoorFit)."""
    start = _cpu()
    corner = env["SIGNOFF_CORNER"]
    params = {"corner": corner, "vdd_v": float(env["SIGNOFF_VDD"]), "ui_s": UI_S}
    checks = {}
    poor = {}
    # The clock path (the longest deck, which needs none of the others' figures) runs in a second process
    # (spice.Beside; otherwise after the slicer, in this process) while the front end's, the driver's and
    # the slicer's decks run here. When it always does (the lane), it starts at once, so that the runs
    # that signoff starts beside this one see it when they look for room. When the machine decides, the
    # front end's decks come first (under a minute): by their end every bench run that signoff started
    # beside this one has its own ngspice running, so the count of runnable tasks is the machine's.
    # Each stage's CPU is its own decks' ngspice runs.
    early = clock_beside is True
    if not early:
        stage(env, "fe", lambda e: front_end(e, poor), params, checks)
    spare = None if clock_beside is None else (1 if clock_beside else -1)
    with spice.Beside(_timed, _clock_path_poor, env, spare=spare) as clk:
        if early:
            stage(env, "fe", lambda e: front_end(e, poor), params, checks)
        stage(env, "drv", lambda e: driver(e, poor), params, checks)
        stage(env, "slc", lambda e: slicer(e, checks["fe_out_cm_v"], poor), params, checks)
        (p, c, clk_poor), cpu_clk = clk.result()
    params.update(p)
    checks.update(c)
    for found in clk_poor.values():
        poor_check(poor, found.name, found.value, found.limit, str(found))
    checks["cpu_clk_s"] = cpu_clk
    checks["clk_beside"] = int(clk.beside)
    fe_reference(env, params, checks, poor)
    clock_pad_reference(env, params, checks, poor)
    cpu = _cpu() - start    # a second process has ended and been reaped: its decks count here too
    checks["cpu_s"] = cpu

    comments = [f"Jiroa model parameters at corner {corner}, fitted by benches/characterise.py to this run's",
                "block simulations (ngspice on the schematics, benches/blocks/*.cir); docs/interfaces.md",
                "gives the keys; benches/characterise.md the decks and fits."]
    if params["dly_dead_codes"]:
        comments.append(f"dly_dead_codes: codes {params['dly_dead_codes']} gave a clock that did not toggle in every "
                        f"measured cycle; their delay entries hold {DLY_DEAD_FILL:g} (no delay)")
    if checks["slc_sens_at_floor"]:
        comments.append(f"slc_sens_v: every input down to the search's floor ({SLC_SENS_FLOOR:g} V) resolved in time")
    for name, found in poor.items():
        comments.append(f"a poor fit, made all the same: {name} = {found.value:.6g} ({found})")
    folder = Path(env["SIGNOFF_DIR"]) / "model"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "params.txt"
    text = format_params(params, comments)
    read_params(text)       # what is written must read back under the reader's rules
    path.write_text(text)
    (folder / "fit_checks.txt").write_text("".join(f"{k} = {v:.6g}\n" for k, v in checks.items())
                                           + "".join(f"poor_{k} = {v.value:.6g}\n" for k, v in poor.items()))
    return Characterisation(params, checks, cpu, path, poor)


def clock_path_check(env):
    """The split clock path (clock_path, the decks of the characterisation) against the whole lane's clock
    path with the cell in place stepped through its codes (benches/blocks/clock_path_full.cir, run once by
    hand at each corner: docs/notes/ci-time-characterise.md). Returns {name: (split, full, split - full)}
    for each delay (s) and the dead codes as text; fails when the two disagree on the dead codes."""
    _, text = spice.run_fragment(env, "clock_path_full", folder="check_clock_path_full")
    full, _ = clock_path_params(parse_clock_path(text))
    split, _ = clock_path(env)
    if full["dly_dead_codes"] != split["dly_dead_codes"]:
        raise FitError(f"dead codes: {split['dly_dead_codes']} split, {full['dly_dead_codes']} with the cell in place")
    out = {"dly_dead_codes": (" ".join(map(str, split["dly_dead_codes"])) or DLY_NONE,) * 2 + ("",)}
    for key in ("clk_ckd_delay_s", "clk_ckdb_delay_s"):
        out[key] = (split[key], full[key], split[key] - full[key])
    for key in ("dly_delay_s", "dlyb_delay_s"):
        for k, (a, b) in enumerate(zip(split[key], full[key])):
            if k not in split["dly_dead_codes"]:
                out[f"{key}_code{k}"] = (a, b, a - b)
    return out


def main(argv=None):
    """Run alone (under signoff, like the bench script): print the parameters and the checks. With
    --check-clock-path: the split clock path against clock_path_full.cir instead (clock_path_check)."""
    argv = sys.argv[1:] if argv is None else argv
    if argv == ["--check-clock-path"]:
        try:
            rows = clock_path_check(spice.environment())
        except (spice.BenchError, meas.MeasureError) as error:
            print(f"characterise: {error}", file=sys.stderr)
            return 1
        for key, (a, b, d) in rows.items():
            if isinstance(a, str):
                print(f"{key}: split {a}, in place {b}")
            else:
                print(f"{key}: split {a * 1e12:.2f} ps, in place {b * 1e12:.2f} ps, split - in place {d * 1e12:+.2f} ps")
        return 0
    if argv:
        print(f"characterise: unknown arguments {argv} (none, or --check-clock-path)", file=sys.stderr)
        return 2
    try:
        fit = characterise(spice.environment())
    except (spice.BenchError, meas.MeasureError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    for key, value in fit.params.items():
        if isinstance(value, (int, float)):
            print(f"fit_{key} = {value:.6g}")
    for key, value in fit.checks.items():
        print(f"char_{key} = {value:.6g}")
    for key, found in fit.poor.items():
        print(f"fit_poor_{key} = {found.value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
