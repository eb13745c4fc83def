# Timing constraints of tx_digital

# clocks
# clk_word and clk_ser come from one divider chain with their rising edges aligned, so the
# two are timed against each other as related clocks.
create_clock -name clk_word -period 6.4 [get_ports clk_word]
create_clock -name clk_ser -period 3.2 [get_ports clk_ser]
set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
set_clock_transition 0.10 [all_clocks]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set inputs [get_ports {reg_addr* reg_wdata* reg_we data_in* chk_data* comp_out por_n}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk_word clk_ser}]
set_load 0.010 [all_outputs]

# Port budgets count from the mean arrival of each clock at its registers, so the tree's own
# latency does not eat into them. Before the tree is built this is a plain -clock.
source /opt/signoff/sdc.tcl
set word_side [at_mean_arrival clk_word]

# Every clk_word port faces a register of the neighbouring logic on the same clock, which
# gets 20% of the word period (1.28 ns) for its clock-to-output or setup and the wire.
set port_budget 1.28

# register port, written by the control logic on clk_word
set_input_delay {*}$word_side -max $port_budget [get_ports {reg_addr* reg_wdata* reg_we}]
set_input_delay {*}$word_side -min 0.3 [get_ports {reg_addr* reg_wdata* reg_we}]
set_output_delay {*}$word_side -max $port_budget [get_ports reg_rdata*]
set_output_delay {*}$word_side -min 0.0 [get_ports reg_rdata*]

# data words, launched by the core and the loopback retimer on clk_word
set_input_delay {*}$word_side -max $port_budget [get_ports {data_in* chk_data*}]
set_input_delay {*}$word_side -min 0.3 [get_ports {data_in* chk_data*}]

# comp_out enters the two-flop synchroniser of zqcal. It is bounded like the other clk_word
# inputs anyway, to keep its wire short.
set_input_delay {*}$word_side -max $port_budget [get_ports comp_out]
set_input_delay {*}$word_side -min 0.3 [get_ports comp_out]

# por_n is released while the dividers hold clk_word still. It still gets the port budget,
# so its recovery into the reset synchroniser stays timed.
set_input_delay {*}$word_side -max $port_budget [get_ports por_n]
set_input_delay {*}$word_side -min 0.3 [get_ports por_n]

# The 8:4 mux stage captures ser on the next rising edge of clk_ser at its source, outside our
# tree, so this budget counts from the port edge. 0.5 ns covers its retiming latch and wire.
set_output_delay -clock clk_ser -max 0.5 [get_ports ser*]
set_output_delay -clock clk_ser -min 0.0 [get_ports ser*]

# segment enables, codes and calibration controls, retimed in the driver on clk_word
set controls [get_ports {s15_* s8_* s4_* s2a_* s2b_* s1_* pu_code* pd_code* drv_en rep_en rep_step
                         comp_swap comp_clk rep_pu_code* rep_pd_code*}]
set_output_delay {*}$word_side -max $port_budget $controls
set_output_delay {*}$word_side -min 0.0 $controls
