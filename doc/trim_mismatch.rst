Trim on mismatch samples
========================

The trim reads the reflection of the RF port at 3.432 GHz with the LO
running, four readings a code with the RF phase stepped by 90 degrees
against the LO, and picks the code whose four-phase mean has the lowest
\|Gamma\|. On a real part the ring leaks LO power back to the RF port at
exactly that frequency. The nominal netlist has no such leakage, so the
sign-off runs never show whether it moves the pick. This record runs the
trim procedure on fixed-seed mismatch samples at typ on the drawn leaves,
and sets each pick against the code with the best band S11, which is what the
trim is for (design review, DR3 and R3.2).

How it was run
--------------

The record was made by ``make trim-mismatch MISMATCH_JOBS=3`` with the
defaults of 12 samples and signoff seed 0, on commit ddf3e77, at typ (tt,
27 C, 1.2 V). Every leaf of the macro (core, LO input stage, LO chain and IF
network) is the netlist that Magic extracted from its layout, and the LO
chain is the one widened for band group 1. The target runs::

    signoff sim signoff/dayring.toml leakage --corner typ -j 3 --samples 12 --seed 0 \
        --out build/trim_mismatch/leakage
    signoff sim signoff/dayring.toml trim_record --corner typ -j 3 --samples 12 --seed 0 \
        --out build/trim_mismatch/record
    python3 -m dayring.trimrecord --table build/trim_mismatch/record/spec/trim_record \
        --leakage build/trim_mismatch/leakage/spec/leakage

The two runs took about 31 min of wall time on 3 cores on 2026-12-25, from
02:43:38 UTC, when the leakage run made its folder, to 03:14:19 UTC, when the
table was written. The target keeps no run file, so its CPU time was not
recorded. Every sample of the trim_record testbench runs these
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
12 of the 30 samples of the lo_leakage row in sign-off. The worst of those 30
in the CI run of commit ffc68cb, -43.61 dBm, is sample 26, outside this
record.
The mismatch comes from agauss
in the kit's device subcircuits and is drawn as the netlist is expanded, so
one seed, one header and one set of cells make one part. For every sample the
table command checks that the record's header and the leakage testbench's deck
carry the same model, option and temperature lines, and that their cells are
the same subcircuit for subcircuit (signoff writes them in another order). The
record's own leakage run uses the same header file as its readings, and it
agrees with the leakage testbench's lo_at_rf_dbm within 2.1e-6 dB on all 12
samples, whose values spread over 13.5 dB. The two testbenches therefore
simulate the same part.

The trim testbench itself was run on samples 1 and 2 as a cross-check of the
earlier record of commit 4bd476e, which had the extracted core with the LO
chain and the IF network as schematics (``signoff sim signoff/dayring.toml
trim --corner typ --samples 2 --seed 0 -j 3`` on that commit). Its readings
were identical to that record's, digit for digit apart from the comment line
that names the writer, and it picked code 4 on both. It held code 4 from the
start of its band runs and read a band-worst S11 of -19.925 and -19.832 dB,
against -19.926 and -19.832 dB read by the record after four TRIM steps, so
stepping through the codes moved the band reading by at most 0.001 dB. The
cross-check was not repeated on commit ddf3e77, where the nominal part picks
code 3 (document Long transistor records, section S11 over the band).

Results
-------

The limits are those of the sign-off rows s11_trimmed (at most -10 dB) and
lo_leakage (at most -30 dBm). Every sample meets both, so no sample is on the
pending list.

===========  ===========  =========  ===================  =====================  ================
Sample seed  Picked code  Best code  S11 after trim (dB)  S11 at best code (dB)  LO leakage (dBm)
===========  ===========  =========  ===================  =====================  ================
1            3            3          -20.43               -20.43                 -54.25
2            3            3          -20.39               -20.39                 -57.93
3            3            3          -20.47               -20.47                 -44.39
4            3            3          -20.43               -20.43                 -48.30
5            3            3          -20.45               -20.45                 -54.79
6            3            3          -20.34               -20.34                 -49.63
7            4            4          -20.48               -20.48                 -44.58
8            3            3          -20.44               -20.44                 -50.67
9            3            3          -20.48               -20.48                 -49.86
10           3            3          -20.43               -20.43                 -52.79
11           3            3          -20.42               -20.42                 -44.38
12           4            4          -20.48               -20.48                 -51.76
===========  ===========  =========  ===================  =====================  ================

The band-worst S11 of every code follows, with the picked code marked by
``*``. On every sample and at every code the worst tone is the band edge at
3.696 GHz.

===========  ======  ======  ======  =======  =======  ======  ======  ======
Sample seed  code 0  code 1  code 2  code 3   code 4   code 5  code 6  code 7
===========  ======  ======  ======  =======  =======  ======  ======  ======
1            -18.24  -19.24  -19.97  -20.43*  -20.39   -20.05  -19.43  -18.73
2            -18.43  -19.37  -20.03  -20.39*  -20.26   -19.86  -19.22  -18.51
3            -18.20  -19.22  -19.99  -20.47*  -20.45   -20.12  -19.50  -18.80
4            -18.28  -19.27  -19.99  -20.43*  -20.37   -20.01  -19.39  -18.68
5            -18.17  -19.19  -19.96  -20.45*  -20.43   -20.11  -19.49  -18.79
6            -18.58  -19.49  -20.06  -20.34*  -20.13   -19.68  -19.02  -18.30
7            -18.12  -19.16  -19.94  -20.46   -20.48*  -20.18  -19.59  -18.88
8            -18.32  -19.31  -20.01  -20.44*  -20.36   -19.99  -19.37  -18.66
9            -18.19  -19.22  -19.98  -20.48*  -20.47   -20.15  -19.55  -18.85
10           -18.22  -19.23  -19.96  -20.43*  -20.39   -20.06  -19.45  -18.74
11           -18.33  -19.31  -20.01  -20.42*  -20.34   -19.97  -19.34  -18.63
12           -18.14  -19.17  -19.95  -20.47   -20.48*  -20.18  -19.57  -18.88
===========  ======  ======  ======  =======  =======  ======  ======  ======

The leakage testbench counts the LO power in both 50 ohm halves of the RF
source, while a reading sees only the differential part. The leakage term in
the readings is the part of a code's four readings that turns back by the RF
phase, and the image term the part that turns by twice the phase (largest
over the eight codes, and the range over the codes).

===========  ================  =======================  ============================  ==========================
Sample seed  LO leakage (dBm)  Differential part (dBm)  Leakage term in the readings  Image term in the readings
===========  ================  =======================  ============================  ==========================
1            -54.25            -74.80                   6.6e-04                       0.067 to 0.089
2            -57.93            -79.34                   4.1e-04                       0.071 to 0.095
3            -44.39            -85.41                   2.0e-04                       0.066 to 0.088
4            -48.30            -69.41                   1.1e-03                       0.067 to 0.089
5            -54.79            -88.04                   1.6e-04                       0.064 to 0.086
6            -49.63            -82.56                   2.4e-04                       0.074 to 0.098
7            -44.58            -75.59                   5.8e-04                       0.064 to 0.085
8            -50.67            -82.62                   2.5e-04                       0.069 to 0.091
9            -49.86            -74.38                   6.5e-04                       0.066 to 0.088
10           -52.79            -60.05                   3.5e-03                       0.066 to 0.087
11           -44.38            -64.65                   2.1e-03                       0.069 to 0.091
12           -51.76            -89.89                   1.3e-04                       0.064 to 0.086
===========  ================  =======================  ============================  ==========================

Reading
-------

The four-phase pick lands on the band-best code on all 12 samples, code 3 on
ten of them and code 4 on samples 7 and 12, so the record gives no S11 away
(0.00 dB at most and on average, as the table command prints). The worst
sample, sample 6 at -20.34 dB, keeps about 10.3 dB of margin to the limit.
Near its optimum the band-worst S11 is flat, with codes 3 and 4 within
0.21 dB of each other on every sample, so a pick one code off would be
cheap.

The LO leakage runs from -57.9 to -44.4 dBm and is mostly common mode.
Sample 11 has the most. The differential part lies 7 to 41 dB below the
total, at -60.1 to -89.9 dBm, and shows up in the readings as a term of at
most 3.5e-3 in Gamma (sample 10, whose differential part is the largest).
The design review's estimate, 0.22 in Gamma for -40 dBm of leakage seen in
full at a -30 dBm reading, scales to 0.022 at the -10 dBm reading, so the
differential reading keeps the leakage some 16 dB below that estimate. The
image term, 0.064 to 0.098, is close to the 0.08 to 0.10 of the design
review and at least 19 times the leakage term on every sample. The
four-phase mean cancels both, and the pick does not follow the leakage.
Samples 10 and 11, with the largest leakage term and the most leakage, pick
the band-best code.

Note that the leakage would still matter to a two-phase reading. At 0 and 90
degrees it cancels the image term but leaves up to 2.4e-3 of leakage, while
the means of codes 3 and 4 are between 2e-5 and 3.7e-3 apart on these
samples (from each sample's ``readings.txt``). Such a reading could move a
close pick by one code, at a cost of 0.01 to 0.21 dB on these samples.

The record covers typ only, the corner at which the lo_leakage row draws its
mismatch samples. The leakage is read at TRIM = 4, as in the leakage testbench,
and every pick is code 3 or 4.
