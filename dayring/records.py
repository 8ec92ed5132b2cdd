"""Reader of the long transistor records in doc/records, from which the datasheet plots are drawn."""

import csv
import math

from .bench import BAND_LOS, F_LO, LOSS_DBM, TRIM_CODES
from .measure import MeasureError, p1db
from .trimrecord import BAND_TONES, band_gaps, band_worst
from .waves import read_text

CORNERS = ("typ", "slow_hot", "slow_cold", "fast_cold")
SIDEBANDS = ("lower", "upper")

COLUMNS = {
    "s11_band": ("corner", "code", "picked", "frequency_ghz", "s11_db"),
    "band_loss": ("corner", "code", "sideband", "rf_ghz", "if_mhz", "conversion_loss_db"),
    "band_group_loss": ("corner", "code", "band", "lo_ghz", "sideband", "rf_ghz", "if_mhz",
                        "conversion_loss_db"),
    "compression": ("corner", "code", "input_dbm", "gain_db", "output_dbm"),
}

# The records print frequencies to a few digits, so a tone or an IF is matched
# within these tolerances rather than exactly
TONE_TOLERANCE_GHZ = 1e-4
IF_TOLERANCE_MHZ = 0.5
OUTPUT_TOLERANCE_DB = 0.01


# fields

def corner_field(text, where):
    if text not in CORNERS:
        raise MeasureError(f"{where}: corner {text!r} is not one of {', '.join(CORNERS)}")
    return text


def code_field(text, where):
    try:
        code = int(text)
    except ValueError:
        raise MeasureError(f"{where}: code {text!r} is not an integer") from None
    if code not in TRIM_CODES:
        raise MeasureError(f"{where}: code {code} is outside {TRIM_CODES[0]} to {TRIM_CODES[-1]}")
    return code


def picked_field(text, where):
    if text not in ("0", "1"):
        raise MeasureError(f"{where}: picked {text!r} is neither 0 nor 1")
    return text == "1"


def sideband_field(text, where):
    if text not in SIDEBANDS:
        raise MeasureError(f"{where}: sideband {text!r} is neither lower nor upper")
    return text


def band_field(text, where):
    try:
        band = int(text)
    except ValueError:
        raise MeasureError(f"{where}: band {text!r} is not an integer") from None
    if band not in BAND_LOS:
        raise MeasureError(f"{where}: band {band} is not one of {', '.join(map(str, BAND_LOS))}")
    return band


def number_field(text, where, name):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{where}: {name} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{where}: {name} {text!r} is not finite")
    return value


FIELDS = {
    "corner": corner_field,
    "code": code_field,
    "picked": picked_field,
    "sideband": sideband_field,
    "band": band_field,
}


# rows

def parse_rows(text, kind, name):
    """Line number and typed fields of every data row, after the comments and the header."""
    columns = COLUMNS[kind]
    rows = []
    header = None
    for number, line in enumerate(text.splitlines(), 1):
        where = f"{name}: line {number}"
        if not line.strip():
            continue
        if line.lstrip().startswith("#"):
            if header is not None:
                raise MeasureError(f"{where}: comment after the header")
            continue

        fields = [field.strip() for field in next(csv.reader([line]))]
        if header is None:
            header = tuple(fields)
            if header != columns:
                raise MeasureError(
                    f"{where}: columns are {','.join(header)}, expected {','.join(columns)}"
                )
            continue
        if len(fields) != len(columns):
            raise MeasureError(f"{where}: {len(fields)} fields, expected {len(columns)}")

        row = {}
        for column, field in zip(columns, fields):
            parse = FIELDS.get(column)
            row[column] = parse(field, where) if parse else number_field(field, where, column)
        rows.append((number, row))

    if header is None:
        raise MeasureError(f"{name}: no header (the file is empty or all comments)")
    if not rows:
        raise MeasureError(f"{name}: no data rows")
    return rows


def unique(rows, key, name, what):
    seen = {}
    for number, row in rows:
        found = key(row)
        if found in seen:
            raise MeasureError(f"{name}: line {number}: {what(found)} repeats line {seen[found]}")
        seen[found] = number


# S11 over the band at every code

def band_tone(ghz, where):
    for tone in BAND_TONES:
        if abs(ghz - tone / 1e9) <= TONE_TOLERANCE_GHZ:
            return tone
    raise MeasureError(f"{where}: {ghz:g} GHz is not one of the nine band tones")


def parse_s11_band(text, name="s11_band"):
    """{corner: (picked code, {code: {frequency in Hz: S11 in dB}})}, every code and tone once."""
    rows = parse_rows(text, "s11_band", name)
    for number, row in rows:
        row["tone"] = band_tone(row["frequency_ghz"], f"{name}: line {number}")
    unique(rows, lambda row: (row["corner"], row["code"], row["tone"]), name,
           lambda key: f"{key[0]} code {key[1]} at {key[2] / 1e9:.3f} GHz")

    bands, marks = {}, {}
    for number, row in rows:
        corner, code = row["corner"], row["code"]
        bands.setdefault(corner, {}).setdefault(code, {})[row["tone"]] = row["s11_db"]
        marks.setdefault((corner, code), {})[row["picked"]] = number

    record = {}
    for corner in CORNERS:
        if corner not in bands:
            continue
        band = bands[corner]
        missing = band_gaps(band)
        if missing:
            raise MeasureError(f"{name}: {corner}: " + "; ".join(missing))

        picked = []
        for code in TRIM_CODES:
            flags = marks[corner, code]
            if len(flags) > 1:
                raise MeasureError(
                    f"{name}: {corner} code {code} is picked on line {flags[True]} "
                    f"and not on line {flags[False]}"
                )
            if True in flags:
                picked.append(code)
        if len(picked) != 1:
            raise MeasureError(
                f"{name}: {corner} has {len(picked)} picked codes "
                f"({', '.join(map(str, picked)) or 'none'}), expected exactly one"
            )
        record[corner] = (picked[0], band)
    return record


def read_s11_band(path):
    return parse_s11_band(read_text(path), str(path))


def trim_summary(record, before=4):
    """{corner: (picked code, band-worst S11 before trim, band-worst S11 after trim)}."""
    summary = {}
    for corner, (picked, band) in record.items():
        worst = band_worst(band)
        summary[corner] = (picked, worst[before], worst[picked])
    return summary


# conversion loss over the band

def check_sideband(row, lo_ghz, where):
    """The row's sideband and IF are those of its RF against the LO."""
    offset_mhz = 1e3 * (row["rf_ghz"] - lo_ghz)
    side = "upper" if offset_mhz > 0 else "lower"
    if row["sideband"] != side:
        raise MeasureError(
            f"{where}: RF {row['rf_ghz']:g} GHz lies in the {side} sideband, "
            f"not the {row['sideband']}"
        )
    if abs(row["if_mhz"] - abs(offset_mhz)) > IF_TOLERANCE_MHZ:
        raise MeasureError(
            f"{where}: IF {row['if_mhz']:g} MHz does not match RF {row['rf_ghz']:g} GHz "
            f"against the LO ({abs(offset_mhz):.3f} MHz)"
        )


def parse_band_loss(text, name="band_loss"):
    """{(corner, code): [(RF in GHz, IF in MHz, sideband, loss in dB), ...]} sorted by RF."""
    rows = parse_rows(text, "band_loss", name)
    for number, row in rows:
        check_sideband(row, F_LO / 1e9, f"{name}: line {number}")
    unique(rows, lambda row: (row["corner"], row["code"], round(row["rf_ghz"] / TONE_TOLERANCE_GHZ)),
           name, lambda key: f"{key[0]} code {key[1]} at {key[2] * TONE_TOLERANCE_GHZ:g} GHz")

    curves = {}
    for _, row in rows:
        curves.setdefault((row["corner"], row["code"]), []).append(
            (row["rf_ghz"], row["if_mhz"], row["sideband"], row["conversion_loss_db"])
        )
    for key, points in curves.items():
        if len(points) < 2:
            raise MeasureError(f"{name}: {key[0]} code {key[1]} has {len(points)} point, need 2")
        points.sort()
    return curves


def read_band_loss(path):
    return parse_band_loss(read_text(path), str(path))


# conversion loss over band group 1

def parse_band_group_loss(text, name="band_group_loss"):
    """{(corner, code): {band: [(RF in GHz, IF in MHz, sideband, loss in dB), ...]}} sorted by RF,
    one code a corner and every band at every corner."""
    rows = parse_rows(text, "band_group_loss", name)
    for number, row in rows:
        where = f"{name}: line {number}"
        lo_ghz = BAND_LOS[row["band"]] / 1e9
        if abs(row["lo_ghz"] - lo_ghz) > TONE_TOLERANCE_GHZ:
            raise MeasureError(f"{where}: LO {row['lo_ghz']:g} GHz is not the LO of band "
                               f"#{row['band']} ({lo_ghz:g} GHz)")
        check_sideband(row, lo_ghz, where)
    unique(rows, lambda row: (row["corner"], row["band"],
                              round(row["rf_ghz"] / TONE_TOLERANCE_GHZ)),
           name, lambda key: f"{key[0]} band #{key[1]} at {key[2] * TONE_TOLERANCE_GHZ:g} GHz")

    codes = {}
    curves = {}
    for number, row in rows:
        corner = row["corner"]
        if codes.setdefault(corner, (row["code"], number))[0] != row["code"]:
            raise MeasureError(f"{name}: line {number}: {corner} at code {row['code']}, "
                               f"line {codes[corner][1]} at code {codes[corner][0]}")
        curves.setdefault((corner, row["code"]), {}).setdefault(row["band"], []).append(
            (row["rf_ghz"], row["if_mhz"], row["sideband"], row["conversion_loss_db"])
        )
    for (corner, code), bands in curves.items():
        absent = [f"#{band}" for band in BAND_LOS if band not in bands]
        if absent:
            raise MeasureError(f"{name}: {corner} code {code} has no band {', '.join(absent)}")
        for band, points in bands.items():
            if len(points) < 2:
                raise MeasureError(f"{name}: {corner} band #{band} has {len(points)} point, "
                                   "need 2")
            points.sort()
    return {key: dict(sorted(bands.items())) for key, bands in curves.items()}


def read_band_group_loss(path):
    return parse_band_group_loss(read_text(path), str(path))


# compression

def parse_compression(text, name="compression"):
    """{(corner, code): (input levels in dBm, gains in dB)} sorted by input level."""
    rows = parse_rows(text, "compression", name)
    for number, row in rows:
        expected = row["input_dbm"] + row["gain_db"]
        if abs(row["output_dbm"] - expected) > OUTPUT_TOLERANCE_DB:
            raise MeasureError(
                f"{name}: line {number}: output {row['output_dbm']:g} dBm is not input plus gain "
                f"({expected:g} dBm)"
            )
    unique(rows, lambda row: (row["corner"], row["code"], row["input_dbm"]), name,
           lambda key: f"{key[0]} code {key[1]} at {key[2]:g} dBm")

    curves = {}
    for _, row in rows:
        curves.setdefault((row["corner"], row["code"]), []).append((row["input_dbm"], row["gain_db"]))
    record = {}
    for key, points in curves.items():
        points.sort()
        record[key] = ([level for level, _ in points], [gain for _, gain in points])
    return record


def read_compression(path):
    return parse_compression(read_text(path), str(path))


def compression_point(levels, gains):
    """Input P1dB in dBm against the gain at -30 dBm, which the curve must hold."""
    for start, level in enumerate(levels):
        if abs(level - LOSS_DBM) <= 0.01:
            return p1db(levels[start:], gains[start:], reference_dbm=LOSS_DBM)
    raise MeasureError(f"no step at {LOSS_DBM:g} dBm, the level that the gain is compared with")
