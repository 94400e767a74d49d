# rxfe: a lower current bought with a lower overdrive bent the clock's duty and killed a delay code

**Tried.** The front end's supply current cut from 1.10 to 0.60 mA at tt by keeping the load resistor
(one unit, W 1.41 L 4, 1.18 kohm) and so the output pole, and lowering the pair's overdrive: M1 and M2
W 32 (four 8 um fingers, L 0.25), M3 one 8 um finger, the replica's RB fourteen units instead of six.
The gain, 2 x drop / Vov, stays at about 5 with a drop of 0.32 V instead of 0.59 V, so the outputs sit
higher: common mode 1.48 / 1.41 / 1.54 V (tt / ss / ff) against 1.21 / 1.16 / 1.26 V. Drawn (layout
script with 8 um fingers and the longer load row), DRC and LVS clean.

**Seen (measured).**
- Bench fe on the extraction ($RUNS/fe/new_fe_x_C): supply 0.600 / 0.479 / 0.762 mA, gain at 1 MHz
  5.27 / 4.53 / 5.57, bandwidth 2.20 / 1.83 / 2.61 GHz (previous drawing 2.71 / 2.26 / 3.21), return
  loss 26.5 / 19.2 / 20.5 dB.
- Blocks bench at ss ($RUNS/fe/blocks_ss_w32; the previous sources in a copy of the checkout,
  $RUNS/fe/base_blocks_ss): the model's timing margin (row timing_margin) 0.210 UI against 0.374 UI;
  dly_dead_codes 31 against none; the clock path's pad-to-CK less pad-to-CKB (clk_ckd_delay_s less
  clk_ckdb_delay_s) 25.8 ps against 6.0 ps; clk_data_fe_delay_diff_ps -4.64 against -3.77; the trained
  delay codes 23..25 against 26..28, each instant early in its window (bit 1, odd slicer: early
  0.209 / late 0.623 UI).
- The model alone ($RUNS/fe/m: the new corner's params.txt with one group of parameters put back to
  the previous run's, the logic trained again on it and four bits' bathtubs): with the previous delay
  cell tables (dly_delay_s, dlyb_delay_s, dly_dead_codes) the margin is back at 0.362 UI; with the
  previous clock delays alone 0.200, with the previous front-end parameters alone 0.243, with the
  previous slicer parameters alone 0.225.
- The clock path deck (benches/blocks/clock_path.cir as the blocks bench wrote it, with the clock front
  end's outputs and clk_amp's CKA/CKAB written; $RUNS/fe/clk, old and new front end at ss): the clock
  front end's output OUTP - OUTN swings +0.225 / -0.431 V against +0.302 / -0.383 V; its rising and
  falling delays 82.8 / 70.6 ps against 65.3 / 59.2 ps; pad to clk_amp's CK / CKB 346.3 / 320.9 ps
  against 321.0 / 314.9 ps. With clk_amp's inputs moved 0.25 V down (a bench-only source between the
  front end and clk_amp, schematic front end) the CK - CKB difference fell from 22.2 to 17.9 ps.

**Cause (measured in the parts above).** With the line at +90 mV over its idle level the pair's LINE
device is near cut-off when its overdrive is small: its output can rise by no more than the DC drop
(0.32 V), while it falls by more than the linear gain gives. The clock's front-end output is then
lopsided, its rising edge slower than its falling one, and clk_amp, whose input pair has less room at
1.41 V of common mode (its stated range is 1.0..1.3 V, cells/clk_amp.md), adds to the difference: CK
came 26 ps later against CKB than before. The two-phase delay cell's highest codes depend on that duty
(docs/notes/clk-dly-duty-memory.md): at ss code 31 lost its pulses, the deskew read the dead code as a
late edge and placed every bit early (the margin came back with the old delay tables alone).

**Fix.** Not this way: the overdrive and the drop stay as they were (the same current density, the
same replica ratio, the same common mode), and the current is cut by making the pair narrower and the
loads longer in the same ratio, which costs output bandwidth in proportion (cells/grs_rx_fe.md). How
far that goes is set by the clock/data front-end delay match (it grows with the load resistor) and by
the clock's duty at ss (docs/notes/rxfe-current-bandwidth-limit.md).
