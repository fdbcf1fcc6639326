* Isolation, supply leakage and VA capacitance of the extracted vatap

* VA at VDD: the VA source carries only what leaks from VA to VSS, the VDD source what leaks from VDD to VSS
Vhigh_va va_high 0 {vdd}
Vhigh_vdd vdd_high 0 {vdd}
Xhigh va_high vdd_high 0 vatap

* VA at VSS: the VA source carries only what leaks from VDD into VA
Vlow_va va_low 0 0
Vlow_vdd vdd_low 0 {vdd}
Xlow va_low vdd_low 0 vatap

* One 10 ns ramp of VA for its capacitance, VDD held
Vramp_va va_ramp 0 pwl(0 0 1n 0 11n {vdd})
Vramp_vdd vdd_ramp 0 {vdd}
Xramp va_ramp vdd_ramp 0 vatap

.control
op
let va_high = abs(i(Vhigh_va))
let va_low = abs(i(Vlow_va))
let va_leak_na = 1e9 * va_high
if va_low > va_high
  let va_leak_na = 1e9 * va_low
end
let supply_leak_na = 1e9 * abs(i(Vhigh_vdd))
echo "va_leak_na = $&va_leak_na"
echo "supply_leak_na = $&supply_leak_na"

tran 10p 21n
meas tran charge integ i(Vramp_va) from=0 to=21n
let c_va_ff = 1e15 * abs(charge) / v(vdd_ramp)[0]
echo "c_va_ff = $&c_va_ff"
.endc
.end
