Band-group trim
===============

TRIM is static, so a receiver that hops among the three bands of band group 1
needs one code that matches the RF port in all of them. The band-group trim
takes the four-phase reflection readings of the band #1 trim at each band's
LO frequency, for all eight codes, and picks the code whose worst band reading
is lowest.

=====  ==========  ===================
Band   LO (GHz)    RF span (GHz)
=====  ==========  ===================
#1     3.432       3.168 to 3.696
#2     3.960       3.696 to 4.224
#3     4.488       4.224 to 4.752
=====  ==========  ===================

The pick
--------

For every band and code the four readings (RF phase 0, 90, 180 and 270
degrees against the LO) are averaged, and \|Gamma\| of the mean is rounded to
0.01 dB, as in the band #1 trim. A code's figure is the worst of its bands,
and the code with the lowest figure is picked. A tie goes to the lower code,
which keeps the shunt resistance higher and the loss lower. With one band
given, the pick is the band #1 pick, and band #1 keeps its own file format
and its own command.

The readings file holds one reading a line with five fields: band, code,
phase in degrees, and the real and imaginary part of Gamma. Comments start
with ``#``. For example::

    # band  code  phase  re(Gamma)  im(Gamma)
    1 0   0 +7.629221056e-02 -1.643204148e-01
    1 0  90 +4.299720547e-02 +9.143990345e-03

The file is refused, and no code is picked, when a band that was asked for
has no readings, when a code of a band lacks a phase, when a band, code and
phase repeat, when a line names a band that was not asked for, or when a
field is not a finite number. The error names the line or the missing
reading.

::

    make trim BANDS=1,2,3 READINGS=readings.txt         # from a tester's file
    make trim BANDS=1,2,3 CORNER=slow_cold               # from the band_group testbench
    make trim BANDS=1,2,3 CORNER=typ SAMPLE=3            # mismatch sample 3 at typ
    python3 -m dayring.trim --bands 1,2,3 --table readings.txt

``--table`` prints the mean and \|Gamma\| of every band and the worst band of
every code, with the picked code marked. The simulated targets read all three
bands, so they take only ``BANDS=1,2,3``.

Testbenches
-----------

The testbench band_group (``dayring/bandtrim.py``, deck ``tb/trim.sp``)
shares the steps of the band #1 trim testbench. It takes the readings once a
corner and then judges all three bands at the code picked from them.

1. Three reading runs on the corner's process and passives at 27 C and
   1.2 V, one at each band's LO, step TRIM through the eight codes, four
   phases a code, in segments of 8 LO periods. The readings go to
   ``readings.txt`` and the code is picked from that file.
2. For each band, at the corner's own temperature and supply, two runs of
   four tones each read the band's S11 at that code, on the 66 MHz grid from LO - 264 MHz to
   LO + 264 MHz. The tones of bands #2 and #3 are those of band #1 moved by
   the LO difference, and no run holds two tones that are images of each
   other about the LO. The four-phase mean at the LO is the ninth point, from
   step 1 at typ and from a reading run of that one code at other corners.
3. For each band, one run reads the conversion loss of a -30 dBm tone at its
   LO + 132 MHz.

==========================  ==========================================================
Figure                      Meaning
==========================  ==========================================================
code                        the band-group code
bandN_s11_worst_db          band-worst S11 of band N at that code (row band_groupN_s11)
bandN_s11_lo_db             S11 at band N's LO, four-phase mean
bandN_conversion_loss_db    loss at band N's LO + 132 MHz (row band_groupN_loss, bands
                            #2 and #3)
reading_drift               largest change of a reading against the window 2 LO
                            periods earlier in its segment, over every reading run
==========================  ==========================================================

Results
-------

The CI run of commit 947be87 ran the testbench at every corner on the four
extracted leaves, with each transistor's fingers folded into one line with
m, which keeps every finger's gate and junction capacitance.

=========  ====  ============  ============  ============  ==============  ==============  ==============
Corner     code  band1_s11     band2_s11     band3_s11     band1_loss      band2_loss      band3_loss
=========  ====  ============  ============  ============  ==============  ==============  ==============
typ        4     -19.744       -19.190       -18.661       9.789           9.805           9.821
slow_hot   7     -21.927       -21.025       -7.865 fails  10.769          10.759          110.029 fails
slow_cold  7     -21.560       -16.060       -8.052 fails  10.489          11.455          110.235 fails
fast_cold  2     -18.440       -17.895       -17.376       9.150           9.174           9.199
=========  ====  ============  ============  ============  ==============  ==============  ==============

The S11 columns are the band-worst S11 in dB (bandN_s11_worst_db) and the
loss columns the conversion loss in dB at LO + 132 MHz
(bandN_conversion_loss_db). Band #3 fails at slow_hot and slow_cold: with
every finger's capacitance the LO chain cannot switch the ring gates at
4.488 GHz there, so nothing is converted and the port shows the shunt array
alone. Those rows stand on the pending list. The readings are taken at 27 C
and 1.2 V. At typ and fast_cold the band-group code equals the band #1
code. At the slow corners it is 7, 0.05 dB better in band #3 than code 6,
which the band #1 trim alone picks.

The reading_drift is 0.0050 at typ, 0.0057 at the slow corners and 0.0033 at
fast_cold.
On netlists with merged fingers (commit 36b4f0f) the band #3 reading run
was repeated at typ and slow_cold with ``READING_SEGMENT_PERIODS`` set to
16, in a one-off run of the same reading function. The means agreed within
7.0e-4 in Gamma (0.06 dB at most, almost the same offset at every code),
and the codes picked did not move.

The testbench took 13.5 minutes a corner under the CI's load (54.1 run
minutes over the four corners), and its ``minutes`` is 30. About half of its
time goes to the three reading runs (1.7 to 2.3 minutes each at typ), and
the rest to the S11 and loss runs of the three bands.
