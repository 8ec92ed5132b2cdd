I/Q down-converter
==================

A receiver has one synthesizer with one differential LO output, while the
I/Q pair takes its four LO phases from bench sources. The down-converter
(``spice/dayring_iqrx.spice``) makes the quadrature on chip. A three-stage RC
polyphase filter (dayring_ppf, document LO polyphase filter) turns the one
differential LO into four phases with Q leading I by 90 degrees, one LO
amplifier a phase (dayring_loamp, document LO amplifier) restores the swing
that the filter costs, and the drawn pair (dayring_iq, document I/Q pair)
down-converts. The down-converter takes the LO that one macro takes, 0 dBm
available from two 50 ohm sources in antiphase, at any LO of band group 1,
and fails in band #3 at slow_hot and slow_cold (section Sign-off).

::

   LOP o--+                  +--[ dayring_loamp ]-- LOIP of the pair (0)
          +--[ dayring_ppf ]-+--[ dayring_loamp ]-- LOQP of the pair (90)
   LON o--+   three stages   +--[ dayring_loamp ]-- LOIN of the pair (180)
                             +--[ dayring_loamp ]-- LOQN of the pair (270)

Each amplifier inverts, and all four alike, so the sequence holds and both
IF outputs turn over together, which leaves the image rejection as it is.
For an RF tone above the LO the Q IF tone lags the I IF tone by 90 degrees.
Both macros and all four amplifiers share one EN.

.. image:: layout_iqrx.png
   :width: 70%

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Edge and metal
     - Function
   * - LOP, LON
     - east, Metal4
     - differential LO, 0 dBm available from 50 ohm a side
   * - RFIP, RFIN, RFQP, RFQN
     - west, Metal3
     - RF of the I and Q macros, each 100 ohm differential
   * - IFIP, IFIN, IFQP, IFQN
     - west, Metal3
     - IF of the I and Q macros, each into 100 ohm with 0.5 pF
   * - TRIMI2 to TRIMI0, TRIMQ2 to TRIMQ0
     - west, Metal2
     - static trim codes of the two macros
   * - EN
     - north, Metal2
     - powers down both macros' LO buffers and the four amplifiers
   * - VDD, VSS
     - west, TopMetal1 and Metal4
     - 1.2 V supply

Testbenches
-----------

``tb/iqrx.sp`` drives LOP and LON from two 50 ohm sources at 0.447 V EMF in
antiphase and both RF ports from one generator at -30 dBm, each through its
own 100 ohm differential source, in phase, 132 MHz above the LO (band #1
unless a row sets ``flo``). Both macros hold code 4, the band-group code that
the trim picks at typ, because the image rejection depends on the difference
between the paths and not on the code. After 9.6 ns the window of one IF
period (7.576 ns) is coherent with the LO and the RF in all three bands.
``python3 -m dayring.post iqrx`` prints from that window:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - gain_imbalance_db, phase_error_deg, irr_db
     - balance of the Q IF tone against the I IF tone, and the image rejection
   * - loss_i_db, loss_q_db, loss_worst_db
     - each path's conversion loss against the generator, and the worse one
   * - duty_ip_pct to duty_qn_pct, duty_worst_pct
     - duty at VDD/2 of the four ring-gate nets, each driving two of the
       eight ring switches, and the one furthest from 50 %
   * - gate_quad_error_deg
     - the Q gates' lead over the I gates less 90 degrees, at the LO
   * - lo_pin_ip_peak_v to lo_pin_qn_peak_v, lo_pin_min_peak_v
     - the amplifiers' swing at the pair's LO pins
   * - power_mw
     - supply power over the window

``tb/iqrx_off.sp`` holds EN low through 1 kohm with the LO and the RF
running at band #3 and prints the largest excursion of any ring-gate net
and of any IF pin and the supply current.

The rows on the down-converter are in ``signoff/dayring.toml``, on the
leaves' extracted netlists with their fingers folded into lines with m. The image rejection, each path's
loss and the duty of every ring-gate net are held in bands #1 and #3 at every
corner, because a ratio of two paths cannot show two LO buffers that fail
alike. The image rejection over 8 fixed-seed mismatch samples is held at typ
in band #3, where one picosecond of skew costs most (1.62 degrees). Band #2
is held at typ, and the power at typ in band #3. With EN low the ring gates
and the IF pins are held to 50 mV and 1 mV. ``signoff/dayring_iqrx.toml``
extracts the drawn down-converter as one flat cell and holds its image
rejection in band #1 at every corner.

Layout
------

``layout/dayring_iqrx.tcl`` places the drawn pair, the filter and the four
amplifiers as instances. The pair keeps its origin, and the filter and the
amplifiers sit east of it with their outputs facing west. The amplifiers are
turned so that IN faces the filter and OUT the pair, and stand in the
filter's column pitch of 32 um, so each filter output reaches its amplifier's
IN on the same short Metal4 and TopMetal1 stub. The down-converter is
330.58 by 336.7 um.

The four LO routes run from the amplifiers' outputs west on Metal3, turn
onto their own Metal5 tracks in a channel beside the pair, run along the
pair's north or south edge on Metal3 and drop on Metal5 onto their pins. Every
vertical piece is Metal5 and every horizontal piece Metal3, so where two
routes cross they never join. The height of each run sets its route's length,
and the script chooses the four heights so that all four routes are 255 um
long. The tracks stand 4 um apart in the order IN, QP, IP, QN, so the two
tracks that run side by side the longest (IN and IP) have another between
them. The two north runs lie 2.6 um apart, so a VSS line on Metal3 runs
between them, and each south run has one VSS line beside it, so that all four
routes see the same neighbours.

.. list-table:: LO routes, commit b67f68f (``make iqrx-route-caps``)
   :header-rows: 1

   * - Route
     - Own wiring to ground (fF)
     - Own wiring to other nets (fF)
     - Total (fF)
   * - AMP_IP
     - 13.26
     - 4.50
     - 17.76
   * - AMP_QP
     - 13.66
     - 4.06
     - 17.72
   * - AMP_IN
     - 12.46
     - 5.11
     - 17.57
   * - AMP_QN
     - 13.26
     - 4.45
     - 17.71

The four routes agree within 0.19 fF, and the estimate cw_amp_route of
17.7 fF in ``spice/dayring_iqrx.spice`` and ``tb/loamp.sp`` comes from them.
In the flat extraction the coupling between AMP_IN and AMP_IP is 0.815 fF,
between AMP_QP and AMP_IN 0.544 fF, between AMP_QP and AMP_QN 0.462 fF, and
between the other three pairs under 0.001 fF. A first layout put VSS shields
on Metal5 between all four tracks, which gave 41.1 to 48.2 fF for the whole
nets in the flat extraction, 7 fF more on AMP_IN than on AMP_QN, because
AMP_IN's route runs longest in the shielded channel. Without the channel
shields and with the tracks 4 um apart the whole nets carry 30.94 to 31.46 fF.

VDD on TopMetal1 and VSS on Metal4 run down the amplifiers' west ends and join
the pair's straps at y = 59.21 um and y = -90 um, where each join crosses two
of the four tracks. The filter's VSS walls join the VSS spine at both of the
filter's ends. EN runs on a Metal2 spine beside the amplifiers, with a stub
to each amplifier through the gap above it, and along the north and south
edges to the EN pins of the two macros. The pair's IF lines go on west along
their own tracks in the gap between the macros to the IF pins on the west
edge.

Records
-------

``make iqrx-records`` on commit b67f68f ran the nominal down-converter in all
three bands at every corner, 30 fixed-seed mismatch samples at typ in band #3
and EN low at every corner (``doc/records/iqrx_corners.csv``,
``iqrx_mismatch.csv`` and ``iqrx_off.csv``, 70 CPU minutes in all). The
records ran on netlists whose fingers were merged with ng, which lack about
a quarter of each device's gate capacitance. On the drawn leaves with every
finger's capacitance band #3 fails at slow_hot and slow_cold and the power
is higher (section Sign-off), so the band #3 cells of those corners and the
power column below do not hold for the drawn down-converter.

.. list-table:: Nominal down-converter, both paths at code 4
   :header-rows: 1

   * - Corner
     - IRR #1 / #2 / #3 (dB)
     - Worse loss #1 / #2 / #3 (dB)
     - Duty furthest from 50 % #1 / #2 / #3 (%)
     - Gate quadrature error #1 / #2 / #3 (deg)
     - Power #1 / #2 / #3 (mW)
   * - typ
     - 54.3 / 77.4 / 56.0
     - 9.73 / 9.75 / 9.77
     - 48.78 / 49.07 / 49.35
     - 0.228 / -0.010 / -0.190
     - 22.4 / 24.9 / 27.2
   * - slow_hot
     - 63.6 / 53.6 / 67.4
     - 10.24 / 10.26 / 10.28
     - 49.72 / 50.21 / 50.37
     - -0.094 / -0.217 / -0.027
     - 15.3 / 16.9 / 18.3
   * - slow_cold
     - 69.5 / 53.4 / 62.2
     - 10.00 / 10.01 / 10.04
     - 50.60 / 51.21 / 52.31
     - -0.071 / -0.216 / -0.057
     - 15.3 / 17.0 / 18.4
   * - fast_cold
     - 56.8 / 51.9 / 58.5
     - 9.49 / 9.51 / 9.54
     - 48.28 / 48.48 / 48.67
     - 0.162 / 0.291 / 0.139
     - 33.7 / 36.9 / 39.9

The ring gates' quadrature error follows the filter's own error at its
outputs (0.21, -0.02 and -0.19 degree at typ in the three bands), since the
amplifiers and the buffers of the four phases are alike without mismatch.

Over the 30 mismatch samples the phase error has a sigma of 2.02 degrees
and the gain imbalance stays within 0.084 dB, the loss of the worse path
within 9.77 to 9.84 dB and the duty within 48.0 to 50.7 %. The image
rejection runs from 27.97 to 64.16 dB, with samples 1, 14 and 22 under
30 dB. The row iqrx_irr_mismatch runs samples 1 to 8, which reached down to
29.27 dB on these netlists (29.03 dB in the CI run of section Sign-off).
The failure note on the down-converter's image rejection over mismatch
splits the skew into its parts and records the attempts.

With EN low and the LO and RF running, every ring-gate net stays within
0.0007 mV of 0 V and every IF pin within 0.013 mV at every corner. The
supply current reads 0.06 uA at most, at the simulator's resolution (it
reads -0.016 uA at slow_cold).

The planted fault ``tests/faults/iqrx_q_amps_swapped.patch`` exchanges the
outputs of the two Q amplifiers in the down-converter's netlist, so Q lags I
and the down-converter keeps the image. ``signoff run`` reruns row
iqrx_irr_band2_typ on a patched copy, one run at typ in band #2 (section
Sign-off).

Sign-off
--------

The CI run of commit 947be87 gave these figures for the down-converter's
rows of ``signoff/dayring.toml``, both paths at code 4, on the leaves'
extracted netlists with their fingers folded into lines with m.

.. list-table:: Down-converter in the CI run of commit 947be87, bands #1 and #3
   :header-rows: 1

   * - Corner
     - IRR #1 / #3 (dB)
     - Worse loss #1 / #3 (dB)
     - Duty furthest from 50 % #1 / #3 (%)
     - Gate quadrature error #1 / #3 (deg)
     - Power #1 / #3 (mW)
   * - typ
     - 54.01 / 55.38
     - 9.75 / 9.80
     - 49.15 / 49.74
     - 0.227 / -0.194
     - 26.37 / 31.95
   * - slow_hot
     - 59.37 / -0.47, fails
     - 10.25 / 109.08, fails
     - 49.77 / 0, fails
     - -0.097 / none, every gate stopped
     - 17.92 / 12.92
   * - slow_cold
     - 60.52 / 12.91, fails
     - 9.98 / 18.45, fails
     - 50.77 / 59.23, fails
     - -0.077 / -0.293
     - 18.06 / 16.05
   * - fast_cold
     - 56.43 / 58.83
     - 9.52 / 9.57
     - 48.65 / 49.05
     - 0.172 / 0.134
     - 38.73 / 46.29

In band #3 at slow_hot the ring gates of both macros stay low, and at
slow_cold they switch with duties from 51.8 to 59.2 %, because the macros'
LO chains, with every finger's gate and junction capacitance, lack the speed
for 4.488 GHz there. The down-converter fails in band #3 at both slow
corners. Band #2 reads 86.00 dB, 9.77 dB of loss and 29.25 mW at typ.
Row iqrx_power (31.95 mW at typ in band #3, against 28 mW) is missed and on
the pending list. With EN low the ring gates stay within 0.0007 mV and the
IF pins within 0.012 mV of 0 V at every corner.

Row iqrx_irr_mismatch read 29.03 to 55.87 dB over its 8 samples at typ in
band #3, worst at sample 1, with a phase error of 2.29 degrees one sigma,
and is on the pending list. Over those samples the amplifiers' delays spread
by 0.46 ps rms and the macros' LO buffers' by 1.21 ps rms. The planted fault
read -86.34 dB in row iqrx_irr_band2_typ. The drawn down-converter extracted
as one cell (``signoff/dayring_iqrx.toml``) passed DRC with zero errors, LVS
with 250 devices and 19 ports and the LEF check, and its row
iqrx_irr_extracted read 50.37 to 77.78 dB in band #1.
