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

Amplifier layout
----------------

adamp_xN is drawn in two halves with a gate channel between them. The left
half holds the T-gate to Y and the clamp on Y, the right half the T-gate to
Y_N and the clamp on Y_N. In each half the nFET and pFET strings have their
contacts in the same columns. Even columns carry the output and odd columns
carry VA, so each output column is a single Metal1 strap from the nFET to the
pFET diffusion, and a Metal1 bar between the diffusions joins the straps of
one output. The VA contacts of both diffusions meet on a short Metal2 strap,
which drops a Via2 onto the Metal3 track.

The gates of the nFET string are joined by a poly bar below the nFET
diffusion, and those of the pFET string by a poly bar above the pFET
diffusion. The clamp sits at the outer end of the nFET string and shares its
output contact with the T-gate. Its gate runs up beside the pFET diffusion to
the pFET bar of its half, which carries the same input. The inputs A and A_N
are vertical Metal1 pins in the channel. A is the nFET bar of the left half
and the pFET bar of the right half, so one short Metal2 jumper near the top of
the channel joins the two. The input pins sit on the Metal2 routing grid where
that costs no extra site.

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
     - 0.5 um / 1.0 um
     - 1 x 0.30 um
     - 12
     - 5.76 um
   * - adamp_x4
     - 8
     - 0.5 um / 1.0 um
     - 2 x 0.50 um
     - 27
     - 12.96 um

The clamp widths come from the sizing runs in ``doc/sizing.rst``. A clamp
finger is at least 0.30 um wide so that a straight diffusion can carry its
contact.

Area against the kit
--------------------

The sizes below are read from the built LEF and from the kit's LEF.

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
   * - adamp_x4
     - 49.0 um2
     - sg13g2_buf_8
     - 23.6 um2
     - 2.1

Most of the difference is the dual-rail output and the T-gate of each rail.
The nFET fingers are 0.5 um in a diffusion row that could hold 0.74 um, and
the gate channel takes about 1.7 um of each cell. Both are places to look for
area in a later version.
