Extracted netlists with merged fingers
======================================

Magic writes every finger of a transistor as a device of its own, and a
whole-mixer run on those netlists took about four times as long as on the
schematic. ``make extracted`` therefore merged the parallel fingers of each
transistor into one device with ``ng`` set to the finger count, the widths
and the junction areas and perimeters summed. Every configuration but the
flat macro simulated those netlists. The merge was checked on the mixer
testbench's loss at typ only (9.7702 against 9.7718 dB on Magic's own
netlist), and the loss hardly depends on gate capacitance.

Cause
-----

The kit's lv MOS parameter set divides the outer fringe capacitance
(``cfrw``) by ``ng``, so a merged device keeps only about 1/ng of the fringe
capacitance that its fingers carry as separate devices. On the LO chain's
first stage as Magic wrote it (four fingers of each device), at slow_cold
with every terminal at half of 1.08 V and .ac at 1 GHz
(``tests/test_fingers.py``):

.. list-table::
   :header-rows: 1

   * - Netlist
     - Gate (fF)
     - Drain (fF)
   * - Magic's fingers
     - 15.49
     - 10.18
   * - merged with ng
     - 11.89
     - 8.37
   * - folded with m
     - 15.49
     - 10.18

The DC currents agree to the digit in all three. The LO chain's speed in
band #3 and the supply power depend directly on that capacitance. On Magic's
own netlist of the flat macro (``signoff sim signoff/dayring_macro.toml band
--corner slow_cold`` and ``power --corner typ``, commit 42d95b6), both ring
gates stay low at slow_cold with the LO at 4.488 GHz (loss 122.38 dB, where
the merged leaves gave 10.33 dB in the CI run of commit 7b1e154), and the
supply power at typ is 8.38 mW, where the merged leaves gave 6.72 mW in that
run.

Fix
---

``layout/fingers.py`` now folds each device's fingers into one line with
``m`` set to the finger count, ``ng = 1``, the finger's own width and the
mean junction area and perimeter of each side. The junction model is linear
in area and perimeter and the intrinsic device is symmetric, so the line is
the same circuit as Magic's fingers, which the test above shows within
0.1 %. The fold keeps the device count of the merge and costs no time. Run
side by side on commits 550d060 (folded) and 42d95b6 (merged), band #3's
band-group testbench at slow_hot took 470 against 462 s of CPU time, and
the down-converter's nine runs at slow_hot in band #3 1518 against 1557 s.
The kit draws one mismatch sample for each line, as it does for the
schematic's multi-finger device.

The macro's configuration holds band #3 at slow_cold and the supply power at
typ on Magic's own netlist (rows macro_band3_loss_slow_cold,
macro_band3_duty_slow_cold and macro_power_typ). On the folded leaves the
supply power at typ reads 8.38 mW, as on the flat macro.

Open
----

With every finger's capacitance the LO chain does not switch in band #3 at
slow_hot and slow_cold, and the duty in band #2 at slow_cold falls to
35.8 %. Band #3 and the down-converter lie beyond the specification, so the
rows of the project's own that now miss stand in ``signoff/pending`` with
their figures, and every row of the specification still holds at every
corner.
