# Dayring

Dayring is the I-path down-conversion mixer of a zero-IF MB-OFDM band #1 receiver, a hard macro in IHP SG13G2 with 1.2 V devices only. It is a double-balanced passive ring of four sg13_lv NMOS switches. The RF port is matched to 100 ohm differential by a trimmed rppd shunt instead of an LC network, and the ring carries no DC current. Its DC level is ground, set through the centre tap of that shunt. The only supply current is that of the two LO buffers, which square the 0 dBm LO into rail-to-rail gate drive.

```
             +------------------ dayring_core (drawn) -----------+
 RFP o-------+--[ dayring_match ]--+                             |
             |  fixed rppd, centre |      +--[ dayring_ring ]--+ |    +--[ dayring_ifnet (drawn) ]--+
             |  tap to VSS, three  +------+ M1..M4, body VSS   +-+----+ 30 ohm series rppd,         +--o IFP, IFN
 RFN o-------+  binary segments    |      +---------+----------+ |    | 3 pF cmim across            |   (100 ohm || 0.5 pF)
             |  (TRIM2..0)         |                | gates      |    +-----------------------------+
             +---------------------+----------------|------------+
 LOP o--[ dayring_lobias (drawn) ]--[ dayring_lochain (drawn) ]--+ LOP_G (M1, M3)
 LON o--[ dayring_lobias (drawn) ]--[ dayring_lochain (drawn) ]--+ LON_G (M2, M4)
 EN  o---- powers both LO buffers; low holds LOP_G = LON_G = 0
 VDD o---- decoupling cmim to VSS (drawn in the macro's top cell)
```

Every block is drawn. Each leaf has its own Magic script, and the macro `dayring` places the leaves as instances and adds the top-level routes, pins, supply straps and decoupling (see [Drawn macro](#drawn-macro)).

Two macros on LOs in quadrature make the I and Q paths of the receiver. The I/Q pair `dayring_iq` places the drawn macro twice, Q mirrored under I, and each path keeps its own 100 ohm RF drive, trim code and EN (see [I/Q pair](#iq-pair)).

The IF network starts with a series resistor in each line, so the sum product and the LO harmonics at the ring see about 30 ohm instead of a capacitor's short. That keeps the ring's input impedance between about 120 and 190 ohm over the corners, and the shunt array then brings the port to 100 ohm. Each trim bit adds shunt conductance, and its switch sits at the differential midpoint of its segment, where it sees no RF.

Dayring contains no logic. TRIM and EN are static pins, the EN gating is drawn in transistors inside the LO buffers, and the trim procedure runs on the tester, so the project has no RTL testbench, no reset test, no OpenROAD flow and no logic fault.

The document Dayring datasheet describes the macro for a receiver designer.

## Results

Figures from `.ci/run` on a clean clone of commit 947be87 on 2026-12-25, with an empty HOME, which runs `signoff run` on each configuration in `signoff/`: the whole mixer, the I/Q pair's and the I/Q down-converter's rows (`dayring.toml`), each drawn leaf alone (`dayring_core.toml`, `dayring_lobias.toml`, `dayring_lochain.toml`, `dayring_ifnet.toml`, `dayring_ppf.toml`, `dayring_loamp.toml`), the macro extracted as one cell (`dayring_macro.toml`), the drawn I/Q pair extracted as one cell (`dayring_iq.toml`) and the drawn I/Q down-converter extracted as one cell (`dayring_iqrx.toml`). The corners are typ (tt, 1.2 V, 27 C), slow_hot (ss, 1.08 V, 85 C, passives wcs), slow_cold (ss, 1.08 V, -40 C, passives wcs) and fast_cold (ff, 1.32 V, -40 C, passives bcs). LO leakage is the worst of 30 fixed-seed mismatch samples at typ. Eight configurations end SIGNOFF PASS, and the whole mixer's and the macro's end SIGNOFF OPEN, with their missed rows on the pending list. Every row of the specification is met at every corner.

In every whole-mixer row the four leaves of the macro, and in the down-converter's rows also the filter and the LO amplifier, are the netlists that Magic extracted from their layouts, with their wiring capacitance, and with each transistor's fingers folded into one line with m at the finger's own width (`make extracted`), and the top level is `spice/dayring.spice` with the route estimates taken from the drawn macro. The fold keeps every finger's gate and junction capacitance, which `tests/test_fingers.py` checks against Magic's fingers with the kit's model. The macro's rows simulate the whole macro extracted flat from `build/layout/dayring.gds`, its top-level routes included, one device a finger as Magic writes it. Each leaf row simulates that leaf extracted alone.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Netlist | Status |
|---|---|---|---|---|---|---|---|---|
| Conversion loss of the whole macro extracted as one cell, TRIM = 7 (macro_conversion_loss) | at most 13 | 10.769 | dB | slow_hot | 10.158 | 10.769 | whole macro, flat extraction | met |
| Conversion loss of the whole macro extracted as one cell in band #3, LO 4.488 GHz, TRIM = 4, at slow_cold (macro_band3_loss_slow_cold, the project's own row) | at most 13 | 122.38 | dB | slow_cold | 122.38 | 122.38 | whole macro, flat extraction, one device a finger | missed, pending |
| Duty at VDD/2 of the ring gate further from 50 % on the whole macro extracted as one cell, LO 4.488 GHz, at slow_cold (macro_band3_duty_slow_cold, the project's own row) | 47 to 53 | 0 | % | slow_cold | 0 | 0 | whole macro, flat extraction, one device a finger | missed, pending |
| Supply power of the whole macro extracted as one cell with the LO running, typical, 1.2 V (macro_power_typ, the project's own row) | at most 12 | 8.38 | mW | typ | 8.38 | 8.38 | whole macro, flat extraction, one device a finger | met |
| Whole mixer down-converts at typical (conversion loss, TRIM = 4) | at most 13 | 9.7896 | dB | typ | 9.7896 | 9.7896 | four extracted leaves | met |
| Conversion loss at the trimmed code, RF 3.564 GHz at -30 dBm, LO 0 dBm, IF into 100 ohm with 0.5 pF | at most 13 | 10.604 | dB | slow_hot | 9.1497 | 10.604 | four extracted leaves | met |
| S11 from 3.168 to 3.696 GHz after trim, from the transient with the LO running | at most -10 | -18.44 | dB | fast_cold | -21.231 | -18.44 | four extracted leaves | met |
| Input 1 dB compression point at the slow corners (TRIM = 0) | at least -3 | 3.214 | dBm | slow_cold | 3.214 | 3.3027 | four extracted leaves | met |
| LO power at the RF port, worst of a fixed-seed mismatch run at typical | at most -30 | -40.32 | dBm | typ sample 24 | -62.215 | -40.32 | four extracted leaves | met |
| Supply power with the LO running, typical, 1.2 V | at most 12 | 8.3825 | mW | typ | 8.3825 | 8.3825 | four extracted leaves | met |
| IIP3 with tones at 3.564 and 3.568125 GHz (model) | at least 0 | 12.906 | dBm | slow_cold | 12.906 | 20.36 | model, parameters from the four extracted leaves | met |
| Model conversion gain against the transistors, absolute difference | at most 0.5 | 0.0046085 | dB | typ | 0.0046085 | 0.0046085 | model against the four extracted leaves | met |
| Phase margin of the self-bias feedback loop of the LO input stage | at least 60 | 70.207 | deg | fast_cold | 70.207 | 78.26 | extracted input stage, chain and core | met |
| Time from EN rising until the duty of both ring gates stays within 50 +- 3 % | at most 1000 | 8.9604 | ns | slow_cold | 5.2994 | 8.9604 | four extracted leaves | met |
| IIP3 stretch goal (model) | at least 5 | 12.906 | dBm | slow_cold | 12.906 | 20.36 | model, parameters from the four extracted leaves | met (stretch) |
| SSB noise figure, an estimate from .noise with the switches frozen in each LO phase | at most 12 | 9.5653 | dB | slow_hot | 9.1219 | 9.5653 | four extracted leaves | met (stretch) |
| Model IIP3 against the short two-tone transistor run at 3.630 and 3.696 GHz (the project's own row) | at most 1.5 | 0.33692 | dB | fast_cold | 0.065855 | 0.33692 | model against the four extracted leaves | met |
| IM3 slope between the two levels of that run (the project's own row) | 2.7 to 3.3 | 3.1513 |  | fast_cold | 3.0311 | 3.1513 | four extracted leaves | met |
| Conversion loss of the extracted core alone, gates driven with the LO chain's edges and output resistance (the project's own row) | at most 13 | 10.285 | dB | slow_hot | 9.6559 | 10.285 | extracted core alone | met |
| Phase margin of the extracted input stage alone, loop opened at OUT and FB, chain and core gate net as load (the project's own row) | at least 60 | 70.847 | deg | fast_cold | 70.847 | 77.978 | extracted input stage alone | met |
| Duty of the extracted chain's OUT at VDD/2, driven by the input stage's schematic from the 0 dBm LO (the project's own row) | 47 to 53 | 51.167 | % | slow_hot | 49.894 | 51.167 | extracted chain, input stage schematic | met |
| Sum product below the IF product at the IF pins of the extracted network, driven from 100 ohm (the project's own row) | at least 15 | 18.941 | dB | fast_cold | 18.941 | 20.498 | extracted IF network alone | met |
| Image rejection of the I/Q pair at nominal, RF 3.564 GHz, both paths at TRIM = 3 (iq_irr, the project's own row) | at least 30 | 72.32 | dB | slow_hot | 72.32 | 106.32 | two macros, four extracted leaves each | met |
| Image rejection of the I/Q pair, worst of 8 fixed-seed mismatch samples at typ (iq_irr_mismatch, the project's own row) | at least 30 | 33.331 | dB | typ sample 2 | 33.331 | 62.463 | two macros, four extracted leaves each | met |
| Image rejection of the drawn I/Q pair extracted as one cell, at nominal (iq_irr_extracted, the project's own row) | at least 30 | 71.347 | dB | slow_hot | 71.347 | 92.78 | whole pair, flat extraction | met |
| S11 from 3.168 to 3.696 GHz (band #1) at the band-group code (band_group1_s11, the project's own row) | at most -10 | -18.44 | dB | fast_cold | -21.927 | -18.44 | four extracted leaves | met |
| S11 from 3.696 to 4.224 GHz (band #2) at the band-group code (band_group2_s11, the project's own row) | at most -10 | -16.06 | dB | slow_cold | -21.025 | -16.06 | four extracted leaves | met |
| S11 from 4.224 to 4.752 GHz (band #3) at the band-group code (band_group3_s11, the project's own row) | at most -10 | -7.8652 | dB | slow_hot | -18.661 | -7.8652 | four extracted leaves | missed, pending |
| Conversion loss in band #2, LO 3.960 GHz, RF 4.092 GHz, at the band-group code (band_group2_loss, the project's own row) | at most 13 | 11.455 | dB | slow_cold | 9.1738 | 11.455 | four extracted leaves | met |
| Conversion loss in band #3, LO 4.488 GHz, RF 4.620 GHz, at the band-group code (band_group3_loss, the project's own row) | at most 13 | 110.23 | dB | slow_cold | 9.1991 | 110.23 | four extracted leaves | missed, pending |
| Duty at VDD/2 of the ring gate further from 50 %, LO 3.960 GHz (band2_duty, the project's own row) | 47 to 53 | 35.775 | % | slow_cold | 35.775 | 50.277 | four extracted leaves | missed, pending |
| Duty at VDD/2 of the ring gate further from 50 %, LO 4.488 GHz (band3_duty, the project's own row) | 47 to 53 | 0 | % | slow_hot | 0 | 50.274 | four extracted leaves | missed, pending |
| Image rejection of the I/Q down-converter, band #1, from one differential LO at 0 dBm, RF into both ports from one generator, code 4 (iqrx_irr_band1, the project's own row) | at least 30 | 54.014 | dB | typ | 54.014 | 60.523 | six extracted leaves | met |
| Image rejection of the I/Q down-converter, band #3 (iqrx_irr_band3, the project's own row) | at least 30 | -0.46938 | dB | slow_hot | -0.46938 | 58.83 | six extracted leaves | missed, pending |
| Conversion loss of the worse path of the down-converter, band #1 (iqrx_loss_band1, the project's own row) | at most 13 | 10.245 | dB | slow_hot | 9.523 | 10.245 | six extracted leaves | met |
| Conversion loss of the worse path of the down-converter, band #3 (iqrx_loss_band3, the project's own row) | at most 13 | 109.08 | dB | slow_hot | 9.5738 | 109.08 | six extracted leaves | missed, pending |
| Duty at VDD/2 of the down-converter's ring-gate net furthest from 50 %, band #1 (iqrx_duty_band1, the project's own row) | 47 to 53 | 48.653 | % | fast_cold | 48.653 | 50.766 | six extracted leaves | met |
| Duty at VDD/2 of the down-converter's ring-gate net furthest from 50 %, band #3 (iqrx_duty_band3, the project's own row) | 47 to 53 | 0 | % | slow_hot | 0 | 59.226 | six extracted leaves | missed, pending |
| Image rejection of the down-converter in band #3, worst of 8 fixed-seed mismatch samples at typ (iqrx_irr_mismatch, the project's own row) | at least 30 | 29.028 | dB | typ sample 1 | 29.028 | 55.873 | six extracted leaves | missed, pending |
| Image rejection of the down-converter, band #2, typ (iqrx_irr_band2_typ, the project's own row) | at least 30 | 85.995 | dB | typ | 85.995 | 85.995 | six extracted leaves | met |
| Supply power of the down-converter with the LO running, band #3, typ, 1.2 V (iqrx_power, the project's own row) | at most 28 | 31.946 | mW | typ | 31.946 | 31.946 | six extracted leaves | missed, pending |
| Largest excursion of any ring-gate net with EN low, LO and RF running (iqrx_disabled_gates, the project's own row) | at most 50 | 0.00065162 | mV | slow_hot | 0.00033045 | 0.00065162 | six extracted leaves | met |
| Largest excursion of any IF pin with EN low, LO and RF running (iqrx_disabled_if, the project's own row) | at most 1 | 0.011236 | mV | slow_hot | 0.0106 | 0.011236 | six extracted leaves | met |
| Quadrature error of the extracted filter alone, worst of the three LOs, loaded by four amplifiers (ppf_quadrature_error, the project's own row) | at most 1 | 0.25673 | deg | fast_cold | 0.20787 | 0.25673 | extracted filter, four extracted amplifiers | met |
| Swing at a macro's LO pin from the extracted LO amplifier at 4.488 GHz, behind the filter's schematic (loamp_swing, the project's own row) | at least 0.44 | 0.45231 | V | slow_hot | 0.45231 | 0.61497 | extracted amplifier, filter and LO inputs schematic | met |
| Image rejection of the drawn down-converter extracted as one cell, band #1 (iqrx_irr_extracted, the project's own row) | at least 30 | 50.374 | dB | typ | 50.374 | 77.78 | whole down-converter, flat extraction | met |

The macro row is locked in `signoff/dayring_macro.limits.toml` and is the specification's main row on the whole drawn macro. The rows marked as the project's own are not in the specification's locked limits. The model rows come from the model testbench, which takes the model's parameters from transistor runs of the extracted leaves at the same corner and runs the real-number model in Icarus (see [Real-number model](#real-number-model)). The noise figure is an estimate from `.noise` with the switches frozen in each LO phase, scaled by the square-wave conversion gain (2/pi)^2, because ngspice has no periodic noise analysis.

| Configuration | DRC errors | LVS | Wiring (fF) | Area (um2) |
|---|---|---|---|---|
| dayring_core | 0 | 29 devices, 10 ports | 91.1 | 691.5 |
| dayring_lobias | 0 | 8 devices, 6 ports | 35.9 | 720 |
| dayring_lochain | 0 | 15 devices, 5 ports | 151.8 | 1342 |
| dayring_ifnet | 0 | 8 devices, 5 ports | 118.2 | 3548 |
| dayring_macro (dayring, flat) | 0 | 87 devices, 12 ports | 698.0 | 19222 |
| dayring_iq (pair, flat) | 0 | 174 devices, 22 ports | 1435.3 | 41123 |
| dayring_ppf | 0 | 24 devices, 7 ports | 324.0 | 19422 |
| dayring_loamp | 0 | 13 devices, 5 ports | 60.2 | 1380 |
| dayring_iqrx (down-converter, flat) | 0 | 250 devices, 19 ports | 2179.7 | 111306 |

The LEF abstracts of the macro (12 pins, 157.56 by 122 um), of the pair (22 pins, 157.56 by 261 um) and of the down-converter (19 pins, 330.58 by 336.7 um) passed signoff's lef check. The macro row at each corner was 10.34 dB at typ, 10.77 dB at slow_hot, 10.49 dB at slow_cold and 10.16 dB at fast_cold.

Without mismatch the two paths of the pair are the same circuit, so the nominal image rejection (72 to 106 dB on the rows of the whole-mixer configuration, 71 to 93 dB on the extracted pair, phase errors under 0.01 degree) shows that the testbench and the drawn routes are balanced; the pair's spread comes from mismatch.

`signoff/pending` holds the rows of the project's own that are missed, two findings that no row of the specification covers and the phase-trim array, which is not built yet. Every missed row lies beyond the specification.

- Band #3 at slow_hot and slow_cold. With every finger's gate and junction capacitance the LO chain cannot switch the ring gates at 4.488 GHz at the slow corners, so both gates stay low and nothing is converted: band_group3_s11, band_group3_loss and band3_duty on the four extracted leaves, and macro_band3_loss_slow_cold and macro_band3_duty_slow_cold on the flat macro (122.38 dB, 0 %). The down-converter's band #3 rows iqrx_irr_band3, iqrx_loss_band3 and iqrx_duty_band3 fail at the same corners.
- Band #2 at slow_cold: band2_duty reads 35.78 %, while the loss there is still 11.45 dB.
- The down-converter's supply power (iqrx_power): 31.95 mW at typ in band #3, against 28 mW.
- The down-converter's image rejection over mismatch (iqrx_irr_mismatch): 29.03 dB at worst over its 8 fixed-seed samples at typ in band #3, against 30 dB. The skew of the macros' LO buffers sets it, three attempts are recorded in the failure note on the down-converter's image rejection over mismatch, and the fix direction is longer channels in the macro's LO buffer.

The first finding is the I/Q pair's mismatch tail (iq_mismatch_tail): in the 30-sample record at typ (`make iq-mismatch` on commit ffc68cb, on netlists with merged fingers) sample 23 falls under 30 dB with 29.46 dB, while the 8 samples of row iq_irr_mismatch are met (33.33 dB at worst). The second is the LO buffer at slow_cold in band #3 (lobuf_band3_mismatch), which now stops switching without mismatch too. The failure note Extracted netlists with merged fingers gives the cause of the band #3 misses. Every other row of every configuration is met, and every row of the specification at every corner.

The trim testbench gave these figures in the same run. The code is picked at 27 C and 1.2 V with the corner's process and passives, and S11 and the loss are judged at that code at the corner's own temperature and supply. s11_untrimmed_db is the band-worst S11 at TRIM = 4, the value before trim.

| Corner | code | s11_worst_db | s11_untrimmed_db | conversion_loss_db | s11_lo_db | r_trim_ohm | re_zring_ohm |
|---|---|---|---|---|---|---|---|
| typ | 4 | -19.74 | -19.74 | 9.79 | -23.32 | 282.4 | 144.5 |
| slow_hot | 6 | -21.23 | -19.13 | 10.60 | -23.98 | 249.5 | 154.8 |
| slow_cold | 6 | -21.11 | -19.33 | 10.32 | -24.41 | 249.5 | 154.8 |
| fast_cold | 2 | -18.44 | -17.55 | 9.15 | -21.66 | 336.1 | 137.5 |

slow_hot and slow_cold pick the same code with the same figures at 27 C and 1.2 V, because they share the process and the passives.

The band-group testbench gave these figures in the same run. Each band is read with its own LO at the band-group code, picked from the readings at the three LOs at 27 C and 1.2 V with the corner's process and passives. The duty and the overlap of both ring gates above 0.35 V are those of the band testbench at TRIM = 4. Band #3 fails at slow_hot and slow_cold, where both ring gates stay low at the corner's own temperature and supply. Its readings at 27 C and 1.2 V still set the band-group code of the slow process, 7 by 0.05 dB over code 6.

| Corner | Band-group code | S11 band #1 (dB) | S11 band #2 (dB) | S11 band #3 (dB) | Loss band #1 (dB) | Loss band #2 (dB) | Loss band #3 (dB) | Duty band #2 (%) | Duty band #3 (%) | Overlap band #3 (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| typ | 4 | -19.74 | -19.19 | -18.66 | 9.79 | 9.80 | 9.82 | 50.28 | 50.27 | 9.39 |
| slow_hot | 7 | -21.93 | -21.02 | -7.87, fails | 10.77 | 10.76 | 110.03, fails | 48.85 | 0, fails | 0 |
| slow_cold | 7 | -21.56 | -16.06 | -8.05, fails | 10.49 | 11.45 | 110.24, fails | 35.78, fails | 0, fails | 0 |
| fast_cold | 2 | -18.44 | -17.90 | -17.38 | 9.15 | 9.17 | 9.20 | 49.73 | 49.77 | 6.65 |

`.ci/run` took 35 min 18 s of wall time on 8 cores and 210 min of CPU time (user and system), the Debian installs, the layout, the extraction, pytest and the ten sign-off runs included. That is above the aim of 30 minutes on 8 cores and 10 CPU minutes over the budget of about 200, which is set so that CI finishes inside its 120-minute limit on a machine of 2 cores. A second clean-clone run, on commit 2648cc8, which changed documents only, read every row figure the same in 22 min 56 s and 145 CPU minutes, so the same work took about a third less time there. The whole-mixer configuration sets the wall time, and the other nine run beside it on two cores. `make check` ends with `make run-minutes` (`dayring/runtimes.py`), which prints, for each row and fault of every configuration, its runs and their minutes from the run folders that `signoff run` left. A run's minutes are its time from its command file to its last file, and each run is one single-threaded simulator, so on an idle core they are its CPU time. Under the CI's load they also hold time spent waiting for a core: summed over all 145 runs and faults they come to 247 minutes against the 210 CPU minutes of the whole `.ci/run`. Rows that read the same testbench at the same corner share its runs, and each of them shows their minutes.

| Configuration | Row or fault | Runs | Run minutes |
|---|---|---|---|
| dayring | function_typ | 1 | 0.8 |
| dayring | conversion_loss | 4 | 24.3 |
| dayring | s11_trimmed | 4 | 24.3 |
| dayring | input_p1db | 2 | 6.0 |
| dayring | lo_leakage | 30 | 7.1 |
| dayring | power | 1 | 0.3 |
| dayring | iip3 | 4 | 14.8 |
| dayring | model_agreement | 1 | 3.6 |
| dayring | lo_buffer_stability | 4 | 0.1 |
| dayring | lo_buffer_startup | 4 | 6.0 |
| dayring | iip3_stretch | 4 | 14.8 |
| dayring | nf_ssb_estimate | 4 | 0.0 |
| dayring | band_group1_s11 | 4 | 54.1 |
| dayring | band_group2_s11 | 4 | 54.1 |
| dayring | band_group3_s11 | 4 | 54.1 |
| dayring | band_group2_loss | 4 | 54.1 |
| dayring | band_group3_loss | 4 | 54.1 |
| dayring | band2_duty | 4 | 2.9 |
| dayring | band3_duty | 4 | 2.6 |
| dayring | iq_irr | 4 | 4.2 |
| dayring | iq_irr_mismatch | 8 | 7.9 |
| dayring | iqrx_irr_band1 | 4 | 10.9 |
| dayring | iqrx_irr_band3 | 4 | 11.7 |
| dayring | iqrx_loss_band1 | 4 | 10.9 |
| dayring | iqrx_loss_band3 | 4 | 11.7 |
| dayring | iqrx_duty_band1 | 4 | 10.9 |
| dayring | iqrx_duty_band3 | 4 | 11.7 |
| dayring | iqrx_irr_mismatch | 8 | 20.7 |
| dayring | iqrx_irr_band2_typ | 1 | 2.7 |
| dayring | iqrx_power | 1 | 2.9 |
| dayring | iqrx_disabled_gates | 4 | 3.4 |
| dayring | iqrx_disabled_if | 4 | 3.4 |
| dayring | model_iip3_check | 4 | 14.8 |
| dayring | model_im3_slope | 4 | 14.8 |
| dayring | fault lobuf_same_phase | 1 | 0.7 |
| dayring | fault ifnet_series_narrow | 1 | 0.9 |
| dayring | fault iq_q_lo_swapped | 4 | 1.9 |
| dayring | fault iqrx_q_amps_swapped | 1 | 2.3 |
| dayring_core | core_conversion_loss | 4 | 3.5 |
| dayring_core | fault quad_missing_gate_via | 0 | 0.4 |
| dayring_core | fault ring_gate_phase | 0 | 0.0 |
| dayring_ifnet | ifnet_sum_rejection | 4 | 0.3 |
| dayring_iq | iq_irr_extracted | 4 | 6.0 |
| dayring_iqrx | iqrx_irr_extracted | 4 | 11.5 |
| dayring_loamp | loamp_swing | 4 | 5.5 |
| dayring_lobias | lobias_stability | 4 | 0.3 |
| dayring_lochain | lochain_duty | 4 | 5.7 |
| dayring_lochain | fault lochain_long_last_stage | 0 | 0.0 |
| dayring_macro | macro_conversion_loss | 4 | 20.4 |
| dayring_macro | macro_band3_loss_slow_cold | 1 | 4.2 |
| dayring_macro | macro_band3_duty_slow_cold | 1 | 4.2 |
| dayring_macro | macro_power_typ | 1 | 1.9 |
| dayring_macro | fault macro_en_bus_short | 0 | 0.3 |
| dayring_ppf | ppf_quadrature_error | 4 | 0.2 |

### Planted faults

The figures are those of the same CI run.

| Fault | Configuration | Slip | Caught by |
|---|---|---|---|
| `tests/faults/lobuf_same_phase.patch` | `signoff/dayring.toml` | the N-phase LO buffer is fed from LOP | row function_typ (112.41 dB on a patched copy at typ) |
| `tests/faults/ifnet_series_narrow.patch` | `signoff/dayring.toml` | the IF network's series arms entered at w=0.642u instead of 6.42u, in the schematic and the layout script drawn from it, which moves the model's gain with the loss | row function_typ (19.39 dB at typ) |
| `tests/faults/quad_missing_gate_via.patch` | `signoff/dayring_core.toml` | the gate strap and via stack of one ring switch are left out of the layout script | LVS |
| `tests/faults/ring_gate_phase.patch` | `signoff/dayring_core.toml` | ring switch M3 is wired to LON_G in the ring's schematic | LVS, because the extracted core is simulated in every row |
| `tests/faults/lochain_long_last_stage.patch` | `signoff/dayring_lochain.toml` | the chain's last stage entered at l=1.3u instead of 0.13u in its schematic | LVS (L=1.3 in the schematic against 0.13 drawn), because the extracted chain is simulated in every row |
| `tests/faults/macro_en_bus_short.patch` | `signoff/dayring_macro.toml` | the EN bus above the bias stages ends at the axis, so the N-phase buffer gets no enable | LVS of the macro (the EN net split) |
| `tests/faults/iq_q_lo_swapped.patch` | `signoff/dayring.toml` | the Q macro's LO pins exchanged in the pair's netlist, so the Q IF comes out turned over | row iq_irr (-106.30 dB at fast_cold, every corner under the limit, from -106.30 to -72.36 dB) |
| `tests/faults/iqrx_q_amps_swapped.patch` | `signoff/dayring.toml` | the outputs of the two Q amplifiers exchanged in the down-converter's netlist, so that it keeps the image and rejects the signal | row iqrx_irr_band2_typ (-86.34 dB at typ in band #2) |

The chain fault was caught by model_iip3_check while the chain was a schematic. It stopped reaching that row once the chain was widened and drawn, and moved to the chain's own configuration (failure note on the chain fault).

## Ports

| Port | Direction | Description |
|---|---|---|
| RFP, RFN | input | RF, 3.168 to 3.696 GHz, from a 100 ohm differential source, DC level 0 V |
| LOP, LON | input | LO, 3.432 GHz, 0 dBm available from two 50 ohm sources in antiphase, AC-coupled inside |
| IFP, IFN | output | IF, 0 to 264 MHz, into 100 ohm differential with 0.5 pF across, DC level 0 V |
| TRIM2, TRIM1, TRIM0 | input | static CMOS levels of binary weight 4, 2 and 1, each set bit adds shunt conductance |
| EN | input | high runs the LO buffers, low powers them down and opens the four ring switches |
| VDD, VSS | supply | 1.08 to 1.32 V, VSS is the substrate and the ring's DC reference |

## Using it

Two commands cover normal work:

```
make mixer    # the whole mixer at typ, prints conversion loss, sum rejection and IF roll-off
make check    # layout and rule measurement, pytest, then signoff run on every configuration in signoff/
```

`make layout` draws every leaf with Magic from its script in `layout/` (core, LO input stage, LO chain, IF network, polyphase filter, LO amplifier), then the macro from `layout/dayring.tcl`, which places the macro's leaves as instances, then the I/Q pair from `layout/dayring_iq.tcl`, which places the macro twice, then the I/Q down-converter from `layout/dayring_iqrx.tcl`, which places the pair, the filter and four amplifiers, and writes `build/layout/CELL.gds`, the LEF abstracts of the macro, the pair and the down-converter and the LVS references of the four upper levels (see [Drawn macro](#drawn-macro)). `make extracted` extracts the core, the input stage, the chain and the LO amplifier with Magic and folds each transistor's fingers into one line with m at the finger's width (`layout/fingers.py`), the netlists that the whole-mixer configuration simulates, and does the same for the pair and the down-converter extracted flat, which their own configurations simulate. `make rules` measures LU.b and the wide-metal spacing rules on the whole macro and on the pair. `make layout-png` redraws `doc/layout_core.png`, `doc/layout_macro.png` and `doc/layout_iq.png`. `make route-caps` prints the capacitance of the macro's top-level routes, the source of the route estimates in `spice/dayring.spice` and `spice/dayring_lobuf.spice`. `make ripple` runs the supply-ripple testbench at slow_hot.

`make iqrx-records` records the I/Q down-converter outside `make check`. It runs `make iqrx-corners`, the nominal down-converter at every corner with the LO of each band, `make iqrx-mismatch`, 30 fixed-seed mismatch samples at typ in band #3 (`IQRX_SAMPLES=30`, samples 1 to 8 are those of row iqrx_irr_mismatch), and `make iqrx-off`, EN low at every corner. Each run leaves its command, commit, times and exit status in `build/records/NAME.run`. The tables step writes `doc/records/iqrx_corners.csv`, `iqrx_mismatch.csv` and `iqrx_off.csv` and prints the text tables to `build/records/iqrx_tables.rst`, and a run that did not print every figure is named there and fails the target. `make plot-iqrx` (part of `make plots`) draws `doc/iqrx_irr.png`. `make iqrx-route-caps` prints the capacitance of the down-converter's four LO routes from its own wiring, the source of the estimate in `spice/dayring_iqrx.spice`, and the coupling between them in the flat extraction.

`make iq-records` runs the I/Q pair's records outside `make check`: the pair at nominal at every corner (`make iq-corners`), 30 fixed-seed mismatch samples at typ (`make iq-mismatch`, `IQ_SAMPLES`) and both RF ports on one 100 ohm node (`make iq-shared`). It took 5.9 minutes on 6 cores (`RECORDS_JOBS=6`, commit ffc68cb) and writes `doc/records/iq_corners.csv`, `iq_mismatch.csv` and `iq_shared.csv`, from which `make plot-iq` draws `doc/iq_irr.png`. `make iq-route-caps` prints the capacitance of the pair's own IF routes, the source of the estimates in `spice/dayring_iq.spice`.

`make records-band-group-loss` runs the band-group loss record outside `make check`: the band-group trim pick, then the conversion loss of every band tone of band group 1 at that code with its own band's LO, at typ and slow_hot (32 CPU minutes). It writes `doc/records/band_group_loss.csv`, from which `make plot-records` draws `doc/band_group_loss.png`.

`make hop` runs the band hop record outside `make check`: the LO hops from band #1 to band #3 and back at eight LO phases at typ and slow_hot, and the table gives each ring gate's re-settling, their overlap and the IF product after each hop. It writes `doc/records/hop.csv`, and the document Long transistor records describes its figures.

`make trim READINGS=file` picks the trim code from a tester's readings file, and `make trim CORNER=slow_hot` picks it from the transistor netlist at a corner (after `make extracted`) (see [Trim procedure](#trim-procedure)). With `BANDS=1,2,3` the same target picks one code for band group 1 from the readings at the three LOs (document Band-group trim).

`make trim-mismatch` runs the trim on 12 fixed-seed mismatch samples at typ and prints, for each sample, the picked code, the code with the best band S11 and the LO leakage (see [Trim on mismatch samples](#trim-on-mismatch-samples)). It runs three samples at a time unless `MISMATCH_JOBS` says otherwise, took about 31 minutes with `MISMATCH_JOBS=3` on 3 cores (commit ddf3e77), and is not part of `make check`.

`make records` runs the long transistor records on the extracted core, outside `make check`: S11 over the band at every code and corner before and after trim, conversion loss of both sidebands over the band at typ and slow_hot, two-tone IIP3 at typ, slow_cold and slow_hot, the compression curve at slow_cold and the noise estimate at each corner's trimmed code. It took about 38 minutes on 3 cores (`RECORDS_JOBS=3`, commit ddf3e77), writes the tables in `doc/records/*.csv` for the datasheet's plots, and its figures, commands and run times are in the document Long transistor records.

`make plots` draws the datasheet's plots and is not part of `make check`. `make plot-startup` runs the startup testbench at typ into `build/datasheet/startup` and draws `doc/startup_en.png` from its waveform file. `make plot-records` draws `doc/s11_trim.png`, `doc/band_loss.png` and `doc/compression.png` from the long transistor records in `doc/records/` (`s11_band.csv`, `band_loss.csv` and `compression.csv`), and stops with an error while a record is missing or garbled.

`make model CORNER=typ` runs the model testbench at one corner and leaves its runs in `build/model/CORNER`, and `make model-lint` passes the model through Verilator's lint.

`make sim BENCH=trim CORNER=slow_hot` runs one testbench at one corner. The project needs these tools on the machine:

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list. |
| ngspice 45 | every testbench, with the kit's OSDI models |
| IHP SG13G2 kit under `$PDK_ROOT` | sg13_lv_nmos, sg13_lv_pmos, rppd and cmim, and the kit's Magic set-up and device generators |
| Magic 8.3 and netgen | drawing the core, and extraction and LVS inside `signoff` |
| Icarus Verilog 13 (`iverilog`, `vvp`) and Verilator 5 | the real-number model, its testbench and its lint |
| Python 3 with NumPy, pytest and KLayout's `klayout` module | the measurement code in `dayring/`, the EXTBlock repair and the rule measurement, and their tests |

`.ci/run` installs the Debian packages it needs, installs the `klayout` module from PyPI where `/usr/bin/python3` lacks it, and calls `make check`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, with the upper levels `dayring_lobuf`, `dayring`, the I/Q pair `dayring_iq` and the I/Q down-converter `dayring_iqrx` |
| `layout/` | the Magic script of each drawn leaf, of the macro, of the I/Q pair and of the I/Q down-converter, the EXTBlock repair, the LVS-reference writer, the finger fold, the route-capacitance and coupling readers and the picture script |
| `tb/` | the plain ngspice testbenches, and the deck that the trim testbench fills in (`tb/trim.sp`) |
| `dayring/` | measurement code (spectral lines, reflection, P1dB, duty, edges and settling), the constants shared by the testbenches, the trim procedure, the trim testbench command, the trim record on mismatch samples, the band loss and two-tone testbenches, the record tables, the reader of the records for the plots, the model testbench command, the I/Q balance measurement, the rule measurement and the minutes of each sign-off row's runs |
| `signoff/` | the sign-off configurations of the whole mixer (`dayring.toml`, kind models), of each drawn leaf (`dayring_core.toml`, `dayring_lobias.toml`, `dayring_lochain.toml`, `dayring_ifnet.toml`) of the macro extracted as one cell (`dayring_macro.toml`) of the I/Q pair extracted as one cell (`dayring_iq.toml`), of the down-converter's leaves (`dayring_ppf.toml`, `dayring_loamp.toml`) and of the I/Q down-converter extracted as one cell (`dayring_iqrx.toml`), all kind analog, their locked limits and the pending list |
| `model/` | the real-number SystemVerilog model and its testbench |
| `tests/` | pytest cases, their inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | the datasheet and its plot scripts (`doc/plots/`), the long transistor records and their CSV tables (`doc/records/`), the design review table, the start-up of the LO buffer, the crossings run, the trim on mismatch samples, the I/Q pair and its records, the polyphase filter, the LO amplifier, the I/Q down-converter and its records, the layout pictures and one note for each design failure met |

## Testbenches

| Testbench | What it does | Figures |
|---|---|---|
| mixer | whole mixer at TRIM = 4, tones at 3.564 and 3.696 GHz at -30 dBm, 25 ns | conversion_loss_db, sum_rejection_db, if_rolloff_db |
| trim | the trim readings at 27 C and 1.2 V and the pick, then S11 at nine frequencies and conversion loss at the picked code at the corner's own temperature and supply | code, s11_worst_db, conversion_loss_db, s11_untrimmed_db, s11_lo_db, re_zring_ohm, r_trim_ohm, reading_drift |
| trim_record | outside sign-off: the trim readings and pick as in trim, then band S11 at all eight codes and the LO leakage on the same header, one mismatch sample a run | code, best_code, s11_worst_db, s11_best_db, s11_code0_db to s11_code7_db, lo_at_rf_dbm, reading_drift |
| compression | TRIM = 0, one tone stepped from -30 to +9 dBm, one coherent 7.576 ns window a step | p1db_dbm |
| leakage | LO only, power at 3.432 GHz into both 50 ohm halves of the RF source | lo_at_rf_dbm, if_dc_offset_mv |
| power | supply current averaged over 25 LO periods | total_mw |
| loop | self-bias loop opened between OUT and FB, voltage and current injection combined | phase_margin_deg, unity_gain_mhz |
| startup | EN rises at 5 ns and falls at 55 ns with the LO running, 60 ns | settle_ns, off_current_ua, gate_off_mv, enable_glitch_mv, overlap_ps, disable_ns, lop_duty_pct, lon_duty_pct, rise_ps, fall_ps |
| noise | `.noise` with the switches frozen in each phase, an estimate, at TRIM = 4 or the code that `--at trim_code=N` sets | nf_ssb_db, nf_frozen_db, rppd_noise_ratio, trim_code |
| band_loss | outside sign-off: the trim pick as in trim, then conversion loss of the eight band tones off the LO at the picked code, one tone a run | code, loss_lower_264_db to loss_upper_264_db, loss_worst_db |
| two_tone | outside sign-off: tones at 3.564 and 3.568125 GHz at the level that `--at tone_dbm=P` sets, TRIM = 4, one 242.4 ns window | tone_dbm, fundamental_out_dbm, gain_db, im3_low_out_dbm, im3_high_out_dbm, im3_out_dbm, iip3_dbm |
| model | the core's port with EN low at every code (`.ac`), a block run at TRIM = 4 (one tone at -20 and -8 dBm, then a pair at 3.597 and 3.630 GHz), the whole mixer's gain, a short two-tone run at 3.630 and 3.696 GHz, then the real-number model in Icarus (see [Real-number model](#real-number-model)) | gain_db, gain_error_db, iip3_dbm, iip3_difference_db, im3_slope, the transistor figures and the model's parameters |
| ripple | outside sign-off (`make ripple`): two macros fed through 1 nH and 0.5 ohm each, one with and one without the decoupling cmim, LO running, 30 ns | ripple_decap_mv, ripple_bare_mv |
| core (`signoff/dayring_core.toml`) | the extracted core alone at TRIM = 4, RF from 100 ohm, gates driven by pulses with the chain's edges through its output resistance, IF network and load behind it | conversion_loss_db |
| lobias (`signoff/dayring_lobias.toml`) | the extracted input stage alone, loop opened between OUT and FB as in loop, the chain and one core gate net as load | phase_margin_deg, unity_gain_mhz |
| lochain (`signoff/dayring_lochain.toml`) | the extracted chain at 3.432 GHz, driven by the input stage's schematic from the 0 dBm LO through 50 ohm, one core gate net as load | duty_pct, rise_ps, fall_ps, supply_ma (input stage and chain), supply_peak_ma, gate_peak_ma |
| lobias_drive (`signoff/dayring_lochain.toml`) | outside sign-off: the input stage's edges and output resistance when it drives the extracted chain | rise_ps, fall_ps, top_v, bottom_v, r_high_ohm, r_low_ohm |
| ifnet (`signoff/dayring_ifnet.toml`) | the extracted IF network alone, `.ac`, driven through 100 ohm differential that stands for the ring, IF load behind it | sum_rejection_db, if_rolloff_db |
| macro (`signoff/dayring_macro.toml`) | the whole macro extracted as one flat cell at TRIM = 7, otherwise as mixer | conversion_loss_db, sum_rejection_db, if_rolloff_db |
| iq | the I/Q pair, one RF generator at 3.564 GHz and -30 dBm into both ports through 100 ohm each, four 50 ohm LO sources at 0, 90, 180 and 270 degrees, both paths at TRIM = 3, 17.2 ns, one coherent IF period read. In `signoff/dayring_iq.toml` the same testbench runs on the pair extracted as one cell | gain_imbalance_db, phase_error_deg, irr_db, loss_i_db, loss_q_db |
| iq_shared | outside sign-off (`make iq-shared`): as iq with both RF ports on one node from one 100 ohm source | as iq, and s11_node_db |
| iqrx | the I/Q down-converter: the LO from two 50 ohm sources at 0 dBm in antiphase into the filter, one RF generator at -30 dBm 132 MHz above the LO that `--at flo=F` sets (3.432 GHz unless a row sets it) into both ports through 100 ohm each, both paths at code 4, 17.2 ns, one coherent IF period read. In `signoff/dayring_iqrx.toml` the same testbench runs on the down-converter extracted as one cell | gain_imbalance_db, phase_error_deg, irr_db, loss_i_db, loss_q_db, loss_worst_db, duty_ip_pct to duty_qn_pct, duty_worst_pct, gate_quad_error_deg, lo_pin_ip_peak_v to lo_pin_qn_peak_v, lo_pin_min_peak_v, power_mw |
| iqrx_off | the I/Q down-converter with EN low, LO and RF running at 4.488 GHz, 5 ns | gate_max_mv, if_max_mv, supply_ua |
| ppf (`signoff/dayring_ppf.toml`) | the extracted filter alone, `.ac` at the three LOs from two 50 ohm sources in antiphase, each output loaded by one LO amplifier with 200 fF behind it | quad_error_b1_deg to quad_error_b3_deg, quad_error_worst_deg, amplitudes of the four outputs in each band, spacing_error_worst_deg |
| loamp (`signoff/dayring_loamp.toml`) | the extracted amplifier driven by the filter's schematic from the 0 dBm LO, all four phases each into one macro LO input (input stage, chain and one core gate net, schematics) and the route estimate, at the LO that `--at flo=F` sets (4.488 GHz unless a row sets it) | loamp_in_peak_v, lo_pin_peak_v, gain, duty_pct, amp_supply_ma |
| loamp_loop (`signoff/dayring_loamp.toml`) | outside sign-off: the amplifier's first-stage self-bias loop opened in a copy of the schematic inside the deck | phase_margin_deg, unity_gain_mhz, loop_gain_db |
| band | the whole mixer at TRIM = 4 with the LO at the band centre that `--at flo=F` sets (4.488 GHz unless a row sets it), RF 132 MHz above it at -30 dBm, 25 ns | conversion_loss_db, lop_duty_pct, lon_duty_pct, duty_worst_pct, overlap_pct |
| band_group | the trim readings at the three LOs of band group 1 at 27 C and 1.2 V and the band-group pick, then each band's S11 over its 528 MHz and the loss at its LO + 132 MHz at that code, at the corner's own temperature and supply | code, band1_s11_worst_db to band3_s11_worst_db, band1_s11_lo_db to band3_s11_lo_db, band1_conversion_loss_db to band3_conversion_loss_db, reading_drift |
| band_group_loss | outside sign-off (`make records-band-group-loss`): the readings at the three LOs and the band-group pick as in band_group, then the loss of each band's eight tones at that code with its own LO, one tone a run | code, bandN_loss_lower_264_db to bandN_loss_upper_264_db, bandN_loss_worst_db, loss_worst_db, reading_drift |
| hop | outside sign-off (`make hop`): the LO steps without a phase jump from 3.432 to 4.488 GHz and back at the phase that `--at hop_phase=D` sets, the RF tone at -30 dBm 132 MHz above it in each band, TRIM = 4, 46.4 ns | for each hop N: hopN_ns, hopN_phase_deg, hopN_lop_settle_ns, hopN_lon_settle_ns, hopN_overlap_any, hopN_overlap_max_pct, hopN_overlap_if_pct, hopN_if_dbm, hopN_loss_db |

Sources feed every input through its real impedance, TRIM and EN are driven through 1 kohm, and the IF pins see the 100 ohm and 0.5 pF of the next stage. Every whole-mixer testbench simulates the four extracted leaves. The routes between them (RF from the pins to the core, LO from the chains to the core, bias stage to chain, ring to IF network) are estimated as capacitors in `spice/dayring.spice` and `spice/dayring_lobuf.spice`, from the macro's own top-level wiring, and the loop testbenches load the chain with the core and the same LO route estimate.

## Drawn core

The core (dayring_core: the ring, the matching array and its trim switches) is drawn by one Magic script, `layout/dayring_core.tcl`, from the kit's device generators, and measures 44.3 by 17.6 um. It was the first block drawn, and the other leaves follow its style (see [Drawn macro](#drawn-macro)).

![Drawn core](doc/layout_core.png)

The array is two rows of 13 equal rppd units (1 um by 4 um), the RFP half above and the RFN half below. Each row holds a dummy at both ends, the segments of 1, 2 and 4 units and the 4 units of the fixed part. The three segment switches sit in the channel between the rows, at the differential midpoint of their segments, and the fixed part's inner heads share one VSS plate that is tied to the substrate in the channel. The four ring switches form a common-centroid quad (M1 and M3 on LOP_G on one diagonal, M2 and M4 on LON_G on the other), and the RF straps, ring plates and gate nets are mirror-symmetric about both axes of the quad, because the cancellation of LO leakage rests on that balance. A Metal1 substrate ring surrounds the core, so every N+ region is well within 20 um of a tie. Every port is labelled on metal: RFP and RFN on Metal3, LOP_G and LON_G on Metal3, RINGP and RINGN on Metal4, TRIM2 to TRIM0 on Metal2 and VSS on Metal1.

Magic writes its rppd resistors without the EXTBlock layer (111/0) that the kit's rules and extraction need, so `make layout` passes the GDS through `layout/extblock.py`, which adds EXTBlock 0.18 um around each resistor body and merges neighbouring units into one shape.

`signoff/dayring_core.toml` (kind analog) judges the drawn core alone: zero DRC errors in the kit's KLayout deck, an LVS match (29 devices and 10 ports), the extracted wiring capacitance (91 fF) and the core testbench's conversion loss at every corner. Its planted fault (`tests/faults/quad_missing_gate_via.patch`) leaves out the gate strap and via stack of one ring switch, and LVS must catch it. `signoff/dayring.toml` gives dayring_core its `layout` key, so every whole-mixer row simulates the extracted core.

`dayring/rules.py` measures two rule groups of our own on the GDS: LU.b (every part of an N+ area outside a well within 20 um of a substrate tie) and the spacing beside wide lines on Metal1 to Metal5 and TopMetal2. The kit's deck flags an N+ region for LU.b only when no part of it comes within 20 um of a tie, so a long region with a tie at one end passes there, and our script measures every part. `make rules` runs it on the whole macro and on the I/Q pair, and `tests/test_rules.py` writes small layouts that break each rule.

## Drawn macro

Every block of Dayring is drawn. Each leaf has its own Magic script from the kit's device generators and its own configuration of kind analog with one row of the project's on the block alone, loaded by its real next stage:

| Leaf | Script | Size (um) | Row on the block alone | Document |
|---|---|---|---|---|
| dayring_core | `layout/dayring_core.tcl` | 44.3 x 17.6 | conversion loss at most 13 dB, gates driven with the chain's edges | [Drawn core](#drawn-core) |
| dayring_lobias | `layout/dayring_lobias.tcl` | 40 x 18 | loop phase margin at least 60 degrees, loop opened at OUT and FB | LO input stage layout |
| dayring_lochain | `layout/dayring_lochain.tcl` | 68.1 x 19.7 | duty of OUT within 50 +- 3 %, driven by the input stage | Drawn LO driver chain |
| dayring_ifnet | `layout/dayring_ifnet.tcl` | 61.6 x 57.6 | sum product at least 15 dB below the IF product, driven through 100 ohm | IF network layout |

The macro (`layout/dayring.tcl`) reads the leaves' GDS files and places them as instances: the two LO buffers mirrored about the core's axis, so that both gate routes have the same length and shape, the IF network under the core and two columns of decoupling cmim beside it. The top cell draws only the routes between the leaves, the pins on the macro edge, the VDD straps in TopMetal1 and the VSS straps in Metal4. The macro measures 150.4 by 122 um.

![Drawn macro](doc/layout_macro.png)

`signoff/dayring_macro.toml` lists the top cell dayring with its layout and its children with their schematics only, so Magic extracts the macro as one flat cell, and judges DRC, LVS against the hierarchical netlist, the LEF abstract and the row macro_conversion_loss (the whole extracted macro at TRIM = 7, whose loss bounds that of every code). The wire-load estimates stay inside `spice/dayring.spice` and `spice/dayring_lobuf.spice` for simulation, and `layout/lvsref.py` writes the LVS references without them. The estimates come from the top cell's own extracted wiring (`make route-caps`), never from the flat totals, which hold the leaves' own wiring too. Floor plan, pins, route figures and the views that ship are in the document Drawn macro.

In `signoff/dayring.toml` every leaf has its `layout` key, so every whole-mixer row simulates the four extracted leaves. Magic writes each finger of a transistor as a device of its own, which makes a whole-mixer run several times slower (band #3 at slow_cold took 4.2 minutes on the flat macro and 0.7 minutes on the folded leaves in the CI run of commit 947be87), so `make extracted` folds the exactly parallel fingers of each device into one line with m set to the finger count, the finger's own width, ng = 1 and each side's mean junction area and perimeter (`layout/fingers.py`), and the configuration simulates those netlists (`extracted` key). The folded line is the same circuit as Magic's fingers: on the chain's first stage as Magic wrote it, the gate and drain capacitance and the DC currents agree within 0.1 % at slow_cold (`tests/test_fingers.py`). The kit draws one mismatch sample for each folded line, as for the schematic's multi-finger device. In the CI run of commit 947be87 the supply power at typ reads 8.3825 mW on the folded leaves and 8.38 mW on the flat macro with Magic's own fingers.

The decoupling cmim (4.8 pF) holds the supply ripple down when the macro is fed through a bond wire. With VDD fed through 1 nH and 0.5 ohm at slow_hot, `make ripple` reads the peak-to-peak ripple at the macro's VDD with and without it (see the datasheet).

## I/Q pair

The pair `dayring_iq` (`spice/dayring_iq.spice`) is two macros, XI with its LO at 0 and 180 degrees and XQ at 90 and 270 degrees, sharing VDD, VSS and the substrate and nothing else. Each path expects its own 100 ohm differential RF drive, as from an LNA with two output stages. The testbench iq drives both RF ports from one generator in phase and reads the gain imbalance g and the phase error phi of the two IF tones at 132 MHz, and the image rejection IRR = (1 + 2 g cos phi + g^2) / (1 - 2 g cos phi + g^2) (`dayring/iq.py`).

`layout/dayring_iq.tcl` places the drawn macro twice, Q mirrored under I with a 17 um gap, the LO pins and EN on the outer edges, RF, trim and supply on the west edge and the IF routes through the gap to the east edge, the Q routes the mirror images of the I routes. The pair measures 157.56 by 261 um. `signoff/dayring_iq.toml` extracts it as one flat cell with its children as schematics, judges DRC, LVS and the LEF, and runs the testbench iq on the flat extraction with folded fingers (row iq_irr_extracted, every corner).

![Drawn I/Q pair](doc/layout_iq.png)

Without mismatch the two paths are the same circuit, so the spread comes from mismatch, and mostly from the phase error. Over the 30 recorded mismatch samples at typ (`make iq-mismatch` on commit ffc68cb, on netlists whose fingers were merged with ng) the phase error has a sigma of 1.67 degrees, the gain imbalance stays within 0.08 dB and the IRR runs from 29.46 to 62.11 dB, with sample 23 under 30 dB, so about 3 % of pairs would fall under it. In the CI run of commit 947be87 samples 1 to 8, those of row iq_irr_mismatch, give 33.33 dB at worst. That tail stands in `signoff/pending` (iq_mismatch_tail), with its cause in the failure note on the pair's mismatch tail. With both RF ports on one 100 ohm node the node's S11 is -8.89 dB and each path loses 14.00 dB at typ (`make iq-shared` on commit ffc68cb, merged fingers), which is why each path needs its own drive. The document I/Q pair holds the records, the pins and the route figures.

![Image rejection of the I/Q pair](doc/iq_irr.png)

## I/Q down-converter

The down-converter `dayring_iqrx` (`spice/dayring_iqrx.spice`) makes the quadrature on chip from one differential LO, 0 dBm available from two 50 ohm sources in antiphase at any LO of band group 1. A three-stage RC polyphase filter `dayring_ppf` (I+ tied to Q+, I- to Q-, poles near 2.7, 3.9 and 5.5 GHz) drives four LO amplifiers `dayring_loamp`, one a phase, which drive the LO pins of the drawn pair. Both are drawn leaves with their own configurations (rows ppf_quadrature_error and loamp_swing). A self-biased inverter as the amplifier gave a gain of only 0.73 at slow_cold at 4.488 GHz, because both of its devices sit below threshold at half of 1.08 V and -40 C, so each of the amplifier's two stages is an nMOS with a pMOS load whose gate rests at VSS (failure note on the inverter amplifier at slow_cold). Each amplifier takes about 2 mA at typ. The documents LO polyphase filter, LO amplifier and I/Q down-converter describe the three cells.

`layout/dayring_iqrx.tcl` places the drawn pair, the filter and the four amplifiers as instances, the filter and the amplifiers east of the pair with their outputs facing it, and draws the four LO routes to one length (255 um), on tracks of their own in a channel beside the pair and along its north and south edges. From the top cell's own wiring the four routes carry 17.57 to 17.76 fF, and in the flat extraction any two of them couple by at most 0.815 fF (`make iqrx-route-caps`, commit b67f68f). The down-converter measures 330.58 by 336.7 um, with RF, IF, trim and supply on the west edge, LOP and LON on the east edge and EN on the north edge. `signoff/dayring_iqrx.toml` extracts it as one flat cell with its children as schematics and runs the testbench iqrx on the flat extraction with folded fingers (row iqrx_irr_extracted, band #1, every corner).

![Drawn I/Q down-converter](doc/layout_iqrx.png)

In the CI run of commit 947be87, without mismatch, the image rejection is 54.0 dB or more in band #1 at every corner, 86.0 dB in band #2 at typ and 55.4 and 58.8 dB in band #3 at typ and fast_cold. Band #3 fails at slow_hot (-0.47 dB) and slow_cold (12.91 dB), where the macros' LO chains stop the ring gates or leave them at a spread duty, and the down-converter is not supported in band #3 at the slow corners. The same run's 8 fixed-seed samples at typ in band #3, those of row iqrx_irr_mismatch, give 29.03 to 55.87 dB with a phase error of 2.29 degrees one sigma, so that row stands in `signoff/pending`. The testbench splits each LO phase's delay into its amplifier's part (0.46 ps rms over the 8 samples) and its macro LO buffer's part (1.21 ps rms, against an allowance of 0.9 ps). Widening the buffer's devices left its skew as it was, because the kit's mismatch model gives each transistor instance a length error of 2 nm one sigma whatever its width, and the failure note on the down-converter's image rejection over mismatch records three attempts and the fix direction. The record of 30 samples (`make iqrx-mismatch`, commit b67f68f) ran on netlists whose fingers were merged with ng and gave 27.97 to 64.16 dB with a phase error of 2.02 degrees one sigma.

![Image rejection of the I/Q down-converter](doc/iqrx_irr.png)

## Trim procedure

The tester trims each part at about 27 C and 1.2 V. It reads the reflection of the RF port at 3.432 GHz for each of the eight codes, four complex readings of Gamma a code with the RF phase at 0, 90, 180 and 270 degrees against the LO. The selection (`dayring/trim.py`) forms the mean of each code's four readings, which cancels the image term and the LO leakage, and picks the code whose mean has the lowest |Gamma|, compared after rounding to 0.01 dB. A tie goes to the lower code, which keeps the shunt resistance higher and the conversion loss lower. One reading alone is never used, because its image term (about 0.08 to 0.10 in Gamma) is several code steps.

```
make trim READINGS=tests/cases/trim_good.txt    # prints code = 3
```

### Readings file

The file is plain text with one reading a line and four fields separated by blanks. Everything after `#` is a comment, and blank lines are skipped. The lines can come in any order.

| Field | Contents |
|---|---|
| 1 | code, an integer from 0 to 7 |
| 2 | RF phase against the LO in degrees, one of 0, 90, 180 and 270 |
| 3 | real part of Gamma |
| 4 | imaginary part of Gamma |

```
# Dayring trim readings at 3.432 GHz, 27 C, 1.2 V
# code  phase  re(Gamma)  im(Gamma)
0   0 -2.090615079e-03 -1.310933578e-01
0  90 +1.244537813e-01 -6.645441834e-03
0 180 -1.977209623e-03 -1.311062125e-01
0 270 +1.244610246e-01 -6.661236118e-03
1   0 -2.231642530e-02 -1.233564648e-01
...
```

Every code must have exactly the four phases. The procedure stops with a message that names the line or the code, exits non-zero and prints no code when the file is empty or holds only comments, when a code or a phase is missing, when a reading is repeated, when a line does not have four fields, or when a code, phase or part of Gamma cannot be read or is not finite (`nan`, `inf`). `tests/cases/trim_good.txt` is the file that the trim testbench wrote at typ, and the other `tests/cases/trim_*.txt` files are the refused cases that `tests/test_trim.py` runs.

### Readings from the netlist

`make trim CORNER=slow_hot` runs the trim testbench at that corner through `signoff sim` and prints the readings table and the picked code from the readings file that the testbench wrote (`build/trim/CORNER/spec/trim/CORNER/readings.txt`). The table marks the picked code with `*` and gives each code's four readings, their mean and the rounded |Gamma| in dB.

`make trim CORNER=typ SAMPLE=7` does the same for mismatch sample 7. `signoff sim` cannot run one chosen sample: `--samples N` runs the nominal case and samples 1 to N (and needs N of at least 2), so the target runs N + 1 trim testbenches on two cores and then prints sample N's table.

### Trim on mismatch samples

`make trim-mismatch` runs the trim on fixed-seed mismatch samples at typ on the extracted core (12 samples of signoff seed 0 by default, set by `MISMATCH_SAMPLES` and `MISMATCH_SEED`). The testbench trim_record (`dayring/trimrecord.py`) picks the code as the trim testbench does, reads the band S11 at all eight codes and the LO leakage on the same header, and the leakage testbench runs on the same seeds. The table then checks that both runs simulated the same part and lists, for each sample, the picked code, the code with the best band S11, S11 after trim and the LO leakage. On the 12 samples of the run on commit ddf3e77, with every leaf drawn, the pick is the band-best code every time, with S11 after trim of -20.34 dB at worst and LO leakage of -44.4 dBm at worst. The record and its reading are in the document Trim on mismatch samples.

### Trim testbench

The trim testbench (`dayring/trimbench.py`, deck `tb/trim.sp`) works on the whole mixer, so it takes every figure from dayring_core as a whole and runs unchanged on the extracted core. At each corner it does the following:

1. It writes a copy of the corner's header with `.temp 27` and `vdd=1.2`, and every run checks in its log that the temperature and supply took.
2. One reading run lets the LO bias settle for 35 LO periods and then steps TRIM through the eight codes, four phases a code, in segments of 8 LO periods (84.8 ns in all). The last 3 periods of each segment are read. TRIM is driven from PWL levels through 1 kohm.
3. The readings go to `readings.txt` in the readings-file format, and the code is picked from that file by the same selection as on the tester.
4. A short run with EN low, which holds both gate nets low, gives R(TRIM) at the picked code. Zring is 1/(Y with the LO running minus Y with EN low).
5. At the corner's own temperature and supply, S11 is read at the eight band tones at TRIM = 4 and at the picked code. Each of the two S11 runs holds the lower of the two codes for its first window, then steps TRIM and reads the other code 3 ns later. S11 at 3.432 GHz comes from a four-phase reading run of the same two codes, or from step 2 where the corner is at 27 C and 1.2 V. Conversion loss is read at the picked code.

| Figure | Meaning |
|---|---|
| code | the picked code |
| s11_worst_db | band-worst S11 at the picked code (row s11_trimmed) |
| conversion_loss_db | conversion loss at the picked code (row conversion_loss) |
| s11_untrimmed_db | band-worst S11 at TRIM = 4, the value before trim |
| s11_lo_db | S11 at 3.432 GHz at the picked code, four-phase mean |
| r_trim_ohm | 1/Re Y of the port with EN low at the picked code, 27 C and 1.2 V |
| re_zring_ohm | Re Zring at the picked code, 27 C and 1.2 V |
| reading_drift | largest change of a reading against the window 2 LO periods earlier in its segment |

The figures of the trim testbench at every corner are in [Results](#results). Before the core was drawn, `signoff sim signoff/dayring.toml trim` on the schematic netlists picked code 3 at typ and code 5 at slow_hot. On the extracted core one command takes about 4 minutes at typ and 5.5 minutes at slow_hot on one core (`signoff sim signoff/dayring.toml trim --corner typ` and `--corner slow_hot`, with other runs sharing the machine), so the testbench's `minutes` is 8.

The 8-period segments were checked at typ against the same reading run with `READING_SEGMENT_PERIODS` set to 16. The means agree within 1.0e-4 in Gamma (0.008 dB) with nearly the same offset at every code, and both pick code 3. The S11 window after the TRIM step (code 4 at typ) read a band-worst S11 of -20.799 dB, against -20.798 dB from the earlier form of the testbench, which held TRIM = 4 for the whole run.

## Real-number model

`model/dayring_model.sv` forms the port voltage from the source EMF through Zin(TRIM) = R(TRIM) || Zring, applies the ring's a1 v + a3 v^3, commutates it with a unit square wave at 3.432 GHz and brings it to the load through a single pole that has the IF network's gain at 132 MHz. It runs in Icarus at 64 samples a LO period and reads its parameters from a file that the model testbench writes. A missing or unreadable parameter stops it with `$fatal` and a message that names the line, and the testbench command then fails. The model testbench (`dayring/modelbench.py`) takes every parameter from the core at the corner and TRIM = 4, runs the whole mixer's gain and a short two-tone run on transistors, and compares the model with both. The equations, the source of each parameter and the figures at every corner are in the document Real-number model, and the reason why a3 comes from two-tone IM3 rather than from compression is in the failure note on the model's a3.

| Corner | a3 | model gain (dB) | transistor gain (dB) | gain error (dB) | model IIP3 (dBm) | two-tone IIP3 on transistors, -16 / -10 dBm (dBm) | IIP3 difference (dB) | IM3 slope |
|---|---|---|---|---|---|---|---|---|
| typ | -0.117 | -9.785 | -9.789 | 0.005 | 17.14 | 17.39 / 17.00 | 0.24 | 3.13 |
| slow_hot | -0.206 | -10.255 | -10.261 | 0.005 | 13.42 | 13.52 / 13.33 | 0.10 | 3.06 |
| slow_cold | -0.249 | -9.969 | -9.975 | 0.006 | 12.91 | 12.94 / 12.84 | 0.07 | 3.03 |
| fast_cold | -0.067 | -9.563 | -9.567 | 0.004 | 20.36 | 20.70 / 20.24 | 0.34 | 3.15 |

These come from the model testbench in the clean-clone CI run of commit 947be87, with all four leaves extracted and their fingers folded. The model document gives the figures of the model testbench run on commit ddf3e77, on netlists whose fingers were merged with ng. IIP3 is a model figure. The 242.4 ns transistor record at the specification's tones (document Long transistor records, section Two-tone IIP3, run on commit ddf3e77 on those netlists) gives 17.24, 13.55 and 12.99 dBm at typ, slow_hot and slow_cold with -10 dBm a tone, within 0.13 dB of the model of the CI run at each corner.
