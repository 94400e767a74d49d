#!/usr/bin/env python3
"""How long a receive path the deskew tolerates: the logic trained on the model with every bit's receive
path made longer by D whole UI (the case file's rx_delay_ui, model/README.md), D = 0, STEP, ... MAX, noise
and jitter off, and each run's trained delay codes against those of D = 0. `make logic-rx-scan`; not in CI.

    python3 tb/rx_delay_scan.py [--params FILE] [--max 128] [--step 4] [--jobs 2] [--out DIR]

Each run is build/tb/jiroa_tb (built by `make tb`) on PARAMS (default tests/cases/model_params_tt.txt) with
the nominal case's offsets and skews (tests/cases/logic_nominal.case), `+check=nominal`, no mission test.
With no noise the model's decisions depend on the sampling instants alone, so every difference from D = 0
comes from what the logic judged: a delay code whose judged words begin with decisions of the code before
(the settle, DSK_SETTLE + 1 word clocks, shorter than the receive path) reads an early edge a code late, and
code 0 judged before the training pattern has crossed the loop (the first wait, rtl/README.md) fails on
decisions from before the pattern. Prints a line a run (D, the bits whose code moved, the largest move in
codes, the checks failed) and then

    rx_scan_unchanged_ui = D       the largest D up to which every run trained every bit to D = 0's code
    rx_scan_max_move_codes = N     the largest move of any bit over the whole scan

A run that fails to start, writes no report or does not train stops the scan with a message (exit 2).
Each run writes its case file, log and report in OUT (default rx_scan in the build tree's work folder).
"""
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))
import run_logic  # noqa: E402  (read_report, BenchError, NB)

NOMINAL = ROOT / "tests/cases/logic_nominal.case"


def case_text(d):
    """The scan's case file at D UI: the nominal case's lines, every bit's receive path D UI longer, and
    no noise or jitter."""
    lines = [l for l in NOMINAL.read_text().splitlines() if l.strip() and not l.lstrip().startswith("#")]
    return ("# rx_delay_scan.py: logic_nominal.case with every bit's receive path longer, noise and jitter off\n"
            + "\n".join(lines) + f"\nrx_delay_ui = {d}\nnoise_rms_v = 0\njitter_rms_s = 0\n")


def moves(base, codes):
    """(bits whose code differs from BASE's, the largest difference in codes) of two equal-length lists of
    trained delay codes; lists of other lengths, or codes outside 0..31, raise ValueError."""
    if len(base) != len(codes) or not base:
        raise ValueError(f"{len(base)} and {len(codes)} codes: not one a bit of both runs")
    if any(not 0 <= c <= 31 for c in list(base) + list(codes)):
        raise ValueError("a delay code outside 0..31")
    diff = [abs(a - b) for a, b in zip(base, codes)]
    return sum(1 for x in diff if x), max(diff)


def unchanged_up_to(rows):
    """The largest D of ROWS (D, bits moved) up to which no run moved a bit (the runs in order of D from
    0); None when D = 0 is not the first row or the first row moved."""
    last = None
    for d, moved in rows:
        if last is None and d != 0:
            return None
        if moved:
            break
        last = d
    return last


def one_run(tb, params, out, d):
    case = out / f"rx_{d}.case"
    case.write_text(case_text(d))
    report = out / f"rx_{d}.report"
    if report.exists():
        report.unlink()
    cmd = [str(tb), f"+params={params}", f"+case={case}", "+check=nominal", "+bit=-1", "+seed=1",
           "+mission_bits=0", "+prbs7_bits=0", f"+report={report}"]
    rc, text = run_logic.run(cmd, out / f"rx_{d}.log")
    if rc != 0:
        raise run_logic.BenchError(f"D = {d}: jiroa_tb exited {rc}; see {out / f'rx_{d}.log'}")
    r = run_logic.read_report(report)
    if r["trained"] != 1:
        raise run_logic.BenchError(f"D = {d}: the logic did not train")
    failed = [line.split()[1].rstrip(":") for line in text.splitlines()
              if line.startswith("check ") and ": FAIL" in line]
    return [r[f"bit{k}_dly"] for k in range(run_logic.NB)], failed


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--params", default="tests/cases/model_params_tt.txt")
    ap.add_argument("--max", type=int, default=128)
    ap.add_argument("--step", type=int, default=4)
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--out", default=str(ROOT / "build" / "work" / "rx_scan"))
    a = ap.parse_args(argv)
    if a.step < 1 or not 0 <= a.max <= 128:
        print("rx_delay_scan: --step must be at least 1 and --max 0..128 (the model's rx_delay_ui)", file=sys.stderr)
        return 2
    tb = ROOT / "build/tb/jiroa_tb"
    if not tb.is_file():
        print(f"rx_delay_scan: {tb} is not built (make tb)", file=sys.stderr)
        return 2
    out = Path(a.out)
    out.mkdir(parents=True, exist_ok=True)
    ds = list(range(0, a.max + 1, a.step))
    try:
        with ThreadPoolExecutor(max_workers=max(1, a.jobs)) as pool:
            runs = dict(zip(ds, pool.map(lambda d: one_run(tb, ROOT / a.params, out, d), ds)))
        base = runs[0][0]
        rows, worst = [], 0
        for d in ds:
            codes, failed = runs[d]
            n, m = moves(base, codes)
            rows.append((d, n))
            worst = max(worst, m)
            print(f"D = {d:3d} UI: {n:2d} bits moved, largest {m} codes; codes {' '.join(map(str, codes))}; "
                  f"checks failed: {', '.join(failed) or 'none'}")
    except (run_logic.BenchError, ValueError) as e:
        print(f"rx_delay_scan: {e}", file=sys.stderr)
        return 2
    print(f"rx_scan_unchanged_ui = {unchanged_up_to(rows)}")
    print(f"rx_scan_max_move_codes = {worst}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
