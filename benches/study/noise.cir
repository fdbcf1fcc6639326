* Supply current of split_x1 and {{driver}} against {{buffer}}, both fed by kit flip-flops
.lib cornerMOSlv.lib {{models}}
.include {{stdcells}}
.include split_x1.spice
.include {{driver}}.spice
.temp {{temperature}}
.option method={{method}} reltol={{reltol}} trtol={{trtol}}

* Separate supplies: the flip-flops are not measured, and the otadi side is split_x1's and the driver's together
Vflop vdd_flop 0 {{vdd}}
Vsplit vdd_split 0 {{vdd}}
Vdriver vdd_driver 0 {{vdd}}
Vbuffer vdd_buffer 0 {{vdd}}

* Ideal clock, reset released before the first edge, one data line for both flip-flops
Vclock clock 0 pwl({{clock}})
Vreset reset_b 0 pwl({{reset}})
Vdata data 0 pwl({{data}})
Xflop_otadi q_otadi clock data reset_b vdd_flop 0 sg13g2_dfrbpq_1
Xflop_buffer q_buffer clock data reset_b vdd_flop 0 sg13g2_dfrbpq_1

* 20 um of Metal2 per rail between split_x1 and the driver
Xsplit q_otadi y y_n vdd_split 0 split_x1
Rwire_y1 y y_mid {{wire_half_r}}
Cwire_y y_mid 0 {{wire_c}}
Rwire_y2 y_mid y_far {{wire_half_r}}
Rwire_n1 y_n y_n_mid {{wire_half_r}}
Cwire_n y_n_mid 0 {{wire_c}}
Rwire_n2 y_n_mid y_n_far {{wire_half_r}}

* The driver on the power-clock, its rated load on each rail
Vva va 0 pwl({{va}})
Xdriver y_far y_n_far out out_n va vdd_driver 0 {{driver}}
Cout out 0 {{load}}
Cout_n out_n 0 {{load}}

* The comparison buffer with the same load
Xbuffer z q_buffer vdd_buffer 0 {{buffer}}
Cz z 0 {{load}}

* Known current ramp, read through the same resampling as the supplies
Vramp vdd_ramp 0 {{vdd}}
Iramp vdd_ramp 0 pwl({{ramp}})

* Breakpoints that hold the step in the fine windows
Vgrid grid 0 pwl({{grid}})

.control
set num_threads=1
set filetype=binary
tran {{step}} {{stop}} 0 {{largest_step}}
rusage accept
write waves.raw i(vsplit) i(vdriver) i(vbuffer) i(vva) v(va) i(vramp) v(q_otadi) v(q_buffer) v(out) v(out_n) v(z)
let points = length(time)
echo "points = $&points"
.endc
.end
