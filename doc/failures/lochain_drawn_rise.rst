Drawn LO chain misses the 35 ps rise at slow_hot
================================================

The first drawn chain kept the schematic's sizes (stages 3 to 5 of 20/12,
42/20 and 56/27 um pMOS/nMOS). Extracted, it gave a 10 to 90 % rise of
37.7 ps and a fall of 33.8 ps at the ring gates at slow_hot, with a duty of
48.4 %, in the chain's own testbench (``tb/lochain.sp``). The schematic gives
32.8 and 28.2 ps in the same testbench, so the layout cost 5 ps of rise
against a budget of 35 ps.

Cause
-----

Magic extracted 120 fF of wiring in the chain. OUT carried 24 fF of it
(11.7 fF to VDD, 7.0 fF to VSS and 5.0 fF to N4), and N4 32 fF. Most of
the figure on OUT is the sidewall capacitance between neighbouring source
and drain strips of the last stage, 1.9 um of Metal1 at 0.21 um spacing,
which the kit's Magic extraction rates at about 0.2 fF per um of strip. It
grows with the width of a stage, so it cannot be drawn away. With every wiring
capacitor taken out of the extracted netlist the rise was 31.9 ps, with
only those on OUT taken out 33.4 ps, and with only those on N4 35.0 ps.

A wider last stage alone hardly helped, because its own drain and wiring
capacitance grows with it and its rise follows the 56 ps fall of N4. Eight
more pMOS fingers in stage 5, added to the extracted netlist with its wiring
scaled to match, gave 35.5 ps rise and 37.1 ps fall.

Fix
---

Two layout changes came first. The drains of stages 2 to 5 sit on straps
over their pads, joined at the east end, instead of one Metal2 sheet over
the gate plate, and the pads cover 20 % of the finger instead of 30 %,
which moves the output straps 0.8 um from the rail sheets. Together they
gave 0.5 ps (37.2 ps).

Stages 3 to 5 were then widened with their pMOS to nMOS ratios kept: stage
3 to 26/16 um, stage 4 to 62/30 um and stage 5 to 72/34 um. The final sign-off
run gives 33.6 ps rise, 30.3 ps fall and 49.4 % duty at slow_hot, and
duties from 49.4 to 51.6 % over the four corners. One chain's supply
current at typ (supply_ma of the same testbench) went from 2.57 to 3.19 mA,
that is from 3.08 to 3.83 mW, and the mixer has two chains.

The duty at slow_hot is sensitive to the ratios of the inner stages. In
the trials, a 12 um pMOS in stage 2 (twice its nMOS) took it to 39.8 %, and
a 16 um instead of a 14 um nMOS beside a 24 um pMOS in stage 3 moved it by
2.6 %, so stages 2 and 3 keep a pMOS about 1.6 times the nMOS.
