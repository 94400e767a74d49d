// jiroa_offset_cal: offset calibration of the 2*NB slicers with every transmitter idle (the line
// at its idle level): a successive-approximation search of the NB even slicers together, then of
// the NB odd slicers together, TRIM_W trials a slicer (7 with the 7-bit trim).
//
// Ports (clk the word clock; rst_n asynchronous, active low):
//   start                in   (pulse) begin (taken when no search runs); clears the range flags
//   abort                in   (pulse) stop at once, without done; the codes already loaded stay,
//                             and so do the flags (wins over start)
//   clear                in   (pulse) stop as abort does and clear the range flags
//   n_dec[7:0]           in   N: decisions counted at each trial, one a word clock (N >= 1; held
//                             during a search)
//   settle[7:0]          in   word clocks waited after each code change before counting, plus one;
//                             it must cover the code's settling and the 2-flop synchroniser of
//                             slicer_q (read when each wait begins, in the clock of the code load)
//   q[2*NB-1:0]          in   slicer decisions synchronised to clk: q[2k] bit k's even slicer,
//                             q[2k+1] its odd slicer
//   code_load[2*NB-1:0]  out  (one clock) load code[k] into that slicer's trim register (2k: bit
//                             k's even slicer, 2k+1 its odd one)
//   code[NB*TW-1:0]      out  bit k's code for its slicer under search, [TW*k+TW-1 : TW*k]
//                             (sign-magnitude, as on the TRIM pins)
//   range_flag[2*NB-1:0] out  that slicer's search ended on an end code of the trim range (below)
//   busy                 out  a search is running
//   done                 out  (one clock) both searches have ended
//
// Protocol (docs/interfaces.md). The signed trim index s runs over -M..+M (M = 2^(TW-1) - 1, 63);
// the trip point rises with s. The loop looks for each slicer's first index whose count of ones over
// N decisions is at most N/2 (its trip point has just passed the idle level), the code that the
// linear search from -M upwards would stop at. With pass(s) = "count at most N/2", monotonic in s,
// let u in 0..2^TW-1 be the number of indices -M..+M that do not pass: the code is s = u - M.
// u is found bit by bit, most significant first: with the bits found so far u0, the trial bit b
// sets v = u0 | 2^b, and the index tried is s = v - 2^(TW-1) (v - 64); a count above N/2 there
// keeps bit b. So the first trial is s = 0 on every slicer (it settles the sign: a slicer reading
// mostly ones at s = 0 has its trip point below the idle level and needs the sign bit TRIM6 = 1), the
// next ones halve the magnitude's interval (32, 16, 8, 4, 2, 1 from there): TW trials in all, whatever the offset.
// The end: s = u - M loaded (u = 2^TW - 1, still above N/2 at +M, keeps +M). The range flag is
// raised when the kept index is an end of the trim, -M or +M, the same rule at both ends: u = 0
// (the count was at most N/2 already at -M: no index below -M can tell how far beyond it the
// slicer lies), u = 2^TW - 2 (the first passing index is +M) or u = 2^TW - 1 (none passes). So a
// slicer whose first passing index is exactly -M or exactly +M is flagged, as is one beyond either
// end; one whose first passing index is -M+1..+M-1 is not. The count is kept as a down counter
// loaded with floor(N/2) + 1 that stops at zero: the count is at most N/2 exactly when the counter
// has not reached zero after N decisions.
// Code of s: the sign bit (TRIM6) = (s > 0), the magnitude bits (TRIM5..0) = |s|; s = 0 is code 0.
// Time: 2 * (TW * (settle + N + 2) + 1) + 1 word clocks from the start (1039 with the defaults,
// N 64 and settle 8), whatever the offsets.
module jiroa_offset_cal #(
  parameter int NB = 16,
  parameter int TW = jiroa_pkg::TRIM_W
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              start,
  input  logic              abort,
  input  logic              clear,
  input  logic [7:0]        n_dec,
  input  logic [7:0]        settle,
  input  logic [2*NB-1:0]   q,
  output logic [2*NB-1:0]   code_load,
  output logic [NB*TW-1:0]  code,
  output logic [2*NB-1:0]   range_flag,
  output logic              busy,
  output logic              done
);

  // H = 2^(TW-1) (64): v - H is the signed index

  typedef enum logic [2:0] {S_IDLE, S_SETTLE, S_COUNT, S_EVAL, S_FIN} st_t;
  st_t st;

  logic              odd;        // 0: even slicers, 1: odd slicers
  logic              fin;        // the codes out are the results (else the trial's)
  logic [TW-1:0]     bo;         // the trial bit b, one-hot (bit b set)
  logic [TW-1:0]     ba;         // the bits above the trial bit (bit i set for i > b)
  logic [7:0]        wcnt;       // word clocks left in this wait (settle, then N)
  logic [TW-1:0]     u [NB];     // the bits of u found so far
  logic [7:0]        left [NB];  // ones still needed to pass N/2
  logic [NB-1:0]     qs;         // the decisions of the slicers under search
  logic [NB-1:0]     load;
  logic [7:0]        half;       // N/2 + 1: the ones a trial needs to keep its bit
  assign half = {1'b0, n_dec[7:1]} + 8'd1;

  assign busy = (st != S_IDLE);

  // The code of s = v - H: the trial's v = u0 | 2^b, or at the end v = u + 1 (at most 2^TW - 1).
  // Written without the subtraction H - v (a carry chain from u and b into the trim registers'
  // load, one of the slow corner's near paths, docs/notes/flow-seq-room.md), from what the search
  // guarantees: during a trial the bits b..0 of u are still 0, so v's lowest set bit is b, and for
  // v < H the magnitude H - v (two's complement of v on TW-1 bits) is v's bits above b inverted,
  // bit b kept and the bits below it 0. At the end, v = u + 1 gives s = u - (H - 1): for u < H the
  // magnitude is (H - 1) - u, u's magnitude bits inverted; for u >= H it is u - (H - 1), u's
  // magnitude bits plus one (u = 2^TW - 1 keeps +M). The same codes as s = v - H (TRIM6 = s > 0).
  // The trial bit is kept one-hot (bo) with the mask of the bits above it (ba), so that no decode
  // of its number, fanned out to all NB slicers, sits in front of the codes either.
  localparam int MW = TW - 1;   // magnitude bits
  always_comb
    for (int k = 0; k < NB; k++) qs[k] = odd ? q[2*k+1] : q[2*k];

  for (genvar k = 0; k < NB; k++) begin : g_code
    logic [TW-1:0] uk, v;
    logic [MW-1:0] m_fin, m_neg;
    logic          s_fin, s_pos;
    assign uk = u[k];
    assign v  = uk | bo;
    // the end: u < H gives (H - 1) - u, u >= H gives u - (H - 1) (u = 2^TW - 1 keeps +M)
    assign s_fin = uk[MW];
    assign m_fin = !uk[MW] ? ~uk[MW-1:0] : (&uk[MW-1:0] ? uk[MW-1:0] : uk[MW-1:0] + MW'(1));
    // a trial with v >= H: s = v - H >= 0, its magnitude v's low bits
    assign s_pos = |v[MW-1:0];
    // a trial with v < H: s < 0, magnitude H - v: u's bits above b inverted, bit b, zeros below
    for (genvar i = 0; i < MW; i++) begin : g_neg
      assign m_neg[i] = ba[i] ? ~uk[i] : bo[i];
    end
    assign code[k*TW +: TW] = fin    ? {s_fin, m_fin} :
                              v[MW]  ? {s_pos, v[MW-1:0]} :
                                       {1'b0, m_neg};
  end

  logic stop;
  assign stop = abort || clear;
  always_comb
    for (int k = 0; k < NB; k++) begin
      code_load[2*k]   = load[k] && !odd && !stop;   // no code moves in the clock of an abort
      code_load[2*k+1] = load[k] && odd && !stop;
    end

  // The control (state, code loads, done, flags) stops at once on an abort or a clear. The search's
  // data (odd, fin, the trial bit, the count, left, u) is not held by a stop: it is read only while
  // a search runs and every start sets it again, and the code out is loaded only with code_load,
  // which is low from the stop's clock on. So the stop drives the few control flops, not the enables
  // of the NB x 15 data flops (docs/notes/flow-seq-room.md).
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      st         <= S_IDLE;
      load       <= '0;
      range_flag <= '0;
      done       <= 1'b0;
    end else if (stop) begin
      st   <= S_IDLE;
      load <= '0;
      done <= 1'b0;
      if (clear) range_flag <= '0;
    end else begin
      load <= '0;
      done <= 1'b0;
      case (st)
        S_IDLE: if (start) begin
          load       <= '1;          // the first trial's code (s = 0) to every even slicer
          range_flag <= '0;
          st         <= S_SETTLE;
        end
        S_SETTLE: if (wcnt == 8'd0) st <= S_COUNT;
        S_COUNT:  if (wcnt == 8'd0) st <= S_EVAL;
        S_EVAL: begin
          load <= '1;                // the next trial's codes, or the results
          if (!bo[0]) st <= S_SETTLE;   // b > 0: the next trial
          else        st <= S_FIN;
        end
        default: begin  // S_FIN: the results load in this clock; the flags, then the odd half
          for (int k = 0; k < NB; k++)   // kept index -M (u = 0) or +M (u >= 2^TW - 2)
            if (u[k] == '0 || u[k] >= TW'((1 << TW) - 2)) range_flag[2*k + (odd ? 1 : 0)] <= 1'b1;
          if (!odd) begin
            load <= '1;
            st   <= S_SETTLE;
          end else begin
            st   <= S_IDLE;
            done <= 1'b1;
          end
        end
      endcase
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      odd        <= 1'b0;
      fin        <= 1'b0;
      bo         <= TW'(1) << (TW - 1);
      ba         <= '0;
      wcnt       <= '0;
      for (int k = 0; k < NB; k++) begin
        left[k] <= '0;
        u[k]    <= '0;
      end
    end else begin
      case (st)
        S_IDLE: if (start) begin
          odd        <= 1'b0;
          fin        <= 1'b0;
          bo         <= TW'(1) << (TW - 1);
          ba         <= '0;
          for (int k = 0; k < NB; k++) u[k] <= '0;
          wcnt       <= settle;
          for (int k = 0; k < NB; k++) left[k] <= half;
        end
        // left is loaded on each entry into S_SETTLE (it is not read there), not on the settle compare:
        // that compare drove the enables of all NB x 8 left registers and missed the slow corner's
        // setup by 0.28 ns (docs/notes/flow-deskew-setup.md)
        // Both waits count down to zero (settle + 1 clocks, then max(N, 1)): a wide compare of the
        // count with settle or N (a nor2b and seven maj3 cells, 5.2 ns at the slow corner) no
        // longer sits in front of the state and the count (docs/notes/flow-seq-room.md)
        S_SETTLE: if (wcnt == 8'd0) wcnt <= (n_dec == 8'd0) ? 8'd0 : n_dec - 8'd1;
                  else              wcnt <= wcnt - 1'b1;
        S_COUNT: begin
          for (int k = 0; k < NB; k++)
            if (qs[k] && left[k] != 8'd0) left[k] <= left[k] - 8'd1;
          if (wcnt != 8'd0) wcnt <= wcnt - 1'b1;
        end
        S_EVAL: begin
          wcnt <= settle;
          for (int k = 0; k < NB; k++)
            if (left[k] == 8'd0) u[k] <= u[k] | bo;   // above N/2: bit b stays
          if (!bo[0]) begin          // b > 0: the next trial bit is b - 1
            bo <= bo >> 1;
            ba <= ba | bo;
            for (int k = 0; k < NB; k++) left[k] <= half;
          end else begin
            fin <= 1'b1;
          end
        end
        default: begin  // S_FIN
          if (!odd) begin
            odd  <= 1'b1;
            fin  <= 1'b0;
            bo   <= TW'(1) << (TW - 1);
            ba   <= '0;
            for (int k = 0; k < NB; k++) begin
              u[k]    <= '0;
              left[k] <= half;
            end
            wcnt <= settle;
          end else begin
            fin  <= 1'b0;
          end
        end
      endcase
    end
  end

endmodule
