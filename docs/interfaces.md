# Interfaces between the circuits' benches, the model and the logic

One page that the characterisation benches, the C++ model, the DPI layer and the logic all keep to.
A change here is a change of all four.

## Codes

| code | width | meaning |
|---|---|---|
| trim (per slicer: `trim_e`, `trim_o`; pins TRIM6..TRIM0) | 7 | sign-magnitude: TRIM6 is the sign, TRIM5..0 the magnitude (weights 32 16 8 4 2 1). **TRIM6 = 1 moves the slicer's trip point positive** (more INP needed for Q = 1). The *signed trim index* is `s = TRIM6 ? +mag : -mag`, -63..+63; the trip point rises monotonically with `s`; `s = 0` is magnitude 0 with either sign. The width follows the slicer's row in ../shared/spec/blocks.md ("as many bits as trim_range and trim_step need": sign and 6 magnitude bits, cells/sa_slicer.md says why); its grs_rx and jiroa_ctrl rows write TRIME/TRIMO[4:0] and trim_e/trim_o[4:0] for the 5-bit trim of before, and here they are [6:0]. |
| delay (per bit: `dly`; pins DLY4..DLY0) | 5 | unsigned, DLY4 the MSB, 0 = least delay; each step delays both sampling edges (CKD and CKDB) of the bit by about 16..25 ps; the range of 31 steps is at least one UI at every corner, so a centring code exists modulo one UI. |

Bit order on the line: ser8to2 sends D0 first; des2to8 gives the first received bit on Q0. Within a
byte, even positions (0, 2, 4, 6) are the even slicer's decisions (CKD rising), odd positions the odd
slicer's (CKDB rising) when the receiver's byte boundary falls on an even bit; a shift of one UI of the
sampling point swaps the slicers' roles and the logic's word alignment takes it up.

## Timing reference of the lane and of the model

- The bench clock CKI rises (50 %) at `T_CK0` = 0.52 ns and then every 1 ns; CKQ, the forwarded clock's
  phase, is CKI a quarter period late (250 ps). Bit k of the victim's PRBS7 leaves on the line in the
  half period that starts at `T_FIRST_BIT + k*UI` (benches/jiroa_bench.py), one predriver delay later.
- The clock lane sends 0101... launched by CKQ/CKQB through the same predrivers and pumps, so its line
  toggles at every CKQ edge plus the same predriver delay.
- Receiver times are measured from the **pad**: the clock pad's crossing is where `v(rck) - v(gret)`
  crosses the mean of its levels (rising or falling); a data pad crossing likewise on `v(rv) - v(gret)`.
  CMOS clock edges are VDD/2 crossings.

## The model's parameter file

Written by the characterisation and fit (benches/characterise.py) into the bench's own run folder,
`$SIGNOFF_DIR/model/params.txt`, at that corner, never cached or committed; read by the C++ model
(`model/`). Plain text, one `name = value` a line, SI units, `#` starts a comment, a list is values
separated by spaces. An unknown, missing, repeated, non-finite or unparsable key is an error of the
reader (it says which and fails). The tests keep hand-written files of this format in `tests/cases/`.

| key | unit | what | made by |
|---|---|---|---|
| `corner` | text | tt, ss or ff | bench |
| `vdd_v` | V | supply | bench |
| `ui_s` | s | 5e-10 | bench |
| `drv_cs_f` | F | one pump's storage capacitance Cs (from its MIM area and the kit's density at the corner) | driver bench |
| `drv_f_hz` | Hz | rate at which the pumps' drives reach the line: each of the two pumps dumps its storage capacitor once per 1 GHz clock period, on opposite phases (2e9) | bench |
| `drv_vs_v` | V | Thevenin source level while a pump drives: the line sees `+drv_vs_v` for a one, `-drv_vs_v` for a zero, behind `1/(drv_f_hz*drv_cs_f) + drv_rsw_ohm` | fit of the source rebuilt at the package channel's pad |
| `drv_rsw_ohm` | ohm | the drive switches' resistance (M4 + M1 or M3 + M2 in series), in the middle of a drive: the capacitor's voltage less the pad's over the pad's current, the mean of both polarities | the driver bench's channel copy (benches/characterise.py switch_resistance) |
| `drv_asym_v` | V | level shift common to ones and zeros at the source while a pump drives (asymmetry of the two drives) | fit of the rebuilt source |
| `drv_edge_s` | s | 10-90 % time of the start of each drive | fit of the rebuilt source |
| `drv_edge_end_s` | s | 10-90 % time of the end of each drive | fit of the rebuilt source |
| `drv_delay_s` | s | bench clock edge (50 %) to the 50 % point of the start of the drive that it launches | fit of the rebuilt source |
| `drv_width_s` | s | width of one drive between its 50 % points, at most one UI; for the rest of every UI neither pump drives and the source is 0 (the pumps' hand-over gap, between equal bits too) | fit of the rebuilt source |
| `fe_rin_ohm` | ohm | pad input resistance of grs_rx_fe at DC | return-loss / input bench |
| `fe_cin_f` | F | pad input capacitance of grs_rx_fe (beyond the channel's 200 fF pad) | same |
| `fe_lift_v` | V | pad level with the line idle (transmitter not driving): the front end's bias current in its termination | idle bench |
| `fe_gain` | V/V | (OUTP-OUTN)/(LINE-GRET) at low frequency | front-end bench |
| `fe_pole_hz` | Hz | dominant pole of that gain | fit of the step |
| `fe_delay_s` | s | pure delay beyond the pole: the step's fit, moved so that the model's pad-to-output delay on a data lane's own swing is the transistors' on the mean of the rising and falling edges (benches/characterise.md, "Front end") | fit of the step and data_fe.cir |
| `fe_offset_v` | V | OUTP-OUTN with the line idle (no mismatch) | idle bench |
| `slc_offset_v` | V | trip point of a slicer at trim index 0, at its input, no mismatch | slicer bench |
| `slc_trim_v` | V | 127 values: trip-point shift at trim index -63..+63 (so value 64 is 0) | slicer bench |
| `slc_aperture_s` | s | effective sampling instant after CLK's rising VDD/2 crossing | slicer aperture bench |
| `slc_aperture_width_s` | s | 10-90 % width of that window | same |
| `slc_sens_v` | V | smallest input that the slicer resolves in time at that corner | same |
| `dly_delay_s` | s | 32 values: CKD's delay at code k minus code 0; `-1` at a dead code (below) | clock-path bench |
| `dlyb_delay_s` | s | 32 values: CKDB's delay at code k minus code 0; `-1` at a dead code | clock-path bench |
| `dly_dead_codes` | code | the dead delay codes, ascending (1..31, at most 8), or the word `none` | clock-path bench |
| `clk_ckd_delay_s` | s | the model's clock pad rising crossing to CKD rising, code 0, with the trunk loaded by 16 delay cells: the transistors' pad-to-CKD delay less how much later the model's pad crosses than the transistors' (benches/characterise.md, clock path) | clock-path bench and the model |
| `clk_ckdb_delay_s` | s | the model's clock pad falling crossing to CKDB rising, code 0, likewise | clock-path bench and the model |

**Dead delay codes.** A code is dead when, with the cell on the clock trunks' own edges and its real
loads (benches/blocks/dly_trunk.cir, the trunks from clock_path.cir), CKD or CKDB gives no rising VDD/2
crossing in the measured cycle: that slicer's clock does not toggle (the odd clock can stop at the top
codes: docs/notes/clk-dly-duty-memory.md). The characterisation (benches/characterise.py
dly_trunk_delays) gives no delay for it, lists it in `dly_dead_codes` and writes
`-1` (no delay, never a time) in both delay lists at that code. Both readers (benches/characterise.py
`read_params`, model/src/params.cpp) check that every dead code holds `-1`, every live one a delay
within +-10 ns, that code 0 (the reference of every delay) is live and that at most 8 codes are dead (more
and the range may hold no centring code: the characterisation fails instead). An empty list is written
`dly_dead_codes = none`; a file without the key (one written before it existed) is refused like any
file missing a key. The model never reads a dead code's entries: at a dead code both of the bit's slicers
never fire and hold their last decisions (the entries carry no CKD delay for the even one either), its
worst margin is -inf, and the bit's decisions are not compared. The logic's deskew sees errors there
(its PRBS checkers count a run of zeros longer than the sequence's as an error, so decisions frozen at
zero do not pass) and sees that the decisions do not move (no slicer's decision changes: jiroa_ctrl's
`moved`), so it takes the code as an end of the usable range, not as a wall, and never picks it.

The channel is not in this file: the model reads the same RLGC description that writes
`channel/pkg_channel.spice` (see model/README.md).

## DPI between the logic bench and the model (C linkage, model/dpi/)

All 16 bits move together, one byte period (8 UI, 4 ns, one clk_byte cycle) per call of `jm_step_byte`.

```
int  jm_open(string params_file, string case_file, int seed);  // 0 on success; else jm_error() says why
string jm_error();
void jm_close();
void jm_set_codes(int bit, int trim_e, int trim_o, int dly);    // codes as on the pins (trims 7-bit, dly 5-bit)
void jm_set_idle(int idle);                                      // 1: every data transmitter idle; the forwarded clock's driver keeps sending (its IDLE low)
void jm_put_tx(int bit, int tx_byte);                            // the byte to send next, D0 first
void jm_step_byte();                                             // one byte period on all bits and the clock
int  jm_get_rx(int bit);                                         // the 8 decisions of that period, Q0 first
int  jm_get_slicer_q(int bit);                                   // {odd, even}: each slicer's latest decision
int  jm_best_dly(int bit);                                       // the model's largest-margin delay code (-1: none passes)
int  jm_best_trim(int bit, int slicer);                          // the model's own best trim code (0 even, 1 odd)
real jm_trim_residual_v(int bit, int slicer, int code);         // trip point at that trim code less the idle level, V
real jm_trim_resolution_v(int n_dec, real z);                  // the offset search's level resolution, V (model/README.md)
```

A case file holds overrides of one bench case (a bit's offset beyond the trim range, a dead line, no
forwarded clock, a skew beyond the delay range, a longer receive path, noise and jitter); its keys are
listed in model/README.md.

## The logic's loops (rtl/), as the offset bench repeats them

- **Offset calibration**, per bit and per slicer, with every data transmitter idle: the loop finds the
  first signed trim index `s` (-63..+63) whose count of the slicer's ones over N decisions is at most
  N/2 (the trip point has just passed the idle level), by successive approximation in seven trials: the
  first at `s` = 0 (the sign), each next one halving the magnitude's interval; at each trial the code
  settles, then the ones are counted. If no code reaches it, the loop keeps +63. The slicer's range
  flag is raised when the code kept is an end of the range, -63 or +63, the same rule at both ends:
  a first passing index of exactly -63 or +63, or none in -63..+63 (at most N/2 already at -63, or
  above N/2 still at +63). The
  result is the code that a linear search from -63 upwards would stop at (rtl/jiroa_offset_cal.sv).
- **Deskew**, all bits at once, on a training pattern: every delay code 0..31 in turn, a fixed number
  of words each, pass for a bit when its checker sees no bit error; a code whose data never moves
  (a dead code) ends the usable range and is no wall. Each bit's code is the middle of its passing
  window, found modulo one UI: a window cut by an end of the range is completed from the edge seen on
  its other side, or the same eye is taken one UI over, with the codes per UI that the loop measures
  from two early (or two late) edges of one bit, or, where no bit shows such a pair, the middle of
  the bounds it can see: a bit's longest passing and failing runs below, the usable range (designed
  to cover at least one UI) above (rtl/jiroa_deskew.sv, docs/notes/logic-deskew-ui-measure.md,
  docs/notes/logic-deskew-perturbed-sets.md). A flag when no code passes. The model's own best code
  (`jm_best_dly`) is its passing code of the largest timing margin in the worst-case eye (the middle of
  the window in which both slicers' worst-case margin exceeds the sensitivity), not of the largest
  worst-case margin. A dead code (above) fails: its frozen decisions are errors.
