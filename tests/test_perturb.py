"""Tests of the perturbed copies of a model parameter file (benches/perturb.py) on the hand-written
parameter files of tests/cases/: known answers for a scaled and a moved entry, the dead codes kept,
missing and garbled files refused.
Run: python3 -m pytest tests/test_perturb.py"""
from pathlib import Path

import pytest

import characterise
import perturb

CASES = Path(__file__).resolve().parent / "cases"
TT = CASES / "model_params_tt.txt"            # dly_delay_s[5] = 9.75e-11, dlyb_delay_s[5] = 9.9e-11,
DEAD = CASES / "model_params_tt_dead.txt"     # clk_ckd_delay_s = 8.16e-10, clk_ckdb_delay_s = 8.2e-10


def read(text):
    return characterise.read_params(text)


def test_scaled_entry_known_answer():
    copy = read(perturb.perturb_text(TT.read_text(), dly_scale=0.8))
    # 0.8 x 97.5 ps = 78.0 ps (a factor 2 would give 39 or 156 ps)
    assert copy["dly_delay_s"][5] == pytest.approx(78.0e-12, rel=1e-9)
    assert copy["dlyb_delay_s"][5] == pytest.approx(79.2e-12, rel=1e-9)
    assert copy["dly_delay_s"][31] == pytest.approx(0.8 * 604.5e-12, rel=1e-9)
    assert copy["dly_delay_s"][0] == 0.0                       # code 0 is the reference
    # the clock path is not moved by a scale
    assert copy["clk_ckd_delay_s"] == pytest.approx(8.16e-10, rel=1e-12)
    up = read(perturb.perturb_text(TT.read_text(), dly_scale=1.25))
    assert up["dly_delay_s"][5] == pytest.approx(121.875e-12, rel=1e-9)


def test_moved_entry_known_answer_and_sign():
    early = read(perturb.perturb_text(TT.read_text(), clk_shift_s=-150e-12))
    late = read(perturb.perturb_text(TT.read_text(), clk_shift_s=150e-12))
    # 816 - 150 = 666 ps and 816 + 150 = 966 ps: a swapped sign swaps them
    assert early["clk_ckd_delay_s"] == pytest.approx(666e-12, rel=1e-9)
    assert early["clk_ckdb_delay_s"] == pytest.approx(670e-12, rel=1e-9)
    assert late["clk_ckd_delay_s"] == pytest.approx(966e-12, rel=1e-9)
    assert late["clk_ckdb_delay_s"] == pytest.approx(970e-12, rel=1e-9)
    # the delay cell is not scaled by a shift
    assert late["dly_delay_s"] == read(TT.read_text())["dly_delay_s"]


def test_every_other_line_kept_and_header():
    src = TT.read_text().splitlines()
    copy = perturb.perturb_text(TT.read_text(), dly_scale=1.25, clk_shift_s=1e-12, source="SRC").splitlines()
    head = [line for line in copy if line.startswith("# GENERATED FILE")]
    assert len(head) == 1 and "benches/perturb.py" in head[0] and "SRC" in head[0]
    assert any("x 1.25" in line for line in copy[:4]) and any("+1 ps" in line for line in copy[:4])
    changed = {"dly_delay_s", "dlyb_delay_s", "clk_ckd_delay_s", "clk_ckdb_delay_s"}
    body = copy[4:]
    assert len(body) == len(src)
    for a, b in zip(src, body):
        key = a.split("=", 1)[0].strip() if "=" in a.split("#", 1)[0] else None
        if key not in changed:
            assert a == b
    # every key but the changed ones reads back the same
    before, after = read(TT.read_text()), read("\n".join(copy))
    assert {k: v for k, v in before.items() if k not in changed} == {k: v for k, v in after.items() if k not in changed}


def test_dead_codes_kept():
    copy = read(perturb.perturb_text(DEAD.read_text(), dly_scale=0.8))
    assert copy["dly_dead_codes"] == [10, 11, 12, 13, 14]
    for key in ("dly_delay_s", "dlyb_delay_s"):
        assert all(copy[key][k] == -1.0 for k in range(10, 15))        # not -0.8
    assert copy["dly_delay_s"][15] == pytest.approx(0.8 * 292.5e-12, rel=1e-9)
    characterise.check_dead_fill(copy)


def test_write_perturbed(tmp_path):
    out = perturb.write_perturbed(TT, tmp_path / "sub" / "params.txt", 1.0, -80e-12)
    assert read(out.read_text())["clk_ckd_delay_s"] == pytest.approx(736e-12, rel=1e-9)
    assert str(TT) in out.read_text().splitlines()[0]


def test_row_sets_are_the_rows():
    assert perturb.ROW_SETS == (("dly_x0p8", 0.8, 0.0), ("dly_x1p25", 1.25, 0.0),
                                ("clk_m150ps", 1.0, -150e-12), ("clk_p150ps", 1.0, 150e-12))


# ---- missing and garbled input fails (and writes nothing)

def without(text, key):
    return "\n".join(line for line in text.splitlines() if not line.startswith(key + " "))


def replaced(text, key, value):
    return "\n".join(f"{key} = {value}" if line.startswith(key + " ") else line for line in text.splitlines())


@pytest.mark.parametrize("key", ["dly_delay_s", "dlyb_delay_s", "clk_ckd_delay_s", "clk_ckdb_delay_s", "fe_gain"])
def test_missing_key_fails(key):
    with pytest.raises(perturb.PerturbError, match=key):
        perturb.perturb_text(without(TT.read_text(), key), dly_scale=0.8)


@pytest.mark.parametrize("key, value", [("clk_ckd_delay_s", "8.16e-10x"), ("clk_ckdb_delay_s", "nan"),
                                        ("dly_delay_s", "0 1e-11"), ("fe_gain", "five"),
                                        ("dly_delay_s", " ".join(["0"] + ["2e-11"] * 30 + ["inf"]))])
def test_garbled_value_fails(key, value):
    with pytest.raises(perturb.PerturbError):
        perturb.perturb_text(replaced(TT.read_text(), key, value), clk_shift_s=-150e-12)


def test_dead_code_with_a_delay_fails():
    text = replaced(DEAD.read_text(), "dly_dead_codes", "10 11 12 13 14 15")      # code 15 holds a delay
    with pytest.raises(perturb.PerturbError, match="dead"):
        perturb.perturb_text(text, dly_scale=0.8)


def test_repeated_key_fails():
    text = TT.read_text() + "clk_ckd_delay_s = 8e-10\n"
    with pytest.raises(perturb.PerturbError, match="repeated"):
        perturb.perturb_text(text, dly_scale=0.8)


@pytest.mark.parametrize("scale, shift", [(0.0, 0.0), (-0.8, 0.0), (float("nan"), 0.0), (1.0, float("inf")), ("0.8", 0.0)])
def test_bad_change_fails(scale, shift):
    with pytest.raises(perturb.PerturbError):
        perturb.perturb_text(TT.read_text(), dly_scale=scale, clk_shift_s=shift)


def test_missing_file_writes_nothing(tmp_path):
    with pytest.raises(perturb.PerturbError):
        perturb.write_perturbed(tmp_path / "none.txt", tmp_path / "out.txt", 0.8)
    bad = tmp_path / "bad.txt"
    bad.write_text(replaced(TT.read_text(), "clk_ckd_delay_s", "x"))
    assert perturb.main([str(bad), str(tmp_path / "out.txt"), "--dly-scale", "0.8"]) == 1
    assert not (tmp_path / "out.txt").exists()
