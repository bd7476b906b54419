// tb_top: the cocotb testbench around rx_logic (not synthesised). It makes ref_clk at a
// phase each test draws from its seed, plays the model's clk_word, d[7:0] and cksel edges
// a chunk at a time (the player below), and records the words rx_logic puts out.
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
  // Calling Python at every clk_word edge costs ~80 us of CPU in cocotb, so the model hands
  // over up to CHUNK edges at a time. The player samples rx_logic's controls before each
  // edge and stops after the first edge at which they differ from the chunk's; the model is
  // then rewound to that edge, so it sees each control change at the same edge as if it
  // were called at every edge. Icarus runs each statement here at every edge, so the loop
  // keeps to the few it needs.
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
