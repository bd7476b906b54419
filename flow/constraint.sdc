# rx_logic on ASAP7 (units ps and fF): its two clocks, port budgets and the crossings between them.

current_design rx_logic

# ---- clocks
set word_period 1000.0   ;# clk_word, ring / 8: the logic signs off at 1.0 ns (Specification, Part 2)
set ref_period 10000.0   ;# ref_clk, the 100 MHz reference

create_clock -name clk_word -period $word_period [get_ports clk_word]
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
set_clock_uncertainty -setup 25 [all_clocks]   ;# budget: the recovered clock's jitter
set_clock_uncertainty -hold 10 [all_clocks]

# ---- drivers and loads
set data_inputs [get_ports {d[*] cksel vcm_ok rst_n psel penable pwrite paddr[*] pwdata[*]}]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $data_inputs
set_driving_cell -lib_cell BUFx4_ASAP7_75t_R -pin Y [get_ports {clk_word ref_clk}]
set_load 4.0 [all_outputs]   ;# a few gate inputs of the lane's blocks or the host's logic

# ---- clk_word ports
# d<7:0> changes a quarter period after each clk_word edge, rising and falling (design
# review R6): budget 250 ps +-50 ps after the edge that precedes the capturing one.
set d_ports [get_ports {d[*]}]
set_input_delay -max 300 -clock clk_word $d_ports
set_input_delay -min 200 -clock clk_word $d_ports
set_input_delay -max 300 -clock clk_word -clock_fall -add_delay $d_ports
set_input_delay -min 200 -clock clk_word -clock_fall -add_delay $d_ports
set word_outputs [get_ports {word[*] word_valid}]
set_output_delay -max [expr 0.2 * $word_period] -clock clk_word $word_outputs
set_output_delay -min 0 -clock clk_word $word_outputs

# ---- ref_clk ports: the APB-style port, the lane's controls and status
set apb_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set_input_delay -max [expr 0.4 * $ref_period] -clock ref_clk $apb_inputs
set_input_delay -min 100 -clock ref_clk $apb_inputs
set ref_outputs [get_ports {prdata[*] pready pslverr band[*] ctrim_s ctrim[*] etrim_s etrim[*]
                            otrim_s otrim[*] cal_en cps_en lf_hold locked clk_dead state[*]
                            fail_code[*]}]
set_output_delay -max [expr 0.4 * $ref_period] -clock ref_clk $ref_outputs
set_output_delay -min 0 -clock ref_clk $ref_outputs

# ---- asynchronous inputs
# cksel (the transistor selector) and vcm_ok (the common-mode detector) have no clock: each
# enters a two-flop synchroniser (cksel_sync on clk_word, the sequencer's vcm_ok synchroniser
# on ref_clk). rst_n is asserted asynchronously and released through rst_ref_sync and
# rst_word_sync. They keep a bound of one word period to their first flop, and no hold check.
set async_inputs [get_ports {cksel vcm_ok rst_n}]
set_input_delay 0 -clock ref_clk $async_inputs
set_max_delay $word_period -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# ---- crossings between ref_clk and clk_word
# Every path between the domains ends on the first stage of a two-flop synchroniser
# (req_sync, ack_sync, tog_sync, gate_sync, done_sync, chg_sync, prbs_mode_sync, clr_sync,
# snap_req_sync, snap_ack_sync) or on a handshake's data register (sel_w, decision, count,
# the PRBS counters' ref_clk copies), which reads a value held since before its flag passed
# its synchroniser. The clocks are asynchronous: each path keeps a bound of one word period,
# so that a synchroniser's first stage keeps its settling time, and has no hold check (the
# ref_clk data registers of the handshakes: one ref period, below).
set_max_delay $word_period -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks clk_word]
set_max_delay $word_period -ignore_clock_latency -from [get_clocks clk_word] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks clk_word]
set_false_path -hold -from [get_clocks clk_word] -to [get_clocks ref_clk]

# The ref_clk data registers of the clk_word -> ref_clk handshakes (rx_freq_count's count,
# rx_cal_vote's decision, rx_prbs_check's err_count, bit_count and prbs_locked) load on the
# third ref_clk edge after their flag toggled (two synchroniser stages, then the load), so
# their source has been still for two ref periods; they keep a bound of one. (At one word
# period, rx_prbs_check's adders of bytes and carries missed by 60-124 ps after synthesis.)
# A name that matches nothing stops the flow, so that no bound falls off unseen.
proc handshake_regs {patterns} {
  set regs {}
  foreach p $patterns {
    set c [get_cells $p]
    if {[llength $c] == 0} { error "constraint.sdc: no register matches $p" }
    lappend regs {*}$c
  }
  return $regs
}
set word_to_ref_data [handshake_regs {u_freq.count* u_vote.decision* u_prbs.err_count*
                                      u_prbs.bit_count* u_prbs.prbs_locked*}]
set_max_delay $ref_period -ignore_clock_latency -from [get_clocks clk_word] -to $word_to_ref_data
