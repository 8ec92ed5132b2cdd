Enable header halves the pull-up of the LO chain
================================================

Every chain stage is cut from VDD by a pMOS header in series with its pMOS,
so that EN low powers the chain down. In the first cut each header was as
wide as the pMOS it fed. At typ the second stage then rose in 141 ps and
fell in 80 ps, and the duty at the ring gate was 43 %.

Cause
-----

A header in the triode region degenerates the source of the pMOS above it.
With equal widths the stack carried about half the current of a lone pMOS
(0.85 against 1.70 mA for 10 um at half supply, typ), which left every
rising edge slow.

Fix
---

Each header is six times the width of its pMOS, and the stack then keeps
86 % of the current of a lone pMOS. A header three times as wide keeps 75 %,
and at slow_hot that cost 4 ps of rise time at the ring gates and moved the
duty by 4 %. The headers only ever see a static gate, so their width costs area and
leakage but no switching power. The whole chain holds about 1.1 mm of header,
and its ENB inverter is sized for the estimated 1.7 pF of gate that brings.
