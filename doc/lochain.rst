Drawn LO driver chain
=====================

The LO driver chain (dayring_lochain) is drawn by ``layout/dayring_lochain.tcl``
from the kit's device generators and measures 68.14 by 19.7 um, with its
bounding box from (0, 0) to (68.14, 19.7). The stages stand in one row from
west to east: the enable inverter, stage 1 (the 52 um header and the IN pMOS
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
fast_cold, the corner with the highest current, as the chain was first
drawn. With the chain for band group 1 and the input stage in the testbench
the same figures are 15.8 mA, 3.9 mA (input stage and chain) and 7.6 mA (CI
run of commit ffc68cb), so the rails and OUT keep their widths.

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
     - (34.07, 16.95)
     - rail along the top edge, y from 14.2 to 19.7, full width
   * - VSS
     - Metal1
     - (34.07, 2.75)
     - rail along the bottom edge, y from 0 to 5.5, full width
   * - IN
     - Metal3
     - (0.25, 9.4)
     - at the west edge, y from 8.9 to 9.9
   * - OUT
     - Metal3
     - (67.89, 9.4)
     - at the east edge, y from 7.4 to 11.4
   * - EN
     - Metal2
     - (0.6, 0.25)
     - at the bottom edge, x from 0.4 to 0.8

Testbench and results
---------------------

``tb/lochain.sp`` drives the extracted chain at 3.432 GHz from the schematic of
the input stage dayring_lobias, with FB joined to OUT and the 0 dBm LO through
50 ohm, as in dayring_lobuf, and loads OUT with one gate net of the core's
schematic and the LO route estimate ``cw_lo_route`` of ``spice/dayring.spice``,
as ``tb/loop.sp`` does. It prints the duty of OUT at VDD/2 over 8 LO periods
that start after 6.5 ns, once the input stage's bias has settled, and the mean
10 to 90 % rise and fall times over the same periods, then the supply current
of the input stage and the chain (average and peak) and the peak gate current
over those periods. The row lochain_duty holds the duty within 50 +- 3 % at
every corner.

Until band group 1 the chain was driven with linear ramps that carried the
input stage's edges at slow_hot through its output resistance. Those ramps
hold their 50 % point at VDD/2 at every corner, while the input stage
self-biases at its own trip point, which moves with the corner as that of
stage 1 does. With the chain widened for band #3 the ramps gave 45.4 % at
slow_cold while the chain behind its input stage gave 51.0 %, so the testbench
now uses the input stage itself (failure note Ring-gate duty of the drawn chain
at 4.488 GHz). The bench lobias_drive (``tb/lobias_drive.sp``, which no row
uses) still prints the input stage's edges and output resistance with the
extracted chain as load. At slow_hot they are 87.4 ps (rise, 10 to 90 %),
68.1 ps (fall), 1013 ohm (high level) and 557 ohm (low level).

In the clean-clone CI run of commit 947be87, ``signoff run
signoff/dayring_lochain.toml`` ends SIGNOFF PASS. The kit's KLayout deck
finds no DRC error, LVS matches, and Magic extracts 151.8 fF of wiring. The
row's figures from that run, with the route estimates of the drawn macro
(0.9 fF on the gate route and 1.0 fF to the other gate route, counted
twice), are:

.. list-table:: tb/lochain.sp on the extracted chain, CI run of commit 947be87
   :header-rows: 1

   * - Corner
     - duty_pct
     - rise_ps
     - fall_ps
   * - typ
     - 50.53
     - 22.73
     - 20.26
   * - slow_hot
     - 51.17
     - 32.93
     - 30.28
   * - slow_cold
     - 51.02
     - 29.91
     - 28.15
   * - fast_cold
     - 49.89
     - 15.95
     - 14.41

The rise at slow_hot is 32.9 ps against the 35 ps budget of the chain. The
chain as first drawn with the schematic's earlier sizes rose in 37.7 ps there,
so stages 3 to 5 were widened (see the failure note Drawn LO driver chain
misses the 35 ps rise at slow_hot). For band group 1 stages 1 to 3 were
widened and stage 4 narrowed (failure note Ring-gate duty of the drawn chain
at 4.488 GHz). The input stage and one chain now draw 3.44 mA at typ in this
testbench (supply_ma). In the whole mixer the ring gates rise in 33.9 ps at
slow_hot (startup row, same CI run).

The chain's leaf testbench runs at 3.432 GHz. In the whole mixer, with every
finger's gate and junction capacitance, the chain does not switch the ring
gates at 4.488 GHz at slow_hot and slow_cold, and at 3.960 GHz at slow_cold
their duty is 35.8 % (band testbench, same CI run). Band #3 at the slow
corners is therefore not supported, and those rows stand on the pending
list (failure note Extracted netlists with merged fingers).

Gate overlap
------------

Both ring gates are above the switch threshold (0.35 V) together for part of
each period, because each gate crosses VDD/2 at 50 % duty and its edges take
time. While both are above the threshold all four switches conduct and short
RFP to RFN. The band testbench (``tb/band.sp``) measures this overlap and the
loss with the LO at each band's centre. The runs of this section used the
drawn leaves with each transistor's fingers merged with ng, which lack about
a quarter of each device's gate capacitance. With every finger's capacitance
band #3 fails at slow_hot and slow_cold, so the 4.488 GHz figures at slow_hot
and the slow_cold figure of band #3 below no longer hold for the drawn
chain. At slow_hot on those netlists:

.. list-table:: Overlap above 0.35 V and loss at slow_hot, band testbench, drawn leaves
   :header-rows: 1

   * - LO
     - Overlap, landed chain
     - Loss, landed chain
     - Overlap, chain for band group 1
     - Loss, chain for band group 1
   * - 3.432 GHz
     - 7.81 %
     - 10.26 dB
     - 7.98 %
     - 10.263 dB
   * - 3.960 GHz
     - 9.63 %
     - 10.28 dB
     - 9.17 %
     - 10.273 dB
   * - 4.488 GHz
     - 14.11 %
     - 10.35 dB
     - 9.82 %
     - 10.280 dB

We tried a non-overlapping drive, which lowers the duty at the threshold by
making the falling edge at the ring gates lead. Each try below skews the last
two stages of the chain sized for band group 1 (before its header went from
48 to 52 um), with that chain's extracted wiring and the devices scaled, at
slow_hot.

.. list-table:: Duty at VDD/2, overlap above 0.35 V and loss at slow_hot
   :header-rows: 1

   * - Drive
     - 3.432 GHz
     - 3.960 GHz
     - 4.488 GHz
   * - as sized (stage 4 54/26 um, stage 5 72/34 um)
     - 50.43 %, 7.53 %, 10.256 dB
     - 50.37 %, 8.43 %, 10.263 dB
     - 49.96 %, 8.65 %, 10.268 dB
   * - stage 5 nMOS 40 um
     - 49.48 %, 5.49 %, 10.237 dB
     - 49.29 %, 6.10 %, 10.246 dB
     - 48.75 %, 6.02 %, 10.257 dB
   * - stage 5 62/40 um
     - 48.65 %, 3.91 %, 10.230 dB
     - 48.32 %, 4.27 %, 10.246 dB
     - 47.65 %, 3.94 %, 10.268 dB
   * - stage 4 62/22 um
     - 47.10 %, 0.96 %, 10.210 dB
     - 46.46 %, 0.44 %, 10.235 dB
     - 45.23 %, 0 %, 10.283 dB
   * - stage 4 62/22 um, stage 5 66/38 um
     - 46.00 %, 0 %, 10.220 dB
     - 45.20 %, 0 %, 10.258 dB
     - 43.82 %, 0 %, 10.331 dB

The overlap costs at most about 0.05 dB. The two drives that remove it raise
the loss in band #3 and put the duty at VDD/2 outside 50 +- 3 %, which the
startup row and the duty rows of bands #2 and #3 forbid. The milder skews
keep some overlap. The stage 5 nMOS of 40 um lowers the loss at slow_hot by
0.01 to 0.02 dB, but at slow_cold in band #3 it raises it (9.980 against
9.977 dB) and moves the duty to 47.8 %, close to the row's limit. No drive
lowered the loss in every band, so the chain keeps its overlap (failure note
Non-overlapping ring-gate drive). S11, leakage and start-up were not run for
these tries, because each failed on the loss first.
