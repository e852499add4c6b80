Up-shifter
==========

``wevolt_upshift_1`` passes a signal from the VDD domain to the VDDH domain, Y = A. Its schematic is
``cells/wevolt_upshift_1.cdl`` and its generator ``wevolt/cells/upshift.py``.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 15 20 50

   * - Port
     - Direction
     - Supply
     - Function
   * - A
     - input
     - VDD
     - data in, swinging to VDD
   * - Y
     - output
     - VDDH
     - Y = A, swinging to VDDH
   * - VDD
     - supply
     -
     - core supply, on the Metal1 rail at the top of the row
   * - VDDH
     - supply
     -
     - high supply, on the Metal3 track at y = 4.62 um
   * - VSS
     - ground
     -
     - on the Metal1 rail at the bottom of the row

Circuit
-------

An LV inverter makes A_N from A. Two HV NMOS pull-downs, MN2 on X driven by A and MN1 on XB driven by A_N,
set a latch of cross-coupled HV PMOS loads, MP1 on X and MP2 on XB. Two weak cross-coupled HV NMOS keepers,
MN4 on X gated by XB and MN5 on XB gated by X, make the latch a pair of cross-coupled inverters on VDDH. An HV
inverter, MN3 and MP3, drives Y from X.

.. list-table::
   :header-rows: 1
   :widths: 12 18 22 12 12 24

   * - Device
     - Model
     - Drain, gate, source
     - W (um)
     - L (um)
     - Fingers
   * - MN0
     - ``sg13_lv_nmos``
     - A_N, A, VSS
     - 1.0
     - 0.13
     - 1
   * - MP0
     - ``sg13_lv_pmos``
     - A_N, A, VDD
     - 2.0
     - 0.13
     - 2
   * - MN1
     - ``sg13_hv_nmos``
     - XB, A_N, VSS
     - 5.5
     - 0.45
     - 5
   * - MN2
     - ``sg13_hv_nmos``
     - X, A, VSS
     - 5.5
     - 0.45
     - 5
   * - MN4
     - ``sg13_hv_nmos``
     - X, XB, VSS
     - 0.3
     - 1.5
     - 1
   * - MN5
     - ``sg13_hv_nmos``
     - XB, X, VSS
     - 0.3
     - 1.5
     - 1
   * - MP1
     - ``sg13_hv_pmos``
     - X, XB, VDDH
     - 0.8
     - 0.40
     - 1
   * - MP2
     - ``sg13_hv_pmos``
     - XB, X, VDDH
     - 0.72
     - 0.40
     - 1
   * - MN3
     - ``sg13_hv_nmos``
     - Y, X, VSS
     - 1.5
     - 0.45
     - 2
   * - MP3
     - ``sg13_hv_pmos``
     - Y, X, VDDH
     - 1.94
     - 0.40
     - 2

The pull-downs are sized at the sf corner with VDD at 1.08 V and VDDH at 3.60 V, where the NMOS whose gate
swings to VDD is weakest against the PMOS whose gate swings to VDDH. MP1 is wider than MP2 because X's high
state is the one that a strike upsets first, through the output inverter.

With VDD off, A and A_N are both low and neither pull-down conducts. The keepers then hold the low node of the
latch through a gate at VDDH, so the output stage sees a full level and draws no current, and the latch has a
defined state when VDDH rises with VDD off. The same gate drive raises the charge that a strike must bring to
the low node. The keepers are narrow and long, so that the pull-downs overcome them at the worst supply
ratio.

Layout
------

The NMOS band holds, from the left, MN0, MN5, MN1, MN3, MN4 and MN2, so that the XB devices lie left of the
output NMOS and the X devices right of it. MN2's outer column is a source, over which the VDDH stack stands.
The VDDH island holds MP1, MP3 and MP2, and reaches to the end of the HV NMOS row. The generator slides the
HV PMOS group through the island's free room, which costs no width, before it slides the HV NMOS group, until
the channel routes. Inner ``ptap1`` contacts are strapped to VSS over source columns of the HV NMOS row that
keep M1.b from every gate pad, so that no ring Activ lies more than 6 um from a contact.

The cell is 43 sites wide, 20.64 um by 9.24 um, 190.71 um2 by the sign-off's lvs figure of the run below.
The kit's ``sg13g2_LevelUp`` takes 95.19 um2. The HV NMOS row sets the width, at 16.06 um for its five
devices.

Figures
-------

The sign-off run of commit ae55f95, made by ``.ci/run`` on a clean clone, gave these figures on the netlists
that the sign-off extracts, beside the kit's cells in the same runs.

.. list-table::
   :header-rows: 1
   :widths: 36 12 18 18 16

   * - Figure
     - Corner
     - ``wevolt_upshift_1``
     - ``sg13g2_LevelUp``
     - ``sg13g2_buf_1``
   * - highest toggle rate (MHz)
     - tt / ss
     - 989 / 514
     - 1064 / 375
     - above 5000 / 3759
   * - delay rise / fall at 1.08 V, 3.60 V, 125 C (ns)
     - sf
     - 1.76 / 1.43
     - 1.74 / 1.87
     -
   * - slower edge at 1.08 V, 3.60 V, -40 and 125 C (ns)
     - tt / ss / sf
     - 1.05 / 1.49 / 1.76
     - 1.26 / 1.77 / 1.87
     -
   * - slower edge, worst of 30 mismatch samples at each of -40 and 125 C (ns)
     - sf
     - 2.04
     - 2.26
     -
   * - critical charge of X (fC)
     - tt / ss / sf
     - 98.9 / 74.0 / 100.9
     - 48.4 / 35.7 / 47.4
     -
   * - critical charge of XB (fC)
     - tt / ss / sf
     - 418.9 / 337.5 / 107.2
     - above 1000 / 615.3 / 70.6
     -
   * - critical charge of Y into 10 fF (fC)
     - tt / ss / sf
     - 119.4 / 80.8 / 130.4
     - 180.2 / 120.2 / 198.1
     -
   * - critical charge of A_N (fC)
     - tt / ss / sf
     - above 1000 / above 1000 / 399.5
     - above 1000 at each
     -
   * - VDDH current with VDD off, worst case held 1 s (nA)
     - tt / ss / sf
     - 0.41 / 0.12 / 0.49
     -
     -
   * - input capacitance (fF)
     - tt
     - 19.0
     - 19.2
     - 2.65
   * - least distance between the Activ of X and XB (um)
     -
     - 3.02
     -
     -

The critical charge of X is at least twice the kit's at every corner. That of XB is below the kit's at tt
and ss, where the kit's narrow loads leave its XB held by a stronger pull-down than its load.

Variants
--------

The choice among circuits was made with the same benches on schematic variants that carry the wiring
capacitance of the chosen cell's extraction, by ``benches/variants.py --extracted
build/extracted/wevolt_upshift_1.spice`` at commit ae55f95 after ``signoff extract signoff/wevolt.toml
wevolt_upshift_1``. The chosen cell's wiring is heavier than the first cell's own, so the first cell reads
slower here than in its own extraction. The worst sample is over 30 mismatch samples at each of -40 and
125 C at sf.

.. list-table::
   :header-rows: 1
   :widths: 22 11 9 12 14 14 18

   * - Variant
     - Toggle tt / ss (MHz)
     - Slower edge at sf (ns)
     - Worst sample (ns)
     - X tt / ss / sf (fC)
     - XB tt / ss / sf (fC)
     - VDDH current with VDD off, tt / ss / sf (nA)
   * - first cell
     - 609 / 294
     - 3.27
     - 4.20, 32 past 3 ns
     - 69 / 52 / 66
     - 806 / 227 / 80
     - 4010 / 4156 / 1255
   * - latch 1.6 times
     - 776 / 408
     - 2.42
     - 2.93
     - 88 / 66 / 86
     - 922 / 199 / 100
     - 28 / 42 / 29840
   * - latch 1.6 times, keepers 0.3/1.5
     - 717 / 318
     - 3.18
     - 5.17, 31 past 3 ns
     - 95 / 72 / 100
     - 374 / 263 / 113
     - 0.39 / 0.11 / 0.49
   * - chosen
     - 871 / 455
     - 1.98
     - 2.31
     - 107 / 80 / 110
     - 545 / 349 / 116
     - 0.42 / 0.12 / 0.51
   * - chosen, keepers 0.3/1.0
     - 909 / 480
     - 2.08
     - 2.59
     - 104 / 78 / 112
     - 335 / 241 / 112
     - 0.42 / 0.12 / 0.51
   * - chosen, MN3 1.1 um in one finger
     - 835 / 472
     - 1.93
     - 2.26
     - 102 / 77 / 109
     - 483 / 379 / 116
     - 0.42 / 0.12 / 0.51
   * - chosen, MP1 0.9 um
     - 1151 / 379
     - 3.19
     - 4.60, 24 past 3 ns
     - 112 / 84 / 110
     - 556 / 139 / 111
     - 0.42 / 0.12 / 0.51

Only the keeper latches hold the VDDH current under 100 nA. Among them, the 1.6 times latch misses the margin
row, and the chosen sizing meets every row. A wider MP1 raises the charge of X but crosses into the margin
row's failure, so MP1 stays at 0.8 um. An output NMOS of 1.1 um in one finger would save 0.83 um of the HV
NMOS row, at a critical charge of X that the extraction would bring near twice the kit's at ss; the cell keeps
the wider MN3. Two other circuits of the first landing's review were not run again here. An inverting
C-element output draws microamperes with VDD off, and a pull-down on XB gated from the VDDH domain needs a
further pin.
