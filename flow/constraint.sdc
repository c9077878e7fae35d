# CLOCK
set period 500.0  ;# 2 MHz, the fastest clk that trim_ctrl allows
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
set io_delay [expr {0.2 * $period}]
set data_inputs [get_ports {rst_n trim_en start code_in[*]}]
set_input_delay $io_delay -clock clk $data_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {rst_n trim_en start code_in[*] bod rdy}]

# The comparator's bod and rdy change at any time and enter two-flop synchronisers, so their
# paths get a 5 ns bound on the wire to the first stage and no hold check. rst_n is timed
# because its release is synchronous, which leaves recovery and removal checked.
set_max_delay -ignore_clock_latency 5.0 -from [get_ports {bod rdy}]
set_false_path -hold -from [get_ports {bod rdy}]

# OUTPUTS
set_output_delay $io_delay -clock clk [all_outputs]
set_load 0.1 [get_ports {trim[*]}]  ;# gate of a 60/0.5 um 5 V PMOS switch in the divider
set_load 0.02 [get_ports {preset done err}]
