# tx: some transistor widths hit a broken model bin at the fast corner

**Seen.** A design run at ff (0 °C) stopped before the transient: "Fatal: u0 at current temperature =
-0.0015 is not positive" and "Pclm ... not positive" for the pump's M3, an nfet_01v8 of W = 6 µm in two
fingers (model nshort_model.16).

**Cause.** The kit's nfet_01v8 bins are fitted per geometry; for some total widths split into fingers of
2.2..3.5 µm (seen: 5.4, 5.6, 5.8, 6.0, 6.2, 6.4 µm in 2 fingers, 6.0 and 6.6 µm in 3 fingers, 7 µm in 2)
the fast-corner parameters give a negative mobility at 0 °C (W = 6 µm in 3 fingers also fails at tt).
The same widths in one finger, and 5 µm in 2 fingers, are fine.

**Fix.** Every transistor geometry of grs_pump and grs_predrv was checked with an operating-point run at
ff 0 °C, ff 110 °C, ss 0 °C, ss 110 °C and tt 25 °C ($RUNS/tx/bins/chk.py and chknet.py, which read
the netlist and report any fatal parameter check); the chosen sizes all pass. A size change needs the
same check.
