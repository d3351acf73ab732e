# Calibration controller timing

current_design dsm_cal

set period 500.0
create_clock -name clk -period $period [get_ports clk]

# Drive and load the ports
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 $inputs
set_load 0.02 [all_outputs]

# bs changes 1 to 200 ns after the rising edge of clk
set_input_delay -max 200.0 -clock clk [get_ports bs]
set_input_delay -min 1.0 -clock clk [get_ports bs]

# The reset synchroniser releases rst_n, and the chip's logic drives clear, both on clk
set_input_delay -max [expr {0.2 * $period}] -clock clk [get_ports {rst_n clear}]
set_input_delay -min 0.0 -clock clk [get_ports {rst_n clear}]

set_output_delay -max [expr {0.2 * $period}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# Derate every cell and net delay by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05
