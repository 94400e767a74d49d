# dly_cell block bench: 32 copies side by side took 11 GB and 20 CPU minutes

**Seen (measured).** The first 32-code version of benches/blocks/dly_cell.cir held 32 copies of the
set-up side by side in one transient (copy k at code k, each with its two clk_buf drivers, the
two-chain dly_cell, two sa_slicer and two ckb_dummy loads, some 14,700 kit instances), one code per
copy as the 16-code bench had done. At tt it ran 1,217 CPU seconds (6.6 ns of transient, every node
kept); at ss the process grew to 11.6 GB and the machine's out-of-memory killer stopped it
(`dmesg`: "Out of memory: Killed process ... ngspice", anon-rss 11,610,896 kB).

**Cause (measured).** Each kit transistor is a subcircuit whose parameters depend on the instance, so
ngspice builds a model for every instance: about 0.8 MB each here (the 16-cell clock-path deck, some
7,400 instances, runs at 5.8 GB). Keeping every node voltage (about 10,000) added to the run time.

**Fix.** Four copies, each stepping through eight codes in time (copy i: codes i, i+4, ..., i+28, one
code every 6 ns: two settling periods, two measured ones, and room for the last measured edge to leave
the cell before the next change), and `.save` of the 40-odd nodes that the measurements read. The
bench fails when a code's two measured periods differ by more than 1 ps, so a code that had not
settled after the change cannot pass. At tt the stepped bench gave the same delays as the 32 parallel
copies to 0.05 ps (code 0: 659.102 ps in both; code 31: 1239.56 against 1239.60 ps). It holds about
2.2 GB and runs about 11 minutes of one CPU a corner (the dly_cell step of
`signoff sim signoff/jiroa.toml blocks`, runs $RUNS/clk/blocks_{tt,ss,ff}), more than the aim of
3: the two slicers of each copy are 186 of its 430 instances, and the 32 codes need 32 x 4 measured or
settling periods whatever the arrangement. A 5 ps largest time step was kept: with a 1 ps step a
smaller deck gave the same delays within 0.07 ps ($RUNS/clk/proto/ckload.cir: 6080 time points
against 1280, 167 s against 48 s).
