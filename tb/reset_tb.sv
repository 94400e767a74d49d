// reset_tb: the logic's four-state reset test (Icarus Verilog, iverilog -g2012).
// The logic starts from unknown state: for the first 4 word clocks rst_n is high, both clocks run
// and every input is known, so every register holds x (Icarus's initial value) and every output
// may be unknown (not sampled). Then reset is asserted at no clock edge. Every output bit of
// jiroa_ctrl must be 0 or 1 (no x, no z) at every byte clock (1 ns after each rising edge of
// clk_byte, so at every word clock too) from the first word clock in reset, through the release,
// a short bring-up, a second reset asserted in the middle of it (DESKEW, at no clock edge), a
// second bring-up to MISSION, a few word clocks of user data and a third reset in MISSION. Every
// register (0x00..0x7E) is read over APB after each release of reset and in MISSION, before
// anything is written to it, so that a register left unreset shows on prdata (EVENTS or IRQ_EN,
// which reach no other output while IRQ_EN is 0). After each release the registers must also read
// their reset values, and for 64 word clocks every trim pin must be 0, every delay pin DLY_RESET
// and STATUS 0: the second and third resets come when the loops, the codes and the flags are far
// from their reset values, so a register left out of reset that the bring-up has moved (a loop's
// state, a CODEk register) shows there even where its first x resolved itself.
// Each output vector is tested on its own, bit by bit (Icarus 13's $isunknown on a concatenation
// is wrong). The line is a loopback: each bit's tx_byte comes back as its rx_byte one byte clock
// later (unknown bits fed back as 0, so the inputs stay known); the slicers read 0, so the offset
// search ends at its first index. The set-up registers shorten the bring-up (below).
// Prints `reset_unknown_outputs = N` (the most unknown output bits at any one sample, summed over
// the outputs), `reset_output_bits = N` (bits tested at each sample), `reset_samples = N`,
// `reset_registers_read = N`, `reset_unknown_registers = N` (reads with an unknown bit),
// `reset_wrong_registers = N` (reads after a release not equal to the register's reset value),
// `reset_wrong_pins = N` (word clocks of the 64 after each release with a pin off its reset code
// or STATUS not 0) and `reset_bringup_trained = 0|1` (the second bring-up reached MISSION).
`timescale 1ps / 1ps

module reset_tb;

  import jiroa_pkg::*;

  logic clk_word = 1'b0, clk_byte = 1'b1, rst_n = 1'b1;   // not in reset at first: unknown state
  logic psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:0] paddr = 8'h00;
  logic [15:0] pwdata = 16'h0000;
  logic [127:0] rx_byte = '0;
  logic [31:0] slicer_q = '0;
  logic [255:0] tx_word = '0;

  wire [15:0] prdata;
  wire pready;
  wire [127:0] tx_byte;
  wire [111:0] trim_e, trim_o;   // 16 x TRIM_W (7)
  wire [79:0] dly;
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

  // loopback, one byte clock: an unknown transmitted bit comes back as 0 (the inputs stay known;
  // the unknown output is counted where it appears)
  integer i;
  always @(posedge clk_byte)
    for (i = 0; i < 128; i = i + 1) rx_byte[i] <= #500 (tx_byte[i] === 1'b1);

  integer worst = 0, nbits = 0, samples = 0, regs_read = 0, regs_unknown = 0;
  bit sampling = 1'b0;

  function integer unknown_bits(input [255:0] v, input integer width);
    integer j, n;
    begin
      n = 0;
      for (j = 0; j < width; j = j + 1)
        if (v[j] !== 1'b0 && v[j] !== 1'b1) n = n + 1;
      unknown_bits = n;
    end
  endfunction

  integer reported = 0;   // samples with unknown bits printed (the first few)
  task sample();
    integer n, t;
    begin
      n = 0;
      t = unknown_bits({240'b0, prdata}, 16);   n = n + t; if (t && reported < 20) $display("  t=%0t ps: prdata %0d unknown", $time, t);
      t = unknown_bits({255'b0, pready}, 1);    n = n + t; if (t && reported < 20) $display("  t=%0t ps: pready unknown", $time);
      t = unknown_bits({128'b0, tx_byte}, 128); n = n + t; if (t && reported < 20) $display("  t=%0t ps: tx_byte %0d unknown", $time, t);
      t = unknown_bits({144'b0, trim_e}, 112);  n = n + t; if (t && reported < 20) $display("  t=%0t ps: trim_e %0d unknown", $time, t);
      t = unknown_bits({144'b0, trim_o}, 112);  n = n + t; if (t && reported < 20) $display("  t=%0t ps: trim_o %0d unknown", $time, t);
      t = unknown_bits({176'b0, dly}, 80);      n = n + t; if (t && reported < 20) $display("  t=%0t ps: dly %0d unknown", $time, t);
      t = unknown_bits({255'b0, tx_idle}, 1);   n = n + t; if (t && reported < 20) $display("  t=%0t ps: tx_idle unknown", $time);
      t = unknown_bits({248'b0, status}, 8);    n = n + t; if (t && reported < 20) $display("  t=%0t ps: status %0d unknown", $time, t);
      t = unknown_bits({255'b0, irq}, 1);       n = n + t; if (t && reported < 20) $display("  t=%0t ps: irq unknown", $time);
      t = unknown_bits({255'b0, tx_ready}, 1);  n = n + t; if (t && reported < 20) $display("  t=%0t ps: tx_ready unknown", $time);
      t = unknown_bits(rx_word, 256);           n = n + t; if (t && reported < 20) $display("  t=%0t ps: rx_word %0d unknown", $time, t);
      t = unknown_bits({240'b0, rx_valid}, 16); n = n + t; if (t && reported < 20) $display("  t=%0t ps: rx_valid %0d unknown", $time, t);
      nbits = 16 + 1 + 128 + 112 * 2 + 80 + 1 + 8 + 1 + 1 + 256 + 16;
      samples = samples + 1;
      if (n) reported = reported + 1;
      if (n > worst) worst = n;
    end
  endtask

  always @(posedge clk_byte) if (sampling) begin
    #1000 sample();
  end

  // ---- APB3 master (the access of tb/jiroa_tb.sv)
  task automatic apb_write(input logic [7:0] a, input logic [15:0] d);
    @(posedge clk_word); #100;
    psel = 1'b1; penable = 1'b0; pwrite = 1'b1; paddr = a; pwdata = d;
    @(posedge clk_word); #100;
    penable = 1'b1;
    do @(posedge clk_word); while (!pready);   // one wait state (jiroa_regs)
    #100;
    psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
  endtask

  task automatic apb_read(input logic [7:0] a, output logic [15:0] d);
    @(posedge clk_word); #100;
    psel = 1'b1; penable = 1'b0; pwrite = 1'b0; paddr = a;
    @(posedge clk_word); #100;
    penable = 1'b1;
    do @(posedge clk_word); while (!pready);   // one wait state (jiroa_regs)
    d = prdata;
    #100;
    psel = 1'b0; penable = 1'b0;
  endtask

  // the reset value of the register at address a (rtl/README.md's map, the package's D_* values)
  function automatic logic [15:0] reset_value(input integer a);
    reset_value = reg_reset_value(a[7:0], 16);
  endfunction

  // every register, 0x00..0xFE, read before anything is written; after a release (at_reset) each
  // must read its reset value
  integer regs_wrong = 0;
  task automatic read_all(input [8*16-1:0] when, input bit at_reset);
    logic [15:0] v;
    integer a, bad, wrong;
    begin
      bad = 0;
      wrong = 0;
      for (a = 0; a < 256; a = a + 2) begin
        apb_read(a[7:0], v);
        regs_read = regs_read + 1;
        if (unknown_bits({240'b0, v}, 16) != 0) begin
          bad = bad + 1;
          $display("  %0s: register %02h reads %04h (unknown bits)", when, a[7:0], v);
        end else if (at_reset && v !== reset_value(a)) begin
          wrong = wrong + 1;
          if (wrong <= 4) $display("  %0s: register %02h reads %04h, reset value %04h", when, a[7:0], v, reset_value(a));
        end
      end
      regs_unknown = regs_unknown + bad;
      regs_wrong = regs_wrong + wrong;
    end
  endtask

  // the n word clocks after a release: every trim pin 0, every delay pin DLY_RESET, STATUS 0
  integer pins_wrong = 0;
  task automatic hold_check(input [8*16-1:0] when, input integer n);
    integer j, k, wrong;
    bit ok;
    begin
      wrong = 0;
      for (j = 0; j < n; j = j + 1) begin
        @(posedge clk_word); #100;
        ok = (status === 8'h00);
        for (k = 0; k < 16; k = k + 1)
          ok = ok && (trim_e[k*7 +: 7] === 7'd0) && (trim_o[k*7 +: 7] === 7'd0) && (dly[k*5 +: 5] === DLY_RESET);
        if (!ok) wrong = wrong + 1;
      end
      if (wrong) $display("  %0s: %0d of %0d word clocks with a pin off its reset code or STATUS not 0", when, wrong, n);
      pins_wrong = pins_wrong + wrong;
    end
  endtask

  // a short bring-up: one decision a trim code, one word a delay code, 8-word PRBS checks
  task automatic short_setup();
    apb_write(A_CAL_N, 16'd1);
    apb_write(A_CAL_SETTLE, 16'd0);
    apb_write(A_DSK_WORDS, 16'd1);
    apb_write(A_DSK_SETTLE, 16'd1);
    apb_write(A_PRBS_WORDS, 16'd8);
    apb_write(A_IRQ_EN, 16'h00FF);
  endtask

  task automatic wait_state(input logic [3:0] st, input integer limit, output bit got);
    integer n;
    begin
      got = 1'b0;
      for (n = 0; n < limit && !got; n = n + 1) begin
        @(posedge clk_word); #100;
        if (status[3:0] === st) got = 1'b1;
      end
    end
  endtask

  bit got, trained;
  integer w;
  initial begin
    // unknown state first: 4 word clocks out of reset, outputs not sampled; then reset at no clock
    // edge, sampling from the first word clock in reset
    repeat (4) @(posedge clk_word);
    #1500 rst_n = 1'b0;
    @(posedge clk_word);
    sampling = 1'b1;
    repeat (3) @(posedge clk_word);
    #1000 rst_n = 1'b1;
    hold_check("after reset", 64);
    read_all("after reset", 1'b1);
    short_setup();
    apb_write(A_CTRL, 16'(1) << C_START);
    // a second reset in the middle of the deskew sweep, at no clock edge
    wait_state(S_DESKEW, 2000, got);
    repeat (200) @(posedge clk_word);
    #1234 rst_n = 1'b0;
    repeat (3) @(posedge clk_word);
    #2345 rst_n = 1'b1;
    hold_check("second reset", 64);
    read_all("second reset", 1'b1);
    short_setup();
    apb_write(A_CTRL, 16'(1) << C_START);
    wait_state(S_MISSION, 8000, trained);
    read_all("in mission", 1'b0);
    // user data for a few word clocks
    for (w = 0; w < 32; w = w + 1) begin
      @(posedge clk_word); #100;
      tx_word = {16{w[3:0] ^ 4'h5, 12'hA5C}};
    end
    repeat (8) @(posedge clk_word);
    // a third reset in MISSION (trained codes on the pins, flags and counters set), at no clock edge
    #3456 rst_n = 1'b0;
    repeat (3) @(posedge clk_word);
    #1234 rst_n = 1'b1;
    hold_check("third reset", 64);
    read_all("third reset", 1'b1);
    sampling = 1'b0;
    #4000;
    $display("reset_samples = %0d", samples);
    $display("reset_registers_read = %0d", regs_read);
    $display("reset_unknown_registers = %0d", regs_unknown);
    $display("reset_wrong_registers = %0d", regs_wrong);
    $display("reset_wrong_pins = %0d", pins_wrong);
    $display("reset_bringup_trained = %0d", trained);
    $display("reset_output_bits = %0d", nbits);
    $display("reset_unknown_outputs = %0d", worst);
    $finish;
  end

endmodule
