current_design sundew_cal

set period 1000.0
set io_delay [expr {0.2 * $period}]

# ramp timing on rising edges, decisions and trial codes on falling edges, so paths between
# the two are timed over half a period
create_clock -name clk -period $period [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# the comparator decides after the strobe's rising edge and is read on the falling edge
set_input_delay -max $io_delay -clock clk [get_ports cmp_q]
set_input_delay -min 0 -clock clk [get_ports cmp_q]

# rst_n and the mode pins are asynchronous and only reach two-flop synchronisers; they are timed
# as if they moved on the falling edge, half a period from the synchronisers' edge
set async_inputs [get_ports {rst_n track manual hold period[*] code_in[*]}]
set_input_delay -max $io_delay -clock clk -clock_fall $async_inputs
set_input_delay -min 0 -clock clk -clock_fall $async_inputs

set_output_delay -max $io_delay -clock clk [get_ports {fcode[*] rcode[*] rep_rst cmp_clk cal_en done}]
set_output_delay -min 0 -clock clk [get_ports {fcode[*] rcode[*] rep_rst cmp_clk cal_en done}]

# kit buffers on both sides
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports cmp_q]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $async_inputs
set_load 0.005 [get_ports {fcode[*] rcode[*] rep_rst cmp_clk cal_en done}]
