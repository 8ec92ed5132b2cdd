Chain fault no longer reaching the simulated netlist
====================================================

The planted fault ``tests/faults/lochain_long_last_stage.patch`` enters the last
stage of the LO chain at l=1.3u instead of 0.13u in the chain's schematic. With
the chain as a schematic in the whole-mixer configuration it was caught by row
model_iip3_check at slow_hot and slow_cold.

Cause
-----

Two changes took it away from that row. The drawn chain missed its 35 ps rise at
slow_hot, so stages 3 to 5 were widened (failure note on the drawn chain's
rise). With the wider stages the patched schematic read 1.17 dB at slow_hot and
0.70 dB at slow_cold in model_iip3_check, inside its 1.5 dB bound, and 2.47 and
2.67 in model_im3_slope (run of the model testbench on a patched copy with the
chain still schematic). Then the chain got its layout key in
``signoff/dayring.toml``, so every whole-mixer row simulates the extracted chain
and a slip in the chain's schematic no longer reaches any simulation there.

Fix
---

The patch stays as it was and is planted in ``signoff/dayring_lochain.toml``,
where LVS compares the drawn chain with the slipped schematic, as was done for
the ring's gate fault once the core was drawn. The fault that must move a
figure of the model is now ``tests/faults/ifnet_series_narrow.patch``, a
slipped decimal point in the IF network's series arms in the schematic and the
layout script alike. It moves the model's gain with the mixer's loss and fails
function_typ (19.37 dB at typ on a patched copy, ``signoff sim
signoff/dayring.toml mixer --corner typ``).
