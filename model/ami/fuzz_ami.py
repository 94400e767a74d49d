#!/usr/bin/env python3
"""Feed the AMI libraries malformed and absurd input; every case must get a message and none may crash.

    python3 model/ami/fuzz_ami.py --cases 800 --seed 1 [--locale de_DE.UTF-8] [--lib build/model/ami/jiroa_tx.so ...]

Runs in its own process (tests/test_ami.py starts it with subprocess, so that a crash is a failed exit,
not a lost test run). Each case is one AMI_Init, then two AMI_GetWave calls and AMI_Close on whatever
handle came back, through ctypes with the standard's C types (long, double, char**, void**). A case is
drawn (numpy's default_rng(seed), so the same seed gives the same cases) from:
One part of each case is drawn (none, the parameters, the timing, the impulse, the GetWave calls, the
handle's life) and only that part carries a defect:
- the parameter string: a valid one with one defect (a character deleted, doubled or replaced by a
  parenthesis, quote or random byte; the root renamed; a value replaced by NaN, inf, a huge or negative
  number, a word, an empty string or two values; a value quoted ("5.15"), in hex (0x1p+2), with a '+',
  with a space inside its quotes, with a decimal comma, or inf/nan text; a parameter dropped, repeated,
  unknown or nested; the string cut short or followed by text; random bytes; an empty string; NULL), or
  a valid one with spaces around a value inside its parentheses (no defect);
- the sample interval and bit time: 0, negative, NaN, inf, 1e-30, 1e30, or a sample interval above half
  the bit time (or the valid ones);
- the impulse: empty (row_size 0), negative row_size, one to three samples, NULL, NaN inside, negative
  aggressors (or a valid 24-UI one);
- the GetWave calls: an empty block, a negative size, NaN samples, a NULL wave, a NULL handle (or a
  valid block);
- the handle's life: a second AMI_Close (it must return 0), AMI_GetWave after AMI_Close (an error),
  AMI_Close(NULL) (0), a handle never made, the other library's handle (an error and 0 there).
With --locale NAME (found through LOCPATH if set), about half of the cases, drawn, run under
setlocale(LC_ALL, NAME) and again in the "C" locale, and every string and number the libraries hand
back must be the same in both; the run fails when NAME does not load or has no decimal comma.
A case passes when AMI_Init returned a non-NULL msg that decodes as text, AMI_parameters_out decodes
as a tree of the model's root, a case with a defect says `error` in msg (Init) or in the status of
AMI_parameters_out (GetWave), a valid one says `ok`, AMI_Close returns 1 on the live handle, and the
process is still alive. Prints fuzz_cases, fuzz_defect_cases, fuzz_locale_cases, fuzz_failures (and
each failure's case), exit 0 only when no case failed.
"""
import argparse
import ctypes
import locale
import math
import sys
from ctypes import POINTER, byref, c_char_p, c_double, c_long, c_void_p
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(Path(__file__).resolve().parent))
import ami_ref  # noqa: E402

UI = 500e-12
SPU = 16
VALID = {
    "jiroa_tx": {"drv_asym": 0.0072, "drv_edge_s": 8.9e-11, "drv_edge_end_s": 2.1e-10, "drv_width_s": 3.96e-10},
    "jiroa_rx": {"fe_gain": 5.15, "fe_pole_hz": 2.98e9, "fe_delay_s": 2.1e-12, "slc_aperture_width_s": 2.87e-11,
                 "rx_ignore_ui": 4, "rx_train_ui": 8},
}


def load(path):
    lib = ctypes.CDLL(str(path))
    lib.AMI_Init.argtypes = [POINTER(c_double), c_long, c_long, c_double, c_double, c_char_p,
                             POINTER(c_char_p), POINTER(c_void_p), POINTER(c_char_p)]
    lib.AMI_Init.restype = c_long
    lib.AMI_GetWave.argtypes = [POINTER(c_double), c_long, POINTER(c_double), POINTER(c_char_p), c_void_p]
    lib.AMI_GetWave.restype = c_long
    lib.AMI_Close.argtypes = [c_void_p]
    lib.AMI_Close.restype = c_long
    return lib


def mutate_params(rng, root):
    """(parameter bytes or None, has_defect)."""
    vals = dict(VALID[root])
    good = ami_ref.params_string(root, vals).encode()
    kind = int(rng.integers(0, 18))
    names = list(vals)
    if kind == 0:
        return good, False
    if kind == 1:       # a character deleted
        i = int(rng.integers(0, len(good)))
        return good[:i] + good[i + 1:], None     # may or may not still be valid (a space)
    if kind == 2:       # a structural character inserted
        i = int(rng.integers(0, len(good)))
        return good[:i] + bytes([b"()\"" [int(rng.integers(0, 3))]]) + good[i:], True
    if kind == 3:       # a random byte replaced
        i = int(rng.integers(0, len(good)))
        return good[:i] + bytes([int(rng.integers(1, 256))]) + good[i + 1:], None
    if kind == 4:
        return ami_ref.params_string("jiroa_zz", vals).encode(), True
    if kind == 5:       # a bad value
        k = names[int(rng.integers(0, len(names)))]
        bad = ["nan", "inf", "-inf", "1e308", "-1e3", "abc", '""', "1 2", "1.5.2", "--1", "1e99"][int(rng.integers(0, 11))]
        s = good.decode().replace(f"({k} {vals[k]!r})" if isinstance(vals[k], float) else f"({k} {vals[k]})", f"({k} {bad})")
        return s.encode(), True
    if kind == 6:       # dropped
        k = names[int(rng.integers(0, len(names)))]
        del vals[k]
        return ami_ref.params_string(root, vals).encode(), True
    if kind == 7:       # repeated
        k = names[int(rng.integers(0, len(names)))]
        return good[:-1] + f"({k} {vals[k]})".encode() + b")", True
    if kind == 8:       # unknown
        return good[:-1] + b"(bogus 1))", True
    if kind == 9:       # nested group
        return good[:-1] + b"(grp (a 1)))", True
    if kind == 10:      # cut short
        return good[: int(rng.integers(0, len(good) - 1))], True
    if kind == 11:      # trailing text
        return good + b" (x 1)", True
    if kind == 12:      # random bytes
        return bytes(int(b) for b in rng.integers(1, 256, int(rng.integers(0, 200)))), True
    if kind == 13:
        return b"", True
    if kind == 14:
        return None, True
    if kind == 15:      # deep nesting
        depth = int(rng.integers(1, 5000))
        return b"(" * depth + b")" * depth, True
    k = names[int(rng.integers(0, len(names)))]
    texts = {n: value_text(v) for n, v in vals.items()}
    v = texts[k]
    if kind == 16:      # a value that strtod would take but the C locale's decimal grammar does not
        bad = [f'"{v}"', "0x1p+2", "0X10", f"+{v}", f'" {v}"', f'"{v} "', v.replace(".", ",") if "." in v else v + ",5",
               "infinity", "NaN", "-inf", "1e", ".", "-", "1e+", "0x"][int(rng.integers(0, 15))]
        texts[k] = bad
        return tree(root, texts).encode(), True
    # spaces around a value inside its parentheses: tree whitespace, valid
    return tree(root, texts).replace(f"({k} {v})", f"( {k}  {v}\t )").encode(), False


def value_text(v):
    """A value as pyibis-ami writes it (ami_ref.params_string)."""
    return repr(v) if isinstance(v, float) else str(v)


def tree(root, texts):
    """The parameter tree of these value texts."""
    return "(" + root + " " + "".join(f"({k} {t})" for k, t in texts.items()) + ")"


def timing(rng):
    kind = int(rng.integers(0, 9))
    ts, ui = UI / SPU, UI
    if kind == 0 or kind > 5:
        return ts, ui, False
    bad = [0.0, -1e-12, math.nan, math.inf, 1e-30, 1e30][int(rng.integers(0, 6))]
    if kind == 1:
        return bad, ui, True
    if kind == 2:
        return ts, bad, True
    if kind == 3:
        return UI * 0.6, UI, True
    if kind == 4:
        return bad, bad, True
    return 1e-30, 1e30, True


def impulse(rng):
    """(array or None, row_size, aggressors, has_defect)."""
    kind = int(rng.integers(0, 10))
    good = np.zeros(24 * SPU)
    good[3] = SPU / UI
    if kind <= 3:
        return good, good.size, 0, False
    if kind == 4:
        return good, 0, 0, True
    if kind == 5:
        return good, -int(rng.integers(1, 1 << 40)), 0, True
    if kind == 6:
        n = int(rng.integers(1, 4))
        return good[:n].copy(), n, 0, False        # short: filtered and returned, a note in msg
    if kind == 7:
        return None, good.size, 0, True
    if kind == 8:
        g = good.copy()
        g[int(rng.integers(0, g.size))] = math.nan
        return g, g.size, 0, True
    return good, good.size, -int(rng.integers(1, 100)), True


def impulse_good():
    good = np.zeros(24 * SPU)
    good[3] = SPU / UI
    return good, good.size, 0, False


def getwave(lib, wptr, size, clocks, handle, trace):
    """One AMI_GetWave: (rc, status text or None); what it handed back is appended to trace."""
    out = c_char_p()
    rc = lib.AMI_GetWave(wptr, size, clocks, byref(out), handle)
    status = None if out.value is None else out.value.decode(errors="replace")
    trace.append(("getwave", rc, status, bytes(wptr) if wptr is not None else None,
                  tuple(clocks[: next((i for i, c in enumerate(clocks) if c == -1), len(clocks))])))
    return rc, status


def init(lib, root, params, ts, ui, h, row, aggr):
    buf = None if h is None else (c_double * max(1, h.size))(*h)
    msg, out, handle = c_char_p(), c_char_p(), c_void_p()
    rc = lib.AMI_Init(buf, row, aggr, ts, ui, params, byref(out), byref(handle), byref(msg))
    return rc, msg.value, out.value, handle, (None if buf is None else bytes(buf))


def run_case(lib, root, rng, other=None):
    """(ok, description, has_defect, trace). One part of the call is drawn to carry a defect (or none).
    other: (root, lib) of the other library, for a handle of the wrong library. trace: everything the
    library handed back (msg, trees, return codes, waves, clocks), to compare one locale with another."""
    part = int(rng.integers(0, 6))     # 0 none, 1 the parameters, 2 the timing, 3 the impulse, 4 GetWave, 5 the handle
    params, p_bad = mutate_params(rng, root) if part == 1 else (ami_ref.params_string(root, VALID[root]).encode(), False)
    ts, ui, t_bad = timing(rng) if part == 2 else (UI / SPU, UI, False)
    h, row, aggr, h_bad = impulse(rng) if part == 3 else impulse_good()
    rc, msg, out, handle, h_out = init(lib, root, params, ts, ui, h, row, aggr)
    trace = [("init", rc, msg, out, h_out)]
    desc = f"{root} params={params!r:.80} ts={ts!r} ui={ui!r} row={row} aggr={aggr}"
    if msg is None:
        return False, desc + ": msg is NULL", True, trace
    text = msg.decode("utf-8", errors="replace")
    if out is None or not out.decode(errors="replace").startswith(f"({root} "):
        return False, desc + f": AMI_parameters_out is {out!r}", True, trace
    defect_init = bool(t_bad or h_bad or p_bad)
    if p_bad is None:               # a deletion or replacement that may have left it valid
        defect_init = bool(t_bad or h_bad) or "error" in text
    init_says_error = "error" in text
    if defect_init != init_says_error:
        return False, desc + f": defect={defect_init} but msg {text!r}", defect_init, trace
    # two GetWave calls, one possibly with a defect, then Close
    gw_kind = int(rng.integers(0, 6)) if part == 4 else 0
    life = int(rng.integers(0, 5)) if part == 5 else -1
    n = 4 * SPU
    wave = (c_double * n)(*np.sin(np.arange(n)))
    clocks = (c_double * (n + 8))()
    use_handle = handle if gw_kind != 5 else c_void_p()
    size = {1: 0, 2: -7}.get(gw_kind, n)
    if gw_kind == 3:
        wave[5] = math.nan
    wptr = None if gw_kind == 4 else wave
    gw_bad = gw_kind in (2, 3, 4, 5)
    ok = True

    def fail(why):
        nonlocal ok, desc
        ok = False
        desc += ": " + why

    def close(hd, expect, what):
        r = lib.AMI_Close(hd)
        trace.append(("close", what, r))
        if r != expect:
            fail(f"AMI_Close({what}) returned {r}, not {expect}")

    def refused(hd, what):    # GetWave on a handle that is not live here: an error, nothing written
        before = bytes(wave)
        rc2, status = getwave(lib, wave, n, clocks, hd, trace)
        if status is None or rc2 != 0 or "error" not in status or not status.startswith(f"({root} "):
            fail(f"GetWave on {what}: rc {rc2}, status {status!r}")
        if bytes(wave) != before:
            fail(f"GetWave on {what} changed the wave")

    if life == 1:               # GetWave after Close
        close(handle, 1, "the handle")
        refused(handle, "a closed handle")
        refused(handle, "a closed handle, again")
        return ok, desc, True, trace
    if life == 2:
        close(c_void_p(), 0, "NULL")
    if life == 3:               # a handle never made (an id of 63 random bits)
        fake = c_void_p(int(rng.integers(1, 1 << 62)) * 2 + 1)
        refused(fake, "a handle never made")
        close(fake, 0, "a handle never made")
    if life == 4 and other is not None:
        o_root, o_lib = other
        o_rc, _, _, o_handle, _ = init(o_lib, o_root, ami_ref.params_string(o_root, VALID[o_root]).encode(), UI / SPU, UI,
                                       *impulse_good()[:3])
        refused(o_handle, f"a handle of {o_root}")
        close(o_handle, 0, f"a handle of {o_root}")
        r = o_lib.AMI_Close(o_handle)
        if r != 1:
            fail(f"{o_root}'s AMI_Close of its own handle returned {r}")
    for call in range(2):
        _, status = getwave(lib, wptr, size, clocks, use_handle, trace)
        if status is None:
            return False, desc + f": GetWave {gw_kind} left AMI_parameters_out NULL", True, trace
        expect_error = gw_bad or defect_init
        if ("error" in status) != expect_error:
            fail(f"GetWave {gw_kind} status {status!r}")
    close(handle, 1, "the handle")
    if life == 0:               # a second AMI_Close
        close(handle, 0, "the handle, a second time")
    return ok, desc, defect_init or gw_bad or life >= 0, trace


def set_locale(name):
    """setlocale(LC_ALL, name) for the whole process (the libraries' C library sees it too)."""
    locale.setlocale(locale.LC_ALL, name)


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--cases", type=int, default=800)
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("--locale", default=None, help="a locale with a decimal comma (LOCPATH may name its folder)")
    ap.add_argument("--lib", action="append", default=[])
    a = ap.parse_args(argv)
    if a.locale is not None:
        try:
            set_locale(a.locale)
        except locale.Error as e:
            print(f"fuzz_ami: locale {a.locale!r} does not load: {e}", file=sys.stderr)
            return 1
        if locale.localeconv()["decimal_point"] != ",":
            print(f"fuzz_ami: locale {a.locale!r} has no decimal comma", file=sys.stderr)
            return 1
        set_locale("C")
    libs = a.lib or [str(ROOT / "build" / "model" / "ami" / "jiroa_tx.so"), str(ROOT / "build" / "model" / "ami" / "jiroa_rx.so")]
    loaded = [(Path(p).stem, load(p)) for p in libs]
    rng = np.random.default_rng(a.seed)
    failures, defects, in_locale = [], 0, 0
    for i in range(a.cases):
        root, lib = loaded[i % len(loaded)]
        other = loaded[(i + 1) % len(loaded)] if len(loaded) > 1 else None
        under = bool(rng.integers(0, 2)) and a.locale is not None    # drawn in every run: the same cases with or without
        state = rng.bit_generator.state
        if under:
            set_locale(a.locale)
        ok, desc, bad, trace = run_case(lib, root, rng, other)
        if under:
            set_locale("C")
            rng.bit_generator.state = state                  # the same case again, in the "C" locale
            ok_c, desc_c, _, trace_c = run_case(lib, root, rng, other)
            in_locale += 1
            if not ok_c:
                ok, desc = False, desc + " / in C: " + desc_c
            if trace != trace_c:
                diff = next(f"{x!r:.300} in {a.locale}, {y!r:.300} in C" for x, y in zip(trace + [None], trace_c + [None]) if x != y)
                ok, desc = False, desc + f": {a.locale} and C differ: {diff}"
        defects += bool(bad)
        if not ok:
            failures.append(f"case {i}{' (' + a.locale + ')' if under else ''}: {desc}")
    print(f"fuzz_cases = {a.cases}")
    print(f"fuzz_defect_cases = {defects}")
    print(f"fuzz_locale_cases = {in_locale}")
    print(f"fuzz_failures = {len(failures)}")
    for f in failures[:50]:
        print(f)
    return 0 if not failures else 1


if __name__ == "__main__":
    sys.exit(main())
