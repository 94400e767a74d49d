# offset: at ss the odd slicer's calibration picked codes far from its offset

## With the two-phase delay cell: that failure is gone; at ss the two slicers now lock together

Measured on this bench's deck with the two-phase 5-bit cell at code 16 (both phases from a
complementary bench clock pair through dly_cell, ckb_dummy on CKD and CKDB; benches/offset.md),
schematic, kit mismatch. Runs: `signoff sim signoff/jiroa.toml offset --corner ss --samples 10 --out
$RUNS/hoff/offset_ss -j 2`; probes on sample 1 with the bench's own classes
($RUNS/hoff/exp/ss1_wave, ss1_cpl, ss1_cpl2, ss1_overlap; tt sample 1 for comparison: tt1_wave,
tt1_cpl), nodes written: v(ckd), v(ckdb), v(outp), v(outn), v(line), v(qe), v(qo), and of each slicer
(xse, xso) outa, outb, xp, xn.

**The old failure is gone (measured).** In the 10 samples at ss no range flag, the chosen codes
follow the offsets (-9 .. +4; one index moves the trip by 0.55..0.75 mV), worst residue after trim 0.81 mV
(against 7.78 mV). The odd slicer's clock precharges it: CKDB's 10-90 % edges are 109 / 98 ps at ss
(were 314 / 322 ps), it swings -0.02 .. 1.75 V (its low was 0.11 V), and just before CKDB rises the
odd slicer's OUTA / OUTB are both at 1.762 V (were 1.79 / 1.62 V) and XP / XN at 1.72 / 1.67 V with
its code at -15 (were 1.24 / 1.31 V against 1.71 V).

**What is there instead (measured): at ss each slicer decides with the other.** In 5 of the 10
samples (1, 2, 5, 6, 9) the bench printed the same figures for both slicers: the same trip before
trim, the same code, the same residue (sample 1: -0.119 mV, code 1, 0.506 mV; sample 9: code 2,
0.810 mV, the row's worst); in samples 1, 5, 6 and 9 every one of the 28 to 34 trials gave both
slicers the same decisions. At tt and ff no sample gave both slicers the same trip before trim (the
residues after trim are equal in ss sample 10 and ff sample 3, at different codes).
- Timing: at ss CKD is high for 502.7 ps and CKDB rises 514.7 ps after CKD (the two chains differ by
  the sample's mismatch), so each slicer's precharge begins 12..15 ps before the other one samples.
  At tt CKD is high 565 ps: each precharge begins 56 ps after the other's sampling edge.
- The kick: with the pad held 0.54 mV above idle and the even slicer at code 0, it read `111111` with
  the odd slicer at -15 (reading ones) and `000000` with it at +15 (reading zeros). At the even
  slicer's sampling edge and 20 / 50 ps after it, v(outp) - v(outn) was 5.13 / 6.82 / 8.56 mV with
  the odd slicer reading ones and 4.07 / 3.09 / 2.65 mV with it reading zeros: the odd slicer's
  precharge, starting from the state of its last decision, moves the front end's outputs by up to
  5.9 mV (at the slicer input) during the even slicer's evaluation. At tt: 4.94 / 5.63 / 6.39 against
  4.83 / 5.40 / 6.70 mV, and the even slicer read ones both ways. (The path, the input pair's gate
  capacitance, is supposed, not isolated.)
- Each slicer's trip with the other held at -15 / +15 (bisection, sample 1): even -0.28 / +1.14 mV,
  odd -1.14 / +0.20 mV at ss; even +0.30 / +0.26, odd -0.64 / -0.64 mV at tt. A decision of ones
  lowers the other's trip by 1.3..1.4 mV at the pad, so two slicers at the same code whose own trips
  lie closer than that read alike, and the calibration trims the pair, not each slicer.
- The cause, tested: the same probe with the bench clock pair made to overlap (each phase high
  560 ps, CKB rising 500 ps after CK; a test only: the phases are no longer complements) gave CKD high
  595 ps, each precharge beginning 77..81 ps after the other's sampling edge, and the trips -15 / +15:
  even +0.72 / +0.65, odd -0.28 / -0.32 mV. The dependence falls from 1.4 to 0.07 mV and the two
  slicers' own trips, +0.69 and -0.30 mV, come apart.
- The pair also holds its last state: at sample 1, codes (1, 1), trials at 9.7 and 11.9 uA of
  injected current read ones after a trial that read ones, and 11 uA read zeros after zeros, so two
  orders of trials put the trip after trim at 0.46 and at 0.68 mV ($RUNS/hoff/exp/seq_ss1,
  b_ss1_s10; 1 uA is about 0.052 mV at the pad).

In mission each slicer's decision then moves the other's trip by about 1.4 mV with the data (an
inter-symbol term small beside the 8 mV row and the signal), but calibration at ss cannot find each
slicer's own offset. **What the fix needs (not made here: grs_rx, dly_cell and sa_slicer are not this
bench's):** each slicer's precharge must begin clearly after the other's sampling edge at every corner,
as at tt (CKD and CKDB high for more than half a period by a margin over the chains' mismatch: the
cell's falling delay longer than its rising delay at ss too, or a non-overlap the other way round),
or the slicers' kick must not reach the shared front-end outputs (a buffer per slicer). The block
bench's CKD high time at ss, code 16, with clk_buf-driven phases (cells/dly_cell.md: 499 ps) is like
this bench's.

## Before: the 4-bit cell and an inverter for CKDB (the previous runs)

**Seen** (bench `offset`, ss, 10 mismatch samples, schematic; run $RUNS/offset/ss): the even
slicer's chosen codes follow its offset before trim (about one index per 0.55 mV at the pad) at every
sample, the odd slicer's do not: index -11 for +1.15 mV (sample 1), -13 for +2.26 mV (7), +13 for
-1.41 mV (10), and the ends of the range with the range flag in 5 samples (-15 for +3.57, +2.74,
+3.58 mV; +15 for -4.03, -3.66 mV). Its trip after trim came out at +7.78 mV at sample 2 and
-2.74 mV at sample 8; the even slicer's worst was 0.57 mV. At tt and ff both slicers' codes follow
their offsets. Sample 2 again ($RUNS/offset/exp/ss2a), both codes set by hand at the idle
line: the odd slicer read ones at indices (0, 0), then zeros at every pair of codes after (-15, -15),
its own -15 included, back at (0, 0) too: it holds its last decision over several mV at the pad.

**Cause, measured** (ss2a, wave.txt: v(ckd), v(ckdb), v(xso.outa), v(xso.outb), v(xso.xp),
v(xso.xn), v(qo)): the odd slicer's clock CKDB was CKD inverted by grs_rx's `inv` (Wn 0.5 / Wp 1.2),
which drives the slicer's CLK (about 20 fF). At ss its 10-90 % edges took 314 ps rising and 322 ps
falling and it went no lower than 0.11 V (CKD: 96 ps); at tt 262 / 203 ps. The low phase was too
short for the precharge: when CKDB rose, OUTB (low in the last decision) had reached only 1.62 V
against 1.79 V on OUTA, and XP/XN 1.24/1.31 V against 1.71 V. The side that lost last time started
lower and lost again: a hysteresis of about +-4 mV at the pad (about +-19 mV at the slicer input) at
sample 2, wider than the trim steps, so the count at each code said little about the code.

**Tried then ($RUNS/offset/exp, sample 2 at ss, cells patched in the run folder only):**
- CKDB from an `inv_x4`: the odd slicer precharged, but then its figures equalled the even slicer's in
  every digit (both +3.21 mV before trim, index -5, +0.17 mV after, the same band edges): sampling
  about 40 ps after CKD fell, the odd slicer decided what the even slicer's precharge transient on
  the shared OUTP/OUTN told it (docs/notes/offset-decision-memory.md), not its own input. The
  two-phase cell's lock above is the same coupling, now both ways.
- Equalising PMOS XP-XN and OUTA-OUTB in precharge (W 1, gate CLK), with `inv`: the odd slicer still
  chose -15 with the flag; with `inv_x4` as well: again the even slicer's figures in every digit.
