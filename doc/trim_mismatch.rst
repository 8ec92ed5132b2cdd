Trim on mismatch samples
========================

The trim reads the reflection of the RF port at 3.432 GHz with the LO
running, four readings a code with the RF phase stepped by 90 degrees
against the LO, and picks the code whose four-phase mean has the lowest
\|Gamma\|. On a real part the ring leaks LO power back to the RF port at
exactly that frequency. The nominal netlist has no such leakage, so the
sign-off runs never show whether it moves the pick. This record runs the
trim procedure on fixed-seed mismatch samples at typ on the extracted core,
and sets each pick against the code with the best band S11, which is what the
trim is for (design review, DR3 and R3.2).

How it was run
--------------

The record was made by ``make trim-mismatch MISMATCH_JOBS=8`` with the
defaults of 12 samples and signoff seed 0, on commit 4bd476e (the LO chain
with its NOR-gated first stage), on the extracted dayring_core with the LO chain
and IF network as schematics, at typ (tt, 27 C, 1.2 V). The target runs::

    signoff sim signoff/dayring.toml leakage --corner typ -j 8 --samples 12 --seed 0 \
        --out build/trim_mismatch/leakage
    signoff sim signoff/dayring.toml trim_record --corner typ -j 8 --samples 12 --seed 0 \
        --out build/trim_mismatch/record
    python3 -m dayring.trimrecord --table build/trim_mismatch/record/spec/trim_record \
        --leakage build/trim_mismatch/leakage/spec/leakage

It took 19.5 min of wall time on 8 cores and 116 min of CPU time, about
9.5 min a sample on one core. Every sample of the trim_record testbench runs these
steps in its own folder, one ngspice process at a time:

1. The reading run of the trim testbench, on the corner's header with the
   tester's temperature and supply, writes ``readings.txt``. The code is
   picked from that file by the trim selection, exactly as in the trim
   testbench.
2. Two band runs of 152 ns, four tones each, step TRIM from code 0 to code 7
   and read each code over 15.152 ns, starting 3 ns after its step. The ninth
   tone (3.432 GHz) is the four-phase mean of the readings. ``band.txt``
   holds all 72 values.
3. One run with the RF sources at rest and TRIM = 4 reads the LO power at the
   RF port over the window of the leakage testbench, through the same
   function as that testbench.

The table command reads every figure back from ``readings.txt``, ``band.txt``
and ``leakage.txt``. The best
code is the one with the lowest band-worst S11 compared in hundredths of a
dB, the lower code on a tie, as in the pick.

Seeds and the same draw
-----------------------

signoff gives sample k of a run with ``--seed S`` the ngspice seed
10000 S + k and writes it into the sample's header as ``.option seed``, so
seed 0 gives the sample seeds 1 to 12. These are the same parts as the first
12 samples of the lo_leakage row in sign-off, whose run in CI on commit
05ad4e4 read the same -49.18 dBm on sample 3 and -42.96 dBm on sample 10.
The mismatch comes from agauss
in the kit's device subcircuits and is drawn as the netlist is expanded, so
one seed, one header and one set of cells make one part. For every sample the
table command checks that the record's header and the leakage testbench's deck
carry the same model, option and temperature lines, and that their cells are
the same subcircuit for subcircuit (signoff writes them in another order). The
record's own leakage run uses the same header file as its readings, and it
agrees with the leakage testbench's lo_at_rf_dbm within 8.2e-6 dB on all 12
samples, whose values spread over 23 dB. The two testbenches therefore
simulate the same part.

The trim testbench itself was run on samples 1 and 2 as a cross-check
(``signoff sim signoff/dayring.toml trim --corner typ --samples 2 --seed 0 -j 3``,
same commit). Its readings are identical to the record's, digit for digit
apart from the comment line that names the writer, and it picks code 4 on
both. It holds code 4 from the start of its band runs and reads a band-worst
S11 of -19.925 and -19.832 dB, against -19.926 and -19.832 dB read by the
record after four TRIM steps, so stepping through the codes moves the band
reading by at most 0.001 dB. The nominal part of that run also picks code 4
on the extracted core (-19.82 dB), where the schematic picked code 3.

Results
-------

The limits are those of the sign-off rows s11_trimmed (at most -10 dB) and
lo_leakage (at most -30 dBm). Every sample meets both, so no sample is on the
pending list.

===========  ===========  =========  ===================  =====================  ================
Sample seed  Picked code  Best code  S11 after trim (dB)  S11 at best code (dB)  LO leakage (dBm)
===========  ===========  =========  ===================  =====================  ================
1            4            4          -19.93               -19.93                 -66.29
2            4            4          -19.83               -19.83                 -52.72
3            3            4          -19.69               -19.71                 -49.18
4            4            4          -19.91               -19.91                 -46.20
5            4            4          -19.96               -19.96                 -50.51
6            4            4          -19.94               -19.94                 -47.05
7            4            4          -19.74               -19.74                 -49.73
8            4            4          -19.83               -19.83                 -46.23
9            4            4          -20.00               -20.00                 -65.10
10           4            4          -19.92               -19.92                 -42.96
11           3            4          -19.69               -19.73                 -51.53
12           4            4          -19.94               -19.94                 -54.34
===========  ===========  =========  ===================  =====================  ================

The band-worst S11 of every code follows, with the picked code in bold. On
every sample and at every code the worst tone is the band edge at 3.696 GHz.

===========  ======  ======  ======  ======  ======  ======  ======  ======
Sample seed  code 0  code 1  code 2  code 3  code 4  code 5  code 6  code 7
===========  ======  ======  ======  ======  ======  ======  ======  ======
1            -17.24  -18.23  -19.07  -19.69  -19.93  -19.84  -19.42  -18.87
2            -17.47  -18.43  -19.18  -19.71  -19.83  -19.65  -19.19  -18.60
3            -17.71  -18.61  -19.26  -19.69  -19.71  -19.44  -18.96  -18.34
4            -17.36  -18.35  -19.13  -19.72  -19.91  -19.77  -19.36  -18.78
5            -17.23  -18.24  -19.09  -19.72  -19.96  -19.89  -19.48  -18.93
6            -17.21  -18.21  -19.05  -19.69  -19.94  -19.86  -19.46  -18.90
7            -17.65  -18.56  -19.25  -19.69  -19.74  -19.51  -19.02  -18.41
8            -17.48  -18.43  -19.19  -19.71  -19.83  -19.66  -19.19  -18.62
9            -17.03  -18.07  -18.96  -19.67  -20.00  -20.00  -19.65  -19.12
10           -17.31  -18.31  -19.12  -19.72  -19.92  -19.80  -19.38  -18.79
11           -17.67  -18.58  -19.25  -19.69  -19.73  -19.47  -18.98  -18.37
12           -17.24  -18.24  -19.08  -19.70  -19.94  -19.85  -19.44  -18.88
===========  ======  ======  ======  ======  ======  ======  ======  ======

The leakage testbench counts the LO power in both 50 ohm halves of the RF
source, while a reading sees only the differential part. The leakage term in
the readings is the part of a code's four readings that turns back by the RF
phase, and the image term the part that turns by twice the phase (largest
over the eight codes, and the range over the codes).

===========  ================  =======================  ============================  ==========================
Sample seed  LO leakage (dBm)  Differential part (dBm)  Leakage term in the readings  Image term in the readings
===========  ================  =======================  ============================  ==========================
1            -66.29            -73.97                   7.2e-04                       0.057 to 0.076
2            -52.72            -76.81                   5.4e-04                       0.063 to 0.084
3            -49.18            -85.56                   2.1e-04                       0.068 to 0.090
4            -46.20            -79.08                   4.1e-04                       0.061 to 0.080
5            -50.51            -75.51                   6.1e-04                       0.058 to 0.077
6            -47.05            -97.19                   9.6e-05                       0.058 to 0.077
7            -49.73            -92.72                   1.0e-04                       0.067 to 0.089
8            -46.23            -77.57                   4.7e-04                       0.063 to 0.084
9            -65.10            -73.02                   7.9e-04                       0.054 to 0.071
10           -42.96            -79.18                   3.6e-04                       0.060 to 0.080
11           -51.53            -106.74                  3.8e-05                       0.066 to 0.088
12           -54.34            -84.23                   2.4e-04                       0.058 to 0.077
===========  ================  =======================  ============================  ==========================

Reading
-------

The four-phase pick lands on the band-best code on 10 of the 12 samples, and
one code below it on samples 3 and 11. On sample 3 the four-phase mean of
code 3 is lower than that of code 4 (0.06926 against 0.06947 in \|Gamma\|,
-23.19 and -23.16 dB), while code 4 has the better band edge by 0.02 dB. On
sample 11 the two means round to the same -23.19 dB, and the tie goes to the
lower code, 0.04 dB worse at the band edge. That is all the S11 given away in
the record, and every sample keeps about 9.7 dB of margin to the limit. Near
its optimum the band-worst S11 is flat, with codes 3 to 5 within 0.34 dB of
each other on every sample, so a pick one code off is cheap.

The LO leakage runs from -66.3 to -43.0 dBm and is almost all common mode.
Sample 10 has the most. The differential part lies 7 to 55 dB below the
total, at -73.0 to -106.7 dBm, and shows up in the readings as a term of at
most 7.9e-4 in Gamma. The design review's estimate, 0.22 in Gamma for
-40 dBm of leakage seen in full at a -30 dBm reading, scales to 0.022 at the
-10 dBm reading, so the differential reading keeps the leakage some 29 dB
below that estimate. The image term, 0.054 to 0.090, is close to the 0.08 to
0.10 of the design review and about a hundred times the leakage term. The
four-phase mean cancels both, and the pick does not follow the leakage.
Sample 10, with the most leakage, picks the band-best code.

Note that the leakage would still matter to a two-phase reading. At 0 and 90
degrees it cancels the image term but leaves up to 5.6e-4 of leakage, while
the means of codes 3 and 4 are between 4e-5 and 5.4e-3 apart on these
samples. Such a reading could move a close pick by one code, at a cost of a
few hundredths of a dB on this flat curve.

The record covers typ only, the corner at which the lo_leakage row draws its
mismatch samples. The leakage is read at TRIM = 4, as in the leakage testbench,
and every pick is code 3 or 4.
