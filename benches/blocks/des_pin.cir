* des_pin: des2to8's CK pin against its stand-in ckb_dummy (a deck fragment of the bench blocks, run
* after benches/blocks/dly_cell.cir; the bench script puts the corner's model header (.param vdd,
* .temp), the leaf subcircuits, netlists/*.spice and channel/*.spice in front of this text and .end
* after it). Cells used: clk_buf, dff_r, inv, inv_x4 (des2to8), ckb_dummy.
*
* Why: grs_rx hangs ckb_dummy on CKDB so that both sampling clocks see des2to8's CK-pin load, and the
* delay-cell and clock-path decks (benches/blocks/dly_cell.cir, clock_path.cir) stand it in for
* des2to8's pin on CKD as well (des2to8 is some 580 transistors, more than the delay cell and its
* loads). This deck checks that stand-in at every run: two identical drivers, each a clk_buf (whose
* output stage is the delay cell's) from its own copy of the 1 GHz source behind 50 ohm, one into
* des2to8's CK pin, the other into a ckb_dummy. It is its own deck so that des2to8 does not run through
* the delay cell's 32 codes (it was a side copy of that deck until the cost cut,
* docs/notes/clk-dly-deck-cost.md).
*
* Figure (echoed): des_pin_err_ps: the delay that des2to8's CK pin adds to a clk_buf output, minus
* what ckb_dummy adds (third rising VDD/2 crossing of each driver's output). An Error line when
* |des_pin_err_ps| > 1.5. A failed `meas` is an ngspice error, and the bench stops on it.
* Cost: about 600 kit transistors for 4 ns: 5 to 11 s of analysis, 0.5 GB (runs hcost/blocks_{ss,ff}).

* ---- supplies
VDL vdd_dl 0 {vdd}

* ---- sources: one driver, the delay cell's output stage, from the clock source behind 50 ohm
.subckt pin_chk out vdd
VCK cks 0 PULSE(0 {vdd} 0.2n 40p 40p 460p 1n)
RCK cks ckr 50
XBUF ckr out vdd 0 clk_buf
.ends pin_chk
XPR pinr vdd_dl pin_chk
XPS pins vdd_dl pin_chk

* ---- DUT and load: des2to8 (its data inputs low) on one driver, ckb_dummy on the other
XDES 0 0 pinr q0 q1 q2 q3 q4 q5 q6 q7 ck250 vdd_dl 0 des2to8
XDSS pins vdd_dl 0 ckb_dummy

* ---- analysis
.save v(vdd_dl) v(pinr) v(pins)
.options klu
.tran 5p 4n
.control
set num_threads=1
run
rusage all
let vh = v(vdd_dl)[0] / 2
unlet pr ps
meas tran pr when v(pinr)=$&vh rise=3
meas tran ps when v(pins)=$&vh rise=3
let de = (pr - ps) * 1e12
echo "des_pin_err_ps = $&de"
if abs(de) > 1.5
  echo "Error: des2to8's CK pin and its stand-in differ by more than 1.5 ps"
end
.endc
