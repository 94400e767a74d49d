# Logic: per-bit sweep records made the deskew 2.6 times its former area

**Seen (measured, synthesis only).** The first build of the deskew that bounds the codes per UI kept,
for each bit, a record updated at every code of the sweep (its edges, its longest passing and failing
runs with the present run's start, its whole run and closure, its alive range and dead run). Yosys
(`synth -top jiroa_deskew`, then `dfflibmap` and `abc` on sky130_fd_sc_hd__tt_025C_1v80.lib, a check
run here, not part of the flow): 1,252 flip-flops and 66,700 um2, against 26,100 um2 for the former
deskew; the whole logic (`synth -top jiroa_ctrl`) 214,800 um2 against 157,400 um2, 24,961 generic
cells against 18,070. A record trimmed to edge choices and shared dead codes was still 23,785 generic
cells. The flow's floorplan (flow/config.mk: a 620 um core, PLACE_DENSITY 0.45; about 37% of the core
filled by the former logic after synthesis) would then have been about half full, above the placement
density (supposed from these synthesis areas; the flow was not run on that build).

**Cause.** Sixteen copies of the record and of the logic that updates it (run lengths, compares, edge
captures), and a 16-way choice of about 70 bits for the steps after the sweep.

**Fix.** The sweep stores only each bit's passing codes (32 bits a bit) and the dead codes (32 bits for
all bits); after it, one shared scanner reads a bit's codes a code a clock, twice (to bound U, then to
place the bit). The rule and its answers are unchanged: tb/unit_deskew_tb.sv (the dead-code cases now
with the dead codes shared by the bits) and the same trained codes and margins on all 25 parameter sets
of docs/notes/logic-deskew-perturbed-sets.md. The same synthesis: 941 flip-flops and 43,400 um2 for the
deskew (with a clock more a bit for the place steps' timing), 175,500 um2 and 19,674 generic cells for
the whole logic. The cost is time: the deskew takes 3,491 word clocks with the defaults (1,089 more
than the record did, 1,138 more than the former deskew), and a bring-up 4,842..4,845 on the model,
inside the 5,000 allowed.

**Timing (measured on the deskew alone, not the flow).** Yosys and ABC on the ss_100C_1v60 Liberty
(`abc -D 8000`), then OpenROAD: a floorplan at 40 %, global placement, `repair_design` and
`repair_timing -setup`, ideal clock of 8 ns, 1 ns of input and output delay: worst setup slack
+0.03 ns, on the sweep's word counter into the state (the same path and slack as the former module
placed the same way); the next paths +0.16 ns (the former module's +0.20 ns). The flow was not run on
it here.
