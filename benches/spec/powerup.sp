* VA current of adamp_x4 with VA 0.1 V above VDD and Y driven, the off pFET's gate at VDD from a static driver and at VP's lowest allowed high level (VA's high level less 0.1 V, which is VDD)

* VA at its highest allowed level, 0.1 V above VDD
.param va_over = 0.1

Vdd vdd 0 {vdd}

* A and A_N from static drivers, so the gate of Y_N's pFET sits at VDD
Vva_static va_static 0 {vdd + va_over}
Va a 0 {vdd}
Va_n a_n 0 0
Xstatic a a_n y y_n va_static vdd 0 adamp_x4

* A and A_N from ao21_x1 on VP with B high. VA may stand at most 0.1 V above
* VP's high level, so with VA at VDD + 0.1 V the lowest allowed VP is VDD.
Vvp vp 0 {vdd}
Vva_fed va_fed 0 {vdd + va_over}
Vb b 0 {vdd}
Vb_n b_n 0 0
Xgate 0 vdd 0 vdd b b_n p p_n vp vdd 0 ao21_x1
Xfed p p_n z z_n va_fed vdd 0 adamp_x4

.control
op
let va_static_na = -1e9 * i(Vva_static)
let va_fed_na = -1e9 * i(Vva_fed)
let gate_fed_pct = 100 * v(p) / v(vp)
echo "va_static_na = $&va_static_na"
echo "va_fed_na = $&va_fed_na"
echo "gate_fed_pct = $&gate_fed_pct"
.endc
.end
