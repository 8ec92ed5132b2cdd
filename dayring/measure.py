"""Spectral lines, reflection, compression and start-up figures."""

import math
from collections.abc import Mapping

import numpy as np

from .bench import TRIM_PHASES
from .waves import MeasureError

__all__ = [
    "MeasureError",
    "available_dbm",
    "average",
    "coherent",
    "dbm",
    "densest_share",
    "duty_cycles",
    "frequency_steps",
    "mean_duty",
    "edge_times",
    "four_phase_gamma",
    "gamma_from_phasors",
    "line",
    "lines",
    "longest_overlap",
    "mean_frequency",
    "overlap_share",
    "overlap_spans",
    "p1db",
    "reflection",
    "resettle_time",
    "s11_db",
    "settle_time",
    "worst",
]

COHERENCE_TOLERANCE = 1e-6
COVER_TOLERANCE = 1e-6
DUTY_SLACK = 1e-9
PHASE_SLACK = 1e-3


# input checks

def _series(time, values, label):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or values.ndim != 1:
        raise MeasureError(f"{label}: time and values must be 1-D arrays")
    if len(time) != len(values):
        raise MeasureError(f"{label}: {len(values)} values against {len(time)} time points")
    if len(time) < 2:
        raise MeasureError(f"{label}: {len(time)} samples, at least 2 are needed")
    if not np.all(np.isfinite(time)):
        raise MeasureError(f"{label}: time holds NaN or inf")
    bad = np.flatnonzero(~np.isfinite(values))
    if len(bad):
        raise MeasureError(f"{label}: value {values[bad[0]]} at t = {time[bad[0]]:.6g} s")
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{label}: time is not strictly increasing")
    return time, values


def _window(time, start, stop, label):
    if not (math.isfinite(start) and math.isfinite(stop)) or stop <= start:
        raise MeasureError(f"{label}: window {start!r} to {stop!r} s is empty or invalid")
    slack = COVER_TOLERANCE * (stop - start)
    if time[0] > start + slack or time[-1] < stop - slack:
        raise MeasureError(
            f"{label}: window {start:.6g} to {stop:.6g} s not covered "
            f"(data spans {time[0]:.6g} to {time[-1]:.6g} s)"
        )


def _frequencies(freqs):
    freqs = np.atleast_1d(np.asarray(freqs, dtype=float))
    if freqs.ndim != 1 or len(freqs) == 0:
        raise MeasureError("no frequencies given")
    if not np.all(np.isfinite(freqs)) or np.any(freqs < 0):
        raise MeasureError(f"frequencies must be finite and not negative: {freqs.tolist()}")
    return freqs


def _incoherent(freqs, start, stop):
    span = stop - start
    if not (math.isfinite(span) and span > 0):
        raise MeasureError(f"window {start!r} to {stop!r} s is empty or invalid")
    bad = []
    for freq in freqs:
        periods = freq * span
        whole = round(periods)
        if freq > 0 and whole < 1:
            bad.append(freq)
        elif abs(periods - whole) > COHERENCE_TOLERANCE * max(periods, 1.0):
            bad.append(freq)
    return bad


# spectral lines

def coherent(freqs, start, stop):
    """True when the window holds a whole number of periods of every frequency."""
    return not _incoherent(_frequencies(freqs), start, stop)


def lines(time, values, freqs, start, stop, points_per_period=64, label="signal"):
    """Complex peak amplitudes at freqs (Hz) over [start, stop) s, y = Re(X exp(j w t))."""
    time, values = _series(time, values, label)
    freqs = _frequencies(freqs)
    bad = _incoherent(freqs, start, stop)
    if bad:
        periods = ", ".join(f"{freq:.6g} Hz ({freq * (stop - start):.6f} periods)" for freq in bad)
        raise MeasureError(
            f"{label}: window {start:.6g} to {stop:.6g} s not coherent for f = {periods}"
        )
    _window(time, start, stop, label)
    if points_per_period < 2:
        raise MeasureError(f"points_per_period must be at least 2, not {points_per_period}")

    span = stop - start
    count = max(4096, int(points_per_period) * math.ceil(round(freqs.max() * span)))
    grid = start + span * np.arange(count) / count
    samples = np.interp(grid, time, values)

    result = np.empty(len(freqs), dtype=complex)
    for index, freq in enumerate(freqs):
        if freq == 0:
            result[index] = complex(samples.mean(), 0.0)
        else:
            result[index] = 2.0 / count * np.sum(samples * np.exp(-2j * np.pi * freq * grid))
    return result


def line(time, values, freq, start, stop, points_per_period=64, label="signal"):
    """Complex peak amplitude at freq (Hz) over [start, stop) s; freq = 0 gives the mean."""
    return complex(lines(time, values, [freq], start, stop, points_per_period, label)[0])


# power

def dbm(peak_volts, ohms):
    """Power in dBm that a sinusoid of this peak voltage delivers to a resistor."""
    return _dbm(peak_volts, ohms, 2.0)


def available_dbm(emf_peak, source_ohms):
    """Available power in dBm of a source with this peak EMF and resistance."""
    return _dbm(emf_peak, source_ohms, 8.0)


def _dbm(peak, ohms, divisor):
    if not (math.isfinite(ohms) and ohms > 0):
        raise MeasureError(f"resistance must be positive, not {ohms!r}")
    amplitude = abs(complex(peak))
    if not math.isfinite(amplitude):
        raise MeasureError(f"amplitude {peak!r} is not finite")
    if amplitude == 0:
        return -math.inf
    return 10.0 * math.log10(amplitude**2 / (divisor * ohms) / 1e-3)


# reflection

def gamma_from_phasors(emf_phasor, port_phasor):
    """Gamma = b/a with a = Es/2 and b = Vport - Es/2 (source of twice the reference)."""
    emf_phasor = complex(emf_phasor)
    port_phasor = complex(port_phasor)
    if not (np.isfinite(emf_phasor) and np.isfinite(port_phasor)):
        raise MeasureError(f"phasors must be finite: emf {emf_phasor}, port {port_phasor}")
    incident = emf_phasor / 2
    if incident == 0:
        raise MeasureError("incident wave is zero (no EMF at this frequency)")
    return (port_phasor - incident) / incident


def reflection(time, emf_values, port_values, freq, start, stop, points_per_period=64):
    """Gamma at freq from the differential source EMF and port voltage waveforms."""
    emf = line(time, emf_values, freq, start, stop, points_per_period, label="emf")
    port = line(time, port_values, freq, start, stop, points_per_period, label="port")
    return gamma_from_phasors(emf, port)


def s11_db(gamma):
    magnitude = abs(complex(gamma))
    if not math.isfinite(magnitude):
        raise MeasureError(f"reflection {gamma!r} is not finite")
    if magnitude == 0:
        return -math.inf
    return 20.0 * math.log10(magnitude)


def four_phase_gamma(gammas):
    """Mean of b/a over RF phases 0, 90, 180 and 270 degrees against the LO."""
    if isinstance(gammas, Mapping):
        readings = {}
        for key, value in gammas.items():
            try:
                phase = float(key)
            except (TypeError, ValueError):
                phase = None
            if phase not in TRIM_PHASES:
                raise MeasureError(f"unexpected RF phase {key!r} (only 0, 90, 180, 270 degrees)")
            readings[int(phase)] = value
        for phase in TRIM_PHASES:
            if phase not in readings:
                raise MeasureError(f"no reading at RF phase {phase} degrees")
    else:
        values = list(gammas)
        if len(values) != len(TRIM_PHASES):
            raise MeasureError(
                f"{len(values)} readings, need four at 0, 90, 180 and 270 degrees"
            )
        readings = dict(zip(TRIM_PHASES, values))

    total = 0j
    for phase in TRIM_PHASES:
        value = readings[phase]
        try:
            value = complex(value)
        except (TypeError, ValueError):
            raise MeasureError(f"reading at RF phase {phase} degrees is {value!r}") from None
        if not np.isfinite(value):
            raise MeasureError(f"reading at RF phase {phase} degrees is {value}")
        total += value
    return total / len(TRIM_PHASES)


# compression

def p1db(input_dbm, gain_db, reference_dbm=-30.0):
    """Input power (dBm) where the gain first falls 1 dB below its value at the reference."""
    powers = np.asarray(input_dbm, dtype=float)
    gains = np.asarray(gain_db, dtype=float)
    if powers.ndim != 1 or gains.ndim != 1 or len(powers) != len(gains):
        raise MeasureError(f"{len(powers)} input powers against {len(gains)} gains")
    if len(powers) < 3:
        raise MeasureError(f"{len(powers)} steps, at least 3 are needed")
    if not (np.all(np.isfinite(powers)) and np.all(np.isfinite(gains))):
        raise MeasureError("input powers and gains must be finite")
    if np.any(np.diff(powers) <= 0):
        raise MeasureError("input powers are not strictly increasing")
    if abs(powers[0] - reference_dbm) > 0.01:
        raise MeasureError(
            f"first step is {powers[0]:.3f} dBm, the reference is {reference_dbm:.3f} dBm"
        )

    target = gains[0] - 1.0
    below = np.flatnonzero(gains <= target)
    if len(below) == 0:
        raise MeasureError(f"gain never fell 1 dB; highest step {powers[-1]:.3f} dBm")
    step = below[0]
    fraction = (gains[step - 1] - target) / (gains[step - 1] - gains[step])
    return float(powers[step - 1] + fraction * (powers[step] - powers[step - 1]))


# switching

def _crossings(time, values, level):
    above = values >= level
    rising = np.flatnonzero(~above[:-1] & above[1:])
    falling = np.flatnonzero(above[:-1] & ~above[1:])

    def at(index):
        slope = (time[index + 1] - time[index]) / (values[index + 1] - values[index])
        return time[index] + (level - values[index]) * slope

    return at(rising), at(falling)


def _periods(time, values, level, label):
    rises, falls = _crossings(time, values, level)
    if len(rises) < 2:
        raise MeasureError(f"{label}: {len(rises)} rising crossings of {level} V, need 2")
    starts, ends = rises[:-1], rises[1:]
    highs = falls[np.searchsorted(falls, starts, side="left")]
    return starts, ends, (highs - starts) / (ends - starts)


def duty_cycles(time, values, level, label="signal"):
    """Start times and duties of the periods between consecutive rising crossings."""
    time, values = _series(time, values, label)
    if not math.isfinite(level):
        raise MeasureError(f"{label}: level {level!r} is not finite")
    starts, _, duties = _periods(time, values, level, label)
    return starts, duties


def mean_duty(time, values, level, start, stop, label="signal"):
    """Mean duty of the whole periods (rising crossing to rising crossing) inside [start, stop].
    A signal that stays on one side of level over the whole window has a duty of 0 or 1."""
    time, values = _series(time, values, label)
    _window(time, start, stop, label)

    # a ring gate that stops switching
    window = values[(time >= start) & (time <= stop)]
    if len(window) and np.all(window < level):
        return 0.0
    if len(window) and np.all(window >= level):
        return 1.0

    starts, ends, duties = _periods(time, values, level, label)
    inside = (starts >= start) & (ends <= stop)
    if not np.any(inside):
        raise MeasureError(f"{label}: no whole period between {start:.6g} and {stop:.6g} s")
    return float(np.mean(duties[inside]))


def edge_times(time, values, low, high, start, stop, label="signal"):
    """Rise and fall times from low to high of the edges that begin within [start, stop]."""
    time, values = _series(time, values, label)
    if not (math.isfinite(low) and math.isfinite(high)) or low >= high:
        raise MeasureError(f"{label}: levels {low!r} and {high!r} must be finite and rising")
    _window(time, start, stop, label)
    low_up, low_down = _crossings(time, values, low)
    high_up, high_down = _crossings(time, values, high)

    # An edge runs from the last crossing of its first level to its crossing of the second.
    # A pulse that turned back before reaching the second level has no edge.
    def pair(ends, begins, turns):
        if len(ends) == 0 or len(begins) == 0:
            return np.array([])
        index = np.searchsorted(begins, ends, side="right") - 1
        turn = np.searchsorted(turns, ends, side="right") - 1
        keep = index >= 0
        begin = begins[np.maximum(index, 0)]
        turned = np.where(turn >= 0, turns[np.maximum(turn, 0)], -np.inf)
        keep &= begin > turned
        inside = keep & (begin >= start) & (begin <= stop)
        return ends[inside] - begin[inside]

    return pair(high_up, low_up, high_down), pair(low_down, high_down, low_up)


def longest_overlap(time, first, second, level):
    """Longest stretch in seconds during which both signals are at or above level."""
    time, first = _series(time, first, "first signal")
    _, second = _series(time, second, "second signal")
    if not math.isfinite(level):
        raise MeasureError(f"level {level!r} is not finite")
    both = np.minimum(first, second)
    rises, falls = _crossings(time, both, level)
    if both[0] >= level:
        rises = np.concatenate(([time[0]], rises))
    if both[-1] >= level:
        falls = np.concatenate((falls, [time[-1]]))
    if len(rises) == 0:
        return 0.0
    return float(np.max(falls - rises))


def _lower_of_two(time, first, second, level, start, stop):
    """The time axis and the lower of two signals, once both and the window are checked."""
    time, first = _series(time, first, "first signal")
    _, second = _series(time, second, "second signal")
    if not math.isfinite(level):
        raise MeasureError(f"level {level!r} is not finite")
    _window(time, start, stop, "overlap")
    return time, np.minimum(first, second)


def overlap_share(time, first, second, level, start, stop):
    """Share of [start, stop] during which both signals are at or above level."""
    time, lower = _lower_of_two(time, first, second, level, start, stop)

    # cut at every sample, crossing and window end, then judge each piece at its middle
    rises, falls = _crossings(time, lower, level)
    edges = np.unique(np.concatenate((time, rises, falls, [start, stop])))
    edges = edges[(edges >= start) & (edges <= stop)]
    middles = (edges[:-1] + edges[1:]) / 2
    inside = np.interp(middles, time, lower) >= level
    return float(np.sum(np.diff(edges)[inside]) / (stop - start))


def overlap_spans(time, first, second, level, start, stop):
    """(starts, ends) of the stretches inside [start, stop] during which both signals are at or
    above level."""
    time, lower = _lower_of_two(time, first, second, level, start, stop)
    rises, falls = _crossings(time, lower, level)
    if lower[0] >= level:
        rises = np.concatenate(([time[0]], rises))
    if lower[-1] >= level:
        falls = np.concatenate((falls, [time[-1]]))
    begins = np.maximum(rises, start)
    ends = np.minimum(falls, stop)
    keep = ends > begins
    return begins[keep], ends[keep]


def densest_share(starts, ends, width, start, stop):
    """Largest share of any window of width seconds inside [start, stop] that the spans
    (starts, ends) cover."""
    starts = np.atleast_1d(np.asarray(starts, dtype=float))
    ends = np.atleast_1d(np.asarray(ends, dtype=float))
    if starts.shape != ends.shape or starts.ndim != 1:
        raise MeasureError(f"{len(starts)} span starts against {len(ends)} ends")
    if not (np.all(np.isfinite(starts)) and np.all(np.isfinite(ends))):
        raise MeasureError("span starts and ends must be finite")
    if np.any(ends < starts):
        raise MeasureError("a span ends before it starts")
    if not (math.isfinite(width) and width > 0):
        raise MeasureError(f"width {width!r} must be positive")
    if not (math.isfinite(start) and math.isfinite(stop)) or stop - start < width:
        raise MeasureError(f"window {start!r} to {stop!r} s is shorter than the width {width!r} s")
    starts = np.clip(starts, start, stop)
    ends = np.clip(ends, start, stop)
    if len(starts) == 0:
        return 0.0

    # The covered time is piecewise linear in the window's position, so its largest value is
    # where a window edge meets a span edge, or at either end.
    last = stop - width
    positions = np.concatenate(([start, last], starts, ends, starts - width, ends - width))
    positions = positions[(positions >= start) & (positions <= last)]
    lows = positions[:, None]
    covered = np.clip(np.minimum(ends, lows + width) - np.maximum(starts, lows), 0, None)
    return float(np.max(covered.sum(axis=1)) / width)


def mean_frequency(time, values, level, start, stop, label="signal"):
    """Frequency from the first and last rising crossings of level inside [start, stop]."""
    time, values = _series(time, values, label)
    _window(time, start, stop, label)
    rises, _ = _crossings(time, values, level)
    rises = rises[(rises >= start) & (rises <= stop)]
    if len(rises) < 2:
        raise MeasureError(f"{label}: {len(rises)} rising crossings of {level} V in the window, need 2")
    return float((len(rises) - 1) / (rises[-1] - rises[0]))


def frequency_steps(time, values, level, frequencies, tolerance=1e-3, least_periods=3,
                    label="signal"):
    """(time, before, after, phase) of every step of a phase-continuous wave from one of the
    given frequencies to another, from its rising crossings of level. A step's time is where
    the phase lines fitted to the dwells on either side meet, and its phase is the fraction of
    a cycle there, 0 at a rising crossing."""
    time, values = _series(time, values, label)
    freqs = _frequencies(frequencies)
    if not math.isfinite(level):
        raise MeasureError(f"{label}: level {level!r} is not finite")
    if least_periods < 3:
        raise MeasureError(f"least_periods must be at least 3, not {least_periods}")
    rises, _ = _crossings(time, values, level)
    if len(rises) < least_periods + 1:
        raise MeasureError(f"{label}: {len(rises)} rising crossings of {level} V, "
                           f"need {least_periods + 1}")

    # each period's frequency, -1 where none of the given ones is near
    rates = 1 / np.diff(rises)
    matched = np.full(len(rates), -1)
    for index, freq in enumerate(freqs):
        matched[np.abs(rates - freq) <= tolerance * freq] = index

    # dwells as [first period, last period, frequency]
    dwells = []
    for period, index in enumerate(matched):
        if index < 0:
            continue
        if dwells and dwells[-1][2] == index and dwells[-1][1] == period - 1:
            dwells[-1][1] = period
        else:
            dwells.append([period, period, index])
    if not dwells:
        raise MeasureError(f"{label}: no period at any of {freqs.tolist()} Hz")
    if dwells[0][0] != 0 or dwells[-1][1] != len(rates) - 1:
        raise MeasureError(f"{label}: a period at the start or end of the record is off every "
                           "given frequency")
    for earlier, later in zip(dwells, dwells[1:]):
        between = later[0] - earlier[1] - 1
        if between > 1 or earlier[2] == later[2]:
            moment = rises[earlier[1] + 1]
            raise MeasureError(f"{label}: {between} periods off every given frequency at "
                               f"{moment:.6g} s, not one step between two frequencies")
    short = [dwell for dwell in dwells if dwell[1] - dwell[0] + 1 < least_periods]
    if short:
        raise MeasureError(f"{label}: a dwell of {short[0][1] - short[0][0] + 1} periods at "
                           f"{rises[short[0][0]]:.6g} s, need {least_periods}")

    # Crossing number j is cycle j of the wave throughout, so each dwell gives a phase line. Its
    # end crossings are left out, because the period of a step can join either dwell.
    lines = []
    for first, last, _ in dwells:
        numbers = np.arange(first + 1, last + 1)
        rate, offset = np.polyfit(rises[numbers] - rises[first], numbers, 1)
        lines.append((rate, offset - rate * rises[first]))
    moments = [(later[1] - earlier[1]) / (earlier[0] - later[0])
               for earlier, later in zip(lines, lines[1:])]
    for moment, earlier, later in zip(moments, dwells, dwells[1:]):
        if not rises[earlier[1]] <= moment <= rises[later[0] + 1]:
            raise MeasureError(f"{label}: the phase lines meet at {moment:.6g} s, outside the "
                               f"step from {rises[earlier[1]]:.6g} s, so the step is not "
                               "phase-continuous")

    # Every crossing must lie on the phase line of its own dwell. A phase jump that moves no
    # crossing off its line reads as a continuous step at another moment.
    dwell = np.searchsorted(moments, rises)
    slopes = np.array([rate for rate, _ in lines])[dwell]
    offsets = np.array([offset for _, offset in lines])[dwell]
    slips = np.abs(offsets + slopes * rises - np.arange(len(rises)))
    if np.max(slips) > PHASE_SLACK:
        worst = int(np.argmax(slips))
        raise MeasureError(f"{label}: the crossing at {rises[worst]:.6g} s is {slips[worst]:.3g} "
                           "cycles off its dwell's phase line, so a step is not phase-continuous")

    steps = []
    for moment, (rate, offset), earlier, later in zip(moments, lines, dwells, dwells[1:]):
        phase = (offset + rate * moment) % 1.0
        steps.append((float(moment), float(freqs[earlier[2]]), float(freqs[later[2]]),
                      float(phase)))
    return steps


def _off_periods(starts, ends, duties, nominal, tolerance, end_margin_periods):
    """The final period length (median of the last end_margin_periods) and a mask of the periods
    whose duty is out of tolerance or whose length is far from the final one, which means edges
    went missing."""
    lengths = ends - starts
    final = np.median(lengths[-end_margin_periods:])
    bad = (
        (np.abs(duties - nominal) > tolerance + DUTY_SLACK)
        | (lengths > 1.5 * final)
        | (lengths < 0.5 * final)
    )
    return final, bad


def settle_time(
    time,
    signals,
    level,
    t_enable,
    nominal=0.5,
    tolerance=0.03,
    end_margin_periods=5,
):
    """Seconds from t_enable to the end of the last bad period of any signal, or None."""
    if isinstance(signals, np.ndarray) and signals.ndim == 1:
        signals = [signals]
    signals = list(signals)
    if not signals:
        raise MeasureError("no signals given")
    if end_margin_periods < 1:
        raise MeasureError(f"end_margin_periods must be at least 1, not {end_margin_periods}")
    if not math.isfinite(level):
        raise MeasureError(f"level {level!r} is not finite")

    checked = []
    for number, values in enumerate(signals):
        label = f"signal {number}"
        time_axis, values = _series(time, values, label)
        if not time_axis[0] <= t_enable < time_axis[-1]:
            raise MeasureError(
                f"{label}: t_enable {t_enable:.6g} s outside the record "
                f"({time_axis[0]:.6g} to {time_axis[-1]:.6g} s)"
            )
        checked.append((label, time_axis, values))

    settled = []
    for label, time_axis, values in checked:
        rises, _ = _crossings(time_axis, values, level)
        if len(rises) < 2 or rises[-1] <= t_enable:
            return None
        starts, ends, duties = _periods(time_axis, values, level, label)
        keep = ends > t_enable
        starts, ends, duties = starts[keep], ends[keep], duties[keep]
        if len(starts) < end_margin_periods:
            return None

        final, bad = _off_periods(starts, ends, duties, nominal, tolerance, end_margin_periods)
        if np.any(bad[-end_margin_periods:]):
            return None
        if time_axis[-1] - rises[-1] > 2 * final:
            return None

        moments = [t_enable]
        if starts[0] >= t_enable:
            moments.append(starts[0])
        moments.extend(ends[bad])
        settled.append(max(moments))
    return float(max(settled) - t_enable)


def resettle_time(time, values, level, event, stop, nominal=0.5, tolerance=0.03,
                  end_margin_periods=5, label="signal"):
    """Seconds from event until the duty of values is within nominal +- tolerance and stays
    there up to stop. Periods run from one rising crossing of level to the next and count from
    the one in which event falls. The figure is the end of the last period out of tolerance, or
    the end of the first period where none is."""
    time, values = _series(time, values, label)
    if not math.isfinite(level):
        raise MeasureError(f"{label}: level {level!r} is not finite")
    if end_margin_periods < 1:
        raise MeasureError(f"end_margin_periods must be at least 1, not {end_margin_periods}")
    _window(time, event, stop, label)
    starts, ends, duties = _periods(time, values, level, label)

    # A period that ends within a thousandth of itself after event ends at event.
    keep = (ends > event + 1e-3 * (ends - starts)) & (ends <= stop)
    starts, ends, duties = starts[keep], ends[keep], duties[keep]
    if len(ends) < end_margin_periods:
        raise MeasureError(f"{label}: {len(ends)} periods between {event:.6g} and {stop:.6g} s, "
                           f"need {end_margin_periods}")

    final, bad = _off_periods(starts, ends, duties, nominal, tolerance, end_margin_periods)
    if np.any(bad[-end_margin_periods:]) or stop - ends[-1] > 2 * final:
        raise MeasureError(f"{label}: duty not within {100 * nominal:g} +- {100 * tolerance:g} % "
                           f"over the last {end_margin_periods} periods before {stop:.6g} s")
    if np.any(bad):
        return float(ends[bad][-1] - event)
    return float(ends[0] - event)


# supply and summaries

def average(time, values, start, stop, label="signal"):
    """Trapezoid mean over [start, stop] s."""
    time, values = _series(time, values, label)
    _window(time, start, stop, label)
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(
        (np.interp([start], time, values), values[inside], np.interp([stop], time, values))
    )
    return float(np.trapezoid(samples, points) / (stop - start))


def worst(values_by_name, key=max):
    """(name, value) of the largest value with key=max, of the smallest with key=min."""
    if key not in (max, min):
        raise MeasureError("key must be max or min")
    if not values_by_name:
        raise MeasureError("no values to compare")
    for name, value in values_by_name.items():
        if value is None or not math.isfinite(value):
            raise MeasureError(f"no usable value for {name!r}: {value!r}")
    name = key(values_by_name, key=values_by_name.__getitem__)
    return name, values_by_name[name]
