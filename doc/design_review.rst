Design review findings
======================

This table holds the failing cases found in the library's design, a row each, with the case's severity, the
fix taken or the reason for none, and the test or run that covers it. The cases come from the *Design review
of the plan*, which read *Wevolt cross-supply cell library for SG13G2*, from the reviews of later changes and
from the project's own tests and runs. A case whose part is not built yet names the part that will cover it.
The sign-off run is ``signoff run signoff/wevolt.toml``, and its open items are in ``signoff/pending``.
Section `Reviews`_ says who read which change.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Test or run
   * - 1
     - An ``ntap1`` segment or pSD drawn flush at a side edge fails NW.e and pSD.c1 beside a cell with PWell
       at the edge, a fill well of one site fails NW.a, and a VDDH ring at the edge shorts VDDH to a VDD
       neighbour.
     - serious
     - NWell 0.24 um past each side edge that carries the VDD well and pSD 0.03 um past both side edges,
       VDDH islands 2.04 um inside each side edge with their ring closed inside, and a fill with a contacted
       VDD well segment.
     - The kit's deck holds NW.e, NW.a, NW.b1 and pSD.c1, so sign-off drc (each cell between taps) and
       abutment (every pair of the fourteen cells in every flip side by side, a VDD cell beside each VDDH
       cell among them) judge them. ``tests/test_template.py`` on well_overhang, psd_overhang and
       island_inset. ``tests/test_structure.py`` places each fill between every ordered pair of cells with a
       VDDH island in every flip, and finds closed rings and every other well NW.a wide and tied.
   * - 2
     - Two HV cells mirrored about a shared VSS rail put their ThickGateOx under TGO.e apart.
     - serious
     - ThickGateOx at least 0.43 um from every cell edge, HV NMOS Activ from 0.70.
     - The kit's deck holds TGO.e, so sign-off abutment judges it in rows sharing each rail.
       ``tests/test_template.py`` on tgo_inset and hv_nmos. ``tests/test_structure.py`` finds the ThickGateOx
       of every drawn cell 0.43 um or more inside each edge, and that of every pair of the up-shifters, the
       down-shifter and the clamp, mirrored about a shared VSS rail, TGO.e apart at every site offset.
   * - 3
     - LV NMOS Activ from 0.40 um is under pSD.j from the lower ring's pSD.
     - moderate
     - LV NMOS Activ from 0.48, PMOS by pSD.i and pSD.d1 from its ring.
     - The kit's deck holds pSD.j and pSD.i, so sign-off drc (each cell between taps) judges them on every
       LV cell, the up-shifters' input inverters, the down-shifter, the inverters, the buffers and the tie
       cells. ``tests/test_template.py`` on lv_nmos and lv_pmos.
   * - 4
     - Ring Activ more than 6 um from a contact breaks LU.d and LU.d1 in cells wider than about 6 um.
     - serious
     - Ring contacts strapped to their supply at columns the router keeps free.
     - The kit's deck holds LU.d and LU.d1, so sign-off drc (each cell between taps) and abutment (every
       pair and flip) judge them on every drawn cell, the clamp and the second up-shifter included. The deck
       walks the tie in steps and lets a reach of up to about 6.09 um pass (row 32). ``tests/test_island.py``
       measures the largest distance from the inner ``ptap1`` segment to a contact in each up-shifter and the
       clamp.
   * - 5
     - A channel of four trunk tracks cannot hold the up-shifter's five crossing nets.
     - serious
     - Row height 9.24 um with six trunk tracks free of ring contacts.
     - ``tests/test_router.py`` routes the up-shifter's channel. Sign-off lvs on ``wevolt_upshift_1``.
   * - 6
     - The stock flow removes buffers and puts VDD buffers on the 3.3 V ports.
     - serious
     - Only Wevolt views, no port buffers, no timing-driven placement, dont-touch on every instance and net.
     - Not built yet. The routed block and its two netlist checks cover it.
   * - 7
     - The critical-charge search never ends on XB, and current into a high node cannot upset it.
     - serious
     - Current out of a high node and into a low node, bisection between 1 fC and 1 pC.
     - Not built yet. The qcrit bench and its tests cover it.
   * - 8
     - The up-shifter sized at ss is short of margin at sf.
     - moderate
     - An sf corner with its own Liberty, sizing at sf, margin rows at every corner.
     - Sign-off logic at sf passes for ``wevolt_upshift_1``. The margin bench is not built yet.
   * - 9
     - A second up-shifter with only a wider output stage fails the toggle row at ss.
     - moderate
     - The latch is scaled with the output stage.
     - Not built yet. The toggle and qcrit rows of ``wevolt_upshift_2`` cover it.
   * - 10
     - At the kit's sizing node X falls short of 50 fC, and the area row is out of reach.
     - moderate
     - Latch HV devices at 1.5 times the kit's widths with no added node capacitance, and the area row kept
       as a stretch row.
     - The qcrit and toggle benches are not built yet. The area stretch row is printed by sign-off.
   * - 11
     - The CI budget does not fit two cores.
     - serious
     - Budget kept in core-minutes, and ``.ci/run`` staged with its wall times and ``nproc`` printed.
     - ``tests/test_ci.py`` on the stage timings and the stop at the first failing stage.
   * - 12
     - With the NWell band top at 8.34 the P+ guard strip above the VDDH island cannot keep NW.f to the
       band and M1.e to the VDD rail at once.
     - moderate
     - The band top moves to 8.33, given in the template's changes.
     - ``tests/test_template.py`` on guard_strip and nwell. Sign-off drc (each cell between taps) on
       ``wevolt_upshift_1``.
   * - 13
     - An NMOS 0.36 um from the side edge breaks pSD.d to the side column's pSD, which pSD.a makes 0.31 um
       wide.
     - moderate
     - NMOS inset 0.46 um, given in the template's changes.
     - ``tests/test_template.py`` on nmos_inset. Sign-off drc (each cell between taps) on
       ``wevolt_upshift_1``.
   * - 14
     - A PMOS pSD drawn past the side edges makes the side ``ntap1`` column P+ and opens the ring around
       the PMOS, which no rule check sees.
     - serious
     - The PMOS pSD stops pSD.d1 short of the inner edge of its ``ntap1`` ring, and only ``ptap1`` pSD
       reaches past the side edges.
     - ``tests/test_structure.py`` checks that every PMOS lies inside a closed ``ntap1`` ring and every NMOS
       inside a closed ``ptap1`` ring, in each cell and in abutted pairs and flips, and reports planted cuts
       in each ring. It refuses a layout whose gates lack the layers that classify them or differ in number
       from the schematic's fingers. The inverter beside the clamp is checked when both are drawn.
   * - 15
     - A VDDH island 1.80 um from a VDD well has only PWell under field oxide between them, which trapped
       charge can invert.
     - serious
     - A closed ``ptap1`` guard tied to VSS surrounds each VDDH island, with a strip between the island and
       the VDD rail, so that no VDD well lies inside the guard.
     - ``tests/test_structure.py`` checks the guard in each cell and in rows sharing the VDD rail.
   * - 16
     - With VDD off after the input was high, node X of the up-shifter is held by nothing and drifts up
       until the HV output stage conducts from VDDH. A sizing run on the schematic showed a current in the
       microampere range, above the 100 nA row, and no sizing removed it.
     - serious
     - Still open. It needs a circuit change in the latch, which changes the design and takes its own review.
     - The sequence bench is not built yet, and the off-current rows stay in ``signoff/pending``.
   * - 17
     - At sf and 125 °C the extracted up-shifter takes about 2.2 ns to rise and 2.3 ns to fall, longer than
       the 2 ns vector that sign-off's logic check takes by default.
     - minor
     - The cell's vector step is set to 6 ns in the sign-off configuration. The delay itself is bounded by
       the margin row at 3.0 ns.
     - Sign-off logic at sf. An ngspice run of the logic deck at sf, with the input held 18 ns, measured
       the two delays to half of VDDH.
   * - 18
     - Two abutted VDD straps 0.09 um from the side edges leave a notch of 0.18 um in the merged rail, under
       M1.e, which the kit's deck does not check inside one polygon.
     - minor
     - Metal1 wider than M1.e_w or running more than M1.e_cr along a side edge keeps half of M1.e from it,
       and other Metal1 half of M1.b.
     - The generator keeps the gap from M1.e by construction. The kit's M1.e measures Metal1 against its own
       wide part with shielding, so it judges a narrow line beside a wide one but neither a notch inside one
       merged polygon nor two wide lines facing each other (row 31). No sign-off item covers this case, and
       the own test of the edge gap was removed with the other checks of kit rules (row 23).
   * - 19
     - The structure check asked for NWell past every side edge, which the row template's island rule does not give
       at the edge beside a VDDH island, so it reported the up-shifter beside every neighbour.
     - minor
     - A neighbour's well may face a bare edge only where the cell beside it holds a VDDH island covering
       the well's height. The check then holds the overhang to NW.b1 from the island, NW.b from other wells
       and NW.f from ``ptap1``. A second reviewer read this change and asked for the last two spacings and
       the covering island.
     - The kit's deck holds NW.b and NW.f, so sign-off abutment (every pair and flip side by side) judges
       them at the up-shifter's bare edge beside each neighbour. Its NW.b1 cannot judge the island (row 24),
       so ``tests/test_structure.py`` holds the island NW.b1 from the neighbour's well in every pair and
       flip. The rest of the own check of this row was removed with the other checks of kit rules (row 23).
   * - 20
     - Track 20 lies on the VDD strap over a VDD well and within M1.b of the guard strip's Metal1 over a
       VDDH island.
     - minor
     - Pins of such cells use tracks 2 to 19 there, as the template states. The up-shifter's pins lie on
       the channel tracks.
     - Sign-off lef and drc on ``wevolt_upshift_1``.
   * - 21
     - OpenROAD stops in pin access with DRT-0073 on Y of ``wevolt_upshift_1``, because the LEF writes Y's
       Metal2 branches to OBS, which blocks every Via1 landing on its Metal1 trunk.
     - serious
     - Each LEF PIN holds every shape of its net on Metal1 to Metal3, found by a netlist extraction of the
       GDS with the kit's layer derivations and connections, and OBS holds the metal of inner nets only.
     - ``tests/test_pin_access.py`` runs OpenROAD's pin access on every drawn cell in all four orientations
       and fails on the library LEF of ed2d37e, kept in ``tests/cases/lef/``. ``tests/test_lef.py``.
       Sign-off lef.
   * - 22
     - The template put the vertical tracks on site centres, while the kit's technology LEF gives Metal2
       OFFSET 0, so a port trunk widened to two of the template's tracks could miss the tracks that
       OpenROAD makes in the block.
     - moderate
     - The site width, the Metal1 pitch and the vertical offset are read from the technology LEF, and port
       trunks reach two tracks at x = 0.48 k. Contacts of ring segments at the side edges stay on the site
       centres.
     - ``tests/test_template.py``, ``tests/test_router.py`` on the nearer landing pair in both orders, and
       ``tests/test_pin_access.py`` on the template's tracks.
   * - 23
     - Own code checked NW.b, NW.f, TGO.e, LU.d, LU.d1 and Metal1 gaps across cell edges again, which the
       sign-off's drc and abutment checks run from the kit's deck.
     - minor
     - These checks and their tests were removed. ``wevolt/structure.py`` keeps the closed rings, the VDDH
       guard and the island spacing of row 24, which the kit's deck does not judge.
     - Sign-off drc (each cell between taps) and abutment (every pair and flip).
   * - 24
     - The kit's DRC deck joins VDD, VDDH and VSS through the channels of its Activ, so its NW.b1 (different
       net) takes every well of a cell for one net and judges NW.b only. A layout with a VDDH island 1.70 um
       from a VDD well across a shared rail drew no report in a run of the kit's three decks made once outside
       the repository.
     - serious
     - The structure check holds each VDDH island NW.b1 from every NWell that does not merge with it, in
       each cell, in every pair and flip side by side, and in rows sharing either rail at every site offset.
     - ``tests/test_structure.py``, with wells planted at NW.b1 and one grid step closer on either side of
       the island.
   * - 25
     - The ring check found no PMOS gate in an up-shifter drawn without NWell or without pSD, and passed it.
     - serious
     - Gates of neither polarity are refused, the gate count of each device kind must equal the fingers of
       the schematic, and a cell with no Activ is refused.
     - ``tests/test_structure.py``.
   * - 26
     - The spacing bench took its probe points from a file that the generator wrote and read the netlist
       only for the names X and XB, so a netlist cut before ``.ends`` still gave 3.02 um and a binary one
       ended in a traceback.
     - moderate
     - The nodes are the layout's own nets, extracted with the kit's layer connections and paired with the
       schematic's X and XB by KLayout's netlist comparer. The netlist is read strictly.
     - ``tests/test_spacing.py`` and ``tests/test_extract.py``. Sign-off spec row upshift_1_spacing, which
       equals the hand calculation of 3.02 um.
   * - 27
     - The floorplan's device check, the port and model checks of the up-shifter generator and the router's
       pick of the nearer landing pair could each be broken with every test still passing, and the gate pad
       reach, the grid and the pitches were typed into the package.
     - minor
     - A test for each guard. The values are read from the kit or derived from the device primitives.
     - ``tests/test_upshift.py``, ``tests/test_router.py`` and ``tests/test_template.py``.
   * - 28
     - Above and below, the sign-off's abutment array sets each cell over itself and a sample of the others,
       532 of the 1,416 junctions of the three drawn cells at site offsets.
     - minor
     - No change. A run of the kit's three decks with the sign-off's options on all 1,416 junctions (every
       ordered pair, side orientation, shared rail and site offset) found no violation, so no kit rule
       breaks at a junction that the array leaves out. TGO.e across the VSS rail holds with no margin at
       0.86 um, which the sampled up-shifter pairs show.
     - The run on the three drawn cells, made once outside the repository and not committed. It is to be
       made again as cells are added.
   * - 29
     - A port labelled on two pieces of metal that the cell does not join went into the LEF as one PIN piece
       and one OBS piece, and a piece joined to a port only through a well or a diffusion would have gone
       into its PIN.
     - moderate
     - The LEF writer traces pins through metal and vias only, as a router sees them, and refuses a port
       labelled on pieces that the cell does not join.
     - ``tests/test_lef.py``.
   * - 30
     - The pin access test asked for one access point on cells set apart, and took its cells and its
       horizontal offset from values of its own.
     - minor
     - It asks for two access points on each signal pin, the template's two track crossings, with the cells
       abutted in rows sharing a rail, every cell that the build draws, and the template's offsets, which now
       include the Metal1 offset of the technology LEF. The router's port trunk still counts Metal2 track
       crossings without looking at other nets' Metal2, so on the up-shifter's Y trunk all four crossings it
       counts lie under Metal2 of other nets, and OpenROAD lands on the trunk ends and on Y's branches.
     - ``tests/test_pin_access.py``. The router's count is not mended here.
   * - 31
     - The kit's M1.e judges a narrow line beside a wide one only. Two separate lines 0.5 um wide, 0.18 um
       apart over 1.6 um, drew no report in a run of the deck made once outside the repository.
     - moderate
     - No change in this repair. The cells meet M1.e by construction, the VDD strap at 0.11 um from the side
       edge giving 0.22 um to a mirrored neighbour's. No check covers the case.
     - None. It is listed as an open point.
   * - 32
     - In a run of the deck made once outside the repository, the kit's LU.d and LU.d1 passed a substrate tie
       whose reach past its contact is 6.02 um and reported one of 6.12 um, since the deck walks in steps of
       0.21 um.
     - minor
     - No change. The removed own walk held 6.00 um, and its ``tie_reach`` run at ed2d37e measured 5.59 um
       on ``wevolt_upshift_1``, whose layout this change leaves as it was.
     - Sign-off drc, with the deck's step as stated.
   * - 33
     - KLayout's netlist comparer pairs two nets told apart only by device sizes at a guess, marks the pair
       with a warning and still reports a match, so the spacing bench could measure a wrong pair of nodes.
     - minor
     - A pair of nets that is not a plain match is refused.
     - ``tests/test_spacing.py`` on two like devices whose gates carry no label.
   * - 34
     - A contacted Activ pad under a storage node's trunk that is no transistor's source or drain lies on no
       net in the kit's connections, so the spacing bench would leave such a junction out of the node.
     - minor
     - The bench refuses contacted Activ that is neither a source or drain nor a tap.
     - ``tests/test_spacing.py`` with such a pad added to the up-shifter.
   * - 35
     - After extraction the first up-shifter reached 43 fC on X at ss, under the 50 fC row, toggled at 0.94
       times the kit's LevelUp at ss, and with VDD off after A was high let X drift up until the output stage
       drew 4.7 uA from VDDH at 125 C (findings 13 and 14 of the review at the first landing).
     - serious
     - Cross-coupled HV NMOS keepers of 0.3/1.5 um hold the latch's low node through a gate at VDDH, with
       their sources on A_N and on A_B from a new LV inverter (row 39). The pull-downs grow to 5.5 um, the
       loads to 0.8 um on X and 0.72 um on XB, and the output NMOS to 1.1 um. The ports stay A, Y, VDD, VDDH
       and VSS. ``doc/upshift.rst`` gives the variants compared and the figures.
     - Sign-off rows ``upshift_1_toggle``, ``upshift_1_qcrit_x``, ``upshift_1_qcrit_xb``,
       ``upshift_1_qcrit_y``, ``upshift_1_qcrit_a_n``, ``upshift_1_qcrit_a_b``, ``upshift_1_margin``,
       ``upshift_1_margin_mismatch``, ``upshift_1_write`` and ``upshift_1_off_current``, all met in the
       sign-off run of commit b050ce3.
   * - 36
     - The sequence bench, when it ramped the supplies with the hold's long time steps, left a keeper latch
       without wiring capacitance balanced between its states with VDDH up and VDD off, drawing about 97 uA at
       25 C for the whole second in a run made once outside the repository. A latch resolves from that balance in nanoseconds, and the implicit
       integration with long steps damps the mode that would tip it.
     - moderate
     - The ramp runs with steps of at most 1 ns and a settling time of 1 us, and the hold starts from the node
       levels that the ramp ended at.
     - ``tests/test_benches.py``, on the keeper latch without wiring capacitance, with the bench's steps and
       with steps of half the ramp.
   * - 37
     - ``signoff extract`` looks kit cells up in the standard-cell schematics and finds no
       ``sg13g2_LevelUp``, which is in the IO library, so the sign-off cannot extract the kit cell that the
       up-shifter is compared with.
     - moderate
     - ``wevolt/measure/reference.py`` flattens the cell from the kit's IO GDS, extracts it with Magic at the
       sign-off's settings, adds ``pre_layout=0`` to its transistors, and refuses a result that differs from
       the kit's CDL. Its delay at tt with 20 fF came out at 555.5 ps, beside the 553 ps of the review at
       the first landing. The pending row ``kit_levelup_route``, whose reason starts with 'tool:', keeps the
       sign-off's own route open.
     - ``tests/test_reference.py``. The delay comparison was a run made once outside the repository.
   * - 38
     - Widened for the new latch, the up-shifter's inner ``ptap1`` segment lay 10 um from its nearest contact
       in the middle of the HV NMOS row, which LU.d1 refuses, and the VDDH stack stood over an X drain of
       MN2, where no branch could pass it.
     - serious
     - The generator straps the inner segment to VSS over source columns of the HV NMOS row that keep M1.b
       from every gate pad, until no gap between contacts exceeds twice LU.d. MN2 starts with a drain, so that
       its outer column, under the stack, is a source, and the island reaches the end of the HV NMOS row.
     - Sign-off drc and abutment; ``tests/test_island.py`` on the straps' reach, their distance to the gate
       pads, a refusal when no column is within reach, and the column under the stack.
   * - 39
     - With the keepers' sources on VSS, the keeper on the node being pulled up holds it until the pull-down
       has taken the other node to the keeper's trip point, so at sf with VDDH at 3.6 V the input wrote the
       latch only from a VDD of 1.03 to 1.04 V, 40 to 65 mV under the slow corners' 1.08 V. The first cell
       and the kit's LevelUp write from about 0.9 V.
     - serious
     - MN4's source is on A_N and MN5's on A_B, from an LV inverter of 0.5/1.0 um on A_N. A keeper then lets
       go of the node that its input side releases, and both still hold the low node with VDD off, since
       A_N and A_B sit near 0 V. The least VDD that writes at sf fell to 0.92 V. Sourcing MN5 from A directly
       did as well but added about 9 fF to the input in the variant run of ``doc/upshift.rst``.
     - Sign-off row ``upshift_1_write``; ``doc/upshift.rst``, section Variants.
   * - 40
     - The margin bench runs at a VDD of 1.08 V only, where 1.2 to 1.8 ns looked like room under 3 ns, while
       the cell stopped switching 40 mV lower.
     - moderate
     - A write bench finds the least VDD at which the input writes the latch both ways within 300 ns, at sf
       and -40, 27 and 125 C, against a row of at most 0.97 V, 10 % under the slow corners' VDD.
     - Sign-off rows ``upshift_1_write`` and ``kit_levelup_write``; ``tests/test_benches.py``, with a slow
       supply ramp as the second route.
   * - 41
     - The toggle bench judged four periods after two of settling. On the keeper latch at tt it passed
       1467 MHz although every frequency from 1023 to 1365 MHz failed, and over 60 periods at 1467 MHz Y stuck
       high from the sixth. The bisection never tried 1467 MHz, so the reported figures were right.
     - moderate
     - The bench settles for sixteen periods before it judges four. It does not count output edges against
       input edges, and it does not try twice the found frequency after the search, which the reviewer also
       proposed.
     - ``tests/test_benches.py``, the toggle tests and their second route.
   * - 42
     - When VDDH rises with VDD off, the latch resolves to either state, so Y comes up high in some mismatch
       samples (7 of 40 at sf and 125 C with a 100 us ramp), and after VDD goes off Y keeps its last value.
       The current stays under 0.6 nA.
     - minor
     - ``doc/upshift.rst`` says that Y is a valid but unknown level at power-up without VDD and holds its last
       value once VDD is off. A line that must be low then needs ``wevolt_clamp_1`` with ISO.
     - The sequence bench's current row; no row judges Y's level.
   * - 43
     - The sign-off's area stretch row reads the GDS bounding box with its rail and well overhangs, while the
       LEF, the Liberty and the lvs figure give the outline.
     - minor
     - ``doc/upshift.rst`` gives both.
     - Sign-off lvs figure and the ``upshift_1_area`` stretch row.
   * - 44
     - The keepers' gate contacts, placed over the gate because both of their diffusions now carry signals,
       brought pins of X and of XB on the two sides of the channel within 0.41 um of each other at every
       offset that the generator tried, and the router refused two Via1 on one trunk closer than V1.b.
     - moderate
     - The router joins branches of one net that stand closer than two Via1 may with a Metal2 bridge across
       the trunk, as tall as the branch ends, and puts one Via1 on the trunk for them.
     - ``tests/test_router.py`` on a bridged pair, a pair just a via pitch apart, and a bridge beside another
       net's branch on each side of Mn.b; sign-off drc and lvs on the up-shifter.
   * - 45
     - On the drawn cell the charge into A over a rising edge is 30.4 fF in the sign-off run of commit
       b050ce3, against 19.2 fF for the kit's LevelUp. The A trunk runs beside the X trunk over about 11 um,
       with 2.6 fF between them, and X swings 3.3 V the other way.
     - minor
     - No change. The router does not weigh the coupling of neighbouring trunks. The figure stands in the
       ``upshift_1_input`` stretch row.
     - Sign-off stretch row ``upshift_1_input``.
   * - 46
     - The router's overflow report crashed with a KeyError, in place of a RouteError, for a net whose nets
       above it took the last track before it was ever tried, as the first keeper layouts did.
     - minor
     - The report names such a net as having no track left below the nets above it.
     - ``tests/test_router.py`` on a chain of three nets over two tracks.
   * - 47
     - The pin access test found no access pattern for ``wevolt_tiehi`` in flipped rows (DRT-0085 after
       DRT-0087 on the MX and R180 instances), while its output branch stood 0.06 um off a Metal2 track. A
       scan of the PMOS offset found the same from 0.06 to 0.105 um off the track, and access from 0.11 um.
     - moderate
     - The generator of cells on VDD takes the first placement at the least width in which each port has a
       branch that centres on a track or stands off every track by more than half a branch width and Vn.c.
     - ``tests/test_pin_access.py`` on every signal pin of every drawn cell in four orientations.
       ``tests/test_gate.py`` on the rule at and past its limit.
   * - 48
     - At commit 40e8de1 the package tests failed, 4 of 700. Three build tests took ``wevolt_inv_1`` for a
       cell with no generator, and the pin access test expected the up-shifter's pins alone.
     - serious
     - The build tests take a made-up cell, and the pin access test expects the signal pins of every drawn
       cell.
     - ``.ci/run``.
   * - 49
     - The clamp's input inverter was not gated by ISO. With VDD off, ISO asserted and A swept from 0 to
       VDDH, Y stayed under 1 uV, but VDDH drew up to 62, 33 and 66 uA at tt, ss and sf.
     - moderate
     - The input stage became a NOR2 of A and ISO at commit 382a7cf, and the same sweep on its extraction gave
       at most 0.26 pA, 82 pA and 0.35 nA. Row 61 replaced it by a NAND2 of A and ISO_N.
     - Sign-off logic on ``wevolt_clamp_1`` at tt, ss and sf, and the fault ``clamp_iso_inverted``. The
       sweep is a deck outside the project.
   * - 50
     - The clamp's series pull-up of two 0.95 um HV PMOS left Y high with a critical charge of 55, 41 and
       59 fC at tt, ss and sf, against the 50 fC that the up-shifters' Y meets.
     - moderate
     - MP1 and MP2 are 1.9 um in two fingers. The same search on the extraction of commit 382a7cf gives 83,
       59 and 90 fC for Y high at tt, ss and sf, and 99 fC or more for Y low.
     - No sign-off row. The critical-charge bench has no clamp case, and the search is a deck outside the
       project.
   * - 51
     - ``structure.islands`` took every NWell that holds a thick-oxide PMOS for a VDDH island, so the
       down-shifter's VDD well, which holds its input PMOS MP0, was reported as lying in no guard ring.
     - moderate
     - An island is an NWell whose PMOS gates are all thick oxide. A VDD well of thick-oxide PMOS alone would
       be reported, never passed over.
     - ``tests/test_structure.py`` on the down-shifter, on a planted thin gate in an island, and on the
       rings of every drawn cell and every pair in every flip.
   * - 52
     - The landing rule of row 47 refused a whole placement for one port branch off a track even where the
       port had another branch on a track. None of the 1067 placements that route in the down-shifter's nine
       sites met it, and the generator took the first one without a word.
     - minor
     - A port needs one landable branch. The down-shifter, 13 sites wide since row 54, meets the rule. A
       cell with no landable placement is still drawn at its least width, and the pin access test judges it.
     - ``tests/test_gate.py`` on every cell on VDD and on ports with one and with no landable branch, in
       both orders.
   * - 53
     - The clamp's MP2 is 0.45 um long because its source is a signal, and a gate contact over the gate of
       a 0.40 um device comes closer than a branch pitch to its columns. This costs about 7 % of the rise
       delay of Y.
     - minor
     - No change. A two-gate stack on one Activ would need no branch for Y_S, and the device primitives
       draw no stack yet. ``doc/cells.rst`` gives the reason.
     - Sign-off lvs on ``wevolt_clamp_1``.
   * - 54
     - The down-shifter's output fell about four times slower than it rose, 305 against 77 ps at tt and 509
       against 118 ps at ss with 20 ps input edges into 10 fF, since its thick-oxide PMOS MP0 has only VDD
       of gate drive.
     - minor
     - MP0 is 3.8 um in four fingers. The same deck on the extraction of commit 382a7cf gives 204 against
       84 ps at tt, 338 against 128 ps at ss and 251 against 96 ps at sf. The input stage switches at 0.60 to
       0.64 V.
     - The sign-off row ``downshift_1_toggle``.
   * - 55
     - In the Liberty files pin A of ``wevolt_downshift_1`` has ``related_power_pin : VDDH``, a supply that
       the cell has no pg_pin for. OpenSTA reads it with no warning.
     - minor
     - A relates to VDD, the supply of the thick-oxide stage that takes it, and states its level with
       ``input_signal_level : VDDH``, as row 79 gives.
     - ``test_related_power_pin_is_a_pg_pin_of_the_cell`` in ``tests/test_liberty.py``, which was a strict
       expected failure until then.
   * - 56
     - ``wevolt_buf_1`` was 23 to 28 % slower than the kit's ``sg13g2_buf_1`` into 10 fF, with 2.53 fF of
       wiring on A_N against 0.95 fF on the kit's net1.
     - minor
     - The first stage is 0.6 and 1.0 um, as in ``wevolt_buf_2``. The same deck on the extraction of commit
       382a7cf gives 81 and 83 ps at tt against the kit's 70 and 70 ps. The rest of the gap is wiring, which
       the ring and channel of the row template lengthen.
     - No sign-off row. The arcs come with the characterisation.
   * - 57
     - Commit 40e8de1 carried the generator of cells on VDD with no test and the new cells with no
       description.
     - minor
     - ``tests/test_gate.py`` and ``tests/test_island.py`` test the generators, and ``doc/cells.rst``
       describes every cell.
     - ``.ci/run``.
   * - 58
     - The toggle search can report a rate above one at which the cell fails. Well above the true limit a
       latch may stop settling while its output inverter still gives Y full swing, so the bench counts a pass
       and the search, which takes the passing rates as one range, can end there. In the variant study of
       ``wevolt_upshift_2`` a latch with loads 1.2 times as wide reported 1077 MHz at tt and failed at 720 MHz.
     - moderate
     - No change in this step. The sign-off's toggle figures of both up-shifters pass at fixed rates below
       them, as ``doc/upshift.rst`` states.
     - A strict expected failure in ``tests/test_benches.py`` holds the case.
   * - 59
     - The plan's finding 9 expected a doubled output stage on the first cell's latch to fail the 320 MHz
       row at ss. With the first cell's latch and the doubled stage the variant study gives 363 MHz at ss,
       and a slower edge at sf of 1.53 ns against the first cell's 1.33 ns.
     - minor
     - The latch is still scaled 1.4 times with the output stage, which keeps the slower edge of the first
       cell and raises the critical charges.
     - Sign-off rows of ``wevolt_upshift_2``.
   * - 60
     - The island generator straps the inner ``ptap1`` segment only over free NMOS source columns, and a
       single-finger device carries its gate pad over its only source column. A clamp 14.4 um wide with one
       more single-finger NMOS found no free column within 2 LU.d and was refused.
     - minor
     - No change. The refusal names the contact it cannot reach. The clamp of row 61, 14.4 um wide, draws
       its ISO inverter's NMOS MN4 in two fingers, whose second source column is free for the strap.
     - ``tests/test_island.py`` on a strap out of reach.
   * - 61
     - The clamp of commit 5091f16 glitched when ISO was released with A low. MP1 turned on at once while
       A_N rose only later through MP3 and MP0, so Y rose to 1.14, 1.12 and 1.29 V at tt, ss and sf with a
       20 ps ISO edge into 10 fF. With ISO released over 500 ns, Y stayed above 10 % of VDDH for 27 to 39 ns,
       and a ``wevolt_downshift_1`` driven from Y gave a full pulse of 3.9 to 11.4 ns.
     - serious
     - An inverter makes ISO_N, and the first stage is a NAND2 of A and ISO_N, so that A_N is held high while
       ISO is asserted and needs no change when ISO is released with A low. The same decks on the extraction
       of the commit that brings this row give a peak of Y of 12 mV at most and no crossing of 0.33 V, and
       the sweep of row 49 gives at most 0.40 pA, 50 pA and 0.23 nA.
     - The own sign-off row ``clamp_1_release``. Sign-off logic and the fault ``clamp_iso_inverted``, which
       now swaps ISO and ISO_N at both stages.
   * - 62
     - The clamp's sequence cases held A only at 0 or VDDH, so the clamp of commit 40e8de1, which drew 33
       to 66 uA with ISO asserted and A at a middle level, passed the rows ``clamp_1_off`` and
       ``clamp_1_off_current``.
     - moderate
     - A sequence case holds A at half of VDDH with ISO asserted and VDD off.
     - ``tests/test_benches.py`` on the schematic of the clamp of commit 40e8de1, which must read above
       100 nA.
   * - 63
     - A VDDH island bridged to the VDD well holds thin-oxide PMOS, so the island rule of row 51 takes it for
       a VDD well and no island check judges it. A bridge planted between the wells of ``wevolt_upshift_1``
       gave no problem from ``structure.ring_problems``, and the match behind ``signoff extract`` still
       matched. The kit's deck flagged it under NW.c, NW.f, pSD.c and NW.a.
     - minor
     - No change. Finding islands by their connection to the VDDH track would need the layout's
       connectivity, which the structure checks do not read.
     - The strict expected failure ``test_island_bridged_to_the_vdd_well_reported`` in
       ``tests/test_structure.py``. Sign-off drc on every cell.
   * - 64
     - ``clamp_1_y_v`` was read at the end of the ramp and after the hold, while its row names the highest
       output, so a peak during the ramp was missed.
     - minor
     - The bench takes the highest Y over the ramp window and the hold.
     - ``tests/test_benches.py`` on the clamp cases.
   * - 65
     - ``doc/cells.rst`` gave MP0 of the down-shifter as four times MN0, against 4.75 times in the
       schematic, row 52 gave the down-shifter nine sites, against 13, and the sizes of ``doc/cells.rst`` were
       a draft.
     - minor
     - The texts are corrected.
     - Reading.
   * - 66
     - ISO asserted over 20 ps with A low lifts Y to 0.254, 0.283 and 0.318 V at tt, ss and sf for about
       30 ps, through 1.21 fF of wiring between ISO and Y and the overlap of MN2. The release bench runs only
       the release edge.
     - minor
     - No change in this step. The pulse stays far from half of VDDH. Moving the ISO trunk away from Y would
       need the router to weigh coupling, as row 45 notes.
     - No bench row. The figures come from the reviewer's decks outside the project.
   * - 67
     - On a 20 ps ISO edge Y dips to about 0.3 V below VSS on release and overshoots VDDH by about 0.25 V on
       assertion with A high, for about 40 ps, by the same coupling. The release bench reads only the highest
       Y.
     - minor
     - No change in this step. The excursions come from the coupling of ISO to Y and last about 40 ps.
     - No bench row. The figures come from the reviewer's decks outside the project.
   * - 68
     - *Wevolt cross-supply cell library for SG13G2*, section Cells of the first release, still gives the clamp
       as an HV inverter on A and an HV NOR2 of A_N and ISO.
     - minor
     - The cell follows row 61, and ``doc/cells.rst`` describes it. The plan is not the project's to change.
     - Reading.

   * - 69
     - A record that may type no port name cannot say that the down-shifter's A is at VDDH or that ISO is the
       clamp's enable, since the schematic holds neither (*Design review of the plan*, section Review at the
       third landing, finding 18).
     - serious
     - Each record in ``wevolt/library.py`` names pins only for what the schematic cannot say, the function,
       the supply of each signal pin and the enable pin. Port names, order and directions come from the
       ``.SUBCKT`` and ``*.PININFO`` lines, and the record's pin names are held against them when the library
       loads.
     - ``tests/test_library.py`` refuses a record naming a pin that the schematic lacks, a pin in another
       direction, supplies in another port order, an output without a function and an input that no function
       reads, and finds a cell or a port order of ``signoff/wevolt.toml`` that differs from the records.
   * - 70
     - Folding the two generators moves the expressions that the planted fault ``upshift_load_gate_cut``
       patches, so the patch no longer applies and the faults check fails on a crash (same review, finding
       19).
     - serious
     - The fault is re-cut against the channel pins of ``wevolt/cells/generator.py``. It leaves MP1's gate of
       both up-shifters out of the channel's pins and touches no schematic.
     - Sign-off faults in the run of commit 6213217, where lvs caught it on ``wevolt_upshift_1`` with the gate
       net of MP1 unmatched.
   * - 71
     - The two searches differ, the gate search trying three widths and preferring landable pins and the
       island search keeping the width and sliding the PMOS group, so one shared search would move one
       family's cells while X of ``wevolt_upshift_1`` is only 4 % above the raised 70 fC row at ss (same
       review, finding 20).
     - serious
     - Each family's plan keeps its own search policy in ``wevolt/cells/gate.py`` and
       ``wevolt/cells/island.py``, and the generator draws the placement that the policy picks. The gate
       search skips routing a placement whose pins are not landable once one that routes is found, since
       each branch stands at its pin's x.
     - ``tests/test_golden.py`` holds every cell's polygons and labels, layer by layer, against a digest of the
       build of 3692b56 written by ``tests/polygon_digest.py``. In the sign-off run of commit 6213217, X of
       ``wevolt_upshift_1`` reached 72.99 fC at ss.
   * - 72
     - After a failed package install ``.venv/bin/python`` already exists, so the next ``make`` takes the venv
       for finished and runs an interpreter without the packages.
     - serious
     - The Makefile declares ``.DELETE_ON_ERROR``, so make deletes the interpreter that a failed install
       leaves and installs again next time.
     - ``test_a_failed_install_is_tried_again`` in ``tests/test_ci.py`` runs a failing stub install twice
       through ``make verilog``.
   * - 73
     - With ``PYTHON`` set to a bare name such as ``python3``, every goal runs ``.ci/install``, which removes
       the venv, since no file of that name exists.
     - serious
     - The venv rule has the fixed target ``.venv/bin/python``, and goals wait for it only when ``PYTHON`` is
       that interpreter.
     - ``test_goals_run_no_install_for_another_interpreter`` in ``tests/test_ci.py``.
   * - 74
     - A record could leave an output without a function or an input unread, for example a clamp whose function
       ignores ISO and which names no enable, and the Verilog writer then wrote ``assign Y = A``.
     - minor
     - The record is refused.
     - ``tests/test_library.py``, the cases of a record leaving a pin out.
   * - 75
     - A pin's supply in a record is not checked, so a misspelt rail reached ``related_power_pin`` in the
       Liberty files.
     - minor
     - A pin's supply must be VDD or VDDH. The down-shifter's A stays on VDDH, which the cell has no pin for,
       and row 79 gives how its Liberty pin relates to VDD.
     - ``tests/test_library.py``, the cases of a pin off the rails.
   * - 76
     - ``signoff/wevolt.toml`` could list a cell twice, give a second ``[[cell]]`` of one name, or give pins
       ``levels`` and ``bias`` on other supplies than the records, unseen.
     - minor
     - The comparison reports each of these.
     - ``tests/test_library.py``, the cases of a cell given twice, levels and bias.
   * - 77
     - The records load when the package is imported, from the shipped schematics, so a garbled schematic stops
       every command with a traceback of ``RecordError``, not an ``error:`` line.
     - minor
     - No change. The records are the package's own source, and the error names the schematic and the fault.
     - ``tests/test_library.py`` on a missing schematic.
   * - 78
     - The polygon digest did not hold a label's anchor, rotation, magnification or reflection, nor a further
       cell in a GDS file.
     - minor
     - The digest holds them, and a file with a further cell is refused.
     - ``tests/test_golden.py``.
   * - 79
     - Every Liberty item of the clamp and the down-shifter sat under a wildcard pending row, and OpenSTA
       3.1.0 silently drops a ``related_power_pin`` that names no ``pg_pin``, so attributes written for them
       could not fail (*Design review of the plan*, section Review at the third landing, finding 21).
     - serious
     - The pending rows of every cell name only the items that need the characterisation runs, pins and
       complete at each corner and the arcs run. The down-shifter's A relates to VDD with
       ``input_signal_level : VDDH``, and every ``pg_pin`` is a supply port of the schematic. The clamp is
       written as an isolation cell and the shifters carry their signal levels and voltage ranges.
     - ``test_related_power_pin_is_a_pg_pin_of_the_cell`` and
       ``test_pg_pins_are_the_supply_ports_of_the_schematic_lef_and_verilog`` in ``tests/test_liberty.py``,
       with a case
       of a stray and of a missing ``pg_pin``, and the sign-off's liberty check. Of its items no longer
       pending for the clamp and the down-shifter, only area has content until the arcs exist.
   * - 80
     - The LEF carried no antenna data, so a routed block reported no antenna violation whatever its wiring.
     - serious
     - Each signal input carries ``ANTENNAMODEL OXIDE1`` and its gate area and each output its source and
       drain area, on every layer of its PORT, from the extraction of the cell's GDS. ``doc/template.rst``
       describes them.
     - ``tests/test_lef.py``, against sums written out for ``wevolt_inv_1``, ``wevolt_upshift_1`` and
       ``wevolt_clamp_1``, against the kit's own LEF figures for six kit cells, through OpenROAD's reading of
       the LEF and through its ``check_antennas`` on wired instances (row 85). The block's run comes with the
       routed block.
   * - 81
     - The Verilog models had no supply ports, so no ``pg_pin`` could be a port of the cell's Verilog.
     - minor
     - Each model declares its supply ports under ``USE_POWER_PINS``, after its signal ports, and leaves
       them out otherwise. The sign-off's logic check reads the models as before.
     - ``tests/test_verilog.py`` compiles every model with and without ``USE_POWER_PINS``, and
       ``tests/test_liberty.py`` holds each ``pg_pin`` against the model's ports.
   * - 82
     - The A inputs of the up-shifters count 2.475 and 3.465 um2 of thick-oxide gate beside 0.39 um2 of thin
       oxide, so a router may put about seven and ten times the metal on them that the thin gates alone would
       take. A 2000 um Metal3 wire on A of ``wevolt_upshift_1`` reached a ratio of 139.6 against 200.
     - minor
     - No change. The kit's technology LEF has only OXIDE1 and its deck counts every gate alike, and the LEF
       follows them. ``doc/template.rst`` states the sums, so that a block can keep a margin on these pins.
     - Reading, and the written-out sums of ``tests/test_lef.py``.
   * - 83
     - ``check_antenna_data`` took ``nan``, ``inf`` and any positive number, a second or another antenna
       model, and gate areas before the model. No test showed that the LEF writer refuses its own LEF.
     - minor
     - An area must be a finite positive number, the pin head must name OXIDE1 alone and before its gate
       areas.
     - ``tests/test_lef.py``, with zero, a negative value, ``nan``, ``inf``, OXIDE2, two models, areas before
       the model and the writer's own LEF without antenna lines.
   * - 84
     - The written areas were compared within 1 %, which a rounding to three decimals passed, and only for
       three cells.
     - minor
     - Every signal pin of every cell is compared within 5e-5 um2 with a second extraction that takes the
       antenna deck's own derivations of gate and diffusion.
     - ``test_antenna_areas_against_the_deck_derivations`` in ``tests/test_lef.py``.
   * - 85
     - No test showed OpenROAD's ``check_antennas`` using the areas.
     - minor
     - A design of wired ``wevolt_inv_1`` instances is checked with and without the areas.
     - ``test_check_antennas_judges_the_gate_and_diffusion_areas`` and
       ``test_check_antennas_sees_nothing_without_the_areas`` in ``tests/test_lef.py``.
   * - 86
     - The Liberty writer took an up-shifter recorded as a down-shifter, an output at a level that the cell
       has no supply for, and a shifter with two data inputs, the last with a ``ValueError``.
     - minor
     - The shifter's type must follow from its input and output ranges, only an input may relate to a supply
       other than its own level, and a shifter needs one data input and one output. A level must be one that
       a ``voltage_map`` names.
     - ``tests/test_liberty.py``, a case for each.
   * - 87
     - The ``pg_pin`` test found a supply that was no port, but not a supply port left without a ``pg_pin``.
     - minor
     - The ``pg_pin`` set must equal the supply ports of the schematic, the LEF and the Verilog model.
     - ``test_pg_pin_other_than_the_supply_ports_is_found`` in ``tests/test_liberty.py``, adding and dropping
       one.
   * - 88
     - ``doc/cells.rst`` took OpenSTA and Yosys reading the files with no warning as a check of the new
       attributes, though both read made-up levels and attributes without a word.
     - minor
     - The document says that the readers parse the files and that the tests judge the attributes.
     - Reading.
   * - 89
     - The clamp's VDD was not marked as its main rail, and nothing kept a mapper off the cells that cross
       supplies. Yosys with ABC mapped ``a & ~b`` onto ``wevolt_clamp_1`` when given the Wevolt library
       alone.
     - minor
     - The shifters and the clamp carry ``dont_use`` and their VDD ``std_cell_main_rail``.
     - ``test_opensta_reads_dont_use`` and
       ``test_cells_that_cross_supplies_carry_the_main_rail_and_dont_use`` in ``tests/test_liberty.py``.
   * - 90
     - With the characterisation in ``make all`` and ``make signoff`` depending on ``all``, CI would
       characterise twice, once in its build and once more under ``make test``, for about 17 of the 24
       core-minutes of the budget.
     - moderate
     - ``make signoff`` judges what ``make`` built last and builds nothing. ``.ci/run`` runs the stages
       install, build (``make gds lef extracted``), characterise (``make all``) and test (``make test``).
     - ``tests/test_ci.py`` on the stages and on dry runs of each goal, and the stage timings of
       ``.ci/run``.
   * - 91
     - A fast edge of the down-shifter's A couples a dip into Y that passes 90 % of VDD before Y falls, so a
       slew taken from the first passing of each threshold was 188.9 ps at tt, 10 ps and 0.5 fF, against
       46.8 ps at 20 ps.
     - moderate
     - A slew runs from the last passing of its first threshold before the output's midpoint to the first
       passing of the second after it.
     - ``test_slew_taken_past_an_early_glitch`` in ``tests/test_characterise.py``, and the sign-off's arcs
       items at the bends of the down-shifter's tables.
   * - 92
     - Leakage counted the supplies alone, so the up-shifter with A high gave 129.5 pW at tt where the
       sign-off, which counts every source, found 165.3 pW, a ratio of 1.28 against its bound of 1.35.
     - moderate
     - The leakage of a state is the power of every source, the inputs' sources included, since the gate
       leakage of a held input is drawn through its driver.
     - ``test_leakage_against_a_held_transient`` in ``tests/test_cross_checks.py`` and the sign-off's arcs
       leakage items.
   * - 93
     - ngspice prints errors on stderr and the point markers on stdout, which is block-buffered into the log,
       so a failed operating point was reported before the marker of its point and named no point.
     - minor
     - ngspice runs under ``stdbuf -oL``.
     - ``test_failed_operating_point_names_its_point`` in ``tests/test_characterise.py``.
   * - 94
     - The Liberty writer took the grid of the figures without a check, the Liberty reader took ``nan`` and
       ``inf`` as table entries, the Verilog writer read a table of another shape than its template at the
       wrong entry, and a figure file that is not UTF-8 text ended the Liberty writer with a traceback.
     - minor
     - The grid must be rising finite numbers above zero, table entries finite, each table of its
       template's shape, and a figure file that cannot be decoded is refused with a message.
     - ``test_grid_value_refused``, ``test_grid_out_of_order_or_repeated_refused`` and
       ``test_refused_corner_file_writes_nothing`` in ``tests/test_liberty.py``,
       ``test_table_entry_that_is_not_finite_refused`` in ``tests/test_tables.py`` and
       ``test_table_of_another_shape_than_its_template_refused`` in ``tests/test_verilog.py``.
   * - 95
     - No test held the capacitance to the greatest over the other inputs' states. Taking the least gave the
       clamp's A 3.92 fF in place of 6.74 fF, and the package tests and the sign-off's arcs check still passed.
     - moderate
     - The pick is ``greatest_capacitance``, tested with unequal states in both orders.
     - ``test_greatest_capacitance_of_the_states_in_both_orders`` and the two tests after it in
       ``tests/test_characterise.py``.
   * - 96
     - With every goal phony and ``make signoff`` building nothing, a failed characterisation left the views of
       an earlier run in ``build/``, which ``make test`` then judged and ``[[rebuilt]]`` passed.
     - moderate
     - The characterise goal removes ``build/lib`` and ``build/verilog`` before it runs, and the characteriser
       removes the figures of an earlier run. Goals on file targets, so that ``make test`` could build what
       is stale at no cost, are not made, since every ``make gds`` writes the GDS again and would start the
       characterisation each time. ``make test`` judges what ``make`` built last, as the README says.
     - ``test_liberty_and_verilog_follow_the_characterisation`` in ``tests/test_ci.py``.
   * - 97
     - Under a user's ``SPICE_USERINIT_DIR`` the characteriser's ngspice ran two threads and took the user's
       init file.
     - minor
     - The characteriser always writes the init file of its run folder and points ngspice at it, and every
       run sets ``OMP_NUM_THREADS=1``.
     - Reading.
   * - 98
     - The clamp's energy while Y holds, 11 fJ a cycle of A with ISO high and 99 fJ a cycle of ISO with A low
       at tt, is in no Liberty group.
     - minor
     - Not changed. ``doc/characterisation.rst`` states it under Not characterised.
     - Reading.
   * - 99
     - ``max_capacitance`` was 100 fF with no ``max_transition``, and the clamp at ss reaches a slew of
       2.70 ns at 100 fF, so a cell that it drives was timed past its tables.
     - minor
     - ``default_max_transition`` is the last input slew, and each output's ``max_capacitance`` is the
       greatest load up to which its transitions stay within it, 50 fF for the clamp at ss.
     - ``test_max_capacitance_stops_where_a_transition_passes_the_last_slew`` and
       ``test_transition_past_the_last_slew_at_the_least_load_refused`` in ``tests/test_liberty.py``.
   * - 100
     - Delays and energies below zero passed without a word, so an energy of the wrong sign would have passed
       the writer.
     - minor
     - ``doc/characterisation.rst`` explains the negative entries. The writer refuses a rise plus fall energy
       below zero at any grid point.
     - ``test_cycle_energy_below_zero_refused`` in ``tests/test_liberty.py``.
   * - 101
     - The energy and leakage of the cells on VDDH give no ``related_pg_pin``, so a per-rail analysis cannot
       split VDD from VDDH.
     - minor
     - Not changed. ``doc/characterisation.rst`` states it under Not characterised.
     - Reading.
   * - 102
     - Taking the mean leakage of both states over the whole half window moves one edge's energy with the
       window's length, by 0.014 fJ at sf for ``wevolt_inv_1`` when the window doubles.
     - minor
     - Not changed, since the effect cancels in the sum of both edges that the sign-off compares.
       ``doc/characterisation.rst`` states it.
     - Reading.
   * - 103
     - The Verilog writer wrote a path from a timing group without ``related_pin`` or with one that names no
       input, and did not compare its paths with the cell's arcs.
     - minor
     - Such a group is refused, and the paths must equal the pairs of input and output that the functions
       read.
     - ``test_liberty_refused`` in ``tests/test_verilog.py``.
   * - 104
     - The package tests run after the characterisation, though they need only the extracted netlists, so a failing
       unit test waits behind about 5 minutes on two cores.
     - minor
     - Not changed. The README's test command runs the package tests and the sign-off together, and CI calls
       it as its last stage. Running the tests before the characterisation as well would add 90 to 100 s on
       two cores.
     - The stage timings of ``.ci/run``.
   * - 105
     - The commit that named ``doc/characterisation.rst`` in the README did not hold it, and its draft held
       placeholders for the commit.
     - minor
     - The document is committed and names the commits of the runs.
     - Reading.
   * - 106
     - The clamp's 11 fJ read as every cycle of A with ISO high, not only a rise finding N_S discharged, and
       ``clamp_1_off`` named no VDDH ramp, though a faster ramp lifts Y higher.
     - minor
     - Both name their conditions.
     - Reading.

Reviews
-------

The template's changes from *Wevolt cross-supply cell library for SG13G2*, section Row template, in rows 12 to
15, and the tap and fill designs were read by a reviewer with no part in them. The reviewer ran the kit's DRC
deck through its ``run_drc.py``, with main and extra rules, on 19 arrangements of the up-shifter, tap and
fill, with rows sharing each rail, found them clean and accepted the changes. Rows 18 and 20 hold the
reviewer's notes, and row 19 came from the structure tests. The repairs of rows 21 to 28 were read by another
reviewer with no part in them, who ran the kit's DRC deck and OpenROAD on small cases of its own. Rows 24 and
29 to 34 hold that reviewer's notes. The up-shifter's change of circuit in row 35 and the benches behind it,
as of commit ae55f95, were read by a third reviewer with no part in them, who ran ngspice on the extracted
cell, on schematic variants with its wiring and through the project's benches. Rows 39 to 43 hold that
reviewer's findings. The keeper sources of row 39 follow the reviewer's proposal, and the cell drawn with
them, with rows 44 and 45, was not read by that reviewer.

The cells of the first release beyond the first up-shifter, the generator of cells on VDD and the island
generator's clamp floorplan, as of commit 40e8de1, were read by a fourth reviewer with no part in them. The
reviewer ran ngspice on the extracted cells with decks of its own, outside the project, OpenROAD's pin access
on the built LEF, and the package tests, and read the generators and the fault patch. Rows 48 to 57 hold that
reviewer's findings, row 47 came from the pin access test and rows 58 to 60 from the work on the second
up-shifter and the clamp's fault. The figures after each fix in rows 49, 50, 54 and 56 come from the same
decks run again on the extraction of commit 382a7cf.

The changes from commit 40e8de1 to commit 5091f16, which answer that review and add the second up-shifter, the
landing rule of row 52, the island rule of row 51 and the benches' down-shifter and clamp cases, were read by a
fifth reviewer with no part in them. The reviewer ran ngspice on the extracted cells with decks of its own,
the project's bench commands on older schematics, the kit's DRC deck on a planted layout and the pin access
test. Rows 61 to 65 hold that reviewer's findings. The clamp of row 61, as of commit 2bd58dd with its release
bench, was read by a sixth reviewer with no part in it, who ran ngspice on its extraction with decks of its own
for every edge of ISO and A, VDDH ramps, a sweep of A and the critical charge of Y, A_N and ISO_N, and built
the planted fault in a copy. That reviewer found no glitch near half of VDDH and every critical charge at
61 fC or more. Rows 66 to 68 hold its findings.

The records, the one generator with its family plans, the router's faster conflict search, the re-cut fault
and the Makefile's set-up, as of commit f6badd7, were read by a seventh reviewer with no part in them. The
reviewer ran the package tests, rebuilt commit 3692b56 and wrote its digest again, routed every placement of
the cells on VDD to compare the pins' landing with the branches', compared the faster conflict search with
the old one on random pairs of boxes, and built and extracted the planted fault in a copy. Rows 72 to 78
hold that reviewer's findings.

The antenna data, the Liberty attributes of power intent, the Verilog supply ports and the narrowed pending
rows, as of commit b931da6, were read by an eighth reviewer with no part in them. The reviewer extracted the
cells with the antenna deck's derivations, ran OpenROAD's ``check_antennas`` on wired instances, OpenSTA,
Yosys, Icarus Verilog and Verilator on the views, the package tests, the sign-off's lef, liberty, logic and
rebuilt checks, and mutations of the writers and checks in a copy. Rows 82 to 89 hold that reviewer's
findings. The fixes of rows 83 to 89 were not read by that reviewer.

The characterisation, the Liberty reader, the Liberty tables, the specify blocks and the CI stage of the
characterisation, as of commit 3cddf8d, were read by a ninth reviewer with no part in them. The reviewer
rebuilt the views in a copy, ran the sign-off's liberty, arcs, logic and rebuilt checks, the package tests on
two and six cores, mutations of the characteriser and of the Liberty files in a copy, decks of its own for the
clamp's held states, doubled settling windows and a user's init file, and OpenSTA on the written libraries.
Rows 95 to 105 hold that reviewer's findings. Rows 90 to 94 came from the work before the review. The fixes
of rows 95 to 105 were not read by that reviewer.
