#!/usr/bin/env python3
"""Jiroa's offset bench (command bench `offset` of signoff/jiroa.toml): one bit's receiver front end and
both of its slicers, with the kit's mismatch, the line idle as in calibration (the real transmitter
idling at its far end). Note: benches/offset.md.

    python3 benches/offset.py

signoff runs it from the project's root once for each corner and mismatch sample with SIGNOFF_HEADER
(models with MC_MM_SWITCH=1, `.option seed=SIGNOFF_SEED`, temperature, `.param vdd`), SIGNOFF_NETLIST
(the leaf cells named by the bench), SIGNOFF_DIR (the run folder), SIGNOFF_VDD and SIGNOFF_SEED set.

One ngspice process per sample, so the sample's mismatch, drawn when the deck is read, is the same for
every step (nothing is read again or reset). The deck (written to SIGNOFF_DIR/offset.sp) holds the front
end, both slicers and their loads, the clock pair through the two-phase delay cell, the idle line with
the idle transmitter at its far end and a bench current source into the pad. ngspice runs in pipe
mode; one transient runs the whole time and is paused just after each read of a slicer's output
(`stop when time > T`); the trim sources and the injected current are changed with `alter` and the run
resumed. A trial waits for what changed to settle (SETTLE_TRIM_S after a trim code, SETTLE_PAD_S after
the injected current, nothing when nothing changed), then reads each slicer's Q Q_READ_AFTER_EDGE after
each of its next n clock edges (so each read is that edge's decision), in time order, and ends as soon
as the decisions read settle what it asks (the count over n cannot change any more:
offset_search.majority), so a clear trial costs three or four periods.

  1. idle: the pad's mean level over the last clock period of the warm-up (no injected current, both
     slicers at index 0).
  2. the logic's offset calibration on both slicers at once (offset_search.trim_search): the
     successive-approximation search of rtl/jiroa_offset_cal.sv, five trials (index 0 first), for the
     first signed index whose count of ones over N_DECISIONS is at most N/2.
  3. after trim, both slicers at their chosen codes: both toggle points by bisection on the injected
     current, on shared trials (offset_search.bisect_trips: each slicer keeps its own bracket, its
     middle tried first, then the end that the answer leaves open, then halved to I_RESOLUTION; a
     trial asked for by one serves the other when it falls in its bracket); a trial is above a
     slicer's toggle when most of its N_TRIP decisions are ones. The trip is the pad level half-way
     between the pad levels of the bracket's ends, less the idle level.
  4. before trim: the same with both slicers at index 0, each first bracket about its trip after trim
     less `code` trim steps, as wide as the step's spread over `code` steps.

Near its toggle point a slicer's decisions are patterned (0101..., 011011...) by the memory of its own
and the other slicer's last decisions (docs/notes/offset-decision-memory.md), so a trial counts six
decisions, whole periods of patterns of period 1, 2 and 3 (three zeros or four ones already settle its
majority, and show a one or a zero of any such pattern), and the bench prints, from every bisection
trial at the same codes, the highest level that gave only zeros and the lowest that gave only ones.

Figures (mV at the pad, against the idle level): before_trim_mv and after_trim_mv (magnitudes, the
worse slicer); per slicer the signed trips, the chosen code and range flag, the band edges, the trip
before trim against ground; the idle pad level, the bisection's resolution at the pad, the trials, the
simulated time, ngspice's transient time points and Newton iterations, and the CPU time. ngspice's output and every command sent to it go to SIGNOFF_DIR/offset.log, the trials
to SIGNOFF_DIR/offset_trials.txt. The bench exits non-zero when a simulation fails or a figure can't
be measured.
"""
import os
import queue
import re
import resource
import subprocess
import sys
import threading
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import cost  # noqa: E402  (this run's wall and CPU time, for CI's table)
from jiroa_bench import clock_sources  # noqa: E402  (the bench clock pair of the lane's decks)
from offset_search import (TRIM_BITS, OffsetError, bisect_trips, check_clean, decision,  # noqa: E402
                           majority, trim_pins, trim_search, value_of)

TCK = 1e-9                  # the 1 GHz slicer clock (each slicer decides once a period)
T_CK0 = 0.2e-9              # the bench clock's first rising edge starts here (40 ps edges)
T_TX_CK = 0.25e-9           # the idle transmitter's clock pair runs this much after the receiver's
T_WARM = 6e-9               # start-up: the operating point's state of the slicers and latches flushed; the pad's
                            # mean over a period lies within 1 uV of its later level from 4 ns on (benches/offset.md)
SETTLE_PAD_S = 0.75e-9      # after a change of the injected current, before the first counted decision: a trial
                            # begins just after a read, Q_READ_AFTER_EDGE after one slicer's edge, so the other
                            # slicer's next edge comes 0.77..0.81 ns later (its phase is 484..516 ps in these
                            # samples) and counts, and this one's 1.29 ns later; the pad is within 9 % of a step
                            # after 0.77 ns, 3 % after 1 ns (benches/offset.md), and the majority over N_TRIP
                            # outvotes one early miss
SETTLE_TRIM_S = 1.0e-9      # after a change of the trim codes (the logic's "let the code settle"): inside the
                            # 7-bit sa_slicer the K nodes of bits 4 and 5 settle within 10 % of VDD 0.62 ns after
                            # their pins at ss (the NOR2s scaled with the bit; the 5-bit slicer's bit 3 took 0.93 ns),
                            # and with the integrating nodes precharged to VDD a decision carries no memory to
                            # repeat (docs/notes/offset-trim-settling.md, docs/notes/slicer-trim-bank-precharge.md)
N_DECISIONS = 4             # decisions counted per code in the trim search (the transient is noiseless)
N_TRIP = 6                  # decisions counted per bisection trial: whole periods of patterns of 1, 2, 3
Q_READ_AFTER_EDGE = 0.7e-9  # Q is read this long after the slicer's rising clock edge that made the decision: Q
                            # changes once a period, at most 414 ps after the edge in these runs (ss; 310 ps at
                            # 5 mV, cells/sa_slicer.md), the precharge from 500 ps on leaves it held, and it holds
                            # until at least 125 ps after the next edge
I_RESOLUTION = 4e-6         # bisection ends when the bracket is this narrow: about 0.2 mV at the pad (0.17 ff, 0.24
                            # ss), a third of a trim step and 2.5 % of the row's 8 mV; most bands of patterned
                            # decisions, inside which the trip is only so defined, are wider (benches/offset.md)
STEP_GUESS_V = 0.45e-3      # one trim step at the pad, for the first search before trim: the 7-bit trim's steps
                            # near the codes the loop ends at lie about 0.35..0.6 mV at the pad over the corners
                            # (cells/sa_slicer.md; the 5-bit trim's were 0.52..0.83 mV)
STEP_SPREAD_V = 0.13e-3     # and its spread a step, for that first bracket
STEP_SPREAD_SHOWN = 0.15    # the spread a step, as a fraction, once the other slicer has shown its own step (the
                            # two slicers' steps agree within 12 % in these runs)
I_GUESS_BEFORE = 4e-6       # first bracket before trim: +- (this + spread x |code|) about the estimate (after-trim
                            # trip less code steps); this covers the after-trim trip's own half-resolution
I_GUESS_AFTER = (-1e-6, 15e-6)    # first bracket after trim: the loop leaves the trip within a step above idle (0.5 ..
                            # 15 uA in these runs); its middle first, then the end that the answer leaves open
I_BAND_STEP = 16e-6         # a trial this far beyond a bracket's end (about 0.8 mV) when the band's edge is unseen
I_LIMIT = 2e-3              # no toggle within +-2 mA (about +-100 mV at the pad) fails the bench
G_INJ = 1e-3                # the bench source's transconductance: 1 V of control = 1 mA into the pad
DLY_CODE = 16               # the delay cell's code: mid-range of its 32 (DLY4..DLY0)
DLY_PINS = (4, 3, 2, 1, 0)  # dly_cell's code pins S4..S0 in its port order (cells/dly_cell.md)
T_STEP_MAX = 20e-12         # the transient's largest time step
T_MAX_RUN = 3e-6            # the transient's end: past it the bench has run out of trials and fails
SLICERS = ("even", "odd")
NODE = {"even": "qe", "odd": "qo"}
CLOCK = {"even": "ckd", "odd": "ckdb"}
TRIM_PREFIX = {"even": "te", "odd": "to"}


# ---------------------------------------------------------------------------------------------
# The deck
# ---------------------------------------------------------------------------------------------

CK_EDGE = 40e-12            # the bench clocks' rise and fall times (as benches/jiroa_bench.py clock_sources)
CK_WIDTH = TCK / 2 - CK_EDGE  # time at the high level


def clock_wave(delay, edge=CK_EDGE, width=CK_WIDTH, period=TCK):
    """The B-source expression (in units of vdd) of a trapezoid clock: 0 until `delay`, then rising over
    `edge`, high for `width`, falling over `edge`, low for the rest of `period`, repeated: the waveform of
    PULSE(0 vdd delay edge edge width period). It uses only time, +, -, *, /, min, max and floor (so the
    tests evaluate it as it is)."""
    if not (0 < edge and 0 < width and 2 * edge + width < period):
        raise ValueError(f"no trapezoid of edges {edge} and width {width} in a period of {period}")
    x = f"max(time-{delay:.4e},0)"
    phase = f"({x}-floor({x}/{period:.4e})*{period:.4e})"
    return (f"(min(max({phase}/{edge:.4e},0),1)"
            f"-min(max(({phase}-{edge + width:.4e})/{edge:.4e},0),1))")


def clock_pair_b(name, node_p, node_n, delay):
    """A 1 GHz bench clock pair, 0..vdd, 40 ps edges, each phase behind 50 ohm (a clock driver's
    impedance): node_p rises at `delay`, node_n is its complement. The same waveforms as the lane's
    PULSE pair (benches/jiroa_bench.py clock_sources), made by B sources, which set no breakpoints: a
    PULSE corner is a breakpoint, after which ngspice cuts the step to a tenth and the integration to
    first order, four times a period a pair. The idle transmitter's clocks only (benches/offset.md,
    Cost): the receiver's pair stays a PULSE pair, so the slicers' clock edges are timed as before."""
    wave = clock_wave(delay)
    return [f"B{name}P {node_p}_s 0 V = {{vdd}}*{wave}",
            f"R{name}P {node_p}_s {node_p} 50",
            f"B{name}N {node_n}_s 0 V = {{vdd}}*(1-{wave})",
            f"R{name}N {node_n}_s {node_n} 50"]

def deck_text(header, netlist, corner, seed):
    """The whole deck, in banner sections; the control section runs over the pipe (see Bench)."""
    trims = []
    for name in SLICERS:
        p = TRIM_PREFIX[name]
        for bit in reversed(range(TRIM_BITS)):
            trims += [f"V{p}{bit} {p}{bit}_s 0 dc 0",
                      f"R{p}{bit} {p}{bit}_s {p}{bit} 1k",
                      f"C{p}{bit} {p}{bit} 0 20f"]
    dly = [f"Rdly{bit} dly{bit} {'vdd' if DLY_CODE >> bit & 1 else '0'} 1k" for bit in DLY_PINS]
    clock = clock_sources("CK", "ck", "ckb", T_CK0)
    tx_clock = clock_pair_b("TXCK", "txck", "txckb", T_CK0 + T_TX_CK)
    return f"""* Jiroa offset bench: grs_rx_fe and its two sa_slicers with mismatch, line and transmitter idle (corner {corner}, sample seed {seed})
* Written by benches/offset.py, which runs it in ngspice's pipe mode and drives its control section.

* ======== include: the corner's models with mismatch (MC_MM_SWITCH=1, .option seed), the leaf cells,
* grs_rx's level (for ckb_dummy; grs_rx itself is not instantiated), grs_tx's level (grs_tx_drv, the
* idle transmitter), the package line model (bench only)
.include {header}
.include {netlist}
.include {ROOT / 'netlists' / 'grs_rx.spice'}
.include {ROOT / 'netlists' / 'grs_tx.spice'}
.include {ROOT / 'channel' / 'pkg_channel.spice'}

* ======== parameters: {{vdd}} comes from the header

* ======== sources
* supply: one bit's receiver on an ideal {{vdd}}; at DC the package supply's 15 mohm drops under 20 uV
VDD vdd 0 {{vdd}}
* the transmitter's ground return: one bump to the package ground (pkg_pdn's L_BUMP, R_BUMP); the
* front end's GRET-side bias current (about 0.5 mA) drops 15 uV in it
LRET gret gret_m 80p
RRET gret_m 0 30m
* bench clock pair (benches/jiroa_bench.py clock_sources): the forwarded clock's two phases as grs_rx
* takes them from grs_rx_clk's trunks, 1 GHz, 0..{{vdd}}, complementary (CKB falls as CK rises), 40 ps
* edges, each behind 50 ohm (a clock driver), into the bit's delay cell
{chr(10).join(clock)}
* delay code {DLY_CODE} (mid-range of the 32), each bit tied to a rail behind 1 kohm like a logic output
{chr(10).join(dly)}
* trim codes: one bench source per pin behind 1 kohm with 20 fF of route (a logic output, about 20 ps
* edges); Bench.set_trim alters their levels (0 or {{vdd}}); TRIM6 is the sign (docs/interfaces.md)
{chr(10).join(trims)}
* bench current into the pad, to move the pad about its idle level without a DC path of its own (an
* ideal current source has no conductance, so the front end's DC source resistance stays that of the
* idle line): a transconductor of {G_INJ:g} A/V from a control level that Bench.set_current alters,
* smoothed by 1 kohm and 50 fF (50 ps) so each change has a real edge. Bench only.
VCTL ictl 0 dc 0
RCTL ictl ictlf 1k
CCTL ictlf 0 50f
GINJ 0 line ictlf 0 {G_INJ:g}

* ======== the idle line and the idle transmitter at its far end
* In calibration the transmitter idles (the logic's tx_idle high): its drives are off, so no pump switch
* meets its pad, while its clocks run and its pumps' pre-charge goes on every period
* (netlists/grs_tx.spice). The package line (channel/pkg_line_nopad: series R-L and skin branches, shunt
* C and dielectric R-C branches) has no conductance to ground at DC, so the pad's only DC paths are the
* front end's own termination and whatever the idle transmitter's off switches leak, and LINE sits at
* about the front end's bias current times RT: the idle lift. The line is the channel model's, 25 mm
* with 200 fF of pad at each end; at its far end (FAR) the transmitter's driver grs_tx_drv with IDLE high
* behind 1 kohm from the logic's level, its clock pair running as the bench's (1 GHz, 40 ps edges, each
* phase behind 50 ohm; the same trapezoids made by B sources, which set no breakpoints, so the idle
* transmitter's edges do not cut the time step as the receiver's clock corners do: about 15 % fewer
* Newton iterations a simulated ns, benches/offset.md, Cost) {T_TX_CK * 1e12:.0f} ps after the receiver's,
* E and O low behind 200 ohm, on its own
* ideal supply {{vdd}} and the common ground. It gives the pad the impedance that the slicers' kickback and
* the bench's current steps really see (50 ohm of line for the first round trip, then the idle
* transmitter's reflection) and the coupling of its running pre-charge through its off switches.
XLINE line far pkg_line_nopad
CPADR line 0 200f
CPADT far 0 200f
VTX vtx 0 {{vdd}}
{chr(10).join(tx_clock)}
VTXIDLE txidle_s 0 {{vdd}}
RTXIDLE txidle_s txidle 1k
RTXE txe 0 200
RTXO txo 0 200
XTX txe txo txck txckb txidle far vtx 0 grs_tx_drv

* ======== DUT: one bit's receiver as netlists/grs_rx.spice builds it: the front end, the two-phase delay
* cell (CK -> CKD, the even slicer's clock; CKB -> CKDB, the odd slicer's, through two identical chains
* set by the same code), the even slicer on CKD and the odd slicer on CKDB
XFE line gret outp outn vdd 0 fe_wired
XDLY ck ckb dly4 dly3 dly2 dly1 dly0 ckd ckdb vdd 0 dly_cell
XSE outp outn ckd te6 te5 te4 te3 te2 te1 te0 qe qeb vdd 0 sa_slicer
XSO outp outn ckdb to6 to5 to4 to3 to2 to1 to0 qo qob vdd 0 sa_slicer

* ======== loads: des2to8's inputs (netlists/des2to8.spice) in place of the whole deserialiser
* Q of each slicer into des2to8's two input inverters (xbe1/xbe2, xbo1/xbo2), the second into a flop's
* D (6.3 fF, cells/dff_r.md); QB unloaded, as in grs_rx. CKDB carries ckb_dummy (netlists/grs_rx.spice,
* XCKL: an inv_x4, three inv and 3 fF, des2to8's CK pin made of leaves); CKD carries the same stand-in
* for des2to8's own CK pin (some 450 instances), as benches/blocks/dly_cell.cir does, which checks it
* against des2to8 at every run (des_pin_err_ps, within 1.1 ps). So both phases see equal loads, as in
* grs_rx.
XBE1 qe qe_a vdd 0 inv
XBE2 qe_a qe_b vdd 0 inv
CBE qe_b 0 6.3f
XBO1 qo qo_a vdd 0 inv
XBO2 qo_a qo_b vdd 0 inv
CBO qo_b 0 6.3f
XDES ckd vdd 0 ckb_dummy
XCKL ckdb vdd 0 ckb_dummy

* ======== measures: each trial's (sent by Bench over the pipe, copied into offset.log):
*   meas tran <slicer>_q<k> find v(qe|qo) at=<just before the slicer's next rising clock edge>
*   meas tran pad_<trial> avg v(line) from=<one clock period before the trial's end> to=<its end>

* ======== control: over the pipe (Bench): set num_threads=1; save; stop when time > T; tran;
* then per trial: alter the trim and current sources, delete the old stop, stop when time > T', resume
* The solver: KLU in place of Sparse 1.3 (the same matrices, less time to factor and solve them) and device
* bypass (within a time point's Newton iterations, a device whose voltages and predicted currents moved
* less than the convergence tolerances since its last evaluation keeps its last stamp; every device is
* evaluated at least once a time point): together about 30 % less CPU a simulated ns, the trips against
* the idle level within 0.006 mV of the run without them (benches/offset.md, Cost).
.options klu bypass=1
* saved: only what the bench reads (the pad, both slicers' Q, both clocks for their edges)
.save v(line) v(qe) v(qo) v(ckd) v(ckdb)
.end
"""


# ---------------------------------------------------------------------------------------------
# ngspice in pipe mode
# ---------------------------------------------------------------------------------------------

class Ngspice:
    """One ngspice process reading commands on stdin. Every command and every line of output goes to
    the log; each answer is checked for lines that void a run (offset_search.check_clean)."""

    MARK = "@@offset-bench-ready@@"

    def __init__(self, deck, log, exe="ngspice", timeout_s=600.0):
        self.log = open(log, "w")
        self.timeout_s = timeout_s
        try:
            self.proc = subprocess.Popen([exe, "-p", str(Path(deck).name)], cwd=str(Path(deck).parent),
                                         stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                         stderr=subprocess.STDOUT, text=True, bufsize=1)
        except OSError as error:
            self.log.close()
            raise OffsetError(f"could not start {exe}: {error}") from None
        self.lines = queue.Queue()
        self.reader = threading.Thread(target=self._read, daemon=True)
        self.reader.start()
        self.cmd("set num_threads=1", "start-up")

    def _read(self):
        for line in self.proc.stdout:
            self.lines.put(line)
        self.lines.put(None)

    def cmd(self, command, what=None):
        """Send one or more commands (lines); return what ngspice printed, once it has done them all."""
        if self.proc.poll() is not None:
            raise OffsetError(f"ngspice has exited (code {self.proc.returncode}) before '{command}'")
        self.log.write(f"#>> {command}\n")
        try:
            self.proc.stdin.write(f"{command}\necho {self.MARK}\n")
            self.proc.stdin.flush()
        except (BrokenPipeError, OSError):
            raise OffsetError(f"ngspice closed its input before '{command}'") from None
        out = []
        while True:
            try:
                line = self.lines.get(timeout=self.timeout_s)
            except queue.Empty:
                raise OffsetError(f"ngspice gave no answer to '{command}' in {self.timeout_s:.0f} s") from None
            if line is None:
                tail = "".join(out[-5:]).strip()
                raise OffsetError(f"ngspice ended during '{command}'" + (f": {tail}" if tail else ""))
            self.log.write(line)
            if line.strip() == self.MARK:
                break
            out.append(line)
        self.log.flush()
        text = "".join(out)
        check_clean(text, what or command)
        return text

    def close(self):
        if self.proc.poll() is None:
            try:
                self.proc.stdin.write("quit\n")
                self.proc.stdin.flush()
                self.proc.stdin.close()
            except (BrokenPipeError, OSError):
                pass
            try:
                self.proc.wait(timeout=30)
            except subprocess.TimeoutExpired:
                self.proc.kill()
                self.proc.wait()
        self.log.close()


# ---------------------------------------------------------------------------------------------
# The bench's steps
# ---------------------------------------------------------------------------------------------

class Bench:
    """The paused transient of one sample. A trial changes the sources, lets them settle and reads
    each slicer's decisions; all times are on the bench clock's grid (slicer edges = edge0 + k TCK)."""

    def __init__(self, ng, vdd, trace=None):
        self.ng = ng
        self.vdd = vdd
        self.trace = trace
        self.now = 0.0
        self.stops = 0
        self.trials = 0
        self.codes = {name: 0 for name in SLICERS}
        self.current = 0.0
        self.changed = {"trim": False, "pad": False}     # what changed since the last trial began
        self.edge0 = {}
        self.records = []       # every trial: (codes (even, odd), pad volts, {slicer: decisions read}, n)

    def _run_to(self, t):
        if t > T_MAX_RUN:
            raise OffsetError(f"the bench needs the transient past {T_MAX_RUN * 1e9:.0f} ns")
        if self.stops:
            # the last pause's breakpoint (the debug list also holds the deck's .save entries, so its
            # number is read from `status`, not counted)
            old = [line.split()[0] for line in self.ng.cmd("status").splitlines()
                   if re.match(r"^\s*\d+\s+stop when time", line)]
            if len(old) != 1:
                raise OffsetError(f"ngspice lists {len(old)} pause breakpoints, not one")
            self.ng.cmd(f"delete {old[0]}")
        self.stops += 1
        self.ng.cmd(f"stop when time > {t:.6e}")
        text = self.ng.cmd("resume" if self.stops > 1 else
                           f"tran 10p {T_MAX_RUN:.4e} 0 {T_STEP_MAX:.3e}", f"the transient up to {t * 1e9:.2f} ns")
        if "condition met" not in text:
            raise OffsetError(f"the transient did not pause at {t * 1e9:.2f} ns (it ended or failed)")
        self.now = t

    def start(self):
        """Warm up, then find each slicer's clock edge (rising VDD/2 crossing) on the bench clock's grid."""
        self._run_to(T_WARM)
        for name in SLICERS:
            text = self.ng.cmd(f"meas tran edge_{name} when v({CLOCK[name]})={self.vdd / 2:.4f} rise=5",
                               f"the {name} slicer's clock edge")
            self.edge0[name] = value_of(text, f"edge_{name}")
            if not 3 * TCK < self.edge0[name] < T_WARM:
                raise OffsetError(f"the {name} slicer's 5th clock edge at {self.edge0[name]} s is off the clock")

    def _edges_from(self, name, t, n):
        """The next n rising clock edges of a slicer at or after t."""
        k = -(-(t - self.edge0[name]) // TCK)          # ceiling
        return [self.edge0[name] + (k + j) * TCK for j in range(n)]

    def set_trim(self, name, index):
        """A slicer's trim pins to a signed index; nothing is sent (and nothing needs to settle) when the
        index is already there."""
        pins = trim_pins(index)
        if index == self.codes[name]:
            return
        for bit, level in zip(reversed(range(TRIM_BITS)), pins):
            self.ng.cmd(f"alter v{TRIM_PREFIX[name]}{bit} dc = {self.vdd if level else 0:.4f}")
        self.codes[name] = index
        self.changed["trim"] = True

    def set_current(self, amps):
        if amps == self.current:
            return
        self.ng.cmd(f"alter vctl dc = {amps / G_INJ:.9e}")
        self.current = amps
        self.changed["pad"] = True

    def settle(self):
        """The wait before a trial's first counted decision, for what changed since the last trial
        began: SETTLE_TRIM_S after a trim code, SETTLE_PAD_S after the injected current, none when
        nothing did (the last decisions read were already made on these levels)."""
        wait = SETTLE_TRIM_S if self.changed["trim"] else SETTLE_PAD_S if self.changed["pad"] else 0.0
        self.changed = {"trim": False, "pad": False}
        return wait

    def _read(self, name, t, label):
        text = self.ng.cmd(f"meas tran {label} find v({NODE[name]}) at={t:.6e}")
        return decision(value_of(text, label), self.vdd, f"{name} slicer at {t * 1e9:.3f} ns")

    def idle(self):
        """The pad's idle level: its mean over the warm-up's last clock period (both slicers at index 0,
        no injected current)."""
        text = self.ng.cmd(f"meas tran pad_idle avg v(line) from={self.now - TCK:.6e} to={self.now:.6e}")
        return value_of(text, "pad_idle")

    def trial(self, n, amps=None, need=()):
        """One trial: the injected current set to `amps` (None: left as it is), the wait that what
        changed needs (settle), then each slicer's next n decisions, each read Q_READ_AFTER_EDGE after
        the clock edge that made it, in time order. The trial ends at the first read after which every slicer in `need` has settled whether
        most of its n decisions are ones (offset_search.majority: the decisions not yet read could not
        change it), or after all n; with no `need`, after all n.
        Returns ({slicer: its decisions read, a string of 0 and 1}, the pad's mean level over the
        trial's last clock period)."""
        self.trials += 1
        if amps is not None:
            self.set_current(amps)
        start = self.now + self.settle()
        reads = sorted((t, name, k) for name in SLICERS
                       for k, t in enumerate(e + Q_READ_AFTER_EDGE for e in self._edges_from(name, start, n)))
        bits = {name: "" for name in SLICERS}
        for t, name, k in reads:
            self._run_to(t + 10e-12)
            bits[name] += str(self._read(name, t, f"{name}_q{k}"))
            if need and all(majority(bits[other], n) is not None for other in need):
                break
        end = self.now
        label = f"pad_{self.trials}"
        text = self.ng.cmd(f"meas tran {label} avg v(line) from={end - TCK:.6e} to={end:.6e}")
        pad = value_of(text, label)
        self.records.append(((self.codes["even"], self.codes["odd"]), pad, bits, n))
        if self.trace:
            self.trace.write(f"{self.trials} {end * 1e9:.3f} {self.codes['even']} {self.codes['odd']} "
                             f"{self.current * 1e6:.3f} {bits['even'] or '-'} {bits['odd'] or '-'} {pad * 1e3:.5f}\n")
            self.trace.flush()
        return bits, pad


def calibrate(bench):
    """The logic's offset calibration, on both slicers at once, the injected current at zero (the
    line idle): the successive-approximation search, five trials, each after SETTLE_TRIM_S for the
    codes to settle (the first, at index 0 where the warm-up left both slicers, needs none); then the
    slicers are set to their chosen codes, as the logic loads its results, and the next trial (the
    first of the toggle-point search) waits SETTLE_TRIM_S. A search trial ends as soon as the
    decisions read settle the loop's count for both slicers (offset_search.majority)."""
    def measure(codes):
        for name, index in codes.items():
            bench.set_trim(name, index)
        bits, _ = bench.trial(N_DECISIONS, need=tuple(codes))
        return {name: bits[name] for name in codes}
    bench.set_current(0.0)
    found = trim_search(measure, SLICERS, N_DECISIONS)
    for name, result in found.items():      # the results load (the last trial need not be the result)
        bench.set_trim(name, result.code)
    return found


class Found(NamedTuple):
    trip_v: float       # the pad level half-way between the bracket's ends
    width_v: float      # the bracket's width at the pad
    codes: tuple        # (even, odd) trim indices during the search
    trials: int         # trials whose answer moved this slicer's bracket
    amps: float         # the injected current half-way between the bracket's ends
    width_a: float      # the bracket's width in injected current


def trips(bench, brackets):
    """The toggle points at the pad of the slicers named in `brackets`, at their present codes, on
    shared trials (offset_search.bisect_trips): a slicer is above its toggle when most of its N_TRIP
    decisions are ones. brackets: each slicer's first guess of injected current (lo, hi)."""
    pads = {}
    names = [name for name in SLICERS if name in brackets]

    def decide(amps, need):
        bits, pad = bench.trial(N_TRIP, amps, need=tuple(sorted(need)))
        pads[amps] = pad
        return {name: majority(bits[name], N_TRIP) for name in names}
    found = bisect_trips(decide, brackets, I_RESOLUTION, I_LIMIT, start=bench.current)
    # the band's edges need a trial beyond each end of the band of patterned decisions: where the
    # bisection's trials give a slicer none that read only zeros (only ones), one more trial further
    # out, I_BAND_STEP beyond its bracket and doubling, up to three
    codes = (bench.codes["even"], bench.codes["odd"])
    for name in names:
        for side, end, sign in ((0, found[name].lo, -1), (1, found[name].hi, +1)):
            step = I_BAND_STEP
            for _ in range(3):
                if band(bench.records, name, codes)[side] is not None:
                    break
                amps = max(-I_LIMIT, min(I_LIMIT, end + sign * step))
                bench.trial(N_TRIP, amps, need=(name,))
                step *= 2
    out = {}
    for name in names:
        low, high = pads[found[name].lo], pads[found[name].hi]
        if not high > low:
            raise OffsetError(f"the pad fell from {low} to {high} V as the injected current rose")
        out[name] = Found(0.5 * (low + high), high - low, (bench.codes["even"], bench.codes["odd"]),
                          found[name].trials, 0.5 * (found[name].lo + found[name].hi),
                          found[name].hi - found[name].lo)
    return out


def band(records, name, codes):
    """Over every toggle-point trial (N_TRIP decisions) with both slicers at `codes`: the highest pad
    level at which the slicer read only zeros and the lowest at which it read only ones (None where no
    trial did); a trial counts when its decisions settled its majority (at least three zeros or four
    ones: any pattern of period 1, 2 or 3 that holds the other value shows it within them). Between
    the two levels its decisions are patterned by the memory of its own and the other slicer's last
    decisions."""
    zeros, ones = [], []
    for c, pad, bits, n in records:
        if c != codes or n != N_TRIP or majority(bits[name], n) is None:
            continue
        if set(bits[name]) == {"0"}:
            zeros.append(pad)
        elif set(bits[name]) == {"1"}:
            ones.append(pad)
    return (max(zeros) if zeros else None), (min(ones) if ones else None)


# ---------------------------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------------------------

def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise OffsetError(f"not run by signoff: {', '.join(missing)} not set "
                          "(run `signoff sim signoff/jiroa.toml offset --corner tt --samples 10`)")
    env = {name: os.environ[name] for name in names}
    env["SIGNOFF_SEED"] = os.environ.get("SIGNOFF_SEED", "none")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(env[name]).is_file():
            raise OffsetError(f"{name} names {env[name]}, which is not a file")
    return env


def figure(name, value, fmt="{:.4g}"):
    print(f"{name} = {fmt.format(value)}", flush=True)


def measure_sample(bench):
    """The whole sequence on one sample: idle level, calibration, trips after and before trim."""
    bench.start()
    idle = bench.idle()                                          # both slicers at index 0, no current
    codes = calibrate(bench)
    found = {}
    for name, f in trips(bench, {name: I_GUESS_AFTER for name in SLICERS}).items():   # at the chosen codes
        found[("after", name)] = f
    for name in SLICERS:
        bench.set_trim(name, 0)
    # Before trim the trip at index 0 lies `code` steps below the one after trim. The two trips are
    # apart (no trial serves both), so one slicer's search after the other's: first the one of the
    # smaller code, from the step's guess in mV (made amps by the pad's ohms, read off its bracket
    # after trim); then the other from the step that the first one showed, where that lies within
    # the guess's spread (at ss a locked pair shows steps of its own: docs/notes/offset-odd-slicer-ss.md).
    after = {name: found[("after", name)] for name in SLICERS}
    ohms = after[SLICERS[0]].width_v / after[SLICERS[0]].width_a
    step, spread = STEP_GUESS_V / ohms, STEP_SPREAD_V / ohms
    for name in sorted(SLICERS, key=lambda n: abs(codes[n].code)):
        code = codes[name].code
        guess = after[name].amps - code * step
        half = I_GUESS_BEFORE + spread * abs(code)
        found[("before", name)] = trips(bench, {name: (guess - half, guess + half)})[name]
        shown = (after[name].amps - found[("before", name)].amps) / code if code else None
        if shown is not None and abs(shown - STEP_GUESS_V / ohms) <= STEP_SPREAD_V / ohms:
            step, spread = shown, STEP_SPREAD_SHOWN * abs(shown)
    return idle, codes, found


def run(env, exe="ngspice"):
    vdd = float(env["SIGNOFF_VDD"])
    folder = Path(env["SIGNOFF_DIR"])
    deck = folder / "offset.sp"
    deck.write_text(deck_text(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["SIGNOFF_CORNER"],
                              env["SIGNOFF_SEED"]))
    cpu0 = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    trace = open(folder / "offset_trials.txt", "w")
    trace.write("# trial end_ns even_index odd_index injected_uA even_decisions odd_decisions pad_mV\n")
    ng = None
    try:
        ng = Ngspice(deck, folder / "offset.log", exe=exe)
        bench = Bench(ng, vdd, trace)
        idle, codes, found = measure_sample(bench)
        trials, records, simulated = bench.trials, bench.records, bench.now
        # the transient's cost in counts that the machine's load does not change
        text = ng.cmd("rusage traniter tranpoints", "ngspice's transient counts")
        points, iterations = (value_of(text, f"Transient {what}") for what in ("timepoints", "iterations"))
    finally:
        if ng is not None:
            ng.close()
        trace.close()
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - cpu0

    off = {key: (f.trip_v - idle) * 1e3 for key, f in found.items()}
    figure("before_trim_mv", max(abs(off[("before", name)]) for name in SLICERS))
    figure("after_trim_mv", max(abs(off[("after", name)]) for name in SLICERS))
    for name in SLICERS:
        figure(f"{name}_before_trim_mv", off[("before", name)])
        figure(f"{name}_after_trim_mv", off[("after", name)])
        figure(f"{name}_trip_vs_ground_mv", found[("before", name)].trip_v * 1e3)
        figure(f"{name}_trim_code", codes[name].code, "{:d}")
        figure(f"{name}_range_flag", int(codes[name].flag), "{:d}")
        for when in ("before", "after"):
            low, high = band(records, name, found[(when, name)].codes)
            for label, level in (("zeros_below", low), ("ones_above", high)):
                if level is None:
                    print(f"offset: no trial of the {name} slicer {when} trim gave only "
                          f"{label.split('_')[0]}: no {name}_{when}_{label}_mv", file=sys.stderr)
                else:
                    figure(f"{name}_{when}_{label}_mv", (level - idle) * 1e3)
    figure("idle_pad_mv", idle * 1e3)
    figure("resolution_mv", max(f.width_v for f in found.values()) * 1e3)
    figure("trials", trials, "{:d}")
    figure("simulated_ns", simulated * 1e9)
    figure("timepoints", int(points), "{:d}")
    figure("newton_iterations", int(iterations), "{:d}")
    figure("cpu_s", cpu)


def main(argv):
    if len(argv) != 1:
        print("usage: offset.py (run by signoff: signoff sim signoff/jiroa.toml offset)", file=sys.stderr)
        return 2
    cost.start()
    try:
        run(environment())
    except OffsetError as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
