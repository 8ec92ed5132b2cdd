Model a3 from the ring's compression overstated IM3
=====================================================

The first model bench took a1 and a3 from a single tone at 3.564 GHz stepped
from -20 to -8 dBm, with a3 from the drop of the ring gain between the two
levels. At typ that gives a3 = -0.187 against a1 = 0.855, while the IM3 of a
two-tone pair in the same block run gives a3 = -0.117 (figures a3_compression
and a3 of ``signoff sim signoff/dayring.toml model --corner typ``). With the
compression's a3 the model's IIP3 reads 10 log(0.187/0.117) = 2.0 dB below the
short two-tone run on transistors (17.24 and 16.91 dBm at -16 and -10 dBm per
tone, same command). An a3 fitted against the source EMF, about 0.49 of the
right one, would then have moved the model 3.1 dB up and closer to the
transistors, so no bound on the difference could have caught that slip.

Cause
-----

The ring is a periodically switched network with memory, so its compression
and its IM3 need not follow one memoryless polynomial. We take it that the
main difference is the image: a single tone and its image about the LO are
locked to each other and add third-order terms to the tone's own compression
that two tones spaced by 33 or 66 MHz do not add to their IM3. A memoryless
a1 v + a3 v^3 ahead of the square wave cannot match both, and for a passive
ring the two differ by a factor of about 1.6 in a3 here.

Fix
---

The model's job is IIP3, so a3 now comes from the IM3 of a two-tone pair in
the block run (3.597 and 3.630 GHz at -13 dBm per tone, IM3 at 3.564 GHz into
132 MHz, read at the ring nodes against the port voltages). These tones are not
those of the comparison run (3.630 and 3.696 GHz), so the model is still not
fitted to the figure that it is compared with. a1, the port with the LO
running and the IF network's gain still come from the single tone at -20 dBm.
The compression's a3 is printed as a3_compression at every corner and used by
nothing. At typ the model's IIP3 then lies 0.17 dB from the transistor run.
