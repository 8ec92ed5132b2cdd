Duty at the ring gates set by the pMOS to nMOS ratio
====================================================

The self-bias loop holds the duty at the output of dayring_lobias within
0.8 % of 50 % at every corner, but the chain after it is open loop. With
the pMOS 2.5 times the nMOS in every stage the ring gate duty was 55 % at
slow_hot, and with 3.2 it was 70 %. Mixing ratios was worse still: 3.0 on
stages 2 and 4, 2.2 on stages 1 and 3 and 2.4 on stage 5 gave 38 %.

Cause
-----

A stage with a strong pMOS trips above mid-supply and lengthens its high
output, and a slow rising input does the same. In a chain of equal stages
these shifts alternate in sign and mostly cancel, but a stage that differs
from its neighbours changes both its own shift and that of the stage
driving it, so the errors add up instead.

Fix
---

Stages 1 to 3 have a pMOS exactly twice the nMOS, which trips near mid-supply
(0.500 to 0.511 of VDD over the corners, from a DC sweep). Stage 5 needs a pMOS 2.6 times its
nMOS for the rising edge, and stage 4 uses 2.3 to cancel the skew that brings.
The duty at the ring gates in the startup testbench is 50.4 % at typ, 50.7 %
at slow_hot, 50.5 % at slow_cold and 50.0 % at fast_cold.
