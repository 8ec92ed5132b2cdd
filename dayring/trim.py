"""Production trim: the pick of TRIM[2:0] from the four-phase readings at 3.432 GHz."""

import argparse
import math
import sys
from pathlib import Path

from .bench import TRIM_CODES, TRIM_PHASES
from .measure import MeasureError, four_phase_gamma, s11_db
from .waves import read_text

STEPS_PER_DB = 100
FIELDS = "code, phase in degrees, real and imaginary part of Gamma"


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


def coded_lines(text, name, width, layout):
    """Line number, place, code and fields of each data line of a per-code file."""
    for number, row in enumerate(text.splitlines(), 1):
        where = f"{name}: line {number}"
        fields = row.split("#", 1)[0].split()
        if not fields:
            continue
        if len(fields) != width:
            raise MeasureError(f"{where}: {len(fields)} fields, expected {width} ({layout})")

        code = integer_field(fields[0], "code", where)
        if code not in TRIM_CODES:
            raise MeasureError(f"{where}: code {code} is outside {TRIM_CODES[0]} to {TRIM_CODES[-1]}")
        yield number, where, code, fields


def parse_readings(text, name="readings"):
    """{code: {phase: Gamma}} from the text of a readings file, every code and phase checked."""
    readings = {}
    seen = {}
    for number, where, code, fields in coded_lines(text, name, 4, FIELDS):
        phase = number_field(fields[1], "phase", where)
        if phase not in TRIM_PHASES:
            raise MeasureError(f"{where}: phase {fields[1]} is not one of 0, 90, 180, 270 degrees")
        phase = int(phase)
        real = number_field(fields[2], "real part", where)
        imag = number_field(fields[3], "imaginary part", where)

        if (code, phase) in seen:
            raise MeasureError(
                f"{where}: code {code} at {phase} degrees repeats line {seen[code, phase]}"
            )
        seen[code, phase] = number
        readings.setdefault(code, {})[phase] = complex(real, imag)

    if not readings:
        raise MeasureError(f"{name}: no readings (the file is empty or all comments)")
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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dayring.trim",
                                     description="Pick the trim code from a readings file.")
    parser.add_argument("readings", help="readings file, one reading a line: " + FIELDS)
    parser.add_argument("--table", action="store_true",
                        help="print the readings, the mean and |Gamma| of every code as well")
    arguments = parser.parse_args(argv)
    try:
        readings = read_readings(arguments.readings)
        picked, averaged = select(readings)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if arguments.table:
        print(table(readings, averaged, picked))
    print(f"code = {picked}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
