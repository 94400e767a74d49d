// jiroa_seq: bring-up sequencer of the slice: link alive, offset calibration, deskew, word
// alignment, PRBS7 and PRBS31 checks, mission. Every wait has a time-out counted in word clocks.
//
// Ports (clk the word clock; rst_n asynchronous, active low; NB bits):
//   start              in   (pulse) begin a bring-up; taken in IDLE, MISSION and FAIL only
//   skip_offset        in   keep the trim codes in the registers (no offset calibration)
//   skip_deskew        in   keep the delay codes in the registers (no deskew)
//   mis_prbs, mis_prbs31 in in MISSION: send and check PRBS (PRBS31 if mis_prbs31, else PRBS7)
//                           instead of the user's words
//   to_alive, to_offset, to_deskew, to_align, to_lock [15:0] in  time-outs, word clocks
//   prbs_words[15:0]   in   word clocks counted in each PRBS check
//   aligned[NB-1:0]    in   (jiroa_gearbox) that bit's word alignment on the marker has ended
//   lock[NB-1:0]       in   (jiroa_prbs) that bit's checker is in step
//   err_nz[NB-1:0]     in   (jiroa_prbs) that bit's error counter is not zero
//   dsk_flag[NB-1:0]   in   (jiroa_deskew) no delay code passed for that bit
//   cal_done, dsk_done in   (one clock) the offset calibration / deskew has ended
//   state[3:0]         out  the state (codes below)
//   tx_sel[1:0]        out  what each transmitter sends: 0 zeros, 1 the square-wave marker,
//                           2 the PRBS generator, 3 the user's words
//   sq                 out  level of the marker this word clock (word = {16{sq}}); toggles every word
//   tx_idle            out  every transmitter idle (offset calibration)
//   prbs31             out  PRBS31 for the generators and checkers (else PRBS7)
//   gen_load           out  (one clock) load the generators' seeds
//   lock_clr, cnt_clr  out  (one clock) clear the checkers' locks / error counters
//   cnt_en             out  count errors (PRBS checks, and MISSION with mis_prbs)
//   cal_start, dsk_start, align_start out (one clock) start the offset calibration / deskew /
//                           word alignment
//   align_en           out  the word alignment searches (ALIVE and ALIGN)
//   align_loose        out  the search is ALIVE's liveness test (the marker's end bits free)
//   ev[7:0]            out  (one clock) events: 0 alive time-out, 1 offset time-out, 2 deskew
//                           time-out, 3 alignment time-out, 4 PRBS7 lock time-out, 5 PRBS31 lock
//                           time-out, 6 PRBS check errors, 7 trained (MISSION entered)
//   alive[NB-1:0]      out  that bit found the marker in ALIVE (registered when ALIVE ends)
//   prbs_fail[NB-1:0]  out  that bit counted errors in a PRBS check of this bring-up
//   busy               out  a bring-up is running
//   train_words[15:0]  out  word clocks from start to MISSION (saturating), held until next start
//
// States: 0 IDLE, 1 ALIVE, 2 OFFSET, 3 DESKEW, 4 ALIGN, 5 LOCK7, 6 CHECK7, 7 LOCK31, 8 CHECK31,
// 9 MISSION, 10 FAIL. ALIVE sends the marker and waits until every bit has found it (the word
// alignment, whose alternation a dead line or a stopped clock cannot pass); at its time-out the
// bits that found it go on and the others are left out, and with none found it ends in FAIL.
// Every other time-out raises its event and ends in FAIL (zeros sent) until the next start. A
// bit not alive, or flagged by deskew, is left out of the later waits (ALIGN, LOCK7, LOCK31) and
// of the PRBS checks, so the other bits train.
module jiroa_seq #(
  parameter int NB = 16
) (
  input  logic            clk,
  input  logic            rst_n,
  input  logic            start,
  input  logic            skip_offset,
  input  logic            skip_deskew,
  input  logic            mis_prbs,
  input  logic            mis_prbs31,
  input  logic [15:0]     to_alive,
  input  logic [15:0]     to_offset,
  input  logic [15:0]     to_deskew,
  input  logic [15:0]     to_align,
  input  logic [15:0]     to_lock,
  input  logic [15:0]     prbs_words,
  input  logic [NB-1:0]   aligned,
  input  logic [NB-1:0]   lock,
  input  logic [NB-1:0]   err_nz,
  input  logic [NB-1:0]   dsk_flag,
  input  logic            cal_done,
  input  logic            dsk_done,
  output logic [3:0]      state,
  output logic [1:0]      tx_sel,
  output logic            sq,
  output logic            tx_idle,
  output logic            prbs31,
  output logic            gen_load,
  output logic            lock_clr,
  output logic            cnt_clr,
  output logic            cnt_en,
  output logic            cal_start,
  output logic            dsk_start,
  output logic            align_start,
  output logic            align_en,
  output logic            align_loose,
  output logic [7:0]      ev,
  output logic [NB-1:0]   alive,
  output logic [NB-1:0]   prbs_fail,
  output logic            busy,
  output logic [15:0]     train_words
);

  localparam logic [3:0] S_IDLE = 4'd0, S_ALIVE = 4'd1, S_OFFSET = 4'd2, S_DESKEW = 4'd3,
                         S_ALIGN = 4'd4, S_LOCK7 = 4'd5, S_CHECK7 = 4'd6, S_LOCK31 = 4'd7,
                         S_CHECK31 = 4'd8, S_MISSION = 4'd9, S_FAIL = 4'd10;
  localparam logic [1:0] TX_ZERO = 2'd0, TX_SQ = 2'd1, TX_PRBS = 2'd2, TX_USER = 2'd3;

  logic [15:0]   wcnt;           // word clocks in this state
  logic          entry;          // first clock of this state
  logic [1:0]    mis_cfg;        // mission pattern, to see it change
  logic [NB-1:0] elig;           // bits that take part after ALIVE
  logic          restart;

  assign elig    = alive & ~dsk_flag;
  assign restart = start && !busy;

  // ---- outputs decoded from the state
  always_comb begin
    tx_sel  = TX_ZERO;
    prbs31  = 1'b0;
    case (state)
      S_ALIVE, S_ALIGN:    tx_sel = TX_SQ;
      S_DESKEW, S_LOCK7, S_CHECK7: tx_sel = TX_PRBS;
      S_LOCK31, S_CHECK31: begin tx_sel = TX_PRBS; prbs31 = 1'b1; end
      S_MISSION: begin
        tx_sel = mis_prbs ? TX_PRBS : TX_USER;
        prbs31 = mis_prbs31;
      end
      default: ;
    endcase
  end

  assign tx_idle  = (state == S_OFFSET);
  assign align_en = (state == S_ALIVE) || (state == S_ALIGN);
  assign align_loose = (state == S_ALIVE);
  assign busy     = (state != S_IDLE) && (state != S_MISSION) && (state != S_FAIL);
  assign cnt_en   = ((state == S_CHECK7 || state == S_CHECK31) && wcnt < prbs_words) ||
                    (state == S_MISSION && mis_prbs);

  // first clock of a state: pattern and checker start-up pulses
  assign gen_load    = (entry && (state == S_DESKEW || state == S_LOCK7 || state == S_LOCK31 ||
                                  state == S_MISSION)) ||
                       (state == S_MISSION && mis_cfg != {mis_prbs, mis_prbs31});
  assign lock_clr    = gen_load;
  assign cnt_clr     = entry && (state == S_LOCK7 || state == S_CHECK7 ||
                                 state == S_LOCK31 || state == S_CHECK31);
  assign cal_start   = entry && (state == S_OFFSET) && !skip_offset;
  assign dsk_start   = entry && (state == S_DESKEW) && !skip_deskew;
  assign align_start = entry && (state == S_ALIVE || state == S_ALIGN);

  // ---- one time-out comparator, its limit chosen by the state
  logic [15:0] to_cur;
  logic        tout;
  always_comb
    case (state)
      S_ALIVE:           to_cur = to_alive;
      S_OFFSET:          to_cur = to_offset;
      S_DESKEW:          to_cur = to_deskew;
      S_ALIGN:           to_cur = to_align;
      S_LOCK7, S_LOCK31: to_cur = to_lock;
      default:           to_cur = prbs_words;   // CHECK7, CHECK31: their counted length
    endcase
  assign tout = (wcnt >= to_cur);

  // ---- the state machine
  logic [3:0] nxt;
  logic [7:0] ev_n;
  always_comb begin
    nxt  = state;
    ev_n = '0;
    case (state)
      S_ALIVE:
        if (!entry && &aligned)         nxt = S_OFFSET;
        else if (tout) begin
          ev_n[0] = 1'b1;
          nxt = (|aligned) ? S_OFFSET : S_FAIL;
        end
      S_OFFSET:
        if (skip_offset || cal_done)    nxt = S_DESKEW;
        else if (tout)                  begin nxt = S_FAIL; ev_n[1] = 1'b1; end
      S_DESKEW:
        if (skip_deskew || dsk_done)    nxt = S_ALIGN;
        else if (tout)                  begin nxt = S_FAIL; ev_n[2] = 1'b1; end
      S_ALIGN:
        if (!entry && &(aligned | ~elig)) nxt = S_LOCK7;
        else if (tout)                  begin nxt = S_FAIL; ev_n[3] = 1'b1; end
      S_LOCK7:
        if (!entry && &(lock | ~elig))  nxt = S_CHECK7;
        else if (tout)                  begin nxt = S_FAIL; ev_n[4] = 1'b1; end
      S_LOCK31:
        if (!entry && &(lock | ~elig))  nxt = S_CHECK31;
        else if (tout)                  begin nxt = S_FAIL; ev_n[5] = 1'b1; end
      S_CHECK7, S_CHECK31:
        if (tout) begin
          nxt = (state == S_CHECK7) ? S_LOCK31 : S_MISSION;
          ev_n[6] = |(err_nz & elig);
          ev_n[7] = (state == S_CHECK31);
        end
      default: ;  // IDLE, MISSION, FAIL
    endcase
    if (restart) nxt = S_ALIVE;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= S_IDLE;
      entry       <= 1'b0;
      wcnt        <= '0;
      ev          <= '0;
      sq          <= 1'b0;
      mis_cfg     <= '0;
      alive       <= '0;
      prbs_fail   <= '0;
      train_words <= '0;
    end else begin
      sq      <= ~sq;
      ev      <= ev_n;
      mis_cfg <= {mis_prbs, mis_prbs31};
      entry   <= (nxt != state) || restart;
      state   <= nxt;
      if (nxt != state || restart) wcnt <= '0;
      else if (wcnt != 16'hFFFF)   wcnt <= wcnt + 16'd1;

      if (restart) begin
        alive       <= '0;
        prbs_fail   <= '0;
        train_words <= '0;
      end else begin
        if (busy && train_words != 16'hFFFF) train_words <= train_words + 16'd1;
        if (state == S_ALIVE && nxt != S_ALIVE) alive <= aligned;
        if ((state == S_CHECK7 || state == S_CHECK31) && tout)
          prbs_fail <= prbs_fail | (err_nz & elig);
      end
    end
  end

endmodule
