Sizing of the adamp family
==========================

Design
------

The adiabatic amplifier has two T-gates, from VA to Y and from VA to Y_N, and
two nFET clamps that hold the undriven rail at VSS (otadi architecture, section
Circuits). All devices have L = 0.13 um, nFET bodies at VSS and pFET bodies at
VDD. The T-gate widths are those of the architecture, and the benches below
measure what they give. The clamp width is chosen here. The table lists the
cells as the circuit description in ``otadi/cells/adamp.py`` gives them, which
is also where the chosen clamps are recorded.

======== ================ ================ ========== =================
Cell     T-gate nFET      T-gate pFET      Rated load Clamp (chosen)
======== ================ ================ ========== =================
adamp_x1 2 x 0.5 um       2 x 1.0 um       0.5 pF     1 x 0.30 um
adamp_x2 4 x 0.5 um       4 x 1.0 um       1 pF       1 x 0.5 um
adamp_x4 8 x 0.5 um       8 x 1.0 um       2 pF       2 x 0.5 um
adamp_x8 16 x 0.5 um      16 x 1.0 um      4 pF       4 x 0.5 um
======== ================ ================ ========== =================

The T-gate width and the rated load both double from one drive to the next,
so every cell of the family has the same R*C at its rated load.

The T-gate resistance sets the R*C of the output against the VA ramp and so the
energy per cycle. The clamp must sink the current that a rising or falling
neighbour couples into the undriven rail. A pair of rails that run side by side
on a bus couples 30% of the load, and with a minimum clamp that lifted the
undriven rail of adamp_x4 by 0.2 V in the review (Design review of the
architecture, finding R2). The clamps are therefore sized so that the undriven
rail stays at or below 10% of VDD at the rated load, with 10 ns ramps, at the
slow and the fast corner. A 10 ns full ramp is a 6 ns transition, faster than
the rated minimum transition of 10 ns, so the sizing holds at the rating.

The benches are ngspice decks in ``benches/sizing/`` on the kit's corner
models. The decks hold only sources, loads and measurements. The circuit comes
from the description in ``otadi/cells``. For each run ``otadi/study/sizing.py``
takes the cell from ``otadi.cells.cell``, writes its subcircuit with
``otadi.schematic.spice`` into ``cell.spice`` in the run folder, and fills in the
deck with the rated load of the description. The schematic writer gives each
device its finger width as ``w`` and its finger count as ``m``. The T-gate
benches take the T-gate from VA to Y alone (devices MN_Y and MP_Y). The clamp
sweep replaces the finger count and finger width of the two clamps (MC_Y and
MC_YN) and leaves the T-gates as described. The design's own clamp is always
among the candidates. A run stops with an error if a device is missing, if the
two clamps differ, if a T-gate device reaches a net outside its T-gate, if a
cell has no rated load or if the design's clamp is not drawable.

Each deck is run in batch with one thread in its own folder by
``otadi/ngspice.py``, which the review benches share. It fills the deck's
placeholders and refuses a deck with a placeholder left open or a value it
does not use. It reads the ``name = value`` lines that each deck prints and
refuses a run that exits with an error, prints an ngspice error or a failed
measurement, or misses, repeats or garbles a value.

========= ================= ======= ========= ====================================
Corner    Process section   VDD     Temp      Benches
========= ================= ======= ========= ====================================
typ       mos_tt            1.20 V  25 C      tgate_dc, tgate_step, energy
slow      mos_ss            1.08 V  125 C     tgate_dc, tgate_step, bounce, clamp_dc
fast      mos_ff            1.32 V  -40 C     tgate_dc, tgate_step, bounce, clamp_dc
========= ================= ======= ========= ====================================

Every figure below was made by one run at commit 50735ee of

.. code-block:: sh

   python -m otadi.study.sizing --jobs 1 --out /tmp/h-clamp-sizing1

which ran 95 decks in 60 s of wall time with one ngspice process.
``--corner`` limits a run to some corners and ``--out`` sets the run folder.
The run folder of each figure is named after its bench, cell and corner, for
example ``tgate_dc-adamp_x4-typ`` or ``bounce-adamp_x4-slow-clamp2x0.5``.

T-gate resistance
-----------------

Bench ``tgate_dc`` turns the T-gate fully on (A = VDD, A_N = 0), holds VA
0.5 mV above and Y 0.5 mV below a channel voltage Vc, and sweeps Vc from 0 to
VDD in 5 mV steps. R is 1 mV over the T-gate current, which is taken as the mean
of the two source currents so that junction leakage cancels. The average is the
integral of R over the sweep divided by VDD, which is the figure that sets the
energy of a slow ramp.

======== ====== ========= ========== ========= ==============
Cell     Corner R average R peak     Peak at   R at VDD/2
======== ====== ========= ========== ========= ==============
adamp_x1 typ    2246 ohm  5583 ohm   0.590 V   5560 ohm
adamp_x1 slow   4207 ohm  12547 ohm  0.525 V   12352 ohm
adamp_x1 fast   1258 ohm  2395 ohm   0.645 V   2388 ohm
adamp_x2 typ    1123 ohm  2792 ohm   0.590 V   2780 ohm
adamp_x2 slow   2104 ohm  6274 ohm   0.525 V   6176 ohm
adamp_x2 fast   629 ohm   1197 ohm   0.645 V   1194 ohm
adamp_x4 typ    561 ohm   1396 ohm   0.590 V   1390 ohm
adamp_x4 slow   1052 ohm  3137 ohm   0.525 V   3088 ohm
adamp_x4 fast   314 ohm   599 ohm    0.645 V   597 ohm
adamp_x8 typ    281 ohm   698 ohm    0.590 V   695 ohm
adamp_x8 slow   526 ohm   1568 ohm   0.525 V   1544 ohm
adamp_x8 fast   157 ohm   299 ohm    0.645 V   298 ohm
======== ====== ========= ========== ========= ==============

The peak sits just below mid-rail, where the nFET and the pFET both have little
overdrive. The resistance falls as one over the drive. For adamp_x4 at typ the
architecture quotes about 500 ohm average and 1.2 kohm peak, and 900 ohm and
290 ohm average at slow and fast. These runs give 8% to 17% more.

Bench ``tgate_step`` is the second simulation of the same figure. The T-gate
charges its rated load from a 1 ps step of VA, once from 0 to VDD and once by
20 mV from VDD/2, and the time constant is read as the time to 63.2% of the
step. The small step should match R at VDD/2 times C and must agree within a
factor of 1.1. The full step runs the T-gate at large signal, with most of the
swing charged at a larger current than the small-signal R gives, so it is
compared with R average times C and must agree within a factor of 2.

====== ============ ============== ====== ============= ============= ======
Corner Full step    R average * C  Ratio  Small step    R(VDD/2) * C  Ratio
====== ============ ============== ====== ============= ============= ======
typ    0.841 ns     1.123 ns       0.75   2.748 ns      2.780 ns      0.99
slow   1.336 ns     2.104 ns       0.64   5.946 ns      6.176 ns      0.96
fast   0.529 ns     0.629 ns       0.84   1.194 ns      1.194 ns      1.00
====== ============ ============== ====== ============= ============= ======

The four cells gave these time constants to every printed digit, since the
load scales with the T-gate width. The small step agrees with the DC figure
within 4%. The full step is 16% to 36% faster than R average times C, a factor
of 1.6 at most.

Clamp width
-----------

A clamp finger must be at least 0.30 um wide. A narrower finger cannot hold a
source or drain contact in a straight diffusion, since the 0.16 um contact needs
0.07 um of active area on each side, and the layout generator refuses it. The
candidates therefore start at 0.30 um, and ``otadi/study/sizing.py`` refuses a clamp
finger narrower than that or wider than 0.74 um.

Bench ``bounce`` drives Y (A = VDD, A_N = 0) and ramps VA from 0 to VDD and back
with 10 ns ramps and a 20 ns top. Each rail has 70% of the rated load to ground
and 30% of it is coupled between Y and Y_N. The figure is the peak of Y_N over
the cycle, against a limit of 10% of VDD, which is 108 mV at slow and 132 mV at
fast.

.. table:: adamp_x1 at 0.5 pF

   =========== ======== ============ ============
   Clamp       Width    Slow peak    Fast peak
   =========== ======== ============ ============
   1 x 0.30 um 0.30 um  92.4 mV      45.8 mV
   1 x 0.35 um 0.35 um  82.5 mV      40.4 mV
   1 x 0.4 um  0.40 um  74.0 mV      35.9 mV
   1 x 0.5 um  0.50 um  60.7 mV      29.1 mV
   1 x 0.6 um  0.60 um  51.0 mV      24.3 mV
   1 x 0.74 um 0.74 um  41.2 mV      19.6 mV
   =========== ======== ============ ============

.. table:: adamp_x2 at 1 pF

   =========== ======== ============ ============
   Clamp       Width    Slow peak    Fast peak
   =========== ======== ============ ============
   1 x 0.30 um 0.30 um  148.2 mV     86.7 mV
   1 x 0.4 um  0.40 um  123.7 mV     68.4 mV
   1 x 0.5 um  0.50 um  104.8 mV     55.8 mV
   1 x 0.6 um  0.60 um  90.3 mV      46.9 mV
   2 x 0.30 um 0.60 um  92.4 mV      45.8 mV
   1 x 0.74 um 0.74 um  75.2 mV      38.1 mV
   2 x 0.4 um  0.80 um  74.0 mV      35.9 mV
   =========== ======== ============ ============

.. table:: adamp_x4 at 2 pF

   =========== ======== ============ ============
   Clamp       Width    Slow peak    Fast peak
   =========== ======== ============ ============
   1 x 0.30 um 0.30 um  207.7 mV     157.5 mV
   1 x 0.5 um  0.50 um  163.0 mV     104.9 mV
   2 x 0.30 um 0.60 um  148.2 mV     86.7 mV
   1 x 0.74 um 0.74 um  125.2 mV     72.5 mV
   2 x 0.4 um  0.80 um  123.7 mV     68.4 mV
   2 x 0.45 um 0.90 um  113.6 mV     61.5 mV
   2 x 0.5 um  1.00 um  104.8 mV     55.8 mV
   2 x 0.6 um  1.20 um  90.3 mV      46.9 mV
   2 x 0.74 um 1.48 um  75.2 mV      38.1 mV
   =========== ======== ============ ============

.. table:: adamp_x8 at 4 pF

   =========== ======== ============ ============
   Clamp       Width    Slow peak    Fast peak
   =========== ======== ============ ============
   2 x 0.5 um  1.00 um  163.0 mV     104.9 mV
   2 x 0.74 um 1.48 um  125.2 mV     72.5 mV
   3 x 0.5 um  1.50 um  127.8 mV     72.7 mV
   4 x 0.4 um  1.60 um  123.7 mV     68.4 mV
   3 x 0.6 um  1.80 um  111.4 mV     61.2 mV
   4 x 0.45 um 1.80 um  113.6 mV     61.5 mV
   4 x 0.5 um  2.00 um  104.8 mV     55.8 mV
   3 x 0.74 um 2.22 um  94.0 mV      49.9 mV
   4 x 0.6 um  2.40 um  90.3 mV      46.9 mV
   =========== ======== ============ ============

The slow corner is the harder one for every cell. The chosen clamp is the
smallest candidate from which every wider candidate passes at both corners, so
that a narrow clamp that passes below a wider one that fails is never taken.
In the adamp_x8 sweep 3 x 0.5 um bounces more than the narrower 2 x 0.74 um,
and 4 x 0.45 um more than 3 x 0.6 um of the same width, so the peak does not
fall with width alone. Every adamp_x1 candidate passes, so its clamp is the
smallest drawable finger, 1 x 0.30 um, and the drawing rule and not the bounce
sets it. For adamp_x2, adamp_x4 and adamp_x8 the choice is 0.5 um of clamp per
pF of rated load, 1 x 0.5 um, 2 x 0.5 um and 4 x 0.5 um, 3.2 mV inside the
limit. Since the T-gates, the load and the clamp all scale with the drive,
these three cells give the same bounce, and a clamp of the same fingers per
drive gives the same figure in each sweep. For adamp_x4 the choice agrees with
the review's estimate of about 1 um, and its minimum clamp lets the undriven
rail rise by about as much as the review found. Every choice is that of the
circuit description, and a run whose sweep picks another clamp fails.

Bench ``clamp_dc`` is the hand check of the bounce. It holds Y_N of the whole
cell at 10% of VDD with A = VDD and VA at 0 and reads the on resistance of the
design's clamp. The coupled share of the load drives a current of
0.3 C VDD / T into the clamp while Y rises, and the rail settles towards that
current times R with the time constant R C of the whole load, so the hand
figure is 0.3 C VDD R / T (1 - exp(-T / R C)). The simulated peak must agree
within a factor of 1.25.

======== ====== =========== ============ ========== =========== =====
Cell     Corner Clamp       R clamp      Simulated  Hand figure Ratio
======== ====== =========== ============ ========== =========== =====
adamp_x1 slow   1 x 0.30 um 4596 ohm     92.4 mV    73.5 mV     1.26
adamp_x1 fast   1 x 0.30 um 2066 ohm     45.8 mV    40.9 mV     1.12
adamp_x2 slow   1 x 0.5 um  2718 ohm     104.8 mV   85.9 mV     1.22
adamp_x2 fast   1 x 0.5 um  1272 ohm     55.8 mV    50.4 mV     1.11
adamp_x4 slow   2 x 0.5 um  1359 ohm     104.8 mV   85.9 mV     1.22
adamp_x4 fast   2 x 0.5 um  636 ohm      55.8 mV    50.4 mV     1.11
adamp_x8 slow   4 x 0.5 um  680 ohm      104.8 mV   85.9 mV     1.22
adamp_x8 fast   4 x 0.5 um  318 ohm      55.8 mV    50.4 mV     1.11
======== ====== =========== ============ ========== =========== =====

The simulated peak lies 11% to 26% above the hand figure, most at slow. The
hand figure takes the slope of Y as VDD / T. In the run Y lags VA by its R C in
mid-swing and catches up near the top of the ramp, where the bounce peaks. In
the adamp_x1 slow run the slope of Y reached 0.19 V/ns against VDD / T of
0.108 V/ns. The adamp_x1 slow case misses the 1.25 limit by 0.01 for that
reason. It stays in as a listed miss, printed by the runner and held in
signoff/pending, and does not fail the run. Every other case must pass.

Energy per cycle
----------------

Bench ``energy`` ramps VA of adamp_x4 from 0 to VDD and back with 100 ns ramps
and a 20 ns top, with A = VDD, 2 pF on each rail and the chosen clamps, at typ.
The energy is the integral of V times I of the VA source over the cycle.

For a ramp that is slow against R*C, the T-gate carries a constant C VDD / T and
dissipates (C VDD / T)^2 R(v) T over the ramp, so one cycle costs
2 C^2 VDD^2 R average / T. This hand figure uses R average from the
``tgate_dc`` run and must agree within a factor of 1.1.

======== ======= ======= ========== ============ =====
Cell     Load    Ramp    Simulated  Hand figure  Ratio
======== ======= ======= ========== ============ =====
adamp_x4 2 pF    100 ns  65.3 fJ    64.7 fJ      1.010
======== ======= ======= ========== ============ =====

The architecture quotes 56 to 64 fJ. The simulated figure lies just above that
range, as expected from an R average 12% above the architecture's 500 ohm.

What was not run
----------------

The benches are at schematic level, without layout parasitics and without
mismatch. The extracted cells are run by the sign-off's bounce rows at typ and
slow and by ``make strip`` at fast and fast_1p65 (Strip current and fast-corner
bounce, section Bounce at the fast corners). At slow the extracted adamp_x2,
adamp_x4 and adamp_x8 keep 2.0 mV, 1.3 mV and 0.5 mV inside the limit, where
this bench leaves 3.2 mV. Each finger is a device of its own with ``m``, so the
junction areas are those of separate fingers and not of the shared diffusions
of the layout. The bounce bench holds Y_N's neighbour Y as the only aggressor
and keeps A static. The case of the review with a rising neighbour on the far
side of Y_N is not run. Energy is run at typ and 100 ns only. The bounce and
energy benches use ideal sources for A and A_N.
