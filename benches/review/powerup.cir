* {{TITLE}}
.lib cornerMOSlv.lib {{LIB}}
.include {{NETLIST}}
.temp {{TEMP}}

{{DUT}}

* cell with unpowered inputs, its VDD pin through an ammeter
X1 A A_N Y Y_N VA VDDPIN 0 {{SUBCKT}}
VWELL VDDPIN VDD 0
VINA A 0 0
VINAN A_N 0 0
CY Y 0 {{LOAD}}
CYN Y_N 0 {{LOAD}}

* VDD rail, held or floating
{{RAIL}}

* VA ramp to the full swing and held
VVA VA 0 PWL(0 0 10n 0 20n {{SWING}} 120n {{SWING}} 130n 0 200n 0)

.control
set num_threads=1
tran 20p 200n
meas tran well_peak MAX i(vwell) from=0 to=200n
meas tran well_held FIND i(vwell) AT=110n
meas tran vdd_peak MAX v(vdd) from=0 to=200n
meas tran vdd_held FIND v(vdd) AT=110n
meas tran va_held FIND i(vva) AT=110n
echo "well_peak = $&well_peak"
echo "well_held = $&well_held"
echo "vdd_peak = $&vdd_peak"
echo "vdd_held = $&vdd_held"
echo "va_held = $&va_held"
.endc
.end
