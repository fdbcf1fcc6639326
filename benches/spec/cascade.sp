* Two-phase cascade: ao21_x1 on VP driving adamp_x4 on VA, against adamp_x4 from ideal inputs

* Rated minimum transition, 10 ns from 20 to 80%, is a 16.67 ns full linear ramp.
* VA starts 2 ns after VP's rise ends and VP falls 2 ns after VA is back at 0.
.param ramp = 16.667n
.param gap = 2n
.param period = 100n
.param vp_start = 1n
.param va_start = {vp_start + ramp + gap}
.param va_top = 10n
.param vp_top = {2 * gap + 2 * ramp + va_top}

Vdd vdd 0 {vdd}
Vvp vp 0 pulse(0 {vdd} {vp_start} {ramp} {ramp} {vp_top} {period})
Vva va 0 pulse(0 {vdd} {va_start} {ramp} {ramp} {va_top} {period})
Vva_ideal va_ideal 0 pulse(0 {vdd} {va_start} {ramp} {ramp} {va_top} {period})

* One vector per cycle, changed 91 ns into the cycle, in the middle of the VP-low window
*   cycle   0  1  2  3  4  5
*   A1      1  1  0  0  1  0
*   A2      1  0  0  1  1  0
*   B       0  0  1  0  1  0
*   Y       1  0  1  0  1  0
Va1 a1 0 pwl(0 {vdd} 191n {vdd} 192n 0 391n 0 392n {vdd} 491n {vdd} 492n 0)
Va1_n a1_n 0 pwl(0 0 191n 0 192n {vdd} 391n {vdd} 392n 0 491n 0 492n {vdd})
Va2 a2 0 pwl(0 {vdd} 91n {vdd} 92n 0 291n 0 292n {vdd} 491n {vdd} 492n 0)
Va2_n a2_n 0 pwl(0 0 91n 0 92n {vdd} 291n {vdd} 292n 0 491n 0 492n {vdd})
Vb b 0 pwl(0 0 191n 0 192n {vdd} 291n {vdd} 292n 0 391n 0 392n {vdd} 491n {vdd} 492n 0)
Vb_n b_n 0 pwl(0 {vdd} 191n {vdd} 192n 0 291n 0 292n {vdd} 391n {vdd} 392n 0 491n 0 492n {vdd})

* ao21_x1 has its power-clock pin on VP
Xgate a1 a1_n a2 a2_n b b_n p p_n vp vdd 0 ao21_x1
Xdriver p p_n y y_n va vdd 0 adamp_x4

* Same data from ideal static sources
Vq q 0 pulse({vdd} 0 91n 1n 1n 99n 200n)
Vq_n q_n 0 pulse(0 {vdd} 91n 1n 1n 99n 200n)
Xideal q q_n z z_n va_ideal vdd 0 adamp_x4

* Rated load of adamp_x4 on each pair, 70% to ground and 30% between the rails
Cy y 0 1.4p
Cy_n y_n 0 1.4p
Cy_pair y y_n 0.6p
Cz z 0 1.4p
Cz_n z_n 0 1.4p
Cz_pair z z_n 0.6p

.control
set num_threads=1
tran 10p 620n 0 50p

let p_va = -v(va) * i(vva)
let p_va_ideal = -v(va_ideal) * i(vva_ideal)
let p_vp = -v(vp) * i(vvp)
let vdd_level = v(vdd)[0]
* The control language cannot read .param values, so the times are repeated here
let ramp = 16.667e-9
let period = 100e-9
let va_start = 19.667e-9
let va_length = 2 * ramp + 10e-9

* ngspice cuts a window that runs past the end of the run short without a word
let run_end = time[length(time) - 1]
let last_stop = va_start + 6 * period
let complete = 1
if run_end < last_stop
  echo "cascade: the run ends at $&run_end s, before the last cycle ends at $&last_stop s, so no figure is printed"
  let complete = 0
end

* Y of both cascades is 1 in the even cycles. Each cycle runs from one VA start to the next.
let lowest_driven = vdd_level * 10
let highest_undriven = -vdd_level
let ao21_lowest_driven = vdd_level * 10
let ao21_highest_undriven = -vdd_level
let ratio = 0
let energy_va = 0
let energy_va_ideal = 0
let energy_vp = 0
let cycle = 0
while cycle < 6
  let start = va_start + cycle * period
  let stop = start + period
  let va_stop = start + va_length
  let vp_from = start - 18.667e-9
  let vp_to = vp_from + period
  if cycle % 2 = 0
    meas tran driven_peak max v(y) from=$&start to=$&stop
    meas tran undriven_peak max v(y_n) from=$&start to=$&stop
    meas tran ao21_driven_low min v(p) from=$&start to=$&va_stop
    meas tran ao21_undriven_peak max v(p_n) from=$&start to=$&va_stop
  else
    meas tran driven_peak max v(y_n) from=$&start to=$&stop
    meas tran undriven_peak max v(y) from=$&start to=$&stop
    meas tran ao21_driven_low min v(p_n) from=$&start to=$&va_stop
    meas tran ao21_undriven_peak max v(p) from=$&start to=$&va_stop
  end
  meas tran cycle_va integ p_va from=$&start to=$&stop
  meas tran cycle_va_ideal integ p_va_ideal from=$&start to=$&stop
  meas tran cycle_vp integ p_vp from=$&vp_from to=$&vp_to
  
  if driven_peak < lowest_driven
    let lowest_driven = driven_peak
  end
  if undriven_peak > highest_undriven
    let highest_undriven = undriven_peak
  end
  if ao21_driven_low < ao21_lowest_driven
    let ao21_lowest_driven = ao21_driven_low
  end
  if ao21_undriven_peak > ao21_highest_undriven
    let ao21_highest_undriven = ao21_undriven_peak
  end
  if cycle_va / cycle_va_ideal > ratio
    let ratio = cycle_va / cycle_va_ideal
  end
  let energy_va = energy_va + cycle_va / 6
  let energy_va_ideal = energy_va_ideal + cycle_va_ideal / 6
  let energy_vp = energy_vp + cycle_vp / 6

  * A measure that fails leaves no vector, so the next cycle cannot reuse a stale one
  unlet driven_peak undriven_peak ao21_driven_low ao21_undriven_peak cycle_va cycle_va_ideal cycle_vp
  let cycle = cycle + 1
end

* Transitions of the power-clock sources, 20 to 80%
let low = 0.2 * vdd_level
let high = 0.8 * vdd_level
meas tran vp_rise trig v(vp) val=$&low rise=1 targ v(vp) val=$&high rise=1
meas tran va_rise trig v(va) val=$&low rise=1 targ v(va) val=$&high rise=1
let vp_transition_ns = 1e9 * vp_rise
let va_transition_ns = 1e9 * va_rise

* Phase order, VA's start after VP's top and VP's fall after VA's end
let nearly_low = 0.001 * vdd_level
let nearly_high = 0.999 * vdd_level
meas tran vp_top when v(vp)=$&nearly_high rise=1
meas tran va_leaves when v(va)=$&nearly_low rise=1
meas tran va_back when v(va)=$&nearly_low fall=1
meas tran vp_leaves when v(vp)=$&nearly_high fall=1
let phase_lead_ns = 1e9 * (va_leaves - vp_top)
let phase_lag_ns = 1e9 * (vp_leaves - va_back)

let driven_pct = 100 * lowest_driven / vdd_level
let undriven_pct = 100 * highest_undriven / vdd_level
let ao21_driven_pct = 100 * ao21_lowest_driven / vdd_level
let ao21_undriven_pct = 100 * ao21_highest_undriven / vdd_level
let va_fj = 1e15 * energy_va
let va_ideal_fj = 1e15 * energy_va_ideal
let vp_fj = 1e15 * energy_vp
if complete
  echo "driven_pct = $&driven_pct"
  echo "undriven_pct = $&undriven_pct"
  echo "energy_ratio = $&ratio"
  echo "va_fj = $&va_fj"
  echo "va_ideal_fj = $&va_ideal_fj"
  echo "vp_fj = $&vp_fj"
  echo "ao21_driven_pct = $&ao21_driven_pct"
  echo "ao21_undriven_pct = $&ao21_undriven_pct"
  echo "vp_transition_ns = $&vp_transition_ns"
  echo "va_transition_ns = $&va_transition_ns"
  echo "phase_lead_ns = $&phase_lead_ns"
  echo "phase_lag_ns = $&phase_lag_ns"
end
.endc
.end
