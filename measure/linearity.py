"""DAC linearity in steps from the value that each code gives."""

import numpy as np

from .checks import MeasureError, series


def dnl_inl(values):
    """DNL and INL of each code, in steps of the end-point line through the first and last code.

    values holds one entry per code in code order. DNL of code 0 is zero by definition.
    """
    try:
        length = len(values)
    except TypeError:
        raise MeasureError("values are not a list") from None
    values = series(values, length, "values")
    if values.size < 3:
        raise MeasureError(f"{values.size} codes are too few for a linearity")
    step = (values[-1] - values[0]) / (values.size - 1)
    if step == 0:
        raise MeasureError("the end codes give the same value")
    dnl = np.concatenate(([0.0], np.diff(values) / step - 1))
    inl = (values - values[0]) / step - np.arange(values.size)
    return float(step), dnl, inl
