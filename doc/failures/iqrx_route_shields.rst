Unequal LO routes under channel shields
=======================================

The first drawn down-converter put a VSS line on Metal5 between every two of
the four LO tracks in the channel beside the pair, 0.7 um from each track.
All four routes were drawn to one length, but the flat extraction gave
43.17, 42.20, 48.22 and 41.07 fF on the whole nets AMP_IP, AMP_QP, AMP_IN and
AMP_QN, and the top cell's own wiring 30.27, 29.48, 35.38 and 28.09 fF, so
AMP_IN stood 7 fF above AMP_QN against the 2 fF that the routes may differ.

Cause
-----

The routes share one length but not one split between channel and edge.
AMP_IN turns onto its track 64 um further from its run than the others and
runs 178 um in the shielded channel, against 117 to 120 um for the others,
which run that much longer on the unshielded edge. A track between two
shields 0.7 um away carries about 0.12 fF/um more than a lone line, so the
extra 60 um in the channel gave AMP_IN its 7 fF.

Fix
---

The channel shields went, and the tracks stand 4 um apart in the order IN,
QP, IP, QN, so that the two tracks that run side by side longest (IN and IP)
have another between them. The only shields left are one VSS line between
the two north runs, which lie 2.6 um apart, and one beside each south run, so
that every route has the same neighbours along its run. The own wiring then
came to 17.57 to 17.76 fF, the whole nets to 30.94 to 31.46 fF, and the
largest coupling between two routes to 0.815 fF (``make iqrx-route-caps``,
commit b67f68f).
