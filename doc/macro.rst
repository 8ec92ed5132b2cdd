Drawn macro
===========

The whole of Dayring is drawn. Each leaf (dayring_core, dayring_lobias,
dayring_lochain and dayring_ifnet) is drawn once by its own Magic script,
and ``layout/dayring.tcl`` reads their GDS files and places them as
instances. The top cell adds only the routes between the leaves, the pins,
the supply straps and the decoupling cmim. ``make layout`` draws the leaves
first and the macro last, and writes ``build/layout/dayring.gds`` and the
LEF abstract ``build/layout/dayring.lef``.

.. image:: layout_macro.png
   :width: 100%

Floor plan
----------

The quad's axis of the core is the macro's axis (x = 0 in the script). The
two LO buffers are mirror images about it. Each chain sits just above the
core with its output at the axis, and each bias stage sits above its chain,
flipped so that its OUT and FB pins face the chain's IN at the outer end.
Both gate routes therefore leave their chains 2 um from the axis and drop
straight onto the core's gate pins, with the same length and shape. The two
rows share one VSS rail, and the chains' VDD rails face the core.

The IF network sits under the core with its ring inputs right below the
core's ring outputs, so RINGP and RINGN are straight Metal4 drops of about
3 um. Two columns of decoupling cmim fill the space on both sides of it.

RFP leaves the core to the north and RFN to the south, and both run west in
Metal3 through the channels above and below the core. The trim lines fan
out in Metal2 so that their pins sit at least 3 um apart. VDD runs down both
sides in TopMetal1 and VSS in Metal4, and via stacks just inside the straps
pick up the leaves' Metal1 rails.

The macro measures 157.6 by 122 um (19222 um2).

Pins
----

Coordinates are those of the LEF, with the origin at the lower left corner.

.. list-table::
   :header-rows: 1

   * - Pin
     - Edge
     - Metal
     - Position (um)
   * - LOP
     - north
     - Metal3
     - x = 49.4
   * - EN
     - north
     - Metal2
     - x = 78.8
   * - LON
     - north
     - Metal3
     - x = 108.2
   * - VDD
     - west
     - TopMetal1
     - y = 115 to 119
   * - RFP
     - west
     - Metal3
     - y = 79.8
   * - TRIM2
     - west
     - Metal2
     - y = 76.0
   * - TRIM1
     - west
     - Metal2
     - y = 73.0
   * - VSS
     - west
     - Metal4
     - y = 70.0
   * - TRIM0
     - west
     - Metal2
     - y = 66.0
   * - RFN
     - west
     - Metal3
     - y = 60.2
   * - IFP
     - south
     - Metal4
     - x = 48.0
   * - IFN
     - south
     - Metal4
     - x = 102.4

Extraction and LVS
------------------

``signoff/dayring_macro.toml`` lists the top cell dayring with its layout
and every child (dayring_lobuf, dayring_lobias, dayring_lochain,
dayring_core and dayring_ifnet) with its schematic alone, so Magic extracts
the macro as one flat cell and LVS compares it with the hierarchical
netlist. The wire-load estimates of ``spice/dayring.spice`` and
``spice/dayring_lobuf.spice`` stay inside their subcircuits for simulation,
because a capacitor placed at a testbench's top level on a name like LOP_G
would be a new floating node. LVS refuses ideal elements, so
``layout/lvsref.py`` writes the LVS references of both upper levels without
them (``build/layout/dayring_lvs.spice`` and
``build/layout/dayring_lobuf_lvs.spice``), and refuses a netlist that holds
any other ideal element. The decoupling cmim are devices of
``spice/dayring.spice`` like any other.

The macro's row, macro_conversion_loss, is the conversion loss of the flat
extracted macro at TRIM = 7, the code with the highest shunt conductance,
whose loss bounds that of every code the trim can pick. Its testbench
``tb/macro.sp`` is the mixer testbench with every trim bit set.

In the clean-clone CI run of commit 36226da the kit's deck found no DRC
error, LVS matched 87 devices and 12 ports, Magic extracted 672.4 fF of
wiring in the flat macro, and the LEF passed signoff's lef check. The macro
row read 10.33, 10.79, 10.53 and 10.15 dB at typ, slow_hot, slow_cold and
fast_cold, against at most 13 dB. The planted fault of this configuration
(``tests/faults/macro_en_bus_short.patch``, the EN bus drawn only as far as
the axis) was caught by LVS, which found the EN net split.

Route estimates
---------------

In ``signoff/dayring.toml`` every leaf is extracted on its own, so the routes
between the leaves need estimates. They come from the top cell's own
wiring, never from the flat extraction of the macro, whose net totals hold
the leaves' wiring too. ``make route-caps`` extracts the macro
hierarchically with Magic, so that ``dayring.ext`` holds only the top
cell's own shapes, and ``layout/routecaps.py`` adds up each named net's
capacitance to ground and to other nets. On the layout with the chain widened
for band group 1 it printed:

.. list-table::
   :header-rows: 1

   * - Net
     - To ground (fF)
     - To other nets (fF)
     - Estimate in the netlists
   * - RFP
     - 4.73
     - 2.32
     - cw_rfp_route = 7.1 fF
   * - RFN
     - 4.88
     - 0.84
     - cw_rfn_route = 5.7 fF
   * - LOP_G, LON_G
     - 0.70 each
     - 0.24 each, and 0.97 between the two
     - cw_lo_route = 0.9 fF each, cw_lo_pair = 1.0 fF between them
   * - RINGP, RINGN
     - 0.25 and 0.26
     - below 0.03
     - cw_ring_route = 0.3 fF
   * - MIDP, MIDN
     - 1.36 each
     - 0.61 each
     - cw_mid_route = 2.0 fF in ``spice/dayring_lobuf.spice``

The coupling to other nets is taken to ground, except that of the two gate
routes to each other, which is kept as a capacitor between LOP_G and LON_G
because they swing in antiphase. The former estimates, made before the
macro was drawn, were 7 fF for each RF route, 6 fF for each gate route and
4 fF for each ring route. The loop testbenches load the chain with the gate
route, counting the antiphase coupling twice, and the bias stage with the
MID route.

LEF
---

Magic writes the abstract with ``lef write -hide``: each pin is the
rectangle of its label, and all other metal of a layer is one obstruction,
so nothing is routed over the macro. signoff's lef check judges its size and
that each pin lies on its own net's metal.

Views that ship
---------------

.. list-table::
   :header-rows: 1

   * - View
     - Where
   * - GDS
     - ``build/layout/dayring.gds``, built by ``make layout``
   * - LEF abstract
     - ``build/layout/dayring.lef``, built by ``make layout``
   * - LVS netlist
     - ``build/layout/dayring_lvs.spice`` with the children's netlists in
       ``spice/``, built by ``make layout``
   * - Extracted netlist
     - ``build/extracted/dayring.spice``, from ``signoff extract
       signoff/dayring_macro.toml dayring``
   * - Behavioural model
     - ``model/dayring_model.sv``
