Planted ring fault lost its effect once the core was extracted
===============================================================

The first circuit fault wired ring switch M3 to the wrong LO phase in the
ring's schematic, and the mixer testbench at typ caught it through row
function_typ. Once dayring_core got its layout key, the whole-mixer
testbenches simulated the extracted core, so the patched schematic was never
simulated and the mixer read 9.77 dB with the fault in place (sign-off run of
the whole-mixer configuration with the NOR-gated chain, before the fix).

Cause
-----

A fault has to sit in a netlist that the row it names really simulates. After
extraction the ring's schematic is only the reference that LVS compares the
drawn core against.

Fix
---

The ring's wrong-phase slip now stands in the core's configuration with
``fails = "lvs"``, where the schematic is what the layout is compared with, and
``signoff run signoff/dayring_core.toml --only faults`` reports it caught. The
whole-mixer configuration has a new circuit fault in the top level, which is
still schematic: the N-phase LO buffer fed from LOP. The mixer testbench at
typ then reads 108.96 dB (``signoff sim signoff/dayring.toml mixer --corner
typ`` on a patched copy), and ``signoff run signoff/dayring.toml --only
faults`` reports it caught.
