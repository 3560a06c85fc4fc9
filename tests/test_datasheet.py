import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

from datasheet import BEGIN, END, drawn_view, read_values, worst, write_between_markers  # noqa: E402
from measure.checks import MeasureError  # noqa: E402

LOW, HIGH = (39.2, "ss_hot"), (40.9, "tt")


@pytest.mark.parametrize("values", [[LOW, HIGH], [HIGH, LOW]])
def test_worst_both_orders(values):
    assert worst({"name": "gain", "min": 39, "max": 41}, values) == HIGH
    assert worst({"name": "gain", "max": 41}, values) == HIGH
    assert worst({"name": "gain", "min": 39}, values) == LOW


def test_worst_without_limit_or_values_fails():
    with pytest.raises(MeasureError):
        worst({"name": "gain"}, [LOW])
    with pytest.raises(MeasureError):
        worst({"name": "gain", "max": 41}, [])


def test_read_values(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ngain,tt,40.1,dB,schematic\ngain,ss_hot,39.7,dB,schematic\n"
                    "thd,,,dB,\n")
    assert read_values(path) == {"gain": [(40.1, "tt"), (39.7, "ss_hot")]}


@pytest.mark.parametrize("text", ["", "row,value\ngain,40\n", "row,where,value\ngain,tt,forty\n",
                                  "row,where,value\ngain,tt,nan\n"])
def test_read_values_garbled_fails(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_values(path)


def test_markers(tmp_path):
    path = tmp_path / "doc.md"
    path.write_text(f"head\n{BEGIN}\nold\n{END}\ntail\n")
    write_between_markers(path, "new\n")
    assert path.read_text() == f"head\n{BEGIN}\nnew\n{END}\ntail\n"
    path.write_text("no markers\n")
    with pytest.raises(MeasureError):
        write_between_markers(path, "new\n")


def test_read_records(tmp_path):
    from datasheet import read_records
    path = tmp_path / "dac.csv"
    path.write_text("# from the model\ncode,offset_mv\n0,8.8\n63,-8.8\n")
    data = read_records(path, ("code", "offset_mv"))
    assert list(data["code"]) == [0, 63]
    assert list(data["offset_mv"]) == [8.8, -8.8]


@pytest.mark.parametrize("text", ["# notes only\n", "code,offset\n0,1\n", "code,offset_mv\n0,eight\n",
                                  "code,offset_mv\n0,inf\n", "code,offset_mv\n"])
def test_read_records_garbled_fails(tmp_path, text):
    from datasheet import read_records
    path = tmp_path / "dac.csv"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_records(path, ("code", "offset_mv"))


def test_records_label(tmp_path):
    from datasheet import records_label
    (tmp_path / "commit").write_text("93e6263\n")
    assert records_label(tmp_path) == "make records at 93e6263"
    (tmp_path / "commit").write_text("\n")
    with pytest.raises(MeasureError):
        records_label(tmp_path)


def test_drawn_view_names_the_extracted_leaves(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[[cell]]\nname = "core"\nlayout = "a.gds"\n\n[[cell]]\nname = "fold"\nlayout = "b.gds"\n\n'
                      '[[cell]]\nname = "bias"\nlayout = ""\n')
    assert drawn_view(config) == "extracted core and fold"
    config.write_text('[[cell]]\nname = "core"\nlayout = "a.gds"\n')
    assert drawn_view(config) == "extracted core"
    config.write_text('[library]\ncells = ["core"]\n')
    assert drawn_view(config) == "schematic"
