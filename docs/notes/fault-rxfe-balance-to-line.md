# The second circuit fault: the front end's balance resistor wired from LINE

**The fault.** tests/faults/rxfe_balance_to_line.patch wires grs_rx_fe's balance resistor RM from LINE
to GRET instead of from SG to GRET. In the schematic (cells/grs_rx_fe.sch) the label on RM's top end
reads LINE instead of SG; in the layout script (layout/grs_rx_fe.tcl) the termination row's net table
gives RM's units the top net LINE (`RM {LINE GRET}`), so their top heads take the via arrays to the
LINE bus instead of the SG bus. Both views carry the same slip, so LVS still matches and DRC stays
clean (`signoff run signoff/grs_rx_fe.toml --only lvs,drc` on the patched copy: "15 devices and 6
ports match", "no violation"), and the fe bench simulates the extraction of the faulty drawing.
signoff/grs_rx_fe.toml lists it as the [[fault]] `rxfe-balance-to-line`, to be caught by the row
fe_return_loss.

**Why a designer could make it.** RM is, by design, a copy of RT (cells/grs_rx_fe.md, Balance): the
same four res_high_po units, with GRET where RT has VSS. Made by copying RT's instance with its two
labels and renaming only the one that differs at first sight (the bottom one, VSS to GRET), it keeps
RT's LINE on its top end; the layout's net table, typed from the schematic beside RT's entry
`RT {LINE VSS}`, repeats it. Nothing in the drawing looks wrong: the four RM units sit where they
should, and the script draws a unit's connection from its top net: with LINE there, each RM unit
gets the via array and the tab up to the LINE bus that an RT unit gets, as cleanly as the SG pad it
should have had.

**What it does.** The pad sees RM in parallel with RT, about half the termination (RT alone is 63.2 /
74.4 / 53.8 ohm at tt / ss / ff, cells/grs_rx_fe.md), beside M1's input resistance. SG keeps only M2's
source, with no DC path: M2 carries no current and OUTN sits at VDD (the printed out_cm_v and
offset_out_mv put it at 1.800 V at tt; the output offset is -0.66 V). A return loss of 15 dB needs a
real pad impedance between 34.9 and 71.6 ohm; the fault puts it at 23.6 to 33.1 ohm, below that band
at every corner.

**Measured (fe bench).** The patch applied to a copy of this checkout (`patch -p1`, `make netlists
layout`), then `signoff sim signoff/grs_rx_fe.toml fe --corner C -j 1 --out $RUNS/fault_C` in
that copy (extracted front end) and `--schematic --out $RUNS/fault_sch_C` (schematic); the clean
figures are the same bench on this checkout (`$RUNS/base_C`, extracted; `$RUNS/base_sch_C`,
schematic).

| figure (extracted) | tt | ss | ff |
|---|---|---|---|
| return_loss_db, fault (clean); the row wants at least 15 | **10.89** (26.88) | **13.76** (19.53) | **8.93** (21.14) |
| zin_1mhz_ohm, fault (clean) | 27.80 (50.00) | 33.09 (60.00) | 23.65 (42.48) |
| pad impedance at 1 GHz, ohm, fault (clean) | 27.84 - j1.39 (49.91 - j4.53) | 33.07 - j2.00 (59.58 - j6.51) | 23.72 - j0.98 (42.56 - j3.25) |
| offset_out_mv, fault (clean) | -658.7 (0.0) | -604.5 (0.0) | -716.3 (0.0) |
| supply_ma, fault (clean) | 0.669 (1.102) | 0.524 (0.868) | 0.850 (1.401) |

On the schematic the return loss is 10.93 / 13.79 / 8.96 dB with the fault (clean 27.93 / 19.72 /
21.53 dB). The margin is smallest at ss, 1.2 dB under the limit (33.1 ohm against the band's 34.9
ohm), where the termination is highest (res high, 110 C).

`signoff run signoff/grs_rx_fe.toml -j 2` on this checkout with the entry in place: SIGNOFF PASS, and
in the faults check "rxfe-balance-to-line: caught by spec:fe_return_loss: 8.927 dB (at least 15) at
ff; 3 values from 8.927 to 13.76, 3 outside" beside layout-line-bus-short (caught by lvs); the whole
run took 8 s here, the faults check 4 s of it.

**With the load split and the shield (the drawing of cells/grs_rx_fe.md, Layout).** The patch was
rebuilt on the new sources (the same two lines: RM's top label in the schematic, RM's top net in the
termination row's net table). `signoff run signoff/grs_rx_fe.toml -j 1` on this checkout: SIGNOFF
PASS, "rxfe-balance-to-line: caught by spec:fe_return_loss: 8.927 dB (at least 15) at ff; 3 values
from 8.927 to 13.749, 3 outside"; the fault's runs in that run's folder (faults/rxfe-balance-to-line/run,
extracted): return_loss_db 10.891 / 13.749 / 8.927 dB and zin_1mhz_ohm 27.80 / 33.09 / 23.65 ohm at
tt / ss / ff (clean, the same run's spec check: 27.01 / 19.56 / 21.17 dB, 50.00 / 60.00 / 42.48 ohm).
The run folder is $RUNS/layout/signoff_grs_rx_fe (the final run, `--out`).

Not run with this fault: the blocks bench and the lane of signoff/jiroa.toml (the fault is listed in
signoff/grs_rx_fe.toml alone), mismatch samples.

**Slips tried first and not caught (schematic, measured).** A slip in the common-gate pair or the
replica bias was looked for first. Each of these was tried as a one-line edit of the schematic on a
copy of this checkout (`make netlists`, then the fe bench with `--schematic`); none touched the
layout, so only schematic runs were made. Return loss in dB at tt / ss / ff (clean 27.93 / 19.72 /
21.53):

| slip | return_loss_db | zin_1mhz_ohm |
|---|---|---|
| M1's gate on VDD instead of VB (OUTP at 0.21 V at tt: M1 in triode) | 19.72 / **14.98** / 26.43 | 59.9 / 70.5 / 51.1 |
| M1 W 160 instead of 16 (a zero typed too many; OUTP at 0.16 V at tt) | 16.38 / **13.65** / 18.27 | 57.8 / 68.6 / 49.2 |
| M3 W 16 nf 4 (a copy of M1, not one finger) | 25.55 / 17.49 / 24.39 | 53.4 / 64.3 / 45.2 |
| RS with mult 4 (a copy of RT, count kept) | 27.82 / 19.43 / 21.90 | 50.6 / 60.6 / 43.0 |
| M2's source on LINE instead of SG | 21.63 / 25.94 / 15.85 | 42.5 / 51.5 / 36.1 |
| RS's top on LINE instead of SR | 26.25 / 21.68 / 19.64 | 48.5 / 57.0 / 41.3 |
| CB's top plate on LINE instead of VB (about 1 pF at the pad) | **14.99** / **12.42** / 15.89 | 50.2 / 60.1 / 42.7 |
| RM's top on LINE instead of SG (the fault kept) | **10.93** / **13.79** / **8.96** | 27.9 / 33.1 / 23.7 |

The pad impedance is RT in parallel with M1's input resistance, about 1/(gm + gmbs) = 240 ohm.
Reasoned, not measured further: a slip in the pair or the bias can hardly raise M1's gm (the drain's
RL limits its current, and a device pushed into triode shows RL at its source), so it raises the pad
towards RT alone, 63 ohm at tt and inside the band, as the gate-on-VDD row shows. Only the resistance
to ground at LINE, or more than the picofarad of CB there, moves the fe row at every corner; of the
slips above, only RM's wrong top end does it, and it is a wiring slip in the balance resistor, not the
termination's unit count of rxfe-term-mult (docs/notes/fault-rxfe-term-mult.md).

**At the present sizes** (cells/grs_rx_fe.md, Current: M1, M2 W 13, L 5.21 load units, 0.89 mA). The
patch was rebuilt on the new sources (the same two lines). Applied to a copy of this checkout
($RUNS/fe/fc_bal, `make netlists layout`): `signoff run signoff/grs_rx_fe.toml --only drc,lvs` passes
there, and bench fe on its extraction ($RUNS/fe/fc_bal_fe_C) gives a pad impedance at 1 MHz of 28.5 /
33.8 / 24.2 ohm and fe_return_loss 11.21 / 14.18 / 9.18 dB at tt / ss / ff (clean: 52.1 / 62.3 / 44.2
ohm, 26.08 / 18.33 / 22.92 dB, $RUNS/fe/w13_fe_x_C). The fault is caught at every corner, at ss by
0.8 dB (1.3 dB before): M1's input resistance, about 275 ohm now against 240, stands beside the same
half termination. `signoff run signoff/grs_rx_fe.toml -j 2` on this checkout ($RUNS/fe/signoff_grs_rx_fe_report,
a copy of build/signoff/grs_rx_fe): faults layout-line-bus-short and rxfe-balance-to-line caught
(9.176 dB at ff, three values 9.176..14.179 dB), SIGNOFF PASS.
Run again on these sources (`signoff run signoff/grs_rx_fe.toml -j 2`, copied to
$RUNS/grs_rx_fe_signoff): the patch applies cleanly, the fault's bench fe gives 28.5 / 33.8 / 24.2 ohm
at 1 MHz and 11.206 / 14.179 / 9.176 dB at tt / ss / ff, caught; layout-line-bus-short caught by LVS;
SIGNOFF PASS.
