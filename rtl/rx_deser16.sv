// rx_deser16: the 8:16 stage on clk_word. The byte of each falling edge is held in d_neg
// and joined with the next rising edge's byte: word = {d at the rising edge, d_neg}, word[0]
// earliest (even indices from the odd latch L2, odd indices from the even latch L1).
// word_valid rises at the second rising edge after reset and stays high.
module rx_deser16 (
  input  logic        clk_word,
  input  logic        rst_word_n,   // asserted asynchronously, released on a rising clk_word edge
  input  logic [7:0]  d,
  output logic [15:0] word,
  output logic        word_valid
);
  logic [7:0] d_neg;      // the byte of the falling edge; data only, no reset, so no reset
                          // release is timed against the falling edge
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
