// rx_sequencer: the lane's training on ref_clk (Architecture, "Logic"; design review R1,
// R2, R7, R10, R11; second review, cases S1 and S2). All times in ref periods of 10 ns.
//
// state  0 RESET     band 10000, lf_hold 1, cal_en 1, cps_en 0, trims 0. Leaves to
//                    CAL_CTLE once RESET_REF periods have passed, clk_word is alive
//                    (clk_ok) and vcm_ok is high (case S1). While vcm_ok stays low it
//                    waits; VCM_WAIT_REF periods of waiting after the first RESET_REF give
//                    FAIL code 1.
//        1 CAL_CTLE  cal_en 1, lf_hold 1: the CTLE trim, decided on the even latch (L1).
//        2 CAL_ODD   L2's trim (otrim), decided on the odd latch.
//        3 CAL_EVEN  L1's trim (etrim), decided on the even latch.
//                    Each trim as model/calibration.py states it: sign read first at code
//                    0 (s = first decision d0), then b4..b0 in turn, a bit kept while the
//                    decision equals d0; 6 decisions a trim, each a vote of rx_cal_vote
//                    asked one ref period after the code reached the output.
//                    vcm_ok low (after its synchroniser) in any CAL_* state abandons the
//                    calibration, whose decisions a dead common mode has made void (case
//                    S1): back to RESET with the trims 0 and RESET's timer from 0, so the
//                    calibration starts again at CAL_CTLE once vcm_ok is high, or FAIL
//                    code 1 follows as in RESET. A vote in flight is let finish and its
//                    decision dropped (a new vote starts only once it is done).
//        4 BAND      cal_en 0, lf_hold 1. Bisection on band[4:0] from 10000: for b4..b0
//                    the bit is kept when the count is not above BAND_TARGET (the ring
//                    rises with the band code). Then both final neighbours (lo = result,
//                    hi = lo + 1; 30 and 31 at the top) are counted and the one nearer to
//                    BAND_TARGET kept, lo on a tie (R11). Each count: band set, SETTLE_REF
//                    periods, then a BAND_REF window. A retry enters BAND with the
//                    neighbouring band instead (below if the last count was above its
//                    target, else above; held at 0 and 31), counts it once, no bisection.
//                    A retry waits in BAND, before its count, until vcm_ok is high (case
//                    S1); VCM_WAIT_REF periods of waiting there give FAIL code 1.
//        5 ACQUIRE   lf_hold 0, cps_en 1. Back-to-back LOCK_REF windows; lock = two
//                    consecutive windows each with a count of LOCK_TARGET +- LOCK_TOL and no
//                    cksel change seen (R1, R2). ACQ_TIMEOUT periods without lock: retry.
//        6 TRACK     lf_hold 0, cps_en 0, locked 1. MON_REF windows, MON_TARGET +- MON_TOL;
//                    two misses in a row: retry; a good window clears the retry count.
//        7 FAIL      cal_en 0, lf_hold 1, cps_en 0; holds fail_code until reset or restart.
// Retry: back to BAND on the neighbouring band; at most MAX_RETRIES, then FAIL with code 2
// (from ACQUIRE) or 3 (from TRACK). cps_en falls on every exit from ACQUIRE; the selection
// it leaves stays (the selector holds cksel).
//
// seq_rst_n is asynchronous: rst_n synchronised, and low while clk_dead (rx_clk_alive), so
// a dead word clock holds RESET at once. restart (a register write) is synchronous.
// The analog controls are flops (no decoder glitch reaches the ring or the loop filter);
// the register overrides are applied in those flops.
module rx_sequencer #(
  parameter int RESET_REF     = 16,    // periods in RESET before calibration may start
  parameter int VCM_WAIT_REF  = 1024,  // periods to wait for vcm_ok, then FAIL code 1
  parameter int SETTLE_REF    = 4,     // periods between a band change and its count
  parameter int BAND_REF      = 64,    // band window: 64 x 10 ns x 500 MHz = 320
  parameter int BAND_TARGET   = 320,
  parameter int LOCK_REF      = 128,   // lock window: 640; one count is 1563 ppm, so
  parameter int LOCK_TARGET   = 640,   // +-2 holds the +-300 ppm of the far end (R1)
  parameter int LOCK_TOL      = 2,
  parameter int MON_REF       = 1024,  // monitor window: 5120, +-6 = +-1000 ppm and one
  parameter int MON_TARGET    = 5120,  // count (R1)
  parameter int MON_TOL       = 6,
  parameter int ACQ_TIMEOUT   = 2048,  // ACQUIRE time-out: ~15 lock windows
  parameter int MAX_RETRIES   = 3
) (
  input  logic        ref_clk,
  input  logic        seq_rst_n,       // asynchronous, active low (see above)
  input  logic        restart,         // pulse from the registers
  input  logic        clk_ok,          // rx_clk_alive
  input  logic        vcm_ok,          // asynchronous
  // calibration vote (rx_cal_vote)
  output logic        vote_start,
  output logic        vote_odd,
  input  logic        vote_busy,
  input  logic        vote_done,
  input  logic        vote_bit,
  // frequency counter (rx_freq_count)
  output logic        fc_start,
  output logic        fc_abort,
  output logic [10:0] fc_nref,
  input  logic        fc_busy,
  input  logic        fc_done,
  input  logic [15:0] fc_count,
  input  logic        fc_moved,
  // overrides (rx_regs)
  input  logic        band_ovr_en,
  input  logic [4:0]  band_ovr,
  input  logic        trim_ovr_en,
  input  logic [5:0]  ctrim_ovr,       // {sign, magnitude}
  input  logic [5:0]  etrim_ovr,
  input  logic [5:0]  otrim_ovr,
  input  logic        cps_ovr_en,
  input  logic        cps_ovr_val,
  // controls of the lane
  output logic [4:0]  band,
  output logic        ctrim_s,
  output logic [4:0]  ctrim,
  output logic        etrim_s,
  output logic [4:0]  etrim,
  output logic        otrim_s,
  output logic [4:0]  otrim,
  output logic        cal_en,
  output logic        cps_en,
  output logic        lf_hold,
  // status
  output logic [3:0]  state,
  output logic [2:0]  fail_code,
  output logic        locked,
  output logic [1:0]  retries,
  output logic [5:0]  ctrim_cal,       // the sequencer's own codes {sign, magnitude}
  output logic [5:0]  etrim_cal,
  output logic [5:0]  otrim_cal
);
  localparam logic [3:0] S_RESET = 4'd0, S_CAL_CTLE = 4'd1, S_CAL_ODD = 4'd2,
                         S_CAL_EVEN = 4'd3, S_BAND = 4'd4, S_ACQUIRE = 4'd5,
                         S_TRACK = 4'd6, S_FAIL = 4'd7;
  // phases within a state
  localparam logic [1:0] P_SET = 2'd0,   // CAL: code just set; BAND: settling
                         P_ASK = 2'd1,   // start a vote or a count when its block is free
                         P_WAIT = 2'd2;  // wait for its result
  // what a BAND count is for
  localparam logic [2:0] B_SAR4 = 3'd0,  // B_SAR4..B_SAR0: bisection steps b4..b0
                         B_LO = 3'd5, B_HI = 3'd6, B_RETRY = 3'd7;

  logic [1:0]  vcm_ok_sync;            // two-flop synchroniser of vcm_ok
  logic [1:0]  ph;
  logic [11:0] tmr;
  logic [4:0]  band_i, band_sar, band_lo;
  logic [2:0]  bstep;
  logic [15:0] dist_lo;
  logic [2:0]  cal_step;               // decision 0..5 of the current trim
  logic        cal_d0;
  logic [4:0]  cal_m;                  // magnitude kept so far
  logic        prev_ok, miss, last_above, abort_q;

  wire in_cal = (state == S_CAL_CTLE) || (state == S_CAL_ODD) || (state == S_CAL_EVEN);

  // --- counts against their windows
  function automatic logic [15:0] count_dist(input logic [15:0] c, input int t);
    return (c > t) ? (c - t[15:0]) : (t[15:0] - c);
  endfunction
  wire [15:0] band_dist = count_dist(fc_count, BAND_TARGET);
  // lock window: count in range and no cksel change seen in the window (R1, R2)
  wire lock_win_ok = (count_dist(fc_count, LOCK_TARGET) <= LOCK_TOL) && !fc_moved;
  wire mon_win_ok  = (count_dist(fc_count, MON_TARGET) <= MON_TOL);
  logic [15:0] target_now;
  always_comb
    case (state)
      S_ACQUIRE: target_now = LOCK_TARGET[15:0];
      S_TRACK:   target_now = MON_TARGET[15:0];
      default:   target_now = BAND_TARGET[15:0];
    endcase

  assign fc_nref    = (state == S_ACQUIRE) ? LOCK_REF[10:0] :
                      (state == S_TRACK)   ? MON_REF[10:0]  : BAND_REF[10:0];
  assign fc_start   = (state == S_BAND || state == S_ACQUIRE || state == S_TRACK) &&
                      (ph == P_ASK) && !fc_busy;
  assign fc_abort   = abort_q || (state == S_RESET) || (state == S_FAIL);
  assign vote_start = in_cal && (ph == P_ASK) && !vote_busy;
  assign vote_odd   = (state == S_CAL_ODD);          // CTLE and L1 trims on the even latch

  // --- the code of the trim under calibration: trial or final
  logic [5:0] ctrim_i, etrim_i, otrim_i;   // {sign, magnitude}
  assign ctrim_cal = ctrim_i;
  assign etrim_cal = etrim_i;
  assign otrim_cal = otrim_i;

  function automatic logic [4:0] sar_bit(input logic [2:0] k);   // k = 1..5 -> b4..b0
    return 5'b10000 >> (k - 3'd1);
  endfunction

  // one decision of the trim under calibration (model/calibration.py): the code applied
  // now, the sign and magnitude kept after this decision, the code to apply next
  logic [5:0] cal_code_next;
  logic       cal_s_new;
  logic [4:0] cal_m_new;
  wire  [5:0] cal_code = (state == S_CAL_CTLE) ? ctrim_i :
                         (state == S_CAL_ODD)  ? otrim_i : etrim_i;
  wire        cal_code_s = cal_code[5];
  wire  [4:0] cal_code_m = cal_code[4:0];
  always_comb begin
    if (cal_step == 3'd0) begin                   // the sign, read at code 0: s = d0
      cal_s_new = vote_bit;
      cal_m_new = 5'd0;
    end else begin                                // keep the trial bit while d == d0
      cal_s_new = cal_code_s;
      cal_m_new = (vote_bit == cal_d0) ? cal_code_m : cal_m;
    end
    if (cal_step == 3'd5) cal_code_next = {cal_s_new, cal_m_new};              // final
    else                  cal_code_next = {cal_s_new, cal_m_new | sar_bit(cal_step + 3'd1)};
  end

  // bisection: keep the trial bit unless the count is above the target
  wire [4:0] sar = (fc_count > BAND_TARGET) ? band_sar : band_i;

  // next band of a retry: below if the last count was above its target, else above; a
  // count that arrives in the same period is the last one
  wire       above     = fc_done ? (fc_count > target_now) : last_above;
  wire [4:0] band_next = above ? ((band_i == 5'd0)  ? band_i : band_i - 5'd1)
                               : ((band_i == 5'd31) ? band_i : band_i + 5'd1);

  always_ff @(posedge ref_clk or negedge seq_rst_n)
    if (!seq_rst_n) begin
      vcm_ok_sync <= '0;
      state      <= S_RESET;
      ph         <= P_SET;
      tmr        <= '0;
      band_i     <= 5'b10000;
      band_sar   <= '0;
      band_lo    <= '0;
      bstep      <= B_SAR4;
      dist_lo    <= '0;
      cal_step   <= '0;
      cal_d0     <= 1'b0;
      cal_m      <= '0;
      ctrim_i    <= '0;
      etrim_i    <= '0;
      otrim_i    <= '0;
      prev_ok    <= 1'b0;
      miss       <= 1'b0;
      last_above <= 1'b0;
      abort_q    <= 1'b0;
      retries    <= '0;
      fail_code  <= '0;
    end else begin
      vcm_ok_sync <= {vcm_ok_sync[0], vcm_ok};
      abort_q     <= 1'b0;
      last_above  <= above;

      if (restart) begin
        state     <= S_RESET;
        ph        <= P_SET;
        tmr       <= '0;
        band_i    <= 5'b10000;
        ctrim_i   <= '0;
        etrim_i   <= '0;
        otrim_i   <= '0;
        retries   <= '0;
        fail_code <= '0;
        abort_q   <= 1'b1;
      end else begin
        case (state)
          // ------------------------------------------------------------------ RESET
          S_RESET: begin
            if (tmr != 12'hFFF) tmr <= tmr + 12'd1;
            if (tmr >= RESET_REF && clk_ok && vcm_ok_sync[1]) begin
              state    <= S_CAL_CTLE;
              ph       <= P_SET;
              cal_step <= '0;
            end else if (tmr >= RESET_REF + VCM_WAIT_REF - 1 && !vcm_ok_sync[1]) begin
              state     <= S_FAIL;
              fail_code <= 3'd1;
            end
          end
          // ---------------------------------------------------- CAL_CTLE, ODD, EVEN
          S_CAL_CTLE, S_CAL_ODD, S_CAL_EVEN: begin
            if (!vcm_ok_sync[1]) begin                 // common mode lost: start again (S1)
              state    <= S_RESET;
              ph       <= P_SET;
              tmr      <= '0;
              cal_step <= '0;
              ctrim_i  <= '0;
              etrim_i  <= '0;
              otrim_i  <= '0;
            end else
            case (ph)
              P_SET:  ph <= P_ASK;                     // the code reaches the output flop
              P_ASK:  if (!vote_busy) ph <= P_WAIT;    // vote_start is high this period
              default:
                if (vote_done) begin
                  cal_m <= cal_m_new;
                  ph    <= P_SET;
                  if (cal_step == 3'd0) cal_d0 <= vote_bit;
                  case (state)
                    S_CAL_CTLE: ctrim_i <= cal_code_next;
                    S_CAL_ODD:  otrim_i <= cal_code_next;
                    default:    etrim_i <= cal_code_next;
                  endcase
                  if (cal_step == 3'd5) begin          // trim done: its final code is set
                    cal_step <= '0;
                    case (state)
                      S_CAL_CTLE: state <= S_CAL_ODD;
                      S_CAL_ODD:  state <= S_CAL_EVEN;
                      default: begin
                        state    <= S_BAND;
                        bstep    <= B_SAR4;
                        band_sar <= '0;
                        band_i   <= 5'b10000;
                        tmr      <= '0;
                      end
                    endcase
                  end else begin
                    cal_step <= cal_step + 3'd1;
                  end
                end
            endcase
          end
          // ------------------------------------------------------------------- BAND
          S_BAND: begin
            case (ph)
              P_SET: begin                             // settle after the band change;
                tmr <= tmr + 12'd1;                    // a retry also waits for vcm_ok (S1)
                if (tmr >= SETTLE_REF && (bstep != B_RETRY || vcm_ok_sync[1])) begin
                  ph <= P_ASK;
                end else if (bstep == B_RETRY && tmr >= SETTLE_REF + VCM_WAIT_REF - 1) begin
                  state     <= S_FAIL;                 // vcm never came back: code 1
                  fail_code <= 3'd1;
                end
              end
              P_ASK: if (!fc_busy) ph <= P_WAIT;       // fc_start is high this period
              default:
                if (fc_done) begin
                  ph  <= P_SET;
                  tmr <= '0;
                  if (bstep <= 3'd4) begin             // bisection, b4 .. b0
                    band_sar <= sar;
                    if (bstep == 3'd4) begin           // then the final neighbours
                      band_lo <= (sar == 5'd31) ? 5'd30 : sar;
                      band_i  <= (sar == 5'd31) ? 5'd30 : sar;
                      bstep   <= B_LO;
                    end else begin
                      band_i <= sar | (5'b01000 >> bstep);
                      bstep  <= bstep + 3'd1;
                    end
                  end else if (bstep == B_LO) begin
                    dist_lo <= band_dist;
                    band_i  <= band_lo + 5'd1;
                    bstep   <= B_HI;
                  end else begin                       // B_HI or B_RETRY: to ACQUIRE
                    if (bstep == B_HI && !(band_dist < dist_lo)) band_i <= band_lo;
                    state   <= S_ACQUIRE;
                    ph      <= P_ASK;
                    prev_ok <= 1'b0;
                  end
                end
            endcase
          end
          // ---------------------------------------------------------------- ACQUIRE
          S_ACQUIRE: begin
            tmr <= tmr + 12'd1;
            if (ph == P_ASK && !fc_busy) ph <= P_WAIT;
            if (ph == P_WAIT && fc_done && lock_win_ok && prev_ok) begin
              state <= S_TRACK;                        // two good windows in a row
              ph    <= P_ASK;
              miss  <= 1'b0;
            end else if (tmr >= ACQ_TIMEOUT - 1) begin
              abort_q <= 1'b1;
              if (retries == MAX_RETRIES) begin
                state     <= S_FAIL;
                fail_code <= 3'd2;
              end else begin
                retries <= retries + 2'd1;
                band_i  <= band_next;
                bstep   <= B_RETRY;
                state   <= S_BAND;
                ph      <= P_SET;
                tmr     <= '0;
              end
            end else if (ph == P_WAIT && fc_done) begin
              prev_ok <= lock_win_ok;
              ph      <= P_ASK;                        // next window at once
            end
          end
          // ------------------------------------------------------------------ TRACK
          S_TRACK: begin
            if (ph == P_ASK && !fc_busy) ph <= P_WAIT;
            if (ph == P_WAIT && fc_done) begin
              ph <= P_ASK;
              if (mon_win_ok) begin
                miss    <= 1'b0;
                retries <= '0;
              end else if (!miss) begin
                miss <= 1'b1;
              end else if (retries == MAX_RETRIES) begin
                state     <= S_FAIL;
                fail_code <= 3'd3;
              end else begin
                retries <= retries + 2'd1;
                band_i  <= band_next;
                bstep   <= B_RETRY;
                state   <= S_BAND;
                ph      <= P_SET;
                tmr     <= '0;
              end
            end
          end
          // ------------------------------------------------------------------- FAIL
          default: ;                                   // hold until reset or restart
        endcase
      end
    end

  // --- the lane's controls: flops, overrides applied here
  wire cal_en_i  = (state == S_RESET) || in_cal;
  wire lf_hold_i = !(state == S_ACQUIRE || state == S_TRACK);
  wire cps_en_i  = (state == S_ACQUIRE);

  always_ff @(posedge ref_clk or negedge seq_rst_n)
    if (!seq_rst_n) begin
      band    <= 5'b10000;
      ctrim_s <= 1'b0;  ctrim <= '0;
      etrim_s <= 1'b0;  etrim <= '0;
      otrim_s <= 1'b0;  otrim <= '0;
      cal_en  <= 1'b1;
      lf_hold <= 1'b1;
      cps_en  <= 1'b0;
      locked  <= 1'b0;
    end else begin
      band                <= band_ovr_en ? band_ovr : band_i;
      {ctrim_s, ctrim}    <= trim_ovr_en ? ctrim_ovr : ctrim_i;
      {etrim_s, etrim}    <= trim_ovr_en ? etrim_ovr : etrim_i;
      {otrim_s, otrim}    <= trim_ovr_en ? otrim_ovr : otrim_i;
      cal_en              <= cal_en_i;
      lf_hold             <= lf_hold_i;
      cps_en              <= cps_ovr_en ? cps_ovr_val : cps_en_i;
      locked              <= (state == S_TRACK);
    end
endmodule
