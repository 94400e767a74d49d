# clk_buf

Ports, in netlist order: `A Y VDD VSS`.

## Topology and sizes (the text box of cells/clk_buf.sch)

clk_buf: receiver clock buffer stage, Y = A (two inverters). Ports A Y VDD VSS.
Stage 1 (M1/M2): Wn 1 / Wp 2.75 um, L 0.15. Input capacitance 4.3 fF (tt), so one stage can drive
several others and the 16 bits' delay-cell inputs without loading the trunk much.
Stage 2 (M3/M4): Wn 3 / Wp 7.5 um (two fingers each), fan-out about 3 from stage 1; meant to drive
about 40..60 fF: four clk_buf or dly_cell inputs plus a quarter of the clock trunk (the last level of
netlists/grs_rx_clk.spice: 4 dly_cell inputs + 32.5 fF each), where it takes about 110 ps at tt.
Wp 2.75 in stage 1 (the heavily loaded one): with 2.5 the falling edge through the tree and a
dly_cell came about 40 ps later than the rising one (dly_cell output duty 54.8 % at tt), with 3.0 it
came earlier (46.2 %); 2.75 centres it. dly_cell copies these four devices and sizes exactly, so its
insertion delay tracks this stage over supply and temperature.
Cw_Y: estimated wire load on Y, 2 fF = about 10 um of metal 1-2 at 0.2 fF/um (the local
connection to the trunk or the next stage; the trunk itself is counted one level up).

## Where it was simulated

In the lane (netlists/grs_rx_clk.spice: one stage, then four in parallel on the trunk) and as the
driver of the delay-cell bench (bench `blocks`), schematic, at tt, ss and ff.
