// unit_prbs_tb: jiroa_prbs against the definitions of its sequences and known error counts (Icarus).
// Generator: the received order is word bit 0 first. PRBS7 must keep x[n] = x[n-7] ^ x[n-6] and
// repeat every 127 bits from its first word on, with 64 ones in each period; PRBS31 must keep x[n] = x[n-31] ^ x[n-28] (and not the
// PRBS7 recurrence); bit 1's stream keeps the same recurrence and differs from bit 0's. Checker: fed
// bit 0's stream delayed by 5 bits (an arbitrary alignment), it locks, counts nothing while the line
// is clean, counts one flipped line bit as 1 or 2 errored words (PRBS7) or 2 or 3 (PRBS31), clears,
// and saturates at 0xFFFF; an all-zero line (frozen decisions) is an error in every word and never locks. Prints `check` lines, then `unit_checks = N` and `unit_failures = N`.
`timescale 1ns / 1ps

module unit_prbs_tb;

  localparam int NB = 2;
  logic clk = 1'b0, rst_n = 1'b0;
  logic sel31 = 1'b0, gen_load = 1'b0, gen_step = 1'b0;
  logic cnt_clr = 1'b0, cnt_en = 1'b0, lock_clr = 1'b0;
  logic [NB*16-1:0] gen_word;
  logic [NB*32-1:0] chk_win;
  logic [NB-1:0] err_any, lock;
  logic [NB*16-1:0] err_cnt;

  jiroa_prbs #(.NB(NB)) dut (
    .clk(clk), .rst_n(rst_n), .sel31(sel31), .gen_load(gen_load), .gen_step(gen_step),
    .gen_word(gen_word), .chk_win(chk_win), .err_any(err_any), .cnt_clr(cnt_clr), .cnt_en(cnt_en),
    .err_cnt(err_cnt), .lock_clr(lock_clr), .lock(lock)
  );

  always #4 clk = ~clk;

  // the line: bit 0's words (with a bit flipped on request, or all ones), 5 bits late
  logic [15:0] flip = '0;
  bit          ones = 1'b0, zeros = 1'b0;
  logic [47:0] sr = '0;
  always @(posedge clk) sr <= {(ones ? 16'hFFFF : zeros ? 16'h0000 : gen_word[15:0] ^ flip), sr[47:16]};
  assign chk_win = {32'b0, sr[11 +: 32]};

  int checks = 0, failures = 0;
  task automatic check(input bit ok, input string name, input string detail);
    checks++;
    if (!ok) failures++;
    $display("check %s: %s %s", name, ok ? "PASS" : "FAIL", detail);
  endtask

  localparam int W = 256;                // words collected
  logic s0 [W*16], s1 [W*16];

  task automatic collect(input bit p31);
    @(posedge clk); #1 sel31 = p31; gen_load = 1'b1; gen_step = 1'b0;
    @(posedge clk); #1 gen_load = 1'b0; gen_step = 1'b1;
    for (int w = 0; w < W; w++) begin
      for (int j = 0; j < 16; j++) begin
        s0[16*w+j] = gen_word[j];
        s1[16*w+j] = gen_word[16+j];
      end
      @(posedge clk); #1;
    end
  endtask

  task automatic recurrence(input string name, input int a, input int b, input bit lane1,
                            output int bad);
    bad = 0;
    for (int n = 31; n < W * 16; n++)
      if (lane1 ? (s1[n] != (s1[n-a] ^ s1[n-b])) : (s0[n] != (s0[n-a] ^ s0[n-b]))) bad++;
  endtask

  initial begin
    int bad, ones0, diff, e;
    repeat (3) @(posedge clk);
    #1 rst_n = 1'b1;

    // ---- PRBS7
    collect(1'b0);
    recurrence("p7", 7, 6, 1'b0, bad);
    check(bad == 0, "prbs7_recurrence_bit0", $sformatf("%0d bits break x[n] = x[n-7] ^ x[n-6]", bad));
    recurrence("p7", 7, 6, 1'b1, bad);
    check(bad == 0, "prbs7_recurrence_bit1", $sformatf("%0d bits break it", bad));
    bad = 0; ones0 = 0; diff = 0;
    for (int n = 0; n < W * 16 - 127; n++) if (s0[n] != s0[n+127]) bad++;
    for (int n = 100; n < 227; n++) ones0 += s0[n];
    for (int n = 0; n < W * 16; n++) diff += (s0[n] != s1[n]);
    check(bad == 0, "prbs7_period_127", $sformatf("%0d bits differ from 127 bits later", bad));
    bad = 0;
    for (int n = 0; n < W * 16 - 127; n++) if (s1[n] != s1[n+127]) bad++;
    check(bad == 0, "prbs7_period_127_bit1", $sformatf("%0d bits differ from 127 bits later", bad));
    check(ones0 == 64, "prbs7_ones_per_period", $sformatf("%0d ones in 127 bits (64 expected)", ones0));
    check(diff > W * 4, "prbs7_bits_differ", $sformatf("bits 0 and 1 differ in %0d of %0d", diff, W * 16));

    // ---- PRBS31
    collect(1'b1);
    recurrence("p31", 31, 28, 1'b0, bad);
    check(bad == 0, "prbs31_recurrence_bit0", $sformatf("%0d bits break x[n] = x[n-31] ^ x[n-28]", bad));
    recurrence("p31", 31, 28, 1'b1, bad);
    check(bad == 0, "prbs31_recurrence_bit1", $sformatf("%0d bits break it", bad));
    recurrence("p31", 7, 6, 1'b0, bad);
    check(bad > W * 4, "prbs31_not_prbs7", $sformatf("%0d bits break the PRBS7 recurrence", bad));
    ones0 = 0;
    for (int n = 0; n < W * 16; n++) ones0 += s0[n];
    check(ones0 > W * 16 * 45 / 100 && ones0 < W * 16 * 55 / 100, "prbs31_balance",
          $sformatf("%0d ones in %0d bits", ones0, W * 16));

    // ---- checker, on each pattern: lock, clean, one flipped bit, clear
    for (int p = 0; p < 2; p++) begin
      string nm;
      nm = p ? "prbs31" : "prbs7";
      #1 sel31 = p[0]; gen_load = 1'b1; lock_clr = 1'b1; cnt_clr = 1'b1;
      @(posedge clk); #1 gen_load = 1'b0; lock_clr = 1'b0; cnt_clr = 1'b0;
      repeat (16) @(posedge clk);
      #1 check(lock[0], {nm, "_lock"}, "locked within 16 words");
      cnt_en = 1'b1;
      repeat (200) @(posedge clk);
      #1 check(err_cnt[15:0] == 0, {nm, "_clean"}, $sformatf("%0d errored words in 200", err_cnt[15:0]));
      flip = 16'h0100;
      @(posedge clk); #1 flip = '0;
      repeat (8) @(posedge clk);
      #1 e = err_cnt[15:0];
      check(p ? (e == 2 || e == 3) : (e == 1 || e == 2), {nm, "_one_flip"},
            $sformatf("%0d errored words for one flipped bit", e));
      cnt_clr = 1'b1;
      @(posedge clk); #1 cnt_clr = 1'b0;
      check(err_cnt[15:0] == 0, {nm, "_clear"}, $sformatf("%0d", err_cnt[15:0]));
      cnt_en = 1'b0;
    end

    // ---- saturation: all ones breaks the PRBS7 recurrence in every word
    #1 sel31 = 1'b0;
    cnt_en = 1'b1;
    ones = 1'b1;
    repeat (65540) @(posedge clk);
    #1 check(err_cnt[15:0] == 16'hFFFF, "counter_saturates", $sformatf("%04h after 65540 errored words", err_cnt[15:0]));
    repeat (10) @(posedge clk);
    #1 check(err_cnt[15:0] == 16'hFFFF, "counter_stays", $sformatf("%04h", err_cnt[15:0]));
    // ---- frozen zero decisions: an all-zero line keeps both recurrences, but its zero run is longer
    // than either sequence's, so every word is an error and the checker never locks
    for (int p = 0; p < 2; p++) begin
      string nm;
      nm = p ? "prbs31" : "prbs7";
      #1 sel31 = p[0]; ones = 1'b0; zeros = 1'b1; lock_clr = 1'b1;
      @(posedge clk); #1 lock_clr = 1'b0;
      repeat (4) @(posedge clk);
      e = 0;
      repeat (20) begin
        @(posedge clk);
        #1 if (err_any[0]) e++;
      end
      check(e == 20 && !lock[0], {nm, "_zeros"}, $sformatf("%0d of 20 all-zero words errored, lock %0d", e, lock[0]));
      zeros = 1'b0;
    end

    $display("unit_checks = %0d", checks);
    $display("unit_failures = %0d", failures);
    $finish;
  end

endmodule
