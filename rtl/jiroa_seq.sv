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
//   tx_idle            out  every data transmitter idle; the forwarded clock's driver keeps
//                           sending (its IDLE low) (offset calibration)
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
// Timing (docs/notes/flow-seq-room.md). The next state is written once, one-hot (`st1_n`), from
// each state's own ways out (to the next state of the bring-up, to FAIL, a taken start, an abort);
// the 4-bit state is its code, and a one-hot copy (`st1`) is kept beside it, so every output and
// load enable decodes one flop. The outputs that fan out widely are flops loaded with the value
// they take in the next clock: align_en, align_loose, align_start (the 16 bits' word alignment) and
// the pattern select's PRBS bit and PRBS31 (the 256 transmit multiplexers and the generator); the
// loads of ALIVE, PART and FAIL_CODE come from their states' ends. Every output is, clock for
// clock, what it was as a decode of the state.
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
  logic          run;            // neither a start nor an abort this clock
  logic          leave;          // the state changes at the end of this clock
  logic          check;          // a PRBS check state
  logic          tail;           // the check has stopped counting and waits CHK_TAIL clocks
  logic          cal_run, dsk_run;   // the loop was started by this state and has not ended
  logic [15:0]   tcnt;           // time-out down counter
  logic          tz;             // (registered) tcnt was at 0 or 1 in the last clock
  logic          tout;
  logic          txp_q;          // (registered) the transmitters send PRBS or the mission's words
  logic          p31_q;          // (registered) in LOCK31 or CHECK31

  // one-hot copy of the state (bit S_x: in state S_x), loaded with the state
  localparam int NS = 11;
  logic [NS-1:0] st1, st1_n;
  logic          in_idle, in_alive, in_offset, in_deskew, in_align, in_lock7, in_check7;
  logic          in_lock31, in_check31, in_mission, in_fail;
  assign in_idle    = st1[S_IDLE];
  assign in_alive   = st1[S_ALIVE];
  assign in_offset  = st1[S_OFFSET];
  assign in_deskew  = st1[S_DESKEW];
  assign in_align   = st1[S_ALIGN];
  assign in_lock7   = st1[S_LOCK7];
  assign in_check7  = st1[S_CHECK7];
  assign in_lock31  = st1[S_LOCK31];
  assign in_check31 = st1[S_CHECK31];
  assign in_mission = st1[S_MISSION];
  assign in_fail    = st1[S_FAIL];

  assign restart = start && !abort;
  assign run     = !start && !abort;
  assign check   = in_check7 || in_check31;
  assign tout    = tz && !entry;

  // ---- outputs decoded from the state: TX_SQ in ALIVE and ALIGN (align_en), TX_PRBS in DESKEW and
  // the PRBS locks and checks, and in MISSION TX_PRBS or TX_USER (mis_prbs); PRBS31 in LOCK31 and
  // CHECK31, and in MISSION with mis_prbs31
  always_comb begin
    tx_sel = TX_ZERO;
    if (align_en)                tx_sel = TX_SQ;
    if (txp_q)                   tx_sel = TX_PRBS;
    if (in_mission && !mis_prbs) tx_sel = TX_USER;
  end
  assign prbs31   = p31_q || (in_mission && mis_prbs31);
  assign tx_idle  = in_offset;
  assign busy     = !(in_idle || in_mission || in_fail);
  assign cnt_en   = (check && !entry && !tail && !tout) || (in_mission && mis_prbs);
  assign valid    = in_mission ? (part & aligned) : '0;

  // first clock of a state: pattern and checker start-up pulses
  assign gen_load    = (entry && (in_deskew || in_lock7 || in_lock31 || in_mission)) ||
                       (in_mission && mis_cfg != {mis_prbs, mis_prbs31});
  assign lock_clr    = gen_load || restart;
  assign cnt_clr     = (entry && (in_lock7 || in_check7 || in_lock31 || in_check31)) || restart;
  assign cal_start   = entry && in_offset && !skip_offset;
  assign dsk_start   = entry && in_deskew && !skip_deskew;
  assign flag_clr    = restart;

  // ---- the state machine: each state's ways out, from registers and the inputs
  logic [NB-1:0] ok_chk;   // bits that take part and counted no error in this check
  assign ok_chk = part & ~err_nz;

  logic alive_all, off_go, dsk_go, dsk_any, align_ok, lock_ok, judge, chk_any;
  assign alive_all = !entry && &aligned;               // ALIVE: every bit found the marker
  assign off_go    = skip_offset || (cal_run && cal_done);
  assign dsk_go    = skip_deskew || (dsk_run && dsk_done);
  assign dsk_any   = |(part & ~dsk_flag);              // a bit is left after deskew
  assign align_ok  = !entry && &(aligned | ~part);
  assign lock_ok   = !entry && &(lock | ~part);
  assign judge     = check && tout && tail;            // a check's end: the counters judged
  assign chk_any   = |ok_chk;

  // to the next state of the bring-up (_ok) or to FAIL (_fail)
  logic a_ok, a_fail, o_ok, o_fail, d_ok, d_fail, g_ok, g_fail;
  logic l7_ok, l7_fail, l31_ok, l31_fail, c7_ok, c31_ok, c_fail;
  assign a_ok    = in_alive && (alive_all || (tout && |aligned));   // the bits found go on
  assign a_fail  = in_alive && tout && !(|aligned);                 // none found
  assign o_ok    = in_offset && off_go;
  assign o_fail  = in_offset && !off_go && tout;
  assign d_ok    = in_deskew && dsk_go && dsk_any;
  assign d_fail  = in_deskew && ((dsk_go && !dsk_any) || (!dsk_go && tout));
  assign g_ok    = in_align && align_ok;
  assign g_fail  = in_align && !align_ok && tout;
  assign l7_ok   = in_lock7 && lock_ok;
  assign l7_fail = in_lock7 && !lock_ok && tout;
  assign l31_ok  = in_lock31 && lock_ok;
  assign l31_fail = in_lock31 && !lock_ok && tout;
  assign c7_ok   = in_check7 && judge && chk_any;
  assign c31_ok  = in_check31 && judge && chk_any;
  assign c_fail  = judge && !chk_any;                               // no bit is left

  logic to_fail;
  assign to_fail = a_fail || o_fail || d_fail || g_fail || l7_fail || l31_fail || c_fail;

  // the next state, one-hot: a taken start goes to ALIVE and an abort to IDLE from every state
  always_comb begin
    st1_n            = '0;
    st1_n[S_IDLE]    = !restart && (abort || in_idle);
    st1_n[S_ALIVE]   = restart || (run && in_alive && !a_ok && !a_fail);
    st1_n[S_OFFSET]  = run && (a_ok || (in_offset && !o_ok && !o_fail));
    st1_n[S_DESKEW]  = run && (o_ok || (in_deskew && !d_ok && !d_fail));
    st1_n[S_ALIGN]   = run && (d_ok || (in_align && !g_ok && !g_fail));
    st1_n[S_LOCK7]   = run && (g_ok || (in_lock7 && !l7_ok && !l7_fail));
    st1_n[S_CHECK7]  = run && (l7_ok || (in_check7 && !judge));
    st1_n[S_LOCK31]  = run && (c7_ok || (in_lock31 && !l31_ok && !l31_fail));
    st1_n[S_CHECK31] = run && (l31_ok || (in_check31 && !judge));
    st1_n[S_MISSION] = run && (c31_ok || in_mission);
    st1_n[S_FAIL]    = run && (to_fail || in_fail);
  end

  // the state's code (jiroa_pkg), from the one-hot next state
  logic [3:0] nxt;
  always_comb begin
    nxt = '0;
    for (int i = 0; i < NS; i++)
      if (st1_n[i]) nxt = nxt | 4'(i);
  end

  // events of this clock (raised whatever a start or an abort does to the state)
  logic [7:0] ev_n;
  assign ev_n = {in_check31 && judge && chk_any,             // 7 trained
                 judge && |(err_nz & part),                  // 6 PRBS check errors
                 l31_fail, l7_fail, g_fail,                  // 5, 4, 3 lock and alignment time-outs
                 in_deskew && !dsk_go && tout,               // 2 deskew time-out
                 o_fail,                                     // 1 offset time-out
                 in_alive && !alive_all && tout};            // 0 alive time-out

  // the state changes at the end of this clock (or a taken start): an abort leaves every state but
  // IDLE
  assign leave = restart || (abort && !in_idle) || a_ok || a_fail || o_ok || o_fail || d_ok ||
                 d_fail || g_ok || g_fail || l7_ok || l7_fail || l31_ok || l31_fail || judge;

  // a loop ending with its done loads its last code in that clock: only other ways out abort it
  // (a skip or the time-out; restart and abort)
  assign cal_abort = (in_offset && !(cal_run && cal_done) && (skip_offset || tout))
                     || restart || abort;
  assign dsk_abort = (in_deskew && !(dsk_run && dsk_done) && (skip_deskew || tout))
                     || restart || abort;

  // the ends of ALIVE and DESKEW: the loads of ALIVE and PART
  logic alive_end, dsk_end;
  assign alive_end = a_ok || a_fail;
  assign dsk_end   = d_ok || d_fail || (in_deskew && abort);

  // FAIL_CODE on the way into FAIL: the state it failed in and why
  logic [3:0] fc;
  always_comb begin
    fc = F_PRBS;                                   // CHECK7, CHECK31
    if (in_alive)  fc = F_ALIVE;
    if (in_offset) fc = F_OFFSET;
    if (in_deskew) fc = dsk_go ? F_NO_BIT : F_DESKEW;
    if (in_align)  fc = F_ALIGN;
    if (in_lock7)  fc = F_LOCK7;
    if (in_lock31) fc = F_LOCK31;
  end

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
      st1         <= NS'(1) << S_IDLE;
      align_en    <= 1'b0;
      align_loose <= 1'b0;
      align_start <= 1'b0;
      txp_q       <= 1'b0;
      p31_q       <= 1'b0;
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
      fail_code   <= {4'd0, F_NONE};
      train_words <= '0;
    end else begin
      sq      <= ~sq;
      ev      <= ev_n;
      mis_cfg <= {mis_prbs, mis_prbs31};
      entry   <= leave;
      state   <= nxt;
      st1     <= st1_n;
      // the word alignment's controls and the pattern's select, each the value it takes as a
      // decode of the next state
      align_en    <= st1_n[S_ALIVE] || st1_n[S_ALIGN];
      align_loose <= st1_n[S_ALIVE];
      align_start <= restart || (run && d_ok);         // the first clock of ALIVE or ALIGN
      txp_q       <= st1_n[S_DESKEW] || st1_n[S_LOCK7] || st1_n[S_CHECK7] || st1_n[S_LOCK31] ||
                     st1_n[S_CHECK31] || st1_n[S_MISSION];
      p31_q       <= st1_n[S_LOCK31] || st1_n[S_CHECK31];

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

      if (!run)         fail_code <= {4'd0, F_NONE};   // not in FAIL
      else if (to_fail) fail_code <= {state, fc};

      if (restart) begin
        alive       <= '0;
        part        <= '0;
        prbs_fail   <= '0;
        train_words <= '0;
      end else begin
        if (busy && train_words != 16'hFFFF) train_words <= train_words + 16'd1;
        if (alive_end && !abort) begin
          alive <= aligned;
          part  <= aligned;
        end
        if (dsk_end) part <= part & ~dsk_flag;
        if (judge) begin
          prbs_fail <= prbs_fail | (err_nz & part);
          part      <= ok_chk;
        end
      end
    end
  end

endmodule
