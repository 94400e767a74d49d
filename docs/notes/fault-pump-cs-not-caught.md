# The first try at the circuit fault that must move a model row was not caught

**Tried.** A patch to cells/grs_pump.sch drawing the storage capacitor CS 3.86 x 3.86 um instead of
38.6 x 38.6 um (a dropped digit), meant to close the model's pad eye on the blocks bench below the
specification's 50 mV (model_eye_height_blocks). Runs: the patch applied to a copy of the project,
`signoff sim signoff/jiroa.toml blocks --corner tt|ss` ($RUNS/fault_tt, fault_ss in that copy;
schematic fits, model eye).

**Seen (measured).**
- tt: the bench completed; CS read 32.2 fF; the pump behaved nearly as a current source (the fit's
  R_out 128 kohm, drv_vs_v 154 V: about 1.2 mA, not 2 mA), and the model's pad eye was 50.03 mV high
  and 0.982 UI wide: the row held by 0.03 mV, so the fault would not be caught there. The bus on the
  model trained and saw 85 errors in 1,000,000 bits a bit (model_bus_errors would have caught it).
  CS does not collapse the drive as far as its 32 fF suggests: CTOP also carries M5's drain (80 um),
  M3's and M4's junctions and 15 fF of wire, so some 0.1 pF still drives the line.
- ss: the same weak pump drives the forwarded clock's lane, whose pad swing no longer clocks the
  delay cell at 25 of its 32 codes; the characterisation stops at more than 8 dead codes, so the bench
  exits non-zero and gives no figure: a crash, which is no catch.
- The first tt try stopped earlier still: the levels into 50 and 100 ohm were in the ratio 2.0017, a
  current source's, which the driver fit refused. The fit now gives such a driver 1/(f Cs) plus the
  levels' resolution (benches/characterise.md, tests/test_characterise.py), since a current-source
  pump is a driver the bench must be able to characterise.

**Cause.** A fault in the pump reaches the clock lane too (the clock lane is the same driver), and
this one is too weak at tt and too strong at ss.

**Next.** A slip that moves a model row without silencing the clock: in the receiver's data path (the
front end's termination or gain, the slicer's trim DAC) or one that closes the eye in width (the
predriver's pulse width). The [[fault]] entry and its patch were taken out until one is caught;
signoff/pending keeps fault-circuit-model.

**Later.** The second try, the front end's termination drawn as one unit (a termination too high
spares the clock's swing while the data eye rings shut), is caught by model_eye_width_blocks at ss:
docs/notes/fault-rxfe-term-mult.md.

**Later (the pump of CS 0.64 pF, cells/grs_pump.md).** The pump now dumps most of CS each drive, so the
swing follows CS: 0.49 / 0.22 / 0.75 % of swing per % of CS at tt / ss / ff on the design bench
($RUNS/pump/tab_cs_C). A slip in CS now moves tx_swing (row 160..240 mVpp); no fault patch for it was
written or run, so whether such a slip is caught is not known.
