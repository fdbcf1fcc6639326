Power-clock requirements
========================

otadi cells take the energy for their outputs from two power-clocks, VP and VA,
which ramp between VSS and VDD. This document states what a block that uses the
library must do with them. The rules follow the otadi architecture (sections
Power-clock phases, Row template and Characterisation) and the cases of issue 4.
Each rule says whether a test holds it now.

The figures below come from schematic-level ngspice runs of adamp_x4 and
adamp_x8 on the kit's PSP models, made by ``python -m otadi.review`` with
``PDK_ROOT`` pointing at the kit. The decks are in ``benches/review/``. No
extracted netlist has been simulated for this document.

Phases
------

VP is the leading phase and VA the following one. In each cycle VP rises to
VDD, VA starts to rise only once VP has finished its rise, VA returns to 0, and
VP starts to fall only once VA is back at 0. Both run with the same period. The
data inputs of a stage are static for the whole time its own power-clock is
above VSS. This is the retractile cascade of Athas et al., "Low-Power Digital
Systems Based on Adiabatic-Switching Principles", section IV, two stages deep.

A cell's stage is on the phase of the net its power-clock pin is connected to,
not on the band it sits in. The rule is stated per input pin and per stage.

.. list-table::
   :header-rows: 1
   :widths: 40 15 45

   * - Input
     - Its stage runs on
     - May be driven by
   * - A, A_N of a logic gate (and2_x1, ao21_x1) or an adamp whose
       power-clock pin is on VP
     - VP
     - static logic only (split_x1, tie, sg13g2 cells)
   * - A, A_N of adamp2_x8, which feed its pre-stage
     - VP
     - static logic only
   * - A, A_N of a logic gate or an adamp whose power-clock pin is on VA
     - VA
     - static logic, or an output of a stage on VP

The outputs of a VA stage go to the bus and to static receivers, never to a
power-clocked input, because no later phase exists. Two VP gates in series,
such as and2_x1 feeding ao21_x1, are therefore not allowed, and neither is a VP
gate driving A or A_N of adamp2_x8. Such a cascade leaves the driven rail at
0.45 to 0.6 V and costs 13 times the energy (finding R1 of the design review).

**Test now:** none. ``otadi block`` is to check this rule on each input pin
before placement and refuse a netlist that breaks it. The check, its unit tests
and the per-pin phase it needs in the cell descriptions are not built.

Power-up and power-down
-----------------------

The power-clocks run only while VDD is valid.

1. VP and VA are held at 0 while VDD rises.
2. Once VDD is valid, the static logic settles, so that every dual-rail input
   from a splitter or a tie is complementary.
3. VP starts. VA stays at 0 until VP is running (finding R5).
4. To stop, VA is held at 0 first and then VP, both before VDD starts to fall.

At all times the high level of VP and VA stays within 0.1 V above VDD and the
low level within 0.1 V below VSS.

The pFET sources of every T-gate are on the power-clock and their NWell is on
VDD. A power-clock that rises while VDD is at 0 forward-biases these junctions
and powers the VDD rail, and with it the NWell shared with the kit's cells in
the row, through them (case S3 in the design review). The margin above VDD
comes from a DC sweep of VA past both rails with Y driven. The first current to
grow beyond VDD is the off T-gate's pFET, whose gate sits at VDD, conducting
into its clamp. The current from the pFET junctions into the well stays small
up to 0.3 V above VDD.

.. list-table:: adamp_x4, VA current past the rails (``python -m otadi.review --case powerup``)
   :header-rows: 1

   * - Corner
     - VA at VDD
     - VA at VDD + 0.1 V
     - VA at VSS - 0.1 V
     - VDD pin at VDD + 0.3 V
   * - typ
     - 0.55 nA
     - 7.7 nA
     - 0.80 nA
     - 0.015 nA
   * - slow
     - 3.05 nA
     - 32 nA
     - 5.9 nA
     - 17 nA

**Test now:** the schematic-level power-up bench above. Nothing checks a
block's generator against the order or the margin, and the bench has not been
run on extracted cells.

Minimum period and strip current
--------------------------------

The rated VA ramp is 10 ns to 200 ns. The minimum power-clock period is two
rated minimum ramps back to back, 20 ns, and the RMS currents that size the
power-clock strips and vias are taken at that period, at the fast 1.65 V corner
(ff, -40 C). A block with VP runs at 40 ns or more, but a VA driven only from
splitters may run back to back, so the rating does not assume idle time.

.. list-table:: VA current per cell at the minimum period, 10 ns sine-shaped ramps, fast 1.65 V (``python -m otadi.review --case strip``)
   :header-rows: 1

   * - Cell
     - Load per rail
     - Peak
     - RMS
   * - adamp_x4
     - 2 pF
     - 0.566 mA
     - 0.372 mA
   * - adamp_x8 (two adamp_x4)
     - 4 pF
     - 1.132 mA
     - 0.745 mA

The RMS currents of the drivers fed through one segment of the 0.50 um Metal3
strip add up to at most 1 mA (2 mA per um), for example two adamp_x4 or one
adamp_x8. A Via3 array carries at most 0.4 mA RMS per via, so its via count is
the summed RMS over 0.4 mA, rounded up. adamp_x8 is neither described nor
drawn yet. Its row was simulated as two adamp_x4 subcircuits in parallel, both
written from the circuit description of adamp_x4, which gives 8 um and 16 um
T-gates and four 0.5 um clamp fingers per output.

**Test now:** the schematic-level runs above, with their mean and RMS currents
compared with C V / T for a sine-shaped ramp. The bench over every cell and
corner on extracted netlists, the vatap spacing and via counts derived from it,
and the check on the routed database that sums the drivers on each segment are
not built.

Setup and hold
--------------

Setup and hold of A and A_N against VA remain energy limits. The setup is the
data arrival at which the cycle energy has risen by 10%, and the hold likewise
on the falling ramp. They will be stored relative to VA's 50% crossings, the
rising one for setup and the falling one for hold, because that is where static
timing analysis applies them. The tables will have the data transition as a
second index beside the VA transition, so that data from a VP stage ramping for
10 ns to 200 ns is judged by its own ramp. A setup measured back from the start
of VA's ramp would let VA start a few nanoseconds after a 100 ns VP ramp and
still pass (case S1 in the design review).

**Test now:** none. Characterisation, the Liberty views and the specification
bench for setup and hold are not built.

Summary
-------

.. list-table::
   :header-rows: 1

   * - Rule
     - Test now
   * - Inputs per stage and phase
     - none
   * - Power-up and power-down order, 0.1 V margin
     - schematic-level bench of adamp_x4
   * - Minimum period 20 ns, RMS taken back to back
     - schematic-level runs of adamp_x4 and adamp_x8
   * - Setup and hold at VA's 50% crossings, data transition indexed
     - none
