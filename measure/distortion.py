"""Harmonic distortion of a tone in a transient record."""

import math

import numpy as np

from .checks import MeasureError, number
from .waveform import _trace, _weights

PERIOD_TOLERANCE = 1e-6


def harmonics(time, value, frequency, start, periods, count):
    """Peak amplitudes of the fundamental and its harmonics 2 to count.

    A sine and cosine at each harmonic and an offset are fitted by least squares to the samples
    of a whole number of periods from start, each sample weighted by its share of the window.
    The record's own time points are used, so ngspice's variable step needs no resampling.
    """
    time, value = _trace(time, value)
    frequency = number(frequency, "frequency")
    start = number(start, "start")
    if frequency <= 0:
        raise MeasureError(f"frequency {frequency:g} is not positive")
    if int(periods) != periods or periods < 1:
        raise MeasureError(f"{periods!r} is not a whole number of periods")
    if int(count) != count or count < 2:
        raise MeasureError(f"{count!r} harmonics: at least the fundamental and the second are needed")
    stop = start + periods / frequency
    if start < time[0] or stop > time[-1] * (1 + PERIOD_TOLERANCE):
        raise MeasureError(f"window {start:g} to {stop:g} s is outside the record ({time[0]:g} to {time[-1]:g} s)")

    within = (time >= start) & (time <= stop)
    points, values = time[within], value[within]
    highest = count * frequency
    gap = np.max(np.diff(points)) if points.size > 1 else math.inf
    if points.size < 4 * count * periods or gap > 1 / (4 * highest):
        raise MeasureError(f"samples up to {gap:.3g} s apart are too sparse for harmonic {count} of {frequency:g} Hz")

    root = np.sqrt(_weights(points))
    columns = [np.ones_like(points)]
    for order in range(1, int(count) + 1):
        angle = 2 * math.pi * order * frequency * points
        columns += [np.sin(angle), np.cos(angle)]
    basis = np.column_stack(columns) * root[:, None]
    solution, *_ = np.linalg.lstsq(basis, values * root, rcond=None)
    return [float(math.hypot(solution[2 * order - 1], solution[2 * order])) for order in range(1, int(count) + 1)]


def thd_db(amplitudes):
    """Total harmonic distortion in dB from the fundamental's amplitude and its harmonics'."""
    if len(amplitudes) < 2:
        raise MeasureError("THD needs the fundamental and at least one harmonic")
    fundamental = number(amplitudes[0], "fundamental")
    rest = [number(value, f"harmonic {order}") for order, value in enumerate(amplitudes[1:], start=2)]
    if fundamental <= 0:
        raise MeasureError(f"fundamental {fundamental:g} is not positive")
    if any(value < 0 for value in rest):
        raise MeasureError("a harmonic amplitude is negative")
    total = math.sqrt(sum(value * value for value in rest))
    if total == 0:
        raise MeasureError("no harmonic at all: THD has no finite value")
    return 20 * math.log10(total / fundamental)
