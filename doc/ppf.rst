LO polyphase filter
===================

The polyphase filter (dayring_ppf) makes the four LO phases of the I/Q
down-converter from one differential LO. It is a passive RC filter of three
stages, driven with I+ tied to Q+ (LOP) and I- tied to Q- (LON). In every
stage, output X takes its resistor from input X and its capacitor from the
input one phase behind it (A takes its capacitor from D), so the outputs
follow A, B, C, D in steps of 90 degrees with Q leading I. That is the
sequence that keeps the upper sideband, with the Q macro's LO at +90 degrees
against the I macro's. The schematic is ``spice/dayring_ppf.spice``.

.. list-table:: Devices, one instance each in every branch
   :header-rows: 1

   * - Stage
     - Resistor
     - Capacitor
     - Pole
   * - 1
     - rppd w = 4 um, l = 2.8 um (about 200 ohm)
     - cmim 14 x 14 um (about 296 fF)
     - 2.7 GHz
   * - 2
     - rppd w = 4 um, l = 2.8 um
     - cmim 11.6 x 11.6 um (about 204 fF)
     - 3.9 GHz
   * - 3
     - rppd w = 4 um, l = 2.8 um
     - cmim 9.8 x 9.8 um (about 145 fF)
     - 5.5 GHz

Why three stages
----------------

A stage is in exact quadrature only at its pole. The filter must hold over
the LO of bands #1 to #3 (3.432 to 4.488 GHz), and rppd and cmim move
together by about 22 % from the wcs to the bcs corners, so the poles are
spread over roughly 2.7 to 5.5 GHz. A nodal estimate of the ideal network
gives about 1.9 degrees of error for two stages and about 0.3 degree for
three. A fourth stage would cost another share of the swing, which is
already the scarce quantity behind three stages.

All resistors have one size, so the poles are set by the plates alone. At
200 ohm the LO source sees 55 to 67 ohm a side, and the resistors are low
against the amplifiers' input capacitance. The 4 um width is for matching.
With four equal loads the differential quadrature error does not depend on
the load. Loads of 30 and 80 fF give the same error to 0.001 degree and
only change the swing.

Layout
------

``layout/dayring_ppf.tcl`` draws the filter from the kit's generators, and
``make layout`` writes ``build/layout/dayring_ppf.gds`` (KLayout adds the
EXTBlock that Magic leaves off the rppd). The cell is 193.64 um wide and
100.3 um tall (19422 um2).

The four branches stand in four columns (A, B, C, D from west to east) at a
pitch of 32 um, all in the same orientation. The first layout used 18.6 um,
but the LO amplifiers that take the four outputs are 30 um wide when turned
to face the filter, and at their own pitch each output reaches its amplifier
on the same short straight stub, so the columns were spread to 32 um. Each column holds the three
stages from south to north, every stage as a resistor with its plate above
it. A dummy column with the same resistors and plates, all tied to VSS,
stands on each side, so that every plate has a plate of its own size on
both sides. A VSS wall of Metal4, Metal5 and TopMetal1 stands between every
two columns and at both ends. Without them, neighbouring plates couple
A to B, B to C and C to D but never D to A. An earlier version of the
layout without the Metal5 and TopMetal1 walls extracted 1.17 to 1.19 fF
between the stage-1 outputs of A and B and of B and C, but 0.98 to 0.99 fF
for C and D and for D and A. On the schematic at typ with 30 fF loads,
0.7 fF between the neighbouring plates of A and B, B and C and C and D in
every stage moved the error by 0.12 degree.

The cyclic connection is made in a track area under each stage. Every node
that a stage takes from the stage below runs on its own Metal3 track, and all
tracks of an area have the same length and a VSS shield on both sides. In
each column the resistor's tap runs on Metal4 at 8 um west of the column's
axis and the plate's tap at 8 um east, and both taps cross every track of
the area, with a via on their own track only. So every branch has the same
wire on the same layers, and every node crosses every other node's track
equally often. The plate tap sits at the east edge of a column and the
resistor tap of the next column at its west edge, so the two taps of one
track are two pitches less 2.6 um apart for A to B, B to C and C to D, and
two pitches plus 2.6 um for D to A. That leaves 5.2 squares of Metal3 more
in series with A's plates, which the extraction (capacitance only) does not
see. On the schematic at typ with 30 fF loads, 1.6 ohm in series with each
of A's plates moved the differential error by 0.02 degree.

The LO inputs enter on Metal4 stubs in the dummy columns, LOP on the west
and LON on the east, mirrored about the axis. The outputs leave on Metal4 at
the north edge above the last stage's output tabs. The first shield of each
track area carries a p+ substrate tie on Metal1, and the first shield of the
lowest area is the VSS rail along the south edge.

.. list-table:: Ports, in um from the cell's origin (bounding box -96.82 to 96.82, 0 to 100.3)
   :header-rows: 1

   * - Port
     - Edge
     - Metal
     - Port rectangle
   * - LOP
     - south
     - Metal4
     - (-72.5, 0) to (-71.5, 1.0)
   * - LON
     - south
     - Metal4
     - (71.5, 0) to (72.5, 1.0)
   * - LOIP
     - north
     - Metal4
     - (-56.5, 99.3) to (-55.5, 100.3)
   * - LOQP
     - north
     - Metal4
     - (-24.5, 99.3) to (-23.5, 100.3)
   * - LOIN
     - north
     - Metal4
     - (7.5, 99.3) to (8.5, 100.3)
   * - LOQN
     - north
     - Metal4
     - (39.5, 99.3) to (40.5, 100.3)
   * - VSS
     - south
     - Metal3
     - (-96.0, 0) to (96.0, 1.3)

The extracted wiring capacitance of the four branches agrees within
0.83 fF. Summed over all coupling capacitors of a node in the netlist that
``signoff run signoff/dayring_ppf.toml`` extracted on commit b67f68f
(``layout/coupling.py``), the stage-1 outputs carry 30.39, 29.71, 29.56 and
29.69 fF (A to D), the stage-2 outputs 29.34, 28.69, 28.54 and 28.67 fF, and
each output 5.10 fF. A is highest because its track is next to the first
shield, whose tie rail lies under it. The coupling between any two stage-1
outputs is 0.78 to 0.88 fF for all six pairs.

Testbench and sign-off
----------------------

``tb/ppf.sp`` drives the filter from two 50 ohm sources in antiphase
(0.447 V peak each, 0 dBm available) and loads each output with one LO
amplifier (dayring_loamp), whose output drives 200 fF for one macro's LO
pin. An ``.ac`` run at the LO of bands #1 to #3 prints, for each band, the
signed differential quadrature error (the phase of LOQP - LOQN over
LOIP - LOIN, less 90 degrees, positive when Q leads by more than 90, so a
filter in the reversed sequence reads near 180), the peak amplitude of
every output, the largest error over the bands (quad_error_worst_deg) and
the largest error of the single-ended steps from each output to the next
(spacing_error_worst_deg). ``signoff/dayring_ppf.toml`` holds the row
ppf_quadrature_error (at most 1 degree at every corner).

In the CI run of commit 7b1e154 ``signoff run signoff/dayring_ppf.toml``
ended SIGNOFF PASS with zero DRC violations and an LVS match, with the four
drawn LO amplifiers as the load. The extracted filter gave:

.. list-table:: Quadrature error (deg) and LOIP amplitude (V peak) of the extracted filter, CI run of commit 7b1e154
   :header-rows: 1

   * - Corner
     - Error #1
     - Error #2
     - Error #3
     - Amplitude #1
     - Amplitude #2
     - Amplitude #3
     - Step error
   * - typ
     - 0.208
     - -0.021
     - -0.193
     - 0.114
     - 0.109
     - 0.104
     - 0.277
   * - slow_hot
     - -0.095
     - -0.214
     - -0.028
     - 0.116
     - 0.112
     - 0.108
     - 0.274
   * - slow_cold
     - -0.079
     - -0.215
     - -0.056
     - 0.115
     - 0.110
     - 0.106
     - 0.274
   * - fast_cold
     - 0.129
     - 0.257
     - 0.112
     - 0.113
     - 0.107
     - 0.102
     - 0.333

The four outputs' amplitudes agree within 0.1 mV at every corner and band.
The row's figure is 0.257 degree at worst (fast_cold). The amplitude of
0.102 to 0.116 V is below the plan's 0.13 to 0.15 V, because the
wiring and the amplifiers' input load the last stage. The first layout, at a
column pitch of 18.6 um and loaded with an uncommitted stand-in amplifier,
gave 0.255 degree at worst (commit 84621cd).
