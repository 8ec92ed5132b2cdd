"""Dayring trim record on mismatch samples: the pick, band S11 at every code and the LO leakage."""

import argparse
import cmath
import math
import re
import sys
import tomllib
from pathlib import Path

from .bench import F_LO, HIGH_TONES, LOW_TONES, SOURCE_OHMS, TRIM_CODES, TRIM_PHASES, UNTRIMMED_CODE
from .measure import MeasureError, dbm, four_phase_gamma, worst
from .post import emit, lo_at_rf, lo_phasors
from .trim import STEPS_PER_DB, coded_lines, number_field, read_readings, select
from .trimbench import (
    ROOT,
    Conditions,
    Runner,
    band_with_lo,
    signoff_run,
    tester_conditions,
    tester_pick,
)
from .waves import read_text, read_wrdata

BAND_TONES = tuple(sorted(LOW_TONES + (F_LO,) + HIGH_TONES))
BAND_FILE = "band.txt"
BAND_FIELDS = "code, frequency in Hz, S11 in dB"
FREQUENCY_TOLERANCE = 1.0

LEAKAGE_DECK = ROOT / "tb" / "leakage.sp"
LEAKAGE_SAVED = ("v(rfp)", "v(rfn)", "v(ifp)", "v(ifn)")
LIMITS = ROOT / "signoff" / "dayring.limits.toml"

# Both leakage figures come from the same draw, so they differ only by the
# solver's path through two decks that are not written alike
LEAKAGE_AGREEMENT_DB = 0.05

SPICE_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([a-z]*)$", re.IGNORECASE)
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
         "meg": 1e6, "g": 1e9}
TRAN_LINE = re.compile(r"^\s*tran\s+(.*)$", re.IGNORECASE | re.MULTILINE)
SEED_OPTION = re.compile(r"^\s*\.option\b.*?\bseed\s*=\s*(\d+)", re.IGNORECASE | re.MULTILINE)
SAMPLE_FOLDER = re.compile(r"^(\w+?)_sample_(\d+)$")


# band file

def write_band(path, band, comments=()):
    lines = [f"# {comment}" for comment in comments]
    lines.append("# code  frequency_hz  s11_db")
    for code in sorted(band):
        for freq in sorted(band[code]):
            lines.append(f"{code} {freq:.6e} {band[code][freq]:+.6f}")
    Path(path).write_text("\n".join(lines) + "\n")


def band_tone(value, where):
    for tone in BAND_TONES:
        if abs(value - tone) <= FREQUENCY_TOLERANCE:
            return tone
    raise MeasureError(f"{where}: {value:g} Hz is not one of the nine band tones")


def parse_band(text, name="band"):
    """{code: {frequency: S11 in dB}} with every code and every band tone present once."""
    band = {}
    seen = {}
    for number, where, code, fields in coded_lines(text, name, 3, BAND_FIELDS):
        freq = band_tone(number_field(fields[1], "frequency", where), where)
        value = number_field(fields[2], "S11", where)
        if (code, freq) in seen:
            raise MeasureError(
                f"{where}: code {code} at {freq:g} Hz repeats line {seen[code, freq]}")
        seen[code, freq] = number
        band.setdefault(code, {})[freq] = value

    missing = band_gaps(band)
    if missing:
        raise MeasureError(f"{name}: " + "; ".join(missing))
    return band


def band_gaps(band):
    """One line for each code that lacks a band tone."""
    missing = []
    for code in TRIM_CODES:
        absent = [f"{tone / 1e9:.3f}" for tone in BAND_TONES if tone not in band.get(code, {})]
        if absent:
            missing.append(f"code {code} has no S11 at {', '.join(absent)} GHz")
    return missing


def read_band(path):
    path = Path(path)
    text = read_text(path)
    return parse_band(text, str(path))


# comparison of the codes

def band_worst(band):
    """Band-worst S11 in dB of each code."""
    return {code: worst(band[code])[1] for code in sorted(band)}


def best_code(worst_by_code):
    """Code with the lowest band-worst S11 in hundredths of a dB, the lower code on a tie."""
    if not worst_by_code:
        raise MeasureError("no codes to compare")
    for code, value in worst_by_code.items():
        if value is None or not math.isfinite(value):
            raise MeasureError(f"code {code}: band-worst S11 is {value!r}")
    steps = {code: round(worst_by_code[code] * STEPS_PER_DB) for code in sorted(worst_by_code)}
    return min(steps, key=steps.__getitem__)


# terms in the readings

def phase_terms(phases):
    """(image term, leakage term) of one code's four readings, as magnitudes in Gamma.

    A leakage wave is locked to the LO, so its b/a turns back by the RF phase, while the image
    term turns by twice it. Each then sits in its own bin of the four-point transform, and
    neither reaches the mean.
    """
    four_phase_gamma(phases)
    turns = {phase: cmath.exp(1j * math.radians(phase)) for phase in TRIM_PHASES}
    image = sum(complex(phases[phase]) * turns[phase] ** 2 for phase in TRIM_PHASES)
    leakage = sum(complex(phases[phase]) * turns[phase] for phase in TRIM_PHASES)
    return abs(image) / len(TRIM_PHASES), abs(leakage) / len(TRIM_PHASES)


def leakage_modes(waves):
    """(differential, common-mode) LO power at the RF port in dBm, into 100 and 25 ohm."""
    positive, negative = lo_phasors(waves)
    return dbm(positive - negative, SOURCE_OHMS), dbm((positive + negative) / 2, SOURCE_OHMS / 4)


# leakage in the trim deck

def spice_number(word):
    found = SPICE_NUMBER.match(word.strip())
    if not found or found.group(2).lower() not in SCALE:
        raise MeasureError(f"{word!r} is not a SPICE number")
    return float(found.group(1)) * SCALE[found.group(2).lower()]


def leakage_window(text):
    """(stop, start) of the one tran line of the leakage testbench."""
    found = TRAN_LINE.findall(text)
    if len(found) != 1:
        raise MeasureError(f"leakage testbench: {len(found)} tran lines, expected 1")
    words = found[0].split()
    if len(words) < 3:
        raise MeasureError(f"leakage testbench: tran {found[0]!r} has no start time")
    return spice_number(words[1]), spice_number(words[2])


def lo_leakage(runner, conditions):
    """LO power at the RF port in dBm, with the RF sources at rest and TRIM held at 4 as in the
    leakage testbench, over the same window."""
    stop, start = leakage_window(LEAKAGE_DECK.read_text())
    waves = runner.transient("leakage", conditions, f"LO leakage, code {UNTRIMMED_CODE}",
                             "VRP SRP 0 0\nVRN SRN 0 0", [(0.0, UNTRIMMED_CODE)], stop, start,
                             saved=LEAKAGE_SAVED)
    power, _ = lo_at_rf(waves)
    return power


# one sample

def summary(folder):
    """Figures of one sample, read back from the files that its runs wrote."""
    folder = Path(folder)
    readings = read_readings(folder / "readings.txt")
    code, _ = select(readings)
    worsts = band_worst(read_band(folder / BAND_FILE))
    best = best_code(worsts)
    waves = read_wrdata(folder / "leakage.txt", names=LEAKAGE_SAVED)
    power, _ = lo_at_rf(waves)
    differential, _ = leakage_modes(waves)
    terms = [phase_terms(readings[held]) for held in TRIM_CODES]
    return {"code": code, "best_code": best, "s11_worst_db": worsts[code],
            "s11_best_db": worsts[best], "lo_at_rf_dbm": power, "band_worst": worsts,
            "differential_dbm": differential,
            "leakage_term": max(leakage for _, leakage in terms),
            "image_terms": (min(image for image, _ in terms), max(image for image, _ in terms))}


def record(folder, header_path, netlist, temp, vdd, source):
    runner = Runner(folder, netlist)
    corner = Conditions(f"{temp:g} C, {vdd:g} V", header_path, temp, vdd)
    tester = tester_conditions(folder, header_path)

    # the pick as the trim testbench makes it
    code, readings, drift = tester_pick(runner, folder, tester, f"the trim record at {source}")

    # band S11 at every code, then the leakage on the same header
    band, corner_drift = band_with_lo(runner, corner, tester, readings, list(TRIM_CODES))
    write_band(folder / BAND_FILE, band, comments=[
        f"Dayring band S11 at every trim code, {temp:g} C, {vdd:g} V",
        f"Written by the trim record at {source}",
    ])
    lo_leakage(runner, corner)

    figures = summary(folder)
    if figures["code"] != code:
        raise MeasureError(f"readings.txt picks code {figures['code']}, the run picked {code}")
    for name in ("code", "best_code", "s11_worst_db", "s11_best_db", "lo_at_rf_dbm"):
        emit(name, figures[name])
    for held, value in figures["band_worst"].items():
        emit(f"s11_code{held}_db", value)
    emit("reading_drift", max(drift, corner_drift))


# the table over all samples

def sample_folders(folder):
    """[(sample seed, folder)] in seed order, each seed checked against the header."""
    folder = Path(folder)
    found = []
    for path in sorted(folder.iterdir()) if folder.is_dir() else []:
        named = SAMPLE_FOLDER.match(path.name)
        if not named or not path.is_dir():
            continue
        seed = header_seed((path / "header.spice").read_text(), path / "header.spice")
        if seed != int(named.group(2)):
            raise MeasureError(f"{path}: header seed {seed} against folder sample {named.group(2)}")
        found.append((seed, path))
    if not found:
        raise MeasureError(f"{folder}: no sample folders")
    return sorted(found)


def header_seed(text, where):
    found = SEED_OPTION.findall(text)
    if len(found) != 1:
        raise MeasureError(f"{where}: {len(found)} seeds in its .option lines, expected 1")
    return int(found[0])


def header_lines(text):
    """The model, option, temperature and parameter lines of a header or a deck."""
    return [line.strip() for line in text.splitlines()
            if re.match(r"\s*\.(lib|option|temp|include\s+\S*models)\b", line, re.IGNORECASE)]


def subcircuits(text):
    """{name: lines} of every .subckt block, comments and blank lines left out."""
    blocks = {}
    current = None
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        words = line.lower().split()
        if words[0] == ".subckt":
            if current is not None:
                raise MeasureError(f"subcircuit {words[1]} starts inside {current}")
            current = words[1]
            if current in blocks:
                raise MeasureError(f"subcircuit {current} is defined twice")
            blocks[current] = []
        elif current is None:
            raise MeasureError(f"line outside any subcircuit: {line!r}")
        if current is not None:
            blocks[current].append(line)
        if words[0] == ".ends":
            current = None
    if current is not None:
        raise MeasureError(f"subcircuit {current} has no .ends")
    return blocks


def same_draw(record_folder, leakage_folder):
    """The leakage testbench's run of a sample has the seed, models and cells of the record's.

    signoff writes the cells of each bench in its own order, so they are compared block by block.
    """
    header = header_lines((record_folder / "header.spice").read_text())
    deck = header_lines((leakage_folder / "run.sp").read_text())
    if header != deck:
        raise MeasureError(
            f"{leakage_folder}/run.sp: header differs from {record_folder}/header.spice")
    ours = subcircuits((record_folder / "cells.spice").read_text())
    theirs = subcircuits((leakage_folder / "cells.spice").read_text())
    if ours != theirs:
        differ = sorted(name for name in set(ours) | set(theirs)
                        if ours.get(name) != theirs.get(name))
        raise MeasureError(f"{leakage_folder}/cells.spice: subcircuits {', '.join(differ)} differ")


def limit_of(row):
    rows = [spec for spec in tomllib.loads(LIMITS.read_text()).get("spec", [])
            if spec.get("name") == row]
    if len(rows) != 1 or "max" not in rows[0]:
        raise MeasureError(f"{LIMITS.name}: no single row {row} with a max")
    return rows[0]["max"]


def markdown(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|---" * len(header) + "|"]
    return lines + ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]


def leakage_agreement(seed, folder, leakage_dir, figures):
    """Difference in dB between the record's leakage and the leakage testbench's for one sample."""
    other = Path(leakage_dir) / folder.name
    same_draw(folder, other)
    bench, _ = lo_at_rf(read_wrdata(other / "leakage.txt"))
    difference = abs(bench - figures["lo_at_rf_dbm"])
    if difference > LEAKAGE_AGREEMENT_DB:
        raise MeasureError(f"sample {seed}: leakage {figures['lo_at_rf_dbm']:.3f} dBm here "
                           f"against {bench:.3f} dBm in the leakage testbench")
    return difference


def table(record_dir, leakage_dir=None):
    s11_limit = limit_of("s11_trimmed")
    leakage_limit = limit_of("lo_leakage")
    rows = []
    agreement = 0.0
    for seed, folder in sample_folders(record_dir):
        figures = summary(folder)
        if leakage_dir is not None:
            agreement = max(agreement, leakage_agreement(seed, folder, leakage_dir, figures))
        rows.append((seed, figures))

    # picks, leakage, and every code
    lines = markdown(
        ["Sample seed", "Picked code", "Best code", "S11 after trim (dB)",
         "S11 at best code (dB)", "LO leakage (dBm)"],
        [[seed, figures["code"], figures["best_code"], f"{figures['s11_worst_db']:.2f}",
          f"{figures['s11_best_db']:.2f}", f"{figures['lo_at_rf_dbm']:.2f}"]
         for seed, figures in rows])
    lines.append("")
    lines += markdown(
        ["Sample seed", "LO leakage (dBm)", "Differential part (dBm)",
         "Leakage term in the readings", "Image term in the readings"],
        [[seed, f"{figures['lo_at_rf_dbm']:.2f}", f"{figures['differential_dbm']:.2f}",
          f"{figures['leakage_term']:.1e}",
          "{:.3f} to {:.3f}".format(*figures["image_terms"])]
         for seed, figures in rows])
    lines.append("")
    lines += markdown(
        ["Sample seed"] + [f"code {code}" for code in TRIM_CODES],
        [[seed] + [f"{figures['band_worst'][code]:.2f}" + "*" * (code == figures["code"])
                   for code in TRIM_CODES]
         for seed, figures in rows])

    # summary and misses
    offsets = [abs(figures["code"] - figures["best_code"]) for _, figures in rows]
    given = [figures["s11_worst_db"] - figures["s11_best_db"] for _, figures in rows]
    further = len(rows) - offsets.count(0) - offsets.count(1)
    lines += ["", f"{len(rows)} samples: pick on the best code {offsets.count(0)} times, "
                  f"one code off {offsets.count(1)} times, further off {further} times",
              f"S11 given away against the best code: at most {max(given):.2f} dB, "
              f"mean {sum(given) / len(given):.2f} dB"]
    if leakage_dir is not None:
        lines.append("leakage against the leakage testbench on the same seeds: "
                     f"largest difference {agreement:.1e} dB")
    for seed, figures in rows:
        if figures["s11_worst_db"] > s11_limit:
            lines.append(f"miss: sample {seed} S11 after trim {figures['s11_worst_db']:.2f} dB "
                         f"(at most {s11_limit:g})")
        if figures["lo_at_rf_dbm"] > leakage_limit:
            lines.append(f"miss: sample {seed} LO leakage {figures['lo_at_rf_dbm']:.2f} dBm "
                         f"(at most {leakage_limit:g})")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m dayring.trimrecord",
        description="Trim record of one mismatch sample (as a signoff command), or the table "
                    "over the sample folders of a finished record.")
    parser.add_argument("--table", metavar="RECORD_DIR",
                        help="folder that holds the record's CORNER_sample_SEED folders")
    parser.add_argument("--leakage", metavar="LEAKAGE_DIR",
                        help="the leakage testbench's sample folders for the same seeds")
    arguments = parser.parse_args(argv)
    try:
        if arguments.table:
            print(table(arguments.table, arguments.leakage))
        elif arguments.leakage:
            raise MeasureError("--leakage goes with --table")
        else:
            record(*signoff_run())
    except (MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
