* Undriven-rail bounce of adamp_x8 on a coupled pair at its rated 4 pF

* A = 1 for the first VA cycle, A_N = 1 for the second, swapped while VA is low
Vdd vdd 0 {vdd}
Va a 0 pwl(0 {vdd} 46n {vdd} 47n 0)
Van a_n 0 pwl(0 0 46n 0 47n {vdd})
Vva va 0 pwl(0 0 1n 0 11n {vdd} 31n {vdd} 41n 0 56n 0 66n {vdd} 86n {vdd} 96n 0)

Xdut a a_n y y_n va vdd 0 adamp_x8

* Rated load, 70% to ground and 30% between the rails
Cy y 0 2.8p
Cy_n y_n 0 2.8p
Cpair y y_n 1.2p

.control
tran 10p 116n

* ngspice cuts a window that runs past the end of the run short without a word
let run_end = time[length(time) - 1]
let last_stop = 96e-9
let complete = 1
if run_end < last_stop
  echo "bounce_x8: the run ends at $&run_end s, before the second cycle ends at $&last_stop s, so no figure is printed"
  let complete = 0
end

* Y drives in the first cycle, Y_N in the second
meas tran first_driven max v(y) from=0 to=46.5n
meas tran first_undriven max v(y_n) from=0 to=46.5n
meas tran second_driven max v(y_n) from=46.5n to=116n
meas tran second_undriven max v(y) from=46.5n to=116n

let undriven = first_undriven
if second_undriven > first_undriven
  let undriven = second_undriven
end
let driven = first_driven
if second_driven < first_driven
  let driven = second_driven
end
let undriven_pct = 100 * undriven / v(vdd)[0]
let driven_pct = 100 * driven / v(vdd)[0]
if complete
  echo "undriven_pct = $&undriven_pct"
  echo "driven_pct = $&driven_pct"
end
.endc
.end
