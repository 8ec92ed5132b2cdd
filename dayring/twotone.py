"""Dayring two-tone testbench on transistors: IM3 over one coherent 242.4 ns window."""

import math
import os
import sys

from .bench import F_LO, LOAD_OHMS, SOURCE_OHMS, UNTRIMMED_CODE
from .measure import MeasureError, available_dbm, dbm, lines
from .post import differential, emit
from .trimbench import Conditions, Runner, run_command, signoff_run, tone_sources
from .waves import read_wrdata

# tones 4.125 MHz apart, so 242.4242 ns holds whole periods of both, of the LO and of every product
TONES = (3.564e9, 3.568125e9)
SPACING = TONES[1] - TONES[0]
WINDOW = 1 / SPACING
SETTLE = 30e-9
CODE = UNTRIMMED_CODE
SAVED = ("v(srp)", "v(srn)", "v(ifp)", "v(ifn)")
WAVES_FILE = "two_tone.txt"

# the level set on the sources and the one read back from the EMF agree far closer than this
LEVEL_TOLERANCE_DB = 0.01


def if_lines(tones=TONES):
    """IF frequencies of the two fundamentals and of the lower and upper IM3 products."""
    low, high = sorted(tones)
    if low <= F_LO:
        raise MeasureError(f"tones {low:g} and {high:g} Hz are not both above the LO")
    return (low - F_LO, high - F_LO, 2 * low - high - F_LO, 2 * high - low - F_LO)


def iip3_dbm(tone_dbm, fundamental_out_dbm, im3_out_dbm):
    """Input IP3 from one level: IM3 referred to the input by the conversion gain of the same run."""
    for name, value in (("tone level", tone_dbm), ("fundamental", fundamental_out_dbm),
                        ("IM3", im3_out_dbm)):
        if value is None or not math.isfinite(value):
            raise MeasureError(f"{name} is {value!r} dBm")
    if im3_out_dbm >= fundamental_out_dbm:
        raise MeasureError(f"IM3 {im3_out_dbm:.2f} dBm is not below the fundamental "
                           f"{fundamental_out_dbm:.2f} dBm")
    gain = fundamental_out_dbm - tone_dbm
    im3_in = im3_out_dbm - gain
    return tone_dbm + (tone_dbm - im3_in) / 2


def two_tone_figures(waves, start, stop, tones=TONES):
    """Figures of one two-tone run over [start, stop]: the level of the first tone (dBm available),
    the fundamental of that tone at the IF (dBm into the load), both IM3 lines, and IIP3 from the
    higher IM3 line."""
    emf = lines(waves.time, differential(waves, "v(srp)", "v(srn)"), sorted(tones), start, stop,
                label="RF EMF")
    output = lines(waves.time, differential(waves, "v(ifp)", "v(ifn)"), if_lines(tones), start,
                   stop, label="IF")
    levels = [available_dbm(line, SOURCE_OHMS) for line in emf]
    if abs(levels[0] - levels[1]) > LEVEL_TOLERANCE_DB:
        raise MeasureError(f"the tones are {levels[0]:.3f} and {levels[1]:.3f} dBm, not equal")
    fundamental, _, im3_low, im3_high = (dbm(line, LOAD_OHMS) for line in output)
    im3 = max(im3_low, im3_high)
    return {
        "tone_dbm": levels[0],
        "fundamental_out_dbm": fundamental,
        "gain_db": fundamental - levels[0],
        "im3_low_out_dbm": im3_low,
        "im3_high_out_dbm": im3_high,
        "im3_out_dbm": im3,
        "iip3_dbm": iip3_dbm(levels[0], fundamental, im3),
    }


def window():
    """(start, stop) of the window read, which ends the run."""
    return SETTLE, SETTLE + WINDOW


def requested_level():
    value = os.environ.get("SIGNOFF_TONE_DBM")
    if value is None:
        raise MeasureError("no tone level: run with --at tone_dbm=LEVEL (dBm available per tone)")
    try:
        level = float(value)
    except ValueError:
        raise MeasureError(f"tone_dbm = {value!r} is not a number") from None
    if not math.isfinite(level):
        raise MeasureError(f"tone_dbm = {value!r} is not finite")
    return level


def two_tone_bench(folder, header_path, netlist, temp, vdd, level):
    runner = Runner(folder, netlist)
    corner = Conditions(f"{temp:g} C, {vdd:g} V", header_path, temp, vdd)
    start, stop = window()
    name = WAVES_FILE.removesuffix(".txt")
    runner.transient(name, corner, f"two tones at {level:g} dBm each, code {CODE}",
                     tone_sources([(freq, level, 0.0) for freq in TONES]), [(0.0, CODE)], stop,
                     start - 0.2e-9, saved=SAVED)
    figures = two_tone_figures(read_wrdata(folder / WAVES_FILE, names=SAVED), start, stop, TONES)
    if abs(figures["tone_dbm"] - level) > LEVEL_TOLERANCE_DB:
        raise MeasureError(f"tones read {figures['tone_dbm']:.3f} dBm, set to {level:g} dBm")
    emit("code", CODE)
    for key, value in figures.items():
        emit(key, value)


def main():
    def bench():
        level = requested_level()
        folder, header, netlist, temp, vdd, _ = signoff_run()
        two_tone_bench(folder, header, netlist, temp, vdd, level)

    return run_command(bench)


if __name__ == "__main__":
    sys.exit(main())
