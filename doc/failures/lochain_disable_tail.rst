Ring gate held high after EN falls
==================================

With the first pull-down on the chain output (1 um nMOS), the ring gate
was still at 0.64 V 2.4 ns after EN fell at typ, so the switches stayed
half on well after the chain had been cut from VDD.

Cause
-----

When the headers turn off, the node between the last header and its pMOS
still holds an estimated 0.3 pF at VDD. The last inverter's input is held low, so
its pMOS stays on and dumps that charge into the ring gates, and a 1 um
pull-down needs over a nanosecond to remove it. ENB also rose slowly because
its 8 um pMOS drives 1.7 pF of header gate, and the partly-on headers kept
feeding the output meanwhile.

Fix
---

The output pull-down is 4 um and the pMOS of the ENB inverter is 12 um. In a
single-phase run with EN falling through 1 kohm, the ring gate is below
20 mV 1.4 ns after the EN edge at typ and below 30 mV after 1.9 ns at
slow_hot.
