Series arm of the IF network shorter than the kit's rppd
========================================================

The IF network's schematic gave each series arm as one rppd of w = 6 um and
l = 0.45 um (about 31 ohm). The first layout drew that size from the kit's
generator, which accepts it, and the kit's DRC deck then failed both arms on
Rppd.a (GatPoly width at least 0.50 um) and Rppd.e (SalBlock length at least
0.50 um), measured with ``signoff run signoff/dayring_ifnet.toml --only drc``.

Cause
-----

The body length of an rppd is the poly width across the current and the
length of its salicide block, and the kit allows neither below 0.5 um. The
generator's own lower bound of 0.5 um is only applied in its dialog, not by
``magic::gencell_makecell``, so the script drew a device that the rules
refuse.

Fix
---

Each arm is an rppd of w = 6.42 um and l = 0.5 um, in the schematic and the
layout alike. The width is chosen so that the arm keeps its resistance,
because the model's head resistance scales with 1/w while the body scales
with l/w. A DC operating point of both sizes with 1 mA forced (kit models,
ngspice) gave:

.. list-table::
   :header-rows: 1

   * - Passives, temperature
     - w = 6 um, l = 0.45 um
     - w = 6.42 um, l = 0.5 um
   * - typ, 27 C
     - 31.13 ohm
     - 31.11 ohm
   * - wcs, 85 C
     - 32.67 ohm
     - 32.78 ohm
   * - wcs, -40 C
     - 33.61 ohm
     - 33.62 ohm
   * - bcs, -40 C
     - 29.76 ohm
     - 29.61 ohm

The body now carries a slightly larger share of the arm, so the arm moves by
at most 0.5 % at the corners. On the schematic network at fast_cold the sum
rejection of the IF network testbench moved from 18.76 to 18.77 dB.
