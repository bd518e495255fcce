current_design gisod_seq

set clock_period 20.0
set io_delay [expr {0.2 * $clock_period}]

create_clock -name clk -period $clock_period [get_ports CLK]
set_clock_uncertainty 0.25 [get_clocks clk]

set_input_delay $io_delay -clock clk [get_ports {RST_N TX_EN SLEEP}]
set_output_delay $io_delay -clock clk [get_ports {EN RST READY BIAS_EN}]
set_load 0.02 [get_ports {EN RST READY BIAS_EN}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {RST_N TX_EN SLEEP}]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
