"""layout/merged_netlist.py: ports from the schematic, merged devices given mult and m."""

import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "merged_netlist.py"
sys.path.insert(0, str(SCRIPT.parent))

from merged_netlist import NetlistError, convert, schematic_ports  # noqa: E402

SCHEMATIC = """\
* two cells
.subckt other a b
.ends
.subckt pair vdd out in tail
xm1 out in tail vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2
.ends
"""

EXTRACTED = """\
* NGSPICE file created from pair_flat.ext - technology: sky130A

.subckt pair_flat
X0 out in tail vdd sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=1 M=2
X1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=1
C0 out vdd 1.5f
.ends
"""


def test_ports_of_the_named_cell():
    assert schematic_ports(SCHEMATIC, "pair") == ["vdd", "out", "in", "tail"]
    with pytest.raises(NetlistError):
        schematic_ports(SCHEMATIC, "nokit")


def test_merged_device_gets_mult_and_m():
    text, merged = convert(EXTRACTED, ["vdd", "out", "in", "tail"], "pair", "pair_flat.spice")
    lines = text.splitlines()
    assert merged == 1
    assert ".subckt pair vdd out in tail" in lines
    assert ".ends pair" in lines
    assert any(line.endswith("w=5 l=1 mult=2 m=2") for line in lines)
    assert not any("M=" in line for line in lines)
    # a device that was not merged is left alone
    assert "X1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=1" in lines


def test_port_missing_from_the_layout_fails():
    with pytest.raises(NetlistError, match="bias"):
        convert(EXTRACTED, ["vdd", "out", "in", "tail", "bias"], "pair", "pair_flat.spice")


def test_two_subcircuits_fail():
    with pytest.raises(NetlistError):
        convert(EXTRACTED + EXTRACTED, ["vdd"], "pair", "pair_flat.spice")


def test_top_cell_with_ports_fails():
    with pytest.raises(NetlistError):
        convert(EXTRACTED.replace(".subckt pair_flat", ".subckt pair_flat out"), ["out"], "pair", "x")


def run_script(tmp_path, cell, extracted):
    (tmp_path / "flat.spice").write_text(extracted)
    (tmp_path / "cells.spice").write_text(SCHEMATIC)
    output = tmp_path / "merged.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), cell, str(tmp_path / "flat.spice"),
                             str(tmp_path / "cells.spice"), str(output)], capture_output=True, text=True)
    return result, output


def test_command_names_the_cell(tmp_path):
    result, output = run_script(tmp_path, "pair", EXTRACTED)
    assert result.returncode == 0, result.stderr
    text = output.read_text()
    assert ".subckt pair vdd out in tail" in text.splitlines()
    assert "from flat.spice" in text


def test_command_fails_on_another_cell_or_a_garbled_extraction(tmp_path):
    result, output = run_script(tmp_path, "other", EXTRACTED)
    assert result.returncode != 0 and "ports not found" in result.stderr
    result, output = run_script(tmp_path, "pair", EXTRACTED.replace(".subckt pair_flat", "* no subcircuit"))
    assert result.returncode != 0 and not output.exists()
