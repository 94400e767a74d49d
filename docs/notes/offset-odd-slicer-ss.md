# offset: at ss the odd slicer's calibration picks codes far from its offset

**Seen** (bench `offset`, ss, 10 mismatch samples, schematic; run build/work/offset/ss): the even
slicer's chosen codes follow its offset before trim (about one index per 0.55 mV at the pad) at every
sample, the odd slicer's do not: index -11 for +1.15 mV (sample 1), -13 for +2.26 mV (7), +13 for
-1.41 mV (10), and the ends of the range with the range flag in 5 samples (-15 for +3.57, +2.74,
+3.58 mV; +15 for -4.03, -3.66 mV). Its trip after trim came out at +7.78 mV at sample 2 and
-2.74 mV at sample 8; the even slicer's worst was 0.57 mV. At tt and ff both slicers' codes follow
their offsets. Sample 2 again (build/work/offset/exp/ss2a), both codes set by hand at the idle
line: the odd slicer read ones at indices (0, 0), then zeros at every pair of codes after (-15, -15),
its own -15 included, back at (0, 0) too: it holds its last decision over several mV at the pad.

**Cause, measured** (ss2a, wave.txt: v(ckd), v(ckdb), v(xso.outa), v(xso.outb), v(xso.xp),
v(xso.xn), v(qo)): the odd slicer's clock CKDB is CKD inverted by grs_rx's `inv` (Wn 0.5 / Wp 1.2),
which drives the slicer's CLK (about 20 fF). At ss its 10-90 % edges take 314 ps rising and 322 ps
falling and it goes no lower than 0.11 V (CKD: 96 ps); at tt 262 / 203 ps. The low phase is too
short for the precharge: when CKDB rises, OUTB (low in the last decision) has reached only 1.62 V
against 1.79 V on OUTA, and XP/XN 1.24/1.31 V against 1.71 V. The side that lost last time starts
lower and loses again: a hysteresis of about +-4 mV at the pad (about +-19 mV at the slicer input) at
sample 2, wider than the trim steps, so the count at each code says little about the code.

**Tried (build/work/offset/exp, sample 2 at ss, cells patched in the run folder only):**
- CKDB from an `inv_x4`: the odd slicer precharges, but then its figures equal the even slicer's in
  every digit (both +3.21 mV before trim, index -5, +0.17 mV after, the same band edges): sampling
  about 40 ps after CKD falls, the odd slicer decides what the even slicer's precharge transient on
  the shared OUTP/OUTN tells it (docs/notes/offset-decision-memory.md), not its own input.
- Equalising PMOS XP-XN and OUTA-OUTB in precharge (W 1, gate CLK), with `inv`: the odd slicer still
  chose -15 with the flag; with `inv_x4` as well: again the even slicer's figures in every digit.

**What the fix needs (not made here: grs_rx and sa_slicer are not this bench's):** a CKDB with edges
like CKD's, and an odd sampling instant clear of the even slicer's precharge (for example its own
clock phase through its own delay cell, or a shorter even clock high phase), or a buffer between the
front end's outputs and each slicer. Until then the offset row holds at ss only because the odd
slicer's residue stayed under 8 mV (worst 7.78 mV); its calibration is not working there.
