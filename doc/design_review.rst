Design review
=============

The plan was reviewed before design work, with only the requirements and
the plan to hand. Each finding was worked as a concrete case by hand
or with a small switched-network calculation, and the plan was fixed before
any netlist was written. The table keeps each finding in our own words, with
the fix and the testbench, row or test case that covers it. Where the cover
comes with a part that is not built yet, the entry says so, and the part
stands in ``signoff/pending``.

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
       ``re_zring_ohm`` and the code. The code off both end stops needs the
       trim procedure, which is pending.
   * - DR2
     - The conversion-loss budget did not add up once the array, the
       slow_hot switch resistance and the series IF resistance were counted.
     - high
     - Budget restated at about 10.5 dB at typ and at most 12 dB at
       slow_hot after extraction, with r_on at most 40 ohm at slow_hot.
     - row conversion_loss at every corner on the schematic now. The
       extracted core comes later and is pending.
   * - DR3
     - A reading at 3.432 GHz from two RF phases keeps the LO leakage wave,
       whose phase then decides the trim code.
     - medium
     - The reading is the mean of b/a over RF phases of 0, 90, 180 and 270
       degrees at -10 dBm, which cancels both the image term and the
       leakage.
     - pytest ``test_four_phase_cancels_leakage_and_image`` and
       ``test_four_phase_time_domain`` in ``tests/test_measure.py``. The trim testbench
       uses the four-phase reading for the LO point of S11. The trim on 12
       mismatch samples at typ (Trim on mismatch samples) picks the
       band-best code on 11 samples and the next code on one, 0.03 dB
       worse, with LO leakage up to -40.3 dBm.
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
     - row model_agreement at typ. The model is not built yet and is
       pending.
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
     - row conversion_loss (``trim.conversion_loss_db``). Until the trim
       procedure exists the trim testbench holds TRIM = 4, and that is
       listed as pending.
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
     - The trim testbench will pick the code with the corner's process and
       passives at 27 C and 1.2 V, and hold that code for S11 and
       conversion loss at the corner's own temperature and supply.
     - not built yet. The trim procedure is pending, with this rule in its
       pending row. The case holds for the plan: the trim testbench at TRIM = 4
       read Re Zring of 151 ohm at ss with wcs passives at 27 C and 1.2 V
       (``signoff sim signoff/dayring.toml trim --corner slow_hot --at temp=27
       --at vdd=1.2``), against 175 ohm at slow_hot in the sign-off run.
