"""Tests of the logic bench's own readers (tb/run_logic.py) and of the reset test's count of unknown
outputs (tb/reset_tb.sv, run by Icarus on a stand-in of jiroa_ctrl with known unknown outputs)."""
import importlib.util
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("run_logic", ROOT / "tb" / "run_logic.py")
run_logic = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(run_logic)


def write_report(path, drop=None, change=None, extra=""):
    vals = {k: "0" for k in run_logic.REPORT_INT_KEYS}
    vals.update({"checks": "57", "failures": "2", "errors_total": "13", "trained_word_clocks": "23269",
                 "bit4_dly": "12", "bit15_flags": "5", "cpu_s": "2.5", "case": "tests/cases/x.case"})
    if change:
        vals.update(change)
    if drop:
        del vals[drop]
    path.write_text("# a report\n" + "".join(f"{k} = {v}\n" for k, v in vals.items()) + extra)
    return path


def test_report_read(tmp_path):
    r = run_logic.read_report(write_report(tmp_path / "r.txt"))
    assert r["checks"] == 57 and r["failures"] == 2 and r["errors_total"] == 13
    assert r["trained_word_clocks"] == 23269 and r["bit4_dly"] == 12 and r["bit15_flags"] == 5
    assert r["cpu_s"] == pytest.approx(2.5)
    assert r["case"] == "tests/cases/x.case"


@pytest.mark.parametrize("key", ["failures", "checks", "errors_total", "bit7_trim_o", "bit0_flags", "cpu_s",
                                 "mission_bits_per_bit", "trained_word_clocks"])
def test_report_missing_line_fails(tmp_path, key):
    with pytest.raises(run_logic.BenchError, match=key):
        run_logic.read_report(write_report(tmp_path / "r.txt", drop=key))


@pytest.mark.parametrize("change", [{"failures": "x"}, {"bit3_dly": "1.5"}, {"cpu_s": "fast"},
                                    {"failures": "58"}, {"checks": "0"}, {"failures": "-1"}])
def test_report_garbled_fails(tmp_path, change):
    with pytest.raises(run_logic.BenchError):
        run_logic.read_report(write_report(tmp_path / "r.txt", change=change))


def test_report_repeated_or_bad_line_fails(tmp_path):
    with pytest.raises(run_logic.BenchError, match="repeated"):
        run_logic.read_report(write_report(tmp_path / "a.txt", extra="failures = 0\n"))
    with pytest.raises(run_logic.BenchError, match="name = value"):
        run_logic.read_report(write_report(tmp_path / "b.txt", extra="garbage\n"))
    with pytest.raises(run_logic.BenchError, match="no report"):
        run_logic.read_report(tmp_path / "none.txt")


def test_reset_output_parse():
    assert run_logic.parse_reset_output("x\nreset_output_bits = 668\nreset_unknown_outputs = 3\n") == (3, 668)
    with pytest.raises(run_logic.BenchError):
        run_logic.parse_reset_output("reset_output_bits = 668\n")
    with pytest.raises(run_logic.BenchError):
        run_logic.parse_reset_output("reset_output_bits = 668\nreset_unknown_outputs = 0\nreset_unknown_outputs = 0\n")
    with pytest.raises(run_logic.BenchError):
        run_logic.parse_reset_output("reset_output_bits = 0\nreset_unknown_outputs = 0\n")


def test_check_passed():
    out = "check a: PASS x\ncheck b: FAIL y\ncheck bb: PASS\n"
    assert run_logic.check_passed(out, "a")
    assert not run_logic.check_passed(out, "b")
    assert run_logic.check_passed(out, "bb")
    assert not run_logic.check_passed(out, "c")
    assert not run_logic.check_passed(out + "check a: PASS\n", "a")


def run_reset_tb(tmp_path, defines):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog (iverilog, vvp) is needed"
    vvp = tmp_path / "stub.vvp"
    subprocess.run(["iverilog", "-g2012", *defines, "-o", str(vvp), str(ROOT / "tb/reset_tb.sv"),
                    str(ROOT / "tests/cases/logic_reset_stub.sv")], check=True)
    p = subprocess.run(["vvp", "-n", str(vvp)], check=True, capture_output=True, text=True)
    return run_logic.parse_reset_output(p.stdout)


def test_reset_tb_counts_unknown_outputs(tmp_path):
    assert run_reset_tb(tmp_path, []) == (9, 668)


def test_reset_tb_clean_stub_is_zero(tmp_path):
    assert run_reset_tb(tmp_path, ["-DSTUB_CLEAN"]) == (0, 668)


def test_unit_output_parse():
    good = "check a: PASS\ncheck b: FAIL x\nunit_checks = 2\nunit_failures = 1\n"
    assert run_logic.parse_unit_output(good) == (2, 1)
    for bad in ["check a: PASS\nunit_checks = 1\n",                                   # no failures line
                "check a: PASS\nunit_checks = 2\nunit_failures = 0\n",               # a check line missing
                "check a: FAIL\nunit_checks = 1\nunit_failures = 0\n",               # FAIL not counted
                "unit_checks = 0\nunit_failures = 0\n",                               # no check
                good + "unit_failures = 1\n"]:                                         # repeated
        with pytest.raises(run_logic.BenchError):
            run_logic.parse_unit_output(bad)


def test_dead_codes_of_a_parameter_file(tmp_path):
    assert run_logic.dead_codes(ROOT / run_logic.PARAMS) == set()
    assert run_logic.dead_codes(ROOT / run_logic.PARAMS_DEAD) == {10, 11, 12, 13, 14}
    for text in ("fe_gain = 5\n", "dly_dead_codes = 3 x\n", "dly_dead_codes = none\ndly_dead_codes = 3\n",
                 "dly_dead_codes =\n"):
        bad = tmp_path / "p.txt"
        bad.write_text(text)
        with pytest.raises(run_logic.BenchError):
            run_logic.dead_codes(bad)
