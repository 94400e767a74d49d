"""The cost of one bench run, written into its run folder for CI's table of bench costs.

    cost.start()      first thing in a command bench's main: when the process exits (any exit that
                      Python sees: sys.exit, the end of the script, an uncaught exception) it writes RUN_COST into
                      $SIGNOFF_DIR (or the folder given)
    cost.start(threads=4)   the same, for a bench that runs up to 4 processes or threads at once

RUN_COST holds `name = value` lines:

    wall_s = 1234.5     wall time from start() to the exit, s
    cpu_s = 2345.6      CPU time of this process and of every child process that it waited for (and
                        theirs), user + system, s: ngspice runs, second processes (spice.Beside), the
                        model, the flow's tools
    threads = 4         the most processes or threads that the bench runs at once (its own design:
                        the flow's NUM_CORES, the bathtubs at once); 1 unless the bench says more.
                        benches/ci_estimate.py uses it to share a smaller machine's cores

A run that is killed (signoff's time-out) writes nothing: benches/run_costs.py then says that the run
has no cost record. Deck benches (a deck and a post script) have no Python process around ngspice;
run_costs.py takes their wall time from the run folder's files.
"""
import atexit
import os
import resource
import time
from pathlib import Path

RUN_COST = "run_cost.txt"


def cpu_s():
    """CPU time of this process and its waited-for children, user + system, s."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    kids = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + kids.ru_utime + kids.ru_stime


def format_cost(wall, cpu, threads=1):
    """The text of a RUN_COST file; wall and cpu must be finite and not negative, threads a whole
    number of at least 1."""
    for name, value in (("wall_s", wall), ("cpu_s", cpu)):
        if not (value >= 0 and value < float("inf")):
            raise ValueError(f"{name} = {value!r} is no time")
    if not (isinstance(threads, int) and threads >= 1):
        raise ValueError(f"threads = {threads!r} is not a whole number of at least 1")
    return f"wall_s = {wall:.1f}\ncpu_s = {cpu:.1f}\nthreads = {threads}\n"


def start(folder=None, threads=1):
    """Record this run's cost in FOLDER (default $SIGNOFF_DIR) when the process exits; without either,
    record nothing (a bench run by hand outside signoff). THREADS: the most processes or threads the
    bench runs at once. Returns the file's path or None."""
    format_cost(0.0, 0.0, threads)          # a bad thread count fails here, not at the exit
    folder = folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        return None
    path = Path(folder) / RUN_COST
    t0 = time.monotonic()

    def write():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(format_cost(time.monotonic() - t0, cpu_s(), threads))

    atexit.register(write)
    return path
