Cells
=====

The first release holds fourteen row cells on ``wevolt_site``. Every cell is 9.24 um tall and a whole number
of 0.48 um sites wide, carries the VSS and VDD rails on Metal1, and closes a ``ptap1`` ring around its NMOS and
an ``ntap1`` ring around its PMOS. A cell that uses VDDH holds its PMOS in a VDDH island inside a ``ptap1``
guard ring and takes VDDH from its own Metal3 track. Signal pins are on Metal1 in the channel between the two
device bands. The schematic of each cell is ``cells/CELL.cdl``, and its devices and sizes are given there once.

One generator, ``wevolt/cells/generator.py``, draws every cell with devices in the same steps. It searches for
a placement whose channel routes, and then draws the rings and the guard, the devices, the supplies, and the
channel with the pins and labels. Each family supplies only its plan. The plans of class ``Gate`` in
``wevolt/cells/gate.py`` draw the cells on VDD, which are the down-shifter, the inverters, the buffers and the
tie cells. Such a plan tries the least width and then up to two sites more, and it prefers row offsets whose
port pins land on a Metal2 track or stand clear of the tracks. The plans of class ``Island`` in
``wevolt/cells/island.py`` draw the cells with a VDDH island, which are the up-shifters and the clamp. Such a
plan keeps the width and slides the HV PMOS group through the island's free room before it slides the HV NMOS
group. ``wevolt/cells/support.py`` draws the tap and fill cells, which hold no device.

Each cell's record in ``wevolt/library.py`` names its plan, its function and the supply of each signal pin, and
the clamp's record names its enable pin too. The port names, their order and their directions come from the
``.SUBCKT`` and ``*.PININFO`` lines of the schematic. The generator refuses a schematic whose ports or
directions are not those of the cell, a device its plan does not place, a size past a rule of the kit's rule
table and a net the channel router cannot place, and it writes nothing for a refused cell.

Summary
-------

Section `Sizes`_ gives each cell's size and area. The kit's nearest cell is 3.78 um tall.

.. list-table::
   :header-rows: 1
   :widths: 22 30 18 30

   * - Cell
     - Function
     - Supplies
     - Kit's nearest cell
   * - ``wevolt_upshift_1``
     - Y = A, A at VDD, Y at VDDH
     - VDD, VDDH, VSS
     - ``sg13g2_LevelUp`` (IO library)
   * - ``wevolt_upshift_2``
     - Y = A, as ``wevolt_upshift_1`` with twice the output drive
     - VDD, VDDH, VSS
     - ``sg13g2_LevelUp`` (IO library)
   * - ``wevolt_downshift_1``
     - Y = A, A at VDDH, Y at VDD
     - VDD, VSS
     - none
   * - ``wevolt_clamp_1``
     - Y = A & !ISO, all at VDDH
     - VDDH, VSS
     - none
   * - ``wevolt_inv_1``, ``wevolt_inv_2``
     - Y = !A
     - VDD, VSS
     - ``sg13g2_inv_1``, ``sg13g2_inv_2``
   * - ``wevolt_buf_1``, ``wevolt_buf_2``
     - X = A
     - VDD, VSS
     - ``sg13g2_buf_1``, ``sg13g2_buf_2``
   * - ``wevolt_tiehi``, ``wevolt_tielo``
     - L_HI = 1, L_LO = 0
     - VDD, VSS
     - ``sg13g2_tiehi``, ``sg13g2_tielo``
   * - ``wevolt_tap``
     - ties both wells, row end cap
     - VDD, VSS
     - none
   * - ``wevolt_fill_1``, ``wevolt_fill_2``, ``wevolt_fill_4``
     - fill of one, two and four sites
     - VDD, VSS
     - ``sg13g2_fill_1``, ``sg13g2_fill_2``, ``sg13g2_fill_4``

The clamp also carries the VDD rail, which no device of it uses, because the rails run through every row.

Up-shifters
-----------

The document *Up-shifter* describes ``wevolt_upshift_1``, its circuit, layout and figures. ``wevolt_upshift_2``
has the same circuit and floorplan, with the output stage and the latch scaled together, as section Second
drive of that document describes.

.. list-table:: ``wevolt_upshift_1`` and ``wevolt_upshift_2``
   :header-rows: 1
   :widths: 15 20 15 50

   * - Port
     - Direction
     - Supply
     - Function
   * - A
     - input
     - VDD
     - data in
   * - Y
     - output
     - VDDH
     - Y = A
   * - VDD, VDDH, VSS
     - supply
     -
     -

Down-shifter
------------

``wevolt_downshift_1`` takes a VDDH input on a thick-oxide inverter powered from VDD, MN0 and MP0, whose
gate oxide stands the full VDDH swing. An LV inverter, MN1 and MP1, restores the sense and drives Y. The cell
uses no VDDH supply, so it needs no island, and a 3.3 V line may drive A while VDD is off. The thick-oxide
devices stand at the left end of both rows under one ThickGateOx region each. MP0 is almost five times as wide
as MN0, since its gate drive is only VDD while MN0's is VDDH. The input stage still switches near half of VDD,
not near half of VDDH.

.. list-table:: ``wevolt_downshift_1``
   :header-rows: 1
   :widths: 15 20 15 50

   * - Port
     - Direction
     - Supply
     - Function
   * - A
     - input
     - VDDH
     - data in, swinging to VDDH
   * - Y
     - output
     - VDD
     - Y = A
   * - VDD, VSS
     - supply
     -
     -

Clamp
-----

``wevolt_clamp_1`` is built of three HV stages. An inverter, MN4 and MP4, makes ISO_N. A NAND2 of A and
ISO_N, MN0 and MN3 in series and MP0 and MP3 in parallel, makes A_N. A NOR2 of A_N and ISO, MN1 and MN2 in
parallel and MP1 and MP2 in series through Y_S, makes Y, so that Y = A while ISO is low. While ISO is asserted,
MN2 holds Y at VSS and MP1 is off, whatever A does, and MP3 holds A_N high, so that an input at a middle level
draws no current and A_N needs no change when ISO is released with A low. Y therefore does not glitch on the
release. Every device is powered from VDDH, so the clamp holds a 3.3 V line low while VDD is off or ramping.
ISO must come from the VDDH domain.

MP2 is drawn 0.45 um long, since its source Y_S is a signal and its gate contact stands over the gate, which at
0.40 um would come closer than a branch pitch to the source and drain columns. MN0, whose source N_S is a
signal too, is contacted over its gate in the same way. MN4 has two fingers, so that its second source column
is free for a strap to the inner ``ptap1`` segment. The cell has no VDD well, so its guard ring closes on the
left as on the right, strapped to VSS from the lower ring up.

.. list-table:: ``wevolt_clamp_1``
   :header-rows: 1
   :widths: 15 20 15 50

   * - Port
     - Direction
     - Supply
     - Function
   * - A
     - input
     - VDDH
     - data in
   * - ISO
     - input
     - VDDH
     - isolation enable, asserted high
   * - Y
     - output
     - VDDH
     - Y = A & !ISO
   * - VDD, VDDH, VSS
     - supply
     -
     - VDD is the rail only

Inverters and buffers
---------------------

``wevolt_inv_1`` is one LV inverter, and ``wevolt_inv_2`` the same with both devices in two fingers.
``wevolt_buf_1`` and ``wevolt_buf_2`` are two LV inverters in series through A_N. The second stage of
``wevolt_buf_2`` has two fingers per device.

.. list-table:: ``wevolt_inv_1`` and ``wevolt_inv_2``
   :header-rows: 1
   :widths: 15 20 15 50

   * - Port
     - Direction
     - Supply
     - Function
   * - A
     - input
     - VDD
     - data in
   * - Y
     - output
     - VDD
     - Y = !A
   * - VDD, VSS
     - supply
     -
     -

.. list-table:: ``wevolt_buf_1`` and ``wevolt_buf_2``
   :header-rows: 1
   :widths: 15 20 15 50

   * - Port
     - Direction
     - Supply
     - Function
   * - A
     - input
     - VDD
     - data in
   * - X
     - output
     - VDD
     - X = A
   * - VDD, VSS
     - supply
     -
     -

Tie cells
---------

Each tie cell drives its output through a device whose gate is held by a diode-connected device of the
other kind, so no gate oxide connects to the output. In ``wevolt_tiehi`` the diode-connected NMOS MN0 holds
L_HI_N at VSS and the PMOS MP0 drives L_HI to VDD. In ``wevolt_tielo`` the diode-connected PMOS MP0 holds
L_LO_N at VDD and the NMOS MN0 drives L_LO to VSS.

.. list-table:: ``wevolt_tiehi`` and ``wevolt_tielo``
   :header-rows: 1
   :widths: 15 20 15 50

   * - Port
     - Direction
     - Supply
     - Function
   * - L_HI
     - output
     - VDD
     - constant 1 (``wevolt_tiehi``)
   * - L_LO
     - output
     - VDD
     - constant 0 (``wevolt_tielo``)
   * - VDD, VSS
     - supply
     -
     -

Tap and fill cells
------------------

``wevolt_tap`` is the library's tap and row end cap. It fills both device bands with a contacted ``ptap1``
block on VSS and a contacted ``ntap1`` block in the VDD well, edge to edge. The fill cells carry the rails, the
lower ring, pSD and a VDD well with a contacted ``ntap1`` segment, so that a fill between two cells with
VDDH islands leaves no untied well. No cell needs an interior tap, since every cell ties its wells through its
own rings. Their ports are VDD and VSS.

Power intent in the Liberty files
---------------------------------

The Liberty files mark the shifters and the clamp so that a flow reading UPF can insert and keep them. Each
``pg_pin`` is a supply port of the cell's schematic, its LEF and its Verilog model, which declares the supply
ports under ``USE_POWER_PINS``. No supply is written to the Liberty alone. A signal pin relates to its own
supply where the cell has that supply. Otherwise it relates to the cell's one power pin, whose stage takes the
pin, and its ``input_signal_level`` names the supply of the driving domain. The voltage ranges span the least
and the greatest level of each supply over the corners of the specification.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Cell
     - Attributes
   * - ``wevolt_upshift_1``, ``wevolt_upshift_2``
     - ``is_level_shifter``, ``level_shifter_type : LH``, ``input_voltage_range (1.08, 1.2)``,
       ``output_voltage_range (3, 3.6)``. A is the ``level_shifter_data_pin`` at level VDD and relates to VDD.
       Y is at level VDDH and relates to VDDH.
   * - ``wevolt_downshift_1``
     - ``is_level_shifter``, ``level_shifter_type : HL``, ``input_voltage_range (3, 3.6)``,
       ``output_voltage_range (1.08, 1.2)``. A is the ``level_shifter_data_pin`` at level VDDH and relates to
       VDD, the supply of its thick-oxide input stage. Y is at level VDD and relates to VDD.
   * - ``wevolt_clamp_1``
     - ``is_isolation_cell``. A is the ``isolation_cell_data_pin`` and ISO the ``isolation_cell_enable_pin``.
       Y carries ``clamp_0_function : "ISO"``, so ISO is asserted high and holds Y at 0. Every signal pin
       relates to VDDH.

The cells that cross supplies carry ``dont_use``, so that synthesis maps no logic onto them. A block
instantiates them by name, or a flow reading UPF inserts them. Their VDD ``pg_pin`` is the
``std_cell_main_rail``, the rail that the row shares.

The Liberty writer takes the clamp's enable sense and held level from its function. It refuses a clamp record
that names no enable pin or whose function holds the output at no single level while the enable is asserted,
a shifter whose supplies do not shift the way its family does, a shifter with other than one data input and
one output, an output at a level the cell has no supply for, and a level that no ``voltage_map`` names.
OpenSTA and Yosys parse the three files with no warning. They do not judge these attributes, which
``tests/test_liberty.py`` holds against the records, and OpenSTA reports ``dont_use`` on exactly these cells.

Figures
-------

The benches that the document *Benches* describes measure the down-shifter and the clamp beside the
up-shifters, whose figures the document *Up-shifter* gives. The table's figures come from the sign-off run
named in its caption, made by ``.ci/run`` on a clean clone, whose benches ran on the netlists that the sign-off
extracts. Every row of the table passes.

.. list-table:: Figures of the sign-off run of commit 6213217
   :header-rows: 1
   :widths: 22 40 14 24

   * - Row
     - Figure
     - Corner
     - Value
   * - ``downshift_1_toggle``
     - highest toggle rate of ``wevolt_downshift_1`` into 10 fF, with A swinging to VDDH (MHz)
     - tt / ss
     - 2488 / 1476
   * - ``clamp_1_off``
     - highest Y of ``wevolt_clamp_1`` while VDD is off and ISO is asserted, with VDDH ramped over 10 us (V)
     - tt / ss / sf
     - 0.074 / 0.057 / 0.056
   * - ``clamp_1_off_current``
     - VDDH current of ``wevolt_clamp_1`` while VDD is off and ISO is asserted (nA)
     - tt / ss / sf
     - 0.16 / 0.10 / 0.23
   * - ``clamp_1_release``
     - highest Y of ``wevolt_clamp_1`` while ISO is released with A low (V)
     - tt / ss / sf
     - 0.011 / 0.010 / 0.012

The highest Y with VDD off comes while VDDH ramps up from 0 V over 10 us, before the clamp's devices conduct.
A faster ramp of VDDH lifts Y higher through coupling. The down-shifter's input capacitance, as the toggle
bench measures it over the input's swing, is 7.2 fF at tt in the same run.

Sizes
-----

The sizes are those that the LEF check of the sign-off run reads from the cells' LEF, and the areas are
that run's ``CELL.area_um2`` figures. The kit's areas are the sizes in its standard-cell LEF. The kit ships
no LEF of ``sg13g2_LevelUp``, so its area is the bound of the specification's stretch row ``upshift_1_area``. A
cell of the kit is 3.78 um tall, against 9.24 um here, because the two rings, the well band and the channel of
six trunk tracks take the height that the hardening needs.

.. list-table:: Sizes and areas in the sign-off run of commit 6213217
   :header-rows: 1
   :widths: 24 10 18 16 32

   * - Cell
     - Sites
     - Size (um)
     - Area (um2)
     - Kit's nearest cell, area (um2)
   * - ``wevolt_upshift_1``
     - 43
     - 20.64 by 9.24
     - 190.71
     - ``sg13g2_LevelUp``, 95.19
   * - ``wevolt_upshift_2``
     - 52
     - 24.96 by 9.24
     - 230.63
     - ``sg13g2_LevelUp``, 95.19
   * - ``wevolt_downshift_1``
     - 13
     - 6.24 by 9.24
     - 57.66
     - none
   * - ``wevolt_clamp_1``
     - 30
     - 14.40 by 9.24
     - 133.06
     - none
   * - ``wevolt_inv_1``
     - 4
     - 1.92 by 9.24
     - 17.74
     - ``sg13g2_inv_1``, 5.44
   * - ``wevolt_inv_2``
     - 5
     - 2.40 by 9.24
     - 22.18
     - ``sg13g2_inv_2``, 7.26
   * - ``wevolt_buf_1``
     - 6
     - 2.88 by 9.24
     - 26.61
     - ``sg13g2_buf_1``, 7.26
   * - ``wevolt_buf_2``
     - 7
     - 3.36 by 9.24
     - 31.05
     - ``sg13g2_buf_2``, 9.07
   * - ``wevolt_tiehi``
     - 4
     - 1.92 by 9.24
     - 17.74
     - ``sg13g2_tiehi``, 7.26
   * - ``wevolt_tielo``
     - 4
     - 1.92 by 9.24
     - 17.74
     - ``sg13g2_tielo``, 7.26
   * - ``wevolt_tap``
     - 2
     - 0.96 by 9.24
     - 8.87
     - none
   * - ``wevolt_fill_1``
     - 1
     - 0.48 by 9.24
     - 4.44
     - ``sg13g2_fill_1``, 1.81
   * - ``wevolt_fill_2``
     - 2
     - 0.96 by 9.24
     - 8.87
     - ``sg13g2_fill_2``, 3.63
   * - ``wevolt_fill_4``
     - 4
     - 1.92 by 9.24
     - 17.74
     - ``sg13g2_fill_4``, 7.26
