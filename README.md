# Dayring

Dayring is the I-path down-conversion mixer of a zero-IF MB-OFDM band #1 receiver, a hard macro in IHP SG13G2 with 1.2 V devices only. It is a double-balanced passive ring of four sg13_lv NMOS switches. The RF port is matched to 100 ohm differential by a trimmed rppd shunt instead of an LC network, and the ring carries no DC current. Its DC level is ground, set through the centre tap of that shunt. The only supply current is that of the two LO buffers, which square the 0 dBm LO into rail-to-rail gate drive.

```
             +------------------ dayring_core ------------------+
 RFP o-------+--[ dayring_match ]--+                             |
             |  fixed rppd, centre |      +--[ dayring_ring ]--+ |    +--[ dayring_ifnet ]--+
             |  tap to VSS, three  +------+ M1..M4, body VSS   +-+----+ 30 ohm series rppd, +--o IFP, IFN
 RFN o-------+  binary segments    |      +---------+----------+ |    | 3 pF cmim across    |   (100 ohm || 0.5 pF)
             |  (TRIM2..0)         |                | gates      |    +---------------------+
             +---------------------+----------------|------------+
 LOP o--[ dayring_lobias ]--[ dayring_lochain ]-----+ LOP_G (M1, M3)
 LON o--[ dayring_lobias ]--[ dayring_lochain ]-----+ LON_G (M2, M4)
 EN  o---- powers both LO buffers; low holds LOP_G = LON_G = 0
```

The IF network starts with a series resistor in each line, so the sum product and the LO harmonics at the ring see about 30 ohm instead of a capacitor's short. That keeps the ring's input impedance between about 120 and 190 ohm over the corners, and the shunt array then brings the port to 100 ohm. Each trim bit adds shunt conductance, and its switch sits at the differential midpoint of its segment, where it sees no RF.

## Results

Figures from `signoff run signoff/dayring.toml` as `.ci/run` ran it on a clean clone on 2026-12-24, on the schematic netlists (no layout is extracted yet), at the corners typ (tt, 1.2 V, 27 C), slow_hot (ss, 1.08 V, 85 C, passives wcs), slow_cold (ss, 1.08 V, -40 C, passives wcs) and fast_cold (ff, 1.32 V, -40 C, passives bcs). LO leakage is the worst of 30 fixed-seed mismatch samples at typ.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole mixer down-converts at typical (conversion loss) | at most 13 | 9.7794 | dB | typ | 9.7794 | 9.7794 | met on the schematic |
| Conversion loss at the trimmed code, RF 3.564 GHz at -30 dBm, LO 0 dBm, IF into 100 ohm with 0.5 pF | at most 13 | 10.222 | dB | slow_hot | 9.5784 | 10.222 | met on the schematic |
| S11 from 3.168 to 3.696 GHz after trim, from the transient with the LO running | at most -10 | -18.024 | dB | fast_cold | -20.798 | -18.024 | met on the schematic |
| Input 1 dB compression point at the slow corners | at least -3 | 2.9985 | dBm | slow_cold | 2.9985 | 3.2433 | met on the schematic |
| LO power at the RF port, worst of a fixed-seed mismatch run at typical | at most -30 | -40.736 | dBm | typ sample 3 | -61.707 | -40.736 | met on the schematic |
| Supply power with the LO running, typical, 1.2 V | at most 12 | 7.6161 | mW | typ | 7.6161 | 7.6161 | met on the schematic |
| IIP3 with tones at 3.564 and 3.568125 GHz (model) | at least 0 |  | dBm |  |  |  | not measured |
| Model conversion gain against the transistors, absolute difference | at most 0.5 |  | dB |  |  |  | not measured |
| Phase margin of the self-bias feedback loop of the LO input stage | at least 60 | 77.466 | deg | slow_cold | 77.466 | 81.516 | met on the schematic |
| Time from EN rising until the duty of both ring gates stays within 50 +- 3 % | at most 1000 | 9.0674 | ns | slow_hot | 4.984 | 9.0674 | met on the schematic |
| IIP3 stretch goal (model) | at least 5 |  | dBm |  |  |  | not measured (stretch) |
| SSB noise figure, an estimate from .noise with the switches frozen in each LO phase | at most 12 | 9.5608 | dB | slow_hot | 9.1294 | 9.5608 | met on the schematic (stretch) |

The noise figure is an estimate from `.noise` with the switches frozen in each LO phase, scaled by the square-wave conversion gain (2/pi)^2, because ngspice has no periodic noise analysis. Until the trim procedure exists, the trim testbench holds TRIM = 4, so the S11 and conversion-loss rows are judged at that code. The IIP3 and model rows have no figure because the real-number model is not built yet. Every open item is listed in `signoff/pending`, and `make check` prints that list after the sign-off run.

That CI run took 3 min 34 s of wall time on 8 cores and 21 min of CPU time, the Debian installs and pytest included, with about 0.9 million time points saved by its transient runs, the planted fault included.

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
make check    # pytest, then signoff run on every configuration in signoff/
```

`make sim BENCH=trim CORNER=slow_hot` runs one testbench at one corner. The project needs these tools on the machine:

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list. |
| ngspice 45 | every testbench, with the kit's OSDI models |
| IHP SG13G2 kit under `$PDK_ROOT` | sg13_lv_nmos, sg13_lv_pmos, rppd and cmim |
| Python 3 with NumPy and pytest | the measurement code in `dayring/` and its tests |

`.ci/run` installs the Debian packages it needs and calls `make check`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, with the upper levels `dayring_lobuf` and `dayring` |
| `tb/` | the plain ngspice testbenches |
| `dayring/` | measurement code (spectral lines, reflection, P1dB, duty and settling) and the trim testbench command |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest cases, their inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | the design review table and one note for each design failure met |

## Testbenches

| Testbench | What it does | Figures |
|---|---|---|
| mixer | whole mixer at TRIM = 4, tones at 3.564 and 3.696 GHz at -30 dBm, 25 ns | conversion_loss_db, sum_rejection_db, if_rolloff_db |
| trim | S11 at nine frequencies from two 25 ns runs and the four-phase reading at 3.432 GHz, then conversion loss | s11_worst_db, conversion_loss_db, code, re_zring_ohm |
| compression | TRIM = 0, one tone stepped from -30 to +9 dBm, one coherent 7.576 ns window a step | p1db_dbm |
| leakage | LO only, power at 3.432 GHz into both 50 ohm halves of the RF source | lo_at_rf_dbm, if_dc_offset_mv |
| power | supply current averaged over 25 LO periods | total_mw |
| loop | self-bias loop opened between OUT and FB, voltage and current injection combined | phase_margin_deg, unity_gain_mhz |
| startup | EN stepped at 5 ns with the LO running, 60 ns | settle_ns, off_current_ua |
| noise | `.noise` with the switches frozen in each phase, an estimate | nf_ssb_db, nf_frozen_db, rppd_noise_ratio |

Sources feed every input through its real impedance, TRIM and EN are driven through 1 kohm, and the IF pins see the 100 ohm and 0.5 pF of the next stage. Wire loads are estimated as capacitors in `spice/dayring.spice` until the core is drawn.
