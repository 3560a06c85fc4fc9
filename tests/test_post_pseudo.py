import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import post  # noqa: E402
from measure import MeasureError  # noqa: E402


def write_gates(folder, first, second):
    """Gate sweeps of +-10 mV through resistances first and second, in ohms."""
    rows = [" v-sweep currentp currentn"]
    for step in (-10e-3, 0.0, 10e-3):
        rows.append(f" {step:.6e} {-step / first:.10e} {-step / second:.10e}")
    (folder / "pseudo.dat").write_text("\n".join(rows) + "\n")


def write_alone(folder, conductance):
    (folder / "pseudo_alone.dat").write_text(f" frequency conductance\n 1e-06 {conductance}\n")


def figures(capsys):
    lines = capsys.readouterr().out.splitlines()
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


@pytest.mark.parametrize("first, second", [(2e9, 5e9), (5e9, 2e9)])
def test_lower_gate_and_device_alone(tmp_path, monkeypatch, capsys, first, second):
    monkeypatch.setattr(post, "FOLDER", tmp_path)
    write_gates(tmp_path, first, second)
    write_alone(tmp_path, 1e-13)
    post.pseudo()
    result = figures(capsys)
    assert result["r_gohm"] == pytest.approx(2.0, rel=1e-4)
    assert result["r_pseudo_gohm"] == pytest.approx(1e4, rel=1e-4)


def test_flat_sweep_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(post, "FOLDER", tmp_path)
    (tmp_path / "pseudo.dat").write_text(" v-sweep currentp currentn\n -0.01 1e-12 1e-12\n 0.01 1e-12 1e-12\n")
    write_alone(tmp_path, 1e-13)
    with pytest.raises(MeasureError):
        post.pseudo()


@pytest.mark.parametrize("conductance", ["0", "-1e-13"])
def test_device_alone_without_conductance_fails(tmp_path, monkeypatch, conductance):
    monkeypatch.setattr(post, "FOLDER", tmp_path)
    write_gates(tmp_path, 2e9, 5e9)
    write_alone(tmp_path, conductance)
    with pytest.raises(MeasureError):
        post.pseudo()


def test_missing_device_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(post, "FOLDER", tmp_path)
    write_gates(tmp_path, 2e9, 5e9)
    with pytest.raises(MeasureError):
        post.pseudo()
