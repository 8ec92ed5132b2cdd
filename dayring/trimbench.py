"""Dayring trim testbench: S11 over the band and conversion loss at one trim code."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from .measure import (
    MeasureError,
    four_phase_gamma,
    gamma_from_phasors,
    lines,
    reflection,
    s11_db,
    worst,
)
from .post import (
    F_IF,
    F_LO,
    F_RF,
    IF_PERIOD,
    LO_PERIOD,
    conversion_loss_db,
    emit,
    source_and_if,
)
from .waves import read_wrdata

ROOT = Path(__file__).resolve().parent.parent

# No two tones of one run are images of each other about the LO
LOW_TONES = [3.168e9, 3.234e9, 3.300e9, 3.366e9]
HIGH_TONES = [3.498e9, 3.564e9, 3.630e9, 3.696e9]
TRIM_PHASES = [0, 90, 180, 270]

# The LO bias settles in about 10 ns, the IF network in about 1.5 ns after a phase step
LO_SETTLE_PERIODS = 35
LO_SEGMENT_PERIODS = 10
LO_READ_PERIODS = 3

S11_DBM = -20.0
READING_DBM = -10.0
LOSS_DBM = -30.0

BENCH = """\
* Dayring trim testbench, {title}
.include {header}
.include {netlist}
.include {root}/spice/dayring_lobuf.spice
.include {root}/spice/dayring.spice

XDUT RFP RFN LOP LON IFP IFN TRIM2 TRIM1 TRIM0 EN VDD VSS dayring
VSS VSS 0 0
VDD VDD 0 {{vdd}}

* RF from 100 ohm differential
{sources}
RRP SRP RFP 50
RRN SRN RFN 50

* LO, two 50 ohm sources in antiphase
VLP SLP 0 sin(0 0.447 {f_lo})
VLN SLN 0 sin(0 -0.447 {f_lo})
RLP SLP LOP 50
RLN SLN LON 50

* Static controls through 1 kohm
VT2 ST2 0 {trim2}
VT1 ST1 0 {trim1}
VT0 ST0 0 {trim0}
VEN SEN 0 {{vdd}}
RT2 ST2 TRIM2 1k
RT1 ST1 TRIM1 1k
RT0 ST0 TRIM0 1k
REN SEN EN 1k

* IF load
RLD IFP IFN 100
CLD IFP IFN 0.5p

.control
set num_threads=1
save {saved}
tran 1p {stop} {start} 1p
set wr_singlescale
set wr_vecnames
wrdata {data} {saved}
.endc
.end
"""


ARRAY = """\
* Dayring trim testbench, array alone at code {code}
.include {header}
.include {netlist}

XARRAY RFP RFN TRIM2 TRIM1 TRIM0 0 dayring_match
VT2 TRIM2 0 {trim2}
VT1 TRIM1 0 {trim1}
VT0 TRIM0 0 {trim0}
VP RFP 0 dc 0 ac 0.5
VN RFN 0 dc 0 ac -0.5

.control
set num_threads=1
ac lin 1 {freq} {freq}
let y = -i(vp)
let real_y = real(y)
let imag_y = imag(y)
print real_y imag_y
.endc
.end
"""

FAILURE = re.compile(r"^\s*(error|fatal)|aborted|timestep too small", re.IGNORECASE | re.MULTILINE)


def emf_peak(dbm_available):
    """Differential EMF (peak) of the 100 ohm source for an available power."""
    return math.sqrt(8 * 100 * 1e-3 * 10 ** (dbm_available / 10))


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
    if not 0 <= code <= 7:
        raise MeasureError(f"trim code {code} is outside 0 to 7")
    return [f"{vdd * ((code >> bit) & 1):g}" for bit in (2, 1, 0)]


class Runner:
    def __init__(self, folder, header, netlist, vdd):
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.vdd = vdd

    def run(self, name, deck):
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
        return self.folder / f"{name}.txt"

    def transient(self, name, title, sources, code, stop, start):
        trim2, trim1, trim0 = trim_levels(code, self.vdd)
        saved = "v(srp) v(srn) v(rfp) v(rfn) v(ifp) v(ifn)"
        deck = BENCH.format(
            title=title,
            header=self.header,
            netlist=self.netlist,
            root=ROOT,
            sources=sources,
            f_lo=F_LO,
            trim2=trim2,
            trim1=trim1,
            trim0=trim0,
            saved=saved,
            stop=f"{stop:.9g}",
            start=f"{start:.9g}",
            data=f"{name}.txt",
        )
        return read_wrdata(self.run(name, deck))

    def array_admittance(self, code, freq):
        """Differential admittance of the array alone at one frequency, in S."""
        trim2, trim1, trim0 = trim_levels(code, self.vdd)
        deck = ARRAY.format(header=self.header, netlist=self.netlist, code=code, trim2=trim2,
                            trim1=trim1, trim0=trim0, freq=f"{freq:.9g}")
        self.run(f"array_{code}", deck)
        text = (self.folder / f"array_{code}.log").read_text(errors="replace")
        parts = {}
        for name in ("real_y", "imag_y"):
            found = re.findall(rf"^{name}\s*=\s*(\S+)", text, re.MULTILINE)
            if len(found) != 1:
                raise MeasureError(f"array_{code}.log: {len(found)} values of {name}")
            parts[name] = float(found[0])
        return complex(parts["real_y"], parts["imag_y"])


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


def stepped_phase_sources(power, settle_periods, segment_periods):
    """One tone at the LO frequency whose phase steps through the trim phases."""
    amplitude = emf_peak(power) / 2
    points = ["0 0"]
    for index, phase in enumerate(TRIM_PHASES[1:], 1):
        edge = (settle_periods + index * segment_periods) * LO_PERIOD
        points.append(f"{edge:.9g} {math.radians(TRIM_PHASES[index - 1]):.9g}")
        points.append(f"{edge + 1e-12:.9g} {math.radians(phase):.9g}")
    return "\n".join([
        f"VPHASE PHASE 0 pwl({' '.join(points)})",
        "RPHASE PHASE 0 1meg",
        f"BRP SRP 0 v={amplitude:.9g}*sin(2*pi*{F_LO:.9g}*time + v(phase))",
        f"BRN SRN 0 v={-amplitude:.9g}*sin(2*pi*{F_LO:.9g}*time + v(phase))",
    ])


def lo_reading(runner, code):
    """Gamma at the LO frequency, the mean of b/a over the four RF phases of one run."""
    settle, segment, read = LO_SETTLE_PERIODS, LO_SEGMENT_PERIODS, LO_READ_PERIODS
    stop = (settle + len(TRIM_PHASES) * segment) * LO_PERIOD
    deck_sources = stepped_phase_sources(READING_DBM, settle, segment)
    waves = runner.transient("s11_lo", f"reading at the LO, code {code}", deck_sources, code,
                             stop, (settle - 1) * LO_PERIOD)
    emf = waves["v(srp)"] - waves["v(srn)"]
    port = waves["v(rfp)"] - waves["v(rfn)"]
    readings = {}
    for index, phase in enumerate(TRIM_PHASES):
        end = (settle + (index + 1) * segment) * LO_PERIOD
        readings[phase] = reflection(waves.time, emf, port, F_LO, end - read * LO_PERIOD, end)
    return four_phase_gamma(readings)


def s11_band(runner, code):
    """S11 in dB at the nine band frequencies, and Gamma at the LO frequency."""
    results = {}
    for name, tones in (("s11_low", LOW_TONES), ("s11_high", HIGH_TONES)):
        stop = 25e-9
        start = stop - 2 * IF_PERIOD
        sources = [(freq, S11_DBM, 0.0) for freq in tones]
        waves = runner.transient(name, f"S11 {name[4:]} half, code {code}",
                                 tone_sources(sources), code, stop, start - 0.2e-9)
        for freq, gamma in port_gammas(waves, sources, start, stop).items():
            results[freq] = s11_db(gamma)

    gamma_lo = lo_reading(runner, code)
    results[F_LO] = s11_db(gamma_lo)
    return results, gamma_lo


def loss_at(runner, code):
    stop = 25e-9
    start = stop - 2 * IF_PERIOD
    waves = runner.transient("loss", f"conversion loss, code {code}",
                             tone_sources([(F_RF, LOSS_DBM, 0.0)]), code, stop, start - 0.2e-9)
    emf, output = source_and_if(waves, [F_RF], [F_IF], start, stop)
    return conversion_loss_db(emf[0], output[0])


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"error: signoff environment incomplete ({error})", file=sys.stderr)
        return 1

    runner = Runner(folder, header, netlist, vdd)

    # The trim procedure picks the code from the LO reading; until then TRIM = 4 is held
    code = 4
    try:
        band, gamma_lo = s11_band(runner, code)
        _, s11_worst = worst(band)
        emit("code", code)
        emit("s11_worst_db", s11_worst)
        emit("s11_mid_code_db", s11_worst)
        emit("s11_lo_db", band[F_LO])
        admittance = (1 - gamma_lo) / (1 + gamma_lo) / 100
        ring = admittance - runner.array_admittance(code, F_LO)
        emit("re_zring_ohm", (1 / ring).real)
        emit("conversion_loss_db", loss_at(runner, code))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
