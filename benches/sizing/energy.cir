* Energy per cycle of adamp_xN taken from the VA source, A = 1
.include cell.spice
.lib cornerMOSlv.lib {{section}}
.temp {{temp}}

Vdd vdd 0 {{vdd}}
Va a 0 {{vdd}}
Van a_n 0 0
Vva va 0 pwl(0 0 {{t_rise_start}} 0 {{t_rise_end}} {{vdd}} {{t_fall_start}} {{vdd}} {{t_fall_end}} 0 {{t_stop}} 0)

Xcell a a_n y y_n va vdd 0 {{subckt}}
Cy y 0 {{load}}
Cy_n y_n 0 {{load}}

.control
set num_threads=1
tran {{t_print}} {{t_stop}}

let power = -v(va)*i(vva)
meas tran m_energy integ power from=0 to={{t_stop}}
meas tran m_driven max v(y)

echo "energy = $&m_energy"
echo "driven = $&m_driven"
.endc
.end
