# caulkrail_ctrl constraints

current_design caulkrail_ctrl

set clock_period 10.0
set io_delay [expr {0.3 * $clock_period}]

create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# APB port and register outputs, 30% of the period outside
set_input_delay $io_delay -clock clk [get_ports {rst_n psel penable pwrite paddr[*] pwdata[*]}]
set_output_delay $io_delay -clock clk [get_ports {prdata[*] en[*] band trim[*] dtrim[*] rtrim[*]}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.02 [all_outputs]

# fire comes from the detector on no clock and only sets the catcher, whose
# two-flop synchroniser brings it into the clock domain
set_false_path -from [get_ports fire]
