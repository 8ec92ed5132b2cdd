"""Dayring trim testbench: the trim pick at 27 C and 1.2 V, then S11 and loss at that code."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from .bench import (
    F_LO,
    F_RF,
    HIGH_TONES,
    IF_PERIOD,
    LO_EMF_PEAK,
    LOSS_DBM,
    LOW_TONES,
    READING_DBM,
    S11_DBM,
    SOURCE_OHMS,
    TESTER_TEMP,
    TESTER_VDD,
    TRIM_CODES,
    TRIM_PHASES,
    UNTRIMMED_CODE,
)
from .measure import (
    MeasureError,
    four_phase_gamma,
    gamma_from_phasors,
    lines,
    reflection,
    s11_db,
    worst,
)
from .post import conversion_loss_db, emit, source_and_if
from .trim import read_readings, select, write_readings
from .waves import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "tb" / "trim.sp"

# Reading runs: the LO bias settles once, then each code holds four phases in
# turn and the last periods of every segment are read
READING_SETTLE_PERIODS = 35
READING_SEGMENT_PERIODS = 8
READING_READ_PERIODS = 3
READING_CHECK_OFFSET_PERIODS = 2

# Band runs: the first code is read after the LO bias has settled, the second
# after a short gap for the IF network
BAND_FIRST_START = 25e-9 - 2 * IF_PERIOD
BAND_WINDOW = 2 * IF_PERIOD
BAND_GAP = 3e-9

LOSS_STOP = 25e-9

# EN low: the port is linear, so a few LO periods are enough
OFF_PERIODS = 10
OFF_READ_PERIODS = 4

TRIM_EDGE = 10e-12
PHASE_EDGE = 1e-12
TOLERANCE_TEMP = 1e-6
TOLERANCE_VDD = 1e-9

FAILURE = re.compile(r"^\s*(error|fatal)|aborted|timestep too small", re.IGNORECASE | re.MULTILINE)
PLACEHOLDER = re.compile(r"@([A-Z0-9_]+)@")
TEMP_LINE = re.compile(r"^\s*\.temp\s+\S+\s*$", re.IGNORECASE | re.MULTILINE)
VDD_PARAM = re.compile(r"^(\s*\.param\b.*?\bvdd\s*=\s*)(\S+)", re.IGNORECASE | re.MULTILINE)


# deck text

def fill(template, values):
    """Template with every @NAME@ replaced; a field without a value, or a value without a field, fails."""
    fields = set(PLACEHOLDER.findall(template))
    missing = fields - set(values)
    unused = set(values) - fields
    if missing or unused:
        raise MeasureError(
            f"deck fields do not match: missing {sorted(missing)}, unused {sorted(unused)}"
        )
    return PLACEHOLDER.sub(lambda found: str(values[found.group(1)]), template)


def emf_peak(dbm_available):
    """Differential EMF (peak) of the 100 ohm source for an available power."""
    return math.sqrt(8 * SOURCE_OHMS * 1e-3 * 10 ** (dbm_available / 10))


def tone_sources(tones):
    """Series sin sources on each side, one per tone (frequency, dBm, phase in degrees)."""
    lines_out = []
    for side, sign, top in (("P", 1, "SRP"), ("N", -1, "SRN")):
        node = top
        for index, (freq, power, phase) in enumerate(tones):
            below = "0" if index == len(tones) - 1 else f"X{side}{index}"
            amplitude = sign * emf_peak(power) / 2
            lines_out.append(
                f"VR{side}{index} {node} {below} sin(0 {amplitude:.9g} {freq:.9g} 0 0 {phase:g})"
            )
            node = below
    return "\n".join(lines_out)


def trim_levels(code, vdd):
    if code not in TRIM_CODES:
        raise MeasureError(f"trim code {code} is outside 0 to 7")
    return [f"{vdd * ((code >> bit) & 1):g}" for bit in (2, 1, 0)]


def trim_pwl(steps, vdd):
    """PWL points of TRIM2, TRIM1 and TRIM0 for [(time, code), ...], the first at time 0."""
    if not steps or steps[0][0] != 0:
        raise MeasureError("the TRIM steps must start at time 0")
    points = [[], [], []]
    previous = None
    for time, code in steps:
        levels = trim_levels(code, vdd)
        if previous is not None:
            if time <= previous[0] + TRIM_EDGE:
                raise MeasureError(f"TRIM steps at {previous[0]:.6g} and {time:.6g} s overlap")
            for bit in range(3):
                points[bit].append(f"{time:.9g} {previous[1][bit]}")
            time += TRIM_EDGE
        for bit in range(3):
            points[bit].append(f"{time:.9g} {levels[bit]}")
        previous = (time, levels)
    return [" ".join(bit) for bit in points]


def stepped_phase_sources(power, edges, f_lo=F_LO):
    """One tone at the LO frequency whose phase steps up by 90 degrees at each edge (s)."""
    amplitude = emf_peak(power) / 2
    points = ["0 0"]
    for index, edge in enumerate(edges):
        points.append(f"{edge:.9g} {math.radians(90 * index):.9g}")
        points.append(f"{edge + PHASE_EDGE:.9g} {math.radians(90 * (index + 1)):.9g}")
    return "\n".join([
        f"VPHASE PHASE 0 pwl({' '.join(points)})",
        "RPHASE PHASE 0 1meg",
        f"BRP SRP 0 v={amplitude:.9g}*sin(2*pi*{f_lo:.9g}*time + v(phase))",
        f"BRN SRN 0 v={-amplitude:.9g}*sin(2*pi*{f_lo:.9g}*time + v(phase))",
    ])


def tester_header(header, vdd=TESTER_VDD, temp=TESTER_TEMP):
    """The corner's header with its temperature and supply set to the tester's."""
    if len(TEMP_LINE.findall(header)) != 1:
        raise MeasureError("header: expected exactly one .temp line")
    if len(VDD_PARAM.findall(header)) != 1:
        raise MeasureError("header: expected exactly one vdd in its .param lines")
    header = TEMP_LINE.sub(f".temp {temp:g}", header)
    return VDD_PARAM.sub(lambda found: f"{found.group(1)}{vdd:g}", header)


# simulation

class Conditions:
    """A header with the temperature and supply that it sets."""

    def __init__(self, label, header, temp, vdd):
        self.label = label
        self.header = header
        self.temp = temp
        self.vdd = vdd


class Runner:
    def __init__(self, folder, netlist, template=None):
        self.folder = folder
        self.netlist = netlist
        self.template = DECK.read_text() if template is None else template

    def run(self, name, deck, conditions=None):
        path = self.folder / f"{name}.sp"
        path.write_text(deck)
        log = self.folder / f"{name}.log"
        with open(log, "w") as output:
            result = subprocess.run(
                ["ngspice", "-b", path.name], cwd=self.folder, stdout=output,
                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
            )
        text = log.read_text(errors="replace")
        if result.returncode != 0 or FAILURE.search(text):
            raise MeasureError(f"{name}: ngspice failed (exit {result.returncode}), see {log}")
        if conditions is not None:
            check_conditions(name, text, conditions)
        return self.folder / f"{name}.txt"

    def transient(self, name, conditions, title, sources, trim_steps, stop, start,
                  saved=("v(srp)", "v(srn)", "v(rfp)", "v(rfn)"), enable=True, f_lo=F_LO):
        trim2, trim1, trim0 = trim_pwl(trim_steps, conditions.vdd)
        deck = fill(self.template, {
            "TITLE": f"{title}, {conditions.label}",
            "HEADER": conditions.header,
            "NETLIST": self.netlist,
            "ROOT": ROOT,
            "RF_SOURCES": sources,
            "LO_EMF": f"{LO_EMF_PEAK:g}",
            "F_LO": f"{f_lo:.9g}",
            "TRIM2": trim2,
            "TRIM1": trim1,
            "TRIM0": trim0,
            "ENABLE": "{vdd}" if enable else "0",
            "SAVED": " ".join(saved),
            "STOP": f"{stop:.9g}",
            "START": f"{start:.9g}",
            "DATA": f"{name}.txt",
        })
        return read_wrdata(self.run(name, deck, conditions), names=saved)


def logged_value(name, text, vector):
    found = re.findall(rf"^{vector}\s*=\s*(\S+)", text, re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"{name}.log: {len(found)} values of {vector}, expected 1")
    try:
        return float(found[0])
    except ValueError:
        raise MeasureError(f"{name}.log: {vector} = {found[0]!r}") from None


def check_conditions(name, text, conditions):
    """The temperature and supply that the run's log reports are the ones intended."""
    temp = logged_value(name, text, "deck_temp")
    vdd = logged_value(name, text, "deck_vdd")
    if abs(temp - conditions.temp) > TOLERANCE_TEMP:
        raise MeasureError(f"{name}: ran at {temp:g} C, not {conditions.temp:g} C")
    if abs(vdd - conditions.vdd) > TOLERANCE_VDD:
        raise MeasureError(f"{name}: ran at {vdd:g} V, not {conditions.vdd:g} V")


# readings at the LO frequency

def reading_plan(codes, f_lo=F_LO):
    """(code, phase, segment end in s) for every segment, and the run's stop time."""
    settle, segment = READING_SETTLE_PERIODS, READING_SEGMENT_PERIODS
    period = 1 / f_lo
    plan = []
    index = 0
    for code in codes:
        for phase in TRIM_PHASES:
            index += 1
            plan.append((code, phase, (settle + index * segment) * period))
    return plan, plan[-1][2]


def reading_run(runner, name, conditions, codes, f_lo=F_LO):
    """{code: {phase: Gamma}} from one run that steps TRIM through codes, four phases each,
    and the largest change of a reading against the window read a little earlier."""
    plan, stop = reading_plan(codes, f_lo)
    period = 1 / f_lo
    segment = READING_SEGMENT_PERIODS * period
    read = READING_READ_PERIODS * period
    early = READING_CHECK_OFFSET_PERIODS * period
    if early + read > segment:
        raise MeasureError("the earlier reading window reaches into the segment before")
    edges = [end for _, _, end in plan[:-1]]
    steps = [(0.0, codes[0])] + [(end, code) for (_, _, end), (code, phase, _)
                                 in zip(plan[:-1], plan[1:]) if phase == TRIM_PHASES[0]]
    start = (READING_SETTLE_PERIODS - 1) * period
    waves = runner.transient(name, conditions, f"reading at the LO, codes {codes}",
                             stepped_phase_sources(READING_DBM, edges, f_lo), steps, stop, start,
                             f_lo=f_lo)

    emf = waves["v(srp)"] - waves["v(srn)"]
    port = waves["v(rfp)"] - waves["v(rfn)"]
    readings = {}
    drift = 0.0
    for code, phase, end in plan:
        gamma = reflection(waves.time, emf, port, f_lo, end - read, end)
        before = reflection(waves.time, emf, port, f_lo, end - early - read, end - early)
        readings.setdefault(code, {})[phase] = gamma
        drift = max(drift, abs(gamma - before))
    return readings, drift


def enable_low_gamma(runner, conditions, code, f_lo=F_LO):
    """Gamma at the LO frequency with EN low, which holds both gate nets low."""
    period = 1 / f_lo
    stop = OFF_PERIODS * period
    start = stop - OFF_READ_PERIODS * period
    sources = tone_sources([(f_lo, READING_DBM, 0.0)])
    waves = runner.transient(f"en_low_{code}", conditions, f"EN low, code {code}", sources,
                             [(0.0, code)], stop, 0.0, enable=False, f_lo=f_lo)
    emf = waves["v(srp)"] - waves["v(srn)"]
    port = waves["v(rfp)"] - waves["v(rfn)"]
    return reflection(waves.time, emf, port, f_lo, start, stop)


def admittance(gamma):
    return (1 - gamma) / (1 + gamma) / SOURCE_OHMS


# band and loss

def port_gammas(waves, tones, start, stop):
    time = waves.time
    emf = waves["v(srp)"] - waves["v(srn)"]
    port = waves["v(rfp)"] - waves["v(rfn)"]
    freqs = [freq for freq, _, _ in tones]
    emf_lines = lines(time, emf, freqs, start, stop, label="RF EMF")
    port_lines = lines(time, port, freqs, start, stop, label="RF port")
    gammas = {}
    for freq, emf_line, port_line in zip(freqs, emf_lines, port_lines):
        gammas[freq] = gamma_from_phasors(emf_line, port_line)
    return gammas


def band_windows(codes):
    """(code, start, stop) of each band window, and the TRIM steps of the run."""
    windows = []
    steps = []
    start = BAND_FIRST_START
    for index, code in enumerate(codes):
        if index:
            steps.append((start, code))
            start += BAND_GAP
        else:
            steps.append((0.0, code))
        windows.append((code, start, start + BAND_WINDOW))
        start += BAND_WINDOW
    return windows, steps


def band_s11(runner, conditions, codes, f_lo=F_LO, tones=(LOW_TONES, HIGH_TONES), prefix=""):
    """{code: {frequency: S11 in dB}} at the eight band tones off the LO frequency, from one run
    of the tones below the LO and one of those above, each named after prefix."""
    windows, steps = band_windows(codes)
    results = {code: {} for code in codes}
    low, high = tones
    for name, half in (("s11_low", low), ("s11_high", high)):
        sources = [(freq, S11_DBM, 0.0) for freq in half]
        stop = windows[-1][2]
        waves = runner.transient(prefix + name, conditions, f"S11 {name[4:]} half, codes {codes}",
                                 tone_sources(sources), steps, stop, BAND_FIRST_START - 0.2e-9,
                                 f_lo=f_lo)
        for code, start, end in windows:
            for freq, gamma in port_gammas(waves, sources, start, end).items():
                results[code][freq] = s11_db(gamma)
    return results


def loss_at(runner, conditions, code, rf=F_RF, name="loss", f_lo=F_LO):
    """Conversion loss in dB of one tone at rf, read at its IF over the last 15.152 ns."""
    if abs(rf - f_lo) < 1.0:
        raise MeasureError(f"{rf:g} Hz mixes to DC, so its loss depends on its phase against the LO")
    start = LOSS_STOP - 2 * IF_PERIOD
    waves = runner.transient(name, conditions, f"conversion loss at {rf / 1e9:.6g} GHz, code {code}",
                             tone_sources([(rf, LOSS_DBM, 0.0)]), [(0.0, code)], LOSS_STOP,
                             start - 0.2e-9,
                             saved=("v(srp)", "v(srn)", "v(ifp)", "v(ifn)"), f_lo=f_lo)
    emf, output = source_and_if(waves, [rf], [abs(rf - f_lo)], start, LOSS_STOP)
    return conversion_loss_db(emf[0], output[0])


# the bench

def same_conditions(first, second):
    return (abs(first.temp - second.temp) <= TOLERANCE_TEMP
            and abs(first.vdd - second.vdd) <= TOLERANCE_VDD)


def tester_conditions(folder, header_path):
    """The corner's header at the tester's temperature and supply, written into the run folder."""
    path = folder / "tester_header.spice"
    path.write_text(tester_header(Path(header_path).read_text()))
    return Conditions(f"tester, {TESTER_TEMP:g} C, {TESTER_VDD:g} V", str(path),
                      TESTER_TEMP, TESTER_VDD)


def tester_pick(runner, folder, tester, source):
    """Readings of all eight codes, written to readings.txt, and the code picked from that file."""
    readings, drift = reading_run(runner, "reading", tester, list(TRIM_CODES))
    readings_path = folder / "readings.txt"
    write_readings(readings_path, readings, comments=[
        f"Dayring trim readings at {F_LO / 1e9:g} GHz, {TESTER_TEMP:g} C, {TESTER_VDD:g} V",
        f"Written by {source}",
    ])
    code, _ = select(read_readings(readings_path))
    return code, readings, drift


def band_with_lo(runner, corner, tester, readings, codes, f_lo=F_LO,
                 tones=(LOW_TONES, HIGH_TONES), prefix=""):
    """Band S11 of each code at the corner with the four-phase LO point added, and the drift
    of any reading run that the LO point needed. Run names start with prefix."""
    band = band_s11(runner, corner, codes, f_lo, tones, prefix)
    drift = 0.0
    if same_conditions(corner, tester):
        at_lo = {held: readings[held] for held in codes}
    else:
        at_lo, drift = reading_run(runner, prefix + "reading_corner", corner, codes, f_lo)
    for held in codes:
        band[held][f_lo] = s11_db(four_phase_gamma(at_lo[held]))
    return band, drift


def trim_bench(folder, header_path, netlist, temp, vdd, source="the trim testbench"):
    runner = Runner(folder, netlist)
    corner = Conditions(f"{temp:g} C, {vdd:g} V", header_path, temp, vdd)
    tester = tester_conditions(folder, header_path)

    # trim readings at the tester's temperature and supply, picked from the file
    code, readings, drift = tester_pick(runner, folder, tester, source)
    emit("code", code)

    # ring impedance at the picked code, LO running against EN low
    ring = admittance(four_phase_gamma(readings[code]))
    off = admittance(enable_low_gamma(runner, tester, code))
    emit("r_trim_ohm", 1 / off.real)
    emit("re_zring_ohm", (1 / (ring - off)).real)

    # the held code and TRIM = 4 at the corner's own temperature and supply
    codes = sorted({code, UNTRIMMED_CODE})
    band, corner_drift = band_with_lo(runner, corner, tester, readings, codes)
    drift = max(drift, corner_drift)

    _, s11_worst = worst(band[code])
    _, s11_untrimmed = worst(band[UNTRIMMED_CODE])
    emit("s11_worst_db", s11_worst)
    emit("s11_untrimmed_db", s11_untrimmed)
    emit("s11_lo_db", band[code][F_LO])
    emit("conversion_loss_db", loss_at(runner, corner, code))
    emit("reading_drift", drift)


def signoff_run():
    """(folder, header, netlist, temp, vdd, source) of a signoff command run."""
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        temp = float(os.environ["SIGNOFF_TEMP"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise MeasureError(f"signoff environment incomplete ({error})") from None
    source = f"corner {os.environ.get('SIGNOFF_CORNER', 'unknown')}"
    if "_mismatch" in Path(header).read_text():
        source += f", mismatch sample with seed {os.environ.get('SIGNOFF_SEED', 'unknown')}"
    return folder, header, netlist, temp, vdd, source


def run_command(bench):
    """Exit status of a testbench command: 1 with the message of a measurement or file error."""
    try:
        bench()
    except (MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


def main():
    def bench():
        folder, header, netlist, temp, vdd, source = signoff_run()
        trim_bench(folder, header, netlist, temp, vdd, f"the trim testbench at {source}")

    return run_command(bench)


if __name__ == "__main__":
    sys.exit(main())
