// rx_prbs_check: PRBS7 / PRBS31 checker of the received words (Architecture, "Logic").
//
// Sequences (the far end's generator, b[n] = b[n-A] ^ b[n-B]):
//   PRBS7  x^7 + x^6 + 1     b[n] = b[n-7] ^ b[n-6]
//   PRBS31 x^31 + x^28 + 1   b[n] = b[n-31] ^ b[n-28]
// word[0] is the earliest bit of a word (rx_deser16).
//
// Self-seeding: while not locked, each bit is predicted from the received bits before it
// (the history `hist` holds the last 31 received bits); LOCK_WORDS consecutive words with
// no mismatch and a non-zero history (the all-zero state is no PRBS) make it locked. While
// locked, the history runs on the predicted bits, so the checker is a free-running copy of
// the generator and each wrong bit counts once. LOSE_WORDS consecutive words with at least
// BAD_BITS mismatches (a misaligned copy shows ~8 a word) drop the lock, and it seeds
// again. A change of prbs_mode drops the lock.
//
// Pipeline on clk_word (1.0 ns sign-off period): stage 1 registers the 16 mismatches,
// stage 2 their count, stage 3 adds to the counters. Counters count only words predicted
// while locked: bits (16 a word) and errors, both 32-bit and saturating; clear sets both
// to zero. Each counter is four bytes with registered carries between them (no carry chain
// longer than a byte in a clk_word cycle); the ref_clk side adds bytes and carries.
//
// Crossings: prbs_mode (quasi-static) enters clk_word through prbs_mode_sync (two flops);
// clear (a ref_clk pulse) toggles clr_tog, which enters through clr_sync (two flops). The
// counters and the lock flag reach ref_clk by a handshake: ref_clk toggles snap_req,
// clk_word (snap_req_sync, two flops) copies them into the snap_* registers and returns
// snap_ack; ref_clk (snap_ack_sync, two flops) then copies snap_* into its outputs and asks
// again at once. The outputs are at most a few ref periods old.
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
  logic       mode_d;
  logic [1:0] clr_sync;              // two-flop synchroniser of clr_tog
  logic       clr_seen;
  logic       clr_tog;               // ref_clk flop, below

  wire mode     = prbs_mode_sync[1];
  wire mode_chg = mode ^ mode_d;
  wire clr_evt  = clr_sync[1] ^ clr_seen;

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

  logic [30:0] hist;
  logic        locked;
  // the four cases computed apart, each shallow (seeding: one XOR of received bits;
  // locked: an XOR of at most a few history bits), then picked: no mode or lock multiplexer
  // sits inside the chain
  logic [62:0] ch7s, ch7f, ch31s, ch31f;
  assign ch7s  = chain(hist, word, 1'b0, 1'b0);
  assign ch7f  = chain(hist, word, 1'b1, 1'b0);
  assign ch31s = chain(hist, word, 1'b0, 1'b1);
  assign ch31f = chain(hist, word, 1'b1, 1'b1);
  wire [62:0] ch = mode ? (locked ? ch31f : ch31s) : (locked ? ch7f : ch7s);
  wire [15:0] pred = ch[62:47];
  wire [46:0] seq  = ch[46:0];
  // the history left after this word is not all zero (PRBS7 never has 7 zeros in a row,
  // PRBS31 never 31)
  wire nz = mode ? (|seq[46:16]) : (|seq[46:40]);

  // stage 1
  logic [15:0] mis1;
  logic        v1, lk1, nz1;
  // stage 2
  logic [4:0]  pc2;
  logic        v2, lk2, clean2;
  logic [$clog2(LOCK_WORDS + 1)-1:0] good;
  logic [$clog2(LOSE_WORDS + 1)-1:0] bad;

  function automatic logic [4:0] ones16(input logic [15:0] v);
    logic [4:0] n;
    n = '0;
    for (int k = 0; k < 16; k++) n = n + {4'b0000, v[k]};
    return n;
  endfunction

  // Counters as four bytes with registered carries between them, so that no carry chain
  // is longer than a byte in one clk_word cycle: the value is the sum of the bytes and the
  // pending carries (c[k] weighs 256^k), plus saturation once the top byte overflows. The
  // ref_clk side adds them up (it has 10 ns).
  logic [31:0] eb, bb;                 // bytes of the error and bit counters
  logic [3:1]  ec, bc;                 // pending carries into bytes 1..3
  logic        esat, bsat;
  logic [8:0]  e0_sum, b0_sum;
  assign e0_sum = {1'b0, eb[7:0]} + {4'h0, pc2};
  assign b0_sum = {1'b0, bb[7:0]} + 9'd16;

  always_ff @(posedge clk_word or negedge rst_word_n)
    if (!rst_word_n) begin
      prbs_mode_sync <= '0;
      mode_d   <= 1'b0;
      clr_sync <= '0;
      clr_seen <= 1'b0;
      hist     <= '0;
      locked   <= 1'b0;
      mis1     <= '0;
      v1       <= 1'b0;
      lk1      <= 1'b0;
      nz1      <= 1'b0;
      pc2      <= '0;
      v2       <= 1'b0;
      lk2      <= 1'b0;
      clean2   <= 1'b0;
      good     <= '0;
      bad      <= '0;
      eb       <= '0;
      bb       <= '0;
      ec       <= '0;
      bc       <= '0;
      esat     <= 1'b0;
      bsat     <= 1'b0;
    end else begin
      prbs_mode_sync <= {prbs_mode_sync[0], prbs_mode};
      mode_d   <= mode;
      clr_sync <= {clr_sync[0], clr_tog};
      clr_seen <= clr_sync[1];

      // stage 1: prediction and mismatches
      if (word_valid) hist <= seq[46:16];
      mis1 <= word ^ pred;
      v1   <= word_valid & ~mode_chg;
      lk1  <= locked;
      nz1  <= nz;

      // stage 2: count the mismatches
      pc2    <= ones16(mis1);
      v2     <= v1 & ~mode_chg;
      lk2    <= lk1;
      clean2 <= (mis1 == 16'h0000) & nz1;

      // lock
      if (mode_chg) begin
        locked <= 1'b0;
        good   <= '0;
        bad    <= '0;
      end else if (v2 && !lk2 && !locked) begin          // seeding
        if (!clean2)                   good <= '0;
        else if (good == LOCK_WORDS - 1) begin
          locked <= 1'b1;
          good   <= '0;
          bad    <= '0;
        end else                       good <= good + 1'b1;
      end else if (v2 && lk2 && locked) begin            // locked
        if (pc2 < BAD_BITS)            bad <= '0;
        else if (bad == LOSE_WORDS - 1) begin
          locked <= 1'b0;
          bad    <= '0;
          good   <= '0;
        end else                       bad <= bad + 1'b1;
      end

      // stage 3: counters (bytes with registered carries), saturating
      if (clr_evt) begin
        eb   <= '0;
        bb   <= '0;
        ec   <= '0;
        bc   <= '0;
        esat <= 1'b0;
        bsat <= 1'b0;
      end else begin
        // bytes 1..3 take the carry of the byte below one cycle late
        eb[15:8]  <= eb[15:8]  + {7'h00, ec[1]};
        ec[2]     <= ec[1] & (&eb[15:8]);
        eb[23:16] <= eb[23:16] + {7'h00, ec[2]};
        ec[3]     <= ec[2] & (&eb[23:16]);
        eb[31:24] <= eb[31:24] + {7'h00, ec[3]};
        if (ec[3] & (&eb[31:24])) esat <= 1'b1;    // passed 2^32 - 1
        bb[15:8]  <= bb[15:8]  + {7'h00, bc[1]};
        bc[2]     <= bc[1] & (&bb[15:8]);
        bb[23:16] <= bb[23:16] + {7'h00, bc[2]};
        bc[3]     <= bc[2] & (&bb[23:16]);
        bb[31:24] <= bb[31:24] + {7'h00, bc[3]};
        if (bc[3] & (&bb[31:24])) bsat <= 1'b1;
        // byte 0 takes this word's errors and 16 bits
        if (v2 && lk2) begin
          eb[7:0] <= e0_sum[7:0];
          ec[1]   <= e0_sum[8];
          bb[7:0] <= b0_sum[7:0];
          bc[1]   <= b0_sum[8];
        end else begin
          ec[1] <= 1'b0;
          bc[1] <= 1'b0;
        end
      end
    end

  // snapshot for ref_clk
  logic [1:0]  snap_req_sync;        // two-flop synchroniser of snap_req
  logic        snap_ack;
  logic        snap_req;             // ref_clk flop, below
  logic [31:0] snap_eb, snap_bb;
  logic [3:1]  snap_ec, snap_bc;
  logic        snap_esat, snap_bsat;
  logic        snap_lock;

  always_ff @(posedge clk_word or negedge rst_word_n)
    if (!rst_word_n) begin
      snap_req_sync <= '0;
      snap_ack      <= 1'b0;
      snap_eb       <= '0;
      snap_bb       <= '0;
      snap_ec       <= '0;
      snap_bc       <= '0;
      snap_esat     <= 1'b0;
      snap_bsat     <= 1'b0;
      snap_lock     <= 1'b0;
    end else begin
      snap_req_sync <= {snap_req_sync[0], snap_req};
      if (snap_req_sync[1] != snap_ack) begin
        snap_eb   <= eb;
        snap_bb   <= bb;
        snap_ec   <= ec;
        snap_bc   <= bc;
        snap_esat <= esat;
        snap_bsat <= bsat;
        snap_lock <= locked;
        snap_ack  <= snap_req_sync[1];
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
        err_count   <= total(snap_eb, snap_ec, snap_esat);
        bit_count   <= total(snap_bb, snap_bc, snap_bsat);
        prbs_locked <= snap_lock;
        snap_req    <= ~snap_req;
      end
    end
endmodule
