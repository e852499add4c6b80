Up-shifter
==========

``wevolt_upshift_1`` passes a signal from the VDD domain to the VDDH domain, Y = A. Its schematic is
``cells/wevolt_upshift_1.cdl``, which gives every device's model, terminals and size. The generator
``wevolt/cells/generator.py`` draws it with the island family's plan ``UPSHIFT`` of ``wevolt/cells/island.py``.

Ports
-----

The port table of the document *Cells*, section Up-shifters, gives the ports of both up-shifters with their
directions and supplies. VDD and VSS are the Metal1 rails at the top and the bottom of the row, and VDDH is the
Metal3 track across the middle of the row.

Circuit
-------

An LV inverter makes A_N from A, and a second LV inverter makes A_B from A_N. Two HV NMOS pull-downs, MN2 on X
driven by A and MN1 on XB driven by A_N, set a latch of cross-coupled HV PMOS loads, MP1 on X and MP2 on XB.
Two weak cross-coupled HV NMOS keepers, MN4 on X gated by XB with its source on A_N and MN5 on XB gated by X
with its source on A_B, make the latch a pair of cross-coupled inverters on VDDH. An HV inverter, MN3 and MP3,
drives Y from X.

The pull-downs are sized at the sf corner with VDD at 1.08 V and VDDH at 3.60 V, where the NMOS whose gate
swings to VDD is weakest against the PMOS whose gate swings to VDDH. MP1 is wider than MP2 because X's high
state is the one that a strike upsets first, through the output inverter.

Each keeper holds the low node of the latch through a gate at VDDH, which raises the charge that a strike
must bring to that node. Its source is the input side that turns the keeper's node off. When A rises, A_B
rises with it and MN5 lets go of XB, so that XB rises through MP2 without a fight, and when A falls, A_N
rises and MN4 lets go of X in the same way. With VDD off, A_N and A_B sit near 0 V, and the keepers hold the
latch's low node, so the output stage sees a full level and draws no current. The keepers are narrow and
long, so that the pull-downs overcome them at the worst supply ratio.

When VDDH rises with VDD off, the latch resolves to either state, so Y comes up at either level, and once VDD
goes off Y keeps its last value. A line that must be low while VDD is off needs ``wevolt_clamp_1`` with ISO.

Layout
------

The NMOS band holds, from the left, MN0, MN6, MN5, MN1, MN3, MN4 and MN2, so that the XB devices lie left of
the output NMOS and the X devices right of it. The keepers' gates are contacted over the gate itself, since
both of their diffusions carry signals. MN2's outer column is a source, over which the VDDH stack stands. The
VDDH island holds MP1, MP3 and MP2, and reaches to the end of the HV NMOS row. The generator slides the HV PMOS
group through the island's free room, which costs no width, before it slides the HV NMOS group, until the
channel routes. Inner ``ptap1`` contacts are strapped to VSS over source columns of the HV NMOS row that keep
M1.b from every gate pad, so that no ring Activ lies more than 6 um from a contact.

The cell is 43 sites wide, 20.64 um by 9.24 um, and the HV NMOS row sets the width, at 15.23 um for its five
devices. Its outline is the area of the LEF, the Liberty and the sign-off's lvs figure, which the document
*Cells*, section Sizes, gives. In the sign-off run of commit 6213217, the cell's GDS bounding box with the rail
and well overhangs is 202.41 um2, the figure of the specification's area row. That stretch row is bounded by the
95.19 um2 of the kit's ``sg13g2_LevelUp`` and is missed.

Figures
-------

The table's figures come from the sign-off run named in its caption, made by ``.ci/run`` on a clean clone. Its
benches, which the document *Benches* describes, ran on the netlists that the sign-off extracts, with the kit's
cells in the same runs of each bench. ``wevolt_upshift_2`` is the second drive of section `Second drive`_. Every row of the specification
that names either up-shifter is met, except the stretch row of the first cell's area that section `Layout`_
gives. An entry such as above 1000 is the upper bound of a search that held at that bound.

.. list-table:: Figures of the sign-off run of commit 6213217
   :header-rows: 1
   :widths: 30 10 16 16 16 12

   * - Figure
     - Corner
     - ``wevolt_upshift_1``
     - ``wevolt_upshift_2``
     - ``sg13g2_LevelUp``
     - ``sg13g2_buf_1``
   * - highest toggle rate into 10 fF (MHz)
     - tt / ss
     - 892 / 480
     - 903 / 477.5
     - 815 / 375
     - above 5000 / 3782
   * - delay rise / fall at 1.08 V, 3.60 V, 125 C (ns)
     - sf
     - 1.06 / 1.18
     - 1.00 / 1.15
     - 1.74 / 1.87
     -
   * - slower edge at 1.08 V, 3.60 V, -40 and 125 C (ns)
     - tt / ss / sf
     - 1.00 / 1.28 / 1.18
     - 0.98 / 1.26 / 1.15
     - 1.26 / 1.77 / 1.87
     -
   * - slower edge, worst of 30 mismatch samples at each of -40 and 125 C (ns)
     - sf
     - 1.22
     - 1.19
     - 2.26
     -
   * - least VDD that writes at -40, 27 and 125 C (V)
     - sf
     - 0.92 / 0.92 / 0.89
     - 0.93 / 0.92 / 0.89
     - 0.95 / 0.92 / 0.83
     -
   * - critical charge of X (fC)
     - tt / ss / sf
     - 97.6 / 73.0 / 103.7
     - 135.8 / 99.6 / 143.3
     - 48.4 / 35.7 / 47.4
     -
   * - critical charge of XB (fC)
     - tt / ss / sf
     - above 1000 / 563.6 / 103.7
     - above 1000 / 619.4 / 136.7
     - above 1000 / 615.3 / 70.6
     -
   * - critical charge of Y into 10 fF (fC)
     - tt / ss / sf
     - 118.6 / 80.2 / 129.5
     - 203.5 / 133.1 / 223.7
     - 180.2 / 120.2 / 198.1
     -
   * - critical charge of A_N (fC)
     - tt / ss / sf
     - above 1000 / above 1000 / 469.8
     - above 1000 / above 1000 / 388.9
     - above 1000 at each
     -
   * - critical charge of A_B (fC)
     - tt / ss / sf
     - above 1000 at each
     - above 1000 at each
     -
     -
   * - VDDH current with VDD off, worst case held 1 s (nA)
     - tt / ss / sf
     - 0.45 / 0.26 / 0.49
     - 0.73 / 0.38 / 0.90
     -
     -
   * - input capacitance (fF)
     - tt
     - 30.4
     - 37.5
     - 19.2
     - 2.65
   * - least distance between the Activ of X and XB (um)
     -
     - 3.02
     - 4.22
     -
     -

The critical charge of X of either up-shifter is at least twice the kit's at every corner. That of XB of
``wevolt_upshift_1`` is below the kit's at ss, where the kit's narrow loads leave its XB held by a stronger
pull-down than its load. The input capacitance includes the charge that the coupling of the A trunk to the X
trunk, which swings the other way, draws over the edge.

The toggle search can end above a rate that fails, as the document *Benches*, section Searches, describes. In
this run, every rate that the search tried below a toggle figure of either up-shifter passed, and every rate
that it tried above one failed. The run does not test the rates between those that the search tried.

Variants
--------

The choice among circuits was made with the same benches on schematic variants that carry the wiring
capacitance of the drawn cell, a capacitor on a net that a variant lacks left out. The table comes from
``benches/variants.py --extracted build/extracted/wevolt_upshift_1.spice``, run with the script and the cell
of the commit that brings this table, after ``signoff extract signoff/wevolt.toml wevolt_upshift_1``. Every
variant carries the inverter from A_N to A_B. The drawn cell's wiring is heavier than that of the first cell,
so the first cell reads slower here than in its own extraction. The worst sample is over 30 mismatch samples at
each of -40 and 125 C at sf, and the least VDD that writes is the greatest over -40, 27 and 125 C at sf.

.. list-table::
   :header-rows: 1
   :widths: 20 10 8 12 8 11 12 12 7

   * - Variant
     - Toggle tt / ss (MHz)
     - Slower edge at sf (ns)
     - Worst sample (ns)
     - Least VDD that writes (V)
     - X tt / ss / sf (fC)
     - XB tt / ss / sf (fC)
     - VDDH current with VDD off, tt / ss / sf (nA)
     - Input (fF)
   * - first cell
     - 562 / 270
     - 3.72
     - 4.59, 51 past 3 ns
     - 0.964
     - 72 / 55 / 70
     - 862 / 276 / 76
     - 97760 / 4156 / 123200
     - 27.8
   * - latch 1.6 times
     - 717 / 312
     - 2.71
     - 3.26, 5 past 3 ns
     - 0.955
     - 91 / 69 / 89
     - 967 / 228 / 95
     - 98120 / 61900 / 123100
     - 31.5
   * - latch 1.6 times, keepers 0.3/1.5 on VSS
     - 671 / 303
     - 3.32
     - 5.04, 37 past 3 ns
     - 1.070
     - 98 / 74 / 104
     - 405 / 295 / 108
     - 0.39 / 0.11 / 0.49
     - 31.5
   * - keepers on VSS
     - 800 / 452
     - 1.98
     - 2.39
     - 1.040
     - 109 / 82 / 113
     - 595 / 381 / 111
     - 0.42 / 0.12 / 0.51
     - 33.6
   * - keepers on VSS, 0.3/1.0
     - 840 / 423
     - 2.08
     - 2.74
     - 1.060
     - 108 / 81 / 115
     - 359 / 261 / 107
     - 0.42 / 0.12 / 0.51
     - 33.6
   * - keepers on VSS, MP1 0.9 um
     - 860 / 379
     - 3.15
     - 4.96, 17 past 3 ns
     - 1.070
     - 116 / 86 / 113
     - 607 / 151 / 106
     - 0.42 / 0.12 / 0.51
     - 33.6
   * - keepers on A_N and A_B, MN3 1.5 um in two fingers
     - 810 / 431
     - 1.31
     - 1.38
     - 0.923
     - 109 / 82 / 111
     - above 1000 / 386 / 112
     - 0.46 / 0.29 / 0.52
     - 33.6
   * - chosen, keepers on A_N and A_B
     - 781 / 420
     - 1.33
     - 1.41
     - 0.923
     - 105 / 79 / 112
     - above 1000 / 516 / 112
     - 0.46 / 0.29 / 0.52
     - 33.6
   * - keepers on A_N and A_B, pull-downs 4.4 um
     - 1077 / 415
     - 1.65
     - 1.77
     - 0.958
     - 104 / 78 / 104
     - 545 / 119 / 104
     - 0.42 / 0.28 / 0.49
     - 31.2
   * - keepers on A_N and A
     - 785 / 418
     - 1.33
     - 1.41
     - 0.926
     - 105 / 79 / 112
     - above 1000 / 516 / 112
     - 0.42 / 0.11 / 0.51
     - 42.8

Only the keeper latches hold the VDDH current with VDD off under 100 nA. With the keepers' sources on VSS, the
keeper on the node being pulled up holds it until the other node falls to the keeper's trip point, so the
input writes the latch only from 1.04 V, and a wider MP1 crosses into the margin row's failure. Sourcing the
keepers from the input side lets each keeper go as its node is released, which lowers the least VDD that
writes to 0.92 V and the slower edge to 1.33 ns. Sourcing MN5 from A instead of A_B works as well but adds
about 9 fF to the input. Pull-downs of 4.4 um would save a finger of each but bring the least VDD that writes
to 0.96 V and XB to 119 fC at ss. An output NMOS of 1.5 um in two fingers raises X by about 3 fC at ss and
costs 0.83 um of the HV NMOS row, two sites, so the cell takes 1.1 um in one finger. Two other circuits of
the first landing's review were not run again here. An inverting C-element output draws microamperes with
VDD off, and a pull-down on XB gated from the VDDH domain needs a further pin.

The variants' transistors carry no drawn junction areas, so their figures differ from the sign-off's on the
extraction by up to about 15 %. They serve to compare the variants with each other.

Second drive
------------

``wevolt_upshift_2`` is the up-shifter with twice the output drive. Its schematic is
``cells/wevolt_upshift_2.cdl``, which gives every device's size. It has the ports, nets, device names, models
and lengths of ``wevolt_upshift_1``, so the generator draws it with the same plan and floorplan.

The output stage is twice that of the first cell. It loads X, which rises only through MP1, so the latch is
widened 1.4 times with it. The keepers are widened by the same factor at their length of 1.5 um, and the input
inverters are those of the first cell.

The pull-downs keep an odd number of fingers, because MN2 starts with its drain and must end on the source
column under the VDDH stack. Seven fingers are therefore the next step above the first cell's five. The cell
is 52 sites wide, 24.96 um by 9.24 um. The HV NMOS row sets the width, at 19.38 um for its five devices. MN3's
second finger adds 0.83 um to it and the pull-downs' four further fingers 3.32 um.

The sizes were chosen with the benches on schematic variants, as for the first cell. The figures come from
``benches/variants.py --cell wevolt_upshift_2 --extracted build/extracted/wevolt_upshift_1.spice --scale 1.2``,
run at the commit that brings this section, with its script and schematic, after
``signoff extract signoff/wevolt.toml wevolt_upshift_1``. The second drive has no extraction yet, so every
variant carries the wiring capacitance of the first cell's extraction scaled by 1.2, the ratio of the chosen
cell's width to the first's. The five-finger variants, 21.60 um wide, thus carry more wiring than their own
layout would. Every variant has the doubled output stage and keepers of 1.5 um length on A_N and A_B. Each
variant's width is that of its schematic drawn by the generator at the same commit. The variant with wider
inverters has MN0 1.5 um, MP0 3.0 um, MN6 0.75 um and MP6 1.5 um, the others the first cell's inverters.

.. list-table::
   :header-rows: 1
   :widths: 34 18 12 12 12 12

   * - Variant
     - Pull-downs, W (um) / fingers
     - MP1 (um)
     - MP2 (um)
     - Keepers (um)
     - Width (sites)
   * - first cell's latch
     - 5.5 / 5
     - 0.8
     - 0.72
     - 0.3
     - 45
   * - loads 1.2 times
     - 5.5 / 5
     - 0.97
     - 0.87
     - 0.36
     - 45
   * - loads 1.5 times
     - 5.5 / 5
     - 1.2
     - 1.08
     - 0.3
     - 45
   * - chosen, latch 1.4 times
     - 7.7 / 7
     - 1.12
     - 1.0
     - 0.42
     - 52
   * - latch 1.4 times, keepers 0.3 um
     - 7.7 / 7
     - 1.12
     - 1.0
     - 0.3
     - 52
   * - latch 1.4 times, loads 2 times
     - 7.7 / 7
     - 1.6
     - 1.44
     - 0.42
     - 52
   * - latch 1.4 times, inverters 1.5 times
     - 7.7 / 7
     - 1.12
     - 1.0
     - 0.42
     - 53
   * - latch 1.8 times
     - 9.9 / 9
     - 1.44
     - 1.3
     - 0.54
     - 59

The toggle rate is given into the bench's 10 fF and into 20 fF. The worst sample and the least VDD that writes
are taken as in the first cell's table, and no sample of any variant is past 3 ns.

.. list-table::
   :header-rows: 1
   :widths: 18 9 9 7 7 8 11 12 11 8

   * - Variant
     - Toggle tt / ss (MHz)
     - Toggle into 20 fF, tt / ss (MHz)
     - Slower edge at sf (ns)
     - Worst sample (ns)
     - Least VDD that writes (V)
     - X tt / ss / sf (fC)
     - XB tt / ss / sf (fC)
     - VDDH current with VDD off, tt / ss / sf (nA)
     - Input (fF)
   * - first cell's latch
     - 696 / 363
     - 663 / 355
     - 1.53
     - 1.63
     - 0.923
     - 119 / 90 / 127
     - above 1000 / 758 / 129
     - 0.60 / 0.35 / 0.78
     - 36.7
   * - loads 1.2 times
     - 1077 (past a failure) / 405
     - 1070 (past a failure) / 400
     - 1.73
     - 1.85
     - 0.952
     - 131 / 98 / 134
     - 828 / 204 / 129
     - 0.62 / 0.39 / 0.80
     - 36.7
   * - loads 1.5 times
     - 696 / 332
     - 679 / 328
     - 2.20
     - 2.38
     - 0.988
     - 147 / 107 / 132
     - 224 / 106 / 135
     - 0.66 / 0.39 / 0.89
     - 36.7
   * - chosen, latch 1.4 times
     - 781 / 410
     - 744 / 400
     - 1.33
     - 1.40
     - 0.926
     - 146 / 108 / 154
     - above 1000 / 571 / 151
     - 0.77 / 0.44 / 0.94
     - 41.4
   * - latch 1.4 times, keepers 0.3 um
     - 800 / 415
     - 762 / 403
     - 1.35
     - 1.42
     - 0.923
     - 144 / 107 / 151
     - above 1000 / 556 / 145
     - 0.75 / 0.40 / 0.94
     - 41.4
   * - latch 1.4 times, loads 2 times
     - 1090 (past a failure) / 408
     - 748 / 403
     - 1.79
     - 1.91
     - 0.976
     - 175 / 128 / 161
     - 313 / 128 / 166
     - 0.80 / 0.48 / 0.96
     - 41.4
   * - latch 1.4 times, inverters 1.5 times
     - 855 / 447
     - 815 / 433
     - 1.26
     - 1.33
     - 0.929
     - 146 / 108 / 154
     - above 1000 / 567 / 151
     - 0.73 / 0.41 / 0.93
     - 43.7
   * - latch 1.8 times
     - 815 / 431
     - 776 / 420
     - 1.24
     - 1.30
     - 0.923
     - 170 / 124 / 180
     - above 1000 / 575 / 179
     - 0.90 / 0.52 / 1.02
     - 46.1

The first cell's latch meets every row with the doubled output stage, but its slower edge at sf grows to
1.53 ns and its toggle rate at ss falls to 363 MHz. Wider loads on the first cell's pull-downs speed the rise
of X, but the pull-downs then fight a stronger load. The slower edge grows to 1.73 and 2.20 ns, and the least
VDD that writes rises to 0.952 and 0.988 V, past its row of 0.97 V at 1.5 times. The latch widened 1.4 times as
a whole keeps the first cell's slower edge of 1.33 ns, its worst sample of 1.40 ns and its least VDD that
writes, 0.926 V against 0.923 V, which is within the search's step. It raises the critical charge at ss to
108 fC on X and 571 fC on XB, and costs seven sites. The first cell's figures here are those of its own study,
whose wiring was not scaled. With the first cell's keepers of 0.3 um the latch toggles 1 to 3 % faster, and
its critical charges are 1 to 4 % lower. Loads twice as wide on the 1.4 times pull-downs bring the least VDD
that writes to 0.976 V, past its row. Input inverters 1.5 times as wide gain 36 MHz at ss and 0.07 ns at sf
for one site and 2.3 fF of input. A latch 1.8 times as wide gains 20 MHz at ss for seven further sites.
Neither is taken.

Three toggle figures at tt, marked past a failure, lie above a rate that fails. Well above the rate at which Y
first misses a level, the latch no longer settles. At 1077 MHz in "loads 1.2 times", X swings between about a
third and four fifths of VDDH as the pull-downs turn on and off, and the output inverter amplifies that swing to
both levels of Y in every period. The bench counts that as a pass, and its search, which takes the passing
rates as one range, can end there. Run at fixed rates on the same variant netlists at the same commit, the
swing deck of ``wevolt/measure/toggle.py`` passes "loads 1.2 times" at 700 MHz and fails it at 720 MHz into
10 fF, and passes it at 600 MHz and fails it at 700 MHz into 20 fF. It passes "latch 1.4 times, loads 2 times"
at 760 MHz and fails it at 780 MHz into 10 fF. Every other toggle figure of the table passed at 0.6, 0.75,
0.85, 0.92 and 0.97 times its value in the same fixed-rate runs. As in the first cell's study, the figures
serve to compare the variants with each other.

Section `Figures`_ gives the sign-off figures of the drawn ``wevolt_upshift_2`` beside those of
``wevolt_upshift_1``.
