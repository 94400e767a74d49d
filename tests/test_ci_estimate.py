"""benches/ci_estimate.py: what .ci/run would take on fewer cores, from its own record (known answers,
both orders of unequal runs, and inputs that must fail)."""
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import ci_estimate as est  # noqa: E402
import cost  # noqa: E402
from run_costs import CostError  # noqa: E402


def job(name, start, serial, wide=0.0, threads=1):
    return est.Job(name, start, start, serial, wide, threads)


def test_waterfill_known_shares():
    assert est.waterfill([1, 4], 2) == [1.0, 1.0]
    assert est.waterfill([4], 2) == [2.0]
    assert est.waterfill([1, 1, 1], 2) == pytest.approx([2 / 3] * 3)
    assert est.waterfill([1, 4, 4], 8) == [1.0, 3.5, 3.5]
    assert est.waterfill([4, 1], 2) == [1.0, 1.0]


def test_one_thread_run_is_not_halved():
    # 600 s of one thread takes 600 s on 2 cores (a factor 2 would read 300)
    assert est.makespan([job("a", 0, 600)], 2) == pytest.approx(600)
    assert est.makespan([job("a", 0, 600), job("b", 1, 600)], 2) == pytest.approx(600)
    assert est.makespan([job(n, i, 600) for i, n in enumerate("abc")], 2) == pytest.approx(1200)


def test_order_of_unequal_runs_both_ways():
    # the long run first: 1200 s; last: the two short ones take both cores, then it runs alone
    long_first = [job("a", 0, 1200), job("b", 1, 600), job("c", 2, 600)]
    long_last = [job("a", 2, 1200), job("b", 0, 600), job("c", 1, 600)]
    assert est.makespan(long_first, 2) == pytest.approx(1200)
    assert est.makespan(long_last, 2) == pytest.approx(1800)


def test_split_of_a_threaded_run():
    # 930 s of wall with 2490 CPU-s at up to 4 threads: 520 s at 4 threads, 410 s at one
    serial, wide = est.split(930, 2490, 4)
    assert (serial, wide) == pytest.approx((410, 2080))
    assert est.makespan([job("f", 0, serial, wide, 4)], 2) == pytest.approx(410 + 2080 / 2)
    assert est.makespan([job("f", 0, serial, wide, 4)], 8) == pytest.approx(930)
    # a run that took longer than its CPU is its CPU at one thread
    assert est.split(100, 60, 4) == (60, 0.0)
    with pytest.raises(CostError):
        est.split(100, 500, 4)          # more than 4 threads' worth


def test_rest_time():
    # 60 s wall, 108 CPU-s on 8 cores: a = 48 / 7 s at 8 threads, 53.1 s at one
    assert est.rest_time(60, 108, 8, 2) == pytest.approx(60 - 48 / 7 + 48 / 7 * 4)
    assert est.rest_time(60, 50, 8, 2) == 60
    assert est.rest_time(60, 108, 8, 8) == 60


def test_rest_that_ran_beside_the_runs():
    # 10 s of rest wall with 116 CPU-s on 8 cores: 80 fit in its wall (rest_time), 36 are added at 2 cores
    assert est.rest_part(10, 116, 8, 2) == pytest.approx(est.rest_time(10, 80, 8, 2) + 36 / 2)
    assert est.rest_part(10, 50, 8, 2) == pytest.approx(est.rest_time(10, 50, 8, 2))
    assert est.rest_time(10, 80, 8, 2) == pytest.approx(0 + 80 / 2)


def write_tree(tmp_path):
    (tmp_path / "cfg.toml").write_text(
        '[[bench]]\nname = "lane"\ncommand = "x"\nminutes = 55\n\n'
        '[[bench]]\nname = "channel"\ndeck = "d.sp"\npost = "p"\n')
    base = 1_000_000.0
    def command(path, start, wall, cpu, threads=1):
        path.mkdir(parents=True)
        f = path / cost.RUN_COST
        f.write_text(cost.format_cost(wall, cpu, threads))
        os.utime(f, (base + start + wall, base + start + wall))
    def deck(path, start, wall):
        path.mkdir(parents=True)
        for name, t in (("run.sp", start), ("post.log", start + wall)):
            (path / name).write_text("x")
            os.utime(path / name, (base + t, base + t))
    run = tmp_path / "sig"
    command(run / "spec/lane/tt", 0, 600, 600)
    command(run / "spec/lane/ss", 0, 600, 600)
    command(run / "spec/lane/ff", 0, 600, 600)
    deck(run / "spec/channel/tt", 600, 60)
    command(run / "faults/f1/run/spec/lane/tt", 700, 300, 300)
    stages = tmp_path / "stages.txt"
    stages.write_text("cores = 8\nstage = 60 60.0 build\nsignoff = 1100 2160 cfg.toml\n")
    return stages, tmp_path / "cfg.toml", run


def test_whole_estimate_known_answer(tmp_path, monkeypatch):
    stages, cfg, run = write_tree(tmp_path)
    monkeypatch.chdir(tmp_path)
    lines, total = est.estimate(stages, 2, [("cfg.toml", run)])
    # build 60; spec: three 600 s lanes on 2 cores, the 60 s deck beside the third = 1200; faults 300;
    # the rest: 1100 - 660 - 300 = 140 s of wall with no CPU left = 140
    assert total == pytest.approx(60 + 1200 + 300 + 140)
    assert "within" in lines[-1]


def test_missing_and_garbled_inputs_fail(tmp_path, monkeypatch):
    stages, cfg, run = write_tree(tmp_path)
    monkeypatch.chdir(tmp_path)
    with pytest.raises(CostError):
        est.estimate(stages, 2, [])                                  # no pair for the config
    bad = tmp_path / "bad.txt"
    bad.write_text("stage = 60 60.0 build\n")
    with pytest.raises(CostError):
        est.read_stages(bad)                                         # no cores line
    bad.write_text("cores = 8\nstage = sixty 60 build\n")
    with pytest.raises(CostError):
        est.read_stages(bad)
    with pytest.raises(CostError):
        est.read_stages(tmp_path / "none.txt")
    (run / "spec/lane/ss" / cost.RUN_COST).unlink()                  # a run killed: no record
    with pytest.raises(CostError):
        est.estimate(stages, 2, [("cfg.toml", run)])


def test_main_exit_codes(tmp_path, monkeypatch, capsys):
    stages, cfg, run = write_tree(tmp_path)
    monkeypatch.chdir(tmp_path)
    assert est.main(["x", str(stages), "2", "cfg.toml", str(run)]) == 0
    assert "the whole run" in capsys.readouterr().out
    assert est.main(["x", str(stages), "2"]) == 2
    assert est.main(["x", str(tmp_path / "none"), "2", "cfg.toml", str(run)]) == 1


def test_each_runs_wall_there_and_its_time_out():
    long_last = [job("a", 2, 1200), job("b", 0, 600), job("c", 1, 600)]
    total, walls = est.schedule(long_last, 2)
    assert total == pytest.approx(1800)
    assert walls == pytest.approx({"a": 1200, "b": 600, "c": 600})
    # two 4-thread runs side by side on 2 cores: each at one core, twice its wall alone
    wide = [job("f", 0, 0, 1200, 4), job("g", 1, 0, 1200, 4)]
    assert est.schedule(wide, 2)[1] == pytest.approx({"f": 1200, "g": 1200})
    slow = est.Job("spec flow/tt", 0, 900, 0, 1200, 4, "flow", "spec")
    fast = est.Job("spec flow/x", 0, 100, 0, 100, 4, "flow", "spec")
    for order in ([(1900, slow, 60), (100, fast, 60)], [(100, fast, 60), (1900, slow, 60)]):
        (line,) = est.longest_lines(order)
        assert "31.7 m" in line and "53 % of its 60 min" in line and "OVER HALF" in line
