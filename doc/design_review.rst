Design review
=============

The plan was reviewed before design work, with only the requirements and
the plan to hand. Each finding was worked as a concrete case by hand
or with a small switched-network calculation, and the plan was fixed before
any netlist was written. The table keeps each finding in our own words, with
the fix and the testbench, row or test case that covers it. Where the cover
comes with a part that is not built yet, the entry says so, and the part
stands in ``signoff/pending``.

A second round read the plan for the trim procedure, the drawn core and the
model after the first landing, with the landed netlists and figures to hand,
and gave R2.1 and R3.1 to R3.5. A third round read the plan beyond the
specification (the drawn macro, the Q-path twin and band group 1) with the
landed netlists, testbenches and configurations, and gave R4.1 to R4.5. A
fourth round read the plan for band group 1 and the quadrature from one LO
with the landed figures, and gave R5.1 to R5.6. R5.6 came with band group 1,
and R5.1 to R5.5 with the I/Q down-converter. F1 came from comparing the
netlists that the configurations simulate with Magic's own.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A shunt capacitor right at the ring shorts the sum and harmonic
       terms, so Zring falls to about 2 r_on + 28 ohm (near 60 ohm at
       fast_cold). A shunt resistor can only lower that, and S11 at
       3.696 GHz fails at every code.
     - high
     - The IF network starts with about 30 ohm of series rppd in each line
       ahead of the 3 pF cmim, which keeps Zring between about 120 and
       190 ohm.
     - trim testbench at every corner (row s11_trimmed), which also prints
       ``re_zring_ohm`` and the picked code, off both end stops at typ.
   * - DR2
     - The conversion-loss budget did not add up once the array, the
       slow_hot switch resistance and the series IF resistance were counted.
     - high
     - Budget restated at about 10.5 dB at typ and at most 12 dB at
       slow_hot after extraction, with r_on at most 40 ohm at slow_hot.
     - row conversion_loss at every corner, on the extracted core, and the
       core's own row core_conversion_loss in ``signoff/dayring_core.toml``.
   * - DR3
     - A reading at 3.432 GHz from two RF phases keeps the LO leakage wave,
       whose phase then decides the trim code.
     - medium
     - The reading is the mean of b/a over RF phases of 0, 90, 180 and 270
       degrees at -10 dBm, which cancels both the image term and the
       leakage.
     - pytest ``test_four_phase_cancels_leakage_and_image`` and
       ``test_four_phase_time_domain`` in ``tests/test_measure.py``. The trim testbench
       uses the four-phase reading for its pick and for the LO point of
       S11. The trim on 12 mismatch samples at typ (``make trim-mismatch``,
       ``doc/trim_mismatch.rst``, run on commit ddf3e77) picks the band-best
       code on all 12 samples, with LO leakage up to -44.4 dBm.
   * - DR4
     - Opening the bias loop between FB and IN with a large inductor
       removes the Rf pole, so the bench reads about 90 degrees for a loop
       of 59 degrees.
     - medium
     - Rf runs from port FB to the gate node, the parent joins FB to OUT,
       and the loop testbench injects in series between OUT and FB, on the
       low-impedance side.
     - loop testbench (row lo_buffer_stability), which also prints
       ``unity_gain_mhz``.
   * - DR5
     - The model counted the array twice and read Zring from a stiff
       source, which shorts the image.
     - medium
     - Zring, a1 and a3 come from the ring with the IF network and load,
       driven from 100 ohm through the array at the same code, and Zin is
       R(TRIM) in parallel with Zring.
     - row model_agreement at typ (0.0046 dB, ``signoff sim
       signoff/dayring.toml model --corner typ``).
   * - DR6
     - One RC section cannot give both 0.5 dB loss at 264 MHz and 20 dB of
       sum rejection over the cmim spread.
     - medium
     - Budget restated as at most 0.5 dB at 132 MHz, 1 dB at 264 MHz and
       the sum product at least 15 dB down.
     - mixer testbench prints ``sum_rejection_db`` and ``if_rolloff_db``
       at every corner it runs.
   * - DR7
     - A start-up figure keyed to full swing passes a bias node that is far
       from settled, and one chain parity keeps both phases high for most
       of a period while the bias settles, which shorts RFP to RFN.
     - medium
     - ``settle_ns`` is the last time either ring gate's duty is outside
       50 +- 3 %, with no value if it never settles, and the chain parity
       gives short pulses while the bias is low.
     - startup testbench (row lo_buffer_startup), and the pytest cases
       ``test_startup_settles_after_short_pulses`` and
       ``test_startup_that_never_settles_prints_no_value``.
   * - DR8
     - Conversion loss judged at TRIM = 4 reads better at slow_hot than at
       the code that the trim picks there.
     - medium
     - Row conversion_loss takes its figure from the trim testbench at the
       picked code, and compression runs at TRIM = 0.
     - row conversion_loss (``trim.conversion_loss_db``), read at the
       picked code.
   * - DR9
     - The CPU plan did not count the planted faults, the analog
       configuration or the longest single run.
     - medium
     - Budget restated at about 1.7 million accepted time points, with
       faults aimed at rows that run at typ only.
     - CI wall time, recorded in the README beside the results.
   * - DR10
     - Tones 66 MHz apart are not coherent in a 7.576 ns window and leak
       into each other by 2/pi.
     - low
     - S11 runs are read over 15.152 ns, and the line reader refuses a
       window that is not a whole number of periods.
     - pytest ``test_off_grid_tone_refused`` and
       ``test_two_tones_no_leakage`` in ``tests/test_measure.py``, and the
       trim testbench.
   * - R2.1
     - A shipped part keeps the code that the tester picked at about 27 C
       and 1.2 V, but the trim testbench picks a new code at each corner's
       own temperature and supply, so no row judges the code that the part
       really holds at slow_hot.
     - medium
     - The trim testbench picks the code with the corner's process and
       passives at 27 C and 1.2 V, and holds that code for S11 and
       conversion loss at the corner's own temperature and supply.
     - trim testbench at every corner (rows s11_trimmed and
       conversion_loss). Each run checks in its ngspice log that the
       reading ran at 27 C and 1.2 V and the judging runs at the corner's
       own values (``test_conditions_found_in_the_log`` and
       ``test_conditions_that_did_not_take`` in ``tests/test_trimbench.py``).
   * - R3.1
     - An extracted cell is one flat subcircuit, so a testbench that calls
       the array or the ring alone stops on an unknown subcircuit once the
       core has its layout key, and an R(TRIM) from the array alone would
       stay schematic while the mixer it is compared with is extracted.
     - high
     - Every testbench takes its figures from dayring_core as a whole.
       R(TRIM) is the port admittance with both gate nets low (EN low), and
       Zring is 1/(Y with the LO running minus Y with the gates low).
     - trim testbench in ``signoff run`` on the extracted core, and
       ``test_deck_instantiates_the_whole_mixer_only`` in
       ``tests/test_trimbench.py``. The trim testbench was run once on the
       extracted core while drawing (``signoff sim signoff/dayring.toml trim
       --corner typ``, with the former header-gated LO chain): code 4, S11 worst -19.73 dB, conversion loss
       9.78 dB, Re Zring 144.2 ohm. The model testbench follows the same
       rule (``test_port_deck_instantiates_the_whole_mixer_only`` in
       ``tests/test_model.py``).
   * - R3.2
     - A tester's analyser shares its reference with the LO, so one reading
       at 3.432 GHz sits at a fixed phase and its image term (about 0.08 to
       0.10 in Gamma) decides the code.
     - medium
     - The readings file holds four complex readings a code with the RF
       phase stepped by 90 degrees. The selection forms the mean itself and
       refuses a file with fewer than four phases for any code.
     - ``test_four_phase_mean_not_single_phase`` (single-phase minimum at
       code 7, four-phase mean at code 3) and the refused one-phase file in
       ``test_bad_file_is_refused``, both in ``tests/test_trim.py``.
   * - R3.3
     - The gain at -30 dBm cannot see a3, and an a3 fitted to the
       compression sweep makes IIP3 equal P1dB + 9.6 dB by construction,
       so a tenfold error in a3 would pass the model_agreement row.
     - medium
     - A short two-tone transistor run at 3.630 and 3.696 GHz at two levels
       gives the transistor IIP3, and the model bench compares the model's
       IIP3 on the same tones with it.
     - rows model_iip3_check (at most 1.5 dB) and model_im3_slope (2.7 to
       3.3) of the project's own configuration at every corner, 0.17 dB and
       3.11 at typ. a3 comes from two-tone IM3, because the compression's a3
       is about 1.6 times larger in this ring (failure note on the model's
       a3). The planted fault ``tests/faults/lochain_long_last_stage.patch``
       once moved a3 and failed model_iip3_check at slow_hot. Since the
       chain is drawn, every configuration simulates the drawn chain, and
       that fault now fails LVS in ``signoff/dayring_lochain.toml``.
       ``tests/faults/ifnet_series_narrow.patch`` is the fault that moves
       the model, with the whole mixer's loss (row function_typ).
   * - R3.4
     - One trim reading of 75 LO periods a code and phase made the trim
       testbench about 272 k points a corner and the longest serial job 5
       to 6 minutes.
     - low
     - One reading run a corner settles the LO bias once and then steps
       TRIM through the eight codes, four phases a code, in segments of 8
       LO periods (84.8 ns in all).
     - ``test_reading_plan_of_eight_codes`` and
       ``test_reading_run_puts_each_segment_at_its_code_and_phase`` in
       ``tests/test_trimbench.py``, and the CI wall time and time points in
       the README.
   * - R3.5
     - The gate-net wire estimates stood for the quad's own wiring as well
       as the route to the core edge, so keeping them with the extracted
       core counts the quad twice, and dropping them leaves the route with
       no estimate.
     - low
     - Each estimate in ``spice/dayring.spice`` was split into a route
       outside the core and wiring inside it. The inside parts went when
       the core got its layout key, and the loop testbench loads the chain
       with the core and the same route estimate.
     - startup testbench (edges and duty) and loop testbench on the
       extracted core in ``signoff run``.
   * - R4.1
     - The IF network's leaf row set no source impedance. Driven stiffly at
       the ring, the network gives only 14.6 dB of sum rejection at
       fast_cold, while in the mixer, with the ring's resistance in series,
       it gives about 19 dB.
     - high
     - The leaf testbench drives RINGP and RINGN through a stated 100 ohm
       differential source that stands for the ring.
     - row ifnet_sum_rejection of ``signoff/dayring_ifnet.toml`` (at least
       15 dB, 18.94 dB at fast_cold on the extracted network), compared once
       with the mixer's sum_rejection_db (19.02 dB at fast_cold) in the
       document IF network layout.
   * - R4.2
     - A pair testbench that feeds each RF port from its own source isolates
       the I and Q rings by construction, while one shared LNA node would
       load it with two 100 ohm ports and tie each RF terminal to an I and a
       Q ring node at once.
     - medium
     - The Q-path twin expects its own 100 ohm drive, and a recorded run
       with both ports on one source shows the cost.
     - rows iq_irr and iq_irr_mismatch of ``signoff/dayring.toml`` on
       separate drives, the pair's ports in the datasheet, and the
       shared-node record (``make iq-shared``, S11 of -8.93 dB at the node
       and 13.97 dB of loss in each path at typ) in the document I/Q pair.
   * - R4.3
     - The macro's LVS reference did not fit the tool: the decoupling cmim
       was in no schematic, estimates moved to a testbench's top level land
       on new floating nodes, and route values read from the flat extraction
       count the leaves' own wiring twice.
     - medium
     - The decoupling cmim are devices of ``spice/dayring.spice``, the
       estimates stay inside their subcircuits, ``layout/lvsref.py`` writes
       the LVS references without them, dayring_lobuf is listed with the
       children, and the route values come from the top cell's own wiring
       (``make route-caps``).
     - LVS of ``signoff/dayring_macro.toml``, ``tests/test_lvsref.py`` and
       ``tests/test_routecaps.py``, and the route figures with their source
       in the document Drawn macro.
   * - R4.4
     - A hop at a common zero crossing leaves the bias and the gate drive
       unchanged, so a hop row at 9.47 ns could fail only on a gross slip.
     - medium
     - The hop is a recorded demonstration at several LO phases, not a row.
     - ``make hop`` (``tb/hop.sp``, eight LO phases at typ and slow_hot),
       its record ``doc/records/hop.csv`` and the hop section of the
       datasheet. On netlists with merged fingers the record showed the gate
       drive moving (2.46 ns to settle after the hop into band #3 at
       slow_hot). With every finger's capacitance that hop fails, and band #3
       at slow_hot is on the pending list.
   * - R4.5
     - The band-group trim folded into the trim testbench would triple its
       span past its time limit, and the pair's 30 samples and the bands
       would push CI near 25 minutes.
     - medium
     - One command testbench a band, 8 pair samples in CI and 30 as a make
       target, and the CI time recorded at each landing.
     - the CI wall time and CPU time in the README, row iq_irr_mismatch
       (8 samples) and ``make iq-mismatch`` (30 samples, 17.4 CPU minutes).
       One band-group testbench a corner, band_group, which takes the
       readings once and judges all three bands (document Band-group trim).
   * - R5.1
     - Behind a three-stage filter the LO pin sees 0.13 to 0.15 V peak, and
       the landed input stage, with a gain of about 1.0 at slow_cold at
       4.488 GHz, leaves the chain stalled with the ring gate at 0 V at both
       slow corners.
     - high
     - One LO amplifier a phase (dayring_loamp) between the filter and each
       macro's LO pin, its power counted and EN powering it down. A
       self-biased inverter as planned gave a gain of only 0.73 at slow_cold,
       because both devices sit below threshold at half of 1.08 V and -40 C
       whatever their size, so each of its two stages is an nMOS with a pMOS
       load whose gate rests at VSS, both gates taking the LO through their
       own cmim (failure note on the inverter amplifier at slow_cold). It
       costs about 2.1 mA a phase at typ against the plan's 1 mW.
     - row loamp_swing of ``signoff/dayring_loamp.toml`` (at least 0.44 V at
       the macro's LO pin at 4.488 GHz at every corner, on the extracted
       amplifier), and the duty and loss rows of the down-converter in bands
       #1 and #3 at every corner (iqrx_duty_band1, iqrx_duty_band3,
       iqrx_loss_band1, iqrx_loss_band3).
   * - R5.2
     - Image rejection alone is a ratio of the I and Q outputs, so two LO
       buffers that fail alike, or two near-zero IF tones, can still read
       above 30 dB.
     - high
     - The down-converter's testbench prints each path's conversion loss and
       the duty of every ring-gate net from the same transient, with rows in
       the bands that the image-rejection rows run.
     - rows iqrx_loss_band1, iqrx_loss_band3 (at most 13 dB) and
       iqrx_duty_band1, iqrx_duty_band3 (50 +- 3 %) of
       ``signoff/dayring.toml``, and ``tests/test_iqrx.py``, which reads a
       stopped gate as a failed run.
   * - R5.3
     - The buffers' skew has about the sigma of the I/Q phase error (1.31 ps
       at typ), which at band #3 is 2.1 degrees one sigma, while the plan ran
       its mismatch samples only at band #1.
     - medium
     - The mismatch samples run at band #3, 8 in CI and 30 as a make target.
     - row iqrx_irr_mismatch (8 fixed-seed samples at typ, 4.488 GHz) and
       ``make iqrx-mismatch`` (30 samples, document I/Q down-converter). The
       row is missed (29.27 dB) and stands in ``signoff/pending``: the
       testbench splits each phase's delay into the amplifier's (0.47 ps
       rms) and the LO buffer's (1.15 ps rms), and the failure note on the
       down-converter's image rejection over mismatch records three
       attempts and the cause.
   * - R5.4
     - A flat extraction keeps Magic's fingers, so image-rejection rows at
       12 corner-band runs and 8 samples on it, with a fault aimed at them,
       would push CI far past 25 minutes.
     - medium
     - The down-converter's rows run on the models configuration with the
       leaves' folded-finger netlists, the fault aims at a typ-only row, the
       flat configuration keeps one row on its own folded-finger netlist,
       and the filter's row is an .ac bench.
     - the CI wall and CPU time in the README, with the minutes of each row's
       runs (``make run-minutes``, ``dayring/runtimes.py``).
   * - R5.5
     - The route rule bounded only the difference of the four LO routes'
       capacitances, which count coupling as capacitance to ground, so a
       parallel bus of the four would pass.
     - low
     - The four routes are drawn to one length (255 um), no two share a
       track, the two north runs have a VSS line between them and each south
       run one beside it, and the coupling is read from the flat extraction.
     - ``make iqrx-route-caps``: 17.57 to 17.76 fF a route from the top cell's
       own wiring and at most 0.82 fF between any two routes in the flat
       extraction (commit b67f68f), in the document I/Q down-converter.
   * - R5.6
     - Bands #2 and #3 were to be judged by loss and S11 alone. At 4.488 GHz
       the landed chain gave a ring-gate duty of 57.1 % at slow_cold on the
       drawn leaves, with both gates above 0.35 V together for 22 % of the
       period, which a loss row with margin still passes.
     - high
     - Duty rows in bands #2 and #3, and the chain's front stages widened and
       redrawn so that N1 and N2 reach the rails at slow_cold in band #3.
     - rows band2_duty and band3_duty of ``signoff/dayring.toml`` (band
       testbench, every corner, drawn leaves, missed at the slow corners and
       on the pending list), the startup row for band #1,
       row lochain_duty of ``signoff/dayring_lochain.toml`` and the failure
       note Ring-gate duty of the drawn chain at 4.488 GHz.
   * - F1
     - Fingers merged with ng lost a quarter of their gate capacitance, so
       band #3 at the slow corners passed in CI but failed as extracted.
     - high
     - Fingers fold into m at the finger's width.
     - ``tests/test_fingers.py``, the macro's rows on Magic's netlist.
