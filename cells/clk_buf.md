# clk_buf: receiver clock buffer stage

Ports (netlist order): `A Y VDD VSS`. Y = A (two inverters).

## Sizes

| device | W / L (um) | why |
|---|---|---|
| M1 / M2 (stage 1) | nfet 1 / 0.15, pfet 2.5 / 0.15 | small input (4.3 fF) so one stage drives several |
| M3 / M4 (stage 2) | nfet 3 / 0.15, pfet 7.5 / 0.15, two fingers each | fan-out 3 from stage 1; drives about 50 fF |
| Cw_Y | 2 fF | about 10 um of metal 1-2 at 0.2 fF/um (local; the trunk wire is counted one level up) |

dly_cell's two chains end in these four devices exactly (cells/dly_chain.sch, the A and B stages), so
the delay cell's output edge is this stage's. Stage 1's pfet is 2.5 um (it was
2.75 in the first cut): in the delay cell's loaded chain, a four-copy prototype with 2.75 um left its
last A-stage node stuck at ss, code 31 ($RUNS/clk/proto, deck v6; not committed), and the chain
must use the same devices as this stage.

## Measured (schematic, build/cells/clk_buf.spice)

Deck $RUNS/clk/proto/cbuf.cir (not committed): one clk_buf from a 1 GHz source with 40 ps edges
behind 50 ohm, loaded as a trunk driver of netlists/grs_rx_clk.spice is (four dly_cell IN pins and
32.5 fF, a quarter of the trunk); input capacitance = charge drawn through a 0 V ammeter over a rising
edge / VDD. Runs $RUNS/clk/runs/cbuf_{tt,ss,ff}.

| figure | tt | ss | ff |
|---|---|---|---|
| delay A rising to Y rising (VDD/2) | 108.2 ps | 135.5 ps | 89.4 ps |
| delay A falling to Y falling | 113.5 ps | 139.2 ps | 96.9 ps |
| Y 10-90 % rise / 90-10 % fall | 99.8 / 79.9 ps | 118.6 / 106.7 ps | 86.1 / 67.3 ps |
| input capacitance (A) | 4.34 fF | 4.35 fF | 4.45 fF |

In the clock path (benches/blocks/clock_path.cir, runs $RUNS/clk/runs/clock_path_{tt,ss,ff}),
the two-level tree of grs_rx_clk (one clk_buf, then four in parallel on each trunk) takes, from
clk_amp's output to the trunk, 199.7 ps at tt, 257.5 ps at ss and 161.8 ps at ff (the difference of
the pad-to-trunk and pad-to-clk_amp delays of the rising edge); the complement trunk 200.3, 257.7 and
162.3 ps.

Not run: mismatch, supply noise, layout.
