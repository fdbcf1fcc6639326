* Undriven-rail bounce of ao21_x1 on a coupled pair at its rated load, the inputs of one adamp_x4

* Rated minimum transition, 10 ns from 20 to 80%, is a 16.67 ns full linear ramp.
.param ramp = 16.667n
.param period = 100n
Vdd vdd 0 {vdd}
Vva va 0 pulse(0 {vdd} 1n {ramp} {ramp} 20n {period})

* One vector per cycle, changed 91 ns into the cycle while VA is low.
* Every clamp path holds Y or Y_N in at least one cycle:
*   Y   by A1_N and B_N in 3 and 9, by A2_N and B_N in 1 and 7, by both in 5
*   Y_N by A1 and A2 in 0, by B in 2, by both in 4, by B with A1 on in 6, with A2 on in 8
*   cycle   0  1  2  3  4  5  6  7  8  9
*   A1      1  1  0  0  1  0  1  1  0  0
*   A2      1  0  0  1  1  0  0  0  1  1
*   B       0  0  1  0  1  0  1  0  1  0
*   Y       1  0  1  0  1  0  1  0  1  0
Va1 a1 0 pwl(0 {vdd} 191n {vdd} 192n 0 391n 0 392n {vdd} 491n {vdd} 492n 0 591n 0 592n {vdd} 791n {vdd} 792n 0)
Va1_n a1_n 0 pwl(0 0 191n 0 192n {vdd} 391n {vdd} 392n 0 491n 0 492n {vdd} 591n {vdd} 592n 0 791n 0 792n {vdd})
Va2 a2 0 pwl(0 {vdd} 91n {vdd} 92n 0 291n 0 292n {vdd} 491n {vdd} 492n 0 791n 0 792n {vdd})
Va2_n a2_n 0 pwl(0 0 91n 0 92n {vdd} 291n {vdd} 292n 0 491n 0 492n {vdd} 791n {vdd} 792n 0)
Vb b 0 pulse(0 {vdd} 191n 1n 1n 99n 200n)
Vb_n b_n 0 pulse({vdd} 0 191n 1n 1n 99n 200n)

Xdut a1 a1_n a2 a2_n b b_n y y_n va vdd 0 ao21_x1

* Rated load: one adamp_x4 with its power-clock at 0 and its own rated load,
* and 20 um x 0.20 um of Metal2 per rail at the kit's 18.18 aF/um2 and 34.80 aF/um, 1.48 fF.
* The coupling is 30% of the whole rail: adamp_x4's input, 22.90 fF at fast_1p65, the
* largest of the corners measured, and the wire make 24.38 fF to ground, so 10.45 fF
* lies between Y and Y_N.
Xload y y_n z z_n 0 vdd 0 adamp_x4
Cz z 0 1.4p
Cz_n z_n 0 1.4p
Cz_pair z z_n 0.6p
Cy y 0 1.48f
Cy_n y_n 0 1.48f
Cy_pair y y_n 10.45f

.control
set num_threads=1
tran 10p 1010n 0 50p
let vdd_level = v(vdd)[0]
let period = 100e-9

* ngspice cuts a window that runs past the end of the run short without a word
let run_end = time[length(time) - 1]
let last_stop = 1e-9 + 10 * period
let complete = 1
if run_end < last_stop
  echo "bounce_ao21: the run ends at $&run_end s, before the last cycle ends at $&last_stop s, so no figure is printed"
  let complete = 0
end

* Y drives in the even cycles. Each cycle runs from one VA start to the next.
let lowest_driven = vdd_level * 10
let highest_undriven = -vdd_level
let cycle = 0
while cycle < 10
  let start = 1e-9 + cycle * period
  let stop = start + period
  if cycle % 2 = 0
    meas tran driven_peak max v(y) from=$&start to=$&stop
    meas tran undriven_peak max v(y_n) from=$&start to=$&stop
  else
    meas tran driven_peak max v(y_n) from=$&start to=$&stop
    meas tran undriven_peak max v(y) from=$&start to=$&stop
  end
  if driven_peak < lowest_driven
    let lowest_driven = driven_peak
  end
  if undriven_peak > highest_undriven
    let highest_undriven = undriven_peak
  end

  * A measure that fails leaves no vector, so the next cycle cannot reuse a stale one
  unlet driven_peak undriven_peak
  let cycle = cycle + 1
end

let driven_pct = 100 * lowest_driven / vdd_level
let undriven_pct = 100 * highest_undriven / vdd_level
if complete
  echo "driven_pct = $&driven_pct"
  echo "undriven_pct = $&undriven_pct"
end
.endc
.end
