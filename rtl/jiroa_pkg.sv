// jiroa_pkg: the constants that the logic and its benches share: the sequencer's states and
// failure codes, the transmit pattern select, the register addresses, the CTRL bits and the
// registers' reset values (rtl/README.md has the map and the meaning of each). One copy: the RTL,
// the Verilator bench (tb/jiroa_tb.sv) and the Icarus reset test (tb/reset_tb.sv) import it.
package jiroa_pkg;

  // ---- sequencer states (STATUS[3:0], jiroa_seq)
  localparam logic [3:0] S_IDLE = 4'd0, S_ALIVE = 4'd1, S_OFFSET = 4'd2, S_DESKEW = 4'd3,
                         S_ALIGN = 4'd4, S_LOCK7 = 4'd5, S_CHECK7 = 4'd6, S_LOCK31 = 4'd7,
                         S_CHECK31 = 4'd8, S_MISSION = 4'd9, S_FAIL = 4'd10;

  // ---- why the sequencer is in FAIL (FAIL_CODE[3:0]); 0 while it is not
  localparam logic [3:0] F_NONE = 4'd0,
                         F_ALIVE = 4'd1,      // ALIVE timed out with no bit alive
                         F_OFFSET = 4'd2,     // OFFSET timed out
                         F_DESKEW = 4'd3,     // DESKEW timed out
                         F_ALIGN = 4'd4,      // ALIGN timed out
                         F_LOCK7 = 4'd5,      // LOCK7 timed out
                         F_LOCK31 = 4'd6,     // LOCK31 timed out
                         F_NO_BIT = 4'd7,     // after DESKEW no bit takes part (every alive bit flagged)
                         F_PRBS = 4'd8;       // after a PRBS check no bit takes part (every one errored)

  // ---- what each transmitter sends (jiroa_seq tx_sel)
  localparam logic [1:0] TX_ZERO = 2'd0, TX_SQ = 2'd1, TX_PRBS = 2'd2, TX_USER = 2'd3;

  // ---- register byte addresses (16-bit registers at even addresses; paddr[0] is ignored)
  localparam logic [7:0] A_CTRL = 8'h00, A_STATUS = 8'h02, A_EVENTS = 8'h04, A_IRQ_EN = 8'h06,
                         A_RANGE_E = 8'h08, A_RANGE_O = 8'h0A, A_DSK_FLAG = 8'h0C,
                         A_ALIVE = 8'h0E, A_ALIGNED = 8'h10, A_LOCKED = 8'h12,
                         A_PRBS_FAIL = 8'h14, A_INJECT = 8'h16, A_CAL_N = 8'h18,
                         A_CAL_SETTLE = 8'h1A, A_DSK_WORDS = 8'h1C, A_DSK_SETTLE = 8'h1E,
                         A_PRBS_WORDS = 8'h20, A_TO_ALIVE = 8'h22, A_TO_OFFSET = 8'h24,
                         A_TO_DESKEW = 8'h26, A_TO_ALIGN = 8'h28, A_TO_LOCK = 8'h2A,
                         A_TRAIN_WORDS = 8'h2C, A_ID = 8'h2E,
                         A_SLIP = 8'h30,      // 0x30..0x36: SLIP0..3, lane 4n+i at [4i+3:4i]
                         A_FAIL_CODE = 8'h38, // [3:0] failure code (F_*), [7:4] the state it failed in
                         A_PART = 8'h3A,      // bit k takes part (rx_valid's mask in MISSION)
                         A_CODE = 8'h40,      // 0x40 + 2k: CODEk {trim_o, trim_e}
                         A_ERR = 8'h60,       // 0x60 + 2k: ERRk, bit k's error counter
                         A_DLY = 8'h80;       // 0x80 + 2k: DLYk, bit k's delay code

  // ---- CTRL bits (write; start, clr_err and abort read 0)
  localparam int C_START = 0, C_PRBS31 = 1, C_MIS_PRBS = 2, C_SKIP_OFF = 3, C_SKIP_DSK = 4,
                 C_CLR_ERR = 5, C_ABORT = 6;

  // ---- reset values of the set-up registers
  localparam logic [7:0]  D_CAL_N = 8'd64, D_CAL_SETTLE = 8'd8, D_DSK_WORDS = 8'd64,
                          D_DSK_SETTLE = 8'd4;
  localparam logic [15:0] D_PRBS_WORDS = 16'd256, D_TO_ALIVE = 16'd256, D_TO_OFFSET = 16'd8192,
                          D_TO_DESKEW = 16'd24576, D_TO_ALIGN = 16'd256, D_TO_LOCK = 16'd64;
  localparam logic [15:0] ID_VALUE = 16'h4A52;
  // ---- the deskew's first wait (jiroa_deskew LOOP_WORDS): word clocks from its start, when the
  // sequencer loads the generator and the transmitters begin PRBS7, before code 0's settle
  // (DSK_SETTLE + 1), so that no code is judged on the decisions from before the pattern (rtl/README.md)
  localparam int          DSK_LOOP_WORDS = 8;
  localparam logic [4:0]  DLY_RESET = 5'd16;   // delay code at reset and of a flagged bit

  // ---- the slicer trim (docs/interfaces.md): TRIM_W bits, sign-magnitude, the top bit the sign;
  // signed index -(2^(TRIM_W-1) - 1)..+(2^(TRIM_W-1) - 1), -63..+63. The offset search
  // (jiroa_offset_cal) takes TRIM_W trials a slicer. The width follows the slicer's DAC
  // (cells/sa_slicer.md: sign and 6 magnitude bits, for the rows trim_range and trim_step).
  localparam int          TRIM_W = 7;

  // ---- the reset value of the register at byte address a (rtl/README.md's map): the benches compare
  // every register read after a reset with it (tb/jiroa_tb.sv, tb/reset_tb.sv); NBITS the bits' count
  function automatic logic [15:0] reg_reset_value(input logic [7:0] a, input int nbits);
    case (a)
      A_CAL_N:      return 16'(D_CAL_N);
      A_CAL_SETTLE: return 16'(D_CAL_SETTLE);
      A_DSK_WORDS:  return 16'(D_DSK_WORDS);
      A_DSK_SETTLE: return 16'(D_DSK_SETTLE);
      A_PRBS_WORDS: return D_PRBS_WORDS;
      A_TO_ALIVE:   return D_TO_ALIVE;
      A_TO_OFFSET:  return D_TO_OFFSET;
      A_TO_DESKEW:  return D_TO_DESKEW;
      A_TO_ALIGN:   return D_TO_ALIGN;
      A_TO_LOCK:    return D_TO_LOCK;
      A_ID:         return ID_VALUE;
      default:      return (int'(a) >= int'(A_DLY) && int'(a) < int'(A_DLY) + 2 * nbits) ? {11'd0, DLY_RESET} : 16'h0000;
    endcase
  endfunction

endpackage
