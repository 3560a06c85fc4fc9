import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from logiccheck import (Search, beyond_span, check_search, ideal_code, read_record,  # noqa: E402
                        read_testbench_summary)
from measure import MeasureError  # noqa: E402

STEP = 0.28e-3
PERIOD = 20e-6
NAMES = ("time", "vin", "vod", "clock", "release", "finished", "holding", "code")


def centre(code, step=STEP):
    """Input offset that the given code cancels exactly."""
    return (31.5 - code) * step


def record(code=20, clocks_to_done=9, hold_after=0.0, done=True, release=45e-6, stop=275e-6):
    """A search as the deck writes it: clock edges every period, done after some clocks."""
    time = np.arange(0, 280e-6, 0.25e-6)
    clock = ((time % PERIOD) < PERIOD / 2).astype(float)
    edges = [edge for edge in np.arange(0, 280e-6, PERIOD) if edge > release]
    finish = edges[clocks_to_done - 1] + 10e-9
    finished = (time >= finish).astype(float) if done else np.zeros_like(time)
    holding = np.where(finished > 0.5, hold_after, 1.0)
    codes = np.where(time >= finish, code, 32.0)
    data = {"time": time, "vin": np.zeros_like(time), "vod": np.zeros_like(time), "clock": clock,
            "release": (time >= release).astype(float), "finished": finished, "holding": holding, "code": codes}
    return data, Search(offset=centre(code), release=release, stop=stop)


def write(path, data):
    lines = [" ".join(NAMES)]
    for row in zip(*(data[name] for name in NAMES)):
        lines.append(" ".join(f"{value:.9e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


# ideal code

def test_ideal_code_known_answer():
    assert ideal_code(centre(20), STEP) == 20
    assert ideal_code(centre(51), STEP) == 51


def test_ideal_code_catches_sign_and_scale():
    assert ideal_code(-centre(20), STEP) == 43
    assert ideal_code(centre(20), 2 * STEP) == 26


def test_ideal_code_ends():
    assert ideal_code(20e-3, STEP) == 0
    assert ideal_code(-20e-3, STEP) == 63


def test_ideal_code_refuses_bad_step():
    with pytest.raises(MeasureError):
        ideal_code(1e-3, 0.0)


def test_beyond_span():
    assert beyond_span(centre(0) + 0.1 * STEP, STEP)
    assert beyond_span(-(centre(0) + 0.1 * STEP), STEP)
    assert not beyond_span(centre(1), STEP)


# one search

def test_good_search_passes():
    data, search = record()
    failures, code, checks = check_search(data, search, STEP)
    assert failures == []
    assert code == 20
    assert checks == 5


def test_code_two_steps_off_fails():
    data, search = record(code=22)
    data_search = Search(offset=centre(20), release=search.release, stop=search.stop)
    failures, code, _ = check_search(data, data_search, STEP)
    assert code == 22
    assert len(failures) == 1 and "ideal 20" in failures[0]


def test_one_step_off_passes_in_span_but_not_at_an_end():
    data, search = record(code=21)
    assert check_search(data, Search(centre(20), search.release, search.stop), STEP)[0] == []
    data, search = record(code=1)
    failures, _, _ = check_search(data, Search(centre(0) + STEP, search.release, search.stop), STEP)
    assert len(failures) == 1 and "end code 0" in failures[0]


def test_slow_search_fails():
    data, search = record(clocks_to_done=11)
    failures, _, _ = check_search(data, search, STEP)
    assert len(failures) == 1 and "11 clocks" in failures[0]


def test_hold_high_after_done_fails():
    data, search = record(hold_after=1.0)
    failures, _, _ = check_search(data, search, STEP)
    assert any("after done" in failure for failure in failures)


def test_missing_done_fails():
    data, search = record(done=False, code=32)
    failures, _, _ = check_search(data, Search(centre(32), search.release, search.stop), STEP)
    assert any("0 times" in failure for failure in failures)


# record

def test_record_round_trip(tmp_path):
    data, search = record()
    write(tmp_path / "run.dat", data)
    read = read_record(tmp_path / "run.dat", [search])
    assert check_search(read, search, STEP)[0] == []


@pytest.mark.parametrize("damage", ["short_row", "nan", "level", "early_end", "missing_vector"])
def test_garbled_record_fails(tmp_path, damage):
    data, search = record()
    path = tmp_path / "run.dat"
    write(path, data)
    lines = path.read_text().splitlines()
    if damage == "short_row":
        lines[40] = " ".join(lines[40].split()[:-1])
    elif damage == "nan":
        fields = lines[40].split()
        fields[3] = "nan"
        lines[40] = " ".join(fields)
    elif damage == "level":
        fields = lines[40].split()
        fields[5] = "1.8"
        lines[40] = " ".join(fields)
    elif damage == "early_end":
        lines = lines[:500]
    else:
        lines = [" ".join(line.split()[:-1]) for line in lines]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        read_record(path, [search])


def test_half_way_code_is_garbled():
    data, search = record()
    data["code"][-20:] = 20.5
    with pytest.raises(MeasureError):
        check_search(data, search, STEP)


# testbench summary

SUMMARY = "searches = 337\nunknown_outputs = 2\nfailures = 3\n17766 passed, 3 failed\n"


def test_testbench_summary_known_answer():
    assert read_testbench_summary(SUMMARY) == {"unknown_outputs": 2, "failures": 3, "passed": 17766}


@pytest.mark.parametrize("text", [
    "",
    SUMMARY.replace("unknown_outputs = 2\n", ""),
    SUMMARY.replace("unknown_outputs = 2", "unknown_outputs = x"),
    SUMMARY + "unknown_outputs = 0\n",
    SUMMARY.replace("17766 passed, 3 failed\n", ""),
    SUMMARY.replace("3 failed", "4 failed"),
])
def test_testbench_summary_refuses_bad_output(text):
    with pytest.raises(MeasureError):
        read_testbench_summary(text)
