Both ring gates high together on EN edges
=========================================

With every chain stage gated by a pMOS header, both ring gates rose together
to 0.40 to 0.45 V within 0.3 to 0.7 ns of EN rising, and went fully high
together for 0.49 to 1.10 ns after EN fell (startup testbench at typ,
slow_hot, slow_cold and fast_cold). The second event shorted the RF port
through 19 to 33 ohm for two to four RF periods.

Cause
-----

With EN low the pull-downs held every chain node low, a state that an
inverter chain cannot hold. When the headers turned on, every stage saw a
low input and pulled up at once until the stage before it caught up. On EN
falling, the output of dayring_lobias fell while ENB, which drove 1.7 pF of
header gate, still held the headers on, so N1 went high in both chains and
the chain drove both gates high. Both chains see the same EN, so both phases
did the same thing whatever the LO phase.

Fix
---

Only the first stage is gated, as a NOR of IN and ENB, and the other stages
stay powered, so with EN low the chain rests in the state it holds for IN
high. ENB now falls through a weak 0.3/1 um nMOS after dayring_lobias has
pulled IN high, and rises through a 2 um pMOS before IN comes to rest low.
The startup testbench now prints enable_glitch_mv (at most 19 mV) and
overlap_ps (at most 1.5 ps) at every corner. The change also took the supply
power at typ from 7.68 to 6.06 mW.
