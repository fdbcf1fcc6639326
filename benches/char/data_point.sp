* adamp_x2 at typ, A_N rising to Y_N rising at one table point with VA held high
.lib cornerMOSlv.lib mos_tt
.include {{NETLIST}}
.temp 25
.option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15

X1 A A_N Y Y_N VA VDD 0 adamp_x2
VVDD VDD 0 1.2
VCLOCK VA 0 1.2
VDATA A 0 PWL(0 1.2 {{RAMP_START}}n 1.2 {{RAMP_END}}n 0)
VDATA_N A_N 0 PWL(0 0 {{RAMP_START}}n 0 {{RAMP_END}}n 1.2)
CY Y 0 {{LOAD}}p
CY_N Y_N 0 {{LOAD}}p

* The options are those of signoff's arcs check and the largest step is 20 ps.
* signoff runs this point at 11.03 ns, which reads the delay 15 ps more negative.
.control
set num_threads=1
tran 2p {{STOP}}n 0 20p
meas tran a_n_half WHEN v(a_n)=0.6 RISE=1
meas tran y_n_half WHEN v(y_n)=0.6 RISE=1
let delay = (y_n_half - a_n_half) * 1e9
echo "delay = $&delay"
.endc
.end
