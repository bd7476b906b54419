// rx_clk_alive: watchdog of the word clock (design review R10; second review, case S2).
//
// The sequencer runs on ref_clk but tunes the ring that makes clk_word. A locked 500 MHz
// clk_word sampled directly by 100 MHz flops can alias to a constant (case S2), so clk_word
// is first divided by 32 in its own domain: a toggle every DIV_HALF = 16 clk_word cycles.
// Three ref_clk flops watch that toggle (tog_sync[1:0] synchronise, tog_seen finds its
// edges). No edge in DEAD_REF = 16 ref periods = dead: clk_dead rises; the top holds the
// sequencer in RESET through its asynchronous reset (band 10000, lf_hold 1) while it is
// high. The first edge that returns clears clk_dead, and the sequencer starts normally.
//
// clk_ok: an edge has been seen since reset and the clock is not dead. It gates the exit
// from RESET, so the sequencer never leaves RESET before the word clock has shown itself.
module rx_clk_alive #(
  // clk_word cycles between toggles. At the fastest word clock (1 GHz, the 1.0 ns sign-off
  // period) each level of the toggle lasts 16 ns, longer than one ref period (10 ns), so
  // every level is sampled at least once and no toggle is missed.
  parameter int DIV_HALF = 16,
  // Ref periods without a toggle edge that make the clock dead: 160 ns, i.e. a word clock
  // slower than 16 cycles in 160 ns = 100 MHz (ring below 0.8 GHz), far below any band of
  // a running ring (3.8 to 4.2 GHz must lie inside the band range: Specification, Part 1).
  parameter int DEAD_REF = 16
) (
  input  logic clk_word,
  input  logic rst_word_n,
  input  logic ref_clk,
  input  logic rst_ref_n,
  output logic clk_dead,    // status pin; high while clk_word is dead
  output logic clk_ok       // edges seen since reset, and not dead
);
  // ---- clk_word domain: divide by 32
  logic [$clog2(DIV_HALF)-1:0] div;
  logic                        tog;

  always_ff @(posedge clk_word or negedge rst_word_n)
    if (!rst_word_n) begin
      div <= '0;
      tog <= 1'b0;
    end else begin
      div <= div + 1'b1;                    // wraps every DIV_HALF cycles (a power of 2)
      if (div == DIV_HALF - 1) tog <= ~tog;
    end

  // ---- ref_clk domain: three flops watch the toggle
  logic [1:0] tog_sync;    // two-flop synchroniser of tog
  logic       tog_seen;    // third flop: the last synchronised level
  logic [$clog2(DEAD_REF)-1:0] quiet;   // ref periods since the last edge
  logic       seen;

  wire tog_edge = tog_sync[1] ^ tog_seen;

  always_ff @(posedge ref_clk or negedge rst_ref_n)
    if (!rst_ref_n) begin
      tog_sync <= '0;
      tog_seen <= 1'b0;
      quiet    <= '0;
      seen     <= 1'b0;
      clk_dead <= 1'b0;
    end else begin
      tog_sync <= {tog_sync[0], tog};
      tog_seen <= tog_sync[1];
      if (tog_edge) begin
        quiet    <= '0;
        seen     <= 1'b1;
        clk_dead <= 1'b0;
      end else if (quiet == DEAD_REF - 1) begin
        clk_dead <= 1'b1;                   // 16 ref periods with no edge
      end else begin
        quiet <= quiet + 1'b1;
      end
    end

  assign clk_ok = seen & ~clk_dead;
endmodule
