// reset_tb: the logic's four-state reset test (Icarus Verilog, iverilog -g2012).
// Every output bit of jiroa_ctrl must be 0 or 1 (no x, no z) while reset is held and after it is
// released, with every input driven to a known value and both clocks running. Each output vector
// is tested on its own, bit by bit (Icarus 13's $isunknown on a concatenation is wrong), at four
// times: 3 word clocks into reset, 1 and 3 word clocks after the release, and after 40 more.
// Prints `reset_unknown_outputs = N` (the most unknown bits seen at any one of those times, summed
// over the outputs) and `reset_output_bits = N` (the bits tested each time).
`timescale 1ps / 1ps

module reset_tb;

  logic clk_word = 1'b0, clk_byte = 1'b1, rst_n = 1'b0;
  logic psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:0] paddr = 8'h00;
  logic [15:0] pwdata = 16'h0000;
  logic [127:0] rx_byte = '0;
  logic [31:0] slicer_q = '0;
  logic [255:0] tx_word = '0;

  wire [15:0] prdata;
  wire pready;
  wire [127:0] tx_byte;
  wire [79:0] trim_e, trim_o, dly;
  wire tx_idle, irq, tx_ready;
  wire [7:0] status;
  wire [255:0] rx_word;
  wire [15:0] rx_valid;

  jiroa_ctrl dut (
    .clk_word(clk_word), .clk_byte(clk_byte), .rst_n(rst_n),
    .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
    .prdata(prdata), .pready(pready),
    .tx_byte(tx_byte), .rx_byte(rx_byte), .slicer_q(slicer_q),
    .trim_e(trim_e), .trim_o(trim_o), .dly(dly), .tx_idle(tx_idle), .status(status), .irq(irq),
    .tx_word(tx_word), .tx_ready(tx_ready), .rx_word(rx_word), .rx_valid(rx_valid)
  );

  always #2000 clk_byte = ~clk_byte;
  always #4000 clk_word = ~clk_word;

  integer worst = 0, nbits = 0;

  function integer unknown_bits(input [255:0] v, input integer width);
    integer i, n;
    begin
      n = 0;
      for (i = 0; i < width; i = i + 1)
        if (v[i] !== 1'b0 && v[i] !== 1'b1) n = n + 1;
      unknown_bits = n;
    end
  endfunction

  task sample(input [8*24-1:0] when);
    integer n, t;
    begin
      n = 0;
      t = unknown_bits({240'b0, prdata}, 16);   if (t) $display("  %0s: prdata %0d unknown", when, t);   n = n + t;
      t = unknown_bits({255'b0, pready}, 1);    if (t) $display("  %0s: pready unknown", when);          n = n + t;
      t = unknown_bits({128'b0, tx_byte}, 128); if (t) $display("  %0s: tx_byte %0d unknown", when, t);  n = n + t;
      t = unknown_bits({176'b0, trim_e}, 80);   if (t) $display("  %0s: trim_e %0d unknown", when, t);   n = n + t;
      t = unknown_bits({176'b0, trim_o}, 80);   if (t) $display("  %0s: trim_o %0d unknown", when, t);   n = n + t;
      t = unknown_bits({176'b0, dly}, 80);      if (t) $display("  %0s: dly %0d unknown", when, t);      n = n + t;
      t = unknown_bits({255'b0, tx_idle}, 1);   if (t) $display("  %0s: tx_idle unknown", when);         n = n + t;
      t = unknown_bits({248'b0, status}, 8);    if (t) $display("  %0s: status %0d unknown", when, t);   n = n + t;
      t = unknown_bits({255'b0, irq}, 1);       if (t) $display("  %0s: irq unknown", when);             n = n + t;
      t = unknown_bits({255'b0, tx_ready}, 1);  if (t) $display("  %0s: tx_ready unknown", when);        n = n + t;
      t = unknown_bits(rx_word, 256);           if (t) $display("  %0s: rx_word %0d unknown", when, t);  n = n + t;
      t = unknown_bits({240'b0, rx_valid}, 16); if (t) $display("  %0s: rx_valid %0d unknown", when, t); n = n + t;
      nbits = 16 + 1 + 128 + 80 * 3 + 1 + 8 + 1 + 1 + 256 + 16;
      $display("reset_tb: %0s: %0d unknown output bits", when, n);
      if (n > worst) worst = n;
    end
  endtask

  initial begin
    repeat (3) @(posedge clk_word);
    #1000 sample("in reset");
    rst_n = 1'b1;
    @(posedge clk_word); #1000 sample("1 word after release");
    repeat (2) @(posedge clk_word); #1000 sample("3 words after release");
    repeat (40) @(posedge clk_word); #1000 sample("43 words after release");
    $display("reset_output_bits = %0d", nbits);
    $display("reset_unknown_outputs = %0d", worst);
    $finish;
  end

endmodule
