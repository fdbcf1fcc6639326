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
the extracted cells, the number of drivers a piece of strip may feed and the
vatap's Via3 count that follow from it, and the bounce of the extracted cells
at the fast corners, which the sign-off corners do not cover (findings S4, C4,
R6, R2 and D4 of the design review).

Every figure below was made by one run of ``make strip``, which runs
``signoff extract signoff/otadi.toml adamp_x1 adamp_x4 ao21_x1`` and then
``python -m otadi.strip --out build/strip --cell adamp_x1 --cell adamp_x4
--cell ao21_x1`` on the netlists that signoff extract writes into
``build/extracted/``. The decks are in ``benches/strip/``, and the runs use the
project's ngspice runner with one thread each, two at a time. The runner
prints the tables below and writes them into ``build/strip/strip.json``, with
its faults and a pass flag. It exits non-zero when a run fails, a measured
value is missing or garbled, or a limit below is missed. Pinned to two cores
(``taskset -c 0,1``) on a machine with other work running, the target took
79 s.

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
   * - adamp_x4
     - 2 pF
     - rated load of the circuit description
   * - ao21_x1
     - 26 fF
     - the whole rail of its bounce deck, rounded up (see below)

The rated load of ao21_x1 is one adamp_x4's A or A_N. Its bounce deck in the
specification benches adds 20 um of Metal2 (1.48 fF) and couples 30% of the
whole rail to the other rail, which makes 25.4 fF at typ. The runner measures
the input of the extracted adamp_x4 at each corner it uses, as the charge into
A over a 10 ns ramp of A with VA and A_N at 0, which is the state while a
leading stage drives it. It gave 16.22 fF at fast_1p65 and 16.15 fF at fast.
With the wire and the coupled share that is at most 25.28 fF, and the runner
fails if a corner's rail comes to more than 26 fF.

The ramps are set by their 20 to 80% transition of 10 ns, the rated minimum.
The full ramp is 1/0.6 = 1.667 times the transition for a linear ramp and
pi / (acos(-0.6) - acos(0.6)) = 2.441 times for a sine. The runner rounds the
full ramp up to a 10 ps step, so the ramps are 16.67 ns and 24.42 ns long. A
24.4 ns sine ramp has a 9.996 ns transition and would be refused. The bench
measures the rising and the falling transition of its own VA node in the last
period and fails if either lies outside 10 to 200 ns.

.. list-table:: VA current, extracted cells, fast_1p65, ramps back to back
   :header-rows: 1

   * - Cell
     - Ramp
     - Full ramp
     - Measured transition
     - Peak
     - RMS
   * - adamp_x1
     - linear
     - 16.67 ns
     - 10.002 ns
     - 0.0538 mA
     - 0.0495 mA
   * - adamp_x1
     - sine
     - 24.42 ns
     - 10.005 ns
     - 0.0548 mA
     - 0.0381 mA
   * - adamp_x4
     - linear
     - 16.67 ns
     - 10.002 ns
     - 0.2147 mA
     - 0.1975 mA
   * - adamp_x4
     - sine
     - 24.42 ns
     - 10.005 ns
     - 0.2184 mA
     - 0.1522 mA
   * - ao21_x1
     - linear
     - 16.67 ns
     - 10.002 ns
     - 0.0073 mA
     - 0.0071 mA
   * - ao21_x1
     - sine
     - 24.42 ns
     - 10.005 ns
     - 0.0078 mA
     - 0.0054 mA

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
of adamp_x4 with these figures for its rated 2 pF alone and fails outside 5%.
That catches a factor of 2, the transition taken for the full ramp (a factor
of 1.67 or 2.44) and the formula of the other shape (11%).

.. list-table:: adamp_x4, 2 pF, 1.65 V
   :header-rows: 1

   * - Ramp
     - Simulated RMS
     - C V / T form
     - Ratio
   * - linear, 16.67 ns
     - 0.1975 mA
     - 0.1980 mA
     - 0.998
   * - sine, 24.42 ns
     - 0.1522 mA
     - 0.1501 mA
     - 1.014

Strip rule and Via3 count
-------------------------

Drivers on one power-clock ramp in phase, so the RMS current of N identical
drivers is N times that of one, and for drivers of different cells the sum of
their RMS currents is an upper bound. Each piece of strip carries every driver
beyond it from its nearest vatap. The piece next to a vatap at a row's end
therefore carries every driver between that vatap and the row's end (finding
D4). At 0.1975 mA each, five adamp_x4 put 0.988 mA on that piece and six put
1.185 mA, so one piece may feed at most five adamp_x4. With sine ramps only it
would be six. The seven adamp_x4 of finding D4 put 1.38 mA on the piece.

Between two vataps the strip shares each driver's current by its resistance
on either side. A driver at distance x from one vatap, with the other vatap L
away, takes 1 - x / L of its current from the first. The piece next to a vatap
therefore carries the sum of (1 - x / L) times each driver's current, taken
over every driver up to the next vatap and not only those nearer to it. Three
drivers at 0.1 L and three at 0.6 L put 3.9 times one driver's current on the
piece, not 3. The count of five holds wherever the drivers sit between two
vataps, and drivers spread evenly along the stretch put half their sum on each
end piece, so ten evenly spaced adamp_x4 fit between two vataps.
``otadi.strip.piece_load`` gives this sum, and its tests hold the row end with
five and seven adamp_x4 and the case above.

A vatap feeds the pieces on both sides, so its Via3 array carries up to two
pieces' worth, 2 mA, and needs 2 / 0.4 = 5 Via3. Ten adamp_x4 at the rated ramp
draw 1.975 mA, which gives the same count. The count assumes that the vias of
the array share the current equally.

Shortest period
---------------

The shortest power-clock period is two full ramps plus the block's low window
for VA alone, and four full ramps plus the window with VP. The window covers
the splitters' delay and the setup and hold of the inputs they drive, so it
must be longer than 0. ``otadi.strip.shortest_period(transition, waveform,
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

The bounce rows of the sign-off run the specification decks of adamp_x1 and
adamp_x4 at typ and slow, the corners of the locked limits. The fast corner of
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

.. list-table:: Bounce on a coupled pair, extracted cells
   :header-rows: 1

   * - Cell
     - Corner
     - Undriven rail
     - Driven rail
   * - adamp_x1
     - fast, 1.32 V
     - 3.57%
     - 100.00%
   * - adamp_x1
     - fast_1p65
     - 2.54%
     - 100.00%
   * - adamp_x4
     - fast, 1.32 V
     - 4.51%
     - 100.00%
   * - adamp_x4
     - fast_1p65
     - 3.31%
     - 100.00%
   * - ao21_x1
     - fast, 1.32 V
     - 0.21%
     - 100.00%

Two comparisons hold these figures. With ``--case bounce --corner typ --corner
slow`` on the same extraction, the runner gave the figures of the sign-off's
bounce rows from ``signoff run signoff/otadi.toml --only spec`` to every
printed digit (5.25793%, 8.61969%, 6.39504% and 9.88397% undriven for adamp_x1
and adamp_x4 at typ and slow). At fast, the schematic-level bench of
``python -m otadi.sizing``, which ramps VA the same way, gave 45.8 mV for
adamp_x1 and 55.8 mV for adamp_x4 (Sizing of adamp_x1 and adamp_x4, section
Clamp width). The extracted cells give 47.1 mV and 59.5 mV, 1.03 and 1.07
times those.

What was not run
----------------

The strip bench runs at fast_1p65 only. The other corners have a lower swing,
and the RMS current follows C V / T, so they draw less, but they were not run.
The drivers are taken as current sources on the strip, whose own resistance
and capacitance and the vatap's capacitance are left out. Only adamp_x1,
adamp_x4 and ao21_x1 are covered, since the other power-clocked cells are not
drawn. No routed database exists, so no check sums the drivers on each piece
of a placed row, and the cells' own VA vias below the strip are not sized from
these figures. The bounce benches have no mismatch and use ideal sources for
the inputs.
