LO input stage layout
=====================

The LO input stage (dayring_lobias) is drawn by ``layout/dayring_lobias.tcl``
from the kit's Magic generators, and ``make layout`` writes
``build/layout/dayring_lobias.gds``. The cell is 40 um wide and 18 um tall
(720 um2), with its origin at the lower left corner. The VSS rail runs along
the bottom edge and the VDD rail along the top edge, both 1.2 um of Metal1
over the full width.

Floor plan
----------

The 12 um by 12 um cmim sits at the west end with its bottom plate (Metal5)
on the gate node G and its top plate (TopMetal1) on LO. The 36 um rppd runs
along the bottom, just above the VSS rail, with its gate end under the
plate's south-west corner. That head climbs straight up into the plate, so
the resistor joins G with no route at all. The inverter stands just east of
the plate: the 4 um nMOS above the resistor, the 9 um pMOS over it and the
27 um header above that. Its gate strap reaches the plate through one via
stack 0.7 um from the plate's edge. The gate node is therefore the plate and
two stacks, and it carries 7.2 fF of extracted wiring capacitance (4.1 fF to
VSS, 1.0 fF to LO, 0.6 fF to OUT), beside the 216 fF of the cmim.

The enable inverter and the off switch sit east of the inverter, and OUT
leaves on Metal3 to the east edge. The FB end of the resistor is at the east
edge, where the macro joins FB to OUT. The cell's width is set by the
resistor, which is drawn straight. A folded rppd would make the cell
narrower, but its extracted length would then depend on how the bends are
counted, and the loop would be simulated with another Rf than the
schematic's.

The LO route enters on Metal3 at the west edge near the top and climbs to
TopMetal1 beside the plate. A VSS strap on Metal3 and Metal4 runs under that
stack and down the plate's west side to the VSS rail, so the LO route and
the gate node's wiring outside the cmim (the resistor's head and the inverter's gate
strap) have ground between them. The LO to G wiring capacitance of 1.0 fF adds
to the cmim and does not load the gate node.

A p+ tie runs under the whole VSS rail, so every nMOS is within 6 um of a
substrate tie, and an n+ tie under the VDD rail ties the n-well of the three
pMOS. ``python3 -m dayring.rules build/layout/dayring_lobias.gds`` reports no
LU.b violation and no wide-metal spacing violation.

Ports
-----

Each port is labelled on metal in the top cell. The label sits at the centre
of its pin rectangle.

.. list-table:: Ports of dayring_lobias, in um from the cell's lower left corner
   :header-rows: 1

   * - Port
     - Metal
     - Label (x, y)
     - Pin rectangle
     - Edge
   * - LO
     - Metal3
     - 0.6, 14.78
     - 0 to 1.2, 14.58 to 14.98
     - west
   * - OUT
     - Metal3
     - 39.5, 6.6
     - 39.0 to 40.0, 6.35 to 6.85
     - east
   * - FB
     - Metal2
     - 39.43, 2.2
     - 38.86 to 40.0, 2.02 to 2.38
     - east
   * - EN
     - Metal2
     - 22.0, 17.5
     - 21.88 to 22.12, 17.0 to 18.0
     - top
   * - VDD
     - Metal1
     - 20.0, 17.4
     - 0 to 40.0, 16.8 to 18.0
     - top, full width
   * - VSS
     - Metal1
     - 20.0, 0.6
     - 0 to 40.0, 0 to 1.2
     - bottom, full width

The bounding box is 0, 0 to 40, 18. EN's Metal2 track continues down from
its pin to the enable inverter at x = 22.0, and OUT's Metal3 track runs at
y = 6.6 from the inverter to the edge.

Loop stability
--------------

The row lobias_stability in ``signoff/dayring_lobias.toml`` holds the phase
margin of the self-bias loop to at least 60 degrees on the extracted block.
The testbench ``tb/lobias.sp`` opens the loop between OUT and FB as the
whole-mixer loop testbench does, combining voltage and current injection,
and loads OUT with the whole LO chain (schematic), whose output drives one
ring gate net of the core's schematic and the LO route estimates of the
drawn macro, and OUT also carries the route estimate to the chain. The
whole chain is kept because every stage sits near mid-supply at the DC point,
so the input capacitance of the first stage depends on the stages behind it.

.. list-table:: Loop of the extracted input stage, CI run of commit 36226da (``signoff run signoff/dayring_lobias.toml``)
   :header-rows: 1

   * - Corner
     - Phase margin
     - Unity gain
   * - typ
     - 77.29 deg
     - 269.6 MHz
   * - slow_hot
     - 74.47 deg
     - 165.8 MHz
   * - slow_cold
     - 74.79 deg
     - 132.9 MHz
   * - fast_cold
     - 79.12 deg
     - 361.4 MHz

Before the chain was widened, the same testbench gave 75.49 to 80.22 degrees
on the extracted stage and 76.97 to 81.53 degrees on its schematic, so the
drawn gate node cost 1.3 to 1.7 degrees. The wider chain, which loads OUT with more
gate capacitance, and the new route estimates take about one more degree.

The same sign-off run ended SIGNOFF PASS with zero DRC errors in the kit's
KLayout deck, an LVS match of 8 devices and 6 ports (netgen merges the
fingers of each transistor), and 35.9 fF of extracted wiring capacitance. The rppd's
body appears in the extracted netlist as a floating node with its own
capacitance, as the core's resistors do, and the kit's rppd model carries
the body capacitance itself.
