# layout: the kit's Magic generators need internal units, and `save` renames the cell

**Seen (drawing grs_rx_fe by layout/grs_rx_fe.tcl).** With `units microns` set before calling
`sky130::sky130_fd_pr__nfet_01v8_draw`, the generator drew a squashed device: for nf 2 the two 0.25 um
fingers 0.035 um apart, a diffusion 1.1 um wide instead of 1.37, no metal1, and the log full of
"Mcon width must be at least 0.17um". Nothing failed: the cell was written and looked like a device.

**Cause (read in the kit's sky130A.tcl).** The generators measure what they have drawn with
`sky130::getbox`, which multiplies `box values` by `cif scale out`, that is it takes the box in internal
units. Under `units microns` the box comes back in microns and every derived size shrinks by the scale
factor. Also, the generators draw at the origin of the edit cell (`box values 0 0 0 0` inside
`mos_draw` and `res_draw`), not at the box.

**Fix.** Leave the units at their default (internal) and give every figure of one's own with an `um`
suffix (`box values 1.5um 2um ...`); draw each device into a cell of its own (`cellname create`,
`pushstack`, the generator, `popstack`) and place it with `getcell NAME child 0 0` at the box. The
script then flattens the block, so that the implants of neighbouring units merge as in one drawing.

**Second trap.** `save build/layout/grs_rx_fe.mag` names the cell `build/layout/grs_rx_fe`, and the GDS
written after it has no cell `grs_rx_fe` (signoff: "has no cell grs_rx_fe with shapes"). The script
writes the GDS and saves from within the output folder (`cd build/layout; gds write grs_rx_fe.gds;
save grs_rx_fe`).
