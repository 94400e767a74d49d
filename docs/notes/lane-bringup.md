# Bringing the lane up

**What was run.** The lane deck was first run with behavioural stand-ins (B-sources, bench only, kept
out of the repository) for the three leaves whose schematics were not written yet at the time, `grs_pump`,
`grs_predrv` and `clk_amp`, with every other block already in transistors. That run never finished:
it was stopped after 29 CPU minutes (docs/notes/lane-simulation-cost.md gives why the lane was slow
then). While it ran, a reading of the measurement's interface showed that the bench script took
`sample_bits`' result the wrong way round (it gives one word per sample time, not one list per node);
that was mended before any lane figure was read. A second short run (22 ns, two bytes) checked the
deck with every leaf in transistors and measured its speed.
Once the three leaves existed the lane ran wholly in transistors; the stand-ins were dropped, and no
behavioural block is left in the lane (tests/test_ip_rules.py reads the IP's netlists).

**What was not done.** The lane was not closed on a wholly behavioural set of blocks first: the
transistor leaves arrived before a behavioural lane could run to its end.
