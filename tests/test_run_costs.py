"""benches/cost.py (a run's wall and CPU record) and benches/run_costs.py (CI's table of bench costs)."""
import os
import subprocess
import sys
import textwrap
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import cost  # noqa: E402
import run_costs  # noqa: E402

CONFIG = """
[[bench]]
name = "blocks"
command = "python3 benches/jiroa_bench.py blocks"
minutes = 20

[[bench]]
name = "channel"
deck = "benches/channel.sp"
post = "python3 benches/channel_post.py"

[[bench]]
name = "logic"
command = "python3 tb/run_logic.py"
"""


def write_config(tmp_path):
    path = tmp_path / "cfg.toml"
    path.write_text(CONFIG)
    return path


def command_run(folder, wall, cpu):
    folder.mkdir(parents=True)
    (folder / cost.RUN_COST).write_text(cost.format_cost(wall, cpu))


def deck_run(folder, first, last):
    folder.mkdir(parents=True)
    for name, t in (("run.sp", first), ("post.log", last)):
        (folder / name).write_text("x")
        os.utime(folder / name, (t, t))


# ---- cost.py

def test_record_known_wall_and_cpu(tmp_path):
    # a child that burns about 0.6 s of CPU, then 0.5 s of sleep: the child's CPU counts, the sleep does not
    script = textwrap.dedent(f"""
        import subprocess, sys, time
        sys.path.insert(0, {str(ROOT / 'benches')!r})
        import cost
        cost.start({str(tmp_path)!r})
        subprocess.run([sys.executable, "-c", "import time\\nt = time.process_time()\\nwhile time.process_time() - t < 0.6: pass"])
        time.sleep(0.5)
    """)
    subprocess.run([sys.executable, "-c", script], check=True)
    wall, cpu = run_costs.read_cost(tmp_path / cost.RUN_COST)
    assert 1.0 <= wall < 3.0
    assert 0.55 <= cpu < 1.0          # the child's 0.6 s, not the sleep (a swap would read 1.1 s or more)


def test_record_written_on_an_exception(tmp_path):
    script = (f"import sys; sys.path.insert(0, {str(ROOT / 'benches')!r}); import cost; "
              f"cost.start({str(tmp_path)!r}); raise RuntimeError('bench failed')")
    done = subprocess.run([sys.executable, "-c", script], capture_output=True)
    assert done.returncode == 1
    assert (tmp_path / cost.RUN_COST).is_file()


def test_no_folder_records_nothing(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert cost.start() is None


def test_format_refuses_no_time():
    with pytest.raises(ValueError):
        cost.format_cost(-1.0, 2.0)
    with pytest.raises(ValueError):
        cost.format_cost(1.0, float("nan"))


# ---- run_costs.py: reading

def test_read_cost_garbled(tmp_path):
    path = tmp_path / "run_cost.txt"
    for text in ("wall_s = 3\n", "wall_s = 3\ncpu_s = x\n", "wall_s = 3\ncpu_s = 4\nmore = 1\n",
                 "wall_s = 3\ncpu_s = -4\n", "wall_s = 3\nwall_s = 3\ncpu_s = 1\n", ""):
        path.write_text(text)
        with pytest.raises(run_costs.CostError):
            run_costs.read_cost(path)


def test_config_minutes_and_default(tmp_path):
    table = run_costs.benches(write_config(tmp_path))
    assert table == {"blocks": (20.0, False), "channel": (30.0, True), "logic": (30.0, False)}


def test_config_garbled(tmp_path):
    bad = tmp_path / "bad.toml"
    bad.write_text("[[bench]\nname = ")
    with pytest.raises(run_costs.CostError):
        run_costs.benches(bad)
    with pytest.raises(run_costs.CostError):
        run_costs.benches(tmp_path / "missing.toml")


# ---- run_costs.py: the table

def make_tree(tmp_path, order):
    out = tmp_path / "out"
    walls = {"tt": 300.0, "ss": 660.0, "ff": 420.0}
    for corner in order:
        command_run(out / "spec" / "blocks" / corner, walls[corner], 2 * walls[corner])
    deck_run(out / "spec" / "channel" / "tt", 1000.0, 1012.0)
    command_run(out / "spec" / "logic" / "tt", 50.0, 55.0)
    command_run(out / "faults" / "term" / "run" / "spec" / "blocks" / "ss", 700.0, 800.0)
    return out


@pytest.mark.parametrize("order", [("tt", "ss", "ff"), ("ff", "ss", "tt")])
def test_summary_known(tmp_path, order):
    table = run_costs.benches(write_config(tmp_path))
    found, problems = run_costs.runs(make_tree(tmp_path, order), table)
    assert problems == []
    lines = {(ln.where, ln.bench): ln for ln in run_costs.summarise(found, table)}
    blocks = lines["spec", "blocks"]
    assert blocks.count == 3 and blocks.longest == "ss"
    assert blocks.wall_max_s == 660.0
    assert blocks.cpu_sum_s == pytest.approx(2 * (300 + 660 + 420))
    assert blocks.share_pct == pytest.approx(55.0)          # 11 of 20 minutes
    channel = lines["spec", "channel"]
    assert channel.cpu_sum_s is None and channel.wall_max_s == pytest.approx(12.0)
    assert lines["fault term", "blocks"].wall_max_s == 700.0
    text = run_costs.report(run_costs.summarise(found, table), "cfg")
    assert text.count("OVER HALF") == 2                    # the blocks of the spec check and of the fault
    assert "deck (n/a)" in text


def test_missing_record_is_a_problem(tmp_path):
    table = run_costs.benches(write_config(tmp_path))
    out = make_tree(tmp_path, ("tt",))
    (out / "spec" / "blocks" / "lost").mkdir()
    found, problems = run_costs.runs(out, table)
    assert len(problems) == 1 and "lost" in problems[0]
    assert run_costs.main(["run_costs.py", str(write_config(tmp_path)), str(out)]) == 1


def test_empty_or_unknown(tmp_path):
    table = run_costs.benches(write_config(tmp_path))
    _, problems = run_costs.runs(tmp_path / "nothing", table)
    assert problems
    out = make_tree(tmp_path, ("tt",))
    (out / "spec" / "other" / "tt").mkdir(parents=True)
    _, problems = run_costs.runs(out, table)
    assert any("other" in p for p in problems)


def test_main_passes_on_a_whole_tree(tmp_path, capsys):
    out = make_tree(tmp_path, ("tt", "ss", "ff"))
    assert run_costs.main(["run_costs.py", str(write_config(tmp_path)), str(out)]) == 0
    assert "CPU of the command benches' runs" in capsys.readouterr().out


# ---- the thread count (benches/ci_estimate.py reads it)

def test_thread_count_recorded_and_read(tmp_path):
    path = tmp_path / cost.RUN_COST
    path.write_text(cost.format_cost(10.0, 35.0, 4))
    assert run_costs.read_record(path) == (10.0, 35.0, 4)
    assert run_costs.read_cost(path) == (10.0, 35.0)
    path.write_text("wall_s = 10.0\ncpu_s = 35.0\n")             # an older record: one thread
    assert run_costs.read_record(path) == (10.0, 35.0, 1)


@pytest.mark.parametrize("line", ["threads = 0", "threads = 2.5", "threads = four"])
def test_garbled_thread_count_fails(tmp_path, line):
    path = tmp_path / cost.RUN_COST
    path.write_text(f"wall_s = 10.0\ncpu_s = 35.0\n{line}\n")
    with pytest.raises(run_costs.CostError):
        run_costs.read_record(path)
    with pytest.raises(ValueError):
        cost.format_cost(1.0, 1.0, 0)
