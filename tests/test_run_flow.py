"""flow/run_flow.py: the flow's allocator (jemalloc preloaded when the machine has it) and its thread
count (CORES, or JIROA_FLOW_CORES)."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))
import run_flow  # noqa: E402


def test_jemalloc_preloaded_when_present(tmp_path, monkeypatch):
    lib = tmp_path / "libjemalloc.so.2"
    lib.write_bytes(b"")
    monkeypatch.setattr(run_flow, "JEMALLOC", lib)
    monkeypatch.delenv("LD_PRELOAD", raising=False)
    env, malloc = run_flow.flow_env()
    assert malloc == "jemalloc"
    assert env["LD_PRELOAD"] == str(lib)


def test_jemalloc_added_to_an_existing_preload(tmp_path, monkeypatch):
    lib = tmp_path / "libjemalloc.so.2"
    lib.write_bytes(b"")
    monkeypatch.setattr(run_flow, "JEMALLOC", lib)
    monkeypatch.setenv("LD_PRELOAD", "/x/liba.so")
    env, _ = run_flow.flow_env()
    assert env["LD_PRELOAD"] == f"/x/liba.so {lib}"


def test_glibc_when_absent(tmp_path, monkeypatch):
    monkeypatch.setattr(run_flow, "JEMALLOC", tmp_path / "missing.so")
    monkeypatch.delenv("LD_PRELOAD", raising=False)
    env, malloc = run_flow.flow_env()
    assert malloc == "glibc"
    assert "LD_PRELOAD" not in env


def test_cores_default_when_unset():
    assert run_flow.flow_cores({}) == run_flow.CORES == 4


def test_cores_from_the_environment():
    assert run_flow.flow_cores({"JIROA_FLOW_CORES": "3"}) == 3
    assert run_flow.flow_cores({"JIROA_FLOW_CORES": " 2\n"}) == 2


@pytest.mark.parametrize("text", ["", "three", "2.5", "0", "-1", "3x"])
def test_cores_garbled_stops_the_run(text):
    with pytest.raises(SystemExit):
        run_flow.flow_cores({"JIROA_FLOW_CORES": text})
