#!/usr/bin/env python3
"""Perturbed copies of a model parameter file (docs/interfaces.md): the delay cell's delay per code
scaled, or the clock path's delay moved, everything else unchanged.

    python3 benches/perturb.py SOURCE OUT --dly-scale 0.8
    python3 benches/perturb.py SOURCE OUT --clk-shift-s -150e-12

What the keys are, as the model uses them (model/src/blocks.hpp, ClockPath and DelayCell; model/src/bus.cpp,
Bus::sample_time; fitted by benches/characterise.py, clock_params):

  dly_delay_s, dlyb_delay_s      the delay cell's delay beyond code 0 of CKD (even slicer) and CKDB (odd
                                 slicer), one entry a code (code 0 holds 0; a dead code of dly_dead_codes
                                 holds -1, no delay): the delay per code. A scale multiplies every live
                                 entry; a dead code's -1 stays -1.
  clk_ckd_delay_s, clk_ckdb_delay_s   the clock path's delay from the forwarded clock's pad crossing to
                                 CKD and CKDB at code 0 (the pad-to-trunk path plus the cell at code 0).
                                 A shift adds the same amount to both.

The copy keeps every other line of the source byte for byte (its own comments too) and starts with a
header saying that it is a generated file, of which source and by which change. The source is read by
the project's reader (characterise.read_params): a missing, repeated, unknown or garbled key, or a dead
code whose entries do not hold -1, fails (PerturbError) and no copy is written.
"""
import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import characterise  # noqa: E402  (the parameter file's reader and its rules)
from spice import BenchError  # noqa: E402

DLY_KEYS = ("dly_delay_s", "dlyb_delay_s")
CLK_KEYS = ("clk_ckd_delay_s", "clk_ckdb_delay_s")

# The specification's perturbed sets (signoff/jiroa.limits.toml, timing_margin_perturbed): name, the
# delay cell's scale, the clock path's shift. The corner's fit itself is the set "fit" (no change).
ROW_SETS = (
    ("dly_x0p8", 0.8, 0.0),
    ("dly_x1p25", 1.25, 0.0),
    ("clk_m150ps", 1.0, -150e-12),
    ("clk_p150ps", 1.0, 150e-12),
)

# The blocks bench's own perturbed sets (no row reads their margins: timing_margin_loss_<set>_ui is
# printed for each, and a set that leaves more than the figure's aim behind is a listed miss, said on
# stderr): the delay per code over x0.7..x1.4 and the clock path at -300 and +300 ps. The model's eye
# repeats every UI (500 ps), so -300 and +300 ps sample as +200 and -200 ps do.
OWN_SETS = (
    ("dly_x0p7", 0.7, 0.0),
    ("dly_x0p9", 0.9, 0.0),
    ("dly_x1p1", 1.1, 0.0),
    ("dly_x1p4", 1.4, 0.0),
    ("clk_m300ps", 1.0, -300e-12),
    ("clk_p300ps", 1.0, 300e-12),
)


class PerturbError(BenchError):
    """A parameter file that cannot be perturbed (missing or garbled), or a change that is not one."""


def _value_line(key, values):
    return f"{key} = " + " ".join(f"{v:.10g}" for v in values)


def perturb_text(text, dly_scale=1.0, clk_shift_s=0.0, source="(text)", generator="benches/perturb.py"):
    """The text of a perturbed copy of the parameter file TEXT: every live entry of dly_delay_s and
    dlyb_delay_s times DLY_SCALE (the dead codes' -1 kept), clk_ckd_delay_s and clk_ckdb_delay_s plus
    CLK_SHIFT_S; a generated-file header naming SOURCE and the change. The scale must be positive and
    finite, the shift finite. GENERATOR names the script that writes the copy, in the header."""
    if not (isinstance(dly_scale, (int, float)) and math.isfinite(dly_scale) and dly_scale > 0):
        raise PerturbError(f"a delay scale must be a positive finite number, not {dly_scale!r}")
    if not (isinstance(clk_shift_s, (int, float)) and math.isfinite(clk_shift_s)):
        raise PerturbError(f"a clock shift must be a finite number, not {clk_shift_s!r}")
    try:
        params = characterise.read_params(text)
        characterise.check_dead_fill(params)
    except characterise.FitError as error:
        raise PerturbError(f"{source}: {error}") from None
    dead = set(params["dly_dead_codes"])
    new = {}
    for key in DLY_KEYS:
        new[key] = [v if k in dead else v * dly_scale for k, v in enumerate(params[key])]
    for key in CLK_KEYS:
        new[key] = [params[key] + clk_shift_s]
    header = [
        f"# GENERATED FILE by {generator}: a perturbed copy of the model parameter file {source}.",
        f"# Changed: every live entry of dly_delay_s and dlyb_delay_s x {dly_scale:g} (the dead codes' -1 kept);",
        f"# clk_ckd_delay_s and clk_ckdb_delay_s {clk_shift_s * 1e12:+g} ps. Every other line is the source's",
        "# (its own comments below describe the source, not this copy). Regenerate; do not edit by hand.",
    ]
    out, seen = [], set()
    for raw in text.splitlines():
        match = re.match(r"\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=", raw.split("#", 1)[0])
        key = match.group(1) if match else None
        if key in new:
            if key in seen:        # read_params refuses a repeated key; never write one twice
                raise PerturbError(f"{source}: {key} is repeated")
            seen.add(key)
            out.append(_value_line(key, new[key]))
        else:
            out.append(raw)
    if seen != set(new):
        raise PerturbError(f"{source}: no line for {sorted(set(new) - seen)}")
    copy = "\n".join(header + out) + "\n"
    # the copy must read back with the changed values (the reader's own rules, dead codes included)
    try:
        back = characterise.read_params(copy)
        characterise.check_dead_fill(back)
    except characterise.FitError as error:
        raise PerturbError(f"the perturbed copy of {source} does not read back: {error}") from None
    return copy


def write_perturbed(source, out, dly_scale=1.0, clk_shift_s=0.0, label=None, generator="benches/perturb.py"):
    """Write the perturbed copy of the parameter file SOURCE to OUT (perturb_text; its header names
    LABEL, else SOURCE's path, and GENERATOR); returns OUT."""
    source, out = Path(source), Path(out)
    if not source.is_file():
        raise PerturbError(f"{source}: no parameter file")
    copy = perturb_text(source.read_text(), dly_scale, clk_shift_s, source=label or str(source), generator=generator)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(copy)
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("source")
    ap.add_argument("out")
    ap.add_argument("--dly-scale", type=float, default=1.0)
    ap.add_argument("--clk-shift-s", type=float, default=0.0)
    a = ap.parse_args(argv)
    try:
        write_perturbed(a.source, a.out, a.dly_scale, a.clk_shift_s)
    except PerturbError as error:
        print(f"perturb: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
