# Logic: the first cut was 20.7 k cells

**Seen.** The first complete jiroa_ctrl synthesised (`yosys read_slang; synth -top jiroa_ctrl`) to
20,707 generic cells with 3,427 flip-flops, far beyond a modest block for the stock flow.

**Cause (measured: Yosys `stat` of each module alone, NB = 16 and NB = 1).** A PRBS generator for
each bit (31 flops and its taps, 16 times), a popcount and 16-bit adder in each error counter, a
32-to-16 slip multiplexer that Yosys built as a wide shifter, a 16-bit marker comparator for the
alive test, 32 parallel 8-bit ones counters in the offset loop and 16 parallel deskew engines (22
flops each).

**Fix.** One generator whose word for bit k is the sequence plus itself k bits earlier (another
phase of the same m-sequence, so each checker is unchanged); error counters of errored words; a
four-stage shifter; the alive test folded into the word alignment on the marker (alternating
all-equal words); the even slicers and then the odd ones in the offset loop, with down counters that
stop at zero; one deskew engine taking the bits in turn (19,488 word clocks, within the 50,000 of the
stretch row). Result: 13.6 k generic cells, 2,355 flip-flops (`make rtl-lint`); about 12.1 k cells
when mapped by ABC to sky130_fd_sc_hd. The rest is per-bit state that each of the 16 bits needs
(receive windows for the slip and the PRBS31 checker, transmit bytes, codes, counters).

**Later (the loops' rework, measured by `make rtl-lint`).** The successive-approximation offset
search (a 5-bit result and a code a slicer of the half under search) and the deskew of all 16 bits at
once (each bit's first two early and two late edges, 26 flops a bit, and one shared placement
datapath, a bit a clock) took the generic cell count from 15,211 to 17,980. The bring-up on the model
went from about 23,000 word clocks (the deskew alone 19,488 with its defaults) to about 3,630
(docs/notes/logic-deskew-ui-measure.md).
