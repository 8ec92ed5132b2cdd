Rail pins of the LO input stage cut short by Magic
==================================================

The first layout of dayring_lobias labelled its VDD and VSS rails over their
whole 40 um, but the GDS carried pin rectangles of only 23.2 and 23.4 um,
from the west edge to the last via on each rail. DRC and LVS passed, because
the label still sat on the rail, but the macro would have seen ports that
cover only part of the rails.

Cause
-----

Magic fits a plain label to the material under it when the label is made and
again at every later paint. A rail with a row of tie contacts and vias is
several tiles of different types, so the label's rectangle shrank to one of
them (Magic logs "Adjusting size of label").

Fix
---

The ``pin`` procedure of ``layout/dayring_lobias.tcl`` makes sticky labels
(layer ``-m1`` and so on), which keep their rectangle. Both rail pins now
span 0 to 40 um.
