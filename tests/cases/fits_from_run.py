#!/usr/bin/env python3
"""Copies the fitted model parameter files of a CI sign-off run into tests/cases/ for the logic bench
(tb/run_logic.py: the cases fit_tt, fit_ss and fit_ff, and the sources of the margin cases'
perturbed copies, tests/cases/perturbed_make_cases.py), each below a header that says from which run
and by what. The run is a `.ci/run` of the project (signoff run signoff/jiroa.toml): its blocks bench
fitted each corner's file (benches/characterise.py) into build/signoff/jiroa/spec/blocks/<corner>/model/
params.txt.

    python3 tests/cases/fits_from_run.py RUN_ROOT LABEL      e.g. /path/to/clone "run R (commit e7b5281)"

RUN_ROOT is the clone that CI ran in; LABEL names the run in the headers (the run's name in
docs/notes/ci-time-minutes.md and the commit it ran). A missing or unreadable file fails and nothing
is written.
"""
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent / "benches"))
import characterise  # noqa: E402  (the parameter file's reader: a copy must read back)

CORNERS = ("tt", "ss", "ff")
USES = {
    "tt": "case fit_tt, and the source of tt_dly_x1p15 and tt_clk_p220ps",
    "ss": "case fit_ss, and the source of ss_dly_x0p9",
    "ff": "case fit_ff, and the source of ff_clk_m80ps",
}


def header(corner, label):
    return [
        f"# GENERATED FILE by tests/cases/fits_from_run.py, copied unchanged below this header for the logic bench",
        f"# (tb/run_logic.py: {USES[corner]}): the model parameter file that benches/characterise.py fitted",
        f"# at corner {corner} in the blocks bench of the CI sign-off run {label} (.ci/run, signoff run",
        f"# signoff/jiroa.toml; from the schematics with the extracted front end; its",
        f"# build/signoff/jiroa/spec/blocks/{corner}/model/params.txt). Regenerate from such a run; do not edit by hand.",
    ]


def copy_all(run_root, label, folder=HERE):
    texts = {}
    for corner in CORNERS:
        src = Path(run_root) / "build" / "signoff" / "jiroa" / "spec" / "blocks" / corner / "model" / "params.txt"
        if not src.is_file():
            raise SystemExit(f"fits_from_run: {src}: no such file")
        text = src.read_text()
        characterise.read_params(text)          # a garbled file fails here, before anything is written
        texts[corner] = "\n".join(header(corner, label)) + "\n" + text
    out = []
    for corner, text in texts.items():
        path = Path(folder) / f"model_params_{corner}_fit.txt"
        path.write_text(text)
        out.append(path)
    return out


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    for p in copy_all(sys.argv[1], sys.argv[2]):
        print(p)
