# tx: lighter pre-charge switches and predriver left CS half charged at ss

**Seen.** On the way to the small storage capacitor, versions with M5/M0 at 48/24 µm, CS at 0.73..0.8 pF and
a predriver shrunk to about 0.9 pJ/b read 158..168 mVpp at ss against 180..199 mVpp at tt (design bench
$RUNS/pump/s6_ss and s6_tt, variants m1..m4; the transmitter's schematics, the front end's extraction; on the design bench's first windows, which read
about 15 % low: docs/notes/tx-swing-window-next-run.md). Read the same way, ss lost 11..16 % against tt
where the pump alone (CS and the termination high, VDD low) should gain about 17 %.

**Cause (measured).** The voltage across CS, v(xdrv.xua.ctop, xdrv.xua.cbot), written by the design bench:
at ss it reached only 1.12..1.35 V of 1.71 V at the end of pre-charge (tt 1.60..1.68 V of 1.8 V). The
pre-charge window at ss (both switches on) is the half period less four gate delays of the interlock, and
the lighter predriver (smaller PREB stack, PRE inverter and the NOR2 pull-downs that end the drive) made it
shorter while (R5 + R0)·CS stayed near the window's length. A fuller dump made it worse (variant m2: 16 µm
drive switches, CS 1.12 V at ss): the pre-charge then had more to restore in the same window.

**Fix.** A smaller CS (0.64 pF: the design now lands on 200 mVpp with CS nearly full, the paper's regime),
M5/M0 kept at 48/24 µm, and the pre-charge start path kept fast where it is cheap: the NOR2s' lvt
pull-downs 6 µm, the PREB stack 10 µm, the PRE inverter 8/8 µm. CS now reaches 1.51 V at ss
(1.77 V at tt) and the swing is 188 mVpp at ss ($RUNS/pump/s9_ss, variant q2; cells/grs_pump.md).
