# tx: the first idle load drew 10 % short at the slow corner

**Seen.** The first sizes of the predriver's idle load (MR5 28 µm, MR6 5 µm, RPC's nfet on PREB 0.5 µm)
drew 7.6 / 10.4 / 5.2 % less current idle than in mission at tt / ss / ff (benches/blocks/tx_idle.cir,
design runs $RUNS/tx/r1_C of the committed deck; every block's schematic, the front end's too). A wider charge
switch (MR5 36 µm, $RUNS/tx/v_r2) moved ss only to 9.1 %.

**Cause (measured).** Probe of $RUNS/tx/v_r2/ss (v(xpa.crt), v(xpa.rpc), v(xpa.rdm), v(xpa.rpb) written
over one idle period): the replica charged to 1.70 V of 1.71 V, so the charge was not short; it emptied
only to 0.78 V, while CS swings from 0.33 to 1.50 V in mission at ss. RPC fell through its 0.5 µm nfet in
about 250 ps, so RDM (the dump gate) rose late and MR6, 5 µm, emptied CR in what was left of the window.

**Fix.** RPC's nfet on PREB 1 µm and MR5 32 µm ($RUNS/tx/v_r7: 1.5 / 0.5 / 2.9 % at tt / ss / ff with the
pump's pre-charge at 48 / 24 µm). MR6 at 7 µm with the 1 µm nfet overshot at ss (14.4 % above,
$RUNS/tx/v_r4): the slow corner's figure moves some 10 % for a micron of MR6, so it was left at 5 µm.
