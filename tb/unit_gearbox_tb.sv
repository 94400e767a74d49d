// unit_gearbox_tb: jiroa_gearbox in a loopback with known bit delays (Icarus).
// The bench serialises each bit's tx_byte (D0 first), delays the bit stream by a whole number of
// bits (bit 0: 5, bit 1: 12, bit 2: 0) and deserialises it into rx_byte, so the receiver's byte and
// word boundaries fall anywhere. Checks: the bytes leave as the low then the high byte of each word,
// in order; after the alignment on the marker (words 0xFFFF and 0x0000 in turn) every bit is
// aligned and its rx_word carries the words sent, in order; a stuck line (all ones, or a frozen
// 0x55 byte from a stopped receiver) never aligns while the others do; a written slip moves rx_word
// by that many bits (rx_word is registered: the word of the new slip shows one word clock after the
// write, from the window of the clock in which the slip changed); the loose search (align_loose, the sequencer's ALIVE) aligns a line whose bit
// after each edge is decided at random (a sampling point at the edge of the eye: a fixed-seed
// $urandom), within one bit of the clean slip, and still never aligns a stuck line.
// Prints `check` lines, then `unit_checks = N` and `unit_failures = N`.
`timescale 1ps / 1ps

module unit_gearbox_tb;

  localparam int NB = 3;
  logic clk_word = 1'b0, clk_byte = 1'b1, rst_n = 1'b0;
  logic [NB*16-1:0] tx_word;
  logic [NB*8-1:0]  tx_byte, rx_byte;
  logic [NB*32-1:0] rx_win;
  logic [NB*16-1:0] rx_word;
  logic [NB*4-1:0]  slip;
  logic [NB-1:0]    slip_we = '0, aligned;
  logic [15:0]      slip_wdata = '0;
  logic             align_start = 1'b0, align_en = 1'b0, align_loose = 1'b0;

  jiroa_gearbox #(.NB(NB)) dut (
    .clk_word(clk_word), .rst_w_n(rst_n), .clk_byte(clk_byte), .rst_b_n(rst_n),
    .tx_word(tx_word), .tx_byte(tx_byte), .rx_byte(rx_byte), .rx_win(rx_win), .rx_word(rx_word),
    .slip(slip), .slip_we(slip_we), .slip_wdata(slip_wdata), .align_start(align_start),
    .align_en(align_en), .align_loose(align_loose), .aligned(aligned)
  );

  always #2000 clk_byte = ~clk_byte;
  always #4000 clk_word = ~clk_word;

  // ---- the words sent: a counter per bit (distinct per bit), or the marker
  bit   marker = 1'b0;
  logic sq = 1'b0;
  logic [15:0] cnt = 16'd0;
  always @(posedge clk_word) begin
    cnt <= cnt + 16'd1;
    sq  <= ~sq;
  end
  always_comb
    for (int k = 0; k < NB; k++)
      tx_word[k*16 +: 16] = marker ? {16{sq}} : (cnt ^ 16'(k * 16'h1111));

  // ---- the line: bytes to bits, a delay of D[k] bits, bits to bytes; one stuck mode per bit
  int D [NB];
  int stuck [NB];    // 0 loopback, 1 all ones, 2 frozen 0x55, 3 the bit after each edge at random
  int unsigned seed = 32'd7;
  logic [63:0] bs [NB];
  logic [7:0] sent0 [0:255];   // bit 0's first bytes
  int nsent = 0;
  always @(posedge clk_byte) begin
    #1;
    if (nsent < 256) begin
      sent0[nsent] = tx_byte[7:0];
      nsent++;
    end
    for (int k = 0; k < NB; k++) begin
      bs[k] = {tx_byte[k*8 +: 8], bs[k][63:8]};
      case (stuck[k])
        1:       rx_byte[k*8 +: 8] = 8'hFF;
        2:       rx_byte[k*8 +: 8] = 8'h55;
        3:       for (int i = 0; i < 8; i++) begin
                   logic b, b0;
                   b  = bs[k][56 - D[k] + i];
                   b0 = bs[k][56 - D[k] + i - 1];
                   rx_byte[k*8 + i] = (b != b0) ? 1'($urandom(seed) & 1) : b;
                 end
        default: rx_byte[k*8 +: 8] = bs[k][56 - D[k] +: 8];
      endcase
    end
  end

  int checks = 0, failures = 0;
  task automatic check(input bit ok, input string name, input string detail);
    checks++;
    if (!ok) failures++;
    $display("check %s: %s %s", name, ok ? "PASS" : "FAIL", detail);
  endtask

  task automatic align(input int words);
    @(posedge clk_word); #100 marker = 1'b1;
    repeat (8) @(posedge clk_word);
    #100 align_start = 1'b1;
    @(posedge clk_word); #100 align_start = 1'b0; align_en = 1'b1;
    repeat (words) @(posedge clk_word);
    #100 align_en = 1'b0; marker = 1'b0;
  endtask

  // rx_word of bit k carries consecutive words of the counter (it is cnt ^ k*0x1111, some words late)
  task automatic follows(input int k, input int words, output int bad, output int lat);
    logic [15:0] w;
    bad = 0;
    lat = -1;
    repeat (4) @(posedge clk_word);   // the last marker words still on their way
    for (int n = 0; n < words; n++) begin
      @(posedge clk_word); #100;
      w = rx_word[k*16 +: 16] ^ 16'(k * 16'h1111);
      if (n == 0) lat = int'(cnt - w);
      else if (16'(cnt - w) != 16'(lat)) bad++;
    end
  endtask

  initial begin
    int bad, lat, p;
    D = '{5, 12, 0};
    stuck = '{0, 0, 0};
    for (int k = 0; k < NB; k++) bs[k] = '0;
    rx_byte = '0;
    repeat (3) @(posedge clk_word);
    #100 rst_n = 1'b1;

    // ---- transmit order: each word leaves as its low byte, then its high byte
    repeat (20) @(posedge clk_word);
    p = -1;
    for (int i = 0; i + 1 < nsent; i++)
      if (sent0[i] == 8'h05 && sent0[i+1] == 8'h00) p = i;
    bad = 0;
    if (p < 0) bad = 1;
    else for (int i = 0; i < 8; i++)
      if (sent0[p + 2*i] != 8'(5 + i) || sent0[p + 2*i + 1] != 8'h00) bad++;
    check(bad == 0, "tx_low_then_high", $sformatf("byte stream of words 5..12: %0d wrong", bad));

    // ---- alignment on the marker, then data
    align(40);
    check(aligned == 3'b111, "aligned_all", $sformatf("aligned %b slips %h", aligned, slip));
    for (int k = 0; k < NB; k++) begin
      follows(k, 50, bad, lat);
      check(bad == 0, $sformatf("rx_word_bit%0d", k), $sformatf("delay %0d bits: slip %0d, %0d words wrong, latency %0d words",
            D[k], slip[k*4 +: 4], bad, lat));
    end

    // ---- a stuck line never aligns; the others do
    stuck = '{0, 1, 2};
    D = '{9, 12, 0};
    align(200);
    check(aligned == 3'b001, "stuck_not_aligned", $sformatf("aligned %b (bit 1 all ones, bit 2 frozen 0x55)", aligned));
    follows(0, 20, bad, lat);
    check(bad == 0, "rx_word_bit0_after_move", $sformatf("delay 9: slip %0d, %0d wrong", slip[3:0], bad));

    // ---- a written slip: one bit more moves the word by one bit
    begin
      logic [3:0] s0;
      logic [15:0] a, b;
      logic [31:0] win1;
      s0 = slip[3:0];
      @(posedge clk_word); #100 a = rx_word[15:0];
      slip_wdata = {12'b0, s0 + 4'd1}; slip_we = 3'b001;
      @(posedge clk_word); #100 slip_we = '0;
      check(slip[3:0] == s0 + 4'd1, "slip_written", $sformatf("%0d", slip[3:0]));
      win1 = rx_win[31:0];           // the window of the first clock with the new slip
      @(posedge clk_word); #100 b = rx_word[15:0];
      check(b == win1[5'(s0 + 4'd1) +: 16], "slip_moves_word",
            $sformatf("%04h from window %08h", b, win1));
      check(a != b, "slip_changes_word", $sformatf("%04h then %04h", a, b));
    end
    // ---- the loose search: the bit after each marker edge at random on bits 0 and 1; bit 2 stuck
    begin
      logic [3:0] clean0, clean1;
      int d0, d1;
      stuck = '{0, 0, 0};
      D = '{5, 12, 0};
      align(40);
      clean0 = slip[3:0];
      clean1 = slip[7:4];
      stuck = '{3, 3, 1};
      align_loose = 1'b1;
      align(100);
      align_loose = 1'b0;
      d0 = int'(slip[3:0]) - int'(clean0);
      d1 = int'(slip[7:4]) - int'(clean1);
      check(aligned == 3'b011, "loose_aligns_edge_noise", $sformatf("aligned %b (bits 0, 1 random after each edge, bit 2 all ones)", aligned));
      check(d0 >= -1 && d0 <= 1 && d1 >= -1 && d1 <= 1, "loose_slip_within_one_bit",
            $sformatf("slips %0d, %0d against clean %0d, %0d", slip[3:0], slip[7:4], clean0, clean1));
      stuck = '{2, 1, 0};
      align_loose = 1'b1;
      align(200);
      align_loose = 1'b0;
      check(aligned == 3'b100, "loose_stuck_not_aligned", $sformatf("aligned %b (bit 0 frozen 0x55, bit 1 all ones)", aligned));
    end
    $display("unit_checks = %0d", checks);
    $display("unit_failures = %0d", failures);
    $finish;
  end

endmodule
