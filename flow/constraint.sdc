current_design anira_trim

# BUS CLOCK
set clk_period 20.0
create_clock -name bus_clock -period $clk_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks bus_clock]

# BUS INPUTS
# The bus register that drives wr_en and wr_data, and the reset controller that releases rst_n,
# sit in the same clock domain and use up to 40 % of the period. The minimum is the kit's fastest
# clock-to-output of a flip-flop (0.1 ns at the fast corner), so hold is repaired here, not assumed.
set bus_inputs [get_ports {rst_n wr_en wr_data[*]}]
set_input_delay -max [expr $clk_period * 0.4] -clock bus_clock $bus_inputs
set_input_delay -min 0.1 -clock bus_clock $bus_inputs
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $bus_inputs

# TRIM OUTPUTS
# The macro's level shifters are static, so the budget covers the wire to them.
set_output_delay -max [expr $clk_period * 0.2] -clock bus_clock [all_outputs]
set_output_delay -min 0.0 -clock bus_clock [all_outputs]
set_load 0.01 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
