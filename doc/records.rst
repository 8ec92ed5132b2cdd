Long transistor records
=======================

Some figures need transistor runs that are too long for a CI run: S11 over the
band at every trim code and corner, conversion loss over the band, a two-tone
IIP3 over a 242.4 ns window, the whole compression curve and the noise
estimate at each corner's trimmed code. ``make records`` runs them outside
``make check``, in the way ``make trim-mismatch`` runs the trim on mismatch
samples. Every run goes through ``signoff sim signoff/dayring.toml``, so the
corner, the kit's models and the cells are set up exactly as in sign-off, and
dayring_core is the netlist that Magic extracted from
``build/layout/dayring_core.gds``. The LO buffers and the IF network are their
schematics with the route estimates of ``spice/dayring.spice``.

The target draws the layout, runs the five records one after another and then
writes the tables::

    make records                  # RECORDS_JOBS=4 cores by default

Each run leaves ``build/records/NAME.run`` with its command, the commit (marked
if the worktree had local changes), the start time, the wall and CPU time
(user and system, taken by ``/usr/bin/time``) and the exit status. A record
that fails is let pass so that the others still run. The last step,
``python3 -m dayring.recordtables tables build/records doc/records``, then reads
every figure back from the files that the runs wrote, writes the CSV tables
below for the datasheet's plots, prints the text tables of this document to
``build/records/tables.rst``, names every record that failed or is missing and
exits 1 if there is one. Each CSV file begins with comment lines that name
the generator and the run.

===========================  ===============================================================================
File                         Columns
===========================  ===============================================================================
doc/records/s11_band.csv     corner, code, picked, frequency_ghz, s11_db
doc/records/band_loss.csv    corner, code, sideband, rf_ghz, if_mhz, conversion_loss_db
doc/records/iip3.csv         corner, code, source, tone_dbm, fundamental_out_dbm, im3_out_dbm, iip3_dbm
doc/records/compression.csv  corner, code, input_dbm, gain_db, output_dbm
doc/records/noise.csv        corner, code, nf_ssb_db, nf_frozen_db
===========================  ===============================================================================

The runs
--------

The records below come from one ``make records`` on 2026-12-24 with the
default of 4 cores. The S11 record ran on commit df3d449, and the other four
on commit 2207676, which only adds tests to it. The whole target took 34 min
of wall time and about 98 min of CPU time, with other work sharing the
machine. No run failed. The model's IIP3 beside the two-tone record was added
later by ``make records-model`` on commit 3775ca0, once the model was built,
and ``make records-tables`` then wrote the tables again from the same run
folders. These records were made before the LO chain was widened for band
group 1 (commit 7b29189) and have not been run again since. The CI run of
commit ffc68cb moved the rows that they extend by at most 0.03 dB in loss and
S11 and 0.02 dB in P1dB.

===============  =======  ====================  =========  ========
Record           Commit   Date (UTC)            Wall time  CPU time
===============  =======  ====================  =========  ========
s11              df3d449  2026-12-24T08:30:39Z  11.7 min   44.0 min
band_loss        2207676  2026-12-24T08:42:19Z  6.8 min    13.4 min
iip3             2207676  2026-12-24T08:49:08Z  12.6 min   38.0 min
compression      2207676  2026-12-24T09:01:45Z  2.5 min    2.5 min
noise_typ        2207676  2026-12-24T09:04:12Z  1.1 s      1.5 s
noise_slow_hot   2207676  2026-12-24T09:04:13Z  1.1 s      1.4 s
noise_slow_cold  2207676  2026-12-24T09:04:15Z  1.0 s      1.4 s
noise_fast_cold  2207676  2026-12-24T09:04:16Z  1.1 s      1.5 s
model            3775ca0  2026-12-24T10:06:37Z  2.8 min    8.4 min
===============  =======  ====================  =========  ========

==============  ==========================================================================================================
Record          Command
==============  ==========================================================================================================
s11             ``signoff sim signoff/dayring.toml trim_record --corner typ,slow_hot,slow_cold,fast_cold -j 4 --out build/records/s11``
band_loss       ``signoff sim signoff/dayring.toml band_loss --corner typ,slow_hot -j 2 --out build/records/band_loss``
iip3            ``signoff sim signoff/dayring.toml two_tone --corner typ,slow_cold,slow_hot --at tone_dbm=-20,-10 -j 4 --out build/records/iip3``
compression     ``signoff sim signoff/dayring.toml compression --corner slow_cold --out build/records/compression``
noise_CORNER    ``signoff sim signoff/dayring.toml noise --corner CORNER --at trim_code=CODE --out build/records/noise/CORNER``
model           ``signoff sim signoff/dayring.toml model --corner typ,slow_cold,slow_hot -j 3 --out build/records/model``
==============  ==========================================================================================================

The noise runs take each corner's code from the S11 record
(``python3 -m dayring.recordtables code build/records/s11 CORNER``), which gave
codes 4, 6, 6 and 2 at typ, slow_hot, slow_cold and fast_cold.

S11 over the band
-----------------

The trim_record testbench (the same one that ``make trim-mismatch`` runs on
mismatch samples) is run at every corner with no mismatch. It takes the trim
readings at 27 C and 1.2 V with the corner's process and passives, picks the
code from them as the tester does, and then reads S11 at the nine band tones
(3.168 to 3.696 GHz on the 66 MHz grid, LO running) at all eight codes at the
corner's own temperature and supply. The tone at 3.432 GHz is the four-phase
mean of a reading run. Before trim means TRIM = 4, and after trim means the
picked code. The picks agree with those of the trim testbench in the last CI
run, and so do the band-worst values of the picked code and of code 4.

=========  ===========  =======================  ========  ======================  ========
Corner     Picked code  Before trim, worst (dB)  at (GHz)  After trim, worst (dB)  at (GHz)
=========  ===========  =======================  ========  ======================  ========
typ        4            -19.82                   3.696     -19.82                  3.696
slow_hot   6            -18.89                   3.696     -21.10                  3.696
slow_cold  6            -19.16                   3.696     -21.06                  3.696
fast_cold  2            -17.64                   3.696     -18.50                  3.696
=========  ===========  =======================  ========  ======================  ========

The band-worst S11 of every code, with the picked code marked by ``*``:

=========  ======  ======  =======  ======  =======  ======  =======  ======
Corner     code 0  code 1  code 2   code 3  code 4   code 5  code 6   code 7
=========  ======  ======  =======  ======  =======  ======  =======  ======
typ        -17.47  -18.42  -19.18   -19.70  -19.82*  -19.64  -19.18   -18.59
slow_hot   -14.29  -15.38  -16.52   -17.70  -18.89   -20.06  -21.10*  -21.90
slow_cold  -14.60  -15.72  -16.84   -18.02  -19.16   -20.22  -21.06*  -21.60
fast_cold  -18.32  -18.59  -18.50*  -18.18  -17.64   -17.01  -16.34   -15.68
=========  ======  ======  =======  ======  =======  ======  =======  ======

S11 at each tone before and after trim. At typ the pick is code 4, so the two
columns are the same:

===============  ==========  ==========  ===============  ===============  ================  ================  ================  ================
Frequency (GHz)  typ code 4  typ code 4  slow_hot code 4  slow_hot code 6  slow_cold code 4  slow_cold code 6  fast_cold code 4  fast_cold code 2
===============  ==========  ==========  ===============  ===============  ================  ================  ================  ================
3.168            -27.37      -27.37      -22.97           -28.90           -24.38            -30.67            -20.64            -24.48
3.234            -26.75      -26.75      -22.10           -27.27           -23.29            -28.70            -20.71            -24.13
3.300            -25.74      -25.74      -21.35           -25.87           -22.35            -26.97            -20.58            -23.46
3.366            -24.56      -24.56      -20.72           -24.68           -21.56            -25.49            -20.27            -22.59
3.432            -23.36      -23.36      -20.16           -23.66           -20.83            -24.21            -19.84            -21.68
3.498            -22.30      -22.30      -19.68           -22.77           -20.25            -23.15            -19.30            -20.75
3.564            -21.34      -21.34      -19.30           -22.06           -19.76            -22.29            -18.74            -19.92
3.630            -20.51      -20.51      -19.05           -21.52           -19.40            -21.60            -18.18            -19.17
3.696            -19.82      -19.82      -18.89           -21.10           -19.16            -21.06            -17.64            -18.50
===============  ==========  ==========  ===============  ===============  ================  ================  ================  ================

The worst tone is the band edge at 3.696 GHz at every corner and code except
the lowest codes at the slow corners (codes 0 and 1 at slow_hot, code 0 at
slow_cold), where it is 3.630 GHz. The
pick is made at 27 C and 1.2 V, while the band is judged at the corner's own
temperature and supply, so the picked code is not always the band-best one.
At both slow corners the band-best code is 7, and the pick (code 6) gives
away 0.81 dB at slow_hot and 0.54 dB at slow_cold. At fast_cold the band-best
code is 1, 0.09 dB better than the pick. Every corner keeps at least 8.5 dB
of margin to the s11_trimmed limit of -10 dB after trim, and 7.6 dB before.

Conversion loss over the band
-----------------------------

The band_loss testbench (``dayring/bandloss.py``) picks the code from its own
readings at 27 C and 1.2 V, as the trim testbench does, and then reads the
conversion loss of each band tone at that code at the corner's own
temperature and supply, at -30 dBm available into the 100 ohm load with
0.5 pF. It runs at typ and at slow_hot, the corner with the worst loss. The
tables step checks that both picks equal those of the S11 record (4 and 6).

The LO and every band tone sit on the 66 MHz grid (the LO is 52 times
66 MHz), so every mixing product of two tones lands on the grid as well, and
for each pair of tones of one sideband some product reaches an IF line that
is read. 3.300 and 3.366 GHz (IF 132 and 66 MHz) meet at 66 MHz in second
order, 3.168 and 3.366 GHz (IF 264 and 66 MHz) in fourth order, and even the
best pair, IF 198 and 264 MHz, in sixth order. We therefore run one tone a
run, eight runs a corner, each with the window and settling of the trim
testbench's loss run (25 ns, read over the last 15.152 ns). The tone at
3.432 GHz mixes to DC, where its output depends on the RF phase against the
LO, so it is left out.

========  ========  ========  ===============  ====================
RF (GHz)  Sideband  IF (MHz)  typ code 4 (dB)  slow_hot code 6 (dB)
========  ========  ========  ===============  ====================
3.168     lower     264       10.21            11.14
3.234     lower     198       9.96             10.82
3.300     lower     132       9.77             10.58
3.366     lower     66        9.65             10.43
3.498     upper     66        9.65             10.43
3.564     upper     132       9.77             10.58
3.630     upper     198       9.96             10.82
3.696     upper     264       10.21            11.14
========  ========  ========  ===============  ====================

At 3.564 GHz the record reads exactly the conversion_loss row of the last CI
run (9.77 dB at typ and 10.58 dB at slow_hot). The two sidebands agree within
0.01 dB at every IF. The loss follows the IF and rises from 66 to 264 MHz by
0.56 dB at typ and 0.71 dB at slow_hot, as the IF network rolls off. The worst
point, 11.14 dB at 3.696 GHz and slow_hot, keeps 1.86 dB to the 13 dB limit.

Two-tone IIP3
-------------

The two_tone testbench (``dayring/twotone.py``) drives two tones at 3.564 and
3.568125 GHz, each at the level that ``--at tone_dbm`` sets (dBm of available
source power), at TRIM = 4, the code at which the model works. The run lets
the LO bias settle for 30 ns and then reads one coherent window of
242.4242 ns, which holds whole periods of both tones, of the LO and of every
product. The IF lines are 132 and 136.125 MHz, and IM3 falls at 127.875 and
140.25 MHz. The conversion gain at 3.564 GHz into 132 MHz from the same run
refers the IM3 to the input, and::

    IIP3 = Pin + (Pin - Pim3_in) / 2 = Pin + (P132 - Pim3) / 2

where P132 and Pim3 are powers delivered to the load. IIP3 is taken from the
higher of the two IM3 lines. The record runs at typ, at slow_cold (lowest
P1dB) and at slow_hot (worst loss), at -20 and -10 dBm per tone.

=========  ====  ==========  =====================  ========================  =======================  =========  ==========  ================
Corner     Code  Tone (dBm)  Fundamental out (dBm)  IM3 at 127.875 MHz (dBm)  IM3 at 140.25 MHz (dBm)  Gain (dB)  IIP3 (dBm)  Model IIP3 (dBm)
=========  ====  ==========  =====================  ========================  =======================  =========  ==========  ================
typ        4     -20.0       -29.78                 -104.43                   -104.52                  -9.78      17.32       17.08
typ        4     -10.0       -19.82                 -73.49                    -73.64                   -9.82      16.84       17.08
slow_cold  4     -20.0       -29.98                 -95.64                    -95.70                   -9.98      12.83       12.81
slow_cold  4     -10.0       -20.10                 -65.52                    -65.57                   -10.10     12.71       12.81
slow_hot   4     -20.0       -30.25                 -97.05                    -97.16                   -10.25     13.40       13.34
slow_hot   4     -10.0       -20.36                 -66.72                    -66.82                   -10.36     13.18       13.34
=========  ====  ==========  =====================  ========================  =======================  =========  ==========  ================

=========  ==============  =========================  =====================  ======================
Corner     Levels (dBm)    Fundamental slope (dB/dB)  IM3 low slope (dB/dB)  IM3 high slope (dB/dB)
=========  ==============  =========================  =====================  ======================
typ        -20.0 to -10.0  0.995                      3.093                  3.088
slow_cold  -20.0 to -10.0  0.988                      3.012                  3.013
slow_hot   -20.0 to -10.0  0.989                      3.033                  3.034
=========  ==============  =========================  =====================  ======================

The IM3 lines rise by 3.01 to 3.09 dB for each dB of input and the
fundamental by 0.99, so both levels sit in the small-signal region.
The lowest IIP3 is 12.71 dBm at slow_cold, at -10 dBm per tone, which is above
the iip3 limit of 0 dBm and the 5 dBm stretch goal. Note that those two rows
take their figure from the model on the same tones, not from this record.

The model column comes from the model testbench at the same corners, at
TRIM = 4 and on the same tones at -20 dBm a tone
(``signoff sim signoff/dayring.toml model --corner typ,slow_cold,slow_hot -j 3
--out build/records/model`` on commit 3775ca0, run by ``make records-model``
on 2026-12-24 in 2.8 min of wall time and 8.4 min of CPU time). The model's
polynomial is cubic alone, so its IIP3 does not depend on the level. It lies
within 0.24 dB of the transistors at both levels at all three corners. The model takes its a3 from a two-tone pair at
3.597 and 3.630 GHz (document Real-number model), so none of these tones was
used to set it.

Compression
-----------

The compression testbench (``tb/compression.sp``) holds TRIM = 0, its worst
code, and steps one tone at 3.564 GHz from -30 to +9 dBm, reading one coherent
7.576 ns window a step. The record runs it at slow_cold, the corner with the
lowest P1dB in the last CI run, and reads the gain of every step back from the
waveform through the same code as the testbench's post-processing.

===========  =========  ========================  ============
Input (dBm)  Gain (dB)  Change from -30 dBm (dB)  Output (dBm)
===========  =========  ========================  ============
-30.00       -9.234     +0.000                    -39.23
-20.00       -9.235     -0.001                    -29.24
-12.00       -9.262     -0.028                    -21.26
-8.00        -9.310     -0.076                    -17.31
-5.00        -9.395     -0.161                    -14.40
-3.00        -9.494     -0.260                    -12.49
-1.00        -9.655     -0.421                    -10.66
1.00         -9.906     -0.672                    -8.91
3.00         -10.262    -1.028                    -7.26
5.00         -10.729    -1.495                    -5.73
7.00         -11.422    -2.188                    -4.42
9.00         -12.510    -3.276                    -3.51
===========  =========  ========================  ============

P1dB = 2.84 dBm, the same as the input_p1db row of the last CI run, 5.84 dB above
the limit of -3 dBm.

Noise estimate
--------------

The noise testbench (``tb/noise.sp``) is an estimate, because ngspice has no
periodic noise analysis. It runs ``.noise`` with the switches frozen in each
LO phase, averages the two noise figures and converts the result to SSB with
the square-wave conversion gain (2/pi)^2. The deck takes the code as the
parameter trim_code (4 unless ``--at trim_code=N`` sets it), drives the three
TRIM bits from it through 1 kohm and prints the code that its sources drive,
which the tables step checks against the S11 record's pick.

=========  ====  ====================  =====================
Corner     Code  SSB NF estimate (dB)  Frozen-switch NF (dB)
=========  ====  ====================  =====================
typ        4     9.24                  5.32
slow_hot   6     9.96                  6.04
slow_cold  6     9.80                  5.88
fast_cold  2     8.65                  4.73
=========  ====  ====================  =====================

At slow_hot the picked code 6 reads 9.96 dB, against 9.56 dB at TRIM = 4 in
the nf_ssb_estimate row of the last CI run, because each set bit adds shunt
conductance and so loss. Every corner stays below the 12 dB stretch goal.

Band hop
--------

A receiver of band group 1 changes its LO from one band to the next within
the MB-OFDM guard interval of 9.47 ns. ``make hop`` shows what the macro does
when that happens. The hop testbench (``tb/hop.sp``) steps the LO of the two
50 ohm sources from band #1 (3.432 GHz) to band #3 (4.488 GHz) and back
without a phase jump, and the RF tone at -30 dBm stays 132 MHz above the LO
in each band, so the IF stays at 132 MHz. Both hops land at the LO phase that
the parameter hop_phase sets, and the target runs the eight phases 0 to 315
degrees in steps of 45 at typ and slow_hot, because a synthesizer can switch
anywhere in the LO period::

    make hop                      # two runs at a time

The target leaves ``build/records/hop.run`` and writes
``doc/records/hop.csv`` (corner, hop_phase_deg, from_band, to_band,
lop_settle_ns, lon_settle_ns, overlap, overlap_max_pct, overlap_if_pct,
if_dbm, loss_db) through ``python3 -m dayring.recordtables tables
build/records doc/records --hop``, which also prints the table and the
slowest re-settling. It is a record and no row, so ``signoff run`` leaves the
testbench out.

The post script (``python3 -m dayring.post hop``) finds each hop in the LO
source's zero crossings and checks that it went from band #1 to band #3 and
back, and the tables step checks that each hop landed at the phase that its
run asked for. For each hop the post script prints:

* the re-settling of each ring gate (lop_settle_ns, lon_settle_ns): the time
  from the hop to the end of the last LO period whose duty at half the supply
  is outside 50 +- 3 %. The period in which the hop falls is judged too, and
  it mixes the two LO periods, so it can read off on its own. When no period
  is off, the figure is the end of that first period.
* whether both gates are above 0.35 V together after the hop, and the largest
  share of any one LO period of the new band in which they are
  (overlap_max_pct), beside the share over the IF period below
  (overlap_if_pct).
* the IF power at 132 MHz into the 100 ohm load and the conversion loss, over
  the one IF period (7.576 ns) that starts when the later gate has settled.

The gates must have settled before the first hop, and the duty must stay
within 50 +- 3 % to the end of each dwell. A run where either fails, or where
the IF period does not fit in the dwell, fails the post and prints no figure
for what it could not measure. The dwell in band #3 is 80 LO periods, because
at slow_hot the duty took up to 6.5 ns to come back after the hop into band #3
in a trial of the target (run file: commit 5f8abfb with local changes,
2026-12-24T23:15:03Z, 6.7 min of wall time on two cores).

The record in ``doc/records/hop.csv`` ran on commit 7dd2e6e
(2026-12-24T23:39:57Z, 7.8 min of wall time and 15.2 min of CPU time on two
cores), with the chain widened for band group 1. Every one of the 32 hops
settled inside the guard interval. The slowest gate came back within
50 +- 3 % 2.46 ns after the hop into band #3 at slow_hot and 0 degrees (the
trial with the landed chain took 6.5 ns there). At typ every gate settled
within 0.36 ns.

.. list-table:: Hop record, commit 7dd2e6e, ranges over the eight LO phases
   :header-rows: 1

   * - Corner
     - Hop
     - Re-settling, slower gate
     - Largest overlap after the hop
     - Overlap over the IF period
     - Loss over the IF period
   * - typ
     - #1 to #3
     - 0.25 to 0.33 ns
     - 8.6 to 9.1 %
     - 7.9 %
     - 9.79 to 9.82 dB
   * - typ
     - #3 to #1
     - 0.25 to 0.36 ns
     - 8.3 to 8.6 %
     - 5.7 %
     - 9.67 to 9.71 dB
   * - slow_hot
     - #1 to #3
     - 1.52 to 2.46 ns
     - 17.1 to 33.5 %
     - 10.2 to 10.6 %
     - 10.28 to 10.29 dB
   * - slow_hot
     - #3 to #1
     - 0.33 to 0.44 ns
     - 11.0 to 11.2 %
     - 7.7 %
     - 10.35 to 10.42 dB

Both gates are above 0.35 V together after every hop, as they are in the
steady state (document Drawn LO driver chain, section Gate overlap). The
largest overlap right after the hop into band #3 at slow_hot, up to a third
of a period, belongs to the first periods after the hop, while the duty
settles. Over the IF period that follows, the overlap (10.2 to 10.6 %) and
the loss (10.28 to 10.29 dB) are close to those of the band testbench in the
steady state of band #3 (9.8 %, 10.28 dB).

Conversion loss over band group 1
---------------------------------

A receiver of band group 1 keeps one trim code in all three bands, so the
datasheet shows the loss at that code over the whole group, from 3.168 to
4.752 GHz. The band_group_loss testbench (``dayring/bandgrouploss.py``) takes
the readings at the three LOs and picks the band-group code as the
band_group testbenches do (document Band-group trim). It then reads the
conversion loss of every band tone at that code at the corner's own
temperature and supply, each band with its own LO, at -30 dBm available into
the 100 ohm load with 0.5 pF. A band's tones are those of the band loss
record moved by the LO difference, eight on the 66 MHz grid from LO - 264 MHz
to LO + 264 MHz with the LO itself left out. The band edges 3.696 and
4.224 GHz are therefore read twice, once in each band. The LOs of bands #2
and #3 are multiples of 66 MHz as well, so two tones in one run would again
put products on each other's IF line, and we run one tone a run, 24 runs a
corner after the three reading runs::

    make records-band-group-loss  # typ and slow_hot, two runs at a time
    make plot-records             # doc/band_group_loss.png among the others

The target leaves ``build/records/band_group_loss.run`` and writes
``doc/records/band_group_loss.csv`` (corner, code, band, lo_ghz, sideband,
rf_ghz, if_mhz, conversion_loss_db) through ``python3 -m dayring.recordtables
tables build/records doc/records --band-group``. That step checks that the
code of each run is the pick of the readings file in its own run folder. The
testbench has no row, so ``signoff run`` leaves it out.

The record was made by ``signoff sim signoff/dayring.toml band_group_loss
--corner typ,slow_hot -j 2 --out build/records/band_group_loss`` on commit
f9cb5c8, started at 2026-12-24T23:42:49Z, in 16.2 min of wall time and
32.0 min of CPU time with other work sharing the machine. Each corner took
about 16 minutes on one core, about 4.3 of them in the three reading runs.
``doc/band_group_loss.png`` is drawn from this record by
``doc/plots/band_group_loss.py``.

========  ====  ====  =========  ========  ==========  ========
Corner    Code  Band  Best (dB)  at (GHz)  Worst (dB)  at (GHz)
========  ====  ====  =========  ========  ==========  ========
typ       4     #1    9.66       3.366     10.24       3.696
typ       4     #2    9.67       3.894     10.25       4.224
typ       4     #3    9.69       4.422     10.27       4.752
slow_hot  6     #1    10.45      3.366     11.18       3.696
slow_hot  6     #2    10.46      3.894     11.19       4.224
slow_hot  6     #3    10.46      4.422     11.19       4.752
========  ====  ====  =========  ========  ==========  ========

====  ========  ========  ========  ===============  ====================
Band  RF (GHz)  Sideband  IF (MHz)  typ code 4 (dB)  slow_hot code 6 (dB)
====  ========  ========  ========  ===============  ====================
#1    3.168     lower     264       10.23            11.18
#1    3.234     lower     198       9.98             10.85
#1    3.300     lower     132       9.78             10.61
#1    3.366     lower     66        9.66             10.45
#1    3.498     upper     66        9.66             10.45
#1    3.564     upper     132       9.79             10.61
#1    3.630     upper     198       9.98             10.86
#1    3.696     upper     264       10.24            11.18
#2    3.696     lower     264       10.25            11.18
#2    3.762     lower     198       9.99             10.86
#2    3.828     lower     132       9.79             10.61
#2    3.894     lower     66        9.67             10.46
#2    4.026     upper     66        9.68             10.46
#2    4.092     upper     132       9.80             10.62
#2    4.158     upper     198       9.99             10.86
#2    4.224     upper     264       10.25            11.19
#3    4.224     lower     264       10.26            11.19
#3    4.290     lower     198       10.00            10.86
#3    4.356     lower     132       9.81             10.62
#3    4.422     lower     66        9.69             10.46
#3    4.554     upper     66        9.69             10.46
#3    4.620     upper     132       9.81             10.62
#3    4.686     upper     198       10.01            10.87
#3    4.752     upper     264       10.27            11.19
====  ========  ========  ========  ===============  ====================

The band-group pick is code 4 at typ and code 6 at slow_hot, the codes that
the S11 record picks for band #1 alone. In every band the loss follows the IF
as it does in band #1, lowest at 66 MHz and highest at 264 MHz, and the two
sidebands agree within 0.01 dB. At the same IF the loss rises by at most
0.03 dB from band #1 to band #3. The worst point, 11.19 dB at 4.752 GHz and
slow_hot, keeps 1.81 dB to the 13 dB limit. At 3.564 GHz band #1 reads
9.79 dB at typ and 10.61 dB at slow_hot, 0.01 and 0.03 dB more than the band
loss record above, which ran on the earlier commit 2207676.
