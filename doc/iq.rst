I/Q pair
========

A zero-IF receiver needs a Q path beside the I path. The pair
(``spice/dayring_iq.spice``) is two Dayring macros, XI and XQ, that share
VDD, VSS and the substrate and nothing else. Each keeps its own RF port,
trim code and EN. The LO of the Q macro is in quadrature with that of the I
macro, so the two IF outputs carry the same tone 90 degrees apart, and a
later stage (outside Dayring) combines them to reject the image.

The pair is only as good as its balance. With g the amplitude ratio of the
Q tone to the I tone and phi the error of their phase difference from 90
degrees, the image rejection is

.. math::

   \mathrm{IRR} = \frac{1 + 2 g \cos\varphi + g^2}{1 - 2 g \cos\varphi + g^2}

3 degrees of phase error with no gain error leaves 31.6 dB, and 0.1 dB of
gain error alone leaves 44.8 dB. The leaves are the same cells as in the
single macro, and no new leaf was needed.

.. image:: layout_iq.png
   :width: 60%

Drive
-----

Each macro expects its own 100 ohm differential RF drive, as from an LNA
with two output stages. On one shared node the two ports trimmed to
100 ohm present 50 ohm, and with 50 % duty LOs in quadrature each RF
terminal is tied through the switches to an I and a Q ring node at once.
The section Shared RF node below gives what that costs.

The LO comes from four 50 ohm sources at 0 dBm each: 0 and 180 degrees on
LOIP and LOIN, 90 and 270 degrees on LOQP and LOQN. The Q LO leads the I
LO, so for an RF tone above the LO the Q IF tone lags the I IF tone by
90 degrees.

Testbench
---------

``tb/iq.sp`` drives both RF ports from one generator at 3.564 GHz and
-30 dBm through a 100 ohm differential source each, in phase, so that the
image of the tone would sit at 3.300 GHz. Each IF output drives 100 ohm with
0.5 pF across, and both paths hold TRIM = 3, the code that the trim
testbench picks at typ. The run is 17.2 ns, and the last 7.576 ns hold
exactly one IF period, 26 LO periods and 27 RF periods, so the window is
coherent.

``python3 -m dayring.post iq`` reads the 132 MHz line of each IF output and
the 3.564 GHz line of the source EMF over that window (``dayring/iq.py`` and
``dayring/post.py``). It prints:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - gain_imbalance_db
     - 20 log10 g, Q over I
   * - phase_error_deg
     - phase of the I tone against the Q tone, minus 90 degrees, wrapped to
       plus or minus 180
   * - irr_db
     - image rejection from g and phi
   * - loss_i_db, loss_q_db
     - conversion loss of each path from the available RF power

The measurement refuses a tone that is missing, zero or not a number, a
pair that is exactly balanced (the IRR has no value there) and a pair whose
wanted sideband cancels exactly. Its tests (``tests/test_iq.py``) hold known
answers, the sign of phi for Q leading and lagging, a factor of 2 between
the paths and garbled inputs.

Rows
----

.. list-table::
   :header-rows: 1

   * - Row
     - Configuration
     - Limit
     - Where
   * - iq_irr
     - ``signoff/dayring.toml``
     - at least 30 dB
     - every corner, nominal
   * - iq_irr_mismatch
     - ``signoff/dayring.toml``
     - at least 30 dB
     - typ, worst of 8 fixed-seed mismatch samples
   * - iq_irr_extracted
     - ``signoff/dayring_iq.toml``
     - at least 30 dB
     - every corner, the drawn pair extracted as one cell

In ``signoff/dayring.toml`` the two macros are ``spice/dayring.spice`` with
the four extracted leaves, as in every whole-mixer row, and each macro
instance draws its own mismatch. The rows are the project's own.

Image rejection over corners and mismatch
-----------------------------------------

Without mismatch the two macros are the same circuit, so the nominal IRR
only shows that the testbench and its reading are balanced (78 to 112 dB).
The spread comes from mismatch. ``make iq-records`` ran the pair at nominal
at every corner, on 30 fixed-seed mismatch samples at typ (samples 1 to 8
are those of row iq_irr_mismatch) and on the shared node. The runs, on
commit ffc68cb, with the LO chain widened for band group 1:

.. list-table::
   :header-rows: 1

   * - Record
     - Command
     - Wall time
     - CPU time
   * - iq_corners
     - ``signoff sim signoff/dayring.toml iq --corner typ,slow_hot,slow_cold,fast_cold --samples 0 -j 6``
     - 57.8 s
     - 3.3 min
   * - iq_mismatch
     - ``signoff sim signoff/dayring.toml iq --corner typ --samples 30 -j 6``
     - 3.9 min
     - 20.9 min
   * - iq_shared
     - ``signoff sim signoff/dayring.toml iq_shared --corner typ``
     - 60.1 s
     - 60.7 s

The tables are in ``doc/records/iq_corners.csv``, ``iq_mismatch.csv`` and
``iq_shared.csv``, written by ``python3 -m dayring.recordtables tables
build/records doc/records --pair``.

.. list-table:: Nominal, every corner
   :header-rows: 1

   * - Corner
     - Gain imbalance (dB)
     - Phase error (deg)
     - IRR (dB)
     - I loss (dB)
     - Q loss (dB)
   * - typ
     - 0.000
     - -0.001
     - 98.42
     - 9.591
     - 9.591
   * - slow_hot
     - -0.002
     - 0.006
     - 77.62
     - 10.082
     - 10.085
   * - slow_cold
     - -0.001
     - 0.002
     - 83.73
     - 9.818
     - 9.819
   * - fast_cold
     - 0.000
     - 0.000
     - 111.72
     - 9.345
     - 9.345

.. list-table:: 30 mismatch samples at typ
   :header-rows: 1

   * - Figure
     - Lowest
     - Highest
     - Mean
     - Sigma
   * - Gain imbalance (dB)
     - -0.080
     - 0.044
     - -0.005
     - 0.027
   * - Phase error (deg)
     - -2.884
     - 3.853
     - -0.175
     - 1.671
   * - IRR (dB)
     - 29.46
     - 62.11
     - 40.96
     - 8.03

The gain imbalance stays within 0.08 dB, so the phase error sets the IRR.
A sigma of 1.67 degrees is a skew of 1.35 ps between the two paths' gate
edges. Samples 1 to 8 give 33.84 dB at worst (sample 2), so row
iq_irr_mismatch is met, but 1 of the 30 samples falls under 30 dB: sample
23, with 29.46 dB. With phi Gaussian at that sigma and mean, about 3 % of
pairs would fall under 30 dB (|phi| above 3.6 degrees). Before the LO chain
was widened for band group 1 the same seeds gave a sigma of 1.97 degrees and
3 samples under 30 dB (commit 7cee61c).
This tail is listed in ``signoff/pending`` and in the failure note
``doc/failures/iq_mismatch_tail.rst``.

.. figure:: iq_irr.png

   Left, the IRR at nominal at each corner and the 30 mismatch samples at
   typ (filled, the 8 samples of the CI row). Right, the samples in the
   plane of phase error and gain imbalance against the 30 and 40 dB
   contours of IRR. From the records ``iq_corners`` and ``iq_mismatch``
   (``make iq-records`` on commit ffc68cb), drawn by ``doc/plots/iq.py``
   (``make plot-iq``).

Shared RF node
--------------

``tb/iq_shared.sp`` is the pair's testbench with both RF ports on one node,
fed from a single 100 ohm differential source (``make iq-shared``, typ,
nominal):

.. list-table::
   :header-rows: 1

   * - Figure
     - Own 100 ohm drive for each path
     - Both ports on one node
   * - S11 at the RF node, 3.564 GHz
     - that of one macro (datasheet)
     - -8.89 dB
   * - I loss, Q loss
     - 9.59 dB, 9.59 dB
     - 14.00 dB, 14.00 dB
   * - IRR (nominal)
     - 98.4 dB
     - 89.6 dB

One 100 ohm source on two 100 ohm ports loses 3 dB to the split alone, and
the node sees about 50 ohm (S11 of -9.5 dB for an ideal 50 ohm). The
remaining 1.4 dB is what the two rings cost each other on one node, where
each RF terminal reaches an I and a Q ring node through the switches at
once. This run does not separate the parts of it. Each loss is then about
1 dB over the specification's 13 dB, so a shared node is not a supported
interface.

Layout
------

``layout/dayring_iq.tcl`` places the drawn macro twice as instances, I on
top as drawn and Q below it mirrored top to bottom, with a 17 um gap. The LO
pins and EN lie on the outer edges (I north, Q south), and the RF, trim and
supply pins of both macros on the west edge. Each macro's IF pins face the
gap, where they drop in Metal4 onto Metal3 tracks that run to the east edge,
and the Q routes are the mirror images of the I routes. The VDD (TopMetal1)
and VSS (Metal4) straps of the two macros are joined across the gap on both
sides. The pair measures 157.56 by 261 um (41123 um2).

.. list-table:: Pins, with the origin at the pair's centre
   :header-rows: 1

   * - Pin
     - Edge
     - Metal
     - Position (um)
   * - LOIP, ENI, LOIN
     - north
     - Metal3, Metal2, Metal3
     - x = -25.8, 0, 25.8
   * - LOQP, ENQ, LOQN
     - south
     - Metal3, Metal2, Metal3
     - x = -25.8, 0, 25.8
   * - RFIP, TRIMI2, TRIMI1, TRIMI0, RFIN
     - west
     - Metal3, Metal2, Metal2, Metal2, Metal3
     - y = 88.3, 84.5, 81.5, 74.5, 68.7
   * - VDD
     - west
     - TopMetal1
     - y = -92.2 to 92.2
   * - VSS
     - west
     - Metal4
     - y = -7.0 to -5.0
   * - RFQN, TRIMQ0, TRIMQ1, TRIMQ2, RFQP
     - west
     - Metal3, Metal2, Metal2, Metal2, Metal3
     - y = -68.7, -74.5, -81.5, -84.5, -88.3
   * - IFIN, IFIP, IFQP, IFQN
     - east
     - Metal3
     - y = 5 to 8, 1 to 4, -4 to -1, -8 to -5

``make iq-route-caps`` extracts the pair's own top-level routes, as
``make route-caps`` does for the macro:

.. list-table::
   :header-rows: 1

   * - Net
     - To ground (fF)
     - To other nets (fF)
     - To the other IF nets (fF)
   * - IFIP, IFQP
     - 7.67, 7.67
     - 1.08, 1.20
     - 2.13 to IFIN and 2.14 to each other, 2.13 to IFQN
   * - IFIN, IFQN
     - 4.40, 4.40
     - 1.84, 2.04
     - 2.13 to IFIP, 2.13 to IFQP

The P track crosses the whole gap and the N track only its east half, so
``spice/dayring_iq.spice`` keeps two estimates, cw_ifp_route = 13.0 fF and
cw_ifn_route = 8.4 fF, with the coupling taken to ground. The I and Q totals
differ by at most 0.2 fF. IFIP and IFQP run 2 um apart on both sides of the
axis and couple by 2.14 fF, which at 132 MHz into 100 ohm is about 80 dB
down.

``signoff/dayring_iq.toml`` lists the pair with its layout and every child
with its schematic alone, so Magic extracts the pair as one flat cell and
LVS compares it with the hierarchical netlist (174 devices, 22 ports). Its
testbench simulates that flat extraction with each transistor's fingers
folded into one line with m at the finger's width (``make extracted``, 820
fingers as 98 lines in the CI run of commit 947be87), which keeps every
finger's gate and junction capacitance (``tests/test_fingers.py``). Because
the ``extracted`` key makes ``signoff extract`` return the folded netlist,
``make extracted`` first extracts with the configuration's
``merged_netlist`` set empty.

In the CI run of commit 92772d3 (``.ci/run`` on a clean clone) the drawn
pair passed DRC with no violation, LVS with 174 devices and 22 ports, and
the LEF check (22 pins, 150.42 by 261 um), with 1383 fF of extracted
wiring. Row iq_irr_extracted read, at nominal:

.. list-table::
   :header-rows: 1

   * - Corner
     - gain_imbalance_db
     - phase_error_deg
     - irr_db
   * - typ
     - -0.0004
     - -0.0018
     - 90.64
   * - slow_hot
     - -0.0034
     - 0.0061
     - 73.94
   * - slow_cold
     - -0.0021
     - 0.0017
     - 78.46
   * - fast_cold
     - -0.0005
     - -0.0007
     - 90.62

Like the nominal schematic figures, these show that the drawn routes of the
two paths are balanced; the extraction is run without mismatch, so the
pair's spread over mismatch is the record ``iq_mismatch`` above.

Planted fault
-------------

``tests/faults/iq_q_lo_swapped.patch`` exchanges the Q macro's LO pins in
``spice/dayring_iq.spice``. The Q IF then comes out turned over, the pair
keeps the image in place of the wanted tone, and ``signoff run
signoff/dayring.toml`` reruns row iq_irr on the patched copy at every
corner. At typ it read a phase error of 180 degrees and an IRR of
-99.8 dB. In the CI run of commit 92772d3 the row caught it at every
corner, from -110.90 dB at fast_cold to -75.11 dB.
