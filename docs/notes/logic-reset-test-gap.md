# Logic: the reset test missed a register left out of the reset

**Seen.** The reset test read the outputs at four instants with no activity; a copy of the RTL with
EVENTS or IRQ_EN left out of the reset passed it (reported from a review, not re-run on the old test
here).

**Cause (supposed from the test's text).** EVENTS and IRQ_EN reach an output only through
`irq = |(EVENTS & IRQ_EN)`, which is 0 while IRQ_EN is 0 whatever EVENTS holds, and through prdata
when they are read; the test read no register and sampled no clock between its four instants.

**Fix.** tb/reset_tb.sv samples every output bit 1 ns after every rising edge of clk_byte from the
first word clock in reset, through the release, a short bring-up, a second reset asserted at no
clock edge in the middle of the deskew sweep and a second bring-up to MISSION, and reads every
register 0x00..0x7E over APB after each release and in MISSION before writing any. Measured on
scratch copies (not kept): with `events <= '0` removed the test printed `reset_unknown_outputs = 8`
(EVENTS read 00xx); with `irq_en <= '0` removed, 8 as well (IRQ_EN read 00xx); the tree prints 0,
with 6,134 samples, 192 register reads and the bring-up trained.
