# slicer: the 7-bit slicer made faster with a larger tail and input pair; larger pairs lose the trim in a steady clock unless the precharge grows with them

**Why** (measured): the 7-bit slicer (MT W 8, M1/M2 W 8, trim units L 0.18, MR3/MR4 W 3, MEQ W 1)
took 391 ps CLK-to-Q at ss, 1.0 V common mode, index 0, and its sampling window widened so far that the
lane's sampling_margin at ss fell to 0.294 UI (docs/notes/lane-sampling-margin-ss-7bit-slicer.md).

**Where the time went** (measured; ss, 1.0 V, the schematic slicer with the odd slicer beside it, inputs
behind 1.2 kohm alternating +-5 mV about the one-edge trip point, CLK from a clk_buf, 8 edges; phases on
the edge with the longest CLK-to-Q; scratch scripts `ph.py` and `phase2.py` in $RUNS/trim2_x, not committed). Integration: CLK's rising VDD/2
crossing to the lower of XP/XN 0.5 V below VDD (about where M3/M4 conduct); regeneration: from there to
the falling one of OUTA/OUTB at VDD/2; output latch: from there to the later of Q/QB at VDD/2.

| index | integration | regeneration | output latch | CLK-to-Q (worst edge) |
|---|---|---|---|---|
| 0 | 85.7 ps | 144.3 ps | 161.6 ps | 391.5 ps |
| +63 | 100.7 ps | 162.1 ps | 158.3 ps | 421.0 ps |
| -63 | 100.7 ps | 163.6 ps | 163.4 ps | 427.7 ps |

The output latch (three gate delays to the later of Q and QB) is 40 % of CLK-to-Q but does not set the
sampling window; integration and regeneration do, and both scale with the tail current over the
integrating nodes' capacitance.

**Variants tried** (measured, same bench; aperture: the blocks bench's own slc_aperture deck, copied from
the ss blocks run $RUNS/trim_blk_ss with the variant's sa_slicer in its cells, scratch `ap.py`, the
instant and the 10..90 % width taken as the bracket middles; "steady clock" = every one of the 8
alternating decisions right at index +63 and -63, scratch `dec.py`; reach = the one-edge trip point at
+-63 at 1.0 V, without the front end). Every variant keeps MEQ W 1.

| variant | MT | M1/M2 | unit L | MR3/MR4 | CLK-to-Q 0 / +63 / -63 | integ. / regen. at 0, worst edge | reach +63 | steady clock | aperture instant / width |
|---|---|---|---|---|---|---|---|---|---|
| before | 8 | 8 | 0.18 | 3 | 391.5 / 421.0 / 427.7 ps | 85.7 / 144.3 ps | 76.3 mV | right | 63.6 / 69.7 ps |
| A | 12 | 12 | 0.18 | 3 | 347.4 / 404.6 / 404.3 ps | 72.6 / 116.8 ps | 68.0 mV | right | 54.2 / 53.9 ps |
| B | 16 | 16 | 0.18 | 3 | 324.4 ps at 0 | 65.8 / 103.2 ps | 61.3 mV | wrong at +-63 | not run |
| A20 | 12 | 12 | 0.20 | 3 | 347.4 ps at 0 | 72.5 / 116.8 ps | 78.6 mV | wrong at +-63 | 54.2 / 53.9 ps |
| A21 | 12 | 12 | 0.21 | 3 | 348.0 ps at 0 | 72.7 / 117.2 ps | 82.6 mV | wrong at +-63 | 54.2 / 54.5 ps |
| C | 16 | 12 | 0.18 | 3 | 327.5 ps at 0 | 66.8 / 107.9 ps | 71.5 mV | wrong at -63 (and one edge at +63) | 49.5 / 49.8 ps |
| C20 | 16 | 12 | 0.20 | 3 | 327.5 ps at 0 | 66.7 / 108.0 ps | 82.7 mV | wrong at +-63 | 49.5 / 49.8 ps |
| G | 24 | 12 | 0.18 | 3 | 310.9 ps at 0 | 60.1 / 99.1 ps | 75.6 mV | wrong at +-63 | 44.8 / 45.1 ps |
| A20m4 | 12 | 12 | 0.20 | 4 | 353.5 / 387.1 / 389.7 ps | 75.3 / 119.2 ps | 77.6 mV | right | 55.4 / 55.1 ps |
| **C20m4 (taken)** | 16 | 12 | 0.20 | 4 | 337.5 / 373.2 / 377.5 ps | 69.2 / 110.1 ps | 81.7 mV | right | 50.7 / 50.4 ps |
| D | 20 | 16 | 0.22 | 5 | 319.3 / 385.3 / 389.7 ps | 66.6 / 101.2 ps | 79.5 mV | right | 48.3 / 46.3 ps |
| E | 24 | 12 | 0.20 | 4 | 314.5 / 362.6 / 369.9 ps | 62.2 / 100.2 ps | 86.6 mV | right | 45.4 / 46.3 ps |
| F | 32 | 12 | 0.18 | 4 | 307.5 / 355.5 / 347.5 ps | 58.1 / 94.7 ps | 77.0 mV | right | 42.5 / 43.9 ps |

Seen: a larger input pair alone (A, B) is faster but loses reach (its drain capacitance dilutes the trim
units'); a larger tail at the same pair raises the pair's overdrive, which is faster and gives more reach
(C20m4 against A20m4, E); longer units restore the reach. **The failure:** every variant with MR3/MR4 W 3
and a pair of W 12 or more (B, A20, A21, C, C20, G) read the same decision at every edge at index +-63 in
the steady clock (`11111111` at +63, `00000000` at -63), although the one-edge trip points looked right.
**Cause** (supposed from the waveforms: XP/XN at the rising edge 1.699..1.704 V on the loaded side against
1.725 V before): the faster, deeper discharge of the integrating nodes leaves the loaded node further
from VDD after the 460 ps precharge, as in docs/notes/slicer-trim-bank-precharge.md. **Fix** (measured):
MR3/MR4 W 4 with any pair of W 12 (A20m4, C20m4, E, F right at +-63), W 5 with the pair of W 16 (D).

**Taken:** C20m4 (MT W 16, M1/M2 W 12, units L 0.20, MR3/MR4 W 4): the variants past it (D, E, F) are
3..7 ps narrower still but load CLK and the inputs more (AC, 100 MHz, ss, the slicer alone without its
wires outside the cell, scratch `cap.py`: CLK low / high 24.0 / 22.6 fF before, 33.1 / 35.8 fF C20m4,
39.4 / 47.7 fF E, 45.6 / 59.6 fF F; INP with CLK low / high 10.0 / 18.1 fF before, 13.0 / 25.1 fF C20m4,
13.2 / 24.9 fF E and F).

C20m4's memory of the last decision (scratch run of $RUNS/trim_explore/mem.py, ss, 1.0 V, preset
edge of +-20 mV): +-0.52 mV at index 0 (before: +-0.01 mV), +-0.01 mV at +-63; the reach after a preset
edge is 78.7 mV against 81.7 mV one-edge (3.7 % less; before: within 1 %), so the blocks bench's
one-edge trials overstate the steady-clock reach by about 4 % with this slicer. At tt and ff (1.0 V, the
same alternating test, every decision right): CLK-to-Q 262.8 / 286.0 / 289.7 ps (tt) and 205.3 / 221.3 /
226.2 ps (ff) at index 0 / +63 / -63.
