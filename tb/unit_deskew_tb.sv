// unit_deskew_tb: jiroa_deskew against tables of passing codes with known answers (Icarus): the
// chosen codes, the flags, the codes per UI the loop measured, and the sweep's time.
// Each bit's checker is replaced by the table: err_any[k] is 1 in every word clock while bit k's
// delay code (as the loop loads it) is not a passing code. Prints `check NAME: PASS|FAIL` lines,
// then `unit_checks = N` and `unit_failures = N`.
`timescale 1ns / 1ps

module unit_deskew_tb;

  localparam int NB = 3;
  logic clk = 1'b0, rst_n = 1'b0, start = 1'b0;
  logic [NB-1:0] err_any;
  logic [NB-1:0] load;
  logic busy, done;
  logic [4:0] code;
  logic [5:0] ui_codes;
  logic [NB-1:0] flag;

  jiroa_deskew #(.NB(NB)) dut (
    .clk(clk), .rst_n(rst_n), .start(start), .abort(1'b0), .clear(1'b0), .settle(8'd1), .words(8'd3), .err_any(err_any),
    .load(load), .code(code), .flag(flag), .ui_codes(ui_codes), .busy(busy), .done(done)
  );

  always #4 clk = ~clk;

  logic [31:0] pass_tab [NB];   // bit c: code c passes
  logic [4:0]  dly [NB];
  always @(posedge clk) for (int k = 0; k < NB; k++) if (load[k]) dly[k] <= code;
  always_comb for (int k = 0; k < NB; k++) err_any[k] = !pass_tab[k][dly[k]];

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

  task automatic sweep(input string name, input logic [31:0] t0, t1, t2,
                       input int e0, e1, e2, input logic [NB-1:0] ef, input int eu);
    int n;
    pass_tab[0] = t0; pass_tab[1] = t1; pass_tab[2] = t2;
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
    // every bit at once: 32 codes of (settle + 2 + words) clocks, then 3 clocks a bit to measure and
    // 4 to place, and the start clock
    check(n == 32 * (1 + 2 + 3) + 7 * NB + 1, {name, "_time"}, $sformatf("%0d clocks", n));
  endtask

  initial begin
    for (int k = 0; k < NB; k++) dly[k] = 5'd16;
    repeat (3) @(posedge clk);
    #1 rst_n = 1'b1;
    // The chosen code (rtl/jiroa_deskew.sv): the middle of the passing window, an eye cut by an end
    // of the range completed by the codes per UI (U) that the loop measures, halves rounded up.
    // U from two early edges of bit 0 (2 and 27: 25). Bit 0's window 2..20: (2 + 20 + 1) / 2 = 11;
    // bit 1 cut by both ends (late edge 12, early 16): (12 + 16 + 25 + 1) / 2 = 27; bit 2 (20, 24):
    // 20 + 24 + 25 is past 31, so the window before, (20 + 24 - 25 + 1) / 2 = 10
    sweep("pairs", span(2, 20) | span(27, 31), span(0, 12) | span(16, 31), span(0, 20) | span(24, 31),
          11, 27, 10, 3'b000, 25);
    // no pair (ui_codes 0): U_LO = 24 for an unseen late wall, U_HI = 27 for an unseen early one.
    // Bit 0 as at ff (21, 24): 21 + 24 + 24 is past 31, so the window before: (21 + 24 - 27 + 1) / 2
    // = 9; bit 1 no pass (flag, code 16); bit 2 every code: 16
    sweep("fallback", span(0, 21) | span(24, 31), 32'h0, 32'hFFFF_FFFF, 9, 16, 16, 3'b010, 0);
    // one edge: the eye's width 24 - G with G the smallest closure seen (bit 2: 6..8, 3 codes), so
    // 21: bit 0 late edge 17 (the rest fails): (2*17 + 1 - 21 + 1) / 2 = 7; bit 1 early edge 6:
    // (2*6 - 1 + 21 + 1) / 2 = 16; bit 2 cut by both ends (5, 9): (5 + 9 + 24 + 1) / 2 = 19
    sweep("one_edge", span(0, 17), span(6, 31), span(0, 5) | span(9, 31), 7, 16, 19, 3'b000, 0);
    // dead codes at the range's end (ss: 30, 31): bit 0's late edges 12 and 29 are 17 apart, less
    // than U_MIN (21), so no UI, and its window 16..29 gives 23; one code alone at 3; one code
    // alone at 31 (early edge 31): past 31, so 31
    sweep("dead", span(0, 12) | span(16, 29), span(3, 3), span(31, 31), 23, 3, 31, 3'b000, 0);
    // U from two late edges (3 and 28: 25): bit 0's window 7..28: 18; bit 1 (10, 14):
    // (10 + 14 + 25 + 1) / 2 = 25; bit 2 a window 10..20: 15
    sweep("late_pair", span(0, 3) | span(7, 28), span(0, 10) | span(14, 31), span(10, 20), 18, 25, 15,
          3'b000, 25);
    $display("unit_checks = %0d", checks);
    $display("unit_failures = %0d", failures);
    $finish;
  end

endmodule
