// rx_cal_vote: one majority decision of the offset calibration. After a trim code change it
// waits SETTLE_WORDS words, then counts the chosen latch's bits over VOTE_WORDS words and
// decides 1 when more than THRESHOLD are 1. start crosses to clk_word as a toggle (req_sync)
// and the decision returns as one (ack_sync), read only once its flag has crossed.
module rx_cal_vote #(
  parameter int SETTLE_WORDS = 16,    // words waited after a code change (32 ns at 4 GHz):
                                      // the trim DAC and the latch inputs settle in far less
  parameter int VOTE_WORDS   = 64,    // words counted: 512 bits of one latch
  parameter int THRESHOLD    = 256    // decide 1 when the count of ones is above half of 512
) (
  input  logic        ref_clk,
  input  logic        rst_ref_n,
  input  logic        clk_word,
  input  logic        rst_word_n,
  // ref_clk side
  input  logic        start,          // pulse; taken only while !busy
  input  logic        sel_odd,        // 1: odd latch L2, 0: even latch L1
  output logic        busy,
  output logic        done,           // pulse: decision is new
  output logic        decision,
  // clk_word side
  input  logic [15:0] word,
  input  logic        word_valid
);
  // ================= ref_clk domain =================
  logic       req;
  logic       sel_q;
  logic [1:0] ack_sync;               // two-flop synchroniser of ack
  logic       ack;                    // clk_word flop, below
  logic       result_w;               // clk_word flop, below

  always_ff @(posedge ref_clk or negedge rst_ref_n)
    if (!rst_ref_n) begin
      req      <= 1'b0;
      sel_q    <= 1'b0;
      ack_sync <= '0;
      busy     <= 1'b0;
      done     <= 1'b0;
      decision <= 1'b0;
    end else begin
      ack_sync <= {ack_sync[0], ack};
      done     <= 1'b0;
      if (start && !busy) begin
        req   <= ~req;
        sel_q <= sel_odd;
        busy  <= 1'b1;
      end else if (busy && (ack_sync[1] == req)) begin
        busy     <= 1'b0;
        done     <= 1'b1;
        decision <= result_w;         // held by clk_word since ack
      end
    end

  // ================= clk_word domain =================
  typedef enum logic [1:0] {
    IDLE   = 2'd0,
    SETTLE = 2'd1,    // words pass uncounted while the new code settles
    COUNT  = 2'd2,
    DECIDE = 2'd3
  } state_t;

  state_t      state, state_next;
  logic [1:0]  req_sync;              // two-flop synchroniser of req
  logic        serving, serving_next; // the request being served
  logic        sel_w, sel_w_next;
  logic [6:0]  words, words_next;
  logic [9:0]  ones_total, ones_total_next;
  logic        result_next, ack_next;
  logic [3:0]  latch_ones;            // ones among the chosen latch's 8 bits of the last word
  logic        latch_ones_valid;      // latch_ones belongs to a valid word

  // the chosen latch's 8 bits of the current word: sel_odd counts the odd latch L2 (the
  // word's even indices), else the even latch L1 (its odd indices)
  logic [7:0] latch_bits;
  always_comb
    for (int k = 0; k < 8; k++)
      latch_bits[k] = sel_w ? word[2*k] : word[2*k + 1];

  logic [3:0] latch_bits_ones;
  rx_count_ones #(.WIDTH(8)) u_latch_ones (.bits(latch_bits), .ones(latch_bits_ones));

  wire request_level = req_sync[1];
  wire request_new   = (request_level != ack);
  // the word of the last settle cycle is the first counted (latch_ones lags by one cycle)
  wire settle_done = (words == SETTLE_WORDS);
  wire count_done  = (words == VOTE_WORDS - 1);

  always_comb begin
    state_next      = state;
    serving_next    = serving;
    sel_w_next      = sel_w;
    words_next      = words;
    ones_total_next = ones_total;
    result_next     = result_w;
    ack_next        = ack;
    case (state)
      IDLE:
        if (request_new) begin
          serving_next = request_level;
          sel_w_next   = sel_q;           // held by ref_clk since req toggled
          words_next   = '0;
          state_next   = SETTLE;
        end
      SETTLE:
        if (word_valid) begin
          if (settle_done) begin
            words_next      = '0;
            ones_total_next = '0;
            state_next      = COUNT;
          end else begin
            words_next = words + 7'd1;
          end
        end
      COUNT:
        if (latch_ones_valid) begin
          ones_total_next = ones_total + {6'b000000, latch_ones};
          if (count_done) state_next = DECIDE;
          else            words_next = words + 7'd1;
        end
      default: begin                      // DECIDE
        result_next = (ones_total > THRESHOLD);
        ack_next    = serving;
        state_next  = IDLE;
      end
    endcase
  end

  always_ff @(posedge clk_word or negedge rst_word_n)
    if (!rst_word_n) begin
      req_sync         <= '0;
      ack              <= 1'b0;
      serving          <= 1'b0;
      sel_w            <= 1'b0;
      state            <= IDLE;
      words            <= '0;
      latch_ones       <= '0;
      latch_ones_valid <= 1'b0;
      ones_total       <= '0;
      result_w         <= 1'b0;
    end else begin
      req_sync         <= {req_sync[0], req};
      latch_ones       <= latch_bits_ones;   // pipeline: count one cycle, add the next
      latch_ones_valid <= word_valid;
      ack              <= ack_next;
      serving          <= serving_next;
      sel_w            <= sel_w_next;
      state            <= state_next;
      words            <= words_next;
      ones_total       <= ones_total_next;
      result_w         <= result_next;
    end
endmodule
