# The routed logic missed setup at the slow corner once the loops' repairs were in: APB read and write decode, and the loops' aborts

**Seen (measured).** The flow bench on the logic with both the loop repairs (abort, restart, FAIL
with a code, the PART mask: docs/notes/logic-*.md) and the flow's own pipelining (docs/notes/flow-timing.md)
gave setup slack -0.521 ns at ss_100C_1v60 (hold +0.324 ns; fast corner +1.951 / +0.113 ns; no
route or antenna violation; 16,051 cells, 2,659 flops), total negative slack -40.6 ns over the word
clock's endpoints (a `signoff sim signoff/jiroa.toml flow --corner tt -j 3` run of a clean clone of
those sources; its 6_final.odb and 6_final.spef read again with report_checks at ss_100C_1v60 alone).
Each branch alone had met timing (+0.076 ns at the slow corner on the pipelined logic before the
repairs). The failing endpoints fell in two families:

- `u_regs.prdata[*]` (worst -0.521 ns, from `paddr[3]`), `u_regs.dsk_words[*]`, `u_regs.dly[*]`
  (-0.27..-0.31 ns): an APB port, 2.4 ns late by its budget (30 % of the word clock outside the
  block, flow/jiroa_ctrl.sdc), then the read multiplexer over 60 registers (5.5 ns of cells and
  buffers at the slow corner) or the write decode, into a register in the same clock. The repairs
  had added four registers (FAIL_CODE, PART, the abort bit, the time-out bank's new use) to both.
- `u_cal.left[*]` (worst -0.440 ns, from `u_seq.part[7]`), `u_dsk.c`, `u_dsk.lane`, `u_dsk.wcnt`
  (-0.25..-0.29 ns): `cal_abort` and `dsk_abort` were written as "in the loop's state and leaving it"
  with leaving = `nxt != state`, so the whole next-state function, the other states' waits on `part`,
  `aligned` and `lock` included, sat in front of the abort and through it in front of every loop
  register's enable (128 bits of `left`).

**Fix.**
- APB: every access has one wait state (APB3's pready). The address, pwrite and pwdata are
  registered at the end of the setup phase; in the first access clock (pready 0) the registered
  address is decoded, a write takes effect and a read's prdata is registered; the access ends in the
  second access clock. pready is itself a register's output. No port then reaches a decode and a
  register in one clock; the decode has a whole word clock from a register. The benches' APB
  masters (tb/jiroa_tb.sv, tb/reset_tb.sv) wait for pready.
- The aborts are written from their own state's ways out (a skip or the time-out, and restart and
  abort), which is the same function (the S_OFFSET and S_DESKEW cases of the next-state logic), so
  the next-state cone of the other states is no longer in front of them.

The logic bench passes with both (23 cases, 0 failures, range-flag cases 2, reset unknowns 0:
`signoff sim signoff/jiroa.toml logic --corner tt -j 1`). The routed figures after the fix are those
of the flow bench in the CI run (README.md, flow/README.md).
