Real-number model
=================

The model (``model/dayring_model.sv``) follows one RF sample at a time through
the mixer. It stands in for the transistors where a run would be too long,
above all for IIP3 at the specification's tones (3.564 and 3.568125 GHz, which
need a coherent window of 242.4 ns). Its parameters come from short transistor
runs of the core at the same corner and code, and one command
(``python3 -m dayring.modelbench``, the model testbench in
``signoff/dayring.toml``) makes them, runs the model in Icarus and compares it
with the transistors.

Equations
---------

For a source EMF e(t) from 100 ohm, the port voltage is

.. math::

   Z_{in} = R(\mathrm{TRIM}) \parallel Z_{ring}, \qquad
   v(t) = \left| \frac{Z_{in}}{Z_{in} + 100\,\Omega} \right| e(t)

The divider enters as its magnitude at 3.564 GHz, because a fixed phase turn of
a tone changes none of the lines that are read. The ring applies

.. math::

   y(t) = a_1 v(t) + a_3 v(t)^3

and a unit square wave s(t) at 3.432 GHz (+1 for the first half of each LO
period, -1 for the second) commutates it, m(t) = s(t) y(t). The difference
product of cos and the square wave carries 2/pi. The IF network is a single
pole K / (1 + j f / f_p), whose K and f_p are chosen so that its gain at
132 MHz equals the measured complex gain of the IF network. It is sampled by
the bilinear transform, prewarped at 132 MHz, and its output is the IF voltage
across the load.

The model runs at 64 samples a LO period (4.55 ps), so the square wave is exact
and every tone on the 4.125 MHz grid is coherent in a whole number of LO
periods. Sampling the square wave raises its fundamental by (pi/64)/sin(pi/64),
which is 0.0035 dB. The testbench (``model/dayring_model_tb.sv``) reads a case
file of tones and read frequencies, lets the IF pole settle for 52 LO periods,
and sums the EMF and IF lines over a coherent window.

For a tone pair of equal amplitude A at the port, IM3 equals the fundamental
at A = ``sqrt(4/3 |a1/a3|)``, and the model's IIP3 is that amplitude referred back
to the available power of the source.

Parameters
----------

Every parameter comes from ``dayring_core`` as a whole, which is the extracted
core in sign-off, with the IF network and its load behind it and both LO
buffers driving the gates through the LO route estimate, exactly as in the
mixer. TRIM is 4.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Source
   * - R(TRIM), codes 0 to 7
     - 1/Y of the RF port at 3.564 GHz with EN low, which holds both gate nets
       low (``tb/port.sp``, one ``.ac`` run that alters TRIM). The bench checks
       that both gate nets are below 10 mV at every code. R(TRIM) is complex
       and holds the off ring and the port capacitance.
   * - Zring
     - 1/(Y with the LO running - Y with EN low) at TRIM = 4, Y with the LO
       running from the first window of the block run. R(TRIM) || Zring is
       then the port as measured.
   * - a1
     - ring gain V_ring(132 MHz) / (2/pi V_port(3.564 GHz)) with a tone of
       -20 dBm, taken back to zero amplitude with the compression between
       -20 and -8 dBm
   * - a3
     - IM3 of a tone pair at 3.597 and 3.630 GHz, -13 dBm each. The ring line
       at 132 MHz (IM3 at 3.564 GHz) divided by 2/pi 3/4 V1^2 V2* of the port
       lines gives the size, and its phase against the fundamental's gives the
       sign. The part in quadrature is printed as a3_quadrature.
   * - IF gain
     - V_IF / V_ring at 132 MHz with the -20 dBm tone

a1 and a3 are read against the port voltage, never against the source EMF,
because an a3 fitted against the EMF and applied to the port is about 0.49 of
the right one and reads IIP3 3.1 dB too high. a3 is not taken from the
compression of a single tone, because in this ring that is about 1.6 times the
a3 that two tones see (see the failure note on the model's a3). The
compression's a3 is still printed as a3_compression.

The block run holds the -20 dBm tone for one IF period after 9.85 ns of
settling, the -8 dBm tone for one IF period, and the pair for four IF periods,
each after a 2 ns gap (59 ns in all).

Comparison with the transistors
-------------------------------

The model is never fitted to the figures that it is compared with. The bench
runs two more transistor cases at the same corner and code:

- the whole mixer's conversion gain, as the mixer testbench reads it
  (3.564 GHz at -30 dBm, IF 132 MHz into the load, 25 ns), and
- a short two-tone run at 3.630 and 3.696 GHz, at -16 and then -10 dBm per
  tone, each read over 15.152 ns. IM3 falls at 3.564 GHz and so at 132 MHz,
  clear of IM2 (66 MHz) and HD2.

The model runs on the same tones. Model and transistors refer IM3 to the
input the same way, through their own gain at 3.564 GHz, because the
fundamentals at 198 and 264 MHz see a different part of the IF roll-off:

.. math::

   P_{IIP3} = P_{in} + (P_{in} - P_{IM3,in})/2, \qquad
   P_{IM3,in} = P_{IM3,out} - G(3.564\,\mathrm{GHz} \to 132\,\mathrm{MHz})

with P_in the available power of each tone.

.. list-table::
   :header-rows: 1

   * - Figure
     - Row
     - Meaning
   * - gain_db
     - 
     - model conversion gain at 3.564 GHz and -30 dBm
   * - gain_error_db
     - model_agreement (typ)
     - the absolute value of model gain minus transistor gain
   * - iip3_dbm
     - iip3, iip3_stretch
     - model IIP3 at 3.564 and 3.568125 GHz (-20 dBm a tone, 242.4 ns), the
       lower of the two IM3 products
   * - iip3_difference_db
     - model_iip3_check
     - largest absolute difference of model IIP3 and transistor IIP3 over the two levels of the short
       two-tone run
   * - im3_slope
     - model_im3_slope
     - rise of the transistor IM3 in dB per dB between -16 and -10 dBm
   * - transistor_gain_db, two_tone_iip3_0_dbm, two_tone_iip3_1_dbm
     - 
     - the transistor figures
   * - model_two_tone_iip3_0_dbm, model_two_tone_iip3_1_dbm
     - 
     - the model on the same tones
   * - a1, a3, a3_quadrature, a3_compression, iip3_port_v, r_trim_ohm,
       zring_re_ohm, zring_im_ohm, if_gain_db, port_gain
     - 
     - the parameters, the port amplitude at IIP3, R(TRIM = 4) real part and
       the model's ``|V_port / EMF|``

The project's own rows hold the IIP3 difference to at most 1.5 dB and the
slope to 2.7 to 3.3 at every corner. 1.5 dB catches the EMF slip (3.1 dB) with
room for the model's single, frequency-independent a3.

Results
-------

The typ, slow_hot and slow_cold columns come from the model record of
``make records`` (``signoff sim signoff/dayring.toml model --corner
typ,slow_cold,slow_hot -j 3 --out build/records/model`` on commit ddf3e77,
2026-12-25T02:38:01Z). The fast_cold column comes from a run of the model
testbench into ``build/model/fast_cold`` on the same commit, as ``make model
CORNER=fast_cold`` makes it, started at about 02:11 UTC the same day. Every
leaf is extracted in both runs. CPU time is
user plus system time of the command. The record ran its three corners in
one command on three cores, in 448 s of CPU time together, so its columns
give the mean of 149 s a corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow_hot
     - slow_cold
     - fast_cold
   * - a1
     - 0.8595
     - 0.7661
     - 0.8091
     - 0.9166
   * - a3 (two-tone IM3)
     - -0.1120
     - -0.1951
     - -0.2427
     - -0.0616
   * - a3 from compression (not used)
     - -0.1761
     - -0.2824
     - -0.3479
     - -0.1102
   * - R(TRIM = 4), real part (ohm)
     - 268.5
     - 294.0
     - 289.8
     - 244.2
   * - Zring (ohm)
     - 140.6 - j14.9
     - 171.7 - j17.4
     - 165.5 - j17.8
     - 125.6 - j13.9
   * - IF gain at 132 MHz (dB)
     - -4.28
     - -4.47
     - -4.56
     - -4.10
   * - model gain (dB)
     - -9.781
     - -10.258
     - -9.995
     - -9.552
   * - transistor gain (dB)
     - -9.785
     - -10.263
     - -10.001
     - -9.556
   * - gain error (dB)
     - 0.0045
     - 0.0054
     - 0.0057
     - 0.0041
   * - model IIP3, specification's tones (dBm)
     - 17.36
     - 13.73
     - 13.15
     - 20.73
   * - transistor two-tone IIP3, -16 / -10 dBm (dBm)
     - 17.63 / 17.26
     - 13.83 / 13.61
     - 13.19 / 13.03
     - 20.71 / 20.41
   * - model on the same tones (dBm)
     - 17.36
     - 13.74
     - 13.15
     - 20.74
   * - IIP3 difference (dB)
     - 0.27
     - 0.13
     - 0.11
     - 0.32
   * - IM3 slope (dB/dB)
     - 3.12
     - 3.07
     - 3.05
     - 3.10
   * - CPU time (s)
     - 149
     - 149
     - 149
     - 154

IIP3 is lowest at slow_cold, 13.1 dBm against the specification's 0 dBm and
the stretch goal of +5 dBm. These figures come from the model. The recorded
242.4 ns transistor run at the specification's tones (document Long transistor
records, section Two-tone IIP3, commit ddf3e77) gives 17.24, 13.55 and
12.99 dBm at typ, slow_hot and slow_cold with -10 dBm a tone, within 0.18 dB
of the model at each of the three corners.

What the model does not cover
-----------------------------

The model is one macro with an ideal square-wave LO. It has no LO buffer, so
it knows nothing of the gate edges, the duty, the start-up after EN or the
LO leakage at the RF port, and it has no noise. S11 enters only through
Zin at 3.564 GHz. For the I/Q pair, the model carries no LO phase and no
mismatch, so it does not give the pair's gain imbalance, phase error or image
rejection. No bench of the model needs those figures, so no pair of model
instances was added, and they come from the transistor testbench of the pair
(``tb/iq.sp``, document I/Q pair).

Planted fault
-------------

``tests/faults/ifnet_series_narrow.patch`` enters the IF network's series arms
at w=0.642u instead of 6.42u, in the schematic and in the layout script drawn
from it, so each arm is about 300 ohm instead of 30 ohm. The IF product is
divided down before it reaches the load, and because a1 comes from the core
with this IF network, the model's gain moves with the whole mixer's loss.
``signoff run signoff/dayring.toml`` reruns row function_typ on a patched copy,
which reads 19.37 dB at typ against the limit of 13 dB.

The model's first planted fault drew the LO chain's last stage at l=1.3u in
its schematic and moved a3 far enough to fail model_iip3_check at both slow
corners. Once the chain was drawn, every configuration simulated the drawn
chain and that patch changed no simulated figure, so it now fails LVS in the
chain's own configuration. The failure note on the chain fault that no longer
reached the simulated netlist tells how it moved, with its figures.
