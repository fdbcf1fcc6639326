Design review
=============

The plan in the otadi architecture was reviewed before any design work. The
ten findings R1 to R10 come from "Design review of the architecture", where
each was worked through as a concrete case, and the plan was fixed for
each. The four cases S1 to S4 come from a second review of the plan
(issue 4), which was done by reading only. The five findings C1 to C5 come
from the review of the change "Power-clock requirements". The findings D, E,
F, G and H come from the later reviews named in their sections. This document carries
each finding forward with the test or run that covers it and says plainly
whether that test exists.

These exist so far. The sizing benches for T-gate resistance and clamp bounce
run at schematic level (``python -m otadi.study.sizing``, reported in
``doc/sizing.rst``). The seven cells drawn, adamp_x1, adamp_x2, adamp_x4,
adamp_x8, split_x1, vatap and ao21_x1, go through ``signoff run signoff/otadi.toml`` with its drc,
abutment, lvs, pex, lef, original, logic and spec checks. Planted faults make
lvs, logic and the vatap rows fail. The specification rows hold the clamp
bounce of each driver and the cascade of ao21_x1 into adamp_x4 on extracted
cells at typ and slow. ``make strip`` runs the strip current and the bounce at
the fast corners on extracted cells. For the second review ``python -m
otadi.study.review`` (decks in ``benches/review/``) runs cases S3 and S4 at
schematic level. ``otadi block`` checks the phase rules and the power-clock
generator of a block, places and routes bus8 and checks its final database,
and signoff's routed check runs the kit's DRC and LVS on it
(``doc/block.rst``). ``.ci/run`` installs, builds, runs the own benches, the
block and the tests, signs off, and prints each stage's wall time. Everything
else named below is not built yet.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 25 12

   * - #
     - Failing case
     - Severity
     - Fix in the plan
     - Test or run that covers it
     - Exists
   * - R1
     - An and2 or ao21 on VA feeding an adamp on the same VA leaves the driven
       rail at 0.45 to 0.6 V and costs 13 times the energy at T = 100 ns.
     - serious
     - Two phases, VP leading and enclosing VA. Inputs come from static logic
       or the leading phase, stated per stage since S2 and per net since C1,
       and ``otadi block`` refuses a netlist that breaks the rule.
     - A bench on extracted ao21_x1 driving adamp_x4 with the block's clocks
       at typ and slow, and unit tests of the phase-rule check.
     - Partly. The specification rows ``cascade_driven``,
       ``cascade_undriven`` and ``cascade_energy_ratio`` hold ao21_x1 on VP
       driving adamp_x4 on VA, extracted, at typ and slow. The undriven rail
       reached 6.4% of VDD at slow and the energy 1.003 times the
       ideal-input case. With ao21_x1 moved onto VA the same deck at schematic
       level gave 47.0% and 3.1 times, so the rows can fail. The phase check
       of ``otadi block`` refuses two VP gates in series and a VA output
       driving a VP stage (``tests/test_phase.py``).
   * - R2
     - With 30% of a 2 pF load coupled between Y and Y_N, a minimum clamp lets
       the undriven rail of adamp_x4 rise 0.2 V at T = 10 ns.
     - serious
     - Clamps sized with the drive for 30% coupling at the rated minimum ramp,
       about 1 um for adamp_x4.
     - A specification bench with the coupled-pair load at slow and fast,
       undriven rail at most 10% of VDD, and a sweep that takes a coupled load.
     - Yes. The schematic bounce bench of ``python -m otadi.study.sizing``
       gives a lower bound of the clamp widths at slow and fast, its
       ``--extracted`` step chooses them on drawn, checked and extracted
       clamp variants at slow and typ, and lvs compares the drawn clamps with
       the schematic. The specification rows ``bounce_x1_undriven``,
       ``bounce_x4_undriven`` and ``bounce_ao21_undriven`` of ``signoff run``
       hold the benches on the extracted cells at typ and slow, the corners of
       the locked specification. ``make strip`` runs the same decks on the
       same netlists at fast 1.32 V and fast 1.65 V with the project's own
       runner, where adamp_x4 reached 4.2% and 3.2%. ``otadi sweep`` takes
       a coupled load with ``--coupling``, and the study sweeps adamp_x4 with
       30% of its 2 pF between the rails at typ and slow, held by the rows
       ``study_adamp_x4_coupled_*`` (``doc/study.rst``).
   * - R3
     - Setup and hold against VA are energy limits, so signoff's "disturbed 30%
       short" cannot be shown and the VA arc energy, which enters through an
       input pin, fails the energy comparison.
     - serious
     - Setup and hold defined by a 10% rise in cycle energy, referred to VA's
       50% crossings with data transition as a second index since S1, and
       against the power-clock pin of the stage each input feeds since C2. The
       differences go under ``[models] differs`` and an own bench holds each
       figure.
     - ``signoff run --only arcs`` on adamp_x1, then the own bench with one
       case just inside and one just past each limit.
     - Yes. ``signoff run`` compares the delay and slew
       tables, pin capacitances and leakage of every cell with ngspice, and
       ``[models] differs`` names setup, hold and energy with their reasons.
       The setup_hold bench holds adamp_x4's setup and hold at typ and slow,
       at the stored value and one search tolerance toward VA's edge, and
       ``tests/test_hand.py`` holds the VA-arc energy
       (``doc/characterisation.rst``).
   * - R4
     - With DONT_BUFFER_PORTS at its default, OpenROAD puts a kit buffer on
       each driven output net and brings the VDD spikes back.
     - serious
     - DONT_BUFFER_PORTS = 1, every net with an otadi pin dont_touch before
       resizing, every otadi cell don't-use.
     - A check on the final database that every output port is driven by an
       otadi output pin and that no otadi net reaches an instance that bus8.v
       does not name.
     - Yes. ``otadi block`` runs both checks on the final database
       (``otadi/block/final.py``), and ``tests/test_final.py`` fails a port
       driven by a kit buffer and a buffer inserted on an otadi net and on VA.
   * - R5
     - With VA high and VP low, both output pFETs of adamp2_x8 conduct, both
       rails reach about 1.06 V, and the cycle costs 6.0 pJ at 4 pF.
     - serious
     - The generator holds VA at 0 until VP runs, and the Verilog model gives
       X on both rails in that state.
     - A specification bench with VP low, late by T/2 and on the same edge as
       VA, at slow and fast.
     - No. adamp2_x8 is not drawn.
   * - R6
     - The VA strip was sized from C V / T against a DC limit, while the peak
       VA current is well above C V / T and fast ramps overload the strip.
     - serious
     - Rated ramp 10 ns to 200 ns, stated as the 20 to 80% transition since
       C4. RMS current held to 1 mA per strip segment and 0.4 mA per Via3 at
       the fast 1.65 V corner, taken with ramps back to back since S4, at the
       shortest full ramp since C4.
     - A bench printing peak and RMS VA current of every cell at every corner,
       compared once with a hand calculation, and a check on the routed
       database that sums the drivers on each segment.
     - Partly. ``make strip`` prints the peak and RMS VA current of the
       extracted adamp_x1, adamp_x2, adamp_x4, adamp_x8 and ao21_x1 at fast
       1.65 V, compares the RMS of each adamp with C V / T within 5%, and
       derives the vatap pitch of 93.4 um, which adamp_x8 sets, and six Via3
       per vatap. ``otadi block`` sums the placed
       drivers on each piece of strip, each Via3 array and each strap segment
       of the routed bus8. The other corners and the cells not drawn are not
       covered.
   * - R7
     - Characterisation with 7 by 7 grids and two-dimensional constraints takes
       290 CPU-minutes against a CI limit of 60 minutes.
     - serious
     - A time budget per stage, 5 by 5 delay grids, analytic brackets for the
       constraint searches. Since C3 the data-transition index of S1 is filled
       from a one-slope model, and the budget states the constraint counts
       and the solver tolerances.
     - ``.ci/run`` prints each stage's wall time, and one run pinned to 2 cores
       is recorded.
     - Yes for the seven cells drawn. ``.ci/run`` prints each stage's wall
       time. A clean clone of commit 6c72ec9 took 996 s on 6 cores, 402 s of
       it to extract and characterise, 207 s for the study and 97 s for the
       tests, and a clean clone of commit 2c83760 took 2369 s pinned to 2
       cores, 1182 s, 517 s and 167 s of it. On 2 cores each stage is within
       the architecture's budget (``doc/characterisation.rst``, section In
       CI). On 6 cores strip and study took 242 s against the 4 minutes that
       the budget gives them on 8 cores. The budget with all eleven cells
       rests on the count of the searches, since four cells are still to come.
       Before the batched characteriser, at commit 0da268b, the 8-core run
       took 1807 s, 896 s of it to characterise, and pinned to 2 cores an
       earlier clean clone spent 2915 s there and 3353 s in all.
   * - R8
     - A slope fitted over 0.5 to 200 ns straddles R*C and measures where the
       window sits rather than the mechanism.
     - serious
     - Fits only where T is at least 10 R*C at that corner, T^-1/2 on the
       envelope at 0.5 pF, T^-3/4 from a schematic family of stage sizes.
     - A unit test of the fit on synthetic data of known R*C, which must refuse
       a window below 10 R*C.
     - Yes. ``tests/test_study_fit.py`` fits synthetic data from our
       equations and refuses a point just below 10 R*C. The study fits only
       from 10 R*C of each extracted cell (``doc/study.rst``). The T^-1/2
       and T^-3/4 rows wait for the drive family and adamp2_x8 in
       ``signoff/pending``. The slope limit of 0.05 catches a factor of 2 in
       R*C in one case of four, a listed miss.
   * - R9
     - VP strips at two off-centre Metal3 positions took two of eight Metal3
       tracks, and nothing fed VP, so routed LVS would fail.
     - serious
     - VP is a Metal4 pin on adamp2_x8, fed by a Metal4 strap to the nearest VP
       strip.
     - Routed LVS, and a check on the final database that the VP pin reaches
       the VP port.
     - Partly. The routed LVS of bus8 runs, but bus8 has no adamp2_x8 and so
       no VP pin.
   * - R10
     - The comparison buffers ran at 1.67 times the kit's max_capacitance.
     - minor
     - The comparison buffer is the smallest kit buffer whose max_capacitance
       covers the load.
     - A unit test that reads the kit Liberty, in which 1.21 pF must select
       buf_8.
     - Yes. ``otadi.comparison.buffer_for`` and ``tests/test_comparison.py``,
       in which 1.21 pF selects sg13g2_buf_8, 1.20 pF sg13g2_buf_4 and
       4.81 pF none.

Cases of the second review
--------------------------

The runs below are schematic-level ngspice runs of adamp_x4 on the kit's PSP
models, with adamp_x8 built as two adamp_x4 in parallel for the strip pair, made by ``python -m otadi.study.review`` with
``PDK_ROOT`` pointing at the kit. The rules that follow from these cases are in
``doc/power_clock.rst``.

.. list-table::
   :header-rows: 1
   :widths: 5 25 32 23 15

   * - #
     - Case
     - What was run and what it showed
     - Fix
     - Test exists
   * - S1
     - Setup stored back from the start of VA's ramp is applied by static
       timing at VA's 50% crossing. With 100 ns ramps, VA starting 5 ns after
       VP and a 1 ns table value, a nearly same-edge pair passes with 3 ns of
       slack, and the missing data-transition index hides the slow VP ramp.
     - Nothing was run, because characterisation is not built. Reasoned
       against the architecture's section Characterisation, the case holds,
       since static timing takes a constraint at the related pin's input
       threshold, which the library sets at 50%. Hold has the same offset on
       the falling ramp.
     - Setup and hold stored relative to VA's rising and falling 50% crossings,
       with data transition as a second index up to 200 ns, keeping the 10%
       energy criterion.
     - Yes. ``otadi char`` stores both against VA's 50% crossings with the
       data transition as the first index of each constraint table, and the
       setup_hold bench runs the stored values again.
   * - S2
     - The phase rule accepts a VP gate driving A and A_N of adamp2_x8, whose
       pre-stage is also on VP, and a VP and2_x1 driving a VP ao21_x1. Both are
       the same-clock cascade of R1.
     - Nothing was run, because the phase-rule check and adamp2_x8 are not
       built. The rule as written in the architecture's section Power-clock
       phases judges the cell and not the stage an input feeds, so the case
       holds.
     - The rule is stated per input and per stage. Inputs of stages on VP come
       only from static logic, inputs of stages on VA from static logic or VP
       stages.
     - Yes. The phase check of ``otadi block`` states the rule per input and
       stage, and ``tests/test_phase.py`` refuses two VP gates in series and,
       with a stand-in description of adamp2_x8, a VP gate driving its
       pre-stage.
   * - S3
     - The start-up rule lets the power-clocks run before VDD is up, which
       forward-biases the T-gate pFET junctions into the NWell on VDD.
     - ``python -m otadi.study.review --case powerup`` ramps VA of adamp_x4 to 1.20 V
       at typ with A and A_N at 0. With VDD floating on 10 pF and 1 kohm, VDD
       reaches 0.326 V and VA feeds 0.326 mA per cell into it, 1.46 mA at peak
       while the rail charges. With VDD held at 0 the current is 271 mA, a
       figure set only by the model's linearised junction, since the schematic
       has no well resistance. The case holds.
     - VP and VA held at 0 until VDD is valid and static data has settled,
       stopped before VDD falls, and kept within 0.1 V of the rails.
     - Yes. ``otadi.block.sources`` checks a block's generator description
       against the order and the 0.1 V margins (``tests/test_sources.py``),
       and the ``powerup`` rows of ``signoff run`` hold the extracted adamp_x4
       with VA at VDD + 0.1 V at typ and slow. The schematic bench stays. No
       transient bench runs the whole sequence on extracted cells.
   * - S4
     - The strip's RMS limit has no stated period, so idle time in the bench
       can hide an overload when ramps run back to back.
     - ``python -m otadi.study.review --case strip`` at fast 1.65 V with 10 ns sine
       ramps. Two adamp_x8 (each two adamp_x4 in parallel) at 4 pF draw 0.894 mA RMS with VA ramping 36% of the
       period and 1.489 mA back to back, so the pair passes the 1 mA limit only
       with idle time. The case's arithmetic holds, and one sine ramp at typ
       has 0.274 mA RMS, so the architecture's 0.16 mA means VA ramped for 34%
       of the period. The mean current during a ramp of adamp_x4 is 0.334 mA
       against 0.330 mA from C V / T.
     - A minimum power-clock period of two rated minimum ramps, with RMS
       currents taken at that period.
     - Yes. ``make strip`` takes the RMS with ramps back to back at the rated
       minimum transition on the extracted cells, in CI.

The case in S4 assumes the architecture's 0.38 mA is the peak of a sine ramp.
At typ the same runs give 0.542 mA for a sine ramp and 0.413 mA for a linear
one, because the T-gate's resistance peaks mid-rail and the lag it builds is
released late in the ramp. The 0.38 mA equals the ideal sine peak of pi/2 times
C V / T. The conclusion does not depend on the shape, since the RMS current
during any ramp is at least its mean C V / T, 0.24 mA at typ.

Review of the power-clock change
--------------------------------

The change "Power-clock requirements" (``doc/power_clock.rst``) was given to
one design reviewer, who saw only the requirements and the plan. These were the
architecture, the first review, the locked limits and the cases S1 to S4, and
no other file of the repository. The reviewer worked concrete cases through the
changed rules and stopped at five faults. The plan in ``doc/power_clock.rst``
now has a fix for each, and no test covers any of them yet.

The runs are short schematic-level ngspice 45 runs on the kit's PSP models, on
netlists that the reviewer wrote from the architecture's section Circuits, not
on the project's cells. The clamp widths are the reviewer's assumption, 0.3 um
for x1, 1 um for x4 and 2 um for x8, of which the first two equal the clamps
chosen in ``doc/sizing.rst``. adamp2_x8 is an adamp_x1 pre-stage on VP driving
an x8 stage on VA. As a check of these netlists, adamp_x4 at 2 pF per rail and
T = 100 ns with linear ramps took 59.3 fJ per cycle from VA
(``python v1_validate.py typ``), inside the architecture's 56 to 64 fJ. Corners
are typ unless stated, T is the full ramp, and transitions are 20 to 80%. Each
row names the reviewer's script, run with the project's Python in the
reviewer's own run folder. These scripts and their decks are not in the
repository. No extracted netlist, no static timing and no OpenROAD run was
made.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 25 12

   * - #
     - Failing case
     - Severity
     - Fix in the plan
     - Test or run that covers it
     - Exists
   * - C1
     - The change's phase rule looks only at the type of the driving cell.
       adamp_x1 on VA driving adamp_x4 on the same VA through two
       sg13g2_buf_1 passes it, yet at T = 100 ns and 2 pF per rail the cycle
       takes 762 fJ from VA, 12.8 times the stage fed from VP, and Y_N stays
       at 0.44 V through VA's low time. adamp2_x8 with its VA and VP pins
       swapped also passes and costs 8.58 pJ per cycle against 0.119 pJ at
       4 pF per rail. A legal VP to VA path through two buf_1 draws 444 fJ per
       cycle from VDD, because the buffers see the ramp
       (``python f1_static.py typ``, ``python h2_pins.py``).
     - serious
     - Every net has a phase. A power-clocked output takes the phase of the
       net on its power-clock pin, and a static output the latest phase of
       its inputs. Inputs of VP stages take static nets only, inputs of VA
       stages static or VP nets. adamp2_x8 has its VP pin on VP and its VA
       pin on VA, each dual-rail pair comes from one splitter, tie or
       power-clocked cell, and a static cell on a power-clocked net is
       refused.
     - Unit tests of the check in which a buffer between two VA stages, an
       inverter between two VP gates, adamp2_x8 with VA and VP swapped, and
       A and A_N from two splitters are each refused, and a legal bus8-like
       netlist is accepted.
     - Yes. ``tests/test_phase.py`` refuses a static cell on VA and on a
       power-clocked output, rails of one input from two splitters, a VA
       stage driving a VP stage, and, with a stand-in description of
       adamp2_x8, its VA and VP pins swapped, and accepts bus8.
   * - C2
     - Setup and hold of adamp2_x8 are taken against VA, but A and A_N feed
       its pre-stage on VP. At 4 pF per rail and T = 100 ns, data changing
       at the end of VP's rise cost 171 fJ per cycle against 122 fJ for data
       settled before VP. The difference came through VP (45 fJ) while VA's
       energy did not change, so a search on VA's energy misses it. A setup
       referred to VA also moves with the gap between the clocks. With 100 ns
       between VP's end and VA's start, data arriving 50 ns after VP's end
       meet a setup searched without that gap and still cost the higher
       figure (``python f2_adamp2.py typ``).
     - serious
     - Setup and hold of each input are taken against the power-clock pin of
       the stage it feeds, which for adamp2_x8 is VP, and its Liberty arcs
       name VP as related pin. The energy of every search is summed over VP,
       VA, VDD and the data inputs.
     - A unit test of the Liberty writer in which the setup and hold arcs of
       adamp2_x8 name VP. A specification bench of adamp2_x8 at typ and slow
       with data at VP's 50% crossing and at VP's end, with no gap and with
       one ramp between VP and VA, reporting each pin's energy.
     - Partly. ``otadi char`` takes each constraint against the power-clock
       pin of the stage that the input feeds, from the cell description, and
       sums the search energy over the power-clock, VDD and the data inputs.
       adamp2_x8 is not drawn, so no arc names VP yet.
   * - C3
     - A full data-transition index multiplies the constraint searches by
       five. Ten dual-rail input pairs, setup and hold for both data values,
       five VA transitions and about eight runs per search make 1600 runs per
       corner. At 0.48 s per two-cycle run of the adamp_x4 schematic the
       one-dimensional constraints take about 26 CPU-minutes at typ and slow,
       five data transitions about 128, and the stage about 182 against its
       budget of 12 minutes on 8 cores, which is 96 CPU-minutes
       (``python f3_time.py``). The run time is a lower bound, since
       extracted netlists are larger and at a 100 ns VA transition the
       default step put a 2.4 fJ error on the reference energy against a
       3.5 fJ threshold. With reltol = 1e-4 and a 0.5 ns step a run took
       1.3 s (``python f3_setup_fine.py 100 0.5``).
     - serious
     - Five searches per pair in VA transition at a 10 ns data transition,
       and one at a 200 ns data transition for the slope k, fill the index
       from ``setup(d, v) = s(v) + k (d - 10 ns)`` for about 5 CPU-minutes
       more at typ and slow. On adamp_x4, k = 0.767 gives 147.5 ns against
       105.8 ns searched at a 100 ns data and VA transition, and the model
       lies on or above every searched setup (``python f3_setup.py 10`` and
       the run above). The budget states the constraint counts and the solver
       tolerances.
     - A specification bench at typ that compares the model with full
       searches at a 100 ns data transition for VA transitions of 10 and
       100 ns, and fails if the model lies below a search. The stage time in
       the 2-core record of R7.
     - Yes. Full searches of the first pair of every cell at 100 ns data
       with 10 ns and 100 ns VA are written to each corner's report, and
       ``tests/test_char_report.py`` fails if the model lies below a search
       by more than its tolerance. At typ the model lies 2.8 ns below the
       hold search of ao21_x1's A1 at 10 ns VA, which is a listed miss in
       ``signoff/pending``. Elsewhere it lies above the searches, by up to
       46 ns at 100 ns VA.
   * - C4
     - The change's strip run uses 10 ns full sine ramps, whose transition of
       4.1 ns lies below the Liberty index. A generator built to the rated
       10 ns transition has 24.4 ns sine ramps, and adamp_x4 then draws
       0.152 mA RMS back to back at fast 1.65 V against the change's
       0.372 mA, so strips and vias come out 2.4 times too large. At the
       change's minimum periods of 20 ns, and 40 ns with VP, the power-clock
       is at VSS only for an instant, which leaves no time for data to change
       (``python f4_strip.py``).
     - minor
     - Every ramp is stated by its 20 to 80% transition, with the full ramp
       1.67 times that for a linear and 2.44 times for a sine shape. The
       minimum period is two full ramps plus a stated VA-low window for the
       splitter's delay, setup and hold, and with VP four full ramps plus a
       VP-low window. Strip RMS is taken back to back at the shortest full
       ramp the generator may produce.
     - The strip bench reports the transition of its own VA waveform and
       fails outside the Liberty index. A unit test of the period rule in
       which a 10 ns full sine ramp is refused.
     - Yes. ``make strip`` measures the transition of its own VA source and
       fails outside 10 to 200 ns, and ``tests/test_strip.py`` holds the
       period rule, with a 10 ns full sine ramp refused. ``python -m
       otadi.study.review --case strip`` still runs 10 ns full ramps, and its
       figures stand only as an upper bound.
   * - C5
     - The change bounds VA's high level against VDD only, but in a VA stage
       fed from a VP stage the gate of the off pFET sits at VP's high level.
       With VA at VDD + 0.1 V and VP at VDD - 0.1 V, adamp_x4 draws 96 nA
       from VA at typ and 259 nA at slow, against 7.3 nA and 33 nA with the
       gate at VDD. At typ and 100 ns of VA high time that adds about 12 fJ
       per cycle. With VP at VDD - 0.2 V it draws 1.3 uA at typ and 2.1 uA
       at slow (``python f5_vpgate.py``).
     - minor
     - The margin is taken at the cell. VA's high level stays within 0.1 V
       above VDD and above the high level of every rail that gates its
       T-gates, which gives VP's high level a lower bound. The block's IR
       drop on VDD counts against the same margin.
     - A case of the power-up bench with the off pFET's gate at the lowest
       allowed VP level, at typ and slow, with a limit on VA's current.
     - Yes. With VA at VDD + 0.1 V the lowest allowed VP is VDD, so the case
       of the finding breaks the rule. ``powerup_va_fed`` and
       ``powerup_va_fed_slow`` drive the gate from an extracted ao21_x1 on VP
       at that level and hold the VA current within 28 nA at typ and 48 nA at
       slow (7.70 nA and 32.4 nA measured), and a planted fault with VA
       0.05 V higher fails them. Finding G1 shows that these corners miss the
       hot ones.

The rules of the change that the reviewer worked through and found to hold are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 25 35 40

   * - Rule
     - Case worked
     - Result
   * - VP encloses VA, and VA inputs come from a VP stage
     - adamp_x1 on VP driving adamp_x4 on VA, 2 pF per rail
       (``python f1_static.py typ``)
     - The same energy as with ideal inputs at T = 100 ns, and both rails at
       0.000 V through VA's low time.
   * - No VP gate into adamp2_x8 (S2)
     - adamp_x1 on VP driving adamp2_x8, 4 pF per rail
       (``python h2_case2.py``)
     - The pre-stage's undriven rail rose to 0.37 V (0.42 V at T = 20 ns) and
       the cycle cost 5% more at T = 100 ns. The change had quoted R1's
       figures for this case, and ``doc/power_clock.rst`` now gives these.
   * - Setup and hold at the 50% crossings with a data-transition index (S1)
     - A VP stage with a 100 ns linear ramp feeding adamp_x4 with a 100 ns VA
       transition (``python h1_case1.py``)
     - VA starting 5 ns after VP's start costs 226.6 fJ and fails the new
       tables by about 55 ns, where a table taken from VA's start passes it.
       VA starting 3 ns after VP's end costs 35.4 fJ and passes with about
       43 ns of slack.
   * - Power-clocks held at 0 until VDD is valid (S3)
     - adamp_x4 with VA ramped to 1.20 V in 100 ns (``python h3_case3.py``)
     - A floating VDD rail of 100 pF and 1 Mohm to ground was pumped to
       0.41 V and both outputs rose to full swing. With the order kept, VA
       drew 1 nA and only Y rose.
   * - VA held at 0 until VP runs (R5)
     - adamp2_x8 with its pins swapped, the case of C1
       (``python h2_pins.py``)
     - Both rails followed VA in every cycle, the state that the order rules
       out.
   * - 0.1 V margin past both rails (S3)
     - DC sweep of VA on adamp_x4 with A high (``python f5_margin.py``)
     - The change's VA currents were reproduced within 25% at typ and slow.
       The off pFET into its clamp grows first, to 166 nA at typ and 423 nA
       at slow at VDD + 0.2 V.
   * - RMS strip current taken back to back (S4)
     - adamp_x4, 2 pF, fast 1.65 V, 10 ns full sine ramps
       (``python f4_strip.py``)
     - 0.371 mA RMS back to back against 0.367 mA by hand, and 0.262 mA with
       20 ns of VA-low time, so the back-to-back figure bounds every period
       at that ramp.
   * - RMS currents summed per strip segment and Via3 (S4)
     - Sums of the change's figures
     - The sum is exact for currents of one shape in phase and an upper bound
       otherwise.

Review of the work plan for the central cells
---------------------------------------------

Before the three issues that finish, characterise and route the central cells
were filed, one reviewer read them with the requirements, the plan, the
power-clock rules and signoff's help, and found five faults, D1 to D5, given
in "Design review of the architecture", section Review of the work plan for
the central cells. The plan and the issues were fixed before filing.

.. list-table::
   :header-rows: 1
   :widths: 5 25 25 30 15

   * - #
     - Failing case
     - Fix
     - Test or run that covers it
     - Exists
   * - D1
     - split_x1 carried a pass-through VA pin, which in bus8.v is either a
       static cell on a power-clocked net or an open power-clock pin.
     - Static cells have no power-clock pin and keep the centre Metal3 free.
       Pin classes in the cell descriptions.
     - ``tests/test_cells.py`` holds that split_x1 has no power-clock pin and
       only static pins, and ``tests/test_static_layout.py`` that its layout
       has no Metal3. The block's phase check, which reads the pin classes,
       comes with the routed block.
     - Yes. The phase check of ``otadi block`` reads the pin classes and
       passes bus8, whose splitters have no power-clock pin.
   * - D2
     - Nothing placed a vatap where a strap is drawn.
     - A floorplan hook places the vataps FIXED in every band row at the
       strip pitch, and the special wiring follows the power grid.
     - The floorplan hook and the routed check of the block.
     - Yes. ``flow/bus8/floorplan.tcl`` places one vatap FIXED in every band
       row in a strap column clear of the TopMetal1 stripes, and
       ``flow/bus8/power_clock.tcl`` draws the strips and straps after the
       power grid (``doc/block.rst``).
   * - D3
     - The hand check of VA-arc energy took the transition index as the full
       ramp and compared single arcs, so it could not catch a factor of 2.
     - T from the index and the waveform, the rise plus fall sum within 25%,
       and a halved table that must fail.
     - The hand comparison of the characterisation.
     - Yes. ``tests/test_hand.py`` compares the rise plus fall energy of
       adamp_x4 at 2 pF and 50 ns with 2 (R C / T) C V^2 at the full ramp
       within 25% at typ and slow, and fails on the rise arc alone, on halved
       tables, on the other corner's R and on the transition taken as T.
   * - D4
     - The strip check summed drivers between two vataps only, so the drivers
       beyond a row's last vatap went uncounted.
     - Each piece carries every driver beyond it from its nearest vatap, end
       pieces in full, and a vatap in every band row.
     - The strip bench's rule and counts, and a routed check with a failing
       case of one vatap at a row's end.
     - Partly. ``make strip`` states the rule, and ``tests/test_strip.py``
       holds that five adamp_x4 beyond a row's last vatap stay within 1 mA
       and six do not. ``tests/test_final.py`` fails the same row built as a
       database (1.1850 mA) and passes five (0.9875 mA).
   * - D5
     - ``otadi check lvs out/`` could judge an older build/.
     - The build folder is a ``[vars]`` entry that ``otadi check`` sets.
     - A test that plants a DRC error in a second folder, which must fail.
     - Yes. ``tests/test_check.py`` builds into a second folder, plants a
       Metal1 sliver in adamp_x1 there, and ``otadi check drc`` on that folder
       fails while the project's build/ is not touched.

Review of the strip rule and the vatap pad
------------------------------------------

The project's strip rule between two vataps (``doc/strip.rst``, section Strip
rule and Via3 count) and the vatap's Metal4 pad, which keeps 0.12 um from
every cell edge (``doc/cells.rst``, section vatap layout), were given to one
design reviewer, who saw only the architecture, "Design review of the
architecture", the locked limits and these two passages. The reviewer worked
cases with ngspice 45 runs of the schematic cells at fast 1.65 V, with the
strip at 88 mohm per square and each vatap's five Via3 at 20 ohm each from the
kit's technology LEF, and with arithmetic on the kit's Metal4 rules. The
schematic adamp_x4 drew 0.1985 mA RMS there, against 0.1975 mA extracted. The
reviewer's scripts (``strip_share.py``, ``via_share.py``,
``strap_check.py``, ``both_low.cir``) stayed in the reviewer's run folder and
are not in the repository. No extracted netlist, routed block or DRC of real
straps was run.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 25 12

   * - #
     - Failing case
     - Severity
     - Fix in the plan
     - Test or run that covers it
     - Exists
   * - E1
     - The share 1 - x / L assumes both vataps at one potential. In a row
       of three vataps with ten adamp_x4 spread over each 132 um stretch, the
       middle vatap's Via3 array carries both stretches and sits lower, so the
       piece next to an end vatap carries 1.099 mA, above the 1 mA budget,
       where the share gives 0.993 mA.
     - serious
     - The piece loads are solved as a resistive network with each vatap's
       via-array resistance and feed, and a row's end stretch has its own,
       shorter pitch.
     - ``otadi.study.strip.solve`` on the reviewer's rows (1.0996 mA with ten
       per 132 um stretch fails, 0.8931 mA with eight per 106 um passes),
       compared with the hand figure and with the same network in ngspice
       in ``tests/test_strip.py``.
     - Yes. ``otadi block`` solves each placed row of the routed bus8 with
       ``otadi.study.strip.solve`` (``otadi/block/final.py``).
   * - E2
     - "Ten spread evenly between two vataps" cannot be held, because the
       vataps are fixed before placement. Ten adamp_x4 packed against one
       vatap of a 300 um stretch put 1.46 mA on its piece.
     - serious
     - The vatap pitch is a length, set so that no placement of the band's
       cells at their highest RMS current per um puts more than 1 mA on a
       piece.
     - ``otadi.study.strip.worst_placement`` and the pitch it gives, 93.4 um for
       evenly spaced vataps with adamp_x8 at 17.31 uA per um, where 2 mA over
       that current per um, 115.5 um, puts 1.198 mA on a piece. Ten adamp_x4 packed against one vatap of a
       300 um stretch fail in ``tests/test_strip.py``.
     - Partly. The final-database check runs each placed row with its real
       vatap positions, but with no strap feed resistance, which is exact for
       one vatap per row as in bus8.
   * - E3
     - A vatap may carry 2 mA, and a 2.0 um Metal4 strap at 2 mA per um
       carries 4 mA, so a strap fed from one end carries two band rows. Three
       rows need 3.0 um, wider than the vatap, and straps of 2.7 um in
       columns one site apart leave 0.18 um, below the 0.24 um wide-metal
       spacing (M4.e). The plan states no feed point for a strap.
     - serious
     - The block states each strap's feed point and sizes each strap segment
       for the vataps it carries at 2 mA per um, or feeds the straps every
       two rows from a VA bus on a higher metal. A strap keeps 0.24 um from
       other Metal4 or merges with its neighbour.
     - A check on the routed database that sums the vataps on each strap
       segment, with a failing case of three rows on 2.0 um, and a DRC case
       of two vatap columns one site apart.
     - Partly. The final-database check sums the vataps beyond each strap
       segment from its pin at 2 mA per um, and ``tests/test_final.py``
       fails three rows on 2.0 um. No DRC case of two columns one site apart
       is built, and bus8's two columns stand 11 sites apart.
   * - E4
     - The architecture draws adamp2_x8's VP pin on Metal4 over the cell's
       full height. Below a vatap at the same x it comes 0.12 um from the
       pad, against 0.21 um (M4.b), and a VP strap run through a vatap column
       would short VP to VA.
     - serious, once adamp2_x8 is drawn
     - Every otadi Metal4 shape keeps 0.12 um from every cell edge, as the
       vatap's pad does, and the floorplan keeps VP pins and VP straps
       0.24 um clear of every VA strap.
     - A DRC case of adamp2_x8 below a vatap at the same x, and a routed
       check that no VP Metal4 crosses a VA strap.
     - No. adamp2_x8 is not drawn. The VP strap of bus8 keeps 2.94 um from
       the VA strap's column.
   * - E5
     - With 1.0 mA from each side, a ladder of five Via3 on the track puts
       0.4014 mA on each outer cut, above 0.4 mA.
     - minor
     - The cut count is sized per cut from the ladder, not per vatap.
     - ``otadi.network`` solves the ladder of cuts, which puts 0.4017 mA on
       the outer cut of five and 0.3357 mA on that of six. The vatap takes
       six cuts, held by the spec row ``vatap_via3`` and a fault with one
       cut fewer.
     - Yes.

The reviewer found these parts of the change to hold. Between two vataps at
one potential the share gave 0.993 mA against 0.988 mA simulated for ten
evenly spaced adamp_x4, and it bounds the uneven case of the strip document
from above (0.774 mA by the share, 0.726 mA simulated). The strip's resistance
of about 23 ohm a stretch leaves the drivers acting as current sources, within
0.5%. For a mix of four adamp_x4, five adamp_x1 and three ao21_x1 beyond a
row's last vatap, the summed RMS currents, 1.063 mA, bound the simulated
1.057 mA from above, and the same case shows that a rule must add currents
and not count drivers. Pads in stacked rows face each other 0.24 um apart,
and pads one site apart are 0.88 um apart. The kit's cells draw no Metal3 or
Metal4. The reviewer also noted that with VA ramping while VP is low, both
inputs of adamp_x4 sit at 0 and it draws 0.317 mA RMS, 1.6 times its normal
figure, so the strip rule holds only while the generator keeps the order of
``doc/power_clock.rst``.

Review of the characterisation definitions
------------------------------------------

The definitions of ``doc/characterisation.rst`` and of ``doc/power_clock.rst``,
section Setup and hold, were given to one design reviewer, who saw only them,
the issue that asked for the characterisation, the architecture and "Design
review of the architecture". The reviewer ran 12 ngspice runs of the
characteriser's own energy cycle on the extracted adamp_x4 and ao21_x1 and
built the search decks of every cell at slow without running them. F4 and F5
were reasoned from the committed Liberty files and, for F5, from OpenSTA's
source, and not run.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 27 20 15

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
     - Exists
   * - F1
     - The 1 ns data row of the setup and hold tables was extrapolated by
       the one-slope model and never checked. For adamp_x4 at typ and 10 ns
       VA it gave 2.97 ns, at which the cycle energy rose 74%, while 6.5 ns
       still cost 8.9%. STA reads this row for inputs fed by split_x1.
     - serious
     - Below the searched 10 ns data transition the model holds the searched
       row. A full search at 1 ns data and 10 ns VA checks the model.
     - The model check at 1 ns data in each corner's report and
       ``tests/test_char_report.py``, and ``tests/test_char.py``, which holds
       that the 1 ns row equals the 10 ns row.
     - Yes.
   * - F2
     - A bracket end moved outward put the data ramp before the start of the
       run or after its end, and the baseline could lie inside the moved
       bracket. No committed search took that path.
     - minor
     - Every run of a search shares one window, which reaches from the
       unsafe end moved once to a baseline beyond the safe end moved once,
       and an offset outside it stops the run.
     - ``tests/test_search.py`` builds the cycle of every search of every
       clocked cell at both moved ends and at the baseline and checks that
       the data ramp lies inside one common window.
     - Yes.
   * - F3
     - Counting a data input by VDD times the charge into it is loose for a
       VA stage fed from VP, whose input is charged adiabatically. At
       adamp_x4's stored setup for 200 ns VA the defined energy rose 9.0%
       while the VA and VDD energy rose 21.1%.
     - minor
     - For inputs of a stage that may be fed from VP, store the stricter of
       the present limit and a 10% rise of the VA and VDD energy alone.
     - A unit test of the energy sum where the two limits differ, and a
       setup_hold row at 200 ns VA on the VA and VDD energy.
     - No. Listed in ``signoff/pending``.
   * - F4
     - The rise and fall energy tables came from the states slowest on each
       edge, which can differ, and each alone carries about plus or minus
       C V^2 / 2 of its own state. ao21_x1's sums at slow and 200 ns VA were
       negative, -0.20 to -0.06 fJ.
     - minor
     - Both energy tables come from one state, the one whose rise plus fall
       is largest.
     - A check that every VA arc's rise plus fall is at least zero in the
       committed files (``tests/test_hand.py``).
     - Partly. Both tables now come from one state. At slow ao21_x1's sum
       is still below zero, down to -0.18 fJ, at 100 and 200 ns VA and the
       small loads, which is a listed miss in ``signoff/pending``.
   * - F5
     - OpenSTA's report_power adds 0.5 C V^2 for every output transition on
       top of the internal energy, which for a VA arc already holds the load's
       charge going out and coming back. For adamp_x4 at 2 pF it would report
       about 3.3 pJ a cycle against 0.38 pJ at 10 ns.
     - serious for power analysis, none for sign-off
     - The tables keep the energy through VA, as the issue asks. Block energy
       is taken from the benches and not from report_power, until a
       Liberty form that OpenSTA counts once is chosen.
     - OpenSTA report_power on one adamp_x4 at 2 pF against the bench's rise
       plus fall within 25%.
     - No. Listed in ``signoff/pending``.

Review of the block change
--------------------------

The bus8 block (``doc/block.rst``), the changes to the cells' pins that it
needed and the power-up section of ``doc/power_clock.rst`` were given to one
design reviewer, who saw only them, the issue that asked for the block and the
architecture. The reviewer ran schematic-level ngspice runs of an own adamp
netlist written from the architecture, which matched the project's power-up
current within 1% and its cycle energy within 4%, and made the hand
calculations named below. The reviewer did not see the project's code or
tests.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 27 20 15

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
     - Exists
   * - G1
     - The power-up limit holds at typ and slow only. The off T-gate's pFET
       leaks into its clamp most at high temperature with fast devices. With
       VA 0.1 V above VDD the reviewer's netlist drew 242 nA at tt 125 C and
       1275 nA at ff 125 C, 9 and 49 times a limit formed by the same rule.
       The limit also counts the leakage with VA at VDD.
     - serious
     - State the limit on the current added over VA at VDD, add the hot
       corners to the power-up bench, and narrow the margin or publish its
       energy as a stated exception. Size the planted fault's step per corner.
     - The powerup rows at tt and ff 125 C.
     - No. Listed in ``signoff/pending``.
   * - G2
     - The output rails carry the charging current through ordinary routing.
       adamp_x4 at 2 pF draws 0.195 mA RMS on Y at fast 1.65 V, within a
       minimum Metal2 wire and one via (0.40 mA) but past a minimum Metal1
       wire (0.16 mA). adamp_x8 at 4 pF would sit at the Metal2 limit. No
       load is stated on the output ports.
     - serious as the library grows, moderate for bus8
     - Put a non-default rule on every net with an otadi output pin, a load
       on the ports, and extend the final-database checks to every segment
       and cut of those nets.
     - A final-database check of the output nets with a case just past the
       limit.
     - Partly. The ports of bus8 carry set_load, and the final-database
       check holds each stated load against its driver's rated load
       (``doc/block.rst``). No non-default rule and no check of the output
       nets' wires and cuts exist, and bus8's adamp_x8 rails carry 0.399 mA
       RMS at fast 1.65 V on 0.16 um Metal1. Listed in ``signoff/pending``.
   * - G3
     - The block's boundary for VA, VP, VDD and VSS was not stated, so a
       parent router could feed VA through a minimum wire.
     - moderate
     - The VA and VP pins are the strap's full 2.34 um on Metal4 and their
       nets are special. The TopMetal1 stripes are the VDD and VSS pins.
     - The strap check of ``otadi/block/final.py`` starts at the pin. No
       abstract of the block is written yet.
     - Partly. No abstract of bus8 is written.
   * - G4
     - Nothing ties clk to the power-clock window or checks that the
       splitters settle inside it. The en splitters drive four ao21_x1 each.
     - moderate
     - Put clk in the generator description, build the SDC from it and time
       the routed block at slow against the Liberty's setup and hold.
     - OpenSTA on the routed bus8 with VP and VA as clocks.
     - No. Listed in ``signoff/pending``.
   * - G5
     - ``doc/block.rst`` lacked the figures of the routed block, the
       picture, the CI time of the block stage and the gate-level simulation.
     - moderate
     - Give them with the run that made each.
     - ``doc/block.rst``, section Results.
     - Yes.
   * - G6
     - The strip check passes easily on bus8 (0.64 mA beyond one end vatap at
       most), so its case past the limit must be built on purpose.
     - minor
     - A row with five adamp_x4 beyond an end vatap passes and one with six
       fails.
     - ``tests/test_final.py`` (0.9875 mA passes, 1.1850 mA fails).
     - Yes.
   * - G7
     - The VP strap crosses the VA band. Once adamp2_x8 with its Metal4 VP
       pin exists, one placed under a strap shorts VA to VP.
     - minor now, moderate with adamp2_x8
     - Placement blockages under the strap columns for cells with Metal4,
       and a final check that no Metal4 of another net lies under a strap.
     - The routed LVS now, and the final check once adamp2_x8 is drawn.
     - Partly. Listed with E4 in ``signoff/pending``.
   * - G8
     - The pin feet and heads sit at the minimum Metal1 spacing of 0.18 um
       from the rails, and the pin-access probe ran on lone cells.
     - minor
     - The heads and feet are 0.26 um wide, so their run along a rail stays
       below the 1.0 um at which the wide-metal spacing of 0.22 um applies.
       The routed block runs them with neighbours, under the power grid and
       through the kit's DRC.
     - signoff's drc and abutment checks of the cells and its routed check
       of bus8.
     - Yes.

Review of the plan for characterisation cost, the study and the drive family
----------------------------------------------------------------------------

The plan's sections Adiabatic amplifier, Splitter, Characterisation, Energy
study and Time budget were revised after the central cells were signed off,
and the three work items drawn from them were read by one reviewer with the
requirements, the plan, the project and signoff's help. The reviewer ran short
ngspice cases on the extracted cells. The findings are those of "Design review
of the architecture", section Review of the plan for characterisation cost,
the study and the drive family. The characterisation work covers H1 and H2,
the study H3 and H4, and the drive family H5.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 27 20 15

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
     - Exists
   * - H1
     - The accuracy rule held each Liberty value within 5% of a finer step,
       but the energy dissipated is the sum of the rise and fall VA arcs,
       40 fJ against 1.48 pJ for each arc of adamp_x4 at typ, 100 ns and
       2 pF. A step of a twelfth of the ramp kept each arc within 1.3% and put
       the sum 41% high, and the step of a two-hundredth put it 9% low.
     - serious
     - Every run that integrates energy sets its step by the rise plus fall
       sum, within 5% of a four times finer step that agrees within 2% with a
       sixteen times finer one, with a test at that point.
     - ``tests/test_char_accuracy.py`` and ``python -m otadi.char.accuracy``
       at adamp_x4, typ, 100 ns, 2 pF and at ao21_x1, slow, 10 ns, 35 fF,
       with cases just past each limit (``doc/characterisation.rst``,
       section Batches and the time step).
     - Yes. At ao21_x1, slow, 100 ns the sum is 0.11 fJ and the three steps
       scatter by 5%, a listed miss in ``signoff/pending``.
   * - H2
     - A quarter of the runs could not be met with the searches' two ends,
       shared baselines and one step each, and each ngspice start costs
       0.35 s of model loading that a count of points misses.
     - serious
     - The target is the 2-core wall time of extraction and
       characterisation of the five central cells, within 12 minutes. Decks
       of one cell, corner and kind share one ngspice process with
       ``alter``, and the report counts process starts beside runs and
       points.
     - ``otadi char`` pinned to 2 cores, with the counts of each report
       (``doc/characterisation.rst``, section Counts and time).
     - Yes. Pinned to 2 cores, ``otadi char`` took 624 s at commit 1b09db7
       against 2437 s at commit 0da268b, and the CI run of commit 46c7a47
       spent 708 s in its characterisation stage.
   * - H3
     - The supply-noise bench as planned, a 64-bit pattern from kit
       flip-flops at a 10 ps step, takes about an hour a run.
     - serious
     - The four bit pairs with the fine step in the VA-low window, the
       pattern built from them, checked once against a direct 8-bit run.
     - The study's supply-noise bench, ``python -m otadi.study.noise``.
     - Yes. The 16 pair runs of adamp_x1 and adamp_x4 at typ and slow take
       about 150 CPU-s. The direct 8-bit run of adamp_x4 at typ, made once
       at a 10 ps step throughout, differs from the pattern built from the
       pairs by at most 0.065% of the peak in the otadi side's VDD current
       and 0.104% in its peak dI/dt (``doc/study.rst``, section Direct
       check).
   * - H4
     - The ideal row counted VA energy only, which goes negative at slow for
       ao21_x1 at long ramps.
     - serious
     - Energy over VA, VDD and the inputs, a window that ends where the
       adiabatic term falls below ten times the held-VA leakage, and a stop
       on a non-positive point.
     - The study's slope fit and its unit test.
     - Yes. The sweep integrates VA, VDD and the inputs and fits their sum,
       and ``tests/test_study_fit.py`` and ``tests/test_sweep.py`` hold the
       leakage edge and the stop on a non-positive point. At slow the
       leakage leaves ao21_x1 less than a decade, a listed miss in
       ``signoff/pending``.
   * - H5
     - The best finger candidate, 0.74/1.40 um, cannot be drawn in the
       template.
     - minor
     - Candidates bounded by the template and the generator, figures only
       for drawable pairs.
     - The finger study ``python -m otadi.study.fingers`` (``doc/cells.rst``,
       section Finger heights).
     - Yes. The kit's DRC bounds the fingers more tightly than the review's
       estimate. A pFET gate must stay 0.30 um inside the row's pSD (pSD.i),
       so the pFET reaches 1.24 um and not 1.32 um. The nFET can grow down
       to 0.96 um, where its gate keeps 0.30 um from the substrate tie's pSD
       (pSD.j), once its gate bar is thinned. Thirteen candidates passed
       signoff's drawn checks, and the tallest pair, 0.96/1.24 um, took the
       least energy per bit of driver and splitter at the first cell widths.
