Reading at the LO frequency taken before the LO bias settled
=============================================================

The first trim testbench read the reflection at 3.432 GHz from four separate
runs of 4 ns, one for each RF phase, each starting from the operating point.
At typ the four-phase mean was 0.0646 - 0.0560j (-21.4 dB), while runs of
16 ns gave 0.0813 - 0.0574j (-20.0 dB).

Cause
-----

The operating point puts the gate node of dayring_lobias at the inverter's
trip point, but with the LO running the loop settles to the level at which
the averaged output equals the gate bias. That takes about 10 ns, and the
ring's input impedance follows the duty of the gate drive. A 4 ns run read
the reflection while the duty was still moving.

Fix
---

The reading is one run of 75 LO periods. The RF phase steps through 0, 90,
180 and 270 degrees after 35 periods of settling, and each phase holds for
10 periods, of which the last 3 are read. That gave 0.0813 - 0.0574j at typ,
within 4e-5 of the long separate runs, in 22 ns of simulated time instead of
64 ns. The S11 runs were lengthened from 20 to 25 ns for the same reason, so
that their 15.152 ns window starts after 9.8 ns.
