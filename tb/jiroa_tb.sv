// jiroa_tb: the logic's self-checking bench. jiroa_ctrl closes its loops around the C++ model of
// the 16-bit bus, linked by DPI-C (model/dpi/, docs/interfaces.md). Verilator --binary --timing.
//
//   jiroa_tb +params=FILE [+case=FILE] [+seed=N] [+mission_bits=N] [+prbs7_bits=N]
//            [+check=NAME] [+bit=K] [+report=FILE] [+trace=FILE]
//
// Every byte clock the bench hands the logic's 16 tx_byte and codes to the model, steps it one
// byte period (jm_step_byte) and drives rx_byte and slicer_q with the model's decisions.
// The bench resets the logic, starts the bring-up (CTRL.start), waits for trained or failed, then
// runs the mission test: PRBS7 for prbs7_bits, then PRBS31 for mission_bits per bit, each through
// the logic's own checkers (error counters cleared after the checkers lock). The checks of
// +check=NAME (tb/README.md) are printed as `check NAME: PASS|FAIL ...`; the report (tb/README.md)
// gets the codes, flags and figures, with `failures`. The bench stops with $fatal (a non-zero exit
// status, and no report) when it cannot run: no parameter file, the model will not open or fails.
// +trace=FILE writes the training trace: a line `word_clock bit trim_e trim_o dly state` each time
// a bit's pin codes change (bit -1: the sequencer's state changed), for docs/plots/training_trace.png.
`timescale 1ps / 1ps

module jiroa_tb;

  `include "jiroa_dpi.svh"
  import "DPI-C" function real tb_cpu_s();

  localparam int NB = 16;

  // ---- register map (rtl/README.md)
  localparam logic [7:0] R_CTRL = 8'h00, R_STATUS = 8'h02, R_EVENTS = 8'h04, R_IRQ_EN = 8'h06,
                         R_RANGE_E = 8'h08, R_RANGE_O = 8'h0A, R_DSK_FLAG = 8'h0C,
                         R_ALIVE = 8'h0E, R_ALIGNED = 8'h10, R_LOCKED = 8'h12,
                         R_PRBS_FAIL = 8'h14, R_INJECT = 8'h16, R_CAL_N = 8'h18,
                         R_CAL_SETTLE = 8'h1A, R_DSK_WORDS = 8'h1C, R_DSK_SETTLE = 8'h1E,
                         R_PRBS_WORDS = 8'h20, R_TO_ALIVE = 8'h22, R_TO_OFFSET = 8'h24,
                         R_TO_DESKEW = 8'h26, R_TO_ALIGN = 8'h28, R_TO_LOCK = 8'h2A,
                         R_TRAIN_WORDS = 8'h2C, R_ID = 8'h2E, R_SLIP = 8'h30, R_CODE = 8'h40,
                         R_ERR = 8'h60;
  localparam logic [15:0] C_START = 16'h0001, C_PRBS31 = 16'h0002, C_MIS_PRBS = 16'h0004,
                          C_SKIP_OFF = 16'h0008, C_SKIP_DSK = 16'h0010, C_CLR_ERR = 16'h0020;
  localparam int ST_MISSION = 9, ST_FAIL = 10;

  // ---- the logic
  logic clk_word = 1'b0, clk_byte = 1'b1, rst_n = 1'b0;
  logic psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:0] paddr = '0;
  logic [15:0] pwdata = '0;
  logic [15:0] prdata;
  logic pready;
  logic [NB*8-1:0] tx_byte, rx_byte = '0;
  logic [NB*2-1:0] slicer_q = '0;
  logic [NB*5-1:0] trim_e, trim_o, dly;
  logic tx_idle, irq, tx_ready;
  logic [7:0] status;
  logic [NB*16-1:0] tx_word = '0, rx_word;
  logic [NB-1:0] rx_valid;

  jiroa_ctrl dut (
    .clk_word, .clk_byte, .rst_n, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready,
    .tx_byte, .rx_byte, .slicer_q, .trim_e, .trim_o, .dly, .tx_idle, .status, .irq,
    .tx_word, .tx_ready, .rx_word, .rx_valid
  );

  // byte clock 250 MHz, word clock 125 MHz, rising edges together (at 4 ns, 12 ns, ...)
  always #2000 clk_byte = ~clk_byte;
  always #4000 clk_word = ~clk_word;

  // ---- the model, one byte period each byte clock
  bit   model_on = 1'b0;
  int   codes_prev [NB];
  longint word_clocks = 0;    // word clocks since reset was released

  int   trace_fd = 0;         // +trace=FILE: the codes' and the state's changes
  int   state_prev = -1;

  always @(posedge clk_byte) if (model_on) begin
    #1;   // after the logic's flops have taken this edge: tx_byte and the codes are this period's
    if (trace_fd != 0 && int'(status[3:0]) != state_prev) begin
      state_prev = int'(status[3:0]);
      $fdisplay(trace_fd, "%0d -1 0 0 0 %0d", word_clocks, state_prev);
    end
    for (int k = 0; k < NB; k++) begin
      int c;
      c = {17'b0, dly[k*5 +: 5], trim_o[k*5 +: 5], trim_e[k*5 +: 5]};
      if (c != codes_prev[k]) begin
        jm_set_codes(k, int'(trim_e[k*5 +: 5]), int'(trim_o[k*5 +: 5]), int'(dly[k*5 +: 5]));
        codes_prev[k] = c;
        if (trace_fd != 0)
          $fdisplay(trace_fd, "%0d %0d %0d %0d %0d %0d", word_clocks, k, int'(trim_e[k*5 +: 5]),
                    int'(trim_o[k*5 +: 5]), int'(dly[k*5 +: 5]), int'(status[3:0]));
      end
      jm_put_tx(k, int'(tx_byte[k*8 +: 8]));
    end
    jm_set_idle(int'(tx_idle));
    jm_step_byte();
    for (int k = 0; k < NB; k++) begin
      int r, q;
      r = jm_get_rx(k);
      q = jm_get_slicer_q(k);
      if (r < 0 || q < 0) $fatal(1, "bench: the model failed: %s", jm_error());
      rx_byte[k*8 +: 8] = r[7:0];
      slicer_q[k*2 +: 2] = q[1:0];
    end
  end

  always @(posedge clk_word) if (rst_n) word_clocks++;

  // ---- APB3 master
  task automatic apb_write(input logic [7:0] a, input logic [15:0] d);
    @(posedge clk_word); #100;
    psel = 1'b1; penable = 1'b0; pwrite = 1'b1; paddr = a; pwdata = d;
    @(posedge clk_word); #100;
    penable = 1'b1;
    do @(posedge clk_word); while (!pready);
    #100;
    psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
  endtask

  task automatic apb_read(input logic [7:0] a, output logic [15:0] d);
    @(posedge clk_word); #100;
    psel = 1'b1; penable = 1'b0; pwrite = 1'b0; paddr = a;
    @(posedge clk_word); #100;
    penable = 1'b1;
    do @(posedge clk_word); while (!pready);
    d = prdata;
    #100;
    psel = 1'b0; penable = 1'b0;
  endtask

  task automatic wait_words(input longint n);
    repeat (n) @(posedge clk_word);
  endtask

  // ---- checks
  int failures = 0, checks = 0;
  task automatic check(input bit ok, input string name, input string detail);
    checks++;
    if (!ok) failures++;
    $display("check %s: %s %s", name, ok ? "PASS" : "FAIL", detail);
  endtask

  function automatic int signed_trim(input logic [4:0] c);
    return c[4] ? int'(c[3:0]) : -int'(c[3:0]);
  endfunction

  function automatic int iabs(input int v);
    return v < 0 ? -v : v;
  endfunction

  // ---- run state
  string params_file, case_file, report_file, check_name, trace_file;
  int    seed = 1, target = -1;
  longint mission_bits = 64000, prbs7_bits = 16000;
  logic [15:0] st_reg, ev_reg, range_e, range_o, dsk_flag, alive, aligned, locked, prbs_fail;
  logic [15:0] train_words_reg;
  logic [15:0] code_reg [NB];
  longint trained_word_clocks = -1;
  longint err7 [NB], err31 [NB];
  longint err7_total = 0, err31_total = 0;
  longint mis_words = 0, p7_words = 0;
  bit    trained = 1'b0, failed = 1'b0, mission_ran = 1'b0;
  int    best_dly [NB], best_te [NB], best_to [NB];
  real   t0;

  task automatic read_state();
    apb_read(R_STATUS, st_reg);
    apb_read(R_EVENTS, ev_reg);
    apb_read(R_RANGE_E, range_e);
    apb_read(R_RANGE_O, range_o);
    apb_read(R_DSK_FLAG, dsk_flag);
    apb_read(R_ALIVE, alive);
    apb_read(R_ALIGNED, aligned);
    apb_read(R_LOCKED, locked);
    apb_read(R_PRBS_FAIL, prbs_fail);
    apb_read(R_TRAIN_WORDS, train_words_reg);
    for (int k = 0; k < NB; k++) apb_read(R_CODE + 8'(2 * k), code_reg[k]);
  endtask

  // bring-up from CTRL.start with the control bits `ctl`, up to `limit` word clocks
  task automatic bring_up(input logic [15:0] ctl, input longint limit);
    longint w0;
    apb_write(R_CTRL, ctl | C_START);
    w0 = 0;
    trained = 1'b0;
    failed  = 1'b0;
    while (w0 < limit) begin
      @(posedge clk_word);
      w0++;
      if (status[3:0] == 4'(ST_MISSION)) begin trained = 1'b1; break; end
      if (status[3:0] == 4'(ST_FAIL))    begin failed = 1'b1; break; end
    end
    trained_word_clocks = word_clocks;
    if (!trained && !failed) begin
      $display("bench: the logic neither trained nor failed in %0d word clocks (state %0d)",
               limit, status[3:0]);
    end
    read_state();
  endtask

  // PRBS through the logic's checkers in mission: lock, clear, count over `bits` per bit
  task automatic prbs_run(input bit p31, input longint bits, output longint words_run,
                          ref longint errs [NB]);
    logic [15:0] ctl, v;
    longint n;
    ctl = C_MIS_PRBS | (p31 ? C_PRBS31 : 16'h0);
    apb_write(R_CTRL, ctl);
    n = 0;
    do begin
      wait_words(8);
      n += 8;
      apb_read(R_LOCKED, v);
    end while ((v | ~(alive & ~dsk_flag)) != 16'hFFFF && n < 4096);
    apb_write(R_CTRL, ctl | C_CLR_ERR);
    words_run = (bits + 15) / 16;
    wait_words(words_run);
    apb_write(R_CTRL, 16'h0000 | C_PRBS31);   // hold the counts: back to user words (not counted)
    for (int k = 0; k < NB; k++) begin
      apb_read(R_ERR + 8'(2 * k), v);
      errs[k] = longint'(v);
    end
  endtask

  // ---- the cases' checks ------------------------------------------------------------------
  // bits expected to train: every bit except the target of a failing-bit case
  function automatic logic [15:0] good_mask();
    logic [15:0] m;
    m = 16'hFFFF;
    if (target >= 0) m[target] = 1'b0;
    return m;
  endfunction

  // with_dly: the delay code too must lie within one step of the model's best (not where dead codes
  // cut the eye: the logic sees only passing and failing codes, and a dead code fails like an eye edge)
  task automatic check_codes(input logic [15:0] m, input bit with_dly = 1'b1);
    for (int k = 0; k < NB; k++) if (m[k]) begin
      int d, te, to_;
      d  = int'(code_reg[k][14:10]);
      te = signed_trim(code_reg[k][4:0]);
      to_ = signed_trim(code_reg[k][9:5]);
      if (with_dly)
        check(best_dly[k] >= 0 && iabs(d - best_dly[k]) <= 1, $sformatf("bit%0d_dly", k),
              $sformatf("logic %0d, model best %0d", d, best_dly[k]));
      check(iabs(te - signed_trim(best_te[k][4:0])) <= 1, $sformatf("bit%0d_trim_e", k),
            $sformatf("logic index %0d, model best %0d", te, signed_trim(best_te[k][4:0])));
      check(iabs(to_ - signed_trim(best_to[k][4:0])) <= 1, $sformatf("bit%0d_trim_o", k),
            $sformatf("logic index %0d, model best %0d", to_, signed_trim(best_to[k][4:0])));
    end
  endtask

  task automatic check_prbs(input logic [15:0] m);
    longint e7, e31;
    e7 = 0; e31 = 0;
    for (int k = 0; k < NB; k++) if (m[k]) begin e7 += err7[k]; e31 += err31[k]; end
    check(mission_ran && e7 == 0, "prbs7_error_free",
          $sformatf("%0d errored words in %0d bits per bit of the trained bits", e7, p7_words * 16));
    check(mission_ran && e31 == 0, "prbs31_error_free",
          $sformatf("%0d errored words in %0d bits per bit of the trained bits", e31, mis_words * 16));
  endtask

  task automatic check_trained_except(input logic [15:0] m);
    check(trained, "trained", $sformatf("state %0d", st_reg[3:0]));
    check(((aligned & m) == m), "others_aligned", $sformatf("aligned %04h, expected %04h", aligned, m));
    check((prbs_fail & m) == 0, "others_prbs_check", $sformatf("prbs_fail %04h", prbs_fail));
  endtask

  // the register test: reset values, write and read back, write-1-to-clear, forced errors
  task automatic regs_test();
    logic [15:0] v, w;
    apb_read(R_ID, v);         check(v == 16'h4A52, "reg_id", $sformatf("%04h", v));
    apb_read(R_CAL_N, v);      check(v == 16'd64, "reg_cal_n_reset", $sformatf("%0d", v));
    apb_read(R_CAL_SETTLE, v); check(v == 16'd8, "reg_cal_settle_reset", $sformatf("%0d", v));
    apb_read(R_DSK_WORDS, v);  check(v == 16'd32, "reg_dsk_words_reset", $sformatf("%0d", v));
    apb_read(R_DSK_SETTLE, v); check(v == 16'd4, "reg_dsk_settle_reset", $sformatf("%0d", v));
    apb_read(R_PRBS_WORDS, v); check(v == 16'd256, "reg_prbs_words_reset", $sformatf("%0d", v));
    apb_read(R_TO_ALIVE, v);   check(v == 16'd256, "reg_to_alive_reset", $sformatf("%0d", v));
    apb_read(R_TO_OFFSET, v);  check(v == 16'd8192, "reg_to_offset_reset", $sformatf("%0d", v));
    apb_read(R_TO_DESKEW, v);  check(v == 16'd24576, "reg_to_deskew_reset", $sformatf("%0d", v));
    apb_read(R_TO_ALIGN, v);   check(v == 16'd256, "reg_to_align_reset", $sformatf("%0d", v));
    apb_read(R_TO_LOCK, v);    check(v == 16'd64, "reg_to_lock_reset", $sformatf("%0d", v));
    apb_read(R_STATUS, v);     check(v == 16'h0000, "reg_status_reset", $sformatf("%04h", v));
    apb_read(R_CODE + 8'd6, v); check(v == 16'h4000, "reg_code3_reset", $sformatf("%04h", v));
    // write, read back, and restore
    apb_write(R_TO_ALIGN, 16'hA5C3); apb_read(R_TO_ALIGN, v);
    check(v == 16'hA5C3, "reg_to_align_rw", $sformatf("%04h", v));
    apb_write(R_TO_ALIGN, 16'd256);
    apb_write(R_CAL_N, 16'h12FE); apb_read(R_CAL_N, v);
    check(v == 16'h00FE, "reg_cal_n_rw_8bit", $sformatf("%04h", v));
    apb_write(R_CAL_N, 16'd64);
    apb_write(R_CODE + 8'd22, 16'h7FFF); apb_read(R_CODE + 8'd22, v);
    check(v == 16'h7FFF, "reg_code11_rw", $sformatf("%04h", v));
    check(trim_e[11*5 +: 5] == 5'h1F && trim_o[11*5 +: 5] == 5'h1F && dly[11*5 +: 5] == 5'h1F,
          "reg_code11_pins", "the pins follow the written code");
    apb_read(R_CODE + 8'd20, v);
    check(v == 16'h4000, "reg_code10_untouched", $sformatf("%04h", v));
    apb_write(R_SLIP + 8'd2, 16'h9A5F); apb_read(R_SLIP + 8'd2, v);
    check(v == 16'h9A5F, "reg_slip_4_7_rw", $sformatf("%04h", v));
    apb_write(R_IRQ_EN, 16'h0080); apb_read(R_IRQ_EN, v);
    check(v == 16'h0080, "reg_irq_en_rw", $sformatf("%04h", v));
    apb_read(8'hF0, v); check(v == 16'h0000, "reg_unmapped_zero", $sformatf("%04h", v));
    // overrides: the model's best codes written, training with both loops skipped keeps them
    for (int k = 0; k < NB; k++)
      apb_write(R_CODE + 8'(2 * k), {1'b0, 5'(best_dly[k]), 5'(best_to[k]), 5'(best_te[k])});
    bring_up(C_SKIP_OFF | C_SKIP_DSK, 200000);
    check(trained, "override_trained", $sformatf("state %0d", st_reg[3:0]));
    begin
      bit same;
      same = 1'b1;
      for (int k = 0; k < NB; k++)
        same &= (code_reg[k] == {1'b0, 5'(best_dly[k]), 5'(best_to[k]), 5'(best_te[k])});
      check(same, "override_codes_kept", "CODE registers equal the written codes after training");
    end
    check(irq == 1'b1, "irq_on_trained", "IRQ_EN bit 7 and the trained event");
    apb_read(R_EVENTS, v);
    apb_write(R_EVENTS, 16'h0080); apb_read(R_EVENTS, w);
    check(v[7] == 1'b1 && w[7] == 1'b0, "events_w1c", $sformatf("%04h then %04h", v, w));
    wait_words(2);
    check(irq == 1'b0, "irq_cleared", "");
    // forced error: PRBS31 in mission, counters cleared, one word of bit 6 flipped
    apb_write(R_CTRL, C_MIS_PRBS | C_PRBS31);
    wait_words(64);
    apb_write(R_CTRL, C_MIS_PRBS | C_PRBS31 | C_CLR_ERR);
    wait_words(16);
    apb_write(R_INJECT, 16'h0040);
    wait_words(64);
    begin
      logic [15:0] e6, others;
      others = 0;
      apb_read(R_ERR + 8'd12, e6);
      for (int k = 0; k < NB; k++) if (k != 6) begin
        apb_read(R_ERR + 8'(2 * k), v);
        others |= v;
      end
      check(e6 >= 16'd2 && e6 <= 16'd3, "forced_error_counted",
            $sformatf("bit 6 counted %0d errored words (one flipped bit: 2 or 3 with PRBS31)", e6));
      check(others == 16'd0, "forced_error_alone", $sformatf("other bits OR of counts %04h", others));
    end
    // clear
    apb_write(R_CTRL, C_MIS_PRBS | C_PRBS31 | C_CLR_ERR);
    wait_words(2);
    apb_read(R_ERR + 8'd12, v);
    check(v == 16'd0, "clear_errors", $sformatf("%0d", v));
  endtask

  // ---- the run -------------------------------------------------------------------------------
  initial begin
    int fd, rc;
    t0 = tb_cpu_s();
    if (!$value$plusargs("params=%s", params_file)) $fatal(1, "bench: +params=FILE is required");
    if (!$value$plusargs("case=%s", case_file)) case_file = "";
    if (!$value$plusargs("report=%s", report_file)) report_file = "";
    if (!$value$plusargs("check=%s", check_name)) check_name = "none";
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("bit=%d", target));
    void'($value$plusargs("mission_bits=%d", mission_bits));
    void'($value$plusargs("prbs7_bits=%d", prbs7_bits));
    if ($value$plusargs("trace=%s", trace_file)) begin
      trace_fd = $fopen(trace_file, "w");
      if (trace_fd == 0) $fatal(1, "bench: cannot write %s", trace_file);
      $fdisplay(trace_fd, "# jiroa_tb training trace: word_clock bit trim_e trim_o dly state (bit -1: state change)");
    end

    rc = jm_open(params_file, case_file, seed);
    if (rc != 0) $fatal(1, "bench: jm_open failed: %s", jm_error());
    for (int k = 0; k < NB; k++) begin
      codes_prev[k] = -1;
      best_dly[k] = jm_best_dly(k);
      best_te[k]  = jm_best_trim(k, 0);
      best_to[k]  = jm_best_trim(k, 1);
    end
    $display("bench: params %s, case %s, seed %0d, check %s, bit %0d", params_file,
             case_file == "" ? "none" : case_file, seed, check_name, target);

    // reset
    model_on = 1'b1;
    repeat (10) @(posedge clk_word);
    #100 rst_n = 1'b1;
    repeat (4) @(posedge clk_word);

    if (check_name == "regs") begin
      regs_test();
    end else begin
      bring_up(16'h0000, 200000);
      if (trained) begin
        prbs_run(1'b0, prbs7_bits, p7_words, err7);
        prbs_run(1'b1, mission_bits, mis_words, err31);
        mission_ran = 1'b1;
        for (int k = 0; k < NB; k++) begin
          err7_total  += err7[k];
          err31_total += err31[k];
        end
      end
    end

    // ---- the case's checks
    case (check_name)
      "nominal", "dead_codes": begin   // dead_codes: tb/run_logic.py checks no code is dead
        check(trained, "trained", $sformatf("state %0d events %02h", st_reg[3:0], ev_reg[7:0]));
        check(ev_reg[5:0] == 0, "no_time_out", $sformatf("events %02h", ev_reg[7:0]));
        check(range_e == 0 && range_o == 0, "no_range_flag", $sformatf("%04h %04h", range_e, range_o));
        check(dsk_flag == 0, "no_deskew_flag", $sformatf("%04h", dsk_flag));
        check(alive == 16'hFFFF && aligned == 16'hFFFF, "all_alive_aligned",
              $sformatf("alive %04h aligned %04h", alive, aligned));
        check(prbs_fail == 0, "bringup_prbs_check", $sformatf("prbs_fail %04h", prbs_fail));
        check_codes(16'hFFFF, check_name == "nominal");
        check_prbs(16'hFFFF);
      end
      "range_e", "range_o": begin
        logic [15:0] m, fl;
        m  = good_mask();
        fl = (check_name == "range_e") ? range_e : range_o;
        check(target >= 0 && fl[target], "range_flag_raised",
              $sformatf("bit %0d: range_e %04h range_o %04h", target, range_e, range_o));
        check(((range_e | range_o) & m) == 0, "range_flag_alone",
              $sformatf("range_e %04h range_o %04h", range_e, range_o));
        check_trained_except(m);
        check_codes(m);
        check_prbs(m);
      end
      "line_dead": begin
        logic [15:0] m;
        m = good_mask();
        check(ev_reg[0], "alive_time_out_flag", $sformatf("events %02h", ev_reg[7:0]));
        check(target >= 0 && !alive[target] && (alive & m) == m, "alive_mask",
              $sformatf("alive %04h", alive));
        check(!rx_valid[target], "dead_bit_not_valid", $sformatf("rx_valid %04h", rx_valid));
        check((dsk_flag & m) == 0, "others_deskewed", $sformatf("dsk_flag %04h", dsk_flag));
        check_trained_except(m);
        check_codes(m);
        check_prbs(m);
      end
      "clock_dead": begin
        check(ev_reg[0], "alive_time_out_flag", $sformatf("events %02h", ev_reg[7:0]));
        check(failed && st_reg[3:0] == 4'(ST_FAIL), "halted_in_fail", $sformatf("state %0d", st_reg[3:0]));
        check(alive == 16'h0000, "no_bit_alive", $sformatf("alive %04h", alive));
        check(irq == 1'b0, "irq_masked", "IRQ_EN is 0");
      end
      "deskew": begin
        logic [15:0] m;
        m = good_mask();
        check(target >= 0 && dsk_flag[target], "deskew_flag_raised", $sformatf("dsk_flag %04h", dsk_flag));
        check((dsk_flag & m) == 0, "deskew_flag_alone", $sformatf("dsk_flag %04h", dsk_flag));
        check(target >= 0 && code_reg[target][14:10] == 5'd16, "flagged_bit_fail_code",
              $sformatf("dly %0d", code_reg[target][14:10]));
        check(!rx_valid[target], "flagged_bit_not_valid", $sformatf("rx_valid %04h", rx_valid));
        check_trained_except(m);
        check_codes(m);
        check_prbs(m);
      end
      "regs": ;
      default: ;
    endcase

    begin
      string e;
      e = jm_error();
      check(e == "", "model_no_error", e);
    end

    // ---- the report
    if (report_file != "") begin
      fd = $fopen(report_file, "w");
      if (fd == 0) $fatal(1, "bench: cannot write %s", report_file);
      $fdisplay(fd, "# jiroa_tb report: logic (rtl/) trained on the C++ model (model/) by DPI");
      $fdisplay(fd, "params = %s", params_file);
      $fdisplay(fd, "case = %s", case_file == "" ? "none" : case_file);
      $fdisplay(fd, "check = %s", check_name);
      $fdisplay(fd, "seed = %0d", seed);
      for (int k = 0; k < NB; k++) begin
        int fl;
        fl = (range_e[k] ? 1 : 0) | (range_o[k] ? 2 : 0) | (dsk_flag[k] ? 4 : 0) |
             (alive[k] ? 0 : 8) | (prbs_fail[k] ? 16 : 0);
        $fdisplay(fd, "bit%0d_trim_e = %0d", k, code_reg[k][4:0]);
        $fdisplay(fd, "bit%0d_trim_o = %0d", k, code_reg[k][9:5]);
        $fdisplay(fd, "bit%0d_dly = %0d", k, code_reg[k][14:10]);
        $fdisplay(fd, "bit%0d_flags = %0d", k, fl);
        $fdisplay(fd, "bit%0d_best_dly = %0d", k, best_dly[k]);
        $fdisplay(fd, "bit%0d_best_trim_e = %0d", k, best_te[k]);
        $fdisplay(fd, "bit%0d_best_trim_o = %0d", k, best_to[k]);
      end
      $fdisplay(fd, "trained = %0d", trained);
      $fdisplay(fd, "state = %0d", st_reg[3:0]);
      $fdisplay(fd, "events = %0d", ev_reg[7:0]);
      $fdisplay(fd, "trained_word_clocks = %0d", trained ? trained_word_clocks : -1);
      $fdisplay(fd, "train_words_logic = %0d", train_words_reg);
      $fdisplay(fd, "prbs7_bits_per_bit = %0d", p7_words * 16);
      $fdisplay(fd, "prbs7_errors_total = %0d", err7_total);
      $fdisplay(fd, "mission_bits_per_bit = %0d", mis_words * 16);
      $fdisplay(fd, "errors_total = %0d", err31_total);
      $fdisplay(fd, "checks = %0d", checks);
      $fdisplay(fd, "failures = %0d", failures);
      $fdisplay(fd, "cpu_s = %.2f", tb_cpu_s() - t0);
      $fclose(fd);
    end
    $display("bench: %0d checks, %0d failures, trained_word_clocks %0d, cpu %.1f s", checks,
             failures, trained ? trained_word_clocks : -1, tb_cpu_s() - t0);
    jm_close();
    if (trace_fd != 0) $fclose(trace_fd);
    $finish;
  end

endmodule
