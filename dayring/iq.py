"""Gain and phase balance of an I/Q pair and its image rejection, from the two IF tones."""

import cmath
import math

from .waves import MeasureError

# The Q path's LO leads the I path's by 90 degrees, so for RF above the LO the Q IF tone lags the
# I IF tone by 90 degrees. A pair wired the other way round reads a phase error near 180 degrees.
QUADRATURE_DEG = 90.0


def _phasor(value, label):
    try:
        value = complex(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{label} tone {value!r} is not a number") from None
    if not cmath.isfinite(value):
        raise MeasureError(f"{label} tone {value} is not finite")
    if value == 0:
        raise MeasureError(f"{label} tone is zero, so that path gives no IF")
    return value


def wrap_deg(angle):
    """Angle in degrees folded into [-180, 180)."""
    return (angle + 180.0) % 360.0 - 180.0


def balance(i_tone, q_tone):
    """(g, phi): the Q tone's amplitude over the I tone's, and the phase error in degrees, the
    amount by which Q lags I by more than 90 degrees."""
    i_tone = _phasor(i_tone, "I")
    q_tone = _phasor(q_tone, "Q")
    gain = abs(q_tone) / abs(i_tone)
    lag = math.degrees(cmath.phase(i_tone / q_tone))
    return gain, wrap_deg(lag - QUADRATURE_DEG)


def image_rejection_db(gain, phase_error_deg):
    """IRR = (1 + 2 g cos phi + g^2) / (1 - 2 g cos phi + g^2) in dB."""
    if not (math.isfinite(gain) and gain > 0):
        raise MeasureError(f"gain ratio {gain!r} must be positive and finite")
    if not math.isfinite(phase_error_deg):
        raise MeasureError(f"phase error {phase_error_deg!r} is not finite")
    cross = 2 * gain * math.cos(math.radians(phase_error_deg))
    wanted = 1 + cross + gain**2
    image = 1 - cross + gain**2
    if image <= 0:
        raise MeasureError("the pair is exactly balanced, so the image rejection has no value")
    if wanted <= 0:
        raise MeasureError("the pair cancels the wanted sideband exactly, so the image rejection "
                           "has no value")
    return 10 * math.log10(wanted / image)
