Design review
=============

The plan in the otadi architecture was reviewed before any design work. The
ten findings R1 to R10 come from "Design review of the architecture", where
each was worked through as a concrete case, and the plan was fixed for
each. The four cases S1 to S4 come from a second review of the plan
(issue 4), which was done by reading only. This document carries each
finding forward with the test or run that covers it and says plainly whether
that test exists.

Three things exist so far. The sizing benches for T-gate resistance and clamp
bounce run at schematic level (``python -m otadi.sizing``, reported in
``doc/sizing.rst``). The layouts of adamp_x1 and adamp_x4 go through
``signoff run signoff/otadi.toml`` with its drc, abutment, lvs, pex, lef,
original, logic and spec checks. A planted fault, one clamp of adamp_x1
without its contact, makes lvs and logic fail. For the second review
``python -m otadi.review`` (decks in ``benches/review/``) runs cases S3 and S4
at schematic level. Everything else named below is not built yet.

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
       or the leading phase, stated per stage since S2, and ``otadi block``
       refuses a netlist that breaks the rule.
     - A bench on extracted ao21_x1 driving adamp_x4 with the block's clocks
       at typ and slow, and unit tests of the phase-rule check.
     - No. ao21_x1, the block and the phase-rule check are not built.
   * - R2
     - With 30% of a 2 pF load coupled between Y and Y_N, a minimum clamp lets
       the undriven rail of adamp_x4 rise 0.2 V at T = 10 ns.
     - serious
     - Clamps sized with the drive for 30% coupling at the rated minimum ramp,
       about 1 um for adamp_x4.
     - A specification bench with the coupled-pair load at slow and fast,
       undriven rail at most 10% of VDD, and a sweep that takes a coupled load.
     - Partly. The schematic bounce bench of ``python -m otadi.sizing`` picks
       the clamp widths at slow and fast, and lvs compares the drawn clamps
       with the schematic. The specification rows ``bounce_x1_undriven`` and
       ``bounce_x4_undriven`` of ``signoff run`` hold the bench on the
       extracted cells at typ and slow, the corners of the locked
       specification. The fast corner on extracted cells and the sweep with a
       coupled load are not built.
   * - R3
     - Setup and hold against VA are energy limits, so signoff's "disturbed 30%
       short" cannot be shown and the VA arc energy, which enters through an
       input pin, fails the energy comparison.
     - serious
     - Setup and hold defined by a 10% rise in cycle energy, referred to VA's
       50% crossings with data transition as a second index since S1. The
       differences go under ``[models] differs`` and an own bench holds each
       figure.
     - ``signoff run --only arcs`` on adamp_x1, then the own bench with one
       case just inside and one just past each limit.
     - No. Characterisation and the Liberty views are not built.
   * - R4
     - With DONT_BUFFER_PORTS at its default, OpenROAD puts a kit buffer on
       each driven output net and brings the VDD spikes back.
     - serious
     - DONT_BUFFER_PORTS = 1, every net with an otadi pin dont_touch before
       resizing, every otadi cell don't-use.
     - A check on the final database that every output port is driven by an
       otadi output pin and that no otadi net reaches an instance that bus8.v
       does not name.
     - No. The block flow and the check are not built.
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
     - Rated ramp 10 ns to 200 ns. RMS current held to 1 mA per strip segment
       and 0.4 mA per Via3 at the fast 1.65 V corner, taken at the minimum
       period with ramps back to back since S4.
     - A bench printing peak and RMS VA current of every cell at every corner,
       compared once with a hand calculation, and a check on the routed
       database that sums the drivers on each segment.
     - No. ``python -m otadi.review --case strip`` gives schematic figures for
       adamp_x4 and adamp_x8 at one corner (S4). The full bench and the
       routed check are not built.
   * - R7
     - Characterisation with 7 by 7 grids and two-dimensional constraints takes
       290 CPU-minutes against a CI limit of 60 minutes.
     - serious
     - A time budget per stage, 5 by 5 delay grids, analytic brackets for the
       constraint searches. The data-transition index of S1 has to fit the
       same budget.
     - ``.ci/run`` prints each stage's wall time, and one run pinned to 2 cores
       is recorded.
     - No. CI and characterisation are not built.
   * - R8
     - A slope fitted over 0.5 to 200 ns straddles R*C and measures where the
       window sits rather than the mechanism.
     - serious
     - Fits only where T is at least 10 R*C at that corner, T^-1/2 on the
       envelope at 0.5 pF, T^-3/4 from a schematic family of stage sizes.
     - A unit test of the fit on synthetic data of known R*C, which must refuse
       a window below 10 R*C.
     - No. The energy study is not built.
   * - R9
     - VP strips at two off-centre Metal3 positions took two of eight Metal3
       tracks, and nothing fed VP, so routed LVS would fail.
     - serious
     - VP is a Metal4 pin on adamp2_x8, fed by a Metal4 strap to the nearest VP
       strip.
     - Routed LVS, and a check on the final database that the VP pin reaches
       the VP port.
     - No. The cell LVS of adamp_x1 and adamp_x4 does not involve VP, and the
       block is not built.
   * - R10
     - The comparison buffers ran at 1.67 times the kit's max_capacitance.
     - minor
     - The comparison buffer is the smallest kit buffer whose max_capacitance
       covers the load.
     - A unit test that reads the kit Liberty, in which 1.21 pF must select
       buf_8.
     - No. The comparison is not built.

Cases of the second review
--------------------------

The runs below are schematic-level ngspice runs of adamp_x4 on the kit's PSP
models, with adamp_x8 built as two adamp_x4 in parallel for the strip pair, made by ``python -m otadi.review`` with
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
     - No.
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
     - No.
   * - S3
     - The start-up rule lets the power-clocks run before VDD is up, which
       forward-biases the T-gate pFET junctions into the NWell on VDD.
     - ``python -m otadi.review --case powerup`` ramps VA of adamp_x4 to 1.20 V
       at typ with A and A_N at 0. With VDD floating on 10 pF and 1 kohm, VDD
       reaches 0.326 V and VA feeds 0.326 mA per cell into it, 1.46 mA at peak
       while the rail charges. With VDD held at 0 the current is 271 mA, a
       figure set only by the model's linearised junction, since the schematic
       has no well resistance. The case holds.
     - VP and VA held at 0 until VDD is valid and static data has settled,
       stopped before VDD falls, and kept within 0.1 V of the rails.
     - Schematic bench only.
   * - S4
     - The strip's RMS limit has no stated period, so idle time in the bench
       can hide an overload when ramps run back to back.
     - ``python -m otadi.review --case strip`` at fast 1.65 V with 10 ns sine
       ramps. Two adamp_x8 (each two adamp_x4 in parallel) at 4 pF draw 0.894 mA RMS with VA ramping 36% of the
       period and 1.489 mA back to back, so the pair passes the 1 mA limit only
       with idle time. The case's arithmetic holds, and one sine ramp at typ
       has 0.274 mA RMS, so the architecture's 0.16 mA means VA ramped for 34%
       of the period. The mean current during a ramp of adamp_x4 is 0.334 mA
       against 0.330 mA from C V / T.
     - A minimum power-clock period of two rated minimum ramps, with RMS
       currents taken at that period.
     - Schematic runs only.

The case in S4 assumes the architecture's 0.38 mA is the peak of a sine ramp.
At typ the same runs give 0.542 mA for a sine ramp and 0.413 mA for a linear
one, because the T-gate's resistance peaks mid-rail and the lag it builds is
released late in the ramp. The 0.38 mA equals the ideal sine peak of pi/2 times
C V / T. The conclusion does not depend on the shape, since the RMS current
during any ramp is at least its mean C V / T, 0.24 mA at typ.
