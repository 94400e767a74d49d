// unit_offset_tb: jiroa_offset_cal against model slicers with known trip indices (Icarus).
// Slicer i decides 1 (the idle line above its trip point) while the signed index of its trim code
// is below t_i, and 0 from t_i up, read from the pins as docs/interfaces.md defines them
// (TRIM6 = 1: positive index; the 7-bit trim, jiroa_pkg TRIM_W). The successive-approximation search
// must end at s = t_i, the first index whose count is at most N/2, in 7 trials a slicer (its time is
// checked). The range flag is raised when the kept index is an end of the trim, the same rule at both
// ends: a t_i below -63 keeps -63 and a t_i above +63 keeps +63, each with the flag (beyond either
// end); a t_i of exactly -63 or exactly +63 keeps it with the flag; -62 and +62 keep theirs without. One index below its trip, bit 2's
// even slicer decides 1 in three words of four (15 of N = 20: more than N/2, so the search goes on)
// and its odd slicer 1 in two (10 of 20: at most N/2, so the search stops there). Prints `check`
// lines, then `unit_checks = N` and `unit_failures = N`.
`timescale 1ns / 1ps

module unit_offset_tb;

  localparam int NB = 3;
  localparam int NS = 2 * NB;
  localparam int TW = jiroa_pkg::TRIM_W;   // 7
  logic clk = 1'b0, rst_n = 1'b0, start = 1'b0;
  logic [NS-1:0] q, code_load, range_flag;
  logic [NB*TW-1:0] code;
  logic busy, done;

  jiroa_offset_cal #(.NB(NB)) dut (
    .clk(clk), .rst_n(rst_n), .start(start), .abort(1'b0), .clear(1'b0), .n_dec(8'd20), .settle(8'd2), .q(q),
    .code_load(code_load), .code(code), .range_flag(range_flag), .busy(busy), .done(done)
  );

  always #4 clk = ~clk;

  logic [TW-1:0] pins [NS];
  int trip [NS];
  always @(posedge clk) for (int i = 0; i < NS; i++) if (code_load[i]) pins[i] <= code[(i/2)*TW +: TW];

  function automatic int index_of(input logic [TW-1:0] c);
    return c[TW-1] ? int'(c[TW-2:0]) : -int'(c[TW-2:0]);
  endfunction

  logic [1:0] wc = 2'd0;
  always @(posedge clk) begin
    wc <= wc + 2'd1;
    for (int i = 0; i < NS; i++) begin
      int s;
      s = index_of(pins[i]);
      if (i == 4 && s == trip[i] - 1)      q[i] <= (wc != 2'd0);   // 3 of 4
      else if (i == 5 && s == trip[i] - 1) q[i] <= wc[0];          // 2 of 4
      else                                 q[i] <= (s < trip[i]);
    end
  end

  int checks = 0, failures = 0;
  task automatic check(input bit ok, input string name, input string detail);
    checks++;
    if (!ok) failures++;
    $display("check %s: %s %s", name, ok ? "PASS" : "FAIL", detail);
  endtask

  // the codes each slicer is given in a search (a new code at each load; the result's load is the
  // last and may repeat the last trial's code)
  int tried [NS];
  int tried_max;
  always @(posedge clk) for (int i = 0; i < NS; i++) if (code_load[i]) tried[i] <= tried[i] + 1;
  always_comb begin
    tried_max = 0;
    for (int i = 0; i < NS; i++) if (tried[i] - 1 > tried_max) tried_max = tried[i] - 1;
  end

  int e [NS];   // expected indices of the search below
  task automatic search(input string name, input logic [NS-1:0] ef);
    int n;
    for (int i = 0; i < NS; i++) tried[i] = 0;
    @(posedge clk); #1 start = 1'b1;
    @(posedge clk); #1 start = 1'b0;
    n = 0;
    while (!done && n < 20000) begin @(posedge clk); n++; end
    check(done, {name, "_done"}, $sformatf("%0d clocks", n));
    @(posedge clk);
    for (int i = 0; i < NS; i++)
      check(index_of(pins[i]) == e[i] && (e[i] != 0 || pins[i] == '0), $sformatf("%s_slicer%0d", name, i),
            $sformatf("index %0d (pins %b), expected %0d", index_of(pins[i]), pins[i], e[i]));
    check(range_flag == ef, {name, "_flags"}, $sformatf("%b, expected %b", range_flag, ef));
    // successive approximation: 7 trials a half of (settle + 1) + N + 1 clocks, a clock for the
    // results of each half, the start clock: 2 * (7 * (3 + 20 + 1) + 1) + 1
    check(n == 2 * (7 * (3 + 20 + 1) + 1) + 1, {name, "_time"}, $sformatf("%0d clocks", n));
    check(tried_max <= 7, {name, "_trials"}, $sformatf("at most %0d codes tried a slicer", tried_max));
  endtask

  initial begin
    for (int i = 0; i < NS; i++) pins[i] = '0;
    q = '0;
    repeat (3) @(posedge clk);
    #1 rst_n = 1'b1;
    // slicer order: bit0 even, bit0 odd, bit1 even, bit1 odd, bit2 even, bit2 odd
    trip = '{-4, 27, 0, 53, -53, 3};     e = '{-4, 27, 0, 53, -53, 2};
    search("inside", 6'b000000);
    trip = '{-64, -80, 64, 120, 1, -3};  e = '{-63, -63, 63, 63, 1, -4};
    search("beyond", 6'b001111);
    trip = '{-63, 63, -62, 62, 1, -3};   e = '{-63, 63, -62, 62, 1, -4};
    search("ends", 6'b000011);
    $display("unit_checks = %0d", checks);
    $display("unit_failures = %0d", failures);
    $finish;
  end

endmodule
