* T-gate charging its load from a full step and from a small step at mid-rail
.include cell.spice
.lib cornerMOSlv.lib {{section}}
.temp {{temp}}

Vdd vdd 0 {{vdd}}
Va a 0 {{vdd}}
Van a_n 0 0

Vfull va_full 0 pwl(0 0 {{t_step}} 0 {{t_edge}} {{vdd}})
Xfull a a_n y_full va_full vdd 0 {{subckt}}
Cfull y_full 0 {{load}}

Vsmall va_small 0 pwl(0 {{vmid}} {{t_step}} {{vmid}} {{t_edge}} {{v_small}})
Xsmall a a_n y_small va_small vdd 0 {{subckt}}
Csmall y_small 0 {{load}}

.control
set num_threads=1
tran {{t_print}} {{t_stop}}

meas tran m_full when v(y_full)={{v_full_63}} rise=1
meas tran m_small when v(y_small)={{v_small_63}} rise=1
let tau_full = m_full - {{t_step}}
let tau_small = m_small - {{t_step}}

echo "tau_full = $&tau_full"
echo "tau_small = $&tau_small"
.endc
.end
