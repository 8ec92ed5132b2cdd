"""Frequencies, levels and terminations shared by the Dayring testbenches."""

# frequencies
F_LO = 3.432e9
F_RF = 3.564e9
F_EDGE = 3.696e9
F_IF = F_RF - F_LO
IF_PERIOD = 1 / F_IF
LO_PERIOD = 1 / F_LO

# band group 1, LO at each band centre, every one a multiple of 132 MHz
BAND_LOS = {1: 3.432e9, 2: 3.960e9, 3: 4.488e9}
BAND_HALF_SPAN = 264e6
GRID = 66e6

# terminations
SOURCE_OHMS = 100.0
LOAD_OHMS = 100.0
LO_EMF_PEAK = 0.447

# S11 tones on the 66 MHz grid, two runs of four
# No two tones of one run are images of each other about the LO
LOW_TONES = (3.168e9, 3.234e9, 3.300e9, 3.366e9)
HIGH_TONES = (3.498e9, 3.564e9, 3.630e9, 3.696e9)

# RF levels in dBm available
S11_DBM = -20.0
READING_DBM = -10.0
LOSS_DBM = -30.0

# trim
TRIM_CODES = tuple(range(8))
TRIM_PHASES = (0, 90, 180, 270)
UNTRIMMED_CODE = 4
TESTER_TEMP = 27.0
TESTER_VDD = 1.2

# ring gates
GATE_THRESHOLD = 0.35

# The LO changes band within the MB-OFDM guard interval (High Rate Ultra Wideband PHY and MAC
# Standard, the sections on band groups and time-frequency codes).
GUARD_INTERVAL = 9.47e-9


def band_tones(band):
    """S11 tones of a band on the 66 MHz grid, below and above its LO, four each."""
    if band not in BAND_LOS:
        raise ValueError(f"band {band!r} is not one of {sorted(BAND_LOS)}")
    lo = BAND_LOS[band]
    steps = range(1, round(BAND_HALF_SPAN / GRID) + 1)
    low = tuple(sorted(float(round(lo - step * GRID)) for step in steps))
    high = tuple(float(round(lo + step * GRID)) for step in steps)
    return low, high
