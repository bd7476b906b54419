// rx_clk_alive: watchdog of the word clock. clk_word is divided by 32 in its own domain, so
// that ref_clk never samples it directly (a 500 MHz clock can alias to a constant at
// 100 MHz), and ref_clk watches the toggle's edges through tog_sync: none in DEAD_REF ref
// periods raises clk_dead, which holds the sequencer in RESET; clk_ok gates RESET's exit.
module rx_clk_alive #(
  // clk_word cycles between toggles: at the fastest word clock (1 GHz, the 1.0 ns sign-off
  // period) each level lasts 16 ns, more than a ref period, so no toggle is missed.
  parameter int DIV_HALF = 16,
  // Ref periods without a toggle edge that make the clock dead: 160 ns, a word clock below
  // 100 MHz (ring below 0.8 GHz), far below any band of a running ring (3.8 to 4.2 GHz).
  parameter int DEAD_REF = 16
) (
  input  logic clk_word,
  input  logic rst_word_n,
  input  logic ref_clk,
  input  logic rst_ref_n,
  output logic clk_dead,    // status pin; high while clk_word is dead
  output logic clk_ok       // edges seen since reset, and not dead
);
  // ---- clk_word domain: divide by 2 x DIV_HALF
  logic [$clog2(DIV_HALF)-1:0] divider;
  logic                        tog;

  always_ff @(posedge clk_word or negedge rst_word_n)
    if (!rst_word_n) begin
      divider <= '0;
      tog     <= 1'b0;
    end else begin
      divider <= divider + 1'b1;                // wraps every DIV_HALF cycles (a power of 2)
      if (divider == DIV_HALF - 1) tog <= ~tog;
    end

  // ---- ref_clk domain: three flops watch the toggle
  logic [1:0] tog_sync;                       // two-flop synchroniser of tog
  logic       tog_seen;                       // third flop: the last synchronised level
  logic [$clog2(DEAD_REF)-1:0] quiet_periods; // ref periods since the last edge
  logic       edge_seen;                      // an edge since reset

  wire tog_edge = tog_sync[1] ^ tog_seen;

  always_ff @(posedge ref_clk or negedge rst_ref_n)
    if (!rst_ref_n) begin
      tog_sync      <= '0;
      tog_seen      <= 1'b0;
      quiet_periods <= '0;
      edge_seen     <= 1'b0;
      clk_dead      <= 1'b0;
    end else begin
      tog_sync      <= {tog_sync[0], tog};
      tog_seen      <= tog_sync[1];
      if (tog_edge) begin
        quiet_periods <= '0;
        edge_seen     <= 1'b1;
        clk_dead      <= 1'b0;
      end else if (quiet_periods == DEAD_REF - 1) begin
        clk_dead <= 1'b1;                       // DEAD_REF periods with no edge
      end else begin
        quiet_periods <= quiet_periods + 1'b1;
      end
    end

  assign clk_ok = edge_seen & ~clk_dead;
endmodule
