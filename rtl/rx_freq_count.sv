// rx_freq_count: clk_word cycles in a window of nref synchronised ref_clk periods (64 in
// BAND, 128 in ACQUIRE, 1024 in TRACK), and whether cksel changed during the window
// (Architecture, "Logic"; design review R1, R2).
//
// Crossing ref_clk -> clk_word: one level, gate, high for exactly nref ref periods, passes
// a two-flop synchroniser (gate_sync); clk_word counts the cycles in which the synchronised
// gate is high. Both gate edges pass the same synchroniser, so the count is
// nref * T_ref / T_word within one cycle. At 4 GHz (clk_word = ring / 8 = 500 MHz) the
// counts are 320, 640 and 5120.
// Crossing clk_word -> ref_clk (handshake): when the synchronised gate falls the counter
// stops and done_tog toggles; the ref side finds that toggle through done_sync and only then
// copies the held count, which cannot change again until the next gate (no multi-bit
// synchroniser).
//
// cksel watcher: cksel is sampled on clk_word by cksel_sync (two flops); any change
// stretches chg_hold high for at least CHG_HOLD clk_word cycles (16 ns or more, longer than
// a ref period), and chg_hold reaches ref_clk through chg_sync (two flops). The ref side
// sets `moved` if chg_sync is high at any time from the gate's rise until its count
// returns. Sampling cksel at the word rate rather than the 100 MHz reference catches swaps
// that a 100 MHz sampler would alias away.
//
// abort (level, ref_clk) drops a running gate at once; that window ends with no done.
// WAIT_MAX: if clk_word stops, no count returns; after WAIT_MAX ref periods the window ends
// with count 0 (the sequencer is held in RESET by clk_dead by then anyway).
module rx_freq_count #(
  parameter int WAIT_MAX = 32     // ref periods to wait for the count after the gate falls;
                                  // a live word clock needs 2 of its cycles plus 2 ref periods
) (
  input  logic        ref_clk,
  input  logic        rst_ref_n,
  input  logic        clk_word,
  input  logic        rst_word_n,
  input  logic        cksel,      // asynchronous, from the selector
  // ref_clk side
  input  logic        start,      // pulse; taken only while !busy
  input  logic        abort,      // level; ends a running window with no done
  input  logic [10:0] nref,       // window length in ref periods, 1 to 2047; read at start
  output logic        busy,
  output logic        done,       // pulse: count and moved are new
  output logic [15:0] count,      // clk_word cycles in the last completed window
  output logic        moved       // a cksel change was seen in the last completed window
);
  localparam logic [1:0] F_IDLE = 2'd0, F_GATE = 2'd1, F_WAIT = 2'd2;

  // ================= clk_word domain =================
  logic        gate;              // ref_clk flop, below
  logic [1:0]  gate_sync;         // two-flop synchroniser of gate
  logic        gate_d;
  logic [15:0] cnt;               // held after the gate falls; bit 15 stops it (no wrap)
  logic        done_tog;

  always_ff @(posedge clk_word or negedge rst_word_n)
    if (!rst_word_n) begin
      gate_sync <= '0;
      gate_d    <= 1'b0;
      cnt       <= '0;
      done_tog  <= 1'b0;
    end else begin
      gate_sync <= {gate_sync[0], gate};
      gate_d    <= gate_sync[1];
      if (gate_sync[1] && !gate_d)      cnt <= 16'd1;            // first cycle of the window
      else if (gate_sync[1] && !cnt[15]) cnt <= cnt + 16'd1;
      if (!gate_sync[1] && gate_d)      done_tog <= ~done_tog;   // window over: count held
    end

  // cksel watcher
  logic [1:0] cksel_sync;         // two-flop synchroniser of cksel
  logic       cksel_d;
  logic [4:0] hold;
  logic       chg_hold;
  localparam logic [4:0] CHG_HOLD = 5'd16;   // clk_word cycles: >= 16 ns > one ref period

  wire cksel_chg = cksel_sync[1] ^ cksel_d;

  always_ff @(posedge clk_word or negedge rst_word_n)
    if (!rst_word_n) begin
      cksel_sync <= '0;
      cksel_d    <= 1'b0;
      hold       <= '0;
      chg_hold   <= 1'b0;
    end else begin
      cksel_sync <= {cksel_sync[0], cksel};
      cksel_d    <= cksel_sync[1];
      if (cksel_chg)      hold <= CHG_HOLD;
      else if (hold != 0) hold <= hold - 5'd1;
      chg_hold <= cksel_chg | (hold != 0);
    end

  // ================= ref_clk domain =================
  logic [1:0]  fst;
  logic [10:0] tmr;
  logic [10:0] nref_q;
  logic        discard;
  logic        mv;
  logic [1:0]  done_sync;         // two-flop synchroniser of done_tog
  logic        done_seen;
  logic [1:0]  chg_sync;          // two-flop synchroniser of chg_hold

  wire done_edge = done_sync[1] ^ done_seen;

  always_ff @(posedge ref_clk or negedge rst_ref_n)
    if (!rst_ref_n) begin
      fst       <= F_IDLE;
      gate      <= 1'b0;
      tmr       <= '0;
      nref_q    <= 11'd64;
      discard   <= 1'b0;
      mv        <= 1'b0;
      done_sync <= '0;
      done_seen <= 1'b0;
      chg_sync  <= '0;
      done      <= 1'b0;
      count     <= '0;
      moved     <= 1'b0;
    end else begin
      done_sync <= {done_sync[0], done_tog};
      done_seen <= done_sync[1];      // edges seen while idle are stale and dropped
      chg_sync  <= {chg_sync[0], chg_hold};
      done      <= 1'b0;
      case (fst)
        F_IDLE:
          if (start && !abort) begin
            gate    <= 1'b1;
            tmr     <= '0;
            nref_q  <= nref;
            mv      <= 1'b0;
            discard <= 1'b0;
            fst     <= F_GATE;
          end
        F_GATE: begin
          if (chg_sync[1]) mv <= 1'b1;
          if (abort) begin
            gate    <= 1'b0;
            discard <= 1'b1;
            tmr     <= '0;
            fst     <= F_WAIT;
          end else if (tmr == nref_q - 11'd1) begin     // gate high for nref periods
            gate <= 1'b0;
            tmr  <= '0;
            fst  <= F_WAIT;
          end else begin
            tmr <= tmr + 11'd1;
          end
        end
        F_WAIT: begin
          if (chg_sync[1]) mv <= 1'b1;
          if (abort) discard <= 1'b1;
          if (done_edge) begin                          // count held in clk_word: copy it
            fst <= F_IDLE;
            if (!discard && !abort) begin
              count <= cnt;
              moved <= mv | chg_sync[1];
              done  <= 1'b1;
            end
          end else if (tmr == WAIT_MAX - 1) begin       // no word clock: count 0
            fst <= F_IDLE;
            if (!discard && !abort) begin
              count <= '0;
              moved <= mv | chg_sync[1];
              done  <= 1'b1;
            end
          end else begin
            tmr <= tmr + 11'd1;
          end
        end
        default: fst <= F_IDLE;
      endcase
    end

  assign busy = (fst != F_IDLE);
endmodule
