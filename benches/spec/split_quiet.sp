* Supply current of split_x1 driving adamp_x8's inputs, the largest load it is rated for, against
* sg13g2_buf_8 at 2 pF from the same edge

* Separate supplies so that each cell's current is measured apart
Vdrive vdd_drive 0 {vdd}
Vsplit vdd_split 0 {vdd}
Vbuffer vdd_buffer 0 {vdd}
Vwell vdd_well 0 {vdd}

* A rises at 1 ns and falls at 21 ns, each a 50 ps ramp into the kit buffer that drives A
Vin in 0 pwl(0 0 1n 0 1.05n {vdd} 21n {vdd} 21.05n 0 41n 0)
Xdrive a in vdd_drive 0 sg13g2_buf_1

* 20 um of Metal2 per rail, 2.53519 ohm and 0.169121 fF per um
* (the kit's LibreLane configuration, LAYERS_RC, the OpenROAD fit)
Xsplit a y y_n vdd_split 0 split_x1
Rwire_y1 y y_mid 25.3519
Cwire_y y_mid 0 3.38242f
Rwire_y2 y_mid y_far 25.3519
Rwire_n1 y_n y_n_mid 25.3519
Cwire_n y_n_mid 0 3.38242f
Rwire_n2 y_n_mid y_n_far 25.3519

* adamp_x8 with VA low and its rated load
Xload y_far y_n_far out out_n 0 vdd_well 0 adamp_x8
Cout out 0 4p
Cout_n out_n 0 4p

* Comparison buffer on the same edge
Xbuffer z a vdd_buffer 0 sg13g2_buf_8
Cz z 0 2p

* Known current ramp, 100 uA in 100 ps, through the same dI/dt lines
Vramp vdd_ramp 0 {vdd}
Iramp vdd_ramp 0 pwl(0 0 0.3n 0 0.4n 100u 41n 100u)

.control
set num_threads=1
tran 10p 41n 0 10p

let level = v(vdd_split)[0]
let v_low = 0.1 * level
let v_high = 0.9 * level
let v_mid = 0.5 * level

* Input edges at A
meas tran a_rise when v(a)=$&v_mid rise=1
meas tran a_fall when v(a)=$&v_mid fall=1

* Settling at the adamp_x8 inputs: the last entry into the 10% band, and the level at the window's end
meas tran y_in_rise when v(y_far)=$&v_high rise=last from=1n to=21n
meas tran y_n_in_fall when v(y_n_far)=$&v_low fall=last from=1n to=21n
meas tran y_in_fall when v(y_far)=$&v_low fall=last from=21n to=41n
meas tran y_n_in_rise when v(y_n_far)=$&v_high rise=last from=21n to=41n
meas tran y_end_high find v(y_far) at=21n
meas tran y_n_end_low find v(y_n_far) at=21n
meas tran y_end_low find v(y_far) at=41n
meas tran y_n_end_high find v(y_n_far) at=41n

let settle_y_rise_ns = 1e9 * (y_in_rise - a_rise)
let settle_y_n_fall_ns = 1e9 * (y_n_in_fall - a_rise)
let settle_y_fall_ns = 1e9 * (y_in_fall - a_fall)
let settle_y_n_rise_ns = 1e9 * (y_n_in_rise - a_fall)
let settle_ns = settle_y_rise_ns
if settle_y_n_fall_ns gt settle_ns
  let settle_ns = settle_y_n_fall_ns
end
if settle_y_fall_ns gt settle_ns
  let settle_ns = settle_y_fall_ns
end
if settle_y_n_rise_ns gt settle_ns
  let settle_ns = settle_y_n_rise_ns
end

* A rail that ends outside its band has not settled at all
let out_of_band = (y_end_high lt v_high) + (y_n_end_low gt v_low) + (y_end_low gt v_low) + (y_n_end_high lt v_high)
if out_of_band gt 0
  let settle_ns = 1000
end

echo "settle_y_rise_ns = $&settle_y_rise_ns"
echo "settle_y_n_fall_ns = $&settle_y_n_fall_ns"
echo "settle_y_fall_ns = $&settle_y_fall_ns"
echo "settle_y_n_rise_ns = $&settle_y_n_rise_ns"
echo "settle_ns = $&settle_ns"

* Peak current and dI/dt of each supply, first differences on a fixed 10 ps grid
linearize i(vsplit) i(vbuffer) i(vramp)
let count = length(i(vsplit))
let split_i = -i(vsplit)
let buffer_i = -i(vbuffer)
let ramp_i = -i(vramp)
let split_peak_ua = 1e6 * maximum(abs(split_i))
let buffer_peak_ma = 1e3 * maximum(abs(buffer_i))
let split_didt = maximum(abs(split_i[1,count-1] - split_i[0,count-2])) / 10p
let buffer_didt = maximum(abs(buffer_i[1,count-1] - buffer_i[0,count-2])) / 10p
let ramp_didt = maximum(abs(ramp_i[1,count-1] - ramp_i[0,count-2])) / 10p
let peak_ratio = split_peak_ua / (1e3 * buffer_peak_ma)
let didt_ratio = split_didt / buffer_didt
let ramp_error_pct = 100 * abs(ramp_didt / 1e6 - 1)

echo "split_peak_ua = $&split_peak_ua"
echo "split_didt = $&split_didt"
echo "buffer_peak_ma = $&buffer_peak_ma"
echo "buffer_didt = $&buffer_didt"
echo "peak_ratio = $&peak_ratio"
echo "didt_ratio = $&didt_ratio"
echo "ramp_error_pct = $&ramp_error_pct"
.endc
.end
