# offset: the same seed gave another sample outside signoff

**Seen:** a deck run by hand with the header of signoff's sample 1 (`.option seed=1`,
MC_MM_SWITCH=1) gave the even slicer a trip of +6.26 mV before trim; signoff's run of the same deck
and header gave -1.84 mV (tt, schematic; $RUNS/offset/exp/base1 against
$RUNS/offset/try1/spec/offset/tt_sample_1).

**Cause, measured:** signoff runs each bench with SPICE_USERINIT_DIR pointing at its own start-up
file (`set ngbehavior=hsa`, `set ng_nomodcheck`, `set norefvalue`, `set numdgt=10`,
`set num_threads=1`); offset.log shows "Compatibility modes selected: hs a" under signoff and "No
compatibility mode selected" by hand. The compatibility mode changes how the netlist is read, and with
it the order in which the kit's AGAUSS mismatch draws are made, so a seed names another sample.

**Fix:** experiments outside signoff use a copy of that start-up file (SPICE_USERINIT_DIR set to it);
with it the hand run gave -1.843 mV, equal to signoff's. Figures for the datasheet come only from
signoff's runs, where seed k is sample k.
