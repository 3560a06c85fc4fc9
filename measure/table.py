"""Reading the tables that ngspice's wrdata writes."""

from pathlib import Path

import numpy as np

from .checks import MeasureError


class Table(dict):
    """The vectors of one wrdata file, looked up by name in any case."""

    def __init__(self, path):
        super().__init__()
        self.path = path

    def __getitem__(self, name):
        try:
            return super().__getitem__(name.lower())
        except KeyError:
            raise MeasureError(f"{self.path} has no vector {name!r} (it has {', '.join(self)})") from None

    def __contains__(self, name):
        return super().__contains__(name.lower())

    def get(self, name, default=None):
        return super().get(name.lower(), default)


def _parse(field, path, line):
    try:
        value = float(field)
    except ValueError:
        raise MeasureError(f"{path} line {line}: {field!r} is not a number") from None
    if not np.isfinite(value):
        raise MeasureError(f"{path} line {line}: the simulator wrote {field}")
    return value


def _vectors(names, columns):
    index = 1
    while index < len(names):
        name = names[index]
        if index + 1 < len(names) and names[index + 1] == name:
            yield name, columns[index] + 1j * columns[index + 1]
            index += 2
        else:
            yield name, columns[index]
            index += 1


def read_table(path):
    """Vectors by name from a wrdata file written with wr_singlescale and wr_vecnames.

    The scale (time, frequency, v-sweep) is the first column. ngspice writes a complex
    vector as two columns of the same name, real part first, and these come back complex.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from error

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), start=1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path} is empty")
    names = lines[0][1]
    try:
        float(names[0])
    except ValueError:
        pass
    else:
        raise MeasureError(f"{path} has no vector names (the deck must set wr_vecnames)")
    if len(lines) < 2:
        raise MeasureError(f"{path} has names but no data")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise MeasureError(f"{path} line {number}: {len(fields)} fields under {len(names)} names")
        rows.append([_parse(field, path, number) for field in fields])
    columns = np.array(rows).T

    # ngspice may keep the case as typed or lower it, depending on the analysis
    table = Table(path)
    scale_key = names[0].lower()
    table[scale_key] = columns[0]
    for name, vector in _vectors(names, columns):
        key = name.lower()
        if key == scale_key:
            # The scale comes again when a deck writes it as a vector (complex in AC) or
            # leaves wr_singlescale unset. It must still be the same vector.
            if np.array_equal(vector.real, columns[0]) and not np.any(np.imag(vector)):
                continue
            raise MeasureError(f"{path}: {name} is not the scale of that name (from another analysis?)")
        if key in table:
            raise MeasureError(f"{path}: {name} appears twice")
        table[key] = vector
    return table
