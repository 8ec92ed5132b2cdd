IF network layout
=================

The IF network (dayring_ifnet) sits between the ring outputs of the core and
the IF pins. Each line has a series rppd arm of about 31 ohm, a 3 pF cmim
sits across IFP and IFN behind the arms, and a 10 kohm rppd pulls each IF
line to VSS. The cell is drawn by ``layout/dayring_ifnet.tcl`` from the kit's
generators and built with ``make layout DRAWN=dayring_ifnet``. It measures
61.6 by 57.6 um, and every shape except two straps is mirrored about its
vertical axis, IFP and RINGP on the west and IFN and RINGN on the east.

Layout
------

The capacitor is the cell's largest device. The kit's generator bounds a cmim
at 30 um a side, so the 3 pF is four units of 22.5 by 22.5 um in two
columns of two, 49.4 by 48.0 um over their bottom plates. The west column has
its top plate on IFP and the east column on IFN, so each line carries two top
plates and two bottom plates and both lines see the same plate capacitance to
the substrate (25.7 fF from each IF line to VSS in the extraction). Each line
has an IF bus outside its own column, on Metal4 with Metal5 beside the
columns. The bus reaches its own column's top plates through TopMetal1 tabs,
and the far column's bottom plates through a Metal4 strap under one row
(the upper row for IFP, the lower row for IFN). The two straps are the only
shapes that are not mirrored, because mirrored straps would cross on the axis.

The series arms sit on the north edge, between the ring ports and the buses,
and the plates are reached only from the IF side of the arms. Wiring on the
ring side of an arm loads the ring directly, where the sum product and the LO
harmonics would see it without the arm's 31 ohm in front of it. Wiring on the
IF side only adds to the 3 pF. The arms are 18.4 um apart, the pitch of RINGP
and RINGN on the core's south edge, so the macro can join them with straight
Metal4 drops once this cell's axis lies under the axis of the switch quad.

The pull-downs stand outside the buses with their lower heads on the VSS
rail, a Metal1 rail along the south edge with a p+ substrate tie under its
whole length. The cell holds no N+ diffusion, so LU.b has nothing to measure
here, and the tie sets the substrate under the resistors and the plates to VSS.

Ports
-----

Every port is labelled on metal in the top cell, at the cell edge. The
coordinates are in the cell's own um, whose bounding box runs from
(-30.8, -27.0) to (30.8, 30.6).

.. list-table::
   :header-rows: 1

   * - Port
     - Edge
     - Metal
     - Label (x, y)
     - Port rectangle
   * - RINGP
     - north
     - Metal4
     - (-9.2, 29.725)
     - (-12.39, 28.85) to (-6.01, 30.6)
   * - RINGN
     - north
     - Metal4
     - (9.2, 29.725)
     - (6.01, 28.85) to (12.39, 30.6)
   * - IFP
     - south
     - Metal4
     - (-27.2, -26.0)
     - (-28.7, -27.0) to (-25.7, -25.0)
   * - IFN
     - south
     - Metal4
     - (27.2, -26.0)
     - (25.7, -27.0) to (28.7, -25.0)
   * - VSS
     - south
     - Metal1
     - (0, -26.5)
     - (-30.8, -27.0) to (30.8, -26.0)

Testbench and sign-off
----------------------

The ring delivers the IF product (132 MHz) and the sum product
(3.432 + 3.564 = 6.996 GHz) at about the same level, so the network's sum
rejection is the ratio of its differential output at the two frequencies
for the same drive. ``tb/ifnet.sp`` runs the extracted network alone in
``.ac`` at 132 MHz, 264 MHz and 6.996 GHz. It drives RINGP and RINGN in
antiphase through 50 ohm each, a 100 ohm differential source that stands for
the resistance of the ring, and loads IFP and IFN with 100 ohm and 0.5 pF.
It prints sum_rejection_db and if_rolloff_db (the loss at 264 MHz against
132 MHz). The source resistance matters because a stiff drive reads the
rejection about 4 dB low. At fast_cold, a copy of the run's deck with 1 mohm
in place of each 50 ohm resistor gave 14.76 dB where the 100 ohm source gives
18.94 dB.

``signoff/dayring_ifnet.toml`` (kind analog) holds the row
ifnet_sum_rejection (at least 15 dB at every corner). On commit 66bb970,
``signoff run signoff/dayring_ifnet.toml -j 2`` ended SIGNOFF PASS with zero
DRC violations, an LVS match of 8 devices and 5 ports, 118.2 fF of extracted
wiring capacitance and an area of 3548 um². The row's figures were:

.. list-table::
   :header-rows: 1

   * - Corner
     - sum_rejection_db
     - if_rolloff_db
   * - typ
     - 19.73
     - 0.41
   * - slow_hot
     - 20.47
     - 0.48
   * - slow_cold
     - 20.50
     - 0.49
   * - fast_cold
     - 18.94
     - 0.34

fast_cold is the worst corner because bcs passives give the lowest arm
resistance and the smallest capacitance.

Comparison with the whole mixer
-------------------------------

``signoff sim signoff/dayring.toml mixer --corner fast_cold -j 1`` gave
sum_rejection_db = 19.02 dB for the whole mixer, next to 18.94 dB for the
extracted network alone at the same corner. The mixer run simulates the
extracted core with the schematic IF network (``spice/dayring_ifnet.spice``)
and the route estimates of ``spice/dayring.spice``, not this layout. The two
figures agree within 0.1 dB, so the 100 ohm source is a fair stand-in for the
ring.

The whole macro extracted as one cell, this layout included, printed
sum_rejection_db = 19.08 dB at fast_cold in its macro row (CI run of commit
36226da, ``signoff/dayring_macro.toml``), again within 0.15 dB of the network
alone.

Schematic changes
-----------------

The schematic follows the layout in two places, and neither changes the
circuit. The 3 pF cmim of 45 by 45 um is four parallel units of 22.5 by
22.5 um, two with their top plate on IFP and two on IFN, which is the same
area and 0.1 % more capacitance from the longer perimeter. Each series arm is
an rppd of 6.42 by 0.5 um instead of 6 by 0.45 um, because the kit refuses an
rppd shorter than 0.5 um (see the failure note on the series arm). The arm
keeps its resistance within 0.5 % at every corner, and the network's sum
rejection on the schematic at fast_cold moved from 18.76 to 18.77 dB.
