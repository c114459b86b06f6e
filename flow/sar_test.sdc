# Constraints of the test logic

# Clock
# CLK is the converter's 5 MHz sampling clock.
create_clock -name CLK -period 200 [get_ports CLK]
set_clock_uncertainty -setup 0.5 [get_clocks CLK]
set_clock_uncertainty -hold 0.1 [get_clocks CLK]

# Drivers and loads
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_8 -pin X [get_ports CLK]
set_load 0.02 [all_outputs]

# Inputs
# D and TO are valid from EOC, at least 20 ns before the next rising edge at ss_hot, until the
# macro clears them 2 ns after that edge. TEST_EN, SHIFT and RST_N are held to the same window.
set_input_delay -clock CLK -max 180 $inputs
set_input_delay -clock CLK -min 2 $inputs

# Outputs
# The chip's logic takes DOUT on the next rising edge of CLK, and half the period is left to its wiring.
set_output_delay -clock CLK -max 100 [all_outputs]
set_output_delay -clock CLK -min 0 [all_outputs]

# Derate of 5% on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05
