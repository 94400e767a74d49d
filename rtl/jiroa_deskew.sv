// jiroa_deskew: per-bit sampling-point loop against the forwarded clock. All NB bits are swept
// together: the 32 delay codes are tried once, each on every bit at the same time, on the training
// pattern (PRBS7, judged by each bit's own self-synchronising checker, so neither the word alignment
// nor the pattern's phase matters). Each bit's edges are kept as the sweep goes; then the loop
// measures the codes per UI from the edges it saw and places each bit in the middle of its timing
// window (below), 3 clocks a bit to measure and 4 to place.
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
//   load[NB-1:0]       out  (one clock) load `code` into those bits' delay registers: every bit
//                           during the sweep, then one bit at a time with its chosen code
//   code[4:0]          out  the code to load: the code under test, then a bit's chosen code, or
//                           FAIL_CODE when no code passed for it
//   flag[NB-1:0]       out  no code passed for that bit
//   ui_codes[5:0]      out  the codes per UI that the loop measured (0 when no bit showed a pair)
//   busy               out  a sweep is running
//   done               out  (one clock) every bit has its code
//
// Pass at a code = no error in any of the `words` word clocks judged. The sweep keeps for each bit
// its first two early edges (a passing code after a failing one: E1, E2) and its first two late
// edges (a passing code before a failing one: L1, L2); code 0 passing is no early edge and code 31
// passing no late edge (the eye goes on past the range's end).
//
// The codes per UI, U: the eye repeats every UI, so two early edges, or two late edges, of one bit
// lie one UI apart. The range (31 steps) spans 1.09..1.25 UI with the small-stage cell over the
// corners (cells/dly_cell.md), so a bit whose edge falls in the range's first codes (its overhang
// past one UI) shows that edge again one UI later, and the loop measures U as that distance: the
// largest such distance over the bits that is at least U_MIN (a distance under 2/3 of the range is
// no UI: dead codes at the range's end fail like a late edge and can give such a false pair).
// When no bit shows a pair, as in the blocks bench's bus at tt, ss and ff (every bit's one closure
// lies mid-range), no pattern the logic has can measure U: every feature of the received data
// repeats with the UI, so a range that shows one closure and no second one says nothing of the
// UI's length (docs/notes/logic-deskew-ui-measure.md). U is then assumed: U_LO for a wall
// beyond the range's end (an unseen late wall) and U_HI for one before its start (an unseen early
// wall). These are chosen on the three corners' fits, not measured by the loop: 24 is the ss fit's
// codes per UI, 27 the tt fit's (the range's bounds in UI would give 31 / 1.3 = 24 and
// 31 / 1.06 = 29; 29 put the hand-written tt case's eye two codes early, outside the logic bench's
// one-step check against the model's best).
// G, the closure (the failing codes between a late edge and the next early edge of one bit), is
// measured too, the smallest over the bits; it is used only for a bit that shows a single edge.
//
// The chosen code, each bit: the middle of its passing window, where the point of largest timing
// margin at 1e-12 lies (the model's bathtub walls sit about as far inside either edge of the passing
// run; docs/notes/logic-deskew-ui-measure.md). In half codes (x2):
//   - a window with both edges in the range (E1 then a late edge Lx after it): E1 + Lx;
//   - an eye cut by both ends (L1 before E1, no late edge after E1): the window that begins at E1
//     ends one UI after L1, so its middle is L1 + E1 + U (U_LO: its late wall is the one not
//     seen); if that lies past code 31, the window before it, L1 + E1 - U (U_HI: its early wall is
//     the one not seen);
//   - only a late edge L1 (the rest of the range fails): 2 L1 + 1 - W, with W = U_LO - G the eye's
//     width and G the smallest closure seen on any bit (31 - L1 when none was seen);
//   - only an early edge E1: 2 E1 - 1 + W, the same W (G = E1 when no closure was seen);
//   - every code passing: code 15 (the eye is wider than the range);
// rounded to the nearer code (halves up), within 0..31; a measured U stands for both bounds.
// FAIL_CODE and the flag when no code passed.
// Time: 32 * (settle + 2 + words) + 7 * NB + 1 word clocks from the start (2,353 with the defaults,
// settle 4 and words 64): after the sweep each bit takes 3 clocks to measure and 4 to place, so that
// the slow corner's 8 ns word clock holds each step (docs/notes/flow-deskew-setup.md).
module jiroa_deskew #(
  parameter int NB = 16,
  parameter logic [4:0] FAIL_CODE = 5'd16,
  parameter logic [5:0] U_MIN = 6'd21,     // shortest distance taken as one UI (2/3 of 32 codes)
  parameter logic [5:0] U_LO = 6'd24,      // codes per UI taken for an unseen late wall
  parameter logic [5:0] U_HI = 6'd27       // codes per UI taken for an unseen early wall
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              start,
  input  logic              abort,
  input  logic              clear,
  input  logic [7:0]        settle,
  input  logic [7:0]        words,
  input  logic [NB-1:0]     err_any,
  output logic [NB-1:0]     load,
  output logic [4:0]        code,
  output logic [NB-1:0]     flag,
  output logic [5:0]        ui_codes,
  output logic              busy,
  output logic              done
);

  localparam int KW = (NB > 1) ? $clog2(NB) : 1;

  typedef enum logic [2:0] {S_IDLE, S_SETTLE, S_TEST, S_UPDATE, S_MEAS, S_PLACE} st_t;
  st_t st;

  logic [NB-1:0] load_q;    // loads to make this clock
  logic stop;
  assign stop = abort || clear;
  assign load = stop ? '0 : load_q;   // no code moves in the clock of an abort

  logic [7:0]    wcnt;
  logic [4:0]    c;                 // code under test
  logic [NB-1:0] pass;              // no error yet at this code
  logic [NB-1:0] pv;                // the previous code passed
  logic [NB-1:0] found;             // some code passed
  logic [1:0]    ne [NB], nl [NB];  // early / late edges seen (at most 2 counted)
  logic [4:0]    e1 [NB], e2 [NB], l1 [NB], l2 [NB];
  logic [KW-1:0] idx;               // the bit measured or placed
  logic [5:0]    u;                 // codes per UI measured (a pair of edges)
  logic          u_seen;
  logic [5:0]    u_lo, u_hi;        // the bounds the placement takes: u twice, or U_LO and U_HI
  logic [5:0]    g_min;             // smallest closure seen
  logic          g_seen;

  assign busy     = (st != S_IDLE);
  assign ui_codes = u_seen ? u : 6'd0;
  assign u_lo     = u_seen ? u : U_LO;
  assign u_hi     = u_seen ? u : U_HI;

  // ---- the bit idx's edges (shared by the measure and the place steps), registered in each bit's
  // first clock (ph 0) so that the 16-way choice and the arithmetic after it fall in separate clocks:
  // in one clock, choice, subtraction and comparison took 10.1 ns at the slow corner (8 ns period).
  // Each bit then takes 3 clocks in S_MEAS (ph 0: edges; ph 1: its pair and closure; ph 2: u and the
  // smallest closure) and 4 in S_PLACE (ph 0: edges; ph 1: w; ph 2: h; ph 3: the code).
  logic [1:0] ph;
  logic [1:0] ne_i, nl_i;
  logic [4:0] e1_i, e2_i, l1_i, l2_i;

  // its pair (one UI) and its closure
  logic       pair_ok, clos_ok;
  logic [5:0] pair, clos;
  always_comb begin
    if (ne_i == 2'd2)      pair = {1'b0, e2_i} - {1'b0, e1_i};
    else if (nl_i == 2'd2) pair = {1'b0, l2_i} - {1'b0, l1_i};
    else                   pair = '0;
    pair_ok = (ne_i == 2'd2 || nl_i == 2'd2) && pair >= U_MIN;
    clos_ok = ne_i != 2'd0 && nl_i != 2'd0 && l1_i < e1_i;
    clos    = {1'b0, e1_i} - {1'b0, l1_i} - 6'd1;
  end
  logic       pair_ok_q, clos_ok_q;   // the same, registered at ph 1
  logic [5:0] pair_q, clos_q;

  // its code (header), in half codes, signed
  logic signed [8:0] h, w;
  logic signed [8:0] w_q, h_q;   // w registered at ph 1, h at ph 2
  logic              whole;
  logic [4:0]        lx;
  logic [4:0]        centre;
  logic [5:0]        g_est;
  always_comb begin
    if (g_seen)            g_est = g_min;
    else if (nl_i != 2'd0) g_est = 6'd31 - {1'b0, l1_i};
    else                   g_est = {1'b0, e1_i};
    whole = 1'b0;
    lx    = l1_i;
    if (ne_i != 2'd0 && nl_i != 2'd0 && l1_i >= e1_i) begin whole = 1'b1; lx = l1_i; end
    else if (ne_i != 2'd0 && nl_i == 2'd2 && l2_i >= e1_i) begin whole = 1'b1; lx = l2_i; end
    w = w_q;                               // 9'(u_lo) - 9'(g_est), registered at ph 1
    if (ne_i == 2'd0 && nl_i == 2'd0)      h = 9'sd31;
    else if (whole)                        h = 9'(e1_i) + 9'(lx);
    else if (ne_i != 2'd0 && nl_i != 2'd0) begin           // cut by both ends
      h = 9'(l1_i) + 9'(e1_i) + 9'(u_lo);
      if (h > 9'sd62) h = 9'(l1_i) + 9'(e1_i) - 9'(u_hi);
    end
    else if (nl_i != 2'd0)                 h = 9'(l1_i) + 9'(l1_i) + 9'sd1 - w;
    else                                   h = 9'(e1_i) + 9'(e1_i) - 9'sd1 + w;
  end
  logic signed [8:0] hr;         // halves up
  assign hr     = h_q + 9'sd1;
  assign centre = (hr < 9'sd0) ? 5'd0 : (hr > 9'sd63) ? 5'd31 : hr[5:1];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      st     <= S_IDLE;
      wcnt   <= '0;
      c      <= '0;
      code   <= '0;
      load_q <= '0;
      flag   <= '0;
      done   <= 1'b0;
      pass   <= '0;
      pv     <= '0;
      found  <= '0;
      idx    <= '0;
      ph     <= '0;
      u      <= '0;
      u_seen <= 1'b0;
      g_min  <= '0;
      g_seen <= 1'b0;
      ne_i <= '0; nl_i <= '0; e1_i <= '0; e2_i <= '0; l1_i <= '0; l2_i <= '0;
      pair_q <= '0; pair_ok_q <= 1'b0; clos_q <= '0; clos_ok_q <= 1'b0;
      w_q <= '0; h_q <= '0;
      for (int k = 0; k < NB; k++) begin
        ne[k] <= '0; nl[k] <= '0; e1[k] <= '0; e2[k] <= '0; l1[k] <= '0; l2[k] <= '0;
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
          c      <= '0;
          code   <= '0;
          load_q <= '1;
          flag   <= '0;
          found  <= '0;
          pv     <= '0;
          u_seen <= 1'b0;
          g_seen <= 1'b0;
          for (int k = 0; k < NB; k++) begin ne[k] <= '0; nl[k] <= '0; end
          wcnt   <= '0;
          st     <= S_SETTLE;
        end
        S_SETTLE: if (wcnt >= settle) begin
          wcnt <= '0;
          pass <= '1;
          st   <= S_TEST;
        end else wcnt <= wcnt + 1'b1;
        S_TEST: begin
          pass <= pass & ~err_any;
          if (wcnt + 8'd1 >= words) st <= S_UPDATE;
          else                      wcnt <= wcnt + 1'b1;
        end
        S_UPDATE: begin
          for (int k = 0; k < NB; k++) begin
            if (pass[k]) found[k] <= 1'b1;
            if (pass[k] && !pv[k] && c != 5'd0) begin       // an early edge at c
              if (ne[k] == 2'd0) e1[k] <= c;
              if (ne[k] == 2'd1) e2[k] <= c;
              if (ne[k] != 2'd2) ne[k] <= ne[k] + 2'd1;
            end
            if (!pass[k] && pv[k]) begin                    // a late edge at c - 1
              if (nl[k] == 2'd0) l1[k] <= c - 5'd1;
              if (nl[k] == 2'd1) l2[k] <= c - 5'd1;
              if (nl[k] != 2'd2) nl[k] <= nl[k] + 2'd1;
            end
          end
          pv   <= pass;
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
        S_MEAS: begin  // the codes per UI and the smallest closure, one bit in 3 clocks
          if (ph == 2'd0) begin
            ne_i <= ne[idx]; nl_i <= nl[idx]; e1_i <= e1[idx]; e2_i <= e2[idx]; l1_i <= l1[idx]; l2_i <= l2[idx];
            ph   <= 2'd1;
          end else if (ph == 2'd1) begin
            pair_q <= pair; pair_ok_q <= pair_ok; clos_q <= clos; clos_ok_q <= clos_ok;
            ph     <= 2'd2;
          end else begin
            if (pair_ok_q && (!u_seen || pair_q > u)) begin
              u      <= pair_q;
              u_seen <= 1'b1;
            end
            if (clos_ok_q && (!g_seen || clos_q < g_min)) begin
              g_min  <= clos_q;
              g_seen <= 1'b1;
            end
            ph <= 2'd0;
            if (idx == KW'(NB - 1)) begin
              idx <= '0;
              st  <= S_PLACE;
            end else idx <= idx + 1'b1;
          end
        end
        S_PLACE: begin  // bit idx's code, in 4 clocks; it loads in the clock after the last
          case (ph)
            2'd0: begin
              ne_i <= ne[idx]; nl_i <= nl[idx]; e1_i <= e1[idx]; e2_i <= e2[idx]; l1_i <= l1[idx]; l2_i <= l2[idx];
              ph   <= 2'd1;
            end
            2'd1: begin
              w_q <= 9'(u_lo) - 9'(g_est);
              ph  <= 2'd2;
            end
            2'd2: begin
              h_q <= h;
              ph  <= 2'd3;
            end
            default: begin
              code        <= found[idx] ? centre : FAIL_CODE;
              load_q[idx] <= 1'b1;
              flag[idx]   <= !found[idx];
              ph          <= 2'd0;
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
