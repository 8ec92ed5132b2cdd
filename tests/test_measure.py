import cmath
import math

import numpy as np
import pytest

from dayring.measure import (
    MeasureError,
    available_dbm,
    average,
    coherent,
    dbm,
    densest_share,
    duty_cycles,
    edge_times,
    four_phase_gamma,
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
    reflection,
    resettle_time,
    s11_db,
    settle_time,
    worst,
)
from dayring.waves import MeasureError as WavesMeasureError

F_LO = 3.432e9
F_RF = 3.564e9
SHORT = 1 / 132e6  # 7.576 ns
S11 = 1 / 66e6  # 15.152 ns
PERIOD = 1 / F_LO
ENABLE = 1e-9
STOP = 40e-9


def tone(time, phasor, freq):
    return np.real(phasor * np.exp(2j * np.pi * freq * time))


def dense(start, stop, step=0.5e-12):
    return np.arange(start, stop + step, step)


def test_same_error_class():
    assert MeasureError is WavesMeasureError


# spectral lines

def test_cos_and_sin_exact():
    start = 2e-9
    time = start + SHORT * np.arange(4097) / 4096
    cosine = 0.3 * np.cos(2 * np.pi * F_RF * time + 0.4)
    sine = 0.25 * np.sin(2 * np.pi * F_RF * time)

    reading = line(time, cosine, F_RF, start, start + SHORT)
    assert abs(reading - 0.3 * cmath.exp(0.4j)) < 1e-12
    assert cmath.phase(reading) == pytest.approx(0.4, abs=1e-12)

    reading = line(time, sine, F_RF, start, start + SHORT)
    assert abs(reading - (-0.25j)) < 1e-12


def test_non_uniform_record():
    generator = np.random.default_rng(7)
    time = np.sort(generator.uniform(0, 10e-9, 8000))
    phasor = 0.12 * cmath.exp(-2.1j)
    reading = line(time, tone(time, phasor, F_RF), F_RF, 1e-9, 1e-9 + SHORT)
    assert abs(reading / phasor - 1) < 2e-3


def test_dc():
    time = dense(0, 10e-9)
    values = 0.7 + tone(time, 0.2j, F_RF)
    reading = line(time, values, 0.0, 1e-9, 1e-9 + SHORT)
    assert reading.real == pytest.approx(0.7, abs=1e-9)
    assert reading.imag == 0.0


def test_off_grid_tone_refused():
    # DR10: 3.234 GHz is 24.5 periods of the 7.576 ns window
    time = dense(0, 20e-9)
    values = tone(time, 1.0, 3.234e9)
    assert not coherent([3.168e9, 3.234e9], 0, SHORT)
    assert coherent([3.168e9, 3.234e9, 0.0], 0, S11)
    with pytest.raises(MeasureError, match=r"not coherent for f = 3.234e\+09 Hz \(24.500000 periods\)"):
        line(time, values, 3.234e9, 0, SHORT)
    with pytest.raises(MeasureError, match="not coherent for f = 3.234e"):
        lines(time, values, [3.168e9, 3.234e9], 0, SHORT)


def test_rounded_window_refused():
    # 15.152 ns as typed is 52.0017 periods of the LO, so windows must be built as 1/66e6
    time = dense(0, 20e-9)
    with pytest.raises(MeasureError, match="not coherent"):
        line(time, tone(time, 1.0, F_LO), F_LO, 0, 15.152e-9)


def test_two_tones_no_leakage():
    time = dense(0, 20e-9)
    first, second = 0.5 * cmath.exp(0.3j), 0.05 * cmath.exp(-1.2j)
    values = tone(time, first, 3.366e9) + tone(time, second, F_LO)
    readings = lines(time, values, [3.366e9, F_LO], 3e-9, 3e-9 + S11)
    assert abs(readings[0] / first - 1) < 1e-4
    assert abs(readings[1] / second - 1) < 1e-4
    assert abs(line(time, values, F_LO, 3e-9, 3e-9 + S11) / second - 1) < 1e-4


def test_line_bad_input():
    time = dense(0, 10e-9)
    values = tone(time, 1.0, F_RF)
    with pytest.raises(MeasureError, match="not covered"):
        line(time, values, F_RF, 5e-9, 5e-9 + SHORT)
    with pytest.raises(MeasureError, match="port: value nan"):
        line(time, np.where(time > 2e-9, np.nan, values), F_RF, 0, SHORT, label="port")
    with pytest.raises(MeasureError, match="values against"):
        line(time, values[:-1], F_RF, 0, SHORT)
    with pytest.raises(MeasureError, match="not strictly increasing"):
        line(time[::-1], values, F_RF, 0, SHORT)
    with pytest.raises(MeasureError, match="not negative"):
        line(time, values, -F_RF, 0, SHORT)
    with pytest.raises(MeasureError, match="empty or invalid"):
        line(time, values, F_RF, SHORT, 0)


# power

def test_dbm():
    assert dbm(1.0, 100) == pytest.approx(10 * math.log10(5), abs=1e-12)
    assert dbm(1.0j, 50) == pytest.approx(10.0, abs=1e-12)
    assert dbm(0.0, 100) == -math.inf
    for ohms in (0, -100):
        with pytest.raises(MeasureError, match="resistance must be positive"):
            dbm(1.0, ohms)


def test_available_dbm():
    # 0.447 V peak EMF on each LO side in antiphase is 0 dBm from 100 ohm
    assert available_dbm(2 * math.sqrt(0.2), 100) == pytest.approx(0.0, abs=1e-12)
    assert available_dbm(1.0, 50) == pytest.approx(10 * math.log10(2.5), abs=1e-12)
    with pytest.raises(MeasureError):
        available_dbm(1.0, 0)


# reflection

@pytest.mark.parametrize(
    "load, expected",
    [(100.0, 0.0), (math.inf, 1.0), (0.0, -1.0), (50.0, -1 / 3), (300.0, 0.5)],
)
def test_gamma_of_resistive_loads(load, expected):
    emf = 0.2 * cmath.exp(1.1j)
    port = emf if math.isinf(load) else emf * load / (load + 100.0)
    assert abs(gamma_from_phasors(emf, port) - expected) < 1e-12


def test_gamma_zero_incident():
    with pytest.raises(MeasureError, match="incident wave is zero"):
        gamma_from_phasors(0, 0.1)


def test_reflection_time_domain():
    time = dense(0, 20e-9)
    emf = 0.063 * cmath.exp(0.5j)
    gamma = 0.3 * cmath.exp(-2.0j)
    port = emf / 2 * (1 + gamma)
    emf_wave = tone(time, emf, 3.3e9) + tone(time, 0.05, 3.234e9)
    port_wave = tone(time, port, 3.3e9) + tone(time, 0.02j, 3.234e9) + 0.01
    reading = reflection(time, emf_wave, port_wave, 3.3e9, 2e-9, 2e-9 + S11)
    assert abs(reading - gamma) < 1e-6
    assert s11_db(reading) == pytest.approx(20 * math.log10(0.3), abs=1e-4)

    with pytest.raises(MeasureError, match="incident wave is zero"):
        reflection(time, 0 * time, port_wave, 3.3e9, 2e-9, 2e-9 + S11)
    with pytest.raises(MeasureError, match="emf: window .* not coherent"):
        reflection(time, emf_wave, port_wave, 3.234e9, 2e-9, 2e-9 + SHORT)


def test_s11_db():
    assert s11_db(0.1) == pytest.approx(-20.0, abs=1e-12)
    assert s11_db(-0.5j) == pytest.approx(-6.0206, abs=1e-4)
    assert s11_db(0) == -math.inf
    with pytest.raises(MeasureError):
        s11_db(complex(math.nan, 0))


# four-phase trim reading (DR3)

G0 = 0.05 - 0.08j
IMAGE = 0.2 * cmath.exp(0.7j)


def phase_readings(leak_phase, amplitude=0.1):
    leak = 0.3 * amplitude * cmath.exp(1j * leak_phase)
    readings = {}
    for degrees in (0, 90, 180, 270):
        incident = amplitude * cmath.exp(1j * math.radians(degrees))
        reflected = G0 * incident + IMAGE * incident.conjugate() + leak
        readings[degrees] = reflected / incident
    return readings


@pytest.mark.parametrize("leak_phase", [0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
def test_four_phase_cancels_leakage_and_image(leak_phase):
    readings = phase_readings(leak_phase)
    assert abs(four_phase_gamma(readings) - G0) < 1e-9
    assert abs(four_phase_gamma([readings[p] for p in (0, 90, 180, 270)]) - G0) < 1e-9
    assert abs(four_phase_gamma(dict(reversed(readings.items()))) - G0) < 1e-9
    for reading in readings.values():
        assert abs(reading - G0) > 0.05


def test_four_phase_time_domain():
    time = dense(0, 12e-9)
    start, stop = 1e-9, 1e-9 + SHORT
    amplitude = 0.1
    leak = 0.3 * amplitude * cmath.exp(2.4j)
    readings = {}
    for degrees in (0, 90, 180, 270):
        incident = amplitude * cmath.exp(1j * math.radians(degrees))
        reflected = G0 * incident + IMAGE * incident.conjugate() + leak
        emf_wave = tone(time, 2 * incident, F_LO)
        port_wave = tone(time, incident + reflected, F_LO) + tone(time, 0.01, 2 * F_LO) + 0.003
        readings[degrees] = reflection(time, emf_wave, port_wave, F_LO, start, stop)
    assert abs(four_phase_gamma(readings) - G0) < 1e-6
    assert all(abs(reading - G0) > 0.05 for reading in readings.values())


def test_four_phase_bad_input():
    readings = phase_readings(1.0)
    partial = {key: value for key, value in readings.items() if key != 180}
    with pytest.raises(MeasureError, match="no reading at RF phase 180 degrees"):
        four_phase_gamma(partial)
    with pytest.raises(MeasureError, match="unexpected RF phase 45"):
        four_phase_gamma({**readings, 45: 0.1})
    with pytest.raises(MeasureError, match="3 readings"):
        four_phase_gamma(list(readings.values())[:3])
    with pytest.raises(MeasureError, match="RF phase 90 degrees is None"):
        four_phase_gamma({**readings, 90: None})


# compression

def test_p1db_hard_coded():
    powers = [-30, -20, -10, -5, 0, 5]
    gains = [-10, -10.05, -10.2, -10.6, -11.4, -13]
    assert p1db(powers, gains) == pytest.approx(-2.5, abs=1e-12)
    gains[4] = -11.0
    assert p1db(powers, gains) == pytest.approx(0.0, abs=1e-12)


def test_p1db_first_crossing():
    powers = [-30, -10, -5, 0, 5]
    gains = [-10, -11.5, -10.5, -11.8, -12.5]
    assert p1db(powers, gains) == pytest.approx(-30 + 20 * 1 / 1.5, abs=1e-12)


def test_p1db_compressive_curve():
    saturation = 2.0
    powers = np.arange(-30, 10.01, 0.5)
    gains = -6 - 10 * np.log10(1 + 10 ** ((powers - saturation) / 10))
    relative = 10 ** ((-30 - saturation) / 10)
    expected = saturation + 10 * math.log10(10**0.1 * (1 + relative) - 1)
    assert p1db(powers, gains) == pytest.approx(expected, abs=0.02)


def test_p1db_bad_input():
    powers = [-30, -20, -10, -5, 0, 5]
    flat = [-10] * 6
    with pytest.raises(MeasureError, match="gain never fell 1 dB; highest step 5.000 dBm"):
        p1db(powers, flat)
    with pytest.raises(MeasureError, match="not strictly increasing"):
        p1db([-30, -20, -20, -5, 0, 5], flat)
    with pytest.raises(MeasureError, match="6 input powers against 5 gains"):
        p1db(powers, flat[:-1])
    with pytest.raises(MeasureError, match="2 steps"):
        p1db([-30, -20], [-10, -12])
    with pytest.raises(MeasureError, match="first step is -29.900 dBm"):
        p1db([-29.9, -20, -10], [-10, -10, -12])
    assert p1db([-30.005, -20, -10], [-10, -10, -12]) == pytest.approx(-15.0)


# switching

def gate(edges, stop, high=1.2, ramp=5e-12):
    """PWL gate wave crossing high/2 exactly at each (rise, fall) pair."""
    times, values = [0.0], [0.0]
    for rise, fall in edges:
        times += [rise - ramp / 2, rise + ramp / 2, fall - ramp / 2, fall + ramp / 2]
        values += [0.0, high, high, 0.0]
    times.append(stop)
    values.append(0.0)
    return np.array(times), np.array(values)


def pulses(first_rise, count, duty, period=PERIOD):
    return [(first_rise + k * period, first_rise + (k + duty) * period) for k in range(count)]


def train(first_rise, duty):
    count = int((STOP - first_rise) / PERIOD - 0.6) + 1
    return pulses(first_rise, count, duty)


def on_grid(time, pairs):
    return np.interp(time, *pairs)


def test_duty_cycles_known():
    edges = pulses(1e-9, 20, 0.3)
    time, values = gate(edges, 10e-9)
    starts, duties = duty_cycles(time, values, 0.6)
    assert len(duties) == 19
    assert np.allclose(duties, 0.3, atol=1e-9)
    assert np.allclose(starts, [rise for rise, _ in edges[:-1]], rtol=0, atol=1e-18)

    starts, duties = duty_cycles(time, 1.2 - values, 0.6)
    assert np.allclose(duties, 0.7, atol=1e-9)
    assert starts[0] == pytest.approx(edges[0][1], abs=1e-18)


def test_duty_cycles_sine():
    time = dense(0, 3e-9)
    values = np.sin(2 * np.pi * F_LO * time)
    starts, duties = duty_cycles(time, values, 0.0)
    assert np.allclose(duties, 0.5, atol=1e-6)
    assert np.allclose(starts, PERIOD * np.arange(1, len(starts) + 1), atol=1e-15)


def test_duty_cycles_bad_input():
    time = dense(0, 1e-9)
    with pytest.raises(MeasureError, match="0 rising crossings of 0.6 V"):
        duty_cycles(time, 0 * time, 0.6)
    with pytest.raises(MeasureError, match="value nan"):
        duty_cycles(time, np.full_like(time, np.nan), 0.6)


def trapezoids(time, first_rise, duty, rise, fall, high=1.2):
    """Pulses whose 0 to 100 % edges last rise and fall seconds, centred on the crossings."""
    phase = (time - first_rise + rise / 2) % PERIOD - rise / 2
    up = (phase + rise / 2) / rise
    down = (duty * PERIOD - phase) / fall + 0.5
    return high * np.clip(np.minimum(up, down), 0, 1)


def test_edge_times_known():
    time = dense(0, 3e-9)
    values = trapezoids(time, 0.5e-9, 0.5, 40e-12, 20e-12)
    rises, falls = edge_times(time, values, 0.12, 1.08, 1e-9, 2.5e-9)
    assert len(rises) == 5 and len(falls) == 5
    assert np.allclose(rises, 32e-12, atol=0.1e-12)
    assert np.allclose(falls, 16e-12, atol=0.1e-12)

    # the inverted wave swaps the two
    rises, falls = edge_times(time, 1.2 - values, 0.12, 1.08, 1e-9, 2.5e-9)
    assert np.allclose(rises, 16e-12, atol=0.1e-12)
    assert np.allclose(falls, 32e-12, atol=0.1e-12)


def test_edge_times_skip_a_pulse_that_falls_short():
    time = dense(0, 2e-9)
    values = trapezoids(time, 0.5e-9, 0.5, 40e-12, 20e-12)
    full_rises, full_falls = edge_times(time, values, 0.12, 1.08, 0.2e-9, 1.9e-9)
    short = (time > 1.0e-9) & (time < 1.3e-9)
    values = np.where(short, np.minimum(values, 0.8), values)
    rises, falls = edge_times(time, values, 0.12, 1.08, 0.2e-9, 1.9e-9)
    assert len(rises) == len(full_rises) - 1
    assert len(falls) == len(full_falls) - 1
    assert np.allclose(rises, 32e-12, atol=0.1e-12)
    assert np.allclose(falls, 16e-12, atol=0.1e-12)


def test_edge_times_without_a_full_swing():
    # a wave that never reaches the upper level has no edge, and is no error
    time = dense(0, 1e-9)
    values = 0.8 * trapezoids(time, 0.2e-9, 0.5, 40e-12, 20e-12)
    rises, falls = edge_times(time, values, 0.12, 1.08, 0, 1e-9)
    assert len(rises) == 0 and len(falls) == 0


def test_mean_duty_inside_the_window():
    time = dense(0, 3e-9)
    values = np.where(time < 1.5e-9, trapezoids(time, 0.1e-9, 0.3, 20e-12, 20e-12),
                      trapezoids(time, 0.1e-9, 0.6, 20e-12, 20e-12))
    assert mean_duty(time, values, 0.6, 0, 1.45e-9) == pytest.approx(0.3, abs=1e-4)
    assert mean_duty(time, values, 0.6, 1.6e-9, 3e-9) == pytest.approx(0.6, abs=1e-4)
    assert mean_duty(time, 1.2 - values, 0.6, 1.6e-9, 3e-9) == pytest.approx(0.4, abs=1e-4)


def test_mean_duty_bad_input():
    time = dense(0, 1e-9)
    values = trapezoids(time, 0.1e-9, 0.5, 20e-12, 20e-12)
    with pytest.raises(MeasureError, match="no whole period"):
        mean_duty(time, values, 0.6, 0.3e-9, 0.5e-9)
    with pytest.raises(MeasureError, match="not covered"):
        mean_duty(time, values, 0.6, 0, 2e-9)
    # one falling edge in the window and no whole period
    with pytest.raises(MeasureError, match="0 rising crossings"):
        mean_duty(time, np.where(time < 0.5e-9, 1.2, 0.0), 0.6, 0, 1e-9)


def test_mean_duty_of_a_gate_that_stops():
    time = dense(0, 2e-9)
    values = np.where(time < 1e-9, trapezoids(time, 0.1e-9, 0.5, 20e-12, 20e-12), 0.55)
    assert mean_duty(time, values, 0.6, 1.05e-9, 2e-9) == 0.0
    assert mean_duty(time, 1.2 - values, 0.6, 1.05e-9, 2e-9) == 1.0
    assert mean_duty(time, values, 0.6, 0, 0.95e-9) == pytest.approx(0.5, abs=1e-4)


def test_overlap_share():
    time = dense(0, 3e-9)
    first = trapezoids(time, 0.2e-9, 0.6, 20e-12, 20e-12)
    second = trapezoids(time, 0.2e-9 + 0.5 * PERIOD, 0.6, 20e-12, 20e-12)
    start, stop = 0.2e-9, 0.2e-9 + 8 * PERIOD
    assert overlap_share(time, first, second, 0.6, start, stop) == pytest.approx(0.2, abs=1e-3)
    assert overlap_share(time, second, first, 0.6, start, stop) == pytest.approx(0.2, abs=1e-3)

    # shorter pulses never meet, longer ones meet for longer
    shorter = trapezoids(time, 0.2e-9, 0.4, 20e-12, 20e-12)
    assert overlap_share(time, shorter, 1.2 - shorter, 0.6, start, stop) == 0.0
    longer = trapezoids(time, 0.2e-9 + 0.5 * PERIOD, 0.7, 20e-12, 20e-12)
    assert overlap_share(time, trapezoids(time, 0.2e-9, 0.7, 20e-12, 20e-12), longer, 0.6,
                         start, stop) == pytest.approx(0.4, abs=1e-3)


def test_overlap_share_bad_input():
    time = dense(0, 1e-9)
    with pytest.raises(MeasureError, match="second signal: .* values against"):
        overlap_share(time, time, time[:-1], 0.6, 0, 1e-9)
    with pytest.raises(MeasureError, match="not finite"):
        overlap_share(time, time, time, math.nan, 0, 1e-9)
    with pytest.raises(MeasureError, match="not covered"):
        overlap_share(time, time, time, 0.6, 0, 2e-9)


@pytest.mark.parametrize("freq", [3.432e9, 4.488e9])
def test_mean_frequency(freq):
    time = dense(0, 5e-9)
    values = np.sin(2 * np.pi * freq * time + 0.3)
    assert mean_frequency(time, values, 0.0, 1e-9, 5e-9) == pytest.approx(freq, rel=1e-6)


def test_mean_frequency_bad_input():
    time = dense(0, 1e-9)
    with pytest.raises(MeasureError, match="0 rising crossings"):
        mean_frequency(time, 0 * time, 0.0, 0, 1e-9)
    with pytest.raises(MeasureError, match="not covered"):
        mean_frequency(time, np.sin(2 * np.pi * 4e9 * time), 0.0, 0, 2e-9)


def test_edge_times_bad_input():
    time = dense(0, 1e-9)
    values = trapezoids(time, 0.2e-9, 0.5, 40e-12, 20e-12)
    with pytest.raises(MeasureError, match="levels"):
        edge_times(time, values, 1.08, 0.12, 0, 1e-9)
    with pytest.raises(MeasureError, match="not covered"):
        edge_times(time, values, 0.12, 1.08, 0, 2e-9)
    with pytest.raises(MeasureError, match="value nan"):
        edge_times(time, np.full_like(time, np.nan), 0.12, 1.08, 0, 1e-9)


def test_longest_overlap():
    time = dense(0, 2e-9)
    first = trapezoids(time, 0.2e-9, 0.6, 20e-12, 20e-12)
    second = trapezoids(time, 0.2e-9 + 0.5 * PERIOD, 0.6, 20e-12, 20e-12)
    expected = 0.1 * PERIOD
    assert longest_overlap(time, first, second, 0.6) == pytest.approx(expected, abs=0.1e-12)
    assert longest_overlap(time, second, first, 0.6) == pytest.approx(expected, abs=0.1e-12)

    # a longer stretch at the start of the record wins
    held = np.where(time < 0.4e-9, 1.2, first)
    both = longest_overlap(time, held, np.where(time < 0.4e-9, 1.2, second), 0.6)
    assert both > 0.39e-9
    complement = 1.2 - first
    assert longest_overlap(time, first, complement, 0.6) == 0.0


def test_longest_overlap_bad_input():
    time = dense(0, 1e-9)
    with pytest.raises(MeasureError, match="second signal: .* values against"):
        longest_overlap(time, time, time[:-1], 0.6)
    with pytest.raises(MeasureError, match="not finite"):
        longest_overlap(time, time, time, math.nan)


def test_settle_after_short_pulses():
    # the parity gives short pulses on one gate until the bias settles
    start = 2e-9
    unsettled = pulses(start, 10, 0.2)
    settled = train(start + 10 * PERIOD, 0.5)
    gate_p = gate(unsettled + settled, STOP)
    gate_n = gate(train(start + PERIOD / 2, 0.5), STOP)
    time = np.union1d(gate_p[0], gate_n[0])
    signals = [on_grid(time, gate_p), on_grid(time, gate_n)]
    expected = start + 10 * PERIOD - ENABLE
    assert settle_time(time, signals, 0.6, ENABLE) == pytest.approx(expected, abs=1e-15)
    assert settle_time(time, signals[::-1], 0.6, ENABLE) == pytest.approx(expected, abs=1e-15)


def test_settle_complementary_duties():
    start = ENABLE + 0.3e-9
    gate_p = gate(train(start, 0.47), STOP)
    gate_n = gate(train(start + 0.47 * PERIOD, 0.53), STOP)
    time = np.union1d(gate_p[0], gate_n[0])
    signals = [on_grid(time, gate_p), on_grid(time, gate_n)]
    expected = start + 0.47 * PERIOD - ENABLE
    assert settle_time(time, signals, 0.6, ENABLE) == pytest.approx(expected, abs=1e-15)
    assert settle_time(time, signals, 0.6, ENABLE, tolerance=0.02) is None

    # a swapped edge would read 0.53 on the first gate and 0.47 on the second
    assert settle_time(time, signals[:1], 0.6, ENABLE, nominal=0.47, tolerance=0.005) is not None
    assert settle_time(time, signals[1:], 0.6, ENABLE, nominal=0.47, tolerance=0.005) is None


def test_settle_bad_duty_near_end():
    edges = train(2e-9, 0.5)
    rise, _ = edges[-4]
    edges[-4] = (rise, rise + 0.2 * PERIOD)
    time, values = gate(edges, STOP)
    assert settle_time(time, [values], 0.6, ENABLE) is None
    late = settle_time(time, [values], 0.6, ENABLE, end_margin_periods=2)
    assert late == pytest.approx(edges[-3][0] - ENABLE, abs=1e-15)


def test_settle_missing_pulse():
    edges = train(2e-9, 0.5)
    rise, _ = edges[30]
    edges[30] = (rise, rise + PERIOD)
    del edges[31]
    time, values = gate(edges, STOP)
    expected = edges[31][0] - ENABLE
    assert settle_time(time, [values], 0.6, ENABLE) == pytest.approx(expected, abs=1e-15)


def test_settle_never():
    time, values = gate(pulses(2e-9, 60, 0.5), STOP)
    assert settle_time(time, [values], 0.6, ENABLE) is None  # stops switching
    flat = np.zeros_like(time)
    assert settle_time(time, [flat], 0.6, ENABLE) is None
    before = gate(pulses(0.1e-9, 2, 0.5), STOP)
    assert settle_time(before[0], [before[1]], 0.6, ENABLE) is None


def test_settle_bad_input():
    time, values = gate(train(2e-9, 0.5), STOP)
    with pytest.raises(MeasureError, match="t_enable 5e-08 s outside the record"):
        settle_time(time, [values], 0.6, 50e-9)
    with pytest.raises(MeasureError, match="no signals"):
        settle_time(time, [], 0.6, ENABLE)
    with pytest.raises(MeasureError, match="signal 1: .* values against"):
        settle_time(time, [values, values[:-1]], 0.6, ENABLE)


# band hops

F_BAND_3 = 4.488e9
BAND_FREQS = [3.432e9, 3.960e9, 4.488e9]


def hopping_cycles(time, moments, freqs):
    """Cycles of a phase-continuous wave that runs at freqs[k] from moments[k - 1] on."""
    edges = np.concatenate(([0.0], moments))
    counts = np.concatenate(([0.0], np.cumsum(np.diff(edges) * freqs[:-1])))
    index = np.searchsorted(moments, time, side="right")
    return counts[index] + np.asarray(freqs)[index] * (time - edges[index])


@pytest.mark.parametrize("phase", [0.0, 0.125, 0.6, 0.999])
def test_frequency_steps_find_each_hop(phase):
    time = dense(0, 30e-9, 1e-12)
    first = (35 + phase) / F_LO
    second = first + 45 / F_BAND_3
    cycles = hopping_cycles(time, [first, second], [F_LO, F_BAND_3, F_LO])
    steps = frequency_steps(time, 0.447 * np.sin(2 * np.pi * cycles), 0.0, BAND_FREQS)
    assert len(steps) == 2
    for (moment, before, after, found), expected, pair in zip(
            steps, [first, second], [(F_LO, F_BAND_3), (F_BAND_3, F_LO)]):
        assert moment == pytest.approx(expected, abs=0.01e-12)
        assert (before, after) == pair
        assert min(abs(found - phase), 1 - abs(found - phase)) < 1e-4


def test_frequency_steps_bad_input():
    time = dense(0, 20e-9, 1e-12)
    moment = 10.1e-9

    # a band that is not listed, two phase jumps, one frequency throughout
    cycles = hopping_cycles(time, [moment], [F_LO, 4.224e9])
    with pytest.raises(MeasureError, match="at the start or end of the record is off"):
        frequency_steps(time, np.sin(2 * np.pi * cycles), 0.0, BAND_FREQS)
    for shift, jump in [(0.1e-9, 0.2), (0.1e-9, -0.3)]:
        cycles = hopping_cycles(time, [moment + shift], [F_LO, F_BAND_3])
        cycles += jump * (time >= moment + shift)
        with pytest.raises(MeasureError, match="not phase-continuous"):
            frequency_steps(time, np.sin(2 * np.pi * cycles), 0.0, BAND_FREQS)
    assert frequency_steps(time, np.sin(2 * np.pi * F_LO * time), 0.0, BAND_FREQS) == []

    # a glitch of two odd periods and a dwell too short to fit
    cycles = hopping_cycles(time, [moment, moment + 0.5e-9], [F_LO, 4.224e9, F_BAND_3])
    with pytest.raises(MeasureError, match="periods off every given frequency"):
        frequency_steps(time, np.sin(2 * np.pi * cycles), 0.0, BAND_FREQS)
    cycles = hopping_cycles(time, [moment, moment + 2 / F_BAND_3], [F_LO, F_BAND_3, F_LO])
    with pytest.raises(MeasureError, match="a dwell of 1 periods"):
        frequency_steps(time, np.sin(2 * np.pi * cycles), 0.0, BAND_FREQS)
    with pytest.raises(MeasureError, match="0 rising crossings"):
        frequency_steps(time, 0 * time, 0.0, BAND_FREQS)


def test_overlap_spans():
    time = dense(0, 3e-9)
    first = trapezoids(time, 0.2e-9, 0.6, 20e-12, 20e-12)
    second = trapezoids(time, 0.2e-9 + 0.5 * PERIOD, 0.6, 20e-12, 20e-12)
    start, stop = 0.2e-9, 0.2e-9 + 8 * PERIOD
    starts, ends = overlap_spans(time, first, second, 0.6, start, stop)
    assert len(starts) == 16
    assert np.allclose(ends - starts, 0.1 * PERIOD, atol=0.1e-12)
    assert np.sum(ends - starts) / (stop - start) == pytest.approx(
        overlap_share(time, first, second, 0.6, start, stop), abs=1e-6)

    # spans cut at the window, none for pulses that never meet
    starts, ends = overlap_spans(time, first, second, 0.6, 0.2e-9 + 0.52 * PERIOD, stop)
    assert starts[0] == pytest.approx(0.2e-9 + 0.52 * PERIOD, abs=1e-18)
    assert ends[0] - starts[0] == pytest.approx(0.08 * PERIOD, abs=0.1e-12)
    shorter = trapezoids(time, 0.2e-9, 0.4, 20e-12, 20e-12)
    starts, ends = overlap_spans(time, shorter, 1.2 - shorter, 0.6, start, stop)
    assert len(starts) == 0 and len(ends) == 0


def test_overlap_spans_bad_input():
    time = dense(0, 1e-9)
    with pytest.raises(MeasureError, match="second signal: .* values against"):
        overlap_spans(time, time, time[:-1], 0.6, 0, 1e-9)
    with pytest.raises(MeasureError, match="not finite"):
        overlap_spans(time, time, time, math.nan, 0, 1e-9)
    with pytest.raises(MeasureError, match="not covered"):
        overlap_spans(time, time, time, 0.6, 0, 2e-9)


def test_densest_share():
    starts, ends = np.array([1.0, 5.0, 8.5]), np.array([2.0, 7.0, 9.0])
    assert densest_share(starts, ends, 3.0, 0.0, 10.0) == pytest.approx(2 / 3)
    assert densest_share(starts[::-1], ends[::-1], 3.0, 0.0, 10.0) == pytest.approx(2 / 3)
    assert densest_share(starts, ends, 4.0, 0.0, 10.0) == pytest.approx(2.5 / 4)
    assert densest_share(starts, ends, 1.0, 0.0, 10.0) == pytest.approx(1.0)

    # the window clips the spans, and no span is no overlap
    assert densest_share(starts, ends, 3.0, 6.0, 10.0) == pytest.approx(1.5 / 3)
    assert densest_share([], [], 3.0, 0.0, 10.0) == 0.0


def test_densest_share_bad_input():
    with pytest.raises(MeasureError, match="shorter than the width"):
        densest_share([1.0], [2.0], 3.0, 0.0, 2.0)
    with pytest.raises(MeasureError, match="ends before it starts"):
        densest_share([2.0], [1.0], 1.0, 0.0, 10.0)
    with pytest.raises(MeasureError, match="2 span starts against 1 ends"):
        densest_share([1.0, 3.0], [2.0], 1.0, 0.0, 10.0)
    with pytest.raises(MeasureError, match="finite"):
        densest_share([math.nan], [2.0], 1.0, 0.0, 10.0)
    with pytest.raises(MeasureError, match="positive"):
        densest_share([1.0], [2.0], 0.0, 0.0, 10.0)


EVENT = 10.1e-9


def test_resettle_after_bad_periods():
    edges = train(2e-9, 0.5)
    after = int((EVENT - 2e-9) / PERIOD) + 1
    for k in (after, after + 1, after + 2):
        rise, _ = edges[k]
        edges[k] = (rise, rise + 0.56 * PERIOD)
    time, values = gate(edges, STOP)
    expected = edges[after + 3][0] - EVENT
    assert resettle_time(time, values, 0.6, EVENT, 30e-9) == pytest.approx(expected, abs=1e-15)

    # a short pulse too, and a bad period before the event does not count
    rise, _ = edges[after + 5]
    edges[after + 5] = (rise, rise + 0.45 * PERIOD)
    rise, _ = edges[after - 3]
    edges[after - 3] = (rise, rise + 0.2 * PERIOD)
    time, values = gate(edges, STOP)
    expected = edges[after + 6][0] - EVENT
    assert resettle_time(time, values, 0.6, EVENT, 30e-9) == pytest.approx(expected, abs=1e-15)


def test_resettle_counts_the_period_of_the_event():
    # the period in which the event falls is judged, and is the figure when it is good
    edges = train(2e-9, 0.5)
    time, values = gate(edges, STOP)
    within = int((EVENT - 2e-9) / PERIOD)
    expected = edges[within + 1][0] - EVENT
    assert resettle_time(time, values, 0.6, EVENT, 30e-9) == pytest.approx(expected, abs=1e-15)
    rise, _ = edges[within]
    edges[within] = (rise, rise + 0.6 * PERIOD)
    time, values = gate(edges, STOP)
    assert resettle_time(time, values, 0.6, EVENT, 30e-9) == pytest.approx(expected, abs=1e-15)

    # an event on a rising crossing starts a period
    event = edges[within + 1][0]
    expected = edges[within + 2][0] - event
    assert resettle_time(time, values, 0.6, event, 30e-9) == pytest.approx(expected, abs=1e-15)


def test_resettle_missing_pulse():
    edges = train(2e-9, 0.5)
    after = int((EVENT - 2e-9) / PERIOD) + 2
    rise, _ = edges[after]
    edges[after] = (rise, rise + PERIOD)
    del edges[after + 1]
    time, values = gate(edges, STOP)
    expected = edges[after + 1][0] - EVENT
    assert resettle_time(time, values, 0.6, EVENT, 30e-9) == pytest.approx(expected, abs=1e-15)


def test_resettle_never():
    edges = train(2e-9, 0.5)
    before = int((29e-9 - 2e-9) / PERIOD)
    rise, _ = edges[before]
    edges[before] = (rise, rise + 0.6 * PERIOD)
    time, values = gate(edges, STOP)
    with pytest.raises(MeasureError, match="duty not within 50 \\+- 3 %"):
        resettle_time(time, values, 0.6, EVENT, 30e-9)

    # stops switching, or too few periods before stop
    time, values = gate(pulses(2e-9, 40, 0.5), STOP)
    with pytest.raises(MeasureError, match="duty not within"):
        resettle_time(time, values, 0.6, EVENT, 30e-9)
    time, values = gate(train(2e-9, 0.5), STOP)
    with pytest.raises(MeasureError, match="3 periods between"):
        resettle_time(time, values, 0.6, EVENT, EVENT + 2.5 * PERIOD)


def test_resettle_bad_input():
    time, values = gate(train(2e-9, 0.5), STOP)
    with pytest.raises(MeasureError, match="not covered"):
        resettle_time(time, values, 0.6, EVENT, 50e-9)
    with pytest.raises(MeasureError, match="not finite"):
        resettle_time(time, values, math.nan, EVENT, 30e-9)
    with pytest.raises(MeasureError, match="values against"):
        resettle_time(time, values[:-1], 0.6, EVENT, 30e-9)
    with pytest.raises(MeasureError, match="0 rising crossings"):
        resettle_time(time, 0 * values, 0.6, EVENT, 30e-9)


# supply and summaries

def test_average():
    time = np.linspace(0, 10e-9, 11)
    assert average(time, 2 + time * 1e9, 1.5e-9, 3.5e-9) == pytest.approx(4.5, abs=1e-12)
    step_time = np.array([0, 5e-9, 5e-9 + 1e-15, 10e-9])
    current = np.array([1e-3, 1e-3, 3e-3, 3e-3])
    assert average(step_time, current, 0, 10e-9) == pytest.approx(2e-3, rel=1e-6)
    with pytest.raises(MeasureError, match="i\\(vdd\\): window .* not covered"):
        average(time, time, 0, 11e-9, label="i(vdd)")


def test_worst():
    assert worst({"typ": 1.0, "slow": 3.0}) == ("slow", 3.0)
    assert worst({"slow": 3.0, "typ": 1.0}) == ("slow", 3.0)
    assert worst({"typ": 1.0, "slow": 3.0}, key=min) == ("typ", 1.0)
    assert worst({"slow": 3.0, "typ": 1.0}, key=min) == ("typ", 1.0)
    with pytest.raises(MeasureError, match="no usable value for 'fast'"):
        worst({"typ": 1.0, "fast": None})
    with pytest.raises(MeasureError, match="no values"):
        worst({})
