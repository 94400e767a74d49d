# Logic: a write of SLIPn set four lanes to one value

**Seen.** The register check `reg_slip_4_7_rw` of the logic bench (tb/jiroa_tb.sv, `+check=regs`)
wrote 0x9A5F to SLIP1 (lanes 4..7) and read back 0x9999: every lane of the register held the nibble
meant for lane 7.

**Cause (measured: the read-back value above, SLIP1).** jiroa_regs built one 4-bit `slip_wdata` in a
loop over the lanes, so the last lane of the register overwrote the nibbles of the others before
they reached the gearbox; each lane's write enable was right.

**Fix.** jiroa_regs passes the whole 16-bit write word; lane k of the gearbox takes its own nibble,
`slip_wdata[4*(k%4)+3 : 4*(k%4)]`. The check reads back 0x9A5F.
