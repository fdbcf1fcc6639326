* {{TITLE}}
.lib cornerMOSlv.lib {{LIB}}
.include {{NETLIST}}
.temp {{TEMP}}

* Inputs held so that {{DRIVEN}} is driven, rated load on each rail
X1 {{PINS}} {{CELL}}
VDD VDD 0 {{VDD}}
{{INPUTS}}
CDRIVEN {{DRIVEN}} 0 {{LOAD}}
CUNDRIVEN {{UNDRIVEN}} 0 {{LOAD}}

* Ramps back to back, no idle time
VVA VA 0 PWL({{PWL}})

.control
set num_threads=1
tran 10p {{TSTOP}} 0 {{TMAX}}
let iva = -i(vva)

* The last period
meas tran rise TRIG v(va) VAL={{VLOW}} RISE={{CYCLES}} TARG v(va) VAL={{VHIGH}} RISE={{CYCLES}}
meas tran fall TRIG v(va) VAL={{VHIGH}} FALL={{CYCLES}} TARG v(va) VAL={{VLOW}} FALL={{CYCLES}}
meas tran peak_out MAX iva from={{PSTART}} to={{PSTOP}}
meas tran peak_back MIN iva from={{PSTART}} to={{PSTOP}}
meas tran rms RMS iva from={{PSTART}} to={{PSTOP}}
meas tran driven MAX v({{DRIVEN}}) from={{PSTART}} to={{PSTOP}}
meas tran undriven MAX v({{UNDRIVEN}}) from={{PSTART}} to={{PSTOP}}

echo "rise = $&rise"
echo "fall = $&fall"
echo "peak_out = $&peak_out"
echo "peak_back = $&peak_back"
echo "rms = $&rms"
echo "driven = $&driven"
echo "undriven = $&undriven"
.endc
.end
