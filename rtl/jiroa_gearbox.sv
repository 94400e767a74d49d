// jiroa_gearbox: 16-bit words at 125 MHz to and from 8-bit bytes at 250 MHz, for NB bits, with
// the word alignment (bit slip) of each received bit, found on the training marker.
//
// Ports:
//   clk_word, rst_w_n   in   word clock (125 MHz) and its reset (asynchronous, active low)
//   clk_byte, rst_b_n   in   byte clock (250 MHz, rising edges aligned with clk_word's) and reset
//   tx_word[NB*16-1:0]  in   (clk_word) word of each bit, bit 0 first; taken into the transmit word
//                            register (txw_q) at the end of its word clock
//   tx_byte[NB*8-1:0]   out  (clk_byte, registered) bytes to the serialisers, D0 first: the low
//                            byte of the registered word at the byte edge in the middle of the next
//                            word clock, then its high byte at the word edge after (tx_word to the
//                            low byte on tx_byte: 12 ns, one word clock and a half)
//   rx_byte[NB*8-1:0]   in   (clk_byte) bytes from the deserialisers, Q0 the first bit received
//   rx_win[NB*32-1:0]   out  (clk_word, registered) each bit's last 32 received bits in time order
//                            (bit 0 oldest), advancing 16 bits a word clock; raw, not aligned
//   rx_word[NB*16-1:0]  out  (clk_word, registered) each bit's aligned word: rx_win[slip +: 16] of
//                            the clock before (the shifter's output taken at the word edge)
//   slip[NB*4-1:0]      out  each bit's slip, 0..15 (bits)
//   slip_we[NB-1:0]     in   write that bit's slip (override) from slip_wdata
//   slip_wdata[15:0]    in   bit k takes slip_wdata[4*(k%4)+3 : 4*(k%4)] (four lanes a register)
//   align_start         in   (pulse) clear the alignment of every bit
//   align_en            in   search: a bit not aligned moves its slip by one each word clock while
//                            its aligned word is not all-equal; it is aligned after ALIGN_RUN words
//                            in a row that are all-equal and alternate (16'hFFFF, 16'h0000, ...)
//   align_loose         in   (with align_en) the liveness search: "all-equal" asks only for the 14
//                            middle bits of the word (bits 1..14); its two end bits are free
//   aligned[NB-1:0]     out  that bit's search has ended
//
// Protocol. The training marker is a square wave of 16 ones and 16 zeros, sent as words 16'hFFFF
// and 16'h0000 in turn: its edges fall on the transmitter's word boundaries, so the slip at which
// the aligned word is all-equal is the one that puts the receiver's word boundary on the
// transmitter's. The alternation makes the search a test that the link is alive as well: a dead
// line or a stopped receiver repeats one word, and random decisions pass with a chance of 2^-15
// a word. Any whole-UI shift of the sampling point (the byte boundary of the deserialiser
// is arbitrary, and deskew may move the sampling point across a bit) is taken up here.
// The loose search (align_loose: the sequencer's ALIVE, before deskew) runs on the reset delay code,
// which at some corner samples near the edge of the eye: then only the bit after each marker edge is
// decided at random (inside the runs of 16 equal bits the line has settled), so a word at the right
// slip reads 16'hFFFF or 16'hFFFE, 16'h7FFF and so on, and the strict search can fail for the whole
// time-out. Leaving the end bits free keeps the test (random decisions pass with a chance of 2^-13 a
// word, and ALIGN_RUN alternating words in a row are needed); the slip it finds may be one bit off,
// and ALIGN, after deskew, searches again strictly on the trained sampling point.
// Byte phase: a word-clock toggle sampled in the byte domain tells the byte edge in the middle of
// a word clock (the low byte is taken there) from the one aligned with the word clock (high byte).
// The word domain samples the byte-domain flops and rx_byte on its own edges, which are byte edges.
// Timing (the two clocks from one source, 8 ns and 4 ns, rising edges together): every path from the
// word domain into the byte domain has 4 ns, from a word edge to the middle byte edge. So the
// transmit word is registered in the word domain (txw_q: the pattern multiplexer and the sequencer's
// decode stay on the 8 ns word path) and the byte multiplexer is driven by a registered byte phase
// per bit (ph_b: flops of the byte domain, each with a fan-out of 8, kept apart by `keep`), not by
// the toggle's XOR, which fanned out to 128 selects from a word-domain flop within the 4 ns
// crossing. The register adds one
// word clock (8 ns) from tx_word to the line; nothing in the lane depends on it (the marker search
// and the self-synchronising checkers take any whole-word delay; rtl/README.md, Clocks).
// The search's all-equal test of each slip is made beside the shifter, from the window's flops
// (docs/notes/flow-gearbox-align.md): the slip register through the shifter, the compare and the
// search's control into the slip made one word clock that the routed logic at the slow corner barely
// met. The ports' behaviour is that of the shifter followed by the compare.
// rx_word is registered (w_q): the slip register through the shifter to the port, 2.4 ns before the
// next word edge by its budget outside, was the slow corner's next worst path (docs/notes/
// flow-seq-room.md). It adds one word clock from the line to rx_word (a written slip shows on rx_word
// one word clock after the write); the search judges the shifter's own output, not w_q, so its
// timing is unchanged.
module jiroa_gearbox #(
  parameter int NB = 16,
  parameter int ALIGN_RUN = 4
) (
  input  logic              clk_word,
  input  logic              rst_w_n,
  input  logic              clk_byte,
  input  logic              rst_b_n,
  input  logic [NB*16-1:0]  tx_word,
  output logic [NB*8-1:0]   tx_byte,
  input  logic [NB*8-1:0]   rx_byte,
  output logic [NB*32-1:0]  rx_win,
  output logic [NB*16-1:0]  rx_word,
  output logic [NB*4-1:0]   slip,
  input  logic [NB-1:0]     slip_we,
  input  logic [15:0]       slip_wdata,
  input  logic              align_start,
  input  logic              align_en,
  input  logic              align_loose,
  output logic [NB-1:0]     aligned
);

  // ---- byte phase
  logic wt, wt_b, mid;

  always_ff @(posedge clk_word or negedge rst_w_n)
    if (!rst_w_n) wt <= 1'b0;
    else          wt <= ~wt;

  always_ff @(posedge clk_byte or negedge rst_b_n)
    if (!rst_b_n) wt_b <= 1'b0;
    else          wt_b <= wt;

  // mid: the toggle has just flipped (a word edge was the last byte edge), so the coming byte edge
  // is the one in the middle of a word clock. It alternates at every byte edge, so the byte phase
  // flop of each bit loads its complement: ph_b[k] equals mid at every byte edge once the word
  // domain has left reset (while it is in reset the transmit word register holds zeros).
  assign mid = wt ^ wt_b;

  localparam int RUNW = $clog2(ALIGN_RUN);

  logic [NB-1:0] ph_b;   // registered byte phase of each bit: 1 = the coming byte edge is the middle one

  for (genvar k = 0; k < NB; k++) begin : g_bit
    // ---- transmit: the word registered at the word edge; its low byte at the middle byte edge,
    // its high byte at the next word edge
    logic [15:0] txw_q;

    always_ff @(posedge clk_word or negedge rst_w_n)
      if (!rst_w_n) txw_q <= '0;
      else          txw_q <= tx_word[k*16 +: 16];

    // kept (no merge of the 16 equal flops into one with a buffer tree to all 128 selects: that
    // merged flop's path to tx_byte was the byte clock's worst, docs/notes/flow-seq-room.md)
    (* keep *)
    always_ff @(posedge clk_byte or negedge rst_b_n)
      if (!rst_b_n) ph_b[k] <= 1'b0;
      else          ph_b[k] <= ~mid;

    always_ff @(posedge clk_byte or negedge rst_b_n)
      if (!rst_b_n) tx_byte[k*8 +: 8] <= '0;
      else          tx_byte[k*8 +: 8] <= ph_b[k] ? txw_q[7:0] : txw_q[15:8];

    // ---- receive: the byte of the middle edge is kept; at the word edge the new byte joins it
    logic [7:0]  r0;
    logic [15:0] cur, prev;

    always_ff @(posedge clk_byte or negedge rst_b_n)
      if (!rst_b_n) r0 <= '0;
      else          r0 <= rx_byte[k*8 +: 8];

    always_ff @(posedge clk_word or negedge rst_w_n)
      if (!rst_w_n) begin
        cur  <= '0;
        prev <= '0;
      end else begin
        cur  <= {rx_byte[k*8 +: 8], r0};
        prev <= cur;
      end

    logic [31:0] win;
    assign win = {cur, prev};
    assign rx_win[k*32 +: 32] = win;

    // ---- word alignment: rx_word = win[s +: 16] by a four-stage shifter. The search does not wait
    // for the whole shifter: after its first stage (s[3], sh8), the all-equal test of each of the 8
    // remaining slips is made at once (equal neighbours, then runs of them over 2, 4 and 8 pairs,
    // each from two of the shorter), and s[2:0] picks one result and bit 8 of its word (one-bit 8:1
    // multiplexers). The same function as the shifter followed by the compare.
    logic [3:0]      s;
    logic [RUNW-1:0] run;
    logic            last;      // bit 8 of the previous aligned word (its level)
    logic [22:0]     sh8;
    logic [18:0]     sh4;
    logic [16:0]     sh2;
    logic [15:0]     w;

    assign sh8 = s[3] ? win[30:8]  : win[22:0];
    assign sh4 = s[2] ? sh8[22:4]  : sh8[18:0];
    assign sh2 = s[1] ? sh4[18:2]  : sh4[16:0];
    assign w   = s[0] ? sh2[16:1]  : sh2[15:0];

    logic [15:0] w_q;   // the aligned word, registered for the port
    always_ff @(posedge clk_word or negedge rst_w_n)
      if (!rst_w_n) w_q <= '0;
      else          w_q <= w;
    assign rx_word[k*16 +: 16] = w_q;
    assign slip[k*4 +: 4] = s;

    // c<n>[i]: sh8[i .. i+n] holds one level (no change between neighbours over those n pairs)
    logic [21:0] c1;
    logic [19:0] c2;
    logic [16:0] c4;
    logic [8:0]  c8;
    logic [7:0]  eq_all, eq_mid;   // slip 8*s[3] + j: sh8[j +: 16] all-equal; its bits 1..14 all-equal
    for (genvar i = 0; i < 22; i++) begin : g_c1
      assign c1[i] = ~(sh8[i] ^ sh8[i+1]);
    end
    for (genvar i = 0; i < 20; i++) begin : g_c2
      assign c2[i] = c1[i] & c1[i+1];
    end
    for (genvar i = 0; i < 17; i++) begin : g_c4
      assign c4[i] = c2[i] & c2[i+2];
    end
    for (genvar i = 0; i < 9; i++) begin : g_c8
      assign c8[i] = c4[i] & c4[i+4];
    end
    for (genvar j = 0; j < 8; j++) begin : g_slip
      assign eq_all[j] = c8[j] & c4[j+8] & c2[j+12] & c1[j+14];   // 15 pairs: bits j .. j+15
      assign eq_mid[j] = c8[j+1] & c4[j+9] & c1[j+13];            // 13 pairs: bits j+1 .. j+14
    end

    logic eq, w8;
    assign eq = align_loose ? eq_mid[s[2:0]] : eq_all[s[2:0]];
    assign w8 = sh8[5'(s[2:0]) + 5'd8];   // w[8]

    always_ff @(posedge clk_word or negedge rst_w_n)
      if (!rst_w_n) begin
        s          <= '0;
        run        <= '0;
        last       <= 1'b0;
        aligned[k] <= 1'b0;
      end else begin
        last <= w8;
        if (slip_we[k]) begin
          s <= slip_wdata[(k % 4) * 4 +: 4];
        end else if (align_start) begin
          run        <= '0;
          aligned[k] <= 1'b0;
        end else if (align_en && !aligned[k]) begin
          if (!eq) begin                 // a marker edge inside the word: try the next slip
            run <= '0;
            s   <= s + 1'b1;
          end else if (w8 == last) begin    // all-equal but not alternating: wait
            run <= '0;
          end else if (run == RUNW'(ALIGN_RUN - 1)) begin
            aligned[k] <= 1'b1;
          end else begin
            run <= run + 1'b1;
          end
        end
      end
  end

endmodule
