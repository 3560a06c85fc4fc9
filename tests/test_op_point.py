"""Parsing of the operating-point report's ngspice output."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "benches"))
import op_point  # noqa: E402

DEVICE = """ BSIM4v5: Berkeley Short Channel IGFET Model-4
     device m.xdut.{name}.ms
         id           {current}
         gm           {gm}
        cgg           2.0e-11
        vgs           0.99
        vds           0.90
"""


def output(count):
    devices = "".join(DEVICE.format(name=f"d{index}", current=(index + 1) * 1e-6, gm=(index + 1) * 2e-5)
                      for index in range(count))
    return devices + "i(vdd) = -3.0e-04\nv(outp) = 9.6e-01\nonoise_spectrum = 7.0e-07\n"


def test_parse_keeps_device_order_and_values():
    devices, values = op_point.parse(output(len(op_point.DEVICES)))
    names = list(op_point.DEVICES)
    assert devices[names[0]]["id"] == pytest.approx(1e-6)
    assert devices[names[-1]]["gm"] == pytest.approx(len(names) * 2e-5)
    assert values["i(vdd)"] == pytest.approx(-3e-4)
    assert values["onoise_spectrum"] == pytest.approx(7e-7)


def test_parse_fails_on_missing_device():
    with pytest.raises(SystemExit, match="expected"):
        op_point.parse(output(len(op_point.DEVICES) - 1))
    with pytest.raises(SystemExit):
        op_point.parse("garbled\n")
