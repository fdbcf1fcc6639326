* {{TITLE}}
.lib cornerMOSlv.lib {{LIB}}
.include {{NETLIST}}
.temp {{TEMP}}

{{DUT}}

* Y driven, VA swept past both rails
X1 A A_N Y Y_N VA VDDPIN VSSPIN {{SUBCKT}}
VWELL VDDPIN 0 {{VDD}}
VSUB VSSPIN 0 0
VINA A 0 {{VDD}}
VINAN A_N 0 0
VVA VA 0 0

.control
set num_threads=1
dc VVA {{VLOW}} {{VHIGH}} 0.01
meas dc va_rail FIND i(vva) AT={{VDD}}
meas dc va_over FIND i(vva) AT={{VOVER}}
meas dc va_under FIND i(vva) AT={{VUNDER}}
meas dc well_over FIND i(vwell) AT={{VOVER}}
meas dc well_far FIND i(vwell) AT={{VFAR}}
echo "va_rail = $&va_rail"
echo "va_over = $&va_over"
echo "va_under = $&va_under"
echo "well_over = $&well_over"
echo "well_far = $&well_far"
.endc
.end
