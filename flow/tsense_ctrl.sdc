current_design tsense_ctrl

# CLOCK
# The selection register and the phase-2 VBE selections load on the falling edge, so the rising
# to falling paths get half of the period.
set clk_period 1000.0
create_clock -name clk -period $clk_period -waveform [list 0.0 [expr {$clk_period / 2}]] [get_ports clk]

# PORTS
set io_delay [expr {$clk_period * 0.2}]
set_input_delay $io_delay -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay $io_delay -clock clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [delete_from_list [all_inputs] [get_ports clk]]
set_load 0.02 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
