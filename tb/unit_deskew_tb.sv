// unit_deskew_tb: jiroa_deskew against tables of passing and dead codes with known answers (Icarus):
// the chosen codes, the flags, the codes per UI the loop measured, and the sweep's time.
// Each bit's checker is replaced by the tables: err_any[k] is 1 in every word clock while bit k's
// delay code (as the loop loads it) is not a passing code, and moved[k] is 1 while that code is
// alive (a dead code's data never moves, and it never passes). Prints `check NAME: PASS|FAIL`
// lines, then `unit_checks = N` and `unit_failures = N`.
// The expected codes are worked by hand from the rule in rtl/jiroa_deskew.sv's header (each case's
// comment); U_lo, U_hi and U in codes, centres in codes, halves rounded up.
`timescale 1ns / 1ps

module unit_deskew_tb;

  localparam int NB = 3;
  logic clk = 1'b0, rst_n = 1'b0, start = 1'b0;
  logic [NB-1:0] err_any, moved;
  logic [NB-1:0] load;
  logic busy, done;
  logic [4:0] code;
  logic [5:0] ui_codes;
  logic [NB-1:0] flag;

  localparam int LOOP = 8;      // the deskew's first wait (LOOP_WORDS), as jiroa_ctrl sets it (jiroa_pkg DSK_LOOP_WORDS)
  localparam int SETTLE = 1;

  jiroa_deskew #(.NB(NB), .LOOP_WORDS(LOOP)) dut (
    .clk(clk), .rst_n(rst_n), .start(start), .abort(1'b0), .clear(1'b0), .settle(8'(SETTLE)), .words(8'd3),
    .err_any(err_any), .moved(moved),
    .load(load), .code(code), .flag(flag), .ui_codes(ui_codes), .busy(busy), .done(done)
  );

  always #4 clk = ~clk;

  logic [31:0] pass_tab [NB];   // bit c: code c passes
  logic [31:0] dead_tab [NB];   // bit c: code c is dead
  logic [4:0]  dly [NB];
  always @(posedge clk) for (int k = 0; k < NB; k++) if (load[k]) dly[k] <= code;
  // the training pattern not yet through the loop: for stale_clks clocks from the clock that takes
  // the start, every checker errs whatever the code (the decisions from before the pattern)
  int stale_clks = 0, stale_cnt = 0;
  always @(posedge clk) if (start) stale_cnt <= stale_clks; else if (stale_cnt > 0) stale_cnt <= stale_cnt - 1;
  always_comb
    for (int k = 0; k < NB; k++) begin
      moved[k]   = !dead_tab[k][dly[k]];
      err_any[k] = stale_cnt > 0 || !pass_tab[k][dly[k]] || dead_tab[k][dly[k]];
    end

  int checks = 0, failures = 0;
  task automatic check(input bit ok, input string name, input string detail);
    checks++;
    if (!ok) failures++;
    $display("check %s: %s %s", name, ok ? "PASS" : "FAIL", detail);
  endtask

  function automatic logic [31:0] span(input int a, input int b);
    logic [31:0] m;
    m = '0;
    for (int c = a; c <= b; c++) m[c] = 1'b1;
    return m;
  endfunction

  task automatic sweep(input string name, input logic [31:0] t0, t1, t2, input logic [31:0] x0, x1, x2,
                       input int e0, e1, e2, input logic [NB-1:0] ef, input int eu);
    int n;
    pass_tab[0] = t0; pass_tab[1] = t1; pass_tab[2] = t2;
    dead_tab[0] = x0; dead_tab[1] = x1; dead_tab[2] = x2;
    @(posedge clk); #1 start = 1'b1;
    @(posedge clk); #1 start = 1'b0;
    n = 0;
    while (!done && n < 20000) begin @(posedge clk); n++; end
    check(done, {name, "_done"}, $sformatf("%0d clocks", n));
    @(posedge clk);
    check(dly[0] == 5'(e0), {name, "_bit0"}, $sformatf("code %0d, expected %0d", dly[0], e0));
    check(dly[1] == 5'(e1), {name, "_bit1"}, $sformatf("code %0d, expected %0d", dly[1], e1));
    check(dly[2] == 5'(e2), {name, "_bit2"}, $sformatf("code %0d, expected %0d", dly[2], e2));
    check(flag == ef, {name, "_flags"}, $sformatf("%b, expected %b", flag, ef));
    check(ui_codes == 6'(eu), {name, "_ui"}, $sformatf("%0d codes per UI, expected %0d", ui_codes, eu));
    // every bit at once: the first wait, 32 codes of (settle + 2 + words) clocks, then a scan of 33
    // clocks a bit and 3 to measure, two for U, a scan and 9 a bit to place, and the start clock
    check(n == LOOP + 32 * (SETTLE + 2 + 3) + NB * (33 + 3) + 2 + NB * (33 + 9) + 1, {name, "_time"},
          $sformatf("%0d clocks", n));
  endtask

  localparam logic [31:0] NONE = 32'h0, ALL = 32'hFFFF_FFFF;

  initial begin
    for (int k = 0; k < NB; k++) dly[k] = 5'd16;
    repeat (3) @(posedge clk);
    #1 rst_n = 1'b1;
    // A pair of early edges (bit 0: 2 and 27, U = 25, at least U_lo = 24: bit 0's run 2..20 (19)
    // and its failing run 21..26 (6), less one). Bit 0's whole run 2..20: 11. Bit 1's closure 13..15
    // (late edge 12, early 16): the eye before it, (12 + 16 - 25) / 2 = 1.5, lies in the range: 2
    // (the eye after it, 26.5, is the same eye one UI over). Bit 2 (20, 24): (44 - 25) / 2 = 9.5: 10
    sweep("pair", span(2, 20) | span(27, 31), span(0, 12) | span(16, 31), span(0, 20) | span(24, 31),
          NONE, NONE, NONE, 11, 2, 10, 3'b000, 25);
    // The same tables with the pattern late through the loop: every checker errs for the first
    // LOOP + SETTLE + 1 clocks from the start (the first wait and code 0's settle): nothing judged
    // falls in them, so the answers are pair's
    stale_clks = LOOP + SETTLE + 1;
    sweep("stale_inside", span(2, 20) | span(27, 31), span(0, 12) | span(16, 31), span(0, 20) | span(24, 31),
          NONE, NONE, NONE, 11, 2, 10, 3'b000, 25);
    // One clock more: code 0's first judged word is stale and fails on every bit. Bit 0 (code 0
    // failing already) keeps 11; bit 1's passing codes become 1..12 and 16..31, a whole run 1..12:
    // 6.5: 7 (a false early edge at 1); bit 2's 1..20: 10.5: 11; U stays 25 (bit 0's pair; bit 1's
    // false pair 1, 16 is 15, bit 2's 1, 24 is 23; U_lo 24). So the first wait is as long as said
    stale_clks = LOOP + SETTLE + 2;
    sweep("stale_beyond", span(2, 20) | span(27, 31), span(0, 12) | span(16, 31), span(0, 20) | span(24, 31),
          NONE, NONE, NONE, 11, 7, 11, 3'b000, 25);
    stale_clks = 0;
    // A pair of late edges (bit 0: 3 and 28, U = 25; U_lo = 22 + 3 - 1 = 24). Bit 0's whole run
    // 7..28: 17.5: 18. Bit 1 (10, 14): (24 - 25) / 2 = -0.5 lies below the range, so one UI over:
    // 24.5: 25. Bit 2 a whole run 10..20: 15
    sweep("late_pair", span(0, 3) | span(7, 28), span(0, 10) | span(14, 31), span(10, 20),
          NONE, NONE, NONE, 18, 25, 15, 3'b000, 25);
    // No pair: each bit one closure, its eye cut by both ends; U bounded: U_lo = 22 + 2 - 1 = 23
    // (bit 0), U_hi = 31 (every code alive), U = 27 (ui_codes 0: nothing measured). Bit 0 (21, 24):
    // (45 - 27) / 2 = 9; bit 1 (9, 13): (22 - 27) / 2 < 0, so (22 + 27) / 2 = 24.5: 25; bit 2
    // (14, 17): (31 - 27) / 2 = 2
    sweep("bounds", span(0, 21) | span(24, 31), span(0, 9) | span(13, 31), span(0, 14) | span(17, 31),
          NONE, NONE, NONE, 9, 25, 2, 3'b000, 0);
    // The bounds meet (U_lo = 30 + 2 - 1 = 31 = U_hi): U = 31, no closure seen, so G is each bit's
    // own failing run. Bit 0 a late edge alone (29; 30, 31 failing): 29.5 - (31 - 2) / 2 = 15;
    // bit 1 every code passing: the middle of the range, 15.5: 16; bit 2 an early edge alone (2):
    // 1.5 + 29 / 2 = 16
    sweep("lower_bound", span(0, 29), ALL, span(2, 31), NONE, NONE, NONE, 15, 16, 16, 3'b000, 0);
    // Dead codes at either end (0, 1 and 28..31 on every bit): the usable range is 2..27, a failing
    // run that touches a dead code is no closure, a passing run that does has no edge there. Bit 0
    // a late edge 17 (18..27 failing); bit 1 an early edge 6 (2..5 failing); bit 2 closure 6..8
    // (G = 3). U_lo = 16 + 10 - 1 = 25 (bit 0) = U_hi = 27 - 2, so U = 25. Bit 0: 17.5 - (25 - 3) / 2
    // = 6.5: 7; bit 1: 5.5 + 11 = 16.5: 17; bit 2 (5, 9): (14 - 25) / 2 lies below the range, so
    // (14 + 25) / 2 = 19.5: 20
    sweep("dead_end", span(2, 17), span(6, 27), span(2, 5) | span(9, 27),
          span(0, 1) | span(28, 31), span(0, 1) | span(28, 31), span(0, 1) | span(28, 31), 7, 17, 20, 3'b000, 0);
    // Dead codes inside the range (10..14), on bit 0 only: dead for every bit (bits 1 and 2 pass
    // there), and every run touching them is cut. U_lo = 10 + 2 - 1 = 11, U_hi = 31, U = 21, no
    // pair. Bit 0's closure 21..22 (20, 23): (43 - 21) / 2 = 11, a dead code: the nearer live code,
    // 9 (15 is 4 away); bit 1 (23, 26): (49 - 21) / 2 = 14: 15 (9 is 5 away); bit 2 every live code
    // passing: the middle of 0..31, 16
    sweep("dead_mid", span(0, 9) | span(15, 20) | span(23, 31), span(0, 23) | span(26, 31), ALL,
          span(10, 14), NONE, NONE, 9, 15, 16, 3'b000, 0);
    // No code passing (bit 0: flag, code 16), every code passing (bit 1: 16), every code dead (bit 2,
    // a line that never moves, which takes no part in the dead codes: flag, 16)
    sweep("none_every", NONE, ALL, NONE, NONE, NONE, ALL, 16, 16, 16, 3'b101, 0);
    // One passing code: bit 0 code 3 alone, a whole run: 3; bit 1 code 31 alone, an early edge with
    // W at its floor of one code: 31; bit 2 code 0 alone, a late edge: 0 (never the failing code
    // beside it)
    sweep("one_code", span(3, 3), span(31, 31), span(0, 0), NONE, NONE, NONE, 3, 31, 0, 3'b000, 0);
    $display("unit_checks = %0d", checks);
    $display("unit_failures = %0d", failures);
    $finish;
  end

endmodule
