import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import post  # noqa: E402
from measure import MeasureError  # noqa: E402

FREQUENCY = np.logspace(2, 8, 121)
CASES = [(hold, load) for hold in ("high", "low") for load in ("0p", "10p")]


def two_poles(second_pole):
    """T(f) of 1000 with poles at 1 kHz and second_pole, and its phase margin."""
    gain = 1e3 / ((1 + 1j * FREQUENCY / 1e3) * (1 + 1j * FREQUENCY / second_pole))
    # unity gain of 1000 / (f/1e3 * sqrt(1 + (f/p2)^2)), solved in f^2
    square = (-second_pole**2 + math.sqrt(second_pole**4 + 4 * (1e6 * second_pole) ** 2)) / 2
    unity = math.sqrt(square)
    margin = 180 - math.degrees(math.atan(unity / 1e3) + math.atan(unity / second_pole))
    return gain, margin


def write_probe(folder, case, gain):
    """Probe runs whose voltage and current ratios are both 2T + 1, which the double injection
    turns back into T."""
    ratio = 2 * gain + 1
    voltage = [" frequency vdrive vdrive vctrl vctrl"]
    current = [" frequency idrive idrive"]
    share = ratio / (1 + ratio)
    for frequency, drive, driver in zip(FREQUENCY, -ratio, share):
        voltage.append(f" {frequency:.10e} {drive.real:.12e} {drive.imag:.12e} 1 0")
        current.append(f" {frequency:.10e} {driver.real:.12e} {driver.imag:.12e}")
    (folder / f"cmfb_{case}_voltage.dat").write_text("\n".join(voltage) + "\n")
    (folder / f"cmfb_{case}_current.dat").write_text("\n".join(current) + "\n")


def figures(capsys):
    lines = capsys.readouterr().out.splitlines()
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


@pytest.mark.parametrize("weakest", range(len(CASES)))
def test_lowest_margin_of_four(tmp_path, monkeypatch, capsys, weakest):
    monkeypatch.setattr(post, "FOLDER", tmp_path)
    margins = {}
    for index, (hold, load) in enumerate(CASES):
        # a second pole at 1 MHz leaves about 52 degrees, at 10 MHz about 84
        gain, margins[hold, load] = two_poles(1e6 if index == weakest else 10e6)
        write_probe(tmp_path, f"{hold}_{load}", gain)
    post.cmfb()
    result = figures(capsys)
    for (hold, load), margin in margins.items():
        assert result[f"pm_hold_{hold}_{load}f_deg"] == pytest.approx(margin, abs=0.3)
    assert 50 < min(margins.values()) < 54
    assert result["pm_deg"] == pytest.approx(min(margins.values()), abs=0.3)


def test_missing_hold_high_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(post, "FOLDER", tmp_path)
    for hold, load in CASES:
        if hold == "low":
            write_probe(tmp_path, f"{hold}_{load}", two_poles(3e6)[0])
    with pytest.raises(MeasureError):
        post.cmfb()


def test_garbled_probe_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(post, "FOLDER", tmp_path)
    for hold, load in CASES:
        write_probe(tmp_path, f"{hold}_{load}", two_poles(3e6)[0])
    (tmp_path / "cmfb_high_10p_current.dat").write_text(" frequency idrive idrive\n 100 nan 0\n")
    with pytest.raises(MeasureError):
        post.cmfb()
