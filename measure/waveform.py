from pathlib import Path

import numpy as np

from measure import MeasureError


class Table:
    def __init__(self, path, names, data):
        self.path = path
        self.names = names
        self.data = data

    def column(self, name):
        key = name.lower()
        for index, known in enumerate(self.names):
            if known.lower() == key:
                return self.data[:, index]
        raise MeasureError(f"{self.path}: no column {name!r} (columns: {' '.join(self.names)})")

    def columns(self, *names):
        return [self.column(name) for name in names]


def read_table(path, time="time"):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read table {path}: {error.strerror}") from None

    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")
    names = lines[0].split()
    if any(_is_number(name) for name in names):
        raise MeasureError(f"{path}: first line is not a header of column names")
    if len(set(name.lower() for name in names)) != len(names):
        raise MeasureError(f"{path}: repeated column name in {' '.join(names)}")
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")

    # ROWS
    rows = [line.split() for line in lines[1:]]
    for number, row in enumerate(rows, start=2):
        if len(row) != len(names):
            raise MeasureError(f"{path}: line {number} has {len(row)} fields, header has {len(names)}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        for number, row in enumerate(rows, start=2):
            for field in row:
                if not _is_number(field):
                    raise MeasureError(f"{path}: line {number} has non-numeric field {field!r}")
        raise
    bad = ~np.isfinite(data)
    if bad.any():
        number = int(np.argmax(bad.any(axis=1))) + 2
        raise MeasureError(f"{path}: line {number} holds a value that is not finite")

    # TIME AXIS
    # ngspice writes a breakpoint's time point more than once, re-solved, so the values agree only
    # closely (branch currents to a fraction of a percent). Such repeats are merged and the last kept.
    # A repeat that disagrees further, or a step back, is a broken table.
    axis = Table(path, names, data).column(time)
    steps = np.diff(axis)
    if (steps < 0).any():
        number = int(np.argmax(steps < 0)) + 3
        raise MeasureError(f"{path}: {time} does not increase at line {number}")
    repeats = np.flatnonzero(steps == 0)
    if repeats.size:
        differ = ~np.isclose(data[repeats + 1], data[repeats], rtol=1e-2, atol=1e-6).all(axis=1)
        if differ.any():
            number = int(repeats[np.argmax(differ)]) + 3
            raise MeasureError(f"{path}: line {number} repeats the time of the line before with other values")
        data = np.delete(data, repeats, axis=0)
    return Table(path, names, data)


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
