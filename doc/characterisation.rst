Characterisation
================

The timing and power views of every cell come from the project's own ngspice runs on the netlist that the
sign-off simulates. ``make`` extracts each drawn cell with ``signoff extract signoff/wevolt.toml``, which
writes ``build/extracted/CELL.spice`` with Magic's wiring capacitance and ``pre_layout=0``.
``python -m wevolt.characterise`` runs ngspice on those netlists at each corner of the specification and
writes the figures of each corner to ``build/characterise/CORNER.json``. ``python -m wevolt.liberty`` writes
``build/lib/wevolt_CORNER.lib`` from them, and ``python -m wevolt.verilog`` takes each specify delay from
``build/lib/wevolt_tt.lib``. ``make views`` copies the files into ``lib/`` and ``verilog/``, where they are
committed, and the sign-off's ``[[rebuilt]]`` entries compare the committed files with the built ones.

Corners
-------

The corners are those of the specification. Each run reads the kit's ``cornerMOSlv.lib`` and
``cornerMOShv.lib`` at the corner's section, with ``.option seed=1``, so that a run gives the same figures
every time.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16 36

   * - Corner
     - Models
     - VDD
     - VDDH
     - Temperature
   * - tt
     - ``mos_tt``
     - 1.20 V
     - 3.30 V
     - 25 C
   * - ss
     - ``mos_ss``
     - 1.08 V
     - 3.00 V
     - 125 C
   * - sf
     - ``mos_sf``
     - 1.08 V
     - 3.60 V
     - 125 C

Method
------

Each input swings between 0 V and its own supply, and each output is judged against its own supply, as the
cell's record gives them. The down-shifter's A and every pin of the clamp swing to VDDH, the up-shifters' A
to VDD. A delay runs from 50 % of the input's swing to 50 % of the output's. A slew runs between 10 % and 90 %
of the output's swing. The input is a straight ramp whose 10 to 90 % time is the table's input slew, so the
ramp lasts 1.25 times the slew.

An arc is an input that switches an output with the other inputs held at levels that let it. The characteriser
finds every such state from the record's function and measures each arc in each of them. A table entry takes
the state whose delay is greatest at that grid point, with that state's slew and energy. The clamp's A switches
Y only with ISO low and its ISO only with A high, so each of its arcs has one state. A pin that inverts in some
states and not in others is refused, since one timing sense cannot describe it.

Every grid point of an arc is one transient run. The input rises 20 ps after the start and falls again after a
half window of the ramp and a settling time of 4 ns for the logic cells, 6 ns for the down-shifter and 12 ns
for the up-shifters and the clamp. The run's maximum step is 10 ps, with ``method=gear``, ``reltol=1e-4``,
``abstol=1e-13`` and ``chgtol=1e-17``. The output must lie within 2 % of its swing of the starting rail when
each edge begins and of the other rail when its half window ends. A fast edge of the down-shifter's A couples
a short dip into Y that passes 90 % before the edge itself, so a slew is taken from the last passing of its
first threshold before the output's midpoint to the first passing of the second after it.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Figure
     - Method
   * - Delay and slew
     - From each edge of each grid point, as above, into ``cell_rise``, ``cell_fall``, ``rise_transition``
       and ``fall_transition``.
   * - Energy
     - The integral of each supply's voltage times its current over the edge's half window, less the mean
       leakage of the states before and after it over the same time, and less the load's C V\ :sup:`2` on a
       rising output, where the supply charges the load. It goes into ``rise_power`` and ``fall_power`` of an
       ``internal_power`` group of the output, in fJ.
   * - Capacitance
     - The charge that the input's source gives over each edge's half window, over the input's swing, at an
       input slew of 0.1 ns with 5 fF on every output, in every state of the other inputs. The greatest
       rising and falling figures are ``rise_capacitance`` and ``fall_capacitance``, and the greater of the two
       is ``capacitance``.
   * - Leakage
     - An operating point in every state of the inputs, with the power of every source, the inputs' sources
       included, since the gate leakage of a held input is drawn through its driver. Each state is a
       ``leakage_power`` group with its ``when``, and ``cell_leakage_power`` is their mean. The tie cells have
       one state.

Grid
----

Every table has the same grid of eight input slews and eight loads, so that each steep part of a table lies on
grid points.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Index
     - Values
   * - ``index_1``, input slew
     - 0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1 and 2 ns
   * - ``index_2``, load
     - 0.5, 1, 2, 5, 10, 20, 50 and 100 fF

The library's ``default_max_transition`` is the last input slew, 2 ns. Each output's ``max_capacitance`` is
the greatest load of the grid up to which no arc of the output gives a transition beyond 2 ns, so that a
cell it drives is never timed past its tables. In the Liberty files of commit 6b9b606 that is 100 fF for every output but the clamp's at ss, where
it is 50 fF.

Some entries are below zero. A slow input edge of the down-shifter passes half of VDDH after its input stage
has switched near half of VDD, so ``cell_rise`` reaches -0.335 ns at tt at 2 ns and 0.5 fF in the same files. An edge may give
charge back to a supply through the gate and overlap capacitance, as the down-shifter's ``rise_power`` and
the inverters' ``fall_power`` do. The rise plus fall energy of every grid point is above zero, and the
Liberty writer refuses a table pair whose sum is not.

Verilog delays
--------------

Each cell's Verilog model has a ``specify`` path for every arc, with the ``cell_rise`` and ``cell_fall``
entries of ``wevolt_tt`` at an input slew of 0.1 ns and a load of 10 fF, to 1 ps. A comment above each path
names the library and the entry.

Runs and failures
-----------------

A run of every cell at every corner holds 57 ngspice processes. One runs the leakage states and the capacitance
edges of a cell at a corner, and one runs the whole grid of an arc at a corner, point by point, in a single
process with one thread. Each process works in its own folder, ``build/characterise/CORNER/CELL_ARC``, which
keeps the deck and its log. A pool of threads runs as many processes at once as there are cores that this run
may use, as ``nproc`` counts them.

A run fails with the cell, corner and point named when ngspice prints an error line, when a waveform is
missing, cut before its stop time or garbled, when an output does not cross a threshold or has not settled,
or when a charge gives no capacitance. No figure file is written then, and the figures of an earlier run are
removed first. The Liberty writer refuses figures with a missing table, state or arc, a table of another
shape, a grid that is not rising finite numbers above zero, a value that is not a finite number, a slew or
capacitance of zero or less, a rise plus fall energy below zero, or an output whose transition passes the last
input slew at the least load. Each ngspice process reads an init file of its run folder that sets one thread,
whatever init folder the user's environment names.

Not characterised
-----------------

The Liberty files leave out three things that a later release may add. While Y holds, the clamp draws about
99 fJ a cycle at tt when ISO toggles with A low. With ISO high, it draws about 11 fJ at tt on a rise of A that
finds N_S discharged, as after a long hold with A low, and far less on the cycles of A that follow, since N_S
then stays charged. No input pin carries an ``internal_power`` group for these states, so a power analysis
counts nothing for them. The energy and the leakage of the cells on VDDH are given for all supplies together,
with no ``related_pg_pin``, so a per-rail analysis of a block cannot split VDD from VDDH. The leakage taken out
of an edge's energy is the mean of the states before and after it over the whole half window, which moves a
single edge's energy by up to 0.014 fJ with the window's length and cancels in the sum of both edges. The
figures of this section come from the decks of the ninth review of the design review table.

Checks
------

The sign-off's arcs check simulates again the delay and slew of each table at a grid point and at its sharp
bends, the pin capacitances, the leakage states and each input's energy, and its liberty check holds each
specify delay within its tables' range. The figures that it does not simulate again are compared here once with
a written-out calculation or a second simulation.

The comparisons are the tests of ``tests/test_cross_checks.py``, which read the committed ``lib/wevolt_tt.lib``
and ``lib/wevolt_ss.lib`` and the extracted netlists. The figures below come from the characterisation run that
wrote the Liberty files of commit 3cddf8d, and the sign-off figure from the sign-off run of commit 91a1cee. Each bound catches a factor of two. The rows between grid points and
of the load's energy also catch swapped rising and falling tables, and the leakage row swapped states.

.. list-table::
   :header-rows: 1
   :widths: 26 30 14 14 16

   * - Comparison
     - Second computation
     - Liberty
     - Second
     - Bound
   * - ``wevolt_inv_1`` at tt, A to Y, between grid points at 0.07 ns and 7 fF
     - the table interpolated bilinearly against a fresh sweep run at that point
     - ``cell_rise`` 52.34 ps, ``cell_fall`` 49.36 ps, ``rise_transition`` 57.68 ps, ``fall_transition``
       45.38 ps
     - 52.44, 49.59, 56.81 and 44.53 ps
     - 2.5 %
   * - ``wevolt_upshift_1`` at ss, A to Y, at the same point
     - the same
     - 840.37, 1104.56, 331.86 and 201.84 ps
     - 841.83, 1105.13, 332.63 and 202.41 ps
     - 0.5 %
   * - Capacitance of A of ``wevolt_inv_1`` at tt
     - the oxide capacitance of the kit's PSP cards ``sg13g2_lv_nmos_psp`` and ``sg13g2_lv_pmos_psp`` over
       each gate's charge width and length, the overlap and fringe at the source and twice at the drain, and
       the extracted wiring on A with the coupling to Y counted twice
     - 5.307 fF
     - 6.087 fF
     - 30 %
   * - Rise plus fall energy of ``wevolt_inv_1`` at tt, 0.01 ns and 0.5 fF
     - VDD times the charge that a swing of Y takes from VDD, from the extracted wiring on Y, the coupling
       to A, the drains' overlap and the junction charge of the kit's cards over the drains' areas and
       perimeters
     - 5.940 fJ
     - 6.979 fJ
     - 30 %
   * - Supply energy of a rising Y of ``wevolt_inv_1`` at tt, from 0.5 to 100 fF at 0.01 ns
     - the difference of the loads times VDD\ :sup:`2`
     - 143.82 fJ
     - 143.28 fJ
     - 5 %
   * - Leakage of ``wevolt_inv_1`` at tt, A low and A high
     - the mean power of VDD and A over the last 100 ns of a 200 ns transient hold
     - 0.042744 and 0.087979 nW
     - 0.0427442 and 0.0879795 nW
     - 10 %

The interpolation error of the inverter's tables rises to about 3.4 % at 0.3 ns and 30 fF and at 1.5 ns and
70 fF, so the 2.5 % bound holds at the chosen point only. The estimate of the inverter's input capacitance
with the drawn gate length in place of the cards' charge length is 7.5 fF, since the cards shorten the charge
length where ``pre_layout=0``. The toggle bench of the sign-off run measures the input capacitance of
``wevolt_upshift_1`` at tt as a second simulation of its own, 30.39 fF against 30.31 fF in the Liberty file.

The specify delays are compared with the table entries that their comments name by the tests of
``tests/test_verilog.py``, which read both files.

Budget
------

The characterisation of the ten cells with signal pins at the three corners, 57 ngspice processes, took
9.3 core-minutes and 293 s of wall time in the characterise stage of ``.ci/run`` at commit 91a1cee on two
cores, against a budget of 24 core-minutes. The characteriser prints the core-minutes of its ngspice
processes at the end of each run.
