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

The first runs used ``signoff sim signoff/dayring.toml band_groupN --corner
CORNER`` on the sources of commit 36b4f0f, before the LO chain was widened
for band group 1, on the four extracted leaves with merged fingers, one
ngspice process a testbench and other work sharing the machine (load 6 to
7.5 on 8 cores).

===========  =========  ====  ============  ==========  ==================  =====================
Testbench    Corner     code  s11_worst_db  s11_lo_db   conversion_loss_db  Wall time
===========  =========  ====  ============  ==========  ==================  =====================
band_group1  typ        4     -20.372       -24.185     9.7775              5 min 14 s
band_group2  typ        4     -19.861       -23.417     9.7895              5 min 11 s
band_group3  typ        4     -19.372       -22.637     9.8015              5 min 8 s
band_group3  slow_cold  6     -19.300       -21.954     10.629              5 min 30 s
===========  =========  ====  ============  ==========  ==================  =====================

The CI run of commit ffc68cb ran all three testbenches at every corner with
the widened chain:

===========  =========  ====  ============  ==========  ==================
Testbench    Corner     code  s11_worst_db  s11_lo_db   conversion_loss_db
===========  =========  ====  ============  ==========  ==================
band_group1  typ        4     -20.309       -24.075     9.785
band_group1  slow_hot   6     -22.110       -25.391     10.610
band_group1  slow_cold  6     -21.895       -25.906     10.352
band_group1  fast_cold  2     -19.042       -22.447     9.134
band_group2  typ        4     -19.800       -23.316     9.798
band_group2  slow_hot   6     -21.430       -24.328     10.616
band_group2  slow_cold  6     -21.283       -24.771     10.347
band_group2  fast_cold  2     -18.535       -21.712     9.155
band_group3  typ        4     -19.306       -22.549     9.812
band_group3  slow_hot   6     -20.731       -23.182     10.618
band_group3  slow_cold  6     -20.607       -23.437     10.329
band_group3  fast_cold  2     -18.049       -20.997     9.176
===========  =========  ====  ============  ==========  ==================

Each testbench took 5.9 to 7.6 minutes of wall time there, with up to ten
ngspice processes sharing the 8 cores.

Every row is met in these runs. The band #1 trim alone picks code 3 at typ,
where band #1 reads -24.34 dB against -24.19 dB at code 4, but code 3 reads
-22.54 dB in band #3 against -22.64 dB at code 4. Band #3 is the worst band
at every code at both corners. At slow_cold the band-group table gives
-23.49 dB at code 6 against -23.42 dB at code 5.

The reading_drift of the first runs is 0.0038 at typ and 0.0063 at
slow_cold, both from band #3, against 0.0018 at band #1, because 8 periods at
4.488 GHz are only 1.78 ns. In the CI run of commit ffc68cb it is 0.0041 at
typ, 0.0065 at the slow corners and 0.0036 at fast_cold. The band #3 reading run was repeated at typ and slow_cold on the same
headers, in a one-off run of the same reading function with
``READING_SEGMENT_PERIODS`` set to 16. The means agree within 7.0e-4 in Gamma
(0.06 dB at most, almost the same offset at every code), and band #3 and the
band group pick the same codes (4 and 6).

Each testbench's ``minutes`` is 12. About three quarters of its time go to
the three reading runs (about 90, 75 and 65 s at the three LOs at typ).
