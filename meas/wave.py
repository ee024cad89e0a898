import math
import os
import re
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set: run this as a bench's post script, or pass --dir")
    return Path(folder)


def read(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name.

    A complex vector takes two columns (real, imaginary) under one name; it is returned complex.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data")
    names = lines[0]
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(names) or len({len(line) for line in lines[1:]}) != 1:
        raise MeasureError(f"{path}: rows do not match the header's {len(names)} columns")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: holds nan or inf")
    columns, index = {}, 0
    while index < len(names):
        name = names[index]
        if index + 1 < len(names) and names[index + 1] == name:
            columns[name] = rows[:, index] + 1j * rows[:, index + 1]
            index += 2
        else:
            columns[name] = rows[:, index]
            index += 1
    return columns


def column(columns, name, path="data"):
    for key, value in columns.items():
        if key.lower() == name.lower():
            return value
    raise MeasureError(f"{path}: no column {name} (has {', '.join(columns)})")


def log_value(text, name):
    """The last 'name = number' line of a run log."""
    found = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
    if not found:
        raise MeasureError(f"run log: no value {name}")
    try:
        value = float(found[-1])
    except ValueError:
        raise MeasureError(f"run log: {name} = {found[-1]} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"run log: {name} is {value}")
    return value


def crossings(time, level):
    """Rising and falling crossings of the half-swing threshold, each placed by linear interpolation."""
    threshold = 0.5 * (np.max(level) + np.min(level))
    high = level > threshold

    def place(indices):
        share = (threshold - level[indices]) / (level[indices + 1] - level[indices])
        return time[indices] + share * (time[indices + 1] - time[indices])

    return place(np.nonzero(~high[:-1] & high[1:])[0]), place(np.nonzero(high[:-1] & ~high[1:])[0])


def figure(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}")
