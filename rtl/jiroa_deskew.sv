// jiroa_deskew: per-bit sampling-point loop against the forwarded clock. One sweep engine takes
// the NB bits in turn (bit 0 first); for each it tries the 32 delay codes on the training pattern
// (PRBS7, judged by that bit's self-synchronising checker, so neither the word alignment nor the
// pattern's phase matters) and ends at the largest-margin point of the longest run of passing codes.
//
// Ports (clk the word clock; rst_n asynchronous, active low):
//   start              in   (pulse) begin the sweeps (taken when no sweep runs); clears the flags
//   abort              in   (pulse) stop at once, without done; the codes already loaded stay, and
//                           so do the flags (wins over start)
//   clear              in   (pulse) stop as abort does and clear the flags
//   settle[7:0]        in   word clocks after each code change before judging, plus one (the
//                           code's settling and the checker's resynchronisation after the
//                           sampling point slips by a bit)
//   words[7:0]         in   word clocks judged at each code (0 is taken as 1)
//   err_any[NB-1:0]    in   that bit's checker saw an error in this word clock
//   load               out  (one clock) load code into bit `lane`'s delay register
//   lane[3:0]          out  the bit under sweep
//   code[4:0]          out  the code to load: the code under test during the sweep, then the
//                           chosen code (below), or FAIL_CODE when no code passed
//   flag[NB-1:0]       out  no code passed for that bit
//   busy               out  a sweep is running
//   done               out  (one clock) every bit has been swept
//
// Pass at a code = no error in any of the `words` word clocks judged. The codes run 0..31 once,
// with no wrap-around. The chosen code comes from the longest run of passing codes [s, e] (the first
// run on a tie), of length L. The code of the largest margin does not sit in the middle of the eye
// but later: with the channel's post-cursor tail an eye opens slowly after its early edge and
// closes fast before its late edge, and in the model's margin (model/src/bus.cpp best_dly) the best
// code sits about 0.55 UI (277 ps, 14 codes) after the first passing code and 0.3 UI (156 ps,
// 8 codes) before the last one, 5/8 of the way through the eye (docs/notes/dsk-cut-eye.md). So:
//   - a run inside the range (s > 0, e < 31), or over all of it: s + floor(5 (L-1) / 8);
//   - a run cut by the range's end (e = 31, s > 0): the eye goes on past code 31 and only its early
//     edge s is measured: s + max(floor(5 (L-1) / 8), EARLY_TO_BEST), at most 31;
//   - a run cut by the range's start (s = 0, e < 31): only its late edge e is measured:
//     e - max(floor(3 (L-1) / 8), BEST_TO_LATE), at least 0.
// The range spans more than one UI but less than one UI plus an eye, so an eye may be cut by an end
// (at tt the lane's eye ran from code 11 past 31 on the model; the run's middle, 21, sampled 93 ps
// early in the transistors). Time: NB * 32 * (settle + 1 + words) word clocks.
module jiroa_deskew #(
  parameter int NB = 16,
  parameter logic [4:0] FAIL_CODE = 5'd16,
  parameter logic [4:0] EARLY_TO_BEST = 5'd14,   // codes from an eye's early edge to its best code
  parameter logic [4:0] BEST_TO_LATE = 5'd8      // codes from its best code to its late edge
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              start,
  input  logic              abort,
  input  logic              clear,
  input  logic [7:0]        settle,
  input  logic [7:0]        words,
  input  logic [NB-1:0]     err_any,
  output logic              load,
  output logic [3:0]        lane,
  output logic [4:0]        code,
  output logic [NB-1:0]     flag,
  output logic              busy,
  output logic              done
);

  typedef enum logic [2:0] {S_IDLE, S_SETTLE, S_TEST, S_UPDATE, S_RESULT, S_NEXT} st_t;
  st_t st;

  logic load_q;             // a load to make this clock
  logic stop;
  assign stop = abort || clear;
  assign load = load_q && !stop;   // no code moves in the clock of an abort

  logic [7:0] wcnt;
  logic [4:0] c;            // code under test
  logic       pass;
  logic       found;        // some code of this bit has passed
  logic [4:0] run_start;    // first code of the current run (the code after the last fail)
  logic [4:0] run_len;      // passing codes in the current run
  logic [4:0] best_start;
  logic [4:0] best_lm1;     // length of the longest run, less one
  logic       longer;       // this pass makes the current run the longest
  logic [4:0] centre;       // the chosen code of the longest run (header)
  logic [5:0] best_end;     // last code of the longest run
  /* verilator lint_off UNUSEDSIGNAL */
  logic [7:0] lm5, lm3;     // 5 (L-1) and 3 (L-1); their low 3 bits are divided away
  /* verilator lint_on UNUSEDSIGNAL */
  logic [4:0] n_after, n_before;   // floor(5 (L-1) / 8), floor(3 (L-1) / 8)
  logic [4:0] reach_e, reach_l;
  logic [5:0] up;
  logic [4:0] up_c, down;
  logic       cut_end, cut_start;

  assign busy      = (st != S_IDLE);
  assign longer    = pass && (!found || run_len > best_lm1);
  assign best_end  = {1'b0, best_start} + {1'b0, best_lm1};
  assign lm5       = {1'b0, best_lm1, 2'b00} + {3'b000, best_lm1};
  assign lm3       = {2'b00, best_lm1, 1'b0} + {3'b000, best_lm1};
  assign n_after   = lm5[7:3];
  assign n_before  = lm3[7:3];
  assign reach_e   = (n_after > EARLY_TO_BEST) ? n_after : EARLY_TO_BEST;
  assign reach_l   = (n_before > BEST_TO_LATE) ? n_before : BEST_TO_LATE;
  assign up        = {1'b0, best_start} + {1'b0, reach_e};
  assign up_c      = up[5] ? 5'd31 : up[4:0];                  // at most 31
  assign down      = (best_end[4:0] < reach_l) ? 5'd0 : best_end[4:0] - reach_l;   // at least 0
  assign cut_end   = best_end == 6'd31 && best_start != 5'd0;  // the run goes on past code 31
  assign cut_start = best_start == 5'd0 && best_end != 6'd31;  // the run began before code 0
  assign centre    = cut_end ? up_c : cut_start ? down : best_start + n_after;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      st         <= S_IDLE;
      wcnt       <= '0;
      c          <= '0;
      lane        <= '0;
      code       <= '0;
      load_q       <= 1'b0;
      flag       <= '0;
      done       <= 1'b0;
      pass       <= 1'b0;
      found      <= 1'b0;
      run_start  <= '0;
      run_len    <= '0;
      best_start <= '0;
      best_lm1   <= '0;
    end else if (stop) begin
      st   <= S_IDLE;
      load_q <= 1'b0;
      done <= 1'b0;
      if (clear) flag <= '0;
    end else begin
      load_q <= 1'b0;
      done <= 1'b0;
      case (st)
        S_IDLE: if (start) begin
          lane       <= '0;
          c         <= '0;
          code      <= '0;
          load_q      <= 1'b1;
          flag      <= '0;
          found     <= 1'b0;
          run_start <= '0;
          run_len   <= '0;
          wcnt      <= '0;
          st        <= S_SETTLE;
        end
        S_SETTLE: if (wcnt >= settle) begin
          wcnt <= '0;
          pass <= 1'b1;
          st   <= S_TEST;
        end else wcnt <= wcnt + 1'b1;
        S_TEST: begin
          pass <= pass && !err_any[lane];
          if (wcnt + 8'd1 >= words) st <= S_UPDATE;
          else                      wcnt <= wcnt + 1'b1;
        end
        S_UPDATE: begin
          if (longer) begin
            best_start <= run_start;
            best_lm1   <= run_len;
            found      <= 1'b1;
          end
          if (pass) run_len <= run_len + 5'd1;
          else begin
            run_len   <= '0;
            run_start <= c + 5'd1;
          end
          wcnt <= '0;
          if (c == 5'd31) st <= S_RESULT;
          else begin
            c    <= c + 5'd1;
            code <= c + 5'd1;
            load_q <= 1'b1;
            st   <= S_SETTLE;
          end
        end
        S_RESULT: begin  // this bit's code, then the next bit or the end
          code      <= found ? centre : FAIL_CODE;
          load_q      <= 1'b1;
          flag[lane] <= !found;
          found     <= 1'b0;
          run_start <= '0;
          run_len   <= '0;
          if (lane == 4'(NB - 1)) begin
            done <= 1'b1;
            st   <= S_IDLE;
          end else begin
            st <= S_NEXT;
          end
        end
        S_NEXT: begin
          lane <= lane + 4'd1;
          c    <= '0;
          code <= '0;
          load_q <= 1'b1;
          wcnt <= '0;
          st   <= S_SETTLE;
        end
        default: st <= S_IDLE;
      endcase
    end
  end

endmodule
