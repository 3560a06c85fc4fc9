"""Input checks and helpers shared by the measurements."""

import math

import numpy as np


class MeasureError(ValueError):
    """A figure that cannot be measured from the data given."""


def number(value, name):
    if np.iscomplexobj(value):
        raise MeasureError(f"{name} is complex: {value!r}")
    try:
        result = float(value)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not a number: {value!r}") from error
    if not math.isfinite(result):
        raise MeasureError(f"{name} is {result}")
    return result


def axis(values, name, positive=False):
    if np.iscomplexobj(values):
        raise MeasureError(f"{name} is complex")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric") from error
    if array.ndim != 1 or array.size < 2:
        raise MeasureError(f"{name} needs at least two points")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds a non-finite value")
    if np.any(np.diff(array) < 0) or array[-1] <= array[0]:
        raise MeasureError(f"{name} is not ascending")
    if positive and array[0] <= 0:
        raise MeasureError(f"{name} starts at {array[0]:g}, which a log axis cannot take")
    return array


def series(values, length, name, complex_ok=False):
    if np.iscomplexobj(values) and not complex_ok:
        raise MeasureError(f"{name} is complex")
    try:
        array = np.asarray(values, dtype=complex if np.iscomplexobj(values) else float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric") from error
    if array.ndim != 1 or array.size != length:
        raise MeasureError(f"{name} has shape {array.shape}, its axis has {length} points")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds a non-finite value")
    return array


def inside(value, array, name):
    if not array[0] <= value <= array[-1]:
        raise MeasureError(f"{name} {value:g} is outside the data ({array[0]:g} to {array[-1]:g})")


def crossing(level, first, second):
    """x where the line through two (x, y) points passes level."""
    fraction = (first[1] - level) / (first[1] - second[1])
    return first[0] + fraction * (second[0] - first[0])
