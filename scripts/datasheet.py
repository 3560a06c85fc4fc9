#!/usr/bin/env python3
"""Datasheet plots and results table from a signoff run folder and the model's records."""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.checks import MeasureError  # noqa: E402
from measure.table import read_table  # noqa: E402

CONFIG = ROOT / "signoff" / "baysonde.toml"
PLOTS = ROOT / "doc" / "plots"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot", "ss_hot_reslow"]
BEGIN = "<!-- results table: written by make datasheet, do not edit -->"
END = "<!-- end of results table -->"

# benches that do not simulate the parent with its drawn leaves extracted
VIEWS = {"latch": "schematic (latch alone)", "model": "model", "logic": "RTL", "flow": "routed layout"}


def rows(config=CONFIG):
    """Every [[spec]] row of the configuration and the files it includes."""
    data = tomllib.loads(config.read_text())
    included = rows(ROOT / data["include"]) if "include" in data else []
    return included + data.get("spec", [])


def worst(row, values):
    """The value with the least margin to the row's limits, with its place."""
    if not values:
        raise MeasureError(f"no values for row {row['name']}")
    low, high = row.get("min"), row.get("max")
    if low is None and high is None:
        raise MeasureError(f"row {row['name']} has no limit")

    def margin(item):
        value = item[0]
        margins = []
        if low is not None:
            margins.append(value - low)
        if high is not None:
            margins.append(high - value)
        return min(margins)

    return min(values, key=margin)


def read_values(path):
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise MeasureError(f"{path} is not a signoff values.csv")
        for record in reader:
            if record["value"] == "":
                continue
            try:
                value = float(record["value"])
            except ValueError:
                raise MeasureError(f"{path}: unreadable value {record['value']!r} in row {record['row']}") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}: value {record['value']} in row {record['row']}")
            values.setdefault(record["row"], []).append((value, record["where"]))
    return values


def read_records(path, columns):
    """Columns of a CSV that make records wrote ('#' lines are its notes), as arrays."""
    with open(path, newline="") as handle:
        reader = csv.DictReader(line for line in handle if not line.startswith("#"))
        missing = [name for name in columns if name not in (reader.fieldnames or [])]
        if missing:
            raise MeasureError(f"{path} has no column {', '.join(missing)}")
        data = {name: [] for name in columns}
        for record in reader:
            for name in columns:
                try:
                    value = float(record[name])
                except (TypeError, ValueError):
                    raise MeasureError(f"{path}: unreadable {name} {record[name]!r}") from None
                if not math.isfinite(value):
                    raise MeasureError(f"{path}: {name} is {value}")
                data[name].append(value)
    if not data[columns[0]]:
        raise MeasureError(f"{path} holds no records")
    return {name: np.array(values) for name, values in data.items()}


def records_label(records):
    """make records and the commit it ran at, from the commit file it leaves beside its CSVs."""
    commit = (records / "commit").read_text().strip()
    if not commit:
        raise MeasureError(f"{records / 'commit'} is empty")
    return f"make records at {commit}"


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g} {unit}".strip()
    if "min" in row:
        return f"at least {row['min']:g} {unit}".strip()
    return f"at most {row['max']:g} {unit}".strip()


def drawn_view(config=CONFIG):
    """'extracted core and fold': the leaves that the configuration simulates from their layouts."""
    cells = [cell["name"] for cell in tomllib.loads(config.read_text()).get("cell", []) if cell.get("layout")]
    if not cells:
        return "schematic"
    return "extracted " + (cells[0] if len(cells) == 1 else ", ".join(cells[:-1]) + " and " + cells[-1])


def results_table(values):
    drawn = drawn_view()
    lines = ["| row | limit | worst | where | range | view |", "|---|---|---|---|---|---|"]
    for row in rows():
        found = values.get(row["name"])
        if not found:
            lines.append(f"| {row['name']} | {limit_text(row)} | no value in this run | | | |")
            continue
        value, where = worst(row, found)
        least, greatest = min(found)[0], max(found)[0]
        bench = row["figure"].split(".")[0]
        view = VIEWS.get(bench, drawn)
        stretch = " (stretch)" if row.get("stretch") else ""
        lines.append(f"| {row['name']}{stretch} | {limit_text(row)} | {value:.4g} | {where} | "
                     f"{least:.4g} to {greatest:.4g} | {view} |")
    return "\n".join(lines) + "\n"


def write_between_markers(path, text):
    content = path.read_text()
    pattern = re.compile(re.escape(BEGIN) + r".*?" + re.escape(END), re.S)
    if len(pattern.findall(content)) != 1:
        raise MeasureError(f"{path} must hold the results markers exactly once")
    path.write_text(pattern.sub(lambda _: f"{BEGIN}\n{text}{END}", content))


def magnitude(table, name):
    columns = table[name]
    return np.abs(columns)


def plot_gain(plt, spec, label):
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        data = read_table(spec / "ac" / corner / "ac.dat")
        gain = 20 * np.log10(magnitude(data, "vod") / magnitude(data, "gates"))
        axes.semilogx(data["frequency"], gain, label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain (dB)")
    axes.set_ylim(0, 45)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    axes.set_title(f"Gain, gates to vod, 10 pF a side: ac bench, {label}", fontsize=8)
    figure.tight_layout()
    figure.savefig(PLOTS / "gain.png", dpi=90)


def plot_noise(plt, spec, records, label):
    figure, axes = plt.subplots(figsize=(6, 3.6))
    data = read_table(spec / "noise" / "tt" / "noise_code31.dat")
    axes.loglog(data["frequency"], data["inoise_spectrum"] * 1e9, label="transistors, code 31, .noise")
    model = read_records(records / "noise_spectrum.csv", ("frequency_hz", "density_nv_rthz"))
    axes.loglog(model["frequency_hz"], model["density_nv_rthz"], "--", label=f"model, {records_label(records)}")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (nV/rtHz)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    axes.set_title(f"Input noise at tt, referred to the sensor: noise bench, {label}", fontsize=8)
    figure.tight_layout()
    figure.savefig(PLOTS / "noise.png", dpi=90)


def plot_search(plt, spec, label):
    data = read_table(spec / "whole" / "tt" / "whole.dat")
    time = data["time"] * 1e6
    within = (time > 90) & (time < 330)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    upper.plot(time[within], data["vod"][within] * 1e3)
    upper.set_ylabel("vod (mV)")
    upper.grid(True, alpha=0.3)
    lower.step(time[within], data["code"][within], where="post")
    lower.set_ylabel("code")
    lower.set_xlabel("time (us)")
    lower.grid(True, alpha=0.3)
    upper.set_title(f"Trim search at tt after a 1 us ramp: whole bench, {label}", fontsize=8)
    figure.tight_layout()
    figure.savefig(PLOTS / "trim_search.png", dpi=90)


def plot_residual(plt, values, label):
    figure, axes = plt.subplots(figsize=(6, 3.4))
    for corner in CORNERS:
        samples = sorted((int(where.split("sample")[1]), value) for value, where in values["residual_offset"]
                         if where.split()[0] == corner)
        if not samples:
            raise MeasureError(f"no residual_offset samples at {corner}")
        axes.plot([index for index, _ in samples], [value * 1e3 for _, value in samples], "o", ms=3, label=corner)
    axes.axhline(400, color="k", lw=0.8)
    axes.set_xlabel("mismatch sample")
    axes.set_ylabel("residual offset (uV)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, ncol=3)
    axes.set_title(f"Residual offset after trim, limit 400 uV: trim bench, {label}", fontsize=8)
    figure.tight_layout()
    figure.savefig(PLOTS / "residual_offset.png", dpi=90)


def plot_dac(plt, records):
    data = read_records(records / "dac_transfer.csv", ("code", "offset_mv", "dnl_steps", "inl_steps"))
    code = data["code"]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    upper.plot(code, data["offset_mv"], ".-")
    upper.set_ylabel("offset cancelled (mV)")
    upper.grid(True, alpha=0.3)
    lower.plot(code, data["dnl_steps"], ".-", label="DNL")
    lower.plot(code, data["inl_steps"], ".-", label="INL")
    lower.set_ylabel("steps")
    lower.set_xlabel("code")
    lower.grid(True, alpha=0.3)
    lower.legend(fontsize=7)
    upper.set_title(f"DAC transfer at tt from the model: {records_label(records)}", fontsize=8)
    figure.tight_layout()
    figure.savefig(PLOTS / "dac_transfer.png", dpi=90)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=ROOT / "build" / "signoff" / "baysonde",
                        help="folder of a signoff run of signoff/baysonde.toml")
    parser.add_argument("--label", help="names the run in every plot (default: the commit in the run's parent folder)")
    parser.add_argument("--records", type=Path, default=ROOT / "build" / "model")
    arguments = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    label = arguments.label
    if label is None:
        commit = (arguments.run.parent / "commit").read_text().strip()
        if not re.fullmatch(r"[0-9a-f]{7,40}(-dirty)?", commit):
            raise MeasureError(f"{arguments.run.parent / 'commit'} holds {commit!r}, not a commit")
        label = f"signoff run at {commit}"
    spec = arguments.run / "spec"
    values = read_values(spec / "values.csv")
    PLOTS.mkdir(parents=True, exist_ok=True)
    plot_gain(plt, spec, label)
    plot_noise(plt, spec, arguments.records, label)
    plot_search(plt, spec, label)
    plot_residual(plt, values, label)
    plot_dac(plt, arguments.records)
    table = results_table(values)
    for document in (ROOT / "doc" / "datasheet.md", ROOT / "README.md"):
        write_between_markers(document, table)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, KeyError) as error:
        sys.exit(f"datasheet: {error}")
