Benches
=======

The library's own benches measure what the kit's checks do not. They find how fast an up-shifter toggles,
how much charge it takes to upset it, how much margin its pull-down has at the worst supply ratio, how low VDD
may fall before the input can no longer write it, what it draws from VDDH while VDD is off, and how far apart
the diffusions of its two storage nodes lie. They also find how fast the down-shifter toggles, how high the
clamp's output rises and what the clamp draws from VDDH while VDD is off, and how high Y rises when ISO is
released with A low. Each is a ``[[bench]]`` entry of ``signoff/wevolt.toml`` that the sign-off runs at the
corners of the rows that name its figures, on the netlist that the sign-off extracts from the drawn cell. Every
run uses one ngspice thread and a folder of its own.

The simulating benches are Python commands in ``wevolt/measure/`` around SPICE fixtures in ``benches/``. A
fixture holds the supplies, the input source and the load, and places the cell as ``Xdut in out low high 0
dut``. The command writes a ``dut`` subcircuit that puts the cell's ports on these nodes, adds the stimulus
and the measures, and reads the figures that ngspice prints. A port that has no node of its own is tied to one,
as the clamp's ISO is tied to ``high``. The release bench drives ISO instead, from a further ``dut`` port
``iso``, and its fixture places the cell as ``Xdut in out low high 0 iso dut``. A supply that the cell has no
port for is still the fixture's source, so the down-shifter's input swings to ``high`` although the cell has no
VDDH. Any ngspice error line, a missing or repeated figure, a measure that found nothing where one is needed, a
netlist without the cell, or a port that is neither placed nor tied fails the bench.

.. list-table::
   :header-rows: 1
   :widths: 12 20 36 32

   * - Bench
     - Fixture and command
     - Method
     - Figures
   * - toggle
     - ``benches/toggle.sp``, ``wevolt.measure.toggle``
     - A square wave with 20 ps edges drives the input from 0 V to the input's own supply, VDDH for the
       down-shifter and VDD for the other cells, and 10 fF loads the output. The frequency is bisected
       on a log scale between 10 MHz and 5 GHz to within 1 %. A frequency passes when, in each of the four
       periods after sixteen periods of settling, the output rises to 90 % and falls to 10 % of its own
       supply.
     - ``CELL_mhz``, the highest passing frequency, and ``CELL_input_ff``, the charge that the input source
       gives over one rising edge divided by the input's swing.
   * - qcrit
     - ``benches/qcrit.sp``, ``wevolt.measure.qcrit``
     - With the input held low and then high, a double-exponential current with a rise constant of 10 ps and
       a fall constant of 150 ps is drawn out of the struck node when it is high and driven into it when it is
       low. The charge is bisected on a log scale between 1 fC and 1 pC to within 1 %. An upset is Y crossing
       half of VDDH at any time after the strike, or, where the struck node is a storage node, X or XB on the
       wrong side of half of VDDH 2 ns after the strike. Y carries 10 fF.
     - ``CELL_NODE_fc`` for X, XB, Y and A_N, the greatest charge that caused no upset, the least over both
       input states.
   * - margin
     - ``benches/margin.sp``, ``wevolt.measure.margin``
     - One rising and one falling input edge of 20 ps, 10 ns apart, with 20 fF on the output. Each delay runs
       from half of VDD at the input to half of the output's supply. The rows run it at VDD 1.08 V and VDDH
       3.60 V, at -40 and 125 C. An edge that never comes counts as the whole window.
     - ``CELL_rise_ns``, ``CELL_fall_ns`` and ``CELL_delay_ns``, the slower of the two.
   * - write
     - ``benches/write.sp``, ``wevolt.measure.write``
     - VDD and the input's high level are set together, and the input rises and falls once, 300 ns apart, with
       20 fF on the output. The cell writes when the output crosses half of its supply after each edge. VDD
       is bisected on a log scale between 0.60 V and 1.32 V to within 0.5 %.
     - ``CELL_vdd_v``, the least VDD at which both edges write.
   * - sequence
     - ``benches/sequence.sp``, ``wevolt.measure.sequence``
     - Three cases for an up-shifter: VDD and the input fall together after the input was high, the same after
       it was low, and VDDH rises while VDD stays off. The clamp has ISO tied to VDDH, and so asserted, in five
       cases. VDD falls while A stays at VDDH, at half of VDDH and at 0 V, and VDDH rises while VDD stays off,
       with A rising with it and with A at 0 V. The supplies step over 10 us, the cell settles for 1 us, and the
       second levels are then held for 1 s, starting from the node levels that the ramp ended at. Each case
       runs at the corner's temperature and at 125 C.
     - ``CELL_vddh_na``, the greatest VDDH current at the end of a ramp or a hold, over every case and
       temperature. For the clamp also ``clamp_1_y_v``, the highest Y over the ramp, its settling and the
       hold.
   * - release
     - ``benches/release.sp``, ``wevolt.measure.release``
     - VDD and VDDH are at the corner's levels and A is at 0 V. ISO is asserted at VDDH and falls to 0 V,
       over 20 ps in one case and over 500 ns in the other, and the cell then settles for 200 ns. Y carries
       10 fF. The run is at the corner's temperature.
     - ``clamp_1_release_y_v``, the highest Y from the start of the edge to the end of the settling, the
       higher of the two cases. A ``worst:`` line names that case.
   * - spacing
     - ``benches/spacing.py``
     - The layout's own connectivity names the Activ of X and XB, and KLayout measures the least distance
       between them.
     - ``CELL_nodes_um``.

``CELL`` is the cell's name without ``wevolt_``, and ``kit_buf_1`` or ``kit_levelup`` for the kit's cells.

Searches
--------

The toggle and critical-charge searches look for the greatest value at which the test holds, and first try
the upper bound and then the lower one. The write search looks for the least value at which the test holds,
and tries the lower bound first. A search that holds at its first bound reports that bound, which is then a
proven bound of the figure, and prints a ``bound:`` line in the bench's log. A search that fails at its
second bound reports that bound and prints a ``bound:`` line too. Otherwise it reports a value at which the
test held, within the search's resolution of one at which it failed.

The searches take the values at which the test holds as one range. A latch whose storage node no longer settles
at high rates breaks this in the toggle search. The output inverter can still amplify the storage node's partial
swing to both levels of Y, so the test holds again above a rate at which it failed, and the search may end
there. ``tests/test_benches.py`` holds such a case, the variant "loads 1.2 times" of the document
*Up-shifter*, section Second drive, as a test that is expected to fail.

Special cases
-------------

The sequence bench ramps with time steps of at most 1 ns and holds with steps of up to 10 ms. With long steps
through the ramp, the implicit integration damps the latch's own unstable mode, and a keeper latch powered by
VDDH alone stays balanced between its states and draws about 100 uA, which no real cell does, since the latch
resolves within nanoseconds. ``tests/test_benches.py`` shows both sides of this on a latch without wiring
capacitance.

The release bench takes time steps of at most 5 ps with the 20 ps edge and 100 ps with the 500 ns edge.
With steps of 20 ps and 10 ns, the highest Y of the clamp of commit 5091f16 in
``tests/cases/benches/clamp.spice`` reads 0.5 % and 18 % low at tt, 25 C.

A mismatch sample draws its parameters once, from ``.option seed=N`` in the model header that the sign-off
writes for the sample.

The kit's reference cells
-------------------------

The toggle, critical-charge and margin benches run the kit's ``sg13g2_buf_1`` and ``sg13g2_LevelUp`` in the
same runs as the library's cells, so that every ratio comes from one run. ``sg13g2_buf_1`` comes from the
sign-off's extraction. ``signoff extract`` looks kit cells up in the standard-cell schematics and does not
find ``sg13g2_LevelUp``, which is in the IO library, so ``wevolt/measure/reference.py`` extracts it. It
flattens the cell from the kit's IO GDS, runs Magic with the kit's setup and the sign-off's extraction
settings, adds ``pre_layout=0`` to every transistor as the sign-off's own extractions do, names the inner nets
``net2``, ``net3`` and ``net4`` by their place in the circuit, and refuses a result whose transistors differ
from the kit's CDL. ``make`` writes it to ``build/reference/sg13g2_LevelUp.spice``. The pending row
``kit_levelup_route`` keeps the sign-off's own route open.

Second routes
-------------

``tests/test_benches.py`` checks each kind of figure against a second route, on small netlists in
``tests/cases/benches/`` at tt, 25 C, VDD 1.2 V and VDDH 3.3 V.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Figure
     - Second route
     - Bar
   * - strike charge and sense
     - The strike current into a 1 pF capacitor gives a voltage step of the stated charge, downward from a
       high node and upward into a low one.
     - within 5 %
   * - toggle rate
     - The output's extremes at the found frequency reach 10 % and 90 % of the output's supply, and at 1.02
       times that frequency they do not, for the up-shifter against VDDH and for the down-shifter against VDD.
       The down-shifter's input reaches VDDH.
     - as stated
   * - input capacitance
     - A 10 fF capacitor on the input of a cell with a VDD input and of one with a VDDH input.
     - within 2 %
   * - delay
     - Both delays recomputed by linear interpolation from the waveform that the bench writes.
     - within 2 %
   * - VDDH current with VDD off
     - An operating point from the node levels at the end of the hold.
     - within 10 %
   * - clamp output and VDDH current
     - A divider of 9 kohm from VDDH to Y and 1 kohm from Y to VSS in the clamp's place gives Y at a tenth of
       VDDH and draws VDDH over 10 kohm.
     - within 0.1 %
   * - highest clamp output over a ramp or a release
     - In the clamp's place, a behavioural Y of 4 P s (1 - s) peaks at P halfway through the ramp or the edge
       and is 0 V at both ends. Here s is VDD's share of 1.2 V in the sequence bench and ISO's share of VDDH in the
       release bench. P is 1.001 times the row's limit in one run and the limit over 1.001 in the other.
     - within 0.1 %, and on the side of the limit that P is on
   * - VDDH current with A at half of VDDH
     - A behavioural VDDH current of the same form in A's share of VDDH, which reaches its peak only in the
       case with A at half of VDDH, at 1.001 times the row's limit and at the limit over 1.001.
     - within 0.1 %, and on the side of the limit that the peak is on
   * - release stimulus
     - ISO measured in the release deck falls from VDDH to 0 V with its 90 % to 10 % time at 0.8 times the
       edge, while A stays at 0 V.
     - within 0.1 %
   * - least VDD that writes
     - VDD and the held input rise together from 0.6 V over 20 us with the latch preset the other way, in
       each direction, and the later of the two flips is taken.
     - within 30 mV
