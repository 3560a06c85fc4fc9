"""Settling, crossings, means and tone amplitude from transient data."""

import math

import numpy as np

from .checks import MeasureError, axis, crossing, inside, number, series

FINAL_SHARE = 0.02


def _trace(time, value):
    time = axis(time, "time")
    return time, series(value, time.size, "value")


def _window(time, value, start, stop):
    start = number(start, "start")
    stop = number(stop, "stop")
    if not stop > start:
        raise MeasureError(f"window {start:g} to {stop:g} is empty")
    inside(start, time, "start")
    inside(stop, time, "stop")
    within = (time > start) & (time < stop)
    points = np.concatenate(([start], time[within], [stop]))
    values = np.concatenate(([np.interp(start, time, value)], value[within], [np.interp(stop, time, value)]))
    return points, values


def _weights(time):
    # trapezoid share of the window held by each sample
    steps = np.diff(time)
    return np.concatenate(([0.0], steps)) / 2 + np.concatenate((steps, [0.0])) / 2


def mean_between(time, value, start, stop):
    """Time-weighted mean of a signal from start to stop."""
    time, value = _trace(time, value)
    points, values = _window(time, value, start, stop)
    return float(np.sum(_weights(points) * values) / (points[-1] - points[0]))


def settle_time(time, value, start, tolerance=0.01, design=None):
    """Time after start from which the signal stays within tolerance of its final value.

    The final value is the mean of the last 2% of the record. A signal that is already
    settled at start gives zero. With design given, a final value under half of it in
    magnitude fails, so that a dead circuit cannot pass by settling at its leakage.
    """
    time, value = _trace(time, value)
    start = number(start, "start")
    tolerance = number(tolerance, "tolerance")
    if tolerance <= 0:
        raise MeasureError(f"tolerance {tolerance:g} is not positive")
    if start >= time[-1]:
        raise MeasureError(f"record ends at {time[-1]:g}, before start {start:g}")
    inside(start, time, "start")

    tail_start = time[-1] - FINAL_SHARE * (time[-1] - time[0])
    final = mean_between(time, value, tail_start, time[-1])
    if design is not None:
        design = number(design, "design value")
        if abs(final) < abs(design) / 2:
            raise MeasureError(f"final value {final:.4g} is under half of the design value {design:.4g}")
    if final == 0:
        raise MeasureError("final value is zero, so a relative tolerance has no band")

    points, values = _window(time, value, start, time[-1])
    band = tolerance * abs(final)
    outside = np.nonzero(np.abs(values - final) > band)[0]
    if outside.size == 0:
        return 0.0
    index = outside[-1]
    if index == values.size - 1:
        raise MeasureError("signal is outside the band at the end of the record")

    edge = final + math.copysign(band, values[index] - final)
    settled = crossing(edge, (points[index], values[index]), (points[index + 1], values[index + 1]))
    return float(settled - start)


def zero_crossing(x, y, rising=None):
    """x at which y crosses zero, interpolated, from its only crossing of the given direction."""
    x = axis(x, "x")
    y = series(y, x.size, "y")

    nonzero = np.nonzero(y)[0]
    found = []
    for before, after in zip(nonzero[:-1], nonzero[1:]):
        if (y[before] > 0) == (y[after] > 0):
            continue
        if rising is not None and (y[after] > 0) != rising:
            continue
        if after == before + 1:
            found.append(crossing(0.0, (x[before], y[before]), (x[after], y[after])))
        else:
            # samples exactly at zero: take the middle of the run
            found.append((x[before + 1] + x[after - 1]) / 2)

    edge = {None: "", True: "rising ", False: "falling "}[rising]
    if not found:
        raise MeasureError(f"no {edge}zero crossing")
    if len(found) > 1:
        listed = ", ".join(f"{value:g}" for value in found[:4])
        raise MeasureError(f"{len(found)} {edge}zero crossings (at {listed})")
    return float(found[0])


def amplitude_at(time, value, frequency, start, stop):
    """Peak amplitude and phase (degrees) of the tone at a frequency, from start to stop.

    Sine, cosine and offset are fitted by least squares to the samples in the window, each
    weighted by its share of the window. The phase is that of amplitude * sin(2 pi f t + phase)
    on the record's own time.
    """
    time, value = _trace(time, value)
    frequency = number(frequency, "frequency")
    if frequency <= 0:
        raise MeasureError(f"frequency {frequency:g} is not positive")
    window, _ = _window(time, value, start, stop)
    start, stop = window[0], window[-1]
    period = 1 / frequency
    periods = (stop - start) / period
    if periods < 2:
        raise MeasureError(f"window holds {periods:.3g} periods of {frequency:g} Hz, fewer than 2")

    within = (time >= start) & (time <= stop)
    points, values = time[within], value[within]

    # Gaps over a quarter period let an alias fit as well as the tone.
    gap = np.max(np.diff(np.concatenate(([start], points, [stop]))))
    if gap > period / 4:
        raise MeasureError(f"samples {gap:.3g} apart are too sparse for {frequency:g} Hz")

    angle = 2 * math.pi * frequency * points
    root = np.sqrt(_weights(points))
    basis = np.column_stack((np.sin(angle), np.cos(angle), np.ones_like(angle))) * root[:, None]
    (sine, cosine, _), *_ = np.linalg.lstsq(basis, values * root, rcond=None)
    return float(math.hypot(sine, cosine)), float(math.degrees(math.atan2(cosine, sine)))


def null_input(x, y, least_slope=0.0):
    """x at which a straight line fitted to y(x) by least squares crosses zero.

    The input is taken over a window that may hold the null or lie beside it; the slope's
    sign is kept, and a slope at or under least_slope in magnitude fails.
    """
    x = np.asarray(x, dtype=float)
    y = series(y, x.size, "y")
    if x.ndim != 1 or x.size < 3:
        raise MeasureError(f"{x.size} points are too few for a line")
    if not np.all(np.isfinite(x)):
        raise MeasureError("x holds a value that is not finite")
    if np.ptp(x) == 0:
        raise MeasureError("x does not move")
    slope, intercept = np.polyfit(x, y, 1)
    if not abs(slope) > least_slope:
        raise MeasureError(f"slope {slope:g} is not above {least_slope:g}")
    return float(-intercept / slope)


def rising_edges(time, value, level):
    """Times at which the signal rises through level, interpolated."""
    time, value = _trace(time, value)
    level = number(level, "level")
    above = value > level
    starts = np.nonzero(~above[:-1] & above[1:])[0]
    return [float(crossing(level, (time[index], value[index]), (time[index + 1], value[index + 1])))
            for index in starts]


def drift_before(time, value, instants, window):
    """Change of the signal over the window that ends at each instant, in magnitude."""
    time, value = _trace(time, value)
    window = number(window, "window")
    if window <= 0:
        raise MeasureError(f"window {window:g} is not positive")
    if len(instants) == 0:
        raise MeasureError("no instants given")
    drifts = []
    for instant in instants:
        instant = number(instant, "instant")
        inside(instant - window, time, "window start")
        inside(instant, time, "instant")
        drifts.append(abs(float(np.interp(instant, time, value) - np.interp(instant - window, time, value))))
    return drifts


def step_per_code(codes, values):
    """Magnitude of the least-squares slope of values against codes: the output of one code step."""
    codes = np.asarray(codes, dtype=float)
    values = series(values, codes.size, "values")
    if codes.ndim != 1 or not np.all(np.isfinite(codes)):
        raise MeasureError("codes are not a finite list")
    if np.unique(codes).size < 3:
        raise MeasureError(f"{np.unique(codes).size} distinct codes are too few for a slope")
    if np.ptp(values) == 0:
        raise MeasureError("values do not move with the code")
    slope = np.polyfit(codes, values, 1)[0]
    return float(abs(slope))
