Power-clock requirements
========================

otadi cells take the energy for their outputs from two power-clocks, VP and VA,
which ramp between VSS and VDD. This document states what a block that uses the
library must do with them. The rules follow the otadi architecture (sections
Power-clock phases, Row template and Characterisation) and the cases of issue 4.
They were revised for the five findings C1 to C5 of the review of this change
(``doc/design_review.rst``, section Review of the power-clock change). The
architecture's sections Power-clock phases, Row template, Characterisation and
Time budget now carry the same rules. Each rule says whether a test holds it
now.

Most figures below come from schematic-level ngspice runs of adamp_x4 and
adamp_x8 on the kit's PSP models, made by ``python -m otadi.study.review`` with
``PDK_ROOT`` pointing at the kit. The decks are in ``benches/review/``. The
figure for a VP gate driving adamp2_x8 comes from the reviewer's run named
there. The strip currents at the rated transition and the cascade of ao21_x1
into adamp_x4 were run on the netlists of ``signoff extract``, and each names
its run.

Phases
------

VP is the leading phase and VA the following one. In each cycle VP rises to
VDD, VA starts to rise only once VP has finished its rise, VA returns to 0, and
VP starts to fall only once VA is back at 0. Both run with the same period. The
data inputs of a stage are static for the whole time its own power-clock is
above VSS. This is the retractile cascade of Athas et al., "Low-Power Digital
Systems Based on Adiabatic-Switching Principles", section IV, two stages deep.
Its condition, that the inputs of a gate are held stable while the gate is
energized, applies also where the inputs pass through static logic.

Every net of the block therefore has a phase, ordered static, VP, VA. A
block input port, a tie and a flip-flop output start a static net. A
power-clocked output takes the phase of the net on the power-clock pin of its
stage, not of the band the cell sits in. A static cell's output takes the
latest phase among its inputs. The rule is then stated per input pin and per
stage.

.. list-table::
   :header-rows: 1
   :widths: 40 15 45

   * - Input
     - Its stage runs on
     - May be driven by a net of phase
   * - A, A_N of a logic gate (and2_x1, ao21_x1) or an adamp whose
       power-clock pin is on VP
     - VP
     - static
   * - A, A_N of adamp2_x8, which feed its pre-stage
     - VP
     - static
   * - A, A_N of a logic gate or an adamp whose power-clock pin is on VA
     - VA
     - static or VP

Three more rules complete the check. The VP pin of adamp2_x8 must be on the VP
net and its VA pin on the VA net, because with the two swapped its output stage
leads its pre-stage and the cell sits in the state of finding R5 in every
cycle. The two rails of each dual-rail input, such as A and A_N, must come
from the two outputs of one splitter, tie or power-clocked cell. Inside the
block a static cell must not take a power-clocked net, because its input then
ramps with the power-clock and the cell draws current from VDD through the
whole ramp (finding C1).

A power-clocked output therefore drives only a later phase or a block port.
The outputs of a VA stage go to the ports, because no later phase exists. Two
VP gates in series, such as and2_x1 feeding ao21_x1, are not allowed, and
neither is a VP gate driving A or A_N of adamp2_x8. For two logic gates on one
power-clock this is finding R1, where the driven rail was left at 0.45 to 0.6 V
and the cycle cost 13 times the energy with 2 pF on the second stage. For a VP
gate driving adamp2_x8 the reviewer's run (``python h2_case2.py``) found the
pre-stage's undriven rail at 0.37 V and 5% more energy per cycle than with
static inputs, at typ, 4 pF per rail and 100 ns full ramps. That run used the
reviewer's own netlists, written from the architecture, with clamp widths that
the reviewer assumed. The rule is kept for both cascades, since the mechanism
is the same.

The cascade that the block uses, ao21_x1 on VP driving adamp_x4 on VA, is held
on extracted cells by the specification rows ``cascade_driven``,
``cascade_undriven`` and ``cascade_energy_ratio`` of ``signoff run
signoff/otadi.toml``, at typ and slow, with 2 pF per output rail and 30%
coupling. In that run the undriven rail stayed at 3.8% of VDD at typ and 6.4%
at slow, and the VA energy per cycle was 1.0004 and 1.0028 times that with
ideal static inputs. With the ao21_x1 moved onto VA, the case of finding R1,
the same bench at schematic level gave 42.7% and 47.0% on the undriven rail
and 4.2 and 3.1 times the energy.

Every data pin of a cell description names the power-clock pin of the stage
it feeds or is driven by, or is static, and vatap's VA pin is a power-clock pin
with no stage (``otadi/circuit.py``, held by ``tests/test_cells.py``).

**Test now:** the cascade rows above, the per-pin phases of the cell
descriptions, and the phase check of ``otadi block`` (``otadi/block/phase.py``).
Before placement it gives every net its phase, applies every rule of this
section to each net and input pin, and refuses a netlist that breaks one with
a line naming the net, the pin and the rule. ``tests/test_phase.py`` holds a
small netlist for each rule that must be refused and bus8, which passes.

Power-up and power-down
-----------------------

The power-clocks run only while VDD is valid.

1. VP and VA are held at 0 while VDD rises.
2. Once VDD is valid, the static logic settles, so that every dual-rail input
   from a splitter or a tie is complementary.
3. VP starts. VA stays at 0 until VP is running (finding R5).
4. To stop, VA is held at 0 first and then VP, both before VDD starts to fall.

The low level of VP and VA stays within 0.1 V below VSS, and their high level
within 0.1 V above VDD. VA's high level also stays within 0.1 V above the high
level of every rail that gates its T-gates. For a VA stage fed from a VP stage
that rail is VP, so VP's high level must not fall more than 0.1 V below VA's
(finding C5). The levels are taken at the cell, so the block's IR drop on VDD
counts against the same margin.

VP's high level has no lower bound of its own, only the one that VA sets. With
VA at its highest allowed level, VDD + 0.1 V, the lowest allowed VP is
therefore VDD itself. The off pFET of a VA stage fed from VP then has its gate
at VDD, as in a stage fed from static logic, and the case of finding C5, VP at
VDD - 0.1 V with VA at VDD + 0.1 V, breaks the rule.

The pFET sources of every T-gate are on the power-clock and their NWell is on
VDD. A power-clock that rises while VDD is at 0 forward-biases these junctions
and powers the VDD rail, and with it the NWell shared with the kit's cells in
the row, through them (case S3 in the design review). The margin above the
rails comes from a DC sweep of VA past both rails with Y driven. The first
current to grow is that of the off T-gate's pFET conducting into its clamp. Its
gate sits at the high level of the data input, which is VDD in this bench and
VP's high level in a stage fed from VP. The current from the pFET junctions
into the well stays small up to 0.3 V above VDD.

.. list-table:: adamp_x4 schematic, VA current past the rails (``python -m otadi.study.review --case powerup``)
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

The specification bench ``powerup`` holds the margin on the extracted
adamp_x4 at DC, with VA at VDD + 0.1 V and Y driven. In one case A and A_N come
from static drivers. In the other they come from an extracted ao21_x1 on VP at
VP's lowest allowed level with B high, and its Y stood at VP's level to within
0.01%. The limit keeps the energy that the margin costs small. For each 100 ns
that VA stands at its high level, the VA current may add at most a tenth of
adamp_x4's VA energy per cycle at 2 pF and 100 ns transition in the Liberty
views, the rise plus the fall of its VA arcs, 26.26 fJ at typ and 38.15 fJ at
slow. This gives 20 nA at typ, with VA at 1.30 V, and 32 nA at slow, with VA
at 1.18 V. The planted fault ``tests/faults/powerup_va_over.patch`` raises VA
by one step of 0.05 V, and each row must then fail.

.. list-table:: adamp_x4 extracted, VA current with Y driven (``signoff run signoff/otadi.toml`` at commit d556775)
   :header-rows: 1

   * - Corner
     - VA at VDD + 0.1 V, gate at VDD
     - VA at VDD + 0.1 V, gate from ao21_x1 on VP
     - Limit
     - VA at VDD + 0.15 V (fault)
   * - typ
     - 9.44 nA
     - 9.44 nA
     - 20 nA
     - 43.8 nA
   * - slow
     - 41.0 nA
     - 41.0 nA
     - 32 nA
     - not counted, the row fails without the fault

At slow the rows miss. The finger study's taller T-gates lowered the VA
energy per cycle, which sets the limit, and their larger pFET junctions draw
more current from VA above VDD. Both rows and their faults stand in
``signoff/pending``. On the first drawing of adamp_x4 a second run of the
schematic bench agreed with the extracted cell to within 0.5% at both corners,
and that comparison was not repeated. The budget is taken at the 100 ns transition of finding
C5. At the longest rated transition, 200 ns, a cycle loses less energy. On the
first drawing the margin's current at slow then cost 14% of it for each 100 ns
that VA is high, and that figure was not taken again.

A block states its power-clock generator as a description of ideal sources,
for bus8 ``flow/bus8/sources.toml``. It gives VDD's level and ramps, the ramp
shape, 20 to 80% transition, period and low window that VP and VA share, and
for each power-clock its low and high level, the start of its first rise, its
time at the high level and its number of cycles. ``otadi.block.sources`` checks
the description against every rule of this section and refuses it with one
line for each rule that it breaks. VDD counts as valid at the end of its ramp,
and VP may start one low window later, once the static logic has settled. The
check also holds the transition within the rated 10 to 200 ns, the period at
least four full ramps and the window (``otadi.study.strip.shortest_period``), and VP
at its low level for the whole window of each period. The same module writes
the ngspice PWL sources, so that a bench of the block plays the generator that
was checked. ``otadi block`` reads the description beside the design
configuration and runs the check before placement.

bus8's generator ramps linearly with a 12 ns transition, a full ramp of 20 ns,
in a period of 160 ns with a 20 ns window, for two cycles. VA starts as VP's
rise ends and is back at 0 as VP starts to fall, the schedule of the gate-level
bench of bus8, so the order holds with no slack.

**Test now:** ``tests/test_sources.py`` holds the check with a description
just past each rule and one at it, and with missing and garbled files. The
``powerup`` rows of ``signoff run signoff/otadi.toml`` hold the extracted
adamp_x4 at typ and slow, each caught by the planted fault, and
``tests/test_powerup.py`` runs the deck on behavioural stand-ins. The
schematic bench above stays. No transient bench runs the whole power-up
sequence on extracted cells, and the block's IR drop on VDD is not yet counted
against the margin.

Ramps, minimum period and strip current
---------------------------------------

A ramp is stated by its 20 to 80% transition, the measure that the kit's
thresholds and the Liberty tables use. The full ramp from VSS to VDD is 1.67
times the transition for a linear ramp and 2.44 times for a sine-shaped one.
With the shape known, the start and the end of a ramp lie half a full ramp
before and after its 50% crossing, which lets the phase order be checked from
timing. The rated VA transition is 10 ns to 200 ns.

The minimum power-clock period of a block with VA only is two full VA ramps
plus a VA-low window. With VP it is four full ramps plus a VP-low window. The
block states its window, which must cover the splitter's delay and the setup
and hold of the inputs that the splitters drive, so that data change only while
their power-clock is at VSS (finding C4).

The RMS currents that size the power-clock strips and vias are taken with ramps
back to back at the shortest full ramp the block's generator may produce, at the
fast 1.65 V corner (ff, -40 C). The rating thus assumes no idle time, which
bounds every longer period at the same ramp.

At the rated minimum transition of 10 ns, ``make strip`` runs the extracted
cells with ramps back to back at fast 1.65 V and fails if its own VA source's
transition lies outside 10 to 200 ns. Linear ramps, 16.67 ns full, draw the
larger RMS current of the two shapes. The document "Strip current and
fast-corner bounce" gives both shapes and the hand check.

.. list-table:: VA current per cell, extracted, 16.67 ns full linear ramps back to back, fast 1.65 V (``make strip``, commit d6d8026)
   :header-rows: 1

   * - Cell
     - Load per rail
     - Peak
     - RMS
   * - adamp_x1
     - 0.5 pF
     - 0.053 mA
     - 0.050 mA
   * - adamp_x4
     - 2 pF
     - 0.211 mA
     - 0.200 mA
   * - ao21_x1
     - 35 fF
     - 0.009 mA
     - 0.009 mA

The piece next to a vatap at a row's end carries the whole end of the row
(finding D4), so with 1 mA per piece it feeds at most five adamp_x4 or two
adamp_x8 at that ramp. Between vataps the strip, the Via3 arrays and the strap form a resistor
network, and a vatap with a lighter stretch beside it feeds more than its
share of the other (finding E1). Since the vataps are placed before the cells,
the rule holds for any placement of the band's cells (finding E2). Evenly
spaced vataps then stand at most 93.4 um apart, a pitch that adamp_x8 sets. A vatap takes six Via3,
because the cuts of a row do not share the current equally and five would put
0.40 mA on the outer ones with 1 mA from each side (finding E5). The strip
document gives the network, the worst placement and the ladder of cuts.

.. list-table:: VA current per cell, schematic, 10 ns full sine-shaped ramps back to back, fast 1.65 V (``python -m otadi.study.review --case strip``)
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

The strip rule holds only while the generator keeps the order of the section
Power-up and power-down. With VA ramping while VP is low, both inputs of a VA
stage such as adamp_x4 sit at 0, both of its T-gates conduct, and a schematic
run of the strip's reviewer drew 0.317 mA RMS, 1.6 times the figure above
(``doc/design_review.rst``, section Review of the strip rule and the vatap
pad). The Metal4 straps that feed the vataps are the block's. Each strap
segment carries the vataps beyond its feed point at 2 mA per um, so a 2.0 um
strap fed from one end serves two band rows, and the block states where each
strap is fed (finding E3).

The ramps of this second table have a 4.1 ns transition, below the rated
range, so they size the strips and vias about 2.4 times too large (finding C4).
It stands only as an upper bound. adamp_x8 is neither described nor drawn yet.
Its row was simulated as two adamp_x4 subcircuits in parallel.

**Test now:** ``make strip`` in CI, with its transition check, its comparison
of the adamp_x4 RMS with C V / T, and the unit test of the period rule in
``tests/test_strip.py``. It covers adamp_x1, adamp_x4 and ao21_x1 at fast
1.65 V only. The final-database checks of ``otadi block``
(``otadi/block/final.py``, ``doc/block.rst``) sum the placed drivers on each
piece of strip, each vatap's Via3 array and each strap segment of the routed
bus8 from these figures. The other corners and the cells not drawn yet are not
covered.

Setup and hold
--------------

Setup and hold of each data input are energy limits taken against the
power-clock pin of the stage that the input feeds, stated per pin like the
phase table. For adamp2_x8 that is its VP pin, so its Liberty view names VP as
the related pin of its constraint arcs (finding C2). The order of VP and VA is
held by the phase rule and the generator, not by a timing arc. The setup is the
data arrival at which the cycle energy, summed over VP, VA, VDD and the data
inputs, has risen by 10%, and the hold likewise on the falling ramp. They are
stored relative to the related pin's 50% crossings, the rising one for setup
and the falling one for hold, because that is where static timing analysis
applies them. A setup measured back from the start of VA's ramp would let VA
start a few nanoseconds after a 100 ns full VP ramp and still pass (case S1 in
the design review).

The tables have the data transition as a second index beside the related pin's
transition, so that data from a VP stage are judged by their own ramp. Each
pair is searched with a 10 ns data transition at the five related-pin
transitions v of the delay grid, which gives the setup s(v), and once more with
a 200 ns data transition at the shortest v, which gives the pair's slope k.
The table at data transition d is then filled from
``setup(d, v) = s(v) + k (d - 10 ns)``, and hold the same way with its own
slope. On the reviewer's adamp_x4 netlist the model lay on or above every
searched setup, so there it errs on the pessimistic side (finding C3). The
searches drive the data as a complementary swap, which gave the larger setup of
the two data patterns wherever the reviewer searched.

For the ten dual-rail input pairs of the library, with setup and hold for both
data values, characterisation makes 240 constraint searches per corner of about
eight runs each, 200 in related-pin transition and 40 for the slopes. The
budget of the characterisation stage must state these counts and the time step
and tolerance of the searches, because at long transitions the energy searches
need a tighter step than the delay arcs. The architecture's section Time budget
does not state them yet.

**Test now:** ``otadi char`` searches every pair of adamp_x1, adamp_x4 and
ao21_x1 this way at typ and slow and writes the tables into the Liberty views
(``doc/characterisation.rst``). The setup_hold bench of ``signoff run`` runs
adamp_x4's stored setup and hold again with a finer step at typ and slow.
Full searches of the first pair of every cell at 100 ns data with 10 ns and
100 ns VA check the one-slope model, and ``tests/test_char_report.py`` fails
where the model lies below a search. The data inputs count in the cycle energy
by what their static drivers draw, VDD times the charge into each rising
input, because ideal sources take back the charge of the falling rail.

Summary
-------

.. list-table::
   :header-rows: 1

   * - Rule
     - Test now
   * - A phase per net, inputs per stage and phase, power-clock pins of
       adamp2_x8, dual-rail pairs from one cell, no static cell on a
       power-clocked net
     - the cascade rows on extracted ao21_x1 and adamp_x4, the per-pin
       phases of the cell descriptions, and the phase check of
       ``otadi block`` with its unit tests
   * - Power-up and power-down order, 0.1 V margin at the cell against VDD and
       against every rail that gates the T-gates
     - the check of the generator description and its unit tests, the
       ``powerup`` rows on the extracted adamp_x4 at typ and slow with the
       gate at VDD and from ao21_x1 on VP, and the schematic bench
   * - Ramps stated by transition, minimum period with a stated low window,
       RMS taken back to back at the shortest full ramp
     - ``make strip`` on the extracted adamp_x1, adamp_x4 and ao21_x1 at
       fast 1.65 V, and the unit test of the period rule
   * - Setup and hold against the fed stage's power-clock pin at its 50%
       crossings, energy over every pin, data-transition index from a
       one-slope model, constraint counts in the budget
     - ``otadi char`` and its report, the setup_hold bench at typ and slow,
       and the model check of ``tests/test_char_report.py``
