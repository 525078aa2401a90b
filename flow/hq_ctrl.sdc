# hq_ctrl timing constraints

current_design hq_ctrl

# clocks
create_clock -name ref_clk -period 20.0 [get_ports ref_clk]

# fb is fastest during acquisition, with band 7, V_C at vdd and N = 8: the ring's ceiling of 1337.6 MHz at
# ff_cold over 8 is 167.2 MHz (5.98 ns). 50 MHz would leave the counter and the watchdog untimed there.
create_clock -name fb -period 5.9 [get_ports fb]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# 5 % derate on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Port delays count from the registers' mean clock arrival once the tree is built
source /opt/signoff/sdc.tcl
set reference [at_mean_arrival ref_clk]
set feedback [at_mean_arrival fb]

# register port and control outputs: 40 % of the reference period outside the block, 1 ns least hold
set register_inputs [get_ports {addr[*] wdata[*] we}]
set_input_delay -max 8.0 {*}$reference $register_inputs
set_input_delay -min 1.0 {*}$reference $register_inputs
set_output_delay -max 8.0 {*}$reference [all_outputs]
set_output_delay -min 0.0 {*}$reference [all_outputs]

# div loads into hq_counter from fb's fall, at least 6 ns after the reference edge in the fractional-N mode,
# so it must settle within 6 ns of its launch
set_output_delay -max 14.0 {*}$reference [get_ports {div[*]}]

# bb comes from the bang-bang flop on the delayed reference, at most 6 ns after the reference edge (the
# DTC's full code at ss_hot and the flop), and is sampled on the falling edge
set_input_delay -max 6.0 {*}$reference [get_ports bb]
set_input_delay -min 0.0 {*}$reference [get_ports bb]

# dn from the PFD follows the rising edge of fb within its reset delay, and is sampled on the falling edge
set_input_delay -max 1.0 {*}$feedback [get_ports dn]
set_input_delay -min 0.0 {*}$feedback [get_ports dn]

# rst_n is asynchronous and reaches only the two reset synchronisers, whose release is timed in each
# domain. Its path is bounded, without a hold check.
set_input_delay 0.0 -clock ref_clk [get_ports rst_n]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Every two-flop synchroniser's first stage is bounded by one fb period instead of a false path. The bound
# keeps the skew across the Gray beat below one fb period, so its first stage sees one code or its neighbour.
set synchroniser_inputs [get_pins {*synchroniser.meta*/D}]
set_max_delay 5.9 -ignore_clock_latency -to $synchroniser_inputs
set_false_path -hold -to $synchroniser_inputs

# held_count and held_gap cross without a synchroniser. The reference domain reads them two reference edges
# after the echo that leaves with them, so their data path is bounded by one reference period, without a
# hold check.
set held [get_cells {monitor.held_*}]
set_max_delay 20.0 -ignore_clock_latency -from $held -to [get_clocks ref_clk]
set_false_path -hold -from $held -to [get_clocks ref_clk]

# A trip drops pump_en and gate_en at once, without a reference edge. Its path from the fb domain to those
# pins is bounded by one reference period, counted with their output delay, without a hold check.
set_max_delay 20.0 -ignore_clock_latency -from [get_clocks fb] -to [get_ports {pump_en gate_en}]
set_false_path -hold -from [get_clocks fb] -to [get_ports {pump_en gate_en}]
