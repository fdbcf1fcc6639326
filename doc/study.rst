Energy study and supply noise
=============================

Design
------

The study measures what the library is for. A driver takes the energy for its
output swing from the ramped power-clock VA, so its energy per cycle should fall
as the ramp gets longer, and the supply-current spikes that a static buffer
puts on VDD should be gone. The study runs on the netlists that ``signoff
extract`` writes for the drive family, ao21_x1 and split_x1, and compares them
with our own equations and with the kit's comparison buffers (otadi
architecture, section Energy study). The losses of the power-clock generator are excluded from every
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
   * - Conventional row
     - The lowest energy over adamp_x1, adamp_x2, adamp_x4 and adamp_x8 at
       each T, VA energy plus split_x1's VDD energy, fitted at 0.5 pF where
       the family brackets the optimum size, and reported at 2 pF.
   * - Two-stage row
     - Not run yet. It needs adamp2_x8.
   * - Supply noise
     - Peak VDD current, peak dI/dt, the VDD current spectrum and the energy
       per bit of split_x1 with each drive of the family at its rated load,
       against the buffer that its description names and
       ``otadi.comparison.buffer_for`` picks for that load.

Running the study
-----------------

``make study`` extracts adamp_x1, adamp_x2, adamp_x4, adamp_x8, ao21_x1 and
split_x1 with ``signoff extract`` and runs the sweeps, the noise comparison and
the conventional row into ``build/study/``. ``make study JOBS=N`` runs N ngspice
processes at once, and without it every core the process may use.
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
     - The sweeps of the ideal row and of the drive family in one worker
       pool, and ``build/study/slopes.csv`` with the fit of every sweep.
   * - ``python -m otadi.study.noise``
     - The supply-noise comparison into ``build/study/noise.csv``.
   * - ``python -m otadi.study.conventional``
     - The conventional row from the family's sweeps, ``slopes.csv`` and
       ``noise.csv`` into ``build/study/conventional.csv`` and
       ``build/study/conventional.fit.csv`` (section Conventional row).
   * - ``python -m otadi.study.fingers --out DIR``
     - The finger study of the amplifier family into ``DIR/fingers.csv`` and
       ``DIR/fingers.txt``. It draws, checks and extracts its own candidates
       and split_x1 and runs the noise bench on each candidate's netlist
       (Cells and row template, section Finger heights). ``--jobs`` sets the
       signoff and ngspice processes at once and ``--drive`` limits it to
       drive 1 or 4.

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

A driver much larger than its load dissipates about 1 fJ a cycle at long ramps,
against arcs of :math:`C V^2 / 2` of several hundred fJ, and on the 64 corners
of the sine wave that sum needs a finer step than the characteriser's. A wave
therefore runs its two checked ramps and their references first. If the check
holds, the wave runs its other ramps at the same step. If it misses, the wave
starts again with every step and trtol halved, and the check is made against
runs four and sixteen times finer than the new step. After two halvings a miss
stops the sweep. The column ``finer`` of the fit table gives the factor by which
each wave's step is finer than the characteriser's. A point whose energy is not
positive stops the sweep before any wave runs again.

Each sweep also takes the model values of our equations from the same netlist.
R is the mean of the T-gate's DC resistance at twelve levels evenly spaced
across the swing, each from two operating points with VA 10 mV above and
10 mV below the driven rail, so that leakage into the held rail cancels. C is
the charge that VA delivers over a 10 ns rise and a hold of at least 50 ns and
30 R*C, less the VA leakage current times the hold, divided by VDD. The leakage
powers with VA held low and held high come from operating points in the driven
state, summed over VA, VDD and the inputs.

No check holds the shape of the sine wave. The step check compares runs of the
same wave with each other, the slope cannot tell the two waves apart (section
Fitted windows), and no test reads the points that the sweep draws. The
raised cosine is drawn in 64 segments a ramp. A trial with 256 segments, made
while the family's sweeps were written and not kept in the repository, gave
energies far below the 64-segment runs, and nothing in the study would have
stopped it. Only the ratio of the measured energy to the equations' in the
sweep's fit table shows the level of the wave, and no limit holds it.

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

Every figure of this section and of sections Conventional row and Supply noise,
apart from the latter's Direct check, comes from ``make study JOBS=3`` at commit
d556775, after ``make strip``, on the cells as redrawn with the finger heights
of Cells and row template, section Finger heights. The sweeps run from 0.5 ns to 1 us with 17 points, log spaced.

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
     - 0.747 ns
     - 8.65 to 386.7 ns
     - 9
     - -0.978
     - -0.972
     - -0.006
     - 0.95
   * - adamp_x1, 0.5 pF
     - typ
     - sine
     - 0.747 ns
     - 8.65 to 621.9 ns
     - 10
     - -0.960
     - -0.977
     - +0.017
     - 1.10
   * - adamp_x1, 0.5 pF
     - slow
     - trapezoid
     - 1.35 ns
     - 13.9 to 240.5 ns
     - 7
     - -0.942
     - -0.942
     - +0.001
     - 0.94
   * - adamp_x1, 0.5 pF
     - slow
     - sine
     - 1.35 ns
     - 13.9 to 240.5 ns
     - 7
     - -0.910
     - -0.957
     - +0.047
     - 1.09
   * - adamp_x4, 2 pF
     - typ
     - trapezoid
     - 0.764 ns
     - 8.65 to 386.7 ns
     - 9
     - -0.977
     - -0.971
     - -0.006
     - 0.95
   * - adamp_x4, 2 pF
     - typ
     - sine
     - 0.764 ns
     - 8.65 to 621.9 ns
     - 10
     - -0.962
     - -0.977
     - +0.014
     - 1.09
   * - adamp_x4, 2 pF
     - slow
     - trapezoid
     - 1.37 ns
     - 13.9 to 240.5 ns
     - 7
     - -0.941
     - -0.942
     - +0.001
     - 0.94
   * - adamp_x4, 2 pF
     - slow
     - sine
     - 1.37 ns
     - 13.9 to 240.5 ns
     - 7
     - -0.911
     - -0.957
     - +0.046
     - 1.09
   * - adamp_x4, 2 pF, 30% coupled
     - typ
     - trapezoid
     - 0.764 ns
     - 8.65 to 386.7 ns
     - 9
     - -0.961
     - -0.971
     - +0.010
     - 1.15
   * - adamp_x4, 2 pF, 30% coupled
     - typ
     - sine
     - 0.764 ns
     - 8.65 to 621.9 ns
     - 10
     - -0.957
     - -0.977
     - +0.020
     - 1.27
   * - adamp_x4, 2 pF, 30% coupled
     - slow
     - trapezoid
     - 1.37 ns
     - 13.9 to 240.5 ns
     - 7
     - -0.924
     - -0.942
     - +0.018
     - 1.12
   * - adamp_x4, 2 pF, 30% coupled
     - slow
     - sine
     - 1.37 ns
     - 13.9 to 240.5 ns
     - 7
     - -0.901
     - -0.957
     - +0.056
     - 1.24
   * - ao21_x1, 35 fF
     - typ
     - trapezoid
     - 0.188 ns
     - 2.08 to 57.8 ns
     - 8
     - -0.969
     - -0.957
     - -0.012
     - 0.42
   * - ao21_x1, 35 fF
     - typ
     - sine
     - 0.188 ns
     - 2.08 to 57.8 ns
     - 8
     - -0.945
     - -0.970
     - +0.025
     - 0.47
   * - ao21_x1, 35 fF
     - slow
     - trapezoid
     - 0.352 ns
     - 5.38 to 22.4 ns
     - 4
     - -0.883
     - -0.912
     - +0.029
     - 0.43
   * - ao21_x1, 35 fF
     - slow
     - sine
     - 0.352 ns
     - 5.38 to 22.4 ns
     - 4
     - -0.874
     - -0.935
     - +0.061
     - 0.46

Measured less expected is the figure that the specification rows hold within
0.05. adamp_x1 and adamp_x4 meet it at both corners and with both waves, and
their sine sweeps at slow come closest to the limit. adamp_x1 and adamp_x4 give
nearly the same R*C, because the x4 cell has four times the T-gate width for
four times the load. With 30% of the load coupled, the sine sweep of adamp_x4
at slow misses the limit, a listed miss in ``signoff/pending``.

ao21_x1 has a window of a decade only at typ. At slow its leakage, 4.8 nW with
VA held low, ends both windows after four points, and its sine slope misses
the limit. These are listed misses in ``signoff/pending``. For ao21_x1 the one R
and one C of our equations give 2.1 to 2.4 times the energy measured. Of the
82 fF that VA charges at typ, 47 fF is the cell's own, and much of it sits on
nodes that charge through a single T-gate rather than the two in series from VA
to Y. The window therefore starts later than the cell needs. The expected slope
moves little with R*C (section Fitted windows), so the slope rows still compare
like with like, but the equations' energy level does not hold for this cell.

For the adamp cells the sine sweeps take about a tenth more energy than the
equations give, and more with the coupled load. The sine's current peaks in the
middle of the swing, where the T-gate's resistance is highest, and our R is the
mean over the swing. The coupled share of the load charges through
the clamp of the undriven rail as well, which the model leaves out.

Conventional row
----------------

A driver whose inputs come from a static gate pays twice. Its T-gates dissipate
less on VA the wider they are, while the gate that switches their inputs takes
more from VDD the wider they are. At each ramp time there is therefore a best
size, and the paper's analysis gives an energy at that size that falls as
:math:`T^{-1/2}`. The conventional row measures this on the drive family.

What is counted
~~~~~~~~~~~~~~~

For each drive and full ramp T the row adds the drive's cycle energy from its
sweep at 0.5 pF, taken over VA, VDD and the inputs as in the ideal row, and
split_x1's own VDD energy per bit beside that drive. The row's energy at T is
the lowest of the four sums, and the drive that gives it is the lowest member.
The family is swept on the ideal row's ramps up to 621.9 ns, at 0.5 pF on every
other one below 10 ns, where no point of the row is fitted, and at 2 pF on
every third one, to keep the study within its time (section Time). The
longest ramp, 1 us, would add no point to the row, and for the drives much
larger than their load its finer references with the sine wave cost more than
the rest of their sweep.

split_x1's energy comes from the noise bench of section Supply noise and not
from a charge run of its own. The splitter switches while VA is low and both
output rails of the driver are at 0, so its energy depends on the driver's input
and not on T or on the load, and the noise bench already measures it with the
kit flip-flop's edges, the wires and the extracted cells. split_x1 has a
measured VDD source of its own in that bench, so the driver's VDD current, which
the sweep counts, is not counted twice. The bench gives the energy per bit at
activity 0.5 over its 208 ns cycle. split_x1's mean VDD power over the cycles
in which the bit does not change, its idle power, is taken as leakage and
scaled to the sweep's cycle of :math:`2T` plus the 8 ns low window.

The row is fitted over the points at which

* the lowest member is adamp_x2 or adamp_x4, so that the family brackets the
  optimum size,
* T is at least 10 R*C of the lowest member at that corner, and
* the row's energy less leakage is at least ten times the leakage of the
  lowest member and split_x1, the drive's leakage term of section Leakage
  and split_x1's idle power over the cycle.

The window starts at the first such point and ends before the first point that
fails. A window that spans less than a decade or holds fewer than three points
is a miss, as in section Fitted windows, and so is a measured slope more than
0.05 from the expected one. The envelope at 2 pF is reported with its lowest
members and not fitted.

Expected slope
~~~~~~~~~~~~~~

The expected slope is the least-squares slope of the row that our equations
give at the same ramps. For each drive the model of section Equations takes R,
C and the leakage powers from that drive's sweep at the corner, split_x1's
energy is added as above, and the lowest of the four is taken at each T. The
model picks its own lowest member, which may differ from the measured one.

A continuous family shows where the paper's slope comes from and why ours is
shallower. Let a drive d divide adamp_x1's adiabatic energy :math:`E_1` by d,
and let split_x1 take :math:`a + b d`. The best size is then
:math:`\sqrt{E_1 / b}` and the energy at it is

.. math::

   E^* = a + 2 \sqrt{b E_1} .

With :math:`E_1` proportional to :math:`1/T` its local slope is
:math:`-\tfrac{1}{2} (1 - a / E^*)`. The paper's :math:`-1/2` is the case
:math:`a = 0`, in which the splitter's energy is all in the driver's input. Our
split_x1 has a fixed part :math:`a` in its own nodes and the wires. The column
``continuous`` of the fit table is the slope of :math:`E^*` over the window,
with :math:`a` and :math:`b` fitted to the four drives at each T and
:math:`E_1` from adamp_x1's model. It leaves out the drives' own output
capacitance and their leakage. The discrete family of four sizes, a factor of
2 apart, follows :math:`E^*` in steps.

A family of sizes a factor of 2 apart brackets the optimum over about 16 times
in T. Far above R*C adamp_x1 and adamp_x2 cost the same where
:math:`E_1 / 2 = b`, and adamp_x4 and adamp_x8 where :math:`E_1 / 8 = 4 b`. On
the study's grid of ramps, a factor of 1.61 apart, such a window holds five or
six points, which span 6.7 or 10.75 times, so a window of a decade is not
assured even where nothing else bounds it.

Results
~~~~~~~

``make study`` wrote the figures of this section into
``build/study/conventional.csv`` and ``build/study/conventional.fit.csv``.

.. list-table:: split_x1's own VDD energy beside each drive, from the noise bench
   :header-rows: 1

   * - Corner
     - adamp_x1
     - adamp_x2
     - adamp_x4
     - adamp_x8
     - Fixed part a
     - Per drive b
   * - typ, energy per bit at 0.5
     - 9.42 fJ
     - 12.96 fJ
     - 20.25 fJ
     - 34.81 fJ
     - 5.74 fJ
     - 3.63 fJ
   * - typ, idle power
     - 0.051 nW
     - 0.072 nW
     - 0.112 nW
     - 0.193 nW
     -
     -
   * - slow, energy per bit at 0.5
     - 7.57 fJ
     - 10.32 fJ
     - 16.01 fJ
     - 27.34 fJ
     - 4.70 fJ
     - 2.83 fJ
   * - slow, idle power
     - 0.223 nW
     - 0.227 nW
     - 0.235 nW
     - 0.250 nW
     -
     -

.. list-table:: Conventional row at 0.5 pF
   :header-rows: 1

   * - Corner
     - Wave
     - Window
     - Points
     - Measured
     - Expected
     - Continuous sizes
     - Paper
   * - typ
     - trapezoid
     - 13.9 to 93.0 ns, a miss
     - 5
     - -0.405
     - -0.422
     - -0.381
     - -0.5
   * - typ
     - sine
     - 13.9 to 149.5 ns
     - 6
     - -0.411
     - -0.421
     - -0.385
     - -0.5
   * - slow
     - trapezoid
     - 22.4 to 240.5 ns
     - 6
     - -0.372
     - -0.381
     - -0.371
     - -0.5
   * - slow
     - sine
     - 36.0 to 240.5 ns, a miss
     - 5
     - -0.374
     - -0.375
     - -0.377
     - -0.5

In all four fits the measured slope lies within 0.017 of the expected one. The
windows of the sine wave at typ and of the trapezoid at slow span 10.75 times in
T. Those of the trapezoid at typ and of the sine at slow span 6.69 times, less
than a decade, and are listed misses in ``signoff/pending``. Leakage ends none
of the four windows. Each starts where adamp_x8 stops being the lowest member
and ends where adamp_x1 becomes it, so the family brackets the optimum over
five or six points of the grid, as section Expected slope foresees. The
paper's :math:`-1/2` is not reached because split_x1's fixed part is an eighth
to a third of the row's energy over the windows.

.. list-table:: Lowest member at 0.5 pF and the row's energy with the trapezoid wave
   :header-rows: 1

   * - T
     - typ
     - slow
   * - 13.9 ns
     - adamp_x4, 40.64 fJ
     - adamp_x8, 43.35 fJ
   * - 22.4 ns
     - adamp_x4, 32.97 fJ
     - adamp_x4, 34.46 fJ
   * - 36.0 ns
     - adamp_x2, 28.11 fJ
     - adamp_x4, 27.66 fJ
   * - 57.8 ns
     - adamp_x2, 22.40 fJ
     - adamp_x4, 23.50 fJ
   * - 93.0 ns
     - adamp_x2, 18.85 fJ
     - adamp_x2, 19.16 fJ
   * - 149.5 ns
     - adamp_x1, 16.58 fJ
     - adamp_x2, 16.12 fJ
   * - 240.5 ns
     - adamp_x1, 13.91 fJ
     - adamp_x2, 14.41 fJ
   * - 386.7 ns
     - adamp_x1, 12.25 fJ
     - adamp_x1, 12.32 fJ
   * - 621.9 ns
     - adamp_x1, 11.26 fJ
     - adamp_x1, 11.24 fJ

With the sine wave each crossing lies at the same ramp or one ramp of the grid
later. adamp_x4 is lowest from 13.9 ns to 36.0 ns at typ and from 36.0 ns to
57.8 ns at slow, and adamp_x2 from 57.8 ns to 149.5 ns at typ and from 93.0 ns
to 240.5 ns at slow. Below the windows adamp_x8 is lowest from 1.3 ns, up to 8.6 ns at typ and
up to 13.9 ns with the trapezoid and 22.4 ns with the sine at slow. At the
shortest ramp, 0.5 ns, adamp_x1 is lowest with either wave at both corners.
There the rails cannot follow VA, and the smallest cell with the cheapest input
costs least.

At 2 pF adamp_x8 is the lowest member from 8.6 ns to 149.5 ns with the sine
wave and at slow, and to 36.0 ns with the trapezoid at typ. The optimum size
therefore lies at adamp_x8 or above over most of the rated range, as the otadi
architecture states in its section Energy study. Below 10 R*C, at 0.5 ns and
2.1 ns, adamp_x1 is lowest.

.. list-table:: Envelope at 2 pF, reported and not fitted
   :header-rows: 1

   * - T
     - typ, trapezoid
     - typ, sine
     - slow, trapezoid
     - slow, sine
   * - 8.6 ns
     - adamp_x8, 289.6 fJ
     - adamp_x8, 377.7 fJ
     - adamp_x8, 367.1 fJ
     - adamp_x8, 469.9 fJ
   * - 36.0 ns
     - adamp_x8, 98.0 fJ
     - adamp_x8, 122.1 fJ
     - adamp_x8, 117.3 fJ
     - adamp_x8, 152.2 fJ
   * - 149.5 ns
     - adamp_x4, 49.5 fJ
     - adamp_x8, 56.2 fJ
     - adamp_x8, 51.0 fJ
     - adamp_x8, 60.3 fJ
   * - 621.9 ns
     - adamp_x2, 26.9 fJ
     - adamp_x4, 30.6 fJ
     - adamp_x4, 30.1 fJ
     - adamp_x4, 35.1 fJ

Two-stage row
-------------

The two-stage row needs adamp2_x8 and a family of stage sizes at schematic
level. It is not run and stays in ``signoff/pending``.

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
split_x1 and the driver each have a measured VDD source, and the otadi side's
current is the sum of the two. On the buffer side a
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
   * - adamp_x2
     - 1 pF
     - sg13g2_buf_4
   * - adamp_x4
     - 2 pF
     - sg13g2_buf_8
   * - adamp_x8
     - 4 pF
     - sg13g2_buf_16

The buffer is the one that the driver's description names. The bench stops
unless it is also the smallest kit buffer whose max_capacitance covers the
rated load, as ``otadi.comparison.buffer_for`` picks it.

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

The tables of this part come from the run of ``python -m otadi.study.noise
--out build/study --jobs 3`` within ``make study``, which wrote
``build/study/noise.txt`` and ``build/study/noise.csv``.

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
     - 44.35 uA
     - 466.9 uA
     - 0.0950
     - 2.42e6 A/s
     - 1.644e7 A/s
     - 0.1472
   * - adamp_x1
     - slow
     - 25.37 uA
     - 267.3 uA
     - 0.0949
     - 9.446e5 A/s
     - 6.133e6 A/s
     - 0.1540
   * - adamp_x2
     - typ
     - 44.06 uA
     - 928.5 uA
     - 0.0475
     - 2.375e6 A/s
     - 2.413e7 A/s
     - 0.0984
   * - adamp_x2
     - slow
     - 25.24 uA
     - 531.5 uA
     - 0.0475
     - 9.305e5 A/s
     - 9.032e6 A/s
     - 0.1030
   * - adamp_x4
     - typ
     - 43.91 uA
     - 1862.4 uA
     - 0.0236
     - 2.353e6 A/s
     - 5.748e7 A/s
     - 0.0409
   * - adamp_x4
     - slow
     - 25.19 uA
     - 1066.3 uA
     - 0.0236
     - 9.253e5 A/s
     - 2.205e7 A/s
     - 0.0420
   * - adamp_x8
     - typ
     - 43.82 uA
     - 3709.8 uA
     - 0.0118
     - 2.334e6 A/s
     - 9.221e7 A/s
     - 0.0253
   * - adamp_x8
     - slow
     - 25.22 uA
     - 2124.8 uA
     - 0.0119
     - 9.193e5 A/s
     - 3.698e7 A/s
     - 0.0249

The specification limit for each ratio is 0.1. Every driver meets it for the
peak at both corners, adamp_x1 the closest. adamp_x4 and adamp_x8 meet it for
dI/dt at both corners, and adamp_x2 at typ. adamp_x2 misses it for dI/dt at
slow, and adamp_x1 at both corners. The two are listed in ``signoff/pending``
as ``otadi:spec:noise_adamp_x1_didt`` and ``otadi:spec:noise_adamp_x2_didt``.
The otadi side draws the same peak within 1.3% with every driver, so split_x1
sets it, while the buffer's peak doubles with each step of drive.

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
     - 9.42
     - 10.67
     - 184.93
     - 18.84
     - 10.67
     - 369.82
   * - adamp_x1
     - slow
     - 7.71
     - 15.56
     - 149.81
     - 15.24
     - 15.56
     - 299.44
   * - adamp_x2
     - typ
     - 12.96
     - 21.50
     - 368.82
     - 25.90
     - 21.50
     - 737.58
   * - adamp_x2
     - slow
     - 10.61
     - 31.20
     - 298.74
     - 20.89
     - 31.20
     - 597.14
   * - adamp_x4
     - typ
     - 20.25
     - 43.68
     - 737.17
     - 40.48
     - 43.68
     - 1474.21
   * - adamp_x4
     - slow
     - 16.59
     - 62.95
     - 597.11
     - 32.55
     - 62.95
     - 1193.55
   * - adamp_x8
     - typ
     - 34.81
     - 90.31
     - 1473.28
     - 69.59
     - 90.31
     - 2946.30
   * - adamp_x8
     - slow
     - 28.51
     - 128.37
     - 1193.34
     - 55.79
     - 128.37
     - 2385.32

split_x1 switches only when the bit changes, so the otadi side's VDD energy
doubles from activity 0.5 to 1. The driver charges one rail in every cycle,
so its VA energy does not depend on the activity. The otadi side's VDD energy
less split_x1's, whose own figures are in section Conventional row, is the
driver's own VDD current over the cycle, up to 1.17 fJ a bit for adamp_x8 at
slow.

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
     - 0.08504
     - 0.07472
     - 0.02816
   * - adamp_x1
     - typ
     - buffer
     - 1.479
     - 1.378
     - 0.181
   * - adamp_x1
     - slow
     - otadi
     - 0.07531
     - 0.06486
     - 0.01151
   * - adamp_x1
     - slow
     - buffer
     - 1.328
     - 1.129
     - 0.1017
   * - adamp_x2
     - typ
     - otadi
     - 0.1234
     - 0.1015
     - 0.02216
   * - adamp_x2
     - typ
     - buffer
     - 2.95
     - 2.748
     - 0.3573
   * - adamp_x2
     - slow
     - otadi
     - 0.1088
     - 0.0855
     - 0.01208
   * - adamp_x2
     - slow
     - buffer
     - 2.647
     - 2.252
     - 0.1983
   * - adamp_x4
     - typ
     - otadi
     - 0.202
     - 0.1522
     - 0.02213
   * - adamp_x4
     - typ
     - buffer
     - 5.897
     - 5.495
     - 0.7201
   * - adamp_x4
     - slow
     - otadi
     - 0.1768
     - 0.1187
     - 0.01134
   * - adamp_x4
     - slow
     - buffer
     - 5.292
     - 4.504
     - 0.404
   * - adamp_x8
     - typ
     - otadi
     - 0.3556
     - 0.2282
     - 0.02067
   * - adamp_x8
     - typ
     - buffer
     - 11.79
     - 10.98
     - 1.43
   * - adamp_x8
     - slow
     - otadi
     - 0.306
     - 0.1439
     - 0.01165
   * - adamp_x8
     - slow
     - buffer
     - 10.58
     - 9.002
     - 0.7976

The known ramp read at most 1.1e-10 % off in every run. The 32 runs took 4,419
to 5,213 accepted time points each and 4.8 to 17.3 s wall each, those of
adamp_x8 the longest. Three at a time on a machine with other work running,
they took 311.9 CPU-s in ngspice and 120.5 s wall.

Direct check
~~~~~~~~~~~~

``python -m otadi.study.noise --direct --out build/direct --extracted
build/extracted --jobs 2`` was run once on the bench code of commit 732ffc0,
pinned to two cores with ``taskset -c 4,5``. That run was made on the first
drawing of the cells, with the 0.40 um fingers of split_x1 and the 0.50 um and
1.00 um fingers of adamp_x4, and has not been repeated on the cells of commit
d556775. It runs bits 0 to 7 of the pattern for adamp_x4 at typ in one
transient after a lead-in cycle of bit 63, with a largest step of 10 ps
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
compared once with a hand calculation or a second simulation. The figures of
the energy integral and the energy per bit were printed by ``pytest -s`` of
their tests at commit 856040c, whose code and Liberty are those of commit
d556775, on the netlists and tables of ``make study`` at commit d556775.

.. list-table::
   :header-rows: 1
   :widths: 30 45 25

   * - Figure
     - Comparison
     - Test
   * - Energy integral
     - split_x1 switching 0.2 pF on each rail through one cycle of A takes
       0.5829 pJ from VDD against 2 C V^2 = 0.576 pJ, held between 1.0 and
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
     - adamp_x4 at typ and activity 1 gives 84.16 fJ a bit in the noise
       bench, against 83.97 fJ from the sweep's VA energy at a 100 ns
       trapezoid ramp (43.57 fJ) plus split_x1's VDD energy for one toggle
       into the Liberty's input capacitance of adamp_x4 and the wire
       (40.40 fJ), held within 10%
     - ``tests/test_study_hand.py``
   * - Pattern from bit pairs
     - The direct 8-bit run of section Direct check, on the first drawing of
       the cells
     - ``python -m otadi.study.noise --direct``, not in CI

Specification rows
------------------

The benches ``study_adamp_x1``, ``study_adamp_x2``, ``study_adamp_x4``,
``study_adamp_x8`` and ``study_ao21_x1`` of ``signoff/otadi.toml`` run
``benches/spec/study.py`` for their cell at each corner. Each prints the figures
that ``make study`` wrote, after it has run the middle trapezoid point of each
of the cell's sweeps again on signoff's own netlist, those of the drive family
included, at the step that the sweep's trapezoid wave took. That run must agree with the table within 1%, so the tables are shown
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

The slope and window rows are those of the ideal row's cases, and adamp_x2 and
adamp_x8 have the recheck and noise rows only. The conventional row of section
Conventional row has no row in ``signoff/otadi.toml``. The slope limit is the
specification's tolerance on the study's slopes. The paper's slope of -1 is
reported beside each row and not held. The noise limit
is the one that the split_quiet bench holds for a single edge, a tenth of the
comparison buffer's peak.

In ``signoff run signoff/otadi.toml`` at commit d556775 the rerun points of the
drive family agreed with the tables to the four decimals that the recheck rows
print, and those of ao21_x1 within 0.0024%. The study's rows that failed are
the listed misses of sections Ideal row and Supply noise, the sine slope of
adamp_x4 with the coupled load at slow, the windows and the sine slope of
ao21_x1 at slow, and the dI/dt rows of adamp_x1 and adamp_x2.

Time
----

``make strip`` followed by ``make study JOBS=3`` at commit d556775 took 6 min
52 s wall together, on a machine of 6 cores shared with other work. Within it
``python -m otadi.study.energy`` took 242 s with 3 workers. Its sweeps made 704
transient runs in 149 ngspice processes with 750,585 accepted time points, and
520 operating points. The noise bench's runs are given in section Supply noise.
The sine sweeps of adamp_x4 at 2 pF and of adamp_x2, adamp_x4 and adamp_x8 at
0.5 pF, all at typ, ran again with every step halved (section Sweep bench). No
run of the two stages pinned to 2 cores was made on these cells, so this run
does not show the architecture's budget for them.
