// rx_logic: the lane's logic, top. ref_clk (100 MHz) runs the sequencer and the registers;
// clk_word (ring / 8, signed off at a 1.0 ns period) runs the 8:16 stage and the clk_word
// sides of the clock watchdog, frequency counter, calibration vote and PRBS checker. Every
// crossing is a two-flop synchroniser named *_sync or a handshake whose flag passes one.
// rst_n is asserted at once and released on each clock through rst_ref_sync and
// rst_word_sync; the sequencer's reset is also held while clk_dead.
module rx_logic (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        clk_word,
  input  logic [7:0]  d,
  input  logic        cksel,
  input  logic        vcm_ok,
  // APB-style slave on ref_clk
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,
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
  // data (clk_word domain)
  output logic [15:0] word,
  output logic        word_valid,
  // status (ref_clk domain)
  output logic        locked,
  output logic        clk_dead,
  output logic [3:0]  state,
  output logic [2:0]  fail_code
);
  // ---- reset synchronisers
  logic [1:0] rst_ref_sync, rst_word_sync;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) rst_ref_sync <= '0;
    else        rst_ref_sync <= {rst_ref_sync[0], 1'b1};

  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) rst_word_sync <= '0;
    else        rst_word_sync <= {rst_word_sync[0], 1'b1};

  wire rst_ref_n  = rst_ref_sync[1];
  wire rst_word_n = rst_word_sync[1];
  logic clk_ok;
  wire seq_rst_n  = rst_ref_n & ~clk_dead;

  // ---- nets between the blocks
  logic        restart, clear_cnt, prbs_mode;
  logic        band_ovr_en, trim_ovr_en, cps_ovr_en, cps_ovr_val;
  logic [4:0]  band_ovr;
  logic [5:0]  ctrim_ovr, etrim_ovr, otrim_ovr, ctrim_cal, etrim_cal, otrim_cal;
  logic [1:0]  retries;
  logic        vote_start, vote_odd, vote_busy, vote_done, vote_bit;
  logic        fc_start, fc_abort, fc_busy, fc_done, fc_moved;
  logic [10:0] fc_nref;
  logic [15:0] fc_count;
  logic [31:0] err_count, bit_count;
  logic        prbs_locked;

  rx_deser16 u_deser (
    .clk_word, .rst_word_n, .d, .word, .word_valid
  );

  rx_clk_alive u_alive (
    .clk_word, .rst_word_n, .ref_clk, .rst_ref_n, .clk_dead, .clk_ok
  );

  rx_freq_count u_freq (
    .ref_clk, .rst_ref_n, .clk_word, .rst_word_n, .cksel,
    .start(fc_start), .abort(fc_abort), .nref(fc_nref), .busy(fc_busy), .done(fc_done),
    .count(fc_count), .moved(fc_moved)
  );

  rx_cal_vote u_vote (
    .ref_clk, .rst_ref_n, .clk_word, .rst_word_n,
    .start(vote_start), .sel_odd(vote_odd), .busy(vote_busy), .done(vote_done),
    .decision(vote_bit), .word, .word_valid
  );

  rx_prbs_check u_prbs (
    .clk_word, .rst_word_n, .ref_clk, .rst_ref_n, .word, .word_valid,
    .prbs_mode, .clear(clear_cnt), .err_count, .bit_count, .prbs_locked
  );

  rx_sequencer u_seq (
    .ref_clk, .seq_rst_n, .restart, .clk_ok, .vcm_ok,
    .vote_start, .vote_odd, .vote_busy, .vote_done, .vote_bit,
    .fc_start, .fc_abort, .fc_nref, .fc_busy, .fc_done, .fc_count, .fc_moved,
    .band_ovr_en, .band_ovr, .trim_ovr_en, .ctrim_ovr, .etrim_ovr, .otrim_ovr,
    .cps_ovr_en, .cps_ovr_val,
    .band, .ctrim_s, .ctrim, .etrim_s, .etrim, .otrim_s, .otrim, .cal_en, .cps_en, .lf_hold,
    .state, .fail_code, .locked, .retries, .ctrim_cal, .etrim_cal, .otrim_cal
  );

  rx_regs u_regs (
    .ref_clk, .rst_ref_n, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready,
    .pslverr,
    .restart, .clear_cnt, .prbs_mode, .band_ovr_en, .trim_ovr_en, .cps_ovr_en, .cps_ovr_val,
    .band_ovr, .ctrim_ovr, .etrim_ovr, .otrim_ovr,
    .state, .fail_code, .locked, .clk_dead, .prbs_locked, .band, .retries,
    .ctrim_cal, .etrim_cal, .otrim_cal, .err_count, .bit_count, .freq(fc_count)
  );
endmodule
