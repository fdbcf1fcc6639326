# bus8: the register clock only. VA and VP are power-clocks, which no clock tree may buffer.
create_clock -name clk -period 10.0 [get_ports clk]
set_input_delay 2.0 -clock clk [get_ports {d[*] en tst rst_n}]

# Load on each line rail in pF, the rated load of the drive on that bit (tests/cases/bus8.v)
set_load 4.0 [get_ports {y[0] y_n[0] y[1] y_n[1]}]
set_load 2.0 [get_ports {y[2] y_n[2] y[3] y_n[3]}]
set_load 1.0 [get_ports {y[4] y_n[4] y[5] y_n[5]}]
set_load 0.5 [get_ports {y[6] y_n[6] y[7] y_n[7]}]
