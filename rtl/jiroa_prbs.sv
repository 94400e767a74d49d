// jiroa_prbs: PRBS7 / PRBS31 generator and NB self-synchronising checkers, each with a saturating
// error counter. 16 bits a word clock per bit.
//
// Ports (all on clk, the 125 MHz word clock; rst_n asynchronous, active low):
//   sel31               in   0: PRBS7 (x^7 + x^6 + 1), 1: PRBS31 (x^31 + x^28 + 1), generator and
//                            checkers alike (the checkers take it one clock later, registered)
//   gen_load            in   load the seed SEED into the generator (one clock)
//   gen_step            in   advance the generator by 16 bits (every clock while it is sent)
//   gen_word[NB*16-1:0] out  bit k's 16 bits to send now, bit 0 first on the line (from flops
//                            through one XOR): the generator's sequence for bit 0, and for bit k > 0
//                            its sum with itself k bits earlier, which is the same sequence at
//                            another phase (shift-and-add property of m-sequences), so that no two
//                            bits send the same pattern and neighbours do not switch together
//   chk_win[NB*32-1:0]  in   each bit's last 32 received bits in time order (bit 0 oldest),
//                            advancing by 16 bits every clock (jiroa_gearbox's raw window; no word
//                            alignment is needed)
//   err_any[NB-1:0]     out  (registered) some bit of the window's newer half broke the recurrence
//                            in the previous word clock: the flag of the window chk_win held one
//                            clock earlier
//   cnt_clr             in   clear every error counter (at once)
//   cnt_en              in   count: each locked checker adds one for a word clock with an error;
//                            taken with the window of the same clock (delayed here by one clock,
//                            as the error flag is)
//   err_cnt[NB*16-1:0]  out  errored words counted, saturating at 16'hFFFF
//   lock_clr            in   clear every lock
//   lock[NB-1:0]        out  that checker has seen LOCK_WORDS error-free words in a row since
//                            lock_clr; it stays set (later errors are counted, not unlocked)
//
// Protocol. The generator holds the last 31 bits of its sequence, oldest in bit 0; bit 0's word
// is the newest 16 of them. A checker predicts each received bit from the received bits 7 and 6
// (PRBS7) or 31 and 28 (PRBS31) before it, so it needs neither the generator's phase nor the word
// alignment, and is in step 31 bits after the pattern reaches it. A wrong bit on the line breaks
// the recurrence three times (at itself and where it is each tap), which falls in one or two
// words (PRBS7) or two or three words (PRBS31): the counters count errored words, not bits. A word
// clock whose newest 31 received bits are all zero is an errored word too (neither sequence has a
// run of 31 zeros), so that frozen zero decisions never pass.
// Timing: the error flag is registered (the 16 three-input XORs, the 31-bit zero detect and their OR,
// then the 16-bit saturating counter, the lock counter and the deskew loop that the flag drives, did
// not fit in a word clock at the slow corner: docs/notes/flow-timing.md), so it comes one word clock
// after its window; cnt_en is
// delayed with it, so that a counter counts the windows of the clocks in which cnt_en was high. A
// lock is therefore seen one word clock later than the window that completed it. The checkers'
// polynomial select is registered too (chk31: from the sequencer's state decode it fans out to the
// 256 select inputs of the checkers); it changes with gen_load and lock_clr, when the window still
// holds the bits sent before, so a checker judges with the new polynomial from the clock after.
module jiroa_prbs #(
  parameter int NB = 16,
  // 31 consecutive bits of the PRBS7 sequence that starts with seven ones, oldest in bit 0, so that
  // every bit's PRBS7 is clean from its first word; any non-zero value serves PRBS31
  parameter logic [30:0] SEED = 31'h0A18_207F,
  parameter int LOCK_WORDS = 8
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             sel31,
  input  logic             gen_load,
  input  logic             gen_step,
  output logic [NB*16-1:0] gen_word,
  input  logic [NB*32-1:0] chk_win,
  output logic [NB-1:0]    err_any,
  input  logic             cnt_clr,
  input  logic             cnt_en,
  output logic [NB*16-1:0] err_cnt,
  input  logic             lock_clr,
  output logic [NB-1:0]    lock
);

  // ---- generator: state S[30:0] = x[n-31 .. n-1]; next 16 bits x[n .. n+15]
  logic [30:0] gen_s;
  logic [46:0] gen_e;  // {new 16, old 31}: gen_e[31+j] = x[n+j]

  always_comb begin
    gen_e = {16'b0, gen_s};
    for (int j = 0; j < 16; j++) begin
      if (sel31) gen_e[31+j] = gen_e[j] ^ gen_e[j+3];         // x[m] = x[m-31] ^ x[m-28]
      else       gen_e[31+j] = gen_e[24+j] ^ gen_e[25+j];     // x[m] = x[m-7]  ^ x[m-6]
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)        gen_s <= SEED;
    else if (gen_load) gen_s <= SEED;
    else if (gen_step) gen_s <= gen_e[46:16];
  end

  // bit k sends y[m] = x[m] ^ x[m-k] (k = 0: x itself); x[m] for word bit j is gen_s[15+j]
  for (genvar k = 0; k < NB; k++) begin : g_gen
    if (k == 0) begin : g_plain
      assign gen_word[15:0] = gen_s[30:15];
    end else begin : g_phase
      assign gen_word[k*16 +: 16] = gen_s[30:15] ^ gen_s[30-k -: 16];
    end
  end

  localparam int LW = $clog2(LOCK_WORDS + 1);

  logic cnt_en_q;   // cnt_en of the clock whose window the error flags now carry
  logic chk31;      // the checkers' polynomial: sel31 of the clock before

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      cnt_en_q <= 1'b0;
      chk31    <= 1'b0;
    end else begin
      cnt_en_q <= cnt_en;
      chk31    <= sel31;
    end

  for (genvar k = 0; k < NB; k++) begin : g_chk
    // history H[46:0] = {window, ext}, ext the 15 bits before the window's bit 0
    logic [31:0] win;
    logic [14:0] ext;
    logic [46:0] h;
    logic [15:0] eb;
    logic [15:0] cnt;
    logic [LW-1:0] clean;

    assign win = chk_win[k*32 +: 32];
    assign h   = {win, ext};

    logic zr;

    always_comb
      for (int j = 0; j < 16; j++)
        eb[j] = chk31 ? (h[31+j] ^ h[j] ^ h[j+3]) : (h[31+j] ^ h[24+j] ^ h[25+j]);

    // the newest 31 bits all zero: longer than either sequence's longest run of zeros (6, 30). An
    // all-zero input keeps both recurrences, so without this a receiver whose decisions froze at zero
    // (a delay code whose clock does not toggle, docs/interfaces.md) would pass as error-free.
    assign zr = (h[46:16] == 31'd0);

    always_ff @(posedge clk or negedge rst_n)
      if (!rst_n) err_any[k] <= 1'b0;
      else        err_any[k] <= |eb | zr;

    always_ff @(posedge clk or negedge rst_n)
      if (!rst_n) ext <= '0;
      else        ext <= win[15:1];   // next clock the window's newer half becomes its older

    always_ff @(posedge clk or negedge rst_n)
      if (!rst_n)                                        cnt <= '0;
      else if (cnt_clr)                                  cnt <= '0;
      else if (cnt_en_q && lock[k] && err_any[k] && cnt != 16'hFFFF) cnt <= cnt + 16'd1;

    always_ff @(posedge clk or negedge rst_n)
      if (!rst_n) begin
        clean   <= '0;
        lock[k] <= 1'b0;
      end else if (lock_clr) begin
        clean   <= '0;
        lock[k] <= 1'b0;
      end else if (!lock[k]) begin
        if (err_any[k]) clean <= '0;
        else            clean <= clean + 1'b1;
        if (!err_any[k] && clean == LW'(LOCK_WORDS - 1)) lock[k] <= 1'b1;
      end

    assign err_cnt[k*16 +: 16] = cnt;
  end

endmodule
