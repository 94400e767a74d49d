// unit_deskew_tb: jiroa_deskew against tables of passing codes with known answers (Icarus).
// Each bit's checker is replaced by the table: err_any[k] is 1 in every word clock while bit k's
// delay code (as the loop loads it) is not a passing code. Prints `check NAME: PASS|FAIL` lines,
// then `unit_checks = N` and `unit_failures = N`.
`timescale 1ns / 1ps

module unit_deskew_tb;

  localparam int NB = 3;
  logic clk = 1'b0, rst_n = 1'b0, start = 1'b0;
  logic [NB-1:0] err_any;
  logic load, busy, done;
  logic [3:0] lane;
  logic [4:0] code;
  logic [NB-1:0] flag;

  jiroa_deskew #(.NB(NB)) dut (
    .clk(clk), .rst_n(rst_n), .start(start), .abort(1'b0), .clear(1'b0), .settle(8'd1), .words(8'd3), .err_any(err_any),
    .load(load), .lane(lane), .code(code), .flag(flag), .busy(busy), .done(done)
  );

  always #4 clk = ~clk;

  logic [31:0] pass_tab [NB];   // bit c: code c passes
  logic [4:0]  dly [NB];
  always @(posedge clk) if (load) dly[lane] <= code;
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
                       input int e0, e1, e2, input logic [NB-1:0] ef);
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
    // bits one after another: 32 codes of (settle + 2 + words) clocks, plus 2, each bit
    check(n == NB * (32 * (1 + 2 + 3) + 2), {name, "_time"}, $sformatf("%0d clocks", n));
  endtask

  initial begin
    for (int k = 0; k < NB; k++) dly[k] = 5'd16;
    repeat (3) @(posedge clk);
    #1 rst_n = 1'b1;
    // The chosen code (rtl/jiroa_deskew.sv): 5/8 of the way through a run inside the range; 14 codes
    // after the early edge of a run cut by the range's end; 8 before the late edge of one cut by its
    // start (or 5/8 and 3/8 of the run where that is further).
    // a run 3..20 (3 + 10 = 13); two runs, the second longer (10..25: 10 + 9 = 19); a run from 0
    // (0..22, cut: 22 - 8 = 14)
    sweep("runs", span(3, 20), span(0, 4) | span(10, 25), span(0, 22), 13, 19, 14, 3'b000);
    // none (flag, code 16); a tie of two 5-code runs (the first: 2 + 2 = 4); one code alone at 31
    sweep("edges", 32'h0, span(2, 6) | span(20, 24), span(31, 31), 16, 4, 31, 3'b001);
    // every code (0 + 19 = 19); an even run 8..13 (8 + 3 = 11); a short run cut at 31 (26..31: 26 + 14
    // is past 31, so 31)
    sweep("ends", 32'hFFFF_FFFF, span(8, 13), span(26, 31) | span(1, 2), 19, 11, 31, 3'b000);
    // an eye cut by the range's end, as at tt (0..8 and 14..31: 14 + 14 = 28, not the run's middle 22);
    // cut by its start (0..20 and 26..31: 20 - 8 = 12); a long cut run (5..31: 5 + 16 = 21 > 5 + 14)
    sweep("cut", span(0, 8) | span(14, 31), span(0, 20) | span(26, 31), span(5, 31), 28, 12, 21, 3'b000);
    $display("unit_checks = %0d", checks);
    $display("unit_failures = %0d", failures);
    $finish;
  end

endmodule
