* Undriven-rail bounce of adamp_xN on a coupled pair, A = 1
.include cell.spice
.lib cornerMOSlv.lib {{section}}
.temp {{temp}}

Vdd vdd 0 {{vdd}}
Va a 0 {{vdd}}
Van a_n 0 0
Vva va 0 pwl(0 0 {{t_rise_start}} 0 {{t_rise_end}} {{vdd}} {{t_fall_start}} {{vdd}} {{t_fall_end}} 0 {{t_stop}} 0)

Xcell a a_n y y_n va vdd 0 {{subckt}}
Cy y 0 {{load_ground}}
Cy_n y_n 0 {{load_ground}}
Cpair y y_n {{load_coupled}}

.control
set num_threads=1
tran {{t_print}} {{t_stop}}

meas tran m_bounce max v(y_n)
meas tran m_driven max v(y)

echo "bounce = $&m_bounce"
echo "driven = $&m_driven"
.endc
.end
