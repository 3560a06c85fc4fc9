"""Figures of the Baysonde benches, from the data that each deck writes into its run folder."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from measure import (MeasureError, amplitude_at, corner_frequency, density_at, drift_before, emit, gain_db, mean_between,
                     null_input, phase_margin, read_table, rising_edges, settle_time, step_per_code, worst, zero_crossing)

FOLDER = Path(os.environ.get("SIGNOFF_DIR", "."))
NOISE_CODES = (0, 31, 63)
TRIM_SWEEP_US = (320, 510)
SEARCH_DECISIONS = 6
# vod is read this long before each latch edge, clear of its kickback
DECISION_LEAD = 50e-9
DRIFT_WINDOW = 2e-6

# Typical supply current of the parent with its bias running; a dead bias draws a few uA.
DESIGN_SUPPLY_A = 280e-6
# beta multiplier branch (spice/bias.spice)
DESIGN_BIAS_A = 2.5e-6


def table(name):
    return read_table(FOLDER / name)


def ac():
    data = table("ac.dat")
    frequency, response = data["frequency"].real, data["vod"] / data["gates"]
    emit("gain_db", gain_db(frequency, response, 1e3))
    emit("f3db_khz", corner_frequency(frequency, response, 1e3) / 1e3)


def noise():
    figures = {}
    for code in NOISE_CODES:
        data = table(f"noise_code{code}.dat")
        figures[code] = density_at(data["frequency"], data["inoise_spectrum"], 1e3) * 1e9
        emit(f"en_1k_code{code}_nv", figures[code])
    emit("en_1k_nv", worst(figures.values()))


def offset_at(name):
    """Input that nulls the output in a DC sweep of the differential gate voltage."""
    data = table(name)
    return zero_crossing(data["v-sweep"], data["vod"], rising=True)


def dac():
    offsets = {code: offset_at(f"dac_code{code}.dat") for code in (0, 31, 32, 63)}
    middle = (offsets[31] + offsets[32]) / 2
    emit("span_up_mv", (middle - offsets[63]) * 1e3)
    emit("span_down_mv", (offsets[0] - middle) * 1e3)
    emit("step_mv", (offsets[31] - offsets[32]) * 1e3)
    emit("offset_before_mv", abs(middle) * 1e3)


def resistance_gohm(data, column):
    current = data[column]
    slope = (current[-1] - current[0]) / (data["v-sweep"][-1] - data["v-sweep"][0])
    if not math.isfinite(slope) or slope == 0:
        raise MeasureError(f"{column}: no current change across the sweep")
    return abs(1 / slope) / 1e9


def pseudo():
    gates = table("pseudo.dat")
    emit("r_gohm", min(resistance_gohm(gates, side) for side in ("currentp", "currentn")))
    conductance = table("pseudo_alone.dat")["conductance"].real[0]
    if not math.isfinite(conductance) or conductance <= 0:
        raise MeasureError(f"pseudo-resistor alone: conductance {conductance} S")
    emit("r_pseudo_gohm", 1 / conductance / 1e9)


def loop_gain(case):
    """Middlebrook's double injection: T from the voltage and current runs of the probe."""
    voltage, current = table(f"cmfb_{case}_voltage.dat"), table(f"cmfb_{case}_current.dat")
    frequency = voltage["frequency"].real
    if not np.allclose(frequency, current["frequency"].real):
        raise MeasureError(f"cmfb {case}: the two probe runs have different frequencies")
    voltage_ratio = -voltage["vdrive"] / voltage["vctrl"]
    driver_share = current["idrive"]
    current_ratio = driver_share / (1 - driver_share)
    return frequency, (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def cmfb():
    margins = {}
    for hold in ("high", "low"):
        for load in ("0p", "10p"):
            margins[hold, load] = phase_margin(*loop_gain(f"{hold}_{load}"))
            emit(f"pm_hold_{hold}_{load}f_deg", margins[hold, load])
    emit("pm_deg", worst(margins.values(), key=lambda margin: -margin))


def startup():
    """Settling of the bias current, the beta multiplier's branch, after the supply ramp."""
    data = table("startup.dat")
    ramp = float(os.environ.get("SIGNOFF_RAMP_US", "nan")) * 1e-6
    if not math.isfinite(ramp):
        raise MeasureError("SIGNOFF_RAMP_US is not set, so the end of the ramp is unknown")
    final = data["ibias"][-1]
    if final < DESIGN_BIAS_A / 2:
        # A bias that never starts fails the row with no number, rather than crashing the bench.
        print(f"startup: bias current {final * 1e6:.3g} uA is under half of {DESIGN_BIAS_A * 1e6:.3g} uA")
        print("settle_us = nan")
        return
    emit("settle_us", settle_time(data["time"], data["ibias"], ramp, 0.01, DESIGN_BIAS_A) * 1e6)
    emit("bias_ua", final * 1e6)
    # the whole circuit, gates and vicm included, for the record
    emit("supply_settle_us", settle_time(data["time"], data["supply"], ramp, 0.01, DESIGN_SUPPLY_A) * 1e6)


def logged(name):
    """A figure that the deck itself echoed into run.log."""
    found = re.findall(rf"(?m)^{name} = (\S+)$", (FOLDER / "run.log").read_text())
    if len(found) != 1:
        raise MeasureError(f"run.log holds {len(found)} lines '{name} = ...', not one")
    return float(found[0])


def trim():
    """Residual offset: the gate voltage that nulls the output, from the sweep after the search."""
    if logged("search_done") < 0.5:
        raise MeasureError("the search never raised done")
    data = table("trim.dat")
    time = data["time"]
    level = data["release"].max() / 2
    release = zero_crossing(time, data["release"] - level, rising=True)
    finished = zero_crossing(time, data["finished"] - level, rising=True)
    # trim.inc holds the sensor at -sweep 270 to 310 us after the release and ramps it 310 to 510 us
    start, stop = release + TRIM_SWEEP_US[0] * 1e-6, release + TRIM_SWEEP_US[1] * 1e-6
    if finished > start - 60e-6:
        raise MeasureError(f"done rose {(finished - release) * 1e6:.1f} us after the release, too late for the sweep")
    if time[-1] < stop:
        raise MeasureError("the record ends before the sweep")
    within = (time >= start) & (time <= stop)
    emit("residual_mv", abs(null_input(data["gates"][within], data["vod"][within], least_slope=10)) * 1e3)


def whole():
    data = table("whole.dat")
    time, vod, gates = data["time"], data["vod"], data["gates"]
    level = data["release"].max() / 2
    release = zero_crossing(time, data["release"] - level, rising=True)
    finished = zero_crossing(time, data["finished"] - level, rising=True)
    clock = data["clock"] - level
    edges = [time[index + 1] for index in np.nonzero((clock[:-1] <= 0) & (clock[1:] > 0))[0]]
    emit("cal_clocks", sum(release < edge <= finished + 50e-9 for edge in edges))

    # settling before each decision of the search
    decisions = [edge - DECISION_LEAD for edge in rising_edges(time, data["latch"], level) if release < edge < finished]
    if len(decisions) != SEARCH_DECISIONS:
        raise MeasureError(f"{len(decisions)} latch decisions in the search, not {SEARCH_DECISIONS}")
    codes = np.round(np.interp(decisions, time, data["code"]))
    step = step_per_code(codes, np.interp(decisions, time, vod))
    emit("vod_drift_steps", worst(drift_before(time, vod, decisions, DRIFT_WINDOW)) / step)
    emit("out_cm_first_mv", abs(np.interp(decisions[0], time, data["outcm"])) * 1e3)
    emit("step_out_mv", step * 1e3)

    # The deck starts the tone 500 us after the release, well after done.
    start, stop = finished + 50e-6, finished + 250e-6
    tone_start = release + 600e-6
    output, _ = amplitude_at(time, vod, 1e3, tone_start, tone_start + 2e-3)
    source, _ = amplitude_at(time, gates, 1e3, tone_start, tone_start + 2e-3)
    gain = output / source
    emit("gain_db", 20 * math.log10(gain))

    emit("offset_after_mv", abs(mean_between(time, vod, start, stop) / gain - mean_between(time, gates, start, stop)) * 1e3)
    emit("code_reached", data["code"][-1])


if __name__ == "__main__":
    benches = {function.__name__: function for function in (ac, noise, dac, pseudo, cmfb, startup, trim, whole)}
    if len(sys.argv) != 2 or sys.argv[1] not in benches:
        sys.exit(f"usage: post.py {{{','.join(benches)}}}")
    benches[sys.argv[1]]()
