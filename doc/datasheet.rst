Dayring datasheet
=================

Dayring is the I-path down-conversion mixer of a zero-IF MB-OFDM band #1
receiver, a hard macro in IHP SG13G2 that uses 1.2 V devices only. It is a
double-balanced passive ring of four sg13_lv NMOS switches, driven by two LO
buffers that square the 0 dBm LO into rail-to-rail gate drive. The RF port is
matched to 100 ohm differential by a trimmed rppd shunt instead of an LC
network. The ring carries no DC current and sits at ground through the centre
tap of that shunt, so the RF and IF pins rest at 0 V. The only supply current
is that of the two LO buffers. A second macro on the quadrature LO makes
the Q path, and the two form the I/Q pair of the section of that name.

The trim code is picked once on the tester from the reflection of the RF port
at 3.432 GHz, and the part keeps it. The receiver then holds TRIM[2:0] at that
code and uses EN to power the mixer up and down.

Dayring contains no logic. TRIM and EN are static pins, the EN gating is drawn
in transistors inside the LO buffers, and the trim procedure runs on the
tester. There is therefore no RTL testbench, no reset test, no OpenROAD flow
and no logic fault in the project.

Block diagram
-------------

::

                 +------------------ dayring_core ------------------+
     RFP o-------+--[ dayring_match ]--+                             |
                 |  fixed rppd, centre |      +--[ dayring_ring ]--+ |    +--[ dayring_ifnet ]--+
                 |  tap to VSS, three  +------+ M1..M4, body VSS   +-+----+ 30 ohm series rppd, +--o IFP, IFN
     RFN o-------+  binary segments    |      +---------+----------+ |    | 3 pF cmim across    |
                 |  (TRIM2..0)         |                | gates      |    +---------------------+
                 +---------------------+----------------|------------+
     LOP o--[ dayring_lobias ]--[ dayring_lochain ]-----+ LOP_G (M1, M3)
     LON o--[ dayring_lobias ]--[ dayring_lochain ]-----+ LON_G (M2, M4)
     EN  o---- powers both LO buffers; low holds LOP_G = LON_G = 0

The RF port sees the shunt array in parallel with the ring's input impedance
Zring, which is the IF network and its load seen through the switches. The IF
network starts with about 30 ohm of series rppd in each line, so the sum
product and the LO harmonics at the ring see that resistor instead of a
capacitor's short. Zring then stays between about 120 and 190 ohm over the
corners, and the array brings the port to 100 ohm. Each trim bit adds shunt
conductance, and its switch sits at the differential midpoint of its segment,
where it sees no RF.

Each LO buffer is a self-biased, AC-coupled inverter (dayring_lobias) followed
by a chain of five stages (dayring_lochain). LOP drives the gates of M1 and M3,
LON those of M2 and M4.

Every block is drawn, and the macro is a hard macro with its GDS, LEF and
LVS netlist (see Layout). Every figure below says which netlist it comes
from. The long records were run again on the drawn leaves (commit ddf3e77),
and each names its run.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - RFP, RFN
     - input
     - RF, 3.168 to 3.696 GHz, from a 100 ohm differential source, DC level 0 V
   * - LOP, LON
     - input
     - LO, 3.432 GHz, 0 dBm available from two 50 ohm sources in antiphase,
       AC-coupled inside
   * - IFP, IFN
     - output
     - IF, 0 to 264 MHz, into 100 ohm differential with 0.5 pF across, DC
       level 0 V
   * - TRIM2, TRIM1, TRIM0
     - input
     - static CMOS levels of binary weight 4, 2 and 1, each set bit adds shunt
       conductance
   * - EN
     - input
     - high runs the LO buffers, low powers them down and opens the four ring
       switches
   * - VDD, VSS
     - supply
     - VDD 1.08 to 1.32 V. VSS is the substrate and the ring's DC reference.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Minimum
     - Typical
     - Maximum
     - Note
   * - VDD
     - 1.08 V
     - 1.2 V
     - 1.32 V
     -
   * - Temperature
     - -40 C
     - 27 C
     - 85 C
     -
   * - RF frequency
     - 3.168 GHz
     -
     - 3.696 GHz
     - from 100 ohm differential. The source must carry no DC, since the
       shunt ties the port to VSS.
   * - RF level
     -
     - -30 dBm
     -
     - level of the conversion-loss rows, P1dB in the results table
   * - LO frequency
     -
     - 3.432 GHz
     -
     -
   * - LO level
     -
     - 0 dBm
     -
     - available from two 50 ohm sources in antiphase (0.447 V peak EMF
       each). No other LO level was simulated.
   * - IF load
     -
     - 100 ohm with 0.5 pF across
     -
     - differential, the input of the next stage
   * - TRIM2 to TRIM0
     - VSS for 0
     -
     - VDD for 1
     - static, set to the code picked on the tester
   * - EN
     - VSS for off
     -
     - VDD for on
     - static

The testbenches drive TRIM and EN through 1 kohm from static levels. A TRIM
bit drives the gate of its segment switch directly, so a 1 should be a full
VDD level, because a lower level raises the switch resistance and moves the
step of that segment.

The four sign-off corners are typ (tt, 1.2 V, 27 C), slow_hot (ss, 1.08 V,
85 C, passives wcs), slow_cold (ss, 1.08 V, -40 C, passives wcs) and
fast_cold (ff, 1.32 V, -40 C, passives bcs). The mixed pairs in between (for
example slow transistors with best-case passives) were run once outside CI,
as the document Crossings describes.

Performance
-----------

The figures below come from one CI run, ``.ci/run`` on a clean clone of
commit 947be87, which runs ``signoff run`` at the four corners on every
configuration: the whole mixer, the I/Q pair's and the I/Q down-converter's
rows (``signoff/dayring.toml``), each drawn leaf alone, the macro extracted
as one cell (``signoff/dayring_macro.toml``), the drawn I/Q pair extracted
as one cell (``signoff/dayring_iq.toml``) and the drawn down-converter
extracted as one cell (``signoff/dayring_iqrx.toml``).
In the whole-mixer rows the four leaves are the netlists that Magic
extracted from their layouts, with their wiring capacitance, and each
transistor's fingers are folded into one line with m at the finger's width,
which keeps every finger's gate and junction capacitance. The top level
carries the route estimates taken from the drawn macro. The macro's rows
simulate the whole macro extracted flat, one device a finger as Magic
writes it. The Range column gives the least and greatest value over the
corners. Conversion loss is the available RF power of the 100 ohm source
against the IF power at 132 MHz delivered into the 100 ohm load, with RF at
3.564 GHz and -30 dBm unless the row names a band.

.. list-table:: Results of the CI run of commit 947be87
   :header-rows: 1
   :widths: 28 10 12 14 12 24

   * - Figure (testbench)
     - Limit
     - Worst
     - Range
     - Where
     - Netlist
   * - Conversion loss of the whole macro at TRIM = 7 (macro)
     - at most 13 dB
     - 10.77 dB
     - 10.16 to 10.77 dB
     - slow_hot
     - whole macro extracted as one cell
   * - Conversion loss of the whole macro in band #3, TRIM = 4 (band)
     - at most 13 dB
     - 122.38 dB, fails
     -
     - slow_cold only
     - whole macro extracted as one cell
   * - Duty of the ring gate further from 50 % on the whole macro in band #3 (band)
     - 47 to 53 %
     - 0 %, fails
     -
     - slow_cold only
     - whole macro extracted as one cell
   * - Supply power of the whole macro with the LO running (power)
     - at most 12 mW
     - 8.38 mW
     -
     - typ only
     - whole macro extracted as one cell
   * - Conversion loss at TRIM = 4 (mixer)
     - at most 13 dB
     - 9.79 dB
     -
     - typ only
     - four extracted leaves
   * - Conversion loss at the trimmed code (trim)
     - at most 13 dB
     - 10.60 dB
     - 9.15 to 10.60 dB
     - slow_hot
     - four extracted leaves
   * - S11 from 3.168 to 3.696 GHz after trim, LO running (trim)
     - at most -10 dB
     - -18.44 dB
     - -21.23 to -18.44 dB
     - fast_cold
     - four extracted leaves
   * - Input P1dB at TRIM = 0 (compression)
     - at least -3 dBm
     - 3.21 dBm
     - 3.21 to 3.30 dBm
     - slow_cold, of the two slow corners
     - four extracted leaves
   * - LO power at the RF port, worst of 30 fixed-seed mismatch samples
       (leakage)
     - at most -30 dBm
     - -40.32 dBm
     - -62.22 to -40.32 dBm
     - typ, sample 24
     - four extracted leaves
   * - Supply power with the LO running (power)
     - at most 12 mW
     - 8.38 mW
     -
     - typ only
     - four extracted leaves
   * - Phase margin of the self-bias loop (loop)
     - at least 60 deg
     - 70.21 deg
     - 70.21 to 78.26 deg
     - fast_cold
     - extracted input stage, chain and core
   * - Start-up, EN rising to both gate duties within 50 +- 3 % (startup)
     - at most 1000 ns
     - 8.96 ns
     - 5.30 to 8.96 ns
     - slow_cold
     - four extracted leaves
   * - SSB noise figure, an estimate (noise)
     - at most 12 dB (stretch)
     - 9.57 dB
     - 9.12 to 9.57 dB
     - slow_hot
     - extracted core and IF network
   * - IIP3, tones at 3.564 and 3.568125 GHz (model)
     - at least 0 dBm (+5 dBm stretch)
     - 12.91 dBm
     - 12.91 to 20.36 dBm
     - slow_cold
     - model, parameters from the four extracted leaves
   * - Model conversion gain against the transistors, absolute difference
       (model)
     - at most 0.5 dB
     - 0.005 dB
     -
     - typ only
     - model against the four extracted leaves
   * - Conversion loss of the core alone, gates driven with the LO chain's
       edges (core)
     - at most 13 dB
     - 10.29 dB
     - 9.66 to 10.29 dB
     - slow_hot
     - extracted core and IF network alone
   * - Phase margin of the input stage alone (lobias)
     - at least 60 deg
     - 70.85 deg
     - 70.85 to 77.98 deg
     - fast_cold
     - extracted input stage alone
   * - Duty of the chain's output, driven by the input stage (lochain)
     - 47 to 53 %
     - 51.17 %
     - 49.89 to 51.17 %
     - slow_hot
     - extracted chain, input stage schematic
   * - Sum product below the IF product, IF network alone from 100 ohm (ifnet)
     - at least 15 dB
     - 18.94 dB
     - 18.94 to 20.50 dB
     - fast_cold
     - extracted IF network alone
   * - Image rejection of the I/Q pair at nominal, both paths at TRIM = 3
       (iq)
     - at least 30 dB
     - 72.32 dB
     - 72.32 to 106.32 dB
     - slow_hot
     - two macros, four extracted leaves each
   * - Image rejection of the I/Q pair, worst of 8 fixed-seed mismatch
       samples (iq)
     - at least 30 dB
     - 33.33 dB
     - 33.33 to 62.46 dB
     - typ sample 2
     - two macros, four extracted leaves each
   * - Image rejection of the drawn I/Q pair at nominal (iq)
     - at least 30 dB
     - 71.35 dB
     - 71.35 to 92.78 dB
     - slow_hot
     - whole pair, flat extraction
   * - Image rejection of the I/Q down-converter, band #1 (iqrx)
     - at least 30 dB
     - 54.01 dB
     - 54.01 to 60.52 dB
     - typ
     - six extracted leaves
   * - Image rejection of the I/Q down-converter, band #3 (iqrx)
     - at least 30 dB
     - -0.47 dB, fails
     - -0.47 to 58.83 dB
     - slow_hot, and 12.91 dB at slow_cold fails too
     - six extracted leaves
   * - Conversion loss of the down-converter's worse path, band #1 (iqrx)
     - at most 13 dB
     - 10.25 dB
     - 9.52 to 10.25 dB
     - slow_hot
     - six extracted leaves
   * - Conversion loss of the down-converter's worse path, band #3 (iqrx)
     - at most 13 dB
     - 109.08 dB, fails
     - 9.57 to 109.08 dB
     - slow_hot, and 18.45 dB at slow_cold fails too
     - six extracted leaves
   * - Duty of the down-converter's ring-gate net furthest from 50 %, band
       #1 (iqrx)
     - 47 to 53 %
     - 48.65 %
     - 48.65 to 50.77 %
     - fast_cold
     - six extracted leaves
   * - Duty of the down-converter's ring-gate net furthest from 50 %, band
       #3 (iqrx)
     - 47 to 53 %
     - 0 %, fails
     - 0 to 59.23 %
     - slow_hot, and 59.23 % at slow_cold fails too
     - six extracted leaves
   * - Image rejection of the down-converter in band #3, worst of 8
       fixed-seed mismatch samples (iqrx)
     - at least 30 dB
     - 29.03 dB, fails
     - 29.03 to 55.87 dB
     - typ sample 1
     - six extracted leaves
   * - Image rejection of the down-converter in band #2 (iqrx)
     - at least 30 dB
     - 86.00 dB
     -
     - typ only
     - six extracted leaves
   * - Supply power of the down-converter, band #3 (iqrx)
     - at most 28 mW
     - 31.95 mW, fails
     -
     - typ only
     - six extracted leaves
   * - Ring-gate and IF excursion with EN low, LO running (iqrx_off)
     - at most 50 mV and 1 mV
     - 0.0007 mV and 0.011 mV
     -
     - slow_hot
     - six extracted leaves
   * - Quadrature error of the filter alone, worst of the three LOs (ppf)
     - at most 1 deg
     - 0.257 deg
     - 0.208 to 0.257 deg
     - fast_cold
     - extracted filter, four extracted amplifiers
   * - Swing at a macro's LO pin from one LO amplifier at 4.488 GHz (loamp)
     - at least 0.44 V
     - 0.452 V
     - 0.452 to 0.615 V
     - slow_hot
     - extracted amplifier, filter and LO inputs schematic
   * - Image rejection of the drawn down-converter at nominal, band #1
       (iqrx)
     - at least 30 dB
     - 50.37 dB
     - 50.37 to 77.78 dB
     - typ
     - whole down-converter, flat extraction

Every figure of the table is from transistors except IIP3 and the model's
agreement, which come from the real-number model. The model testbench takes
the model's parameters from transistor runs of the extracted leaves at the
same corner and TRIM = 4, and compares the model's IIP3 with a short
two-tone run on transistors (tones at 3.630 and 3.696 GHz), within 0.34 dB at
every corner. The recorded 242.4 ns transistor run at the specification's
tones gives 17.24, 13.55 and 12.99 dBm at typ, slow_hot and slow_cold with
-10 dBm a tone (document Long transistor records, section Two-tone IIP3).
It was made with every leaf extracted and the fingers merged with ng
(``make records`` on commit ddf3e77, 2026-12-25), and lies within 0.13 dB of
the model of the CI run. Eight of the ten sign-off configurations end
SIGNOFF PASS, and the whole mixer's and the macro's end SIGNOFF OPEN with
their missed rows on the pending list. Every missed row lies beyond the
specification: band #3 at slow_hot and slow_cold, where the LO chain cannot
switch the ring gates, the duty in band #2 at slow_cold, the
down-converter's power and its image rejection over mismatch. Every row of
the specification is met at every corner. Every drawn cell, the macro, the
pair and the down-converter have zero DRC errors and an LVS match.

S11 before and after trim
-------------------------

The trim testbench picks the code as the tester does, with the corner's
process and passives at 27 C and 1.2 V, and then judges S11 and conversion
loss at that code at the corner's own temperature and supply, because a part
keeps the code that the tester picked. Before trim means TRIM = 4, the
mid-scale code. S11 is the worst of nine tones from 3.168 to 3.696 GHz on a
66 MHz grid, read from the transient with the LO running.

.. list-table:: Band-worst S11, trim testbench in the CI run of commit 947be87
   :header-rows: 1

   * - Corner
     - Picked code
     - S11 before trim (code 4)
     - S11 after trim
     - Conversion loss after trim
     - R(TRIM) at the picked code
   * - typ
     - 4
     - -19.74 dB
     - -19.74 dB
     - 9.79 dB
     - 282.4 ohm
   * - slow_hot
     - 6
     - -19.13 dB
     - -21.23 dB
     - 10.60 dB
     - 249.5 ohm
   * - slow_cold
     - 6
     - -19.33 dB
     - -21.11 dB
     - 10.32 dB
     - 249.5 ohm
   * - fast_cold
     - 2
     - -17.55 dB
     - -18.44 dB
     - 9.15 dB
     - 336.1 ohm

At every sign-off corner the port meets the S11 row at code 4 as well. The
trim gains 0.9 to 2.1 dB at the band edge at the slow and fast corners, where
the passive corner moves the rppd resistance and the transistor corner moves
Zring, and nothing at typ, where it picks code 4. slow_hot and slow_cold
pick the same code, because the pick is made at 27 C and 1.2 V and both
corners share the process and the passives. R(TRIM) is the port resistance
with EN low at 27 C and 1.2 V. On 12 fixed-seed mismatch samples at typ,
on netlists whose fingers were merged with ng, the pick landed on the code
with the best band S11 every time, code 3 on ten samples and code 4 on two
(``make trim-mismatch`` on commit ddf3e77, document Trim on mismatch
samples, section Results).

.. figure:: s11_trim.png

   S11 against RF frequency at every code and corner, with the LO running.
   The dashed curve is code 4 (before trim), the solid one the picked code
   (after trim) and the grey ones the other codes. From the band S11 record
   (``signoff sim signoff/dayring.toml trim_record --corner
   typ,slow_hot,slow_cold,fast_cold -j 3 --out build/records/s11`` on commit
   ddf3e77, 2026-12-25, every leaf extracted, document Long transistor
   records, fingers merged with ng), drawn by ``doc/plots/s11.py`` (``make
   plot-records``).

The record was made on netlists whose fingers were merged with ng, and it
picks codes 3, 5, 5 and 2, one code lower at typ and at the slow corners
than the CI run above. The pick is the code with the best reflection at
3.432 GHz, and on the record that is not always the code with the best
band-worst S11. At typ it is, but at slow_hot and slow_cold code 7 would be
1.45 and 0.69 dB better at the band edge, and at fast_cold code 1 would be
0.22 dB better. Every code meets the S11 row at every corner of the record,
so the choice only moves the margin, and a lower code burns less of the RF
power in the array.

Conversion loss over the band
-----------------------------

The table above gives conversion loss at 3.564 GHz (IF 132 MHz). Across the
band the loss rises towards both band edges, mostly from the roll-off of the
IF network at 264 MHz. On the band loss record of commit ddf3e77 (fingers
merged with ng, so the codes are those of that record) it runs
from 9.47 to 10.05 dB at typ (code 3) and from 10.28 to 11.01 dB at slow_hot
(code 5), and the two sidebands agree within 0.01 dB. The tone at 3.432 GHz
is left out, because it mixes to DC and its output depends on its phase
against the LO.

.. figure:: band_loss.png

   Conversion loss against RF frequency at typ (code 3) and slow_hot (code 5),
   one tone at -30 dBm a run, the lower sideband left of the LO and the upper
   right. From the band loss record (``signoff sim signoff/dayring.toml
   band_loss --corner typ,slow_hot -j 2 --out build/records/band_loss`` on
   commit ddf3e77, 2026-12-25, every leaf extracted, fingers merged with ng), drawn by
   ``doc/plots/loss.py``.

Compression
-----------

The compression testbench steps one tone at 3.564 GHz from -30 to +9 dBm at
TRIM = 0, which is the worst code for compression, and reads the gain over
one coherent 7.576 ns window a step. Input P1dB is the input level at which
the gain has dropped 1 dB from its value at -30 dBm. The CI run of commit
947be87 gave 3.21 dBm at slow_cold and 3.30 dBm at slow_hot.

.. figure:: compression.png

   Conversion gain against available RF input at slow_cold, TRIM = 0. The gain
   is -9.26 dB at -30 dBm, and input P1dB is 3.00 dBm (2.99 dBm in the legend,
   which the plot finds from the table's gains rounded to 0.001 dB). From the
   compression record (``signoff sim signoff/dayring.toml compression
   --corner slow_cold --out build/records/compression`` on commit ddf3e77,
   2026-12-25, every leaf extracted, fingers merged with ng), drawn by
   ``doc/plots/compression.py``.

EN and start-up
---------------

With EN low the LO buffers are powered down, both gate nets are held at VSS
and all four ring switches are open. The RF port then shows the shunt array
alone, and the IF pins rest at 0 V through weak pull-downs of about 10 kohm.
The LO may run while EN is low.

When EN rises, the input stage of each buffer is enabled first and the first
stage of the chain about 1 ns later, so no node of the chain changes until
the bias is on its way. As the self-bias settles, each ring gate first gives
short pulses, the two phases in turn and never together, and these widen until
the duty is 50 %. When EN falls, the chain's first stage is forced low before
the input stage comes to rest, the ring gates finish at most one pulse, one
phase at a time, and settle at 0 V.

.. figure:: startup_en.png

   EN and both ring gate nets, ``signoff sim signoff/dayring.toml startup
   --corner typ --out build/datasheet/startup`` on commit d0dd2d4 (every
   leaf extracted, fingers merged with ng, tt, 1.2 V, 27 C, TRIM = 4, LO
   at 0 dBm), drawn by ``doc/plots/startup.py`` (``make plot-startup``). EN
   rises at 5 ns and falls at 55 ns. The dashed line is where the duty of both
   gates stays within 50 +- 3 %.

.. list-table:: Startup testbench in the CI run of commit 947be87 (every leaf extracted), typ and the range over the four corners
   :header-rows: 1

   * - Figure
     - typ
     - Range over the corners
     - Meaning
   * - settle_ns
     - 6.24 ns
     - 5.30 to 8.96 ns
     - EN rising to the last moment that either gate's duty is outside
       50 +- 3 %
   * - lop_duty_pct, lon_duty_pct
     - 50.23 %
     - 49.68 to 50.65 %
     - duty of each ring gate over the last five LO periods before EN falls
   * - rise_ps, fall_ps
     - 23.0 ps, 21.5 ps
     - 15.8 to 33.9 ps, 15.4 to 32.3 ps
     - 10 to 90 % edges at the ring gates, longest over both gates
   * - off_current_ua
     - 0.343 uA
     - 0.052 to 0.353 uA
     - supply current with EN low and the LO running, averaged over 10 LO
       periods
   * - gate_off_mv
     - 0.011 mV
     - 0.008 to 0.015 mV
     - highest level of either gate with EN low
   * - enable_glitch_mv
     - 9.0 mV
     - 3.4 to 10.5 mV
     - highest level that both gates reach together before either reaches
       VDD/2 after EN rises
   * - overlap_ps
     - 0.65 ps
     - 0 to 2.96 ps
     - longest time that both gates are above VDD/2 together
   * - disable_ns
     - 0.79 ns
     - 0.53 to 1.20 ns
     - EN falling until both gates stay below 10 % of VDD

Both columns come from the startup row's runs at the four corners in that
CI run.
The startup testbench writes EN and both gate nets to its waveform file but
not the supply current, so the off current is given as the figure that the
testbench prints.

The supply power with the LO running is 8.38 mW at typ (power testbench, CI
run of commit 947be87), the average over 25 LO periods of a transient, so it
is about 7.0 mA from 1.2 V. The flat macro with Magic's own fingers reads
8.38 mW in the same run. The ring itself draws no DC current.

Trim procedure
--------------

The tester trims each part at about 27 C and 1.2 V with the LO running at
0 dBm. For each of the eight codes it reads the reflection of the RF port at
3.432 GHz four times, with the RF phase at 0, 90, 180 and 270 degrees against
the LO and the RF at -10 dBm. A tone at exactly the LO frequency is mixed to
DC and back onto itself, so one reading holds an image term that turns with
twice the RF phase (about 0.08 to 0.10 in Gamma, several code steps) and an
LO leakage term that does not follow the RF. The mean of the four readings
cancels both.

``make trim READINGS=file`` runs the selection (``dayring/trim.py``). It forms
the mean of each code's four readings and picks the code whose mean has the
lowest \|Gamma\|, compared after rounding to 0.01 dB. A tie goes to the lower
code, which keeps the shunt resistance higher and the conversion loss lower.
It prints one line, for example ``code = 3``. That code is then held on
TRIM2 to TRIM0 from outside the macro for the life of the part. ``python3 -m dayring.trim --table file`` also
prints each code's readings, their mean and the rounded \|Gamma\| in dB.

Readings file
~~~~~~~~~~~~~

The readings file is plain text with one reading a line and four fields
separated by blanks. Everything after ``#`` is a comment, blank lines are
skipped and the lines may come in any order.

.. list-table::
   :header-rows: 1

   * - Field
     - Contents
   * - 1
     - code, an integer from 0 to 7
   * - 2
     - RF phase against the LO in degrees, one of 0, 90, 180 and 270
   * - 3
     - real part of Gamma
   * - 4
     - imaginary part of Gamma

A complete file holds exactly 32 readings, the four phases of every code.
These are the first eight lines of a file that the trim testbench wrote at
typ on the schematic core, which continues with codes 2 to 7 in the same form
(``tests/cases/trim_good.txt``, which picks code 3)::

    # Dayring trim readings at 3.432 GHz, 27 C, 1.2 V
    # code  phase  re(Gamma)  im(Gamma)
    0   0 -2.090615079e-03 -1.310933578e-01
    0  90 +1.244537813e-01 -6.645441834e-03
    0 180 -1.977209623e-03 -1.311062125e-01
    0 270 +1.244610246e-01 -6.661236118e-03
    1   0 -2.231642530e-02 -1.233564648e-01
    1  90 +9.869568540e-02 -4.291309999e-03
    1 180 -2.231568833e-02 -1.233539457e-01
    1 270 +9.869577269e-02 -4.291491465e-03

The selection refuses a file and picks no code when the file is empty or
holds only comments, when a code or a phase is missing, when a reading is
repeated, when a line does not have four fields, or when a code, phase or
part of Gamma cannot be read or is not finite. It then exits non-zero with a
message that names the line or the code. A single reading a code is never
accepted, because its image term alone would decide the code.

Noise figure estimate
---------------------

ngspice has no periodic noise analysis, and its devices are silent in a
transient, so the noise figure of the switching mixer is an estimate. The
noise testbench freezes the ring in each LO phase: one copy of the core with
M1 and M3 on (gates at VDD) and M2 and M4 off, and one copy with the other
pair on. Each copy has its IF network, the 0.5 pF load and the 100 ohm source
(two 50 ohm halves), at TRIM = 4. A ``.noise`` run at 132 MHz gives the
input-referred noise of each copy against 4kT times 100 ohm, and the mean of
the two phases, in linear terms, is the noise figure of the frozen network
(nf_frozen_db). The
switching mixer reaches only the square-wave conversion gain (2/pi)^2 of that
network, so the SSB estimate is nf_frozen_db + 10 log10(pi^2/4), that is
3.92 dB more.

The IF load resistor is noiseless in the testbench, so the figure is that of
the mixer alone. The noise of the LO buffers and that of the switches during
their edges are not in the estimate. The testbench
also runs one array unit alone to show that the kit's rppd makes noise
(rppd_noise_ratio). The CI run of commit 947be87 gave 9.12 to 9.57 dB, worst at
slow_hot, against the stretch goal of 12 dB, which gates nothing. At each
corner's trimmed code the noise record (``make records`` on commit ddf3e77,
2026-12-25, fingers merged with ng, document Long transistor records) gives 8.64 dB at fast_cold
(code 2), 9.02 dB at typ (code 3), 9.60 dB at slow_cold (code 5) and 9.77 dB
at slow_hot (code 5).

Layout
------

.. figure:: layout_macro.png

   The drawn macro (dayring), 157.6 by 122 um, from ``make layout-png``. Only
   the labels of the top cell are shown.

The macro places its four drawn leaves as instances. The core sits in the
middle with the quad's axis on the macro's axis. The two LO buffers are
mirror images about that axis, each a chain (dayring_lochain) next to the
core with its output at the axis and a bias stage (dayring_lobias) above it,
so both gate routes have the same length and shape. The IF network
(dayring_ifnet) sits under the core, and two columns of decoupling cmim
(4.8 pF in all, top plates on VDD) fill the space beside it. VDD runs down
both sides in TopMetal1 and VSS in Metal4.

.. list-table:: Pins, with the origin at the macro's lower left corner
   :header-rows: 1

   * - Pin
     - Edge
     - Metal
     - Position (um)
   * - LOP, EN, LON
     - north
     - Metal3, Metal2, Metal3
     - x = 49.4, 78.8, 108.2
   * - VDD
     - west
     - TopMetal1
     - y = 115 to 119
   * - RFP, TRIM2, TRIM1, VSS, TRIM0, RFN
     - west
     - Metal3, Metal2, Metal2, Metal4, Metal2, Metal3
     - y = 79.8, 76.0, 73.0, 70.0, 66.0, 60.2
   * - IFP, IFN
     - south
     - Metal4
     - x = 48.0, 102.4

.. list-table:: Views
   :header-rows: 1

   * - View
     - Made by
   * - GDS (``build/layout/dayring.gds``)
     - ``make layout``
   * - LEF abstract (``build/layout/dayring.lef``), pins and one obstruction a layer
     - ``make layout``
   * - LVS netlist (``build/layout/dayring_lvs.spice`` with the leaves' netlists in ``spice/``)
     - ``make layout``
   * - Extracted netlist, flat, wiring capacitance (``build/extracted/dayring.spice``)
     - ``signoff extract signoff/dayring_macro.toml dayring``
   * - Real-number model (``model/dayring_model.sv``)
     - committed

The core alone is 44.3 by 17.6 um (``doc/layout_core.png``). Its array is two
rows of 13 equal rppd units with a dummy at both ends, and its four ring
switches form a common-centroid quad, with the RF and gate nets
mirror-symmetric about both axes, because the cancellation of LO leakage
rests on that balance.

Supply decoupling
-----------------

The LO buffers draw their current in short pulses at every edge, so a bond
wire in the supply sees a large ripple without decoupling. With VDD fed
through 1 nH and 0.5 ohm from the bench supply at slow_hot, LO running and
TRIM = 4, the peak-to-peak ripple at the macro's VDD is 32.2 mV with the
decoupling cmim and 322.2 mV without it (``make ripple`` at commit ee8c2cb,
testbench ``tb/ripple.sp``, all four leaves extracted, the macro's top level
as its netlist). It is a figure of this datasheet, not a row. That record
ran on netlists whose fingers were merged with ng, before the LO chain was
widened for band group 1, so it most likely understates the ripple of the
drawn macro, which draws 8.38 mW at typ in the CI run of commit 947be87. It
has not been run again.

I/Q pair
--------

Two macros make the I and Q paths of a zero-IF receiver (dayring_iq,
``spice/dayring_iq.spice``). They share VDD, VSS and the substrate, and
each keeps its own RF drive, trim code and EN. The document I/Q pair
describes the design, its testbenches and its records.

.. list-table:: Ports of the pair
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - RFIP, RFIN
     - input
     - RF of the I path, from its own 100 ohm differential source
   * - RFQP, RFQN
     - input
     - RF of the Q path, from its own 100 ohm differential source, in phase
       with the I path's
   * - LOIP, LOIN
     - input
     - LO of the I path at 0 and 180 degrees, 0 dBm from 50 ohm each
   * - LOQP, LOQN
     - input
     - LO of the Q path at 90 and 270 degrees (leading the I path), 0 dBm
       from 50 ohm each
   * - IFIP, IFIN, IFQP, IFQN
     - output
     - IF of each path, into 100 ohm differential with 0.5 pF across. The Q
       tone lags the I tone by 90 degrees for RF above the LO.
   * - TRIMI2 to TRIMI0, TRIMQ2 to TRIMQ0
     - input
     - trim code of each path, each picked on the tester as for one macro
   * - ENI, ENQ
     - input
     - enable of each path
   * - VDD, VSS
     - supply
     - shared

Each path must have its own 100 ohm differential drive, as from an LNA with
two output stages. With both RF ports on one node fed from one 100 ohm
source, the node's S11 is -8.89 dB and each path loses 14.00 dB at typ,
against 9.59 dB on its own drive (``make iq-shared`` on commit ffc68cb,
fingers merged with ng).

The gain imbalance g and the phase error phi are read from the two IF tones
at 132 MHz with RF at 3.564 GHz, both paths at TRIM = 3, and the image
rejection is IRR = (1 + 2 g cos phi + g^2) / (1 - 2 g cos phi + g^2). On
the records of ``make iq-records`` (commit ffc68cb, fingers merged with ng),
without mismatch the IRR is 78 to 112 dB at the four corners, with each path's loss within
0.003 dB of the other's. Over 30 fixed-seed mismatch samples at typ the gain
imbalance stays within plus or minus 0.08 dB (sigma 0.027 dB), the phase
error has a sigma of 1.67 degrees, and the IRR runs from 29.46 to
62.11 dB. One of the 30 samples falls under 30 dB, and about 3 % of pairs
would. The CI row holds the 8 samples that the sign-off runs (33.33 dB at
worst in the CI run of commit 947be87, and 72.32 to 106.32 dB without
mismatch), and the tail stands in the pending list.

.. figure:: iq_irr.png

   Image rejection at nominal at each corner, and the 30 mismatch samples
   at typ against the 30 and 40 dB contours of IRR. From the records
   ``iq_corners`` and ``iq_mismatch`` (``signoff sim signoff/dayring.toml iq
   --corner typ --samples 30 -j 6`` on commit ffc68cb), drawn by
   ``doc/plots/iq.py``.

The drawn pair (``layout/dayring_iq.tcl``) places the macro twice, Q
mirrored under I with a 17 um gap, and measures 157.56 by 261 um
(41123 um2). The LO pins and EN lie on the outer edges, RF, trim and
supply on the west edge and the four IF pins on the east edge
(``doc/layout_iq.png``).

Band group 1
------------

The same macro serves band #2 of band group 1 at typ, slow_hot and
fast_cold, and band #3 at typ and fast_cold, when its LO moves to their
centres, 3.960 and 4.488 GHz, with the same 0 dBm from two 50 ohm sources.
The RF port's match is resistive, so one static trim code serves all three
bands. The tester takes the four-phase readings of the band #1 trim at each
band's LO and picks the code whose worst band is lowest (``make trim
BANDS=1,2,3 READINGS=file``, document Band-group trim). Each band is then
read with its own LO at that code.

Band #3 is not supported at slow_hot and slow_cold. There the LO chain, with
every finger's gate and junction capacitance, cannot switch the ring gates at
4.488 GHz, both gates stay low and nothing is converted. In band #2 at
slow_cold the gates still switch and the loss meets 13 dB, but their duty is
35.8 %, outside 50 +- 3 %. A receiver that must work in band #3 at the slow
corners needs a faster LO chain first.

.. list-table:: Band group 1 in the CI run of commit 947be87 (rows band_group1_s11 to band_group3_s11, band_group2_loss, band_group3_loss, band2_duty and band3_duty, and the band #1 loss that the band-group testbench prints)
   :header-rows: 1

   * - Corner
     - Code
     - S11, band #1
     - S11, band #2
     - S11, band #3
     - Loss, band #1
     - Loss, band #2
     - Loss, band #3
     - Duty, band #2
     - Duty, band #3
   * - typ
     - 4
     - -19.74 dB
     - -19.19 dB
     - -18.66 dB
     - 9.79 dB
     - 9.80 dB
     - 9.82 dB
     - 50.28 %
     - 50.27 %
   * - slow_hot
     - 7
     - -21.93 dB
     - -21.02 dB
     - -7.87 dB, fails
     - 10.77 dB
     - 10.76 dB
     - 110.03 dB, fails
     - 48.85 %
     - 0 %, fails
   * - slow_cold
     - 7
     - -21.56 dB
     - -16.06 dB
     - -8.05 dB, fails
     - 10.49 dB
     - 11.45 dB
     - 110.24 dB, fails
     - 35.78 %, fails
     - 0 %, fails
   * - fast_cold
     - 2
     - -18.44 dB
     - -17.90 dB
     - -17.38 dB
     - 9.15 dB
     - 9.17 dB
     - 9.20 dB
     - 49.73 %
     - 49.77 %

S11 is the worst tone of each band's 528 MHz, read with that band's LO
running, against at most -10 dB. Loss is at LO + 132 MHz with -30 dBm,
against at most 13 dB. The duty is that of the ring gate further from 50 %,
at VDD/2, from the band testbench at TRIM = 4, against 50 +- 3 %, and band #1
keeps the startup row's 49.68 to 50.65 %. The limits are those of band #1.
Band #3 is the worst band for S11 at every corner. The band-group code
equals the band #1 code at typ and fast_cold and is one step higher at the
slow corners (6 for band #1 alone), which costs about 0.17 dB of loss in
band #1 there (10.77 against 10.60 dB at slow_hot).

.. figure:: band_group_loss.png

   Conversion loss against RF frequency over band group 1 at the band-group
   code, typ (code 4) and slow_hot (code 6), each band with its own LO, one
   tone at -30 dBm a run. From the band-group loss record (``signoff sim
   signoff/dayring.toml band_group_loss --corner typ,slow_hot -j 2 --out
   build/records/band_group_loss`` on commit f9cb5c8), drawn by
   ``doc/plots/band_group_loss.py``. The record ran on netlists whose fingers
   were merged with ng. Its band #3 curve at slow_hot does not hold on the
   drawn macro, where band #3 fails at slow_hot.

On that record the loss over the whole group runs from 9.66 to 10.27 dB at
typ, worst at 4.752 GHz, and band #3 loses at most 0.03 dB more than band #1
at the same IF. The loss follows the IF in every band, as in band #1.

Band hop
~~~~~~~~

A device of band group 1 moves its LO to the next band within the 9.47 ns
guard interval. ``make hop`` steps the LO from 3.432 to 4.488 GHz and back
without a phase jump, at eight LO phases, with the RF tone 132 MHz above the
LO in each band, at typ and slow_hot (TRIM = 4). The record of commit
7dd2e6e (``signoff sim signoff/dayring.toml hop --corner typ,slow_hot --at
hop_phase=0,45,90,135,180,225,270,315 -j 2 --out build/records/hop``) ran on
netlists whose fingers were merged with ng. The hop from band #1 to band #3
at slow_hot fails on the drawn macro, because the ring gates collapse after
the hop, as they stay low in band #3 at slow_hot in the band testbench
(duty 0 % in the CI run of commit 947be87).

.. list-table:: Band hop, ranges over the eight LO phases
   :header-rows: 1

   * - Corner
     - Hop
     - Duty back within 50 +- 3 % (slower gate)
     - Largest overlap after the hop
     - Loss over the next IF period
   * - typ
     - #1 to #3
     - 0.25 to 0.33 ns
     - 8.6 to 9.1 %
     - 9.79 to 9.82 dB
   * - typ
     - #3 to #1
     - 0.25 to 0.36 ns
     - 8.3 to 8.6 %
     - 9.67 to 9.71 dB
   * - slow_hot
     - #1 to #3
     - fails, the gates collapse
     - fails
     - fails
   * - slow_hot
     - #3 to #1
     - 0.33 to 0.44 ns
     - 11.0 to 11.2 %
     - 10.35 to 10.42 dB

At typ every gate is back within 50 +- 3 % well inside the guard interval.
Both gates are above 0.35 V together after every hop at typ, as they are in
the steady state. The slow_hot hop from band #3 back to band #1 starts from a
band that fails at slow_hot on the drawn macro, and its row is the record's.
The hop is a record, not a row, because a phase-continuous hop moves only the
IF RC.

Gate overlap
~~~~~~~~~~~~

Wherever the ring gates switch at 50 +- 3 % in bands #2 and #3, both are
above the switch threshold (0.35 V) together for 5.7 to 9.4 % of the period
(band testbench, CI run of commit 947be87). The overlap costs at most about
0.05 dB of loss. A drive without overlap moved the duty at VDD/2 outside
50 +- 3 % and raised the loss in band #3, so the chain keeps its overlap
(document Drawn LO driver chain, section Gate overlap).

I/Q down-converter
------------------

The I/Q down-converter (dayring_iqrx) makes the quadrature on chip from one
differential LO. A three-stage RC polyphase filter drives four LO amplifiers,
one a phase, which drive the LO pins of the drawn I/Q pair, so the
down-converter takes the same LO as one macro does, 0 dBm available from two
50 ohm sources in antiphase, at 3.432, 3.960 or 4.488 GHz, except in band
#3 at the slow corners, where it fails (see below). It is drawn as one
cell of 330.58 by 336.7 um (111,310 um2), with the RF, IF, trim and supply
pins on the west edge, LOP and LON on the east edge and EN on the north edge.

.. list-table:: Ports of dayring_iqrx
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - LOP, LON
     - input
     - LO of band group 1, 0 dBm available from two 50 ohm sources in
       antiphase, into the filter (55 to 67 ohm a side)
   * - RFIP, RFIN, RFQP, RFQN
     - input
     - RF of the I and Q paths, each from its own 100 ohm differential
       source, in phase
   * - IFIP, IFIN, IFQP, IFQN
     - output
     - IF of the I and Q paths, each into 100 ohm with 0.5 pF across. For RF
       above the LO the Q tone lags the I tone by 90 degrees.
   * - TRIMI2 to TRIMI0, TRIMQ2 to TRIMQ0
     - input
     - static trim codes of the two macros
   * - EN
     - input
     - high runs both macros' LO buffers and the four amplifiers
   * - VDD, VSS
     - supply
     - as for one macro

The filter's quadrature error at the amplifiers' inputs, the amplifiers'
swing at the pair's LO pins and the image rejection follow, per band and
corner, from the CI run of commit 947be87. The error comes from row
ppf_quadrature_error on the extracted filter loaded with four amplifiers,
and the swing and the image rejection from the nominal down-converter of the
whole-mixer configuration, both macros at code 4. CI holds band #2 at typ
only.

.. list-table:: Filter error, LO pin swing and image rejection
   :header-rows: 1

   * - Corner
     - Filter error #1 / #2 / #3 (deg)
     - LO pin swing #1 / #2 / #3 (V peak)
     - IRR #1 / #2 / #3 (dB)
   * - typ
     - 0.208 / -0.021 / -0.193
     - 0.566 / 0.548 / 0.524
     - 54.0 / 86.0 / 55.4
   * - slow_hot
     - -0.095 / -0.214 / -0.028
     - 0.488 / - / 0.435
     - 59.4 / - / -0.5, fails
   * - slow_cold
     - -0.079 / -0.215 / -0.056
     - 0.512 / - / 0.475
     - 60.5 / - / 12.9, fails
   * - fast_cold
     - 0.129 / 0.257 / 0.112
     - 0.627 / - / 0.603
     - 56.4 / - / 58.8

The down-converter fails in band #3 at slow_hot and slow_cold. At slow_hot
the ring gates of both macros stay low (loss 109.08 dB), and at slow_cold
they switch with duties up to 59.2 % (loss 18.45 dB), because the macros' LO
chains, with every finger's gate and junction capacitance, lack the speed
for 4.488 GHz there. Everywhere else the two paths are the same circuit
without mismatch, and the image rejection of 54.0 dB or more shows the
filter, the four routes and the testbench balanced. There the loss of each
path is 9.52 to 10.25 dB and the ring gates' duty 48.65 to 50.77 %.

With mismatch the skew between the four LO buffers of the two macros sets
the image rejection. The 8 fixed-seed samples of the sign-off row
iqrx_irr_mismatch at typ in band #3 give 29.03 to 55.87 dB with a phase error
of 2.29 degrees one sigma, so that row is on the pending list (failure note
on the down-converter's image rejection over mismatch). The plot below shows
the records of ``make iqrx-records`` (commit b67f68f), which ran on
netlists whose fingers were merged with ng: 30 samples at typ in band #3
with a phase error of 2.02 degrees one sigma, 3 of them under 30 dB, the
lowest at 27.97 dB.

.. image:: iqrx_irr.png
   :width: 90%

The down-converter takes 26.4, 29.2 and 31.9 mW at typ, 1.2 V, in bands #1 to
#3, against the 28 mW of row iqrx_power in band #3, which it misses. The four
amplifiers take about 10.1 mW of it (2.10 mA each at typ in the amplifier's
own row, against about 1 mW each in the plan, because each amplifier's loads
must carry about 0.6 mA at slow_cold). With EN low and the LO running, every
ring-gate net stays within 0.001 mV of 0 V, the IF pins within 0.012 mV and
the supply current under 0.1 uA at every corner (iqrx_off testbench).

Open items
----------

The pending list of the sign-off holds these rows of the project's own, all
beyond the specification: band #3 at slow_hot and slow_cold on the four
extracted leaves, on the flat macro and in the down-converter, the duty in
band #2 at slow_cold, the down-converter's power in band #3 (31.95 mW
against 28 mW) and its image rejection over mismatch in band #3 (29.03 dB at
worst over the 8 samples of its row, against 30 dB). It also holds the tail
of the I/Q pair's image rejection over mismatch, the LO buffer at slow_cold
in band #3 and the phase-trim array, which is not built yet. The band #3
misses come from the LO chain's speed with every finger's capacitance
(failure note Extracted netlists with merged fingers), and the mismatch
items most likely from the skew of the macro's LO buffer under the kit's
per-instance length error. Every row of the specification is met at every
corner. No periodic noise analysis backs the noise estimate.

The figures of the Performance section are those of the CI run named there,
and so are those of the sections that name it. The long records, the
start-up plot and the supply ripple are those of the runs named with them,
which ran on netlists whose fingers were merged with ng.
