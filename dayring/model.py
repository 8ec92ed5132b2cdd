"""Parameters, runs and figures of the Dayring real-number model."""

import math
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from .bench import F_IF, F_LO, LOAD_OHMS, SOURCE_OHMS, TRIM_CODES
from .measure import MeasureError, available_dbm, dbm
from .post import conversion_loss_db
from .waves import read_text

ROOT = Path(__file__).resolve().parent.parent
SOURCES = (ROOT / "model" / "dayring_model.sv", ROOT / "model" / "dayring_model_tb.sv")

# A whole number of samples a LO period keeps the square wave exact
SAMPLES_PER_LO = 64

# difference product of a unit square wave, cos(a) * (4/pi) cos(b)
SQUARE_WAVE_FACTOR = 2 / math.pi


@dataclass
class Parameters:
    r_trim: dict
    zring: complex
    a1: float
    a3: float
    if_gain: complex
    f_lo: float = F_LO
    f_if: float = F_IF
    source_ohms: float = SOURCE_OHMS
    samples_per_lo: int = SAMPLES_PER_LO


@dataclass
class Lines:
    """Spectral lines that one model run read: EMF by tone, IF by frequency, Zin by code."""
    emf: dict = field(default_factory=dict)
    output: dict = field(default_factory=dict)
    zin: dict = field(default_factory=dict)
    port_gain: float = math.nan


# parameter file

def _finite(name, value):
    try:
        value = complex(value)
    except (TypeError, ValueError):
        raise MeasureError(f"model parameter {name} is {value!r}") from None
    if not (math.isfinite(value.real) and math.isfinite(value.imag)):
        raise MeasureError(f"model parameter {name} is {value}")
    return value


def write_parameters(path, parameters, comments=()):
    codes = sorted(parameters.r_trim)
    if codes != list(TRIM_CODES):
        raise MeasureError(f"R(TRIM) is given for codes {codes}, not 0 to 7")
    rows = [f"# {comment}" for comment in comments]
    rows += [
        f"f_lo {_finite('f_lo', parameters.f_lo).real:.12e}",
        f"f_if {_finite('f_if', parameters.f_if).real:.12e}",
        f"source_ohms {_finite('source_ohms', parameters.source_ohms).real:.12e}",
        f"samples_per_lo {int(parameters.samples_per_lo)}",
    ]
    for code in codes:
        value = _finite(f"r_trim {code}", parameters.r_trim[code])
        rows.append(f"r_trim {code} {value.real:.12e} {value.imag:.12e}")
    zring = _finite("zring", parameters.zring)
    if_gain = _finite("if_gain", parameters.if_gain)
    rows += [
        f"zring {zring.real:.12e} {zring.imag:.12e}",
        f"a1 {_finite('a1', parameters.a1).real:.12e}",
        f"a3 {_finite('a3', parameters.a3).real:.12e}",
        f"if_gain {if_gain.real:.12e} {if_gain.imag:.12e}",
    ]
    Path(path).write_text("\n".join(rows) + "\n")


# runs

def build(folder):
    """Compile the model and its testbench with Icarus; returns the vvp file."""
    output = Path(folder) / "dayring_model.vvp"
    command = ["iverilog", "-g2012", "-o", str(output)] + [str(source) for source in SOURCES]
    _call(command, folder, "iverilog")
    return output


def _call(command, folder, label):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise MeasureError(f"{label} is not on PATH") from None
    if result.returncode != 0:
        text = (result.stdout + result.stderr).strip()
        raise MeasureError(f"{label} failed (exit {result.returncode}): {text}")
    return result


def run_case(compiled, folder, name, parameters_path, tones, reads, code, settle_periods,
             window_periods):
    """Lines of one model run. tones: [(frequency, EMF peak, phase in degrees)], reads: [Hz]."""
    folder = Path(folder)
    case = folder / f"{name}.case"
    output = folder / f"{name}.lines"
    rows = [f"trim {code}", f"periods {settle_periods} {window_periods}"]
    rows += [f"tone {freq:.12e} {peak:.12e} {phase:.9g}" for freq, peak, phase in tones]
    rows += [f"read {freq:.12e}" for freq in reads]
    case.write_text("\n".join(rows) + "\n")
    output.unlink(missing_ok=True)
    _call(["vvp", "-n", str(compiled), f"+parameters={parameters_path}", f"+case={case}",
           f"+out={output}"], folder, f"model run {name}")
    lines = read_lines(output)
    missing = [freq for freq, _, _ in tones if _find(lines.emf, freq) is None]
    missing += [freq for freq in reads if _find(lines.output, freq) is None]
    if missing:
        raise MeasureError(f"{output.name}: no line at {missing} Hz")
    return lines


def _find(found, freq):
    for key, value in found.items():
        if abs(key - freq) <= 1e-6 * freq:
            return value
    return None


def line_at(found, freq, label):
    value = _find(found, freq)
    if value is None:
        raise MeasureError(f"no {label} line at {freq:.6g} Hz")
    return value


def read_lines(path):
    path = Path(path)
    text = read_text(path)
    lines = Lines()
    for number, row in enumerate(text.splitlines(), 1):
        fields = row.split()
        if not fields:
            continue
        try:
            if fields[0] in ("emf", "if", "zin") and len(fields) == 4:
                key = int(fields[1]) if fields[0] == "zin" else float(fields[1])
                value = complex(float(fields[2]), float(fields[3]))
                target = {"emf": lines.emf, "if": lines.output, "zin": lines.zin}[fields[0]]
                target[key] = _finite(f"{fields[0]} {fields[1]}", value)
            elif fields[0] == "port_gain" and len(fields) == 2:
                lines.port_gain = _finite("port_gain", float(fields[1])).real
            elif fields[0] == "if_pole_hz" and len(fields) == 2:
                _finite("if_pole_hz", float(fields[1]))
            else:
                raise ValueError
        except ValueError:
            raise MeasureError(f"{path.name} line {number}: cannot read {row!r}") from None
    if not lines.emf or not lines.output or sorted(lines.zin) != list(TRIM_CODES):
        raise MeasureError(f"{path.name}: incomplete (EMF, IF and Zin of all codes expected)")
    return lines


# parameters from block figures

def ring_gain(port_phasor, ring_phasor):
    """Ring voltage at the IF against the port voltage at the RF, with the square wave taken out."""
    port_phasor = complex(port_phasor)
    if port_phasor == 0:
        raise MeasureError("port voltage is zero")
    return complex(ring_phasor) / (SQUARE_WAVE_FACTOR * port_phasor)


def cubic(amplitudes, gains):
    """(a1, a3, a3 quadrature) from ring gains g(A) = a1 + 3/4 a3 A^2 at port amplitudes A.
    a1 is |g(0)|; a3 is the part of the cubic term in phase with a1, and the quadrature part
    is returned apart."""
    if len(amplitudes) != len(gains) or len(amplitudes) < 2:
        raise MeasureError(f"{len(amplitudes)} amplitudes against {len(gains)} gains, need 2 or more")
    squares = [abs(amplitude) ** 2 for amplitude in amplitudes]
    if min(squares) <= 0 or len(set(squares)) != len(squares):
        raise MeasureError("amplitudes must be distinct and not zero")
    count = len(squares)
    mean_square = sum(squares) / count
    mean_gain = sum(complex(gain) for gain in gains) / count
    spread = sum((square - mean_square) ** 2 for square in squares)
    slope = sum((square - mean_square) * (complex(gain) - mean_gain)
                for square, gain in zip(squares, gains)) / spread
    first = mean_gain - slope * mean_square
    if abs(first) == 0 or not math.isfinite(abs(first)):
        raise MeasureError(f"linear ring gain is {first}")
    third = 4 / 3 * slope
    along = third * first.conjugate() / abs(first)
    return abs(first), along.real, along.imag


def im3_cubic(ports, rings):
    """(a3, quadrature) from a two-tone pair: port phasors at f1 and f2, and ring phasors at
    f1 - f_LO and 2 f1 - f2 - f_LO. The IM3 of a1 v + a3 v^3 is 3/4 a3 V1^2 V2*, so its size
    gives |a3|, and its phase against the fundamental gives the sign and the quadrature part."""
    if len(ports) != 2 or len(rings) != 2:
        raise MeasureError("a two-tone pair needs two port lines and two ring lines")
    first, second = (complex(port) for port in ports)
    fundamental, product = (complex(ring) for ring in rings)
    if first == 0 or second == 0 or fundamental == 0:
        raise MeasureError("a port line or the fundamental ring line is zero")
    linear = fundamental / (SQUARE_WAVE_FACTOR * first)
    cubic_term = product / (SQUARE_WAVE_FACTOR * 0.75 * first ** 2 * second.conjugate())
    along = cubic_term * linear.conjugate() / abs(linear)
    return math.copysign(abs(along), along.real), along.imag


def iip3_port_amplitude(a1, a3):
    if a3 == 0:
        return math.inf
    return math.sqrt(4 / 3 * abs(a1 / a3))


# figures, the same for model and transistors

def gain_db(emf_phasor, if_phasor):
    return -conversion_loss_db(emf_phasor, if_phasor)


def iip3_dbm(input_dbm, im3_output_dbm, reference_gain_db):
    """IIP3 in dBm of available power per tone, with the IM3 product referred to the input
    through the small-signal gain at its own frequency."""
    im3_input_dbm = im3_output_dbm - reference_gain_db
    return input_dbm + (input_dbm - im3_input_dbm) / 2


def two_tone_iip3(emf_phasors, im3_phasor, reference_gain_db):
    """(input dBm per tone, IM3 output dBm, IIP3 dBm) from the EMF lines of both tones."""
    powers = [available_dbm(phasor, SOURCE_OHMS) for phasor in emf_phasors]
    if len(powers) != 2 or abs(powers[0] - powers[1]) > 0.01:
        raise MeasureError(f"two tones of equal power expected, not {powers}")
    input_dbm = sum(powers) / 2
    im3_dbm = dbm(im3_phasor, LOAD_OHMS)
    return input_dbm, im3_dbm, iip3_dbm(input_dbm, im3_dbm, reference_gain_db)


def slope(inputs_dbm, outputs_dbm):
    if len(inputs_dbm) != 2 or len(outputs_dbm) != 2 or inputs_dbm[1] == inputs_dbm[0]:
        raise MeasureError("a slope needs two distinct input levels")
    return (outputs_dbm[1] - outputs_dbm[0]) / (inputs_dbm[1] - inputs_dbm[0])
