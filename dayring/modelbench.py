"""Dayring model testbench: block parameters at the corner, the whole mixer's gain, and the model."""

import math
import sys
from pathlib import Path

from .bench import F_IF, F_LO, F_RF, IF_PERIOD, LOAD_OHMS, LOSS_DBM, TRIM_CODES, UNTRIMMED_CODE
from .measure import MeasureError, dbm, gamma_from_phasors, lines
from .model import (
    Parameters,
    build,
    cubic,
    gain_db,
    iip3_port_amplitude,
    im3_cubic,
    line_at,
    ring_gain,
    run_case,
    slope,
    two_tone_iip3,
    write_parameters,
)
from .post import emit
from .trimbench import (
    PHASE_EDGE,
    Conditions,
    Runner,
    admittance,
    emf_peak,
    fill,
    loss_at,
    run_command,
    signoff_run,
)

ROOT = Path(__file__).resolve().parent.parent
PORT_DECK = ROOT / "tb" / "port.sp"

CODE = UNTRIMMED_CODE
GATES_LOW_V = 0.01
FIRST_WINDOW = 25e-9 - 2 * IF_PERIOD

# Block run for the ring: the RF tone alone at two levels (a1, the port with the LO running, the
# IF network's gain, and the compression), then a two-tone pair whose IM3 lands at 3.564 GHz
# as in the comparison run, but from other tones (a3)
STEP_DBM = (-20.0, -8.0)
STEP_WINDOW = IF_PERIOD
PAIR_TONES = (3.597e9, 3.630e9)
PAIR_DBM = -13.0
PAIR_WINDOW = 4 * IF_PERIOD
GAP = 2e-9

# short two-tone comparison run, IM3 at 2 f1 - f2 = 3.564 GHz
TWO_TONES = (3.630e9, 3.696e9)
TWO_TONE_DBM = (-16.0, -10.0)
TWO_TONE_WINDOW = 2 * IF_PERIOD
IM3_RF = 2 * TWO_TONES[0] - TWO_TONES[1]

# the specification's IIP3 tones, coherent in 242.4 ns
SPEC_TONES = (3.564e9, 3.568125e9)
SPEC_WINDOW_PERIODS = 832
SPEC_TONE_DBM = -20.0

# model cases, in LO periods
SETTLE_PERIODS = 52
GAIN_WINDOW_PERIODS = 26
TWO_TONE_WINDOW_PERIODS = 52

SAVED = ("v(srp)", "v(srn)", "v(rfp)", "v(rfn)", "v(xdut.ringp)", "v(xdut.ringn)",
         "v(ifp)", "v(ifn)")


# port with EN low

def port_offs(runner, conditions, codes):
    """{code: port admittance} at the RF tone with EN low, from one .ac run stepping TRIM."""
    rows = []
    for index, code in enumerate(codes):
        for bit, source in ((2, "vt2"), (1, "vt1"), (0, "vt0")):
            rows.append(f"alter {source} dc = {conditions.vdd * ((code >> bit) & 1):g}")
        rows.append("op")
        if index == 0:
            rows += ["let deck_temp = v(tprobe)", "let deck_vdd = v(vdd)",
                     "print deck_temp deck_vdd"]
        rows += [
            f'echo "gates {code} $&v(xdut.lop_g) $&v(xdut.lon_g)"',
            f"ac lin 1 {F_RF:.9g} {F_RF:.9g}",
            "let port_re = real(v(rfp) - v(rfn))",
            "let port_im = imag(v(rfp) - v(rfn))",
            f'echo "port {code} $&port_re $&port_im"',
        ]
    deck = fill(PORT_DECK.read_text(), {
        "TITLE": conditions.label,
        "HEADER": conditions.header,
        "NETLIST": runner.netlist,
        "ROOT": ROOT,
        "CODES": "\n".join(rows),
    })
    runner.run("port", deck, conditions)
    return parse_port_log((runner.folder / "port.log").read_text(), codes)


def parse_port_log(text, codes):
    gates = {}
    ports = {}
    for row in text.splitlines():
        fields = row.split()
        if len(fields) == 4 and fields[0] in ("gates", "port"):
            try:
                code = int(fields[1])
                values = (float(fields[2]), float(fields[3]))
            except ValueError:
                raise MeasureError(f"port.log: cannot read {row!r}") from None
            target = gates if fields[0] == "gates" else ports
            if code in target:
                raise MeasureError(f"port.log: code {code} reported twice")
            target[code] = values
    offs = {}
    for code in codes:
        if code not in gates or code not in ports:
            raise MeasureError(f"port.log: no reading for code {code}")
        if max(abs(value) for value in gates[code]) > GATES_LOW_V:
            raise MeasureError(f"port.log: gate nets at {gates[code]} V with EN low, code {code}")
        offs[code] = admittance(gamma_from_phasors(1.0, complex(*ports[code])))
    return offs


# tone sets in turn

def segment_plan(parts, gap=GAP):
    """[(freqs, dBm per tone, begin, start, stop)] for parts [(freqs, dBm, window)] in turn.
    A part's tones run from begin to stop, and its window [start, stop) follows a gap after
    begin; the first window starts at FIRST_WINDOW."""
    plan = []
    begin = 0.0
    for index, (freqs, power, window) in enumerate(parts):
        start = FIRST_WINDOW if index == 0 else begin + gap
        plan.append((tuple(freqs), power, begin, start, start + window))
        begin = start + window
    return plan


def segment_sources(plan):
    """B sources on both sides, each part's tones scaled by its own level, which is zero
    outside that part."""
    levels, terms = [], []
    for index, (freqs, power, begin, _, stop) in enumerate(plan):
        amplitude = emf_peak(power) / 2
        points = [f"0 {amplitude:.9g}"] if begin == 0 else [
            "0 0", f"{begin:.9g} 0", f"{begin + PHASE_EDGE:.9g} {amplitude:.9g}"]
        points += [f"{stop:.9g} {amplitude:.9g}", f"{stop + PHASE_EDGE:.9g} 0"]
        levels += [f"VLEVEL{index} LEVEL{index} 0 pwl({' '.join(points)})",
                   f"RLEVEL{index} LEVEL{index} 0 1meg"]
        wave = " + ".join(f"sin(2*pi*{freq:.9g}*time)" for freq in freqs)
        terms.append(f"v(level{index})*({wave})")
    total = " + ".join(terms)
    return "\n".join(levels + [f"BRP SRP 0 v={total}", f"BRN SRN 0 v=-({total})"])


def segment_run(runner, conditions, name, parts):
    plan = segment_plan(parts)
    waves = runner.transient(name, conditions, f"{name}, code {CODE}", segment_sources(plan),
                             [(0.0, CODE)], plan[-1][4], FIRST_WINDOW - 0.2e-9, saved=SAVED)
    return waves, plan


def differential(waves, node):
    return waves[f"v({node}p)"] - waves[f"v({node}n)"]


# block figures

def ring_figures(waves, plan):
    """Figures of the ring from the block run: the port admittance with the LO running and
    the IF network's gain (first part), a1 and the compression's a3 (single-tone parts), and
    a3 from the IM3 of the two-tone part, all against the port voltage."""
    time = waves.time
    single = [part for part in plan if len(part[0]) == 1]
    pairs = [part for part in plan if len(part[0]) == 2]
    if len(single) < 2 or len(pairs) != 1:
        raise MeasureError("the block run needs two single-tone parts and one two-tone part")

    # single tone
    amplitudes, gains = [], []
    for index, ((freq,), _, _, start, stop) in enumerate(single):
        emf = lines(time, differential(waves, "sr"), [freq], start, stop, label="RF EMF")[0]
        port = lines(time, differential(waves, "rf"), [freq], start, stop, label="RF port")[0]
        ring = lines(time, differential(waves, "xdut.ring"), [freq - F_LO], start, stop,
                     label="ring")[0]
        output = lines(time, differential(waves, "if"), [freq - F_LO], start, stop,
                       label="IF")[0]
        if index == 0:
            running = admittance(gamma_from_phasors(emf, port))
            if_gain = output / ring
        amplitudes.append(abs(port))
        gains.append(ring_gain(port, ring))
    a1, compression_a3, _ = cubic(amplitudes, gains)

    # two tones, IM3 at 2 f1 - f2
    (first, second), _, _, start, stop = pairs[0]
    ports = lines(time, differential(waves, "rf"), [first, second], start, stop,
                  label="RF port")
    rings = lines(time, differential(waves, "xdut.ring"),
                  [first - F_LO, 2 * first - second - F_LO], start, stop, label="ring")
    a3, quadrature = im3_cubic(ports, rings)
    return {"running": running, "if_gain": if_gain, "a1": a1, "a3": a3,
            "a3_quadrature": quadrature, "compression_a3": compression_a3}


def two_tone_figures(waves, plan, reference_gain_db):
    """[(input dBm, IM3 output dBm, IIP3 dBm)] for each part of the comparison run."""
    time = waves.time
    results = []
    for freqs, _, _, start, stop in plan:
        emf = lines(time, differential(waves, "sr"), freqs, start, stop, label="RF EMF")
        product = 2 * freqs[0] - freqs[1] - F_LO
        im3 = lines(time, differential(waves, "if"), [product], start, stop, label="IF")[0]
        results.append(two_tone_iip3(emf, im3, reference_gain_db))
    return results


# model runs

def model_gain(compiled, folder, parameters_path):
    found = run_case(compiled, folder, "gain", parameters_path,
                     [(F_RF, emf_peak(LOSS_DBM), 0.0)], [F_IF], CODE, SETTLE_PERIODS,
                     GAIN_WINDOW_PERIODS)
    return gain_db(line_at(found.emf, F_RF, "EMF"), line_at(found.output, F_IF, "IF")), found


def model_spec_iip3(compiled, folder, parameters_path, reference_gain_db):
    """(tone dBm, fundamental and IM3 output dBm, IIP3 dBm) of the specification's tones,
    at the IM3 product that gives the lower IIP3."""
    first, second = SPEC_TONES
    fundamental = first - F_LO
    products = (2 * first - second - F_LO, 2 * second - first - F_LO)
    found = run_case(compiled, folder, "spec_tones", parameters_path,
                     [(freq, emf_peak(SPEC_TONE_DBM), 0.0) for freq in SPEC_TONES],
                     [fundamental, *products], CODE, SETTLE_PERIODS, SPEC_WINDOW_PERIODS)
    emf = [line_at(found.emf, freq, "EMF") for freq in SPEC_TONES]
    tone, im3, iip3 = min((two_tone_iip3(emf, line_at(found.output, product, "IF"),
                                         reference_gain_db) for product in products),
                          key=lambda figures: figures[2])
    return tone, dbm(line_at(found.output, fundamental, "IF"), LOAD_OHMS), im3, iip3


def model_two_tone(compiled, folder, parameters_path, reference_gain_db):
    results = []
    for index, power in enumerate(TWO_TONE_DBM):
        found = run_case(compiled, folder, f"two_tone_{index}", parameters_path,
                         [(freq, emf_peak(power), 0.0) for freq in TWO_TONES],
                         [IM3_RF - F_LO], CODE, SETTLE_PERIODS, TWO_TONE_WINDOW_PERIODS)
        emf = [line_at(found.emf, freq, "EMF") for freq in TWO_TONES]
        results.append(two_tone_iip3(emf, line_at(found.output, IM3_RF - F_LO, "IF"),
                                     reference_gain_db))
    return results


def worst_difference(model, transistor):
    """Largest |IIP3 of the model - IIP3 of the transistors| over the levels."""
    if len(model) != len(transistor) or not model:
        raise MeasureError(f"{len(model)} model levels against {len(transistor)} transistor levels")
    return max(abs(mine[2] - theirs[2]) for mine, theirs in zip(model, transistor))


# the bench

def model_bench(folder, header_path, netlist, temp, vdd, source="the model testbench"):
    runner = Runner(folder, netlist)
    corner = Conditions(f"{temp:g} C, {vdd:g} V", header_path, temp, vdd)

    # R(TRIM) with EN low at every code, Zring and the ring polynomial at the model's code
    offs = port_offs(runner, corner, list(TRIM_CODES))
    ring = ring_figures(*segment_run(runner, corner, "ring", [
        ((F_RF,), STEP_DBM[0], STEP_WINDOW),
        ((F_RF,), STEP_DBM[1], STEP_WINDOW),
        (PAIR_TONES, PAIR_DBM, PAIR_WINDOW),
    ]))
    zring = 1 / (ring["running"] - offs[CODE])
    a1, a3 = ring["a1"], ring["a3"]
    parameters = Parameters(r_trim={code: 1 / offs[code] for code in TRIM_CODES}, zring=zring,
                            a1=a1, a3=a3, if_gain=ring["if_gain"])
    parameters_path = folder / "dayring_model.par"
    write_parameters(parameters_path, parameters, comments=[
        f"Dayring model parameters at {source}, TRIM = {CODE}",
        f"R(TRIM) and Zring at {F_RF / 1e9:g} GHz, a1 and a3 against the port voltage",
        "Written by the model testbench (dayring/modelbench.py)",
    ])

    # whole mixer on transistors, then the short two-tone run
    transistor_gain = -loss_at(runner, corner, CODE)
    transistor = two_tone_figures(
        *segment_run(runner, corner, "two_tone",
                     [(TWO_TONES, power, TWO_TONE_WINDOW) for power in TWO_TONE_DBM]),
        transistor_gain)

    # the model
    compiled = build(folder)
    gain, found = model_gain(compiled, folder, parameters_path)
    spec_tone, spec_fundamental, spec_im3, iip3 = model_spec_iip3(compiled, folder,
                                                                   parameters_path, gain)
    model = model_two_tone(compiled, folder, parameters_path, gain)

    emit("gain_db", gain)
    emit("gain_error_db", abs(gain - transistor_gain))
    emit("iip3_dbm", iip3)
    emit("spec_tone_dbm", spec_tone)
    emit("spec_fundamental_out_dbm", spec_fundamental)
    emit("spec_im3_out_dbm", spec_im3)
    emit("iip3_difference_db", worst_difference(model, transistor))
    emit("im3_slope", slope([row[0] for row in transistor], [row[1] for row in transistor]))
    emit("transistor_gain_db", transistor_gain)
    for index, (mine, theirs) in enumerate(zip(model, transistor)):
        emit(f"two_tone_iip3_{index}_dbm", theirs[2])
        emit(f"model_two_tone_iip3_{index}_dbm", mine[2])
    emit("a1", a1)
    emit("a3", a3)
    emit("a3_quadrature", ring["a3_quadrature"])
    emit("a3_compression", ring["compression_a3"])
    emit("iip3_port_v", iip3_port_amplitude(a1, a3))
    emit("r_trim_ohm", (1 / offs[CODE]).real)
    emit("zring_re_ohm", zring.real)
    emit("zring_im_ohm", zring.imag)
    emit("if_gain_db", 20 * math.log10(abs(ring["if_gain"])))
    emit("port_gain", found.port_gain)


def main():
    def bench():
        folder, header, netlist, temp, vdd, source = signoff_run()
        model_bench(folder, header, netlist, temp, vdd, f"the model testbench at {source}")

    return run_command(bench)


if __name__ == "__main__":
    sys.exit(main())
