"""Production trim: the pick of TRIM[2:0] from the four-phase readings at 3.432 GHz, or at the
LO of each band of band group 1."""

import argparse
import math
import sys
from pathlib import Path

from .bench import BAND_LOS, TRIM_CODES, TRIM_PHASES
from .measure import MeasureError, four_phase_gamma, s11_db
from .waves import read_text

STEPS_PER_DB = 100
FIELDS = "code, phase in degrees, real and imaginary part of Gamma"
BAND_FIELDS = "band, " + FIELDS


# reading the file

def integer_field(field, what, where):
    try:
        return int(field)
    except ValueError:
        raise MeasureError(f"{where}: {what} {field!r} is not an integer") from None


def number_field(field, what, where):
    try:
        value = float(field)
    except ValueError:
        raise MeasureError(f"{where}: {what} {field!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{where}: {what} {field!r} is not finite")
    return value


def data_lines(text, name, width, layout):
    """Line number, place and fields of each line that is not blank or a comment."""
    for number, row in enumerate(text.splitlines(), 1):
        where = f"{name}: line {number}"
        fields = row.split("#", 1)[0].split()
        if not fields:
            continue
        if len(fields) != width:
            raise MeasureError(f"{where}: {len(fields)} fields, expected {width} ({layout})")
        yield number, where, fields


def code_field(field, where):
    code = integer_field(field, "code", where)
    if code not in TRIM_CODES:
        raise MeasureError(f"{where}: code {code} is outside {TRIM_CODES[0]} to {TRIM_CODES[-1]}")
    return code


def coded_lines(text, name, width, layout):
    """Line number, place, code and fields of each data line of a per-code file."""
    for number, where, fields in data_lines(text, name, width, layout):
        yield number, where, code_field(fields[0], where), fields


def phase_reading(fields, where):
    """(phase, Gamma) from the phase, real and imaginary fields of a line."""
    phase = number_field(fields[0], "phase", where)
    if phase not in TRIM_PHASES:
        raise MeasureError(f"{where}: phase {fields[0]} is not one of 0, 90, 180, 270 degrees")
    real = number_field(fields[1], "real part", where)
    imag = number_field(fields[2], "imaginary part", where)
    return int(phase), complex(real, imag)


def missing_readings(readings):
    """What is missing of every code's four phases, one entry a code."""
    missing = []
    for code in TRIM_CODES:
        phases = readings.get(code, {})
        if not phases:
            missing.append(f"code {code} has no readings")
        elif len(phases) < len(TRIM_PHASES):
            absent = ", ".join(str(phase) for phase in TRIM_PHASES if phase not in phases)
            missing.append(
                f"code {code} has {len(phases)} of the four phases (none at {absent} degrees)"
            )
    return missing


def parse_readings(text, name="readings"):
    """{code: {phase: Gamma}} from the text of a readings file, every code and phase checked."""
    readings = {}
    seen = {}
    for number, where, code, fields in coded_lines(text, name, 4, FIELDS):
        phase, gamma = phase_reading(fields[1:], where)
        if (code, phase) in seen:
            raise MeasureError(
                f"{where}: code {code} at {phase} degrees repeats line {seen[code, phase]}"
            )
        seen[code, phase] = number
        readings.setdefault(code, {})[phase] = gamma

    if not readings:
        raise MeasureError(f"{name}: no readings (the file is empty or all comments)")
    missing = missing_readings(readings)
    if missing:
        raise MeasureError(f"{name}: " + "; ".join(missing))
    return readings


def read_readings(path):
    path = Path(path)
    text = read_text(path)
    return parse_readings(text, str(path))


def write_readings(path, readings, comments=()):
    lines = [f"# {comment}" for comment in comments]
    lines.append("# code  phase  re(Gamma)  im(Gamma)")
    for code in sorted(readings):
        for phase in TRIM_PHASES:
            gamma = complex(readings[code][phase])
            lines.append(f"{code} {phase:3d} {gamma.real:+.9e} {gamma.imag:+.9e}")
    Path(path).write_text("\n".join(lines) + "\n")


# band-group readings

def parse_bands(text):
    """Sorted band numbers from a list such as 1,2,3."""
    bands = []
    for field in text.split(","):
        band = integer_field(field.strip(), "band", "bands")
        if band not in BAND_LOS:
            raise MeasureError(f"bands: band {band} is not one of {', '.join(map(str, BAND_LOS))}")
        if band in bands:
            raise MeasureError(f"bands: band {band} is given twice")
        bands.append(band)
    return tuple(sorted(bands))


def parse_band_readings(text, bands, name="readings"):
    """{band: {code: {phase: Gamma}}} from the text of a band-group readings file, every band,
    code and phase checked."""
    readings = {band: {} for band in bands}
    seen = {}
    for number, where, fields in data_lines(text, name, 5, BAND_FIELDS):
        band = integer_field(fields[0], "band", where)
        if band not in readings:
            raise MeasureError(
                f"{where}: band {band} is not one of the bands read ({', '.join(map(str, bands))})"
            )
        code = code_field(fields[1], where)
        phase, gamma = phase_reading(fields[2:], where)
        if (band, code, phase) in seen:
            raise MeasureError(f"{where}: band {band}, code {code} at {phase} degrees "
                               f"repeats line {seen[band, code, phase]}")
        seen[band, code, phase] = number
        readings[band].setdefault(code, {})[phase] = gamma

    if not seen:
        raise MeasureError(f"{name}: no readings (the file is empty or all comments)")
    missing = []
    for band in bands:
        if not readings[band]:
            missing.append(f"band {band} has no readings")
        else:
            missing += [f"band {band}, {entry}" for entry in missing_readings(readings[band])]
    if missing:
        raise MeasureError(f"{name}: " + "; ".join(missing))
    return readings


def read_band_readings(path, bands):
    path = Path(path)
    return parse_band_readings(read_text(path), bands, str(path))


def write_band_readings(path, readings, comments=()):
    lines = [f"# {comment}" for comment in comments]
    lines.append("# band  code  phase  re(Gamma)  im(Gamma)")
    for band in sorted(readings):
        for code in sorted(readings[band]):
            for phase in TRIM_PHASES:
                gamma = complex(readings[band][code][phase])
                lines.append(f"{band} {code} {phase:3d} {gamma.real:+.9e} {gamma.imag:+.9e}")
    Path(path).write_text("\n".join(lines) + "\n")


# selection

def means(readings):
    return {code: four_phase_gamma(readings[code]) for code in sorted(readings)}


def score(gamma):
    """|Gamma| in hundredths of a dB, rounded, which is what the pick compares."""
    value = s11_db(gamma)
    if math.isinf(value):
        return value
    return round(value * STEPS_PER_DB)


def pick(gammas):
    """Code with the lowest rounded |Gamma|, the lower code on a tie."""
    if not gammas:
        raise MeasureError("no codes to pick from")
    scores = {code: score(gammas[code]) for code in sorted(gammas)}
    return min(scores, key=scores.__getitem__)


def select(readings):
    """(picked code, mean Gamma by code)."""
    averaged = means(readings)
    return pick(averaged), averaged


def band_worst(averaged):
    """{code: worst rounded |Gamma| over the bands} from {band: {code: mean Gamma}}."""
    codes = sorted(set.intersection(*(set(by_code) for by_code in averaged.values())))
    return {code: max(score(averaged[band][code]) for band in averaged) for code in codes}


def band_select(readings):
    """(picked code, mean Gamma by band and code) of a band group: the code whose worst band
    is lowest, the lower code on a tie."""
    if not readings:
        raise MeasureError("no bands to pick from")
    averaged = {band: means(readings[band]) for band in sorted(readings)}
    worst = band_worst(averaged)
    if not worst:
        raise MeasureError("no codes to pick from")
    return min(worst, key=worst.__getitem__), averaged


# report

def _complex(value):
    return f"{value.real:+.4f}{value.imag:+.4f}j"


def table(readings, averaged, picked):
    header = ["code"] + [f"{phase} deg" for phase in TRIM_PHASES] + ["mean", "dB"]
    rows = [header]
    for code in sorted(readings):
        mark = "*" if code == picked else ""
        rows.append(
            [f"{code}{mark}"]
            + [_complex(readings[code][phase]) for phase in TRIM_PHASES]
            + [_complex(averaged[code]), f"{score(averaged[code]) / STEPS_PER_DB:.2f}"]
        )
    widths = [max(len(row[column]) for row in rows) for column in range(len(header))]
    return "\n".join(
        "  ".join(cell.rjust(width) for cell, width in zip(row, widths)) for row in rows
    )


def band_table(averaged, picked):
    bands = sorted(averaged)
    header = ["code"]
    for band in bands:
        header += [f"band {band} mean", f"band {band} dB"]
    header.append("worst dB")
    rows = [header]
    worst = band_worst(averaged)
    for code in sorted(worst):
        row = [f"{code}{'*' if code == picked else ''}"]
        for band in bands:
            gamma = averaged[band][code]
            row += [_complex(gamma), f"{score(gamma) / STEPS_PER_DB:.2f}"]
        row.append(f"{worst[code] / STEPS_PER_DB:.2f}")
        rows.append(row)
    widths = [max(len(row[column]) for row in rows) for column in range(len(header))]
    return "\n".join(
        "  ".join(cell.rjust(width) for cell, width in zip(row, widths)) for row in rows
    )


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dayring.trim",
                                     description="Pick the trim code from a readings file.")
    parser.add_argument("readings", help="readings file, one reading a line: " + FIELDS
                        + " (with --bands: " + BAND_FIELDS + ")")
    parser.add_argument("--bands", metavar="LIST",
                        help="bands of band group 1 read at their own LO, such as 1,2,3")
    parser.add_argument("--table", action="store_true",
                        help="print the readings, the mean and |Gamma| of every code as well")
    arguments = parser.parse_args(argv)
    try:
        if arguments.bands is None:
            readings = read_readings(arguments.readings)
            picked, averaged = select(readings)
            report = table(readings, averaged, picked)
        else:
            readings = read_band_readings(arguments.readings, parse_bands(arguments.bands))
            picked, averaged = band_select(readings)
            report = band_table(averaged, picked)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if arguments.table:
        print(report)
    print(f"code = {picked}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
