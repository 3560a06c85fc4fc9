"""Tests of the fits and the harmonic distortion used by the model bench."""

import math

import numpy as np
import pytest

from measure import (MeasureError, dnl_inl, harmonics, line_slope, output_conductance, slope_factor, tanh_law, thd_db,
                     thermal_voltage, white_flicker)

TONE = 1e3


def record(parts, periods=6, points=6000, seed=3):
    """A tone with harmonics {order: (amplitude, phase)}, on an uneven time grid as ngspice writes."""
    generator = np.random.default_rng(seed)
    stop = periods / TONE
    time = np.sort(np.concatenate(([0.0, stop], generator.uniform(0, stop, points))))
    value = np.full(time.shape, 0.3)
    for order, (amplitude, phase) in parts.items():
        value += amplitude * np.sin(2 * math.pi * order * TONE * time + phase)
    return time, value


def test_harmonics_known_amplitudes():
    time, value = record({1: (0.25, 0.3), 2: (2.5e-3, 1.0), 3: (2.5e-4, -0.5)})
    amplitudes = harmonics(time, value, TONE, 1e-3, 5, 5)
    assert amplitudes[0] == pytest.approx(0.25, rel=1e-6)
    assert amplitudes[1] == pytest.approx(2.5e-3, rel=1e-4)
    assert amplitudes[2] == pytest.approx(2.5e-4, rel=1e-3)
    assert amplitudes[3] < 1e-8 and amplitudes[4] < 1e-8


@pytest.mark.parametrize("second, third", [(2.5e-3, 2.5e-4), (2.5e-4, 2.5e-3)])
def test_harmonics_keep_their_order(second, third):
    time, value = record({1: (0.25, 0.0), 2: (second, 0.0), 3: (third, 0.0)})
    amplitudes = harmonics(time, value, TONE, 1e-3, 5, 3)
    assert amplitudes[1] == pytest.approx(second, rel=1e-3)
    assert amplitudes[2] == pytest.approx(third, rel=1e-3)


def test_thd_of_known_record():
    time, value = record({1: (0.25, 0.0), 2: (2.5e-3, 0.0), 3: (2.5e-4, 0.0)})
    expected = 20 * math.log10(math.hypot(2.5e-3, 2.5e-4) / 0.25)
    assert thd_db(harmonics(time, value, TONE, 1e-3, 5, 5)) == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("amplitudes, expected", [([1.0, 0.01], -40.0), ([1.0, 0.003, 0.004], -46.0206), ([2.0, 0.02], -40.0)])
def test_thd_from_amplitudes(amplitudes, expected):
    assert thd_db(amplitudes) == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("amplitudes", [[1.0], [0.0, 0.1], [-1.0, 0.1], [1.0, -0.1], [1.0, float("nan")], [1.0, "x"], [1.0, 0.0]])
def test_thd_rejects_garbled_amplitudes(amplitudes):
    with pytest.raises(MeasureError):
        thd_db(amplitudes)


def test_harmonics_reject_bad_windows():
    time, value = record({1: (0.25, 0.0)})
    with pytest.raises(MeasureError):
        harmonics(time, value, TONE, 2e-3, 5, 5)  # runs past the record
    with pytest.raises(MeasureError):
        harmonics(time, value, TONE, 1e-3, 2.5, 5)  # not a whole number of periods
    with pytest.raises(MeasureError):
        harmonics(time, value, TONE, 1e-3, 5, 1)  # no harmonic
    with pytest.raises(MeasureError):
        harmonics(time, value, -TONE, 1e-3, 5, 5)
    with pytest.raises(MeasureError):
        harmonics(time[::200], value[::200], TONE, 1e-3, 5, 5)  # too sparse for the fifth
    with pytest.raises(MeasureError):
        harmonics(time, value[:-1], TONE, 1e-3, 5, 5)
    garbled = value.copy()
    garbled[100] = np.nan
    with pytest.raises(MeasureError):
        harmonics(time, garbled, TONE, 1e-3, 5, 5)


@pytest.mark.parametrize("offset", [1e-3, -2e-3])
def test_tanh_law_width_and_offset(offset):
    voltage = np.linspace(-0.3, 0.3, 61)
    share = np.tanh((voltage - offset) / 0.1)
    width, found = tanh_law(voltage, share)
    assert width == pytest.approx(0.1, rel=1e-9)
    assert found == pytest.approx(offset, abs=1e-12)


def test_tanh_law_leaves_out_a_steered_pair():
    voltage = np.linspace(-0.05, 0.05, 11)
    share = np.tanh(voltage / 0.02)
    # a steered end that does not follow the law, as a pair in triode would give
    share[0], share[-1] = -0.95, 0.99
    width, offset = tanh_law(voltage, share)
    assert width == pytest.approx(0.02, rel=1e-9)
    assert offset == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("voltage, share", [
    ([0.0, 0.01, 0.02], [0.0, -0.1, -0.2]),        # falls with the input
    ([0.0, 0.01, 0.02], [0.0, 0.5, 1.0]),          # one side carries everything
    ([0.0, 0.01], [0.0, 0.1]),                     # too few points
    ([0.0, 0.0, 0.0], [0.0, 0.1, 0.2]),            # input does not move
    ([0.0, 0.01, float("nan")], [0.0, 0.1, 0.2]),
    ([0.0, 0.01, 0.02], [0.0, 0.1]),
    ([0.0, 0.01, 0.02], ["a", "b", "c"]),
])
def test_tanh_law_rejects_garbled_sweeps(voltage, share):
    with pytest.raises(MeasureError):
        tanh_law(voltage, share)


def test_thermal_voltage():
    assert thermal_voltage(27) == pytest.approx(25.865e-3, rel=1e-4)
    assert thermal_voltage(85) > thermal_voltage(-20)
    with pytest.raises(MeasureError):
        thermal_voltage(-300)


def test_slope_factor_from_width():
    thermal = 1.380649e-23 * 300.15 / 1.602176634e-19
    assert slope_factor(2 * 1.5 * thermal, 27) == pytest.approx(1.5, rel=1e-12)
    assert slope_factor(0.1, 85) > 0 and slope_factor(0.1, -20) > slope_factor(0.1, 85)
    for width in (0.0, -0.1, float("nan")):
        with pytest.raises(MeasureError):
            slope_factor(width, 27)


@pytest.mark.parametrize("slope", [2.5e-4, -2.5e-4])
def test_line_slope(slope):
    x = np.array([0.4, 0.45, 0.5, 0.55])
    assert line_slope(x, 1e-5 + slope * x) == pytest.approx(slope, rel=1e-9)


def test_line_slope_rejects_garbled_input():
    with pytest.raises(MeasureError):
        line_slope([0.4], [1.0])
    with pytest.raises(MeasureError):
        line_slope([0.4, 0.5], [1.0, 1j])
    with pytest.raises(MeasureError):
        line_slope([0.4, 0.4], [1.0, 2.0])


@pytest.mark.parametrize("white, corner", [(6e-9, 300.0), (8e-9, 40.0)])
def test_white_flicker_fit(white, corner):
    frequency = np.logspace(1, 5, 41)
    density = white * np.sqrt(1 + corner / frequency)
    found_white, found_corner = white_flicker(frequency, density)
    assert found_white == pytest.approx(white, rel=1e-9)
    assert found_corner == pytest.approx(corner, rel=1e-9)


@pytest.mark.parametrize("frequency, density", [
    ([10, 100, 1000], [1e-9, 2e-9, 4e-9]),          # rises with frequency
    ([10, 100, 1000], [1e-9, 0.0, 1e-9]),
    ([0, 100, 1000], [3e-9, 2e-9, 1e-9]),
    ([10, 100], [2e-9, 1e-9]),
    ([10, 100, 1000], [2e-9, 1e-9]),
])
def test_white_flicker_rejects_garbled_spectra(frequency, density):
    with pytest.raises(MeasureError):
        white_flicker(frequency, density)


def test_dnl_inl_of_a_bent_dac():
    # ideal steps of -0.2 mV with code 2 landing 0.05 mV late
    values = -0.2e-3 * np.arange(5)
    values[2] -= 0.05e-3
    step, dnl, inl = dnl_inl(values)
    assert step == pytest.approx(-0.2e-3)
    assert dnl == pytest.approx([0.0, 0.0, 0.25, -0.25, 0.0])
    assert inl == pytest.approx([0.0, 0.0, 0.25, 0.0, 0.0])


@pytest.mark.parametrize("direction", [1, -1])
def test_dnl_inl_either_direction(direction):
    values = direction * np.array([0.0, 1.0, 1.5, 3.0])
    step, dnl, inl = dnl_inl(values)
    assert step == pytest.approx(direction * 1.0)
    assert dnl == pytest.approx([0.0, 0.0, -0.5, 0.5])
    assert inl == pytest.approx([0.0, 0.0, -0.5, 0.0])


@pytest.mark.parametrize("values", [[1.0, 2.0], [1.0, 5.0, 1.0], [0.0, float("nan"), 2.0], 3.0, ["a", "b", "c"]])
def test_dnl_inl_rejects_garbled_codes(values):
    with pytest.raises(MeasureError):
        dnl_inl(values)


def output_current(voltage, conductance, slope, curvature, reference=0.97):
    swing = np.asarray(voltage) - reference
    return 3e-8 + conductance * swing + slope * swing**2 / 2 + curvature * swing**3 / 3


@pytest.mark.parametrize("slope", [0.5e-6, -2e-6])
def test_output_conductance_known_polynomial(slope):
    voltage = np.arange(0.77, 1.1701, 0.005)
    current = output_current(voltage, 0.8e-6, slope, 10e-6)
    conductance, found_slope, curvature = output_conductance(voltage, current, 0.97, 0.125)
    assert conductance == pytest.approx(0.8e-6, rel=1e-9)
    assert found_slope == pytest.approx(slope, rel=1e-9)
    assert curvature == pytest.approx(10e-6, rel=1e-9)


def test_output_conductance_leaves_out_the_ends():
    # a steep rise beyond the window, as a cascode entering triode gives, must not bend the fit
    voltage = np.arange(1.17, 0.7699, -0.005)
    current = output_current(voltage, 0.8e-6, 0.5e-6, 10e-6)
    swing = voltage - 0.97
    beyond = np.abs(swing) > 0.125 + 1e-9
    current[beyond] += 1e-4 * np.sign(swing[beyond]) * (np.abs(swing[beyond]) - 0.125) ** 2
    conductance, slope, curvature = output_conductance(voltage, current, 0.97, 0.125)
    assert (conductance, slope, curvature) == pytest.approx((0.8e-6, 0.5e-6, 10e-6), rel=1e-6)


def test_output_conductance_about_its_reference():
    voltage = np.arange(0.77, 1.1701, 0.005)
    current = output_current(voltage, 0.8e-6, 0.5e-6, 10e-6, reference=1.0)
    _, slope, _ = output_conductance(voltage, current, 1.0, 0.125)
    assert slope == pytest.approx(0.5e-6, rel=1e-9)
    _, shifted, _ = output_conductance(voltage, current, 0.97, 0.125)
    assert shifted != pytest.approx(0.5e-6, rel=0.1)


@pytest.mark.parametrize("voltage, current, reference, window", [
    (np.linspace(0.77, 1.17, 81), np.linspace(0, 1e-6, 80), 0.97, 0.125),      # lengths differ
    (np.linspace(0.77, 1.17, 81), np.full(81, np.nan), 0.97, 0.125),
    (np.linspace(0.97, 1.17, 41), np.linspace(0, 1e-6, 41), 0.97, 0.125),      # one side only
    (np.linspace(0.77, 1.17, 81), np.linspace(0, 1e-6, 81), 0.97, 0.0),
    (np.linspace(0.77, 1.17, 5), np.linspace(0, 1e-6, 5), 0.97, 0.125),        # too few points
    (np.linspace(0.77, 1.17, 81), np.linspace(0, 1e-6, 81) * 1j, 0.97, 0.125),
    (np.linspace(0.77, 1.17, 81), np.linspace(0, 1e-6, 81), "vocm", 0.125),
    (np.linspace(0.77, 1.17, 81), np.concatenate((np.linspace(0, 1e-6, 41), np.linspace(-1e-4, -9e-5, 40))), 0.97,
     0.125),                                                                     # a jump to a false point
    (np.linspace(0.77, 1.17, 81), -np.linspace(0, 1e-6, 81), 0.97, 0.125),     # negative conductance
])
def test_output_conductance_rejects_garbled_sweeps(voltage, current, reference, window):
    with pytest.raises(MeasureError):
        output_conductance(voltage, current, reference, window)
