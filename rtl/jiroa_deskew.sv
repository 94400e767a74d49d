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
//                           code's settling, its decisions' way through the receive path and
//                           the checkers' resynchronisation after the sampling point slips by a
//                           bit)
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
// The first wait. The start comes in the clock in which the sequencer loads the generator and the
// transmitters begin the training pattern; until the pattern has crossed the loop (the transmit
// word and byte registers, the serialiser, the line, the slicers, the deserialiser, the receive
// registers and the checker's history) the checkers judge the decisions from before it, which
// fail. So code 0 is loaded at the start and first judged after LOOP_WORDS + settle + 1 word
// clocks, where every later code waits settle + 1: no code is judged before the pattern has crossed
// the loop, and no edge, nor any pair of edges that sets U (below), comes from such a judgement
// (rtl/README.md gives the loop latency this tolerates).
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
// The state, in these terms: range_lo_q and range_hi_q are A0 and A1; pass_codes_q[k] bit k's passing
// codes and dead_codes_q the dead codes; for the bit being scanned, early1_q, early2_q, late1_q and
// late2_q its first two E and L, pass_run_max_q and fail_run_max_q its longest runs (P and F),
// whole_pass_first_q..whole_pass_last_q its first whole passing run S..T and closure_late_q..
// closure_early_q its first whole closure L..E; over the bits pair_max_q the largest pair, ui_lo_q and
// ui_hi_q U_lo and U_hi, closure_min_q G and ui_x2_q 2 U. Values in quarter codes end in _qc, in half
// codes in _hc.
// Time: LOOP_WORDS + 32 * (settle + 2 + words) + NB * (SCAN + 3) + 2 + NB * (SCAN + 9) + 1 word
// clocks from the start, SCAN = 33 (3,499 with the defaults, LOOP_WORDS 8, settle 4 and words 64;
// state S_LOOP is the first wait): the scanner takes a code a
// clock, and each step's choice of a bit and its arithmetic fall in clocks of their own, so that the
// slow corner's 8 ns word clock holds them (docs/notes/flow-deskew-setup.md).
module jiroa_deskew #(
  parameter int NB = 16,
  parameter logic [4:0] FAIL_CODE = 5'd16,
  parameter int LOOP_WORDS = 8          // word clocks waited at the start before code 0's settle (1..255)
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

  // the first wait counts on word_cnt_q (8 bits) from 0 to LOOP_WORDS - 1
  if (LOOP_WORDS < 1 || LOOP_WORDS > 255) begin : g_loop_words_range
    $error("jiroa_deskew: LOOP_WORDS = %0d is not 1..255", LOOP_WORDS);
  end

  typedef enum logic [2:0] {S_IDLE, S_SETTLE, S_TEST, S_UPDATE, S_MEAS, S_UH, S_PLACE, S_LOOP} state_e;
  state_e state_q;

  logic [NB-1:0] load_q;                                // loads to make this clock
  logic stop_now;
  assign stop_now = abort || clear;
  assign load = stop_now ? '0 : load_q;                 // no code moves in the clock of an abort

  logic [7:0]    word_cnt_q;
  logic [4:0] sweep_code_q;                             // code under test
  logic [NB-1:0] pass_now_q;                            // no error yet at this code
  logic [NB-1:0] moved_now_q;                           // the data moved at this code
  logic [NB-1:0] moved_ever_q;                          // the bit's data moved at some code so far
  logic [31:0] pass_codes_q [NB];                       // each bit's passing codes (bit k: code k passed and was live)
  logic [31:0] dead_codes_q;                            // dead codes: a bit that had moved did not move there
  logic [1:0] dead_run_q;                               // the first run of dead codes inside the range: 0 none, 1 open,
  logic [4:0] dead_first_q, dead_last_q;                // 2 closed (a live code after it); its first and last code
  logic          range_seen_q;
  logic [4:0] range_lo_q, range_hi_q;                   // the first and last code at which some bit moved

  // ---- the scanner: one bit's codes, one a clock (scan_code_q the code), its record as it goes
  logic [31:0] scan_pass_q, scan_dead_q;                // the bit's passing and dead codes, shifted down a code a clock
  logic [5:0] scan_code_q;                              // the code scanned (0..31), then 32: the scan has ended
  logic prev_live_q, prev_pass_q, run_after_other_q;    // previous code live / passed; the run began after the other kind
  logic [4:0] run_first_q;                              // the present run's first code
  logic          any_pass_q;
  logic [1:0] early_cnt_q, late_cnt_q;                  // early / late edges seen (at most 2 counted)
  logic [4:0]    early1_q, early2_q, late1_q, late2_q;
  logic [5:0] pass_run_max_q, fail_run_max_q;           // longest passing / failing run, codes
  logic whole_pass_seen_q, closure_seen_q;              // a whole passing run / a whole closure seen (the first)
  logic [4:0] whole_pass_first_q, whole_pass_last_q, closure_late_q, closure_early_q;  // its first and last code / its late edge and early edge

  logic          code_live, code_pass, run_goes_on;
  logic [5:0]    run_len;
  logic [4:0]    scan_code;
  assign scan_code = scan_code_q[4:0];
  assign code_live = !scan_dead_q[0] && scan_code >= range_lo_q && scan_code <= range_hi_q && range_seen_q;  // live
  assign code_pass = code_live && scan_pass_q[0];       // passing
  assign run_goes_on = (code_live == prev_live_q) && (!code_live || code_pass == prev_pass_q);  // the run goes on
  assign run_len = run_goes_on ? {1'b0, scan_code - run_first_q} + 6'd1 : 6'd1;  // its length with this code

  // ---- the globals
  logic [KW-1:0] bit_idx_q;                             // the bit measured or placed
  logic [3:0] step_q;                                   // step within a bit: 0 load, 15 scan, then 1, 2, ...
  logic [4:0] pair_max_q;                               // the largest pair
  logic          pair_seen_q;
  logic [5:0] ui_lo_q;                                  // lower bound of U
  logic [4:0] ui_hi_q;                                  // upper bound of U
  logic [4:0] closure_min_q;                            // smallest whole closure
  logic          closure_min_seen_q;
  logic [6:0] ui_x2_q;                                  // 2 U, the codes per UI taken (half codes)
  logic signed [9:0] lo_plus_ui_q, lo_hi_plus_ui_q;     // 4 A0 + 2 U and 4 A0 + 4 A1 + 2 U (quarter codes), from ui_x2_q
  logic [5:0] dead_sum_q;                               // D0 + D1

  assign busy = (state_q != S_IDLE);
  assign ui_codes = pair_seen_q ? {1'b0, pair_max_q} : 6'd0;

  // measure, after the scan (step 1): this bit's pair, lower bound and closure
  logic       pair_ok, bound_ok;
  logic [4:0] pair_len, pair_early, pair_late, closure_len;
  logic [5:0] bound_len;
  always_comb begin
    pair_early  = early2_q - early1_q;
    pair_late  = late2_q - late1_q;
    pair_ok = (early_cnt_q == 2'd2) || (late_cnt_q == 2'd2);
    if (early_cnt_q == 2'd2 && (late_cnt_q != 2'd2 || pair_early >= pair_late)) pair_len = pair_early;
    else                                             pair_len = pair_late;
    bound_ok = any_pass_q && (fail_run_max_q != 6'd0);
    bound_len  = pass_run_max_q + fail_run_max_q - 6'd1;
    closure_len    = closure_early_q - closure_late_q - 5'd1;
  end
  logic       pair_ok_q, bound_ok_q, closure_meas_q;
  logic [4:0] pair_len_q, closure_len_q;
  logic [5:0] bound_len_q;

  // place: the candidates in quarter codes, signed (every operand widened to 10 bits, signed)
  function automatic logic signed [9:0] sx(input logic [6:0] v);
    return $signed({3'b000, v});
  endfunction
  logic signed [9:0] cand_first, cand_first_q, cand_stepped, cand_step1_q, cand_step2_q, cand_in_range, cand_in_range_q, ui_qc, range_lo_qc, range_hi_qc, eye_width_hc;
  logic place_direct, place_direct_q;                   // no closure to take one UI over: the code is placed as it is
  logic [5:0]        closure_used;
  always_comb begin
    ui_qc = sx(ui_x2_q) + sx(ui_x2_q);          // one UI, quarter codes
    range_lo_qc    = sx({2'b00, range_lo_q}) * 10'sd4;
    range_hi_qc    = sx({2'b00, range_hi_q}) * 10'sd4;
  end
  // step 1: eye_width_hc, the eye's width U - G (half codes), at least one code, so that the centre never lies
  // beyond the edge it is placed from
  logic signed [9:0] eye_width_hc_q;
  always_comb begin
    closure_used  = closure_min_seen_q ? {1'b0, closure_min_q} : fail_run_max_q;
    eye_width_hc     = sx(ui_x2_q) - sx({1'b0, closure_used}) * 10'sd2;
    if (eye_width_hc < 10'sd2) eye_width_hc = 10'sd2;
    place_direct = whole_pass_seen_q || (fail_run_max_q == 6'd0) || !closure_seen_q;
  end
  // step 2: the first candidate
  always_comb begin
    if (whole_pass_seen_q)              cand_first = (sx({2'b00, whole_pass_first_q}) + sx({2'b00, whole_pass_last_q})) * 10'sd2;
    else if (fail_run_max_q == 6'd0) cand_first = (sx({2'b00, range_lo_q}) + sx({2'b00, range_hi_q})) * 10'sd2;
    else if (closure_seen_q)         cand_first = (sx({2'b00, closure_late_q}) + sx({2'b00, closure_early_q})) * 10'sd2 - sx(ui_x2_q);
    else if (early_cnt_q != 2'd0) cand_first = sx({2'b00, early1_q}) * 10'sd4 - 10'sd2 + eye_width_hc_q;
    else                 cand_first = sx({2'b00, late1_q}) * 10'sd4 + 10'sd2 - eye_width_hc_q;
  end
  // steps 3 and 4: two steps of one UI each towards the lowest candidate at or above A0
  // (q - 2 U >= 4 A0 is q >= lo_plus_ui_q)
  logic signed [9:0] cand_step_in;
  assign cand_step_in = (step_q == 4'd3) ? cand_first_q : cand_step1_q;
  always_comb begin
    if (place_direct_q)            cand_stepped = cand_step_in;
    else if (cand_step_in >= lo_plus_ui_q) cand_stepped = cand_step_in - ui_qc;
    else if (cand_step_in < range_lo_qc) cand_stepped = cand_step_in + ui_qc;
    else                     cand_stepped = cand_step_in;
  end
  // step 5: that candidate if it lies in the range; else the nearer end, the candidate before it
  // lying below A0 (4 A0 - (q - 2 U) <= q - 4 A1 is 2 q >= lo_hi_plus_ui_q); then within A0..A1
  always_comb begin
    if (!place_direct_q && cand_step2_q > range_hi_qc) cand_in_range = (cand_step2_q + cand_step2_q >= lo_hi_plus_ui_q) ? range_lo_qc : range_hi_qc;
    else if (cand_step2_q < range_lo_qc)         cand_in_range = range_lo_qc;
    else if (cand_step2_q > range_hi_qc)         cand_in_range = range_hi_qc;
    else                         cand_in_range = cand_step2_q;
  end
  // step 6: to the nearer code (halves up); step 7: off the dead run, to the nearer side
  // (r - (D0 - 1) <= (D1 + 1) - r is 2 r <= D0 + D1)
  logic [4:0] code_rounded, code_rounded_q, code_placed, code_placed_q;
  assign code_rounded = 5'((cand_in_range_q + 10'sd2) >>> 2);
  always_comb begin
    code_placed = code_rounded_q;
    if (dead_run_q == 2'd2 && code_rounded_q >= dead_first_q && code_rounded_q <= dead_last_q)
      code_placed = ({1'b0, code_rounded_q} + {1'b0, code_rounded_q} <= dead_sum_q) ? dead_first_q - 5'd1 : dead_last_q + 5'd1;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state_q      <= S_IDLE;
      word_cnt_q    <= '0;
      sweep_code_q       <= '0;
      code    <= '0;
      load_q  <= '0;
      flag    <= '0;
      done    <= 1'b0;
      pass_now_q    <= '0;
      moved_now_q     <= '0;
      moved_ever_q      <= '0;
      dead_codes_q      <= '0;
      range_seen_q  <= 1'b0;
      range_lo_q      <= '0;
      range_hi_q      <= '0;
      scan_pass_q      <= '0;
      scan_dead_q     <= '0;
      scan_code_q      <= '0;
      prev_live_q      <= 1'b0;
      prev_pass_q      <= 1'b0;
      run_after_other_q      <= 1'b0;
      run_first_q      <= '0;
      any_pass_q   <= 1'b0;
      early_cnt_q      <= '0;
      late_cnt_q      <= '0;
      early1_q      <= '0; early2_q <= '0; late1_q <= '0; late2_q <= '0;
      pass_run_max_q      <= '0;
      fail_run_max_q      <= '0;
      whole_pass_seen_q      <= 1'b0;
      closure_seen_q      <= 1'b0;
      whole_pass_first_q      <= '0; whole_pass_last_q <= '0; closure_late_q <= '0; closure_early_q <= '0;
      bit_idx_q     <= '0;
      step_q      <= '0;
      pair_max_q      <= '0;
      pair_seen_q <= 1'b0;
      ui_lo_q    <= '0;
      ui_hi_q    <= '0;
      closure_min_q   <= '0;
      closure_min_seen_q  <= 1'b0;
      ui_x2_q      <= '0;
      pair_ok_q <= 1'b0; bound_ok_q <= 1'b0; closure_meas_q <= 1'b0;
      pair_len_q <= '0; closure_len_q <= '0; bound_len_q <= '0;
      cand_first_q <= '0; cand_step1_q <= '0; cand_step2_q <= '0; cand_in_range_q <= '0; place_direct_q <= 1'b0;
      code_placed_q <= '0; code_rounded_q <= '0; eye_width_hc_q <= '0; lo_plus_ui_q <= '0; lo_hi_plus_ui_q <= '0; dead_sum_q <= '0;
      dead_run_q <= '0; dead_first_q <= '0; dead_last_q <= '0;
      for (int k = 0; k < NB; k++) pass_codes_q[k] <= '0;
    end else if (stop_now) begin
      state_q     <= S_IDLE;
      load_q <= '0;
      done   <= 1'b0;
      if (clear) flag <= '0;
    end else begin
      load_q <= '0;
      done   <= 1'b0;
      case (state_q)
        S_IDLE: if (start) begin
          sweep_code_q       <= '0;
          code    <= '0;
          load_q  <= '1;
          flag    <= '0;
          moved_ever_q      <= '0;
          range_seen_q  <= 1'b0;
          dead_run_q     <= '0;
          pair_seen_q <= 1'b0;
          closure_min_seen_q  <= 1'b0;
          ui_lo_q    <= '0;
          word_cnt_q    <= '0;
          state_q      <= S_LOOP;
        end
        S_LOOP: if (word_cnt_q == 8'(LOOP_WORDS - 1)) begin   // the pattern's first bits cross the loop
          word_cnt_q <= '0;
          state_q    <= S_SETTLE;
        end else word_cnt_q <= word_cnt_q + 1'b1;
        S_SETTLE: if (word_cnt_q >= settle) begin
          word_cnt_q <= '0;
          pass_now_q <= '1;
          moved_now_q  <= '0;
          state_q   <= S_TEST;
        end else word_cnt_q <= word_cnt_q + 1'b1;
        S_TEST: begin
          pass_now_q <= pass_now_q & ~err_any;
          moved_now_q  <= moved_now_q | moved;
          if (word_cnt_q + 8'd1 >= words) state_q <= S_UPDATE;
          else                      word_cnt_q <= word_cnt_q + 1'b1;
        end
        S_UPDATE: begin   // code c's results shift in at the top: after code 31, bit c is code c
          for (int k = 0; k < NB; k++) pass_codes_q[k] <= {pass_now_q[k] && moved_now_q[k], pass_codes_q[k][31:1]};
          dead_codes_q <= {|(moved_ever_q & ~moved_now_q), dead_codes_q[31:1]};
          moved_ever_q <= moved_ever_q | moved_now_q;
          if (dead_run_q == 2'd0 && |(moved_ever_q & ~moved_now_q)) begin dead_run_q <= 2'd1; dead_first_q <= sweep_code_q; dead_last_q <= sweep_code_q; end
          else if (dead_run_q == 2'd1) begin
            if (|(moved_ever_q & ~moved_now_q)) dead_last_q  <= sweep_code_q;
            else              dead_run_q <= 2'd2;
          end
          if (|moved_now_q) begin
            if (!range_seen_q) range_lo_q <= sweep_code_q;
            range_hi_q     <= sweep_code_q;
            range_seen_q <= 1'b1;
          end
          word_cnt_q <= '0;
          if (sweep_code_q == 5'd31) begin
            bit_idx_q <= '0;
            step_q  <= '0;
            state_q  <= S_MEAS;
          end else begin
            sweep_code_q      <= sweep_code_q + 5'd1;
            code   <= sweep_code_q + 5'd1;
            load_q <= '1;
            state_q     <= S_SETTLE;
          end
        end
        S_MEAS, S_PLACE: begin
          if (step_q == 4'd0) begin   // load bit idx and clear the record
            scan_pass_q    <= pass_codes_q[bit_idx_q];
            scan_dead_q   <= dead_codes_q;
            scan_code_q    <= '0;
            prev_live_q    <= 1'b0; prev_pass_q <= 1'b0; run_after_other_q <= 1'b0; run_first_q <= '0;
            any_pass_q <= 1'b0; early_cnt_q <= '0; late_cnt_q <= '0; pass_run_max_q <= '0; fail_run_max_q <= '0; whole_pass_seen_q <= 1'b0; closure_seen_q <= 1'b0;
            step_q    <= 4'd15;
          end else if (step_q == 4'd15) begin   // the scan, a code a clock
            if (scan_code_q[5]) step_q <= 4'd1;
            else begin
              if (code_pass) any_pass_q <= 1'b1;
              if (code_pass && prev_live_q && !prev_pass_q) begin                // an early edge at cc
                if (early_cnt_q == 2'd0) early1_q <= scan_code;
                if (early_cnt_q == 2'd1) early2_q <= scan_code;
                if (early_cnt_q != 2'd2) early_cnt_q <= early_cnt_q + 2'd1;
                if (run_after_other_q && !closure_seen_q) begin closure_seen_q <= 1'b1; closure_late_q <= run_first_q - 5'd1; closure_early_q <= scan_code; end   // a whole closure
              end
              if (code_live && !code_pass && prev_live_q && prev_pass_q) begin          // a late edge at cc - 1
                if (late_cnt_q == 2'd0) late1_q <= scan_code - 5'd1;
                if (late_cnt_q == 2'd1) late2_q <= scan_code - 5'd1;
                if (late_cnt_q != 2'd2) late_cnt_q <= late_cnt_q + 2'd1;
                if (run_after_other_q && !whole_pass_seen_q) begin whole_pass_seen_q <= 1'b1; whole_pass_first_q <= run_first_q; whole_pass_last_q <= scan_code - 5'd1; end  // a whole run
              end
              if (!run_goes_on) begin run_first_q <= scan_code; run_after_other_q <= code_live && prev_live_q; end
              if (code_pass && run_len > pass_run_max_q)        pass_run_max_q <= run_len;
              if (code_live && !code_pass && run_len > fail_run_max_q) fail_run_max_q <= run_len;
              prev_live_q  <= code_live;
              prev_pass_q  <= code_pass;
              scan_pass_q  <= {1'b0, scan_pass_q[31:1]};
              scan_dead_q <= {1'b0, scan_dead_q[31:1]};
              scan_code_q  <= scan_code_q + 6'd1;
            end
          end else if (state_q == S_MEAS) begin
            if (step_q == 4'd1) begin
              pair_ok_q <= pair_ok; pair_len_q <= pair_len; bound_ok_q <= bound_ok; bound_len_q <= bound_len; closure_meas_q <= closure_seen_q; closure_len_q <= closure_len;
              step_q <= 4'd2;
            end else begin
              if (pair_ok_q && (!pair_seen_q || pair_len_q > pair_max_q)) begin pair_max_q <= pair_len_q; pair_seen_q <= 1'b1; end
              if (bound_ok_q && bound_len_q > ui_lo_q) ui_lo_q <= bound_len_q;
              if (closure_meas_q && (!closure_min_seen_q || closure_len_q < closure_min_q)) begin closure_min_q <= closure_len_q; closure_min_seen_q <= 1'b1; end
              step_q <= 4'd0;
              if (bit_idx_q == KW'(NB - 1)) begin
                bit_idx_q  <= '0;
                ui_hi_q <= range_hi_q - range_lo_q;
                state_q   <= S_UH;
              end else bit_idx_q <= bit_idx_q + 1'b1;
            end
          end else begin   // S_PLACE, bit idx's code; it loads in the clock after the last
            case (step_q)
              4'd1: begin eye_width_hc_q <= eye_width_hc; place_direct_q <= place_direct; step_q <= 4'd2; end
              4'd2: begin cand_first_q <= cand_first; step_q <= 4'd3; end
              4'd3: begin cand_step1_q <= cand_stepped; step_q <= 4'd4; end
              4'd4: begin cand_step2_q <= cand_stepped; step_q <= 4'd5; end
              4'd5: begin cand_in_range_q <= cand_in_range; step_q <= 4'd6; end
              4'd6: begin code_rounded_q <= code_rounded; step_q <= 4'd7; end
              4'd7: begin code_placed_q <= code_placed; step_q <= 4'd8; end
              default: begin
                code        <= any_pass_q ? code_placed_q : FAIL_CODE;
                load_q[bit_idx_q] <= 1'b1;
                flag[bit_idx_q]   <= !any_pass_q;
                step_q          <= 4'd0;
                if (bit_idx_q == KW'(NB - 1)) begin
                  done <= 1'b1;
                  state_q   <= S_IDLE;
                end else bit_idx_q <= bit_idx_q + 1'b1;
              end
            endcase
          end
        end
        S_UH: begin   // 2 U: the pair (at least the lower bound), or the middle of the bounds
          if (step_q == 4'd0) begin
            if (pair_seen_q)                    ui_x2_q <= (ui_lo_q > {1'b0, pair_max_q}) ? {ui_lo_q, 1'b0} : {1'b0, pair_max_q, 1'b0};
            else if (ui_lo_q >= {1'b0, ui_hi_q})  ui_x2_q <= {ui_lo_q, 1'b0};
            else                            ui_x2_q <= 7'(ui_lo_q) + 7'(ui_hi_q);
            dead_sum_q <= {1'b0, dead_first_q} + {1'b0, dead_last_q};
            step_q <= 4'd1;
          end else begin   // the sums the place steps compare with
            lo_plus_ui_q <= range_lo_qc + ui_qc;
            lo_hi_plus_ui_q <= range_lo_qc + range_hi_qc + ui_qc;
            step_q <= 4'd0;
            state_q <= S_PLACE;
          end
        end
        default: state_q <= S_IDLE;
      endcase
    end
  end

endmodule
