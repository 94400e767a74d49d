// jiroa_regs: APB3 register block of the slice (16-bit registers, byte addresses, even; the map
// is in rtl/README.md). It holds the control and set-up registers and every bit's trim and delay
// codes (the pins' registers: the loops load them, a write overrides them).
//
// Ports (clk the word clock, which is also the APB clock; rst_n asynchronous, active low):
//   APB3 slave: psel penable pwrite paddr[7:0] pwdata[15:0] -> prdata[15:0] pready. A write has
//     one wait state, a read two: paddr, pwrite and pwdata are registered at the end of the setup
//     phase (and the address decoded into one select flop for each word of each bank). In the first
//     access clock pready is 0; a write takes effect at the end of it, and a read registers each
//     bank's AND-OR (the control and status words, the code bank, the error bank) beside its bank.
//     A write's access ends in the second access clock (pready 1). A read's second access clock
//     (pready 0) OR-s the three registered words into prdata, registered at its end; its access
//     ends in the third (pready 1). So no port reaches a decode and a register in one clock (the
//     APB ports' budget, flow/jiroa_ctrl.sdc, leaves too little of the word clock for both), and no
//     read gathers the whole die's bits into prdata in one clock (docs/notes/flow-register-read.md).
//     pready is a register's output. pslverr is not provided: an unmapped address reads 0 and
//     ignores writes.
//   control out: start, clr_err, abort (one-clock pulses), mis_prbs31, mis_prbs, skip_offset,
//     skip_deskew (levels), inject[NB-1:0] (one-clock mask), and the set-up values cal_n,
//     cal_settle, dsk_words, dsk_settle, prbs_words, to_alive, to_offset, to_deskew, to_align,
//     to_lock
//   codes out: trim_e, trim_o [NB*TRIM_W-1:0] (registered; bit k at [TRIM_W*k+TRIM_W-1:TRIM_W*k]),
//     dly [NB*5-1:0] (registered; bit k at [5k+4:5k])
//   code loads in (the loops; a load wins over a write in the same clock):
//     cal_load[2*NB-1:0] with cal_code[NB*TRIM_W-1:0] (load bit 2k: bit k's trim_e from its field
//     [TRIM_W*k+TRIM_W-1:TRIM_W*k], 2k+1 its trim_o from the same field),
//     dsk_load[NB-1:0] with dsk_code (those bits' dly)
//   slip: slip_we[NB-1:0], slip_wdata[15:0] out (a write of SLIPn: lane 4n+i takes bits 4i+3:4i),
//     slip[NB*4-1:0] in (read back)
//   status in: state[3:0], busy, ev[7:0] (one-clock events, set EVENTS), range_e, range_o,
//     dsk_flag, alive, aligned, locked, prbs_fail, part [NB-1:0], err_cnt[NB*16-1:0], train_words,
//     fail_code[7:0]
//   irq out: registered OR of EVENTS & IRQ_EN
module jiroa_regs
  import jiroa_pkg::*;
#(
  parameter int NB = 16
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             psel,
  input  logic             penable,
  input  logic             pwrite,
  input  logic [7:0]       paddr,      // bit 0 unused: 16-bit registers at even addresses
  input  logic [15:0]      pwdata,
  output logic [15:0]      prdata,
  output logic             pready,
  output logic             start,
  output logic             clr_err,
  output logic             abort,
  output logic             mis_prbs31,
  output logic             mis_prbs,
  output logic             skip_offset,
  output logic             skip_deskew,
  output logic [NB-1:0]    inject,
  output logic [7:0]       cal_n,
  output logic [7:0]       cal_settle,
  output logic [7:0]       dsk_words,
  output logic [7:0]       dsk_settle,
  output logic [15:0]      prbs_words,
  output logic [15:0]      to_alive,
  output logic [15:0]      to_offset,
  output logic [15:0]      to_deskew,
  output logic [15:0]      to_align,
  output logic [15:0]      to_lock,
  output logic [NB*TRIM_W-1:0] trim_e,
  output logic [NB*TRIM_W-1:0] trim_o,
  output logic [NB*5-1:0]  dly,
  input  logic [2*NB-1:0]  cal_load,
  input  logic [NB*TRIM_W-1:0] cal_code,
  input  logic [NB-1:0]    dsk_load,
  input  logic [4:0]       dsk_code,
  output logic [NB-1:0]    slip_we,
  output logic [15:0]      slip_wdata,
  input  logic [NB*4-1:0]  slip,
  input  logic [3:0]       state,
  input  logic             busy,
  input  logic [7:0]       ev,
  input  logic [NB-1:0]    range_e,
  input  logic [NB-1:0]    range_o,
  input  logic [NB-1:0]    dsk_flag,
  input  logic [NB-1:0]    alive,
  input  logic [NB-1:0]    aligned,
  input  logic [NB-1:0]    locked,
  input  logic [NB-1:0]    prbs_fail,
  input  logic [NB-1:0]    part,
  input  logic [7:0]       fail_code,
  input  logic [NB*16-1:0] err_cnt,
  input  logic [15:0]      train_words,
  output logic             irq
);

  // ---- register addresses: jiroa_pkg (byte addresses); compared here as word addresses
  localparam logic [6:0] W_CTRL = A_CTRL[7:1], W_EVENTS = A_EVENTS[7:1], W_IRQ_EN = A_IRQ_EN[7:1],
                         W_INJECT = A_INJECT[7:1], W_CAL_N = A_CAL_N[7:1],
                         W_CAL_SETTLE = A_CAL_SETTLE[7:1], W_DSK_WORDS = A_DSK_WORDS[7:1],
                         W_DSK_SETTLE = A_DSK_SETTLE[7:1], W_PRBS_WORDS = A_PRBS_WORDS[7:1],
                         W_TO_ALIVE = A_TO_ALIVE[7:1], W_TO_OFFSET = A_TO_OFFSET[7:1],
                         W_TO_DESKEW = A_TO_DESKEW[7:1], W_TO_ALIGN = A_TO_ALIGN[7:1],
                         W_TO_LOCK = A_TO_LOCK[7:1], W_SLIP = A_SLIP[7:1];

  // ---- the access, registered at the end of its setup phase; pend marks its first access clock
  logic        pend, w_q;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [7:0]  a_q;      // bit 0 unused
  /* verilator lint_on UNUSEDSIGNAL */
  logic [15:0] d_q;
  // the address decoded with it, one flop a select (the read multiplexer's selects and the codes'
  // write enables come from registers, not from a decode of a_q with a fan-out of hundreds):
  // sel_misc[i] word i of the control and status banks (0x00..0x3E), sel_code[k] CODEk, sel_err[k] ERRk,
  // sel_dly[k] DLYk
  logic [31:0]   sel_misc;
  logic [NB-1:0] sel_code, sel_err, sel_dly;
  logic          rd_q;     // a read's first access clock: pend && !w_q, from a flop of its own
  logic          rd2_q;    // a read's second access clock
  logic          pready_q; // 0 in the first access clock, and in a read's second

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      pend     <= 1'b0;
      w_q      <= 1'b0;
      a_q      <= '0;
      d_q      <= '0;
      sel_misc <= 32'd1;   // a_q = 0: word 0 of the control bank
      sel_code <= '0;
      sel_err  <= '0;
      sel_dly  <= '0;
      rd_q     <= 1'b0;
      rd2_q    <= 1'b0;
      pready_q <= 1'b1;
    end else begin
      pend     <= psel && !penable;
      rd_q     <= psel && !penable && !pwrite;
      rd2_q    <= rd_q;
      pready_q <= !((psel && !penable) || rd_q);
      if (psel && !penable) begin
        w_q      <= pwrite;
        a_q      <= paddr;
        d_q      <= pwdata;
        for (int i = 0; i < 32; i++) sel_misc[i] <= (paddr[7:6] == 2'b00) && (paddr[5:1] == 5'(i));
        for (int k = 0; k < NB; k++) begin
          sel_code[k] <= (paddr[7:5] == A_CODE[7:5]) && (paddr[4:1] == 4'(k));
          sel_err[k]  <= (paddr[7:5] == A_ERR[7:5]) && (paddr[4:1] == 4'(k));
          sel_dly[k]  <= (paddr[7:5] == A_DLY[7:5]) && (paddr[4:1] == 4'(k));
        end
      end
    end

  logic [6:0] wa;
  logic       wr;
  assign wa      = a_q[7:1];
  assign wr     = pend && w_q;
  assign pready = pready_q;

  logic [7:0] events, irq_en;

  // ---- control, set-up and event registers
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start       <= 1'b0;
      clr_err     <= 1'b0;
      abort       <= 1'b0;
      mis_prbs31  <= 1'b0;
      mis_prbs    <= 1'b0;
      skip_offset <= 1'b0;
      skip_deskew <= 1'b0;
      inject      <= '0;
      events      <= '0;
      irq_en      <= '0;
      cal_n       <= D_CAL_N;
      cal_settle  <= D_CAL_SETTLE;
      dsk_words   <= D_DSK_WORDS;
      dsk_settle  <= D_DSK_SETTLE;
      prbs_words  <= D_PRBS_WORDS;
      to_alive    <= D_TO_ALIVE;
      to_offset   <= D_TO_OFFSET;
      to_deskew   <= D_TO_DESKEW;
      to_align    <= D_TO_ALIGN;
      to_lock     <= D_TO_LOCK;
      irq         <= 1'b0;
    end else begin
      start   <= wr && wa == W_CTRL && d_q[C_START];
      clr_err <= wr && wa == W_CTRL && d_q[C_CLR_ERR];
      abort   <= wr && wa == W_CTRL && d_q[C_ABORT];
      inject  <= (wr && wa == W_INJECT) ? d_q[NB-1:0] : '0;
      if (wr) begin
        case (wa)
          W_CTRL: begin
            mis_prbs31  <= d_q[C_PRBS31];
            mis_prbs    <= d_q[C_MIS_PRBS];
            skip_offset <= d_q[C_SKIP_OFF];
            skip_deskew <= d_q[C_SKIP_DSK];
          end
          W_IRQ_EN:     irq_en     <= d_q[7:0];
          W_CAL_N:      cal_n      <= d_q[7:0];
          W_CAL_SETTLE: cal_settle <= d_q[7:0];
          W_DSK_WORDS:  dsk_words  <= d_q[7:0];
          W_DSK_SETTLE: dsk_settle <= d_q[7:0];
          W_PRBS_WORDS: prbs_words <= d_q;
          W_TO_ALIVE:   to_alive   <= d_q;
          W_TO_OFFSET:  to_offset  <= d_q;
          W_TO_DESKEW:  to_deskew  <= d_q;
          W_TO_ALIGN:   to_align   <= d_q;
          W_TO_LOCK:    to_lock    <= d_q;
          default: ;
        endcase
      end
      // events: write 1 to clear; a new event wins
      events <= (events & ~((wr && wa == W_EVENTS) ? d_q[7:0] : 8'h00)) | ev;
      irq    <= |(events & irq_en);
    end
  end

  // ---- slip writes go to the gearbox
  assign slip_wdata = d_q;
  always_comb
    for (int k = 0; k < NB; k++) slip_we[k] = wr && wa == W_SLIP + 7'(k / 4);

  // ---- the codes of every bit
  logic [NB-1:0] code_we, dly_we;
  always_comb
    for (int k = 0; k < NB; k++) begin
      code_we[k] = wr && sel_code[k];
      dly_we[k]  = wr && sel_dly[k];
    end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trim_e <= '0;
      trim_o <= '0;
      for (int k = 0; k < NB; k++) dly[k*5 +: 5] <= DLY_RESET;
    end else begin
      for (int k = 0; k < NB; k++) begin
        if (cal_load[2*k])         trim_e[k*TRIM_W +: TRIM_W] <= cal_code[k*TRIM_W +: TRIM_W];
        else if (code_we[k])       trim_e[k*TRIM_W +: TRIM_W] <= d_q[TRIM_W-1:0];
        if (cal_load[2*k+1])       trim_o[k*TRIM_W +: TRIM_W] <= cal_code[k*TRIM_W +: TRIM_W];
        else if (code_we[k])       trim_o[k*TRIM_W +: TRIM_W] <= d_q[2*TRIM_W-1:TRIM_W];
        if (dsk_load[k])           dly[k*5 +: 5] <= dsk_code;
        else if (dly_we[k])        dly[k*5 +: 5] <= d_q[4:0];
      end
    end
  end

  // ---- read-back in two register stages. First access clock: each bank's word by its registered
  // one-hot selects (an AND-OR), registered beside the bank (rd_misc_q, rd_code_q, rd_err_q); the
  // control and status words' values come from misc_word at each of their 32 addresses (a constant
  // each, so only wires). Second access clock: the three registered words OR-ed into prdata.
  logic [15:0] rd_misc, rd_code, rd_err;
  logic [15:0] rd_misc_q, rd_code_q, rd_err_q;

  function automatic logic [15:0] misc_word(input logic [5:0] a);   // byte address in 0x00..0x3E
    logic [15:0] v, vs;
    int          n;   // the SLIP register's index, a[2:1]
    n  = (int'(a) / 2) % 4;
    vs = '0;
    for (int i = 0; i < 4; i++)
      if (4 * n + i < NB) vs[i*4 +: 4] = slip[(4*n+i)*4 +: 4];
    case (a)
      A_CTRL[5:0]:        v = {11'b0, skip_deskew, skip_offset, mis_prbs, mis_prbs31, 1'b0};
      A_STATUS[5:0]:      v = {9'b0, busy, state == S_FAIL, state == S_MISSION, state};
      A_EVENTS[5:0]:      v = {8'b0, events};
      A_IRQ_EN[5:0]:      v = {8'b0, irq_en};
      A_RANGE_E[5:0]:     v = 16'(range_e);
      A_RANGE_O[5:0]:     v = 16'(range_o);
      A_DSK_FLAG[5:0]:    v = 16'(dsk_flag);
      A_ALIVE[5:0]:       v = 16'(alive);
      A_ALIGNED[5:0]:     v = 16'(aligned);
      A_LOCKED[5:0]:      v = 16'(locked);
      A_PRBS_FAIL[5:0]:   v = 16'(prbs_fail);
      A_CAL_N[5:0]:       v = {8'b0, cal_n};
      A_CAL_SETTLE[5:0]:  v = {8'b0, cal_settle};
      A_DSK_WORDS[5:0]:   v = {8'b0, dsk_words};
      A_DSK_SETTLE[5:0]:  v = {8'b0, dsk_settle};
      A_PRBS_WORDS[5:0]:  v = prbs_words;
      A_TO_ALIVE[5:0]:    v = to_alive;
      A_TO_OFFSET[5:0]:   v = to_offset;
      A_TO_DESKEW[5:0]:   v = to_deskew;
      A_TO_ALIGN[5:0]:    v = to_align;
      A_TO_LOCK[5:0]:     v = to_lock;
      A_TRAIN_WORDS[5:0]: v = train_words;
      A_ID[5:0]:          v = ID_VALUE;
      A_FAIL_CODE[5:0]:   v = {8'b0, fail_code};
      A_PART[5:0]:        v = 16'(part);
      default:            v = (int'(a) / 8 == int'(A_SLIP[5:0]) / 8) ? vs : 16'h0000;   // SLIP0..3 at 0x30..0x3E
    endcase
    return v;
  endfunction

  always_comb begin
    rd_misc = '0;
    for (int i = 0; i < 32; i++)
      rd_misc = rd_misc | ({16{sel_misc[i]}} & misc_word(6'(2 * i)));
    rd_code = '0;
    rd_err  = '0;
    for (int k = 0; k < NB; k++) begin
      rd_code = rd_code | ({16{sel_code[k]}} & 16'({trim_o[k*TRIM_W +: TRIM_W], trim_e[k*TRIM_W +: TRIM_W]}))
                        | ({16{sel_dly[k]}} & {11'b0, dly[k*5 +: 5]});
      rd_err  = rd_err  | ({16{sel_err[k]}} & err_cnt[k*16 +: 16]);
    end
  end

  // the banks' words: registered every clock (their selects hold from the setup phase to the next
  // access, so at the end of a read's first access clock they hold the word it reads)
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      rd_misc_q <= '0;
      rd_code_q <= '0;
      rd_err_q  <= '0;
    end else begin
      rd_misc_q <= rd_misc;
      rd_code_q <= rd_code;
      rd_err_q  <= rd_err;
    end

  // at most one select is set, none above 0x7E (reads 0)
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)      prdata <= '0;
    else if (rd2_q)  prdata <= rd_misc_q | rd_code_q | rd_err_q;   // a read's second access clock

endmodule
