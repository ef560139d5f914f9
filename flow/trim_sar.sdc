# Trim logic constraints

current_design trim_sar

# Clock
set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# Inputs from the tester pins and the comparator
set io_delay [expr {0.2 * $clk_period}]
set data_inputs [all_inputs -no_clocks]
set_input_delay $io_delay -clock clk $data_inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $data_inputs

# Outputs to the DAC buffers
set_output_delay $io_delay -clock clk [all_outputs]
set_load 0.01 [all_outputs]

# Leave the reset untimed
# rst_n has no phase relation to clk, so recovery and removal are not checked
# from it.
set_false_path -from [get_ports rst_n]

# Derate every cell and net by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05
