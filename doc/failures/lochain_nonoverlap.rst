Non-overlapping ring-gate drive
===============================

Both ring gates are above the switch threshold (0.35 V) together for 7.5 to
9.8 % of the period at slow_hot, so all four switches briefly short RFP to
RFN. We skewed the last two stages of the chain so that the falling edge at
the ring gates leads, which lowers the duty at the threshold. Four tries at
slow_hot in the three bands of band group 1 are tabulated in the document
Drawn LO driver chain, section Gate overlap.

Cause
-----

The overlap costs little loss, because it lasts only a few picoseconds
around each edge while the gate voltage is barely above the threshold, so
the switches' resistance there is high. Removing it needs the duty at VDD/2
to fall to 44 to 47 %, and then each gate is off for longer than the other
is on. The ring then leaves the RF port open for part of each period, and
at 4.488 GHz that costs more than the overlap did: 10.283 and 10.331 dB
against 10.268 dB at slow_hot.

Fix
---

None kept. The drives without overlap fail the duty rows (50 +- 3 % at
VDD/2), and none of the tries lowered the loss in every band at every corner
checked. The chain keeps the edges of the sizing for band group 1.
