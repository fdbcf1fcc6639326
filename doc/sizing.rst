Sizing of the adamp family
==========================

Design
------

The adiabatic amplifier has two T-gates, from VA to Y and from VA to Y_N, and
two nFET clamps that hold the undriven rail at VSS (otadi architecture, section
Circuits). All devices have L = 0.13 um, nFET bodies at VSS and pFET bodies at
VDD. The T-gate fingers are those chosen by the finger study (Cells and row
template, section Finger heights), and the benches below measure what they
give. The clamp width is chosen here. The table lists the cells as the circuit
description in ``otadi/cells/adamp.py`` gives them, which is also where the
chosen clamps are recorded.

======== ================ ================ ========== =================
Cell     T-gate nFET      T-gate pFET      Rated load Clamp (chosen)
======== ================ ================ ========== =================
adamp_x1 2 x 0.96 um      2 x 1.24 um      0.5 pF     1 x 0.30 um
adamp_x2 4 x 0.96 um      4 x 1.24 um      1 pF       1 x 0.5 um
adamp_x4 8 x 0.96 um      8 x 1.24 um      2 pF       2 x 0.5 um
adamp_x8 16 x 0.96 um     16 x 1.24 um     4 pF       4 x 0.5 um
======== ================ ================ ========== =================

The T-gate width and the rated load both double from one drive to the next,
so every cell of the family has the same R*C at its rated load.

The T-gate resistance sets the R*C of the output against the VA ramp and so the
energy per cycle. The clamp must sink the current that a rising or falling
neighbour couples into the undriven rail. A pair of rails that run side by side
on a bus couples 30% of the load, and with a minimum clamp that lifted the
undriven rail of adamp_x4 by 0.2 V in the review (Design review of the
architecture, finding R2). The clamps are therefore sized so that the undriven
rail stays at or below 10% of VDD at the rated load, with 10 ns ramps. A
schematic sweep at the slow and the fast corner gives a lower bound, and the
clamp is chosen on extracted cells at slow and typ, the corners of the
sign-off's bounce rows. A 10 ns full ramp is a 6 ns transition, faster than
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

========= ================= ======= ========= ===================================================
Corner    Process section   VDD     Temp      Benches
========= ================= ======= ========= ===================================================
typ       mos_tt            1.20 V  25 C      tgate_dc, tgate_step, energy, extracted bounce
slow      mos_ss            1.08 V  125 C     tgate_dc, tgate_step, bounce, clamp_dc, extracted bounce
fast      mos_ff            1.32 V  -40 C     tgate_dc, tgate_step, bounce, clamp_dc
========= ================= ======= ========= ===================================================

Every figure below was made by one run at commit 1c87c29 of

.. code-block:: sh

   python -m otadi.study.sizing --extracted --jobs 2 --out /tmp/h-size-runs/extracted2

which ran 91 schematic decks and 18 drawn clamp variants in 590 s of wall time
with two processes at a time. Without ``--extracted`` the run stops after
the schematic decks, which took 34 s. ``make sizing`` runs the command with
``--extracted`` into ``build/sizing``. ``--corner`` limits a run to some
corners and ``--out`` sets the run folder.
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
adamp_x1 typ    1424 ohm  3513 ohm   0.635 V   3357 ohm
adamp_x1 slow   2606 ohm  7589 ohm   0.555 V   7444 ohm
adamp_x1 fast   807 ohm   1557 ohm   0.725 V   1462 ohm
adamp_x2 typ    712 ohm   1757 ohm   0.635 V   1678 ohm
adamp_x2 slow   1303 ohm  3795 ohm   0.555 V   3722 ohm
adamp_x2 fast   403 ohm   778 ohm    0.725 V   731 ohm
adamp_x4 typ    356 ohm   878 ohm    0.635 V   839 ohm
adamp_x4 slow   652 ohm   1897 ohm   0.555 V   1861 ohm
adamp_x4 fast   202 ohm   389 ohm    0.725 V   366 ohm
adamp_x8 typ    178 ohm   439 ohm    0.635 V   420 ohm
adamp_x8 slow   326 ohm   949 ohm    0.555 V   931 ohm
adamp_x8 fast   101 ohm   195 ohm    0.725 V   183 ohm
======== ====== ========= ========== ========= ==============

The peak sits near mid-rail, where the nFET and the pFET both have little
overdrive. The resistance falls as one over the drive. The architecture's
figures for adamp_x4, about 500 ohm average and 1.2 kohm peak at typ and
900 ohm and 290 ohm average at slow and fast, are for the first T-gates of
4 um and 8 um. The finger study's T-gates of 7.68 um and 9.92 um give 0.62 to
0.73 times those.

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
typ    0.628 ns     0.712 ns       0.88   1.746 ns      1.678 ns      1.04
slow   1.000 ns     1.303 ns       0.77   3.824 ns      3.722 ns      1.03
fast   0.395 ns     0.403 ns       0.98   0.757 ns      0.731 ns      1.04
====== ============ ============== ====== ============= ============= ======

The four cells gave these time constants to every printed digit, since the
load scales with the T-gate width. The small step agrees with the DC figure
within 4%. The full step is 2% to 23% faster than R average times C.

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

.. table:: adamp_x1 at 0.5 pF, schematic

   =========== ======== ============ ============
   Clamp       Width    Slow peak    Fast peak
   =========== ======== ============ ============
   1 x 0.30 um 0.30 um  86.2 mV      42.4 mV
   1 x 0.35 um 0.35 um  76.4 mV      37.3 mV
   1 x 0.4 um  0.40 um  68.1 mV      33.1 mV
   1 x 0.5 um  0.50 um  55.2 mV      26.8 mV
   1 x 0.6 um  0.60 um  46.1 mV      22.3 mV
   1 x 0.74 um 0.74 um  37.3 mV      18.0 mV
   =========== ======== ============ ============

.. table:: adamp_x2 at 1 pF, schematic

   =========== ======== ============ ============
   Clamp       Width    Slow peak    Fast peak
   =========== ======== ============ ============
   1 x 0.30 um 0.30 um  143.2 mV     82.3 mV
   1 x 0.4 um  0.40 um  118.0 mV     64.3 mV
   1 x 0.5 um  0.50 um  98.6 mV      52.0 mV
   1 x 0.6 um  0.60 um  84.1 mV      43.5 mV
   1 x 0.74 um 0.74 um  69.2 mV      35.2 mV
   =========== ======== ============ ============

.. table:: adamp_x4 at 2 pF, schematic

   =========== ======== ============ ============
   Clamp       Width    Slow peak    Fast peak
   =========== ======== ============ ============
   1 x 0.30 um 0.30 um  205.2 mV     153.0 mV
   1 x 0.5 um  0.50 um  158.6 mV     100.7 mV
   2 x 0.30 um 0.60 um  143.2 mV     82.3 mV
   1 x 0.74 um 0.74 um  119.5 mV     68.2 mV
   2 x 0.4 um  0.80 um  118.0 mV     64.3 mV
   2 x 0.45 um 0.90 um  107.6 mV     57.6 mV
   2 x 0.5 um  1.00 um  98.6 mV      52.0 mV
   2 x 0.6 um  1.20 um  84.1 mV      43.5 mV
   2 x 0.74 um 1.48 um  69.2 mV      35.2 mV
   =========== ======== ============ ============

.. table:: adamp_x8 at 4 pF, schematic

   =========== ======== ============ ============
   Clamp       Width    Slow peak    Fast peak
   =========== ======== ============ ============
   2 x 0.5 um  1.00 um  158.6 mV     100.7 mV
   2 x 0.74 um 1.48 um  119.5 mV     68.2 mV
   3 x 0.5 um  1.50 um  122.1 mV     68.4 mV
   4 x 0.4 um  1.60 um  118.0 mV     64.3 mV
   3 x 0.6 um  1.80 um  105.4 mV     57.2 mV
   4 x 0.45 um 1.80 um  107.6 mV     57.6 mV
   4 x 0.5 um  2.00 um  98.6 mV      52.0 mV
   3 x 0.74 um 2.22 um  87.8 mV      46.4 mV
   4 x 0.6 um  2.40 um  84.1 mV      43.5 mV
   =========== ======== ============ ============

The slow corner is the harder one for every cell. The sweep's pick is the
smallest candidate from which every wider candidate passes at both corners, so
that a narrow clamp that passes below a wider one that fails is never taken.
In the adamp_x8 sweep 3 x 0.5 um bounces more than the narrower 2 x 0.74 um,
and 4 x 0.45 um more than 3 x 0.6 um of the same width, so the peak does not
fall with width alone. The sweep picks 1 x 0.30 um for adamp_x1, 1 x 0.5 um
for adamp_x2, 2 x 0.45 um for adamp_x4 and 3 x 0.6 um for adamp_x8. Every
adamp_x1 candidate passes, so its pick is the smallest drawable finger, and the
drawing rule and not the bounce sets it. Since the T-gates, the load and the
clamp all scale with the drive, a clamp of the same fingers per drive gives
the same figure in each sweep. The adamp_x2 sweep has no two-finger candidate,
since the generator draws 2 x 0.30 um and 2 x 0.40 um clamps in adamp_x2 with
Metal1 pieces below the 0.09 um2 of rule M1.d, and signoff's drc refuses them.

The schematic leaves out the wiring of the layout, which adds to the bounce,
so the sweep's pick is a lower bound. With ``--extracted`` the run then takes
each candidate from the pick upwards in the sweep's order and draws the cell
with that clamp under the cell's own name, with the generator of ``otadi
build``. As the finger study does, it runs signoff's drc, lvs, lef, abutment
and original checks on the variant, extracts it with ``signoff extract`` and
runs the cell's specification deck ``benches/spec/bounce_xN.sp`` on the
netlist with ngspice at slow and typ. The deck ramps VA with 10 ns ramps over
two cycles, drives Y in the first and Y_N in the second, and gives the higher
of the two undriven peaks in % of VDD. The clamp is the smallest candidate
from the pick upwards from which every wider candidate stays at or below 10%
at both corners, the same rule as the sweep's. The run fails if a variant
fails its checks or its extraction, if a figure is missing or garbled, if a
driven rail stays below 90% of VDD, or if the choice differs from the design's
clamp. Without ``--extracted`` the run fails only if the design's clamp lies
below the sweep's pick.

.. table:: Undriven rail of the extracted variants, in % of VDD

   ======== =========== ============== =========== ========== ============
   Cell     Clamp       Schematic slow Slow        Typ        Role
   ======== =========== ============== =========== ========== ============
   adamp_x1 1 x 0.30 um 7.98%          8.07%       4.80%      pick, choice
   adamp_x1 1 x 0.35 um 7.07%          7.17%       4.24%
   adamp_x1 1 x 0.4 um  6.31%          6.40%       3.78%
   adamp_x1 1 x 0.5 um  5.11%          5.21%       3.08%
   adamp_x1 1 x 0.6 um  4.27%          4.37%       2.58%
   adamp_x1 1 x 0.74 um 3.45%          3.52%       2.07%
   adamp_x2 1 x 0.5 um  9.13%          9.28%       5.79%      pick, choice
   adamp_x2 1 x 0.6 um  7.79%          7.94%       4.89%
   adamp_x2 1 x 0.74 um 6.41%          6.53%       3.96%
   adamp_x4 2 x 0.45 um 9.96%          10.16%      6.47%      pick
   adamp_x4 2 x 0.5 um  9.13%          9.35%       5.88%      choice
   adamp_x4 2 x 0.6 um  7.79%          8.02%       4.98%
   adamp_x4 2 x 0.74 um 6.41%          6.59%       4.03%
   adamp_x8 3 x 0.6 um  9.76%          10.08%      6.57%      pick
   adamp_x8 4 x 0.45 um 9.96%          10.23%      6.59%
   adamp_x8 4 x 0.5 um  9.13%          9.43%       6.01%      choice
   adamp_x8 3 x 0.74 um 8.13%          8.41%       5.33%
   adamp_x8 4 x 0.6 um  7.79%          8.12%       5.12%
   ======== =========== ============== =========== ========== ============

The schematic column is the sweep's slow peak over the 1.08 V supply. The
extracted cells bounce 0.07 to 0.33 points of VDD more at slow, the larger
cells more. The adamp_x4 pick leaves 10.16% at slow, so its clamp is
2 x 0.5 um. The adamp_x8 pick and the next candidate, 4 x 0.45 um, leave
10.08% and 10.23%, so its clamp is 4 x 0.5 um. The adamp_x1 and adamp_x2
picks hold on the extracted cells and stand. Every choice is that of the
circuit description. At slow adamp_x2, adamp_x4 and adamp_x8 lie 0.72, 0.65
and 0.57 points of VDD inside the limit and adamp_x1 1.93 points. For the
design's clamps the extracted figures equal to every printed digit those of
``signoff sim signoff/otadi.toml bounce_x1 bounce_x2 bounce_x4 bounce_x8 -j 1``
after ``make build`` at the same commit. For adamp_x4 the choice agrees with
the review's estimate of about 1 um.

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
adamp_x1 slow   1 x 0.30 um 4596 ohm     86.2 mV    73.5 mV     1.17
adamp_x1 fast   1 x 0.30 um 2066 ohm     42.4 mV    40.9 mV     1.04
adamp_x2 slow   1 x 0.5 um  2718 ohm     98.6 mV    85.9 mV     1.15
adamp_x2 fast   1 x 0.5 um  1272 ohm     52.0 mV    50.4 mV     1.03
adamp_x4 slow   2 x 0.5 um  1359 ohm     98.6 mV    85.9 mV     1.15
adamp_x4 fast   2 x 0.5 um  636 ohm      52.0 mV    50.4 mV     1.03
adamp_x8 slow   4 x 0.5 um  680 ohm      98.6 mV    85.9 mV     1.15
adamp_x8 fast   4 x 0.5 um  318 ohm      52.0 mV    50.4 mV     1.03
======== ====== =========== ============ ========== =========== =====

The simulated peak lies 3% to 17% above the hand figure, most at slow, and
every case passes. The hand figure takes the slope of Y as VDD / T. In the run
Y lags VA by its R C in mid-swing and catches up near the top of the ramp,
where the bounce peaks. With the finger study's T-gates the full-load R C
at slow is 1.30 ns, against 2.10 ns with the first T-gates, and the adamp_x1
slow case, which missed the limit by 0.01 with the first T-gates, lies at
1.17.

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
adamp_x4 2 pF    100 ns  41.7 fJ    41.0 fJ      1.017
======== ======= ======= ========== ============ =====

The architecture quotes 56 to 64 fJ for the first T-gates. The finger study's
T-gates lower R average to 356 ohm and the energy with it.

What was not run
----------------

The T-gate, hand-check and energy benches and the sweep are at schematic level,
without layout parasitics, and no bench has mismatch. The extracted step runs
only the candidates from the sweep's pick upwards and only at slow and typ.
The extracted cells are run at fast and fast_1p65 by ``make strip`` (Strip
current and fast-corner bounce, section Bounce at the fast corners). In the
schematic decks each finger is a device of its own with ``m``, so the junction
areas are those of separate fingers and not of the shared diffusions of the
layout. The bounce bench holds Y_N's neighbour Y as the only aggressor
and keeps A static. The case of the review with a rising neighbour on the far
side of Y_N is not run. Energy is run at typ and 100 ns only. The bounce and
energy benches use ideal sources for A and A_N.
