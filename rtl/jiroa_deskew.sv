// jiroa_deskew: per-bit sampling-point loop against the forwarded clock. One sweep engine takes
// the NB bits in turn (bit 0 first); for each it tries the 32 delay codes on the training pattern
// (PRBS7, judged by that bit's self-synchronising checker, so neither the word alignment nor the
// pattern's phase matters) and ends at the middle of the longest run of passing codes.
//
// Ports (clk the word clock; rst_n asynchronous, active low):
//   start              in   (pulse) begin the sweeps; clears the flags
//   settle[7:0]        in   word clocks after each code change before judging, plus one (the
//                           code's settling and the checker's resynchronisation after the
//                           sampling point slips by a bit)
//   words[7:0]         in   word clocks judged at each code (0 is taken as 1)
//   err_any[NB-1:0]    in   that bit's checker saw an error in this word clock
//   load               out  (one clock) load code into bit `lane`'s delay register
//   lane[3:0]          out  the bit under sweep
//   code[4:0]          out  the code to load: the code under test during the sweep, then the
//                           chosen code, the middle of the longest run of passing codes (the lower
//                           middle for a run of even length, the first run on a tie), or
//                           FAIL_CODE when no code passed
//   flag[NB-1:0]       out  no code passed for that bit
//   busy               out  a sweep is running
//   done               out  (one clock) every bit has been swept
//
// Pass at a code = no error in any of the `words` word clocks judged. The codes run 0..31 once,
// with no wrap-around: the delay range spans more than one UI, so an eye cut by an end of the range
// appears whole inside it. Time: NB * 32 * (settle + 1 + words) word clocks.
module jiroa_deskew #(
  parameter int NB = 16,
  parameter logic [4:0] FAIL_CODE = 5'd16
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              start,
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

  logic [7:0] wcnt;
  logic [4:0] c;            // code under test
  logic       pass;
  logic       found;        // some code of this bit has passed
  logic [4:0] run_start;    // first code of the current run (the code after the last fail)
  logic [4:0] run_len;      // passing codes in the current run
  logic [4:0] best_start;
  logic [4:0] best_lm1;     // length of the longest run, less one
  logic       longer;       // this pass makes the current run the longest
  logic [4:0] centre;       // start + floor((length - 1) / 2)

  assign busy   = (st != S_IDLE);
  assign longer = pass && (!found || run_len > best_lm1);
  assign centre = best_start + {1'b0, best_lm1[4:1]};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      st         <= S_IDLE;
      wcnt       <= '0;
      c          <= '0;
      lane        <= '0;
      code       <= '0;
      load       <= 1'b0;
      flag       <= '0;
      done       <= 1'b0;
      pass       <= 1'b0;
      found      <= 1'b0;
      run_start  <= '0;
      run_len    <= '0;
      best_start <= '0;
      best_lm1   <= '0;
    end else begin
      load <= 1'b0;
      done <= 1'b0;
      case (st)
        S_IDLE: if (start) begin
          lane       <= '0;
          c         <= '0;
          code      <= '0;
          load      <= 1'b1;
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
            load <= 1'b1;
            st   <= S_SETTLE;
          end
        end
        S_RESULT: begin  // this bit's code, then the next bit or the end
          code      <= found ? centre : FAIL_CODE;
          load      <= 1'b1;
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
          load <= 1'b1;
          wcnt <= '0;
          st   <= S_SETTLE;
        end
        default: st <= S_IDLE;
      endcase
    end
  end

endmodule
