LON shorted to VSS through the east dummy column
================================================

The first build of ``layout/dayring_ppf.tcl`` tied the input head of each
dummy resistor to the wall west of it with a Metal4 strap at the position of
the resistor tap. ``signoff extract signoff/dayring_ppf.toml dayring_ppf``
then failed with the ports LON and VSS shorted.

Cause
-----

LON enters on a Metal4 stub in the east dummy column, mirrored from LOP in
the west one, and so runs at the position of that column's resistor tap. The
stub reached up to the dummy's strap.

Fix
---

Each dummy resistor is shorted by a Metal2 strap from head to head and
reaches VSS through its plate, which is tied to the walls. The LO stubs end
at the top of the first track area. The same build also failed DRC on M3.b,
because the resistor rows stood only 0.11 um above the top shield with the
input head's Metal3. The rows now stand 3.1 um above their area.
