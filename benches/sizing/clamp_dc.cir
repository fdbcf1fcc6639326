* Clamp resistance of the undriven rail at the bounce limit, A = VDD, VA at 0
.include cell.spice
.lib cornerMOSlv.lib {{section}}
.temp {{temp}}

Vdd vdd 0 {{vdd}}
Va a 0 {{vdd}}
Van a_n 0 0
Vva va 0 0
Vyn y_n 0 {{v_limit}}
Xcell a a_n y y_n va vdd 0 {{subckt}}

.control
set num_threads=1
op

let r_clamp = v(y_n)/(-i(vyn))
echo "r_clamp = $&r_clamp"
.endc
.end
