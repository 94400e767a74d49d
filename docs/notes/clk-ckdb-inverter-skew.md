# The odd slicer's clock was an inverter after the even one's: a quarter-UI skew

**Seen (measured).** In the lane (attempt 2 of docs/notes/lane-ff-errors.md, with v(xrx.ckd) and
v(xrx.ckdb) written) the odd sample came 621 ps (tt), 602 ps (ss) and 631 ps (ff) after the even one
instead of 500 ps. On its own ($RUNS/clk/old/oldskew.cir, not committed: the dly_cell and clk_buf
of commit e096082 at code 8, IN from a clk_buf with a trunk-stage load, CKD loaded by the even slicer and
des2to8, CKDB = inv(CKD) loaded by the odd slicer; schematic; runs $RUNS/clk/runs/oldskew_{tt,ss,ff}):
CKDB rose 128.6 / 138.4 / 115.5 ps (tt / ss / ff) after CKD fell, and the odd sample came 109.6 / 89.5 /
116.8 ps later than 500 ps after the even one.

**Cause (measured).** The inverter's own delay driving a slicer's clock pin (about 20 fF), on top of
CKD's duty cycle (CKD high 481 / 451 / 501 ps there). A delay code moves both samples together, so it
cannot take this out: 0.18..0.26 UI of the sampling margin was lost on one slicer.

**Fix.** No inverter between the two sampling clocks: the forwarded clock's two phases (clk_amp's CK
and CKB) go through two identical trees (netlists/grs_rx_clk.spice) and two identical chains in each
bit's dly_cell set by the same code, and grs_rx hangs a copy of des2to8's clock-pin load (ckb_dummy) on
CKDB so both phases see the same load. With ideal phases the odd edge now comes 500 ps after the even
one within 0.12 ps at every code and corner (benches/blocks/dly_cell.cir, skew_code<k>_ps, runs
$RUNS/clk/blocks_{tt,ss,ff}); what the real clock path adds is in docs/notes/clk-dly-duty-memory.md.
