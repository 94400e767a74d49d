// jiroa_deskew: per-bit sampling-point loop against the forwarded clock. All NB bits are swept
// together: the 32 delay codes are tried once, each on every bit at the same time, on the training
// pattern (PRBS7, judged by each bit's own self-synchronising checker, so neither the word alignment
// nor the pattern's phase matters). Each bit keeps a short record of what it saw as the sweep goes;
// then the loop bounds or measures the codes per UI from all the records and places each bit in the
// middle of its timing window, taken modulo one UI (below): 3 clocks a bit to measure, 7 to place.
//
// Ports (clk the word clock; rst_n asynchronous, active low):
//   start              in   (pulse) begin the sweep (taken when no sweep runs); clears the flags
//   abort              in   (pulse) stop at once, without done; the codes already loaded stay, and
//                           so do the flags (wins over start)
//   clear              in   (pulse) stop as abort does and clear the flags
//   settle[7:0]        in   word clocks after each code change before judging, plus one (the
//                           code's settling and the checkers' resynchronisation after the
//                           sampling point slips by a bit)
//   words[7:0]         in   word clocks judged at each code (0 is taken as 1)
//   err_any[NB-1:0]    in   that bit's checker saw an error in this word clock
//   moved[NB-1:0]      in   that bit's received data moved in this word clock: some decision of a
//                           slicer differs from that slicer's decision before it (jiroa_ctrl); a
//                           delay code whose clock does not toggle freezes both slicers, and so
//                           never moves
//   load[NB-1:0]       out  (one clock) load `code` into those bits' delay registers: every bit
//                           during the sweep, then one bit at a time with its chosen code
//   code[4:0]          out  the code to load: the code under test, then a bit's chosen code, or
//                           FAIL_CODE when no code passed for it
//   flag[NB-1:0]       out  no code passed for that bit
//   ui_codes[5:0]      out  the codes per UI that the loop measured from a pair of edges (0 when
//                           no bit showed one)
//   busy               out  a sweep is running
//   done               out  (one clock) every bit has its code
//
// Each code is, for each bit: dead (D) when its data never moved in the judged words (the model's
// dead codes: its clock does not toggle and the slicers hold), else passing (P) when its checker saw
// no error in the judged words, else failing (F). A dead code is an end of the usable range, never a
// wall: the usable range of a bit is its alive codes, A0 (the first) to A1 (the last). A run of
// passing or failing codes that touches an end of the range or a dead code is cut; a passing run
// with failing codes on both sides is whole. An early edge E is a passing code after a failing one,
// a late edge L a passing code before a failing one. Each bit keeps, as the sweep goes: its first two
// early and late edges; its longest passing run and longest failing run (cut or whole); its longest
// whole passing run; its first whole closure (the failing run between a late edge L and the next
// early edge E, no dead code between); A0, A1; and its first dead run inside the range (D0..D1).
//
// The codes per UI, U. The eye repeats every UI, so two early edges, or two late edges, of one bit
// lie one UI apart, and a failing and a passing run lie between them (no distance is chosen to tell a
// real pair: a dead code is neither an edge nor a failing code). Where some bit shows a pair, U is
// the largest such distance over the bits (at least the lower bound below). Where none does, as when
// every bit shows a single closure, every feature of the data repeats with the UI and U is not
// observable (docs/notes/logic-deskew-ui-measure.md); it is bounded instead:
//   - below: one UI holds a whole eye and a whole closure, so U >= P + F - 1 for a bit whose longest
//     passing run has P codes and longest failing run F codes (the runs span more than P - 1 and F - 1
//     code steps; adjacent, their outer walls lie beyond them), the largest over the bits: U_lo;
//   - above: the delay cell's range is designed to cover at least one UI, so U <= A1 - A0, the
//     largest over the bits: U_hi.
// U is then taken in the middle, (U_lo + U_hi) / 2 (in half codes), which errs by at most a quarter
// of the spread; where U_lo >= U_hi (the range is shorter than the design asks), U = U_lo.
//
// The chosen code of a bit, the centre of a window, in quarter codes:
//   - a whole passing run S..T (the longest): its middle (S + T) / 2, whatever U;
//   - every alive code passing: the middle of the range (A0 + A1) / 2;
//   - a whole closure L..E: the eye before it is centred at (L + E - U) / 2 and the eye after it at
//     (L + E + U) / 2, the same eye one UI over (the gearbox's slip by one bit takes up the UI and
//     exchanges the even and odd slicers; ALIGN runs after DESKEW): of these candidates one UI
//     apart the lowest one at or above A0 (a shorter delay adds less of the cell's jitter and of the
//     mismatch between the two slicers' cells), else the nearer end of the range;
//   - else an early edge E: E - 1/2 + W / 2 with W = U - G (at least one code), G the smallest whole
//     closure over the bits (or the bit's own longest failing run where no bit shows one); else a
//     late edge L: L + 1/2 - W / 2 (one UI over from either would lie on codes seen failing);
// rounded to the nearer code (halves up), within A0..A1, and a code inside the dead run D0..D1 moves
// to the nearer alive code beside it (the lower on a tie). FAIL_CODE and the flag when no code
// passed.
// Time: 32 * (settle + 2 + words) + 3 * NB + 1 + 7 * NB + 1 word clocks from the start (2,402 with
// the defaults, settle 4 and words 64): each step's choice of a bit and its arithmetic fall in clocks
// of their own, so that the slow corner's 8 ns word clock holds them (docs/notes/flow-deskew-setup.md).
module jiroa_deskew #(
  parameter int NB = 16,
  parameter logic [4:0] FAIL_CODE = 5'd16
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              start,
  input  logic              abort,
  input  logic              clear,
  input  logic [7:0]        settle,
  input  logic [7:0]        words,
  input  logic [NB-1:0]     err_any,
  input  logic [NB-1:0]     moved,
  output logic [NB-1:0]     load,
  output logic [4:0]        code,
  output logic [NB-1:0]     flag,
  output logic [5:0]        ui_codes,
  output logic              busy,
  output logic              done
);

  localparam int KW = (NB > 1) ? $clog2(NB) : 1;

  typedef enum logic [2:0] {S_IDLE, S_SETTLE, S_TEST, S_UPDATE, S_MEAS, S_UH, S_PLACE} st_t;
  st_t st;

  logic [NB-1:0] load_q;    // loads to make this clock
  logic stop;
  assign stop = abort || clear;
  assign load = stop ? '0 : load_q;   // no code moves in the clock of an abort

  logic [7:0]    wcnt;
  logic [4:0]    c;                 // code under test
  logic [NB-1:0] pass;              // no error yet at this code
  logic [NB-1:0] alv;               // the data moved at this code

  // ---- each bit's record (the header)
  logic [NB-1:0] pl, pp;            // the previous code was alive / passed (code 0: neither)
  logic [NB-1:0] rs;                // the present run began after a run of the other live kind
  logic [4:0]    cs [NB];           // the present run's first code
  logic [NB-1:0] found;             // some code passed
  logic [1:0]    ne [NB], nl [NB];  // early / late edges seen (at most 2 counted)
  logic [4:0]    e1 [NB], e2 [NB], l1 [NB], l2 [NB];
  logic [5:0]    mp [NB], mf [NB];  // longest passing / failing run, codes
  logic [NB-1:0] wv;                // a whole passing run seen
  logic [4:0]    ws [NB], wn [NB];  // the longest one's first code, and its length less one
  logic [NB-1:0] cv;                // a whole closure seen
  logic [4:0]    cl [NB], ce [NB];  // the first one's late edge and early edge
  logic [NB-1:0] av;                // some code alive
  logic [4:0]    a0 [NB], a1 [NB];  // first and last alive code
  logic [1:0]    dst [NB];          // the first dead run after an alive code: 0 none, 1 open, 2 closed
  logic [4:0]    d0 [NB], d1 [NB];  // its first and last code

  // the code under test, each bit: alive, passing, the run goes on, and the run's length with it
  logic [NB-1:0] xl, xp, same;
  logic [5:0]    n [NB];
  always_comb
    for (int k = 0; k < NB; k++) begin
      xl[k]   = alv[k];
      xp[k]   = alv[k] && pass[k];
      same[k] = (xl[k] == pl[k]) && (!xl[k] || xp[k] == pp[k]);
      n[k]    = same[k] ? {1'b0, c - cs[k]} + 6'd1 : 6'd1;
    end

  // ---- the globals
  logic [KW-1:0] idx;               // the bit measured or placed
  logic [2:0]    ph;
  logic [4:0]    um;                // the largest pair
  logic          um_seen;
  logic [5:0]    u_lo;              // lower bound of U
  logic [4:0]    u_hi;              // upper bound of U
  logic [4:0]    g_min;             // smallest whole closure
  logic          g_seen;
  logic [6:0]    uh;                // 2 U, the codes per UI taken (half codes)

  assign busy     = (st != S_IDLE);
  assign ui_codes = um_seen ? {1'b0, um} : 6'd0;

  // ---- the bit idx's record, registered in its first clock (ph 0), so that the NB-way choice and
  // the arithmetic after it fall in separate clocks (docs/notes/flow-deskew-setup.md)
  logic       found_i, wv_i, cv_i, av_i;
  logic [1:0] ne_i, nl_i, dst_i;
  logic [4:0] e1_i, e2_i, l1_i, l2_i, ws_i, wn_i, cl_i, ce_i, a0_i, a1_i, d0_i, d1_i;
  logic [5:0] mp_i, mf_i;

  // measure, ph 1: this bit's pair, lower bound, span and closure
  logic       pr_ok, lo_ok;
  logic [4:0] pr, pr_e, pr_l, span, gc;
  logic [5:0] lo_b;
  always_comb begin
    pr_e  = e2_i - e1_i;
    pr_l  = l2_i - l1_i;
    pr_ok = (ne_i == 2'd2) || (nl_i == 2'd2);
    if (ne_i == 2'd2 && (nl_i != 2'd2 || pr_e >= pr_l)) pr = pr_e;
    else                                                pr = pr_l;
    lo_ok = found_i && (mf_i != 6'd0);
    lo_b  = mp_i + mf_i - 6'd1;
    span  = a1_i - a0_i;
    gc    = ce_i - cl_i - 5'd1;
  end
  logic       pr_ok_q, lo_ok_q, cv_q, av_q;
  logic [4:0] pr_q, span_q, gc_q;
  logic [5:0] lo_q;

  // place: the candidates in quarter codes, signed (every operand widened to 10 bits, signed)
  function automatic logic signed [9:0] sx(input logic [6:0] v);
    return $signed({3'b000, v});
  endfunction
  logic signed [9:0] qa, qa_q, qn, q2_q, q3_q, qs, period, lo4, hi4;
  logic              direct, direct_q;   // no closure to take one UI over: the code is placed as it is
  logic [5:0]        g_use;
  always_comb begin
    period = sx(uh) + sx(uh);          // one UI, quarter codes
    lo4    = sx({2'b00, a0_i}) * 10'sd4;
    hi4    = sx({2'b00, a1_i}) * 10'sd4;
  end
  // ph 1: the first candidate; w2 the eye's width U - G (half codes), at least one code, so that
  // the centre never lies beyond the edge it is placed from
  logic signed [9:0] w2;
  always_comb begin
    g_use  = g_seen ? {1'b0, g_min} : mf_i;
    w2     = sx(uh) - sx({1'b0, g_use}) * 10'sd2;
    if (w2 < 10'sd2) w2 = 10'sd2;
    direct = wv_i || (mf_i == 6'd0) || !cv_i;
    if (wv_i)              qa = (sx({2'b00, ws_i}) + sx({2'b00, ws_i}) + sx({2'b00, wn_i})) * 10'sd2;
    else if (mf_i == 6'd0) qa = (sx({2'b00, a0_i}) + sx({2'b00, a1_i})) * 10'sd2;
    else if (cv_i)         qa = (sx({2'b00, cl_i}) + sx({2'b00, ce_i})) * 10'sd2 - sx(uh);
    else if (ne_i != 2'd0) qa = sx({2'b00, e1_i}) * 10'sd4 - 10'sd2 + w2;
    else                   qa = sx({2'b00, l1_i}) * 10'sd4 + 10'sd2 - w2;
  end
  // ph 2 and ph 3: two steps of one UI each towards the lowest candidate at or above A0
  logic signed [9:0] qstep_in;
  assign qstep_in = (ph == 3'd2) ? qa_q : q2_q;
  always_comb begin
    if (direct_q)                      qn = qstep_in;
    else if (qstep_in - period >= lo4) qn = qstep_in - period;
    else if (qstep_in < lo4)           qn = qstep_in + period;
    else                               qn = qstep_in;
  end
  // ph 4: that candidate if it lies in the range; else the nearer end (the candidate before it lies
  // below A0); then within A0..A1
  logic signed [9:0] qs_q;
  always_comb begin
    qs = q3_q;
    if (!direct_q && qs > hi4) qs = (lo4 - (qs - period) <= qs - hi4) ? lo4 : hi4;
    if (qs < lo4) qs = lo4;
    if (qs > hi4) qs = hi4;
  end
  // ph 5: to the nearer code (halves up), then off the dead run, to the nearer side
  logic [4:0] cr, centre;
  always_comb begin
    cr     = 5'((qs_q + 10'sd2) >>> 2);
    centre = cr;
    if (dst_i == 2'd2 && cr >= d0_i && cr <= d1_i)
      centre = (cr - (d0_i - 5'd1) <= (d1_i + 5'd1) - cr) ? d0_i - 5'd1 : d1_i + 5'd1;
  end
  logic [4:0] centre_q;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      st      <= S_IDLE;
      wcnt    <= '0;
      c       <= '0;
      code    <= '0;
      load_q  <= '0;
      flag    <= '0;
      done    <= 1'b0;
      pass    <= '0;
      alv     <= '0;
      pl      <= '0;
      pp      <= '0;
      rs      <= '0;
      found   <= '0;
      wv      <= '0;
      cv      <= '0;
      av      <= '0;
      idx     <= '0;
      ph      <= '0;
      um      <= '0;
      um_seen <= 1'b0;
      u_lo    <= '0;
      u_hi    <= '0;
      g_min   <= '0;
      g_seen  <= 1'b0;
      uh      <= '0;
      found_i <= 1'b0; wv_i <= 1'b0; cv_i <= 1'b0; av_i <= 1'b0;
      ne_i <= '0; nl_i <= '0; dst_i <= '0;
      e1_i <= '0; e2_i <= '0; l1_i <= '0; l2_i <= '0; ws_i <= '0; wn_i <= '0;
      cl_i <= '0; ce_i <= '0; a0_i <= '0; a1_i <= '0; d0_i <= '0; d1_i <= '0;
      mp_i <= '0; mf_i <= '0;
      pr_ok_q <= 1'b0; lo_ok_q <= 1'b0; cv_q <= 1'b0; av_q <= 1'b0;
      pr_q <= '0; span_q <= '0; gc_q <= '0; lo_q <= '0;
      qa_q <= '0; q2_q <= '0; q3_q <= '0; qs_q <= '0; direct_q <= 1'b0; centre_q <= '0;
      for (int k = 0; k < NB; k++) begin
        cs[k] <= '0; ne[k] <= '0; nl[k] <= '0; e1[k] <= '0; e2[k] <= '0; l1[k] <= '0; l2[k] <= '0;
        mp[k] <= '0; mf[k] <= '0; ws[k] <= '0; wn[k] <= '0; cl[k] <= '0; ce[k] <= '0;
        a0[k] <= '0; a1[k] <= '0; dst[k] <= '0; d0[k] <= '0; d1[k] <= '0;
      end
    end else if (stop) begin
      st     <= S_IDLE;
      load_q <= '0;
      done   <= 1'b0;
      if (clear) flag <= '0;
    end else begin
      load_q <= '0;
      done   <= 1'b0;
      case (st)
        S_IDLE: if (start) begin
          c       <= '0;
          code    <= '0;
          load_q  <= '1;
          flag    <= '0;
          found   <= '0;
          pl      <= '0;
          pp      <= '0;
          rs      <= '0;
          wv      <= '0;
          cv      <= '0;
          av      <= '0;
          um_seen <= 1'b0;
          g_seen  <= 1'b0;
          u_lo    <= '0;
          u_hi    <= '0;
          for (int k = 0; k < NB; k++) begin
            ne[k] <= '0; nl[k] <= '0; mp[k] <= '0; mf[k] <= '0; dst[k] <= '0; cs[k] <= '0;
          end
          wcnt    <= '0;
          st      <= S_SETTLE;
        end
        S_SETTLE: if (wcnt >= settle) begin
          wcnt <= '0;
          pass <= '1;
          alv  <= '0;
          st   <= S_TEST;
        end else wcnt <= wcnt + 1'b1;
        S_TEST: begin
          pass <= pass & ~err_any;
          alv  <= alv | moved;
          if (wcnt + 8'd1 >= words) st <= S_UPDATE;
          else                      wcnt <= wcnt + 1'b1;
        end
        S_UPDATE: begin
          for (int k = 0; k < NB; k++) begin
            if (xp[k]) found[k] <= 1'b1;
            // alive range and the first dead run inside it
            if (xl[k]) begin
              if (!av[k]) begin av[k] <= 1'b1; a0[k] <= c; end
              a1[k] <= c;
              if (dst[k] == 2'd1) dst[k] <= 2'd2;
            end else begin
              if (av[k] && dst[k] == 2'd0) begin dst[k] <= 2'd1; d0[k] <= c; end
              if (dst[k] == 2'd1 || (av[k] && dst[k] == 2'd0)) d1[k] <= c;
            end
            // an early edge at c (after a failing code)
            if (xp[k] && pl[k] && !pp[k]) begin
              if (ne[k] == 2'd0) e1[k] <= c;
              if (ne[k] == 2'd1) e2[k] <= c;
              if (ne[k] != 2'd2) ne[k] <= ne[k] + 2'd1;
              if (rs[k] && !cv[k]) begin          // the failing run began after a passing code
                cv[k] <= 1'b1;
                cl[k] <= cs[k] - 5'd1;
                ce[k] <= c;
              end
            end
            // a late edge at c - 1 (a failing code after a passing one)
            if (xl[k] && !xp[k] && pl[k] && pp[k]) begin
              if (nl[k] == 2'd0) l1[k] <= c - 5'd1;
              if (nl[k] == 2'd1) l2[k] <= c - 5'd1;
              if (nl[k] != 2'd2) nl[k] <= nl[k] + 2'd1;
              if (rs[k] && (!wv[k] || c - cs[k] - 5'd1 > wn[k])) begin   // a whole passing run
                wv[k] <= 1'b1;
                ws[k] <= cs[k];
                wn[k] <= c - cs[k] - 5'd1;
              end
            end
            // the run's start and lengths
            if (!same[k]) begin
              cs[k] <= c;
              rs[k] <= xl[k] && pl[k];
            end
            if (xp[k] && n[k] > mp[k])          mp[k] <= n[k];
            if (xl[k] && !xp[k] && n[k] > mf[k])   mf[k] <= n[k];
          end
          pl   <= alv;
          pp   <= alv & pass;
          wcnt <= '0;
          if (c == 5'd31) begin
            idx <= '0;
            ph  <= '0;
            st  <= S_MEAS;
          end else begin
            c      <= c + 5'd1;
            code   <= c + 5'd1;
            load_q <= '1;
            st     <= S_SETTLE;
          end
        end
        S_MEAS: begin  // the pair, the bounds and the smallest closure, one bit in 3 clocks
          if (ph == 3'd0) begin
            found_i <= found[idx]; ne_i <= ne[idx]; nl_i <= nl[idx];
            e1_i <= e1[idx]; e2_i <= e2[idx]; l1_i <= l1[idx]; l2_i <= l2[idx];
            mp_i <= mp[idx]; mf_i <= mf[idx]; cv_i <= cv[idx]; cl_i <= cl[idx]; ce_i <= ce[idx];
            av_i <= av[idx]; a0_i <= a0[idx]; a1_i <= a1[idx];
            ph   <= 3'd1;
          end else if (ph == 3'd1) begin
            pr_ok_q <= pr_ok; pr_q <= pr; lo_ok_q <= lo_ok; lo_q <= lo_b;
            av_q <= av_i; span_q <= span; cv_q <= cv_i; gc_q <= gc;
            ph   <= 3'd2;
          end else begin
            if (pr_ok_q && (!um_seen || pr_q > um)) begin um <= pr_q; um_seen <= 1'b1; end
            if (lo_ok_q && lo_q > u_lo) u_lo <= lo_q;
            if (av_q && span_q > u_hi)  u_hi <= span_q;
            if (cv_q && (!g_seen || gc_q < g_min)) begin g_min <= gc_q; g_seen <= 1'b1; end
            ph <= 3'd0;
            if (idx == KW'(NB - 1)) begin
              idx <= '0;
              st  <= S_UH;
            end else idx <= idx + 1'b1;
          end
        end
        S_UH: begin   // 2 U: the pair (at least the lower bound), or the middle of the bounds
          if (um_seen)                    uh <= (u_lo > {1'b0, um}) ? {u_lo, 1'b0} : {1'b0, um, 1'b0};
          else if (u_lo >= {1'b0, u_hi})  uh <= {u_lo, 1'b0};
          else                            uh <= 7'(u_lo) + 7'(u_hi);
          st <= S_PLACE;
        end
        S_PLACE: begin  // bit idx's code, in 7 clocks; it loads in the clock after the last
          case (ph)
            3'd0: begin
              found_i <= found[idx]; wv_i <= wv[idx]; ws_i <= ws[idx]; wn_i <= wn[idx];
              mf_i <= mf[idx]; cv_i <= cv[idx]; cl_i <= cl[idx]; ce_i <= ce[idx];
              ne_i <= ne[idx]; nl_i <= nl[idx]; e1_i <= e1[idx]; l1_i <= l1[idx];
              a0_i <= a0[idx]; a1_i <= a1[idx]; dst_i <= dst[idx]; d0_i <= d0[idx]; d1_i <= d1[idx];
              ph   <= 3'd1;
            end
            3'd1: begin qa_q <= qa; direct_q <= direct; ph <= 3'd2; end
            3'd2: begin q2_q <= qn; ph <= 3'd3; end
            3'd3: begin q3_q <= qn; ph <= 3'd4; end
            3'd4: begin qs_q <= qs; ph <= 3'd5; end
            3'd5: begin centre_q <= centre; ph <= 3'd6; end
            default: begin
              code        <= found_i ? centre_q : FAIL_CODE;
              load_q[idx] <= 1'b1;
              flag[idx]   <= !found_i;
              ph          <= 3'd0;
              if (idx == KW'(NB - 1)) begin
                done <= 1'b1;
                st   <= S_IDLE;
              end else idx <= idx + 1'b1;
            end
          endcase
        end
        default: st <= S_IDLE;
      endcase
    end
  end

endmodule
