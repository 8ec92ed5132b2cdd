"""Dayring band-group testbench: the band-group trim pick, then each band's S11 and loss at that code."""

import sys

from .bench import BAND_LOS, TESTER_TEMP, TESTER_VDD, TRIM_CODES, band_tones
from .measure import MeasureError, worst
from .post import emit
from .trim import band_select, read_band_readings, write_band_readings
from .trimbench import (
    Conditions,
    Runner,
    band_with_lo,
    loss_at,
    reading_run,
    run_command,
    signoff_run,
    tester_conditions,
)

BANDS = tuple(sorted(BAND_LOS))
LOSS_OFFSET = 132e6


def band_group_pick(runner, folder, tester, source):
    """Readings of all eight codes at each band's LO, written to readings.txt, and the code
    picked from that file."""
    readings = {}
    drift = 0.0
    for band in BANDS:
        readings[band], band_drift = reading_run(runner, f"reading_band{band}", tester,
                                                 list(TRIM_CODES), BAND_LOS[band])
        drift = max(drift, band_drift)

    path = folder / "readings.txt"
    frequencies = ", ".join(f"{BAND_LOS[band] / 1e9:g}" for band in BANDS)
    write_band_readings(path, readings, comments=[
        f"Dayring band-group trim readings at {frequencies} GHz, {TESTER_TEMP:g} C, {TESTER_VDD:g} V",
        f"Written by {source}",
    ])
    code, _ = band_select(read_band_readings(path, BANDS))
    return code, readings, drift


def band_group_bench(folder, header_path, netlist, temp, vdd, source):
    runner = Runner(folder, netlist)
    corner = Conditions(f"{temp:g} C, {vdd:g} V", header_path, temp, vdd)
    tester = tester_conditions(folder, header_path)

    # band-group readings at the tester's temperature and supply
    code, readings, drift = band_group_pick(runner, folder, tester, source)
    emit("code", code)

    # each band at the corner's own temperature and supply
    for band in BANDS:
        lo = BAND_LOS[band]
        s11, band_drift = band_with_lo(runner, corner, tester, readings[band], [code], lo,
                                       band_tones(band), prefix=f"band{band}_")
        drift = max(drift, band_drift)
        _, s11_worst = worst(s11[code])
        emit(f"band{band}_s11_worst_db", s11_worst)
        emit(f"band{band}_s11_lo_db", s11[code][lo])
        emit(f"band{band}_conversion_loss_db",
             loss_at(runner, corner, code, lo + LOSS_OFFSET, f_lo=lo, name=f"band{band}_loss"))
    emit("reading_drift", drift)


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv

    def bench():
        if arguments:
            raise MeasureError(f"the band-group testbench takes no arguments, got {' '.join(arguments)}")
        folder, header, netlist, temp, vdd, source = signoff_run()
        band_group_bench(folder, header, netlist, temp, vdd, f"the band_group testbench at {source}")

    return run_command(bench)


if __name__ == "__main__":
    sys.exit(main())
