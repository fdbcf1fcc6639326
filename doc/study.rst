Energy study and supply noise
=============================

Design
------

The study measures what the library is for. A driver takes the energy for its
output swing from the ramped power-clock VA, so its energy per cycle should fall
as the ramp gets longer, and the supply-current spikes that a static buffer
puts on VDD should be gone. The study runs on the netlists that ``signoff
extract`` writes for the central cells and compares them with our own
equations and with the kit's comparison buffer (otadi architecture, section
Energy study). The losses of the power-clock generator are excluded from every
figure here.

.. list-table:: Parts of the study
   :header-rows: 1
   :widths: 30 70

   * - Part
     - What it reports
   * - Ideal row
     - Energy per cycle against the full ramp T for adamp_x1, adamp_x4 and
       ao21_x1 at their rated loads, and for adamp_x4 with 30% of its load
       between the rails (finding R2), at typ and slow, with sine and
       trapezoid VA. The slope of each sweep is held against the slope of our
       equations.
   * - Conventional and two-stage rows
     - Not fitted yet. The conventional row needs the drive family and the
       two-stage row needs adamp2_x8. What the central cells give is reported.
   * - Supply noise
     - Peak VDD current, peak dI/dt, the VDD current spectrum and the energy
       per bit of split_x1 with adamp_x1 or adamp_x4, against the buffer that
       ``otadi.comparison.buffer_for`` picks for the rated load.

Running the study
-----------------

``make study`` extracts adamp_x1, adamp_x4, ao21_x1 and split_x1 with ``signoff
extract`` and runs the sweeps and the noise comparison into ``build/study/``.
CI runs it after ``make strip``. The specification benches of section
Specification rows print the figures that ``make study`` wrote at each corner
of the sign-off, and signoff's rows hold them.

.. list-table:: Commands
   :header-rows: 1
   :widths: 45 55

   * - Command
     - What it does
   * - ``otadi sweep adamp_x4 --load 2p --ramp 0.5n:200n``
     - One sweep of one cell at one corner into ``build/study/``. Options are
       ``--points N`` (log-spaced, default 17, at least 3), ``--wave
       sine|trapezoid|both`` (default both), ``--corner typ|slow`` (default
       typ), ``--coupling K`` (share of the load between Y and Y_N, default 0),
       ``--out`` and ``--jobs``. It extracts the cell first unless
       ``--no-extract`` is given.
   * - ``python -m otadi.study.energy``
     - The ideal row, every sweep of the table below in one worker pool,
       and ``build/study/slopes.csv``.
   * - ``python -m otadi.study.noise``
     - The supply-noise comparison into ``build/study/noise.csv``.
   * - ``python -m otadi.study.conventional``
     - adamp_x4's sweeps plus split_x1's energy per bit into
       ``build/study/conventional.csv`` (section Conventional and two-stage
       rows).

A sweep writes ``CELL_CORNER_LOADpF.csv`` with the energy of each point through
VA, VDD and the data inputs, ``CELL_CORNER_LOADpF.fit.csv`` with the model and
the fit of each wave, and a log-log plot ``CELL_CORNER_LOADpF.png`` with the
measured points, the equations' curve, the fitted line and the 10 R*C boundary.
A coupled sweep adds ``_coupledK`` to the names. The plots are built and not
committed. An unknown cell, a cell with no power-clock pin or no output, a
garbled load, a ramp range that is reversed, empty or outside 0.1 ns to 1 us, a
point count below 3, or a run that prints no energy stops the command with one
line naming the argument, cell or point, and no table or plot is written.

Sweep bench
-----------

Each point is one cycle of a batch deck on the extracted netlist, run by the
characteriser's worker pool (``otadi.char.runner``) with one thread and one run
folder per worker. The inputs are ideal static sources that drive Y (A high for
adamp, A1 and A2 high with B low for ao21_x1, the longer path). Each output rail
carries the load, less the coupled share, to ground, and the coupled share sits
between Y and Y_N. VA starts 4 ns into the cycle, rises over T, falls over T at
once, and the cycle ends after a low window of 8 ns in all. The trapezoid wave
is linear and the sine wave is a raised cosine drawn with 64 segments a ramp.
T is always the full ramp from 0 to VDD.

The energy of the cycle is integrated through VA, VDD and the inputs apart and
summed, and the sum is fitted (finding H4). VA energy alone goes negative at
slow for ao21_x1 at long ramps, where VDD leakage is returned through VA.

The time step is that of the characteriser's energy runs (trapezoidal rule,
reltol 1e-5, trtol 0.1, largest step 1/48 of the ramp or of 5 ns). Every sweep
runs its middle and its longest ramp again at a four and a sixteen times finer
step and trtol. The sweep stops unless the energy sum is within 5% of the four
times finer run and that run within 2% of the sixteen times finer one, the
rule of finding H1.

Each sweep also takes the model values of our equations from the same netlist.
R is the mean of the T-gate's DC resistance at twelve levels evenly spaced
across the swing, each from two operating points with VA 10 mV above and
10 mV below the driven rail, so that leakage into the held rail cancels. C is
the charge that VA delivers over a 10 ns rise and a hold of at least 50 ns and
30 R*C, less the VA leakage current times the hold, divided by VDD. The leakage
powers with VA held low and held high come from operating points in the driven
state, summed over VA, VDD and the inputs.

Equations
---------

Each output rail of a driver is charged from VA through one T-gate. For the
energy per cycle the T-gate is taken as a resistance :math:`R` and the rail with
all that hangs on it as a capacitance :math:`C`, so that the rail follows VA with
the time constant :math:`\tau = RC`. VA rises from 0 to :math:`V` over the full
ramp time :math:`T`, is held at :math:`V`, and falls back over another
:math:`T`. With :math:`u(t)` the VA waveform and :math:`v(t)` the rail, the rail
obeys :math:`\tau \, dv/dt = u - v`, and the energy dissipated in :math:`R` over
one rise is

.. math::

   E_\mathrm{ramp} = \frac{1}{R} \int_0^T \bigl(u(t) - v(t)\bigr)^2 \, dt
                   + \frac{C}{2} \bigl(V - v(T)\bigr)^2 .

The second term is dissipated while the rail settles to :math:`V` after the ramp
has ended. With it, a step (:math:`T \to 0`) dissipates :math:`C V^2 / 2`, as a
conventional driver does. A fall is the mirror image of a rise and dissipates the
same energy, so the adiabatic energy of a cycle is :math:`2 E_\mathrm{ramp}`.

Linear ramp
~~~~~~~~~~~

The trapezoid wave ramps linearly, :math:`u = V t / T`. The rail lags VA by
:math:`e(t) = (V \tau / T)(1 - e^{-t/\tau})`, and the two terms add up to

.. math::

   E_\mathrm{ramp} = C V^2 \, \frac{\tau}{T}
                     \left( 1 - \frac{\tau}{T} \left( 1 - e^{-T/\tau} \right) \right) .

For :math:`T \gg \tau` this tends to :math:`(\tau / T) \, C V^2`, which is
equation 4 in section II of Athas, Svensson et al., "Low-Power Digital Systems
Based on Adiabatic-Switching Principles".

Sine ramp
~~~~~~~~~

The sine wave is a raised cosine, :math:`u = (V/2)(1 - \cos(\pi t / T))` for
:math:`0 \le t \le T`. With :math:`k = \pi \tau / T` the lag is

.. math::

   e(t) = \frac{V k}{2 (1 + k^2)}
          \left( \sin\frac{\pi t}{T} - k \cos\frac{\pi t}{T} + k \, e^{-t/\tau} \right) .

In the integral of :math:`e^2` the products of the exponential with the sine and
with the cosine cancel, the residual lag at the end of the ramp is
:math:`e(T) = V k^2 (1 + e^{-T/\tau}) / (2 (1 + k^2))`, and

.. math::

   E_\mathrm{ramp} = C V^2 \left( \frac{\pi}{8} \, \frac{k}{1 + k^2}
                     + \frac{k^4 \left( 1 + e^{-T/\tau} \right)}{4 \left( 1 + k^2 \right)^2} \right) .

For :math:`T \gg \tau` the first term gives :math:`(\pi^2/8)(\tau / T) \, C V^2`,
so a sine ramp dissipates :math:`\pi^2/8` times as much as a linear ramp of the
same full length. For :math:`T \to 0` the sum again tends to :math:`C V^2 / 2`.

Both closed forms are checked in the unit tests against a fourth-order
Runge-Kutta integration of the RC equation over the ramp and a hold of
:math:`30 \tau`, with the dissipated energy integrated as a second state, for
:math:`T` from :math:`0.1 \tau` to :math:`100 \tau` within a relative
:math:`10^{-4}`.

Local slope
~~~~~~~~~~~

With :math:`s = T / \tau` the linear ramp gives
:math:`E_\mathrm{ramp} = C V^2 (s - 1 + e^{-s}) / s^2`, and its local slope is

.. math::

   \frac{d \ln E_\mathrm{ramp}}{d \ln T} = \frac{s \left( 1 - e^{-s} \right)}{s - 1 + e^{-s}} - 2 .

For the sine ramp, with :math:`E_1` and :math:`E_2` the two terms of its
equation in the order written,

.. math::

   \frac{d \ln E_\mathrm{ramp}}{d \ln T} =
   \frac{- E_1 \dfrac{1 - k^2}{1 + k^2}
         - E_2 \left( \dfrac{4}{1 + k^2} + \dfrac{s \, e^{-s}}{1 + e^{-s}} \right)}{E_1 + E_2} .

=================== ============ ==========
:math:`T`           Linear ramp  Sine ramp
=================== ============ ==========
:math:`10 \tau`     -0.889       -0.870
:math:`100 \tau`    -0.990       -0.998
=================== ============ ==========

The slope is near -1 only well above :math:`\tau`. A fit over a window that
straddles :math:`\tau` therefore measures where the window lies rather than the
mechanism, which is why every window starts at :math:`10 \tau`.

Leakage
~~~~~~~

A cycle is a rise of :math:`T` and a fall of :math:`T` back to back, followed by
the low window :math:`W` in which VA is held at 0 while the data change. The
model's energy per cycle is

.. math::

   E(T) = 2 E_\mathrm{ramp}(T) + P_\mathrm{low} W
          + \frac{P_\mathrm{low} + P_\mathrm{high}}{2} \, 2T ,

where :math:`P_\mathrm{low}` and :math:`P_\mathrm{high}` are the leakage powers
with VA held low and held high. The mean of the two is taken over the two ramps.
The adiabatic term falls as :math:`1/T` and the leakage term grows with
:math:`T`, so the curve flattens at the slow end and at last turns up. The
leakage term is kept with its sign and is never clipped at zero.

Model values from the extracted cell
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every value of the model is taken from the extracted netlist of the cell at the
corner of the sweep.

========================= ==============================================================
Value                     How it is taken
========================= ==============================================================
:math:`R`                 Mean over the swing of the DC resistance from VA to the driven
                          rail, from operating points with VA and the rail 10 mV apart
                          in both senses at twelve evenly spaced levels from 0 to VDD.
:math:`C`                 Charge that VA delivers over a rise and a hold that are long
                          against :math:`RC`, less the VA leakage current times that
                          time, divided by VDD.
:math:`P_\mathrm{low}`    Power with VA held at 0, summed over VA, VDD and the inputs,
                          from an operating point.
:math:`P_\mathrm{high}`   Power with VA held at VDD, summed the same way.
:math:`W`                 Low window of the sweep's cycle.
:math:`V`                 VDD of the corner.
========================= ==============================================================

Fitted windows
--------------

The sweep's table holds one row for each cell, corner, wave, load, coupling and
ramp time. A sweep is the set of rows of one cell, corner, wave and coupling,
all at one load.

=================================== ===================================================
Column                              Content
=================================== ===================================================
cell, corner, wave                  The sweep, with wave either trapezoid or sine
load_pf                             Load on each rail in pF
coupling                            Share of the load coupled between Y and Y_N
ramp_ns                             Full ramp time :math:`T` in ns
va_fj, vdd_fj, inputs_fj            Energy per cycle from VA, VDD and the data inputs
                                    in fJ
energy_fj                           Sum of the three in fJ
=================================== ===================================================

A table with a wrong header, no rows, a row with the wrong number of fields or a
field that is not a finite number is refused with one line. So is a row whose
energy_fj differs from the sum of its three parts by more than a relative
:math:`10^{-6}` and more than :math:`10^{-9}` fJ, a sweep with no rows and a
sweep with rows at more than one load.

A fit then takes the points of one sweep in order of :math:`T`.

#. A point whose energy is not positive or not finite stops the fit with one
   line that names the cell, the corner, the wave and :math:`T`. So do two
   points at the same :math:`T`.
#. The window starts at the first point with :math:`T \ge 10 \tau`. The points
   below it are reported as the non-adiabatic region.
#. Counting up from there, the window keeps every point at which the model's
   adiabatic term :math:`2 E_\mathrm{ramp}` is at least ten times its leakage
   term, and ends before the first point at which it is not. All points past it
   are reported as leakage-bound, even where a later point would pass again.
#. The measured slope is the least-squares slope of :math:`\ln E` against
   :math:`\ln T` over the window's points. The expected slope is the same fit of
   the model's :math:`E(T)` at the same values of :math:`T`.
#. A window that spans less than a decade in :math:`T`, or holds fewer than
   three points, is a miss. The row is listed with the reason and gets no pass
   mark.

Ramp times are read in ns while :math:`\tau` is formed from :math:`R` and
:math:`C` in SI units, so a point that the sweep places exactly at
:math:`10 \tau`, or exactly a decade above the first, can fall one rounding step
short. Both comparisons therefore allow a relative :math:`10^{-9}`.

The specification limit is :math:`|\text{measured} - \text{expected}| \le 0.05`
for each row. The paper's slope of -1 is reported beside it and is not held.

The limit holds the shape of the curve over the window. It is a weak check of
:math:`RC` and no check of the wave. The table gives how far a wrong :math:`RC`
moves the expected slope for five points evenly spaced in :math:`\ln T` over the
decade from :math:`10 \tau`, the shortest window that is not a miss. A longer
window moves less.

============================= ============ ==========
Error in the model            Linear ramp  Sine ramp
============================= ============ ==========
:math:`RC` doubled            0.044        0.061
:math:`RC` halved             0.021        0.022
============================= ============ ==========

Only a doubled :math:`RC` on a sine ramp is caught. A model of the wrong wave
moves the expected slope by 0.010 over the same window, so the slope cannot tell
the two waves apart, and only their levels differ. The model of a row must
therefore take its wave from the wave column of its sweep, never from the shape
of the data.

Ideal row
---------

Every figure of this section comes from the ``make study`` stage of one CI
run on a clean clone of commit 4830203, with an empty HOME on six cores. Its
table ``build/study/slopes.csv`` equals that of an earlier run of ``make
study`` on the same netlists. Section Supply noise names its own run. The
sweeps run from 0.5 ns to 1 us with 17 points, log spaced.

.. list-table:: Ideal row, energy over VA, VDD and the inputs against the full ramp T
   :header-rows: 1

   * - Cell and load
     - Corner
     - Wave
     - R*C
     - Window
     - Points
     - Measured
     - Expected
     - Measured less expected
     - Energy against the equations
   * - adamp_x1, 0.5 pF
     - typ
     - trapezoid
     - 1.16 ns
     - 13.9 to 621.9 ns
     - 9
     - -0.981
     - -0.972
     - -0.010
     - 0.95
   * - adamp_x1, 0.5 pF
     - typ
     - sine
     - 1.16 ns
     - 13.9 to 1000 ns
     - 10
     - -0.961
     - -0.976
     - +0.015
     - 1.11
   * - adamp_x1, 0.5 pF
     - slow
     - trapezoid
     - 2.16 ns
     - 22.4 to 240.5 ns
     - 6
     - -0.941
     - -0.947
     - +0.005
     - 0.95
   * - adamp_x1, 0.5 pF
     - slow
     - sine
     - 2.16 ns
     - 22.4 to 386.7 ns
     - 7
     - -0.907
     - -0.953
     - +0.046
     - 1.11
   * - adamp_x4, 2 pF
     - typ
     - trapezoid
     - 1.18 ns
     - 13.9 to 621.9 ns
     - 9
     - -0.981
     - -0.971
     - -0.010
     - 0.95
   * - adamp_x4, 2 pF
     - typ
     - sine
     - 1.18 ns
     - 13.9 to 1000 ns
     - 10
     - -0.959
     - -0.975
     - +0.016
     - 1.11
   * - adamp_x4, 2 pF
     - slow
     - trapezoid
     - 2.17 ns
     - 22.4 to 240.5 ns
     - 6
     - -0.941
     - -0.947
     - +0.005
     - 0.96
   * - adamp_x4, 2 pF
     - slow
     - sine
     - 2.17 ns
     - 22.4 to 386.7 ns
     - 7
     - -0.907
     - -0.953
     - +0.046
     - 1.11
   * - adamp_x4, 2 pF, 30% coupled
     - typ
     - trapezoid
     - 1.18 ns
     - 13.9 to 621.9 ns
     - 9
     - -0.974
     - -0.971
     - -0.003
     - 1.10
   * - adamp_x4, 2 pF, 30% coupled
     - typ
     - sine
     - 1.18 ns
     - 13.9 to 1000 ns
     - 10
     - -0.964
     - -0.975
     - +0.011
     - 1.22
   * - adamp_x4, 2 pF, 30% coupled
     - slow
     - trapezoid
     - 2.17 ns
     - 22.4 to 240.5 ns
     - 6
     - -0.932
     - -0.947
     - +0.014
     - 1.07
   * - adamp_x4, 2 pF, 30% coupled
     - slow
     - sine
     - 2.17 ns
     - 22.4 to 386.7 ns
     - 7
     - -0.907
     - -0.953
     - +0.046
     - 1.20
   * - ao21_x1, 26 fF
     - typ
     - trapezoid
     - 0.168 ns
     - 2.08 to 57.83 ns
     - 8
     - -0.974
     - -0.956
     - -0.019
     - 0.36
   * - ao21_x1, 26 fF
     - typ
     - sine
     - 0.168 ns
     - 2.08 to 57.83 ns
     - 8
     - -0.942
     - -0.969
     - +0.027
     - 0.42
   * - ao21_x1, 26 fF
     - slow
     - trapezoid
     - 0.314 ns
     - 3.34 to 13.9 ns
     - 4
     - -0.908
     - -0.920
     - +0.012
     - 0.38
   * - ao21_x1, 26 fF
     - slow
     - sine
     - 0.314 ns
     - 3.34 to 22.36 ns
     - 5
     - -0.863
     - -0.927
     - +0.064
     - 0.40

Measured less expected is the figure that the specification rows hold within
0.05. adamp_x1, adamp_x4 and adamp_x4 with a coupled load meet it at both
corners and with both waves. At slow their sine sweeps are 0.046 shallower
than the equations' slope, the closest to the limit. adamp_x1 and adamp_x4 give the same R*C,
because the x4 cell has four times the T-gate width for four times the load.

ao21_x1 has a window of a decade only at typ. At slow its leakage, 4.8 nW with
VA held low, ends the window at 22 ns for the sine and at 14 ns for the
trapezoid, and its sine slope misses the limit by 0.014. These are listed misses
in ``signoff/pending``. For ao21_x1 the one R and one C of our equations give
2.4 to 2.8 times the energy measured. Of the 74 fF that VA charges, 48 fF is
the cell's own, and much of it sits on nodes that charge through a single
T-gate rather than the two in series from VA to Y. The window therefore starts
later than the cell needs. The expected slope moves little with R*C (section
Fitted windows), so the slope rows still compare like with like, but the
equations' energy level does not hold for this cell.

For the adamp cells the energy of the sine sweeps is 1.11 times the equations',
and up to 1.22 times with the coupled load. The sine's current peaks in the
middle of the swing, where the T-gate's resistance is highest, and our R is
the mean over the swing. The coupled share of the load charges through the
clamp of the undriven rail as well, which the model leaves out.

Conventional and two-stage rows
-------------------------------

The conventional row takes the lowest energy over the drive family at each T,
VA energy plus the splitter's VDD energy, and is fitted on that envelope at
0.5 pF. It needs adamp_x2 and adamp_x8, and the two-stage row needs
adamp2_x8, so both stay in ``signoff/pending``. ``python -m
otadi.study.conventional`` writes what the central cells give into
``build/study/conventional.csv``, which is adamp_x4's cycle energy at 2 pF plus
split_x1's VDD energy per bit at activity 0.5 from section Supply noise. The
table below is from the CI run of commit 4830203, with the previous split_x1
of 0.40 um fingers.

.. list-table:: adamp_x4 with split_x1, fixed sizes, over the ideal row's window
   :header-rows: 1

   * - Corner
     - split_x1 a bit
     - Slope, trapezoid
     - Slope, sine
     - Paper, over the family
   * - typ
     - 16.95 fJ
     - -0.757
     - -0.748
     - -0.5
   * - slow
     - 14.04 fJ
     - -0.833
     - -0.813
     - -0.5

With fixed sizes the splitter's energy does not fall with T, so the sum
flattens toward a slope of 0 at long ramps. The paper's -1/2 holds only for
the lowest energy over the sizes at each T, which the family will give.

Supply noise against the comparison buffer
------------------------------------------

A driver of the library draws from VDD only in split_x1 and through the well
of the amplifier, while its load is charged from VA. The comparison buffer draws
the charge of its load from VDD on every rising edge. This bench compares the
VDD current of the two with the same data, cycle time and load, on the
extracted cells, as the otadi architecture asks in its section Energy study.

Bench
~~~~~

Both sides take their input edges from kit flip-flops sg13g2_dfrbpq_1, which
are clocked from an ideal clock with 50 ps edges and sit on a supply that is
not measured. On the otadi side the flip-flop drives A of split_x1, and Y and
Y_N of split_x1 reach A and A_N of the driver through 20 um of Metal2 each,
modelled as in the split_quiet specification bench. Y and Y_N of the driver
each carry the rated load. VA comes from an ideal trapezoid source with 100 ns
full ramps back to back and a low window of 8 ns, so a cycle takes 208 ns.
split_x1 and the driver share one measured VDD source. On the buffer side a
second flip-flop with the same D drives the comparison buffer, which carries
the rated load and has a measured VDD source of its own. The flip-flops are
clocked 1 ns into the low window, so that split_x1 settles before VA rises.
split_x1 and the drivers are the netlists of signoff extract, and the kit
cells are included from the kit's stdcell SPICE netlist at run time.

.. list-table:: Drivers and their comparison buffers
   :header-rows: 1

   * - Driver
     - Rated load on each rail
     - Comparison buffer
   * - adamp_x1
     - 0.5 pF
     - sg13g2_buf_2
   * - adamp_x4
     - 2 pF
     - sg13g2_buf_8

The buffer is the smallest kit buffer whose max_capacitance covers the rated
load, as ``otadi.comparison.buffer_for`` picks it.

The data are one periodic pattern of 64 bits, in which bit 0 is preceded by
bit 63. numpy's PCG64 generator with seed 0 chooses which 32 of the 64 bit
boundaries toggle, so the activity is exactly 0.5. The pattern has 33 ones and
reads 0111001101110110010001111110011000001010011010111101001100101000 from
bit 0.

A direct transient of the whole pattern at a 10 ps step would take about an
hour a run (design review, finding H3). Both output rails return to 0 and
split_x1 settles in every cycle, so the supply currents of a cycle depend only
on the previous and the present bit. We therefore simulate the four bit pairs
00, 01, 10 and 11. Each run starts with a lead-in cycle, in which the
flip-flops come out of reset, take the previous bit and the driver runs a full
VA cycle with it. The present bit is clocked in the following cycle, and the
currents of that cycle are kept. The runs use the characteriser's setting for
energy, which is trapezoidal integration with reltol 1e-5, trtol 0.1 and a
largest step of 1/48 of the 100 ns ramp (2.083 ns). ngspice takes one largest
step for a whole transient, so a PWL source with a breakpoint every 10 ps over
the kept low window holds the step to 10 ps or less where the edges fall. The
kept VDD currents of both sides and the VA current are resampled linearly on a
uniform 10 ps grid, and the pattern's currents are the kept cycles of each
bit's pair placed end to end. Energies are integrated with the trapezoidal
rule over the simulator's own time points.

The peak current is the largest magnitude of the VDD current over the pattern,
and dI/dt is taken as first differences on the 10 ps grid. The spectrum is the
FFT of the pattern's VDD current with a rectangular window over exactly one
period of 13.312 us, which gives a resolution of 75.12 kHz. The bench plots
both sides on one log plot for each driver and corner. The energy per bit is
the pattern's mean at activity 0.5 and the mean of the pairs 01 and 10 at
activity 1, which is a toggling line. The losses of the power-clock generator
are excluded.

Every run passes a known current ramp of 100 uA in 100 ps, on a source of its
own, through the same resampling and dI/dt code, and the bench fails if the
ramp reads more than 2% off. In each kept cycle both flip-flops must hold the
bit at the end of the low window, and at the top of the VA ramp the driven
rail, the undriven rail and the buffer output must lie within 10% of VDD of
their levels. A failed run, a missing value or netlist, or a bad argument
stops the bench with one line and no ``noise.csv``. Unit tests check the
spectrum against the analytic harmonics of a trapezoid current, where a factor
of 2 and swapped edges must fail, and the pattern builder on synthetic pair
currents.

Results
~~~~~~~

The tables of this part come from ``python -m otadi.study.noise --out
/tmp/h-split-noise-new --extracted build/extracted --jobs 1`` at commit
5c23b24, on the netlists that ``signoff extract`` wrote at that commit, with
split_x1's 0.15 um fingers (cells document, section split_x1 layout). The
runner writes them into ``noise.txt`` and ``noise.csv`` in its output folder.

.. list-table:: Peak VDD current and dI/dt on the 10 ps grid
   :header-rows: 1

   * - Driver
     - Corner
     - otadi peak
     - Buffer peak
     - Peak ratio
     - otadi dI/dt
     - Buffer dI/dt
     - dI/dt ratio
   * - adamp_x1
     - typ
     - 44.62 uA
     - 466.9 uA
     - 0.0956
     - 2.471e6 A/s
     - 1.644e7 A/s
     - 0.1503
   * - adamp_x1
     - slow
     - 25.48 uA
     - 267.3 uA
     - 0.0953
     - 9.627e5 A/s
     - 6.133e6 A/s
     - 0.1570
   * - adamp_x4
     - typ
     - 44.26 uA
     - 1862.4 uA
     - 0.0238
     - 2.426e6 A/s
     - 5.748e7 A/s
     - 0.0422
   * - adamp_x4
     - slow
     - 25.31 uA
     - 1066.3 uA
     - 0.0237
     - 9.522e5 A/s
     - 2.205e7 A/s
     - 0.0432

The specification limit for each ratio is 0.1. adamp_x4 meets it at both
corners. adamp_x1 meets the peak ratio at both corners, by 4.4% at typ and
4.7% at slow, and misses the dI/dt ratio at both. The otadi side draws the same
peak within 1% with either driver, so split_x1 sets it, while sg13g2_buf_2
draws about a quarter of the peak of sg13g2_buf_8. In the pair runs 01 and 10
of adamp_x1, the otadi side's largest current falls within 15 ps of the 50%
point of the flip-flop's edge at A, which rises and falls in 19 to 21 ps at
typ and 30 to 32 ps at slow (20 to 80%).

The same command at commit 50735ee, with the previous split_x1 of 0.40 um
fingers and its extracted netlist, gave the figures below for that cell. The
buffer side is the same in both runs.

.. list-table:: The otadi side with the previous and the present split_x1
   :header-rows: 1

   * - Driver
     - Corner
     - Peak, 0.40 um
     - Peak, 0.15 um
     - dI/dt, 0.40 um
     - dI/dt, 0.15 um
     - Ratios now, peak and dI/dt
   * - adamp_x1
     - typ
     - 80.24 uA
     - 44.62 uA
     - 3.443e6 A/s
     - 2.471e6 A/s
     - 0.556 and 0.718
   * - adamp_x1
     - slow
     - 46.44 uA
     - 25.48 uA
     - 1.245e6 A/s
     - 9.627e5 A/s
     - 0.549 and 0.773
   * - adamp_x4
     - typ
     - 80.19 uA
     - 44.26 uA
     - 3.391e6 A/s
     - 2.426e6 A/s
     - 0.552 and 0.715
   * - adamp_x4
     - slow
     - 46.23 uA
     - 25.31 uA
     - 1.221e6 A/s
     - 9.522e5 A/s
     - 0.547 and 0.780

The previous cell's peak and dI/dt ratios against the buffer were 0.1719 and
0.2094 with adamp_x1 at typ, 0.1738 and 0.2030 at slow, 0.0431 and 0.0590 with
adamp_x4 at typ and 0.0434 and 0.0554 at slow.

.. list-table:: Energy per bit in fJ
   :header-rows: 1

   * - Driver
     - Corner
     - otadi VDD at 0.5
     - VA at 0.5
     - Buffer at 0.5
     - otadi VDD at 1
     - VA at 1
     - Buffer at 1
   * - adamp_x1
     - typ
     - 8.25
     - 16.60
     - 184.93
     - 16.49
     - 16.60
     - 369.82
   * - adamp_x1
     - slow
     - 6.77
     - 24.64
     - 149.81
     - 13.38
     - 24.64
     - 299.44
   * - adamp_x4
     - typ
     - 15.78
     - 67.39
     - 737.17
     - 31.55
     - 67.39
     - 1474.21
   * - adamp_x4
     - slow
     - 13.03
     - 99.26
     - 597.11
     - 25.54
     - 99.26
     - 1193.55

split_x1 switches only when the bit changes, so the otadi side's VDD energy
doubles from activity 0.5 to 1. The driver charges one rail in every cycle,
so its VA energy does not depend on the activity.

.. list-table:: Largest harmonic of the VDD current in each band, in uA
   :header-rows: 1

   * - Driver
     - Corner
     - Side
     - 10 to 100 MHz
     - 0.1 to 1 GHz
     - 1 to 10 GHz
   * - adamp_x1
     - typ
     - otadi
     - 0.07196
     - 0.06566
     - 0.03078
   * - adamp_x1
     - typ
     - buffer
     - 1.479
     - 1.378
     - 0.181
   * - adamp_x1
     - slow
     - otadi
     - 0.06391
     - 0.05757
     - 0.01159
   * - adamp_x1
     - slow
     - buffer
     - 1.328
     - 1.129
     - 0.1017
   * - adamp_x4
     - typ
     - otadi
     - 0.1518
     - 0.1223
     - 0.0223
   * - adamp_x4
     - typ
     - buffer
     - 5.897
     - 5.495
     - 0.7201
   * - adamp_x4
     - slow
     - otadi
     - 0.1339
     - 0.1006
     - 0.0115
   * - adamp_x4
     - slow
     - buffer
     - 5.292
     - 4.504
     - 0.404

The known ramp read within 0.001% in every run. The 16 runs took 4,464 to
5,131 accepted time points each and 5.3 to 12.3 s wall each. One at a time on
a machine with other work running, they took 123.9 CPU-s in ngspice and
135.3 s wall.

Direct check
~~~~~~~~~~~~

``python -m otadi.study.noise --direct --out build/direct --extracted
build/extracted --jobs 2`` was run once on the bench code of commit 732ffc0,
pinned to two cores with ``taskset -c 4,5``. It runs bits 0 to 7 of the
pattern for adamp_x4 at typ in one transient after a lead-in cycle of bit 63, with a largest step of 10 ps
throughout. These eight bits hold all four pairs. The runner compares the
direct run with the same eight bits built from the four pair runs and exits
non-zero if a difference exceeds 2%. The direct run took 189,741 accepted time
points and 301 s, so this mode is not run in CI.

.. list-table:: Largest difference between the direct run and the pairs, with its share of the direct run's figure
   :header-rows: 1

   * - Figure
     - otadi VDD
     - Buffer VDD
     - VA
   * - Current, sample by sample, against the peak
     - 0.052 uA (0.065%)
     - 0.151 uA (0.008%)
     - 0.131 uA (0.399%)
   * - Peak current
     - 0.0007 uA (0.001%)
     - 0.024 uA (0.001%)
     - 0.013 uA (0.041%)
   * - Peak dI/dt
     - 3.5e3 A/s (0.104%)
     - 1.6e4 A/s (0.028%)
     - 169 A/s (0.011%)
   * - Energy of one cycle, against the energy per bit
     - 0.0017 fJ (0.013%)
     - 0.063 fJ (0.009%)
     - 0.042 fJ (0.063%)
   * - Energy per bit
     - 0.0006 fJ (0.005%)
     - 0.016 fJ (0.002%)
     - 0.040 fJ (0.059%)

The largest difference of the VA current lies 0.25 ns after the top corner of
a VA ramp, where the pair runs take their coarse step.

Hand comparisons
----------------

Each kind of figure of the study that signoff does not simulate again is
compared once with a hand calculation or a second simulation.

.. list-table::
   :header-rows: 1
   :widths: 30 45 25

   * - Figure
     - Comparison
     - Test
   * - Energy integral
     - split_x1 switching 0.2 pF on each rail through one cycle of A takes
       0.5877 pJ from VDD against 2 C V^2 = 0.576 pJ, held between 1.0 and
       1.1 times
     - ``tests/test_sweep.py``
   * - Slope fit
     - Synthetic data from the equations with known R*C give back the
       expected slope within 1e-9, and the window edges at 10 R*C and at ten
       times the leakage are held to either side
     - ``tests/test_study_fit.py``
   * - Equations
     - Both closed forms against a Runge-Kutta integration of the RC
       equation within 1e-4
     - ``tests/test_study_fit.py``
   * - Spectrum
     - The FFT of a trapezoid current of known edges against its analytic
       harmonics, where a factor of 2 and swapped edges fail
     - ``tests/test_study_noise.py``
   * - dI/dt
     - A known ramp of 100 uA in 100 ps in every run of the noise bench,
       within 2%
     - every run of ``python -m otadi.study.noise``
   * - Energy per bit
     - adamp_x4 at typ and activity 1 gives 101.2 fJ a bit in the noise
       bench, against 102.4 fJ from the sweep's VA energy at a 100 ns
       trapezoid ramp (67.35 fJ) plus split_x1's VDD energy for one toggle
       into the Liberty's input capacitance of adamp_x4 and the wire
       (35.07 fJ), held within 10%, both with the previous split_x1 of
       0.40 um fingers
     - ``tests/test_study_hand.py``
   * - Pattern from bit pairs
     - The direct 8-bit run of section Direct check
     - ``python -m otadi.study.noise --direct``, not in CI

Specification rows
------------------

The benches ``study_adamp_x1``, ``study_adamp_x4`` and ``study_ao21_x1`` of
``signoff/otadi.toml`` run ``benches/spec/study.py`` for their cell at each
corner. Each prints the figures that ``make study`` wrote, after it has run the
middle trapezoid point of each of the cell's sweeps again on signoff's own
netlist. That run must agree with the table within 1%, so the tables are shown
to be of the circuit that signoff judges.

.. list-table::
   :header-rows: 1
   :widths: 35 40 25

   * - Rows
     - Figure
     - Limit
   * - ``study_CELL_recheck``
     - Worst difference of the rerun point from the table
     - at most 1%
   * - ``study_CASE_WAVE_slope``
     - Measured slope less the slope of our equations over the same window
     - -0.05 to 0.05
   * - ``study_CASE_WAVE_window``
     - Span of the fitted window
     - at least a decade
   * - ``noise_DRIVER_peak``
     - Peak VDD current, otadi side over the comparison buffer
     - at most 0.1
   * - ``noise_DRIVER_didt``
     - Peak VDD dI/dt on the 10 ps grid, otadi side over the buffer
     - at most 0.1

The slope limit is the specification's tolerance on the study's slopes. The
paper's slope of -1 is reported beside each row and not held. The noise limit
is the one that the split_quiet bench holds for a single edge, a tenth of the
comparison buffer's peak.

Time
----

The ``make study`` stage of the CI run named above took 86 s on six cores,
and together with ``make strip`` 120 s, within the architecture's 4 minutes on
8 cores for the strip and study benches. In a clean clone of commit 7622260
pinned to 2 cores the study took 214 s and the two stages 247 s, against
10 minutes (``doc/characterisation.rst``, section In CI). The sweeps made 344 transient runs in
64 ngspice processes with 322,783 accepted time points, and 208 operating
points. The noise bench made 16 runs.
