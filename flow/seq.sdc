# bierot sequencer constraints
current_design seq

# Clock
set clk_period 6.25
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.05 [get_clocks clk]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Inputs and outputs
# A fifth of the period each side, from and to logic on the same clock.
set io_delay [expr {$clk_period * 0.2}]
set_input_delay  $io_delay -clock clk [get_ports {rst_n pd}]
set_output_delay $io_delay -clock clk [get_ports {s[*] en}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {rst_n pd}]
set_load 0.010 [get_ports {s[*] en}]
