# slicer: in a steady clock at 1.3 V common mode the 7-bit trim reaches about 7 % less than the one-edge trials say

**Seen** (measured, ss, the schematic slicer alone with the odd slicer beside it, inputs behind 1.2 kohm;
scratch scripts in $RUNS/trim2_x: `ph.py`, `dec.py`, and $RUNS/trim_explore/mem.py): at 1.3 V
common mode, with the input alternating +-5 mV about the one-edge trip point of index +63 (127.7 mV) and
-63 (-127.6 mV), the final slicer (docs/notes/slicer-speed-7bit-tail-pair.md) read 1 at every edge at +63
and 0 at every edge at -63 (`vC20m4_ss13.txt`); at index 0 it alternated correctly. The first 7-bit
sizing (MT W 8, M1/M2 W 8, units L 0.18, MR3/MR4 W 3) did the same at 1.3 V (`base_ss13.txt`, one-edge
trips +119.2 / -119.0 mV), so this is not new with the faster sizes; at 1.0 V both alternate correctly at
+-63. After a preset edge of +20 or -20 mV (`mem_vC20m4_13.txt`) the final slicer trips at +118.2 /
-117.9 mV at +-63 (memory +-0.02 mV) and +-0.13 mV at index 0: the reach in a steady clock is 7.4 % under
the one-edge figure at 1.3 V (3.7 % at 1.0 V), a shift common to both past decisions, not a memory.

**Cause** (supposed from the waveforms): at 1.3 V the input pair's larger overdrive discharges XP/XN
further and faster, and the loaded node of a full bank is still 30 mV under the other one at the next
rising edge (1.732 against 1.761 V at +63), which cancels part of the trim.

**What it costs:** nothing for the rows as they are judged: trim_range is set by the smallest reach, at
the lowest common mode (the even slicer at the front end's common mode less 0.15 V, ss: 18.26 mV at the
pad in one-edge trials; 3.7 % less in a steady clock at 1.0 V is about 17.6 mV, over the 15 mV), and a
smaller reach means smaller steps, not larger. The offset loop searches its code on the slicer in a
steady clock, so it uses the true steps. **Not fixed:** MR3/MR4 W 5 (measured, `vC20m5_ss13.txt`) brought
the loaded node to 1.747 V against 1.768 V at the edge and the one-edge trip to 126.1 mV, but still read
the same decision at every edge at +-63; W 6 or more was not tried. The one-edge trials of the blocks
bench do not show this shift.
