Characterisation
================

``otadi char`` turns the netlists that ``signoff extract`` writes into the
Liberty views ``lib/otadi_typ_1p20V_25C.lib`` and
``lib/otadi_slow_1p08V_125C.lib``. It follows the architecture's section
Characterisation and ``doc/power_clock.rst``, section Setup and hold.

.. code-block:: sh

   otadi char --corner typ --corner slow --out lib/

The command extracts the library's seven cells with ``signoff extract``, runs
ngspice in batch mode on a fixed number of workers (``--jobs``, by default the
cores the process may use), one thread and one run folder per worker, and
prints one progress line per cell and corner once it is done, with the runs so
far. Every limit is a count of runs, steps or time points. Nothing is drawn at
random. The Liberty text of every corner is made in memory and written through
temporary files, so a failure leaves no Liberty file behind. Each corner also
gets a short report, ``lib/NAME.report``, with its counts and the checks of the
one-slope model.

Every argument is checked before anything is extracted. An unknown corner or
cell, a worker count below 1, a build folder without ``gds/`` and ``lef/``, or
an output folder that cannot be written stops the command with one line naming
the argument and exit status 2. The build folder (``--build``, by default
``build``) is given to ``signoff extract`` as its ``[vars]`` entry ``build``,
the netlists are written to its ``extracted/`` folder and the extraction logs
to its ``signoff/otadi.extract/`` folder, so the layouts extracted and the
netlists characterised come from the same folder. With
``--no-extract`` the build folder needs ``lef/`` and ``extracted/``.

Definitions
-----------

The thresholds are the kit's, 50% for delay and 20% to 80% for slew, and all
ramps are straight, so a full ramp is 1.67 times its 20 to 80% transition.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Definition
   * - VA arc delay and slew
     - VA ramps from 0 to VDD and back with the data static, and Y or Y_N
       follows it. Delay is from VA's 50% point to the output's, slew is the
       output's 20 to 80% time. The arc is positive unate with VA as a clock
       pin. The table holds the slowest legal data state that drives the
       output. Every state runs at the smallest and the largest load, and
       the loads between run only for the slowest state at either end.
   * - VA arc energy
     - The energy through the VA pin during the rising ramp (rise_power) and
       the falling ramp (fall_power), in pJ. The load's charge goes out on the
       rise and comes back on the fall, so each alone carries about plus or
       minus C V^2 / 2 and their sum is the dissipation. Both tables come from
       the one legal state whose sum is largest.
   * - Data arc
     - A rail pair swaps while VA is at VDD, the non-adiabatic case. The
       related pin is the pin of the pair that the output's function names.
       The table holds the slowest side state that lets the pair switch the
       output, found as for the VA arcs.
   * - split_x1 arcs
     - Ordinary static arcs from A. The internal energy of each edge is the
       energy from VDD less C V^2 of the output it charges, booked on Y.
   * - Pin capacitance
     - Charge over swing, both edges, averaged over the legal states and VA
       low and high. VA's with every data state and the smallest load.
   * - Leakage
     - Power from VDD, VA and the data sources in each legal state with VA at
       0 and at VDD.
   * - Setup
     - The arrival of the data's 50% point before VA's rising 50% point at
       which the cycle energy has risen 10% over that of data far from the
       edge. The cycle energy is the energy through VA and VDD plus, for each
       data pin that rises, VDD times the charge into it, which is what a
       static driver draws to charge it. The pair swaps as complementary rails
       at the rated load per output.
   * - Hold
     - Likewise, the departure of the data's 50% point after VA's falling 50%
       point.

The data inputs are counted by their drivers' energy and not by the energy
through the data pins. Ideal sources take back the charge of the falling rail,
so the energy through the pins nets to nearly zero, and a whole cycle of
ao21_x1 then came out at -0.2 fJ in one run. A 10% rise of such a figure
cannot be searched.

Grids
-----

.. list-table::
   :header-rows: 1

   * - Table
     - First index
     - Second index
   * - VA arcs and energy
     - VA transition 10, 25, 50, 100, 200 ns
     - load 0.001 pF and 0.25, 0.5, 1 and 2 times the rated load
   * - Data arcs
     - data transition 0.02, 0.5, 5, 50, 200 ns
     - the same loads
   * - Setup and hold
     - data transition 1, 10, 50, 100, 200 ns
     - VA transition 10, 25, 50, 100, 200 ns
   * - split_x1 arcs and energy
     - input transition 0.0186, 0.174, 0.6408, 1.263, 2.5074 ns
     - load 0.001, 0.01, 0.02, 0.04, 0.08 pF

The rated loads are 0.5 pF for adamp_x1, 2 pF for adamp_x4 and 35 fF for
ao21_x1, one adamp_x4 input with its wire and coupling (Strip current and
fast-corner bounce, section Strip bench). The smallest
load is 1 fF, as in the kit, so that signoff's capacitance of VA, which it
takes at the smallest load, is the cell's own.

Batches and the time step
-------------------------

The runs of one cell, corner and kind of run share ngspice processes. A batch
deck loads the kit's models and the extracted netlist once, and before each run
it alters every source's PWL and every load, runs the transient or operating
point and prints that run's values between two markers (``otadi/char/batch.py``).
Loading the models takes about 0.35 s a process, which is paid once a batch
instead of once a run. The runs of a kind are split into groups in plan order,
about 48 runs a group and eight setup and hold pairs for the searches, so that a
batch holds the same runs on every machine and the groups fill every worker.
A task that needs the results of its earlier runs, a search or the choice of
the slowest side state, asks for its next runs in the next round, and each
round of a group is one process.

Each report counts the ngspice processes, the runs and the accepted time points
of every kind of run. ngspice's ``rusage accept`` prints the accepted time
points of every transient since the process started, so the count of a run is
the figure printed after its transient less the one printed after the run
before it. A transient that prints no count, or a count that falls, stops the
command with the run named, and so does a batch that ends before its last run.

Every transient uses the trapezoidal rule. The VA arcs, the static arcs and
the capacitance runs take reltol 1e-5, trtol 0.1 and a largest step of a
forty-eighth of the ramp, or of 5 ns for shorter ramps. The step is set by the
energy of the VA arcs, which is the weakest figure (finding H1 of the design
review). Each arc carries about plus or minus C V^2 / 2 and the energy
dissipated is their sum, 40.5 fJ against 1.48 pJ for each arc of adamp_x4 at
typ, 100 ns and 2 pF. In runs of the characteriser's VA-arc deck at that point,
gear integration at a two-hundredth of the ramp, as the characteriser ran
before, put that sum 9% low at 36.96 fJ. The trapezoidal rule at the same step
gave 40.63 fJ and at a 3200th 40.57 fJ. The tight local error holds the sum
with fewer points than a fine largest step would, and the largest step keeps
the long quiet parts of a window from coarsening the ramps.

The searches take the same tolerances, with a largest step of a forty-eighth
of the longer ramp or of 50 ns, because their windows span many ramps. Their
step is held by the cycle energy of the shared baseline run, which holds a VA
rise and fall as the arcs do, at 10 ns VA where it is coarsest against the
ramp. The VA arcs took that coarser step too at first. The accuracy check's
sums at adamp_x4, typ, 10 ns and 1 fF then gave -0.042 fJ where the finer
references gave 0.015 and 0.025 fJ, and ``tests/test_hand.py`` found the
negative sum in the Liberty at typ, so the arcs keep a forty-eighth of every
ramp.

The data arcs only time edges and take trtol 0.1 and the searches' largest
step. They first took reltol 1e-4, a ten times looser local error. With the
family of four, ``make char`` at commit 440867e put adamp_x2's A_N to Y_N
rise at typ, a 50 ns slew and 500 fF at -37.69 ps. signoff's deck for that
point, run again with a 20 ps largest step, gives -35.05 ps, 7.5% away. With
the data arcs' settings the same deck gives -39.64 ps at reltol 1e-4 and
-36.59 ps at 1e-5. The capacitance runs had already shown
A_N of adamp_x4 11% from the finer reference at the looser setting, so every
kind of run now takes reltol 1e-5. A first try at trtol 0.3 put ao21_x1's B to
Y_N delay at slow, 5 ns and 1 fF at -70.4 ps, where signoff's arcs check ran
-65.4 ps and allows 3.27 ps.

``python -m otadi.char.accuracy`` runs the checks below on the extracted cells
and ``tests/test_char_accuracy.py`` holds them. The references take both the
largest step and trtol four and sixteen times smaller, since where the local
error sets the step a smaller largest step alone changes little. The sum must
lie within 5% of the four times finer reference, which must lie within 2% of
the sixteen times finer one. Every other value at the same point, the VA arc's
delays and slews, a data arc's delays and slews at 0.02 ns, the pin
capacitances of the pair and setup and hold at that VA transition, and for
ao21_x1 the B to Y_N arc above, must lie within the arcs check's tolerance,
5% or 2 ps, of the four times finer reference.

.. list-table:: The time step against finer references (``python -m otadi.char.accuracy``)
   :header-rows: 1

   * - Point
     - Rise plus fall
     - Four times finer
     - Sixteen times finer
     - Largest difference of another value
   * - adamp_x4, typ, 100 ns, 2 pF
     - 40.520 fJ
     - 40.590 fJ (0.17%)
     - 40.570 fJ (0.05%)
     - setup, 76.45 ns against 76.25 ns (0.26%)
   * - ao21_x1, slow, 10 ns, 35 fF
     - 1.727 fJ
     - 1.737 fJ (0.56%)
     - 1.736 fJ (0.05%)
     - hold, 8.786 ns against 8.666 ns (1.39%)
   * - ao21_x1, slow, 100 ns, 35 fF
     - 0.1668 fJ
     - 0.1623 fJ (2.8%)
     - 0.1620 fJ (0.2%)
     - not run

.. list-table:: Cycle energy of the search baseline against finer references
   :header-rows: 1

   * - Point and window
     - Cycle
     - Four times finer
     - Sixteen times finer
   * - adamp_x4, typ, 100 ns VA, setup
     - 64.148 fJ
     - 64.215 fJ (0.10%)
     - 64.197 fJ (0.03%)
   * - adamp_x4, typ, 100 ns VA, hold
     - 63.305 fJ
     - 63.382 fJ (0.12%)
     - 63.379 fJ (0.01%)
   * - ao21_x1, slow, 10 ns VA, setup
     - 14.679 fJ
     - 14.728 fJ (0.33%)
     - 14.720 fJ (0.05%)
   * - ao21_x1, slow, 10 ns VA, hold
     - 13.116 fJ
     - 13.143 fJ (0.21%)
     - 13.140 fJ (0.02%)

The adamp_x4 rows are those of an earlier run of the command. The ao21_x1 rows
come from its two points alone at the rated load of 35 fF, run at commit
d6d8026 through the functions of ``otadi.char.accuracy`` that the command calls.
At slow and 100 ns ao21_x1's sum is 0.17 fJ, a third of a percent of either
arc, the smallest share of all three points. The 10 ns point of ao21_x1 is the
one where the largest step is coarsest against the ramp.

Setup and hold searches
-----------------------

Each search starts from two analytic ends. Data that settles just as VA leaves
0 sits half a full VA ramp plus half a full data ramp before VA's 50% point.
The end that should cost less than 10% lies 5% of the full VA ramp and 1 ns
beyond that, the end that should cost more lies half a full data ramp and 10%
of the full VA ramp inside it. Both ends run in the first round. An end that
does not bracket the limit moves once by 40% of the full VA ramp and half a
full data ramp, and a search whose ends still do not bracket it stops the
command.

Each step then interpolates the logarithm of the energy rise linearly between
the bracket ends to 10%. A rise below 0.1%, where it falls to the noise of the
energy integral, counts as 0.1%. An end kept by two steps in a row has its
weight halved (the Illinois rule). The step lands half a tolerance beyond the
interpolated point toward the farther end, so that the next step can close the
bracket from that side. A step that kept more than 0.7 of its bracket is
followed by a halving, and so is a bracket within twice the tolerance. A
search ends when its bracket is within the tolerance, a sixty-fourth of the
analytic bracket, which is what the six bisections of the earlier searches
gave. The halving rule shrinks a bracket by at least 0.71 a step, so 14 steps
close even a bracket that moved once, and a search that reaches 14 steps stops
the command. An interpolated point outside its bracket stops it too. The value
stored is the end of the last bracket where the energy rose 10% or less.

One baseline run serves a setup search and the hold search that keeps the same
data level through the VA cycle, with the data moving the other way. The data
arrive at the baseline offset before VA rises and leave at the same offset
after VA falls. The setup window of that run is the setup search's own, and
its hold window starts where VA's rise lies as far into it as in the hold
search's runs, so each window sees what a baseline of its own would. The
baseline offset is far enough that each window holds one data ramp, and a
search whose windows would overlap stops the command.

On synthetic rises of known limit (``tests/test_search.py``, 280 cases of
seven shapes) the search took 7.09 runs on average besides the baseline and 13
at most. Smooth rises took 4.4 to 5.8 runs, and a rise that steps at the limit
took 10.4, more than the 8 of two ends and six bisections.

The data-transition index follows the one-slope model of finding C3. Each pair
is searched for both data values at the five VA transitions with a 10 ns data
transition, and once more at 10 ns VA and 200 ns data for the slope k, and the
table is filled from setup(d, v) = s(v) + k (d - 10 ns) at 10 ns data and
above. Below 10 ns the row of 10 ns is kept, because the slope taken between
10 and 200 ns put the 1 ns row far too low (finding F1 of the design review).
Full searches of the first pair of every cell at 100 ns data with 10 ns and
100 ns VA, and at 1 ns data with 10 ns VA, check the model. The report lists
each check.

All runs of one search share one window. It reaches from the unsafe end moved
once to the baseline, which lies at least a full data ramp and 20 ns beyond the
safe end moved once, so a moved end never puts the data outside the run
(finding F2).

Counts and time
---------------

Each corner makes 156 setup and hold searches, 24 for each of the five
dual-rail pairs of adamp_x1, adamp_x4 and ao21_x1 and 12 model checks for each
of the three cells, in 78 pairs that share a baseline run, and 599 to 602
other runs for the arcs, capacitances and leakage. The table gives the work of
each corner before and after the change. The figures before are those of
commit 0da268b, where every run was an ngspice process of its own. They were
counted by a stand-in ``ngspice`` on PATH, not committed, that added
``rusage accept`` after each transient and logged the count. The figures after
are those of the committed reports, written at commit 1b09db7. Operating points
have no time points.

.. list-table:: Work per corner, before (0da268b) and after (1b09db7)
   :header-rows: 1

   * - Corner
     - Kind of run
     - Processes and runs before
     - Points before
     - Processes after
     - Runs after
     - Points after
   * - typ
     - VA arcs
     - 210
     - 124887
     - 10
     - 210
     - 55237
   * - typ
     - data arcs
     - 296
     - 309381
     - 14
     - 299
     - 83374
   * - typ
     - static arcs
     - 25
     - 38065
     - 1
     - 25
     - 16933
   * - typ
     - capacitance
     - 42
     - 38966
     - 5
     - 42
     - 13763
   * - typ
     - leakage
     - 26
     - 0
     - 4
     - 26
     - 0
   * - typ
     - setup and hold searches
     - 1080
     - 1012026
     - 72
     - 841
     - 369215
   * - typ
     - model checks
     - 336
     - 388738
     - 21
     - 271
     - 150398
   * - typ
     - all
     - 2015
     - 1912063
     - 127
     - 1714
     - 688920
   * - slow
     - VA arcs
     - 210
     - 124786
     - 10
     - 210
     - 57781
   * - slow
     - data arcs
     - 299
     - 312822
     - 14
     - 299
     - 79123
   * - slow
     - static arcs
     - 25
     - 37885
     - 1
     - 25
     - 15954
   * - slow
     - capacitance
     - 42
     - 38942
     - 5
     - 42
     - 13552
   * - slow
     - leakage
     - 26
     - 0
     - 4
     - 26
     - 0
   * - slow
     - setup and hold searches
     - 1096
     - 1021983
     - 71
     - 801
     - 372893
   * - slow
     - model checks
     - 336
     - 388251
     - 23
     - 281
     - 159128
   * - slow
     - all
     - 2034
     - 1924669
     - 128
     - 1684
     - 698431

The processes fell from 4049 to 255 for both corners and the accepted points
from 3.84 million to 1.39 million. The runs fell from 4049 to 3398, less than
the processes, because each search still needs its two ends and its steps. A
search took 6.63 runs on average at typ and 6.44 at slow besides half a
shared baseline, against the baseline, the two ends and six bisections, 9 or
10, before. The search tolerance is at most 2.59 ns, at 200 ns data, against
2.66 ns before.

Extraction and characterisation of the five central cells at typ and slow,
``otadi char --corner typ --corner slow`` pinned to 2 cores with
``taskset -c 0,1``, took 2437 s at commit 0da268b and 624 s at commit 1b09db7,
3.9 times less and within the 12 minutes of finding H2. ngspice ran 1240 s of
the 624 s, 652 s in the searches, 235 s in the data arcs, 211 s in the model
checks and 95 s in the VA arcs. With groups of about 24 runs and four search
pairs, 417 processes, the same run took 673 s at commit 42f80aa, and the CI run
of commit c1f7216 pinned to 2 cores spent 728 s in its characterisation stage,
8 s over the 12 minutes, which is why the groups were made larger. The Liberty
files of both groupings are the same to the last digit. During the
pinned runs of ``otadi char`` a script moved every other process on the machine
to the other six cores every 3 s. For the run at 0da268b it started 3 minutes
in, and other work could share the two cores before that. An earlier record of
the stage pinned to 2 cores, before the pin changes of the bus8 block, gave
2915 s.

The data and static arcs were first run with gear integration, ngspice's
default trtol of 7 and a step of a hundredth of the ramp. signoff's arcs check
then found 29 of 463 slews and delays out, the slews of 20 to 40 ps at 1 fF by
up to 56%. The bisecting characteriser ran them at trtol 0.15 and a
two-hundredth of the ramp.

After the pin changes of the bus8 block (``doc/block.rst``) the cells were
characterised again with ``make char JOBS=4``, which took 1745 s on a machine
that was placing and routing at the same time. adamp_x4's figures in this
document did not change. In the CI run of that change signoff's arcs check
found adamp_x1's VA-to-Y rise at slow, 100 ns and 125 fF, at 1590 ps in the
table against 1503 ps in its own run, 5.7% where 5% is allowed. signoff's deck
runs that point with a largest step of 19.4 ns on the 166.7 ns ramp. The same
deck with only that step set to 0.1 ns gives 1590.7 ps, the table's value then,
so the miss lies in signoff's step. ``tests/test_points.py`` runs that point on
the extracted adamp_x1 in ``benches/char/va_point.sp`` with a largest step of
0.1 ns and holds the committed table entry within 5% of the result. With the
family's new T-gates at commit d556775 the entry is 956.67 ps and the test's
run 959.6 ps, and signoff's arcs check passes the point too, so its pending
row is gone.

The same test holds adamp_x2's A_N-to-Y_N rise at typ, a 50 ns slew and
500 fF, in ``benches/char/data_point.sp`` at a 20 ps step. signoff's deck runs
it with an 11.03 ns step and gets -50.29 ps, where the table gives -36.45 ps
and the fine run -35.05 ps, 4.0% away. That point stands in
``signoff/pending`` as a ``tool:`` row. The test takes a few seconds on one
core.

Setup and hold of adamp_x4
--------------------------

The table gives adamp_x4's constraints of A rising at 10 ns data from the
committed Liberty files. The stored values lie near half a full VA ramp, the
time the data may still move once VA has left 0.

.. list-table::
   :header-rows: 1

   * - VA transition
     - Setup, typ
     - Hold, typ
     - Setup, slow
     - Hold, slow
   * - 10 ns
     - 9.892 ns
     - 11.273 ns
     - 9.888 ns
     - 11.645 ns
   * - 50 ns
     - 37.686 ns
     - 38.162 ns
     - 36.546 ns
     - 37.170 ns
   * - 200 ns
     - 154.965 ns
     - 154.923 ns
     - 151.787 ns
     - 152.116 ns

The setup_hold bench of ``signoff run`` runs the 50 ns entries again at a
quarter of the search's largest step and trtol. In the 2-core CI run of commit
46c7a47 the energy rose 9.80% at the stored setup and 10.66% one tolerance
(0.34 ns) toward VA's edge, and 9.50% and 10.56% for hold, the worse of typ and
slow each.

The one-slope model lies above the full searches at 100 ns data and 100 ns
VA by 27 to 45 ns, because the slope is taken at 10 ns VA, where a slow data
ramp costs more of the window. It errs on the safe side there. At 1 ns data
and 10 ns VA the held row lies 1.9 to 5.2 ns above the searches. At 100 ns
data and 10 ns VA it lies within 3.4 ns of them, and at most 0.41 ns below,
for ao21_x1's setup of A1 falling at slow, against a tolerance of 1.35 ns, so
no check fails. With the bisecting search the same check lay 1.8 ns below the
hold search of A1 falling at slow, against a tolerance of 1.4 ns, and before
the searches shared one window 2.8 ns below at typ. The model is that close to
its searches at this point, so the check can fail again when the searched
values move by a tolerance.

In CI
-----

``.ci/run`` characterises into ``build/lib/`` with ``make char`` and signoff's
rebuilt check compares those files with the committed ones in ``lib/``, within
1% or 0.5 ps. The committed views are what a flow reads, so CI shows that
they still follow from the layouts, and signoff's liberty and arcs checks judge
the same files. ``make lib`` copies a new characterisation into ``lib/``.

The table gives the wall time of each stage of ``.ci/run`` in two clean clones
with an empty HOME, one of commit 6c72ec9 on all 6 cores of the machine and one
of commit 2c83760 pinned to 2 cores with ``taskset -c 0,1`` while a script kept
every other process off those cores. Both hold the library's seven cells, and
the later commit changes documents, pending rows and the tests of
the point checks. Both ended with SIGNOFF OPEN and exit status 0. The
architecture's budget, set for every cell of the library on 8 and 2 cores, is
beside them. With the five central cells a clean clone of commit 4830203 took
736 s on 6 cores, and one of commit 7622260 took 1390 s on 2 cores, 593 s of it
in char.

.. list-table:: Stages of ``.ci/run``
   :header-rows: 1

   * - Stage
     - 6 cores, 6c72ec9
     - 2 cores, 2c83760
     - Budget on 8 cores
     - Budget on 2 cores
   * - install
     - 28 s
     - 33 s
     - 2 min with build
     - 3 min with build
   * - build
     - 4 s
     - 4 s
     -
     -
   * - strip
     - 35 s
     - 71 s
     - 4 min with the study
     - 10 min with the study
   * - study
     - 207 s
     - 517 s
     -
     -
   * - block
     - 85 s
     - 159 s
     - 4 min
     - 6 min
   * - char
     - 402 s
     - 1182 s
     - 8 min
     - 24 min
   * - tests
     - 97 s
     - 167 s
     - 3 min
     - 6 min
   * - signoff
     - 138 s
     - 236 s
     - 4 min
     - 8 min
   * - total
     - 996 s
     - 2369 s
     - 30 min with margin
     - 60 min with margin

On 2 cores the strip and study stages took 588 s of their 10 minutes and
characterisation 1182 s of its 24. On 6 cores strip and study took 242 s,
2 s over the 4 minutes that the budget gives them on 8 cores.

What signoff does not compare
-----------------------------

signoff's arcs check simulates every delay and slew table again at one grid
point, the pin capacitances and the leakage. It cannot judge setup, hold or
the VA-arc energy by our definitions, so ``signoff/otadi.toml`` names them
under ``[models] differs`` and our own benches hold them.

.. list-table::
   :header-rows: 1

   * - Figure
     - Why signoff cannot judge it
     - Held by
   * - Setup and hold
     - energy limits, late data still gives the right output (finding R3)
     - the setup_hold bench of ``signoff run``, at typ and slow
   * - VA-arc energy
     - it comes through the VA pin, not a supply
     - the hand comparison in ``tests/test_hand.py``

OpenSTA's report_power adds 0.5 C V^2 for every output transition on top of
the internal energy, which for a VA arc already holds the load's charge going
out and coming back. Block energy is therefore taken from the benches and not
from report_power (finding F5 of the design review).

Hand comparisons
----------------

Each figure that signoff does not simulate again is compared once with a hand
calculation or a second simulation.

The VA-arc energy of adamp_x4 is compared with 2 (R C / T) C V^2 in
``tests/test_hand.py`` and by ``python -m otadi.study.hand``. T is the full ramp,
1.67 times the table's transition for the straight ramps of the tables. C is
the load plus the VA pin capacitance, which holds the driven rail's own
wiring and junctions. R is the average T-gate resistance of "Sizing of
the adamp family", section T-gate resistance, 356 ohm at typ and 652 ohm at
slow. The sum of the rise and fall arcs is compared, since each
alone carries about plus or minus C V^2 / 2, and the limit is 25%.

.. list-table:: adamp_x4, VA to Y at 2 pF, committed Liberty files of commit d556775 (``python -m otadi.study.hand``)
   :header-rows: 1

   * - Corner
     - Transition
     - Rise delay
     - Fall delay
     - Rise plus fall energy
     - Hand figure
     - Ratio
   * - typ
     - 10 ns
     - 1.444 ns
     - 1.517 ns
     - 254.8 fJ
     - 256.9 fJ
     - 0.992
   * - typ
     - 50 ns
     - 1.657 ns
     - 1.734 ns
     - 52.3 fJ
     - 51.4 fJ
     - 1.019
   * - typ
     - 200 ns
     - 1.705 ns
     - 1.734 ns
     - 13.2 fJ
     - 12.8 fJ
     - 1.031
   * - slow
     - 10 ns
     - 2.457 ns
     - 2.486 ns
     - 344.6 fJ
     - 381.2 fJ
     - 0.904
   * - slow
     - 50 ns
     - 3.401 ns
     - 3.545 ns
     - 75.5 fJ
     - 76.2 fJ
     - 0.990
   * - slow
     - 200 ns
     - 3.691 ns
     - 3.775 ns
     - 19.3 fJ
     - 19.1 fJ
     - 1.013

On the first drawing of the cells, with the bisecting characteriser's gear integration at a two-hundredth of the
ramp the 200 ns sums were 17.3 fJ at typ and 27.5 fJ at slow, 0.865 and 0.906
of the hand figure.

The test fails, as it must, on the rise arc alone, on tables halved on
purpose (finding D3), on the other corner's R and on the transition taken as
the full ramp.

The setup and hold values are compared with a second simulation by the
setup_hold bench above. The delay and slew tables, pin capacitances and
leakage are simulated again by signoff's arcs check.
