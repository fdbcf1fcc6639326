The bus8 block
==============

Design
------

bus8 shows that the otadi cells route in a real block. It is an 8-bit
registered bus built from sg13g2_stdcell flip-flops and and2 gates and the
otadi cells, placed and routed by OpenROAD-flow-scripts on the
ihp-sg13g2 platform with the otadi LEF, Liberty and GDS added. The netlist is
``tests/cases/bus8.v``, the flow's design configuration and hooks are in
``flow/bus8/``, and ``otadi block --verilog tests/cases/bus8.v`` runs
everything from the phase check to the final-database checks.

Each bit registers its data and drives one dual-rail line.

.. list-table::
   :header-rows: 1

   * - Stage
     - Cells
     - Power-clock
   * - Registers
     - ten sg13g2_dfrbpq_1 for d, en and tst
     - none
   * - Test path
     - eight sg13g2_and2_1, b[i] = tst & q[i+1]
     - none
   * - Splitters
     - eighteen split_x1, one for each q[i] and b[i] and two for en
     - none
   * - Select and enable
     - eight ao21_x1, Y = (q[i] & en) | b[i]
     - VP
   * - Line drivers
     - two each of adamp_x8, adamp_x4, adamp_x2 and adamp_x1
     - VA
   * - Taps
     - six vatap, one in each band row
     - VA or VP

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Use
   * - clk, rst_n
     - input
     - register clock and reset
   * - d[7:0], en, tst
     - input
     - data, enable and test select
   * - VP, VA
     - input
     - power-clocks, special nets with Metal4 pins at the south edge
   * - y[7:0], y_n[7:0]
     - output
     - the sixteen line rails, each driven by an adamp output

Each line is meant for a load of its own, and each bit has the
drive whose rated load is that load. The load is stated per rail in the
comments of ``bus8.v`` and with ``set_load`` on the output ports in
``flow/bus8/constraint.sdc``.

.. list-table:: Line drivers and loads
   :header-rows: 1

   * - Bits
     - Driver
     - Load on each rail
   * - 0 and 1
     - adamp_x8
     - 4 pF
   * - 2 and 3
     - adamp_x4
     - 2 pF
   * - 4 and 5
     - adamp_x2
     - 1 pF
   * - 6 and 7
     - adamp_x1
     - 0.5 pF

The cells' benches put 30% of such a load between the two rails of a pair.
SDC has no way to state that coupling, so the ports carry the whole load to
ground. The select gates of bits 0 and 1 drive adamp_x8's inputs, 42.8 fF on A
and 42.4 fF on A_N at typ in the Liberty of commit d556775. The bounce and
strip benches of ao21_x1 are set for one adamp_x4 input, 35 fF per rail with
wire and coupling, and its Liberty allows 70 fF. No bench runs ao21_x1 at the
adamp_x8 load, and ``signoff/pending`` holds that as block:ao21_x1_load.

The power-clock generator of the block is described in
``flow/bus8/sources.toml``: linear ramps of 12 ns transition (20 ns full), a
period of 160 ns and a low window of 20 ns. ``otadi block`` checks it against
the order and margins of ``doc/power_clock.rst`` before anything is placed.

Floorplan
---------

The core is 64.80 um by 52.92 um, 135 sites by 14 rows, inside a die of
74.40 um by 68.04 um. Rows 0 and 1 form the VA band and hold the line drivers.
Rows 2 to 5 form the VP band and hold the ao21_x1 gates. The other eight rows
hold the static cells. Each band is an exclusive fence, so no static cell is
placed in a band row and no otadi cell of one band in the other.

A floorplan hook (``flow/bus8/floorplan.tcl``) runs before the power grid. It
marks VA and VP special, fences the bands, places one vatap FIXED in every band
row and puts the VA and VP pins on Metal4 at the south edge under the strap
columns. The VA vataps stand at site 57 and the VP vataps at site 64. Each VA
row has 57 sites left of its vatap, room for two adamp_x4, and 72 to its right,
room for an adamp_x8 and an adamp_x2. Each VP row has room for one ao21_x1 on
either side of its vatap. With
the VP vataps at site 68 the kit's DRC found four places where the VP strap
came closer than the 0.21 um of rule M4.b to the Metal4 of the via stacks
under a TopMetal1 stripe, which the router's own check had not flagged.

The power grid (``flow/bus8/pdn.tcl``) is the platform's without the ring. It
has the Metal1 rails and TopMetal1 stripes 2.2 um wide at a pitch of 30.24 um,
joined by via stacks at every rail. The platform's own grid fails on a core
this narrow (PDN-0185). The stripes stand clear of both strap columns, so no
via stack meets a strap.

After the power grid a second hook (``flow/bus8/power_clock.tcl``) draws the
power-clocks as special wiring. Each band row gets its Metal3 strip, 0.50 um
wide, on the row's centre line over the whole row. Each band gets one Metal4
strap, 2.34 um wide like the vatap's pad, from the top of its highest row down
to its pin at the die edge. The VP strap passes over the VA band rows with no
via to them. The vataps carry the Via3 arrays between strip and strap, so the
hook draws no via of its own. The signal router never sees VA or VP as a net to
route.

Flow settings
-------------

The flow needed these settings beyond the platform's defaults.

.. list-table::
   :header-rows: 1

   * - Setting
     - Why
   * - ``ADDITIONAL_LEFS``, ``ADDITIONAL_GDS`` from the build, ``ADDITIONAL_TYP_LIBS`` and ``ADDITIONAL_SLOW_LIBS`` from ``lib/``
     - the platform reads extra Liberty only through the per-corner lists
   * - ``DONT_USE_CELLS`` with every otadi cell
     - synthesis must never map ``Y = VA & A`` as an AND gate
   * - ``(* keep *)`` on the vatap instances
     - a cell with no output is otherwise removed by synthesis
   * - ``DONT_BUFFER_PORTS = 1``
     - the resizer put a buffer on VA and on every output rail
   * - dont_touch on every net with an otadi pin (``flow/bus8/keep.tcl``)
     - dont_touch on the instances made OpenROAD skip their supply connections
   * - ``FILL_CELLS`` without decaps
     - the kit's decap cells break rule M1.b
   * - ``DIE_AREA``, ``CORE_AREA`` and an own ``PDN_TCL``
     - the platform's grid needs a core of about 54 um or more
   * - ``PLACE_DENSITY = 0.80``
     - global placement diverged at 0.60; the VA band is 80.7% full, and the
       placer raises its target to 0.84 by itself (GPL-0302)
   * - ``set_load`` on every output port (``flow/bus8/constraint.sdc``)
     - states the load each rail is meant for, which the final checks hold
       to its driver's rated load
   * - ``GPL_TIMING_DRIVEN = 0``, ``OR_SEED = 1``
     - a fixed placement from run to run

Pin access of the cells
-----------------------

The first runs stopped in global routing with no access point for pins of
ao21_x1, and a later one left shorts where the router reached a pin through the
cell's own Metal2. The centre track fills Metal3 over the middle of every otadi
cell, so a via that lands on a pin there cannot go on upwards, and ao21_x1 uses
all six of its Metal2 tracks, which closed several pins above and below. The
cells were changed so that every pin has a way out at its top or bottom, where
the router's Metal2 leaves the cell vertically.

* Every input pin has a foot down to 0.18 um above the VSS rail, and every
  complement input a head up to 0.18 um below the VDD rail, where no Metal2
  bar of another net holds the outer track at y = 0.56 um or 3.22 um. The heads
  and feet are 0.26 um wide, so their run along a rail stays below the 1.0 um
  at which the kit's wide-metal spacing applies.
* A Metal2 jumper or output bar on an outer track is part of its pin, which the
  router reaches in Metal2 from outside the cell.
* ao21_x1 puts A2's unit first and fixes its Metal2 tracks, so that the top
  track is free wherever a pin needs a head. Its true inputs and its outputs
  have heads as well, and A1's jumper takes the bottom track, because the
  heads of A1 and A1_N, 0.48 um apart over the bar at 2.81 um, cannot both take
  a via.
* The LEF blocks Metal2 under the centre track in every cell with a
  power-clock pin, so the router takes no via there.

A probe places each cell at all seven offsets of the site grid against the
Metal2 tracks, in both flips of both row orientations, and runs OpenROAD's pin
access on them (``pin_access`` on a database built with odb). The 28 copies are
split over one OpenROAD process per core that the probe may use, since
``pin_access`` kept to one core on adamp_x4 even under ``openroad -threads 4``.
Each process places its copies where they stand in the whole set. After the change
adamp_x1, adamp_x4 and ao21_x1 gave no pin without an access point and no
instance without an access pattern. signoff's drc, lvs, abutment and original
checks passed on the changed cells. adamp_x2 and adamp_x8, drawn by the same
generator, give none either in ``tests/test_access.py``.

Checks
------

``otadi block`` refuses a netlist before placement when it breaks a rule of
the power-clock phases (``otadi/block/phase.py``, ``tests/test_phase.py``) or
when the generator description breaks the order or the margins
(``otadi/block/sources.py``, ``tests/test_sources.py``). After the flow it
checks the final database and the flow's final SDC (``otadi/block/final.py``,
``tests/test_final.py``) and publishes ``build/block/bus8.odb``, ``bus8.gds``,
``bus8.v``, ``bus8.sdc`` and ``bus8.report`` only when every check passes. A run that is refused before
placement keeps the final views of an earlier run. Those views are removed only
when the first flow stage starts, after the arguments, the netlist, the
generator description, the strip figures, ``FLOW_HOME`` and make have been
checked. A run that fails after that leaves no final views.

.. list-table::
   :header-rows: 1

   * - Check on the final database
     - Limit
   * - Every output port is driven by an otadi output pin
     - all sixteen
   * - No net with an otadi pin reaches an instance that bus8.v does not name
     - none
   * - VA and VP carry only special wiring, Metal3 at least 0.50 um wide
     - none routed
   * - Every band row has a vatap on its band's net, every power-clocked cell
       sits in a band row of its own net
     - all
   * - Each piece of strip carries the RMS VA current of every driver beyond it
       from its nearest vatap, end pieces included
     - 1 mA
   * - Each Via3 of a vatap, for both strip pieces it feeds
     - 0.4 mA
   * - Each strap segment, for the vataps beyond it from its pin
     - 2 mA per um of width
   * - Every output port has a load stated by ``set_load`` in the final SDC,
       at most the rated load of the otadi cell that drives it
     - all sixteen

The per-cell RMS currents come from ``make strip`` on the extracted cells.
``signoff run signoff/otadi.toml`` then runs its routed check, the kit's DRC
and LVS on ``build/block/bus8.gds`` against ``build/block/bus8.odb``.

Results
-------

The figures below come from a run of ``make block JOBS=2`` at commit 2758300,
after ``make char JOBS=2`` and ``make strip`` at the same commit, and from
``signoff run signoff/otadi.toml --only routed -j 2`` on its output. OpenROAD
was run with ``OR_SEED = 1``, and a second run of the same commit gave the same
figures. The column before that change comes from the same ``otadi block``
command on a worktree of commit 50735ee, whose netlist has six adamp_x4 and two
adamp_x1 on the lines, with the build and the strip figures of commit 2758300,
which are the same for the cells it uses. signoff was not run on it. The column
of commit d556775, with the family redrawn on the finger study's T-gates, holds
the figures that the log of ``make block JOBS=2`` at that commit prints, after
``make strip`` at the same commit, and the routed check of ``signoff run
signoff/otadi.toml`` at the same commit. The figures that log does not print
are marked so.

.. list-table::
   :header-rows: 1

   * - Figure
     - Commit 50735ee
     - Commit 2758300
     - Commit d556775
     - Limit
   * - Core area
     - the same
     - 3429.2 um2 in 14 rows
     - the same
     -
   * - Utilisation of the VA band, vataps included
     - 73.3%
     - 80.7%
     - the same
     - at least 60%
   * - Utilisation of the VP band
     - the same
     - 80.0%
     - the same
     -
   * - Utilisation of the other rows
     - the same
     - 45.1%
     - 41.8%
     -
   * - Placed cells, three clock buffers included, and fill cells
     - 61 and 399
     - 61 and 391
     - not printed
     -
   * - Wirelength
     - 1823 um
     - 2078 um
     - 2102 um
     -
   * - Violations left by the detailed router
     - the same
     - 0
     - the same
     - 0
   * - KLayout DRC of the block's GDS (signoff, routed)
     - not run
     - 0
     - the same
     - 0
   * - LVS of the block (signoff, routed)
     - not run
     - 680 devices match
     - the same
     - all
   * - Largest strip piece, in row 0
     - 0.395 mA, x = 24.24 um to 33.60 um
     - 0.444 mA, x = 33.60 um to 37.92 um
     - 0.4489 mA, x = 33.60 um to 37.92 um
     - 1 mA
   * - Worst Via3 on six cuts, with the current on the vatap's left and right
     - 0.133 mA per cut, tap_va1, 0.395 mA and 0.395 mA
     - 0.133 mA per cut, tap_va0, 0.346 mA and 0.444 mA
     - 0.1346 mA per cut, tap_va0, 0.3499 mA and 0.4489 mA
     - 0.4 mA
   * - Worst strap segment, VA from its pin to the first vatap
     - 1.284 mA
     - 1.480 mA
     - 1.4975 mA
     - 4.68 mA on 2.34 um
   * - Output ports at a stated load within their driver's rating
     - not checked
     - 16
     - the same
     - all sixteen
   * - Wall time of the block stage
     - 3 min 26 s
     - 4 min 37 s and 5 min 56 s
     - not printed, 136 s in the six steps of the flow
     - 6 min on 2 cores
   * - Wall time of routing
     - 152 s
     - 221 s and 279 s
     - 88 s
     -

At commit d556775 the largest piece feeds an adamp_x8 and an adamp_x1 at
0.3988 mA and 0.0501 mA from ``make strip``, the vatap's left piece an
adamp_x4, an adamp_x2 and an adamp_x1 at 0.1998 mA, 0.1000 mA and 0.0501 mA,
and the VA strap's first segment two of each drive. All three figures agree
with a sum by hand. The picture ``build/block/bus8.png`` is drawn from the GDS
by KLayout and is not committed.

The four runs shared the machine with other runs, with a load average of 8.5
on 6 cores during the second run of commit 2758300, so their wall times differ
by more than the changes. The limit on wall time is the architecture's budget
for the stage.

The gate-level simulation (``tests/test_bus8_sim.py``) runs bus8.v with the
otadi Verilog model and the kit's cell models in Icarus Verilog through two
power-clock cycles with different data. It checks 80 samples: while VA is high
every rail pair carries the registered value, and while VA is low both rails
are 0. Icarus does not apply the ``$setup`` and ``$hold`` checks of either
model, so the bench keeps them by its own edge times.

