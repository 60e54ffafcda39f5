create_clock -name clk -period 5.0
set_input_delay 1.0 -clock clk [get_ports in]
set_output_delay 1.0 -clock clk [get_ports {out carry total}]
set_load 0.005 [get_ports {out carry total}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports in]
