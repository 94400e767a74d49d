"""Tests of the decks that benches/jiroa_bench.py writes: the pad-eye check (pad_deck) must carry the
lane's own transmit side, supply and channel (the same lines as lane_deck's), and only front ends at
the receiver pads: no clock path, slicer or deserialiser.
Run: python3 -m pytest tests/test_bench_decks.py"""
import re

import numpy as np
import pytest
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import jiroa_bench as jb  # noqa: E402
from waves import pulse_value  # noqa: E402  (a PULSE source as SPICE defines it)

CODES = {"trim_e": 0, "trim_o": 0, "dly": 8}


def instances(text):
    """{instance name: (nodes, subcircuit)} of the X lines of a deck."""
    out = {}
    for line in text.splitlines():
        if line.startswith("X"):
            words = line.split()
            out[words[0]] = (words[1:-1], words[-1])
    return out


def test_pad_deck_has_the_lanes_transmit_side():
    lane, lane_streams, lane_stop = jb.lane_deck(1.8, CODES)
    pad, pad_streams, pad_stop = jb.pad_deck()
    shared = "\n".join(jb.transmit_side(lane_streams))
    assert shared in lane and shared in pad
    assert pad_streams == lane_streams and pad_stop == lane_stop
    # the same transient as the lane's
    assert re.findall(r"(?m)^\.tran .*$", pad) == re.findall(r"(?m)^\.tran .*$", lane)


def test_pad_deck_ends_every_line_in_a_front_end_only():
    pad = instances(jb.pad_deck()[0])
    kinds = {sub for _, sub in pad.values()}
    assert not kinds & {"grs_rx", "grs_rx_clk", "sa_slicer", "des2to8", "dly_cell"}
    front_ends = {nodes[0] for nodes, sub in pad.values() if sub == "fe_wired"}
    assert front_ends == {"rv", "ra1", "ra2", "rck"}
    # the lane's own receivers are the whole grs_rx and grs_rx_clk on rv and rck
    lane = instances(jb.lane_deck(1.8, CODES)[0])
    assert lane["XRX"][1] == "grs_rx" and lane["XRX"][0][0] == "rv"
    assert lane["XRXC"][1] == "grs_rx_clk" and lane["XRXC"][0][0] == "rck"


# ----------------------------------------------------------------------------------------------------
# The delay-code stimulus of the two stepping decks with PULSE sources (benches/blocks/clock_path_full.cir,
# the reference of the split clock path, and dly_cell.cir): S4..S0 count in binary, code 0 until t1, then
# code k in slot k (dly_trunk.cir's code sources come from benches/characterise.py code_sources, tested in
# tests/test_characterise.py)

def deck_params(text):
    """The .param values of a deck fragment (numbers with SPICE's n / p suffixes)."""
    scale = {"n": 1e-9, "p": 1e-12, "f": 1e-15, "": 1.0}
    out = {}
    for line in re.findall(r"(?m)^\.param (.*)$", text):
        for name, num, suffix in re.findall(r"(\w+)=([-\d.e+]+)([npf]?)\b", line):
            out[name] = float(num) * scale[suffix]
    return out


def pulse_level(line, params, t, vdd=1.0):
    """The level of a PULSE(V1 V2 TD TR TF PW PER) source line at time t, its braces evaluated."""
    args = re.search(r"PULSE\((.*)\)", line).group(1)
    words = re.findall(r"\{[^}]*\}|\S+", args)
    env = dict(params, vdd=vdd)
    v1, v2, td, tr, tf, pw, per = [eval(w.strip("{}"), {}, env) if w.startswith("{") else float(w) for w in words[:7]]
    return pulse_value(t, v1, v2, td, tr, tf, pw, per)


def codes_in_slots(name):
    text = (ROOT / "benches" / "blocks" / f"{name}.cir").read_text()
    params = deck_params(text)
    lines = {int(m.group(1)): m.group(0) for m in re.finditer(r"(?m)^VS(\d) .*$", text)}
    assert sorted(lines) == [0, 1, 2, 3, 4]
    # every S pin behind 1 kohm (a logic driver)
    for b in range(5):
        assert re.search(rf"(?m)^RS{b} s{b}_s s{b} 1k$", text)
    t1, ts = params["t1"], params["tslot"]
    mids = [t1 / 2] + [t1 + (k - 0.5) * ts for k in range(1, 32)]
    codes = []
    for t in mids:
        bits = [pulse_level(lines[b], params, t) for b in range(5)]
        assert all(v in (0.0, 1.0) for v in bits), bits
        codes.append(sum(int(v) << b for b, v in enumerate(bits)))
    return codes, params


def test_clock_path_deck_steps_the_codes_in_order():
    codes, params = codes_in_slots("clock_path_full")
    assert codes == list(range(32))
    assert abs(params["tslot"] - 4.5e-9) < 1e-15 and abs(params["t1"] - 9.5e-9) < 1e-15


def test_dly_cell_deck_steps_the_codes_in_order():
    codes, params = codes_in_slots("dly_cell")
    assert codes == list(range(32))
    # one run: the code sources start at code 0 and the deck holds no second (duty) run
    text = (ROOT / "benches" / "blocks" / "dly_cell.cir").read_text()
    lines = [m.group(0) for m in re.finditer(r"(?m)^VS\d .*$", text)]
    assert all(pulse_level(line, params, 0.0) == 0.0 for line in lines)
    assert not re.search(r"(?m)^\s*(alterparam|reset|tran )", text)


def test_the_delay_decks_hold_one_cell_on_one_thread():
    for name in ("clock_path_full", "dly_cell", "dly_trunk"):
        text = (ROOT / "benches" / "blocks" / f"{name}.cir").read_text()
        cells = [line for line in text.splitlines() if line.startswith("X") and line.split()[-1] == "dly_cell"]
        assert len(cells) == 1, name
        assert "set num_threads=1" in text and re.search(r"(?m)^\.options klu", text)
    text = (ROOT / "benches" / "blocks" / "clock_path_full.cir").read_text()
    # the other 15 bits' cells as their input capacitance on each trunk
    assert re.search(r"(?m)^COB ck vss_rx \{15\*dly_cin\}$", text) and re.search(r"(?m)^COBB ckb vss_rx \{15\*dly_cin\}$", text)


def test_the_split_clock_path_decks():
    # clock_path.cir: the path up to the trunks, all 16 cells as their input capacitance, no cell, no code
    text = (ROOT / "benches" / "blocks" / "clock_path.cir").read_text()
    found = instances(text)
    assert not [k for k, (_, sub) in found.items() if sub in ("dly_cell", "sa_slicer", "ckb_dummy")]
    assert found["XRXC"] == (["rck", "gret", "ck", "ckb", "ck250", "ck125", "crx_vdd", "vss_rx"], "grs_rx_clk")
    assert re.search(r"(?m)^COB ck vss_rx \{16\*dly_cin\}$", text) and re.search(r"(?m)^COBB ckb vss_rx \{16\*dly_cin\}$", text)
    assert not re.search(r"(?m)^VS\d ", text)
    assert "wrdata clock_trunk.txt v(ck) v(ckb) v(vdd_rx) v(vss_rx)" in text
    # dly_trunk.cir: the cell with grs_rx's loads on CKD and CKDB; its trunks and codes come from the bench
    text = (ROOT / "benches" / "blocks" / "dly_trunk.cir").read_text()
    found = instances(text)
    assert found["XD"] == (["in", "inb", "s4", "s3", "s2", "s1", "s0", "ckd", "ckdb", "vdd_dl", "0"], "dly_cell")
    assert found["XSE"][1] == found["XSO"][1] == "sa_slicer"
    assert found["XSE"][0][2] == "ckd" and found["XSO"][0][2] == "ckdb"
    assert found["XDS"] == (["ckd", "vdd_ld", "0"], "ckb_dummy") and found["XDB"] == (["ckdb", "vdd_ld", "0"], "ckb_dummy")
    assert found["XSE"][0][-2:] == ["vdd_ld", "0"]          # the loads on their own rail: VDL is the cell's alone
    for b in range(5):
        assert re.search(rf"(?m)^RS{b} s{b}_s s{b} 1k$", text)
    assert not re.search(r"(?m)^(VS\d|BCK|VCK)", text)          # written in front by the bench script
    assert "tran 8p $&tcode0" in text and "tran 16p $&tend" in text


def test_code_pins_tie_to_the_bench_code_source_not_the_receiver_rails():
    # the lane's static codes: a 1 behind 1 kohm to CODEHI ({vdd}), a 0 to ground; never a package rail
    import jiroa_bench as jb
    lines = jb.code_sources({"trim_e": 0, "trim_o": 65, "dly": 6})     # trim_o: TRIM6 (the sign) and TRIM0
    assert "VCODEHI codehi 0 {vdd}" in lines
    ties = {l.split()[1]: l.split()[2] for l in lines if l.startswith("R")}
    assert ties["to6"] == "codehi" and ties["to0"] == "codehi" and ties["to1"] == "0" and ties["to4"] == "0"
    assert ties["dly1"] == "codehi" and ties["dly2"] == "codehi" and ties["dly0"] == "0"
    assert all(v in ("codehi", "0") for v in ties.values()) and len(ties) == 7 + 7 + 5
    with pytest.raises(jb.BenchError):
        jb.code_sources({"trim_e": 128, "trim_o": 0, "dly": 0})


def test_lane_flags_reads_the_bit_flag_field():
    report = {"bit7_flags": 16.0, "bit3_flags": 0.0}
    assert jb.lane_flags(report, 7) == 16
    assert jb.lane_flags(report, 3) == 0


@pytest.mark.parametrize("report", [{}, {"bit7_flags": "x"}, {"bit7_flags": 2.5}, {"bit7_flags": -1.0},
                                    {"bit7_flags": 32.0}])
def test_lane_flags_refuses_a_missing_or_garbled_field(report):
    with pytest.raises(jb.BenchError):
        jb.lane_flags(report, 7)


def test_lane_codes_refuse_a_flagged_bit():
    report = {"bit7_trim_e": 0.0, "bit7_trim_o": 1.0, "bit7_dly": 9.0}
    assert jb.lane_codes({**report, "bit7_flags": 0.0}, 7) == {"trim_e": 0, "trim_o": 1, "dly": 9}
    with pytest.raises(jb.BenchError):
        jb.lane_codes({**report, "bit7_flags": 8.0}, 7)


# ----------------------------------------------------------------------------------------------------
# The transmitter's IDLE pin in every deck that instantiates the driver (netlists/grs_tx.spice): the
# port counts of grs_tx and grs_tx_drv, and IDLE tied behind 1 kohm to the logic's level, low in mission

def tx_ports():
    """{grs_tx: ports, grs_tx_drv: ports} from netlists/grs_tx.spice."""
    text = (ROOT / "netlists" / "grs_tx.spice").read_text()
    return {m.group(1): m.group(2).split() for m in re.finditer(r"(?m)^\.subckt (grs_tx\w*) (.*)$", text)}


def resistor_ties(text):
    """{node: (other node, value)} of the two-terminal R lines of a deck."""
    out = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 4 and words[0][0] in "Rr":
            out.setdefault(words[1], []).append((words[2], words[3]))
            out.setdefault(words[2], []).append((words[1], words[3]))
    return out


def test_grs_tx_carries_the_idle_pin():
    ports = tx_ports()
    assert ports["grs_tx_drv"] == ["E", "O", "CK", "CKB", "IDLE", "LINE", "VDD", "VSS"]
    assert ports["grs_tx"] == ["D0", "D1", "D2", "D3", "D4", "D5", "D6", "D7", "CK", "CKB", "RSTN", "IDLE",
                               "LINE", "CK250", "VDD", "VSS"]


MISSION_DECKS = ["driver_current", "drv_iv", "drv_levels", "drv_loads", "data_fe", "clock_path",
                 "clock_path_full", "tx_swing"]
# benches/blocks/tx_idle.cir drives IDLE high, then low (its own tests below)


@pytest.mark.parametrize("name", MISSION_DECKS + ["lane", "padeye", "fe_idle"])
def test_every_driver_instance_ties_idle_as_the_logic_does(name):
    if name == "lane":
        text = jb.lane_deck(1.8, CODES)[0]
    elif name == "padeye":
        text = jb.pad_deck()[0]
    else:
        text = (ROOT / "benches" / "blocks" / f"{name}.cir").read_text()
    if name in ("drv_iv", "drv_levels", "drv_loads"):   # the driver sits inside the copies' subcircuit
        body = re.search(r"(?ms)^\.subckt drv_src .*?^\.ends", text).group(0)
        found = instances("\n".join(line for line in body.splitlines()[1:-1]))
    else:
        found = instances(text)
    ports = tx_ports()
    drivers = {k: v for k, v in found.items() if v[1] in ports}
    assert drivers, f"{name}: no transmitter instance"
    ties = resistor_ties(text)
    volts = {w[0]: w for w in (line.split() for line in text.splitlines()) if w and w[0][0] in "Vv"}
    for inst, (nodes, sub) in drivers.items():
        assert len(nodes) == len(ports[sub]), f"{name} {inst}: {len(nodes)} nodes for {sub}"
        idle = nodes[ports[sub].index("IDLE")]
        (other, value), = ties[idle]               # one resistor, 1 kohm, to a level
        assert value == "1k", (name, inst, value)
        if name == "fe_idle":                        # the idle transmitter: IDLE high from {vdd}
            assert volts[next(k for k, w in volts.items() if w[1] == other)][3] == "{vdd}"
        else:                                        # mission: low, to the logic's ground
            assert other == "0", (name, inst, other)


def test_offset_deck_idles_its_transmitter_with_clocks_running():
    import offset
    text = offset.deck_text("H.spice", "N.spice", "tt", "1")
    found = instances(text)
    nodes, sub = found["XTX"]
    ports = tx_ports()[sub]
    assert sub == "grs_tx_drv" and len(nodes) == len(ports)
    assert nodes[ports.index("LINE")] == "far"                        # the far end of the package line
    assert found["XLINE"] == (["line", "far"], "pkg_line_nopad")
    idle = nodes[ports.index("IDLE")]
    (other, value), = resistor_ties(text)[idle]
    assert value == "1k" and re.search(rf"(?m)^V\w+ {other} 0 {{vdd}}$", text)     # IDLE high
    for pin in ("CK", "CKB"):        # its clocks run: the bench's trapezoids from B sources (no breakpoints;
        node = nodes[ports.index(pin)]   # tests/test_offset.py checks them against the PULSE pair)
        (src, r), = resistor_ties(text)[node]
        assert r == "50" and re.search(rf"(?m)^B\w+ {src} 0 V = {{vdd}}\*.*floor\(", text)


def pwl_level(text, name, t):
    """The level (0 or 1 for 0 or {vdd}) of the PWL source NAME of a deck at time t."""
    line = re.search(rf"(?m)^{name} \S+ 0 PWL\((.*)\)$", text).group(1).replace("{vdd}", "1").split()
    times, levels = [float(x) for x in line[0::2]], [float(x) for x in line[1::2]]
    return float(jb.np.interp(t, times, levels))


def test_tx_swing_windows_lie_over_the_ends_of_settled_runs():
    text = (ROOT / "benches" / "blocks" / "tx_swing.cir").read_text()
    t_ck0, ui = 0.52e-9, 0.5e-9
    for polarity, windows in jb.TX_SWING_WINDOWS.items():
        want = 1.0 if polarity == "ones" else 0.0
        assert len(windows) == 2
        for a, b in windows:
            assert b - a == pytest.approx(2e-9)
            # the half periods whose bits reach the far end in the window (0.4 ns after they start), and
            # the 12 before them (so a run of at least 16 has settled): E carries even h, O odd h, each
            # changing 150 ps after the edge before its half period
            h_last = int((b - 0.4e-9 - t_ck0) // ui)
            for h in range(h_last - 15, h_last + 1):
                t = t_ck0 + h * ui + 0.25e-9                               # mid half period at the driver
                assert pwl_level(text, "VE" if h % 2 == 0 else "VO", t) == want, (polarity, a, h)
            # the next run's first bit starts no earlier than 0.2 ns before the window ends
            h_next = h_last + 1
            assert pwl_level(text, "VE" if h_next % 2 == 0 else "VO", t_ck0 + h_next * ui + 0.25e-9) == 1.0 - want \
                or h_next >= 88



# ----------------------------------------------------------------------------------------------------
# benches/blocks/tx_idle.cir: grs_tx_drv's four instances written out with their own supply ammeters,
# IDLE high over the idle window and low over the mission window, windows of whole clock periods

def test_tx_idle_deck_holds_grs_tx_drvs_instances():
    text = (ROOT / "netlists" / "grs_tx.spice").read_text()
    body = re.search(r"(?ms)^\.subckt grs_tx_drv (.*?)$(.*?)^\.ends", text)
    ports = body.group(1).split()
    inner = instances(body.group(2))
    deck = instances((ROOT / "benches" / "blocks" / "tx_idle.cir").read_text())
    # the deck's nets for grs_tx_drv's ports (its supplies split into the two ammeters' nodes)
    net = dict(zip(ports, ["e", "o", "ck", "ckb", "idle", "tv", None, "0"]))
    assert set(inner) <= set(deck)
    assert {sub for n, (_, sub) in deck.items() if n not in inner} == {"pkg_channel", "fe_wired"}
    for name, (nodes, sub) in inner.items():
        got_nodes, got_sub = deck[name]
        assert got_sub == sub
        supply = "vpd" if sub == "grs_predrv" else "vpu"
        want = [net.get(n, n.lower()) if n != "VDD" else supply for n in nodes]
        assert got_nodes == want, name


def test_tx_idle_windows_lie_in_their_states():
    text = (ROOT / "benches" / "blocks" / "tx_idle.cir").read_text()
    t_ck0 = 0.52e-9
    (ia, ib), (ma, mb) = jb.TX_IDLE_WINDOWS["idle"], jb.TX_IDLE_WINDOWS["mission"]
    for a, b in ((ia, ib), (ma, mb)):
        for x in (a, b):                                        # CK rising edges: whole periods
            assert (x - t_ck0) / 1e-9 == pytest.approx(round((x - t_ck0) / 1e-9), abs=1e-6)
    assert pwl_level(text, "VIDLE", ia) == 1.0 and pwl_level(text, "VIDLE", ib) == 1.0
    assert pwl_level(text, "VIDLE", ma) == 0.0 and pwl_level(text, "VIDLE", mb) == 0.0
    stop = float(re.search(r"(?m)^\.tran \S+ (\S+)n$", text).group(1)) * 1e-9
    assert mb <= stop
    (other, value), = resistor_ties(text)["idle"]
    assert value == "1k" and other == "idles"


def test_driver_iv_puts_the_eleven_runs_on_one_grid(tmp_path, monkeypatch):
    # drv_iv.cir writes one file a held voltage; drv_iv.txt holds them in the columns of the deck of eleven
    # copies (time, the bench clock, the eleven currents) for model/ami/gen_ibis.py
    import characterise
    holds = (-1, -0.75, -0.5, -0.25, -0.1, 0, 0.1, 0.25, 0.5, 0.75, 1)
    for k in range(11):
        t = np.sort(np.concatenate(([0.0, 12.6e-9], np.random.default_rng(k).uniform(0, 12.6e-9, 3000))))
        characterise.write_wrdata(tmp_path / f"drv_iv_{k}.txt", t, [np.sin(t / 1e-9), (k - 5) * 1e-3 + 0 * t,
                                                                     holds[k] * 1.8 + 0 * t])
    monkeypatch.setattr(jb, "run_fragment", lambda env, name, folder=None: (tmp_path, ""))
    env = {"SIGNOFF_VDD": "1.8"}
    jb.driver_iv(env)
    grid, w = jb.meas.split_wrdata(jb.meas.read_wrdata(tmp_path / "drv_iv.txt", ncols=24))
    assert grid[0] == 0 and grid[-1] == pytest.approx(12.6e-9) and np.allclose(np.diff(grid), 1e-12)
    assert np.max(np.abs(w[0] - np.sin(grid / 1e-9))) < 1e-3
    assert [round(float(np.mean(i)) * 1e3, 9) for i in w[1:]] == [k - 5 for k in range(11)]
    # a run held at another voltage than its own (two holds swapped), or that stops short, fails
    t = np.linspace(0, 12.6e-9, 100)
    characterise.write_wrdata(tmp_path / "drv_iv_4.txt", t, [t * 0, t * 0, 0.25 * 1.8 + t * 0])
    with pytest.raises(jb.BenchError):
        jb.driver_iv(env)
    t = np.linspace(0, 10e-9, 100)
    characterise.write_wrdata(tmp_path / "drv_iv_4.txt", t, [t * 0, t * 0, -0.1 * 1.8 + t * 0])
    with pytest.raises(jb.BenchError):
        jb.driver_iv(env)


def off_ac(c_f, g_s=0.0, f=None):
    """drv_off_ac.txt's rows for a pin that is C_F in parallel with G_S: the current into the holding
    source VH is minus the pin's, (G + j w C) per volt."""
    f = np.logspace(8, np.log10(5e9), 17) if f is None else f
    y = g_s + 2j * np.pi * f * np.asarray(c_f)
    return np.column_stack([f, -y.real + 0 * f, -y.imag])


def test_off_capacitance_known_answers():
    assert jb.off_capacitance(off_ac(56.5e-15)) == pytest.approx(56.5e-15, rel=1e-9)
    # twice the capacitance reads twice (a factor 2 in 2 pi f is caught)
    assert jb.off_capacitance(off_ac(113e-15)) == pytest.approx(113e-15, rel=1e-9)
    f = np.logspace(8, np.log10(5e9), 17)
    with pytest.raises(jb.BenchError):          # a sign turned round: a negative capacitance
        jb.off_capacitance(off_ac(-56.5e-15))
    with pytest.raises(jb.BenchError):          # a capacitance that moves 10 % over the band
        jb.off_capacitance(off_ac(56.5e-15 * (1 + 0.1 * np.log10(f / 1e8) / np.log10(50)), f=f))
    with pytest.raises(jb.BenchError):          # a resistor beside it: 1 kohm against 0.36 mS at 1 GHz
        jb.off_capacitance(off_ac(56.5e-15, g_s=1e-3))
    with pytest.raises(jb.BenchError):          # a band that stops short of 1 GHz
        jb.off_capacitance(off_ac(56.5e-15, f=np.logspace(8, 8.9, 10)))
    with pytest.raises(jb.BenchError):          # garbled: two columns
        jb.off_capacitance(off_ac(56.5e-15)[:, :2])
    bad = off_ac(56.5e-15)
    bad[3, 2] = np.nan
    with pytest.raises(jb.BenchError):
        jb.off_capacitance(bad)


def test_driver_off_reads_its_two_files(tmp_path, monkeypatch):
    np.savetxt(tmp_path / "drv_off_ac.txt", off_ac(56.5e-15))
    v = np.linspace(-1.8, 1.8, 81)
    np.savetxt(tmp_path / "drv_off_dc.txt", np.column_stack([v, 0 * v]))
    monkeypatch.setattr(jb, "run_fragment", lambda env, name, folder=None: (tmp_path, ""))
    printed = []
    monkeypatch.setattr(jb, "figure", lambda name, value, *a: printed.append((name, value)))
    jb.driver_off({"SIGNOFF_VDD": "1.8"})
    assert printed == [("tx_c_comp_ff", pytest.approx(56.5))]
    # a sweep that is not -VDD .. +VDD in 81 points fails
    np.savetxt(tmp_path / "drv_off_dc.txt", np.column_stack([v[:80], 0 * v[:80]]))
    with pytest.raises(jb.BenchError):
        jb.driver_off({"SIGNOFF_VDD": "1.8"})
    np.savetxt(tmp_path / "drv_off_dc.txt", np.column_stack([v, 0 * v]))
    with pytest.raises(jb.BenchError):
        jb.driver_off({"SIGNOFF_VDD": "1.71"})


@pytest.mark.parametrize("path", sorted((ROOT / "benches" / "blocks").glob("*.cir")), ids=lambda p: p.name)
def test_every_deck_line_outside_control_is_a_comment_an_element_or_a_dot_card(path):
    # a comment that lost its star is an element line to ngspice (a deck that fails, or worse, runs)
    inside = False
    for lineno, line in enumerate(path.read_text().splitlines(), start=1):
        word = line.strip()
        if word.lower() == ".control":
            inside = True
        if inside or not word:
            inside = inside and word.lower() != ".endc"
            continue
        assert word[0] in "*.+" or re.match(r"[RCLVIXBEGFHKMQDSrclvixbegfhkmqds]\w*\s", word), f"{path.name}:{lineno}: {line!r}"
