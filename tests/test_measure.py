"""Unit tests of the measure package."""

import math
from pathlib import Path

import numpy as np
import pytest

from measure import (
    MeasureError,
    amplitude_at,
    corner_frequency,
    density_at,
    drift_before,
    emit,
    gain_db,
    mean_between,
    null_input,
    phase_margin,
    read_table,
    rising_edges,
    settle_time,
    step_per_code,
    worst,
    zero_crossing,
)

CASES = Path(__file__).parent / "cases"
TAU = 1e-6
THERMAL_1K = math.sqrt(4 * 1.380649e-23 * 300.15 * 1e3)


def one_pole(frequency, gain, corner):
    return gain / (1 + 1j * frequency / corner)


def loop(frequency, dc_gain, poles):
    response = np.full(frequency.shape, dc_gain, dtype=complex)
    for pole in poles:
        response /= 1 + 1j * frequency / pole
    return response


def analytic_margin(dc_gain, poles):
    # |T|^2 = 1 as a polynomial in f^2
    polynomial = np.poly1d([1.0])
    for pole in poles:
        polynomial *= np.poly1d([1 / pole**2, 1.0])
    polynomial -= dc_gain**2
    roots = polynomial.roots
    square = min(root.real for root in roots if abs(root.imag) < 1e-9 * abs(root) and root.real > 0)
    unity = math.sqrt(square)
    return 180 - sum(math.degrees(math.atan(unity / pole)) for pole in poles)


# reader

def test_transient_table():
    table = read_table(CASES / "rc_step.dat")
    assert list(table) == ["time", "v(ostep)", "v(opulse)"]
    assert table["time"][0] == 0 and table["time"][-1] == pytest.approx(12e-6)
    assert table["v(ostep)"].dtype == float
    assert table["v(ostep)"][-1] == pytest.approx(1 - math.exp(-11), abs=1e-4)


def test_dc_table_keeps_current_sign():
    table = read_table(CASES / "rc_dc.dat")
    sweep = table["v-sweep"]
    np.testing.assert_allclose(sweep, np.arange(7) * 0.3, atol=1e-12)
    np.testing.assert_allclose(table["v(mid)"], 0.75 * sweep, atol=1e-12)
    np.testing.assert_allclose(table["i(vpulse)"], -sweep / 4e3, atol=1e-12)


def test_ac_table_is_complex():
    table = read_table(CASES / "rc_ac.dat")
    assert list(table) == ["frequency", "v(ostep)", "v(step)"]
    frequency = table["frequency"]
    assert frequency.dtype == float and frequency.size == 31
    expected = one_pole(frequency, 1.0, 1 / (2 * math.pi * TAU))
    np.testing.assert_allclose(table["V(OSTEP)"], expected, rtol=1e-6)
    np.testing.assert_allclose(table["v(step)"], 1.0)


def test_noise_table():
    table = read_table(CASES / "rc_noise.dat")
    np.testing.assert_allclose(table["inoise_spectrum"], THERMAL_1K, rtol=1e-5)
    frequency, output = table["frequency"], table["onoise_spectrum"]
    assert density_at(frequency, output, 1e3) == pytest.approx(4.0712912e-9, rel=1e-7)
    expected = THERMAL_1K / abs(1 + 2j * math.pi * 30e3 * TAU)
    assert density_at(frequency, output, 30e3) == pytest.approx(expected, rel=0.005)


def test_missing_vector_raises():
    with pytest.raises(MeasureError, match="v\\(nothing\\)"):
        read_table(CASES / "rc_dc.dat")["v(nothing)"]


def garble_field(text):
    lines = text.splitlines()
    lines[3] = lines[3].replace("e-0", "x-0", 1)
    return "\n".join(lines)


def drop_field(text):
    lines = text.splitlines()
    lines[5] = " ".join(lines[5].split()[:-1])
    return "\n".join(lines)


def nan_field(text):
    lines = text.splitlines()
    fields = lines[4].split()
    fields[1] = "nan"
    lines[4] = " ".join(fields)
    return "\n".join(lines)


def rename_as_scale(text):
    return text.replace("v(opulse)", "time     ", 1)


@pytest.mark.parametrize(
    "change, message",
    [
        pytest.param(lambda text: "", "is empty", id="empty"),
        pytest.param(lambda text: text.splitlines()[0] + "\n", "no data", id="names only"),
        pytest.param(lambda text: "\n".join(text.splitlines()[1:]), "wr_vecnames", id="no names"),
        pytest.param(garble_field, "not a number", id="garbled"),
        pytest.param(drop_field, "2 fields under 3 names", id="short row"),
        pytest.param(nan_field, "simulator wrote nan", id="nan"),
        pytest.param(rename_as_scale, "not the scale", id="scale twice"),
    ],
)
def test_bad_tables_raise(tmp_path, change, message):
    path = tmp_path / "bad.dat"
    path.write_text(change((CASES / "rc_step.dat").read_text()))
    with pytest.raises(MeasureError, match=message):
        read_table(path)


def test_repeated_vector_raises(tmp_path):
    path = tmp_path / "twice.dat"
    path.write_text((CASES / "rc_ac.dat").read_text().replace("v(step) ", "v(ostep)"))
    with pytest.raises(MeasureError, match="twice"):
        read_table(path)


def test_missing_file_and_spaced_name_raise(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_table(tmp_path / "absent.dat")
    with pytest.raises(MeasureError, match="5 names"):
        read_table(CASES / "rc_spaced.dat")


# frequency domain

FREQUENCY = np.logspace(1, 7, 121)


def test_gain_db_one_pole():
    response = one_pole(FREQUENCY, 100.0, 10e3)
    assert gain_db(FREQUENCY, response, 1e3) == pytest.approx(40 - 10 * math.log10(1.01), abs=0.005)
    assert gain_db(FREQUENCY, response, 10e3) == pytest.approx(40 - 10 * math.log10(2), abs=0.005)
    assert gain_db(FREQUENCY, -response, 1e3) == pytest.approx(39.957, abs=0.005)
    for outside in (5.0, 2e7):
        with pytest.raises(MeasureError, match="outside"):
            gain_db(FREQUENCY, response, outside)


def test_corner_frequency():
    response = one_pole(FREQUENCY, 100.0, 10e3)
    assert corner_frequency(FREQUENCY, response, 100.0) == pytest.approx(10e3, rel=0.005)

    table = read_table(CASES / "rc_ac.dat")
    corner = corner_frequency(table["frequency"], table["v(ostep)"], 1e3)
    assert corner == pytest.approx(1 / (2 * math.pi * TAU), rel=0.01)


def test_corner_takes_the_first_fall():
    # a notch at 30 kHz, then back up, then a pole at 1 MHz
    frequency = np.array([1e3, 10e3, 30e3, 100e3, 1e6, 1e7])
    magnitude = np.array([1.0, 1.0, 0.1, 1.0, 0.7, 0.1])
    assert 10e3 < corner_frequency(frequency, magnitude, 1e3) < 30e3
    assert 100e3 < corner_frequency(frequency, magnitude, 100e3) < 1e6


def test_corner_that_never_falls_raises():
    with pytest.raises(MeasureError, match="never falls"):
        corner_frequency(FREQUENCY, np.ones(FREQUENCY.size), 100.0)


def test_density_is_log_log():
    frequency = np.array([1.0, 10.0, 100.0, 1e3, 1e4])
    flicker = 1e-8 / np.sqrt(frequency)
    assert density_at(frequency, flicker, 300.0) == pytest.approx(1e-8 / math.sqrt(300.0), rel=1e-9)


@pytest.mark.parametrize("bad", [-1e-9, 0.0, float("nan"), float("inf")])
def test_bad_density_raises(bad):
    frequency = np.array([1.0, 10.0, 100.0])
    with pytest.raises(MeasureError):
        density_at(frequency, np.array([1e-9, bad, 1e-9]), 10.0)


def test_density_outside_raises():
    with pytest.raises(MeasureError, match="outside"):
        density_at(np.array([1.0, 10.0]), np.array([1e-9, 1e-9]), 20.0)


def test_phase_margin_two_poles():
    poles = (1e3, 1e6)
    margin = phase_margin(FREQUENCY, loop(FREQUENCY, 1e3, poles))
    expected = analytic_margin(1e3, poles)
    assert 50 < expected < 53
    assert margin == pytest.approx(expected, abs=0.2)


def test_phase_margin_negative_when_unstable():
    poles = (1e3, 50e3, 100e3)
    margin = phase_margin(FREQUENCY, loop(FREQUENCY, 1e3, poles))
    expected = analytic_margin(1e3, poles)
    assert expected < -20
    assert margin == pytest.approx(expected, abs=0.5)


@pytest.mark.parametrize(
    "phase_points, expected",
    [
        ((-10, -50, -90, -130, -170), 180 - 10 - 40 * 2 / 2.3),
        ((-10, -150, -60, -40, -40), 180 - 10 - 140 * 2 / 2.3),
    ],
)
def test_phase_margin_at_first_crossing(phase_points, expected):
    # |T| falls through 1 at 10**(2 / 2.3) Hz, comes back above it and falls again at 10**2.5 Hz
    frequency = np.logspace(0, 4, 401)
    decades = np.log10(frequency)
    magnitude = 10 ** np.interp(decades, range(5), (2, -0.3, 0.3, -0.3, -1))
    phase = np.radians(np.interp(decades, range(5), phase_points))
    assert phase_margin(frequency, magnitude * np.exp(1j * phase)) == pytest.approx(expected, abs=1e-6)


def test_phase_margin_raises():
    poles = (1e3, 1e6)
    with pytest.raises(MeasureError, match="no loop gain"):
        phase_margin(FREQUENCY, loop(FREQUENCY, 0.5, poles))
    with pytest.raises(MeasureError, match="never falls"):
        phase_margin(FREQUENCY[:60], loop(FREQUENCY[:60], 1e3, poles))
    with pytest.raises(MeasureError, match="positive real"):
        phase_margin(FREQUENCY, -loop(FREQUENCY, 1e3, poles))


# time domain

TIME = np.linspace(0, 20 * TAU, 2001)


def test_settle_rising_and_falling():
    rising = np.where(TIME < TAU, 0.0, 1 - np.exp(-(TIME - TAU) / TAU))
    assert settle_time(TIME, rising, TAU) == pytest.approx(TAU * math.log(100), rel=0.005)
    assert settle_time(TIME, rising, TAU, tolerance=0.001) == pytest.approx(TAU * math.log(1000), rel=0.005)

    falling = 2 + 3 * np.exp(-TIME / TAU)
    assert settle_time(TIME, falling, 0.0) == pytest.approx(TAU * math.log(150), rel=0.005)


def test_settle_clamps_at_zero():
    rising = 1 - np.exp(-TIME / TAU)
    assert settle_time(TIME, rising, 10 * TAU) == 0.0


def test_settle_against_design():
    current = -(1 - np.exp(-TIME / TAU)) * 20e-6
    settled = settle_time(TIME, current, 0.0, design=30e-6)
    assert settled == pytest.approx(TAU * math.log(100), rel=0.005)
    with pytest.raises(MeasureError, match="half"):
        settle_time(TIME, current, 0.0, design=-50e-6)


def test_settle_raises_outside_record():
    rising = 1 - np.exp(-TIME / TAU)
    with pytest.raises(MeasureError, match="before start"):
        settle_time(TIME, rising, 21 * TAU)


def test_settle_from_simulation():
    table = read_table(CASES / "rc_step.dat")
    settled = settle_time(table["time"], table["v(ostep)"], 1e-6)
    assert settled == pytest.approx(TAU * math.log(100), rel=0.02)


def test_zero_crossing_direction():
    table = read_table(CASES / "rc_step.dat")
    time, pulse = table["time"], table["v(opulse)"] - 0.5
    rise = zero_crossing(time, pulse, rising=True)
    fall = zero_crossing(time, pulse, rising=False)
    assert rise == pytest.approx(1.0005e-6 + TAU * math.log(2), abs=0.01 * TAU)
    assert fall == pytest.approx(7.0015e-6 + TAU * math.log(2 * (1 - math.exp(-6))), abs=0.01 * TAU)
    with pytest.raises(MeasureError, match="2 zero crossings"):
        zero_crossing(time, pulse)


def test_zero_crossing_exact():
    x = np.linspace(0.1, 0.9, 9)
    assert zero_crossing(x, x - 0.33) == pytest.approx(0.33)
    assert zero_crossing(x, 0.33 - x, rising=False) == pytest.approx(0.33)
    with pytest.raises(MeasureError, match="no rising"):
        zero_crossing(x, 0.33 - x, rising=True)
    with pytest.raises(MeasureError, match="no zero"):
        zero_crossing(x, x + 1)
    with pytest.raises(MeasureError, match="2 rising"):
        zero_crossing(x, np.sin(4 * math.pi * (x - 0.15)), rising=True)


def test_zero_run_is_one_crossing():
    x = np.arange(6.0)
    assert zero_crossing(x, np.array([-2.0, -1.0, 0.0, 0.0, 1.0, 2.0])) == pytest.approx(2.5)
    with pytest.raises(MeasureError):
        zero_crossing(x, np.array([-2.0, -1.0, 0.0, 0.0, -1.0, -2.0]))


def test_mean_is_time_weighted():
    time = np.array([0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 10.0])
    assert mean_between(time, time, 0.0, 10.0) == pytest.approx(5.0)
    assert mean_between(time, time, 1.0, 3.0) == pytest.approx(2.0)
    step = np.array([0.0, 0.0, 1.0, 1.0])
    assert mean_between(np.array([0.0, 0.999, 1.001, 4.0]), step, 0.0, 2.0) == pytest.approx(0.5)


@pytest.mark.parametrize("window", [(-1.0, 2.0), (1.0, 11.0), (3.0, 3.0), (3.0, 2.0)])
def test_mean_window_raises(window):
    time = np.linspace(0.0, 10.0, 11)
    with pytest.raises(MeasureError):
        mean_between(time, time, *window)


def test_amplitude_and_phase():
    generator = np.random.default_rng(7)
    time = np.sort(np.concatenate(([0.0, 5e-3], generator.uniform(0.0, 5e-3, 2000))))
    value = 0.3 + 1.5 * np.sin(2 * math.pi * 1e3 * time + math.radians(30))
    amplitude, phase = amplitude_at(time, value, 1e3, 1e-3, 4e-3)
    assert amplitude == pytest.approx(1.5, rel=1e-9)
    assert phase == pytest.approx(30.0, abs=1e-6)


def test_amplitude_from_simulation():
    table = read_table(CASES / "rc_sine.dat")
    amplitude, phase = amplitude_at(table["time"], table["v(osine)"], 1e3, 1e-3, 4e-3)
    assert amplitude == pytest.approx(math.sqrt(0.5), rel=0.005)
    assert phase == pytest.approx(-45.0, abs=0.5)


def test_amplitude_raises():
    time = np.linspace(0.0, 5e-3, 501)
    value = np.sin(2 * math.pi * 1e3 * time)
    with pytest.raises(MeasureError, match="fewer than 2"):
        amplitude_at(time, value, 1e3, 1e-3, 2.5e-3)
    with pytest.raises(MeasureError, match="outside"):
        amplitude_at(time, value, 1e3, 1e-3, 6e-3)
    with pytest.raises(MeasureError, match="sparse"):
        amplitude_at(time[::40], value[::40], 1e3, 0.0, 4e-3)


# picking and printing

@pytest.mark.parametrize(
    "values, expected", [([2.0, -3.0], -3.0), ([-3.0, 2.0], -3.0), ([3.0, -2.0], 3.0), ([-2.0, 3.0], 3.0)]
)
def test_worst_by_magnitude(values, expected):
    assert worst(values) == expected


def test_worst_with_key():
    assert worst([-3.0, 2.0], key=lambda value: value) == 2.0
    assert worst([2.0, -3.0], key=lambda value: -value) == -3.0


@pytest.mark.parametrize("values", [[], [1.0, float("nan")], [float("inf"), 1.0]])
def test_worst_raises(values):
    with pytest.raises(MeasureError):
        worst(values)


def test_emit_prints_six_digits(capsys):
    emit("gain_db", 39.87654321)
    emit("en_1k_nv", np.float64(6.5e-3))
    emit("residual_mv", -0.25)
    assert capsys.readouterr().out == "gain_db = 39.8765\nen_1k_nv = 0.0065\nresidual_mv = -0.25\n"


@pytest.mark.parametrize(
    "name, value",
    [("pm_deg", float("nan")), ("pm_deg", float("inf")), ("pm deg", 1.0), ("", 1.0), ("pm_deg", "x")],
)
def test_emit_raises(capsys, name, value):
    with pytest.raises(MeasureError):
        emit(name, value)
    assert capsys.readouterr().out == ""


def test_null_input_known_line():
    # a gain of 100 and an input offset of +0.25 mV, swept on one side of the null only
    x = np.linspace(-1.2e-3, -0.4e-3, 41)
    assert null_input(x, 100 * (x - 0.25e-3)) == pytest.approx(0.25e-3, rel=1e-9)
    # the inverted output gives the same null, so the sign comes from the line, not from a guess
    assert null_input(x, -100 * (x - 0.25e-3)) == pytest.approx(0.25e-3, rel=1e-9)
    assert null_input(x, 100 * (x + 0.25e-3)) == pytest.approx(-0.25e-3, rel=1e-9)


def test_null_input_ignores_noise_average():
    rng = np.random.default_rng(3)
    x = np.linspace(-1e-3, 1e-3, 401)
    y = 50 * (x + 0.1e-3) + rng.normal(0, 1e-3, x.size)
    assert null_input(x, y) == pytest.approx(-0.1e-3, abs=2e-6)


def test_null_input_fails_on_bad_input():
    x = np.linspace(-1e-3, 1e-3, 11)
    with pytest.raises(MeasureError, match="slope"):
        null_input(x, np.full(x.size, 0.2), least_slope=1)
    with pytest.raises(MeasureError, match="too few"):
        null_input(x[:2], x[:2])
    with pytest.raises(MeasureError, match="does not move"):
        null_input(np.zeros(5), np.arange(5.0))
    with pytest.raises(MeasureError):
        null_input(x, x[:5])
    with pytest.raises(MeasureError):
        null_input(x, np.where(x > 0, np.nan, x))


def test_rising_edges_of_a_clock():
    time = np.linspace(0, 100e-6, 10001)
    clock = np.where((time % 20e-6) >= 10e-6, 1.8, 0.0)
    edges = rising_edges(time, clock, 0.9)
    assert len(edges) == 5
    assert edges[0] == pytest.approx(10e-6, abs=20e-9)
    assert edges[1] - edges[0] == pytest.approx(20e-6, abs=20e-9)
    # a falling edge is never taken
    assert rising_edges(time, 1.8 - clock, 0.9)[0] == pytest.approx(20e-6, abs=20e-9)


def test_drift_of_a_settling_exponential():
    time = np.linspace(0, 50e-6, 5001)
    value = 0.4 * (1 - np.exp(-time / 3e-6))
    drifts = drift_before(time, value, [10e-6, 30e-6], 2e-6)
    expected = [0.4 * (math.exp(-(t - 2e-6) / 3e-6) - math.exp(-t / 3e-6)) for t in (10e-6, 30e-6)]
    assert drifts == pytest.approx(expected, rel=1e-3)
    # a falling signal drifts by the same magnitude
    assert drift_before(time, -value, [10e-6], 2e-6)[0] == pytest.approx(expected[0], rel=1e-3)
    assert worst(drifts) == drifts[0]


@pytest.mark.parametrize("instants, window", [([], 2e-6), ([1e-6], 2e-6), ([60e-6], 2e-6), ([10e-6], 0), ([10e-6], -1e-6)])
def test_drift_raises(instants, window):
    time = np.linspace(0, 50e-6, 501)
    with pytest.raises(MeasureError):
        drift_before(time, np.zeros_like(time), instants, window)


def test_step_per_code_of_a_line():
    codes = [32, 48, 40, 36, 38, 37]
    assert step_per_code(codes, [0.003 * (code - 37.4) for code in codes]) == pytest.approx(0.003)
    # the sign of the slope is dropped, its size kept
    assert step_per_code(codes, [-0.006 * code for code in codes]) == pytest.approx(0.006)


@pytest.mark.parametrize("codes, values", [([32, 32, 48], [0.0, 0.0, 0.1]), ([1, 2, 3], [0.1, 0.1, 0.1]),
                                           ([1, 2, 3], [0.1, float("nan"), 0.2]), ([1, 2, 3], [0.1, 0.2])])
def test_step_per_code_raises(codes, values):
    with pytest.raises(MeasureError):
        step_per_code(codes, values)
