Cells and row template
======================

Row template
------------

otadi cells copy the conventions of the kit's sg13g2_stdcell rows, so that an
otadi cell abuts any kit cell in either flip. The values live in
``otadi/template.py``. ``tests/test_template.py`` reads the kit's GDS and LEF
and checks each value against sg13g2_inv_1, buf_2, buf_8, nand2_1 and
dfrbp_1 at the cell sides, where a neighbour meets them.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Site
     - CoreSite, 0.48 um by 3.78 um
   * - VSS rail
     - Metal1, y from -0.22 to 0.22 um
   * - VDD rail
     - Metal1, y from 3.56 to 4.00 um
   * - Substrate tie
     - Activ, y from -0.15 to 0.15 um, under pSD from -0.18 to 0.18 um
   * - NWell tie
     - Activ, y from 3.63 to 3.93 um
   * - NWell
     - y from 1.75 to 4.17 um, 0.24 um past each side
   * - pSD over the pFETs
     - y from 1.76 to 3.60 um
   * - Boundary
     - prBoundary (189/4) from 0, 0 to the width and 3.78 um
   * - Power-clock track, pin VA
     - Metal3, 0.50 um wide, centred at y = 1.89 um, full width

The tie contacts sit every 0.48 um from x = 0.16 um, as in the kit's cells.

T-gate layout generator
-----------------------

Every power-clocked cell is drawn by one generator, ``otadi/layout/tgate.py``,
from its circuit description in ``otadi/cells/`` and a small plan beside it.
The rails, ties, NWell, implants, the VA centre track and the boundary are
drawn by shared code in ``otadi/layout/row.py``, which vatap and split_x1 use
too. The transistors, contacts and wires go through PDKMaster's circuit
layouter. Only the boundary shape is added with klayout.db, because
pdkmaster-io-klayout writes none.

A plan is a list of units, one for each dual-rail input pair X and X_N. A
unit has two halves on either side of a gate channel. Each half lists its
device groups from the cell's edge to the channel. A group is a T-gate, whose
nFET and pFET share their contact columns, or an nFET alone, such as a clamp.
All nFET gates of the left half are on X and all pFET gates on X_N, and the
right half is the other way round. In the transform of Athas et al., Fig. 5,
every input drives one T-gate in each of the two networks, so each pair of
T-gates fills one unit. A clamp whose gate is the nFET bar of its half sits on
that bar. A clamp whose gate is the pFET bar runs its gate up beside the pFET
diffusion and must be the outermost group of its half.

The generator orients each group so that neighbouring groups share a contact
column where they have a net in common, and breaks the diffusion where they
do not. Columns sit at a pitch of 0.51 um either way. Each column is one
Metal1 strap over its diffusions. A VSS column runs down into the VSS rail. A
VA column carries a Via1 and Via2 stack at y = 1.89 um onto the Metal3 track,
with a Metal2 pad of the minimum area under it. Every other net that has more
than one column is joined by a Metal2 track, and so is each channel's jumper.
The tracks are at y = 0.56, 0.97, 1.38, 2.40, 2.81 and 3.22 um, clear of the
via stacks and of the rails, and are given out from left to right, so that
nets whose spans do not overlap share a track. A plan may fix the track of a
net or a jumper instead, which ao21_x1's plan does for every one of them. A
plan that needs a seventh track at some x, or fixes two nets on one track where
they meet, is refused.

The channel holds the contacts of the four gate bars and the input pins. X is
the nFET bar of the left half and the pFET bar of the right half, so a Metal2
jumper joins the two. X_N is the other two bars, which meet in one vertical
Metal1 pin. The first channel's pins sit on the site grid where that costs no
extra site.

Every pin must be reachable by a router from above or below, because the
centre track fills Metal3 over the middle of the cell (``doc/block.rst``,
section Pin access of the cells). Where no Metal2 bar of another net holds the
outer track at y = 0.56 um, an input pin has a foot 0.26 um wide down to
0.18 um above the VSS rail, and where none holds the track at 3.22 um, the
complement input has a head up to 0.18 um below the VDD rail. A plan may give
heads to the true inputs and the outputs too. A jumper or output bar on an
outer track is part of its pin. The LEF blocks Metal2 under the centre track.

The nFET diffusion runs from y = 0.79 um up to 1.44 um, 0.31 um below the
NWell (NW.d), and the pFET diffusion from 2.06 um, 0.31 um inside the NWell
(NW.c), upwards. Fingers up to 0.65 um and 1.00 um have 0.30 um gate bars
below the nFETs and above the pFETs. A taller nFET grows down to 0.48 um,
where its gate keeps 0.30 um from the substrate tie's pSD (pSD.j), and a taller
pFET grows up to 3.30 um, where its gate keeps 0.30 um inside the row's pSD
edge at 3.60 um (pSD.i). The tallest fingers are therefore 0.96 um and
1.24 um. The gate bar between a tall diffusion and its tie keeps 0.07 um from
both (Gat.d) and is 0.19 um thick at the tallest fingers. In the channel each
bar widens into a 0.30 um pad for its contact. A column strap beside a tall
diffusion runs past the channel's first contact and past the jumper's, so
there the contacts take their Metal1 upright, the pin foot is 0.21 um wide,
and the jumper's contact moves down to y = 3.25 um to keep that Metal1 0.18 um
from the VDD rail. Today's cells with 0.50 um and 1.00 um fingers are drawn as
before.

The kit allows fingers down to 0.15 um, which the generator reads from the
kit's pycell parameters nmos_minW and pmos_minW under PDK_ROOT. The generator's
own minimum is higher, 0.30 um, because a finger narrower than that cannot
hold its 0.16 um contact with 0.07 um of Activ on each side in a straight
diffusion. A finger below the kit's minimum is refused as such, and a finger
between the two as one that has no room for its contact.

A plan that cannot be drawn is refused with one line that names the cell and
the fault, and nothing is written, no GDS and no LEF. Such a plan names an
input that the cell does not have, a device that the circuit does not have,
places a device twice or not at all, puts a T-gate on the wrong bars, has a
finger below the kit's minimum, narrower than its contact needs or taller than
the row holds, or a run-up clamp inside its half. ``tests/test_tgate_layout.py``
holds each case, and ``tests/test_cli.py`` the same fingers through ``otadi
build``, which also refuses a drive that does not exist, such as adamp_x3.

Amplifier layout
----------------

adamp_xN is one unit. The left half holds the clamp on Y and the T-gate to Y,
the right half the T-gate to Y_N and the clamp on Y_N. The T-gate columns
alternate between the output and VA, and the clamp shares the outer output
column. The clamp's gate is the complement of the nFET bar of its half, so it
runs up to the pFET bar. Y and Y_N each take a Metal2 track along their half.

.. list-table::
   :header-rows: 1

   * - Cell
     - Fingers per T-gate
     - nFET / pFET finger
     - Clamp
     - Sites
     - Width
   * - adamp_x1
     - 2
     - 0.96 um / 1.24 um
     - 1 x 0.30 um
     - 12
     - 5.76 um
   * - adamp_x2
     - 4
     - 0.96 um / 1.24 um
     - 1 x 0.50 um
     - 16
     - 7.68 um
   * - adamp_x4
     - 8
     - 0.96 um / 1.24 um
     - 2 x 0.50 um
     - 27
     - 12.96 um
   * - adamp_x8
     - 16
     - 0.96 um / 1.24 um
     - 4 x 0.50 um
     - 48
     - 23.04 um

The clamp widths come from the sizing runs (Sizing of the adamp family,
section Clamp width). A clamp finger is at least 0.30 um wide so that a
straight diffusion can carry its contact. The schematic sweep gives a lower
bound, and the clamp is the smallest candidate from the sweep's pick upwards
that keeps the undriven rail of the extracted cell within 10% of VDD at slow
and typ. On the finger study's T-gates the sweep picks 2 x 0.45 um for
adamp_x4 and 3 x 0.6 um for adamp_x8, whose extracted cells leave 10.16% and
10.08% of VDD at slow, so the clamps stay at 2 x 0.50 um and 4 x 0.50 um.

Finger heights
~~~~~~~~~~~~~~

The family's finger heights were chosen by the energy per bit of driver and
splitter together. ``python -m otadi.study.fingers`` draws candidates of
adamp_x4 at 2 pF and of adamp_x1 at 0.5 pF with drawable nFET and pFET fingers,
at the width of the first drawing or less. It runs signoff's drc, lvs, lef,
abutment and original checks on each candidate from a configuration in the run
folder that includes the library's limits, and extracts each with ``signoff
extract``. On each extracted netlist, at typ and slow, it takes the VA energy
of one cycle at a 100 ns full trapezoid ramp at the rated load with the
sweep's runs, which also give R and C, the input capacitance of A and A_N with
VA low, and the energy per bit at activity 0.5 of the candidate with split_x1
from the noise comparison's bench with sg13g2_dfrbpq_1 edges. The choice is the
candidate with the lowest sum of split_x1's VDD energy and the VA energy per
bit at typ among those no wider than the first drawing.

The figures below come from ``python -m otadi.study.fingers --out
/tmp/hf-fingers --jobs 2`` at commit ed9f203, which wrote ``fingers.csv`` and
``fingers.txt`` into the run folder. All 13 candidates passed the drawn
checks. The run took 951 s of wall time and 1607 CPU-s with two processes at
a time, of which the drawn checks took 291 s and the noise bench 590 s.
Energies are in fJ, and the losses of the power-clock generator are excluded.

======== =========== ======= ======== ====== ======= ========= ========= ======= ======= =====
Cell     nFET / pFET Fingers Width    Corner R*C     VA energy C(A) /    VDD a   VA a    Total
         finger                                      per cycle C(A_N) fF bit     bit     a bit
======== =========== ======= ======== ====== ======= ========= ========= ======= ======= =====
adamp_x4 0.50 / 1.00 8       12.96 um typ    1.18 ns 67.34     16.3/15.9 16.95   67.37   84.32
adamp_x4 0.50 / 1.00 8       12.96 um slow   2.17 ns 99.16     15.9/15.4 14.04   99.21   113.3
adamp_x4 0.65 / 1.00 8       12.96 um typ    1.03 ns 58.87     17.9/17.5 18.11   58.91   77.01
adamp_x4 0.65 / 1.00 8       12.96 um slow   1.88 ns 86.08     17.4/16.9 14.93   86.11   101.0
adamp_x4 0.74 / 1.12 8       12.96 um typ    0.91 ns 52.03     19.7/19.2 19.33   52.09   71.42
adamp_x4 0.74 / 1.12 8       12.96 um slow   1.65 ns 75.70     19.1/18.6 15.95   75.78   91.73
adamp_x4 0.65 / 1.24 8       12.96 um typ    0.92 ns 52.68     19.3/18.8 19.09   52.72   71.81
adamp_x4 0.65 / 1.24 8       12.96 um slow   1.68 ns 76.89     18.8/18.3 15.83   77.00   92.84
adamp_x4 0.96 / 1.24 8       12.96 um typ    0.76 ns 43.54     22.6/22.0 21.43   43.63   65.05
adamp_x4 0.96 / 1.24 8       12.96 um slow   1.37 ns 62.82     21.9/21.3 17.62   62.88   80.50
adamp_x4 0.65 / 1.24 6       11.04 um typ    1.22 ns 69.51     15.5/15.0 16.31   69.54   85.85
adamp_x4 0.65 / 1.24 6       11.04 um slow   2.22 ns 101.3     15.1/14.6 13.51   101.4   114.9
adamp_x4 0.74 / 1.12 6       11.04 um typ    1.20 ns 68.65     15.7/15.2 16.49   68.69   85.18
adamp_x4 0.74 / 1.12 6       11.04 um slow   2.19 ns 99.68     15.3/14.8 13.59   99.75   113.3
adamp_x4 0.96 / 1.24 6       11.04 um typ    1.01 ns 57.39     17.9/17.4 18.08   57.42   75.49
adamp_x4 0.96 / 1.24 6       11.04 um slow   1.81 ns 82.69     17.4/16.8 14.86   82.75   97.61
adamp_x1 0.50 / 1.00 2       5.76 um  typ    1.16 ns 16.61     5.9/5.4   9.37    16.60   25.98
adamp_x1 0.50 / 1.00 2       5.76 um  slow   2.16 ns 24.63     5.8/5.3   7.76    24.64   32.40
adamp_x1 0.65 / 1.00 2       5.76 um  typ    1.02 ns 14.49     6.3/5.8   9.66    14.50   24.15
adamp_x1 0.65 / 1.00 2       5.76 um  slow   1.87 ns 21.36     6.2/5.7   7.98    21.37   29.35
adamp_x1 0.74 / 1.12 2       5.76 um  typ    0.90 ns 12.79     6.8/6.3   10.00   12.79   22.79
adamp_x1 0.74 / 1.12 2       5.76 um  slow   1.64 ns 18.77     6.6/6.1   8.26    18.78   27.04
adamp_x1 0.65 / 1.24 2       5.76 um  typ    0.91 ns 12.94     6.7/6.2   9.93    12.95   22.88
adamp_x1 0.65 / 1.24 2       5.76 um  slow   1.66 ns 19.09     6.6/6.0   8.23    19.09   27.32
adamp_x1 0.96 / 1.24 2       5.76 um  typ    0.75 ns 10.66     7.6/7.0   10.56   10.67   21.23
adamp_x1 0.96 / 1.24 2       5.76 um  slow   1.35 ns 15.55     7.4/6.8   8.71    15.55   24.26
======== =========== ======= ======== ====== ======= ========= ========= ======= ======= =====

The tallest pair, 0.96 um and 1.24 um, gives the lowest energy per bit for
both drives at the first width. For adamp_x4 it takes 65.05 fJ a bit at typ
and 80.50 fJ at slow, against 84.32 fJ and 113.3 fJ with the first fingers.
Its gates add 6.2 fF to each input, which costs split_x1 4.5 fJ a bit at typ,
while the VA energy falls by 23.7 fJ. With six fingers the cell is four sites
narrower, but every six-finger candidate takes more energy than the tallest
eight-finger one. The family is drawn with the tallest pair and two fingers per
T-gate per unit of drive, so the cell widths do not change. The kit's
sg13g2_buf_8 pair, 0.74 um and 1.12 um, can be drawn too and lies between.

ao21_x1 layout
--------------

ao21_x1 has three units, for A1, A2 and B. Its T-gates are those of the first
adamp_x1 drawing, two fingers of 0.5 um and 1.0 um, and a T-gate in a series
pair has four. Its clamps are single fingers of 0.30 um, and a clamp in a series
pair is 0.60 um wide.

.. list-table::
   :header-rows: 1

   * - Unit
     - Left half (nFET bar X)
     - Right half (nFET bar X_N)
   * - A1
     - clamp A1 from Y_N to CYN, T-gate A1 from VA to NY
     - T-gate A1_N from VA to NYN, clamp A1_N from Y to CY
   * - A2
     - clamp A2 from CYN to VSS, T-gate A2 from NY to Y
     - T-gate A2_N from VA to NYN, clamp A2_N from Y to CY
   * - B
     - clamp B from Y_N to VSS, T-gate B from VA to Y
     - T-gate B_N from NYN to Y_N, clamp B_N from CY to VSS

NY and NYN are the series nodes of the two networks and CY and CYN those of
the two clamp networks. Every clamp sits on the nFET bar of its own gate, so
no gate runs up. The halves are ordered so that the nets and jumpers that
cross any x fit the six tracks. The cell is 51 sites, 24.48 um wide.

split_x1 layout
---------------

split_x1 is seven sites, 3.36 um wide. ``otadi/layout/static.py`` draws its
three inverters in two diffusion strings. The inverters that make Y_N and the
inner node AN both take A, so they share one supply column. The first string
holds, from left to right, the Y_N drain, the gate of the Y_N inverter, the
shared supply column, the gate of the AN inverter and the AN drain. The second
string holds the supply column of the Y inverter, its gate and the Y drain.
The plan lists the inverters from left to right, each with its output on the
left or on the right, and two neighbours share a supply column where their
sources face.

PDKMaster's MOSFET layout draws each gate and channel. The generator draws the
source and drain pads with their contacts, a Metal1 strap from each supply
contact to its rail, and a Metal1 column that joins the nFET and pFET drains of
each inverter. The two gates on A are joined by a poly bar under one contact
over their shared supply column, where A's pin is a Metal1 column between the
supply straps. AN's drain column reaches the contact of the Y inverter's gate
over that inverter's supply column on Metal1. The pins of Y and Y_N are the
drain columns. No metal above Metal1 is drawn, so the band's VA strip passes
over the cell. The shared row code draws the rails, ties, NWell, pSD and
boundary as for every cell.

Each finger is drawn as wide as its device, down to the kit's minimum of
0.15 um, which the generator reads from the kit's PCell parameters
(nmos_minW and pmos_minW under PDK_ROOT). A contact needs 0.30 um of Activ
around it, so the Activ of a narrower finger is widened at each source and
drain pad. The contact then keeps 0.14 um from the gate, so that the widened
Activ clears the gate by 0.07 um (rule Gat.d), as the kit's transistor PCell
draws it. The nFET channels start at least 0.31 um above the substrate tie's
pSD and the pFET channels end at least 0.31 um inside the pFET pSD (rules pSD.j
and pSD.i). The rows hold nFET fingers up to 0.74 um and pFET fingers up to
1.20 um.

.. list-table:: Plans that the generator refuses
   :header-rows: 1

   * - Plan
     - Refused with
   * - A finger narrower than the kit's minimum width or shorter than its
       minimum length of 0.13 um
     - the device, its size and the kit's minimum
   * - A finger wider than its row holds
     - the device, its width and the row's
   * - Fingers that need more sites than the plan gives
     - the sites needed and given
   * - Gates of one net over two supply columns, two nets over one, or a drain
       column that cannot reach its gate contact past another column
     - the net

A refused plan stops ``otadi build`` with one line, and no file is written.

c4m-flexcell's inverter draws no finger narrower than 0.40 um in the row, and
it makes each inverter a cell with a supply column of its own, so no step of
split_x1 is left to c4m-flexcell. ``build/fallback.csv`` lists each step that
it would have drawn with the reason.

The sizes come from ``make quiet`` (``python -m otadi.study.quiet``), which
drives the schematic of each candidate from a kit sg13g2_buf_1 and loads it with
the inputs of adamp_x8 through 20 um of Metal2 per rail. adamp_x8 is the
largest input load that split_x1 is rated for. Its circuit description is read
at run time, and it carries its rated 4 pF on each output with VA low. The
peak VDD current and the peak dI/dt on a 10 ps grid are taken against
sg13g2_buf_8 at 2 pF from the same edge, and the larger of the two ratios is
the candidate's score. The nFET and pFET of a stage share one width and one
length.

.. list-table:: Candidates of the sweep at slow
   :header-rows: 1

   * - Width of every stage
     - Lengths of each stage
     - Candidates
   * - 0.15 um, the kit's minimum, read from the kit
     - 0.13, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.6, 0.8 and 1.0 um
     - 1331
   * - 0.2, 0.3 and 0.4 um
     - 0.13, 0.2, 0.3, 0.5, 0.7, 1.0 and 1.4 um
     - 1029

A candidate must settle within 8 ns at slow, the VA-low window, both with the
rated load and with every gate of adamp_x8 1.3 times as wide, which is the
margin for taller T-gate fingers in the drive family. The wider load runs only
on the candidates that settle with the rated load, best score first, down to
5% over the best one that settles with it too. Scores within 5% of the best
count as equal, and of those the fewest sites, then the smallest gate area,
are chosen. Stacked devices were not swept, because the generator draws one
finger a device.

The run at commit 9d6144a, ``python -m otadi.study.quiet --out
/tmp/h-split-quiet/final --jobs 1``, took 3325 s. 1205 of the 2360 candidates
miss 8 ns with the rated load, and the wider load ran on 18 of the others, of
which 4 miss it there. The best score with the rated load, 0.0144 at lengths
of 0.35, 0.20 and 0.40 um, settles in 8.14 ns with the wider load. The best
score that settles with both is 0.0145, at lengths of 0.30, 0.20 and 0.25 um,
so settling costs 0.7% of the score. The 14 candidates within 5% of it are all
0.15 um wide and seven sites. The best score that settles with the rated load
is 0.0180 at a width of 0.2 um, 0.0264 at 0.3 um and 0.0341 at 0.4 um.

split_x1 is therefore 0.15 um wide in every stage, 0.25 um long in the Y_N
inverter and in the inverter that makes AN, and 0.20 um long in the Y
inverter. Its score is 0.0152, 4.7% over 0.0145, with the smallest gate area
of the fourteen.

.. list-table:: The design and the previous 0.40 um sizing with adamp_x8, from the same run
   :header-rows: 1

   * - Sizing
     - Corner
     - Settling, rated load
     - Settling, 1.3 times the gates
     - Peak VDD current
     - Peak dI/dt
     - Peak ratio
     - dI/dt ratio
   * - 0.15 um, 0.25, 0.25 and 0.20 um long
     - typ
     - 2.43 ns
     - 3.07 ns
     - 31.0 uA
     - 7.74e5 A/s
     - 0.0167
     - 0.0161
   * - 0.15 um, 0.25, 0.25 and 0.20 um long
     - slow
     - 4.04 ns
     - 5.10 ns
     - 16.2 uA
     - 2.84e5 A/s
     - 0.0152
     - 0.0141
   * - 0.40 um, 0.30, 0.20 and 0.20 um long
     - typ
     - 1.40 ns
     - not run
     - 64.3 uA
     - 1.66e6 A/s
     - 0.0346
     - 0.0339
   * - 0.40 um, 0.30, 0.20 and 0.20 um long
     - slow
     - 2.07 ns
     - not run
     - 36.9 uA
     - 6.36e5 A/s
     - 0.0346
     - 0.0327

At slow the design draws 0.44 times the peak current and 0.45 times the dI/dt
of the previous sizing. The charge into an input rail of adamp_x8 over its
swing gives 31.0 fF at slow and 32.4 fF at typ, and 40.3 fF and 42.0 fF with
the wider gates. The edge at A from sg13g2_buf_1 rises in 71 ps and falls in
57 ps at slow (20 to 80%).

On the extracted netlists, signoff's split_quiet bench, which drives adamp_x8
from sg13g2_buf_1 as above, gives a settling time of 2.31 ns at typ and 3.89 ns
at slow (``signoff sim signoff/otadi.toml split_quiet --corner typ`` and
``--corner slow`` at commit 5c23b24). The previous cell, on its own extracted
netlist at commit 50735ee and in this bench, took 1.32 ns and 1.98 ns. The
figures of the noise comparison with kit flip-flop edges are in the document
Energy study and supply noise, section Supply noise against the comparison
buffer.

vatap layout
------------

vatap is the row cell under a power-clock strap, and it has no devices. The
shared row code draws its rails, ties, NWell, implants and the VA centre track.
``otadi/layout/tap.py`` adds one row of Via3 cuts on the track and a Metal4 pad
over them. The pad keeps 0.12 um from every edge of the cell, so that vataps
in neighbouring rows at other x positions leave no Metal4 sliver where they
meet. The strap of the block joins the pads of a vatap column. VA is one port
with two pin shapes, the Metal3 track and the Metal4 pad.

A vatap feeds the strip pieces on both of its sides, each held to 1 mA RMS,
and a Via3 carries 0.4 mA RMS. The cuts do not share the current equally, so
the plan in ``otadi/cells/vatap.py`` takes the fewest cuts whose worst cut
stays within 0.4 mA with 1 mA from each side in the ladder of the strip
document (Strip current and fast-corner bounce, section Strip rule and Via3
count), with the kit's LEF values. That is six cuts, where five would put
0.4017 mA on the outer ones. They are 0.19 um squares at the minimum spacing
of 0.22 um (V3.a, V3.b) in a single row, because two rows would need 0.60 um
of the 0.50 um track. The pad encloses the row by 0.05 um at its ends (M4.c1),
so the six cuts, 2.24 um long, need a pad 2.34 um wide. The pad is as wide as
the strap or as the cuts need, whichever is wider, and its 0.12 um from the
cell's edges is half the wide-metal spacing (M4.e). With those margins the pad
needs 2.58 um, and the cell is the six sites that hold it, 2.88 um by 3.78 um,
or 10.9 um2 by the lvs figure of the sign-off. The layout builder refuses a
plan with no Via3, a pad narrower than 0.20 um (M4.a), a pad too narrow for
its cuts, or a pad that does not fit the cell with its margins.

Magic extracts no resistance in a cell without transistors, so the bench takes
the cut count and the resistance from the pad to the farther track end from
the layout, with the kit's LEF values of 20 ohm a Via3 and 0.103 ohm a square
of Metal3. The six cuts in parallel and the track to the farther cell edge
make 3.63 ohm in the sign-off's spec row vatap_r_tap, whose limit of 4 ohm is
the resistance at which the strip rule takes each vatap. One cut fewer
makes 4.30 ohm. The leakage and the VA capacitance come from the extracted
netlist. A 2.0 um Metal4 strap carries about 4 mA, two vataps' worth, so a
strap that feeds more band rows must be wider.

Area against the kit
--------------------

The areas below are the lvs figure CELL.area_um2 of ``signoff run
signoff/otadi.toml`` at commit d556775, and the kit's are read from its LEF. vatap has no kit
equivalent and is 10.9 um2.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area
     - Comparison buffer
     - Its area
     - Ratio
   * - adamp_x1
     - 21.8 um2
     - sg13g2_buf_2
     - 9.1 um2
     - 2.4
   * - adamp_x2
     - 29.0 um2
     - sg13g2_buf_4
     - 14.5 um2
     - 2.0
   * - adamp_x4
     - 49.0 um2
     - sg13g2_buf_8
     - 23.6 um2
     - 2.1
   * - adamp_x8
     - 87.1 um2
     - sg13g2_buf_16
     - 45.4 um2
     - 1.9
   * - ao21_x1
     - 92.5 um2
     - two sg13g2_a21o_1
     - 25.4 um2
     - 3.6
   * - split_x1
     - 12.7 um2
     - sg13g2_buf_1 and sg13g2_inv_1
     - 12.7 um2
     - 1.0

Most of the difference is the dual-rail output and the T-gate of each rail.
The T-gates of the amplifiers use the tallest fingers the row holds, and each
gate channel takes about 1.7 um. ao21_x1 pays for the series pairs, whose
T-gates are doubled, and for three channels. Its T-gates are sized for the
resistance of one adamp_x1 path of the first drawing, which is far more than
one adamp_x4 input needs, so a smaller logic unit is the first place to look
for area.
