Long transistor records
=======================

Some figures need transistor runs that are too long for a CI run: S11 over the
band at every trim code and corner, conversion loss over the band, a two-tone
IIP3 over a 242.4 ns window, the whole compression curve and the noise
estimate at each corner's trimmed code. ``make records`` runs them outside
``make check``, in the way ``make trim-mismatch`` runs the trim on mismatch
samples. Every run goes through ``signoff sim signoff/dayring.toml``, so the
corner, the kit's models and the cells are set up exactly as in sign-off.
Every leaf of the macro (dayring_core, dayring_lobias, dayring_lochain and
dayring_ifnet) is the netlist that Magic extracted from its layout, with its
wiring capacitance, and the routes between the leaves are the estimates of
``spice/dayring.spice`` and ``spice/dayring_lobuf.spice``.

The target draws the layout, runs the five records and the model record one
after another and then writes the tables::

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

The I/Q pair and the I/Q down-converter keep records of their own
(``make iq-records`` and ``make iqrx-records``), which the documents I/Q
pair and I/Q down-converter describe.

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

The records below come from one ``make records RECORDS_JOBS=3`` on commit
ddf3e77, started on 2026-12-25 at 02:05 UTC, with every leaf drawn and
extracted and the LO chain widened for band group 1. The whole target took
about 38 min of wall time, the layout and extraction included, and its runs
86 min of CPU time. A model run at fast_cold shared the machine for part of
the S11 record. No run failed. These records replace those of 2026-12-24 (commits
df3d449, 2207676 and 3775ca0), which were made on the extracted core alone,
with the LO buffers and the IF network as schematics and before the chain was
widened.

===============  =======  ====================  =========  ========
Record           Commit   Date (UTC)            Wall time  CPU time
===============  =======  ====================  =========  ========
s11              ddf3e77  2026-12-25T02:05:24Z  16.9 min   34.7 min
band_loss        ddf3e77  2026-12-25T02:22:19Z  5.6 min    11.1 min
iip3             ddf3e77  2026-12-25T02:27:55Z  10.1 min   30.0 min
model            ddf3e77  2026-12-25T02:38:01Z  2.6 min    7.5 min
compression      ddf3e77  2026-12-25T02:40:39Z  2.3 min    2.3 min
noise_typ        ddf3e77  2026-12-25T02:42:56Z  3.2 s      3.4 s
noise_slow_hot   ddf3e77  2026-12-25T02:42:59Z  2.8 s      3.2 s
noise_slow_cold  ddf3e77  2026-12-25T02:43:02Z  2.7 s      3.2 s
noise_fast_cold  ddf3e77  2026-12-25T02:43:05Z  2.5 s      2.9 s
===============  =======  ====================  =========  ========

==============  ==========================================================================================================
Record          Command
==============  ==========================================================================================================
s11             ``signoff sim signoff/dayring.toml trim_record --corner typ,slow_hot,slow_cold,fast_cold -j 3 --out build/records/s11``
band_loss       ``signoff sim signoff/dayring.toml band_loss --corner typ,slow_hot -j 2 --out build/records/band_loss``
iip3            ``signoff sim signoff/dayring.toml two_tone --corner typ,slow_cold,slow_hot --at tone_dbm=-20,-10 -j 3 --out build/records/iip3``
compression     ``signoff sim signoff/dayring.toml compression --corner slow_cold --out build/records/compression``
noise_CORNER    ``signoff sim signoff/dayring.toml noise --corner CORNER --at trim_code=CODE --out build/records/noise/CORNER``
model           ``signoff sim signoff/dayring.toml model --corner typ,slow_cold,slow_hot -j 3 --out build/records/model``
==============  ==========================================================================================================

The noise runs take each corner's code from the S11 record
(``python3 -m dayring.recordtables code build/records/s11 CORNER``), which gave
codes 3, 5, 5 and 2 at typ, slow_hot, slow_cold and fast_cold.

S11 over the band
-----------------

The trim_record testbench (the same one that ``make trim-mismatch`` runs on
mismatch samples) is run at every corner with no mismatch. It takes the trim
readings at 27 C and 1.2 V with the corner's process and passives, picks the
code from them as the tester does, and then reads S11 at the nine band tones
(3.168 to 3.696 GHz on the 66 MHz grid, LO running) at all eight codes at the
corner's own temperature and supply. The tone at 3.432 GHz is the four-phase
mean of a reading run. Before trim means TRIM = 4, and after trim means the
picked code. The picks agree with those of the trim testbench in the CI run
of commit ffc68cb, and so do the band-worst values of the picked code and of
code 4, within 0.01 dB.

=========  ===========  =======================  ========  ======================  ========
Corner     Picked code  Before trim, worst (dB)  at (GHz)  After trim, worst (dB)  at (GHz)
=========  ===========  =======================  ========  ======================  ========
typ        3            -20.31                   3.696     -20.41                  3.696
slow_hot   5            -20.04                   3.696     -21.21                  3.696
slow_cold  5            -20.40                   3.696     -21.35                  3.696
fast_cold  2            -17.91                   3.696     -19.04                  3.696
=========  ===========  =======================  ========  ======================  ========

The band-worst S11 of every code, with the picked code marked by ``*``:

=========  ======  ======  =======  =======  ======  =======  ======  ======
Corner     code 0  code 1  code 2   code 3   code 4  code 5   code 6  code 7
=========  ======  ======  =======  =======  ======  =======  ======  ======
typ        -18.34  -19.32  -20.01   -20.41*  -20.31  -19.93   -19.29  -18.58
slow_hot   -15.15  -16.33  -17.54   -18.82   -20.04  -21.21*  -22.11  -22.66
slow_cold  -15.67  -16.87  -18.06   -19.30   -20.40  -21.35*  -21.90  -22.04
fast_cold  -19.05  -19.26  -19.04*  -18.60   -17.91  -17.20   -16.45  -15.75
=========  ======  ======  =======  =======  ======  =======  ======  ======

S11 at each tone before and after trim:

===============  ==========  ==========  ===============  ===============  ================  ================  ================  ================
Frequency (GHz)  typ code 4  typ code 3  slow_hot code 4  slow_hot code 5  slow_cold code 4  slow_cold code 5  fast_cold code 4  fast_cold code 2
===============  ==========  ==========  ===============  ===============  ================  ================  ================  ================
3.168            -27.36      -30.36      -25.10           -28.56           -27.52            -31.57            -20.65            -24.95
3.234            -27.16      -29.09      -24.01           -26.96           -25.96            -29.26            -20.80            -24.80
3.300            -26.40      -27.45      -23.07           -25.62           -24.67            -27.37            -20.76            -24.24
3.366            -25.30      -25.83      -22.29           -24.50           -23.60            -25.82            -20.51            -23.39
3.432            -24.07      -24.32      -21.61           -23.54           -22.66            -24.52            -20.11            -22.45
3.498            -22.97      -23.09      -21.02           -22.71           -21.86            -23.42            -19.60            -21.47
3.564            -21.94      -22.02      -20.57           -22.07           -21.23            -22.55            -19.04            -20.57
3.630            -21.06      -21.13      -20.25           -21.58           -20.75            -21.88            -18.47            -19.76
3.696            -20.31      -20.41      -20.04           -21.21           -20.40            -21.35            -17.91            -19.04
===============  ==========  ==========  ===============  ===============  ================  ================  ================  ================

The worst tone is the band edge at 3.696 GHz at every corner and code except
the lowest codes at the slow corners (codes 0 and 1 at slow_hot, code 0 at
slow_cold), where it is 3.630 GHz. The
pick is made at 27 C and 1.2 V, while the band is judged at the corner's own
temperature and supply, so the picked code is not always the band-best one.
At typ the pick (code 3) is the band-best code. At both slow corners the
band-best code is 7, and the pick (code 5) gives away 1.45 dB at slow_hot and
0.69 dB at slow_cold. At fast_cold the band-best code is 1, 0.22 dB better
than the pick. Every corner keeps at least 9.0 dB of margin to the
s11_trimmed limit of -10 dB after trim, and 7.9 dB before.

Conversion loss over the band
-----------------------------

The band_loss testbench (``dayring/bandloss.py``) picks the code from its own
readings at 27 C and 1.2 V, as the trim testbench does, and then reads the
conversion loss of each band tone at that code at the corner's own
temperature and supply, at -30 dBm available into the 100 ohm load with
0.5 pF. It runs at typ and at slow_hot, the corner with the worst loss. The
tables step checks that both picks equal those of the S11 record (3 and 5).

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
RF (GHz)  Sideband  IF (MHz)  typ code 3 (dB)  slow_hot code 5 (dB)
========  ========  ========  ===============  ====================
3.168     lower     264       10.04            11.01
3.234     lower     198       9.78             10.68
3.300     lower     132       9.59             10.43
3.366     lower     66        9.47             10.28
3.498     upper     66        9.47             10.28
3.564     upper     132       9.59             10.44
3.630     upper     198       9.79             10.69
3.696     upper     264       10.05            11.01
========  ========  ========  ===============  ====================

At 3.564 GHz the record reads exactly the loss at the trimmed code that the
trim testbench gave in the CI run of commit ffc68cb (9.59 dB at typ and
10.44 dB at slow_hot). The two sidebands agree within 0.01 dB at every IF.
The loss follows the IF and rises from 66 to 264 MHz by 0.58 dB at typ and
0.73 dB at slow_hot, as the IF network rolls off. The worst point, 11.01 dB
at 3.696 GHz and slow_hot, keeps 1.99 dB to the 13 dB limit.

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
typ        4     -20.0       -29.79                 -105.28                   -105.29                  -9.79      17.75       17.36
typ        4     -10.0       -19.83                 -74.32                    -74.32                   -9.83      17.24       17.36
slow_cold  4     -20.0       -30.01                 -96.61                    -96.56                   -10.01     13.27       13.15
slow_cold  4     -10.0       -20.13                 -66.12                    -66.11                   -10.13     12.99       13.15
slow_hot   4     -20.0       -30.27                 -98.07                    -98.16                   -10.27     13.90       13.73
slow_hot   4     -10.0       -20.37                 -67.46                    -67.53                   -10.37     13.55       13.73
=========  ====  ==========  =====================  ========================  =======================  =========  ==========  ================

=========  ==============  =========================  =====================  ======================
Corner     Levels (dBm)    Fundamental slope (dB/dB)  IM3 low slope (dB/dB)  IM3 high slope (dB/dB)
=========  ==============  =========================  =====================  ======================
typ        -20.0 to -10.0  0.996                      3.096                  3.097
slow_cold  -20.0 to -10.0  0.989                      3.049                  3.045
slow_hot   -20.0 to -10.0  0.990                      3.061                  3.063
=========  ==============  =========================  =====================  ======================

The IM3 lines rise by 3.05 to 3.10 dB for each dB of input and the
fundamental by 0.99 to 1.00, so both levels sit in the small-signal region.
The lowest IIP3 is 12.99 dBm at slow_cold, at -10 dBm per tone, which is above
the iip3 limit of 0 dBm and the 5 dBm stretch goal. Note that those two rows
take their figure from the model on the same tones, not from this record.

The model column comes from the model testbench at the same corners, at
TRIM = 4 and on the same tones at -20 dBm a tone
(``signoff sim signoff/dayring.toml model --corner typ,slow_cold,slow_hot -j 3
--out build/records/model``, the model record of the same ``make records`` on
commit ddf3e77, 2026-12-25T02:38:01Z). The model's polynomial is cubic alone,
so its IIP3 does not depend on the level. It lies within 0.39 dB of the
transistors at both levels at all three corners, and within 0.18 dB at
-10 dBm a tone. The largest difference is at typ and -20 dBm, where the IM3
lines lie 75 dB below the fundamental. The model takes its a3 from a two-tone pair at
3.597 and 3.630 GHz (document Real-number model), so none of these tones was
used to set it.

Compression
-----------

The compression testbench (``tb/compression.sp``) holds TRIM = 0, its worst
code, and steps one tone at 3.564 GHz from -30 to +9 dBm, reading one coherent
7.576 ns window a step. The record runs it at slow_cold, the corner with the
lowest P1dB in the CI run of commit ffc68cb, and reads the gain of every step back from the
waveform through the same code as the testbench's post-processing.

===========  =========  ========================  ============
Input (dBm)  Gain (dB)  Change from -30 dBm (dB)  Output (dBm)
===========  =========  ========================  ============
-30.00       -9.259     +0.000                    -39.26
-20.00       -9.258     +0.002                    -29.26
-12.00       -9.284     -0.024                    -21.28
-8.00        -9.328     -0.069                    -17.33
-5.00        -9.408     -0.148                    -14.41
-3.00        -9.503     -0.244                    -12.50
-1.00        -9.659     -0.400                    -10.66
1.00         -9.906     -0.647                    -8.91
3.00         -10.260    -1.000                    -7.26
5.00         -10.721    -1.462                    -5.72
7.00         -11.411    -2.151                    -4.41
9.00         -12.502    -3.242                    -3.50
===========  =========  ========================  ============

P1dB = 3.00 dBm, the same as the input_p1db row of the CI run of commit
ffc68cb, 6.00 dB above the limit of -3 dBm. The datasheet's plot finds
2.99 dBm, because it works from the gains of ``compression.csv``, which are
rounded to 0.001 dB.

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
typ        3     9.02                  5.10
slow_hot   5     9.77                  5.84
slow_cold  5     9.60                  5.68
fast_cold  2     8.64                  4.72
=========  ====  ====================  =====================

At slow_hot the picked code 5 reads 9.77 dB, against 9.57 dB at TRIM = 4 in
the nf_ssb_estimate row of the CI run of commit ffc68cb, because each set bit
adds shunt conductance and so loss. Every corner stays below the 12 dB
stretch goal.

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
cores), with the chain widened for band group 1, on netlists whose fingers
were merged with ng. Those lack about a quarter of each device's gate
capacitance, and with every finger's capacitance the hop from band #1 to
band #3 at slow_hot fails: the ring gates collapse after the hop, as they
stay low in band #3 at slow_hot in the band testbench (duty 0 % in the CI
run of commit 947be87). The slow_hot row of that hop below is the record's
and does not hold for the drawn macro. At typ every gate settled within
0.36 ns.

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

At typ both gates are above 0.35 V together after every hop, as they are in
the steady state (document Drawn LO driver chain, section Gate overlap).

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
``doc/plots/band_group_loss.py``. The record ran on netlists whose fingers
were merged with ng, which lack about a quarter of each device's gate
capacitance. With every finger's capacitance band #3 fails at slow_hot,
where the ring gates stay low (CI run of commit 947be87), so the band #3
figures at slow_hot below do not hold for the drawn macro.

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

The band-group pick is code 4 at typ and code 6 at slow_hot, one step above
the codes that the S11 record picks for band #1 alone (3 and 5). In every band the loss follows the IF
as it does in band #1, lowest at 66 MHz and highest at 264 MHz, and the two
sidebands agree within 0.01 dB. At the same IF the loss rises by at most
0.03 dB from band #1 to band #3 on this record. At 3.564 GHz band #1 reads
9.79 dB at typ and 10.61 dB at slow_hot, 0.20 and 0.17 dB more than the band
loss record above at the band #1 codes.
