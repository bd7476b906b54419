// rx_deser16: the 8:16 stage of the lane (Architecture, "Logic"), on clk_word.
//
// The transistor demux presents d[7:0] at each clk_word edge, rising and falling (1 GHz in
// all), d[0] earliest; d[0], d[2], d[4], d[6] are odd-latch (L2) bits and d[1], d[3], d[5],
// d[7] even-latch (L1) bits. d is launched on the 1 GHz edge opposite the one that toggles
// clk_word (design review R6), so both clk_word edges see it settled.
//
// Capture on both edges: a negedge capture register (d_neg) feeds the posedge word register.
// A word is the byte presented at a falling edge followed by the byte at the next rising
// edge: word = {d at the rising edge, d_neg}. The path d_neg -> word is half a period
// (0.5 ns at the 1.0 ns sign-off period) with no logic in it.
//
// word[15:0] is time-ordered, word[0] earliest: even indices are L2 bits, odd indices L1.
// d_neg is data only and has no reset, so no reset release is timed against the falling
// edge (half a period). word_valid rises at the second rising edge after reset, the first
// with a falling-edge byte captured after reset behind it, and then stays high: one word
// every clk_word cycle.
module rx_deser16 (
  input  logic        clk_word,
  input  logic        rst_word_n,   // asserted asynchronously, released on a rising clk_word edge
  input  logic [7:0]  d,
  output logic [15:0] word,
  output logic        word_valid
);
  logic [7:0] d_neg;      // the byte of the falling edge
  logic       started;    // a rising edge has passed since reset

  always_ff @(negedge clk_word)
    d_neg <= d;

  always_ff @(posedge clk_word or negedge rst_word_n)
    if (!rst_word_n) begin
      word       <= '0;
      word_valid <= 1'b0;
      started    <= 1'b0;
    end else begin
      word       <= {d, d_neg};
      started    <= 1'b1;
      word_valid <= started;
    end
endmodule
