// rx_regs: the APB-style register slave on ref_clk, with no wait states (pready is 1).
// prdata follows paddr while psel is high; a write takes effect in the access phase. An
// address that is not word-aligned or not in the map, or a write to a read-only register,
// gives pslverr and writes nothing. The map and its fields are the datasheet's.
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
  // word addresses (byte address / 4)
  localparam logic [5:0] A_CTRL      = 6'h00,   // rw: restart, prbs_mode, the overrides, clear
                         A_BAND_OVR  = 6'h01,   // rw
                         A_TRIM_OVR  = 6'h02,   // rw
                         A_STATUS    = 6'h03,   // ro: state, fail_code, locked, clk_dead ...
                         A_TRIMS     = 6'h04,   // ro: the sequencer's codes, as TRIM_OVR
                         A_ERR_COUNT = 6'h05,   // ro: PRBS errors, saturating
                         A_BIT_COUNT = 6'h06,   // ro: PRBS bits checked, saturating
                         A_FREQ      = 6'h07;   // ro: the last count of rx_freq_count

  wire [5:0] word_index   = paddr[7:2];
  wire       aligned      = (paddr[1:0] == 2'b00);
  wire       mapped       = aligned && (word_index <= A_FREQ);
  wire       writable     = (word_index == A_CTRL) || (word_index == A_BAND_OVR) ||
                            (word_index == A_TRIM_OVR);
  wire       bad_access   = !mapped || (pwrite && !writable);
  wire       write_access = psel && penable && pwrite && !bad_access;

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
      restart   <= write_access && (word_index == A_CTRL) && pwdata[0];
      clear_cnt <= write_access && (word_index == A_CTRL) && pwdata[6];
      if (write_access) begin
        case (word_index)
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

  logic [31:0] read_word;
  always_comb
    case (word_index)
      A_CTRL:      read_word = {26'h0, cps_ovr_val, cps_ovr_en, trim_ovr_en, band_ovr_en,
                         prbs_mode, 1'b0};
      A_BAND_OVR:  read_word = {27'h0, band_ovr};
      A_TRIM_OVR:  read_word = trims_word(ctrim_ovr, etrim_ovr, otrim_ovr);
      A_STATUS:    read_word = {6'h00, retries, 3'b000, band, 5'b00000, prbs_locked, clk_dead,
                         locked, 1'b0, fail_code, state};
      A_TRIMS:     read_word = trims_word(ctrim_cal, etrim_cal, otrim_cal);
      A_ERR_COUNT: read_word = err_count;
      A_BIT_COUNT: read_word = bit_count;
      A_FREQ:      read_word = {16'h0000, freq};
      default:     read_word = 32'h0000_0000;
    endcase

  assign prdata  = (psel && aligned) ? read_word : 32'h0000_0000;
  assign pready  = 1'b1;
  assign pslverr = psel && penable && bad_access;
endmodule
