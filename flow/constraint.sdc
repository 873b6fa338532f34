# wake_corr constraints

source /opt/signoff/sdc.tcl

# clock: 13.56 MHz carrier divided by 8
create_clock -name clk -period 590 [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# derate cells and nets by 5% both ways
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load the ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_2 -pin X [get_ports clk]
set_load 0.01 [all_outputs]
set_max_fanout 16 [current_design]

# count port delays from the mean clock arrival at the registers
set outside [at_mean_arrival clk]
set synchronous [get_ports {rst_n clear pattern[*] max_errors[*]}]
set asynchronous [get_ports {rx_data field}]

# The configuration, clear and the reset come from registers on clk elsewhere on the chip.
# They change no earlier than the clock edge and are given half the period to reach the ports.
set_input_delay {*}$outside -max 295 $synchronous
set_input_delay {*}$outside -min 0 $synchronous

# The outputs are read by registers on clk elsewhere on the chip, which are given the other half
# of the period and no hold beyond their own.
set_output_delay {*}$outside -max 295 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# rx_data and field come from the analog receiver, so each enters a two-flop synchroniser.
# Only the wire to the first flop is bounded (10 ns), and hold is not checked.
set_input_delay 0 -clock clk $asynchronous
set_max_delay 10 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous
