LO amplifier as one self-biased inverter at slow_cold
=====================================================

The first LO amplifier was one AC-coupled inverter, self-biased through an
rppd from OUT to the gate, with an EN header as in dayring_lobias (nMOS 8 um,
pMOS 18 um, header 48 um, 150 fF cmim). Behind the three-stage polyphase
filter and loaded by one macro LO input, its transient gain at 4.488 GHz was
2.0 at typ, 1.18 at slow_hot and 0.73 at slow_cold, and the macro's chain
did not switch at either slow corner. Scaling all devices by 3 and 6 gave
0.99 and 0.90 at slow_cold, with 0.09 and 0.14 mA of supply current.

Cause
-----

The inverter biases itself at its trip point, so the gate-source voltages of
the two devices add up to the supply. At slow_cold (ss, 1.08 V, -40 C) the
nMOS carries 1.5 uA/um and the pMOS 0.9 uA/um at 0.54 V, which is under
threshold for both. The transit frequency there is about that of the LO, so
the gain is set by gm over the stage's own drain and gate capacitance, and a
wider stage only loads the filter more. About 25 uA/um at slow_cold needs
0.72 V on the nMOS and 0.78 V on the pMOS, 1.5 V together.

Fix
---

Each stage is now an nMOS with a pMOS load whose gate rests at VSS while EN
is high, through an rppd to the inverted enable. The nMOS is still
self-biased through its feedback rppd, but it now carries the pMOS's current
at its own VGS (about 0.69 V at slow_cold), and both gates take the LO
through their own cmim. One such stage gave about 0.33 V peak at slow_cold,
limited by the output conductance of the short devices and by the filter's
source impedance, so a second stage, DC-coupled from the first, follows. The
supply current grows to about 2 mA at typ, as ``doc/loamp.rst`` records.
