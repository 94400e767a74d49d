"""The training trace's reader (benches/plot_training.py): known codes, the trim sign, bad files."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import plot_training as pt  # noqa: E402


def write(tmp_path, text):
    path = tmp_path / "trace.txt"
    path.write_text(text)
    return path


def test_known_trace(tmp_path):
    path = write(tmp_path, "# header\n0 -1 0 0 0 0\n0 7 0 0 16 0\n8 -1 0 0 0 2\n40 7 18 3 11 3\n")
    states, codes = pt.read_trace(path)
    assert states == [(0, 0), (8, 2)]
    assert codes[7] == [(0, 0, 0, 16), (40, 18, 3, 11)]
    assert codes[6] == []


def test_signed_trim_both_signs():
    assert pt.signed_trim(66) == 2        # TRIM6 set: a positive index
    assert pt.signed_trim(2) == -2        # TRIM6 clear: negative
    assert pt.signed_trim(18) == -18      # the 5-bit code's sign bit is a magnitude bit now
    assert pt.signed_trim(127) == 63 and pt.signed_trim(63) == -63
    assert pt.signed_trim(64) == 0 and pt.signed_trim(0) == 0
    for bad in (128, -1):
        with pytest.raises(pt.TraceError):
            pt.signed_trim(bad)


@pytest.mark.parametrize("text", ["", "# only a header\n", "0 -1 0 0 0 0\n", "0 7 0 0 16\n",
                                  "0 7 0 0 16 0 9\n", "0 16 0 0 16 0\n", "x 7 0 0 16 0\n"])
def test_bad_traces_fail(tmp_path, text):
    with pytest.raises(pt.TraceError):
        pt.read_trace(write(tmp_path, text))


def test_missing_file_fails(tmp_path):
    with pytest.raises(pt.TraceError):
        pt.read_trace(tmp_path / "none.txt")


# ---- the bathtub's reader (benches/plot_bathtub.py)
import plot_bathtub as pb  # noqa: E402


def test_bathtub_known(tmp_path):
    path = tmp_path / "b.txt"
    path.write_text("# phase_s phase_ui log10_ber_even log10_ber_odd (bit 7, delay code 11)\n"
                    "-1e-10 -0.2 -3 -4\n0 0 -20 -18\n1e-10 0.2 -2 -5\n")
    header, data = pb.read_bathtub(path)
    assert "delay code 11" in header
    assert data.shape == (3, 4) and data[1, 2] == -20 and data[2, 3] == -5


@pytest.mark.parametrize("text", ["", "# h\n0 0 -1 -1\n1 1 -1 -1\n",
                                  "# h\n0 0 -1 -1\n1 1 -1\n2 2 -1 -1\n",
                                  "# h\n0 0 -1 -1\n1 1 x -1\n2 2 -1 -1\n",
                                  "# h\n1 0 -1 -1\n0 1 -1 -1\n2 2 -1 -1\n",
                                  "0 0 -1 -1\n1 1 -1 -1\n2 2 -1 -1\n"])
def test_bathtub_bad_fails(tmp_path, text):
    path = tmp_path / "b.txt"
    path.write_text(text)
    with pytest.raises(pb.BathtubError):
        pb.read_bathtub(path)
