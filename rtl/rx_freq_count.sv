// rx_freq_count: counts clk_word cycles in a window of nref ref_clk periods (64 in BAND, 128
// in ACQUIRE, 1024 in TRACK) and tells whether cksel changed during the window. The window's
// gate crosses to clk_word through gate_sync, the count returns by a toggle handshake
// (done_sync), and cksel changes, stretched on clk_word, return through chg_sync.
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
  // ================= clk_word domain =================
  logic        gate;              // ref_clk flop, below
  logic [1:0]  gate_sync;         // two-flop synchroniser of gate
  logic        gate_before;       // gate_sync[1] one cycle earlier
  logic [15:0] cycles;            // held after the gate falls; bit 15 stops it (no wrap)
  logic        done_tog;

  always_ff @(posedge clk_word or negedge rst_word_n)
    if (!rst_word_n) begin
      gate_sync   <= '0;
      gate_before <= 1'b0;
      cycles      <= '0;
      done_tog    <= 1'b0;
    end else begin
      gate_sync   <= {gate_sync[0], gate};
      gate_before <= gate_sync[1];
      if (gate_sync[1] && !gate_before)      cycles <= 16'd1;      // the window's first cycle
      else if (gate_sync[1] && !cycles[15]) cycles <= cycles + 16'd1;
      if (!gate_sync[1] && gate_before)      done_tog <= ~done_tog; // window over: count held
    end

  // cksel watcher: a change holds chg_hold high for CHANGE_HOLD cycles or more, so that
  // ref_clk samples it
  localparam logic [4:0] CHANGE_HOLD = 5'd16;   // clk_word cycles: >= 16 ns > one ref period
  logic [1:0] cksel_sync;         // two-flop synchroniser of cksel
  logic       cksel_before;
  logic [4:0] hold_timer;
  logic       chg_hold;

  wire cksel_change = cksel_sync[1] ^ cksel_before;

  always_ff @(posedge clk_word or negedge rst_word_n)
    if (!rst_word_n) begin
      cksel_sync   <= '0;
      cksel_before <= 1'b0;
      hold_timer   <= '0;
      chg_hold     <= 1'b0;
    end else begin
      cksel_sync   <= {cksel_sync[0], cksel};
      cksel_before <= cksel_sync[1];
      if (cksel_change)         hold_timer <= CHANGE_HOLD;
      else if (hold_timer != 0) hold_timer <= hold_timer - 5'd1;
      chg_hold     <= cksel_change | (hold_timer != 0);
    end

  // ================= ref_clk domain =================
  typedef enum logic [1:0] {
    IDLE  = 2'd0,
    GATE  = 2'd1,      // the gate is high for nref periods
    DRAIN = 2'd2       // the gate fell: wait for the count
  } state_t;

  state_t      state, state_next;
  logic [10:0] timer, timer_next;
  logic [10:0] window, window_next;      // nref, read at start
  logic        discard, discard_next;    // the window was aborted: no done
  logic        moved_seen, moved_seen_next;
  logic        done_next, moved_next;
  logic [15:0] count_next;
  logic [1:0]  done_sync;                // two-flop synchroniser of done_tog
  logic        done_seen;
  logic [1:0]  chg_sync;                 // two-flop synchroniser of chg_hold

  wire done_edge      = done_sync[1] ^ done_seen;
  wire cksel_moved    = chg_sync[1];
  wire window_start   = start && !abort;
  wire window_over    = (timer == window - 11'd1);      // the gate was high for nref periods
  wire count_lost     = (timer == WAIT_MAX - 1);        // no word clock: count 0
  wire result_kept    = !discard && !abort;

  always_comb begin
    state_next      = state;
    timer_next      = timer;
    window_next     = window;
    discard_next    = discard;
    moved_seen_next = moved_seen;
    done_next       = 1'b0;
    count_next      = count;
    moved_next      = moved;
    case (state)
      IDLE:
        if (window_start) begin
          timer_next      = '0;
          window_next     = nref;
          moved_seen_next = 1'b0;
          discard_next    = 1'b0;
          state_next      = GATE;
        end
      GATE: begin
        if (cksel_moved) moved_seen_next = 1'b1;
        if (abort) begin
          discard_next = 1'b1;
          timer_next   = '0;
          state_next   = DRAIN;
        end else if (window_over) begin
          timer_next = '0;
          state_next = DRAIN;
        end else begin
          timer_next = timer + 11'd1;
        end
      end
      DRAIN: begin
        if (cksel_moved) moved_seen_next = 1'b1;
        if (abort) discard_next = 1'b1;
        if (done_edge || count_lost) begin          // the count is held in clk_word: copy it
          state_next = IDLE;
          if (result_kept) begin
            count_next = done_edge ? cycles : '0;
            moved_next = moved_seen | cksel_moved;
            done_next  = 1'b1;
          end
        end else begin
          timer_next = timer + 11'd1;
        end
      end
      default: state_next = IDLE;
    endcase
  end

  always_ff @(posedge ref_clk or negedge rst_ref_n)
    if (!rst_ref_n) begin
      state      <= IDLE;
      gate       <= 1'b0;
      timer      <= '0;
      window     <= 11'd64;
      discard    <= 1'b0;
      moved_seen <= 1'b0;
      done_sync  <= '0;
      done_seen  <= 1'b0;
      chg_sync   <= '0;
      done       <= 1'b0;
      count      <= '0;
      moved      <= 1'b0;
    end else begin
      done_sync  <= {done_sync[0], done_tog};
      done_seen  <= done_sync[1];      // edges seen while idle are stale and dropped
      chg_sync   <= {chg_sync[0], chg_hold};
      state      <= state_next;
      gate       <= (state_next == GATE);
      timer      <= timer_next;
      window     <= window_next;
      discard    <= discard_next;
      moved_seen <= moved_seen_next;
      done       <= done_next;
      count      <= count_next;
      moved      <= moved_next;
    end

  assign busy = (state != IDLE);
endmodule
