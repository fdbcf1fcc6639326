Strip current and fast-corner bounce
====================================

Design
------

Every power-clocked cell takes VA from the Metal3 centre track of its row, a
strip 0.50 um wide that runs through the row. A vatap under a power-clock strap
feeds the strip through a Via3 array from a Metal4 landing pad (otadi
architecture, section Row template). The strip and the vias are held to the
DC figures of the process specification, taken as RMS currents: 1 mA for a
piece of strip and 0.4 mA for one Via3. This document gives the VA current of
the extracted cells, the vatap pitch and the vatap's Via3 count that follow
from it, and the bounce of the extracted cells at the fast corners, which the
sign-off corners do not cover (findings S4, C4, R6, R2, D4, E1, E2 and E5 of
the design review).

Every figure below was made by one run of ``make strip`` at commit d6d8026,
after ``make build``,
which runs ``signoff extract signoff/otadi.toml adamp_x1 adamp_x2 adamp_x4
adamp_x8 ao21_x1`` and then ``python -m otadi.study.strip --out build/strip
--cell adamp_x1 --cell adamp_x2 --cell adamp_x4 --cell adamp_x8 --cell
ao21_x1`` on the netlists that signoff extract writes into
``build/extracted/``. The decks are in ``benches/strip/``, and the runs use the
project's ngspice runner with one thread each, two at a time. The runner
prints the tables below and writes them into ``build/strip/strip.json``, with
its faults and a pass flag. It exits non-zero when a run fails, a measured
value is missing or garbled, or a limit below is missed. Pinned to two cores
(``taskset -c 4,5 make strip``) on a machine with other work running, the
target took 81 s and passed.

Strip bench
-----------

Each cell drives its rated load on each output rail, with its inputs held so
that one rail is driven. Every true input high drives Y and every true input
low drives Y_N. Both are run and the larger figure is kept. VA ramps from 0 to
VDD and back with no idle time, for three periods, and the last period is
measured. The corner is fast_1p65 (mos_ff, 1.65 V, -40 C), at which the
architecture sets the strip rule.

.. list-table::
   :header-rows: 1

   * - Cell
     - Load per rail
     - Source of the load
   * - adamp_x1
     - 0.5 pF
     - rated load of the circuit description
   * - adamp_x2
     - 1 pF
     - rated load of the circuit description
   * - adamp_x4
     - 2 pF
     - rated load of the circuit description
   * - adamp_x8
     - 4 pF
     - rated load of the circuit description
   * - ao21_x1
     - 35 fF
     - the whole rail of its bounce deck, rounded up (see below)

The rated load of ao21_x1 is one adamp_x4's A or A_N. Its bounce deck in the
specification benches adds 20 um of Metal2 (1.48 fF) and couples 30% of the
whole rail to the other rail. The runner measures the input of the extracted
adamp_x4 at each corner it uses, as the charge into A over a 10 ns ramp of A
with VA and A_N at 0, which is the state while a leading stage drives it. The
input is 22.90 fF at fast_1p65 and 22.70 fF at fast, so with the wire and the
coupled share the rail comes to at most 34.83 fF. The rated load is that rail
rounded up, 35 fF, and the runner fails if a corner's rail comes to more. The
bounce deck puts 10.45 fF between Y and Y_N, 30% of the rail at fast_1p65.
The same input bench, run alone at typ and slow on the same extraction, gave
21.91 fF and 22.08 fF, so at the sign-off corners the deck's coupled share is
slightly above 30%. With the first T-gates the input was 16.26 fF at
fast_1p65, and ao21_x1 was rated for 26 fF.

The ramps are set by their 20 to 80% transition of 10 ns, the rated minimum.
The full ramp is 1/0.6 = 1.667 times the transition for a linear ramp and
pi / (acos(-0.6) - acos(0.6)) = 2.441 times for a sine. The runner rounds the
full ramp up to a 10 ps step, so the ramps are 16.67 ns and 24.42 ns long. A
24.4 ns sine ramp has a 9.996 ns transition and would be refused. The bench
measures the rising and the falling transition of its own VA node in the last
period and fails if either lies outside 10 to 200 ns.

Every run measured a VA transition of 10.002 ns on the linear ramps and
10.005 ns on the sine ramps.

.. list-table:: VA current, extracted cells, fast_1p65, ramps back to back
   :header-rows: 1

   * - Cell
     - Linear, 16.67 ns, peak
     - Linear RMS
     - Sine, 24.42 ns, peak
     - Sine RMS
   * - adamp_x1
     - 0.0529 mA
     - 0.0501 mA
     - 0.0567 mA
     - 0.0384 mA
   * - adamp_x2
     - 0.1057 mA
     - 0.1000 mA
     - 0.1133 mA
     - 0.0767 mA
   * - adamp_x4
     - 0.2111 mA
     - 0.1998 mA
     - 0.2264 mA
     - 0.1533 mA
   * - adamp_x8
     - 0.4220 mA
     - 0.3988 mA
     - 0.4524 mA
     - 0.3064 mA
   * - ao21_x1
     - 0.0087 mA
     - 0.0085 mA
     - 0.0093 mA
     - 0.0065 mA

At the same transition a linear ramp is shorter than a sine ramp, so it draws
the larger RMS current. The strip rule below takes the linear figure, which
holds for a generator that may make either shape. The ao21_x1 figures are
mostly its own junction and gate charge, since its load is small.

Hand check
----------

A ramp of VA into an ideal capacitor C, with ramps back to back, draws
C dV/dt throughout. For a linear full ramp T the current is C V / T in each
ramp, with a reversed sign on the way down, so its RMS is C V / T. For a sine
ramp the current is (pi/2) (C V / T) sin(pi t / T), whose RMS is
pi / (2 sqrt 2) times C V / T, or 1.111 C V / T. The runner compares the RMS
of every amplifier with these figures for its rated load alone and fails
outside 5%. That catches a factor of 2, the transition taken for the full ramp
(a factor of 1.67 or 2.44) and the formula of the other shape (11%). ao21_x1 is
left out, since its own charge is most of its current.

.. list-table:: RMS against the C V / T form at the rated load, 1.65 V
   :header-rows: 1

   * - Cell
     - Linear, C V / T form
     - Ratio
     - Sine, C V / T form
     - Ratio
   * - adamp_x1
     - 0.0495 mA
     - 1.013
     - 0.0375 mA
     - 1.024
   * - adamp_x2
     - 0.0990 mA
     - 1.011
     - 0.0750 mA
     - 1.022
   * - adamp_x4
     - 0.1980 mA
     - 1.009
     - 0.1501 mA
     - 1.021
   * - adamp_x8
     - 0.3959 mA
     - 1.007
     - 0.3002 mA
     - 1.021

Strip rule and Via3 count
-------------------------

Drivers on one power-clock ramp are in phase, so their RMS currents add as DC
currents do, and the strip, the vataps and the strap carry them as a resistor
network. ``otadi.study.strip.solve`` solves that network for one row. The strip is a
resistive line of the track's sheet resistance and its 0.50 um width, each
driver is a current source at its x, and each vatap is a node of the strap, at
0 V, behind the resistance of its Via3 array plus the strap's feed resistance.
The solve returns the current of every piece of strip between two
neighbouring nodes and of every vatap. A vatap whose neighbours carry more
than it does sits at a higher potential than they do, so it feeds more than
its share of the stretches beside it (finding E1). The share 1 - x / L of a
driver between two vataps, which the previous rule used, is exact only when
every vatap is at one potential, that is with no via or feed resistance, and
the solve gives it in that case.

Placement cannot hold the drivers at chosen positions, because the vataps are
fixed before the cells are placed (finding E2). ``otadi.study.strip.worst_placement``
therefore gives, for each piece, the most current that any placement of at
most rho_max per um of row can put on it. The current at a point of the strip
is the sum of the drivers' currents, each times a coefficient of its position
that is linear along each piece. The worst placement fills every position
whose coefficient has one sign, and the function integrates that exactly.
rho_max is the largest RMS current per um of cell width of the cells that the
bench runs. The drive family draws more current per um the larger the drive,
because the T-gates and the load double from one drive to the next while the
cell's fixed parts do not.

.. list-table:: RMS current per um of cell width, linear ramps
   :header-rows: 1

   * - Cell
     - Width
     - Current per um
   * - adamp_x1
     - 5.76 um
     - 8.70 uA
   * - adamp_x2
     - 7.68 um
     - 13.02 uA
   * - adamp_x4
     - 12.96 um
     - 15.42 uA
   * - adamp_x8
     - 23.04 um
     - 17.31 uA
   * - ao21_x1
     - 24.48 um
     - 0.35 uA

adamp_x8 therefore sets rho_max, 12% above adamp_x4, which set it before
adamp_x8 was drawn.

The rule takes the strip at the lowest sheet resistance that the kit gives for
Metal3, 73 mohm per square in the low-resistance corner of its Magic
extraction rules, and each vatap at 4 ohm, the limit of the specification row
vatap_r_tap, with no feed resistance. A lower strip resistance and a higher
vatap resistance both put more current on the piece beside the stronger
vatap and shorten the pitch, so the rule holds for any strip and any vatap
that the kit and the specification allow. A strap that reaches its vataps through resistance of
its own adds that resistance as the feed of each vatap, and the rule must then
be derived again with it.

.. list-table:: Vatap pitch for at most 1 mA per piece, evenly spaced vataps
   :header-rows: 1

   * - Rule
     - Pitch
     - adamp_x4 between two vataps
     - adamp_x8 between two vataps
     - Worst piece, worst placement
   * - Ideal vataps, 2 x 1 mA / rho_max
     - 115.5 um
     - 8
     - 4
     - 1.198 mA
   * - Network
     - 93.4 um
     - 6
     - 3
     - 1.000 mA

The counts are those that fit in the pitch beside one 2.88 um vatap. At
115.5 um the worst piece lies beside a vatap whose stretch on its other side
is empty. That vatap then also draws on the vatap beyond the empty stretch,
and its loaded side takes 1.198 mA. Shortening the end stretches alone does
not help. With the other stretches at 115.5 um, an end stretch of 92.6 um holds
the piece next to the end vatap to 1 mA, while the pieces beside empty
stretches stay at 1.198 mA. The rule is therefore that evenly spaced vataps
stand at most 93.4 um apart, the first and the last at the ends of the row.
With the first T-gates adamp_x8 set a pitch of 94.6 um, and before adamp_x8
was drawn adamp_x4 set one of 108.5 um.
At 93.4 um the piece next to an end vatap carries at most 0.963 mA, less than
the pieces beside empty stretches, so the end stretches need no shorter pitch
of their own. With the other stretches at 93.4 um an end stretch of up to
98.4 um keeps its end piece within 1 mA. Unevenly spaced vataps are checked
with ``worst_placement`` on their own positions, since a short stretch beside
a long one strengthens the vatap between them. Cells beyond a row's last
vatap all draw through the piece next to it, whose RMS currents must add up
to at most 1 mA (finding D4). Of one cell alone that is 19 adamp_x1,
9 adamp_x2, 5 adamp_x4 (0.999 mA) or 2 adamp_x8 (0.798 mA).

The tests hold the reviewer's cases with the reviewer's values, a strip of
88 mohm per square and vataps of 4 ohm. For the first row below, whose
stretches are loaded alike, the hand figure of the end vatap is
T / 2 + Rv (T / 2) / (r L + 3 Rv), with T the current of one stretch, Rv the
vatap and r L the strip of one stretch, and the solve gives it to 1e-9.

.. list-table:: Rows of the design review, solved
   :header-rows: 1

   * - Row
     - Worst piece
     - Within 1 mA
   * - Three vataps 132 um apart, ten adamp_x4 evenly spread per stretch
     - 1.0996 mA, next to an end vatap
     - no
   * - Three vataps 106 um apart, eight adamp_x4 per stretch
     - 0.8931 mA
     - yes
   * - Ten adamp_x4 packed against one vatap of a 300 um stretch
     - 1.4746 mA
     - no

A second simulation holds the solve. The test writes a row of three vataps
132 um apart with ten adamp_x4 per stretch, the current of four more beyond the
last vatap and 0.5 ohm of feed at each vatap as a netlist of resistors and DC
current sources, and ngspice solves it. Every piece and every vatap current
agrees with the solve within 2e-6, the precision of ngspice's printed values,
and the test fails outside 0.5%.

A vatap feeds the pieces on both of its sides, up to 1 mA each, and its cuts
share that current unequally. The cuts sit in one row on the track at a
0.41 um pitch, and ``otadi.network.cut_currents`` solves them as a ladder. The track
between neighbouring cuts is a Metal3 resistor 0.41 um long and 0.50 um wide,
and each cut is 20 ohm. The pad between neighbouring cuts is a Metal4 resistor
0.41 um long across the pad's 3.54 um height, and each cut's column of pad
takes its current from the strap through the pad's upper and lower halves in
parallel. The values are those of the kit's technology LEF, 20 ohm a Via3 and
0.103 ohm a square of Metal3 and of Metal4. The outer cuts carry the most,
because the track adds resistance in front of the inner ones. Each cut's
current grows with the current from either side, so 1 mA from each side is the
worst case that the piece limit allows. The cut count therefore does not
depend on the cells of the row, and adamp_x8 leaves it at six.

.. list-table:: Worst cut with 1 mA from each side
   :header-rows: 1

   * - Cuts
     - Worst cut
     - Within 0.4 mA
   * - 5
     - 0.4017 mA
     - no
   * - 6
     - 0.3357 mA
     - yes

The reviewer's ladder, with the pad fed at its centre, gave 0.4014 mA for the
outer cuts of five (finding E5). Five cuts hold 0.4 mA a cut only up to
0.996 mA from each side. ``otadi.network.fewest_cuts`` gives the count, and
the vatap's plan takes it, so the vatap has six cuts. A hand figure holds the
ladder. With an ideal pad and three cuts, symmetry gives the outer cuts
(1 + 40 / r) / (1 + 60 / r) mA with r the track between two cuts, 0.0845 ohm,
which is 0.66714 mA, and the ladder gives it to 1e-9.

``make strip`` prints these figures after the VA currents and writes them into
``build/strip/strip.json`` under ``rule``. It reads the cell widths from the
committed LEF, the Metal3 resistance from the kit's Magic extraction rules,
the vatap resistance from the sign-off configuration and the cut values from
the kit's technology LEF. It fails if the vatap's cuts exceed 0.4 mA or the
pitch puts more than 1 mA on a piece.

Shortest period
---------------

The shortest power-clock period is two full ramps plus the block's low window
for VA alone, and four full ramps plus the window with VP. The window covers
the splitters' delay and the setup and hold of the inputs they drive, so it
must be longer than 0. ``otadi.study.strip.shortest_period(transition, waveform,
window, phases)`` gives that period and refuses a transition outside 10 to
200 ns, a window of 0 or less, a phase count other than 1 or 2, an unknown
waveform and a value that is not a finite number. A 10 ns full sine ramp has a
4.1 ns transition and is refused.

.. list-table:: Shortest period at the rated minimum transition, window W
   :header-rows: 1

   * - Ramp
     - VA alone
     - VP and VA
   * - linear, 16.67 ns full
     - 33.3 ns + W
     - 66.7 ns + W
   * - sine, 24.41 ns full
     - 48.8 ns + W
     - 97.6 ns + W

The strip figures are taken with ramps back to back, without the window, so
they bound every period at that transition.

Bounce at the fast corners
--------------------------

The bounce rows of the sign-off run the specification decks of the four
amplifiers at typ and slow, the corners of the locked limits. The fast corner of
finding R2 is run here by the project's own runner rather than by a second
sign-off configuration, which would need a locked limits file of its own. The
runner renders the decks unchanged for ngspice with the ff models at -40 C and
``vdd`` at 1.32 V (fast) and 1.65 V (fast_1p65), on the netlists of signoff
extract, and fails if the undriven rail rises above 10% of VDD or the driven
rail stays below 90%. The decks ramp VA in 10 ns full ramps, a 6 ns
transition, faster than the rated minimum, so their figures bound the rated
case. ao21_x1 runs the deck of its specification rows, ten cycles with an
extracted adamp_x4 as its load, which takes about 70 s a corner. It runs at
fast only by default, and ``--corner`` sets the corners of every cell.

.. list-table:: Undriven rail on a coupled pair, extracted cells, in % of VDD
   :header-rows: 1

   * - Cell
     - fast, 1.32 V
     - fast_1p65
   * - adamp_x1
     - 3.31%
     - 2.47%
   * - adamp_x2
     - 4.13%
     - 3.13%
   * - adamp_x4
     - 4.22%
     - 3.22%
   * - adamp_x8
     - 4.36%
     - 3.37%
   * - ao21_x1
     - 0.25%
     - not run

The driven rail reached 100.00% of VDD in every run. The ao21_x1 row is that
of its bounce deck with the coupled share above. At the sign-off corners the
same deck gave 0.33% at typ and 0.56% at slow in ``signoff sim
signoff/otadi.toml bounce_ao21 cascade -j 1`` (commit d6d8026, after ``make
build``).

Two comparisons hold these figures. With ``--case bounce --corner typ --corner
slow`` for the four amplifiers on the same extraction, the runner gave the
figures of ``signoff sim signoff/otadi.toml bounce_x1 bounce_x2 bounce_x4
bounce_x8 -j 1`` (commit 1c87c29, after ``make build``) to every printed
digit.

.. list-table:: Undriven rail in the sign-off's bounce rows, extracted cells, in % of VDD
   :header-rows: 1

   * - Cell
     - typ
     - slow
   * - adamp_x1
     - 4.8014
     - 8.06851
   * - adamp_x2
     - 5.7892
     - 9.27669
   * - adamp_x4
     - 5.8829
     - 9.34564
   * - adamp_x8
     - 6.0124
     - 9.42685

At fast, the schematic-level bench of ``python -m otadi.study.sizing``, which
ramps VA the same way, gave 42.4 mV for adamp_x1 and 52.0 mV for adamp_x2,
adamp_x4 and adamp_x8 (Sizing of the adamp family, section Clamp width). The
extracted cells give 43.7 mV, 54.5 mV, 55.7 mV and 57.6 mV, 1.03, 1.05, 1.07
and 1.11 times those. The layout adds more to the larger cells.

What was not run
----------------

The strip bench runs at fast_1p65 only. The other corners have a lower swing,
and the RMS current follows C V / T, so they draw less, but they were not run.
In the strip bench each cell is driven from an ideal VA source, and the
strip's resistance enters only the network of the strip rule, which treats the
drivers as current sources and leaves out the capacitance of the strip and of
the vatap. The network is solved with RMS currents, which add only for drivers
in phase on one ramp. Only adamp_x1, adamp_x2, adamp_x4, adamp_x8 and ao21_x1
are covered, since the other power-clocked cells are not drawn. No routed database exists, so no
check solves the vataps of a placed row, no strap feed resistance is known,
and the cells' own VA vias below the strip are not sized from these figures.
The ladder of the Via3 array is a one-dimensional model of the pad and the
track and was compared with a hand figure only for an ideal pad. The bounce benches have no mismatch and use ideal sources for
the inputs.
