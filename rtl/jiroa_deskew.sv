// jiroa_deskew: per-bit sampling-point loop against the forwarded clock. All NB bits are swept
// together: the 32 delay codes are tried once, each on every bit at the same time, on the training
// pattern (PRBS7, judged by each bit's own self-synchronising checker, so neither the word alignment
// nor the pattern's phase matters). Each bit keeps which codes passed, and the loop keeps which
// codes were dead; then one shared scanner reads each bit's codes in turn, twice: first to bound or
// measure the codes per UI from all the bits, then to place each bit in the middle of its timing
// window, taken modulo one UI (below).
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
// The codes. A code is dead (D) when the data of a bit that moved at an earlier code never moves
// in its judged words (the model's dead codes: the cell's clock does not toggle and the slicers
// hold), and so are the codes before the first code and after the last code at which any bit
// moved: A0 and A1 are the ends of the usable range. (A bit whose line never moves takes no part
// in this; in the model every bit's cell has the same dead codes, and a dead code that only one
// bit showed is dead for every bit.) A live code passes (P) for a bit when its checker saw no error
// in the judged words, else it fails (F). A dead code is an end of the usable range, never a wall.
// A run of passing or failing codes that touches a dead code or an end of the range is cut; a
// passing run with failing codes on both sides is whole. An early edge E is a passing code after a
// failing one, a late edge L a passing code before a failing one. The scanner finds, for a bit, its
// first two early and late edges, its longest passing run and longest failing run (cut or whole),
// its first whole passing run and its first whole closure (the failing run between a late edge L
// and the next early edge E).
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
//   - above: the delay cell's range is designed to cover at least one UI, so U <= A1 - A0: U_hi.
// U is then taken in the middle, (U_lo + U_hi) / 2 (in half codes), which errs by at most a quarter
// of the spread; where U_lo >= U_hi (the range is shorter than the design asks), U = U_lo.
//
// The chosen code of a bit, the centre of a window, in quarter codes:
//   - a whole passing run S..T (the first): its middle (S + T) / 2, whatever U;
//   - every live code passing: the middle of the range (A0 + A1) / 2;
//   - a whole closure L..E: the eye before it is centred at (L + E - U) / 2 and the eye after it at
//     (L + E + U) / 2, the same eye one UI over (the gearbox's slip by one bit takes up the UI and
//     exchanges the even and odd slicers; ALIGN runs after DESKEW): of these candidates one UI
//     apart the lowest one at or above A0 (a shorter delay adds less of the cell's jitter and of the
//     mismatch between the two slicers' cells), else the nearer end of the range;
//   - else an early edge E: E - 1/2 + W / 2 with W = U - G (at least one code), G the smallest whole
//     closure over the bits (or the bit's own longest failing run where no bit shows one); else a
//     late edge L: L + 1/2 - W / 2 (one UI over from either would lie on codes seen failing);
// rounded to the nearer code (halves up), within A0..A1; a code inside the first dead run within
// the range moves to the nearer live code beside it (the lower on a tie). FAIL_CODE and the flag
// when no code passed.
// Time: 32 * (settle + 2 + words) + NB * (SCAN + 3) + 2 + NB * (SCAN + 9) + 1 word clocks from the
// start, SCAN = 33 (3,491 with the defaults, settle 4 and words 64): the scanner takes a code a
// clock, and each step's choice of a bit and its arithmetic fall in clocks of their own, so that the
// slow corner's 8 ns word clock holds them (docs/notes/flow-deskew-setup.md).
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
  logic [NB-1:0] av;                // the bit's data moved at some code so far
  logic [31:0]   pv [NB];           // each bit's passing codes (bit c: code c passed and was live)
  logic [31:0]   dv;                // dead codes: a bit that had moved did not move there
  logic [1:0]    dst;               // the first run of dead codes inside the range: 0 none, 1 open,
  logic [4:0]    d0, d1;            // 2 closed (a live code after it); its first and last code
  logic          a_seen;
  logic [4:0]    a0, a1;            // the first and last code at which some bit moved

  // ---- the scanner: one bit's codes, one a clock (sc the code), its record as it goes
  logic [31:0]   sh, dsh;           // the bit's passing and dead codes, shifted down a code a clock
  logic [5:0]    sc;                // the code scanned (0..31), then 32: the scan has ended
  logic          pl, pp, rs;        // previous code live / passed; the run began after the other kind
  logic [4:0]    cs;                // the present run's first code
  logic          found;
  logic [1:0]    ne, nl;            // early / late edges seen (at most 2 counted)
  logic [4:0]    e1, e2, l1, l2;
  logic [5:0]    mp, mf;            // longest passing / failing run, codes
  logic          wv, cv;            // a whole passing run / a whole closure seen (the first)
  logic [4:0]    ws, we, cl, ce;    // its first and last code / its late edge and early edge

  logic          xl, xp, same;
  logic [5:0]    n;
  logic [4:0]    cc;
  assign cc   = sc[4:0];
  assign xl   = !dsh[0] && cc >= a0 && cc <= a1 && a_seen;   // live
  assign xp   = xl && sh[0];                                 // passing
  assign same = (xl == pl) && (!xl || xp == pp);             // the run goes on
  assign n    = same ? {1'b0, cc - cs} + 6'd1 : 6'd1;        // its length with this code

  // ---- the globals
  logic [KW-1:0] idx;               // the bit measured or placed
  logic [3:0]    ph;                // step within a bit: 0 load, 15 scan, then 1, 2, ...
  logic [4:0]    um;                // the largest pair
  logic          um_seen;
  logic [5:0]    u_lo;              // lower bound of U
  logic [4:0]    u_hi;              // upper bound of U
  logic [4:0]    g_min;             // smallest whole closure
  logic          g_seen;
  logic [6:0]    uh;                // 2 U, the codes per UI taken (half codes)
  logic signed [9:0] lp, kk;        // 4 A0 + 2 U and 4 A0 + 4 A1 + 2 U (quarter codes), from uh
  logic [5:0]    dd;                // D0 + D1

  assign busy     = (st != S_IDLE);
  assign ui_codes = um_seen ? {1'b0, um} : 6'd0;

  // measure, after the scan (ph 1): this bit's pair, lower bound and closure
  logic       pr_ok, lo_ok;
  logic [4:0] pr, pr_e, pr_l, gc;
  logic [5:0] lo_b;
  always_comb begin
    pr_e  = e2 - e1;
    pr_l  = l2 - l1;
    pr_ok = (ne == 2'd2) || (nl == 2'd2);
    if (ne == 2'd2 && (nl != 2'd2 || pr_e >= pr_l)) pr = pr_e;
    else                                             pr = pr_l;
    lo_ok = found && (mf != 6'd0);
    lo_b  = mp + mf - 6'd1;
    gc    = ce - cl - 5'd1;
  end
  logic       pr_ok_q, lo_ok_q, cv_q;
  logic [4:0] pr_q, gc_q;
  logic [5:0] lo_q;

  // place: the candidates in quarter codes, signed (every operand widened to 10 bits, signed)
  function automatic logic signed [9:0] sx(input logic [6:0] v);
    return $signed({3'b000, v});
  endfunction
  logic signed [9:0] qa, qa_q, qn, q2_q, q3_q, qs, qs_q, period, lo4, hi4, w2;
  logic              direct, direct_q;   // no closure to take one UI over: the code is placed as it is
  logic [5:0]        g_use;
  always_comb begin
    period = sx(uh) + sx(uh);          // one UI, quarter codes
    lo4    = sx({2'b00, a0}) * 10'sd4;
    hi4    = sx({2'b00, a1}) * 10'sd4;
  end
  // ph 1: w2, the eye's width U - G (half codes), at least one code, so that the centre never lies
  // beyond the edge it is placed from
  logic signed [9:0] w2_q;
  always_comb begin
    g_use  = g_seen ? {1'b0, g_min} : mf;
    w2     = sx(uh) - sx({1'b0, g_use}) * 10'sd2;
    if (w2 < 10'sd2) w2 = 10'sd2;
    direct = wv || (mf == 6'd0) || !cv;
  end
  // ph 2: the first candidate
  always_comb begin
    if (wv)              qa = (sx({2'b00, ws}) + sx({2'b00, we})) * 10'sd2;
    else if (mf == 6'd0) qa = (sx({2'b00, a0}) + sx({2'b00, a1})) * 10'sd2;
    else if (cv)         qa = (sx({2'b00, cl}) + sx({2'b00, ce})) * 10'sd2 - sx(uh);
    else if (ne != 2'd0) qa = sx({2'b00, e1}) * 10'sd4 - 10'sd2 + w2_q;
    else                 qa = sx({2'b00, l1}) * 10'sd4 + 10'sd2 - w2_q;
  end
  // ph 3 and ph 4: two steps of one UI each towards the lowest candidate at or above A0
  // (q - 2 U >= 4 A0 is q >= lp)
  logic signed [9:0] qstep_in;
  assign qstep_in = (ph == 4'd3) ? qa_q : q2_q;
  always_comb begin
    if (direct_q)            qn = qstep_in;
    else if (qstep_in >= lp) qn = qstep_in - period;
    else if (qstep_in < lo4) qn = qstep_in + period;
    else                     qn = qstep_in;
  end
  // ph 5: that candidate if it lies in the range; else the nearer end, the candidate before it
  // lying below A0 (4 A0 - (q - 2 U) <= q - 4 A1 is 2 q >= kk); then within A0..A1
  always_comb begin
    if (!direct_q && q3_q > hi4) qs = (q3_q + q3_q >= kk) ? lo4 : hi4;
    else if (q3_q < lo4)         qs = lo4;
    else if (q3_q > hi4)         qs = hi4;
    else                         qs = q3_q;
  end
  // ph 6: to the nearer code (halves up); ph 7: off the dead run, to the nearer side
  // (cr - (D0 - 1) <= (D1 + 1) - cr is 2 cr <= D0 + D1)
  logic [4:0] cr, cr_q, centre, centre_q;
  assign cr = 5'((qs_q + 10'sd2) >>> 2);
  always_comb begin
    centre = cr_q;
    if (dst == 2'd2 && cr_q >= d0 && cr_q <= d1)
      centre = ({1'b0, cr_q} + {1'b0, cr_q} <= dd) ? d0 - 5'd1 : d1 + 5'd1;
  end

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
      av      <= '0;
      dv      <= '0;
      a_seen  <= 1'b0;
      a0      <= '0;
      a1      <= '0;
      sh      <= '0;
      dsh     <= '0;
      sc      <= '0;
      pl      <= 1'b0;
      pp      <= 1'b0;
      rs      <= 1'b0;
      cs      <= '0;
      found   <= 1'b0;
      ne      <= '0;
      nl      <= '0;
      e1      <= '0; e2 <= '0; l1 <= '0; l2 <= '0;
      mp      <= '0;
      mf      <= '0;
      wv      <= 1'b0;
      cv      <= 1'b0;
      ws      <= '0; we <= '0; cl <= '0; ce <= '0;
      idx     <= '0;
      ph      <= '0;
      um      <= '0;
      um_seen <= 1'b0;
      u_lo    <= '0;
      u_hi    <= '0;
      g_min   <= '0;
      g_seen  <= 1'b0;
      uh      <= '0;
      pr_ok_q <= 1'b0; lo_ok_q <= 1'b0; cv_q <= 1'b0;
      pr_q <= '0; gc_q <= '0; lo_q <= '0;
      qa_q <= '0; q2_q <= '0; q3_q <= '0; qs_q <= '0; direct_q <= 1'b0;
      centre_q <= '0; cr_q <= '0; w2_q <= '0; lp <= '0; kk <= '0; dd <= '0;
      dst <= '0; d0 <= '0; d1 <= '0;
      for (int k = 0; k < NB; k++) pv[k] <= '0;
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
          av      <= '0;
          a_seen  <= 1'b0;
          dst     <= '0;
          um_seen <= 1'b0;
          g_seen  <= 1'b0;
          u_lo    <= '0;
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
        S_UPDATE: begin   // code c's results shift in at the top: after code 31, bit c is code c
          for (int k = 0; k < NB; k++) pv[k] <= {pass[k] && alv[k], pv[k][31:1]};
          dv <= {|(av & ~alv), dv[31:1]};
          av <= av | alv;
          if (dst == 2'd0 && |(av & ~alv)) begin dst <= 2'd1; d0 <= c; d1 <= c; end
          else if (dst == 2'd1) begin
            if (|(av & ~alv)) d1  <= c;
            else              dst <= 2'd2;
          end
          if (|alv) begin
            if (!a_seen) a0 <= c;
            a1     <= c;
            a_seen <= 1'b1;
          end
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
        S_MEAS, S_PLACE: begin
          if (ph == 4'd0) begin   // load bit idx and clear the record
            sh    <= pv[idx];
            dsh   <= dv;
            sc    <= '0;
            pl    <= 1'b0; pp <= 1'b0; rs <= 1'b0; cs <= '0;
            found <= 1'b0; ne <= '0; nl <= '0; mp <= '0; mf <= '0; wv <= 1'b0; cv <= 1'b0;
            ph    <= 4'd15;
          end else if (ph == 4'd15) begin   // the scan, a code a clock
            if (sc[5]) ph <= 4'd1;
            else begin
              if (xp) found <= 1'b1;
              if (xp && pl && !pp) begin                // an early edge at cc
                if (ne == 2'd0) e1 <= cc;
                if (ne == 2'd1) e2 <= cc;
                if (ne != 2'd2) ne <= ne + 2'd1;
                if (rs && !cv) begin cv <= 1'b1; cl <= cs - 5'd1; ce <= cc; end   // a whole closure
              end
              if (xl && !xp && pl && pp) begin          // a late edge at cc - 1
                if (nl == 2'd0) l1 <= cc - 5'd1;
                if (nl == 2'd1) l2 <= cc - 5'd1;
                if (nl != 2'd2) nl <= nl + 2'd1;
                if (rs && !wv) begin wv <= 1'b1; ws <= cs; we <= cc - 5'd1; end  // a whole run
              end
              if (!same) begin cs <= cc; rs <= xl && pl; end
              if (xp && n > mp)        mp <= n;
              if (xl && !xp && n > mf) mf <= n;
              pl  <= xl;
              pp  <= xp;
              sh  <= {1'b0, sh[31:1]};
              dsh <= {1'b0, dsh[31:1]};
              sc  <= sc + 6'd1;
            end
          end else if (st == S_MEAS) begin
            if (ph == 4'd1) begin
              pr_ok_q <= pr_ok; pr_q <= pr; lo_ok_q <= lo_ok; lo_q <= lo_b; cv_q <= cv; gc_q <= gc;
              ph <= 4'd2;
            end else begin
              if (pr_ok_q && (!um_seen || pr_q > um)) begin um <= pr_q; um_seen <= 1'b1; end
              if (lo_ok_q && lo_q > u_lo) u_lo <= lo_q;
              if (cv_q && (!g_seen || gc_q < g_min)) begin g_min <= gc_q; g_seen <= 1'b1; end
              ph <= 4'd0;
              if (idx == KW'(NB - 1)) begin
                idx  <= '0;
                u_hi <= a1 - a0;
                st   <= S_UH;
              end else idx <= idx + 1'b1;
            end
          end else begin   // S_PLACE, bit idx's code; it loads in the clock after the last
            case (ph)
              4'd1: begin w2_q <= w2; direct_q <= direct; ph <= 4'd2; end
              4'd2: begin qa_q <= qa; ph <= 4'd3; end
              4'd3: begin q2_q <= qn; ph <= 4'd4; end
              4'd4: begin q3_q <= qn; ph <= 4'd5; end
              4'd5: begin qs_q <= qs; ph <= 4'd6; end
              4'd6: begin cr_q <= cr; ph <= 4'd7; end
              4'd7: begin centre_q <= centre; ph <= 4'd8; end
              default: begin
                code        <= found ? centre_q : FAIL_CODE;
                load_q[idx] <= 1'b1;
                flag[idx]   <= !found;
                ph          <= 4'd0;
                if (idx == KW'(NB - 1)) begin
                  done <= 1'b1;
                  st   <= S_IDLE;
                end else idx <= idx + 1'b1;
              end
            endcase
          end
        end
        S_UH: begin   // 2 U: the pair (at least the lower bound), or the middle of the bounds
          if (ph == 4'd0) begin
            if (um_seen)                    uh <= (u_lo > {1'b0, um}) ? {u_lo, 1'b0} : {1'b0, um, 1'b0};
            else if (u_lo >= {1'b0, u_hi})  uh <= {u_lo, 1'b0};
            else                            uh <= 7'(u_lo) + 7'(u_hi);
            dd <= {1'b0, d0} + {1'b0, d1};
            ph <= 4'd1;
          end else begin   // the sums the place steps compare with
            lp <= lo4 + period;
            kk <= lo4 + hi4 + period;
            ph <= 4'd0;
            st <= S_PLACE;
          end
        end
        default: st <= S_IDLE;
      endcase
    end
  end

endmodule
