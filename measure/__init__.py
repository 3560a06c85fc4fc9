"""Measurements on ngspice output for the Baysonde benches."""

from .checks import MeasureError
from .distortion import harmonics, thd_db
from .fits import line_slope, output_conductance, slope_factor, tanh_law, thermal_voltage, white_flicker
from .linearity import dnl_inl
from .report import emit, worst
from .spectrum import corner_frequency, density_at, gain_db, phase_margin
from .table import Table, read_table
from .waveform import (amplitude_at, drift_before, mean_between, null_input, rising_edges, settle_time, step_per_code,
                       zero_crossing)

__all__ = [
    "MeasureError",
    "Table",
    "amplitude_at",
    "corner_frequency",
    "density_at",
    "dnl_inl",
    "drift_before",
    "emit",
    "gain_db",
    "harmonics",
    "line_slope",
    "mean_between",
    "null_input",
    "output_conductance",
    "phase_margin",
    "read_table",
    "rising_edges",
    "settle_time",
    "slope_factor",
    "thermal_voltage",
    "step_per_code",
    "tanh_law",
    "thd_db",
    "white_flicker",
    "worst",
    "zero_crossing",
]
