// jiroa_offset_cal: offset calibration of the 2*NB slicers with every transmitter idle (the line
// at its idle level): the NB even slicers together, then the NB odd slicers together.
//
// Ports (clk the word clock; rst_n asynchronous, active low):
//   start                in   (pulse) begin (taken when no search runs); clears the range flags
//   abort                in   (pulse) stop at once, without done; the codes already loaded stay,
//                             and so do the flags (wins over start)
//   clear                in   (pulse) stop as abort does and clear the range flags
//   n_dec[7:0]           in   N: decisions counted at each code, one a word clock (N >= 1; held
//                             during a search)
//   settle[7:0]          in   word clocks waited after each code change before counting, plus one;
//                             it must cover the code's settling and the 2-flop synchroniser of
//                             slicer_q
//   q[2*NB-1:0]          in   slicer decisions synchronised to clk: q[2k] bit k's even slicer,
//                             q[2k+1] its odd slicer
//   code_load[2*NB-1:0]  out  (one clock) load `code` into that slicer's trim register
//   code[4:0]            out  the code being tried (sign-magnitude, as on the TRIM pins)
//   range_flag[2*NB-1:0] out  that slicer's search ran out of range (below)
//   busy                 out  a search is running
//   done                 out  (one clock) both searches have ended
//
// Protocol (docs/interfaces.md): the signed trim index s runs from -15 upwards; at each index the
// code settles, then each slicer's ones are counted over N decisions. A slicer still searching
// stops at the first s whose count is at most N/2 (its trip point has just passed the idle level)
// and keeps that code; if that is already s = -15 it keeps -15 and raises its range flag; a slicer
// still above N/2 at s = +15 keeps +15 and raises its range flag. The count is kept as a down
// counter loaded with floor(N/2) + 1 that stops at zero: the count is at most N/2 exactly when
// the counter has not reached zero after N decisions.
// Code of s: TRIM4 = (s > 0), TRIM3..0 = |s|; s = 0 is code 0.
module jiroa_offset_cal #(
  parameter int NB = 16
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
  output logic [4:0]        code,
  output logic [2*NB-1:0]   range_flag,
  output logic              busy,
  output logic              done
);

  typedef enum logic [1:0] {S_IDLE, S_SETTLE, S_COUNT, S_EVAL} st_t;
  st_t st;

  logic signed [4:0] s;          // trim index -15..+15
  logic              odd;        // 0: even slicers, 1: odd slicers
  logic [7:0]        wcnt;       // words in this phase
  logic [NB-1:0]     searching;
  logic [7:0]        left [NB];  // ones still needed to pass N/2
  logic [NB-1:0]     low;        // ones <= N/2
  logic [NB-1:0]     still;      // still searching after this index
  logic [NB-1:0]     qs;         // the decisions of the slicers under search

  assign code = (s > 0) ? {1'b1, s[3:0]} : {1'b0, 4'(-s)};
  assign busy = (st != S_IDLE);

  always_comb
    for (int k = 0; k < NB; k++) begin
      qs[k]    = odd ? q[2*k+1] : q[2*k];
      low[k]   = (left[k] != 8'd0);
      still[k] = searching[k] && !low[k] && (s != 5'sd15);
    end

  // loads go to the slicers of the half under search
  logic [NB-1:0] load;
  logic          stop;
  assign stop = abort || clear;
  always_comb
    for (int k = 0; k < NB; k++) begin
      code_load[2*k]   = load[k] && !odd && !stop;   // no code moves in the clock of an abort
      code_load[2*k+1] = load[k] && odd && !stop;
    end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      st         <= S_IDLE;
      s          <= -5'sd15;
      odd        <= 1'b0;
      wcnt       <= '0;
      searching  <= '0;
      load       <= '0;
      range_flag <= '0;
      done       <= 1'b0;
      for (int k = 0; k < NB; k++) left[k] <= '0;
    end else if (stop) begin
      st        <= S_IDLE;
      searching <= '0;
      load      <= '0;
      done      <= 1'b0;
      if (clear) range_flag <= '0;
    end else begin
      load <= '0;
      done <= 1'b0;
      case (st)
        S_IDLE: if (start) begin
          s          <= -5'sd15;
          odd        <= 1'b0;
          searching  <= '1;
          load       <= '1;          // code(-15) to every even slicer (code follows s next clock)
          range_flag <= '0;
          wcnt       <= '0;
          st         <= S_SETTLE;
        end
        S_SETTLE: if (wcnt >= settle) begin
          wcnt <= '0;
          for (int k = 0; k < NB; k++) left[k] <= {1'b0, n_dec[7:1]} + 8'd1;
          st <= S_COUNT;
        end else wcnt <= wcnt + 1'b1;
        S_COUNT: begin
          for (int k = 0; k < NB; k++)
            if (qs[k] && left[k] != 8'd0) left[k] <= left[k] - 8'd1;
          if (wcnt + 8'd1 >= n_dec) st <= S_EVAL;
          else                      wcnt <= wcnt + 1'b1;
        end
        default: begin  // S_EVAL
          wcnt <= '0;
          for (int k = 0; k < NB; k++)
            if (searching[k] && ((low[k] && s == -5'sd15) || (!low[k] && s == 5'sd15)))
              range_flag[2*k + (odd ? 1 : 0)] <= 1'b1;
          if (still != '0) begin
            s         <= s + 5'sd1;
            searching <= still;
            load      <= still;      // the next code to the slicers still searching
            st        <= S_SETTLE;
          end else if (!odd) begin
            odd       <= 1'b1;
            s         <= -5'sd15;
            searching <= '1;
            load      <= '1;
            st        <= S_SETTLE;
          end else begin
            searching <= '0;
            st        <= S_IDLE;
            done      <= 1'b1;
          end
        end
      endcase
    end
  end

endmodule
