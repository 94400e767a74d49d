#!/usr/bin/env python3
"""Runs the stock OpenROAD flow ($FLOW_HOME, ORFS) on jiroa_ctrl for sky130hd, then times the routed
layout at each corner alone.

    python3 flow/run_flow.py [--work DIR] [--cores N]

The flow: `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk WORK_HOME=DIR` in DIR (default
build/flow), everything written under DIR (logs/, reports/, results/ of ORFS), NUM_CORES = CORES (4) by
default (JIROA_FLOW_CORES, when set, instead). Then for each corner, slow (sky130_fd_sc_hd__ss_100C_1v60) and fast (ff_n40C_1v95),
`openroad -no_init` reads that corner's Liberty alone, 6_final.odb, 6_final.spef and the SDC with
the clocks propagated (flow/sta_corner.tcl), its output in DIR/timing_CORNER.log. Prints the flow's
wall and CPU time (`flow_wall_s = X`, `flow_cpu_s = X`, CPU of every process it started; also
written to DIR/flow_time.txt; the allocator, jemalloc when the machine has it, in DIR/flow_malloc.txt)
and exits non-zero when a step fails.
"""
import argparse
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
LIB_DIR = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
# Threads of the flow: 4. The detailed route and the placement are the steps that use them; with the
# route's work cut (docs/notes/ci-time-flow-route.md) more threads buy little wall time and cost CPU
# in their overhead, and the bench leaves the other cores to the benches beside it. 2, 3 and 6
# threads give the same routed result, figure for figure (docs/notes/ci-time-flow-threads.md,
# docs/notes/ci-time-flow-route.md).
CORES = 4
# JIROA_FLOW_CORES, when set, replaces CORES for the flow bench and for `make flow` (a designer's run
# beside other work on a shared machine); a value that is not a whole number of at least 1 stops the
# run. CI leaves it unset.
CORES_ENV = "JIROA_FLOW_CORES"


def flow_cores(environ=None):
    """The flow's thread count: JIROA_FLOW_CORES when set (a whole number >= 1), else CORES."""
    environ = os.environ if environ is None else environ
    text = environ.get(CORES_ENV)
    if text is None:
        return CORES
    try:
        value = int(text.strip())
    except ValueError:
        raise SystemExit(f"run_flow: {CORES_ENV}={text!r} is not a whole number") from None
    if value < 1:
        raise SystemExit(f"run_flow: {CORES_ENV}={text!r} is below 1")
    return value
# The flow's processes allocate through jemalloc when the machine has it (Debian's libjemalloc2),
# preloaded, in place of glibc's malloc: the detailed route's pin access took 1:11 CPU-min against
# 1:53 and its first passes 3:16 and 3:26 against 4:39 and 4:19, with the same violations after each
# pass and the same figures (docs/notes/ci-time-flow-route.md). Without the library the flow runs on
# glibc's malloc and prints the same figures, only slower; `flow_malloc` says which it was.
JEMALLOC = Path("/usr/lib/x86_64-linux-gnu/libjemalloc.so.2")
CORNER_LIBS = {"slow": "sky130_fd_sc_hd__ss_100C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}


def results_dir(work):
    return Path(work) / "results" / "sky130hd" / "jiroa" / "base"


def flow_env():
    """The environment of the flow's processes and which allocator they use ("jemalloc" or "glibc")."""
    env = dict(os.environ)
    if JEMALLOC.is_file():
        env["LD_PRELOAD"] = " ".join(p for p in (env.get("LD_PRELOAD", ""), str(JEMALLOC)) if p)
        return env, "jemalloc"
    return env, "glibc"


def run(work, cores):
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    flow_home = os.environ.get("FLOW_HOME")
    pdk_root = os.environ.get("PDK_ROOT")
    if not flow_home or not pdk_root:
        raise SystemExit("run_flow: FLOW_HOME and PDK_ROOT must be set")
    base_env, malloc = flow_env()
    t0 = time.time()
    cmd = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={FLOW}/config.mk",
           f"WORK_HOME={work}", f"NUM_CORES={cores}"]
    with open(work / "make.log", "w") as log:
        rc = subprocess.call(cmd, cwd=work, env=base_env, stdout=log, stderr=subprocess.STDOUT)
    if rc != 0:
        sys.stdout.write((work / "make.log").read_text()[-4000:])
        raise SystemExit(f"run_flow: the flow failed (rc {rc}); {work}/make.log")
    res = results_dir(work)
    for name in ("6_final.odb", "6_final.spef"):
        if not (res / name).is_file():
            raise SystemExit(f"run_flow: {res / name} not written")
    for corner, lib in CORNER_LIBS.items():
        env = dict(base_env, JIROA_LIB=f"{pdk_root}/{LIB_DIR}/{lib}", JIROA_ODB=str(res / "6_final.odb"),
                   JIROA_SPEF=str(res / "6_final.spef"), JIROA_SDC=str(FLOW / "jiroa_ctrl.sdc"),
                   JIROA_SDC_OUT=str(work / f"timing_{corner}.sdc"))
        with open(work / f"timing_{corner}.log", "w") as log:
            rc = subprocess.call(["openroad", "-no_init", "-no_splash", "-exit", str(FLOW / "sta_corner.tcl")],
                                 cwd=work, env=env, stdout=log, stderr=subprocess.STDOUT)
        if rc != 0:
            raise SystemExit(f"run_flow: timing at {corner} failed (rc {rc}); {work}/timing_{corner}.log")
    wall = time.time() - t0
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = ru.ru_utime + ru.ru_stime
    (work / "flow_time.txt").write_text(f"flow_wall_s = {wall:.0f}\nflow_cpu_s = {cpu:.0f}\n")
    (work / "flow_malloc.txt").write_text(f"flow_malloc = {malloc}\n")
    return work, wall, cpu


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--work", default=str(ROOT / "build" / "flow"))
    ap.add_argument("--cores", type=int, default=flow_cores())
    args = ap.parse_args()
    work, wall, cpu = run(args.work, args.cores)
    print((work / "flow_malloc.txt").read_text().strip())
    print(f"flow_wall_s = {wall:.0f}")
    print(f"flow_cpu_s = {cpu:.0f}")


if __name__ == "__main__":
    main()
