"""Measurements on ngspice output for the Baysonde benches."""

from .checks import MeasureError
from .report import emit, worst
from .spectrum import corner_frequency, density_at, gain_db, phase_margin
from .table import Table, read_table
from .waveform import amplitude_at, mean_between, null_input, settle_time, zero_crossing

__all__ = [
    "MeasureError",
    "Table",
    "amplitude_at",
    "corner_frequency",
    "density_at",
    "emit",
    "gain_db",
    "mean_between",
    "null_input",
    "phase_margin",
    "read_table",
    "settle_time",
    "worst",
    "zero_crossing",
]
