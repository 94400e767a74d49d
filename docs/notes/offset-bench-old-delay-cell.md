# offset: the bench loaded no circuit after the delay cell became two-phase

**Seen:** in the CI run every sample of bench `offset` failed with "Error: there aren't any circuits
loaded" at its first `tran`.

**Cause, measured:** the deck that benches/offset.py wrote still instantiated the 4-bit single-chain
cell, `XDLY cki dly3 dly2 dly1 dly0 ckd vdd 0 dly_cell` (8 nodes), and made CKDB with an `inv` after
CKD. The cell is now two-phase with 5 code bits, 11 ports (`IN INB S4 S3 S2 S1 S0 OUT OUTB VDD VSS`,
cells/dly_cell.md). Run in batch on that deck, with the header and cells of a signoff sample
($RUNS/hoff/exp/olddeck/old.log), ngspice says `Too few parameters for subcircuit type
"dly_cell" (instance: xxdly)`, then "incomplete or empty netlist". In pipe mode the bench only saw the
later message about no circuit. The bench's tests ran it only against a stand-in for ngspice, which
does not read the netlist, so nothing in `make test` caught the change of ports.

**Fix:** the deck clocks the slicers as netlists/grs_rx.spice does: a complementary bench clock pair
(CK, CKB, each behind 50 ohm with 40 ps edges) into `XDLY ck ckb dly4 dly3 dly2 dly1 dly0 ckd ckdb vdd
0 dly_cell`, the even slicer on CKD, the odd on CKDB, ckb_dummy on both phases (des2to8's CK pin and
grs_rx's XCKL). tests/test_offset.py now checks every instance of the deck against the port count of
its subcircuit as netlisted in build/cells (and netlists/grs_rx.spice, channel/), the delay cell's 11
nodes and both phases, the clock pair, and that the bench's `cell` list in signoff/jiroa.toml is the
set of leaves the deck uses.
