// tb_top: the cocotb testbench around rx_logic (not synthesised).
//
// The model of the lane (the Python phase-domain model) makes clk_word, d[7:0] and cksel
// edge by edge. Calling Python at every clk_word edge costs ~80 us of CPU in cocotb, so
// the model hands this wrapper a chunk of up to CHUNK edges at a time and the player
// below plays them on its own, in femtoseconds. The model must see rx_logic's controls
// as they are at each edge: the player samples them at every edge (before it drives
// the edge) and stops after the first edge at which they differ from the ones the chunk
// was made with. The Python side then rewinds the model to that edge, applies the new
// controls and makes the next chunk, so the model sees each control change at the same
// edge as if it were called at every edge.
//
// ref_clk is 100 MHz from this wrapper, started at a phase that each test draws from
// its seed. The word recorder keeps the words that rx_logic puts out, with their
// word_valid, for the tests of the 8:16 stage and the checker.
`timescale 1fs / 1fs

module tb_top;
  localparam int CHUNK = 256;             // edges a chunk at most
  localparam int EDGE_W = 64;             // one edge: [39:0] delay (fs), [47:40] d, [48] cksel
  localparam longint REF_HALF_FS = 64'd5_000_000;   // ref_clk 100 MHz: 5 ns a half period
  localparam int WREC = 1024;             // words the recorder keeps (a ring)

  // ---- stimulus, driven by the tests ----
  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b1;            // driven low at each test's start: an edge for asynchronous resets
  logic        clk_word = 1'b0;
  logic [7:0]  d = 8'h00;
  logic        cksel = 1'b0;
  logic        vcm_ok = 1'b0;
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:0]  paddr = 8'h00;
  logic [31:0] pwdata = 32'h0;

  // ---- rx_logic's outputs ----
  wire [31:0] prdata;
  wire        pready, pslverr;
  wire [4:0]  band;
  wire        ctrim_s, etrim_s, otrim_s;
  wire [4:0]  ctrim, etrim, otrim;
  wire        cal_en, cps_en, lf_hold;
  wire [15:0] word;
  wire        word_valid;
  wire        locked, clk_dead;
  wire [3:0]  state;
  wire [2:0]  fail_code;

  rx_logic dut (
    .ref_clk, .rst_n, .clk_word, .d, .cksel, .vcm_ok,
    .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
    .band, .ctrim_s, .ctrim, .etrim_s, .etrim, .otrim_s, .otrim, .cal_en, .cps_en, .lf_hold,
    .word, .word_valid, .locked, .clk_dead, .state, .fail_code
  );

  // ---- ref_clk: 100 MHz, its first rising edge ref_phase_fs after ref_run rises ----
  logic        ref_run = 1'b0;
  logic [39:0] ref_phase_fs = 40'd0;
  initial begin
    forever begin
      wait (ref_run);
      #(ref_phase_fs);
      while (ref_run) begin
        ref_clk = 1'b1; #(REF_HALF_FS);
        ref_clk = 1'b0; #(REF_HALF_FS);
      end
    end
  end

  // ---- the controls that the model follows, packed; layout read by the testbench's harness ----
  wire [25:0] ctrl = {band, ctrim_s, ctrim, otrim_s, otrim, etrim_s, etrim,
                      cal_en, cps_en, lf_hold};

  // ---- the player ----
  // Icarus runs each procedural statement here at every edge, so the loop keeps to the
  // few it needs: the delay, d and cksel, the clock, the position and the check.
  logic [CHUNK*EDGE_W-1:0] chunk;
  logic [15:0] n_edges = 16'd0;
  logic        req = 1'b0;           // toggled by the test: play the chunk
  logic        ack = 1'b0;           // toggled here: the chunk is played or stopped
  logic        busy = 1'b0;
  int          pos = 0;              // edges of the chunk in flight played so far
  logic [63:0] edges_done = 64'd0;   // edges of the chunks finished, since time 0
  logic [25:0] ctrl_ref, ctrl_seen;  // controls the chunk was made with; those at the stop
  logic        stopped = 1'b0;       // 1: stopped early on a change of the controls

  initial begin
    forever begin
      @(req);
      busy = 1'b1;
      stopped = 1'b0;
      ctrl_ref = ctrl;
      for (pos = 0; pos < n_edges; ) begin
        #(chunk[pos*EDGE_W +: 40]);
        if (ctrl !== ctrl_ref) begin        // the controls at this edge, before it acts
          ctrl_seen = ctrl;
          stopped = 1'b1;
        end
        d = chunk[pos*EDGE_W + 40 +: 8];
        cksel = chunk[pos*EDGE_W + 48];
        clk_word = ~clk_word;
        pos = pos + 1;
        if (stopped) break;
      end
      edges_done = edges_done + 64'(pos);
      pos = 0;
      busy = 1'b0;
      ack = ~ack;
    end
  end

  // ---- word recorder: every word_valid cycle of clk_word while wrec_en ----
  logic [15:0] wmem [WREC];
  int          widx = 0;                  // words recorded since time 0
  logic        wrec_en = 1'b0;
  always begin
    wait (wrec_en);
    @(posedge clk_word);
    if (wrec_en && word_valid) begin
      wmem[widx % WREC] = word;           // the word of the cycle before this edge
      widx = widx + 1;
    end
  end
endmodule
