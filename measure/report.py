"""Picking and printing figures."""

import re

from .checks import MeasureError, number

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_.]*")


def worst(values, key=abs):
    """The value with the largest key (magnitude by default), the first of equals."""
    values = list(values)
    if not values:
        raise MeasureError("no values to pick the worst from")
    for index, value in enumerate(values):
        number(value, f"value {index}")
    return max(values, key=key)


def emit(name, value):
    """Print a figure as 'name = value' for signoff."""
    if not isinstance(name, str) or not NAME.fullmatch(name):
        raise MeasureError(f"figure name {name!r} is not a plain identifier")
    value = number(value, name)
    print(f"{name} = {value:.6g}", flush=True)
