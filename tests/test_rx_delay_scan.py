"""Tests of the deskew's receive-delay scan (tb/rx_delay_scan.py, `make logic-rx-scan`): the codes moved
against the first run (known answers in both orders, garbled input failing), the largest delay with
nothing moved, and the case file it writes read by the model.
Run: make model && python3 -m pytest tests/test_rx_delay_scan.py"""
import importlib.util
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("rx_delay_scan", ROOT / "tb" / "rx_delay_scan.py")
scan = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(scan)
MODEL = ROOT / "build" / "model" / "jiroa_model"


def test_moves_known_answer_both_orders():
    # bit 1 two codes later, bit 2 one code earlier: 2 bits moved, the largest by 2 (a sign or an
    # absolute value lost would show)
    base, codes = [10, 11, 12, 31], [10, 13, 11, 31]
    assert scan.moves(base, codes) == (2, 2)
    assert scan.moves(codes, base) == (2, 2)
    assert scan.moves(base, base) == (0, 0)
    assert scan.moves([0], [31]) == (1, 31)


@pytest.mark.parametrize("base, codes", [([1, 2], [1]), ([], []), ([1, 32], [1, 2]), ([1, 2], [-1, 2])])
def test_moves_garbled_fails(base, codes):
    with pytest.raises(ValueError):
        scan.moves(base, codes)


def test_unchanged_up_to():
    assert scan.unchanged_up_to([(0, 0), (4, 0), (8, 1), (12, 0)]) == 4   # a later run back at 0 does not count
    assert scan.unchanged_up_to([(0, 0), (4, 0)]) == 4
    assert scan.unchanged_up_to([(0, 0), (4, 3)]) == 0
    assert scan.unchanged_up_to([(4, 0), (8, 0)]) is None                 # no run at 0 to compare with
    assert scan.unchanged_up_to([]) is None


def test_case_file_read_by_the_model(tmp_path):
    text = scan.case_text(12)
    assert "rx_delay_ui = 12\n" in text and "noise_rms_v = 0\n" in text and "jitter_rms_s = 0\n" in text
    assert "spread_seed = 11" in text          # the nominal case's draws
    path = tmp_path / "rx.case"
    path.write_text(text)
    if not MODEL.is_file():
        pytest.fail(f"{MODEL} is not built: run `make model`")
    done = subprocess.run([str(MODEL), "bus", "--params", ROOT / "tests/cases/model_params_tt.txt", "--case", path,
                           "--bits", "200"], cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stderr
    path.write_text(text.replace("rx_delay_ui = 12", "rx_delay_ui = 12.5"))
    bad = subprocess.run([str(MODEL), "bus", "--params", ROOT / "tests/cases/model_params_tt.txt", "--case", path,
                          "--bits", "200"], cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert bad.returncode != 0 and "whole number" in bad.stderr
