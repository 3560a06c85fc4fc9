"""Tests of the DAC stack margins: devices found by connection, least margin over codes."""

from pathlib import Path

import pytest

from measure import MeasureError
from measure.stack import dac_devices, margins, parse_records

CASE = (Path(__file__).parent / "cases" / "dac_stack.spice").read_text()


def test_devices_found_by_connection():
    devices = {instance: (role, bit) for instance, role, bit in dac_devices(CASE)}
    assert devices == {
        "x1": ("unit", "0"), "x2": ("cascode", "0"),
        "x5": ("unit", "1"), "x6": ("cascode", "1"), "x7": ("unit", "1"), "x8": ("cascode", "1"),
        "x11": ("unit", "h"), "x12": ("cascode", "h"),
    }


def test_missing_subcircuit_or_port_fails():
    with pytest.raises(MeasureError):
        dac_devices(CASE, name="fold")
    with pytest.raises(MeasureError):
        dac_devices(CASE.replace(" dac_cas d0", " d0"))


def test_cascode_without_switch_fails():
    with pytest.raises(MeasureError):
        dac_devices(CASE.replace("X3 outp db0 a_2#", "X3 outp db0 a_99#").replace("X4 a_2# d0", "X4 a_98# d0"))


RECORDS = """\
stack 0 x2 -0.300 -0.110
stack 0 x12 0.250 0.100
stack 0 x1 -0.350 -0.150
stack 63 x2 -0.046 -0.110
stack 63 x12 0.260 0.100
stack 63 x1 -0.360 -0.150
"""
DEVICES = [("x1", "unit", "0"), ("x2", "cascode", "0"), ("x12", "cascode", "h")]


def test_least_margin_is_vds_less_vdsat_in_magnitude():
    least = margins(DEVICES, parse_records(RECORDS), (0, 63))
    assert least["cascode"] == pytest.approx(-0.064)
    assert least[("cascode", "h")] == pytest.approx(0.150)
    assert least["unit"] == pytest.approx(0.200)


def test_least_margin_in_either_order():
    reversed_records = "\n".join(reversed(RECORDS.splitlines()))
    assert margins(list(reversed(DEVICES)), parse_records(reversed_records), (63, 0))["cascode"] == pytest.approx(-0.064)
    assert margins(DEVICES, parse_records(RECORDS), (0,))["cascode"] == pytest.approx(0.150)


def test_missing_or_garbled_record_fails():
    with pytest.raises(MeasureError):
        margins(DEVICES, parse_records(RECORDS), (0, 31))
    with pytest.raises(MeasureError):
        parse_records(RECORDS + "stack 0 x5 -0.3\n")
    with pytest.raises(MeasureError):
        parse_records(RECORDS + "stack 0 x5 nan -0.1\n")
    with pytest.raises(MeasureError):
        parse_records(RECORDS + "stack 0 x2 -0.3 -0.1\n")
    with pytest.raises(MeasureError):
        parse_records("no records here\n")
