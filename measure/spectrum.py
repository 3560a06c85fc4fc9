"""Gain, bandwidth, noise and phase margin from AC and noise data."""

import math

import numpy as np

from .checks import MeasureError, axis, crossing, inside, number, series

HALF_POWER_DB = 10 * math.log10(2)


def _magnitude_db(frequency, response):
    frequency = axis(frequency, "frequency", positive=True)
    magnitude = np.abs(series(response, frequency.size, "response", complex_ok=True))
    if np.any(magnitude == 0):
        raise MeasureError("response is zero at some frequency")
    return frequency, 20 * np.log10(magnitude)


def gain_db(frequency, response, at):
    """Magnitude of response in dB at a frequency, interpolated on a log-frequency axis."""
    frequency, decibels = _magnitude_db(frequency, response)
    at = number(at, "frequency")
    inside(at, frequency, "frequency")
    return float(np.interp(math.log10(at), np.log10(frequency), decibels))


def corner_frequency(frequency, response, reference):
    """First frequency above reference where the response is 3.0103 dB under its value there."""
    frequency, decibels = _magnitude_db(frequency, response)
    reference = number(reference, "reference frequency")
    inside(reference, frequency, "reference frequency")
    at_reference = float(np.interp(math.log10(reference), np.log10(frequency), decibels))
    level = at_reference - HALF_POWER_DB

    higher = frequency > reference
    points = np.log10(np.concatenate(([reference], frequency[higher])))
    values = np.concatenate(([at_reference], decibels[higher]))
    under = np.nonzero(values < level)[0]
    if under.size == 0:
        raise MeasureError(f"response never falls 3 dB under its value at {reference:g} Hz")

    index = under[0]
    corner = crossing(level, (points[index - 1], values[index - 1]), (points[index], values[index]))
    return float(10**corner)


def density_at(frequency, density, at):
    """Noise density (V/rtHz) at a frequency, interpolated on log-log axes."""
    frequency = axis(frequency, "frequency", positive=True)
    density = series(density, frequency.size, "noise density")
    if np.any(density <= 0):
        raise MeasureError("noise density is zero or negative at some frequency")
    at = number(at, "frequency")
    inside(at, frequency, "frequency")
    return float(10 ** np.interp(math.log10(at), np.log10(frequency), np.log10(density)))


def phase_margin(frequency, loop_gain):
    """Phase margin in degrees of a return ratio T(f) at its first unity-gain crossing.

    T is positive real at low frequency for a negative-feedback loop, as a Tian probe gives it.
    The phase is unwrapped from the lowest frequency, and the margin is 180 plus the phase.
    """
    frequency = axis(frequency, "frequency", positive=True)
    gain = series(loop_gain, frequency.size, "loop gain", complex_ok=True).astype(complex)
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise MeasureError("loop gain is zero at some frequency")
    if magnitude[0] < 1:
        raise MeasureError(f"no loop gain: |T| is {magnitude[0]:.3g} at {frequency[0]:g} Hz")

    # A negative real part here means positive feedback or a reversed probe, and the
    # phase branch would be wrong by 180 degrees.
    if gain[0].real <= 0:
        raise MeasureError(f"T at {frequency[0]:g} Hz is {gain[0]:.3g}, not near the positive real axis")

    falls = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if falls.size == 0:
        raise MeasureError(f"|T| never falls to 1 by {frequency[-1]:g} Hz")

    index = falls[0]
    log_frequency = np.log10(frequency[index : index + 2])
    log_magnitude = np.log10(magnitude[index : index + 2])
    unity = crossing(0.0, (log_frequency[0], log_magnitude[0]), (log_frequency[1], log_magnitude[1]))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    return float(180 + np.interp(unity, log_frequency, phase[index : index + 2]))
