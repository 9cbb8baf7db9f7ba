current_design kelf_trim

# 50 MHz, the clock that kelf_trim counts its 2 us settling time in
set period 20.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set inputs [get_ports {start stored_code[*] phase[*] phase_code[*] phase_valid}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_input_delay -clock clk -max [expr {0.3 * $period}] $inputs
set_input_delay -clock clk -min 0.5 $inputs

set_load 0.02 [all_outputs]
set_output_delay -clock clk -max [expr {0.3 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# rst_n is asynchronous and only clears the two-flop release chain, so it keeps a
# bound on its delay but no hold check
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports rst_n]
set_max_delay -ignore_clock_latency -from [get_ports rst_n] [expr {0.5 * $period}]
set_false_path -hold -from [get_ports rst_n]
