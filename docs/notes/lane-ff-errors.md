# The lane made errors at the fast corner with the fixed delay code

**Seen.** `signoff sim` of bench `lane` (schematic), delay code 8 and trim code 0 written in the bench:

| attempt | clock path | tt | ss | ff |
|---|---|---|---|---|
| 1 | first clk_amp, clk_buf and dly_cell | 0 errors in 280 bits | 68 in 281 | 67 in 277 |
| 2 | clk_amp with differential decision, dly_cell with gate-capacitor units | 0 in 280 | 0 in 278 | 67 in 277 |

In both, the eye at the receiver pad stays open at every corner (ff: 220 mV, 0.97 UI), and the errors
fall on one slicer only (every second received bit).

**Cause (measured).** This note first gave a cause that had not been measured (the lane wrote no clock
waveform then); it is replaced here by what lane runs with the clock and front-end nodes written showed
(`signoff sim signoff/jiroa.toml lane --corner tt|ss|ff`, attempt 2's circuits, with v(xrx.ckd),
v(xrx.ckdb), v(xrx.outp) and v(xrx.outn) written):
- Both slicers decide correctly on what they sample, and des2to8 passes their decisions on faithfully:
  the loss is in the sampling instants.
- The odd slicer's clock was CKDB = inv(CKD) (netlists/grs_rx.spice then). CKDB rose 120..140 ps after
  CKD fell, so the odd sample came 621 ps (tt), 602 ps (ss) and 631 ps (ff) after the even one instead
  of 500 ps: a skew of 0.2..0.26 UI between the two slicers, which no delay code can remove, since the
  code moves both samples together.
- The clock path from the clock pad's crossing to CKD took 972 ps at tt, 1227 ps at ss and 785 ps at
  ff (about 2 UI at code 8; 442 ps, 0.9 UI, from ff to ss), while the data's arrival at the pad moved by
  only 16..20 ps: against the data, the sampling point moved about 170 ps earlier at ff and about 235 ps
  later at ss than at tt. With the late odd sample on top, the fixed code 8 left the odd slicer
  sampling on the data's edge at ff.
The first guess (that CKD's duty cycle moved one edge) was wrong: the lateness was the inverter's own
delay, and the code's range (313 ps at tt, 16 codes) could not span the 0.9 UI of drift.
The same inverter, measured on its own in $RUNS/clk/old/oldskew.cir (the dly_cell and clk_buf of
that lane, code 8, loaded as grs_rx loaded them: even slicer and des2to8 on CKD, odd slicer on CKDB;
schematic): CKDB rose 128.6 ps after CKD fell at tt, 138.4 ps at ss and 115.5 ps at ff, so the odd
sample came 109.6, 89.5 and 116.8 ps later than 500 ps after the even one (in the lane, with the real
trunk, 121, 102 and 131 ps).

**Fix (built; the lane not rerun with it).**
- CKD and CKDB now come from the two phases of clk_amp through two identical trees in grs_rx_clk and
  two identical chains in each bit's dly_cell, set by the same code: their rising edges are made by
  the same edge of identical circuits, with no inverter between them (docs/notes/clk-ckdb-inverter-skew.md).
  With ideal clock phases the odd edge comes 500 ps after the even one within 0.1 ps at every code and
  corner (benches/blocks/dly_cell.cir); through the real clock path (benches/blocks/clock_path.cir) the
  odd clock's delay from its own pad edge exceeds the even one's by -0.5..3.5 ps at ff, 4..19 ps at tt
  and 15..82 ps at ss, growing with the code, and at ss codes 29..31 do not clock the odd slicer
  (docs/notes/clk-dly-duty-memory.md).
- 32 codes (DLY4..DLY0) spanning at least 500 ps at every corner (533 ps at ff, 580 ps at tt, 649 ps at
  ss), so that a centring code exists modulo one UI whatever the clock path's drift (cells/dly_cell.md
  gives the drift, measured on the clock-path deck).
- The lane's code is still the fixed DLY_CODE of benches/jiroa_bench.py until the deskew loop sets it,
  now code 5 (docs/notes/lane-delay-code.md). With it the lane at tt compared 280 bits with 0 errors
  (run $RUNS/clk/lane_tt); it was not run at ss or ff, so signoff/pending keeps the row open with
  the figure above.
