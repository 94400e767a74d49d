// jiroa_tb: the logic's self-checking bench. jiroa_ctrl closes its loops around the C++ model of
// the 16-bit bus, linked by DPI-C (model/dpi/, docs/interfaces.md). Verilator --binary --timing.
//
//   jiroa_tb +params=FILE [+case=FILE] [+seed=N] [+mission_bits=N] [+prbs7_bits=N]
//            [+check=NAME] [+bit=K] [+report=FILE] [+trace=FILE]
//
// Every byte clock the bench hands the logic's 16 tx_byte and codes to the model, steps it one
// byte period (jm_step_byte) and drives rx_byte and slicer_q with the model's decisions.
// The bench resets the logic, starts the bring-up (CTRL.start), waits for trained or failed, then
// runs the mission tests: user words (tx_word, a pseudo-random word a bit and a clock) compared word
// for word with rx_word, then PRBS7 for prbs7_bits, then PRBS31 for mission_bits per bit, each
// through the logic's own checkers (error counters cleared after the checkers lock). The cases of
// the time-outs, the restart and the abort drive the bring-up through the registers (tb/README.md).
// Register addresses, states and failure codes come from rtl/jiroa_pkg.sv. The checks of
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

  import jiroa_pkg::*;

  // CTRL bits as masks (bit positions in jiroa_pkg)
  localparam logic [15:0] M_START = 16'(1) << C_START, M_PRBS31 = 16'(1) << C_PRBS31,
                          M_MIS_PRBS = 16'(1) << C_MIS_PRBS, M_SKIP_OFF = 16'(1) << C_SKIP_OFF,
                          M_SKIP_DSK = 16'(1) << C_SKIP_DSK, M_CLR_ERR = 16'(1) << C_CLR_ERR,
                          M_ABORT = 16'(1) << C_ABORT;
  localparam int USER_WORDS = 1024;   // user words compared in each mission test, per bit
  localparam int USER_LMAX = 16;      // latencies tried, word clocks

  // ---- the logic
  logic clk_word = 1'b0, clk_byte = 1'b1, rst_n = 1'b0;
  logic psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:0] paddr = '0;
  logic [15:0] pwdata = '0;
  logic [15:0] prdata;
  logic pready;
  logic [NB*8-1:0] tx_byte, rx_byte = '0;
  logic [NB*2-1:0] slicer_q = '0;
  logic [NB*TRIM_W-1:0] trim_e, trim_o;
  logic [NB*5-1:0] dly;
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
      c = {13'b0, dly[k*5 +: 5], trim_o[k*TRIM_W +: TRIM_W], trim_e[k*TRIM_W +: TRIM_W]};
      if (c != codes_prev[k]) begin
        jm_set_codes(k, int'(trim_e[k*TRIM_W +: TRIM_W]), int'(trim_o[k*TRIM_W +: TRIM_W]), int'(dly[k*5 +: 5]));
        codes_prev[k] = c;
        if (trace_fd != 0)
          $fdisplay(trace_fd, "%0d %0d %0d %0d %0d %0d", word_clocks, k, int'(trim_e[k*TRIM_W +: TRIM_W]),
                    int'(trim_o[k*TRIM_W +: TRIM_W]), int'(dly[k*5 +: 5]), int'(status[3:0]));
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

  // the signed index of a pin code (docs/interfaces.md): the top bit the sign, the rest the magnitude
  localparam int TRIM_M = (1 << (TRIM_W - 1)) - 1;   // the largest magnitude, 63
  function automatic int signed_trim(input logic [TRIM_W-1:0] c);
    return c[TRIM_W-1] ? int'(c[TRIM_W-2:0]) : -int'(c[TRIM_W-2:0]);
  endfunction

  function automatic int iabs(input int v);
    return v < 0 ? -v : v;
  endfunction

  // ---- run state
  string params_file, case_file, report_file, check_name, trace_file;
  int    seed = 1, target = -1;
  int    start_delay = 0;   // +start_delay=N: reset released N word clocks later (the whole bring-up
                            // then meets other draws of the model's noise: delaying only CTRL.start
                            // moves OFFSET by an even number of word clocks, since ALIVE ends on the
                            // marker's two-word period, counted from the release)
  int    reset_words = 0;   // +reset_words=N: the reset state checked for N word clocks first
  longint mission_bits = 64000, prbs7_bits = 16000;
  logic [15:0] st_reg, ev_reg, range_e, range_o, dsk_flag, alive, aligned, locked, prbs_fail;
  logic [15:0] train_words_reg, fail_code_reg, part_reg;
  logic [15:0] code_reg [NB];   // CODEk: {trim_o, trim_e}
  logic [15:0] dly_reg [NB];    // DLYk: dly
  longint trained_word_clocks = -1;
  longint err7 [NB], err31 [NB];
  longint err7_total = 0, err31_total = 0;
  longint mis_words = 0, p7_words = 0;
  longint user_words = 0, user_err [NB], user_errors_total = 0;
  int     user_lat [NB];
  logic [15:0] valid_seen = '0;   // rx_valid at the start of the mission tests
  bit    trained = 1'b0, failed = 1'b0, mission_ran = 1'b0;
  int    best_dly [NB], best_te [NB], best_to [NB];
  real   t0;

  task automatic read_state();
    apb_read(A_STATUS, st_reg);
    apb_read(A_EVENTS, ev_reg);
    apb_read(A_RANGE_E, range_e);
    apb_read(A_RANGE_O, range_o);
    apb_read(A_DSK_FLAG, dsk_flag);
    apb_read(A_ALIVE, alive);
    apb_read(A_ALIGNED, aligned);
    apb_read(A_LOCKED, locked);
    apb_read(A_PRBS_FAIL, prbs_fail);
    apb_read(A_TRAIN_WORDS, train_words_reg);
    apb_read(A_FAIL_CODE, fail_code_reg);
    apb_read(A_PART, part_reg);
    for (int k = 0; k < NB; k++) apb_read(A_CODE + 8'(2 * k), code_reg[k]);
    for (int k = 0; k < NB; k++) apb_read(A_DLY + 8'(2 * k), dly_reg[k]);
  endtask

  // bring-up from CTRL.start with the control bits `ctl`, up to `limit` word clocks
  task automatic bring_up(input logic [15:0] ctl, input longint limit);
    longint w0;
    apb_write(A_CTRL, ctl | M_START);
    w0 = 0;
    trained = 1'b0;
    failed  = 1'b0;
    while (w0 < limit) begin
      @(posedge clk_word);
      w0++;
      if (status[3:0] == S_MISSION) begin trained = 1'b1; break; end
      if (status[3:0] == S_FAIL)    begin failed = 1'b1; break; end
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
    ctl = M_MIS_PRBS | (p31 ? M_PRBS31 : 16'h0);
    apb_write(A_CTRL, ctl);
    n = 0;
    do begin
      wait_words(8);
      n += 8;
      apb_read(A_LOCKED, v);
    end while ((v | ~part_reg) != 16'hFFFF && n < 4096);
    apb_write(A_CTRL, ctl | M_CLR_ERR);
    words_run = (bits + 15) / 16;
    wait_words(words_run);
    apb_write(A_CTRL, 16'h0000 | M_PRBS31);   // hold the counts: back to user words (not counted)
    for (int k = 0; k < NB; k++) begin
      apb_read(A_ERR + 8'(2 * k), v);
      errs[k] = longint'(v);
    end
  endtask

  // user data in mission: a pseudo-random word a bit and a word clock on tx_word (never all 0),
  // rx_word recorded; for each bit the latency (1..USER_LMAX word clocks) with the fewest unequal
  // words is taken and its unequal words counted: a wrong slip, a bit crossed with another or a
  // word boundary off by a bit leaves every word unequal at every latency
  function automatic logic [15:0] user_word(input int k, input int i);
    logic [31:0] x;
    x = 32'(i) * 32'd1103515245 + 32'(k) * 32'd2654435761 + 32'h1234ACE1;
    x = x ^ (x >> 13);
    x = x * 32'd2246822519;
    return x[23:8] ^ x[31:16];
  endfunction

  logic [15:0] user_tx [NB][USER_WORDS + USER_LMAX];
  logic [15:0] user_rx [NB][USER_WORDS + USER_LMAX];

  task automatic user_run();
    int n;
    n = USER_WORDS + USER_LMAX;
    apb_write(A_CTRL, 16'h0000);   // mission with the user's words
    wait_words(4);
    for (int i = 0; i < n; i++) begin
      @(posedge clk_word); #100;
      for (int k = 0; k < NB; k++) begin
        user_rx[k][i] = rx_word[k*16 +: 16];
        user_tx[k][i] = user_word(k, i);
        tx_word[k*16 +: 16] = user_tx[k][i];
      end
    end
    @(posedge clk_word); #100;
    tx_word = '0;
    user_words = USER_WORDS;
    for (int k = 0; k < NB; k++) begin
      longint best;
      best = -1;
      user_lat[k] = -1;
      for (int l = 1; l <= USER_LMAX; l++) begin
        longint e;
        e = 0;
        for (int i = USER_LMAX; i < n; i++) if (user_rx[k][i] != user_tx[k][i - l]) e++;
        if (best < 0 || e < best) begin best = e; user_lat[k] = l; end
      end
      user_err[k] = best;
    end
  endtask

  task automatic check_user(input logic [15:0] m);
    longint e;
    int lmin, lmax;
    e = 0; lmin = 1000; lmax = -1;
    for (int k = 0; k < NB; k++) if (m[k]) begin
      e += user_err[k];
      if (user_lat[k] < lmin) lmin = user_lat[k];
      if (user_lat[k] > lmax) lmax = user_lat[k];
    end
    check(mission_ran && user_words > 0 && e == 0, "user_words_equal",
          $sformatf("%0d unequal words in %0d words per bit of the trained bits (latency %0d..%0d word clocks)",
                    e, user_words, lmin, lmax));
  endtask

  // pins of every code, to see that no loop moves one
  function automatic logic [NB*(2*TRIM_W+5)-1:0] pin_codes();
    return {trim_e, trim_o, dly};
  endfunction

  // the mission tests after a bring-up that trained: user words, then PRBS7 and PRBS31
  task automatic mission_tests();
    valid_seen = rx_valid;
    user_run();
    prbs_run(1'b0, prbs7_bits, p7_words, err7);
    prbs_run(1'b1, mission_bits, mis_words, err31);
    mission_ran = 1'b1;
    err7_total = 0;
    err31_total = 0;
    user_errors_total = 0;
    for (int k = 0; k < NB; k++) begin
      err7_total  += err7[k];
      err31_total += err31[k];
      if (part_reg[k]) user_errors_total += user_err[k];
    end
  endtask

  // wait until the sequencer is in state `st` (at most `limit` word clocks); 1 if it got there
  task automatic wait_state(input logic [3:0] st, input longint limit, output bit got);
    longint n;
    n = 0;
    got = 1'b0;
    while (n < limit) begin
      @(posedge clk_word); #100;
      n++;
      if (status[3:0] == st) begin got = 1'b1; break; end
    end
  endtask

  // a start, watched until MISSION or FAIL: the offset search must begin with its first trial
  // (index 0, code 0) on every even slicer and the sweep from code 0 of bit 0 (a loop that did not take its start would not
  // load them)
  bit saw_cal_begin, saw_dsk_begin;
  // a bring-up to MISSION or FAIL (at most 200,000 word clocks), noting whether each loop began
  task automatic watch_bringup();
    longint n;
    trained = 1'b0;
    failed = 1'b0;
    saw_cal_begin = 1'b0;
    saw_dsk_begin = 1'b0;
    n = 0;
    while (n < 200000) begin
      @(posedge clk_word); #100;
      n++;
      if (status[3:0] == S_OFFSET) begin
        bit all;
        all = 1'b1;
        for (int k = 0; k < NB; k++) all &= (trim_e[k*TRIM_W +: TRIM_W] == '0);
        if (all) saw_cal_begin = 1'b1;
      end
      if (status[3:0] == S_DESKEW && dly[4:0] == 5'd0) saw_dsk_begin = 1'b1;
      if (status[3:0] == S_MISSION) begin trained = 1'b1; break; end
      if (status[3:0] == S_FAIL)    begin failed = 1'b1; break; end
    end
    trained_word_clocks = word_clocks;
    read_state();
  endtask

  task automatic start_watched(input logic [15:0] ctl);
    apb_write(A_CTRL, ctl | M_START);
    watch_bringup();
  endtask

  // a time-out case: the register `a` set to `v` (late: written once CHECK7 is reached, for
  // LOCK31), the bring-up must end in FAIL with event `evb` alone of the time-outs and FAIL_CODE
  // {fst, fcode}, every loop stopped (no pin code moves in the first 4096 word clocks of FAIL;
  // rx_valid, tx_ready and tx_idle low); then the time-out back to `dflt` and a new start must train as the nominal
  // case does, both loops beginning again
  task automatic timeout_case(input logic [7:0] a, input logic [15:0] v, input logic [15:0] dflt,
                              input int evb, input logic [3:0] fst, input logic [3:0] fcode,
                              input bit late, input string name);
    logic [NB*(2*TRIM_W+5)-1:0] pins;
    bit got, moved, out_low;
    if (!late) apb_write(a, v);
    apb_write(A_CTRL, M_START);
    if (late) begin
      wait_state(S_CHECK7, 200000, got);
      check(got, {name, "_reached_check7"}, "");
      apb_write(a, v);
    end
    wait_state(S_FAIL, 200000, got);
    // from the first clock of FAIL: no pin code may move (the loops stopped), the outputs idle
    pins = pin_codes();
    moved = 1'b0;
    out_low = 1'b1;
    for (int i = 0; i < 4096; i++) begin
      @(posedge clk_word); #100;
      if (pin_codes() != pins) moved = 1'b1;
      if (rx_valid != 0 || tx_ready || tx_idle) out_low = 1'b0;
    end
    read_state();
    check(got && st_reg[3:0] == S_FAIL, {name, "_failed"}, $sformatf("state %0d", st_reg[3:0]));
    check(ev_reg[evb] && (ev_reg[5:0] & ~(8'(1) << evb)) == 0, {name, "_event"},
          $sformatf("events %02h, expected bit %0d alone of the time-outs", ev_reg[7:0], evb));
    check(fail_code_reg == {8'h00, fst, fcode}, {name, "_fail_code"},
          $sformatf("FAIL_CODE %02h, expected %02h", fail_code_reg, {fst, fcode}));
    check(!moved, {name, "_loops_stopped"}, "no trim or delay pin moved in 4096 word clocks of FAIL");
    check(out_low, {name, "_outputs_idle"}, "rx_valid, tx_ready and tx_idle low in FAIL");
    apb_write(A_EVENTS, 16'h00FF);
    apb_write(a, dflt);
    start_watched(16'h0000);
    check(saw_cal_begin && saw_dsk_begin, {name, "_loops_restarted"},
          $sformatf("offset search from index 0: %0d, sweep from code 0: %0d", saw_cal_begin, saw_dsk_begin));
  endtask

  // ---- an abort case: a start, then CTRL.abort `after` word clocks into state `st` (OFFSET: the
  // offset search running; DESKEW: the delay sweep running). IDLE at the next clock; for
  // ABORT_HOLD word clocks no trim or delay pin moves (every loop stopped), the state stays IDLE,
  // zeros are sent (after 4 word clocks: the gearbox's pipeline), tx_idle, tx_ready and rx_valid
  // low; no time-out event; then a new start: both loops begin again (first trial and code 0), and
  // the checks of `nominal` on that bring-up.
  localparam int ABORT_HOLD = 2000;
  task automatic abort_case(input logic [3:0] st, input int after, input string name);
    logic [NB*(2*TRIM_W+5)-1:0] pins;
    bit got, in_state, moved, held;
    apb_write(A_CTRL, M_START);
    wait_state(st, 200000, got);
    wait_words(after);
    in_state = got && (status[3:0] == st);
    apb_write(A_CTRL, M_ABORT);
    @(posedge clk_word); #100;
    check(in_state && status[3:0] == S_IDLE && !status[7], {name, "_to_idle"},
          $sformatf("in state %0d when aborted: %0d; then state %0d", st, in_state, status[3:0]));
    pins = pin_codes();
    moved = 1'b0;
    held = 1'b1;
    for (int i = 0; i < ABORT_HOLD; i++) begin
      @(posedge clk_word); #100;
      if (pin_codes() != pins) moved = 1'b1;
      if (status[3:0] != S_IDLE || tx_idle || tx_ready || rx_valid != 0 || (i >= 4 && tx_byte != '0))
        held = 1'b0;
    end
    read_state();
    check(!moved, {name, "_loops_stopped"},
          $sformatf("no trim or delay pin moved in %0d word clocks of IDLE", ABORT_HOLD));
    check(held, {name, "_idle_held"}, "IDLE, zeros sent, tx_idle, tx_ready and rx_valid low");
    check(ev_reg[5:0] == 0, {name, "_no_time_out"}, $sformatf("events %02h", ev_reg[7:0]));
    apb_write(A_EVENTS, 16'h00FF);
    start_watched(16'h0000);
    check(saw_cal_begin && saw_dsk_begin, {name, "_loops_restarted"},
          $sformatf("offset search from index 0: %0d, sweep from code 0: %0d", saw_cal_begin, saw_dsk_begin));
  endtask

  // ---- the reset state (+reset_words=N), from the release of reset and before any write: for N
  // word clocks (longer than a loop's longest wait between two code loads, so that a loop left
  // running from a random state loads one: DSK_SETTLE + DSK_WORDS + 2 = 70 and CAL_SETTLE + CAL_N + 2
  // = 74 with the defaults, an 8-bit count at most 255 more) every trim pin at 0 and every delay pin
  // at DLY_RESET, no pin moving, STATUS 0 (IDLE),
  // zeros sent, tx_idle, tx_ready, rx_valid and irq low; then every register of the map reads its
  // reset value (rtl/README.md, the package's D_* values). Run with Verilator's random initial state
  // (+verilator+rand+reset+2 +verilator+seed+S on a bench built with --x-assign unique
  // --x-initial unique), a register left out of reset shows here or in the bring-up after.
  task automatic reset_state_check(input int n);
    logic [15:0] v;
    bit pins_ok, idle_ok;
    int bad;
    string first_bad;
    pins_ok = 1'b1;
    idle_ok = 1'b1;
    for (int i = 0; i < n; i++) begin
      @(posedge clk_word); #100;
      for (int k = 0; k < NB; k++)
        if (trim_e[k*TRIM_W +: TRIM_W] != '0 || trim_o[k*TRIM_W +: TRIM_W] != '0 || dly[k*5 +: 5] != DLY_RESET) pins_ok = 1'b0;
      if (status != 8'h00 || tx_idle || tx_ready || rx_valid != 0 || irq || tx_byte != '0) idle_ok = 1'b0;
    end
    check(pins_ok, "reset_pins", $sformatf("every trim pin 0 and delay pin %0d for %0d word clocks", DLY_RESET, n));
    check(idle_ok, "reset_idle", "STATUS 0, zeros sent, tx_idle, tx_ready, rx_valid and irq low");
    bad = 0;
    first_bad = "";
    for (int a = 0; a < 256; a += 2) begin
      logic [15:0] want;
      want = reg_reset_value(8'(a), NB);
      apb_read(8'(a), v);
      if (v != want) begin
        bad++;
        if (first_bad == "") first_bad = $sformatf("register %02h reads %04h, reset value %04h", a, v, want);
      end
    end
    check(bad == 0, "reset_registers", $sformatf("%0d of 64 registers not at their reset value %s", bad, first_bad));
  endtask

  // ---- the restart case (logic_restart.case: bit RESTART_RANGE_BIT's even slicer out of range,
  // bit +bit's delay cell stuck at its eye's crossing)
  localparam int RESTART_RANGE_BIT = 5;
  bit valid_ever = 1'b0, mission_ever = 1'b0;   // since the release of reset
  always @(posedge clk_word) if (rst_n) begin
    if (rx_valid != 0) valid_ever = 1'b1;
    if (status[3:0] == S_MISSION) mission_ever = 1'b1;
  end

  task automatic restart_case();
    logic [15:0] v, fl_e, fl_o, fl_d, fc;
    logic [NB*(2*TRIM_W+5)-1:0] pins;
    bit got, moved;
    longint n;
    // 1. a whole bring-up: one range flag and one deskew flag
    bring_up(16'h0000, 200000);
    check(trained && range_e == 16'(1) << RESTART_RANGE_BIT && dsk_flag == 16'(1) << target,
          "first_bringup_flags", $sformatf("trained %0d range_e %04h dsk_flag %04h", trained, range_e, dsk_flag));
    // 2. a start with both loops skipped: the last bring-up's flags are cleared though no loop runs
    apb_write(A_CTRL, M_SKIP_OFF | M_SKIP_DSK | M_START);
    wait_state(S_ALIGN, 4096, got);
    apb_read(A_RANGE_E, fl_e);
    apb_read(A_RANGE_O, fl_o);
    apb_read(A_DSK_FLAG, fl_d);
    apb_read(A_FAIL_CODE, fc);
    check(got && fl_e == 0 && fl_o == 0 && fl_d == 0 && fc == 0, "flags_cleared_with_skips",
          $sformatf("in ALIGN %0d: RANGE_E %04h RANGE_O %04h DSK_FLAG %04h FAIL_CODE %02h", got, fl_e, fl_o, fl_d, fc));
    // 3. abort: IDLE at once, zeros sent, nothing moves
    apb_write(A_CTRL, M_ABORT);
    @(posedge clk_word); #100;
    check(status[3:0] == S_IDLE && !status[7], "abort_to_idle", $sformatf("state %0d", status[3:0]));
    pins = pin_codes();
    moved = 1'b0;
    for (int i = 0; i < 256; i++) begin
      @(posedge clk_word); #100;
      if (pin_codes() != pins || status[3:0] != S_IDLE || (i >= 4 && tx_byte != '0)) moved = 1'b1;
    end
    check(!moved, "abort_holds_idle", "256 word clocks in IDLE, zeros sent (after 4), no pin code moved");
    // 4. a start, then another one in the middle of the deskew sweep: it is taken, the sweep
    // stops at once, and the new bring-up runs whole
    apb_write(A_CTRL, M_START);
    wait_state(S_DESKEW, 200000, got);
    wait_words(600);                 // the sweep of every bit at code 15 (about 1,250 in all)
    apb_write(A_CTRL, M_START);
    @(posedge clk_word); #100;
    check(got && status[3:0] == S_ALIVE, "start_taken_while_busy",
          $sformatf("in DESKEW %0d, then state %0d", got, status[3:0]));
    pins = pin_codes();
    moved = 1'b0;
    n = 0;
    while (status[3:0] != S_OFFSET && n < 4096) begin
      @(posedge clk_word); #100;
      n++;
      if (pin_codes() != pins) moved = 1'b1;
    end
    check(!moved && n < 4096, "sweep_stopped_on_restart", "no pin code moved in ALIVE after the new start");
    apb_write(A_EVENTS, 16'h00FF);
    // the rest of that bring-up, watched
    watch_bringup();
    check(saw_cal_begin && saw_dsk_begin, "loops_restarted",
          $sformatf("offset search from index 0: %0d, sweep from code 0: %0d", saw_cal_begin, saw_dsk_begin));
  endtask

  // ---- the cases' checks ------------------------------------------------------------------
  // bits expected to train: every bit except the target of a failing-bit case
  function automatic logic [15:0] good_mask();
    logic [15:0] m;
    m = 16'hFFFF;
    if (target >= 0) m[target] = 1'b0;
    return m;
  endfunction

  // the parameter file's delay table (dly_delay_s, 32 values, -1 at a dead code) and UI
  real dly_t [32];
  real ui_s = 0.0;
  bit  have_tab = 1'b0;
  task automatic read_delay_table();
    int fd, n, i, j;
    string line, key, rest, tok;
    fd = $fopen(params_file, "r");
    if (fd == 0) $fatal(1, "bench: cannot read %s", params_file);
    n = 0;
    while ($fgets(line, fd) > 0) begin
      i = 0;
      while (i < line.len() && line[i] != "=" && line[i] != "#") i++;
      if (i >= line.len() || line[i] != "=") continue;
      key = line.substr(0, i - 1);
      j = key.len() - 1;
      while (j >= 0 && (key[j] == " " || key[j] == "\t")) j--;
      key = (j >= 0) ? key.substr(0, j) : "";
      rest = line.substr(i + 1, line.len() - 1);
      for (j = 0; j < rest.len(); j++) if (rest[j] == "#" || rest[j] == "\n") break;
      rest = (j > 0) ? rest.substr(0, j - 1) : "";
      if (key == "ui_s") ui_s = rest.atoreal();
      if (key == "dly_delay_s") begin
        i = 0;
        n = 0;
        while (i < rest.len() && n < 32) begin
          while (i < rest.len() && (rest[i] == " " || rest[i] == "\t")) i++;
          j = i;
          while (j < rest.len() && rest[j] != " " && rest[j] != "\t") j++;
          if (j > i) begin
            tok = rest.substr(i, j - 1);
            dly_t[n] = tok.atoreal();
            n++;
          end
          i = j;
        end
      end
    end
    $fclose(fd);
    have_tab = (n == 32) && ui_s > 0.0;
    if (!have_tab) $fatal(1, "bench: %s: no ui_s or no 32 values of dly_delay_s", params_file);
  endtask

  // the logic's delay code d samples as the model's best code b does, or one UI from it (the slip
  // takes up a whole UI: the neighbouring bit at the same place in its eye), within one code step
  function automatic bit same_instant(input int d, input int b, output real off_ps);
    real e, step;
    int kui;
    off_ps = 1.0e9;
    if (b < 0 || dly_t[d] < 0.0 || dly_t[b] < 0.0) return 1'b0;
    e = dly_t[d] - dly_t[b];
    kui = int'(e / ui_s);   // to the nearest whole UI (a real cast rounds)
    e = e - real'(kui) * ui_s;
    off_ps = e * 1.0e12;
    // one code step: the larger of the steps on either side of d (a dead neighbour has none)
    step = 0.0;
    if (d < 31 && dly_t[d + 1] >= 0.0 && dly_t[d + 1] - dly_t[d] > step) step = dly_t[d + 1] - dly_t[d];
    if (d > 0 && dly_t[d - 1] >= 0.0 && dly_t[d] - dly_t[d - 1] > step) step = dly_t[d] - dly_t[d - 1];
    return (e <= step * 1.001) && (e >= -step * 1.001);
  endfunction

  // with_dly: the delay code too must sample within one code step of the model's best code (or
  // one UI from it); not where dead codes cut the eye: the logic sees only passing and failing
  // codes, and a dead code fails like an eye edge
  task automatic check_codes(input logic [15:0] m, input bit with_dly = 1'b1);
    for (int k = 0; k < NB; k++) if (m[k]) begin
      int d, te, to_;
      real off;
      bit same;
      d  = int'(dly_reg[k][4:0]);
      te = signed_trim(code_reg[k][TRIM_W-1:0]);
      to_ = signed_trim(code_reg[k][2*TRIM_W-1:TRIM_W]);
      same = same_instant(d, best_dly[k], off);
      if (with_dly)
        check(same, $sformatf("bit%0d_dly", k),
              $sformatf("logic %0d, model best %0d: %.1f ps from it (modulo one UI)", d, best_dly[k], off));
      check_trim(k, 0, code_reg[k][TRIM_W-1:0], best_te[k], $sformatf("bit%0d_trim_e", k));
      check_trim(k, 1, code_reg[k][2*TRIM_W-1:TRIM_W], best_to[k], $sformatf("bit%0d_trim_o", k));
    end
  endtask

  // The trained trim code of one slicer against the model slicer, within the offset search's own
  // resolution. The search (rtl/jiroa_offset_cal.sv) is successive approximation over TRIM_W bits
  // for the first signed index s whose count of ones over N = CAL_N decisions is at most N/2,
  // against the model slicer's trim table (slc_trim_v): its ideal result is the first index whose
  // trip point lies at or above the idle front-end output, so the residual r(s) = trip(s) - idle
  // is >= 0 and r(s-1) < 0: one index of the table, the code just above the crossing (not the
  // nearest code, which jm_best_trim gives: the two differ by one code about half the time). Each
  // trial judges a count of N decisions under the model's noise, so a trial whose residual lies
  // within the count's resolution d of the crossing may go either way: d =
  // jm_trim_resolution_v(N, 4), the residual at which the count is 4 of its sigma (sqrt(N)/2) from
  // N/2 (3.50 mV with tests/cases/model_params_tt.txt's noise, 5.09 mV rms at the slicer, N 64;
  // the sensitivity, 1 mV, with no noise). The check: r(s) >= -d and r(s-1) <= +d, both from
  // jm_trim_residual_v; at the ends the search keeps its end code for a slicer at or beyond it, the
  // same rule both ways: at s = -M only r(-M) >= -d, at s = +M only r(M-1) <= +d (M = 63). The model's best
  // code is printed beside it.
  localparam real TRIM_Z = 4.0;
  function automatic logic [TRIM_W-1:0] trim_code_of(input int s);
    return (s > 0) ? {1'b1, (TRIM_W-1)'(s)} : {1'b0, (TRIM_W-1)'(-s)};
  endfunction

  task automatic check_trim(input int k, input int sl, input logic [TRIM_W-1:0] code, input int best,
                            input string name);
    int s;
    real d, r_at, r_below;
    bit ok;
    string below, at_end;
    s = signed_trim(code);
    d = jm_trim_resolution_v(int'(D_CAL_N), TRIM_Z);
    r_at = jm_trim_residual_v(k, sl, int'(code));
    r_below = (s > -TRIM_M) ? jm_trim_residual_v(k, sl, int'(trim_code_of(s - 1))) : 0.0;
    ok = (s == TRIM_M || r_at >= -d) && (s == -TRIM_M || r_below <= d) && (r_at == r_at) && (r_below == r_below)
         && (d == d);
    below = "none";
    if (s > -TRIM_M) below = $sformatf("%.2f mV", r_below * 1e3);
    at_end = "";
    if (s == TRIM_M || s == -TRIM_M) at_end = " (an end code)";
    check(ok, name, $sformatf("logic index %0d: residual %.2f mV there, %s one index below, within +-%.2f mV%s (model best %0d)",
                              s, r_at * 1e3, below, d * 1e3, at_end, signed_trim(best[TRIM_W-1:0])));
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
    check(trained && valid_seen == m && part_reg == m, "rx_valid_mask",
          $sformatf("rx_valid %04h, PART %04h, expected %04h", valid_seen, part_reg, m));
    check(fail_code_reg == 0, "no_fail_code", $sformatf("FAIL_CODE %02h", fail_code_reg));
    check(((aligned & m) == m), "others_aligned", $sformatf("aligned %04h, expected %04h", aligned, m));
    check((prbs_fail & m) == 0, "others_prbs_check", $sformatf("prbs_fail %04h", prbs_fail));
  endtask

  // the register test: reset values, write and read back, write-1-to-clear, forced errors
  task automatic regs_test();
    logic [15:0] v, w;
    // the reset values: the package's, and the figures the register map gives (rtl/README.md)
    apb_read(A_ID, v);         check(v == ID_VALUE && v == 16'h4A52, "reg_id", $sformatf("%04h", v));
    apb_read(A_CAL_N, v);      check(v == 16'(D_CAL_N) && v == 16'd64, "reg_cal_n_reset", $sformatf("%0d", v));
    apb_read(A_CAL_SETTLE, v); check(v == 16'(D_CAL_SETTLE) && v == 16'd8, "reg_cal_settle_reset", $sformatf("%0d", v));
    apb_read(A_DSK_WORDS, v);  check(v == 16'(D_DSK_WORDS) && v == 16'd64, "reg_dsk_words_reset", $sformatf("%0d", v));
    apb_read(A_DSK_SETTLE, v); check(v == 16'(D_DSK_SETTLE) && v == 16'd4, "reg_dsk_settle_reset", $sformatf("%0d", v));
    apb_read(A_PRBS_WORDS, v); check(v == D_PRBS_WORDS && v == 16'd256, "reg_prbs_words_reset", $sformatf("%0d", v));
    apb_read(A_TO_ALIVE, v);   check(v == D_TO_ALIVE && v == 16'd256, "reg_to_alive_reset", $sformatf("%0d", v));
    apb_read(A_TO_OFFSET, v);  check(v == D_TO_OFFSET && v == 16'd8192, "reg_to_offset_reset", $sformatf("%0d", v));
    apb_read(A_TO_DESKEW, v);  check(v == D_TO_DESKEW && v == 16'd24576, "reg_to_deskew_reset", $sformatf("%0d", v));
    apb_read(A_TO_ALIGN, v);   check(v == D_TO_ALIGN && v == 16'd256, "reg_to_align_reset", $sformatf("%0d", v));
    apb_read(A_TO_LOCK, v);    check(v == D_TO_LOCK && v == 16'd64, "reg_to_lock_reset", $sformatf("%0d", v));
    apb_read(A_STATUS, v);     check(v == 16'h0000, "reg_status_reset", $sformatf("%04h", v));
    apb_read(A_CTRL, v);       check(v == 16'h0000, "reg_ctrl_reset", $sformatf("%04h", v));
    apb_read(A_EVENTS, v);     check(v == 16'h0000, "reg_events_reset", $sformatf("%04h", v));
    apb_read(A_IRQ_EN, v);     check(v == 16'h0000, "reg_irq_en_reset", $sformatf("%04h", v));
    apb_read(A_FAIL_CODE, v);  check(v == 16'h0000, "reg_fail_code_reset", $sformatf("%04h", v));
    apb_read(A_PART, v);       check(v == 16'h0000, "reg_part_reset", $sformatf("%04h", v));
    apb_read(A_CODE + 8'd6, v); check(v == 16'h0000, "reg_code3_reset", $sformatf("%04h", v));
    apb_read(A_DLY + 8'd6, v); check(v == 16'h0010 && v[4:0] == DLY_RESET, "reg_dly3_reset", $sformatf("%04h", v));
    // write, read back, and restore
    apb_write(A_TO_ALIGN, 16'hA5C3); apb_read(A_TO_ALIGN, v);
    check(v == 16'hA5C3, "reg_to_align_rw", $sformatf("%04h", v));
    apb_write(A_TO_ALIGN, 16'd256);
    apb_write(A_CAL_N, 16'h12FE); apb_read(A_CAL_N, v);
    check(v == 16'h00FE, "reg_cal_n_rw_8bit", $sformatf("%04h", v));
    apb_write(A_CAL_N, 16'd64);
    apb_write(A_CODE + 8'd22, 16'hFFFF); apb_read(A_CODE + 8'd22, v);
    check(v == 16'h3FFF, "reg_code11_rw", $sformatf("%04h", v));
    apb_write(A_DLY + 8'd22, 16'hFFFF); apb_read(A_DLY + 8'd22, w);
    check(w == 16'h001F, "reg_dly11_rw", $sformatf("%04h", w));
    check(trim_e[11*TRIM_W +: TRIM_W] == 7'h7F && trim_o[11*TRIM_W +: TRIM_W] == 7'h7F && dly[11*5 +: 5] == 5'h1F,
          "reg_code11_pins", "the pins follow the written codes");
    apb_read(A_CODE + 8'd20, v); apb_read(A_DLY + 8'd20, w);
    check(v == 16'h0000 && w == 16'(DLY_RESET), "reg_code10_untouched", $sformatf("%04h %04h", v, w));
    apb_write(A_SLIP + 8'd2, 16'h9A5F); apb_read(A_SLIP + 8'd2, v);
    check(v == 16'h9A5F, "reg_slip_4_7_rw", $sformatf("%04h", v));
    apb_write(A_IRQ_EN, 16'h0080); apb_read(A_IRQ_EN, v);
    check(v == 16'h0080, "reg_irq_en_rw", $sformatf("%04h", v));
    apb_read(8'hF0, v); check(v == 16'h0000, "reg_unmapped_zero", $sformatf("%04h", v));
    // overrides: the model's best codes written, training with both loops skipped keeps them
    for (int k = 0; k < NB; k++)
    begin
      apb_write(A_CODE + 8'(2 * k), 16'({TRIM_W'(best_to[k]), TRIM_W'(best_te[k])}));
      apb_write(A_DLY + 8'(2 * k), 16'(5'(best_dly[k])));
    end
    bring_up(M_SKIP_OFF | M_SKIP_DSK, 200000);
    check(trained, "override_trained", $sformatf("state %0d", st_reg[3:0]));
    begin
      bit same;
      same = 1'b1;
      for (int k = 0; k < NB; k++)
        same &= (code_reg[k] == 16'({TRIM_W'(best_to[k]), TRIM_W'(best_te[k])})) && (dly_reg[k] == 16'(5'(best_dly[k])));
      check(same, "override_codes_kept", "CODE registers equal the written codes after training");
    end
    check(irq == 1'b1, "irq_on_trained", "IRQ_EN bit 7 and the trained event");
    apb_read(A_EVENTS, v);
    apb_write(A_EVENTS, 16'h0080); apb_read(A_EVENTS, w);
    check(v[7] == 1'b1 && w[7] == 1'b0, "events_w1c", $sformatf("%04h then %04h", v, w));
    wait_words(2);
    check(irq == 1'b0, "irq_cleared", "");
    // forced error: PRBS31 in mission, counters cleared, one word of bit 6 flipped
    apb_write(A_CTRL, M_MIS_PRBS | M_PRBS31);
    wait_words(64);
    apb_write(A_CTRL, M_MIS_PRBS | M_PRBS31 | M_CLR_ERR);
    wait_words(16);
    apb_write(A_INJECT, 16'h0040);
    wait_words(64);
    begin
      logic [15:0] e6, others;
      others = 0;
      apb_read(A_ERR + 8'd12, e6);
      for (int k = 0; k < NB; k++) if (k != 6) begin
        apb_read(A_ERR + 8'(2 * k), v);
        others |= v;
      end
      check(e6 >= 16'd2 && e6 <= 16'd3, "forced_error_counted",
            $sformatf("bit 6 counted %0d errored words (one flipped bit: 2 or 3 with PRBS31)", e6));
      check(others == 16'd0, "forced_error_alone", $sformatf("other bits OR of counts %04h", others));
    end
    // clear
    apb_write(A_CTRL, M_MIS_PRBS | M_PRBS31 | M_CLR_ERR);
    wait_words(2);
    apb_read(A_ERR + 8'd12, v);
    check(v == 16'd0, "clear_errors", $sformatf("%0d", v));
  endtask

  // the last deskew sweep's judgement of bit k, code 0 first: P passed, F failed, D dead (a dead
  // code, or outside the usable range A0..A1), read from jiroa_deskew's records
  function automatic string dsk_map(input int k);
    string m;
    m = "";
    for (int c = 0; c < 32; c++) begin
      bit dead;
      dead = dut.u_dsk.dead_codes_q[c] || !dut.u_dsk.range_seen_q ||
             5'(c) < dut.u_dsk.range_lo_q || 5'(c) > dut.u_dsk.range_hi_q;
      m = {m, dead ? "D" : (dut.u_dsk.pass_codes_q[k][c] ? "P" : "F")};
    end
    return m;
  endfunction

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
    void'($value$plusargs("start_delay=%d", start_delay));
    void'($value$plusargs("reset_words=%d", reset_words));
    if ($value$plusargs("trace=%s", trace_file)) begin
      trace_fd = $fopen(trace_file, "w");
      if (trace_fd == 0) $fatal(1, "bench: cannot write %s", trace_file);
      $fdisplay(trace_fd, "# jiroa_tb training trace: word_clock bit trim_e trim_o dly state (bit -1: state change)");
    end

    rc = jm_open(params_file, case_file, seed);
    if (rc != 0) $fatal(1, "bench: jm_open failed: %s", jm_error());
    read_delay_table();
    for (int k = 0; k < NB; k++) begin
      codes_prev[k] = -1;
      // the model's best delay code costs most of a short run's time: the reset state alone needs none
      best_dly[k] = (check_name == "reset_state") ? -1 : jm_best_dly(k);
      best_te[k]  = jm_best_trim(k, 0);
      best_to[k]  = jm_best_trim(k, 1);
    end
    $display("bench: params %s, case %s, seed %0d, check %s, bit %0d", params_file,
             case_file == "" ? "none" : case_file, seed, check_name, target);

    // reset
    model_on = 1'b1;
    repeat (10 + start_delay) @(posedge clk_word);   // +start_delay: the release, and all after it, later
    #100 rst_n = 1'b1;
    repeat (4) @(posedge clk_word);
    if (reset_words > 0) reset_state_check(reset_words);

    if (check_name == "regs") begin
      regs_test();
    end else if (check_name == "to_offset") begin
      // 300 word clocks: the search of the even slicers is still running (about 1,200 to index 0)
      timeout_case(A_TO_OFFSET, 16'd300, D_TO_OFFSET, 1, S_OFFSET, F_OFFSET, 1'b0, "to_offset");
    end else if (check_name == "to_deskew") begin
      // 600 word clocks: the sweep of every bit is at code 15 (38 word clocks a code with the defaults)
      timeout_case(A_TO_DESKEW, 16'd600, D_TO_DESKEW, 2, S_DESKEW, F_DESKEW, 1'b0, "to_deskew");
    end else if (check_name == "to_align") begin
      // 1: the time-out ends ALIGN in its second word clock, before any bit can align (4 words)
      timeout_case(A_TO_ALIGN, 16'd1, D_TO_ALIGN, 3, S_ALIGN, F_ALIGN, 1'b0, "to_align");
    end else if (check_name == "to_lock7") begin
      // 1: before any checker can lock (8 clean words)
      timeout_case(A_TO_LOCK, 16'd1, D_TO_LOCK, 4, S_LOCK7, F_LOCK7, 1'b0, "to_lock7");
    end else if (check_name == "to_lock31") begin
      // TO_LOCK written to 1 in CHECK7: LOCK7 passed, LOCK31 times out
      timeout_case(A_TO_LOCK, 16'd1, D_TO_LOCK, 5, S_LOCK31, F_LOCK31, 1'b1, "to_lock31");
    end else if (check_name == "restart") begin
      restart_case();
    end else if (check_name == "reset_state") begin
      // the reset state alone (+reset_words), no bring-up
      read_state();
    end else if (check_name == "abort_offset") begin
      // 300 word clocks into OFFSET: the search of the even slicers is running (743 in all)
      abort_case(S_OFFSET, 300, "abort_offset");
    end else if (check_name == "abort_deskew") begin
      // 600 word clocks into DESKEW: the sweep of every bit is at code 15 (about 1,250 in all)
      abort_case(S_DESKEW, 600, "abort_deskew");
    end else begin
      bring_up(16'h0000, 200000);
    end
    if (trained && check_name != "regs") mission_tests();

    // ---- the case's checks
    case (check_name)
      "nominal", "dead_codes", "to_offset", "to_deskew", "to_align", "to_lock7", "to_lock31",
      "abort_offset", "abort_deskew": begin
        // dead_codes: tb/run_logic.py checks no code is dead; to_*: the bring-up after the time-out
        check(trained, "trained", $sformatf("state %0d events %02h", st_reg[3:0], ev_reg[7:0]));
        check(ev_reg[5:0] == 0, "no_time_out", $sformatf("events %02h", ev_reg[7:0]));
        check(range_e == 0 && range_o == 0, "no_range_flag", $sformatf("%04h %04h", range_e, range_o));
        check(dsk_flag == 0, "no_deskew_flag", $sformatf("%04h", dsk_flag));
        check(alive == 16'hFFFF && aligned == 16'hFFFF, "all_alive_aligned",
              $sformatf("alive %04h aligned %04h", alive, aligned));
        check(prbs_fail == 0, "bringup_prbs_check", $sformatf("prbs_fail %04h", prbs_fail));
        check(trained && valid_seen == 16'hFFFF && part_reg == 16'hFFFF, "rx_valid_mask",
              $sformatf("rx_valid %04h, PART %04h", valid_seen, part_reg));
        check(fail_code_reg == 0, "no_fail_code", $sformatf("FAIL_CODE %02h", fail_code_reg));
        check_codes(16'hFFFF, check_name != "dead_codes");
        check_user(16'hFFFF);
        check_prbs(16'hFFFF);
      end
      "range_e", "range_o": begin
        logic [15:0] m, fl;
        m  = 16'hFFFF;   // a range flag leaves the bit in
        fl = (check_name == "range_e") ? range_e : range_o;
        check(target >= 0 && fl[target], "range_flag_raised",
              $sformatf("bit %0d: range_e %04h range_o %04h", target, range_e, range_o));
        check(target >= 0 && fl == 16'(1) << target && (range_e | range_o) == fl, "range_flag_alone",
              $sformatf("range_e %04h range_o %04h: the out-of-range slicer's flag alone", range_e, range_o));
        check_trained_except(m);
        check_codes(good_mask());
        check_user(good_mask());
        check_prbs(good_mask());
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
        check_user(m);
        check_prbs(m);
      end
      "clock_dead": begin
        check(ev_reg[0], "alive_time_out_flag", $sformatf("events %02h", ev_reg[7:0]));
        check(failed && st_reg[3:0] == S_FAIL, "halted_in_fail", $sformatf("state %0d", st_reg[3:0]));
        check(fail_code_reg == {8'h00, S_ALIVE, F_ALIVE}, "fail_code_alive",
              $sformatf("FAIL_CODE %02h", fail_code_reg));
        check(alive == 16'h0000, "no_bit_alive", $sformatf("alive %04h", alive));
        check(!valid_ever && !mission_ever, "never_valid", "rx_valid never high, MISSION never entered");
        check(irq == 1'b0, "irq_masked", "IRQ_EN is 0");
      end
      "deskew": begin
        logic [15:0] m;
        m = good_mask();
        check(target >= 0 && dsk_flag[target], "deskew_flag_raised", $sformatf("dsk_flag %04h", dsk_flag));
        check((dsk_flag & m) == 0, "deskew_flag_alone", $sformatf("dsk_flag %04h", dsk_flag));
        check(target >= 0 && dly_reg[target][4:0] == DLY_RESET, "flagged_bit_fail_code",
              $sformatf("dly %0d", dly_reg[target][4:0]));
        check(!rx_valid[target], "flagged_bit_not_valid", $sformatf("rx_valid %04h", rx_valid));
        check_trained_except(m);
        check_codes(m);
        check_user(m);
        check_prbs(m);
      end
      "no_bit": begin   // deskew flags every bit: FAIL, never MISSION, rx_valid never high
        check(failed && st_reg[3:0] == S_FAIL, "halted_in_fail", $sformatf("state %0d", st_reg[3:0]));
        check(fail_code_reg == {8'h00, S_DESKEW, F_NO_BIT}, "fail_code_no_bit",
              $sformatf("FAIL_CODE %02h, expected %02h", fail_code_reg, {S_DESKEW, F_NO_BIT}));
        check(alive != 0 && (alive & ~dsk_flag) == 0, "every_alive_bit_flagged",
              $sformatf("alive %04h dsk_flag %04h", alive, dsk_flag));
        check(part_reg == 16'h0000, "no_bit_takes_part", $sformatf("PART %04h", part_reg));
        check(!valid_ever && !mission_ever, "never_valid", "rx_valid never high, MISSION never entered");
        check(ev_reg[7] == 1'b0, "no_trained_event", $sformatf("events %02h", ev_reg[7:0]));
      end
      "restart": begin   // the last bring-up of restart_case, which began during a deskew sweep
        logic [15:0] m;
        m = good_mask();
        check(dsk_flag == 16'(1) << target, "deskew_flag_alone", $sformatf("dsk_flag %04h", dsk_flag));
        check(range_e == 16'(1) << RESTART_RANGE_BIT && range_o == 0, "range_flag_alone",
              $sformatf("range_e %04h range_o %04h", range_e, range_o));
        check_trained_except(m);
        check_codes(m);
        check_user(m);
        check_prbs(m);
      end
      "regs": ;
      "reset_state": check(reset_words > 0, "reset_state_checked", $sformatf("+reset_words=%0d", reset_words));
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
        $fdisplay(fd, "bit%0d_trim_e = %0d", k, code_reg[k][TRIM_W-1:0]);
        $fdisplay(fd, "bit%0d_trim_o = %0d", k, code_reg[k][2*TRIM_W-1:TRIM_W]);
        $fdisplay(fd, "bit%0d_dly = %0d", k, dly_reg[k][4:0]);
        $fdisplay(fd, "bit%0d_flags = %0d", k, fl);
        $fdisplay(fd, "bit%0d_best_dly = %0d", k, best_dly[k]);
        $fdisplay(fd, "bit%0d_best_trim_e = %0d", k, best_te[k]);
        $fdisplay(fd, "bit%0d_best_trim_o = %0d", k, best_to[k]);
        $fdisplay(fd, "bit%0d_dsk_map = %s", k, dsk_map(k));
      end
      $fdisplay(fd, "dsk_ui_codes = %0d", dut.u_dsk.ui_codes);
      $fdisplay(fd, "trained = %0d", trained);
      $fdisplay(fd, "state = %0d", st_reg[3:0]);
      $fdisplay(fd, "events = %0d", ev_reg[7:0]);
      $fdisplay(fd, "trained_word_clocks = %0d", trained ? trained_word_clocks : -1);
      $fdisplay(fd, "train_words_logic = %0d", train_words_reg);
      $fdisplay(fd, "prbs7_bits_per_bit = %0d", p7_words * 16);
      $fdisplay(fd, "prbs7_errors_total = %0d", err7_total);
      $fdisplay(fd, "mission_bits_per_bit = %0d", mis_words * 16);
      $fdisplay(fd, "errors_total = %0d", err31_total);
      $fdisplay(fd, "user_words_per_bit = %0d", user_words);
      $fdisplay(fd, "user_errors_total = %0d", user_errors_total);
      $fdisplay(fd, "fail_code = %0d", fail_code_reg[7:0]);
      $fdisplay(fd, "part = %0d", part_reg);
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
