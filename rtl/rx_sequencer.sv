// rx_sequencer: the lane's training on ref_clk (10 ns a period). From reset it calibrates
// the CTLE, odd-latch and even-latch trims, finds the ring's band by bisection, acquires
// lock with the charge pump on, then tracks the rate. An ACQUIRE time-out retries on the
// neighbouring band; a loss of lock in TRACK (e.g. the far end idle, design review P5)
// first retries on the band it was locked on, with the loop held in BAND, and moves to a
// neighbour only if that ACQUIRE times out. After three retries with no good monitor
// window since, the next time-out or loss is FAIL. The state and fail codes are the
// register map's. seq_rst_n is asynchronous (rst_n synchronised, or a dead word clock);
// restart is synchronous. The analog controls are flops, with the register overrides
// applied there.
module rx_sequencer #(
  parameter int RESET_REF     = 16,    // periods in RESET before calibration may start
  parameter int VCM_WAIT_REF  = 1024,  // periods to wait for vcm_ok, then FAIL code 1
  parameter int SETTLE_REF    = 4,     // periods between a band change and its count
  parameter int BAND_REF      = 64,    // band window: 64 x 10 ns x 500 MHz = 320
  parameter int BAND_TARGET   = 320,
  parameter int LOCK_REF      = 128,   // lock window: 640; one count is 1563 ppm, so
  parameter int LOCK_TARGET   = 640,   // +-2 holds the +-300 ppm of the far end
  parameter int LOCK_TOL      = 2,
  parameter int MON_REF       = 1024,  // monitor window: 5120, +-6 = +-1000 ppm and one
  parameter int MON_TARGET    = 5120,  // count
  parameter int MON_TOL       = 6,
  parameter int ACQ_TIMEOUT   = 2048,  // ACQUIRE time-out: ~15 lock windows
  parameter int MAX_RETRIES   = 3
) (
  input  logic        ref_clk,
  input  logic        seq_rst_n,       // asynchronous, active low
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
  // The values are the register map's (STATUS.state).
  typedef enum logic [3:0] {
    RESET    = 4'd0,
    CAL_CTLE = 4'd1,   // the CTLE trim, decided on the even latch
    CAL_ODD  = 4'd2,   // the odd latch's trim
    CAL_EVEN = 4'd3,   // the even latch's trim
    BAND     = 4'd4,
    ACQUIRE  = 4'd5,
    TRACK    = 4'd6,
    FAIL     = 4'd7
  } state_t;

  // the phase of a state's current vote or count
  typedef enum logic [1:0] {
    SETTLE  = 2'd0,    // CAL: the code was just set; BAND: the band settles
    REQUEST = 2'd1,    // start a vote or a count once its block is free
    AWAIT   = 2'd2     // wait for its result
  } phase_t;

  // what a BAND count is for
  typedef enum logic [2:0] {
    BISECT_B4 = 3'd0,  // BISECT_B4 .. BISECT_B0: the bisection's trial of band[4] .. band[0]
    BISECT_B3 = 3'd1,
    BISECT_B2 = 3'd2,
    BISECT_B1 = 3'd3,
    BISECT_B0 = 3'd4,
    LOWER     = 3'd5,  // the lower final neighbour
    UPPER     = 3'd6,  // the upper final neighbour
    RETRY     = 3'd7   // a retry's single count
  } band_step_t;

  // fail codes (STATUS.fail_code)
  localparam logic [2:0] FAIL_NO_VCM    = 3'd1;   // vcm_ok low for VCM_WAIT_REF (1024) periods, in RESET or at a retry
  localparam logic [2:0] FAIL_NO_LOCK   = 3'd2;   // no lock after the retries
  localparam logic [2:0] FAIL_LOCK_LOST = 3'd3;   // lock lost again after the retries
  localparam logic [2:0] LAST_CAL_STEP  = 3'd5;   // a trim: the sign, then 5 magnitude bits
  localparam logic [4:0] BAND_START     = 5'b10000;

  // ---- registers (current) and their next values
  state_t      current_state, next_state;
  phase_t      phase, phase_next;
  band_step_t  band_step, band_step_next;
  logic [11:0] timer, timer_next;
  logic [4:0]  band_code, band_code_next;          // the band the sequencer asks for
  logic [4:0]  band_bisect, band_bisect_next;      // the bits kept by the bisection so far
  logic [4:0]  band_lower, band_lower_next;        // the lower final neighbour
  logic [15:0] lower_distance, lower_distance_next;
  logic [2:0]  cal_step, cal_step_next;            // decision 0..5 of the current trim
  logic        cal_first, cal_first_next;          // the trim's first decision (its sign)
  logic [4:0]  cal_magnitude, cal_magnitude_next;  // magnitude kept so far
  logic [5:0]  ctrim_code, ctrim_code_next;        // {sign, magnitude}: trial or final
  logic [5:0]  etrim_code, etrim_code_next;
  logic [5:0]  otrim_code, otrim_code_next;
  logic        window_ok_before, window_ok_before_next;   // ACQUIRE: the last window was good
  logic        missed_once, missed_once_next;             // TRACK: the last window missed
  logic        above_last, above_last_next;               // the last count was above target
  logic        abort_count, abort_count_next;
  logic [1:0]  retries_next;
  logic [2:0]  fail_code_next;
  logic [1:0]  vcm_ok_sync;                        // two-flop synchroniser of vcm_ok

  assign state     = current_state;
  assign ctrim_cal = ctrim_code;
  assign etrim_cal = etrim_code;
  assign otrim_cal = otrim_code;

  wire vcm_ok_synced = vcm_ok_sync[1];
  wire in_cal = (current_state == CAL_CTLE) || (current_state == CAL_ODD) ||
                (current_state == CAL_EVEN);

  // ---- counts against their windows
  function automatic logic [15:0] count_distance(input logic [15:0] count, input int target);
    return (count > target) ? (count - target[15:0]) : (target[15:0] - count);
  endfunction
  wire [15:0] band_distance = count_distance(fc_count, BAND_TARGET);
  // a lock window: the count in range and no cksel change seen during the window
  wire lock_window_ok    = (count_distance(fc_count, LOCK_TARGET) <= LOCK_TOL) && !fc_moved;
  wire monitor_window_ok = (count_distance(fc_count, MON_TARGET) <= MON_TOL);
  logic [15:0] target_now;
  always_comb
    case (current_state)
      ACQUIRE: target_now = LOCK_TARGET[15:0];
      TRACK:   target_now = MON_TARGET[15:0];
      default: target_now = BAND_TARGET[15:0];
    endcase

  assign fc_nref    = (current_state == ACQUIRE) ? LOCK_REF[10:0] :
                      (current_state == TRACK)   ? MON_REF[10:0]  : BAND_REF[10:0];
  assign fc_start   = (current_state == BAND || current_state == ACQUIRE ||
                       current_state == TRACK) && (phase == REQUEST) && !fc_busy;
  assign fc_abort   = abort_count || (current_state == RESET) || (current_state == FAIL);
  assign vote_start = in_cal && (phase == REQUEST) && !vote_busy;
  assign vote_odd   = (current_state == CAL_ODD);   // the CTLE and even trims: even latch

  // ---- one decision of the trim under calibration (model/calibration.py): the sign is
  // the first decision, read at code 0; then each magnitude bit, b4 first, is kept while
  // the decision equals the first
  function automatic logic [4:0] trial_bit(input logic [2:0] step);   // 1..5 -> b4..b0
    return 5'b10000 >> (step - 3'd1);
  endfunction

  wire  [5:0] cal_code = (current_state == CAL_CTLE) ? ctrim_code :
                         (current_state == CAL_ODD)  ? otrim_code : etrim_code;
  wire        cal_code_sign      = cal_code[5];
  wire  [4:0] cal_code_magnitude = cal_code[4:0];
  logic       cal_sign_kept;
  logic [4:0] cal_magnitude_kept;
  logic [5:0] cal_code_next;
  always_comb begin
    if (cal_step == 3'd0) begin
      cal_sign_kept      = vote_bit;
      cal_magnitude_kept = 5'd0;
    end else begin
      cal_sign_kept      = cal_code_sign;
      cal_magnitude_kept = (vote_bit == cal_first) ? cal_code_magnitude : cal_magnitude;
    end
    if (cal_step == LAST_CAL_STEP) cal_code_next = {cal_sign_kept, cal_magnitude_kept};
    else cal_code_next = {cal_sign_kept, cal_magnitude_kept | trial_bit(cal_step + 3'd1)};
  end

  // ---- the band search: keep the trial bit unless the count is above the target
  wire [4:0] band_kept = (fc_count > BAND_TARGET) ? band_bisect : band_code;
  wire [4:0] band_final_lower = (band_kept == 5'd31) ? 5'd30 : band_kept;

  // the band of an ACQUIRE time-out's retry: below if the last count was above its
  // target, else above (held at 0 and 31); a count that returns in the same period is the
  // last one
  wire       above_target = fc_done ? (fc_count > target_now) : above_last;
  wire [4:0] band_neighbour = above_target ? ((band_code == 5'd0)  ? band_code : band_code - 5'd1)
                                           : ((band_code == 5'd31) ? band_code : band_code + 5'd1);

  // ---- named transitions
  wire reset_done      = (timer >= RESET_REF) && clk_ok && vcm_ok_synced;
  wire reset_vcm_gone  = (timer >= RESET_REF + VCM_WAIT_REF - 1) && !vcm_ok_synced;
  wire cal_vcm_lost    = !vcm_ok_synced;
  wire band_settled    = (timer >= SETTLE_REF) && (band_step != RETRY || vcm_ok_synced);
  wire retry_vcm_gone  = (band_step == RETRY) && (timer >= SETTLE_REF + VCM_WAIT_REF - 1);
  wire count_returned  = (phase == AWAIT) && fc_done;
  wire lock_reached    = count_returned && lock_window_ok && window_ok_before;
  wire acquire_timeout = (timer >= ACQ_TIMEOUT - 1);
  wire track_lost      = count_returned && !monitor_window_ok && missed_once;
  wire retries_used    = (retries == MAX_RETRIES);

  logic retry;                                     // leave ACQUIRE or TRACK for a retry
  logic to_reset;                                  // back to RESET with the trims at 0
  always_comb begin
    next_state          = current_state;
    phase_next          = phase;
    band_step_next      = band_step;
    timer_next          = timer;
    band_code_next      = band_code;
    band_bisect_next    = band_bisect;
    band_lower_next     = band_lower;
    lower_distance_next = lower_distance;
    cal_step_next       = cal_step;
    cal_first_next      = cal_first;
    cal_magnitude_next  = cal_magnitude;
    ctrim_code_next     = ctrim_code;
    etrim_code_next     = etrim_code;
    otrim_code_next     = otrim_code;
    window_ok_before_next = window_ok_before;
    missed_once_next    = missed_once;
    above_last_next     = above_target;
    abort_count_next    = 1'b0;
    retries_next        = retries;
    fail_code_next      = fail_code;
    retry               = 1'b0;
    to_reset            = 1'b0;

    if (restart) begin
      to_reset         = 1'b1;
      band_code_next   = BAND_START;
      retries_next     = '0;
      fail_code_next   = '0;
      abort_count_next = 1'b1;
    end else begin
      case (current_state)
        RESET: begin
          if (timer != 12'hFFF) timer_next = timer + 12'd1;
          if (reset_done) begin
            next_state    = CAL_CTLE;
            phase_next    = SETTLE;
            cal_step_next = '0;
          end else if (reset_vcm_gone) begin
            next_state     = FAIL;
            fail_code_next = FAIL_NO_VCM;
          end
        end

        CAL_CTLE, CAL_ODD, CAL_EVEN: begin
          if (cal_vcm_lost) begin
            // a dead common mode voids the decisions: start again from RESET; a vote in
            // flight finishes and its decision is dropped
            to_reset      = 1'b1;
            cal_step_next = '0;
          end else
            case (phase)
              SETTLE:  phase_next = REQUEST;         // the code reaches the output flop
              REQUEST: if (!vote_busy) phase_next = AWAIT;   // vote_start is high now
              default:
                if (vote_done) begin
                  cal_magnitude_next = cal_magnitude_kept;
                  phase_next         = SETTLE;
                  if (cal_step == 3'd0) cal_first_next = vote_bit;
                  case (current_state)
                    CAL_CTLE: ctrim_code_next = cal_code_next;
                    CAL_ODD:  otrim_code_next = cal_code_next;
                    default:  etrim_code_next = cal_code_next;
                  endcase
                  if (cal_step == LAST_CAL_STEP) begin      // the trim's final code is set
                    cal_step_next = '0;
                    case (current_state)
                      CAL_CTLE: next_state = CAL_ODD;
                      CAL_ODD:  next_state = CAL_EVEN;
                      default: begin
                        next_state       = BAND;
                        band_step_next   = BISECT_B4;
                        band_bisect_next = '0;
                        band_code_next   = BAND_START;
                        timer_next       = '0;
                      end
                    endcase
                  end else begin
                    cal_step_next = cal_step + 3'd1;
                  end
                end
            endcase
        end

        BAND: begin
          case (phase)
            SETTLE: begin                            // a retry also waits for vcm_ok
              timer_next = timer + 12'd1;
              if (band_settled) begin
                phase_next = REQUEST;
              end else if (retry_vcm_gone) begin
                next_state     = FAIL;
                fail_code_next = FAIL_NO_VCM;
              end
            end
            REQUEST: if (!fc_busy) phase_next = AWAIT;   // fc_start is high now
            default:
              if (fc_done) begin
                phase_next = SETTLE;
                timer_next = '0;
                if (band_step <= BISECT_B0) begin
                  band_bisect_next = band_kept;
                  if (band_step == BISECT_B0) begin       // then the final neighbours
                    band_lower_next = band_final_lower;
                    band_code_next  = band_final_lower;
                    band_step_next  = LOWER;
                  end else begin
                    band_code_next = band_kept | (5'b01000 >> band_step);
                    band_step_next = band_step_t'(band_step + 3'd1);
                  end
                end else if (band_step == LOWER) begin
                  lower_distance_next = band_distance;
                  band_code_next      = band_lower + 5'd1;
                  band_step_next      = UPPER;
                end else begin                           // UPPER or RETRY: to ACQUIRE
                  // the nearer neighbour, the lower one on a tie
                  if (band_step == UPPER && !(band_distance < lower_distance))
                    band_code_next = band_lower;
                  next_state            = ACQUIRE;
                  phase_next            = REQUEST;
                  window_ok_before_next = 1'b0;
                end
              end
          endcase
        end

        ACQUIRE: begin                               // back-to-back lock windows
          timer_next = timer + 12'd1;
          if (phase == REQUEST && !fc_busy) phase_next = AWAIT;
          if (lock_reached) begin                    // two good windows in a row
            next_state       = TRACK;
            phase_next       = REQUEST;
            missed_once_next = 1'b0;
          end else if (acquire_timeout) begin
            abort_count_next = 1'b1;
            retry            = 1'b1;
          end else if (count_returned) begin
            window_ok_before_next = lock_window_ok;
            phase_next            = REQUEST;         // the next window at once
          end
        end

        TRACK: begin
          if (phase == REQUEST && !fc_busy) phase_next = AWAIT;
          if (count_returned) begin
            phase_next = REQUEST;
            if (monitor_window_ok) begin             // a good window clears the retries
              missed_once_next = 1'b0;
              retries_next     = '0;
            end else if (!track_lost) begin
              missed_once_next = 1'b1;
            end else begin                           // two misses in a row
              retry = 1'b1;
            end
          end
        end

        default: ;                                   // FAIL: hold until reset or restart
      endcase

      // a retry, or FAIL once the retries are used: back to BAND (lf_hold 1 parks the
      // loop) for one count, then ACQUIRE. From an ACQUIRE time-out on the neighbouring
      // band; from a loss in TRACK on the band it was locked on (P5), so that a far end
      // gone idle and back relocks where it was. Either counts in retries, which a good
      // monitor window clears, so losses with a good window between them never reach FAIL
      if (retry) begin
        if (retries_used) begin
          next_state     = FAIL;
          fail_code_next = (current_state == ACQUIRE) ? FAIL_NO_LOCK : FAIL_LOCK_LOST;
        end else begin
          retries_next   = retries + 2'd1;
          band_code_next = (current_state == TRACK) ? band_code : band_neighbour;
          band_step_next = RETRY;
          next_state     = BAND;
          phase_next     = SETTLE;
          timer_next     = '0;
        end
      end
    end

    if (to_reset) begin
      next_state      = RESET;
      phase_next      = SETTLE;
      timer_next      = '0;
      ctrim_code_next = '0;
      etrim_code_next = '0;
      otrim_code_next = '0;
    end
  end

  // ---- state register
  always_ff @(posedge ref_clk or negedge seq_rst_n)
    if (!seq_rst_n) begin
      vcm_ok_sync      <= '0;
      current_state    <= RESET;
      phase            <= SETTLE;
      band_step        <= BISECT_B4;
      timer            <= '0;
      band_code        <= BAND_START;
      band_bisect      <= '0;
      band_lower       <= '0;
      lower_distance   <= '0;
      cal_step         <= '0;
      cal_first        <= 1'b0;
      cal_magnitude    <= '0;
      ctrim_code       <= '0;
      etrim_code       <= '0;
      otrim_code       <= '0;
      window_ok_before <= 1'b0;
      missed_once      <= 1'b0;
      above_last       <= 1'b0;
      abort_count      <= 1'b0;
      retries          <= '0;
      fail_code        <= '0;
    end else begin
      vcm_ok_sync      <= {vcm_ok_sync[0], vcm_ok};
      current_state    <= next_state;
      phase            <= phase_next;
      band_step        <= band_step_next;
      timer            <= timer_next;
      band_code        <= band_code_next;
      band_bisect      <= band_bisect_next;
      band_lower       <= band_lower_next;
      lower_distance   <= lower_distance_next;
      cal_step         <= cal_step_next;
      cal_first        <= cal_first_next;
      cal_magnitude    <= cal_magnitude_next;
      ctrim_code       <= ctrim_code_next;
      etrim_code       <= etrim_code_next;
      otrim_code       <= otrim_code_next;
      window_ok_before <= window_ok_before_next;
      missed_once      <= missed_once_next;
      above_last       <= above_last_next;
      abort_count      <= abort_count_next;
      retries          <= retries_next;
      fail_code        <= fail_code_next;
    end

  // ---- the lane's controls: flops, so that no decoder glitch reaches the ring or the loop
  // filter; the overrides are applied here. cps_en falls on every exit from ACQUIRE.
  wire cal_en_now  = (current_state == RESET) || in_cal;
  wire lf_hold_now = !(current_state == ACQUIRE || current_state == TRACK);
  wire cps_en_now  = (current_state == ACQUIRE);

  always_ff @(posedge ref_clk or negedge seq_rst_n)
    if (!seq_rst_n) begin
      band    <= BAND_START;
      ctrim_s <= 1'b0;  ctrim <= '0;
      etrim_s <= 1'b0;  etrim <= '0;
      otrim_s <= 1'b0;  otrim <= '0;
      cal_en  <= 1'b1;
      lf_hold <= 1'b1;
      cps_en  <= 1'b0;
      locked  <= 1'b0;
    end else begin
      band             <= band_ovr_en ? band_ovr : band_code;
      {ctrim_s, ctrim} <= trim_ovr_en ? ctrim_ovr : ctrim_code;
      {etrim_s, etrim} <= trim_ovr_en ? etrim_ovr : etrim_code;
      {otrim_s, otrim} <= trim_ovr_en ? otrim_ovr : otrim_code;
      cal_en           <= cal_en_now;
      lf_hold          <= lf_hold_now;
      cps_en           <= cps_ovr_en ? cps_ovr_val : cps_en_now;
      locked           <= (current_state == TRACK);
    end

`ifndef SYNTHESIS
  // ---- invariants, checked in simulation; each failure counts in assertion_failures,
  // which the cocotb bench reads after every test
  int          assertion_failures = 0;
  state_t      state_before;          // current_state one period earlier
  logic [2:0]  fail_code_before;
  logic        cps_allowed_before;    // ACQUIRE or the override, one period earlier
  logic [1:0]  good_windows;          // lock windows in a row in ACQUIRE, counted here
  logic [4:0]  band_code_before;

  wire window_good = (count_distance(fc_count, LOCK_TARGET) <= LOCK_TOL) && !fc_moved;

  always_ff @(posedge ref_clk or negedge seq_rst_n)
    if (!seq_rst_n) begin
      state_before       <= RESET;
      fail_code_before   <= '0;
      cps_allowed_before <= 1'b0;
      good_windows       <= '0;
      band_code_before   <= BAND_START;
    end else begin
      state_before       <= current_state;
      band_code_before   <= band_code;
      fail_code_before   <= fail_code;
      cps_allowed_before <= (current_state == ACQUIRE) || cps_ovr_en;
      if (current_state != ACQUIRE || restart)
        good_windows <= '0;
      else if (count_returned)
        good_windows <= !window_good ? 2'd0 : (good_windows == 2'd3) ? 2'd3 : good_windows + 2'd1;
    end

  always @(posedge ref_clk)
    if (seq_rst_n) begin
      // the charge pump runs only in ACQUIRE, unless the register override drives it
      assert (!cps_en || cps_allowed_before) else begin
        $error("rx_sequencer: cps_en high outside ACQUIRE without the override");
        assertion_failures++;
      end
      // one FAIL code a failure: set on the way into FAIL and held there, zero elsewhere
      assert ((current_state == FAIL) == (fail_code >= FAIL_NO_VCM && fail_code <= FAIL_LOCK_LOST)
              && (state_before != FAIL || current_state != FAIL || fail_code == fail_code_before))
      else begin
        $error("rx_sequencer: fail_code %0d in state %0d", fail_code, current_state);
        assertion_failures++;
      end
      // TRACK only after two lock windows in a row, each in range with no cksel change
      assert (!(current_state == TRACK && state_before == ACQUIRE) || good_windows >= 2'd2)
      else begin
        $error("rx_sequencer: TRACK entered without two good lock windows");
        assertion_failures++;
      end
      // a loss in TRACK retries on the band it was locked on (P5)
      assert (!(state_before == TRACK && current_state == BAND) || band_code == band_code_before)
      else begin
        $error("rx_sequencer: a loss in TRACK moved the band from %0d to %0d",
               band_code_before, band_code);
        assertion_failures++;
      end
      // locked follows TRACK by one period
      assert (!locked || state_before == TRACK) else begin
        $error("rx_sequencer: locked outside TRACK");
        assertion_failures++;
      end
    end
`endif
endmodule
