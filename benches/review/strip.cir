* {{TITLE}}
.lib cornerMOSlv.lib {{LIB}}
.include {{NETLIST}}
.temp {{TEMP}}

{{DUT}}

* Y driven, one load per rail
X1 A A_N Y Y_N VA VDD 0 {{SUBCKT}}
VDD VDD 0 {{VDD}}
VINA A 0 {{VDD}}
VINAN A_N 0 0
CY Y 0 {{LOAD}}
CYN Y_N 0 {{LOAD}}

VVA VA 0 PWL({{PWL}})

.control
set num_threads=1
tran 10p {{TSTOP}} 0 {{TMAX}}
let iva = -i(vva)
meas tran peak_out MAX iva from={{PSTART}} to={{PSTOP}}
meas tran peak_back MIN iva from={{PSTART}} to={{PSTOP}}
meas tran rms_period RMS iva from={{PSTART}} to={{PSTOP}}
meas tran rms_ramp RMS iva from={{RSTART}} to={{RSTOP}}
meas tran charge_ramp INTEG iva from={{RSTART}} to={{RSTOP}}
echo "peak_out = $&peak_out"
echo "peak_back = $&peak_back"
echo "rms_period = $&rms_period"
echo "rms_ramp = $&rms_ramp"
echo "charge_ramp = $&charge_ramp"
.endc
.end
