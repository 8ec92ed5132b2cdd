Drawn LO driver chain
=====================

The LO driver chain (dayring_lochain) is drawn by ``layout/dayring_lochain.tcl``
from the kit's device generators and measures 64.57 by 19.7 um, with its
bounding box from (0, 0) to (64.57, 19.7). The stages stand in one row from
west to east: the enable inverter, stage 1 (the 36 um header and the IN pMOS
side by side, over the ENB pull-down and the IN nMOS), then stages 2 to 5, and
the 1 um ENB pull-down on OUT just east of the last nMOS. In each column the
pMOS sits in the upper row and the nMOS in the lower one, and a Metal1 plate in
the channel between them joins their gates. The previous stage's output comes
over the gap on Metal2 and drops onto the west end of that plate, so every
stage-to-stage wire stays within the 1.6 um gap between columns. Each row's
drains have a Metal2 strap over their pads, and the two straps meet at the
east end of the column.
Every finger has its gate contacted at both ends and its source and drain
contacted along the whole finger. ENB runs from the enable inverter to the OUT
pull-down on a Metal1 track under the nMOS row.

VDD runs along the top and VSS along the bottom, each 5.5 um of Metal1 and
Metal3 stitched together through Metal2, except where EN crosses VSS at the
west end. The chain draws at most 16.3 mA from its supply at fast_cold (3.6 mA
on average), nearly all of it in the last stage. At the kit's limits of
1 mA/um for Metal1 and 2 mA/um for Metal3 (JMAXM1 and JMAXM3, 11 years at
105 C) that needs 5.4 um of both together. OUT leaves on 4 um of Metal3, which
carries the 7.9 mA peak gate current at the same limit. These are the
figures supply_peak_ma, supply_ma and gate_peak_ma of ``tb/lochain.sp`` at
fast_cold, the corner with the highest current (``signoff sim
signoff/dayring_lochain.toml lochain --corner fast_cold``).

An n-well tie row lies under the VDD rail and a substrate tie row under the
VSS rail, each a contact row along the whole cell. Every nMOS is within
3.5 um of the substrate ties and every pMOS within 3 um of the well ties, so
LU.b holds everywhere (``python3 -m dayring.rules
build/layout/dayring_lochain.gds`` finds no violation of LU.b or of the
wide-metal spacing rules).

Ports
-----

Every port is labelled on metal in the top cell. The macro needs these
positions:

.. list-table:: Ports of dayring_lochain, in um from the cell's lower left corner
   :header-rows: 1

   * - Port
     - Metal
     - Label at (x, y)
     - Shape
   * - VDD
     - Metal1
     - (32.285, 16.95)
     - rail along the top edge, y from 14.2 to 19.7, full width
   * - VSS
     - Metal1
     - (32.285, 2.75)
     - rail along the bottom edge, y from 0 to 5.5, full width
   * - IN
     - Metal3
     - (0.25, 9.4)
     - at the west edge, y from 8.9 to 9.9
   * - OUT
     - Metal3
     - (64.32, 9.4)
     - at the east edge, y from 7.4 to 11.4
   * - EN
     - Metal2
     - (0.6, 0.25)
     - at the bottom edge, x from 0.4 to 0.8

Testbench and results
---------------------

``tb/lochain.sp`` drives the extracted chain at 3.432 GHz with pulses of 50 %
duty at mid-swing, fed through the input stage's output resistance, and loads
OUT with one gate net of the core's schematic and the LO route estimate
``cw_lo_route`` of ``spice/dayring.spice``, as ``tb/loop.sp`` does. It prints
the duty of OUT at VDD/2 over 8 LO periods that start after 1.5 ns, and the
mean 10 to 90 % rise and fall times over the same periods, then the supply
current (average and peak) and the peak gate current over those periods. The
row lochain_duty holds the duty within 50 +- 3 % at every corner.

The pulses take the input stage's own edges. The bench lobias_drive
(``tb/lobias_drive.sp``, which no row uses) runs the schematic of
dayring_lobias with FB joined to OUT, driven by the 0 dBm LO through 50 ohm
and loaded by the extracted chain with one core gate net and the route
estimate. At slow_hot (``signoff sim signoff/dayring_lochain.toml lobias_drive
--corner slow_hot``) its OUT rises from 10 to 90 % in 74.4 ps and falls in
58.2 ps, averaged over the last 7 LO periods of a 10 ns run, between a
highest level of 1.049 V and a lowest of 0.030 V. The output resistance is
the slope of those two levels against a steady +-20 uA fed into OUT with the
LO running: 1014 ohm at the high level and 664 ohm at the low level. The
pulses go through the higher value.

In the clean-clone CI run of commit 36226da, ``signoff run
signoff/dayring_lochain.toml`` ends SIGNOFF PASS. The kit's KLayout deck
finds no DRC error, LVS matches 15 devices and 5 ports, and Magic extracts
142.4 fF of wiring. The row's figures from that run, with the route
estimates of the drawn macro (0.9 fF on the gate route and 1.0 fF to the
other gate route, counted twice), are:

.. list-table:: tb/lochain.sp on the extracted chain, CI run of commit 36226da
   :header-rows: 1

   * - Corner
     - duty_pct
     - rise_ps
     - fall_ps
   * - typ
     - 50.95
     - 22.83
     - 19.92
   * - slow_hot
     - 49.40
     - 33.20
     - 29.89
   * - slow_cold
     - 50.10
     - 30.18
     - 27.81
   * - fast_cold
     - 51.63
     - 15.97
     - 14.24

The rise at slow_hot is 33.2 ps against the 35 ps budget of the chain. The
chain as first drawn with the schematic's earlier sizes rose in 37.7 ps there,
so stages 3 to 5 were widened (see the failure note Drawn LO chain misses the
35 ps rise at slow_hot). One chain now draws 3.18 mA at typ in this testbench
(supply_ma), against 2.57 mA as first drawn. In the whole mixer, with the
chain's own drive from the drawn input stage, the ring gates rise in 27.0 ps
at slow_hot (document LO buffer start-up).
