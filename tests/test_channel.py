"""Tests of benches/channel_post.py (the pulse-against-IFFT measurement of bench `channel`) and of the
generated channel model. Run: python3 -m pytest tests/test_channel.py

Known answer: S21 = 2 g exp(-j w T) / (1 + j w tau) (a single pole behind a pure delay), whose response
to the bench's piecewise-linear pulse is known in closed form (tests/cases/channel_make_cases.py writes
the inputs). A post script that dropped the 1/2 of S21 Vs / 2, flipped the sign of the delay's phase,
or mis-scaled the source's spectrum would be off by tens of percent, against 0.5 % allowed here."""
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import channel_post as post  # noqa: E402
import channel_make_cases as cases  # noqa: E402

CASES = ROOT / "tests" / "cases"
POLE_S21 = CASES / "channel_pole_s21.txt"
POLE_PULSE = CASES / "channel_pole_pulse.txt"


def run(s21, pulse):
    """The figures that the post script prints for these files, as {name: value}."""
    f, h = post.read_s21(s21)
    t, vs, vo = post.read_pulse(pulse)
    err, peak, when = post.compare(f, h, t, vs, vo)
    return err, peak, when


# ---- the measurement against its known answer ---------------------------------------------------

def test_pole_behind_delay_matches_closed_form():
    err, peak, _ = run(POLE_S21, POLE_PULSE)
    assert err < 0.5
    # the closed form peaks at g (1 - exp(-470 ps / tau)), within 1e-5 of g
    assert 0.99 * cases.G < peak < cases.G * 1.005      # 0.1 % of overshoot from the truncated grid


def test_factor_of_two_is_caught():
    err, _, _ = run(POLE_S21, CASES / "channel_pole_x2_pulse.txt")
    assert err == pytest.approx(100, abs=1)


def test_swapped_sign_is_caught():
    err, _, _ = run(POLE_S21, CASES / "channel_pole_neg_pulse.txt")
    assert err == pytest.approx(200, abs=1)


def test_delay_sign_and_scale_of_the_ifft():
    """The IFFT of the known S21 itself: its peak comes one delay plus the pulse later, at the closed
    form's level; an advanced (e^{+jwT}) or unhalved response would fail here."""
    f, h = post.read_s21(POLE_S21)
    t = np.linspace(0, 2e-9, 2001)
    vs = cases.source(t)
    y = post.inverse_response(f, h / 2, post.pwl_spectrum(t, vs, f), t)
    assert np.max(np.abs(y - cases.exact(t))) < 0.005 * cases.G
    assert np.max(np.abs(y[t < 100e-12 + cases.T_DELAY])) < 0.005 * cases.G


def test_pwl_spectrum_of_a_trapezoid():
    """Closed form: a symmetric trapezoid of height 1, flat top P and edges R, centred on tc, has
    X(f) = (P + R) sinc(f (P + R)) sinc(f R) exp(-j 2 pi f tc)."""
    r, p, t0 = 30e-12, 470e-12, 100e-12
    t = np.array([0, t0, t0 + r, t0 + r + p, t0 + 2 * r + p, 1e-9])
    x = np.array([0, 0, 1, 1, 0, 0.0])
    f = np.array([0, 1e8, 1e9, 3.3e9, 2e10])
    tc = t0 + r + p / 2
    want = (p + r) * np.sinc(f * (p + r)) * np.sinc(f * r) * np.exp(-2j * np.pi * f * tc)
    got = post.pwl_spectrum(t, x, f)
    assert np.max(np.abs(got - want)) < 1e-6 * (p + r)


@pytest.mark.parametrize("name, where", [("a", 900e-12), ("b", 400e-12)])
def test_largest_difference_in_both_orders(name, where):
    """+2 % at 0.4 ns and -5 % at 0.9 ns, then -5 % at 0.4 ns and +2 % at 0.9 ns: 5 % both times."""
    err, _, when = run(POLE_S21, CASES / f"channel_bumps_{name}_pulse.txt")
    assert err == pytest.approx(5.0, abs=0.2)
    assert when == pytest.approx(where, abs=6e-12)


# ---- inputs that must fail -----------------------------------------------------------------------

@pytest.mark.parametrize("s21, pulse", [
    ("channel_missing_s21.txt", "channel_pole_pulse.txt"),
    ("channel_empty.txt", "channel_pole_pulse.txt"),
    ("channel_token_s21.txt", "channel_pole_pulse.txt"),
    ("channel_short_row_s21.txt", "channel_pole_pulse.txt"),
    ("channel_uneven_s21.txt", "channel_pole_pulse.txt"),
    ("channel_no_dc_s21.txt", "channel_pole_pulse.txt"),
    ("channel_no_header_s21.txt", "channel_pole_pulse.txt"),
    ("channel_pole_s21.txt", "channel_missing_pulse.txt"),
    ("channel_pole_s21.txt", "channel_empty.txt"),
    ("channel_pole_s21.txt", "channel_nan_pulse.txt"),
    ("channel_pole_s21.txt", "channel_cut_pulse.txt"),
    ("channel_pole_s21.txt", "channel_backwards_pulse.txt"),
    ("channel_pole_pulse.txt", "channel_pole_s21.txt"),          # the two files swapped
])
def test_bad_inputs_fail(s21, pulse):
    with pytest.raises(post.PostError):
        run(CASES / s21, CASES / pulse)


def test_script_prints_figure_or_fails(tmp_path):
    """As signoff runs it: figures on stdout and exit 0, or a message and exit 1 with no figure."""
    script = ROOT / "benches" / "channel_post.py"
    good = tmp_path / "good"
    good.mkdir()
    (good / post.S21_NAME).write_text(POLE_S21.read_text())
    (good / post.PULSE_NAME).write_text(POLE_PULSE.read_text())
    done = subprocess.run([sys.executable, str(script)], cwd=ROOT, capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(good), "PATH": "/usr/bin:/bin"})
    assert done.returncode == 0, done.stderr
    value = float(done.stdout.split("pulse_fft_err_pct =")[1].split()[0])
    assert value < 0.5
    bad = tmp_path / "bad"
    bad.mkdir()
    (bad / post.S21_NAME).write_text(POLE_S21.read_text())   # no pulse file
    done = subprocess.run([sys.executable, str(script)], cwd=ROOT, capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(bad), "PATH": "/usr/bin:/bin"})
    assert done.returncode == 1
    assert "pulse_fft_err_pct" not in done.stdout
    assert "missing" in done.stderr


# ---- the generated model -------------------------------------------------------------------------

def test_generated_file_is_up_to_date():
    done = subprocess.run([sys.executable, str(ROOT / "channel" / "gen_channel.py"), "--check"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


def _gen():
    sys.path.insert(0, str(ROOT / "channel"))
    import gen_channel
    return gen_channel


def test_check_accepts_the_last_digits_of_a_fit():
    g = _gen()
    base = "* Rs = 32.653 ohm\nCX_1 X_1 0 2.31342e-13\n*  phase  -8.68  0.13\n"
    assert g.same_to_fit_precision(base, base)
    assert g.same_to_fit_precision(base, base.replace("32.653", "32.654"))         # 3e-5
    assert g.same_to_fit_precision(base, base.replace("2.31342e-13", "2.31343e-13"))
    assert g.same_to_fit_precision(base, base.replace("-8.68", "-8.67"))            # one last digit


def test_check_refuses_a_changed_model():
    g = _gen()
    base = "* Rs = 32.653 ohm\nCX_1 X_1 0 2.31342e-13\n*  phase  -8.68  0.13\n"
    assert not g.same_to_fit_precision(base, base.replace("2.31342e-13", "2.31642e-13"))   # 1.3e-3
    assert not g.same_to_fit_precision(base, base.replace("2.31342e-13", "4.62684e-13"))   # twice
    assert not g.same_to_fit_precision(base, base.replace("-8.68", "8.68"))                # sign
    assert not g.same_to_fit_precision(base, base.replace("-8.68", "-8.66"))                # two digits
    assert not g.same_to_fit_precision(base, base.replace("CX_1 X_1", "CX_1 X_2"))          # a node
    assert not g.same_to_fit_precision(base, base + "CX_2 X_2 0 1e-13\n")                  # an element
    assert not g.same_to_fit_precision(base, "")
    assert not g.same_to_fit_precision("nodes 109 / 436", "nodes 110 / 436")                  # a count


def test_generated_file_ports_and_elements():
    text = (ROOT / "channel" / "pkg_channel.spice").read_text()
    head = text.splitlines()[:3]
    assert any("GENERATED by channel/gen_channel.py" in line for line in head)
    subckts = {line.split()[1]: line.split()[2:] for line in text.splitlines() if line.startswith(".subckt")}
    assert subckts["pkg_channel"] == ["TA1", "TV", "TA2", "TCK", "RA1", "RV", "RA2", "RCK"]
    assert subckts["pkg_line_nopad"] == ["IN", "OUT"]
    cards = [line for line in text.splitlines() if line and line[0] not in "*."]
    kinds = {card[0].upper() for card in cards}
    assert kinds <= set("RLCKX"), kinds          # ideal R, L, C, K and subcircuit calls only
    pads = [card for card in cards if card.upper().startswith("CPAD")]
    assert len(pads) == 8 and all(float(card.split()[3]) == pytest.approx(200e-15) for card in pads)


def test_pdn_ports():
    text = (ROOT / "channel" / "pkg_pdn.spice").read_text()
    line = next(line for line in text.splitlines() if line.startswith(".subckt"))
    assert line.split()[1:] == ["pkg_pdn", "VIN", "VDD_TX", "VSS_TX", "VDD_RX", "VSS_RX", "GRET"]


# ---- channel/gen_touchstone.py: the Touchstone file's S-parameters, known answers and garbled input

def tiny_channel(victim="RS TV RV 50", extra=""):
    """A pkg_channel of 8 ports whose victim is one element from TV to RV; every other line is a short."""
    return "\n".join([".subckt pkg_channel TA1 TV TA2 TCK RA1 RV RA2 RCK", victim,
                      "R1 TA1 RA1 1e-3", "R2 TA2 RA2 1e-3", "R3 TCK RCK 1e-3", extra, ".ends pkg_channel", ""])


def test_touchstone_ladder_known_answers():
    sys.path.insert(0, str(ROOT / "channel"))
    import gen_touchstone as gt
    tv, rv = gt.PORTS.index("TV"), gt.PORTS.index("RV")
    # a series 50 ohm between 50 ohm ports: S21 = 2 Z0 / (2 Z0 + R) = 2/3, S11 = R / (2 Z0 + R) = 1/3
    s = gt.Ladder(tiny_channel()).sparams(1e9)
    assert s[rv, tv] == pytest.approx(2 / 3, abs=1e-9) and s[tv, rv] == pytest.approx(2 / 3, abs=1e-9)
    assert s[tv, tv] == pytest.approx(1 / 3, abs=1e-9)
    # a series 1 nH at 1 GHz: S21 = 2 Z0 / (2 Z0 + j w L), its phase the inductor's sign
    s = gt.Ladder(tiny_channel("LS TV RV 1e-9")).sparams(1e9)
    want = 100 / (100 + 2j * np.pi * 1e9 * 1e-9)
    assert abs(s[rv, tv] - want) < 1e-9
    # two coupled inductors in series aiding (k = 0.5): 1 + 1 + 2 * 0.5 = 3 nH
    s = gt.Ladder(tiny_channel("LA TV X 1e-9\nLB X RV 1e-9", "K1 LA LB 0.5")).sparams(1e9)
    assert abs(s[rv, tv] - 100 / (100 + 2j * np.pi * 1e9 * 3e-9)) < 1e-9
    for bad in (tiny_channel("DX TV RV dmod"),                 # an element the channel does not hold
                tiny_channel("LA TV RV 1e-9", "K1 LA LZ 0.5"),  # a coupling to an inductor not there
                tiny_channel("RS TV RV -50"),                   # a value that is not positive
                tiny_channel("RS TV RV abc"),
                tiny_channel().replace(".ends pkg_channel", ""),
                tiny_channel().replace("RCK", "RCX", 1)):       # ports not pkg_channel's
        with pytest.raises(gt.ChannelError):
            gt.Ladder(bad)
