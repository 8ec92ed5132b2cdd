"""Figures of the Dayring testbenches, read from the wrdata files that the decks write."""

import cmath
import math
import os
import sys
from pathlib import Path

import numpy as np

from .measure import (
    MeasureError,
    available_dbm,
    average,
    dbm,
    densest_share,
    duty_cycles,
    edge_times,
    frequency_steps,
    gamma_from_phasors,
    line,
    lines,
    longest_overlap,
    mean_duty,
    mean_frequency,
    overlap_share,
    overlap_spans,
    p1db,
    resettle_time,
    s11_db,
    settle_time,
)
from .bench import (
    BAND_LOS,
    F_EDGE,
    F_IF,
    F_LO,
    F_RF,
    GATE_THRESHOLD,
    IF_PERIOD,
    LO_PERIOD,
    LOAD_OHMS,
    SOURCE_OHMS,
)
from .iq import QUADRATURE_DEG, balance, image_rejection_db, wrap_deg
from .waves import read_wrdata


def emit(name, value):
    if not math.isfinite(value):
        raise MeasureError(f"{name} is {value}")
    print(f"{name} = {value:.6g}")


def differential(waves, positive, negative):
    return waves[positive] - waves[negative]


def conversion_loss_db(emf_phasor, if_phasor):
    """Available RF power of the source against IF power delivered to the load."""
    return available_dbm(emf_phasor, SOURCE_OHMS) - dbm(if_phasor, LOAD_OHMS)


def source_and_if(waves, rf_freqs, if_freqs, start, stop):
    """Phasors of the RF source EMF and of the IF output over one window."""
    emf = lines(waves.time, differential(waves, "v(srp)", "v(srn)"), rf_freqs, start, stop,
                label="RF EMF")
    output = lines(waves.time, differential(waves, "v(ifp)", "v(ifn)"), if_freqs, start, stop,
                   label="IF")
    return emf, output


# mixer

def mixer(folder):
    waves = read_wrdata(folder / "mixer.txt")
    stop = waves.time[-1]
    start = stop - 2 * IF_PERIOD
    emf, output = source_and_if(waves, [F_RF, F_EDGE], [F_IF, F_EDGE - F_LO, F_RF + F_LO],
                                start, stop)
    loss = conversion_loss_db(emf[0], output[0])
    edge_loss = conversion_loss_db(emf[1], output[1])
    emit("conversion_loss_db", loss)
    emit("sum_rejection_db", 20 * math.log10(abs(output[0]) / abs(output[2])))
    emit("if_rolloff_db", edge_loss - loss)


# compression

def plateaus(time, values, minimum):
    """(start, stop) of each stretch where values hold still for at least minimum seconds."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    still = np.abs(np.diff(values)) <= 1e-9 * np.maximum(1.0, np.abs(values[1:]))
    found = []
    begin = None
    for index, flat in enumerate(still):
        if flat and begin is None:
            begin = index
        if not flat and begin is not None:
            found.append((time[begin], time[index]))
            begin = None
    if begin is not None:
        found.append((time[begin], time[-1]))
    return [(first, last) for first, last in found if last - first >= minimum]


def compression_curve(waves):
    """(input dBm available, gain dB, IF output dBm) at every power step, over the last IF
    period of each step."""
    time = waves.time
    steps = plateaus(time, waves["v(pdbm)"], IF_PERIOD)
    if len(steps) < 3:
        raise MeasureError(f"{waves.path.name}: {len(steps)} power steps found, need 3 or more")
    emf_values = differential(waves, "v(srp)", "v(srn)")
    if_values = differential(waves, "v(ifp)", "v(ifn)")
    powers, gains, outputs = [], [], []
    for _, stop in steps:
        start = stop - IF_PERIOD
        emf = line(time, emf_values, F_RF, start, stop, label="RF EMF")
        output = line(time, if_values, F_IF, start, stop, label="IF")
        powers.append(available_dbm(emf, SOURCE_OHMS))
        gains.append(-conversion_loss_db(emf, output))
        outputs.append(dbm(output, LOAD_OHMS))
    return powers, gains, outputs


def compression(folder):
    powers, gains, _ = compression_curve(read_wrdata(folder / "compression.txt"))
    emit("p1db_dbm", p1db(powers, gains, reference_dbm=-30.0))


# leakage

LEAKAGE_PERIODS = 17


def lo_phasors(waves):
    """Phasors of v(rfp) and v(rfn) at the LO frequency over the last 17 LO periods."""
    time = waves.time
    stop = time[-1]
    start = stop - LEAKAGE_PERIODS * LO_PERIOD
    positive = line(time, waves["v(rfp)"], F_LO, start, stop, label="v(rfp)")
    negative = line(time, waves["v(rfn)"], F_LO, start, stop, label="v(rfn)")
    return positive, negative


def lo_at_rf(waves):
    """(LO power at the RF port in dBm, IF DC offset in V) over the last 17 LO periods."""
    time = waves.time
    stop = time[-1]
    start = stop - LEAKAGE_PERIODS * LO_PERIOD
    half_ohms = SOURCE_OHMS / 2

    # Both halves count, so common mode is caught as well
    positive, negative = lo_phasors(waves)
    watts = (abs(positive) ** 2 + abs(negative) ** 2) / (2 * half_ohms)
    if watts <= 0:
        raise MeasureError(f"{waves.path.name}: no LO power at the RF port at all")

    offset = line(time, differential(waves, "v(ifp)", "v(ifn)"), 0.0, start, stop, label="IF")
    return 10 * math.log10(watts / 1e-3), offset.real


def leakage(folder):
    power, offset = lo_at_rf(read_wrdata(folder / "leakage.txt"))
    emit("lo_at_rf_dbm", power)
    emit("if_dc_offset_mv", abs(offset) * 1e3)


# I/Q pair

def iq_figures(waves, rf=F_RF):
    """Balance, image rejection and each path's loss over the last IF period, with the RF at rf.
    Returns the source EMF's phasor, the window and the two losses."""
    stop = waves.time[-1]
    start = stop - IF_PERIOD
    emf = line(waves.time, differential(waves, "v(srp)", "v(srn)"), rf, start, stop,
               label="RF EMF")
    i_tone = line(waves.time, differential(waves, "v(ifip)", "v(ifin)"), F_IF, start, stop,
                  label="I IF")
    q_tone = line(waves.time, differential(waves, "v(ifqp)", "v(ifqn)"), F_IF, start, stop,
                  label="Q IF")
    gain, phase_error = balance(i_tone, q_tone)
    emit("gain_imbalance_db", 20 * math.log10(gain))
    emit("phase_error_deg", phase_error)
    emit("irr_db", image_rejection_db(gain, phase_error))
    losses = (conversion_loss_db(emf, i_tone), conversion_loss_db(emf, q_tone))
    emit("loss_i_db", losses[0])
    emit("loss_q_db", losses[1])
    return emf, start, stop, losses


def iq(folder):
    iq_figures(read_wrdata(folder / "iq.txt"))


def iq_shared(folder):
    """As iq, with both RF ports on one source, and the reflection at that node."""
    waves = read_wrdata(folder / "iq_shared.txt")
    emf, start, stop, _ = iq_figures(waves)
    node = line(waves.time, differential(waves, "v(rfip)", "v(rfin)"), F_RF, start, stop,
                label="RF node")
    emit("s11_node_db", s11_db(gamma_from_phasors(emf, node)))


# I/Q down-converter

IQRX_PHASES = ("ip", "qp", "in", "qn")


def quadrature_error_deg(i_phasor, q_phasor):
    """By how much the Q phasor leads the I phasor by more than 90 degrees, in [-180, 180)."""
    return wrap_deg(math.degrees(cmath.phase(q_phasor / i_phasor)) - QUADRATURE_DEG)


def delay_ps(before, after, freq, inverting=False):
    """Delay in ps of the after phasor behind the before phasor at freq, in [0, one period),
    with a half period taken off first for an inverting stage."""
    lag = (cmath.phase(before / after) / (2 * math.pi) - (0.5 if inverting else 0.0)) % 1.0
    return lag / freq * 1e12


def inner(waves, net):
    """An inner net's voltage, by its hierarchical name or by the name that a flat extraction
    gives it (xdut.xiq_xi_lop_g for xdut.xiq.xi.lop_g)."""
    top, _, rest = net.partition(".")
    for name in (f"v({net})", f"v({top}.{rest.replace('.', '_')})"):
        if name in waves:
            return waves[name]
    raise MeasureError(f"{waves.path.name}: no column v({net}) or its flat name")


def iqrx(folder):
    waves = read_wrdata(folder / "iqrx.txt")
    time = waves.time
    stop = time[-1]
    start = stop - IF_PERIOD
    lo = BAND_LOS[band_of(mean_frequency(time, waves["v(slp)"], 0.0, start, stop, label="LO"))]

    # IF tones of both paths against the one RF generator
    _, _, _, losses = iq_figures(waves, lo + F_IF)
    emit("loss_worst_db", max(losses))

    # Ring gates, each net driving two of the pair's eight ring switches
    vdd = float(np.mean(waves["v(vdd)"]))
    gates = {}
    for path in ("i", "q"):
        for phase in ("p", "n"):
            gates[path + phase] = np.asarray(inner(waves, f"xdut.xiq.x{path}.lo{phase}_g"))
    duties = {name: 100 * mean_duty(time, values, vdd / 2, start, stop, label=f"gate {name}")
              for name, values in gates.items()}
    for name in IQRX_PHASES:
        emit(f"duty_{name}_pct", duties[name])
    emit("duty_worst_pct", max(duties.values(), key=lambda duty: abs(duty - 50)))

    # A gate that stops switching has no phase, so the figures that rest on its phase are left
    # out and the count of stopped gates is printed in their place
    switching = [name for name in IQRX_PHASES if 0 < duties[name] < 100]
    emit("gates_stopped", len(IQRX_PHASES) - len(switching))
    gate_lines = {name: line(time, gates[name], lo, start, stop, label=f"gate {name}")
                  for name in switching}
    if len(switching) == len(IQRX_PHASES):
        emit("gate_quad_error_deg", quadrature_error_deg(gate_lines["ip"] - gate_lines["in"],
                                                         gate_lines["qp"] - gate_lines["qn"]))

    # The same error at the filter's outputs and at the pair's LO pins, and each phase's delay
    # through its amplifier (inverting) and through its macro's LO buffer (input stage and five
    # chain stages, so not inverting), which mismatch spreads
    filter_out = {name: line(time, np.asarray(waves[f"v(xdut.ppf_{name})"]), lo, start, stop,
                             label=f"filter {name}") for name in IQRX_PHASES}
    pins = {name: line(time, np.asarray(waves[f"v(xdut.amp_{name})"]), lo, start, stop,
                       label=f"LO pin {name}") for name in IQRX_PHASES}
    emit("ppf_quad_error_deg", quadrature_error_deg(filter_out["ip"] - filter_out["in"],
                                                    filter_out["qp"] - filter_out["qn"]))
    emit("pin_quad_error_deg", quadrature_error_deg(pins["ip"] - pins["in"],
                                                    pins["qp"] - pins["qn"]))
    for name in IQRX_PHASES:
        emit(f"amp_delay_{name}_ps", delay_ps(filter_out[name], pins[name], lo, inverting=True))
        if name in gate_lines:
            emit(f"buffer_delay_{name}_ps", delay_ps(pins[name], gate_lines[name], lo))

    # LO swing at the pair's four LO pins
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise MeasureError("LO pins: no point in the window")
    swings = {}
    for name in IQRX_PHASES:
        values = np.asarray(waves[f"v(xdut.amp_{name})"])[inside]
        swings[name] = (values.max() - values.min()) / 2
        emit(f"lo_pin_{name}_peak_v", swings[name])
    emit("lo_pin_min_peak_v", min(swings.values()))

    emit("power_mw", -1e3 * vdd * average(time, waves["i(vdd)"], start, stop, label="i(vdd)"))


# bands

BAND_TOLERANCE = 1e-3


def band_of(frequency):
    """Band whose LO is within 0.1 % of frequency."""
    for band, lo in BAND_LOS.items():
        if abs(frequency - lo) <= BAND_TOLERANCE * lo:
            return band
    raise MeasureError(f"LO at {frequency / 1e9:.6g} GHz is no LO of band group 1")


def gate_figures(time, gates, vdd, start, stop):
    """Mean duty of each gate at mid-supply over the whole periods in [start, stop], and the
    share of that window with both gates above the switch threshold."""
    duties = {name: 100 * mean_duty(time, values, vdd / 2, start, stop, label=name)
              for name, values in gates.items()}
    names = list(gates)
    overlap = overlap_share(time, gates[names[0]], gates[names[1]], GATE_THRESHOLD, start, stop)
    return duties, 100 * overlap


def band(folder):
    waves = read_wrdata(folder / "band.txt")
    time = waves.time
    stop = time[-1]
    start = stop - 2 * IF_PERIOD
    lo = BAND_LOS[band_of(mean_frequency(time, waves["v(slp)"], 0.0, start, stop, label="LO"))]
    rf = lo + F_IF
    emf, output = source_and_if(waves, [rf], [F_IF], start, stop)
    emit("conversion_loss_db", conversion_loss_db(emf[0], output[0]))

    vdd = float(np.mean(waves["v(vdd)"]))
    gates = {name: np.asarray(waves[column]) for name, column in GATES.items()}
    duties, overlap = gate_figures(time, gates, vdd, start, stop)
    for name, duty in duties.items():
        emit(f"{name}_duty_pct", duty)
    emit("duty_worst_pct", max(duties.values(), key=lambda duty: abs(duty - 50)))
    emit("overlap_pct", overlap)


# band hop

HOP_BANDS = ((1, 3), (3, 1))


def hop_steps(waves):
    """(time, band before, band after, phase in degrees) of each LO hop, which must be band #1
    to band #3 and back."""
    steps = frequency_steps(waves.time, waves["v(slp)"], 0.0, list(BAND_LOS.values()),
                            tolerance=BAND_TOLERANCE, label="LO")
    found = [(band_of(before), band_of(after), moment, round(360 * phase, 3) % 360)
             for moment, before, after, phase in steps]
    if tuple((before, after) for before, after, _, _ in found) != HOP_BANDS:
        hops = ", ".join(f"#{before} to #{after}" for before, after, _, _ in found) or "none"
        raise MeasureError(f"{waves.path.name}: LO hops {hops}, expected #1 to #3 and back")
    return [(moment, before, after, phase) for before, after, moment, phase in found]


def hop_figures(waves, number, moment, band, stop, vdd):
    """Prints the figures of hop number into band, judged from the hop to stop (the next hop or
    the end of the run). Each is printed once measured, so a run that fails further on still
    shows the figures before."""
    time = waves.time
    gates = {name: np.asarray(waves[column]) for name, column in GATES.items()}
    settles = []
    for name, values in gates.items():
        settle = resettle_time(time, values, vdd / 2, moment, stop, label=f"hop {number} {name}")
        emit(f"hop{number}_{name}_settle_ns", 1e9 * settle)
        settles.append(settle)

    # overlap from the hop on, in the densest LO period of the new band
    lo = BAND_LOS[band]
    starts, ends = overlap_spans(time, gates["lop"], gates["lon"], GATE_THRESHOLD, moment, stop)
    emit(f"hop{number}_overlap_any", float(len(starts) > 0))
    emit(f"hop{number}_overlap_max_pct", 100 * densest_share(starts, ends, 1 / lo, moment, stop))

    # one IF period once both gates have settled
    start = moment + max(settles)
    end = start + IF_PERIOD
    if end > stop:
        raise MeasureError(f"{waves.path.name}: the IF period after settling ends at "
                           f"{end:.6g} s, after the dwell in band #{band} ({stop:.6g} s)")
    emf, output = source_and_if(waves, [lo + F_IF], [F_IF], start, end)
    emit(f"hop{number}_overlap_if_pct", 100 * overlap_share(time, gates["lop"], gates["lon"],
                                                            GATE_THRESHOLD, start, end))
    emit(f"hop{number}_if_dbm", dbm(output[0], LOAD_OHMS))
    emit(f"hop{number}_loss_db", conversion_loss_db(emf[0], output[0]))


def hop(folder):
    waves = read_wrdata(folder / "hop.txt")
    time = waves.time
    vdd = float(np.mean(waves["v(vdd)"]))
    steps = hop_steps(waves)
    moments = [moment for moment, _, _, _ in steps]

    # Each hop must start from settled gates, so the first dwell is judged as well.
    for name, column in GATES.items():
        resettle_time(time, waves[column], vdd / 2, time[0], moments[0],
                      label=f"{name} before the first hop")

    for number, (moment, _, band, phase) in enumerate(steps, 1):
        stop = moments[number] if number < len(moments) else time[-1]
        emit(f"hop{number}_ns", 1e9 * moment)
        emit(f"hop{number}_phase_deg", phase)
        hop_figures(waves, number, moment, band, stop, vdd)


# start-up

GATES = {"lop": "v(xdut.lop_g)", "lon": "v(xdut.lon_g)"}
DUTY_PERIODS = 5


def enable_edges(time, values, level):
    """Times at which EN rises and then falls through level, each exactly once."""
    above = np.asarray(values) >= level
    rising = np.flatnonzero(~above[:-1] & above[1:])
    falling = np.flatnonzero(above[:-1] & ~above[1:])
    if len(rising) != 1 or len(falling) != 1 or falling[0] < rising[0]:
        raise MeasureError(
            f"startup.txt: EN rises {len(rising)} and falls {len(falling)} times, "
            "expected one rise and then one fall"
        )

    def at(index):
        slope = (time[index + 1] - time[index]) / (values[index + 1] - values[index])
        return time[index] + (level - values[index]) * slope

    return at(rising[0]), at(falling[0])


def no_value(name, reason):
    print(f"{name}: no value, {reason}")


def startup(folder, vdd):
    waves = read_wrdata(folder / "startup.txt")
    time = waves.time
    level = vdd / 2
    enable, disable = enable_edges(time, waves["v(en)"], level)
    gates = {name: np.asarray(waves[column]) for name, column in GATES.items()}
    lop, lon = gates["lop"], gates["lon"]

    # EN low
    before = time < enable
    emit("gate_off_mv", 1e3 * max(np.max(np.abs(values[before])) for values in gates.values()))

    # Both gates together before either first reaches mid-supply
    after = time >= enable
    first = [time[after][np.argmax(values[after] >= level)]
             for values in gates.values() if np.any(values[after] >= level)]
    until = min(first) if first else disable
    window = after & (time <= until)
    emit("enable_glitch_mv", 1e3 * np.max(np.minimum(lop, lon)[window]))
    emit("overlap_ps", 1e12 * longest_overlap(time[after], lop[after], lon[after], level))

    # EN falling
    late = time >= disable
    high = np.maximum(np.abs(lop), np.abs(lon))[late] > 0.1 * vdd
    if high[-1]:
        no_value("disable_ns", "a ring gate is still above 10 % of VDD at the end of the run")
    else:
        last = np.flatnonzero(high)
        emit("disable_ns", 1e9 * (time[late][last[-1] + 1] - disable if len(last) else 0.0))

    # Running, before EN falls
    running = time < disable
    settle = settle_time(time[running], [lop[running], lon[running]], level, enable)
    if settle is None:
        for name in ("settle_ns", "lop_duty_pct", "lon_duty_pct", "rise_ps", "fall_ps"):
            no_value(name, "a ring gate's duty never settles within the run")
        return
    emit("settle_ns", settle * 1e9)

    rises, falls = [], []
    for name, values in gates.items():
        starts, duties = duty_cycles(time[running], values[running], level, label=name)
        emit(f"{name}_duty_pct", 100 * np.mean(duties[-DUTY_PERIODS:]))
        stop = 2 * starts[-1] - starts[-2]
        up, down = edge_times(time, values, 0.1 * vdd, 0.9 * vdd,
                              starts[-DUTY_PERIODS], stop, label=name)
        rises.extend(up)
        falls.extend(down)
    if not rises or not falls:
        raise MeasureError("startup.txt: no full 10 to 90 % edge in the last periods")
    emit("rise_ps", 1e12 * max(rises))
    emit("fall_ps", 1e12 * max(falls))


BENCHES = {
    "mixer": mixer,
    "compression": compression,
    "leakage": leakage,
    "iq": iq,
    "iq_shared": iq_shared,
    "iqrx": iqrx,
    "band": band,
    "hop": hop,
}


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: python3 -m dayring.post BENCH")
    bench = argv[1]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        if bench == "startup":
            startup(folder, float(os.environ["SIGNOFF_VDD"]))
        elif bench in BENCHES:
            BENCHES[bench](folder)
        else:
            raise SystemExit(f"unknown bench {bench!r}")
    except (MeasureError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
