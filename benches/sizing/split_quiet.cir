* Quiet sizing of split_x1: a candidate and sg13g2_buf_8 from one sg13g2_buf_1 edge
.include cell.spice
.include {{stdcells}}
.lib cornerMOSlv.lib {{section}}
.temp {{temp}}

* Separate supplies so that each cell's current is measured apart
Vdrive vdd_drive 0 {{vdd}}
Vsplit vdd_split 0 {{vdd}}
Vbuffer vdd_buffer 0 {{vdd}}
Vwell vdd_well 0 {{vdd}}

* A rises at t_rise and falls at t_fall, each a 50 ps ramp into the kit buffer that drives A
Vin in 0 pwl(0 0 {{t_rise}} 0 {{t_rise_end}} {{vdd}} {{t_fall}} {{vdd}} {{t_fall_end}} 0 {{t_stop}} 0)
Xdrive a in vdd_drive 0 sg13g2_buf_1

* Candidate splitter, 20 um of Metal2 per rail, the load's inputs with VA low
Xsplit a y y_n vdd_split 0 {{subckt}}
Rwire_y1 y y_mid {{wire_half_r}}
Cwire_y y_mid 0 {{wire_c}}
Rwire_y2 y_mid y_far {{wire_half_r}}
Rwire_n1 y_n y_n_mid {{wire_half_r}}
Cwire_n y_n_mid 0 {{wire_c}}
Rwire_n2 y_n_mid y_n_far {{wire_half_r}}
Vcharge_y y_far y_load 0
Vcharge_y_n y_n_far y_n_load 0
Xload y_load y_n_load out out_n 0 vdd_well 0 {{load_cell}}
Cout out 0 {{rated_load}}
Cout_n out_n 0 {{rated_load}}

* Comparison buffer on the same edge
Xbuffer z a vdd_buffer 0 sg13g2_buf_8
Cz z 0 {{buffer_load}}

* Known current ramp that checks the dI/dt method
Vramp vdd_ramp 0 {{vdd}}
Iramp vdd_ramp 0 pwl(0 0 {{t_ramp}} 0 {{t_ramp_end}} {{i_ramp}} {{t_stop}} {{i_ramp}})

.control
set num_threads=1
tran {{grid}} {{t_stop}} 0 {{grid}}

let v_low = {{rail_share}} * {{vdd}}
let v_high = (1 - {{rail_share}}) * {{vdd}}
let v_mid = 0.5 * {{vdd}}
let v_20 = 0.2 * {{vdd}}
let v_80 = 0.8 * {{vdd}}

* Input edges at A
meas tran a_rise when v(a)=$&v_mid rise=1
meas tran a_fall when v(a)=$&v_mid fall=1
meas tran a_rise_20 when v(a)=$&v_20 rise=1
meas tran a_rise_80 when v(a)=$&v_80 rise=1
meas tran a_fall_80 when v(a)=$&v_80 fall=1
meas tran a_fall_20 when v(a)=$&v_20 fall=1
let edge_rise = a_rise_80 - a_rise_20
let edge_fall = a_fall_20 - a_fall_80

* Settling at the load's inputs: the last entry into the band, and the level at the window's end
meas tran y_in_rise when v(y_far)=$&v_high rise=last from={{t_rise}} to={{t_fall}}
meas tran y_n_in_fall when v(y_n_far)=$&v_low fall=last from={{t_rise}} to={{t_fall}}
meas tran y_in_fall when v(y_far)=$&v_low fall=last from={{t_fall}} to={{t_stop}}
meas tran y_n_in_rise when v(y_n_far)=$&v_high rise=last from={{t_fall}} to={{t_stop}}
meas tran y_end_high find v(y_far) at={{t_fall}}
meas tran y_n_end_low find v(y_n_far) at={{t_fall}}
meas tran y_end_low find v(y_far) at={{t_stop}}
meas tran y_n_end_high find v(y_n_far) at={{t_stop}}
let settle_y_rise = y_in_rise - a_rise
let settle_y_n_fall = y_n_in_fall - a_rise
let settle_y_fall = y_in_fall - a_fall
let settle_y_n_rise = y_n_in_rise - a_fall
let out_of_band = (y_end_high lt v_high) + (y_n_end_low gt v_low) + (y_end_low gt v_low) + (y_n_end_high lt v_high)

* Charge into each input rail of the load while it rises
meas tran charge_y integ i(vcharge_y) from={{t_rise}} to={{t_fall}}
meas tran charge_y_n integ i(vcharge_y_n) from={{t_fall}} to={{t_stop}}

echo "edge_rise = $&edge_rise"
echo "edge_fall = $&edge_fall"
echo "settle_y_rise = $&settle_y_rise"
echo "settle_y_n_fall = $&settle_y_n_fall"
echo "settle_y_fall = $&settle_y_fall"
echo "settle_y_n_rise = $&settle_y_n_rise"
echo "out_of_band = $&out_of_band"
echo "charge_y = $&charge_y"
echo "charge_y_n = $&charge_y_n"

* Peak current and dI/dt of each supply on the fixed grid, in a new plot
linearize i(vsplit) i(vbuffer) i(vramp)
let count = length(i(vsplit))
let split_i = -i(vsplit)
let buffer_i = -i(vbuffer)
let ramp_i = -i(vramp)
let split_peak = maximum(abs(split_i))
let buffer_peak = maximum(abs(buffer_i))
let ramp_peak = maximum(abs(ramp_i))
let split_didt = maximum(abs(split_i[1,count-1] - split_i[0,count-2])) / {{grid}}
let buffer_didt = maximum(abs(buffer_i[1,count-1] - buffer_i[0,count-2])) / {{grid}}
let ramp_didt = maximum(abs(ramp_i[1,count-1] - ramp_i[0,count-2])) / {{grid}}

echo "split_peak = $&split_peak"
echo "split_didt = $&split_didt"
echo "buffer_peak = $&buffer_peak"
echo "buffer_didt = $&buffer_didt"
echo "ramp_peak = $&ramp_peak"
echo "ramp_didt = $&ramp_didt"
.endc
.end
