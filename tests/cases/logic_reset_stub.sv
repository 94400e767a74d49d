// logic_reset_stub.sv: a stand-in for jiroa_ctrl with the same ports and a known number of unknown
// outputs (3 z bits of status, 5 x bits of rx_word, irq x: 9), for tests/test_logic_bench.py, which
// runs tb/reset_tb.sv on it. Not the design. With STUB_CLEAN defined every output is 0; with
// STUB_XREG as well, prdata reads x (16 bits) while paddr is 0x04 (EVENTS) in an APB read, as a
// register left unreset would.
module jiroa_ctrl (
  input  logic clk_word, clk_byte, rst_n, psel, penable, pwrite,
  input  logic [7:0] paddr,
  input  logic [15:0] pwdata,
  output logic [15:0] prdata,
  output logic pready,
  output logic [127:0] tx_byte,
  input  logic [127:0] rx_byte,
  input  logic [31:0] slicer_q,
  output logic [111:0] trim_e, trim_o,   // 16 x TRIM_W (7)
  output logic [79:0] dly,
  output logic tx_idle,
  output logic [7:0] status,
  output logic irq,
  input  logic [255:0] tx_word,
  output logic tx_ready,
  output logic [255:0] rx_word,
  output logic [15:0] rx_valid
);
`ifdef STUB_XREG
  assign prdata = (psel && !pwrite && paddr == 8'h04) ? 16'hxxxx : 16'h0000;
`else
  assign prdata = '0;
`endif
  assign pready = 1'b1;
  assign tx_byte = '0;
  assign trim_e = '0;
  assign trim_o = '0;
  assign dly = '0;
  assign tx_idle = 1'b0;
  assign tx_ready = 1'b0;
  assign rx_valid = '0;
`ifdef STUB_CLEAN
  assign status = '0;
  assign irq = 1'b0;
  assign rx_word = '0;
`else
  assign status = 8'bzz0z_0000;
  assign irq = 1'bx;
  assign rx_word = {251'b0, 5'bxxxxx};
`endif
endmodule
