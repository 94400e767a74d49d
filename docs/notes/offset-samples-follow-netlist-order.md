# The offset bench's mismatch samples change when a cell's netlist changes order

**Seen (measured).** The offset bench at tt (`signoff sim signoff/jiroa.toml offset --corner tt -j 1`,
ten mismatch samples, seeds 1..10) on the hierarchical dly_cell ($RUNS/dly_off_tt) gave other offsets
than run N's (docs/notes/ci-time-minutes.md) sample by sample, though netgen finds the cell the same
circuit as run N's flat one (cells/dly_cell.md); and so did run N's own flat dly_cell netlist with its
lines in reverse order ($RUNS/dly_off_flatrev). Offset before / after trim, mV:

| sample | run N (flat) | hierarchy | flat, lines reversed |
|---|---|---|---|
| 1 | 1.22 / 0.669 | 1.428 / 0.254 | 1.523 / 0.257 |
| 2 | 0.359 / 0.255 | 0.563 / 0.251 | 0.565 / 0.253 |
| 3 | 0.555 / 0.162 | 0.145 / 0.166 | 0.148 / 0.163 |
| 4 | 0.361 / 0.259 | 0.359 / 0.254 | 0.365 / 0.260 |
| 5 | 0.567 / 0.463 | 0.564 / 0.254 | 0.986 / 0.257 |
| 6 | 3.686 / 0.675 | 3.986 / 0.671 | 4.32 / 0.260 |
| 7 | 3.262 / 0.465 | 3.18 / 0.046 | 3.775 / 0.259 |
| 8 | 2.427 / 0.465 | 2.871 / 0.256 | 3.055 / 0.254 |
| 9 | 1.276 / 0.465 | 1.282 / 0.464 | 0.817 / 0.671 |
| 10 | 2.628 / 0.252 | 2.607 / 0.255 | 2.688 / 0.459 |
| worst (offset_untrimmed / offset_trimmed) | 3.686 / 0.675 | 3.986 / 0.671 | 4.32 / 0.671 |

The row offset_trimmed (at most 8 mV) is met in all three; the worst after trim hardly moves (the trim's
step sets it), the worst before trim moves by up to 0.6 mV.

**Cause (supposed, not traced in ngspice).** The kit's mismatch parameters are drawn from the seeded
generator as ngspice expands the devices, so which draw a device of the front end or a slicer gets
depends on the order of the devices before and among it; the delay cell's devices are in that
sequence too (the offset deck holds one dly_cell). The seed fixes the sequence, not the device that
each number lands on.

**What follows.** A change that only reorders or regroups a netlist (as dly_cell's hierarchy did)
moves the ten samples' offsets, so the offset figures in README.md (run L's) will not come back
exactly in the next CI run; the bench compares no sample with a stored value, so nothing fails on
that. Only tt was run here; ss and ff were not.
