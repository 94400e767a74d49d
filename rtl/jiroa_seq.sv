// jiroa_seq: bring-up sequencer of the slice: link alive, offset calibration, deskew, word
// alignment, PRBS7 and PRBS31 checks, mission. Every wait has a time-out counted in word clocks.
//
// Ports (clk the word clock; rst_n asynchronous, active low; NB bits):
//   start              in   (pulse) begin a bring-up; taken in every state (below)
//   abort              in   (pulse) end the bring-up or the mission: the loops stop, IDLE (zeros
//                           sent); wins over a start in the same clock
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
//   state[3:0]         out  the state (codes in jiroa_pkg)
//   tx_sel[1:0]        out  what each transmitter sends: TX_ZERO zeros, TX_SQ the square-wave
//                           marker, TX_PRBS the PRBS generator, TX_USER the user's words
//   sq                 out  level of the marker this word clock (word = {16{sq}}); toggles every word
//   tx_idle            out  every transmitter idle (offset calibration)
//   prbs31             out  PRBS31 for the generators and checkers (else PRBS7)
//   gen_load           out  (one clock) load the generators' seeds
//   lock_clr, cnt_clr  out  (one clock) clear the checkers' locks / error counters (also on a
//                           start that is taken)
//   cnt_en             out  count errors (PRBS checks, and MISSION with mis_prbs)
//   cal_start, dsk_start, align_start out (one clock) start the offset calibration / deskew /
//                           word alignment
//   cal_abort, dsk_abort out (one clock) stop that loop at once, without its done: on leaving its
//                           state (time-out, skip, done), on a start that is taken and on abort
//   flag_clr           out  (one clock) a start is taken: the loops clear their flags
//   align_en           out  the word alignment searches (ALIVE and ALIGN)
//   align_loose        out  the search is ALIVE's liveness test (the marker's end bits free)
//   ev[7:0]            out  (one clock) events: 0 alive time-out, 1 offset time-out, 2 deskew
//                           time-out, 3 alignment time-out, 4 PRBS7 lock time-out, 5 PRBS31 lock
//                           time-out, 6 PRBS check errors, 7 trained (MISSION entered)
//   alive[NB-1:0]      out  that bit found the marker in ALIVE (registered when ALIVE ends)
//   part[NB-1:0]       out  that bit takes part: alive, not flagged by deskew, no error in a PRBS
//                           check of this bring-up
//   valid[NB-1:0]      out  rx_valid: part, aligned and the state is MISSION
//   prbs_fail[NB-1:0]  out  that bit counted errors in a PRBS check of this bring-up
//   fail_code[7:0]     out  {state it failed in, failure code F_*} while in FAIL, else 0
//   busy               out  a bring-up is running
//   train_words[15:0]  out  word clocks from start to MISSION (saturating), held until next start
//
// States (jiroa_pkg): IDLE, ALIVE, OFFSET, DESKEW, ALIGN, LOCK7, CHECK7, LOCK31, CHECK31, MISSION,
// FAIL. ALIVE sends the marker and waits until every bit has found it (the word alignment, whose
// alternation a dead line or a stopped clock cannot pass); at its time-out the bits that found it
// go on and the others are left out, and with none found it ends in FAIL. Every other time-out
// raises its event and ends in FAIL (zeros sent) until the next start. A bit not alive, flagged
// by deskew, or with errors in a PRBS check is left out (part = 0) of the later waits and checks
// and its rx_valid stays low, so the other bits train; when no bit is left (after DESKEW, or after
// a check) the sequencer ends in FAIL with F_NO_BIT or F_PRBS: it never reaches MISSION with
// rx_valid all zero.
//
// Start and abort. A start is taken in every state: during a bring-up it aborts the running one
// (the loops stop without their done) and begins a new one at ALIVE; every flag of the last
// bring-up (RANGE_E/O, DSK_FLAG, ALIVE, ALIGNED, LOCKED, PRBS_FAIL, PART, FAIL_CODE, the error
// counters) is cleared then, whether or not the loops run (skip_offset, skip_deskew). A loop's
// done is taken only while the start that this state gave it stands (cal_run / dsk_run), so a
// done from an aborted run is never taken.
//
// Time-out. One down counter: loaded with the state's limit in the state's first clock (the
// limit chosen by the registered state), it counts down to zero; a registered flag says it is at
// 0 or 1, so no wide compare sits between the counter and the next state. A time-out ends a state
// TO + 1 word clocks after its first clock (at least 2). A PRBS check counts errors for
// PRBS_WORDS word clocks (at least 1) from its second clock, then waits CHK_TAIL more word clocks
// for the checkers' pipelines before it judges the counters.
module jiroa_seq
  import jiroa_pkg::*;
#(
  parameter int NB = 16,
  parameter logic [15:0] CHK_TAIL = 16'd3   // word clocks after counting before the judgement
) (
  input  logic            clk,
  input  logic            rst_n,
  input  logic            start,
  input  logic            abort,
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
  output logic            cal_abort,
  output logic            dsk_abort,
  output logic            flag_clr,
  output logic            align_start,
  output logic            align_en,
  output logic            align_loose,
  output logic [7:0]      ev,
  output logic [NB-1:0]   alive,
  output logic [NB-1:0]   part,
  output logic [NB-1:0]   valid,
  output logic [NB-1:0]   prbs_fail,
  output logic [7:0]      fail_code,
  output logic            busy,
  output logic [15:0]     train_words
);

  logic          entry;          // first clock of this state
  logic [1:0]    mis_cfg;        // mission pattern, to see it change
  logic          restart;        // a start taken this clock
  logic          leave;          // the state changes at the end of this clock
  logic          check;          // a PRBS check state
  logic          tail;           // the check has stopped counting and waits CHK_TAIL clocks
  logic          cal_run, dsk_run;   // the loop was started by this state and has not ended
  logic [15:0]   tcnt;           // time-out down counter
  logic          tz;             // (registered) tcnt was at 0 or 1 in the last clock
  logic          tout;

  assign restart = start && !abort;
  assign check   = (state == S_CHECK7) || (state == S_CHECK31);
  assign tout    = tz && !entry;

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
  assign cnt_en   = (check && !entry && !tail && !tout) || (state == S_MISSION && mis_prbs);
  assign valid    = (state == S_MISSION) ? (part & aligned) : '0;

  // first clock of a state: pattern and checker start-up pulses
  assign gen_load    = (entry && (state == S_DESKEW || state == S_LOCK7 || state == S_LOCK31 ||
                                  state == S_MISSION)) ||
                       (state == S_MISSION && mis_cfg != {mis_prbs, mis_prbs31});
  assign lock_clr    = gen_load || restart;
  assign cnt_clr     = (entry && (state == S_LOCK7 || state == S_CHECK7 ||
                                  state == S_LOCK31 || state == S_CHECK31)) || restart;
  assign cal_start   = entry && (state == S_OFFSET) && !skip_offset;
  assign dsk_start   = entry && (state == S_DESKEW) && !skip_deskew;
  assign align_start = entry && (state == S_ALIVE || state == S_ALIGN);
  assign flag_clr    = restart;

  // ---- the state machine
  logic [3:0] nxt;
  logic [3:0] fc_n;
  logic [7:0] ev_n;
  logic [NB-1:0] ok_chk;   // bits that take part and counted no error in this check
  assign ok_chk = part & ~err_nz;

  always_comb begin
    nxt  = state;
    ev_n = '0;
    fc_n = F_NONE;
    case (state)
      S_ALIVE:
        if (!entry && &aligned)         nxt = S_OFFSET;
        else if (tout) begin
          ev_n[0] = 1'b1;
          if (|aligned) nxt = S_OFFSET;
          else begin nxt = S_FAIL; fc_n = F_ALIVE; end
        end
      S_OFFSET:
        if (skip_offset || (cal_run && cal_done)) nxt = S_DESKEW;
        else if (tout)                  begin nxt = S_FAIL; fc_n = F_OFFSET; ev_n[1] = 1'b1; end
      S_DESKEW:
        if (skip_deskew || (dsk_run && dsk_done)) begin
          if (|(part & ~dsk_flag))      nxt = S_ALIGN;
          else begin nxt = S_FAIL; fc_n = F_NO_BIT; end
        end else if (tout)              begin nxt = S_FAIL; fc_n = F_DESKEW; ev_n[2] = 1'b1; end
      S_ALIGN:
        if (!entry && &(aligned | ~part)) nxt = S_LOCK7;
        else if (tout)                  begin nxt = S_FAIL; fc_n = F_ALIGN; ev_n[3] = 1'b1; end
      S_LOCK7:
        if (!entry && &(lock | ~part))  nxt = S_CHECK7;
        else if (tout)                  begin nxt = S_FAIL; fc_n = F_LOCK7; ev_n[4] = 1'b1; end
      S_LOCK31:
        if (!entry && &(lock | ~part))  nxt = S_CHECK31;
        else if (tout)                  begin nxt = S_FAIL; fc_n = F_LOCK31; ev_n[5] = 1'b1; end
      S_CHECK7, S_CHECK31:
        if (tout && tail) begin
          ev_n[6] = |(err_nz & part);
          if (ok_chk == '0)             begin nxt = S_FAIL; fc_n = F_PRBS; end
          else begin
            nxt = (state == S_CHECK7) ? S_LOCK31 : S_MISSION;
            ev_n[7] = (state == S_CHECK31);
          end
        end
      default: ;  // IDLE, MISSION, FAIL
    endcase
    if (restart)    nxt = S_ALIVE;
    else if (abort) nxt = S_IDLE;
  end

  // a loop ending with its done loads its last code in that clock: only other ways out abort it.
  // Written from the state's own ways out (the cases of S_OFFSET and S_DESKEW above: a skip or the
  // time-out; restart and abort), not from nxt != state, so that the whole next-state cone (the
  // other states' waits on part, aligned and lock) does not sit in front of every loop register.
  assign leave     = (nxt != state) || restart;
  assign cal_abort = (state == S_OFFSET && !(cal_run && cal_done) && (skip_offset || tout))
                     || restart || abort;
  assign dsk_abort = (state == S_DESKEW && !(dsk_run && dsk_done) && (skip_deskew || tout))
                     || restart || abort;

  // ---- the time-out's limit, chosen by the registered state (loaded in the state's first clock)
  logic [15:0] to_cur;
  always_comb
    case (state)
      S_ALIVE:           to_cur = to_alive;
      S_OFFSET:          to_cur = to_offset;
      S_DESKEW:          to_cur = to_deskew;
      S_ALIGN:           to_cur = to_align;
      S_LOCK7, S_LOCK31: to_cur = to_lock;
      default:           to_cur = prbs_words;   // CHECK7, CHECK31: their counted length
    endcase

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= S_IDLE;
      entry       <= 1'b0;
      tcnt        <= '0;
      tz          <= 1'b0;
      tail        <= 1'b0;
      cal_run     <= 1'b0;
      dsk_run     <= 1'b0;
      ev          <= '0;
      sq          <= 1'b0;
      mis_cfg     <= '0;
      alive       <= '0;
      part        <= '0;
      prbs_fail   <= '0;
      fail_code   <= '0;
      train_words <= '0;
    end else begin
      sq      <= ~sq;
      ev      <= ev_n;
      mis_cfg <= {mis_prbs, mis_prbs31};
      entry   <= leave;
      state   <= nxt;

      // time-out: load in the first clock, then count down to zero
      if (entry) begin
        tcnt <= to_cur;
        tz   <= 1'b0;
        tail <= 1'b0;
      end else if (check && tout && !tail) begin
        tcnt <= CHK_TAIL;
        tz   <= 1'b0;
        tail <= 1'b1;
      end else begin
        if (tcnt != 16'd0) tcnt <= tcnt - 16'd1;
        tz <= (tcnt[15:1] == 15'd0);
      end

      // a loop's done counts only for the start given in this state
      if (cal_abort)      cal_run <= 1'b0;
      else if (cal_start) cal_run <= 1'b1;
      if (dsk_abort)      dsk_run <= 1'b0;
      else if (dsk_start) dsk_run <= 1'b1;

      if (restart || abort) fail_code <= '0;
      else if (nxt == S_FAIL && state != S_FAIL) fail_code <= {state, fc_n};

      if (restart) begin
        alive       <= '0;
        part        <= '0;
        prbs_fail   <= '0;
        train_words <= '0;
      end else begin
        if (busy && train_words != 16'hFFFF) train_words <= train_words + 16'd1;
        if (state == S_ALIVE && nxt != S_ALIVE && !abort) begin
          alive <= aligned;
          part  <= aligned;
        end
        if (state == S_DESKEW && nxt != S_DESKEW) part <= part & ~dsk_flag;
        if (check && tout && tail) begin
          prbs_fail <= prbs_fail | (err_nz & part);
          part      <= ok_chk;
        end
      end
    end
  end

endmodule
