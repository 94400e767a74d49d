#!/usr/bin/env python3
"""Resample the trim table (slc_trim_v) of model parameter files written for the 5-bit slicer trim
(31 signed indices -15..+15) onto the 7-bit trim's 127 indices -63..+63, in place.

The value at the new index s is the old table linearly interpolated at s x 15/63: the same reach at
both ends (the end codes keep their trip points) and steps 63/15 times finer. So a test case that put a
bit's offset beyond the old reach (a range case) stays beyond it. The file gains a header line saying
so. A file whose table is not 31 values, or that was resampled already, is refused.

    python3 tests/cases/resample_trim.py FILE...
"""
import sys

OLD_M, NEW_M = 15, 63
MARK = "# slc_trim_v RESAMPLED by tests/cases/resample_trim.py"


def resample(values):
    if len(values) != 2 * OLD_M + 1:
        raise ValueError(f"slc_trim_v has {len(values)} values, not {2 * OLD_M + 1}")
    out = []
    for s in range(-NEW_M, NEW_M + 1):
        x = s * OLD_M / NEW_M + OLD_M          # position in the old table
        i = min(int(x), 2 * OLD_M - 1)
        f = x - i
        out.append(values[i] * (1 - f) + values[i + 1] * f)
    return out


def convert(text):
    if MARK in text:
        raise ValueError("already resampled")
    lines = text.split("\n")
    hits = [k for k, line in enumerate(lines) if line.split("=")[0].strip() == "slc_trim_v"]
    if len(hits) != 1:
        raise ValueError(f"{len(hits)} slc_trim_v lines, not one")
    k = hits[0]
    key, rest = lines[k].split("=", 1)
    body, _, comment = rest.partition("#")
    new = resample([float(v) for v in body.split()])
    lines[k] = f"{key}= " + " ".join(f"{v:.10g}" for v in new) + (f"  #{comment}" if comment else "")
    head = (f"{MARK} from the 5-bit trim's 31 values onto the 7-bit trim's 127\n"
            "# indices (linear in the index, the same reach at both ends), until the file is regenerated from a\n"
            "# run of the 7-bit slicer.")
    return head + "\n" + "\n".join(lines)


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit(__doc__)
    for name in sys.argv[1:]:
        with open(name) as f:
            text = f.read()
        with open(name, "w") as f:
            f.write(convert(text))
