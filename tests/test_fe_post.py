"""Tests of benches/fe_post.py, the post script of bench fe (signoff/grs_rx_fe.toml): the worst return
loss at the pad from the impedance file that benches/fe.sp writes (frequency, Re Z, Im Z).
Run: python3 -m pytest tests/test_fe_post.py"""
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import fe_post  # noqa: E402

F = np.logspace(6, 9, 121)  # the deck's sweep: 40 points a decade, 1 MHz to 1 GHz


def write_zin(path, freq, z):
    """An impedance file as ngspice's wrdata writes one complex vector: scale, real, imaginary."""
    rows = [f" {f:.8e}\t{v.real:.8e}\t{v.imag:.8e}\t\n" for f, v in zip(freq, z)]
    path.write_text("".join(rows))
    return path


def run(capsys, *args):
    code = fe_post.main(list(args))
    out = capsys.readouterr().out
    return code, dict(re.findall(r"(?m)^(\w+) = (\S+)$", out))


def test_parallel_rc_known_answer(tmp_path, capsys):
    # 50 ohm || 200 fF: |gamma| = x / sqrt(4 + x^2), x = w R C, worst at 1 GHz: 30.06 dB.
    z = 50.0 / (1 + 2j * np.pi * F * 50.0 * 200e-15)
    code, figs = run(capsys, "--zin", str(write_zin(tmp_path / "z.txt", F, z)))
    x = 2 * math.pi * 1e9 * 50.0 * 200e-15
    assert code == 0
    assert float(figs["return_loss_db"]) == pytest.approx(-20 * math.log10(x / math.sqrt(4 + x * x)), abs=1e-3)
    assert float(figs["return_loss_mhz"]) == pytest.approx(1000)


def test_flat_60_ohm_and_columns_in_order(tmp_path, capsys):
    # 60 ohm: |gamma| = 10/110, 20.83 dB (not against 100 ohm: 4.44 dB; a sign swap would print -20.83)
    code, figs = run(capsys, "--zin", str(write_zin(tmp_path / "a.txt", F, np.full(F.size, 60.0 + 0j))))
    assert code == 0 and float(figs["return_loss_db"]) == pytest.approx(20.828, abs=1e-3)
    # 50 + j20 ohm: |gamma| = 20 / |100 + j20|, 14.15 dB; Re and Im swapped would give 3.37 dB
    code, figs = run(capsys, "--zin", str(write_zin(tmp_path / "b.txt", F, np.full(F.size, 50.0 + 20j))))
    assert code == 0 and float(figs["return_loss_db"]) == pytest.approx(
        -20 * math.log10(20 / abs(100 + 20j)), abs=1e-3)


def test_reads_the_run_folder(tmp_path, capsys, monkeypatch):
    write_zin(tmp_path / fe_post.ZIN_NAME, F, np.full(F.size, 60.0 + 0j))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code, figs = run(capsys)
    assert code == 0 and float(figs["return_loss_db"]) == pytest.approx(20.828, abs=1e-3)


def garbled(tmp_path):
    z = np.full(F.size, 55.0 + 1j)
    good = write_zin(tmp_path / "good.txt", F, z).read_text()
    rows = good.splitlines(keepends=True)
    cases = {
        "missing": None,
        "empty": "",
        "truncated": good[:-1],
        "nan": good.replace(rows[3].split()[1], "nan", 1),
        "text": good.replace(rows[3].split()[1], "abc", 1),
        "two_columns": "".join(" ".join(r.split()[:2]) + "\n" for r in rows),
        "short_sweep": "".join(rows[:100]),  # stops at 316 MHz
    }
    for name, text in cases.items():
        path = tmp_path / f"{name}.txt"
        if text is not None:
            path.write_text(text)
        yield name, path


def test_missing_or_garbled_input_fails(tmp_path, capsys):
    for name, path in garbled(tmp_path):
        code, figs = run(capsys, "--zin", str(path))
        assert code == 1, name
        assert "return_loss_db" not in figs, name


def test_no_input_named_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code, figs = run(capsys)
    assert code == 1 and not figs


def test_deck_writes_what_the_post_reads():
    deck = (ROOT / "benches" / "fe.sp").read_text()
    assert re.search(rf"(?m)^wrdata {re.escape(fe_post.ZIN_NAME)} zin$", deck)
    # the impedance sweep ends on 1 GHz itself (a longer sweep's points miss it) and starts at 1 MHz
    assert re.search(r"(?m)^ac dec 40 1e6 1e9$", deck)
    assert re.search(r"(?m)^IPAD 0 line dc 0 ac 1$", deck)
    assert re.search(r"(?m)^let zin = v\(line\)$", deck)
