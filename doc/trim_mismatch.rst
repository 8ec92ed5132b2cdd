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

The record was made by ``make trim-mismatch`` with its defaults of 12
samples and signoff seed 0, on the extracted dayring_core with the LO chain
and IF network as schematics, at typ (tt, 27 C, 1.2 V). The target runs::

    signoff sim signoff/dayring.toml leakage --corner typ -j 3 --samples 12 --seed 0 \
        --out build/trim_mismatch/leakage
    signoff sim signoff/dayring.toml trim_record --corner typ -j 3 --samples 12 --seed 0 \
        --out build/trim_mismatch/record
    python3 -m dayring.trimrecord --table build/trim_mismatch/record/spec/trim_record \
        --leakage build/trim_mismatch/leakage/spec/leakage

It took 42 min of wall time on three cores of a shared machine, about 10 min
a sample on one core. Every sample of the trim_record testbench runs these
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
12 samples of the lo_leakage row in sign-off. The mismatch comes from agauss
in the kit's device subcircuits and is drawn as the netlist is expanded, so
one seed, one header and one set of cells make one part. For every sample the
table command checks that the record's header and the leakage testbench's deck
carry the same model, option and temperature lines, and that their cells are
the same subcircuit for subcircuit (signoff writes them in another order). The
record's own leakage run uses the same header file as its readings, and it
agrees with the leakage testbench's lo_at_rf_dbm within 1.2e-6 dB on all 12
samples, whose values spread over 32 dB. The two testbenches therefore
simulate the same part.

The trim testbench itself was run on samples 1 and 2 as a cross-check
(``signoff sim signoff/dayring.toml trim --corner typ --samples 2 --seed 0 -j 3``).
Its readings are identical to the record's, digit for digit, and it picks
code 4 on both. It holds code 4 from the start of its band runs and reads a
band-worst S11 of -19.740 and -19.859 dB, against -19.741 and -19.859 dB read
by the record after four TRIM steps, so stepping through the codes moves the
band reading by at most 0.001 dB. The nominal part of that run also picks code 4
on the extracted core (-19.73 dB), where the schematic picked code 3.

Results
-------

The limits are those of the sign-off rows s11_trimmed (at most -10 dB) and
lo_leakage (at most -30 dBm). Every sample meets both, so no sample is on the
pending list.

===========  ===========  =========  ===================  =====================  ================
Sample seed  Picked code  Best code  S11 after trim (dB)  S11 at best code (dB)  LO leakage (dBm)
===========  ===========  =========  ===================  =====================  ================
1            4            4          -19.74               -19.74                 -63.01
2            4            4          -19.86               -19.86                 -62.34
3            4            4          -19.91               -19.91                 -40.27
4            3            4          -19.68               -19.71                 -46.40
5            4            4          -19.78               -19.78                 -60.48
6            4            4          -19.89               -19.89                 -44.09
7            4            4          -19.75               -19.75                 -72.03
8            4            4          -19.77               -19.77                 -51.74
9            4            4          -19.83               -19.83                 -50.19
10           4            4          -19.74               -19.74                 -44.50
11           4            4          -19.79               -19.79                 -48.79
12           4            4          -19.77               -19.77                 -56.44
===========  ===========  =========  ===================  =====================  ================

The band-worst S11 of every code follows, with the picked code in bold. On
every sample and at every code the worst tone is the band edge at 3.696 GHz.

===========  ======  ======  ======  ==========  ==========  ======  ======  ======
Sample seed  code 0  code 1  code 2  code 3      code 4      code 5  code 6  code 7
===========  ======  ======  ======  ==========  ==========  ======  ======  ======
1            -17.62  -18.54  -19.23  -19.68      **-19.74**  -19.51  -19.03  -18.43
2            -17.38  -18.35  -19.13  -19.69      **-19.86**  -19.72  -19.28  -18.71
3            -17.32  -18.31  -19.12  -19.71      **-19.91**  -19.79  -19.36  -18.79
4            -17.68  -18.58  -19.25  **-19.68**  -19.71      -19.45  -18.95  -18.34
5            -17.60  -18.53  -19.24  -19.71      **-19.78**  -19.56  -19.08  -18.47
6            -17.37  -18.35  -19.14  -19.71      **-19.89**  -19.75  -19.33  -18.75
7            -17.63  -18.54  -19.24  -19.69      **-19.75**  -19.52  -19.02  -18.42
8            -17.62  -18.54  -19.24  -19.71      **-19.77**  -19.54  -19.06  -18.45
9            -17.50  -18.45  -19.19  -19.70      **-19.83**  -19.65  -19.18  -18.60
10           -17.62  -18.53  -19.23  -19.68      **-19.74**  -19.51  -19.01  -18.41
11           -17.56  -18.49  -19.22  -19.71      **-19.79**  -19.58  -19.10  -18.50
12           -17.57  -18.50  -19.21  -19.69      **-19.77**  -19.55  -19.08  -18.49
===========  ======  ======  ======  ==========  ==========  ======  ======  ======

The leakage testbench counts the LO power in both 50 ohm halves of the RF
source, while a reading sees only the differential part. The leakage term in
the readings is the part of a code's four readings that turns back by the RF
phase, and the image term the part that turns by twice the phase (largest
over the eight codes, and the range over the codes).

===========  ================  =======================  ============================  ==========================
Sample seed  LO leakage (dBm)  Differential part (dBm)  Leakage term in the readings  Image term in the readings
===========  ================  =======================  ============================  ==========================
1            -63.01            -87.81                   1.4e-04                       0.066 to 0.088
2            -62.34            -79.92                   3.9e-04                       0.060 to 0.079
3            -40.27            -76.57                   4.9e-04                       0.059 to 0.079
4            -46.40            -84.59                   2.5e-04                       0.067 to 0.088
5            -60.48            -81.55                   3.1e-04                       0.066 to 0.088
6            -44.09            -74.64                   6.3e-04                       0.061 to 0.081
7            -72.03            -78.97                   3.9e-04                       0.067 to 0.088
8            -51.74            -75.12                   6.3e-04                       0.067 to 0.089
9            -50.19            -77.62                   4.9e-04                       0.064 to 0.085
10           -44.50            -83.02                   2.7e-04                       0.065 to 0.086
11           -48.79            -84.40                   2.4e-04                       0.065 to 0.086
12           -56.44            -84.66                   2.3e-04                       0.065 to 0.086
===========  ================  =======================  ============================  ==========================

Reading
-------

The four-phase pick lands on the band-best code on 11 of the 12 samples, and
one code below it on sample 4. There the four-phase means of codes 3 and 4
are 0.06919 and 0.06926 in \|Gamma\|, one rounding step apart (-23.20 and
-23.19 dB), and their band-worst S11 differ by 0.03 dB. That is all the S11
given away in the record, and every sample keeps about 9.7 dB of margin to the
limit. Near its optimum the band-worst S11 is flat, with codes 3 to 5 within
0.26 dB of each other on every sample, so a pick one code off is cheap.

The LO leakage runs from -72.0 to -40.3 dBm and is almost all common mode.
Sample 3 has the most, and it is also the worst of 30 samples of the same
draw (``signoff sim signoff/dayring.toml leakage --corner typ --samples 30
--seed 0 -j 3``). The differential part lies 7 to 39 dB below the total, at
-74.6 to -87.8 dBm, and shows up in the readings as a term of at most 6.3e-4
in Gamma. The design review's estimate, 0.22 in Gamma for -40 dBm of leakage
seen in full at a -30 dBm reading, scales to 0.022 at the -10 dBm reading, so
the differential reading keeps the leakage some 30 dB below that estimate. The
image term, 0.059 to 0.089, is close to the 0.08 to 0.10 of the design review
and about a hundred times the leakage term. The four-phase mean cancels both,
and the pick does not follow the leakage. Sample 3, with the most leakage,
picks the band-best code and has the lowest S11 in the record.

Note that the leakage would still matter to a two-phase reading. At 0 and 90
degrees it cancels the image term but leaves up to 4.5e-4 of leakage, while
the means of codes 3 and 4 are between 7e-5 and 3.1e-3 apart on these
samples. Such a reading could move a close pick by one code, at a cost of a
few hundredths of a dB on this flat curve.

The record covers typ only, the corner at which the lo_leakage row draws its
mismatch samples. The leakage is read at TRIM = 4, as in the leakage testbench,
and every pick is code 3 or 4.
