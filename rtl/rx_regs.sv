// rx_regs: APB-style register slave on ref_clk (Architecture, "Logic").
//
// No wait states: pready is always 1. prdata and pslverr follow paddr combinationally while
// psel is high (pslverr only in the access phase). Writes take effect at the access phase
// (psel & penable & pwrite). pslverr = 1, and nothing is written, for an address that is
// not word-aligned or not in the map, or a write to a read-only register.
//
// Word address  register   bits
//   0x00  CTRL      (rw) [0] restart: write 1 for a one-period pulse, reads 0
//                        [1] prbs_mode: 0 = PRBS7, 1 = PRBS31
//                        [2] band_ovr_en  [3] trim_ovr_en  [4] cps_ovr_en  [5] cps_ovr_val
//                        [6] clear counters: write 1 for a pulse, reads 0
//   0x04  BAND_OVR  (rw) [4:0] band
//   0x08  TRIM_OVR  (rw) [4:0] ctrim [5] ctrim_s  [12:8] etrim [13] etrim_s
//                        [20:16] otrim [21] otrim_s
//   0x0C  STATUS    (ro) [3:0] state [6:4] fail_code [8] locked [9] clk_dead
//                        [10] prbs_locked [20:16] band (as driven) [25:24] retries
//   0x10  TRIMS     (ro) the sequencer's calibrated codes, laid out as TRIM_OVR
//   0x14  ERR_COUNT (ro) PRBS errors, saturating
//   0x18  BIT_COUNT (ro) PRBS bits checked, saturating
//   0x1C  FREQ      (ro) [15:0] the last count of rx_freq_count
// state: 0 RESET, 1 CAL_CTLE, 2 CAL_ODD, 3 CAL_EVEN, 4 BAND, 5 ACQUIRE, 6 TRACK, 7 FAIL.
// fail_code: 0 none, 1 vcm_ok never high, 2 no lock after the retries, 3 lock lost again
// after the retries.
//
// Every input here is already in the ref_clk domain: the counters and prbs_locked come
// from rx_prbs_check's handshake, clk_dead from rx_clk_alive, the rest from rx_sequencer
// and rx_freq_count. The registers are reset by rst_n only (not by clk_dead).
module rx_regs (
  input  logic        ref_clk,
  input  logic        rst_ref_n,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,
  // controls
  output logic        restart,
  output logic        clear_cnt,
  output logic        prbs_mode,
  output logic        band_ovr_en,
  output logic        trim_ovr_en,
  output logic        cps_ovr_en,
  output logic        cps_ovr_val,
  output logic [4:0]  band_ovr,
  output logic [5:0]  ctrim_ovr,     // {sign, magnitude}
  output logic [5:0]  etrim_ovr,
  output logic [5:0]  otrim_ovr,
  // status
  input  logic [3:0]  state,
  input  logic [2:0]  fail_code,
  input  logic        locked,
  input  logic        clk_dead,
  input  logic        prbs_locked,
  input  logic [4:0]  band,
  input  logic [1:0]  retries,
  input  logic [5:0]  ctrim_cal,
  input  logic [5:0]  etrim_cal,
  input  logic [5:0]  otrim_cal,
  input  logic [31:0] err_count,
  input  logic [31:0] bit_count,
  input  logic [15:0] freq
);
  localparam logic [5:0] A_CTRL = 6'h00, A_BAND_OVR = 6'h01, A_TRIM_OVR = 6'h02,
                         A_STATUS = 6'h03, A_TRIMS = 6'h04, A_ERR_COUNT = 6'h05,
                         A_BIT_COUNT = 6'h06, A_FREQ = 6'h07;

  wire [5:0] widx    = paddr[7:2];
  wire       aligned = (paddr[1:0] == 2'b00);
  wire       mapped  = aligned && (widx <= A_FREQ);
  wire       rw_reg  = (widx == A_CTRL) || (widx == A_BAND_OVR) || (widx == A_TRIM_OVR);
  wire       err     = !mapped || (pwrite && !rw_reg);
  wire       wr      = psel && penable && pwrite && !err;

  function automatic logic [31:0] trims_word(input logic [5:0] c, input logic [5:0] e,
                                             input logic [5:0] o);
    return {10'h000, o, 2'b00, e, 2'b00, c};
  endfunction

  always_ff @(posedge ref_clk or negedge rst_ref_n)
    if (!rst_ref_n) begin
      restart     <= 1'b0;
      clear_cnt   <= 1'b0;
      prbs_mode   <= 1'b0;
      band_ovr_en <= 1'b0;
      trim_ovr_en <= 1'b0;
      cps_ovr_en  <= 1'b0;
      cps_ovr_val <= 1'b0;
      band_ovr    <= 5'b10000;
      ctrim_ovr   <= '0;
      etrim_ovr   <= '0;
      otrim_ovr   <= '0;
    end else begin
      restart   <= wr && (widx == A_CTRL) && pwdata[0];
      clear_cnt <= wr && (widx == A_CTRL) && pwdata[6];
      if (wr) begin
        case (widx)
          A_CTRL: begin
            prbs_mode   <= pwdata[1];
            band_ovr_en <= pwdata[2];
            trim_ovr_en <= pwdata[3];
            cps_ovr_en  <= pwdata[4];
            cps_ovr_val <= pwdata[5];
          end
          A_BAND_OVR: band_ovr <= pwdata[4:0];
          A_TRIM_OVR: begin
            ctrim_ovr <= pwdata[5:0];
            etrim_ovr <= pwdata[13:8];
            otrim_ovr <= pwdata[21:16];
          end
          default: ;
        endcase
      end
    end

  logic [31:0] rd;
  always_comb
    case (widx)
      A_CTRL:      rd = {26'h0, cps_ovr_val, cps_ovr_en, trim_ovr_en, band_ovr_en,
                         prbs_mode, 1'b0};
      A_BAND_OVR:  rd = {27'h0, band_ovr};
      A_TRIM_OVR:  rd = trims_word(ctrim_ovr, etrim_ovr, otrim_ovr);
      A_STATUS:    rd = {6'h00, retries, 3'b000, band, 5'b00000, prbs_locked, clk_dead,
                         locked, 1'b0, fail_code, state};
      A_TRIMS:     rd = trims_word(ctrim_cal, etrim_cal, otrim_cal);
      A_ERR_COUNT: rd = err_count;
      A_BIT_COUNT: rd = bit_count;
      A_FREQ:      rd = {16'h0000, freq};
      default:     rd = 32'h0000_0000;
    endcase

  assign prdata  = (psel && aligned) ? rd : 32'h0000_0000;
  assign pready  = 1'b1;
  assign pslverr = psel && penable && err;
endmodule
