// rx_prbs_check: PRBS7 / PRBS31 checker of the received words. It seeds itself from the
// received bits, locks after LOCK_WORDS clean words, then runs free and counts each wrong
// bit once; LOSE_WORDS bad words in a row drop the lock. Three clk_word pipeline stages feed
// saturating 32-bit counters kept as bytes with registered carries; the counters and the
// lock flag reach ref_clk by a snapshot handshake (snap_req_sync, snap_ack_sync).
module rx_prbs_check #(
  parameter int LOCK_WORDS = 8,      // clean words to lock: 128 bits, four times PRBS31's 31
  parameter int LOSE_WORDS = 8,      // bad words in a row to drop the lock
  parameter int BAD_BITS   = 4       // mismatches that make a word bad (a bit error rate
                                     // of 1e-2 gives 0.16 a word; misalignment ~8)
) (
  input  logic        clk_word,
  input  logic        rst_word_n,
  input  logic        ref_clk,
  input  logic        rst_ref_n,
  input  logic [15:0] word,
  input  logic        word_valid,
  input  logic        prbs_mode,     // ref_clk register: 0 = PRBS7, 1 = PRBS31
  input  logic        clear,         // ref_clk pulse: zero both counters
  output logic [31:0] err_count,     // ref_clk copies
  output logic [31:0] bit_count,
  output logic        prbs_locked
);
  // Taps, b[n] = b[n - A] ^ b[n - B]
  localparam int P7_A  = 7;
  localparam int P7_B  = 6;          // PRBS7: x^7 + x^6 + 1
  localparam int P31_A = 31;
  localparam int P31_B = 28;         // PRBS31: x^31 + x^28 + 1

  // ================= clk_word domain =================
  logic [1:0] prbs_mode_sync;        // two-flop synchroniser of prbs_mode
  logic       mode_before;
  logic [1:0] clr_sync;              // two-flop synchroniser of clr_tog
  logic       clr_seen;
  logic       clr_tog;               // ref_clk flop, below

  wire mode        = prbs_mode_sync[1];
  wire mode_change = mode ^ mode_before;
  wire clear_event = clr_sync[1] ^ clr_seen;

  // seq[30:0] is the history (seq[30] the bit just before word[0]); seq[31 + i] is bit i of
  // this word: the received bit while seeding, the predicted bit while locked.
  // Returns {predicted[15:0], seq[46:0]}.
  function automatic logic [62:0] chain(input logic [30:0] h, input logic [15:0] w,
                                        input logic free, input logic p31);
    logic [46:0] s;
    logic [15:0] e;
    s = {16'h0000, h};
    for (int i = 0; i < 16; i++) begin
      e[i]      = p31 ? (s[31 + i - P31_A] ^ s[31 + i - P31_B])
                      : (s[31 + i - P7_A]  ^ s[31 + i - P7_B]);
      s[31 + i] = free ? e[i] : w[i];
    end
    return {e, s};
  endfunction

  logic [30:0] history;
  logic        locked;
  // the four cases computed apart, each shallow (seeding: one XOR of received bits;
  // locked: an XOR of at most a few history bits), then picked: no mode or lock multiplexer
  // sits inside the chain
  logic [62:0] chain7_seed, chain7_free, chain31_seed, chain31_free;
  assign chain7_seed  = chain(history, word, 1'b0, 1'b0);
  assign chain7_free  = chain(history, word, 1'b1, 1'b0);
  assign chain31_seed = chain(history, word, 1'b0, 1'b1);
  assign chain31_free = chain(history, word, 1'b1, 1'b1);
  wire [62:0] chained   = mode ? (locked ? chain31_free : chain31_seed)
                               : (locked ? chain7_free : chain7_seed);
  wire [15:0] predicted = chained[62:47];
  wire [46:0] seq       = chained[46:0];
  // the history left after this word is not all zero (PRBS7 never has 7 zeros in a row,
  // PRBS31 never 31)
  wire history_nonzero = mode ? (|seq[46:16]) : (|seq[46:40]);

  // stage 1
  logic [15:0] mismatch_s1;
  logic        valid_s1, locked_s1, nonzero_s1;
  // stage 2
  logic [4:0]  errors_s2;
  logic        valid_s2, locked_s2, clean_s2;
  logic [$clog2(LOCK_WORDS + 1)-1:0] good_words;
  logic [$clog2(LOSE_WORDS + 1)-1:0] bad_words;

  logic [4:0] mismatch_ones;
  rx_count_ones #(.WIDTH(16)) u_mismatch_ones (.bits(mismatch_s1), .ones(mismatch_ones));

  // stage 3: the counters, of words predicted while locked (16 bits a word)
  logic [31:0] err_bytes, bit_bytes;
  logic [3:1]  err_carries, bit_carries;
  logic        err_saturated, bit_saturated;
  wire         count_word = valid_s2 && locked_s2;

  rx_byte_counter u_errors (
    .clk(clk_word), .rst_n(rst_word_n), .clear(clear_event), .add(count_word),
    .amount(errors_s2), .bytes(err_bytes), .carries(err_carries), .saturated(err_saturated)
  );
  rx_byte_counter u_bits (
    .clk(clk_word), .rst_n(rst_word_n), .clear(clear_event), .add(count_word),
    .amount(5'd16), .bytes(bit_bytes), .carries(bit_carries), .saturated(bit_saturated)
  );

  always_ff @(posedge clk_word or negedge rst_word_n)
    if (!rst_word_n) begin
      prbs_mode_sync <= '0;
      mode_before    <= 1'b0;
      clr_sync       <= '0;
      clr_seen       <= 1'b0;
      history        <= '0;
      locked         <= 1'b0;
      mismatch_s1    <= '0;
      valid_s1       <= 1'b0;
      locked_s1      <= 1'b0;
      nonzero_s1     <= 1'b0;
      errors_s2      <= '0;
      valid_s2       <= 1'b0;
      locked_s2      <= 1'b0;
      clean_s2       <= 1'b0;
      good_words     <= '0;
      bad_words      <= '0;
    end else begin
      prbs_mode_sync <= {prbs_mode_sync[0], prbs_mode};
      mode_before    <= mode;
      clr_sync       <= {clr_sync[0], clr_tog};
      clr_seen       <= clr_sync[1];

      // stage 1: prediction and mismatches
      if (word_valid) history <= seq[46:16];
      mismatch_s1 <= word ^ predicted;
      valid_s1    <= word_valid & ~mode_change;
      locked_s1   <= locked;
      nonzero_s1  <= history_nonzero;

      // stage 2: count the mismatches
      errors_s2 <= mismatch_ones;
      valid_s2  <= valid_s1 & ~mode_change;
      locked_s2 <= locked_s1;
      clean_s2  <= (mismatch_s1 == 16'h0000) & nonzero_s1;

      // lock
      if (mode_change) begin
        locked     <= 1'b0;
        good_words <= '0;
        bad_words  <= '0;
      end else if (valid_s2 && !locked_s2 && !locked) begin     // seeding
        if (!clean_s2) good_words <= '0;
        else if (good_words == LOCK_WORDS - 1) begin
          locked     <= 1'b1;
          good_words <= '0;
          bad_words  <= '0;
        end else good_words <= good_words + 1'b1;
      end else if (valid_s2 && locked_s2 && locked) begin       // locked
        if (errors_s2 < BAD_BITS) bad_words <= '0;
        else if (bad_words == LOSE_WORDS - 1) begin
          locked     <= 1'b0;
          bad_words  <= '0;
          good_words <= '0;
        end else bad_words <= bad_words + 1'b1;
      end
    end

  // snapshot for ref_clk
  logic [1:0]  snap_req_sync;        // two-flop synchroniser of snap_req
  logic        snap_ack;
  logic        snap_req;             // ref_clk flop, below
  logic [31:0] snap_err_bytes, snap_bit_bytes;
  logic [3:1]  snap_err_carries, snap_bit_carries;
  logic        snap_err_saturated, snap_bit_saturated;
  logic        snap_lock;

  always_ff @(posedge clk_word or negedge rst_word_n)
    if (!rst_word_n) begin
      snap_req_sync      <= '0;
      snap_ack           <= 1'b0;
      snap_err_bytes     <= '0;
      snap_bit_bytes     <= '0;
      snap_err_carries   <= '0;
      snap_bit_carries   <= '0;
      snap_err_saturated <= 1'b0;
      snap_bit_saturated <= 1'b0;
      snap_lock          <= 1'b0;
    end else begin
      snap_req_sync <= {snap_req_sync[0], snap_req};
      if (snap_req_sync[1] != snap_ack) begin
        snap_err_bytes     <= err_bytes;
        snap_bit_bytes     <= bit_bytes;
        snap_err_carries   <= err_carries;
        snap_bit_carries   <= bit_carries;
        snap_err_saturated <= err_saturated;
        snap_bit_saturated <= bit_saturated;
        snap_lock          <= locked;
        snap_ack           <= snap_req_sync[1];
      end
    end

  // ================= ref_clk domain =================
  logic [1:0] snap_ack_sync;         // two-flop synchroniser of snap_ack

  // a counter's value from its bytes, pending carries and saturation
  function automatic logic [31:0] total(input logic [31:0] b, input logic [3:1] c,
                                        input logic sat);
    logic [32:0] t;
    t = {1'b0, b} + {8'h00, c[3], 7'h00, c[2], 7'h00, c[1], 8'h00};
    return (sat || t[32]) ? 32'hFFFF_FFFF : t[31:0];
  endfunction

  always_ff @(posedge ref_clk or negedge rst_ref_n)
    if (!rst_ref_n) begin
      clr_tog       <= 1'b0;
      snap_req      <= 1'b0;
      snap_ack_sync <= '0;
      err_count     <= '0;
      bit_count     <= '0;
      prbs_locked   <= 1'b0;
    end else begin
      if (clear) clr_tog <= ~clr_tog;
      snap_ack_sync <= {snap_ack_sync[0], snap_ack};
      if (snap_ack_sync[1] == snap_req) begin   // snap_* held since the ack: copy, ask again
        err_count   <= total(snap_err_bytes, snap_err_carries, snap_err_saturated);
        bit_count   <= total(snap_bit_bytes, snap_bit_carries, snap_bit_saturated);
        prbs_locked <= snap_lock;
        snap_req    <= ~snap_req;
      end
    end
endmodule
