#!/usr/bin/env python3
"""A stand-in for `ngspice -p DECK` in the offset bench's tests: it answers the commands that
benches/offset.py sends (set, echo, stop when time > T, status, delete, tran, resume, alter, meas)
in ngspice's formats, for an ideal receiver whose numbers the test puts in the deck's header as
`* FAKE name=value` lines:

  idle      pad level with no injected current (V)
  rpad      pad resistance seen by the injected current (ohm)
  off_even, off_odd    each slicer's trip at trim index 0, against the idle level (V at the pad)
  step      trip shift per trim index (V at the pad; the trip rises with the index)
  band      width of a band about each trip (V at the pad) in which the slicer's decisions alternate
            0101... by period, as the real slicers' patterned decisions do (0: none)
  mode      ok | exit (ends at start) | garble (meas prints no number) | error (meas prints an
            ngspice error) | nopause (tran and resume never pause) | nan (the pad level is nan) |
            norusage (rusage prints no counts)

A slicer reads 1 when the pad level in effect at its last clock edge before the read (the edge that made
the decision) is above its trip at the trim index in effect then; a read less than Q_VALID after that
edge finds Q still switching (mid-rail, which the bench must refuse), as sa_slicer's Q is valid only
from about 310 ps after the edge. `rusage` prints made-up transient counts. Bench-test input written
for the project (not a copy of ngspice).
"""
import re
import sys
from pathlib import Path

deck = Path(sys.argv[-1]).read_text()
header = re.search(r"(?m)^\.include (\S*header\S*)$", deck)
params = {"idle": 0.03, "rpad": 50.0, "off_even": 0.0, "off_odd": 0.0, "step": 0.5e-3, "band": 0.0, "mode": "ok"}
for text in (deck, Path(header.group(1)).read_text() if header else ""):
    for key, value in re.findall(r"(?m)^\* FAKE (\w+)=(\S+)$", text):
        params[key] = value if key == "mode" else float(value)
g_inj = float(re.search(r"(?m)^GINJ\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)$", deck).group(1))
mode = params["mode"]
if mode == "exit":
    sys.exit(3)

now = 0.0
stops = {}
next_stop = 8                         # the deck's .save entries come first in the debug list
pins = {f"{p}{b}": 0.0 for p in ("te", "to") for b in range(7)}   # the 7-bit trim: TRIM6 the sign
control = 0.0
history = [(0.0, dict(pins), control)]  # (from time, pins, control level)


def state_at(t):
    for t0, p, c in reversed(history):
        if t0 <= t:
            return p, c
    return history[0][1], history[0][2]


def code(p, prefix):
    mag = sum(int(p[f"{prefix}{b}"] > 0.9) << b for b in range(6))
    return mag if p[f"{prefix}6"] > 0.9 else -mag


def pad(c):
    return params["idle"] + params["rpad"] * c * g_inj


EDGE0 = {"qe": 0.2e-9 + 0.02e-9 + 0.46e-9, "qo": 0.2e-9 + 0.02e-9 + 1.07e-9}   # as the edge measure answers
Q_VALID = 0.31e-9


def q(name, t):
    k = (t - EDGE0[name]) // 1e-9
    edge = EDGE0[name] + k * 1e-9
    if t - edge < Q_VALID:
        return 0.9
    p, c = state_at(edge + 1e-13)
    prefix = "te" if name == "qe" else "to"
    trip = params["idle"] + params["off_even" if name == "qe" else "off_odd"] + params["step"] * code(p, prefix)
    if abs(pad(c) - trip) < params["band"] / 2:
        return 1.8 if round(t / 1e-9) % 2 else 0.0
    return 1.8 if pad(c) > trip else 0.0


def out(line):
    sys.stdout.write(line + "\n")
    sys.stdout.flush()


for raw in sys.stdin:
    cmd = raw.strip()
    out(f"ngspice 1 -> {cmd}")
    if cmd.startswith("echo "):
        out(cmd[5:])
    elif cmd == "quit":
        break
    elif cmd.startswith("stop when time > "):
        stops[next_stop] = float(cmd.split()[-1])
        next_stop += 1
    elif cmd == "status":
        for number, t in stops.items():
            out(f"{number}    stop when time > {t:g}")
    elif cmd.startswith("delete "):
        stops.pop(int(cmd.split()[1]), None)
    elif cmd.startswith("tran") or cmd == "resume":
        if mode == "nopause" or not stops:
            out("simulation done")
            continue
        number, t = min(stops.items(), key=lambda item: item[1])
        now = t + 1e-12
        out(f"{number} : condition met: stop  when time > {t:g}")
        out("doAnalyses: pause requested")
    elif cmd.startswith("alter "):
        m = re.match(r"alter (\w+) dc = (\S+)", cmd)
        name, value = m.group(1), float(m.group(2))
        if name == "vctl":
            control = value
        else:
            pins[name[1:]] = value
        history.append((now, dict(pins), control))
    elif cmd.startswith("meas tran "):
        label = cmd.split()[2]
        if mode == "garble":
            out(f"{label}  =  ????")
            continue
        if mode == "error":
            out(f"Error: measure  {label}  find(AT) : out of interval")
            continue
        m = re.search(r"when v\((\w+)\)=\S+ rise=(\d+)", cmd)
        if m:
            delay = 0.46e-9 if m.group(1) == "ckd" else 1.07e-9
            value = 0.2e-9 + 0.02e-9 + delay + (int(m.group(2)) - 1) * 1e-9
        elif "find v(" in cmd:
            node = re.search(r"find v\((\w+)\)", cmd).group(1)
            value = q(node, float(re.search(r"at=(\S+)", cmd).group(1)))
        elif "avg v(line)" in cmd:
            t0 = float(re.search(r"from=(\S+)", cmd).group(1))
            t1 = float(re.search(r"to=(\S+)", cmd).group(1))
            value = float("nan") if mode == "nan" else pad(state_at(0.5 * (t0 + t1))[1])
        else:
            out(f"Error: unknown measure {cmd}")
            continue
        out(f"{label:<20}=  {value:.6e}")
    elif cmd.startswith("rusage "):
        if mode == "norusage":
            continue
        out("Transient iterations = 12345")
        out("")
        out("Transient timepoints = 2345")
    elif cmd.startswith("set "):
        pass
    else:
        out(f"Error: unknown command {cmd}")
