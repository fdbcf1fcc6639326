# row_end: each rail at the rated load of adamp_x4
set_load 2.0 [get_ports {y[0] y_n[0] y[1] y_n[1] y[2] y_n[2] y[3] y_n[3] y[4] y_n[4]}]
