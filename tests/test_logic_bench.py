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


RESET_GOOD = ("x\nreset_samples = 6134\nreset_registers_read = 192\nreset_unknown_registers = 1\n"
              "reset_wrong_registers = 2\nreset_wrong_pins = 5\n"
              "reset_bringup_trained = 1\nreset_output_bits = 732\nreset_unknown_outputs = 3\n")


def test_reset_output_parse():
    r = run_logic.parse_reset_output(RESET_GOOD)
    assert (r["reset_unknown_outputs"], r["reset_output_bits"], r["reset_samples"]) == (3, 732, 6134)
    assert (r["reset_registers_read"], r["reset_unknown_registers"], r["reset_bringup_trained"]) == (192, 1, 1)
    assert (r["reset_wrong_registers"], r["reset_wrong_pins"]) == (2, 5)
    for key in run_logic.RESET_KEYS:                       # each line missing
        bad = "\n".join(l for l in RESET_GOOD.splitlines() if not l.startswith(key + " "))
        with pytest.raises(run_logic.BenchError):
            run_logic.parse_reset_output(bad)
    for bad in (RESET_GOOD + "reset_unknown_outputs = 0\n",                     # repeated
                RESET_GOOD.replace("reset_output_bits = 732", "reset_output_bits = 0"),
                RESET_GOOD.replace("reset_samples = 6134", "reset_samples = 0"),
                RESET_GOOD.replace("reset_registers_read = 192", "reset_registers_read = 0"),
                RESET_GOOD.replace("reset_bringup_trained = 1", "reset_bringup_trained = 2"),
                RESET_GOOD.replace("reset_unknown_outputs = 3", "reset_unknown_outputs = x"),
                RESET_GOOD.replace("reset_wrong_pins = 5", "reset_wrong_pins = -5")):
        with pytest.raises(run_logic.BenchError):
            run_logic.parse_reset_output(bad)


def test_range_flag_counted():
    both = "check range_flag_raised: PASS bit 5\ncheck range_flag_alone: PASS\n"
    assert run_logic.range_flag_counted(both)
    # every slicer flagged (the planted trim-sign fault): raised passes, alone fails
    assert not run_logic.range_flag_counted("check range_flag_raised: PASS\ncheck range_flag_alone: FAIL\n")
    assert not run_logic.range_flag_counted("check range_flag_alone: PASS\ncheck range_flag_raised: FAIL\n")
    assert not run_logic.range_flag_counted("check range_flag_raised: PASS\n")
    assert not run_logic.range_flag_counted("")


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
    subprocess.run(["iverilog", "-g2012", *defines, "-o", str(vvp), str(ROOT / "rtl/jiroa_pkg.sv"),
                    str(ROOT / "tests/cases/logic_reset_stub.sv"), str(ROOT / "tb/reset_tb.sv")], check=True)
    p = subprocess.run(["vvp", "-n", str(vvp)], check=True, capture_output=True, text=True)
    return run_logic.parse_reset_output(p.stdout)


def test_reset_tb_counts_unknown_outputs(tmp_path):
    r = run_reset_tb(tmp_path, [])
    assert (r["reset_unknown_outputs"], r["reset_output_bits"]) == (9, 732)
    assert r["reset_bringup_trained"] == 0          # the stand-in never trains
    assert r["reset_registers_read"] == 4 * 128 and r["reset_unknown_registers"] == 0


def test_reset_tb_clean_stub_is_zero(tmp_path):
    r = run_reset_tb(tmp_path, ["-DSTUB_CLEAN"])
    assert (r["reset_unknown_outputs"], r["reset_output_bits"]) == (0, 732)


def test_reset_tb_counts_wrong_reset_values(tmp_path):
    # the stand-in reads 0 at every register and holds every pin at 0: after each of the three releases
    # the 11 registers whose reset value is not 0 (ID, CAL_N .. TO_LOCK) and the 16 CODEk (0x4000) read
    # wrong, and every one of the 64 word clocks watched has the delay pins at 0, not DLY_RESET
    r = run_reset_tb(tmp_path, ["-DSTUB_CLEAN"])
    assert r["reset_wrong_registers"] == 3 * (11 + 16)
    assert r["reset_wrong_pins"] == 3 * 64


def test_reset_tb_counts_unknown_registers(tmp_path):
    # the stand-in's prdata reads x at one register (STUB_XREG): a register left unreset, which
    # reaches no other output, is counted on prdata
    r = run_reset_tb(tmp_path, ["-DSTUB_CLEAN", "-DSTUB_XREG"])
    assert r["reset_unknown_registers"] == 4 and r["reset_unknown_outputs"] == 16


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
