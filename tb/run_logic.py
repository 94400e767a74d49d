#!/usr/bin/env python3
"""The logic bench: every case of the Verilator bench (jiroa_ctrl around the C++ model by DPI) and
the Icarus reset test, with the figures of the `logic` rows.

    python3 tb/run_logic.py [--out DIR] [--no-build] [--mission-bits N]

Builds the benches (`make tb`, which builds the model first) unless --no-build, runs each case of
CASES with its case file (tests/cases/) on the hand-written parameter file
tests/cases/model_params_tt.txt (the case dead_codes on tests/cases/model_params_tt_dead.txt, the
cases fit_ss and fit_ff on the fitted files of those corners copied into tests/cases/; every bit
trained on a dead delay code counts as a failure), reads each report (tb/README.md lists the keys),
runs the Icarus unit benches of the blocks (UNITS) and the reset test, and prints one
`name = value` line a figure, the last ones:

    failures = N                 failed checks over every case (a reset test with an unknown output
                                 counts as one)
    cases = N                    cases run: the model cases, the unit benches and the reset test
    range_flag_cases = N         range cases (calibration out of trim range) where the bench saw the
                                 flag of the out-of-range slicer raised and no other flag
    reset_unknown_outputs = N    output bits of jiroa_ctrl that were x or z at one byte clock of the
                                 reset test (a reset test whose bring-up did not reach MISSION counts
                                 as one failure)

and before them check_misses (the failed checks listed in CHECK_MISSES, not in failures), margin_cases
and margin_misses (MARGIN_CASES: the margin at BER 1e-12 from each case's trained instant to the nearer
wall of its bathtubs; a case below MARGIN_MIN_UI is a failure unless listed in MARGIN_MISSES, then a
miss). The names of the misses go to stderr. No row reads the miss counts: they are printed so that no
miss passes silently.

It exits non-zero (and prints no figure) when a bench cannot be built or run, or a report or one of
its lines is missing or garbled: never a silent zero. Output goes to --out, else $SIGNOFF_DIR, else
logic/run in the build tree's work folder (build, then work).
"""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import cost  # noqa: E402  (this run's wall and CPU time, for CI's table)
import jiroa_bench  # noqa: E402  (the blocks bench's bathtubs of a trained set, bathtub_set)
import meas  # noqa: E402
PARAMS = "tests/cases/model_params_tt.txt"
PARAMS_DEAD = "tests/cases/model_params_tt_dead.txt"    # the same with delay codes 10..14 dead
PARAMS_SS = "tests/cases/model_params_ss_fit.txt"      # the fit of the blocks bench at ss (no dead code)
PARAMS_FF = "tests/cases/model_params_ff_fit.txt"      # the fit of the blocks bench at ff
PARAMS_TT_FIT = "tests/cases/model_params_tt_fit.txt"  # the fit of the blocks bench at tt
NOMINAL_CASE = "tests/cases/logic_nominal.case"
RX_LATE_CASE = "tests/cases/logic_rx_late.case"   # every bit's receive path 8 + 2 (k mod 4) UI longer
NB = 16

# name, check of jiroa_tb (+check), case file or None, target bit (+bit), is a range case, parameter file
CASES = [
    ("uniform", "nominal", None, -1, False, PARAMS),
    ("nominal", "nominal", NOMINAL_CASE, -1, False, PARAMS),
    ("range_e", "range_e", "tests/cases/logic_range_e.case", 5, True, PARAMS),
    ("range_o", "range_o", "tests/cases/logic_range_o.case", 10, True, PARAMS),
    ("line_dead", "line_dead", "tests/cases/logic_line_dead.case", 3, False, PARAMS),
    ("clock_dead", "clock_dead", "tests/cases/logic_clock_dead.case", -1, False, PARAMS),
    ("deskew", "deskew", "tests/cases/logic_deskew.case", 7, False, PARAMS),
    ("no_bit", "no_bit", "tests/cases/logic_no_bit.case", -1, False, PARAMS),
    ("to_offset", "to_offset", NOMINAL_CASE, -1, False, PARAMS),
    ("to_deskew", "to_deskew", NOMINAL_CASE, -1, False, PARAMS),
    ("to_align", "to_align", NOMINAL_CASE, -1, False, PARAMS),
    ("to_lock7", "to_lock7", NOMINAL_CASE, -1, False, PARAMS),
    ("to_lock31", "to_lock31", NOMINAL_CASE, -1, False, PARAMS),
    ("restart", "restart", "tests/cases/logic_restart.case", 7, False, PARAMS),
    ("regs", "regs", NOMINAL_CASE, -1, False, PARAMS),
    ("dead_codes", "dead_codes", None, -1, False, PARAMS_DEAD),
    # another corner's fit: trained, flags, user words and mission tests; the delay codes not held to
    # the model's best: no bit shows two edges one UI apart there, so the deskew places the eye with
    # its assumed codes per UI (docs/notes/logic-deskew-ui-measure.md)
    ("fit_ff", "dead_codes", NOMINAL_CASE, -1, False, PARAMS_FF),
    ("fit_ss", "dead_codes", NOMINAL_CASE, -1, False, PARAMS_SS),
    # the older ss fit (commit 2a4240d), whose dead codes 30 and 31 end the passing run
    ("fit_ss_dead", "dead_codes", NOMINAL_CASE, -1, False, "tests/cases/model_params_ss_fit_2a4240d.txt"),
    # the margin cases (MARGIN_CASES): the tt fit, and perturbed copies of the fits
    # (tests/cases/perturbed_make_cases.py), checked as the other fits
    ("fit_tt", "dead_codes", NOMINAL_CASE, -1, False, PARAMS_TT_FIT),
    ("ss_dly_x0p9", "dead_codes", NOMINAL_CASE, -1, False, "tests/cases/model_params_ss_fit_dly_x0p9.txt"),
    ("tt_dly_x1p15", "dead_codes", NOMINAL_CASE, -1, False, "tests/cases/model_params_tt_fit_dly_x1p15.txt"),
    ("ff_clk_m80ps", "dead_codes", NOMINAL_CASE, -1, False, "tests/cases/model_params_ff_fit_clk_m80ps.txt"),
    ("tt_clk_p220ps", "dead_codes", NOMINAL_CASE, -1, False, "tests/cases/model_params_tt_fit_clk_p220ps.txt"),
    # the receive path made longer on every bit (one byte clock more, each of the deserialiser's four byte
    # boundaries on four bits each, logic_rx_late.case): every delay code judged on the running pattern. On
    # the hand-written file and the tt and ff fits the delay codes are held to the model's best (nominal); on
    # the ss fit as the ss fit itself (dead_codes: its codes sit up to two codes from the model's best, the
    # code-to-time map of docs/notes/deskew-loss-code-to-time.md), and the three fits are margin cases
    ("rx_late", "nominal", RX_LATE_CASE, -1, False, PARAMS),
    ("fit_tt_rx_late", "nominal", RX_LATE_CASE, -1, False, PARAMS_TT_FIT),
    ("fit_ss_rx_late", "dead_codes", RX_LATE_CASE, -1, False, PARAMS_SS),
    ("fit_ff_rx_late", "nominal", RX_LATE_CASE, -1, False, PARAMS_FF),
]

# The sequencer's cases: aborts in OFFSET and in DESKEW (then a new start, checked as nominal); the
# nominal case with the bring-up started one word clock later (the trim check within the search's
# resolution, whatever noise the offset search meets); from Verilator's random initial state (the
# bench is built with --x-assign unique --x-initial unique), the nominal case at seeds 1, 2 and 3 with
# the reset state checked first (+reset_words), and the reset state alone at seeds 4..11 (cheap: no
# bring-up). A register left out of reset is caught only at a seed that gives it a harmful value:
# the deskew's state register left out of reset (a scratch copy, tb/README.md) was caught at seeds
# 4, 5 and 6 of the 11, the Icarus reset test catching it at every run. Rows of CASES' shape;
# SEQ_ARGS holds their extra arguments of jiroa_tb.
SEQ_CASES = [
    ("abort_offset", "abort_offset", NOMINAL_CASE, -1, False, PARAMS),
    ("abort_deskew", "abort_deskew", NOMINAL_CASE, -1, False, PARAMS),
    ("nominal_late", "nominal", NOMINAL_CASE, -1, False, PARAMS),
    ("nominal_rr1", "nominal", NOMINAL_CASE, -1, False, PARAMS),
    ("nominal_rr2", "nominal", NOMINAL_CASE, -1, False, PARAMS),
    ("nominal_rr3", "nominal", NOMINAL_CASE, -1, False, PARAMS),
] + [(f"reset_rr{s}", "reset_state", NOMINAL_CASE, -1, False, PARAMS) for s in range(4, 12)]
RESET_WORDS = 512   # word clocks of the reset state checked after the release (+reset_words)
SEQ_ARGS = {
    "nominal_late": ["+start_delay=1"],
    **{f"{kind}_rr{s}": ["+verilator+rand+reset+2", f"+verilator+seed+{s}", f"+reset_words={RESET_WORDS}"]
       for kind, seeds in (("nominal", (1, 2, 3)), ("reset", range(4, 12))) for s in seeds},
}
CASES += SEQ_CASES

# The margin cases: after its run, each of these cases of CASES has the bathtubs of its 16 bits at the
# codes it trained (the blocks bench's bathtub_set: its parameter file and case file, 2 ps rms jitter and
# 1 mV rms noise, BER 1e-12, the phase swept) and its margin, from the trained instant to the nearer wall,
# the worst bit and slicer; a case fails below MARGIN_MIN_UI, or when it did not train, trained a bit with
# a flag or an instant outside its window. A case that fails and is listed in MARGIN_MISSES is a listed
# miss: counted in margin_misses (its names on stderr), not in failures; one not listed is a failure.
MARGIN_CASES = ["fit_tt", "fit_ss", "fit_ff", "ss_dly_x0p9", "tt_dly_x1p15", "ff_clk_m80ps", "tt_clk_p220ps",
                "fit_tt_rx_late", "fit_ss_rx_late", "fit_ff_rx_late"]
MARGIN_MIN_UI = 0.3
MARGIN_MISSES = {}     # case: its note; none: every margin case passes on these sources (tb/README.md)

# the Icarus unit benches of the blocks (tb/unit_NAME_tb.sv, built by make tb)
UNITS = ["prbs", "deskew", "offset", "gearbox"]

REPORT_INT_KEYS = (["trained_word_clocks", "mission_bits_per_bit", "errors_total", "checks", "failures",
                    "prbs7_bits_per_bit", "prbs7_errors_total", "trained", "user_words_per_bit",
                    "user_errors_total", "fail_code", "part"]
                   + [f"bit{k}_{f}" for k in range(NB) for f in ("trim_e", "trim_o", "dly", "flags")])
REPORT_FLOAT_KEYS = ["cpu_s"]


class BenchError(Exception):
    """A bench could not be built or run, or its output is incomplete."""


def read_report(path):
    """Read a jiroa_tb report: `name = value` lines, `#` comments. Returns a dict of the integer and
    float keys above (and the rest as text); a missing file, a missing or repeated key, or a value
    that is not a number raises BenchError."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no report")
    values = {}
    for n, line in enumerate(path.read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        if "=" not in line:
            raise BenchError(f"{path}:{n}: not a 'name = value' line: {line!r}")
        key, val = (s.strip() for s in line.split("=", 1))
        if not key or key in values:
            raise BenchError(f"{path}:{n}: empty or repeated key {key!r}")
        values[key] = val
    out = dict(values)
    for key in REPORT_INT_KEYS:
        if key not in values:
            raise BenchError(f"{path}: line {key} missing")
        if not re.fullmatch(r"-?\d+", values[key]):
            raise BenchError(f"{path}: {key} = {values[key]!r} is not an integer")
        out[key] = int(values[key])
    for key in REPORT_FLOAT_KEYS:
        if key not in values:
            raise BenchError(f"{path}: line {key} missing")
        try:
            out[key] = float(values[key])
        except ValueError:
            raise BenchError(f"{path}: {key} = {values[key]!r} is not a number") from None
    if out["checks"] <= 0:
        raise BenchError(f"{path}: no check was made")
    if not 0 <= out["failures"] <= out["checks"]:
        raise BenchError(f"{path}: failures = {out['failures']} out of checks = {out['checks']}")
    return out


def dead_codes(params):
    """The dead delay codes of a parameter file (its `dly_dead_codes` line, docs/interfaces.md): a set,
    empty for `none`; a file without the line, or with anything else on it, raises BenchError."""
    lines = re.findall(r"(?m)^dly_dead_codes\s*=\s*([^#\n]*)", Path(params).read_text())
    if len(lines) != 1:
        raise BenchError(f"{params}: {len(lines)} lines dly_dead_codes (one expected)")
    words = lines[0].split()
    if words == ["none"]:
        return set()
    if not words or not all(re.fullmatch(r"\d+", w) for w in words):
        raise BenchError(f"{params}: dly_dead_codes = {lines[0].strip()!r} is neither none nor codes")
    return {int(w) for w in words}


# Listed check misses: (case, check) pairs known to fail on these sources, each with its note; such a
# FAIL is counted in check_misses (its names on stderr), not in failures. Any other FAIL is a failure.
CHECK_MISSES = {
    # none on these sources: fit_ss and ss_dly_x0p9's bit7_trim_e, listed while the trim check allowed one
    # index, pass the check within the offset search's resolution (docs/notes/logic-offset-fit-ss-trim.md)
}


def listed_check_misses(name, text, listed=None):
    """The checks of case NAME that failed in its output TEXT (`check C: FAIL` lines) and are listed in
    LISTED (CHECK_MISSES): a list of check names."""
    listed = CHECK_MISSES if listed is None else listed
    failed = re.findall(r"^check (\S+): FAIL", text, re.M)
    return [c for c in failed if (name, c) in listed]


def margin_of(out, name, params, case_file):
    """The margin case NAME from its report in OUT (NAME.report): the bathtubs of its 16 bits at its
    trained codes (jiroa_bench.bathtub_set on PARAMS and CASE_FILE, files in OUT/NAME_bathtub) and
    (margin, bit, slicer, code) of the worst bit and slicer, or (None, reason) when it has none (not
    trained, a flag, an instant outside its window). A missing or garbled report or bathtub, or a tool
    that fails, raises BenchError."""
    try:
        report = jiroa_bench.read_report(Path(out) / f"{name}.report")
        if jiroa_bench.report_number(report, "trained") != 1:
            return None, "did not train"
        bt = jiroa_bench.bathtub_set({"SIGNOFF_DIR": str(out)}, ROOT / params, report, name=f"{name}_bathtub",
                                     case=ROOT / case_file, voltage=False)
    except (jiroa_bench.BenchError, meas.MeasureError) as e:
        raise BenchError(f"case {name}: margin: {e}") from None
    if bt.codes is None:
        return None, "flags on " + ", ".join(f"bit {b} ({f})" for b, f in bt.flagged.items() if f)
    (bit, slicer), worst = bt.worst()
    if not worst.inside:
        return None, "instant outside its window at 1e-12: " + ", ".join(f"bit {b} {s}" for b, s in bt.outside())
    return worst.margin, bit, jiroa_bench.SLICERS.index(slicer), bt.codes[bit]["dly"]


def margin_cases(out, cases=None, listed=None):
    """The margins of MARGIN_CASES (margin_of; CASES gives each one's files), each case's line on stdout;
    returns (failures, misses): the failed cases not in LISTED (MARGIN_MISSES) and the listed ones that
    failed. A listed case that passes is said on stderr (take it off the list)."""
    rows = {row[0]: row for row in CASES}
    failures, misses = 0, []
    listed = MARGIN_MISSES if listed is None else listed
    for name in (MARGIN_CASES if cases is None else cases):
        _, _, case_file, _, _, params = rows[name]
        got = margin_of(out, name, params, case_file)
        if got[0] is None:
            print(f"case {name}: margin not measured: {got[1]}")
        else:
            print(f"case {name}: margin = {got[0]:.3f} UI at bit {got[1]} slicer {got[2]} code {got[3]}")
        if got[0] is not None and got[0] >= MARGIN_MIN_UI:
            if name in listed:
                print(f"logic bench: case {name} is listed as a margin miss and passes now", file=sys.stderr)
            continue
        if name in listed:
            misses.append(name)
        else:
            print(f"case {name}: FAIL margin below {MARGIN_MIN_UI} UI (not a listed miss)")
            failures += 1
    if misses:
        print(f"logic bench: listed margin misses (below {MARGIN_MIN_UI} UI or not measured): {', '.join(misses)}",
              file=sys.stderr)
    return failures, misses


RESET_KEYS = ("reset_unknown_outputs", "reset_output_bits", "reset_samples", "reset_registers_read",
              "reset_unknown_registers", "reset_wrong_registers", "reset_wrong_pins", "reset_bringup_trained")


def parse_reset_output(text):
    """The reset test's figures from its output: a dict of RESET_KEYS; each line must be there once,
    with at least one output bit, one sample and one register read."""
    found = {}
    for key in RESET_KEYS:
        m = re.findall(rf"^{key} = (\d+)$", text, re.M)
        if len(m) != 1:
            raise BenchError(f"reset test: {len(m)} lines '{key} = N' in its output (one expected)")
        found[key] = int(m[0])
    if found["reset_output_bits"] <= 0 or found["reset_samples"] <= 0:
        raise BenchError("reset test: no output bit was tested")
    if found["reset_registers_read"] <= 0:
        raise BenchError("reset test: no register was read")
    if found["reset_bringup_trained"] not in (0, 1):
        raise BenchError(f"reset test: reset_bringup_trained = {found['reset_bringup_trained']}")
    return found


def parse_unit_output(text):
    """A unit bench's (checks, failures) from its output: one `unit_checks = N` and one
    `unit_failures = N` line, at least one check, and as many FAIL lines as failures."""
    found = {}
    for key in ("unit_checks", "unit_failures"):
        m = re.findall(rf"^{key} = (\d+)$", text, re.M)
        if len(m) != 1:
            raise BenchError(f"unit bench: {len(m)} lines '{key} = N' in its output (one expected)")
        found[key] = int(m[0])
    checks, fails = found["unit_checks"], found["unit_failures"]
    n_lines = len(re.findall(r"^check \S+: (PASS|FAIL)", text, re.M))
    n_fail = len(re.findall(r"^check \S+: FAIL", text, re.M))
    if checks <= 0 or n_lines != checks or n_fail != fails:
        raise BenchError(f"unit bench: {checks} checks and {fails} failures, but {n_lines} check lines "
                         f"and {n_fail} FAIL lines")
    return checks, fails


def check_passed(stdout, name):
    """True when the bench printed `check NAME: PASS` (once) and no FAIL of it."""
    return (len(re.findall(rf"^check {re.escape(name)}: PASS", stdout, re.M)) == 1
            and not re.search(rf"^check {re.escape(name)}: FAIL", stdout, re.M))


def range_flag_counted(stdout):
    """A range case counts in range_flag_cases when the bench printed both `range_flag_raised` (the
    out-of-range slicer's flag) and `range_flag_alone` (no other slicer's flag) as passed."""
    return check_passed(stdout, "range_flag_raised") and check_passed(stdout, "range_flag_alone")


def run(cmd, log):
    p = subprocess.run(cmd, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    Path(log).write_text(p.stdout)
    return p.returncode, p.stdout


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--out", default=os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "work" / "logic" / "run"))
    ap.add_argument("--no-build", action="store_true")
    ap.add_argument("--mission-bits", type=int, default=64000)
    a = ap.parse_args(argv)
    cost.start()
    out = Path(a.out)
    out.mkdir(parents=True, exist_ok=True)

    try:
        if not a.no_build:
            rc, text = run(["make", "-s", "tb"], out / "build.log")
            if rc != 0:
                print(text[-3000:])
                raise BenchError(f"make tb failed (exit {rc}); see {out / 'build.log'}")
        tb = ROOT / "build/tb/jiroa_tb"
        vvp = ROOT / "build/tb/reset_tb.vvp"
        for f in (tb, vvp):
            if not f.is_file():
                raise BenchError(f"{f} is not built (make tb)")

        failures = 0
        check_misses = []
        cases = 0
        range_flag_cases = 0
        figures = {}
        for name, check, case_file, bit, is_range, params in CASES:
            report = out / f"{name}.report"
            if report.exists():
                report.unlink()
            dead = dead_codes(ROOT / params)
            cmd = [str(tb), f"+params={params}", f"+check={check}", f"+bit={bit}", "+seed=1",
                   f"+mission_bits={a.mission_bits}", f"+report={report}"]
            if case_file:
                cmd.append(f"+case={case_file}")
            cmd += SEQ_ARGS.get(name, [])
            rc, text = run(cmd, out / f"{name}.log")
            if rc != 0:
                print(text[-3000:])
                raise BenchError(f"case {name}: jiroa_tb exited {rc}; see {out / (name + '.log')}")
            r = read_report(report)
            for line in text.splitlines():
                if line.startswith("check ") and ": FAIL" in line:
                    print(f"case {name}: {line}")
            n_fail_printed = len(re.findall(r"^check .*: FAIL", text, re.M))
            if n_fail_printed != r["failures"]:
                raise BenchError(f"case {name}: {n_fail_printed} FAIL lines but failures = {r['failures']}")
            listed = listed_check_misses(name, text)
            check_misses += [f"{name}:{c}" for c in listed]
            failures += r["failures"] - len(listed)
            # no bit may train on a dead delay code (its slicers never fire)
            on_dead = [k for k in range(NB) if r[f"bit{k}_dly"] in dead]
            if on_dead:
                print(f"case {name}: bits {on_dead} trained on dead delay codes {sorted(dead)}")
                failures += len(on_dead)
            cases += 1
            # a range case counts when the out-of-range slicer raised its flag and no other one did
            if is_range and range_flag_counted(text):
                range_flag_cases += 1
            print(f"case {name}: checks = {r['checks']}, failures = {r['failures']}, "
                  f"trained_word_clocks = {r['trained_word_clocks']}, cpu_s = {r['cpu_s']:.2f}")
            if name == "nominal":
                figures = r

        margin_failures, margin_misses = margin_cases(out)
        failures += margin_failures

        for unit in UNITS:
            uv = ROOT / f"build/tb/unit_{unit}_tb.vvp"
            if not uv.is_file():
                raise BenchError(f"{uv} is not built (make tb)")
            rc, text = run(["vvp", "-n", str(uv)], out / f"unit_{unit}.log")
            if rc != 0:
                print(text[-3000:])
                raise BenchError(f"unit bench {unit}: vvp exited {rc}")
            checks, fails = parse_unit_output(text)
            for line in text.splitlines():
                if line.startswith("check ") and ": FAIL" in line:
                    print(f"case unit_{unit}: {line}")
            failures += fails
            cases += 1
            print(f"case unit_{unit}: checks = {checks}, failures = {fails}")

        rc, text = run(["vvp", "-n", str(vvp)], out / "reset.log")
        if rc != 0:
            print(text[-3000:])
            raise BenchError(f"reset test: vvp exited {rc}")
        rs = parse_reset_output(text)
        unknown = rs["reset_unknown_outputs"]
        cases += 1
        if unknown:
            failures += 1
        if rs["reset_wrong_registers"] or rs["reset_wrong_pins"]:
            print(f"case reset: after a release {rs['reset_wrong_registers']} register reads off their reset "
                  f"values, {rs['reset_wrong_pins']} word clocks with a pin off its reset code")
            failures += 1
        if not rs["reset_bringup_trained"]:
            print("case reset: the short bring-up of the reset test did not reach MISSION")
            failures += 1
        print(f"case reset: {rs['reset_output_bits']} output bits tested at {rs['reset_samples']} byte clocks, "
              f"{unknown} unknown at most; {rs['reset_registers_read']} register reads, "
              f"{rs['reset_unknown_registers']} with an unknown bit; bring-up trained {rs['reset_bringup_trained']}")
    except BenchError as e:
        print(f"logic bench: {e}", file=sys.stderr)
        return 2

    print(f"nominal_trained_word_clocks = {figures['trained_word_clocks']}")
    print(f"nominal_prbs7_bits_per_bit = {figures['prbs7_bits_per_bit']}")
    print(f"nominal_prbs7_errors_total = {figures['prbs7_errors_total']}")
    print(f"nominal_mission_bits_per_bit = {figures['mission_bits_per_bit']}")
    print(f"nominal_errors_total = {figures['errors_total']}")
    if check_misses:
        print(f"logic bench: listed check misses (failed, not counted in failures): {', '.join(check_misses)}",
              file=sys.stderr)
    for case, check in CHECK_MISSES:
        if f"{case}:{check}" not in check_misses:
            print(f"logic bench: {case}:{check} is listed as a check miss and passes now", file=sys.stderr)
    print(f"check_misses = {len(check_misses)}")
    print(f"margin_cases = {len(MARGIN_CASES)}")
    print(f"margin_misses = {len(margin_misses)}")
    print(f"failures = {failures}")
    print(f"cases = {cases}")
    print(f"range_flag_cases = {range_flag_cases}")
    print(f"reset_unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
