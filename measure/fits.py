"""Straight-line, tanh-law and output-conductance fits for the model's parameters."""

import math

import numpy as np

from .checks import MeasureError, number, series

# Points where the pair has steered almost all of its current are left out of the tanh fit,
# because atanh amplifies their error.
STEERED_SHARE = 0.9


def _points(x, y, least):
    if np.iscomplexobj(x):
        raise MeasureError("x is complex")
    try:
        x = np.asarray(x, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError("x is not numeric") from error
    if x.ndim != 1 or x.size < least:
        raise MeasureError(f"{x.size} points are too few, at least {least} are needed")
    if not np.all(np.isfinite(x)):
        raise MeasureError("x holds a value that is not finite")
    if np.ptp(x) == 0:
        raise MeasureError("x does not move")
    return x, series(y, x.size, "y")


def line_slope(x, y):
    """Least-squares slope of y against x."""
    x, y = _points(x, y, 2)
    return float(np.polyfit(x, y, 1)[0])


def tanh_law(input_voltage, share):
    """Fit share = tanh((input - offset) / width) and return (width, offset) in volts.

    share is the pair's current difference over its sum. For a pair in weak inversion the
    width is 2 n UT.
    """
    input_voltage, share = _points(input_voltage, share, 3)
    if np.any(np.abs(share) >= 1):
        raise MeasureError("a current share of 1 or more: one side carries more than the sum")
    kept = np.abs(share) < STEERED_SHARE
    if np.count_nonzero(kept) < 3 or np.ptp(input_voltage[kept]) == 0:
        raise MeasureError("fewer than three points where the pair is not fully steered")
    slope, intercept = np.polyfit(input_voltage[kept], np.arctanh(share[kept]), 1)
    if not slope > 0:
        raise MeasureError(f"the current share falls with the input (slope {slope:.3g} /V)")
    return float(1 / slope), float(-intercept / slope)


def thermal_voltage(temperature_c):
    """kT/q in volts at a temperature in Celsius."""
    thermal = 1.380649e-23 * (float(temperature_c) + 273.15) / 1.602176634e-19
    if not thermal > 0:
        raise MeasureError(f"temperature {temperature_c} C is below absolute zero")
    return thermal


def slope_factor(width, temperature_c):
    """n from the tanh width 2 n UT at a temperature in Celsius."""
    width = float(width)
    if not (math.isfinite(width) and width > 0):
        raise MeasureError(f"tanh width {width!r} is not a positive number")
    return width / (2 * thermal_voltage(temperature_c))


def white_flicker(frequency, density):
    """Fit density^2 = white^2 (1 + corner / f) and return (white, corner).

    Each point is weighted by its own size, so that the white floor and the 1/f part count alike
    across the decades.
    """
    frequency, density = _points(frequency, density, 3)
    if np.any(frequency <= 0):
        raise MeasureError("a frequency is zero or negative")
    if np.any(density <= 0):
        raise MeasureError("a noise density is zero or negative")
    power = density**2
    basis = np.column_stack((np.ones_like(frequency), 1 / frequency)) / power[:, None]
    (floor, flicker), *_ = np.linalg.lstsq(basis, np.ones_like(frequency), rcond=None)
    if not floor > 0:
        raise MeasureError(f"the fit gives no white floor ({floor:.3g} V2/Hz)")
    if flicker < 0:
        raise MeasureError("the fit gives a negative 1/f part: the density rises with frequency")
    return float(np.sqrt(floor)), float(flicker / floor)


def output_conductance(voltage, current, reference, window):
    """Fit current = c + g0 u + g1 u^2 / 2 + g2 u^3 / 3 with u = voltage - reference, over
    |u| <= window, and return (g0, g1, g2): the conductance g0 + g1 u + g2 u^2 that the current
    integrates."""
    voltage, current = _points(voltage, current, 4)
    reference = number(reference, "reference")
    window = number(window, "window")
    if window <= 0:
        raise MeasureError(f"window {window:g} V is not positive")
    # A false operating point in the sweep shows as a step against the current's rise.
    if np.any(np.diff(voltage) * np.diff(current) <= 0):
        raise MeasureError("the current does not rise with the voltage at every step of the sweep")
    swing = voltage - reference
    kept = np.abs(swing) <= window * (1 + 1e-9)
    if swing.min() > -0.9 * window or swing.max() < 0.9 * window:
        raise MeasureError(f"the sweep ({swing.min():.3g} to {swing.max():.3g} V about {reference:g} V) "
                           f"does not span +-{window:g} V")
    if np.count_nonzero(kept) < 8:
        raise MeasureError(f"{np.count_nonzero(kept)} points within +-{window:g} V, at least 8 are needed")
    basis = np.column_stack([swing[kept] ** power for power in range(4)])
    (_, linear, square, cube), *_ = np.linalg.lstsq(basis, current[kept], rcond=None)
    return float(linear), float(2 * square), float(3 * cube)
