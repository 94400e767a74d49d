#!/usr/bin/env python3
"""Writes the perturbed parameter files of the logic bench's margin cases (tb/run_logic.py,
MARGIN_CASES) beside it: copies of the corners' fitted files with the delay cell's delay per code
scaled or the clock path's delay moved (benches/perturb.py, whose header each copy carries). The
changes are this bench's own choice, not the specification's row (whose 0.8, 1.25, -150 ps and
+150 ps the blocks bench runs): a loop judged on sets it was never tuned on.
    python3 tests/cases/perturbed_make_cases.py
tests/test_logic_margin.py checks that the committed copies are what this writes.
"""
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent / "benches"))
import perturb  # noqa: E402

# the copy, its source (a fitted file of tests/cases/), the delay cell's scale, the clock path's shift (s)
COPIES = [
    ("model_params_ss_fit_dly_x0p9.txt", "model_params_ss_fit.txt", 0.9, 0.0),
    ("model_params_tt_fit_dly_x1p15.txt", "model_params_tt_fit.txt", 1.15, 0.0),
    ("model_params_ff_fit_clk_m80ps.txt", "model_params_ff_fit.txt", 1.0, -80e-12),
    ("model_params_tt_fit_clk_p220ps.txt", "model_params_tt_fit.txt", 1.0, 220e-12),
]


def write_all(folder=HERE):
    """Write every copy of COPIES into FOLDER (from the sources beside this file); returns the paths."""
    return [perturb.write_perturbed(HERE / src, Path(folder) / name, scale, shift, label=f"tests/cases/{src}",
                                    generator="tests/cases/perturbed_make_cases.py (benches/perturb.py)")
            for name, src, scale, shift in COPIES]


if __name__ == "__main__":
    write_all()
