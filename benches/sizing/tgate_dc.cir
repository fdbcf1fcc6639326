* T-gate resistance against channel voltage, gates fully on
.include cell.spice
.lib cornerMOSlv.lib {{section}}
.temp {{temp}}

Vdd vdd 0 {{vdd}}
Va a 0 {{vdd}}
Van a_n 0 0

* Both channel terminals sit at Vc, VA half of dV above and Y half below.
Vc c 0 0
Vplus va c {{half_dv}}
Vminus c y {{half_dv}}
Xtg a a_n y va vdd 0 {{subckt}}

.control
set num_threads=1
dc Vc 0 {{vdd}} {{vc_step}}

* Averaging the two source currents cancels junction leakage at VA and Y.
let current = -(i(vplus) + i(vminus))/2
let r = 2*{{half_dv}}/current
meas dc m_avg avg r
meas dc m_peak max r
meas dc m_at max_at r
meas dc m_mid find r at={{vmid}}

echo "r_avg = $&m_avg"
echo "r_peak = $&m_peak"
echo "vc_peak = $&m_at"
echo "r_mid = $&m_mid"
.endc
.end
