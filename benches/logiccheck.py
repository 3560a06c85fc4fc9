"""Checks of the trim searches in the logic bench's records, and the FSM testbench's summary."""

import math
import re
from dataclasses import dataclass

import numpy as np

from measure import MeasureError, read_table
from measure.checks import axis

LAST_CODE = 63
MIDDLE = LAST_CODE / 2
# A logic trace from a bridge sits at 0 or 1 with 5 ns edges, so anything outside this is not a logic record.
LEVEL_MARGIN = 0.05
VECTORS = ("time", "vin", "vod", "clock", "release", "finished", "holding", "code")


@dataclass(frozen=True)
class Search:
    """One search of the bench: rst_n released at release, the result read at stop."""

    offset: float
    release: float
    stop: float


def ideal_code(offset, step):
    """The code whose DAC output best cancels an input-referred offset (V), step in V per code."""
    if not step > 0:
        raise MeasureError(f"DAC step {step!r} is not positive")
    continuous = MIDDLE - offset / step
    return int(min(max(math.floor(continuous + 0.5), 0), LAST_CODE))


def beyond_span(offset, step):
    return abs(offset) > MIDDLE * step


def read_record(path, searches):
    """The record of one deck as a dict of arrays, refused unless it is whole and at logic levels."""
    table = read_table(path)
    record = {name: table[name].real if np.iscomplexobj(table[name]) else table[name] for name in VECTORS}
    record["time"] = axis(record["time"], "time")
    for name in ("clock", "release", "finished", "holding"):
        values = record[name]
        if np.any(values < -LEVEL_MARGIN) or np.any(values > 1 + LEVEL_MARGIN):
            raise MeasureError(f"{path}: {name} leaves the logic range 0 to 1")
    if np.any(record["code"] < -LEVEL_MARGIN) or np.any(record["code"] > LAST_CODE + LEVEL_MARGIN):
        raise MeasureError(f"{path}: code leaves the range 0 to {LAST_CODE}")
    if not searches:
        raise MeasureError("no searches planned")
    if record["time"][-1] < searches[-1].stop:
        raise MeasureError(f"{path} ends at {record['time'][-1]:.6g} s, before the last search at {searches[-1].stop:.6g} s")
    return record


def rising(time, values, start, stop):
    """Times of the rising crossings of 0.5 between start and stop."""
    above = values > 0.5
    indices = np.nonzero(~above[:-1] & above[1:])[0]
    times = []
    for index in indices:
        fraction = (0.5 - values[index]) / (values[index + 1] - values[index])
        moment = time[index] + fraction * (time[index + 1] - time[index])
        if start < moment <= stop:
            times.append(float(moment))
    return times


def code_at(record, moment):
    value = float(np.interp(moment, record["time"], record["code"]))
    if abs(value - round(value)) > LEVEL_MARGIN:
        raise MeasureError(f"code {value:.3f} at {moment:.6g} s is not a whole code")
    return int(round(value))


def check_search(record, search, step, clock_limit=10):
    """Failed checks of one search, as messages; the code it reached; and the number of checks made."""
    time = record["time"]
    failures = []
    checks = 0
    span = (time >= search.release) & (time <= search.stop)

    # done
    checks += 1
    finished = rising(time, record["finished"], search.release, search.stop)
    if len(finished) != 1:
        failures.append(f"done rose {len(finished)} times, not once")
        done = None
    else:
        done = finished[0]
        clocks = len(rising(time, record["clock"], search.release, done + 50e-9))
        checks += 1
        if clocks > clock_limit:
            failures.append(f"done after {clocks} clocks, more than {clock_limit}")

    # hold high during the search, low after it
    checks += 1
    before = span & (time < (done if done is not None else search.stop) - 50e-9)
    if np.any(record["holding"][before] < 0.5):
        failures.append("hold fell before done")
    if done is not None:
        checks += 1
        after = span & (time > done + 100e-9)
        if np.any(record["holding"][after] > 0.5) or np.any(record["finished"][after] < 0.5):
            failures.append("hold rose again, or done fell, after done")

    # code reached
    checks += 1
    code = code_at(record, search.stop)
    expected = ideal_code(search.offset, step)
    if beyond_span(search.offset, step):
        if code != expected:
            failures.append(f"code {code} beyond the span, not the end code {expected}")
    elif abs(code - expected) > 1:
        failures.append(f"code {code} is more than one step from the ideal {expected}")
    return failures, code, checks


def read_testbench_summary(text):
    """unknown_outputs, failures and passed checks from the FSM testbench's output."""
    figures = {}
    for name in ("unknown_outputs", "failures"):
        found = re.findall(rf"(?m)^{name} = (\d+)\s*$", text)
        if len(found) != 1:
            raise MeasureError(f"the testbench printed {len(found)} lines '{name} = ...', not one")
        figures[name] = int(found[0])
    last = [line for line in text.splitlines() if line.strip()][-1:] or [""]
    summary = re.fullmatch(r"(\d+) passed, (\d+) failed", last[0].strip())
    if summary is None:
        raise MeasureError(f"the testbench's last line is {last[0]!r}, not its summary")
    if int(summary.group(2)) != figures["failures"]:
        raise MeasureError("the testbench's failure count and summary disagree")
    figures["passed"] = int(summary.group(1))
    return figures
