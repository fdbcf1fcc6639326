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
CI runs it after ``make strip``. The specification bench ``study`` of
``signoff/otadi.toml`` prints the figures that ``make study`` wrote, at each
corner of the sign-off, and the rows below hold them.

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
