// rx_cal_vote: one majority decision of the offset calibration, counted on clk_word
// (Architecture, "Logic"; the calibration's statement is model/calibration.py, "A decision
// is a majority vote").
//
// A decision: after the trim code has changed, wait SETTLE_WORDS words, then count the
// chosen latch's bits over VOTE_WORDS words (8 bits of that latch a word, 512 in all) and
// decide 1 when more than THRESHOLD are 1. The latch: sel_odd = 1 counts the odd latch L2
// (word's even indices), sel_odd = 0 the even latch L1 (word's odd indices).
//
// Handshake (ref_clk <-> clk_word): start toggles req and latches sel; clk_word sees req
// through req_sync (two flops) and reads sel, held since the toggle; when the vote is done
// it holds res_w and returns ack = req; ref_clk sees ack through ack_sync (two flops) and
// then reads res_w, held until the next request. busy is high from start until that ack.
// The sequencer asks only while !busy and one ref period after it changed the code, so
// every word waited for and counted follows the code change.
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
  logic       res_w;                  // clk_word flop, below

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
        decision <= res_w;            // held by clk_word since ack
      end
    end

  // ================= clk_word domain =================
  localparam logic [1:0] V_IDLE = 2'd0, V_SETTLE = 2'd1, V_COUNT = 2'd2, V_DONE = 2'd3;
  logic [1:0]  vst;
  logic [1:0]  req_sync;              // two-flop synchroniser of req
  logic        cur;                   // the request being served
  logic        sel_w;
  logic [6:0]  wcnt;
  logic [3:0]  pc;                    // ones among the chosen latch's 8 bits of the last word
  logic        pv;                    // pc belongs to a valid word
  logic [9:0]  acc;

  // the chosen latch's 8 bits of the current word
  logic [7:0] lbits;
  always_comb
    for (int k = 0; k < 8; k++)
      lbits[k] = sel_w ? word[2*k] : word[2*k + 1];

  function automatic logic [3:0] ones8(input logic [7:0] v);
    logic [3:0] n;
    n = '0;
    for (int k = 0; k < 8; k++) n = n + {3'b000, v[k]};
    return n;
  endfunction

  always_ff @(posedge clk_word or negedge rst_word_n)
    if (!rst_word_n) begin
      req_sync <= '0;
      ack      <= 1'b0;
      cur      <= 1'b0;
      sel_w    <= 1'b0;
      vst      <= V_IDLE;
      wcnt     <= '0;
      pc       <= '0;
      pv       <= 1'b0;
      acc      <= '0;
      res_w    <= 1'b0;
    end else begin
      req_sync <= {req_sync[0], req};
      pc       <= ones8(lbits);       // pipeline: count one cycle, add the next
      pv       <= word_valid;
      case (vst)
        V_IDLE:
          if (req_sync[1] != ack) begin
            cur   <= req_sync[1];
            sel_w <= sel_q;           // held by ref_clk since req toggled
            wcnt  <= '0;
            vst   <= V_SETTLE;
          end
        V_SETTLE:
          if (word_valid) begin
            // SETTLE_WORDS words pass uncounted; the word of the last settle cycle is the
            // first counted (pc lags the word by one cycle)
            if (wcnt == SETTLE_WORDS) begin
              wcnt <= '0;
              acc  <= '0;
              vst  <= V_COUNT;
            end else begin
              wcnt <= wcnt + 7'd1;
            end
          end
        V_COUNT:
          if (pv) begin
            acc <= acc + {6'b000000, pc};
            if (wcnt == VOTE_WORDS - 1) vst <= V_DONE;
            else                        wcnt <= wcnt + 7'd1;
          end
        V_DONE: begin
          res_w <= (acc > THRESHOLD);
          ack   <= cur;
          vst   <= V_IDLE;
        end
        default: vst <= V_IDLE;
      endcase
    end
endmodule
