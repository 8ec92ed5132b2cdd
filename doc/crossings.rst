Crossings
=========

The four sign-off corners pair slow transistors with worst-case passives and
low supply, and fast transistors with best-case passives and high supply.
The specification's ranges also allow the pairs in between, so the shortest
testbench of each block was run once, outside CI, at these crossings:

.. list-table:: Crossing corners
   :header-rows: 1

   * - Crossing
     - Process
     - VDD
     - Temperature
     - Passives (res, cap, hbt)
   * - slow_cold
     - ss
     - 1.08 V
     - -40 C
     - wcs
   * - slow_cold_high
     - ss
     - 1.32 V
     - -40 C
     - wcs
   * - fast_hot_low
     - ff
     - 1.08 V
     - 85 C
     - bcs
   * - ss_bcs
     - ss
     - 1.2 V, and 1.08 V
     - 27 C, and 85 C
     - bcs
   * - ff_wcs
     - ff
     - 1.2 V, and 1.32 V
     - 27 C, and -40 C
     - wcs

slow_cold is a sign-off corner already and was run again with the rest. The
passives-against-transistors crossings were run at 1.2 V and 27 C, and again
at the supply and temperature that are worst for their transistors, because
no single pair is plainly the worse one there. Slow switches lose most at
85 C and 1.08 V, and fast switches give the lowest ring impedance, which is
the hard case for S11, at -40 C and 1.32 V.

The testbenches were these:

.. list-table::
   :header-rows: 1

   * - Block
     - Testbench
   * - dayring_lobias
     - loop
   * - dayring_lochain
     - startup
   * - dayring_core, dayring_ifnet
     - mixer, and trim at ss_bcs and ff_wcs

Running a corner outside the sign-off
-------------------------------------

A named corner can be moved in supply and temperature with ``--at``, one
name for each ``--at``::

    signoff sim tb/crossings.toml trim --corner ss_bcs --at temp=85 --at vdd=1.08

``--at temp=85,vdd=1.08`` is refused ("at.temp takes numbers"), because a
comma makes a sweep of one name. The passives cannot be moved this way:
``--at res=bcs`` is refused because no deck uses ``{res}``. Other corners
therefore come from ``tb/crossings.toml``, which includes
``signoff/dayring.toml`` and adds ``[[corner]]`` entries. ``signoff
validate`` accepts it and ``signoff sim`` runs it. It lives outside
``signoff/`` so that ``make signoff``, which runs every configuration there,
does not pick it up.

Each figure below is from one command of the form::

    signoff sim CONFIG BENCH --corner CORNER [--at temp=T --at vdd=V] --out build/crossings/NAME

with ``signoff/dayring.toml`` for slow_cold and ``tb/crossings.toml`` for the
other crossings. ``make layout`` had been run first, so every figure uses the
extracted core (``build/layout/dayring_core.gds`` with its wiring
capacitance), and the LO buffers and the IF network are schematics with the
route estimates of ``spice/dayring.spice``. The LO chain is the one with the
NOR-gated first stage. With three runs at a time, loop took about 3 s, mixer
about 35 s, startup about 82 s and trim 4 to 5.5 minutes a run.

Results
-------

.. list-table:: Crossings, extracted core
   :header-rows: 1
   :widths: 20 10 45 25

   * - Crossing
     - Testbench
     - Figures
     - Against the limit
   * - slow_cold
     - loop
     - phase_margin_deg 77.8, unity_gain_mhz 139
     - at least 60 deg, 70 deg target: met
   * - slow_cold
     - startup
     - settle_ns 7.92, lop_duty_pct and lon_duty_pct 49.99, rise_ps 30.8, fall_ps 28.9, enable_glitch_mv 4.7, overlap_ps 0.00, off_current_ua 0.036
     - settle at most 1000 ns, duty 50 +- 3 %, edges at most 35 ps: met
   * - slow_cold
     - mixer
     - conversion_loss_db 9.97 (TRIM = 4), sum_rejection_db 21.3, if_rolloff_db 0.56
     - loss at most 13 dB, sum product at least 15 dB down, roll-off at 264 MHz at most 1 dB: met
   * - slow_cold_high
     - loop
     - phase_margin_deg 78.1, unity_gain_mhz 253
     - at least 60 deg, 70 deg target: met
   * - slow_cold_high
     - startup
     - settle_ns 7.09, lop_duty_pct and lon_duty_pct 50.13, rise_ps 21.1, fall_ps 19.1, enable_glitch_mv 13.2, overlap_ps 0.34, off_current_ua 0.054
     - settle at most 1000 ns, duty 50 +- 3 %, edges at most 35 ps: met
   * - slow_cold_high
     - mixer
     - conversion_loss_db 9.55 (TRIM = 4), sum_rejection_db 20.7, if_rolloff_db 0.51
     - loss at most 13 dB, sum product at least 15 dB down, roll-off at 264 MHz at most 1 dB: met
   * - fast_hot_low
     - loop
     - phase_margin_deg 81.4, unity_gain_mhz 306
     - at least 60 deg, 70 deg target: met
   * - fast_hot_low
     - startup
     - settle_ns 5.49, lop_duty_pct and lon_duty_pct 49.86, rise_ps 24.1, fall_ps 22.9, enable_glitch_mv 14.1, overlap_ps 0.00, off_current_ua 1.254
     - settle at most 1000 ns, duty 50 +- 3 %, edges at most 35 ps: met
   * - fast_hot_low
     - mixer
     - conversion_loss_db 10.13 (TRIM = 4), sum_rejection_db 19.4, if_rolloff_db 0.38
     - loss at most 13 dB, sum product at least 15 dB down, roll-off at 264 MHz at most 1 dB: met
   * - ss_bcs
     - loop
     - phase_margin_deg 75.1, unity_gain_mhz 265
     - at least 60 deg, 70 deg target: met
   * - ss_bcs
     - startup
     - settle_ns 5.24, lop_duty_pct and lon_duty_pct 50.15, rise_ps 26.8, fall_ps 24.0, enable_glitch_mv 11.1, overlap_ps 0.45, off_current_ua 0.090
     - settle at most 1000 ns, duty 50 +- 3 %, edges at most 35 ps: met
   * - ss_bcs
     - mixer
     - conversion_loss_db 9.82 (TRIM = 4), sum_rejection_db 19.4, if_rolloff_db 0.37
     - loss at most 13 dB, sum product at least 15 dB down, roll-off at 264 MHz at most 1 dB: met
   * - ss_bcs
     - trim
     - code 3, s11_worst_db -19.88, conversion_loss_db 9.61, s11_untrimmed_db -19.83, re_zring_ohm 148.9
     - S11 at most -10 dB, loss at most 13 dB: met
   * - ss_bcs at 85 C, 1.08 V
     - loop
     - phase_margin_deg 77.1, unity_gain_mhz 220
     - at least 60 deg, 70 deg target: met
   * - ss_bcs at 85 C, 1.08 V
     - startup
     - settle_ns 6.02, lop_duty_pct and lon_duty_pct 50.08, rise_ps 33.8, fall_ps 30.9, enable_glitch_mv 5.4, overlap_ps 0.56, off_current_ua 0.248
     - settle at most 1000 ns, duty 50 +- 3 %, edges at most 35 ps: met
   * - ss_bcs at 85 C, 1.08 V
     - mixer
     - conversion_loss_db 10.24 (TRIM = 4), sum_rejection_db 19.8, if_rolloff_db 0.40
     - loss at most 13 dB, sum product at least 15 dB down, roll-off at 264 MHz at most 1 dB: met
   * - ss_bcs at 85 C, 1.08 V
     - trim
     - code 3, s11_worst_db -19.66, conversion_loss_db 10.04, s11_untrimmed_db -20.68, re_zring_ohm 148.9
     - S11 at most -10 dB, loss at most 13 dB: met
   * - ff_wcs
     - loop
     - phase_margin_deg 82.4, unity_gain_mhz 253
     - at least 60 deg, 70 deg target: met
   * - ff_wcs
     - startup
     - settle_ns 7.65, lop_duty_pct and lon_duty_pct 49.75, rise_ps 19.7, fall_ps 18.4, enable_glitch_mv 16.8, overlap_ps 0.00, off_current_ua 0.408
     - settle at most 1000 ns, duty 50 +- 3 %, edges at most 35 ps: met
   * - ff_wcs
     - mixer
     - conversion_loss_db 9.80 (TRIM = 4), sum_rejection_db 20.8, if_rolloff_db 0.52
     - loss at most 13 dB, sum product at least 15 dB down, roll-off at 264 MHz at most 1 dB: met
   * - ff_wcs
     - trim
     - code 4, s11_worst_db -19.83, conversion_loss_db 9.80, s11_untrimmed_db -19.83, re_zring_ohm 145.3
     - S11 at most -10 dB, loss at most 13 dB: met
   * - ff_wcs at -40 C, 1.32 V
     - loop
     - phase_margin_deg 82.4, unity_gain_mhz 274
     - at least 60 deg, 70 deg target: met
   * - ff_wcs at -40 C, 1.32 V
     - startup
     - settle_ns 7.62, lop_duty_pct and lon_duty_pct 49.59, rise_ps 16.1, fall_ps 15.2, enable_glitch_mv 19.2, overlap_ps 0.00, off_current_ua 0.217
     - settle at most 1000 ns, duty 50 +- 3 %, edges at most 35 ps: met
   * - ff_wcs at -40 C, 1.32 V
     - mixer
     - conversion_loss_db 9.57 (TRIM = 4), sum_rejection_db 20.6, if_rolloff_db 0.50
     - loss at most 13 dB, sum product at least 15 dB down, roll-off at 264 MHz at most 1 dB: met
   * - ff_wcs at -40 C, 1.32 V
     - trim
     - code 4, s11_worst_db -19.00, conversion_loss_db 9.57, s11_untrimmed_db -19.00, re_zring_ohm 145.3
     - S11 at most -10 dB, loss at most 13 dB: met

The mixer testbench holds TRIM = 4, and its conversion loss is given for
comparison with the sign-off corners. The conversion_loss row of the
specification is judged by the trim testbench at the picked code. The edge
budget of 35 ps belongs to slow_hot, and it is met at every crossing, the
closest being ss_bcs at 85 C and 1.08 V with 33.8 ps, the same as slow_hot.
The lowest phase margin is 75.1 degrees, at ss_bcs. At ss_bcs and 85 C the
code picked at 27 C and 1.2 V gives -19.66 dB against -20.68 dB at TRIM = 4,
so the held code is not the best one for that temperature, which is the case
that the trim testbench is built to judge. The off current is highest at
fast_hot_low (1.25 uA), from leakage, and no row limits it.

No block stopped working and no figure missed its limit or budget at any
crossing, so no case was added to the rows of ``signoff/dayring.toml`` and
none stands in ``signoff/pending``.
