# clk_amp

Ports, in netlist order: `INP INN CK CKB VDD VSS`.

## Topology and sizes (the text box of cells/clk_amp.sch)

clk_amp: forwarded-clock amplifier. INP/INN (the clock front end's outputs: +-200..400 mV differential, common mode 1.0..1.3 V)
to CMOS clock phases CK (rises when INP - INN rises through zero) and CKB (its complement). Ports INP INN CK CKB VDD VSS.
Stage 1, preamp: NMOS pair M1/M2 (W 6, L 0.15) on tail MT (W 8, L 0.5), loads RL1/RL2 res_high_po 0.35 x 3.7 um (about 4 kohm).
  Tail current from RB (res_high_po 0.35 x 13 um, about 12.5 kohm) into diode MB (W 2, L 0.5), mirrored x4 (about 350 uA).
  Output common mode = VDD - (I/2)*RL with I proportional to (VDD - Vgs)/RB: the resistor corner cancels in RL/RB, so O1P/O1N
  sit at 1.2..1.35 V at every corner and input common mode, right for the NMOS pairs of stage 2. Gain about 4: the pair is
  fully switched at 400 mV. Input capacitance is the pair's gates only (about 10 fF per input, Miller included).
Stage 2, two comparators, one each way (NMOS pair W 3, PMOS mirror W 3, tail W 6 L 0.5, about 270 uA each): YA follows
  O1P - O1N, YB the opposite. The edges are decided where O1P crosses O1N (a differential decision), not at an inverter
  threshold, so the preamp's common mode does not move them; the gain of about 15 turns stage 1's swing into a rail-to-rail one.
Stage 3: inverters I1 (Wn 1 / Wp 3.0) and I2 (Wn 3.5 / Wp 7.5, two fingers) in each path; XCA/XCB (Wn 0.5 / Wp 1.25), weak
  cross-coupled inverters between XA and XB, keep the two paths complementary. I1's Wp and I2's Wn were set so the path's
  rising and falling delays match at tt (Wp 2.5 / Wn 3 gave 51.1 % duty, Wp 3.5 / Wn 4 gave 48.8 %); then duty 49.4..50.4 %
  and CK/CKB crossings within 6 ps over tt/ss/ff, 200/400 mV and common mode 1.0..1.3 V (schematic, the clk benches of the work folder).
I2 is sized like clk_buf's output stage: CK drives the first clk_buf of the tree (about 5 fF) and its local wire.
Cw_CK, Cw_CKB: estimated wire loads, 3 fF = about 15 um of metal 1-2 at 0.2 fF/um (to the first clock-tree stage).

## Where it was simulated

In the lane at tt, ss and ff (bench `lane`, schematic), driven by the clock lane's front end; the
duty-cycle figures in the text box come from the design benches of its designer (not committed).

## Measured in the clock path (schematic; benches/blocks/clock_path.cir)

Both outputs now drive a tree: CK the true trunk's first clk_buf, CKB the complement trunk's (the same
load), since each bit's dly_cell delays both phases (netlists/grs_rx_clk.spice). In the clock-path deck
(the clock lane's transmitter, the uncoupled package line with its pads, grs_rx_clk with 16 delay cells
on each trunk; runs $RUNS/clk/runs/clock_path_{tt,ss,ff}), from the clock pad's crossing
(v(rck) - v(gret) through the mean of its levels) to the output's rising VDD/2 crossing:

| corner | pad rising to CK rising | pad falling to CKB rising | difference |
|---|---|---|---|
| tt | 227.4 ps | 229.7 ps | 2.3 ps |
| ss | 291.9 ps | 306.2 ps | 14.3 ps |
| ff | 183.4 ps | 181.7 ps | -1.7 ps |

These include the clock front end (grs_rx_fe, 29.3 ps at tt from the pad's rising crossing to its
OUTP - OUTN crossing zero). At ss the odd phase comes 14.3 ps late through the front end and
clk_amp; that is more than the 6 ps of the text box, which came from a sine source behind 2 kohm, not
from the front end. Where the 14.3 ps arises (front end or clk_amp) was not measured apart.
