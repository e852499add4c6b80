Row template
============

Every Wevolt cell is a row cell on the site ``wevolt_site``. The template fixes the rails, tracks, rings,
wells, implants and device bands that all cells share, so that any two cells abut in every flip and rows
share their rails. The values are held once in ``wevolt/template.py``. The site width, the Metal1 pitch and
the vertical track offset are read from the kit's technology LEF. Each other value is derived from the named
rules of the kit's rule table, and ``tests/test_template.py`` recomputes each bound from that table and
refuses a template just past it. A width drawn about a centre line whose half is off the 5 nm grid, and a
contacted span whose middle is off it, are refused too. Heights are y coordinates in um from the cell's lower
edge, and insets are taken from the side edges.

Site, rails and tracks
----------------------

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - Item
     - Value
     - Derived from
   * - site
     - 0.48 by 9.24 um, CLASS CORE, SYMMETRY Y
     - Metal2 pitch of the kit's technology LEF, 22 Metal1 tracks
   * - horizontal tracks
     - y = 0.42 k
     - Metal1 pitch of the kit's technology LEF
   * - vertical tracks
     - x = 0.48 k
     - Metal2 pitch and OFFSET 0 of the kit's technology LEF
   * - VSS and VDD rails
     - Metal1, 0.44 um wide, centred on y = 0 and y = 9.24
     - M1.a, the kit's rail width
   * - VDDH track
     - Metal3, 0.40 um wide, track 11 (y = 4.62)
     - Mn.a, Vn.a, Vn.c1; the track maps onto itself when a row is flipped
   * - signal pin tracks
     - Metal1 tracks 2 to 20
     - M1.b to both rails
   * - Metal1 edge gap
     - 0.11 um for Metal1 wider than 0.30 um or running more than 1.0 um along the edge, 0.09 um for other
       Metal1
     - M1.e and M1.b, halved so that two abutted cells add up to the rule
   * - channel tracks
     - Metal1 tracks 7 to 12 (y = 2.94 to 5.04)
     - M1.b to the inner ring contacts, V1.a, V1.c

Rings and wells
---------------

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - Item
     - Value
     - Derived from
   * - lower ``ptap1`` ring
     - Activ 0.15 um each side of y = 0, pSD 0.18 um
     - Cnt.a, Cnt.c, pSD.c1
   * - side column
     - Activ 0.15 um wide at a side edge
     - Act.a
   * - inner ``ptap1`` segment
     - 2.425 to 2.725
     - Cnt.a, Cnt.c, TGO.b, Gat.d
   * - inner ``ntap1`` segment
     - 5.30 to 5.60
     - Cnt.a, Cnt.c, NW.e, TGO.b
   * - top ``ntap1`` segment
     - 7.79 to 8.09
     - Cnt.a, Cnt.c, NW.e
   * - NWell band
     - 5.06 to 8.33, drawn 0.24 um past each side edge that carries the VDD well
     - NW.e, NW.f, NW.b1 across the VDD rail
   * - P+ guard strip
     - 8.57 to 8.87
     - NW.f to the band, M1.e between its Metal1 and the VDD rail
   * - guard and ring columns
     - 0.30 um wide
     - Cnt.a, Cnt.c
   * - VDDH island inset
     - 2.04 um
     - NW.b1 plus the neighbour's well overhang
   * - P+ guard inset
     - 0.48 um
     - NW.f from the neighbour's well overhang
   * - well overhang
     - 0.24 um
     - NW.e
   * - pSD overhang
     - 0.03 um
     - pSD.c1

Device bands
------------

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - Item
     - Value
     - Derived from
   * - LV NMOS Activ
     - 0.48 to 1.915
     - pSD.j, Act.b, Cnt.e, Cnt.d, Gat.d
   * - HV NMOS Activ
     - 0.70 to 1.815
     - TGO.a, TGO.b, TGO.c, pSD.j1
   * - LV PMOS Activ
     - 6.11 to 7.46
     - pSD.i, pSD.d1, Gat.d
   * - HV PMOS Activ
     - 6.21 to 7.18
     - TGO.a, TGO.b, TGO.c, pSD.i1, NW.c1
   * - gate contact gap
     - 0.21 um from the Activ
     - Cnt.e, M1.b, M1.c1
   * - PMOS inset
     - 0.36 um
     - Act.b, pSD.c, pSD.d1
   * - NMOS inset
     - 0.46 um
     - pSD.a of the side column's pSD, pSD.d
   * - ThickGateOx inset
     - 0.43 um from every cell edge
     - TGO.e between neighbours and between mirrored rows

The vertical tracks lie on x = 0.48 k, not on the site centres that the design document first gave. The kit's
technology LEF states Metal2 OFFSET 0 and the kit's own cells put their pins on these tracks, and OpenROAD
makes its tracks from that LEF in the block. The template's contacts on ring segments that reach a side edge
stay on the site centres, where they keep Cnt.b to a neighbour's contacts. A signal pin's LEF PIN holds every
shape of its net on Metal1, Metal2 and Metal3 that metal and vias join, so that a router may land on its
branches too, and OBS holds only the metal of the cell's inner nets. ``tests/test_pin_access.py`` runs
OpenROAD's pin access on every drawn cell, abutted in all four orientations in rows sharing a rail, on these
tracks, and fails on any signal pin with fewer than two access points.

The least spacing of the two storage nodes of a latch is the specification's row, and the spacing bench
measures it from the layout's own connectivity. The ring contacts are placed so that LU.d and LU.d1 hold,
which the sign-off's drc check judges with the kit's deck.

A VDDH cell draws no VDD well at the side edge beside its island. The neighbour's well overhang then
faces a bare edge, and the island inset keeps NW.b1 from it. Track 20 lies on the VDD strap over a VDD well
and within M1.b of the guard strip's Metal1 over a VDDH island, so the pins of such cells use tracks 2 to
19 there. The up-shifter's input inverter places its PMOS at the NMOS inset, so that both gates share one
poly column.

Derived dimensions
------------------

The generators build a few dimensions from several rules at once. ``DERIVED`` in ``wevolt/template.py`` holds
each of them once, snapped to the 0.005 um grid, and no generator writes the rules' sum again.

.. list-table::
   :header-rows: 1
   :widths: 22 28 12 38

   * - Name
     - Rules
     - Value (um)
     - Use
   * - ``strap_half``
     - Cnt.a / 2 + M1.c1
     - 0.13
     - half the width of a Metal1 strap over one column of contacts
   * - ``strip_half``
     - V1.a / 2 + V1.c
     - 0.105
     - half the width of a source or drain strip and of a gate pad's height, each holding a Via1
   * - ``via1_landing_half``
     - V1.a / 2 + V1.c1
     - 0.145
     - half the Metal1 landing of a Via1 at a line end
   * - ``via2_half``
     - Vn.a / 2 + Vn.c
     - 0.1
     - half the width of the Metal2 of the VDDH stack
   * - ``via2_end``
     - Vn.a / 2 + Vn.c1
     - 0.145
     - the Metal2 end past a Via2 in the VDDH stack
   * - ``thick_gap``
     - TGO.a + TGO.b
     - 0.54
     - the least gap between thin-oxide and thick-oxide Activ in one row

Two tolerances serve every comparison of the generators. Two drawn lengths closer than 1e-9 um are one, and a
value within 1e-6 of its grid or of a Metal2 track counts as on it.

Tap policy
----------

Every cell ties its wells through its own rings. ``wevolt_tap`` ends each row and is the library's tap cell.
No interior tap is needed, because LU.a and LU.b hold inside each cell and the ring contacts hold LU.d and
LU.d1. ``wevolt_fill_1`` carries the rails, the lower ring, a ``ptap1`` block and a contacted VDD well
segment, so that a fill between two VDDH cells leaves no untied or narrow well. ``wevolt_tap`` is two sites
wide and holds two contacted columns in each well. One site would also meet the rules, and the second
column is a spare tie at the row end.

Antenna data
------------

The LEF gives each signal input ``ANTENNAMODEL OXIDE1`` with its ``ANTENNAGATEAREA``, and each output its
``ANTENNADIFFAREA``, once on every layer on which the pin has shapes. ``wevolt/lef.py`` takes both from the
extraction of the cell's own GDS with the kit's device derivations, not from the schematic. The gate area is
the width times the length of every gate that the pin's net drives, summed over all fingers. The diffusion
area is the area of the transistor sources and drains that the net contacts. No cell holds a diode, so no
other diffusion reaches a signal net. The writer refuses an input that reaches no gate and an output that
reaches no source or drain, and it refuses its own LEF if a signal pin then lacks these lines on a layer of
its PORT.

The kit's technology LEF defines only the model OXIDE1, and the kit's antenna deck takes every GatPoly over
Activ as gate alike. The thick-oxide gates of the HV devices are therefore counted under OXIDE1 too, with their
drawn area. Where an input reaches thin and thick gates together, the sum lets more metal onto it than its thin
gates alone would take. The A input of ``wevolt_upshift_1`` reaches 0.39 um2 of thin oxide beside 2.475 um2 of
thick oxide, and that of ``wevolt_upshift_2`` 0.39 um2 beside 3.465 um2, about seven and ten times as much
metal. The kit's deck passes such wiring too. The LEF gives no ``ANTENNAPARTIALMETALAREA``, so the metal inside
a cell is not counted in a block's antenna ratios.

``tests/test_lef.py`` compares the written areas of ``wevolt_inv_1``, ``wevolt_upshift_1`` and
``wevolt_clamp_1`` with sums written out in the test from the schematics' sizes and from the contact rules,
which give a source or drain 0.34 um long at a device end and 0.38 um long between two gates. Every pin of
every cell is compared with a second extraction that takes the antenna deck's own derivations of gate and
diffusion. Each written figure equals them within 5e-5 um2. The project's extraction of six of the kit's
cells gives the figures of the kit's own standard-cell LEF. OpenROAD reads the LEF after the kit's technology LEF with no
warning and holds the same areas, and its ``check_antennas`` finds 300 um of Metal3 on the A input of
``wevolt_inv_1`` past the ratio of 200 and 250 um within it. On a net driven by that cell's Y it requires the
ratio of 14279.6 that the technology LEF gives for 0.714 um2 of diffusion.

Changes from the design document
--------------------------------

The first cells moved two numbers of *Wevolt cross-supply cell library for SG13G2*, section Row template, and
added the edge and guard rules below.

.. list-table::
   :header-rows: 1
   :widths: 25 15 15 45

   * - Item
     - Design document
     - Template
     - Reason
   * - NWell band top
     - 8.34
     - 8.33
     - The P+ guard strip above the VDDH island needs NW.f (0.24 um) to the band and its contact Metal1 needs
       M1.e (0.22 um) to the 0.44 um VDD rail, which is wider than M1.e applies from. With the band top at
       8.34 the two cannot both hold, so the band top moves down by one grid step of 0.01 um. Rows sharing
       the VDD rail keep NW.b1 with wells 1.82 um apart.
   * - NMOS inset
     - 0.36
     - 0.46
     - The pSD of a 0.15 um side column must itself be pSD.a (0.31 um) wide, so it reaches 0.28 um into the
       cell, and the NMOS Activ keeps pSD.d from it. PMOS devices keep 0.36 um.
   * - pSD edges
     - PMOS and ``ptap1`` pSD past both side edges
     - ``ptap1`` pSD only
     - A PMOS pSD drawn past the side edges makes the side ``ntap1`` column P+ and opens the ring around the
       PMOS without breaking any rule. The PMOS pSD stops pSD.d1 short of the inner edge of its ring.
   * - VDDH guard
     - none
     - closed ``ptap1`` ring
     - Each VDDH island lies inside a closed ``ptap1`` ring tied to VSS, made of the inner segment, two
       guard columns and the guard strip, and holding no VDD well. It cuts the field leakage path from the
       island to every VDD well beside it and across the VDD rail.
   * - Metal1 edge gap
     - M1.b halved
     - M1.e halved for wide Metal1
     - Two abutted VDD straps, each 0.09 um from the edge, leave a 0.18 um notch in the merged rail. The kit's
       deck does not check notches against M1.e, but the gap now meets it.
