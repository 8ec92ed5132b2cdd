LO chain with a taper of 3 stops switching at slow_hot
=======================================================

The first chains had three gated inverters with a taper of 3 (nMOS 3, 9 and
27 um). At typ they switched, with 56 % duty, but at slow_hot (ss, 1.08 V,
85 C) each stage loaded with three times its own input took about 100 ps
from 10 to 90 %, against a half LO period of 146 ps. Every slow input made the next edge
slower still, so the inner nodes no longer reached the rails and the ring
gate sat between 0.60 and 1.14 V without crossing mid-supply.

Cause
-----

The sg13_lv devices at slow_hot deliver about 240 uA/um (nMOS) and half that
for the pMOS, while a gate takes about 1.6 fF/um when on. A fan-out of 3 is
too much load for a 3.432 GHz square wave in that corner. The input edge
also carries into the last stage, where 100 ps instead of 32 ps adds about
16 ps to the 10 to 90 % time at the ring gates.

Fix
---

The chain has five stages with a taper of 2 (nMOS 3, 6, 12, 24 and 36 um),
which keeps the inner edges between 60 and 85 ps at slow_hot and the ring
gate edges at about 33 ps (rise) and 31 ps (fall) in the startup testbench.
Five stages keep the odd parity that DR7 asks for. The extra stages cost
power, and the supply power at typ is 7.6 mW against the 6 mW target.
