// jiroa_ctrl: the logic of the 16-bit slice (top). Bring-up sequencer, offset and deskew loops,
// PRBS7/PRBS31 generators and checkers, gearboxes and the APB3 register block.
//
// Ports (bit k of a flattened vector at [W*k+W-1:W*k]):
//   clk_word               in   125 MHz word clock; also the APB clock
//   clk_byte               in   250 MHz byte clock, rising edges aligned with clk_word's
//   rst_n                  in   asynchronous reset, active low; released inside through a
//                               two-flop synchroniser in each clock domain
//   psel penable pwrite paddr[7:0] pwdata[15:0] -> prdata[15:0] pready   APB3 slave (jiroa_regs)
//   tx_byte[16*8-1:0]      out  (clk_byte, registered) to each bit's serialiser, D0 first
//   rx_byte[16*8-1:0]      in   (clk_byte) from each bit's deserialiser, Q0 the first bit received
//   slicer_q[16*2-1:0]     in   asynchronous: {odd, even} slicer's latest decision of each bit,
//                               synchronised here by two flops on clk_word
//   trim_e[16*7-1:0], trim_o[16*7-1:0]  out  (clk_word, registered) slicer trim codes of TRIM_W = 7
//                               bits, sign-magnitude (TRIM6 sign, 1 = trip point up), docs/interfaces.md
//   dly[16*5-1:0]          out  (clk_word, registered) delay codes, 0 = least delay
//   tx_idle                out  (clk_word, registered state) every data transmitter idle; the
//                               forwarded clock's driver keeps sending (its IDLE low): the offset
//                               calibration is running and each data line sits at its idle level
//   status[7:0]            out  {busy, failed, trained, irq, state[3:0]} (state codes: jiroa_seq)
//   irq                    out  registered OR of the enabled events (EVENTS & IRQ_EN)
//   tx_word[16*16-1:0]     in   (clk_word) the user's word of each bit, bit 0 first on the line;
//                               taken every word clock while tx_ready (into the gearbox's transmit
//                               word register at the word edge; its low byte is on tx_byte one byte
//                               clock after that, its high byte two); there is no valid: the line
//                               carries a word every word clock, and there is no framing on it to
//                               mark an empty one
//   tx_ready               out  the user's words are being sent (trained, mission with user data)
//   rx_word[16*16-1:0]     out  (clk_word) each bit's received word, aligned to the transmitter's
//                               words by the training (from flops through the slip multiplexer into a register, jiroa_gearbox)
//   rx_valid[16-1:0]       out  that bit is trained and rx_word carries its stream: MISSION, and the
//                               bit took part to the end of the bring-up (alive, deskewed, aligned,
//                               no error in either bring-up PRBS check; rtl/README.md)
module jiroa_ctrl (
  input  logic           clk_word,
  input  logic           clk_byte,
  input  logic           rst_n,
  input  logic           psel,
  input  logic           penable,
  input  logic           pwrite,
  input  logic [7:0]     paddr,
  input  logic [15:0]    pwdata,
  output logic [15:0]    prdata,
  output logic           pready,
  output logic [127:0]   tx_byte,
  input  logic [127:0]   rx_byte,
  input  logic [31:0]    slicer_q,
  output logic [111:0]   trim_e,
  output logic [111:0]   trim_o,
  output logic [79:0]    dly,
  output logic           tx_idle,
  output logic [7:0]     status,
  output logic           irq,
  input  logic [255:0]   tx_word,
  output logic           tx_ready,
  output logic [255:0]   rx_word,
  output logic [15:0]    rx_valid
);

  import jiroa_pkg::*;

  localparam int NB = 16;

  // ---- resets: asserted at once, released on each domain's clock
  logic [1:0] rst_w_q, rst_b_q;
  logic       rst_w_n, rst_b_n;

  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) rst_w_q <= '0;
    else        rst_w_q <= {rst_w_q[0], 1'b1};
  always_ff @(posedge clk_byte or negedge rst_n)
    if (!rst_n) rst_b_q <= '0;
    else        rst_b_q <= {rst_b_q[0], 1'b1};
  assign rst_w_n = rst_w_q[1];
  assign rst_b_n = rst_b_q[1];

  // ---- slicer read-back synchroniser
  logic [2*NB-1:0] sq_m, sq_s;
  always_ff @(posedge clk_word or negedge rst_w_n)
    if (!rst_w_n) begin
      sq_m <= '0;
      sq_s <= '0;
    end else begin
      sq_m <= slicer_q;
      sq_s <= sq_m;
    end

  // ---- registers
  logic            start, abort, clr_err, mis_prbs31, mis_prbs, skip_offset, skip_deskew;
  logic [NB-1:0]   inject;
  logic [7:0]      cal_n, cal_settle, dsk_words, dsk_settle;
  logic [15:0]     prbs_words, to_alive, to_offset, to_deskew, to_align, to_lock, train_words;
  logic [2*NB-1:0] cal_load, cal_range;
  logic [NB*TRIM_W-1:0] cal_code;
  logic [4:0]      dsk_code;
  logic [NB-1:0]   dsk_load;
  logic [NB-1:0]   slip_we;
  logic [15:0]     slip_wdata;
  logic [NB*4-1:0] slip;
  logic [3:0]      state;
  logic            busy;
  logic [7:0]      ev, fail_code;
  logic [NB-1:0]   part;
  logic [NB-1:0]   range_e, range_o, dsk_flag, alive, aligned, locked, prbs_fail, err_nz, err_any, moved;
  logic [NB*16-1:0] err_cnt;

  for (genvar k = 0; k < NB; k++) begin : g_range
    assign range_e[k] = cal_range[2*k];
    assign range_o[k] = cal_range[2*k+1];
  end

  jiroa_regs #(.NB(NB)) u_regs (
    .clk(clk_word), .rst_n(rst_w_n),
    .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready,
    .start, .abort, .clr_err, .mis_prbs31, .mis_prbs, .skip_offset, .skip_deskew, .inject,
    .cal_n, .cal_settle, .dsk_words, .dsk_settle, .prbs_words,
    .to_alive, .to_offset, .to_deskew, .to_align, .to_lock,
    .trim_e, .trim_o, .dly,
    .cal_load, .cal_code, .dsk_load, .dsk_code,
    .slip_we, .slip_wdata, .slip,
    .state, .busy, .ev, .range_e, .range_o, .dsk_flag, .alive, .aligned, .locked, .prbs_fail,
    .part, .fail_code, .err_cnt, .train_words, .irq
  );

  // ---- sequencer
  logic [1:0] tx_sel;
  logic       sq, prbs31, gen_load, lock_clr, cnt_clr, cnt_en, cal_start, dsk_start;
  logic       align_start, align_en, align_loose, cal_done, dsk_done;
  logic       cal_abort, dsk_abort, flag_clr;

  jiroa_seq #(.NB(NB)) u_seq (
    .clk(clk_word), .rst_n(rst_w_n),
    .start, .abort, .skip_offset, .skip_deskew, .mis_prbs, .mis_prbs31,
    .to_alive, .to_offset, .to_deskew, .to_align, .to_lock, .prbs_words,
    .aligned, .lock(locked), .err_nz, .dsk_flag, .cal_done, .dsk_done,
    .state, .tx_sel, .sq, .tx_idle, .prbs31, .gen_load, .lock_clr, .cnt_clr, .cnt_en,
    .cal_start, .dsk_start, .cal_abort, .dsk_abort, .flag_clr, .align_start, .align_en,
    .align_loose, .ev, .alive, .part, .valid(rx_valid), .prbs_fail, .fail_code, .busy,
    .train_words
  );

  // ---- loops
  /* verilator lint_off PINCONNECTEMPTY */
  jiroa_offset_cal #(.NB(NB)) u_cal (
    .clk(clk_word), .rst_n(rst_w_n),
    .start(cal_start), .abort(cal_abort), .clear(flag_clr),
    .n_dec(cal_n), .settle(cal_settle), .q(sq_s),
    .code_load(cal_load), .code(cal_code), .range_flag(cal_range), .busy(), .done(cal_done)
  );

  jiroa_deskew #(.NB(NB), .LOOP_WORDS(DSK_LOOP_WORDS)) u_dsk (
    .clk(clk_word), .rst_n(rst_w_n),
    .start(dsk_start), .abort(dsk_abort), .clear(flag_clr),
    .settle(dsk_settle), .words(dsk_words), .err_any, .moved,
    .load(dsk_load), .code(dsk_code), .flag(dsk_flag), .ui_codes(), .busy(), .done(dsk_done)
  );
  /* verilator lint_on PINCONNECTEMPTY */

  // ---- per bit: pattern, generator and checker
  logic [NB*16-1:0] txw;
  logic [NB*32-1:0] rx_win;

  logic [NB*16-1:0] gen_word;

  jiroa_prbs #(.NB(NB)) u_prbs (
    .clk(clk_word), .rst_n(rst_w_n),
    .sel31(prbs31), .gen_load, .gen_step(tx_sel == 2'd2 && !gen_load), .gen_word,
    .chk_win(rx_win), .err_any, .cnt_clr(cnt_clr || clr_err), .cnt_en, .err_cnt,
    .lock_clr, .lock(locked)
  );

  for (genvar k = 0; k < NB; k++) begin : g_bit
    logic [15:0] w, uw, gw;
    assign uw = tx_word[k*16 +: 16];
    assign gw = gen_word[k*16 +: 16];
    assign err_nz[k] = (err_cnt[k*16 +: 16] != 16'd0);

    always_comb
      case (tx_sel)
        2'd0:    w = 16'h0000;
        2'd1:    w = {16{sq}};
        2'd2:    w = gw;
        default: w = uw;
      endcase
    assign txw[k*16 +: 16] = w ^ {15'b0, inject[k]};

    // the bit's data moved: some bit of the window's newer half differs from the bit two before it
    // (the same slicer's previous decision); registered, as the checkers' err_any is. A delay code
    // whose clock does not toggle freezes both slicers, so its data never moves (jiroa_deskew)
    always_ff @(posedge clk_word or negedge rst_w_n)
      if (!rst_w_n) moved[k] <= 1'b0;
      else          moved[k] <= |(rx_win[k*32+16 +: 16] ^ rx_win[k*32+14 +: 16]);
  end

  assign tx_ready = (state == S_MISSION) && (tx_sel == TX_USER);
  assign status   = {busy, state == S_FAIL, state == S_MISSION, irq, state};

  jiroa_gearbox #(.NB(NB)) u_gbx (
    .clk_word, .rst_w_n, .clk_byte, .rst_b_n,
    .tx_word(txw), .tx_byte, .rx_byte, .rx_win, .rx_word,
    .slip, .slip_we, .slip_wdata, .align_start, .align_en, .align_loose, .aligned
  );

endmodule
