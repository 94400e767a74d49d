"""Tests of the flow bench's readers (flow/flow_bench.py) on hand-written report excerpts in
tests/cases/flow_*: known answers, and a missing or garbled report must fail."""
import importlib.util
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))
_spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "flow" / "flow_bench.py")
fb = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(fb)


def text(name):
    return (CASES / name).read_text()


def test_route_violations_last_count():
    # 9, 1, 3: the last (3), not the first, the least or the largest
    assert fb.parse_route_violations(text("flow_route.log")) == 3


def test_antenna_violations_last_net_count():
    # nets 4 then 1 (pins 6): the last net count
    assert fb.parse_antenna_violations(text("flow_route.log")) == 1


def test_route_log_without_counts_fails():
    with pytest.raises(fb.FlowError):
        fb.parse_route_violations(text("flow_route_noloop.log"))
    with pytest.raises(fb.FlowError):
        fb.parse_antenna_violations(text("flow_route_noloop.log"))


def test_route_json():
    assert fb.parse_route_json(text("flow_route.json")) == (3, 1)
    with pytest.raises(fb.FlowError):
        fb.parse_route_json('{"detailedroute__route__drc_errors": 0}')
    with pytest.raises(fb.FlowError):
        fb.parse_route_json('{"detailedroute__route__drc_errors": "0", '
                            '"detailedroute__antenna__violating__nets": 0}')
    with pytest.raises(fb.FlowError):
        fb.parse_route_json(text("flow_route.log"))


def test_worst_slack_signs():
    setup, hold = fb.parse_worst_slack(text("flow_timing.log"))
    assert setup == pytest.approx(0.4321)
    assert hold == pytest.approx(-0.0123)


def test_worst_slack_garbled_or_missing_fails():
    with pytest.raises(fb.FlowError):
        fb.parse_worst_slack(text("flow_timing_garbled.log"))
    with pytest.raises(fb.FlowError):    # a line twice is not read as either
        fb.parse_worst_slack(text("flow_timing.log") + "worst slack max 0.9\n")
    with pytest.raises(fb.FlowError):
        fb.parse_worst_slack("")


def test_logic_cells():
    assert fb.parse_logic_cells(text("flow_timing.log")) == (12345, 2401, pytest.approx(120987.6))
    with pytest.raises(fb.FlowError):
        fb.parse_logic_cells(text("flow_timing.log").replace("cells 12345", "cells 12.5"))
    with pytest.raises(fb.FlowError):
        fb.parse_logic_cells(text("flow_timing.log").replace("flops 2401", "flops 0"))
    with pytest.raises(fb.FlowError):
        fb.parse_logic_cells("worst slack max 0.1\n")


def test_sdc_period_and_derate():
    period, derate = fb.parse_sdc(text("flow_timing.sdc"))
    assert period == pytest.approx(8.0)       # clk_word's, not the first create_clock's (4)
    assert derate == pytest.approx(5.0)       # the least of 7 (early), 6 (late cell), 5 (late net)
    period, _ = fb.parse_sdc(text("flow_timing.sdc"), clock="clk_byte")
    assert period == pytest.approx(4.0)


def test_sdc_missing_side_or_clock_fails():
    with pytest.raises(fb.FlowError):
        fb.parse_sdc(text("flow_timing_noearly.sdc"))
    with pytest.raises(fb.FlowError):
        fb.parse_sdc(text("flow_timing.sdc").replace("clk_word", "clk_w"))
    with pytest.raises(fb.FlowError):         # an early derate above 1 goes the wrong way
        fb.parse_sdc(text("flow_timing.sdc").replace("-early 0.9300", "-early 1.0700"))


def make_run(tmp_path, drop=None):
    logs = tmp_path / "logs" / "sky130hd" / "jiroa" / "base"
    logs.mkdir(parents=True)
    files = {logs / "5_2_route.log": "flow_route.log", logs / "5_2_route.json": "flow_route.json",
             tmp_path / "timing_slow.log": "flow_timing.log", tmp_path / "timing_slow.sdc": "flow_timing.sdc",
             tmp_path / "flow_time.txt": "flow_time.txt"}
    for dest, case in files.items():
        if case != drop:
            shutil.copy(CASES / case, dest)
    fast = (CASES / "flow_timing.log").read_text().replace("max 0.4321", "max 2.5000").replace("min -0.0123", "min 0.2000")
    (tmp_path / "timing_fast.log").write_text(fast)
    return tmp_path


def test_figures_of_a_run(tmp_path):
    got = dict(fb.figures(make_run(tmp_path)))
    assert got["period_ns"] == pytest.approx(8.0)
    assert got["derate_pct"] == pytest.approx(5.0)
    assert got["setup_slack_slow_ns"] == pytest.approx(0.4321)
    assert got["hold_slack_slow_ns"] == pytest.approx(-0.0123)
    assert got["setup_slack_fast_ns"] == pytest.approx(2.5)
    assert got["hold_slack_fast_ns"] == pytest.approx(0.2)
    assert got["route_violations"] == 3 and got["antenna_violations"] == 1
    assert got["flow_cpu_s"] == pytest.approx(3100)


@pytest.mark.parametrize("drop", ["flow_route.log", "flow_route.json", "flow_timing.sdc", "flow_time.txt"])
def test_figures_missing_report_fails(tmp_path, drop):
    with pytest.raises(fb.FlowError):
        fb.figures(make_run(tmp_path, drop=drop))


def test_figures_log_and_json_disagree_fails(tmp_path):
    run = make_run(tmp_path)
    j = run / "logs" / "sky130hd" / "jiroa" / "base" / "5_2_route.json"
    j.write_text(j.read_text().replace('drc_errors": 3', 'drc_errors": 0'))
    with pytest.raises(fb.FlowError):
        fb.figures(run)


def test_bench_prints_nothing_on_a_missing_report(tmp_path, capsys):
    run = make_run(tmp_path, drop="flow_timing.sdc")
    assert fb.main(["--work", str(run), "--no-run"]) != 0
    assert capsys.readouterr().out == ""


def test_bench_prints_nothing_on_a_garbled_thread_count(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("JIROA_FLOW_CORES", "three")
    assert fb.main(["--work", str(make_run(tmp_path)), "--no-run"]) != 0
    assert capsys.readouterr().out == ""
