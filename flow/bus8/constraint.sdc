# bus8: the register clock only. VA and VP are power-clocks, which no clock tree may buffer.
create_clock -name clk -period 10.0 [get_ports clk]
set_input_delay 2.0 -clock clk [get_ports {d[*] en tst rst_n}]
