current_design sequencer

set clk_period 20
set io_delay 4
set output_load 0.02

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.2 [get_clocks clk]

# inputs
set_input_delay $io_delay -clock clk [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]

# outputs
set_output_delay $io_delay -clock clk [all_outputs]
set_load $output_load [all_outputs]
